# guidebeam: 2-bit quadrature-select phase shifter

guidebeam is a phase shifter macro for 2.3 to 2.6 GHz in SKY130, built from 1.8 V devices as hand-written SPICE. It takes a 200 mVpp differential tone from a 100 ohm source and delivers one of four copies of it, delayed by 0, 90, 180 or 270 degrees, into 1 kohm and 200 fF on each side. An NMOS pair with poly load resistors drives a third-order RC polyphase filter through coupling capacitors. The filter's four quadrature outputs go to an NMOS pass-switch multiplexer, which connects one differential pair of phases to a second resistively loaded NMOS pair and the other pair of phases to replica loads, so that every filter output carries the same load in every state. Current mirrors with enable switches bias both pairs from a 20 uA reference, and static CMOS gates decode SEL1, SEL0 and EN into the six switch drives. The macro has no trim.

## 1 Block diagram

The signal path and the bias are drawn below.

    INP/INN -Cin-+- ps_driver pair -Cc2-+- ps_ppf: 3 RC stages -+- ps_mux main -----Cc3-- ps_output pair -Cc4- OUTP/OUTN
                 |  (RL1, 3 mA tail)    |  (Q inputs on VSS)    +- ps_mux replica --- replica loads
               RB1 to VB1             RB2 to VSS                       ^ d0..d3, ri, rq
    IBIAS -- ps_bias: mirrors, VB1, VB3, tail gates (EN) ---- ps_decode (SEL1, SEL0, EN)

ps_ppf and ps_mux together form ps_core, which is drawn as one layout and signed off on its own (section 5).

## 2 Results

