# The hot ss Liberty file is not the slowest

The decoder flow was first set up with ss at 100 C and 1.60 V as its slow
corner, taken as the slow end of 0 to 85 C. The ss file at -40 C gives
less setup slack on the routed result, 2.102 ns against 2.282 ns at
100 C (`signoff sim signoff/phase_shifter.toml flow --corner tt`). At
1.60 V the kit's inverter rises more slowly cold and falls more slowly
hot, so neither file brackets the range alone.

The routed result is now timed with both temperature ends of the ss and
the ff files, and the worst of the four is the figure. The flow itself
repairs at the two cold files.
