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
       -4.9 dB worst (ss_hot), limit -6 dB; -6.52 dB at ff, low passives,
       85 C, 1.62 V and -6.06 dB at ff, high passives, 85 C, 1.62 V
       (Crossing runs of the phase shifter, section 2)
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
       to settle within 2 %, against the architecture's 40 ns (listed as pending)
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
       samples; 0.33 deg without mismatch at the crossings (Crossing runs
       of the phase shifter, section 2)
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
     - not built yet; listed in signoff/pending as extracted_core_rows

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
       -6.52 dB against -6 dB, open; listed in signoff/pending under the
       crossing runs
   * - F2
     - The bias settles far slower than the 40 ns budget, because 150 uA
       must charge about 8 pF on VB3. RB2 with Cc2 is about 23 ns at
       ss_cold, over its 20 ns.
     - minor
     - The wake row holds (72 ns worst) because the phase depends little on
       the gate common mode. A low-impedance VB during wake-up is left for
       the corner work.
     - wake bench, VB settling printed; open, listed as bias_settling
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
