# Magic adds met4 over a MIM plate to the capacitor

A single 6.64 um cap_mim_m3_1 unit with met4 over the whole plate, as the
kit's generator draws it, extracted with 4.0 fF between its plates besides
the device itself, 4 % of its 92 fF. Magic's extraction rules count met4 over
met3 at 84 aF/um2 and do not take capm, which lies between them and carries
the met4 net, as a shield. The top plate is now contacted by one row of via3
along its foot under a 0.4 um met4 strip, which leaves about 0.3 fF of that
term in the extracted netlist.
