# Extracted core wiring is far above the estimates

The schematic carried 5 fF of wire on each filter node, 3 % of each MIM
plate on its driving node, and 10 fF on MP, MN and each replica node. The
first drawing of the core carried 27 fF on FP and FN, 32 to 34 fF on each
inner filter node, 37 to 38 fF on each filter output and about 33 fF on MP,
MN and each replica node. With it the core lost 18.4 dB from FP, FN to MP,
MN at tt, and the select bench gave -5.53 dB at ff_hot with 1.62 V, against
the design target of -5 dB.

Every micron of signal line in the core costs about the same, whether it is
a shielded track or a strip that crosses a bus, so the wiring follows the
total length of line on each node. The resistor heads and the capacitors'
bottom plates add a part that no routing removes. The redraw shortened the
lines and kept the floorplan, in which each stage is one row of eight
capacitor units split left and right of its resistors:
- Filter tracks are 0.3 um wide with 1.0 um gaps to their shields.
- Capacitor strips end on their own tracks. A node takes as many strips
  from above as from below, so every phase keeps the same length.
- Each top plate is contacted by two via3 cuts in one corner. The earlier
  row of cuts along the foot put met4 over more of the plate, which Magic
  counts as coupling between the plates.
- The vss rails over the resistor taps stop at the buses instead of
  crossing every track.
- The switches stand in two rows of 12 under the right half of the filter,
  so the drain bus is 42 um long. The upper row holds the main and replica
  switches and the lower row the dummies, mirrored about the drain bus.
- Drain and source lines end on their tracks and run on by stubs that give
  every drain net, and every filter output, the same length.

The extracted wiring is compared in the following table. It is the sum of
every capacitor on the node in build/extracted/ps_core.spice, written by
`signoff run signoff/ps_core.toml`.

| Node | First drawing, fF | Redrawn, fF |
|---|---|---|
| fp, fn | 27.4, 27.2 | 22.4, 21.0 |
| a_ip, a_qp, a_in, a_qn | 33.2 to 33.7 | 24.6 to 25.9 |
| b_ip, b_qp, b_in, b_qn | 32.2 to 32.6 | 24.2 to 25.4 |
| ip, qp, in, qn | 37.3 to 37.6 | 29.8 to 30.2 |
| mp, mn | 32.9, 32.8 | 22.0, 22.0 |
| rip, rqp, rin, rqn | 32.5 to 32.8 | 21.5 to 21.8 |
| Whole cell (ps_core.wiring_fF) | 709 | 507 |

The whole-cell figure includes about 30 fF on the six gate lines, which run
to the left edge of the cell for their ports. The macro's gain from
`signoff sim signoff/phase_shifter.toml select` is given in the next table.

| Corner | First drawing, dB | Redrawn, dB |
|---|---|---|
| ff_hot, `--at vdd=1.62` | -5.53 | -4.94 |
| tt | -2.79 | -2.21 |
| ss_hot | -4.24 | -3.64 |

The core bench (`signoff run signoff/ps_core.toml`) gives a loss of 17.5 dB
at tt, 17.7 dB at ss_hot and 17.3 dB at ff_hot, and a step error of 0.16,
0.15 and 0.18 deg. The cell is 94.6 um x 111.9 um, 10583 um2, taller than
before because of the second switch row and the wider track gaps.

The filter nodes stay above 20 fF. A gap of 1.3 um left them unchanged and
1.6 um added 0.4 fF, because the strips that cross the buses grow longer
(`signoff extract signoff/ps_core.toml ps_core`). Stages drawn as 2 x 4
blocks did not help either (design note: Capacitor blocks of 2 x 4 need
long lanes).
