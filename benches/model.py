#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py   fits the Verilog-A model and compares it with the circuit
# ------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from phase_measure import step_errors, wrap  # noqa: E402

ROOT  = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
VA    = ROOT / "model" / "phase_shifter.va"

CENTRE_HZ   = 2.44e9
BAND_HZ     = (2.3e9, 2.6e9)
FIT_POINTS  = 7       # 2.3 to 2.6 GHz in 50 MHz steps
BAND_POINTS = 31      # 10 MHz steps, as the ac bench
STATES      = 4


class ModelError(Exception):
    pass


# ------------------------------------------------------------------
# Blocks as the model sees them
# ------------------------------------------------------------------
# One side of the differential circuit. Each node is a pair of nets,
# held as +v/2 and -v/2. An element joins a node to ground (None), to
# another node, or to the other side's copy of a node ('-name'). Kinds:
# R a resistor, C a capacitor, M a transconductance into the first node
# controlled by the second, K its capacitive part. One parameter may
# stand for several elements.

class Block:
    def __init__(self, name, nodes, elements):
        self.name     = name
        self.nodes    = nodes
        self.elements = elements
        self.names    = list(dict.fromkeys(element[0] for element in elements))
        for _, kind, first, second in elements:
            if kind not in "RCMK":
                raise ModelError(f"{name}: unknown element kind '{kind}'")
            for node in (first, second):
                if node is not None and node.lstrip("-") not in nodes:
                    raise ModelError(f"{name}: unknown node '{node}'")


DRIVER = Block("driver", ["in", "g", "d", "f"], [
    ("c_pin", "C", "in", None),
    ("c_in",  "C", "in", "g"),
    ("r_b1",  "R", "g",  None),
    ("c_g1",  "C", "g",  None),
    ("c_gd1", "C", "g",  "d"),
    ("gm1",   "M", "d",  "g"),
    ("c_gm1", "K", "d",  "g"),
    ("r_d1",  "R", "d",  None),
    ("c_d1",  "C", "d",  None),
    ("c_c2",  "C", "d",  "f"),
    ("r_b2",  "R", "f",  None),
    ("c_f",   "C", "f",  None),
])

# State 00: I+ to MP, Q+ to its replica node
CORE = Block("core", ["f", "ai", "aq", "bi", "bq", "oi", "oq", "m", "ri", "rq"], [
    ("c_fin", "C", "f",  None),
    ("r_1",   "R", "f",  "ai"),
    ("r_1",   "R", "aq", None),
    ("c_1",   "C", "ai", None),
    ("c_1",   "C", "aq", "-f"),
    ("r_2",   "R", "ai", "bi"),
    ("r_2",   "R", "aq", "bq"),
    ("c_2",   "C", "aq", "bi"),
    ("c_2",   "C", "ai", "-bq"),
    ("r_3",   "R", "bi", "oi"),
    ("r_3",   "R", "bq", "oq"),
    ("c_3",   "C", "bq", "oi"),
    ("c_3",   "C", "bi", "-oq"),
    ("c_a",   "C", "ai", None),
    ("c_a",   "C", "aq", None),
    ("c_b",   "C", "bi", None),
    ("c_b",   "C", "bq", None),
    ("c_o",   "C", "oi", None),
    ("c_o",   "C", "oq", None),
    ("r_on",  "R", "oi", "m"),
    ("c_on",  "C", "oi", "m"),
    ("r_on",  "R", "oq", "rq"),
    ("c_on",  "C", "oq", "rq"),
    ("c_m",   "C", "m",  None),
    ("c_r",   "C", "rq", None),
    ("c_r0",  "C", "ri", None),
])

