# Operating point at the corners

The bias bench (`make bias CORNER=...`, an operating point with EN high and
state 00) gives the node voltages below, in volts, and the VDD current in mA.
They replace the table in section 4 of Architecture of the 2-bit quadrature-select phase shifter
(revision 2), which asked for the drains at or
above the gates: here the drains sit up to 0.52 V below, and the pairs stay
saturated because VGD stays under Vth (0.71 to 0.81 V with the source near
0.3 V) by more than the signal swing (Vth from the design review's sketch).

| Corner  | VB1   | VB3   | tail gate | driver drain | driver tail | output drain | output tail | IDD  |
|---------|-------|-------|-----------|--------------|-------------|--------------|-------------|------|
| tt      | 1.090 | 1.129 | 0.801     | 1.089        | 0.278       | 1.008        | 0.273       | 6.09 |
| ss_cold | 1.154 | 1.191 | 0.826     | 0.836        | 0.280       | 0.747        | 0.273       | 5.98 |
| ss_hot  | 1.147 | 1.188 | 0.798     | 0.761        | 0.297       | 0.664        | 0.288       | 6.29 |
| ff_hot  | 1.007 | 1.051 | 0.767     | 1.335        | 0.279       | 1.261        | 0.276       | 6.28 |

The tightest device is the output pair at ss_hot, with 0.38 V from drain to
source. The tails keep 0.27 V or more at every corner.

The table above is the first cut's. The tails now hold 3 mA at every corner
and sit at 0.25 to 0.29 V, and the bias bench prints the tail currents and
margins (see the note Tail currents that moved with the supply).
