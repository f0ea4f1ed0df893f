# guidebeam 2-bit quadrature-select phase shifter

guidebeam is a phase shifter macro for 2.3 to 2.6 GHz in SKY130, built from 1.8 V devices. It takes a differential tone from a 100 ohm source and delivers one of four copies of it, delayed by 0, 90, 180 or 270 degrees, into 1 kohm and 200 fF on each side. A third-order RC polyphase filter makes the four quadrature phases, and an NMOS pass-switch multiplexer picks one pair of them. The macro has no trim, so every figure below is untrimmed.

## 1 Description

An NMOS differential pair with poly load resistors (ps_driver) drives the polyphase filter through coupling capacitors. The filter (ps_ppf) has three stages of 500 ohm and 185, 130 and 94 fF, with poles near 1.72, 2.45 and 3.4 GHz, so the band stays between the poles over the resistor and capacitor spread. Its Q inputs are tied to VSS. A 12-switch multiplexer (ps_mux) connects one differential pair of filter outputs to the output stage and the other pair to replica loads, so every filter output carries the same load in every state. A second resistively loaded NMOS pair (ps_output) drives the load through 3 pF coupling capacitors. Cascoded current mirrors with enable switches (ps_bias) set both 3 mA tails and the gate bias VB1 and VB3 from a 20 uA reference. Static CMOS gates (ps_decode) decode SEL1, SEL0 and EN into the four main and two replica switch drives.

The filter and the multiplexer form ps_core, the drawn core. It is laid out by a klayout.db script, extracted, and simulated as extracted inside the other blocks, which are hand-written SPICE with estimated wire loads and junction areas.

## 2 Block diagram

The signal path and the bias are drawn below.

    INP/INN -Cin-+- ps_driver pair -Cc2-+- ps_ppf: 3 RC stages -+- ps_mux main -----Cc3-- ps_output pair -Cc4- OUTP/OUTN
                 |  (RL1, 3 mA tail)    |  (Q inputs on VSS)    +- ps_mux replica --- replica loads
               RB1 to VB1             RB2 to VSS                       ^ d0..d3, ri, rq
    IBIAS -- ps_bias: mirrors, VB1, VB3, tail gates (EN) ---- ps_decode (SEL1, SEL0, EN)

## 3 Pins

The top subcircuit is `phase_shifter INP INN OUTP OUTN SEL1 SEL0 EN IBIAS VDD VSS` in spice/phase_shifter.spice. Its pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | RF input, AC-coupled on chip, from 50 ohm per side at 0 V common mode |
| OUTP, OUTN | output | RF output, AC-coupled on chip, into 1 kohm and 200 fF per side |
| SEL1, SEL0 | input | state code, CMOS levels |
| EN | input | high for operation. Low turns off every tail and mirror and grounds VB1, VB3, the tail gates and every switch gate. The NMOS cascode gate and the PMOS mirror gate then rest at VDD and draw nothing. The enable kick fires only when EN has been low long enough for its delay to discharge; after a shorter power-down the bias recharges through its mirrors alone and wake-up is slower, a case that the wake bench does not measure |
| IBIAS | input | sinks 20 uA from a reference at VDD; with EN low the path to VSS opens and the pin floats up |
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 85 C |

## 4 States

Phase is taken on V(OUTP) - V(OUTN) against the source EMF, and each step is a further lag of 90 degrees. The states are listed in the following table.

| SEL1 SEL0 | Main switches | Replica switches | Phase against state 00 |
|---|---|---|---|
| 0 0 | I+ to MP, I- to MN | Q+, Q- | 0 |
| 0 1 | Q+ to MP, Q- to MN | I+, I- | -90 |
| 1 0 | I- to MP, I+ to MN | Q+, Q- | -180 |
| 1 1 | Q- to MP, Q+ to MN | I+, I- | -270 |

The decoder drives d0 to d3 high for states 00 to 11, ri with SEL0 high and rq with SEL0 low, and holds all six low while EN is low. rtl/ps_decode.sv gives the same function in SystemVerilog.

## 5 Electrical characteristics

### 5.1 Conditions

The figures of sections 5.2 and 5.3, and every later figure that names the CI run, come from one run, `signoff run signoff/phase_shifter.toml` and `signoff run signoff/ps_core.toml` in `.ci/run` on a clean clone of commit 33a877a (the CI run). The conditions are those of the testbenches: a 200 mVpp differential EMF at 2.44 GHz from 50 ohm per side, 1 kohm and 200 fF per output pin, a 20 uA reference fed from VDD through a PMOS current source, and SEL and EN driven through 1 kohm with 100 ps edges. The corners are listed in the following table.

