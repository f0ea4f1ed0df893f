// ------------------------------------------------------------------
// ps_decode_codes_tb.sv   decoder RTL outputs for every input code
// ------------------------------------------------------------------
`timescale 1ns/1ps
module ps_decode_codes_tb;

    logic sel1, sel0, en;
    logic d0, d1, d2, d3, ri, rq;

    ps_decode dut (
        .sel1 (sel1), .sel0 (sel0), .en (en),
        .d0 (d0), .d1 (d1), .d2 (d2), .d3 (d3), .ri (ri), .rq (rq)
    );

    // one line a code, {en, sel1, sel0} then d0 d1 d2 d3 ri rq
    initial begin
        for (int code = 0; code < 8; code++) begin
            {en, sel1, sel0} = code[2:0];
            #10;
            $display("code %b%b%b outputs %b%b%b%b%b%b", en, sel1, sel0, d0, d1, d2, d3, ri, rq);
        end
        $finish;
    end

endmodule
