// ------------------------------------------------------------------
// phase_shifter.va   small-signal model of the phase shifter
// ------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module phase_shifter(inp, inn, outp, outn, sel1, sel0, en, vdd, vss);
    inout inp, inn, outp, outn, sel1, sel0, en, vdd, vss;
    electrical inp, inn, outp, outn, sel1, sel0, en, vdd, vss;

    // driver gates and drains, filter inputs
    electrical gp, gn, dp, dn, fp, fn;
    // filter stages and outputs
    electrical aip, aqp, ain, aqn, bip, bqp, bin, bqn, ip, qp, in, qn;
    // multiplexer outputs and replica nodes
    electrical mp, mn, rip, rin, rqp, rqn;
    // output gates and drains, replica gates
    electrical hp, hn, op, on, hip, hin, hqp, hqn;

    // ------------------------------------------------------------------
    // Parameters, one side of the differential circuit
    // ------------------------------------------------------------------
    // The model bench fits every value to block simulations at its
    // corner. The defaults are its fit at tt, to three figures, from the
    // run that the datasheet names in its section 5.1; at any other
    // corner use the bench's fit there.
    // input coupling
    parameter real c_pin  = 22.0e-15;     // input pin to ground
    parameter real c_in   = 2.00e-12;     // Cin
    parameter real r_b1   = 2.47e3;       // RB1
    parameter real c_g1   = 113e-15;      // gate to ground
    // driver pair into its load
    parameter real c_gd1  = 27.6e-15;     // gate to drain
    parameter real gm1    = 22.6e-3;
    parameter real c_gm1  = -28.2e-15;    // capacitive part of gm
    parameter real r_d1   = 288.0;        // RL1 with the pair's output
    parameter real c_d1   = 74.5e-15;     // drain to ground
    parameter real c_c2   = 3.00e-12;     // Cc2
    parameter real r_b2   = 4.99e3;       // RB2
    parameter real c_f    = 29.1e-15;     // filter input to ground
    // filter stages
    parameter real r_1    = 498.0;
    parameter real r_2    = 498.0;
    parameter real r_3    = 498.0;
    parameter real c_1    = 185e-15;
    parameter real c_2    = 130e-15;
    parameter real c_3    = 94.2e-15;
    parameter real c_a    = 28.0e-15;     // stage 1 outputs to ground
    parameter real c_b    = 27.6e-15;     // stage 2 outputs to ground
    parameter real c_o    = 67.2e-15;     // filter outputs to ground
    // switches
    parameter real r_on   = 64.0;
    parameter real c_on   = -2.73e-15;    // across a closed switch
    parameter real c_m    = 69.3e-15;     // MP to ground
    parameter real c_r    = 68.3e-15;     // replica node, switch closed
    parameter real c_r0   = 61.8e-15;     // replica node, switch open
    // keeps the nodes behind open switches defined at DC, far below
    // any admittance in the band
    parameter real g_leak = 1e-12;
    // output pair into the load
    parameter real c_c3   = 2.00e-12;     // Cc3
    parameter real r_b3   = 4.96e3;       // RB3
    parameter real c_g3   = 89.7e-15;     // gate to ground
    parameter real c_gd3  = 16.6e-15;     // gate to drain
    parameter real gm3    = 18.4e-3;
    parameter real c_gm3  = -17.9e-15;    // capacitive part of gm
    parameter real r_d3   = 311.0;        // RL3 with the pair's output
    parameter real c_d3   = 38.3e-15;     // drain to ground
    parameter real c_c4   = 3.00e-12;     // Cc4
    parameter real c_out  = 29.0e-15;     // output pin to ground
    // replica loads
    parameter real c_cr   = 2.00e-12;     // copy of Cc3
    parameter real r_hr   = 4.99e3;       // copy of RB3
    parameter real c_hr   = 109e-15;      // copy of the gate's load

    real vhalf, s0, s1, s2, s3, si, sq;

    analog begin

        // ------------------------------------------------------------------
        // State selection
        // ------------------------------------------------------------------
        vhalf = V(vdd, vss)/2;
        if (V(en, vss) > vhalf) begin
            s0 = (V(sel1, vss) < vhalf && V(sel0, vss) < vhalf) ? 1.0 : 0.0;
            s1 = (V(sel1, vss) < vhalf && V(sel0, vss) > vhalf) ? 1.0 : 0.0;
            s2 = (V(sel1, vss) > vhalf && V(sel0, vss) < vhalf) ? 1.0 : 0.0;
            s3 = (V(sel1, vss) > vhalf && V(sel0, vss) > vhalf) ? 1.0 : 0.0;
            si = (V(sel0, vss) > vhalf) ? 1.0 : 0.0;
            sq = 1.0 - si;
        end else begin
            s0 = 0.0; s1 = 0.0; s2 = 0.0; s3 = 0.0; si = 0.0; sq = 0.0;
        end

        // ------------------------------------------------------------------
        // Input coupling
        // ------------------------------------------------------------------
        I(inp, vss) <+ c_pin*ddt(V(inp, vss));
        I(inn, vss) <+ c_pin*ddt(V(inn, vss));
        I(inp, gp)  <+ c_in*ddt(V(inp, gp));
        I(inn, gn)  <+ c_in*ddt(V(inn, gn));
        I(gp, vss)  <+ V(gp, vss)/r_b1 + c_g1*ddt(V(gp, vss));
        I(gn, vss)  <+ V(gn, vss)/r_b1 + c_g1*ddt(V(gn, vss));

        // ------------------------------------------------------------------
        // Driver pair into its load
        // ------------------------------------------------------------------
        I(gp, dp)   <+ c_gd1*ddt(V(gp, dp));
        I(gn, dn)   <+ c_gd1*ddt(V(gn, dn));
        I(dp, vss)  <+ gm1*V(gp, vss) + c_gm1*ddt(V(gp, vss));
        I(dn, vss)  <+ gm1*V(gn, vss) + c_gm1*ddt(V(gn, vss));
        I(dp, vss)  <+ V(dp, vss)/r_d1 + c_d1*ddt(V(dp, vss));
        I(dn, vss)  <+ V(dn, vss)/r_d1 + c_d1*ddt(V(dn, vss));
        I(dp, fp)   <+ c_c2*ddt(V(dp, fp));
        I(dn, fn)   <+ c_c2*ddt(V(dn, fn));
        I(fp, vss)  <+ V(fp, vss)/r_b2 + c_f*ddt(V(fp, vss));
        I(fn, vss)  <+ V(fn, vss)/r_b2 + c_f*ddt(V(fn, vss));

        // ------------------------------------------------------------------
        // Filter stage 1, Q inputs on VSS
        // ------------------------------------------------------------------
        // output k takes R from input k and C from input k+1
        I(fp, aip)  <+ V(fp, aip)/r_1;
        I(vss, aqp) <+ V(vss, aqp)/r_1;
        I(fn, ain)  <+ V(fn, ain)/r_1;
        I(vss, aqn) <+ V(vss, aqn)/r_1;
        I(vss, aip) <+ c_1*ddt(V(vss, aip));
        I(fn, aqp)  <+ c_1*ddt(V(fn, aqp));
        I(vss, ain) <+ c_1*ddt(V(vss, ain));
        I(fp, aqn)  <+ c_1*ddt(V(fp, aqn));

        // ------------------------------------------------------------------
        // Filter stage 2
        // ------------------------------------------------------------------
        I(aip, bip) <+ V(aip, bip)/r_2;
        I(aqp, bqp) <+ V(aqp, bqp)/r_2;
        I(ain, bin) <+ V(ain, bin)/r_2;
        I(aqn, bqn) <+ V(aqn, bqn)/r_2;
        I(aqp, bip) <+ c_2*ddt(V(aqp, bip));
        I(ain, bqp) <+ c_2*ddt(V(ain, bqp));
        I(aqn, bin) <+ c_2*ddt(V(aqn, bin));
        I(aip, bqn) <+ c_2*ddt(V(aip, bqn));

        // ------------------------------------------------------------------
        // Filter stage 3
        // ------------------------------------------------------------------
        I(bip, ip)  <+ V(bip, ip)/r_3;
        I(bqp, qp)  <+ V(bqp, qp)/r_3;
        I(bin, in)  <+ V(bin, in)/r_3;
        I(bqn, qn)  <+ V(bqn, qn)/r_3;
        I(bqp, ip)  <+ c_3*ddt(V(bqp, ip));
        I(bin, qp)  <+ c_3*ddt(V(bin, qp));
        I(bqn, in)  <+ c_3*ddt(V(bqn, in));
        I(bip, qn)  <+ c_3*ddt(V(bip, qn));

        // ------------------------------------------------------------------
        // Filter node capacitance
        // ------------------------------------------------------------------
        I(aip, vss) <+ c_a*ddt(V(aip, vss));
        I(aqp, vss) <+ c_a*ddt(V(aqp, vss));
        I(ain, vss) <+ c_a*ddt(V(ain, vss));
        I(aqn, vss) <+ c_a*ddt(V(aqn, vss));
        I(bip, vss) <+ c_b*ddt(V(bip, vss));
        I(bqp, vss) <+ c_b*ddt(V(bqp, vss));
        I(bin, vss) <+ c_b*ddt(V(bin, vss));
        I(bqn, vss) <+ c_b*ddt(V(bqn, vss));
        I(ip, vss)  <+ c_o*ddt(V(ip, vss));
        I(qp, vss)  <+ c_o*ddt(V(qp, vss));
        I(in, vss)  <+ c_o*ddt(V(in, vss));
        I(qn, vss)  <+ c_o*ddt(V(qn, vss));

        // ------------------------------------------------------------------
        // Main switches
        // ------------------------------------------------------------------
        // An off switch is left out: its capacitance is part of c_o and
        // c_m, and its coupling cancels between the two sides. The state
        // factor stays inside ddt, because ngspice read the AC response
        // wrongly with the factor outside it.
        I(ip, mp)   <+ s0*V(ip, mp)/r_on + ddt(s0*c_on*V(ip, mp));
        I(in, mn)   <+ s0*V(in, mn)/r_on + ddt(s0*c_on*V(in, mn));
        I(qp, mp)   <+ s1*V(qp, mp)/r_on + ddt(s1*c_on*V(qp, mp));
        I(qn, mn)   <+ s1*V(qn, mn)/r_on + ddt(s1*c_on*V(qn, mn));
        I(in, mp)   <+ s2*V(in, mp)/r_on + ddt(s2*c_on*V(in, mp));
        I(ip, mn)   <+ s2*V(ip, mn)/r_on + ddt(s2*c_on*V(ip, mn));
        I(qn, mp)   <+ s3*V(qn, mp)/r_on + ddt(s3*c_on*V(qn, mp));
        I(qp, mn)   <+ s3*V(qp, mn)/r_on + ddt(s3*c_on*V(qp, mn));
        I(mp, vss)  <+ c_m*ddt(V(mp, vss)) + g_leak*V(mp, vss);
        I(mn, vss)  <+ c_m*ddt(V(mn, vss)) + g_leak*V(mn, vss);

        // ------------------------------------------------------------------
        // Replica switches
        // ------------------------------------------------------------------
        I(ip, rip)  <+ si*V(ip, rip)/r_on + ddt(si*c_on*V(ip, rip));
        I(in, rin)  <+ si*V(in, rin)/r_on + ddt(si*c_on*V(in, rin));
        I(qp, rqp)  <+ sq*V(qp, rqp)/r_on + ddt(sq*c_on*V(qp, rqp));
        I(qn, rqn)  <+ sq*V(qn, rqn)/r_on + ddt(sq*c_on*V(qn, rqn));
        I(rip, vss) <+ ddt((c_r0 + si*(c_r - c_r0))*V(rip, vss)) + g_leak*V(rip, vss);
        I(rin, vss) <+ ddt((c_r0 + si*(c_r - c_r0))*V(rin, vss)) + g_leak*V(rin, vss);
        I(rqp, vss) <+ ddt((c_r0 + sq*(c_r - c_r0))*V(rqp, vss)) + g_leak*V(rqp, vss);
        I(rqn, vss) <+ ddt((c_r0 + sq*(c_r - c_r0))*V(rqn, vss)) + g_leak*V(rqn, vss);

        // ------------------------------------------------------------------
        // Output pair into the load
        // ------------------------------------------------------------------
        I(mp, hp)   <+ c_c3*ddt(V(mp, hp));
        I(mn, hn)   <+ c_c3*ddt(V(mn, hn));
        I(hp, vss)  <+ V(hp, vss)/r_b3 + c_g3*ddt(V(hp, vss));
        I(hn, vss)  <+ V(hn, vss)/r_b3 + c_g3*ddt(V(hn, vss));
        I(hp, op)   <+ c_gd3*ddt(V(hp, op));
        I(hn, on)   <+ c_gd3*ddt(V(hn, on));
        I(op, vss)  <+ gm3*V(hp, vss) + c_gm3*ddt(V(hp, vss));
        I(on, vss)  <+ gm3*V(hn, vss) + c_gm3*ddt(V(hn, vss));
        I(op, vss)  <+ V(op, vss)/r_d3 + c_d3*ddt(V(op, vss));
        I(on, vss)  <+ V(on, vss)/r_d3 + c_d3*ddt(V(on, vss));
        I(op, outp) <+ c_c4*ddt(V(op, outp));
        I(on, outn) <+ c_c4*ddt(V(on, outn));
        I(outp, vss) <+ c_out*ddt(V(outp, vss));
        I(outn, vss) <+ c_out*ddt(V(outn, vss));

        // ------------------------------------------------------------------
        // Replica loads, copies of the output pair's input
        // ------------------------------------------------------------------
        I(rip, hip) <+ c_cr*ddt(V(rip, hip));
        I(rin, hin) <+ c_cr*ddt(V(rin, hin));
        I(rqp, hqp) <+ c_cr*ddt(V(rqp, hqp));
        I(rqn, hqn) <+ c_cr*ddt(V(rqn, hqn));
        I(hip, vss) <+ V(hip, vss)/r_hr + c_hr*ddt(V(hip, vss));
        I(hin, vss) <+ V(hin, vss)/r_hr + c_hr*ddt(V(hin, vss));
        I(hqp, vss) <+ V(hqp, vss)/r_hr + c_hr*ddt(V(hqp, vss));
        I(hqn, vss) <+ V(hqn, vss)/r_hr + c_hr*ddt(V(hqn, vss));

    end
endmodule
