# Extracted core wiring is far above the estimates

The schematic carried 5 fF of wire on each filter node, 3 % of each MIM
plate on its driving node, and 10 fF on MP, MN and each replica node. The
drawn core carries 27 fF on FP and FN, 32 to 34 fF on each inner filter
node, 37 to 38 fF on each filter output and about 33 fF on MP, MN and each
replica node. A 94 um met2 track with a shield on either side takes about
12 fF of that. The rest comes from the vertical strips, the resistor heads,
the bottom plates and the switches' own source and drain metal.

The core's loss from FP, FN to MP, MN (core.core_gain_db) is 18.4 dB at tt
on the extracted core, against 16.6 dB on the schematic with the estimates
and 16.0 dB without them (`signoff sim signoff/ps_core.toml core --corner
tt`, with and without --schematic). The macro's own benches, run with the
extracted core in place of ps_core, give a small-signal gain of -5.3 dB at
tt against -3.3 dB with the estimates, and a transient gain of -6.9 dB at
ss_hot against the -6 dB gain row.

Wider gaps between the tracks and their shields, tighter columns and
narrower strips took 2 to 3 fF off each node. A gap beyond 0.6 um
lengthens every strip that crosses a bus by more than it saves on the
track. The gain row on the extracted core is listed in signoff/pending.
