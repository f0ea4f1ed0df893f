# Gain budget does not hold

The architecture (Architecture of the 2-bit quadrature-select phase shifter, revision 2, section 5)
budgets at least 0 dB small-signal gain at tt and at least -2.5 dB
at every corner. The first cut gives, in the signoff run of the first cut
(schematic with wire estimates, driver tail at 3 mA):

| Corner  | ac.gain_ss_db | select.gain_db |
|---------|---------------|----------------|
| tt      | -3.3          | -3.7           |
| ss_cold | -2.9          | -3.3           |
| ss_hot  | -4.6          | -4.9           |
| ff_hot  | -4.3          | -4.6           |

The row limit of -6 dB is met on the schematic with 1.1 dB to spare at
ss_hot, but the extracted core and the crossings are still to come.

Stage gains at tt with the driver tail at 2.5 mA (AC, state 00, against the
source EMF):

| Stage                         | dB    | Plan |
|-------------------------------|-------|------|
| source, Cin and gate          | -1.1  | -0.9 |
| driver pair into RL1 and PPF  | +7.1  | +8.4 |
| Cc2                           | -0.5  | -0.9 |
| filter to the selected pair   | -15.9 | -14.0 |
| switches                      | -0.5  | -0.4 |
| Cc3                           | -0.7  | -0.9 |
| output pair into the load     | +8.3  | +10.0 |
| Cc4                           | -0.8  | -0.8 |

