=============
Design review
=============

1 Review of the architecture
============================

The architecture (Architecture of the 2-bit quadrature-select phase shifter,
revision 1) was reviewed before any design work, by reviewers who had only
the specification and the architecture, and revised to revision 2. Their findings R1 to R10 are kept below with
the fix taken, the test or run that covers each one, and the figure that
it gave in the first transistor build. Every figure comes from
``signoff run signoff/phase_shifter.toml`` on the schematic with wire-load
estimates, unless the row names another run.

The serious findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Figure here
   * - R1
     - The stage gains of the first plan did not add up; with parasitics
       the gain came to about -2.5 dB at tt and -7 dB at the slow crossing.
     - serious
     - Filter at 500 ohm per stage, drops across RL1 and RL3 set by
       headroom, output tail 3 mA, Cc4 3 pF. The budget of 0 dB at tt still
       does not hold (see the gain note); the driver tail was raised to 3 mA.
     - ac bench gain_ss_db; select bench gain_db at every corner
     - gain_ss_db -3.3 dB tt, -4.6 dB ss_hot; gain_db -3.7 dB tt,
       -4.9 dB worst (ss_hot), limit -6 dB, in the first build; -6.52 dB
       at ff, low passives, 85 C, 1.62 V and -6.06 dB at ff, high
       passives, 85 C, 1.62 V in the first crossing runs. After the corner
       work see G2 and G5 in section 4.
   * - R2
     - Gain judged at 200 mVpp compresses by 0.5 to 0.9 dB, so a
       small-signal figure is optimistic.
     - serious
     - The gain row takes the 2.44 GHz Fourier component of the select
       transient over whole cycles, worst state.
     - select gain_db beside ac gain_ss_db
     - compression 0.4 dB at tt (-3.7 against -3.3 dB) and at ss_cold
       (-3.3 against -2.9 dB)
   * - R3
     - With IBIAS shorted to VSS in power-down, a reference fed from VDD
       keeps flowing, about 20 uA.
     - serious
     - The EN switch opens the path from IBIAS to VSS. It now sits under the
       reference diode rather than at the pin (change C1 below). Every bench
       feeds the reference from VDD through a PMOS mirror, counted in the VDD
       current.
     - standby bench at every corner
     - 0.012 uA at ff_hot, reference included, limit 2 uA
   * - R4
     - A replica node without the three off switches leaves up to 1.3 deg
       of systematic step error.
     - serious
     - Each of four replica nodes carries three dummy off switches, a copy
       of Cc3 and RB3, and a 74 fF MIM for the output pair's input.
     - ac bench at tt without mismatch; AC print of the capacitance on MP
       and on a connected replica node
     - step error 0.19 deg at tt without mismatch; 301 fF on MP against
       290 fF on the replica at tt, 293 against 276 fF at ff_hot
   * - R5
     - Wake-up of 150 to 185 ns at ss_hot from large RB and Cin and a
       20 uA bias of VB1 and VB3.
     - serious
     - RB1 2.5 kohm, RB3 5 kohm, VB1 and VB3 from replicas at 150 uA each.
     - wake bench at every corner, with VB1, VB3 and both gate common modes
       saved
     - wake 72 ns worst (ss_hot), limit 200 ns; VB3 needs 118 to 177 ns
       to settle within 2 %, against the architecture's 40 ns (restated in
       section 5, H5)
   * - R6
     - ngspice's fft uses a Hann window, which puts the carrier into the
       sideband bins (-6 dBc on a clean supply).
     - serious
     - A rectangular DFT at exactly fc and fc +- 10 MHz over 200 ns, a
       whole number of both periods (benches/phase_measure.py).
     - tests/test_phase_measure.py
     - pure tone below -100 dBc; 1 % AM reads -46.02 dBc on each side;
       garbled and short records fail

