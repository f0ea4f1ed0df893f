// ------------------------------------------------------------------
// ps_decode_outputs.svh   names of the decoder outputs
// ------------------------------------------------------------------
// Output names in the order d0 d1 d2 d3 ri rq
function automatic string output_name (input int index);
    case (index)
        0:       return "d0";
        1:       return "d1";
        2:       return "d2";
        3:       return "d3";
        4:       return "ri";
        default: return "rq";
    endcase
endfunction
