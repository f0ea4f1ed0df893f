=============
Design review
=============

1 Review of the plan
====================

The plan was reviewed before any design work, by reviewers who had only the
specification and the plan. Their findings R1 to R10 are kept below with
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
       -4.9 dB worst (ss_hot), limit -6 dB; crossings not run yet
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
     - 0.011 uA at ff_hot, reference included, limit 2 uA
   * - R4
     - A replica node without the three off switches leaves up to 1.3 deg
       of systematic step error.
     - serious
     - Each of four replica nodes carries three dummy off switches, a copy
       of Cc3 and RB3, and a 74 fF MIM for the output pair's input.
     - ac bench at tt without mismatch; AC print of the capacitance on MP
       and on a connected replica node
     - step error 0.19 deg at tt without mismatch; 299 fF on MP against
       288 fF on the replica at tt, 292 against 275 fF at ff_hot
   * - R5
     - Wake-up of 150 to 185 ns at ss_hot from large RB and Cin and a
       20 uA bias of VB1 and VB3.
     - serious
     - RB1 2.5 kohm, RB3 5 kohm, VB1 and VB3 from replicas at 150 uA each.
     - wake bench at every corner, with VB1, VB3 and both gate common modes
       saved
     - wake 72 ns worst (ss_hot), limit 200 ns; VB3 needs 118 to 177 ns
       to settle within 2 %, against the plan's 40 ns (listed as pending)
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
     - step error 0.36 deg at ss_hot and 0.56 deg at ff_hot over 30
       samples; crossings not run yet
   * - R10
     - The step error budget added to 4.5 deg.
     - minor
     - 0.5 deg systematic, 2.5 deg mismatch, 1 deg layout.
     - phase_step_error, 30 samples at every corner
     - 0.56 deg worst (ff_hot, sample 16)

2 Second review of the plan
===========================

A later reading of the plan and the specification raised one case.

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

REVIEW_OF_CHANGES
