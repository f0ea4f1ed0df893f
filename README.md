# guidebeam: 2-bit quadrature-select phase shifter

guidebeam is a phase shifter macro for 2.3 to 2.6 GHz in SKY130, built from 1.8 V devices as hand-written SPICE. It takes a 200 mVpp differential tone from a 100 ohm source and delivers one of four copies of it, delayed by 0, 90, 180 or 270 degrees, into 1 kohm and 200 fF on each side. An NMOS pair with poly load resistors drives a third-order RC polyphase filter through coupling capacitors. The filter's four quadrature outputs go to an NMOS pass-switch multiplexer, which connects one differential pair of phases to a second resistively loaded NMOS pair and the other pair of phases to replica loads, so that every filter output carries the same load in every state. Current mirrors with enable switches bias both pairs from a 20 uA reference, and static CMOS gates decode SEL1, SEL0 and EN into the six switch drives. The macro has no trim.

## 1 Results

The following table gives every row of the specification, and the project's own rows, with its worst figure from `signoff run signoff/phase_shifter.toml` in `.ci/run` on a clean clone of commit 595af71 (the CI run). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The analog view is the drawn core (ps_core) as extracted, inside the other blocks as schematics with estimated wire loads and junction areas. Both pairs are low-threshold NMOS (nfet_01v8_lvt).

