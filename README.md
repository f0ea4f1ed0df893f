# guidebeam: 2-bit quadrature-select phase shifter

guidebeam is a phase shifter macro for 2.3 to 2.6 GHz in SKY130, built from 1.8 V devices as hand-written SPICE. It takes a 200 mVpp differential tone from a 100 ohm source and delivers one of four copies of it, delayed by 0, 90, 180 or 270 degrees, into 1 kohm and 200 fF on each side. An NMOS pair with poly load resistors drives a third-order RC polyphase filter through coupling capacitors. The filter's four quadrature outputs go to an NMOS pass-switch multiplexer, which connects one differential pair of phases to a second resistively loaded NMOS pair and the other pair of phases to replica loads, so that every filter output carries the same load in every state. Current mirrors with enable switches bias both pairs from a 20 uA reference, and static CMOS gates decode SEL1, SEL0 and EN into the six switch drives. The macro has no trim.

## 1 Block diagram

The signal path and the bias are drawn below.

    INP/INN -Cin-+- ps_driver pair -Cc2-+- ps_ppf: 3 RC stages -+- ps_mux main -----Cc3-- ps_output pair -Cc4- OUTP/OUTN
                 |  (RL1, 3 mA tail)    |  (Q inputs on VSS)    +- ps_mux replica --- replica loads
               RB1 to VB1             RB2 to VSS                       ^ d0..d3, ri, rq
    IBIAS -- ps_bias: mirrors, VB1, VB3, tail gates (EN) ---- ps_decode (SEL1, SEL0, EN)

ps_ppf and ps_mux together form ps_core, which will be drawn as one layout.

## 2 Results

The following table gives every row of the specification with its worst figure from `signoff run signoff/phase_shifter.toml` on this commit, over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The view is the schematic with estimated wire loads and junction areas; nothing is extracted yet. The step error takes 30 fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| Phase step error, 2.3 to 2.6 GHz, with mismatch | at most 5 deg | 0.61 deg | ff_hot, sample 16 | ac | met, schematic |
| Gain spread across states, 2.3 to 2.6 GHz | at most 1 dB | 0.062 dB | ff_hot | ac | met, schematic |
| Gain at 2.44 GHz, 200 mVpp, worst state | at least -6 dB | -4.9 dB | ss_hot | select | met, schematic |
| Wake-up to within 5 deg of final phase | at most 200 ns | 72 ns | ss_hot | wake | met, schematic |
| Sidebands from 20 mVpp ripple at 10 MHz | at most -40 dBc | -48.7 dBc | ss_hot | ripple | met, schematic |
| Powered-down supply current | at most 2 uA | 0.012 uA | ff_hot | standby | met, schematic |
| Power | at most 12 mW | 11.0 mW | tt | select | met, schematic |
| Whole circuit, four states, typical | at most 5 deg | 0.13 deg | tt | select | met, schematic |
| Whole circuit, four states, every corner | at most 5 deg | 0.32 deg | ff_hot | select | met, schematic |
| Model against extracted transistors | at most 2 deg | | | model | not built |
| Decoder RTL bench failures | 0 | | | logic | not built |
| Decoder flow slack | at least 0 ns | | | flow | not built |
| Decoder flow violations | 0 | | | flow | not built |

The figures of the same run at each corner are given in the next table. Gain is the transient figure (select.gain_db); the small-signal figure (ac.gain_ss_db) is beside it.

| Corner | Step error, deg | Gain, dB | Small-signal gain, dB | Wake-up, ns | Sidebands, dBc | Standby, uA |
|---|---|---|---|---|---|---|
| tt | 0.35 | -3.7 | -3.3 | 57 | -51.6 | 0.0003 |
| ss_cold | 0.23 | -3.3 | -2.9 | 70 | -49.8 | 0.0001 |
| ss_hot | 0.38 | -4.9 | -4.6 | 72 | -48.7 | 0.0013 |
| ff_hot | 0.61 | -4.6 | -4.3 | 46 | -50.6 | 0.012 |

The macro is not signed off. `signoff run` ends in SIGNOFF OPEN, because the rows and parts in signoff/pending are not built yet (the drawn core, the Verilog-A model, the decoder's RTL and flow, and the planted faults). Only a last line of SIGNOFF PASS is signed off.

## 3 Ports

The top subcircuit is `phase_shifter INP INN OUTP OUTN SEL1 SEL0 EN IBIAS VDD VSS` in spice/phase_shifter.spice. Its ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | RF input, AC-coupled on chip, from 50 ohm per side at 0 V common mode |
| OUTP, OUTN | output | RF output, AC-coupled on chip, into 1 kohm and 200 fF per side |
| SEL1, SEL0 | input | state code, CMOS levels |
| EN | input | high for operation; low turns off every tail and mirror, grounds VB1, VB3, the tail gates and every switch gate |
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

## 5 Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: ps_bias, ps_driver, ps_ppf, ps_mux, ps_core, ps_output, ps_decode, and the top level |
| benches/ | ngspice testbenches (ac, select, wake, change, ripple, standby, bias), their common source and load, and phase_measure.py |
| tests/ | tests of phase_measure.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the crossing configuration, kept out of CI, and the script that writes doc/crossings.md |
| doc/ | design review, design notes and the crossing table |

## 6 Use

The project needs these tools:
- `signoff`, the project's sign-off command, installed on the machine;
- ngspice 45 and the SKY130 kit under $PDK_ROOT;
- Python 3 with numpy and pytest (installed by the commands below).

Two commands do all the set-up and the work on a fresh machine:

    make select       # the select bench at tt: four phases, gain and power
    bash .ci/run      # installs what it needs, then runs the tests: make test

`make test` runs the Python tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. One bench at one corner runs with `make BENCH CORNER=ss_hot` (ac, select, wake, change, ripple, standby, bias).

`make crossings` runs the bias, ac (without mismatch samples), select and change benches once at each crossing of crossings/phase_shifter.toml, four at a time (`CROSSING_JOBS=2` for fewer), and writes doc/crossings.md from their printed figures. That configuration lies outside signoff/, so CI does not run it.

The whole of `.ci/run` took 111 s on 8 cores in a clean clone, of which the spec check of `signoff run` took 90 s. That time was taken before the change bench was added, and has not been measured since. One bench at tt through `signoff sim` took the following times on the same machine.

| Bench | Analysis | Time at tt, s |
|---|---|---|
| ac | AC sweep of four states, 30 mismatch samples and the nominal run on 8 cores | 5 |
| select | 240 ns transient | 17 |
| wake | 400 ns transient | 27 |
| change | 650 ns transient | 43 |
| ripple | 1.1 us transient | 79 |
| standby | 1 us transient | 22 |
| bias | operating point | 1 |
