# Tail currents that moved with the supply

## 1 Design

ps_bias turns the 20 uA sunk into IBIAS into the tail gate vtail and the
pair gate biases VB1 and VB3 through two mirrors. The first is an NMOS
mirror of 1 to 5 (xdref to xsink) whose cascode gate vcasn comes from a long
diode fed by an always-on PMOS. The second is a wide-swing PMOS mirror.
Every PMOS unit on pgate stands under a cascode on vcasp, so every unit
works at the same VSD of about 0.2 V at any supply.

The 208 uA tail gate branch feeds a reference tail unit (xdtail, one
fifteenth of a tail with the tails' 5 um fingers) through a replica of the
driver pair (xrtail, at the pair's current density, gate on VB1). The unit's
gate is the replica's drain, so the unit's drain sits where the pairs'
sources sit, at the tails' own VDS. A drain tracking sink on vtail takes 5
to 8.5 uA from the unit, because the pairs' drains move with VDD and the
resistor corner while the replica's drain does not (note Tail ratio at the
crossings).

VB1 and VB3 still come from replicas of their pairs, with the pairs' 4 um
fingers and near the pair density, in 78 uA branches. Under each replica, a
resistor (w 1 um, l 8.75 um for VB1 and 8.65 um for VB3) stands on a knee
device made of five units of a tail-type diode (xdknee, 33 uA). It carries
2.4 units of current and therefore works in triode, so its VDS follows the
tails' own saturation voltage over the corners (section 10 gives the
change from three units). The states with
EN low and the start at wake-up are described in the note Enable paths of
the cascoded bias.

## 2 Fault

The bias bench (`signoff sim signoff/phase_shifter.toml bias --corner ff_hot
--at vdd=1.62,1.98`) on the first cut read a driver tail of 2.887 mA at
1.98 V and 2.618 mA at 1.62 V, 9 % apart. VB1 fell by 29 mV and the driver
tail's VDS by 34 mV, to 0.245 V. At 1.62 V every corner ran 3 to 13 % under
the 3 mA design current, and ss_hot at 1.98 V ran 6.6 % over.

## 3 Cause

The causes are the following:
- xsink hung from the PMOS diode, one VSG below VDD, so its VDS followed the
  supply and its current changed by channel-length modulation at L 0.5 um.
  The PMOS branches into vtail, VB1 and VB3 did the same, because their VSD
  is VDD less the load.
- xdtail was diode-connected at a VDS of 0.8 V while the tails sat at 0.25
  to 0.33 V. Near saturation at L 0.25 um the tails' current depends
  strongly on VDS, so the 30 to 1 ratio depended on both voltages. xdtail
  also had 2 um fingers against the tails' 5 um.
- VB1 and VB3 fell with their branch currents at low supply and took the
  tails' VDS with them.

## 4 Fix

Each cause was removed as follows:
- The NMOS mirror is cascoded, so xsink and xdref sit at the same VDS. The
  cascode gate comes from its own diode rather than from a resistor in the
  IBIAS path, so IBIAS stays at one VGS (0.64 to 0.71 V, ibias_v). The bench
  source is a PMOS mirror and loses current as IBIAS rises.
- Every PMOS unit is cascoded on vcasp, which gives them all the same VSD.
- xdtail stands under the driver pair replica described above.
- The VB branches are cascoded too, so VB1 and VB3 move by 6 mV at most over
  the supply range.
- The knee device replaces most of the VB resistor. With a 2 kohm resistor
  alone, the tails' VDS at ss_hot came out 60 mV above that at ff_hot,
  because the resistor corner is +14 % and -15 %. No VB current then met
  both the margin at ff_hot and 1.62 V and the gain at ss_hot. At 144 uA the
  output tail kept 0.098 V at ff_hot, and a VB3 raised just enough for
  0.102 V gave -4.90 dB at ss_hot, against -4.88 dB before. With the knee
  device the ss_hot and ff_hot margins lie within 10 mV of each other.

## 5 Results

The bias bench gives the figures below, from `signoff sim
signoff/phase_shifter.toml bias --corner CORNER --at vdd=1.62,1.98` at each
corner. Currents are in mA and margins (VDS less the model's saturation
voltage) in volts. The figures of the rework as first merged are given
beside each figure, as driver / output.