The other findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - Id
     - Case
     - Severity
     - Fix or reason
     - Test or run
     - Figure here
   * - R7
     - alterparam with reset would draw the mismatch again for each state.
     - not a fault
     - The ac bench changes state with alter on the SEL sources and no
       reset. No own check of the tool's sampling is written.
     - ac bench
     - none
   * - R8
     - The operating-point table was not stated at slow-corner resistance.
     - minor
     - The bias bench prints the node voltages. The drains are allowed below
       the gates (change C3 below).
     - bias bench at ss_cold and ss_hot (make bias CORNER=...)
     - output drain 0.52 V below its gate at ss_hot, pair VDS 0.38 V;
       tail drains 0.27 to 0.30 V at every corner
   * - R9
     - Poles at 1.8 and 3.2 GHz leave the band edges outside at the RC
       extremes.
     - minor
     - Poles at 1.72, 2.45 and 3.4 GHz.
     - ac bench at ss_hot and ff_hot; crossings
     - step error 0.38 deg at ss_hot and 0.61 deg at ff_hot over 30
       samples in the first build; with the drawn core 0.44 deg without
       mismatch at the crossings (Crossing runs of the phase shifter,
       section 2)
   * - R10
     - The step error budget added to 4.5 deg.
     - minor
     - 0.5 deg systematic, 2.5 deg mismatch, 1 deg layout.
     - phase_step_error, 30 samples at every corner
     - 0.61 deg worst (ff_hot, sample 16)

2 Second review of the architecture
===================================

A later reading of revision 2 and the specification raised one case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Case
     - Severity
     - Fix or reason
     - Status
   * - S1
     - No whole-circuit row runs on the extracted core. Once the core is
       drawn, only its own configuration would see the extracted netlist,
       so 3 deg of routing asymmetry on top of 3 deg of mismatch would pass
       the step error row.
     - serious
     - Once ps_core is drawn, every phase_shifter bench, the model's
       included, instantiates the extracted ps_core and fails if it is
       missing. The wire-load estimates stay until then.
     - closed: signoff/phase_shifter.toml gives ps_core its layout, so
       every bench simulates the extracted core, and a missing layout
       fails the run (CI on commit a2d9134)

3 Review of the changes after the first build
=============================================

The first transistor runs changed revision 2 in six places, listed below.
The first five, written up with the figures of those runs, were given with
the specification and revision 2 to a reviewer who had no part in the
design. The reviewer
worked by hand and with 14 small ngspice sketches of its own (ideal tails,
no mismatch, no transient). The driver tail was raised from 2.5 to 3 mA
after the review was given, so that change (C6) was not reviewed.

The changes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Change
     - Reason
   * - C1
     - The EN switch sits under the reference diode and the first mirror
       (node nsrc) instead of between the IBIAS pin and the diode. With EN
       low the pin floats up and the first mirror's source is open.
     - A switch at the pin starved the reference to 14 uA at ss_cold.
   * - C2
     - VB1 and VB3 each come from a replica of its pair at the pair's
       current density, on 2 kohm, fed with 150 uA.
     - A plain diode did not track the pair over temperature.
   * - C3
     - The drains may sit below the gates while VGD stays below Vth with
       the swing; RL1 and RL3 drop about 0.75 and 0.8 V at tt.
     - The rule of drain at or above gate left too little drop for gain.
   * - C4
     - Cc2 3 pF, Cc3 and its replicas 2 pF, replica input MIM 74 fF.
     - Gain, and the replica matched to the changed output pair.
   * - C5
     - The gain budget of 0 dB at tt does not hold; the row limit is met.
     - Measured stage gains (gain note).
   * - C6
     - Driver tail 3 mA, pair 120 um, RL1 500 ohm; power 11.0 mW at tt.
     - 0.85 dB more gain at every corner.

