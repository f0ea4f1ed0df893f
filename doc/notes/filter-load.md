# Load on the filter outputs

Each filter output carries its own three switch sources and, through the
switch that is on, either MP or a replica node. The filter's loss grows by
about 1 dB for each 50 fF on an output, so this load was accounted element
by element. The device figures come from an operating point on the deck of
`signoff sim signoff/phase_shifter.toml ac --corner tt --samples 0`, with
the kit's capbd, capbs and cgg of each device printed. The output pair's
input is taken as the replica's 88 fF MIM that matches it, and the MIM and
wire figures are the netlist's.

The load on MP at tt is listed in the following table.

| Element                                            | fF   |
|----------------------------------------------------|------|
| switch that is on, drain junction and half channel | 11.3 |
| three switches that are off, drain junctions       | 16.5 |
| output pair input with Miller part, through Cc3    | 84   |
| Cc3 bottom plate on the gate, through Cc3          | 19   |
| wire inside the core (estimate)                    | 10   |
| route from the core to Cc3 (estimate)              | 6.5  |
| total                                              | 147  |

Each filter output adds its three switch source junctions (6.7 fF each,
20 fF) to that. The replica node is built to the same list, and the ac
bench's capacitance print agrees within 4 % at tt, ss_cold, ss_hot and
ff_hot once the replica's input MIM went from 5.9 to 6.5 um, because the
output pair's Miller part grew when its load lost 61 fF of bottom-plate
estimate.

The cut that paid was the bottom plate of Cc3. The first cut carried a 3 %
estimate (60 fF) on the output pair's gate, and the kit's coefficients give
18 fF with a 20 um route. With the other plate estimates put on the same
basis, select.gain_db rose from -3.66 to -1.04 dB at tt and from -6.52 to
-3.99 dB at ff_hot with VDD 1.62 V (`signoff sim ... select`).

The other candidates were tried on copies of the design, each with the small-signal gain of
`signoff sim ... ac --samples 0` in dB.

| Change                           | tt    | ff_hot, 1.62 V | ss_hot |
|----------------------------------|-------|----------------|--------|
| this design                      | -0.71 | -3.73          | -1.83  |
| output pair 60 um instead of 72  | -0.65 | -3.65          | -1.84  |
| output pair 88 um                | -0.94 | -4.04          | -2.00  |
| switches 10 um instead of 12     | -0.59 | -3.63          | -1.73  |

None was kept. The narrower pair buys under 0.1 dB and loses it at ss_hot,
and 10 um switches buy 0.1 dB but take Ron to 88 ohm at ss_cold, past the
15 % budget of the last filter resistor. What remains on MP is mostly the
output pair's own input, which sets the output stage's gain.
