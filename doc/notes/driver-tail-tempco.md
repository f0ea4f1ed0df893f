# Driver tail that rises with temperature, not kept

The first candidate for gain at the hot corners was a driver tail that
rises with temperature, so that the driver pair's gm holds over
temperature and not over the resistor corner (Architecture of the 2-bit
quadrature-select phase shifter, revision 4, section 12.2). It was built
and measured on a scratch copy of commit 5e3d25f, before the pairs became
low-threshold devices, and it is not in the design. This note keeps the
circuit's form, its figures and the reason.

## 1 Circuit

The driver tail took its own gate, VTAILD, set above vtail by the drop of
a 5.6 kohm poly resistor. The current through that resistor was a PTAT-like
source less a CTAT sink, both VGS-like voltages over res_high_po, so the
drop was a resistor ratio times a voltage difference that is zero near
27 C, and neither the tail nor its increment scaled with the resistor
corner. The section closed no loop and took its currents from the PMOS
mirror gate of ps_bias. It held these parts:
- a PMOS Widlar on the mirror gate at 1/44 of the diode's density (15 uA),
  cascoded, as the PTAT source;
- a stack of two weak-inversion NMOS diodes (L 1 um, W 40 um) copied onto
  a 39 kohm resistor (13 uA) as the CTAT sink;
- a cold rectifier of half-size copies of both and two pfet_01v8_lvt
  diodes, which flattened the tail below 27 C;
- a fixed 2 uA sink from the reference, which cancelled the part of the
  Widlar current that does not scale as 1/R.

The section drew 29 uA at tt and added 27 devices.

## 2 Results

The driver tail current of a standalone bench (ps_bias with one ps_driver
on VTAILD and one on vtail) is given in the following table, in mA and
against 3 mA.

| Corner | 0 C | 27 C | 85 C |
|---|---|---|---|
| tt, 1.8 V | 2.833 (-5.6 %) | 3.007 (+0.2 %) | 3.525 (+17.5 %) |
| ss, high passives, 1.62 V | 2.789 (-7.0 %) | 2.965 (-1.2 %) | 3.480 (+16.0 %) |
| ff, low passives, 1.98 V | 2.876 (-4.1 %) | 3.055 (+1.8 %) | 3.587 (+19.6 %) |
| ss, low passives, 1.62 V | | | 3.449 (+14.9 %) |
| ff, high passives, 1.62 V | | | 3.522 (+17.4 %) |

One driver device's gm at tt read 20.35, 20.19 and 20.44 mS at 0, 27 and
85 C, against 21.06, 20.19 and 18.53 mS with the fixed tail, so the
section did what it was built for. The supply ends moved the tail by 1.2
to 1.8 %, and 30 fixed-seed samples gave the section's share of the tail
current a sigma of 1.25 %.

In the whole macro (`signoff sim signoff/phase_shifter.toml select` on the
same copy), the gain moved as follows:

| Corner | Gain before, dB | Gain after, dB | Power before, mW | Power after, mW |
|---|---|---|---|---|
| tt, 1.8 V | -2.229 | -2.232 | 11.81 | 11.86 |
| ss_hot, 1.62 V | -3.925 | -3.871 | 10.65 | 11.49 |
| ss_hot, 1.98 V | -2.515 | -1.854 | 13.18 | 14.22 |
| ff_hot, 1.98 V | -3.392 | -2.700 | 13.07 | 14.34 |
| ff_hot, 1.62 V | -4.893 | -4.294 | 10.54 | 11.53 |

## 3 Reason

At ss_hot with 1.62 V the extra 0.46 mA bought 0.05 dB. The driver drains
fell to 0.59 V under a 1.17 V gate, and the pair lost in output
resistance what it gained in gm. The gain is short exactly where the
headroom is short, so the tracked current buys gain only where the supply
or the threshold leaves room (ff_hot, +0.6 dB). With the low-threshold pairs
of commit 56c86ad, the driver keeps 0.27 V of gate-drain margin to
threshold at ss_hot with 1.62 V. 16 % more current drops about 0.14 V more
across RL1 there, which would leave about 0.13 V against the 0.2 V that
the design now holds (a hand calculation from the bias bench). The
section also missed three of its own rules: the driver tail sat 81 mV
above saturation at ss, low passives, 85 C, 1.62 V, against 100 mV; its
current came within 2 % of final 53 ns after EN at ss_cold, against 40 ns;
and its 1.25 % sigma would have added to the tails' own. The low-threshold
pairs reach the gain targets without it (gain note, section Margin for the
3-bit macro).

## 4 Attempts on the way

Each attempt was run through the standalone bench on the same copy.

| Attempt | Result |
|---|---|
| a separate tail-kind diode as the whole output, 25 or 50 uA | 7.6 or 4.6 % sigma against the 60-finger tail, and a 13 % spread from ff_hot to ss_hot at 25 uA |
| NMOS delta-VGS Widlar through a PMOS mirror, NMOS VGS follower | the shift moved 5 mV from ss_hot to ff_hot at 27 C, 2.5 mV sigma, 18 mV off 120 ns after EN |
| a PNP emitter-base voltage as the CTAT part | the stack needed 1.52 to 1.58 V, no room at 1.62 V |
| strong less weak NMOS VGS as the PTAT part | 1.9 mV sigma, 2.1 mV over supply |
| the reference diode less a weak VGS as the PTAT part | 13.3 against 19.7 mV between the resistor corners at ss, 85 C |
| vtail less a weak VGS as the PTAT part | 4.5 mV from ss_hot to ff_hot at 27 C |
| a straight shift with no rectifier | -7.6 to -8.0 % at 0 C with +15 % at 85 C |
| a degenerated lvt rectifier | leaked 0.18 to 0.22 uA at ff, 85 C |
| the Widlar without the fixed sink | 3.6 mV between the resistor corners at 85 C |
