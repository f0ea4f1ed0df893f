# Gate bias that did not track temperature

VB1 and VB3 first came from a diode-connected NMOS at low current density
(L 0.5 um, W 4 um, 150 uA), sized to sit one tail saturation voltage above
the pair's VGS at tt. Its strong-inversion VGS falls at 0 C while the pair's
moderate-inversion VGS rises, so at ss_cold the tail drains fell to 0.13 V
and both tails left saturation (bias bench, ss_cold).

Fix: each VB is now a replica of its own pair at the pair's current density
(driver 11.5 um, output 7.2 um, both L 0.15 um, 150 uA), standing on a
2 kohm res_high_po. The 0.3 V across the resistor sets the tail's drain
voltage, and the replica's source sits at the same potential as the pair's,
so body effect cancels too. The bias bench reads tail drains of 0.27 to
0.30 V at tt, ss_cold, ss_hot and ff_hot.

The 2 kohm resistor was later shortened and stood on a knee device that
tracks the tails' saturation voltage, because its own corner spread set the
tail VDS (see the note Tail currents that moved with the supply).