OUTPUT = Block("output", ["m", "h", "o", "out", "ri", "hi", "rq", "hq"], [
    ("c_mo",  "C", "m",  None),
    ("c_c3",  "C", "m",  "h"),
    ("r_b3",  "R", "h",  None),
    ("c_g3",  "C", "h",  None),
    ("c_gd3", "C", "h",  "o"),
    ("gm3",   "M", "o",  "h"),
    ("c_gm3", "K", "o",  "h"),
    ("r_d3",  "R", "o",  None),
    ("c_d3",  "C", "o",  None),
    ("c_c4",  "C", "o",  "out"),
    ("c_out", "C", "out", None),
    ("c_ro",  "C", "ri", None),
    ("c_ro",  "C", "rq", None),
    ("c_cr",  "C", "ri", "hi"),
    ("c_cr",  "C", "rq", "hq"),
    ("r_hr",  "R", "hi", None),
    ("r_hr",  "R", "hq", None),
    ("c_hr",  "C", "hi", None),
    ("c_hr",  "C", "hq", None),
])


# ------------------------------------------------------------------
# Admittance stamps and the fit
# ------------------------------------------------------------------

def stamp(block, name, omega):
    """Admittance matrix of every element under one parameter, per unit."""
    size  = len(block.nodes)
    index = {node: number for number, node in enumerate(block.nodes)}
    matrix = np.zeros((size, size), dtype=complex)
    for parameter, kind, first, second in block.elements:
        if parameter != name:
            continue
        unit = 1j * omega if kind in "CK" else 1.0
        a = index[first]
        if kind in "MK":
            matrix[a, index[second]] += unit
        elif second is None:
            matrix[a, a] += unit
        else:
            b = index[second.lstrip("-")]
            sign = 1.0 if second.startswith("-") else -1.0
            matrix[a, a] += unit
            matrix[b, b] += unit
            matrix[a, b] += sign * unit
            matrix[b, a] += sign * unit
    return matrix


def fit_block(block, frequencies, measured):
    """Least-squares element values from measured admittance matrices.

    measured has one matrix per frequency, in the order of block.nodes.
    Resistors come back in ohm, the rest in F and S.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    measured    = np.asarray(measured, dtype=complex)
    size = len(block.nodes)
    if measured.shape != (len(frequencies), size, size):
        raise ModelError(f"{block.name}: admittance data of shape {measured.shape}, "
                         f"expected {(len(frequencies), size, size)}")
    if not np.all(np.isfinite(measured)):
        raise ModelError(f"{block.name}: admittance data is not finite")

    columns = []
    for name in block.names:
        stacked = np.concatenate([stamp(block, name, 2 * np.pi * f).ravel() for f in frequencies])
        columns.append(np.concatenate([stacked.real, stacked.imag]))
    design = np.array(columns).T
    target = np.concatenate([measured.ravel().real, measured.ravel().imag])

    # columns of conductance and of capacitance differ by 1e10
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise ModelError(f"{block.name}: a parameter has no element")
    solution, _, rank, _ = np.linalg.lstsq(design / scale, target, rcond=None)
    if rank < len(block.names):
        raise ModelError(f"{block.name}: the parameters are not independent (rank {rank})")
    values = solution / scale
    residual = np.linalg.norm(design @ values - target) / np.linalg.norm(target)

    kinds = {element[0]: element[1] for element in block.elements}
    fitted = {}
    for name, value in zip(block.names, values):
        if kinds[name] == "R":
            if value <= 0:
                raise ModelError(f"{block.name}: {name} fitted to a conductance of {value:.3g} S")
            value = 1.0 / value
        fitted[name] = float(value)
    return fitted, float(residual)


# ------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------
# node: (positive net, negative net, held directly or through 1 uF)

def core_nets(netlist):
    """Names of the filter's inner nets, extracted or schematic."""
    text = Path(netlist).read_text()
    extracted = re.search(r"\bxppf_a_ip\b", text) is not None
    def inner(net):
        return f"xcore.xppf_{net}" if extracted else f"xcore.xppf.{net}"
    return {
        "f":  ("fp", "fn", "direct"),
        "ai": (inner("a_ip"), inner("a_in"), "direct"),
        "aq": (inner("a_qp"), inner("a_qn"), "direct"),
        "bi": (inner("b_ip"), inner("b_in"), "direct"),
        "bq": (inner("b_qp"), inner("b_qn"), "direct"),
        "oi": ("xcore.ip", "xcore.in", "direct"),
        "oq": ("xcore.qp", "xcore.qn", "direct"),
        "m":  ("mp", "mn", "direct"),
        "ri": ("rip", "rin", "direct"),
        "rq": ("rqp", "rqn", "direct"),
    }


