// ------------------------------------------------------------------
// ps_decode_tb.sv   truth table of the select decoder
// ------------------------------------------------------------------
module ps_decode_tb;

    logic sel1, sel0, en;
    logic d0, d1, d2, d3, ri, rq;

    int checks   = 0;
    int failures = 0;

    ps_decode dut (
        .sel1 (sel1), .sel0 (sel0), .en (en),
        .d0 (d0), .d1 (d1), .d2 (d2), .d3 (d3), .ri (ri), .rq (rq)
    );

    // ------------------------------------------------------------------
    // Reference table
    // ------------------------------------------------------------------
    `include "ps_decode_outputs.svh"

    function automatic logic [5:0] expected (input logic [2:0] code);
        case (code)
            3'b100:  return 6'b1000_01;
            3'b101:  return 6'b0100_10;
            3'b110:  return 6'b0010_01;
            3'b111:  return 6'b0001_10;
            default: return 6'b0000_00;
        endcase
    endfunction

    // ------------------------------------------------------------------
    // One code, six outputs
    // ------------------------------------------------------------------
    task automatic apply (input logic [2:0] code);
        logic [5:0] want;
        logic [5:0] got;

        {en, sel1, sel0} = code;
        #10;
        want = expected(code);
        got  = {d0, d1, d2, d3, ri, rq};

        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            checks++;
            if (got[5 - bit_index] !== want[5 - bit_index]) begin
                failures++;
                $display("FAIL ps_decode_tb: en sel1 sel0 %b%b%b, %s is %b, expected %b",
                         en, sel1, sel0, output_name(bit_index), got[5 - bit_index], want[5 - bit_index]);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Every code, up and down
    // ------------------------------------------------------------------
    // The codes run in both orders so that an output that holds its last
    // value (a latch) differs from the table on one of the two passes.
    initial begin
        for (int code = 0; code < 8; code++)
            apply(code[2:0]);
        for (int code = 7; code >= 0; code--)
            apply(code[2:0]);

        $display("ps_decode_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // ------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------
    initial begin
        #10000;
        $display("ps_decode_tb: watchdog at time %0t", $time);
        $fatal(1);
    end

endmodule