The faults that the reviewer showed are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and status
   * - F1
     - The gain row fails at the crossing with fast devices, low passives,
       85 C and 1.62 V. The tails pin the pair sources near 0.28 V, so the
       pairs lose VDS with the supply and gain falls about 1.6 dB from
       1.98 V (sketch), to an estimated -7.0 dB for the design as reviewed.
       The extracted core at ss_hot was estimated at -6.3 dB.
     - serious
     - C6 recovered 0.85 dB. Neutralizing capacitors on the output pair
       gave 0.2 dB, a 3.5/2.5 mA split of the tails 0.1 dB, a driver pair at
       L 0.25 lost 0.6 dB, and 8 um switches gave 0.3 dB but break the
       15 % Ron budget (112 ohm at ss_cold). The load on MP, excluding the
       filter behind the switch, is 176 fF at tt against the 160 fF budget.
     - ``signoff sim ... select --corner ff_hot --at vdd=1.62``:
       -6.52 dB against -6 dB in the first build; closed by the corner
       work, -4.89 dB (section 4, G2 and G5)
   * - F2
     - The bias settles far slower than the 40 ns budget, because 150 uA
       must charge about 8 pF on VB3. RB2 with Cc2 is about 23 ns at
       ss_cold, over its 20 ns.
     - minor
     - The wake row holds (72 ns worst) because the phase depends little on
       the gate common mode. A low-impedance VB during wake-up is left for
       the corner work.
     - wake bench, VB settling printed; the budget is restated in
       section 5 (H5)
   * - F3
     - The bias takes 520 uA with the tail-gate branch, over its 0.4 mA
       budget.
     - minor
     - Power is 11.0 mW at tt against the 12 mW row. The budget is
       restated here rather than the VB current cut, which F2 needs.
     - select power_mw at tt; budget restated

The reviewer also checked these cases and found them to hold: with EN low
at ff_hot the pin rises to VDD and nothing conducts from it to VSS; the
switch under the diode drops about 11 mV, shared by diode and mirror; the
pairs stay saturated at ss_hot (worst VDS 0.38 V against 0.14 V of
saturation voltage); the replica matches MP in capacitance, though not in
conductance (0.6 mS against 0.2 mS, sketch), and the step error still comes
out near 0.1 deg because the load pattern turns with the state. The
reviewer estimated a -0.4 V common-mode dip on the filter through Cc2 at
wake-up; the wake bench now prints it and reads -0.14 V at tt, -0.17 V at
ss_cold and -0.12 V at ff_hot, too little to forward-bias the switch
junctions. Extraction, mismatch, the 200 mVpp gain, the ripple bench, the
decoder and the other crossings were not part of that review.

4 Review of the first transistor build
======================================