DRIVER_NETS = {
    "in": ("inp", "inn", "direct"),
    "g":  ("xdriver.gp", "xdriver.gn", "coupled"),
    "d":  ("xdriver.dp", "xdriver.dn", "coupled"),
    "f":  ("fp", "fn", "direct"),
}

OUTPUT_NETS = {
    "m":   ("mp", "mn", "direct"),
    "h":   ("xoutput.gp", "xoutput.gn", "coupled"),
    "o":   ("xoutput.dp", "xoutput.dn", "coupled"),
    "out": ("outp", "outn", "direct"),
    "ri":  ("rip", "rin", "direct"),
    "hi":  ("xoutput.grip", "xoutput.grin", "direct"),
    "rq":  ("rqp", "rqn", "direct"),
    "hq":  ("xoutput.grqp", "xoutput.grqn", "direct"),
}

BIAS = ("xbias  ibias en vb1 vb3 vtail vdd vss  ps_bias\n"
        f".include {ROOT}/benches/reference.sp")

DRIVER_BLOCK = "xdriver  inp inn fp fn vb1 vtail vdd vss  ps_driver"
OUTPUT_BLOCK = "xoutput  mp mn rip rin rqp rqn vb3 vtail outp outn vdd vss  ps_output"
CORE_BLOCK   = ("xcore  fp fn mp mn rip rin rqp rqn d0 d1 d2 d3 ri rq vss  ps_core\n"
                "* state 00: d0 and the Q replica drive high\n"
                "vd0  d0  0  {vdd}\n"
                "vd1  d1  0  0\n"
                "vd2  d2  0  0\n"
                "vd3  d3  0  0\n"
                "vri  ri  0  0\n"
                "vrq  rq  0  {vdd}\n"
                "vss  vss 0  0")


def top_level_routes(top):
    """The route capacitors between the blocks, from the top level."""
    ports = {"fp", "fn", "mp", "mn", "rip", "rin", "rqp", "rqn"}
    routes = []
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c") and fields[1] in ports:
            if fields[2] != "vss":
                raise ModelError(f"{top}: route '{line.strip()}' does not return to vss")
            routes.append(" ".join(fields[:4]))
    if not routes:
        raise ModelError(f"{top}: no route capacitors on the core's ports")
    return routes


def hold_lines(nets):
    lines = []
    for node, (positive, negative, how) in nets.items():
        for side, net in (("p", positive), ("n", negative)):
            source = f"vh_{node}_{side}"
            if how == "direct":
                lines.append(f"{source}  {net}  0  dc 0 ac 0")
            else:
                lines.append(f"{source}  h_{node}_{side}  0  dc 0 ac 0")
                lines.append(f"ch_{node}_{side}  h_{node}_{side}  {net}  1u")
    return "\n".join(lines)


def column_lines(nets, points):
    lines = []
    currents = " ".join(f"i(vh_{node}_p) i(vh_{node}_n)" for node in nets)
    for column, node in enumerate(nets):
        lines.append(f"alter vh_{node}_p ac = 0.5")
        lines.append(f"alter vh_{node}_n ac = -0.5")
        lines.append(f"ac lin {points} {BAND_HZ[0]:g} {BAND_HZ[1]:g}")
        lines.append(f"wrdata column{column}.txt {currents}")
        lines.append(f"alter vh_{node}_p ac = 0")
        lines.append(f"alter vh_{node}_n ac = 0")
    return "\n".join(lines)


def fill(template, **fields):
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ModelError(f"{Path(template).name}: unfilled fields {left}")
    return text


