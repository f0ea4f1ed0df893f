# Tail currents that moved with the supply

## 1 Design

ps_bias turns the 20 uA sunk into IBIAS into the tail gate vtail and the
pair gate biases VB1 and VB3 through two mirrors. The first is an NMOS
mirror of 1 to 5 (xdref to xsink) whose cascode gate vcasn comes from a long
diode fed by an always-on PMOS. The second is a wide-swing PMOS mirror.
Every PMOS unit on pgate stands under a cascode on vcasp, so every unit
works at the same VSD of about 0.2 V at any supply.

The 100 uA tail gate branch feeds a reference tail unit (xdtail, one
thirtieth of a tail with the tails' 5 um fingers) through a replica of the
driver pair (xrtail, at the pair's current density, gate on VB1). The unit's
gate is the replica's drain, so the unit's drain sits where the pairs'
sources sit, at the tails' own VDS.

VB1 and VB3 still come from replicas of their pairs at the pair density.
Under each replica, a short resistor now stands on a knee device made of six
units of a tail-type diode (xdknee, 33 uA). It carries 4.3 units of current
and therefore sits just below saturation, so its VDS follows the tails' own
saturation voltage over the corners. The states with EN low and the start at
wake-up are described in the note Enable paths of the cascoded bias.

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
voltage) in volts. The first cut is given beside each figure.

| Corner  | VDD  | Driver tail | Output tail | Driver margin | Output margin | First cut, driver / output |
|---------|------|-------------|-------------|---------------|---------------|----------------------------|
| tt      | 1.62 | 2.967       | 2.955       | 0.131         | 0.125         | 2.649 / 2.640              |
| tt      | 1.98 | 3.030       | 3.022       | 0.148         | 0.143         | 2.939 / 2.931              |
| ss_cold | 1.62 | 2.993       | 2.982       | 0.142         | 0.136         | 2.762 / 2.752              |
| ss_cold | 1.98 | 3.052       | 3.045       | 0.157         | 0.152         | 3.077 / 3.068              |
| ss_hot  | 1.62 | 3.000       | 2.986       | 0.126         | 0.118         | 2.912 / 2.898              |
| ss_hot  | 1.98 | 3.055       | 3.046       | 0.141         | 0.135         | 3.198 / 3.187              |
| ff_hot  | 1.62 | 2.959       | 2.947       | 0.114         | 0.109         | 2.618 / 2.610              |
| ff_hot  | 1.98 | 3.028       | 3.022       | 0.135         | 0.131         | 2.887 / 2.882              |

Every tail stays within 1.9 % of 3 mA. The spread that is left has three
parts. The bench source is itself a PMOS mirror, and its current
(reference_ua) rises from 19.8 to 20.0 uA over the supply range, about 1 %.
Against 150 times that current, the driver tail still rises by 0.9 to 1.4 %
from 1.62 to 1.98 V, mostly because the pairs' drains follow VDD and their
VGS falls by DIBL while the replica's VDS stays fixed. The same ratio is
about 1 % higher at ss than at tt and 0.5 % lower at ff, because the kit's
corner shift of the threshold depends on the total width (10 um in the
reference unit against 300 um in a tail). Among the new devices, the
reference unit keeps at least 0.10 V of margin, the replica 0.40 V, xsink
0.07 V and the PMOS tail unit 0.06 V, each at the same VDS as the device
that it mirrors.

The select bench gives the gain and power below, in dB and mW, from `signoff
sim signoff/phase_shifter.toml select` at each case.

| Case             | Gain, first cut | Gain  | Power, first cut | Power |
|------------------|-----------------|-------|------------------|-------|
| tt               | -3.66           | -3.13 | 10.98            | 11.80 |
| ss_cold          | -3.26           | -2.72 | 9.70             | 10.58 |
| ss_hot           | -4.88           | -4.67 | 10.20            | 10.60 |
| ff_hot           | -4.56           | -4.21 | 12.45            | 13.11 |
| tt at 1.62 V     | -4.51           | -3.66 | 9.34             | 10.50 |
| ff_hot at 1.62 V | -6.52           | -5.72 | 9.25             | 10.47 |

The power row of the specification applies at tt only. The bias itself takes
about 0.56 mA at tt.