| Corner  | VDD  | Driver tail | Output tail | Driver margin | Output margin | Tails before  | Margins before |
|---------|------|-------------|-------------|---------------|---------------|---------------|----------------|
| tt      | 1.62 | 2.988       | 2.987       | 0.149         | 0.149         | 2.967 / 2.955 | 0.131 / 0.125  |
| tt      | 1.98 | 3.023       | 3.025       | 0.168         | 0.169         | 3.030 / 3.022 | 0.148 / 0.143  |
| ss_cold | 1.62 | 3.007       | 3.006       | 0.158         | 0.158         | 2.993 / 2.982 | 0.142 / 0.136  |
| ss_cold | 1.98 | 3.041       | 3.044       | 0.174         | 0.176         | 3.052 / 3.045 | 0.157 / 0.152  |
| ss_hot  | 1.62 | 3.020       | 3.018       | 0.137         | 0.136         | 3.000 / 2.986 | 0.126 / 0.118  |
| ss_hot  | 1.98 | 3.052       | 3.057       | 0.154         | 0.157         | 3.055 / 3.046 | 0.141 / 0.135  |
| ff_hot  | 1.62 | 2.983       | 2.979       | 0.132         | 0.130         | 2.959 / 2.947 | 0.114 / 0.109  |
| ff_hot  | 1.98 | 3.021       | 3.022       | 0.155         | 0.156         | 3.028 / 3.022 | 0.135 / 0.131  |

Every tail stays within 1.9 % of 3 mA. The bench source is itself a PMOS
mirror, and its current (reference_ua) rises from 19.8 to 20.0 uA over the
supply range, about 0.9 %. Against that current the tails now move by 0.2 %
over the supply at tt. The ratio is 1.0 % higher at ss_hot than at tt and
0.5 % lower at ff_hot, because the kit's corner shift differs between the
reference unit (20 um in four fingers) and a tail (300 um in 60 fingers).
Among the bias devices, the reference unit keeps at least 0.12 V of margin,
the replica 0.39 V, xsink 0.07 V and the PMOS tail unit 0.06 V.

## 6 Crossings

The crossing configuration gives the figures below, from `signoff sim
crossings/phase_shifter.toml bias --corner NAME --at vdd=1.62,1.98`. The
crossings ff_low_hot_low_supply and ss_high_cold_high_supply read exactly as
ff_hot and ss_cold, because `--at` sets the supply and the locked ff and ss
corners carry the same resistors and capacitors.

| Crossing                 | VDD  | Driver tail | Output tail | Driver margin | Output margin | Tails before  | Margins before |
|--------------------------|------|-------------|-------------|---------------|---------------|---------------|----------------|
| ss_low_hot               | 1.62 | 3.015       | 3.023       | 0.104         | 0.108         | 3.014 / 3.004 | 0.092 / 0.087  |
| ss_low_hot               | 1.98 | 3.041       | 3.051       | 0.119         | 0.124         | 3.072 / 3.064 | 0.104 / 0.101  |
| ff_low_hot_low_supply    | 1.62 | 2.983       | 2.979       | 0.132         | 0.130         | 2.959 / 2.947 | 0.114 / 0.109  |
| ff_low_hot_low_supply    | 1.98 | 3.021       | 3.022       | 0.155         | 0.156         | 3.028 / 3.022 | 0.135 / 0.131  |
| ff_high_cold             | 1.62 | 2.957       | 2.944       | 0.194         | 0.185         | 2.914 / 2.904 | 0.165 / 0.159  |
| ff_high_cold             | 1.98 | 3.003       | 2.997       | 0.220         | 0.216         | 2.984 / 2.981 | 0.188 / 0.186  |
| ss_high_cold_high_supply | 1.62 | 3.007       | 3.006       | 0.158         | 0.158         | 2.993 / 2.982 | 0.142 / 0.136  |
| ss_high_cold_high_supply | 1.98 | 3.041       | 3.044       | 0.174         | 0.176         | 3.052 / 3.045 | 0.157 / 0.152  |
| ff_high_hot_low_supply   | 1.62 | 2.974       | 2.962       | 0.157         | 0.149         | 2.931 / 2.913 | 0.140 / 0.130  |
| ff_high_hot_low_supply   | 1.98 | 3.023       | 3.018       | 0.184         | 0.180         | 3.002 / 2.991 | 0.165 / 0.159  |
| ss_low_cold              | 1.62 | 3.001       | 3.007       | 0.127         | 0.130         | 3.007 / 2.999 | 0.110 / 0.106  |
| ss_low_cold              | 1.98 | 3.027       | 3.035       | 0.141         | 0.146         | 3.069 / 3.063 | 0.122 / 0.119  |

Every tail lies between 2.944 and 3.057 mA, within 1.9 % of 3 mA, and every
margin is at least 104 mV. Before the repairs, four crossings broke the 2 %
rule and ss_low_hot broke the 100 mV rule (note Tail ratio at the
crossings).

## 7 Mismatch

The bias bench with mismatch, `signoff sim signoff/phase_shifter.toml bias
--corner tt --samples 30`, gives the spread of 30 fixed-seed samples below.
Currents are in mA and voltages in volts.

| Figure      | Range before   | Sigma before | Range          | Sigma |
|-------------|----------------|--------------|----------------|-------|
| Driver tail | 2.703 to 3.262 | 0.131        | 2.729 to 3.218 | 0.114 |
| Output tail | 2.641 to 3.230 | 0.137        | 2.736 to 3.327 | 0.135 |
| VB1         | 1.044 to 1.339 | 0.065        | 1.052 to 1.428 | 0.073 |
| VB3         | 1.086 to 1.438 | 0.075        | 1.092 to 1.470 | 0.086 |