A reviewer with no part in the design read the landed netlists, benches
and waveforms of the first transistor build with the specification and
revision 2, and ran single-corner simulations. Its findings G1 to G7 were
taken into revision 3 of Architecture of the 2-bit quadrature-select
phase shifter (section 11). Each is listed below with the fix made here
and the run that covers it. Figures marked CI come from the ``signoff
run`` of ``.ci/run`` on a clean clone of commit a2d9134, with the drawn
core simulated as extracted; the others name their run.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 15 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure here
   * - G1
     - At ff, low passives, 85 C the tails fell 8 % from 1.98 to 1.62 V,
       and every tail ran 3 to 13 % under 3 mA, because the reference
       sink, the PMOS mirrors and the tail diode worked at other voltages
       than the devices that they set.
     - serious
     - Cascoded NMOS and wide-swing PMOS mirrors; a reference tail unit
       under a replica of the driver pair, so that its drain copies the
       tails' VDS; VB1 and VB3 from pair replicas on a resistor and a knee
       device; a small sink that follows VDD and the resistor corner
       (notes: Tail currents that moved with the supply; Tails at the
       crossings).
     - bias bench at 1.62 and 1.98 V at every corner and crossing
     - tails 2.944 to 3.056 mA, VDS at least 102 mV above saturation
       (``signoff sim ... bias --at vdd=1.62,1.98``, every corner and
       crossing)
   * - G2
     - Bottom-plate estimates of 3 % were 3.5 times the kit's extraction,
       and Cc3 and its copies had the bottom plate on MP against their
       comment.
     - serious
     - Every estimate outside the core from the kit's met3 coefficients
       plus its route, written beside it; Cc3 and its copies with the top
       plate on MP and the replica nodes.
     - select bench at ff_hot with 1.62 V
     - -6.52 dB before and -3.99 dB after, on the schematic
       (``signoff sim ... select --corner ff_hot --at vdd=1.62``)
   * - G3
     - Each 50 fF on a filter output costs about 1 dB, and the load on MP
       was not accounted for.
     - serious
     - The load on MP was listed element by element (note: Load on the
       filter outputs). The Cc3 plate was the cut that paid; a narrower
       output pair and narrower switches bought 0.1 dB or less and were
       not kept. The replica input MIM went to 88 fF.
     - ac bench capacitance print on MP and on a replica node
     - 302.0 fF on MP against 301.3 fF on a connected replica node at
       tt; the two agree within 4.5 % at every corner (296.2 against
       309.5 fF at ss_hot), CI
   * - G4
     - The replica bias resistors hung on VB3, which pumped the
       unselected replica nodes to 1.16 V at wake-up; the first change of
       state then erred by 2.3 deg after 20 ns at ss_hot.
     - serious
     - The copies of RB3 return to VSS. The change bench raises EN, waits,
       then steps through the states, and the project's row state_change
       holds the error 20 ns after each change to 1 deg.
     - change bench, state_change row at every corner
     - 1.17 deg at ss_hot before the fix (``signoff sim ... change
       --corner ss_hot``); 0.16 deg worst (ss_hot) after the fix, CI
   * - G5
     - The crossings had not been run, and the gain row missed at ff, low
       passives, 85 C, 1.62 V.
     - serious
     - crossings/phase_shifter.toml adds six crossings to the locked
       corners, ``make crossings`` runs the bias, ac, select and change
       benches there, and Crossing runs of the phase shifter keeps the
       table. The project's row gain_supply_ends holds the gain to -5 dB at
       1.62 and 1.98 V at every locked corner, which takes in two of the
       crossings.
     - make crossings; gain_supply_ends row
     - every row met at every crossing, gain -4.90 dB worst (ff, high
       passives, 85 C, 1.62 V); gain_supply_ends -4.89 dB worst (ff_hot
       at 1.62 V), CI
   * - G6
     - Once the core is drawn, the routes between blocks are in no
       netlist, and 4 fF of one-sided coupling between phase lines costs
       about 1 deg.
     - moderate
     - Route estimates in the top level (FP and FN 5 fF, MP, MN and the
       replica nodes 6.5 fF each). The core puts a vss shield beside every
       phase track in the filter buses and between the drain lines of the
       switch rows, with one track order for all four phases.
     - core bench on the extracted core; phase_step_error on the whole
       circuit with the extracted core
     - core_step_error 0.15 to 0.18 deg (signoff/ps_core.toml, CI);
       phase_step_error 0.60 deg worst (ff_hot, sample 1), CI
   * - G7
     - No feedback amplifier or self-biased block.
     - note
     - The design has no feedback amplifier and no self-biased block: every
       bias node, the cascode gates included, is fed from the reference or
       from an always-on source, so no stability or start-up row applies.
     - none
     - none

The bias bench's operating points at ss_cold, ss_hot and the low-supply
crossings (finding R8) are listed in the following table, in volts, with
the tail currents and IDD in mA. The tail margins are each tail's VDS less
its saturation voltage. They come from ``signoff sim
signoff/phase_shifter.toml bias`` at the locked corners (``--at vdd=1.62``
for ff_hot) and ``signoff sim crossings/phase_shifter.toml bias`` at the
crossing.

.. list-table::
   :header-rows: 1

   * - Case
     - VB1
     - VB3
     - Tail gate
     - Driver drain
     - Driver tail
     - Output drain
     - Output tail
     - Tails, mA
     - Tail margins
     - IDD, mA
   * - ss_cold, 1.62 V
     - 1.157
     - 1.205
     - 0.833
     - 0.766
     - 0.275
     - 0.667
     - 0.274
     - 3.007, 3.006
     - 0.158, 0.158
     - 6.54
   * - ss_hot, 1.62 V
     - 1.139
     - 1.192
     - 0.802
     - 0.729
     - 0.287
     - 0.624
     - 0.286
     - 3.020, 3.018
     - 0.137, 0.136
     - 6.57
   * - ff_hot at 1.62 V
     - 1.032
     - 1.082
     - 0.770
     - 0.953
     - 0.276
     - 0.876
     - 0.274
     - 2.983, 2.979
     - 0.132, 0.130
     - 6.49
   * - ss, low passives, 85 C, 1.62 V
     - 1.091
     - 1.146
     - 0.803
     - 0.950
     - 0.255
     - 0.869
     - 0.259
     - 3.015, 3.023
     - 0.104, 0.108
     - 6.57

