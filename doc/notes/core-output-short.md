# Filter outputs shorted to vss in the first core layout

The first full drawing of ps_core failed LVS with all four filter outputs
joined to vss. The switch drops climb to the output bus on met1, and they
crossed it at the same x as the resistor chains' last met1 segments and the
vss rails beside the resistors. The last resistor segment now comes down to
the output bus on met3, where only the capacitor pads lie, and the rails
beside the resistors stop above the output bus. `signoff extract
signoff/ps_core.toml ps_core` then matched.