The driver tail's sigma fell from 4.4 to 3.8 % with the larger reference
unit, and the output tail's stayed at 4.5 %. The bench source alone spreads
by 2.8 % (reference_ua, sigma 0.557 uA of 20 uA), and the tail current per
unit of reference current spreads by 2.9 % (driver) and 3.2 % (output),
against 3.6 and 3.9 % before. The output tail gains less, and VB1 and VB3
spread more, with the smaller VB branches.

## 8 VB branch cascodes

The PMOS cascodes of the VB branches (xpcvb1, xpcvb3) leave saturation at
ss_hot with 1.62 V. Their VSD less saturation voltage (vb1_cascode_margin_v
and vb3_cascode_margin_v on the bias bench) is -19 and -70 mV, against -3
and -46 mV before, and the mirror devices under them keep 73 and 62 mV. The
cascode's margin is set by vcasp and the cascode's threshold against the VB
node, to first order independent of the branch current, so the longer VB resistors
made it worse. VB1 and VB3 still move by less than 9 mV over the supply at
ss_hot (1.140 to 1.145 V and 1.192 to 1.201 V).

## 9 Power, wake-up and gain

The select, wake and standby benches give the figures below, from `signoff
sim signoff/phase_shifter.toml select --corner CORNER` (with `--at
vdd=1.62` where marked), `signoff sim signoff/phase_shifter.toml wake
--corner CORNER` and `signoff sim signoff/phase_shifter.toml standby
--corner ff_hot`, with the drawn core in place.

| Case             | Gain before, dB | Gain, dB | Power before, mW | Power, mW |
|------------------|-----------------|----------|------------------|-----------|
| tt               | -2.790          | -2.812   | 11.804           | 11.812    |
| tt at 1.62 V     | -3.343          | -3.348   | 10.498           | 10.549    |
| ss_hot at 1.62 V | -4.241          | -4.335   | 10.603           | 10.655    |
| ff_hot at 1.62 V | -5.532          | -5.555   | 10.474           | 10.529    |

| Corner  | Wake-up before, ns | Wake-up, ns |
|---------|--------------------|-------------|
| tt      | 40.2               | 62.8        |
| ss_cold | 51.7               | 79.6        |
| ss_hot  | 53.8               | 82.9        |
| ff_hot  | 29.6               | 47.2        |

The standby bench reads 0.0256 uA at ff_hot, as before. Halving the VB
branches alone saved 0.23 mW at tt (11.574 mW), and the larger reference
branch and the drain tracking sink took it back, because the crossings
needed them. The supply current less both tails (supply_ma on the bias
bench, which includes the 20 uA reference) is 0.53 mA at tt with 1.62 V,
against 0.55 mA before. Wake-up is slower because
VB1 and VB3 slew at about half the former rate.

## 10 Knee in triode

The second design review showed that the knee of three units sat at the
edge of saturation rather than below it. VB1 and VB3 then had a source
resistance of about 10 kohm, and mismatch moved them far (section 7). The
knee is now five units carrying the same 2.4 units of current, well in
triode, and the VB resistors are 8.75 and 8.65 um long to keep VB1 and VB3
near their values. The bias bench with 30 samples at tt (`signoff sim
signoff/phase_shifter.toml bias --corner tt --samples 30`) reads the spread
below, with the three-unit knee beside it.

| Figure             | Three units, range | Sigma | Five units, range | Sigma  |
|--------------------|--------------------|-------|-------------------|--------|
| VB1, V             | 1.052 to 1.428     | 0.073 | 1.073 to 1.125    | 0.013  |
| VB3, V             | 1.092 to 1.470     | 0.086 | 1.124 to 1.188    | 0.016  |
| Driver tail, mA    | 2.729 to 3.218     | 0.114 | 2.726 to 3.218    | 0.114  |
| Output tail, mA    | 2.736 to 3.327     | 0.135 | 2.738 to 3.218    | 0.120  |
| Driver margin, V   | 0.124 to 0.431     | 0.063 | 0.137 to 0.181    | 0.009  |

At nominal VB1 and VB3 now follow the resistor corner by about 30 mV
(1.169 and 1.221 V at ss_hot, 1.010 and 1.061 V at ff_hot with 1.62 V).
The tails stay within 2 % of 3 mA with at least 102 mV of margin at every
corner and crossing at 1.62 and 1.98 V (bias bench, `--at vdd=1.62,1.98`).
The select bench reads -4.89 dB at ff_hot with 1.62 V (from -4.96 dB),
-3.93 dB at ss_hot (from -3.74 dB) and -2.23 dB at tt, and the ripple bench
-45.1 dBc at ss_hot (from -46.7 dBc), each from `signoff sim` at that case.
