// ------------------------------------------------------------------
// ps_decode_reset_tb.sv   outputs low with EN low and unknown selects
// ------------------------------------------------------------------
module ps_decode_reset_tb;

    logic sel1, sel0, en;
    logic d0, d1, d2, d3, ri, rq;

    int checks   = 0;
    int failures = 0;

    logic [3:0] levels = 4'bzx10;
    logic [5:0] got;

    ps_decode dut (
        .sel1 (sel1), .sel0 (sel0), .en (en),
        .d0 (d0), .d1 (d1), .d2 (d2), .d3 (d3), .ri (ri), .rq (rq)
    );

    // ------------------------------------------------------------------
    // Output names
    // ------------------------------------------------------------------
    `include "ps_decode_outputs.svh"

    // ------------------------------------------------------------------
    // Every mix of 0, 1, x and z on the selects
    // ------------------------------------------------------------------
    initial begin
        en = 1'b0;
        for (int index1 = 0; index1 < 4; index1++)
            for (int index0 = 0; index0 < 4; index0++) begin
                sel1 = levels[index1];
                sel0 = levels[index0];
                #10;
                got = {d0, d1, d2, d3, ri, rq};
                for (int bit_index = 0; bit_index < 6; bit_index++) begin
                    checks++;
                    if (got[5 - bit_index] !== 1'b0) begin
                        failures++;
                        $display("FAIL ps_decode_reset_tb: en sel1 sel0 %b%b%b, %s is %b, expected 0",
                                 en, sel1, sel0, output_name(bit_index), got[5 - bit_index]);
                    end
                end
            end

        $display("ps_decode_reset_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // ------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------
    initial begin
        #10000;
        $display("ps_decode_reset_tb: watchdog at time %0t", $time);
        $fatal(1);
    end

endmodule