| Row | Limit | Worst | Corner | Bench | View |
|---|---|---|---|---|---|
| Phase step error, 2.3 to 2.6 GHz, with mismatch | at most 5 deg | 0.78 deg | ff_hot, sample 27 | ac | extracted core |
| Gain spread across states, 2.3 to 2.6 GHz | at most 1 dB | 0.044 dB | ff_hot | ac | extracted core |
| Gain at 2.44 GHz, 200 mVpp, worst state | at least -6 dB | -2.72 dB | ff_hot | select | extracted core |
| Wake-up to within 5 deg of final phase, EN rising after a long power-down | at most 200 ns | 22.6 ns | ss_cold | wake | extracted core |
| Sidebands from 20 mVpp ripple at 10 MHz | at most -40 dBc | -47.9 dBc | ss_hot | ripple | extracted core |
| Powered-down supply current | at most 2 uA | 0.24 uA | ff_hot | standby | extracted core |
| Power | at most 12 mW | 11.19 mW | tt | select | extracted core |
| Whole circuit, four states, typical | at most 5 deg | 0.32 deg | tt | select | extracted core |
| Whole circuit, four states, every corner | at most 5 deg | 0.46 deg | ff_hot | select | extracted core |
| Model against extracted transistors, every state at 2.44 GHz | at most 2 deg | 0.19 deg | ff_hot | model | model and extracted core |
| Decoder RTL bench and reset test, failures | 0 | 0 | no corner | logic | RTL |
| Decoder flow, worst setup and hold slack | at least 0 ns | 2.10 ns | ss Liberty at -40 C | flow | routed decoder |
| Decoder flow, routing and DRC violations | 0 | 0 | no corner | flow | routed decoder |
| Gain at 1.62 and 1.98 V, every corner (project's row) | at least -3.5 dB | -3.31 dB | ff_hot at 1.62 V | select | extracted core |
| Gain, worst of 30 mismatch samples (project's row) | at least -3.9 dB | -3.61 dB | ff_hot at 1.62 V, sample 24 | select | extracted core |
| Power, worst of 30 mismatch samples (project's row) | at most 12 mW | 11.72 mW | tt, sample 17 | power | extracted core |
| Sidebands, worst of 10 mismatch samples (project's row) | at most -40 dBc | -44.2 dBc | ss_hot, sample 2 | ripple | extracted core |
| Phase error 20 ns after a change of state that follows a wake-up (project's row) | at most 1 deg | 0.075 deg | ss_hot | change | extracted core |
| Model's own step error over the band (project's row) | at most 0.5 deg | 0.23 deg | ff_hot | model | model |
| Transistor decoder against the RTL, every input code, mismatches (project's row) | 0 | 0 | every corner | decoder | decoder schematic |

Both configurations end in SIGNOFF PASS in the CI run. Only a last line of SIGNOFF PASS is signed off. signoff/pending still lists the architecture's small-signal gain and ripple budgets, which the design misses without missing a row, the crossing runs that were not made on this design, and one open finding of the design review.

## 2 Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: ps_bias, ps_driver, ps_ppf, ps_mux, ps_core, ps_output, ps_decode, and the top level |
| benches/ | ngspice testbenches (ac, select, wake, change, ripple, standby, bias, core for the drawn core, power, which no row uses yet, and p1db and noise outside CI), the bench reference, ports and common instance, phase_measure.py and rf_measure.py, model.py with its decks in benches/model/, logic_bench.py, which runs the two Icarus benches of the decoder in benches/logic/, and decoder_match.py with its deck in benches/decoder/ |
| rtl/ | ps_decode.sv, the decoder's RTL |
| layout/ | ps_core.py, the core's layout script, and render.py, which draws the picture of the core |
| flow/ | the decoder through the stock OpenROAD flow: run.sh, its config.mk and SDC, the timing script and figures.py, which prints the slack and violation figures |
| tests/ | tests of phase_measure.py, rf_measure.py, model.py, logic_bench.py, decoder_match.py, the crossing table and flow/figures.py, and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| crossings/ | the crossing configuration, kept out of CI, and the script that writes doc/crossings.md |
| curves/ | the configuration of the p1db, noise and model_band benches, kept out of CI |
| model/ | phase_shifter.va, the Verilog-A model, which benches/model.py fits and compares with the circuit |
| doc/ | the datasheet, the design review, design notes, the crossing table, plots.py and the pictures it makes |

## 3 Use

The project needs these tools:
- `signoff`, the project's sign-off command, installed on the machine;
- ngspice 45 and the SKY130 kit under $PDK_ROOT;
- OpenVAF, which compiles the model;
- Icarus Verilog 12 or later (iverilog and vvp), which the logic bench runs;
- Magic, Netgen and KLayout, which signoff runs for the core's DRC, LVS and extraction;
- ORFS at $FLOW_HOME with its Yosys, OpenROAD and OpenSTA, for the decoder's flow (`make flow`);
- Python 3 with numpy, pytest, matplotlib and the klayout module (installed by the commands below).

Two commands do all the set-up and the work on a fresh machine:

    make select       # the select bench at tt: four phases, gain and power
    bash .ci/run      # installs what it needs, then runs the tests: make test

`make test` draws the core (`make layout`), runs the Python tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. One bench at one corner runs with `make BENCH CORNER=ss_hot` (ac, select, power, wake, change, ripple, standby, bias, model, decoder). `make logic` runs the decoder's RTL benches, which have no corner. `make layout-png` redraws the picture of the core alone.

`make crossings` runs the bias, ac and select (both without mismatch samples) and change benches once at each crossing of crossings/phase_shifter.toml, and the select bench once more with the 30 mismatch samples of that configuration's row gain_samples, four at a time (`CROSSING_JOBS=2` for fewer, `CROSSING_SAMPLES=2` for a quick look with fewer samples), and writes doc/crossings.md from their printed figures. That configuration lies outside signoff/, so CI does not run it.

`make p1db` and `make noise` run the benches of the typical values in the datasheet (`CORNER=ss_hot` moves them), `make model-band` compares the model with the circuit at every point of the band at the four corners, and `make plots` redraws every picture (`PLOT_JOBS=1` for one simulation at a time). `make flow` runs the decoder through the OpenROAD flow alone.

The whole of `.ci/run` took 910 s on 8 cores in a clean clone of commit 58e77d2, with 92.5 CPU-minutes of user and 1.8 of system time (`time bash .ci/run`), and nothing else ran on the machine. Its sign-off of signoff/phase_shifter.toml counted 2,536,526 ngspice time points (the sum of "No. of Data Rows" over the logs of build/signoff/phase_shifter), against the 0.6 million of the architecture's sign-off cost budget (Architecture of the 2-bit quadrature-select phase shifter, section 12.7), which is not met yet; signoff/ps_core.toml counted 375.

One bench at tt through `signoff sim signoff/phase_shifter.toml BENCH --corner tt` took the following time points and CPU time (user plus system, ngspice included, from `/usr/bin/time`), run one after the other on the same idle machine in the same clone of 58e77d2. The nominal lines were run with `--samples 0 -j 1`, so select still makes its two supply-end runs; the lines with samples were run as the command stands, with the mismatch rows' samples moved to tt.

| Bench | Analysis | Runs | Time points | CPU time at tt, s |
|---|---|---|---|---|
| ac | AC sweep of four states | 1 | 127 | 5.6 |
| select | 240 ns transient at 1.8, 1.62 and 1.98 V | 3 | 72,081 | 144 |
| power | 6.15 ns transient | 1 | 624 | 4.2 |
| wake | 400 ns transient | 1 | 40,015 | 69 |
| change | 650 ns transient | 1 | 65,039 | 137 |
| ripple | 700 ns transient | 1 | 70,027 | 138 |
| standby | 1 us transient | 1 | 14,655 | 46 |
| bias | operating point | 1 | 1 | 3.2 |
| model | three block fits, the model and the whole circuit in AC | 1 | 284 | 9.5 |
| logic | Icarus, truth table and reset test of the decoder RTL | 1 | 0 | 1.5 |
| decoder | 40 ns transient of the transistor decoder, and the RTL in Icarus | 1 | 4,050 | 3.0 |
| flow | the decoder through the stock OpenROAD flow | 1 | 0 | 83 |
| core (signoff/ps_core.toml) | AC sweep of four states on the extracted core | 1 | 125 | 5.8 |
| ac with samples | the nominal run and 30 mismatch samples | 31 | 3,937 | 92 |
| select with samples | the above and 30 mismatch samples at 1.62 V (gain_mismatch) | 33 | 792,891 | 1429 |
| power with samples | 30 mismatch samples (power_mismatch); no row takes the nominal run | 30 | 18,720 | 62 |
| ripple with samples | the nominal run and 10 mismatch samples (ripple_mismatch) | 11 | 770,297 | 1441 |

`signoff sim ... standby --corner tt` ends with exit status 1 on this commit: at tt alone the standby figure, 0.0017 uA, is so far below its limit that signoff takes it for a figure printed without its unit's prefix. The sign-off run, whose worst standby figure is 0.24 uA at ff_hot, judges the row and passes. Outside CI, `make p1db` (64 transients of 40 ns) took 380 s and `make noise` (.noise of four states at one frequency) 5 s of wall time at tt on commit e4f842e; their time points were not counted.

`make plots` took 415 s with two simulations at a time.