The pairs need VGS near 0.8 V at gm/Id 11 to 13, so the gate common mode is
1.0 to 1.16 V and the architecture's rule (section 4) of drain at or above gate left too little
drop. RL1 and RL3 were raised to 600 and 560 ohm with the drains allowed
below the gates, which the saturation condition permits (bias bench). The
filter loss is set by the load of every output (about 300 fF at 2.44 GHz
including the filter's own admittance), and the output gain by gm against
the 200 fF load plus the 90 fF bottom plate of Cc4.

Attempts, each an AC run at tt in plain ngspice before the bias rework
(plain runs read about 0.6 dB lower than signoff's, see ngspice-mode.md):

| Change                                         | Total, dB |
|------------------------------------------------|-----------|
| first cut                                      | -4.9      |
| filter R 1 kohm per stage                      | -6.3      |
| filter R 500/400/300 ohm, tapered              | -4.7      |
| filter poles reversed (3.4 GHz first)          | -4.9      |
| Cc3 2 pF, Cc2 3 pF                             | -4.4      |
| same, RL1 600 and RL3 560 ohm                  | -4.1      |
| same, output pair 60 um                        | -4.0      |

Two more, in signoff's ngspice mode after the bias rework, from -4.1 dB:

| Change                                         | Total, dB |
|------------------------------------------------|-----------|
| output tail 3.6 mA, pair 88 um, RL3 467 ohm    | -3.8      |
| driver tail 3 mA, pair 120 um, RL1 500 ohm     | -3.3      |
| driver tail 3.5 mA, pair 136 um, RL1 429 ohm   | -2.7      |

The driver's current buys the most, because the filter, not RL1, sets its
load. The driver now runs at 3 mA, which takes the power at tt from 10.1 to
11.0 mW against the 12 mW row and the architecture's 10.6 mW. 3.5 mA would leave
only 0.2 mW of margin.

More gain needs more gm at the same load, so more current, which the 12 mW
row limits. The small-signal budget stays unmet and is listed in signoff/pending.

## Crossing with fast devices, low passives, 85 C and 1.62 V

The design review of the changes predicted a gain miss at this crossing.
`signoff sim signoff/phase_shifter.toml select --corner ff_hot --at vdd=1.62`
reads -6.52 dB against the -6 dB row. The pair sources sit on the tails at
0.28 V, so the pairs lose drain-source voltage with the supply, and the low
resistors lower both loads. Three attempts, each the same select run on a
copy of this design:

| Change                                              | Crossing, dB | tt, dB |
|-----------------------------------------------------|--------------|--------|
| this design                                         | -6.52        | -3.66  |
| cross-coupled 25 fF MIMs neutralizing the output pair | -6.36      | -3.04 (AC) |
| tails 3.5 and 2.5 mA, pairs 140 and 60 um           | -6.44        | -3.60  |
| driver pair at L 0.25 um, 200 um                    | -6.93        | -4.16  |
| mux switches 8 um instead of 12 um                  | -6.26        | -3.35  |

None reaches the row. The 8 um switches break the Ron budget (112 ohm at
ss_cold against 75 ohm), and the neutralizing capacitors add load on MP
(311 fF against 299 fF), so neither was kept. The miss stays listed until
the corner work, where a lower-impedance filter end or a larger share of
the power budget for the driver are the next candidates.

## With the drawn core

The target of revision 3 is at least -5 dB of select.gain_db at every
corner and crossing with the extracted core. The steps below were each run
with `signoff sim signoff/phase_shifter.toml select --corner ff_hot --at
vdd=1.62`, the worst case, in the order in which they were made.

| Step                                                      | Gain, dB | View      |
|-----------------------------------------------------------|----------|-----------|
| first build                                               | -6.52    | schematic |
| bottom-plate estimates from the kit's coefficients        | -3.99    | schematic |
| first drawing of the core, extracted                      | -6.27    | extracted |
| bias holding 3 mA over supply                             | -5.53    | extracted |
| core drawn again with shorter wiring                      | -4.94    | extracted |
| bias repairs of the second design review                  | -4.96    | extracted |
| knee devices in triode (third design review)              | -4.89    | extracted |

The extracted wiring (21 to 30 fF a node after the second drawing, 27 to
38 fF after the first) is what the drawn core costs. At tt the core loses
17.5 dB from FP, FN to MP, MN as extracted, against 16.0 dB as a schematic
without wire estimates (`signoff sim signoff/ps_core.toml core --corner
tt`, with and without --schematic). The target now holds with 0.10 dB to
spare (the CI run on commit a2d9134 reads -4.89 dB, and the crossing of
ff, high passives, 85 C, 1.62 V reads -4.90 dB in Crossing runs of the
phase shifter), and the project's row gain_supply_ends keeps it at 1.62 and 1.98 V
at every locked corner. The small-signal budget of the architecture
(0 dB at tt) is still missed and stays listed.

## Margin for the 3-bit macro

The targets of Architecture of the 2-bit quadrature-select phase shifter
(revision 4, section 12.2) are select.gain_db of at least -3.5 dB at every
locked corner and both supply ends, and at least -3.9 dB at every crossing
at the worst of 30 mismatch samples. Each candidate is judged by its stage
gain, gm times the magnitude of the stage's real load at 2.44 GHz, which
the probe deck below reads as the gain from gate to drain. It is an AC
operating point of the whole macro in state 00 with the extracted core, run
as a scratch bench of signoff/phase_shifter.toml (`signoff sim ... probe
--corner C`), and prints the differential voltage at each stage against the
source EMF.

The starting point is commit 5e3d25f. Its stage gains are given in the
following table (pair gm of one device at the operating point, mS, and
stage gains in dB).

| Corner           | Driver gm | Driver stage | Output gm | Output stage | Total, AC |
|------------------|-----------|--------------|-----------|--------------|-----------|
| tt               | 20.2      | 9.13         | 16.7      | 9.42         | -1.91     |
| ss_cold          |           | 9.41         |           | 9.34         | -1.49     |
| ss_hot           | 18.2      | 8.55         | 14.5      | 8.20         | -3.59     |
| ff_hot, 1.62 V   | 18.2      | 7.76         | 15.3      | 8.13         | -4.66     |
| ff_hot, 1.98 V   | 19.1      | 8.53         | 16.2      | 8.93         | -3.11     |

Both pairs lose gain at ff_hot with 1.62 V because their output
conductance rises as VDS falls (driver gds 1.44 mS against 1.12 mS at
1.98 V, with L 0.15 um), so the drains' resistance, not only gm, sets the
hot figures.

The candidates tried are listed in the following table, each as the AC
total at tt, ss_hot and ff_hot with 1.62 V.

| Change                                                                 | tt, dB | ss_hot, dB | ff_hot 1.62 V, dB | Kept |
|------------------------------------------------------------------------|--------|------------|-------------------|------|
| none (5e3d25f)                                                         | -1.91  | -3.59      | -4.66             |      |
| output pair neutralized by cross-coupled NMOS capacitors, 12 um        | -1.93  | -3.69      | -4.67             | no   |
| the same, 36 um                                                        | -2.07  | -4.06      | -4.78             | no   |
| output pair and its VB3 replica as nfet_01v8_lvt                       | -1.13  | -3.18      | -3.76             | yes  |
| the same with an lvt cascode, gate at VB3 + 0.35 V, RL3 400 ohm         | -0.74  | -2.79      | -3.58             | no   |
| both pairs and their replicas (xdvb1, xdvb3, xrtail) as nfet_01v8_lvt  | -0.33  | -2.63      | -2.94             | yes  |
| the same, RL3 490 ohm instead of 560 ohm                               | -0.44  | -2.26      | -3.07             | yes  |
| the same, RL1 450 or 400 ohm instead of 500 ohm                        | -0.55, -0.69 | -2.26, -2.32 | -3.18, -3.34 | no |

A driver tail that rises with temperature was also built, on a copy of
5e3d25f, and is not kept (note Driver tail that rises with temperature,
not kept). It gave +0.60 dB at ff_hot with 1.62 V and +0.05 dB at ss_hot
with 1.62 V in the select bench, where the driver's headroom takes what
its gm gains.

The neutralizing devices (source and drain on the opposite drain, gate on
the pair's gate) take 0.2 to 0.5 dB of load off MP, but their junctions
and overlap add more than that to the output drains. The cascode was tried
with its gate on a bench source to find its best case. It needs RL3 near
400 ohm to stay in saturation at ss_hot with 1.62 V, where it still sat
only 54 mV above VDSAT, and it gives no more than the lvt pair on 490 ohm,
so the headroom goes to the gate-drain margin instead. The low-threshold
pairs have 13 to 16 % more gm at the same current, and their gates sit
about 0.1 V lower, which the VB branches' PMOS devices gain as headroom.
RL3 at 490 ohm leaves the output pair 0.21 V of gate-drain margin to
threshold at ss_hot with 1.62 V (0.12 V at 560 ohm). The pair sat near
triode there, so the lower load gains 0.37 dB at ss_hot.

The stage gains with both pairs lvt and RL3 at 490 ohm (commit 56c86ad)
are given in the following table.

| Corner           | Driver gm | Driver stage | Output gm | Output stage | Total, AC |
|------------------|-----------|--------------|-----------|--------------|-----------|
| tt               | 22.9      | 9.93         | 18.8      | 10.07        | -0.44     |
| ss_cold          | 23.5      | 10.36        | 18.9      | 10.30        | +0.36     |
| ss_hot           | 19.7      | 9.09         | 16.0      | 8.99         | -2.26     |
| ff_hot, 1.62 V   | 20.5      | 8.58         | 17.2      | 8.84         | -3.07     |
| ff_hot, 1.98 V   | 20.9      | 8.84         | 17.6      | 9.13         | -2.44     |

`signoff sim signoff/phase_shifter.toml select` on commit 56c86ad reads
select.gain_db of -0.80 dB at tt, -2.62 dB at ss_hot, -2.72 dB at ff_hot
and -3.34 dB at ff_hot with 1.62 V, against -2.23, -3.93, -3.39 and
-4.89 dB before. With 30 mismatch samples at ff_hot and 1.62 V the worst
sample reads -3.86 dB (sample 18, sigma 0.24 dB), because both tails copy
one small reference unit.