5 Review of the changes after the corner work
=============================================

The corner work changed the plan in five places (D1 to D5 below). They
were written up with their figures and given, with the specification and
revision 3 and the new bias netlist, to a reviewer who had no part in the
design. The reviewer rebuilt the chain around the bias in ngspice sketches
of its own (ideal reference, the plan's sizes), checked them against the
figures given, and ran mismatch loops of 30 seeds.

The changes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - Id
     - Change
     - Reason
   * - D1
     - ps_bias with cascoded mirrors, a reference tail unit under a driver
       pair replica, VB1 and VB3 on a resistor and a knee device, and a
       clamp on vtail at wake-up. With EN low, vcasn rests at VDD through
       an always-on source and draws nothing, instead of being grounded.
     - G1. A grounded vcasn delayed wake-up from 71 to 98 ns.
   * - D2
     - Replica resistors to VSS, replica input MIM 88 fF, Cc3 top plate on
       MP.
     - G3, G4.
   * - D3
     - Estimates outside the core from the kit's coefficients.
     - G2, G6.
   * - D4
     - The drawn core, with each stage's resistors split into parallel
       halves and its capacitors into two units in common centroid, and
       shields between the phase tracks.
     - The specification's drawn core.
   * - D5
     - The gain target of -5 dB at every corner and crossing with the
       extracted core.
     - Revision 3.

The faults that the reviewer showed are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and status
   * - H1
     - Gain at ff, low passives, 85 C, 1.62 V read -5.53 dB with the first
       drawing of the core, against the -5 dB target. In the sketch the
       worst of 30 mismatch draws there lies 0.62 dB below nominal, about
       -6.1 dB.
     - moderate
     - The core was drawn again with shorter tracks and strips and the
       switches in two rows, which took the wiring on each node from 27 to
       38 fF down to 21 to 30 fF (note: Extracted core wiring is far above
       the estimates). With mismatch the -5 dB target does not hold at this
       crossing, but the -6 dB row does. The gain rows are judged without
       mismatch.
     - -4.96 dB at that crossing (``signoff sim ... select --corner ff_hot
       --at vdd=1.62``); with 30 fixed-seed mismatch samples (``--samples
       30``) -5.82 to -4.62 dB, sigma 0.31 dB; gain_supply_ends row in CI
   * - H2
     - Both tails follow one reference unit of 2.5 um2, so over 30 mismatch
       draws the tail current spread by 4.4 % (sigma).
     - moderate
     - The reference unit and its replica were doubled. The bias bench
       with 30 samples at tt reads a sigma of 3.8 % (driver) and 4.5 %
       (output), of which about 2.8 % is the bench's own reference mirror.
       No row judges the tail current with mismatch, so the rest is left.
     - ``signoff sim ... bias --corner tt --samples 30``; open
   * - H3
     - Power at tt was 11.80 mW, 0.2 mW under the row, and the bias took
       0.56 mA against its 0.4 mA budget.
     - moderate
     - The VB branches went from 144 to 78 uA, which saved 0.23 mW, and
       that power was spent on the doubled reference unit and the sink that
       H4 needed. The bias budget is restated at 0.56 mA, since the power
       row is met.
     - power 11.81 mW at tt, CI
   * - H4
     - At the crossings the tails left the 2 % window (2.904 mA at ff,
       high passives, 0 C, 1.62 V) and the margin fell to 87 mV (ss, low
       passives, 85 C, 1.62 V).
     - minor
     - VB resistors longer, the reference unit doubled, and a sink from a
       poly resistor on VDD that cancels the tails' supply and resistor
       dependence (note: Tails at the crossings).
     - bias bench at every crossing: 2.944 to 3.057 mA, 104 mV least;
       2.944 to 3.056 mA and 102 mV after the knee change of section 6
   * - H5
     - VB3 settles to 2 % in 146 to 189 ns against the 40 ns budget on
       which the 100 ns wake budget rests.
     - minor
     - The wake row is read as phase and holds with margin, so the bias
       settling budget is restated from the wake bench. With the halved VB
       branches VB1 and VB3 slew more slowly.
     - wake row 46 to 83 ns, CI; VB1 and VB3 settle to 2 % in 96 to
       149 ns (wake bench, CI). Bias settling budget restated at 180 ns
       at every corner.
   * - H6
     - The decoder's output edge read 207 ps at ss_hot against 200 ps,
       because the drawn core's gate lines are longer.
     - minor
     - Output inverters 20 % wider.
     - select bench: 186 ps at ss_hot, 188 ps at ss_cold
   * - H7
     - The PMOS cascodes of the VB branches leave saturation at ss_hot with
       1.62 V, which lowers the supply rejection of VB1 and VB3.
     - note
     - Accepted. The ripple bench at ss_hot covers it.
     - -45.1 dBc at ss_hot against the -40 dBc row, CI; the
       architecture's -50 dBc budget is missed at ss_hot and at ss_cold
       (-49.4 dBc), listed in signoff/pending
   * - H8
     - res_high_po is used at widths (1, 2 and 4 um) other than the
       kit's characterised ones (0.35, 0.69, 1.41, 2.85, 5.73 um).
     - note
     - Not changed in this build. The kit's model is continuous in width
       and both rule decks accept the widths, but only the listed widths
       carry characterisation. At those widths a 500 ohm filter resistor
       of two parallel halves is either 1.41 um wide (8.8 um2 in all,
       under the 15 um2 that the architecture sets for matching) or
       2.85 um wide (43 um2, about twice today's poly area and its
       capacitance on the filter nodes, which the -5 dB target cannot
       carry now). Listed in signoff/pending.
     - open

The fixes of H1 to H6 (the second drawing of the core, the doubled
reference tail unit, the halved VB branches, the sink that follows VDD and
the resistor corner, and the wider decoder inverters) were made after this
review and were not reviewed in turn. Their figures come from the runs
named above and from the CI run.

The reviewer also checked these cases and found them to hold: standby at
ff_hot with the reference counted draws 16 nA in the sketch; every bias
node starts from the reference or an always-on source and settles without
overshoot, and no loop closes through VB1 or vknee; at EN rising the tails
never exceed their final current and the filter nodes dip at most 71 mV
below VSS; the clamp on vtail carries under 1 uA in operation; the pairs
keep 0.38 V of gate-drain headroom against a 0.74 V threshold at ss_hot;
the replica nodes sit at VSS, so a change of state moves no charge. The
extracted core itself, the ripple transient, compression and the model
were not part of that review.

6 Review of the repairs after the second review
===============================================

The repairs of section 5 were written up as a second version of the
changes, with the bias netlist as it then stood, and given with the
specification and revision 3 to a second reviewer who had no part in the
design. The reviewer simulated the bias netlist unchanged inside a chain of
its own estimate (the plan's pair sizes, loads and coupling capacitors),
with the kit's mismatch, and matched the project's figures within a few per
cent.

The faults that the reviewer showed are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and status
   * - J1
     - The knee devices under the VB replicas sat at the edge of
       saturation, not below it. VB1 and VB3 were then nodes of about
       10 kohm, and mismatch moved them by 70 mV sigma, with draws up to
       +0.35 V; at ff, low passives, 85 C, 1.62 V a quarter of the draws
       squeezed the VB cascodes, and downward draws cut the tail margin
       to 35 to 65 mV.
     - serious
     - Each knee is now five units carrying 2.4 units of current, well in
       triode, with the VB resistors lengthened to 8.75 and 8.65 um to keep
       VB1 and VB3 near their values.
     - bias bench with 30 samples at tt (``signoff sim ... bias --corner
       tt --samples 30``): VB1 sigma 73 mV before and 13 mV after, VB3 86
       and 16 mV, least tail margin 0.114 and 0.137 V; every corner and
       crossing at 1.62 and 1.98 V keeps the tails within 2 % and at least
       102 mV of margin; closed
   * - J2
     - The PMOS cascodes of the VB branches lack headroom at 1.62 V on the
       slow corners, so VB3 carries the supply ripple (6 % of it at
       ss_hot).
     - moderate
     - Not fixed. It is the cause recorded in the ripple note, whose three
       attempts did not keep the tail rules. The knee fix raises VB3 at
       ss_hot by 30 mV and the sidebands there read -45.1 dBc (from
       -46.7 dBc), against the -40 dBc row.
     - ripple bench at ss_hot; ripple_budget in signoff/pending
   * - J3
     - VB1 and VB3 settle in 125 to 173 ns against the 40 ns budget; with
       a larger Cin the output tail would overshoot by 66 %.
     - moderate
     - The budget is restated from the wake bench (H5), and Cin stays at
       its drawn value. With the knee fix VB1 and VB3 settle in 143 ns at
       ss_cold and the wake row reads 78 ns there.
     - wake bench at every corner in CI; restated
   * - J4
     - Power at tt is 11.81 mW against 12 mW, and with the block's own
       mismatch 12 of 30 draws exceed 12 mW.
     - minor
     - Not fixed. The row is stated at nominal and holds; a 50 uA PMOS
       diode branch is the next candidate.
     - select power_mw at tt in CI; open
   * - J5
     - At wake-up the clamp holds vtail near 1.1 V, not the 0.9 V that its
       comment stated.
     - note
     - Comment corrected.
     - wake bench vtail_max_v, 1.09 V at ss_cold

The reviewer also checked these cases and found them to hold: the tails at
nominal over every corner and both supply ends, the clamp current in
operation, the drain tracking sink over supply and passives, standby at
ff with both passive corners (15 nA), a 1 us supply ramp with EN high, EN
low pulses of 30 and 5 ns, and the absence of any bias loop beyond the
local cascode of the tail reference. The signal path, the layout and the
wake-up phase were not part of this review. The knee fix was made after it
and was not reviewed in turn.

7 Review of revision 4 and of the whole 2-bit build
===================================================

Revision 4 of the architecture (section 12) was reviewed before the margin
work, and the whole 2-bit build at commit 5e3d25f was reviewed with
mismatch samples. The findings that bear on the 2-bit macro are listed in
the following table. Figures come from ``signoff sim
signoff/phase_shifter.toml`` on the named commit, or from the CI run named
in the README, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 17 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
     - Figure here
   * - V1
     - A tail that holds gm times the load resistor cuts gm where gain is
       short, at high resistors.
     - serious
     - No resistor tracking. A driver tail that rises with temperature
       alone was built and not kept (note Driver tail that rises with
       temperature, not kept), because the driver's headroom at ss_hot
       took what it gained (+0.05 dB). The gain came from low-threshold
       pairs instead (gain note).
     - select gain at ss_cold, ss_hot and ff_hot before and after, gain
       note
     - select gain_db -2.68 dB at ss_hot and -3.31 dB at ff_hot with
       1.62 V on commit 595af71, against -3.93 and -4.89 dB
   * - V2
     - The 3-bit stack of tail, unit pair and quad has no headroom, and a
       cascode and a tracked tail must never share a 2-bit stage.
     - serious
     - The 2-bit output pair takes neither a cascode nor a tracked tail.
       The 3-bit stack is the next issue's.
     - bias bench, VDS less VDSAT of pairs, tails and bias devices at
       every corner
     - output pair 0.237 V and driver 0.270 V of gate-drain margin to
       threshold at ss_hot with 1.62 V
   * - K1
     - Sidebands at ss_hot miss -40 dBc on a mismatch draw (-38.64 dBc),
       with 81 mV of gate-drain margin on the output pair and the VB
       cascodes out of saturation.
     - serious
     - Output load 490 ohm, low-threshold pairs, VB branches at 30 uA with
       every PMOS in saturation at 1.62 V.
     - ripple_mismatch, 10 samples at ss_hot
     - see the README's results table; nominal -47.9 dBc at ss_hot
   * - K2
     - Power at tt exceeds 12 mW on 11 of 30 samples, because both tails
       copy one 5 um2 unit.
     - serious
     - Tail chain at four times the area, bias overhead 0.19 mA.
     - power_mismatch, 30 samples at tt, power bench
     - 11.72 mW worst of 30 (sample 17), 11.19 mW nominal
   * - K3
     - Gain at ff, high passives, 85 C, 1.62 V reads -4.78 to -5.16 dB over
       30 samples.
     - margin
     - Low-threshold pairs, and the gain targets judged with samples.
     - gain_mismatch at ff_hot with 1.62 V, 30 samples; the sampled
       crossing column of make crossings
     - see the README's results table; the crossings were not run again
       (section 8, W11)

8 Review of the margin changes
==============================

The changes of the margin work (low-threshold pairs, output load, bias at
0.2 mA, the rising driver tail, the bench reference and the new rows) were
written up as a plan and given with the specification and revision 4 to a
reviewer with no part in the design. The reviewer ran small decks of the
kit's devices and no simulation of the macro. The findings are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and status
   * - W1
     - With the rising driver tail, the driver's gate-drain margin at
       85 C, 1.62 V and high resistors falls to 0.10 to 0.16 V against a
       swing of 0.15 to 0.18 V.
     - serious
     - The rising tail is not in the design.
     - bias bench, driver 0.270 V at ss_hot with 1.62 V; closed
   * - W2
     - Tails at L 1 um have 6.5 pF of gate, which the 50 uA unit alone
       charges in about 100 ns.
     - serious
     - Enable kick: boost copies of the tail, knee and VB branches during
       a short pulse at EN rising.
     - wake bench in the CI run on 33a877a, EN rising after a long
       power-down: 22.6 ns at ss_cold and 21.4 ns at ss_hot, vtail
       within 2 % in 55 ns at ss_cold; closed for that case. After a
       shorter power-down the kick's delay is still charged, the kick
       does not fire and the bias recharges through its mirrors alone;
       the wake bench does not measure that case
   * - W3
     - VB1 and VB3 at 30 uA slew Cin in 133 ns or more.
     - serious
     - The same kick.
     - wake bench, VB1 within 2 % in 7.6 ns and VB3 in 33.7 ns at ss_cold;
       closed
   * - W4
     - The 3-bit filter DC on a 30 uA VB3 takes over 200 ns to charge Cc2.
     - serious
     - Open for the 3-bit macro, whose bias is its own issue.
     - 3-bit wake bench; open
   * - W5
     - An lvt VB3 replica sits 0.11 V low for regular 3-bit units, and L 1
       um tails need 67 mV more VDS.
     - moderate
     - Open for the 3-bit macro.
     - 3-bit bias bench; open
   * - W6
     - The rising tail's windows cannot all be met over the corners.
     - moderate
     - The rising tail is not in the design.
     - none; closed
   * - W7
     - The rising tail's mismatch reaches the driver tail almost one to
       one.
     - moderate
     - The rising tail is not in the design (its measured share was
       1.25 %).
     - none; closed
   * - W8
     - The bench reference at L 8 um overshoots by up to 45 % at EN and
       flatters the wake bench.
     - moderate
     - The bench reference is back at L 1 um, W 4 um (note Bench
       reference in the power samples).
     - scratch bench of the IBIAS current at EN, +0.05 % at 40 ns at tt;
       closed
   * - W9
     - The same three mismatch rows on the 3-bit macro would take 91 to
       166 CPU-minutes.
     - moderate
     - The 2-bit configuration's time is in the README. The 3-bit sample
       counts are the next issue's.
     - CI run's CPU time; open for the 3-bit macro
   * - W10
     - Ripple windows 30 ns after each edge read a residual of the state
       change as -57.6 dBc.
     - minor
     - Windows now start 50 ns after each edge (700 ns bench).
     - tests/test_phase_measure.py checks 45 ns or more; ripple bench at
       ss_hot -48.0 dBc before the bias change; closed
   * - W11
     - gain_mismatch sits at ff_hot with low passives, while the worst
       crossing has high passives.
     - minor
     - make crossings holds the sampled gain at every crossing to
       -3.9 dB. It was not run on the final design.
     - make crossings; open
   * - W12
     - gain_supply_ends changes its limit from -5 to -3.5 dB.
     - note
     - Not taken. The row is the project's own and is tightened, never
       eased. The specification's locked limits are untouched.
     - none
   * - W13
     - The named bias branches leave little for the PMOS diodes.
     - note
     - The bias bench prints bias_overhead_ma, 0.191 mA at tt.
     - bias bench; closed
