// ------------------------------------------------------------------
// ps_decode.sv   select decoder for the switch drives
// ------------------------------------------------------------------
module ps_decode (
    input  logic sel1,
    input  logic sel0,
    input  logic en,
    output logic d0,
    output logic d1,
    output logic d2,
    output logic d3,
    output logic ri,
    output logic rq
);

    // ------------------------------------------------------------------
    // Main drives, one a state
    // ------------------------------------------------------------------
    assign d0 = en & ~sel1 & ~sel0;
    assign d1 = en & ~sel1 &  sel0;
    assign d2 = en &  sel1 & ~sel0;
    assign d3 = en &  sel1 &  sel0;

    // ------------------------------------------------------------------
    // Replica drives
    // ------------------------------------------------------------------
    // The pair of phases that the main switches leave free: I in the
    // odd states, Q in the even ones
    assign ri = en &  sel0;
    assign rq = en & ~sel0;

endmodule
