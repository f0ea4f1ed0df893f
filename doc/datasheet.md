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
| EN | input | high for operation. Low turns off every tail and mirror and grounds VB1, VB3, the tail gates and every switch gate. The NMOS cascode gate and the PMOS mirror gate then rest at VDD and draw nothing |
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

Every figure in this section comes from one run, `signoff run signoff/phase_shifter.toml` in `.ci/run` on a clean clone of commit 82499d2 (the CI run). The conditions are those of the testbenches: a 200 mVpp differential EMF at 2.44 GHz from 50 ohm per side, 1 kohm and 200 fF per output pin, a 20 uA reference fed from VDD through a PMOS current source, and SEL and EN driven through 1 kohm with 100 ps edges. The corners are listed in the following table.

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
| Phase step error, adjacent states, 2.3 to 2.6 GHz, with mismatch | at most 5 deg | 0.036 deg | 0.60 deg | ff_hot, sample 1 | extracted |
| Gain spread across the four states, 2.3 to 2.6 GHz | at most 1 dB | 0.012 dB | 0.050 dB | ff_hot | extracted |
| Gain from source EMF to load at 2.44 GHz, 200 mVpp, worst state | at least -6 dB | -3.93 dB | -1.87 dB | ss_hot | extracted |
| Wake-up from EN to within 5 deg of final phase | at most 200 ns | 46 ns | 83 ns | ss_hot | extracted |
| Sidebands at carrier +-10 MHz, 20 mVpp ripple at 10 MHz on VDD | at most -40 dBc | -54.1 dBc | -45.1 dBc | ss_hot | extracted |
| Powered-down supply current, reference included | at most 2 uA | 0.0001 uA | 0.028 uA | ff_hot | extracted |
| Power at tt, reference included | at most 12 mW | 11.81 mW | 11.81 mW | tt | extracted |
| Whole circuit stepping through the four states, step error, tt | at most 5 deg | 0.25 deg | 0.25 deg | tt | extracted |
| Whole circuit stepping through the four states, step error, every corner | at most 5 deg | 0.057 deg | 0.43 deg | ff_hot | extracted |
| Model against the transistors, phase of every state at 2.44 GHz | at most 2 deg | 0.19 deg | 0.22 deg | ff_hot | model against extracted |
| Decoder RTL bench and reset test, failures | 0 | 0 | 0 | no corner | RTL |
| Decoder after the stock flow, worst setup and hold slack | at least 0 ns | 2.10 ns | 2.10 ns | ss Liberty at -40 C | routed decoder |
| Decoder after the stock flow, routing and DRC violations | 0 | 0 | 0 | no corner | routed decoder |

The project adds the rows in the following table, from the same run.

| Parameter | Limit | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|
| Gain at 2.44 GHz, worst state, at 1.62 and 1.98 V at every corner | at least -5 dB | -4.89 dB | -0.80 dB | ff_hot at 1.62 V | extracted |
| Phase error 20 ns after a change of state that follows a wake-up | at most 1 deg | 0.007 deg | 0.16 deg | ss_hot | extracted |
| Model's own step error over the band, the systematic part | at most 0.5 deg | 0.095 deg | 0.25 deg | ff_hot | model |
| Transistor decoder against the RTL, every input code, mismatches | 0 | 0 | 0 | every corner | decoder schematic |

### 5.3 Figures at each corner

The figures of the CI run at each corner are given in the following table. Gain is the transient figure at 200 mVpp, and the small-signal gain of the ac bench at 2.44 GHz is beside it. The step error is the worst of the 30 samples.

| Corner | Step error, deg | Gain, dB | Small-signal gain, dB | Gain spread, dB | Wake-up, ns | Sidebands, dBc | Standby, uA | State change, deg |
|---|---|---|---|---|---|---|---|---|
| tt | 0.47 | -2.23 | -1.91 | 0.037 | 61 | -54.1 | 0.0004 | 0.017 |
| ss_cold | 0.31 | -1.87 | -1.50 | 0.012 | 78 | -49.4 | 0.0001 | 0.073 |
| ss_hot | 0.29 | -3.93 | -3.60 | 0.024 | 83 | -45.1 | 0.0016 | 0.16 |
| ff_hot | 0.60 | -3.39 | -3.11 | 0.050 | 46 | -52.1 | 0.028 | 0.007 |

### 5.4 Typical values

The figures in the following table are not rows of the specification. They are taken at tt with the extracted core, from make targets outside CI, on commit e4f842e. The circuit of that commit differs from the final one only in the form of spice/ps_decode.spice, which now instantiates one gate subcircuit a drive. The select and standby benches printed the same figures, to the last digit, before and after that change.

| Parameter | Typical | Condition | Run |
|---|---|---|---|
| Input 1 dB compression point | -14.0 dBm (357 mVpp EMF) | power available from the 100 ohm source, worst state | `make p1db` |
| Noise figure | 15.4 dB | .noise at 2.44 GHz, worst state, an estimate | `make noise` |
| Supply current | 6.6 mA | tt, EN high | from the power row |

The compression point is the level at which the gain lies 1 dB below its value at -37 dBm, found in 2 dB steps of a transient at each level. The specification's 200 mVpp input is -19.0 dBm, 5 dB below it. The noise figure is 10 log10 of the total output noise over the part due to the two 50 ohm source resistors, from a small-signal .noise analysis at the operating point. It is an estimate: the source resistors sit at 27 C rather than 290 K, and the total includes the 1 kohm load resistors. The output pair's channel noise gives 45 % of the output noise and the filter's poly resistors 31 %.