def run_ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error|singular matrix|Timestep too small",
                                           text, re.MULTILINE | re.IGNORECASE):
        raise ModelError(f"{deck.name}: ngspice failed (exit {result.returncode}), see {log}")


def read_columns(path, count, points):
    """Frequency and count complex vectors from a wrdata file."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read ({error})")
    if data.ndim != 2 or data.shape != (points, 1 + 2 * count):
        raise ModelError(f"{path}: {data.shape} numbers, expected {(points, 1 + 2 * count)}")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def measure_block(block, nets, instance, bias, folder, header, netlist):
    if list(nets) != block.nodes:
        raise ModelError(f"{block.name}: nets {list(nets)} against nodes {block.nodes}")
    deck = folder / f"{block.name}.sp"
    deck.write_text(fill(DECKS / "blocks.sp", HEADER=header, NETLIST=netlist, BIAS=bias,
                         BLOCK=instance, HOLD=hold_lines(nets),
                         COLUMNS=column_lines(nets, FIT_POINTS)))
    run_ngspice(deck, folder)

    size = len(nets)
    admittance = np.zeros((FIT_POINTS, size, size), dtype=complex)
    for column in range(size):
        frequency, currents = read_columns(folder / f"column{column}.txt", 2 * size, FIT_POINTS)
        # current into each net is minus the source's current
        injected = -currents
        admittance[:, :, column] = injected[:, 0::2] - injected[:, 1::2]
        (folder / f"column{column}.txt").rename(folder / f"{block.name}.column{column}.txt")
    return frequency, admittance


# ------------------------------------------------------------------
# Model parameters from the three blocks
# ------------------------------------------------------------------

def model_parameters(driver, core, output):
    parameters = {}
    parameters.update({name: value for name, value in driver.items() if name != "c_f"})
    parameters.update({name: value for name, value in core.items()
                       if name not in ("c_fin", "c_m", "c_r", "c_r0")})
    parameters.update({name: value for name, value in output.items()
                       if name not in ("c_mo", "c_ro")})
    parameters["c_f"]  = driver["c_f"] + core["c_fin"]
    parameters["c_m"]  = core["c_m"] + output["c_mo"]
    parameters["c_r"]  = core["c_r"] + output["c_ro"]
    parameters["c_r0"] = core["c_r0"] + output["c_ro"]
    return parameters


def model_card(parameters):
    values = " ".join(f"{name}={value:.6e}" for name, value in sorted(parameters.items()))
    return f".model psmodel phase_shifter {values}"


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def step_error_deg(responses):
    """Largest |step - 90| over the band and the four adjacent pairs."""
    return float(np.max(step_errors(np.angle(np.asarray(responses), deg=True))))


def gain_db(responses):
    """Lowest gain over the band and the states."""
    return float(np.min(20 * np.log10(np.abs(responses))))


def gain_spread_db(responses):
    gains = 20 * np.log10(np.abs(np.asarray(responses)))
    return float(np.max(gains.max(axis=0) - gains.min(axis=0)))


def phase_error_deg(model, circuit):
    """Largest phase difference between model and circuit, any state."""
    return float(np.max(np.abs(wrap(np.angle(np.asarray(model) / np.asarray(circuit), deg=True)))))


def gain_error_db(model, circuit):
    """Largest gain difference between model and circuit, any state."""
    return float(np.max(np.abs(20 * np.log10(np.abs(np.asarray(model) / np.asarray(circuit))))))


def read_states(folder, points):
    responses = []
    for state in range(STATES):
        frequency, values = read_columns(folder / f"state{state}.txt", 1, points)
        responses.append(values[:, 0])
    return frequency, np.array(responses)


def run_states(name, dut, pre, points, start, stop, folder):
    sub = folder / name
    sub.mkdir(exist_ok=True)
    deck = sub / "states.sp"
    deck.write_text(fill(DECKS / "states.sp", DUT=dut, PRE=pre, POINTS=points,
                         FSTART=f"{start:g}", FSTOP=f"{stop:g}"))
    run_ngspice(deck, sub)
    return read_states(sub, points)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="fits the model to block simulations and compares it with the circuit")
    parser.add_argument("--band", action="store_true",
                        help="compare model and circuit across the band, not at 2.44 GHz alone")
    arguments = parser.parse_args(argv)

    folder  = Path(environment("SIGNOFF_DIR"))
    header  = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        raise ModelError("openvaf and ngspice must be on PATH")

    # compile
    osdi = folder / "phase_shifter.osdi"
    result = subprocess.run(["openvaf", str(VA), "-o", str(osdi)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise ModelError(f"openvaf failed:\n{result.stdout}")

    # top level without its leaf includes, which the netlist replaces
    top_text = (ROOT / "spice" / "phase_shifter.spice").read_text()
    top = folder / "phase_shifter.top.spice"
    top.write_text("\n".join(line for line in top_text.splitlines()
                             if not line.lower().startswith(".include")) + "\n")

    # block simulations
    fitted, residuals = {}, {}
    routes = "\n".join(["* routes of the top level on the core's ports"] + top_level_routes(top))
    for block, nets, instance, bias in (
            (DRIVER, DRIVER_NETS, DRIVER_BLOCK, BIAS),
            (CORE, core_nets(netlist), CORE_BLOCK + "\n" + routes, ""),
            (OUTPUT, OUTPUT_NETS, OUTPUT_BLOCK, BIAS)):
        frequency, admittance = measure_block(block, nets, instance, bias, folder, header, netlist)
        fitted[block.name], residuals[block.name] = fit_block(block, frequency, admittance)
    parameters = model_parameters(fitted["driver"], fitted["core"], fitted["output"])
    (folder / "model.card").write_text(model_card(parameters) + "\n")

    # model and circuit in the four states
    points, start, stop = (BAND_POINTS, *BAND_HZ)
    model_dut = "\n".join([f".param vdd={environment('SIGNOFF_VDD')}",
                           f".include {ROOT}/benches/ports.sp", "vss  vss  0  0",
                           "N1 inp inn outp outn sel1 sel0 en vdd vss  psmodel",
                           model_card(parameters)])
    band, model = run_states("model", model_dut, f"pre_osdi {osdi}", points, start, stop, folder)
    circuit_dut = "\n".join([f".include {header}", f".include {netlist}", f".include {top}",
                             f".include {ROOT}/benches/reference.sp",
                             f".include {ROOT}/benches/ports.sp",
                             "xdut inp inn outp outn sel1 sel0 en ibias vdd vss  phase_shifter"])
    if arguments.band:
        _, circuit = run_states("circuit", circuit_dut, "", points, start, stop, folder)
        compared = model
    else:
        _, circuit = run_states("circuit", circuit_dut, "", 1, CENTRE_HZ, CENTRE_HZ, folder)
        centre = int(np.argmin(np.abs(band - CENTRE_HZ)))
        if abs(band[centre] - CENTRE_HZ) > 1e3:
            raise ModelError(f"no point at {CENTRE_HZ:g} Hz in the model's sweep")
        compared = model[:, centre:centre + 1]

    # figures
    print(f"error_deg = {phase_error_deg(compared, circuit):.4f}")
    print(f"gain_error_db = {gain_error_db(compared, circuit):.4f}")
    print(f"step_error_deg = {step_error_deg(model):.4f}")
    print(f"gain_db = {gain_db(model):.4f}")
    print(f"gain_spread_db = {gain_spread_db(model):.4f}")
    for name, residual in residuals.items():
        print(f"fit_{name}_pct = {100 * residual:.3f}")
    for name, value in sorted(parameters.items()):
        if name.startswith("r_"):
            print(f"{name}_ohm = {value:.2f}")
        elif name.startswith("gm"):
            print(f"{name}_ms = {1e3 * value:.3f}")
        elif name != "g_leak":
            print(f"{name}_ff = {1e15 * value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