The following table gives every row of the specification, and the project's own rows, with its worst figure from `signoff run signoff/phase_shifter.toml` in `.ci/run` on a clean clone of commit a2d9134. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The view is the drawn core (ps_core) as extracted, inside the other blocks as schematics with estimated wire loads and junction areas. The step error takes 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| Phase step error, 2.3 to 2.6 GHz, with mismatch | at most 5 deg | 0.60 deg | ff_hot, sample 1 | ac | met, extracted core |
| Gain spread across states, 2.3 to 2.6 GHz | at most 1 dB | 0.050 dB | ff_hot | ac | met, extracted core |
| Gain at 2.44 GHz, 200 mVpp, worst state | at least -6 dB | -3.93 dB | ss_hot | select | met, extracted core |
| Wake-up to within 5 deg of final phase | at most 200 ns | 83 ns | ss_hot | wake | met, extracted core |
| Sidebands from 20 mVpp ripple at 10 MHz | at most -40 dBc | -45.1 dBc | ss_hot | ripple | met, extracted core |
| Powered-down supply current | at most 2 uA | 0.028 uA | ff_hot | standby | met, extracted core |
| Power | at most 12 mW | 11.81 mW | tt | select | met, extracted core |
| Whole circuit, four states, typical | at most 5 deg | 0.25 deg | tt | select | met, extracted core |
| Whole circuit, four states, every corner | at most 5 deg | 0.43 deg | ff_hot | select | met, extracted core |
| Model against extracted transistors | at most 2 deg | | | model | not built |
| Decoder RTL bench failures | 0 | 0 | no corner | logic | met, not yet in a CI run |
| Decoder flow slack | at least 0 ns | | | flow | not built |
| Decoder flow violations | 0 | | | flow | not built |
| Gain at 1.62 and 1.98 V, every corner (project's row) | at least -5 dB | -4.89 dB | ff_hot at 1.62 V | select | met, extracted core |
| Phase error 20 ns after a change of state that follows a wake-up (project's row) | at most 1 deg | 0.16 deg | ss_hot | change | met, extracted core |

The figures of the same run at each corner are given in the next table. Gain is the transient figure (select.gain_db), and the small-signal figure (ac.gain_ss_db) is beside it. The step error is the worst of the 30 samples.

| Corner | Step error, deg | Gain, dB | Small-signal gain, dB | Wake-up, ns | Sidebands, dBc | Standby, uA | State change, deg |
|---|---|---|---|---|---|---|---|
| tt | 0.47 | -2.23 | -1.91 | 61 | -54.1 | 0.0004 | 0.02 |
| ss_cold | 0.31 | -1.87 | -1.50 | 78 | -49.4 | 0.0001 | 0.07 |
| ss_hot | 0.29 | -3.93 | -3.60 | 83 | -45.1 | 0.0016 | 0.16 |
| ff_hot | 0.60 | -3.39 | -3.11 | 46 | -52.1 | 0.028 | 0.01 |

The crossings that the ranges allow beyond the four corners (slow devices with low passives, fast devices with high passives, each supply end and temperature) were run once outside CI by `make crossings`. Every row holds there, and the worst gain is -4.90 dB at ff, high passives, 85 C, 1.62 V (Crossing runs of the phase shifter, section 2).

The macro is not signed off. `signoff run signoff/phase_shifter.toml` ends in SIGNOFF OPEN, because the rows and parts in signoff/pending are not built yet (the Verilog-A model, the decoder's RTL bench, two of the planted faults and the datasheet). `signoff run signoff/ps_core.toml` ends in SIGNOFF PASS. Only a last line of SIGNOFF PASS is signed off.

## 3 Ports

The top subcircuit is `phase_shifter INP INN OUTP OUTN SEL1 SEL0 EN IBIAS VDD VSS` in spice/phase_shifter.spice. Its ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | RF input, AC-coupled on chip, from 50 ohm per side at 0 V common mode |
| OUTP, OUTN | output | RF output, AC-coupled on chip, into 1 kohm and 200 fF per side |
| SEL1, SEL0 | input | state code, CMOS levels |
| EN | input | high for operation; low turns off every tail and mirror, grounds VB1, VB3, the tail gates and every switch gate; the NMOS cascode gate and the PMOS mirror gate then rest at VDD and draw nothing |
| IBIAS | input | sinks 20 uA; with EN low the path to VSS opens and the pin floats up |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 4 States

Phase is taken on V(OUTP) - V(OUTN) against the source EMF, and each step is a further lag of 90 degrees. The states are listed in the following table.

| SEL1 SEL0 | Main switches | Replica switches | Phase against state 00 |
|---|---|---|---|
| 0 0 | I+ to MP, I- to MN | Q+, Q- | 0 |
| 0 1 | Q+ to MP, Q- to MN | I+, I- | -90 |
| 1 0 | I- to MP, I+ to MN | Q+, Q- | -180 |
| 1 1 | Q- to MP, Q+ to MN | I+, I- | -270 |

## 5 Core layout

layout/ps_core.py draws ps_core with klayout.db into build/gds/ps_core.gds, and signoff/ps_core.toml signs it off on its own: DRC in KLayout and in Magic's full rules, LVS, extraction, and the core bench (benches/core.sp) at tt, ss_hot and ff_hot. The bench simulates the extracted core inside the rest of the circuit as schematics and takes the phase steps of V(MP) - V(MN) against V(FP) - V(FN), with no mismatch. The picture below is drawn by layout/render.py and framed by doc/plots.py.

![ps_core layout](doc/ps_core.png)

Each filter stage is a band between two met2 buses, whose four tracks run in the order I+, Q+, I-, Q-, 0.3 um wide, with a vss shield 1 um from each side. The stage's eight half resistors stand in the middle in the order I+ Q+ I- Q- Q- I- Q+ I+, with a ptap strip and a vss rail between neighbouring columns, and its eight capacitor units stand four on each side in the same order, the right group mirroring the left. The three resistors of one column form a straight chain through the bands. Every track runs the full width. A capacitor strip ends on its own track, and since each filter node takes as many strips from above as from below, the four phases carry the same wiring.

The 24 switches stand in two rows of 12 below the right half of the output bus, each row with its own ptap strip. The upper row holds the main and replica switches, grouped by phase (main to MP, main to MN, replica) with its right half mirrored. The lower row holds the three dummies of each replica node, mirrored about the drain bus between the rows and offset by half a pitch. Drain and source lines end on their tracks and run on by stubs that give every drain net, and every filter output, the same length. The six gate lines lie between the upper row and the drain bus, matched by six vss lines on the other side.

The ports leave the cell as listed in the following table.

| Ports | Metal | Edge |
|---|---|---|
| fp, fn | met2 | left, top bus |
| mp, mn, rip, rqp, rin, rqn | met2 | right, drain bus between the switch rows |
| d0, d1, d2, d3, ri, rq | met2 | left, gate bus above the drain bus |
| vss | met1 | left rail |

The following table gives the figures of `signoff run signoff/ps_core.toml`, which ends in SIGNOFF PASS with the planted layout fault caught by LVS. The capacitances are the extracted wiring on each node, to vss and to other nets.

| Figure | Value |
|---|---|
| Size | 94.6 um x 111.9 um, 10583 um2 |
| DRC | no violation in KLayout or Magic |
| LVS | 72 devices and 15 ports match |
| Wiring capacitance, whole cell | 507 fF |
| Wiring on FP, FN | 22.4, 21.0 fF |
| Wiring on the inner filter nodes | 24.2 to 25.9 fF |
| Wiring on each filter output | 29.8 to 30.2 fF |
| Wiring on MP, MN | 22.0, 22.0 fF |
| Wiring on each replica node | 21.5 to 21.8 fF |
| Core step error, limit 1.5 deg | 0.16 deg tt, 0.15 deg ss_hot, 0.18 deg ff_hot |

The wiring is still several times the estimates that the schematic carried, and it costs gain. At tt the core loses 17.5 dB from FP, FN to MP, MN as extracted, against 16.0 dB as a schematic without wire estimates (`signoff sim signoff/ps_core.toml core --corner tt`, with and without --schematic). The whole-circuit figures of section 2 are taken with this extracted core (design note: Extracted core wiring is far above the estimates).

## 6 Typical RF figures and curves

The input compression point and the noise figure are not rows of the specification. They are taken at tt with the extracted core from curves/phase_shifter.toml, which includes the locked limits and lists the same cells and layout as signoff/phase_shifter.toml but holds only the p1db and noise benches, so CI does not run them.

The input level is the power available from the 100 ohm differential source, A^2 / (8 x 100 ohm) for a differential EMF of peak A, so the specification's 200 mVpp is -19.0 dBm. The p1db bench (benches/p1db.sp) steps the EMF in 2 dB steps from 25 mVpp in each state, and runs 40 ns of transient from the operating point at each level. benches/rf_measure.py takes the 2.44 GHz Fourier component of V(OUTP) - V(OUTN) against the EMF over whole cycles in the last 20 ns, and fails a record whose gain moves by more than 0.05 dB between the halves of that window. The compression point is the level at which the gain lies 1 dB below its value at the lowest level, interpolated between levels.

The noise bench (benches/noise.sp) runs .noise at 2.44 GHz from the source to V(OUTP) - V(OUTN) in each state. The noise figure is 10 log10 of the total output noise density over the part due to the two 50 ohm source resistors alone. The source resistors sit at the simulation temperature, not at 290 K, and the total includes the 1 kohm load resistors. The figure is a small-signal estimate at the operating point. The deck names the sparse solver, because this ngspice refuses .noise under KLU. It also runs .noise on a lone res_high_po at 1 MHz, and rf_measure.py fails the run unless that resistor's density lies within 10 % of 4kTR, so a silent poly model cannot make the figure read low.

The figures of `make p1db` (`signoff sim curves/phase_shifter.toml p1db --corner tt`) and `make noise` (`signoff sim curves/phase_shifter.toml noise --corner tt`) on commit e4f842e are given in the following table.

| Figure | 00 | 01 | 10 | 11 | Worst |
|---|---|---|---|---|---|
| Input P1dB, dBm available | -13.92 | -14.00 | -13.92 | -14.00 | -14.00 |
| Input P1dB, differential EMF, mVpp | 360 | 357 | 360 | 357 | 357 |
| Gain at the lowest level (-37 dBm), dB | -1.94 | -1.91 | -1.94 | -1.91 | -1.94 |
| Gain at 200 mVpp, dB | -2.23 | -2.21 | -2.23 | -2.21 | -2.23 |
| Noise figure, dB | 15.41 | 15.30 | 15.41 | 15.30 | 15.41 |
| res_high_po density against 4kTR | | | | | 1.000 |

The specification's 200 mVpp input thus lies 5 dB below the compression point. A scratch copy of the noise bench that prints every generator (`signoff sim` at tt, state 00) puts 45 % of the output noise in the output pair's channel noise, 31 % in the filter's poly resistors, 6 % in the driver, 2.9 % in the source and 2.0 % in the load resistors.

`make plots` runs the ac bench (without mismatch samples), the wake bench and the ripple bench of signoff/phase_shifter.toml at tt, ss_hot and ff_hot into build/plots, two at a time, and doc/plots.py then draws the pictures below and the one of section 5. Each picture names the script, the runs and the commit in a caption line and in its PNG metadata.

The phase of each state against the source EMF across the band is shown below.

![Phase of the four states](doc/phase.png)

The small-signal gain across the band is shown below. States 00 and 10 share the filter's I outputs and states 01 and 11 its Q outputs, so their curves lie on top of each other.

![Gain of the four states](doc/gain.png)

The wake-up in state 00 is shown below as the output amplitude and the phase error of each carrier cycle against the final phase. The phase is drawn only where the amplitude has reached 10 % of its final value, and the band marks the 5 deg limit.

![Wake-up](doc/wake.png)

The output spectrum with 20 mVpp of 10 MHz ripple on VDD is shown below for the state with the highest sideband at each corner. It is taken in 5 MHz bins over the same 200 ns window as the ripple row.

![Ripple spectrum](doc/ripple.png)

## 7 Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: ps_bias, ps_driver, ps_ppf, ps_mux, ps_core, ps_output, ps_decode, and the top level |
| benches/ | ngspice testbenches (ac, select, wake, change, ripple, standby, bias, core for the drawn core, and p1db and noise outside CI), their common source and load, phase_measure.py, rf_measure.py, and logic_bench.py, which runs the two Icarus benches of the decoder in benches/logic/ |
| rtl/ | ps_decode.sv, the decoder's RTL |
| layout/ | ps_core.py, the core's layout script, and render.py, which draws the picture of the core |
| flow/ | the decoder through the stock OpenROAD flow: run.sh, its config.mk and SDC, the timing script and figures.py, which prints the slack and violation figures |
| tests/ | tests of phase_measure.py, rf_measure.py, logic_bench.py, the crossing table and flow/figures.py, and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| crossings/ | the crossing configuration, kept out of CI, and the script that writes doc/crossings.md |
| curves/ | the configuration of the p1db and noise benches, kept out of CI |
| doc/ | design review, design notes, the crossing table, plots.py and the pictures it makes |

## 8 Use

The project needs these tools:
- `signoff`, the project's sign-off command, installed on the machine;
- ngspice 45 and the SKY130 kit under $PDK_ROOT;
- Icarus Verilog 12 or later (iverilog and vvp), which the logic bench runs;
- Magic, Netgen and KLayout, which signoff runs for the core's DRC, LVS and extraction;
- ORFS at $FLOW_HOME with its Yosys, OpenROAD and OpenSTA, for the decoder's flow (`make flow`);
- Python 3 with numpy, pytest, matplotlib and the klayout module (installed by the commands below).

Two commands do all the set-up and the work on a fresh machine:

    make select       # the select bench at tt: four phases, gain and power
    bash .ci/run      # installs what it needs, then runs the tests: make test

`make test` draws the core (`make layout`), runs the Python tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. One bench at one corner runs with `make BENCH CORNER=ss_hot` (ac, select, wake, change, ripple, standby, bias). `make logic` runs the decoder's RTL benches, which have no corner. `make layout-png` redraws the picture of the core alone.

`make crossings` runs the bias, ac (without mismatch samples), select and change benches once at each crossing of crossings/phase_shifter.toml, four at a time (`CROSSING_JOBS=2` for fewer), and writes doc/crossings.md from their printed figures. That configuration lies outside signoff/, so CI does not run it.

`make p1db` and `make noise` run the benches of section 6 (`CORNER=ss_hot` moves them), and `make plots` redraws every picture (`PLOT_JOBS=1` for one simulation at a time).

The whole of `.ci/run` took 310 s on 8 cores in a clean clone of commit a2d9134, of which the spec check of phase_shifter took 252 s and its planted fault 25 s, and the checks of signoff/ps_core.toml 10 s together. One bench at tt through `signoff sim` took the following times on the same machine. They were taken on the first build, and the change and core benches on the commits that added them.

| Bench | Analysis | Time at tt, s |
|---|---|---|
| ac | AC sweep of four states, 30 mismatch samples and the nominal run on 8 cores | 5 |
| select | 240 ns transient | 17 |
| wake | 400 ns transient | 27 |
| change | 650 ns transient | 43 |
| ripple | 1.1 us transient | 79 |
| standby | 1 us transient | 22 |
| bias | operating point | 1 |
| logic | Icarus, truth table and reset test of the decoder RTL | 1 |
| core (signoff/ps_core.toml) | AC sweep of four states on the extracted core | 2 |
| p1db (curves/phase_shifter.toml) | 64 transients of 40 ns | 380 |
| noise (curves/phase_shifter.toml) | .noise of four states at one frequency | 5 |

`make plots` took 415 s with two simulations at a time.