## 6 Typical curves

The pictures below are made by doc/plots.py from `signoff sim` runs of the ac, wake and ripple benches (`make plots`, on commit e4f842e), and each names its runs in a caption line.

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

The model bench (benches/model.py, the model row's command) fits every parameter at the corner of its run. It simulates three blocks on their own through the header and netlist that signoff gives it: ps_bias with ps_driver, the extracted ps_core with the route capacitors of the top level on its ports, and ps_bias with ps_output. In each block every differential node pair is held by a source and driven in turn from 2.3 to 2.6 GHz, and the element values are the least-squares fit of the model's admittance stamps to the measured admittance matrix. The fit leaves at most 0.16 % of the admittance unexplained at any corner. The bench then runs the model and the whole transistor circuit in the four states and compares them.

The main parameters at each corner of the CI run are given in the following table.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1, mS | 19.9 | 20.3 | 17.9 | 18.9 |
| Driver drain resistance r_d1, ohm | 324 | 353 | 374 | 299 |
| Filter resistors r_1, r_2, r_3, ohm | 498 | 557 | 579 | 441 |
| Filter capacitors c_1, c_2, c_3, fF | 185, 130, 94 | 212, 150, 109 | 212, 150, 109 | 160, 112, 81 |
| Filter output to ground c_o, fF | 67.2 | 69.8 | 71.1 | 65.0 |
| Switch on resistance r_on, ohm | 64 | 73 | 93 | 63 |
| MP to ground c_m, fF | 69.3 | 71.5 | 72.9 | 67.6 |
| Replica node to ground c_r, fF | 68.3 | 70.5 | 71.9 | 66.6 |
| gm3, mS | 16.4 | 16.2 | 14.3 | 15.9 |
| Output drain resistance r_d3, ohm | 359 | 383 | 383 | 323 |

### 7.3 Agreement

The model's agreement with the extracted transistors and its own figures are given in the following table. The first two columns are the model row at 2.44 GHz from the CI run, the next two come from `make model-band` on commit 3d990d9, which compares the two at every 10 MHz of the band, and the last three are the model's own figures over the band from the CI run.

| Corner | Phase error at 2.44 GHz, deg | Gain error at 2.44 GHz, dB | Phase error over the band, deg | Gain error over the band, dB | Model step error, deg | Model gain, lowest, dB | Model gain spread, dB |
|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.042 | 0.21 | 0.044 | 0.12 | -2.60 | 0.047 |
| ss_cold | 0.19 | 0.043 | 0.20 | 0.046 | 0.095 | -2.22 | 0.021 |
| ss_hot | 0.20 | 0.042 | 0.21 | 0.045 | 0.11 | -4.34 | 0.033 |
| ff_hot | 0.22 | 0.045 | 0.22 | 0.047 | 0.25 | -3.80 | 0.061 |

The model holds no mismatch and no layout asymmetry, so its step error is the systematic part alone. The ac bench of the transistors without mismatch reads 0.30, 0.13, 0.10 and 0.47 deg at the four corners, and the difference is the extracted core's asymmetry, which the symmetric model averages. The lowest model gain falls at 2.6 GHz, while the gain rows are taken at 2.44 GHz.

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
| wake | 400 ns transient, EN rising at 20 ns | wake-up |
| change | 650 ns transient, wake-up then changes of state | state change |
| ripple | 1.1 us transient with ripple on VDD | sidebands |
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
| fault_circuit_phase | the state 11 gate of the transistor decoder takes the inverted SEL0 | phase step error, 38 to 111 deg |
| fault_circuit_model | the four replica MIMs drawn at 65 um a side instead of 6.5 um | model step error, 0.53 to 1.36 deg against 0.5 |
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

The shortest bench of each block was run once, outside CI, at six crossings of process, passives, temperature and supply that the locked corners leave out (`make crossings`). Every row holds there, and the worst gain is -4.90 dB at ff with high passives, 85 C and 1.62 V (Crossing runs of the phase shifter, section 2).

## 10 Known limits

The limits in the following table stand in signoff/pending or in the design review. None of them is a row of the specification, and every row of the specification is met.

| Limit | Figure | Note |
|---|---|---|
| Small-signal gain budget of the architecture, 0 dB at tt and -2.5 dB elsewhere | -1.91 dB at tt, -3.60 dB at ss_hot (CI run) | the gain rows hold; the attempts are in the gain note |
| Sideband budget of the architecture, -50 dBc | -45.1 dBc at ss_hot (CI run) | the VB3 branch's PMOS cascode leaves saturation at ss_hot; three attempts in the ripple note |
| res_high_po widths | 1, 2 and 4 um | not among the kit's characterised widths (design review H8) |
| Gain with mismatch at the worst crossing | -5.82 to -4.62 dB over 30 samples | the -5 dB target holds only at nominal; measured before the knee fix of the bias (design review H1) |
| Power margin | 11.81 mW against 12 mW | design review J4 |
| Tail current mismatch | 3.8 % sigma (driver), 4.5 % (output) | no row judges it (design review H2) |

The model covers the small-signal response alone. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
