# Model switches read wrongly in AC

The first model wrote each switch as `s0*(V/r_on + c_on*ddt(V))`, with the
state factor s0 outside ddt. OpenVAF compiled it into an implicit equation
for every such branch, and ngspice's AC analysis then gave a response that
the same element values did not give. At tt the model read -0.10 dB and
96.1 deg in state 00 where the fitted network, solved directly in numpy,
read -1.93 dB and 96.8 deg. The driver's nodes agreed, and the difference
began at the filter, where the first of these branches sat.

The charge is now written inside ddt (`ddt(s0*c_on*V)`, and the same for
the replica nodes' capacitance), which OpenVAF compiles without implicit
equations. The model then matched the numpy solution at every node, and
`signoff sim signoff/phase_shifter.toml model --corner tt` read an error of
0.20 deg against the extracted transistors.
