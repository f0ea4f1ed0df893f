# Capacitor blocks of 2 x 4 need long lanes

Each stage's capacitors were drawn as a 2 x 4 block (I+ Q+ I- Q- over
Q- I- Q+ I+) to halve the length of the filter tracks. Both rows lie
between the same two buses, so the upper row's top plates and the lower
row's bottom plates must pass the other row. The first lanes carried these
lines on met3 between vss lines, and DRC failed in both tools: met3 of
another net must keep 1.2 um from a bottom plate in KLayout (capm.2b_a) and
1.34 um from capm in Magic (capm.11), and plates of two rows must keep
1.2 um (capm.2b).

The lanes were then drawn on met4, which has no such rule, with the bottom
plate's own met3 reaching under them. DRC and LVS passed, but the lanes
cost more than the shorter tracks saved: 32.2 fF on a_ip against 29.7 fF
for one row of eight units with the same other changes (`signoff extract
signoff/ps_core.toml ps_core`). Each stage is again one row of eight units,
split left and right of its resistors.
