# Tail ratio at the crossings

The tails copy the reference tail unit xdtail in ps_bias, which stands under
a replica of the driver pair (note Tail currents that moved with the supply).
The bias bench was run at the six crossings of the crossing configuration,
`signoff sim crossings/phase_shifter.toml bias --corner NAME --at
vdd=1.62,1.98`, against the rule that each tail stays within 2 % of 3 mA
with at least 100 mV of margin.

## 1 Fault

Before the change, four crossings broke the rule. The output tail read
2.904 mA (3.2 % low) at ff_high_cold with 1.62 V and 2.913 mA at
ff_high_hot_low_supply, while the driver tail read 3.072 mA (2.4 % high) at
ss_low_hot and 3.069 mA at ss_low_cold, both with 1.98 V. The output tail
margin at ss_low_hot with 1.62 V was 87 mV.

## 2 Cause

The ratio of a tail to the bench reference (tail current over reference_ua)
showed three parts:
- The pairs' drains sit at VDD less the load drop, and the pairs' VGS falls
  by DIBL as the drains rise. The replica's drain is vtail, which does not
  move. The ratio therefore rose 1.1 % from 1.62 to 1.98 V at tt and fell
  about 1 % with high resistors.
- Against the 60-finger tails, the two-finger reference unit ran 1.0 %
  high at ss_hot and 0.5 % low at ff_hot with 1.62 V, with the same 5 um
  fingers and density.
- The bench reference itself rises 0.9 % from 1.62 to 1.98 V.

Halving the VB branches and lengthening the VB resistors moved none of
these. With them alone the tails spanned 2.898 to 3.077 mA.

## 3 Fix

The reference unit now has four fingers (xdtail 20 um, xrtail 16 um) and
twice the branch current. With 1.62 V the ratio against tt fell from
+1.0 to +0.6 % at ss_hot and rose from -1.8 to -1.3 % at ff_high_cold.

A drain tracking sink (xsdrn) takes current from the tail unit. It mirrors
a 175 um poly resistor (xrdrn) from VDD into a long diode, so its current
(drain_sink_ua on the bias bench, 4.7 to 8.4 uA) rises with VDD and falls
with the poly sheet, as the pairs' drains do. With it the ratio moves by
0.2 % over the supply at tt, and by 0.3 % between the resistor corners at
ff_hot with 1.62 V. The branch is 4 % above twice the diode's current to
make up for the sink.

## 4 Results

The tails now lie between 2.944 and 3.057 mA (-1.9 to +1.9 %) at every
locked corner and crossing, with at least 104 mV of margin (note Tail
currents that moved with the supply, sections 5 and 6).

The change costs gain at ss_hot with 1.62 V. `signoff sim
signoff/phase_shifter.toml select --corner ss_hot --at vdd=1.62` reads
-4.335 dB against -4.241 dB before. Of the 0.094 dB, 0.06 dB comes from the
longer VB3 resistor alone (-4.304 dB with the VB changes only), because the
output pair loses drain headroom. The rest comes from the output tail, which
now runs 1.1 % higher at ss_hot. A VB3 resistor of 4.55 um gave -4.298 dB
but left the output tail 2.2 % low at ff_high_cold with 1.62 V.
