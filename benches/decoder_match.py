#!/usr/bin/env python3
# ------------------------------------------------------------------
# decoder_match.py   transistor decoder against the RTL, every code
# ------------------------------------------------------------------

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_bench import BenchError, run_bench  # noqa: E402
from model import ModelError, fill, run_ngspice  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl" / "ps_decode.sv"
DECK    = ROOT / "benches" / "decoder" / "codes.sp"
OUTPUTS = ["d0", "d1", "d2", "d3", "ri", "rq"]

CODES      = 8
STEP_S     = 5e-9      # one code a step, as the deck drives them
SAMPLE_S   = 4.9e-9    # into each step
RAIL_SHARE = 0.1       # an output within 10 % of VDD of a rail

LINE = re.compile(r"^code ([01]{3}) outputs ([01xz]{6})$")


class MatchError(Exception):
    pass


# ------------------------------------------------------------------
# RTL outputs
# ------------------------------------------------------------------

def read_rtl(output):
    """{code: outputs} from the codes bench, codes 0 to 7 in order."""
    table = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match is None:
            continue
        code = int(match.group(1), 2)
        if code in table:
            raise MatchError(f"code {match.group(1)} printed twice")
        if re.search("[xz]", match.group(2)):
            raise MatchError(f"code {match.group(1)}: RTL outputs {match.group(2)} are not all known")
        table[code] = [int(bit) for bit in match.group(2)]
    if sorted(table) != list(range(CODES)):
        raise MatchError(f"RTL printed codes {sorted(table)}, expected 0 to {CODES - 1}")
    return table


def run_rtl(folder):
    return read_rtl(run_bench("ps_decode_codes_tb", RTL, folder))


# ------------------------------------------------------------------
# Transistor outputs
# ------------------------------------------------------------------

def read_levels(path):
    """Output voltages at the end of each code, and VDD."""
    try:
        lines = Path(path).read_text().splitlines()
        header = lines[0].split()
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except (OSError, IndexError, ValueError) as error:
        raise MatchError(f"{path}: cannot read ({error})")
    names = ["time", "v(vdd)"] + [f"v({name})" for name in OUTPUTS]
    if header != names or data.ndim != 2 or data.shape[1] != len(names):
        raise MatchError(f"{path}: columns {header}, expected {names}")
    time = data[:, 0]
    if time[-1] < (CODES - 1) * STEP_S + SAMPLE_S:
        raise MatchError(f"{path}: record ends at {time[-1]:.3g} s")
    samples = (np.arange(CODES) * STEP_S) + SAMPLE_S
    return {code: [float(np.interp(instant, time, data[:, column])) for column in range(1, len(names))]
            for code, instant in enumerate(samples)}


def mismatches(rtl, levels):
    """Outputs that are not within 10 % of the rail that the RTL gives."""
    count, lines = 0, []
    for code in range(CODES):
        vdd, *voltages = levels[code]
        for name, bit, voltage in zip(OUTPUTS, rtl[code], voltages):
            high = voltage > (1 - RAIL_SHARE) * vdd
            low = voltage < RAIL_SHARE * vdd
            if (bit == 1 and not high) or (bit == 0 and not low):
                count += 1
                lines.append(f"code {code:03b}: {name} at {voltage:.3f} V, RTL {bit}")
    return count, lines


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"decoder_match: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1
    try:
        for tool in ("iverilog", "vvp", "ngspice"):
            if shutil.which(tool) is None:
                raise MatchError(f"{tool} is not on PATH")
        rtl = run_rtl(folder)
        deck = folder / "codes.sp"
        deck.write_text(fill(DECK, HEADER=header, NETLIST=netlist))
        run_ngspice(deck, folder)
        count, lines = mismatches(rtl, read_levels(folder / "codes.txt"))
    except (MatchError, BenchError, ModelError) as error:
        print(f"decoder_match: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"mismatches = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
