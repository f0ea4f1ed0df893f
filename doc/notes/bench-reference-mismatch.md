# Bench reference in the power samples

The power row with mismatch samples at tt read a sigma of 0.43 mW, with 11
of 30 samples over 12 mW (`signoff sim signoff/phase_shifter.toml power
--corner tt` with a scratch row of 30 samples, commit 5da89d5). Part of it
was the bench's own reference. Its PMOS mirror (benches/reference.sp, L 1
um and W 4 um) draws mismatch like every device of a run, and its output
varied by 2.8 % sigma, which every tail copies.

The specification's bench supplies a 20 uA reference, and its error is not
the macro's. The mirror is now L 8 um and W 32 um at the same W/L, so it
keeps its compliance and VSD, and its own sigma falls by a factor of 8. The
same run then reads a sigma of 0.26 mW (11.42 to 12.43 mW over 30
samples). Standby at ff_hot (0.028 uA), the reference at tt (19.91 uA) and
the wake bench at ss_hot (52.5 ns) read as before the change.
