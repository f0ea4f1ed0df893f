# Neighbouring columns raised the core's step error

After the resistor columns were packed to a pitch of 2.6 um, with tighter
capacitor columns and wider track gaps, the extracted core's step error rose
from 0.21 to 0.29 deg at tt (`signoff sim signoff/ps_core.toml core --corner
tt`). The columns stand in the order I+ Q+ I- Q- Q- I- Q+ I+, so
neighbouring heads and strips couple I+ to Q+, Q+ to I-, and I- to Q-, but
never Q- to I+. The four steps then see different couplings: the extraction
gave 3.4 fF between a_qp and a_in against 1.7 fF between a_qn and a_ip.

A ptap strip now stands between every two resistor columns, with a vss rail
over it that runs through the buses on met1 and, beside the last segments
into the output bus, on met3. Every resistor column then has the same
neighbours. The step error is 0.07 deg at tt, 0.11 deg at ss_hot and
0.07 deg at ff_hot (`signoff run signoff/ps_core.toml`). About 0.5 fF of the
uneven coupling is left on each bus, because a strip that crosses a bus
couples more to the tracks beside its own than to the others, and the bus
has no track beside both Q- and I+.

In the redraw that shortened the core's wiring (design note: Extracted core
wiring is far above the estimates), the rails stop at the edge of each bus,
where they crossed every track, and the met3 rails stop above the output
bus. The strips now cross the buses with no rail beside them. The step
error rose to 0.16 deg at tt, 0.15 deg at ss_hot and 0.18 deg at ff_hot
(`signoff run signoff/ps_core.toml`), well inside the 1.5 deg row.
