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