| Corner | Process | Resistors and capacitors | VDD, V | Temperature, C |
|---|---|---|---|---|
| tt | tt | typical | 1.80 | 27 |
| ss_cold | ss | high | 1.62 | 0 |
| ss_hot | ss | high | 1.62 | 85 |
| ff_hot | ff | low | 1.98 | 85 |

The view column names what was simulated. Extracted means the drawn core as extracted by Magic (507 fF of wiring) inside the other blocks as schematics with estimated wire loads. signoff's own table calls these runs "on the schematic", because the other four blocks have no layout.

### 5.2 Specification

Each row of the specification is given in the following table with its limit and its least and greatest figure over the corners of the CI run. The phase step error takes 30 fixed-seed mismatch samples at each corner, and its range is over all 120 samples.

| Parameter | Limit | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|
| Phase step error, adjacent states, 2.3 to 2.6 GHz, with mismatch | at most 5 deg | 0.049 deg | 0.78 deg | ff_hot, sample 27 | extracted |
| Gain spread across the four states, 2.3 to 2.6 GHz | at most 1 dB | 0.012 dB | 0.044 dB | ff_hot | extracted |
| Gain from source EMF to load at 2.44 GHz, 200 mVpp, worst state | at least -6 dB | -2.72 dB | -0.14 dB | ff_hot | extracted |
| Wake-up from EN to within 5 deg of final phase, EN rising after a long power-down | at most 200 ns | 11.1 ns | 22.6 ns | ss_cold | extracted |
| Sidebands at carrier +-10 MHz, 20 mVpp ripple at 10 MHz on VDD | at most -40 dBc | -56.5 dBc | -47.9 dBc | ss_hot | extracted |
| Powered-down supply current, reference included | at most 2 uA | 0.0002 uA | 0.24 uA | ff_hot | extracted |
| Power at tt, reference included | at most 12 mW | 11.19 mW | 11.19 mW | tt | extracted |
| Whole circuit stepping through the four states, step error, tt | at most 5 deg | 0.32 deg | 0.32 deg | tt | extracted |
| Whole circuit stepping through the four states, step error, every corner | at most 5 deg | 0.094 deg | 0.46 deg | ff_hot | extracted |
| Model against the transistors, phase of every state at 2.44 GHz | at most 2 deg | 0.18 deg | 0.19 deg | ff_hot | model against extracted |
| Decoder RTL bench and reset test, failures | 0 | 0 | 0 | no corner | RTL |
| Decoder after the stock flow, worst setup and hold slack | at least 0 ns | 2.10 ns | 2.10 ns | ss Liberty at -40 C | routed decoder |
| Decoder after the stock flow, routing and DRC violations | 0 | 0 | 0 | no corner | routed decoder |

The project adds the rows in the following table, from the same run. A row with mismatch samples gives its range over the samples.

| Parameter | Limit | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|
| Gain at 2.44 GHz, worst state, at 1.62 and 1.98 V at every corner | at least -3.5 dB | -3.31 dB | +0.66 dB | ff_hot at 1.62 V | extracted |
| Gain at 2.44 GHz, worst state, ff_hot at 1.62 V, 30 mismatch samples | at least -3.9 dB | -3.61 dB | -2.99 dB | sample 24 | extracted |
| Power at tt, reference included, 30 mismatch samples | at most 12 mW | 10.57 mW | 11.72 mW | sample 17 | extracted |
| Sidebands at carrier +-10 MHz, ss_hot, 10 mismatch samples | at most -40 dBc | -50.1 dBc | -44.2 dBc | sample 2 | extracted |
| Phase error 20 ns after a change of state that follows a wake-up | at most 1 deg | 0.0067 deg | 0.075 deg | ss_hot | extracted |
| Model's own step error over the band, the systematic part | at most 0.5 deg | 0.090 deg | 0.23 deg | ff_hot | model |
| Transistor decoder against the RTL, every input code, mismatches | 0 | 0 | 0 | every corner | decoder schematic |

### 5.3 Figures at each corner

The figures of the CI run at each corner are given in the following table. Gain is the transient figure at 200 mVpp, and the small-signal gain of the ac bench at 2.44 GHz is beside it. The step error is the worst of the 30 samples.

