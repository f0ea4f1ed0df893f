# Enable paths of the cascoded bias

The cascodes and the reference tail unit added to ps_bias (see the note Tail
currents that moved with the supply) brought new nodes, among them the
cascode gates vcasn and vcasp and the unit's drain stail. Each one needed
its own state with EN low and its own start at wake-up. The figures below
come from `signoff sim signoff/phase_shifter.toml standby --corner ff_hot`
and `signoff sim signoff/phase_shifter.toml wake --corner ss_hot` on the
intermediate versions, and from the same commands on the final one.

## 1 Standby leak through the vcasp sink

The sink that pulls vcasp down first returned to nsrc, under the EN switch
like the reference. With EN low, vcasp is grounded, so that sink (gate on
IBIAS, which floats up) joined nsrc to ground around the EN switch. The
bench reference and the pgate pull-up then flowed through xdref and xsink,
and the standby bench read 124 uA. The sink now returns to VSS. Its drain is
grounded with EN low, so it carries nothing, and the standby bench reads
0.026 uA (0.012 uA before the rework).

## 2 Reference held off at wake-up

A grounded vcasn kept the NMOS cascodes off after EN rose until the few uA
of its source had charged the cascode gates, and IBIAS floated up in that
time. A vcasp resting at VDD was as slow to fall, because its small sink has
to discharge the gates of every PMOS cascode. The wake bench read 85 ns, and
98 ns with vcasn fixed alone, against 72 ns before the rework. Now vcasn
rests at VDD through its always-on source, which draws nothing because its
diode returns to nsrc. vcasp is grounded with EN low and its diode has its
own EN switch. Both cascodes therefore conduct as soon as EN rises, and the
wake bench reads 71 ns.

## 3 Tail gate overshoot

The replica above the reference tail unit has its gate on VB1, which rises
slowly because it charges the input capacitors. Until then the 100 uA of the
tail gate branch had nowhere to go, and vtail rose to 1.47 V (vtail_max_v,
0.80 V before the rework). The tails then switched on harder as VB1 came up,
and the filter input dipped to -0.31 V (filter_min_v, -0.18 V before). A
diode from vtail to stail (xbtail, 8 um at L 0.5 um) now takes that current,
and vtail peaks at 0.94 V. In operation the diode sits 0.5 V from gate to
source and passes at most 0.71 uA (tail_bypass_ua on the bias bench, at
ff_hot), which still flows in the reference unit. The dip is now -0.20 V.
