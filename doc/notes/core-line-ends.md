# Vias at the ends of narrow lines

With the filter tracks, strips and gate lines narrowed to 0.3 um, a via at
the end of a line had 0.05 um of metal beyond it. KLayout reported m3.4
(met3 around via2) and via.5a (met1 around via1), and Magic reported the
same. Every line that ends on a via now runs 0.1 um past it, and both
tools pass (`signoff run signoff/ps_core.toml --only drc`).