| Corner | Step error, deg | Gain, dB | Small-signal gain, dB | Gain spread, dB | Wake-up after a long power-down, ns | Sidebands, dBc | Standby, uA | State change, deg |
|---|---|---|---|---|---|---|---|---|
| tt | 0.61 | -0.82 | -0.47 | 0.034 | 11.1 | -55.0 | 0.0017 | 0.010 |
| ss_cold | 0.42 | -0.14 | +0.28 | 0.012 | 22.6 | -51.4 | 0.0002 | 0.040 |
| ss_hot | 0.38 | -2.68 | -2.33 | 0.024 | 21.4 | -47.9 | 0.0065 | 0.075 |
| ff_hot | 0.78 | -2.72 | -2.45 | 0.044 | 19.8 | -56.5 | 0.24 | 0.0067 |

### 5.4 Typical values

The figures in the following table are not rows of the specification. The first two are taken at tt with the extracted core, from make targets outside CI, on commit e4f842e. The circuit of that commit had standard-threshold pairs, a 560 ohm output load and the bias before the enable kick, and the compression point and noise figure have not been measured on the shipped circuit.

| Parameter | Typical | Condition | Run |
|---|---|---|---|
| Input 1 dB compression point | -14.0 dBm (357 mVpp EMF) | power available from the 100 ohm source, worst state | `make p1db` |
| Noise figure | 15.4 dB | .noise at 2.44 GHz, worst state, an estimate | `make noise` |
| Supply current | 6.2 mA | tt, EN high, reference included | power row of the CI run, 11.19 mW at 1.8 V |

The compression point is the level at which the gain lies 1 dB below its value at -37 dBm, found in 2 dB steps of a transient at each level. The specification's 200 mVpp input is -19.0 dBm, 5 dB below it. The noise figure is 10 log10 of the total output noise over the part due to the two 50 ohm source resistors, from a small-signal .noise analysis at the operating point. It is an estimate: the source resistors sit at 27 C rather than 290 K, and the total includes the 1 kohm load resistors. The output pair's channel noise gives 45 % of the output noise and the filter's poly resistors 31 %.

## 6 Typical curves

The pictures below are made by doc/plots.py from `signoff sim` runs of the ac, wake and ripple benches (`make plots`, on commit e4f842e, whose circuit section 5.4 describes), and each names its runs in a caption line. They have not been redrawn on the shipped circuit.

The phase of each state against the source EMF across the band is shown below at tt and the two extreme corners.

![Phase of the four states](phase.png)

The small-signal gain across the band is shown below. States 00 and 10 share the filter's I outputs and states 01 and 11 its Q outputs, so their curves lie on top of each other.

![Gain of the four states](gain.png)

The wake-up in state 00 is shown below as the output amplitude and the phase error of each carrier cycle against the final phase. The band marks the 5 deg limit.

![Wake-up](wake.png)

The output spectrum with 20 mVpp of 10 MHz ripple on VDD is shown below for the state with the highest sideband at each corner, in 5 MHz bins over the 200 ns window of the ripple row.

![Ripple spectrum](ripple.png)

## 7 Model

### 7.1 Equations

model/phase_shifter.va is a small-signal Verilog-A model for OpenVAF with the macro's pins except IBIAS. It is written as one side of the differential circuit, repeated for the other side, with each element as its branch equation:
- input coupling: the pin capacitance, Cin, RB1 to the AC ground of VB1, and the gate capacitance;
- driver: gm1 with its capacitive part, the gate-to-drain capacitance, and the drain's resistance (RL1 with the pair's output resistance) and capacitance, then Cc2 and RB2;
- filter: the three stages as their resistors and capacitors, each output taking R from its own input and C from the next, with the capacitance of each stage's nodes to ground;
- switches: the on resistance and the capacitance across a closed switch, and the capacitance of MP and of the replica nodes;
- output stage: Cc3, RB3, the gate capacitances, gm3, the drain's resistance and capacitance, Cc4 and the pin;
- replica loads: the copies of Cc3, RB3 and the gate's load;
- decoder: the state from SEL1, SEL0 and EN against VDD/2, which closes the main and replica switches of section 4, and opens all of them with EN low.

It has no bias and no large-signal behaviour, so it gives gain and phase of each state, not compression, wake-up or ripple.

### 7.2 Parameters

