# Gain budget does not hold

The plan budgets at least 0 dB small-signal gain at tt and at least -2.5 dB
at every corner. The first cut gives, in the signoff run of this issue
(schematic with wire estimates):

| Corner  | ac.gain_ss_db | select.gain_db |
|---------|---------------|----------------|
| tt      | -4.1          | -4.5           |
| ss_cold | -3.7          | -4.2           |
| ss_hot  | -5.4          | -5.8           |
| ff_hot  | -5.0          | -5.4           |

The row limit of -6 dB is met on the schematic, but only by 0.2 dB at
ss_hot, and the extracted core and the crossings are still to come.

Stage gains at tt (AC, state 00, against the source EMF):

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
1.0 to 1.16 V and the plan's rule of drain at or above gate left too little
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

More gain needs more gm at the same load, so more current, which the 12 mW
row limits (10.1 mW at tt now). This stays open for the next issue.