The model bench (benches/model.py, the model row's command) fits every parameter at the corner of its run. It simulates three blocks on their own through the header and netlist that signoff gives it: ps_bias with ps_driver, the extracted ps_core with the route capacitors of the top level on its ports, and ps_bias with ps_output. In each block every differential node pair is held by a source and driven in turn from 2.3 to 2.6 GHz, and the element values are the least-squares fit of the model's admittance stamps to the measured admittance matrix. The fit leaves at most 0.15 % of the admittance unexplained at any corner. The bench then runs the model and the whole transistor circuit in the four states and compares them.

The main parameters at each corner of the CI run are given in the following table. The model's defaults are the fit at tt.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1, mS | 22.6 | 23.1 | 19.4 | 20.6 |
| Driver drain resistance r_d1, ohm | 288 | 319 | 339 | 255 |
| Filter resistors r_1, r_2, r_3, ohm | 498 | 557 | 579 | 441 |
| Filter capacitors c_1, c_2, c_3, fF | 185, 130, 94 | 212, 150, 109 | 212, 150, 109 | 160, 112, 81 |
| Filter output to ground c_o, fF | 67.2 | 69.8 | 71.1 | 65.0 |
| Switch on resistance r_on, ohm | 64 | 73 | 93 | 63 |
| MP to ground c_m, fF | 69.3 | 71.5 | 72.9 | 67.6 |
| Replica node to ground c_r, fF | 68.3 | 70.5 | 71.9 | 66.6 |
| gm3, mS | 18.4 | 18.4 | 15.7 | 17.2 |
| Output drain resistance r_d3, ohm | 311 | 342 | 356 | 275 |

### 7.3 Agreement

The model's agreement with the extracted transistors and its own figures are given in the following table, from the CI run. The first two columns are the model row at 2.44 GHz, and the last three are the model's own figures over the band.

| Corner | Phase error at 2.44 GHz, deg | Gain error at 2.44 GHz, dB | Model step error, deg | Model gain, lowest, dB | Model gain spread, dB |
|---|---|---|---|---|---|
| tt | 0.18 | 0.041 | 0.12 | -1.11 | 0.0445 |
| ss_cold | 0.18 | 0.040 | 0.090 | -0.40 | 0.021 |
| ss_hot | 0.18 | 0.042 | 0.11 | -3.04 | 0.033 |
| ff_hot | 0.19 | 0.045 | 0.23 | -3.09 | 0.056 |

The model holds no mismatch and no layout asymmetry, so its step error is the systematic part alone. The ac bench of the transistors without mismatch reads 0.30, 0.13, 0.10 and 0.43 deg at the four corners, and the difference is the extracted core's asymmetry, which the symmetric model averages. The lowest model gain falls at 2.6 GHz, while the gain rows are taken at 2.44 GHz.

## 8 Layout

ps_core is drawn by layout/ps_core.py with klayout.db and signed off on its own by signoff/ps_core.toml. The picture below is made by doc/plots.py.

![ps_core layout](ps_core.png)

Each filter stage is a band between two met2 buses, with its four tracks in the order I+, Q+, I-, Q- and a vss shield on each side. The stage's eight half resistors stand in the middle in the order I+ Q+ I- Q- Q- I- Q+ I+, and its eight capacitor units stand four on each side, the right group mirroring the left. The 24 switches stand in two rows of 12 under the output bus: the main and replica switches in the upper row, and the replica nodes' dummy switches in the lower one. The figures of `signoff run signoff/ps_core.toml` in the CI run are given in the following table.

| Figure | Value |
|---|---|
| Size | 94.6 um x 111.9 um, 10583 um2 |
| DRC | no violation in KLayout or Magic |
| LVS | 72 devices and 15 ports match |
| Wiring capacitance, whole cell | 507 fF |
| Core step error, no mismatch, limit 1.5 deg (project's row) | 0.15 to 0.18 deg at tt, ss_hot and ff_hot |

The ports leave the cell as listed in the following table.

| Ports | Metal | Edge |
|---|---|---|
| fp, fn | met2 | left, top bus |
| mp, mn, rip, rqp, rin, rqn | met2 | right, drain bus between the switch rows |
| d0, d1, d2, d3, ri, rq | met2 | left, gate bus above the drain bus |
| vss | met1 | left rail |

## 9 Verification

### 9.1 CI

`.ci/run` installs the Python packages, checks that every tool is on the path, draws the core, runs the Python tests and then `signoff run` on signoff/phase_shifter.toml and signoff/ps_core.toml. In the CI run both ended in SIGNOFF PASS. The benches behind each row are listed in the following table.

| Bench | Analysis | Rows |
|---|---|---|
| ac | AC sweep of the four states, 30 mismatch samples a corner | phase step error, gain spread |
| select | 240 ns transient through the four states | gain, gain at both supply ends, power, function |
| wake | 400 ns transient, EN low from the operating point and rising at 20 ns | wake-up |
| change | 650 ns transient, wake-up then changes of state | state change |
| ripple | 700 ns transient with ripple on VDD | sidebands |
| standby | 1 us transient, EN low | standby current |
| model | block fits, model and whole circuit in AC | model agreement, model step error |
| logic | Icarus truth-table bench and reset test | logic bench |
| decoder | 40 ns transient of the transistor decoder through the eight input codes, against the RTL | decoder match |
| flow | the decoder through the stock OpenROAD flow | flow slack, flow violations |
| core (signoff/ps_core.toml) | AC sweep of the extracted core alone | core step error |

### 9.2 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and each was caught in the CI run. They are listed in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit_phase | the state 11 gate of the transistor decoder takes the inverted SEL0 | phase step error, 41 to 270 deg |
| fault_circuit_model | the four replica MIMs drawn at 65 um a side instead of 6.5 um | model step error, 0.55 to 1.31 deg against 0.5 |
| fault_logic | the Q replica drive of the RTL takes SEL0 | logic bench, 8 failures |
| layout_top_plate_phase (signoff/ps_core.toml) | every filter capacitor's top plate dropped onto the next phase's track | LVS |

### 9.3 Decoder logic

benches/logic/ps_decode_tb.sv compares the RTL with a case table of the truth table over all eight codes of SEL1, SEL0 and EN, upward and then downward, 96 checks. benches/logic/ps_decode_reset_tb.sv holds EN low with each select at 0, 1, x and z, and fails any output that is not exactly 0, 96 checks. benches/logic_bench.py runs both in Icarus and prints the total of failures. The decoder bench (benches/decoder_match.py) holds the transistor decoder of spice/ps_decode.spice to the RTL at every corner. It runs a third Icarus bench that prints the RTL's six outputs for each of the eight codes, steps the transistor decoder through the same codes in a 40 ns transient with 60 fF on each output, and counts each output that does not lie within 10 % of VDD of the rail that the RTL gives, 4.9 ns into its code. With the planted slip of fault_circuit_phase applied, it reads 2 mismatches at tt (d3 in codes 110 and 111).

flow/run.sh takes rtl/ps_decode.sv through the stock OpenROAD flow for sky130hd to a routed result and times it with OpenSTA on the final netlist and parasitics. The timing settings are given in the following table.

| Setting | Value |
|---|---|
| Virtual clock | 10 ns |
| Input and output delay | 3 ns each |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 30 fF, two 12 um switch gates |
| Derate | 0.95 early, 1.05 late |
| Liberty | ss at 1.60 V and ff at 1.95 V, each at -40 and 100 C |

The slow files are taken at both temperature ends, because at 1.60 V the cells rise more slowly cold and fall more slowly hot. The fast files stop at 1.95 V, and the missing 30 mV is worth about 2 % of delay, inside the early derate. The routed decoder holds 6 logic cells, 9 port buffers and 30 tap cells, 177.7 um2 in a 60 um square die. The worst slack is 2.10 ns of setup at the cold slow file, and the violation figure counts the detailed router's violations, the nets that fail the antenna check and the items of the flow's KLayout DRC.

### 9.4 Crossings

`make crossings` runs the shortest bench of each block, outside CI, at six crossings of process, passives, temperature and supply that the locked corners leave out. It has not been run on the shipped circuit, so this datasheet gives no figure at the crossings.

## 10 Known limits

The limits in the following table stand in signoff/pending or in the design review. None of them is a row of the specification, and every row of the specification is met.

| Limit | Figure | Note |
|---|---|---|
| Small-signal gain budget of the architecture, 0 dB at tt and -2.5 dB elsewhere | -0.47 dB at tt; +0.28, -2.33 and -2.45 dB at ss_cold, ss_hot and ff_hot (CI run, each at its corner's supply) | the gain rows hold; the attempts are in the gain note |
| Sideband budget of the architecture, -50 dBc | -47.9 dBc at ss_hot (CI run) | the attempts are in the ripple note |
| res_high_po widths | 1, 2 and 4 um | not among the kit's characterised widths (design review H8) |
| Gain with mismatch at the crossings | not measured on the shipped circuit | `make crossings` with its 30 samples has not been run (design review W11) |
| Power margin | 11.19 mW nominal, 11.72 mW at the worst of 30 samples, against 12 mW (CI run) | design review J4 |
| Tail current mismatch | not measured on the shipped circuit | no row judges it alone; the gain and power rows with samples take it in (design review H2) |

The model covers the small-signal response alone. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
