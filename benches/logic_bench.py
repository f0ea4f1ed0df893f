#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic_bench.py   decoder RTL benches under Icarus, failure count
# ------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl" / "ps_decode.sv"
BENCHES = {
    "ps_decode_tb":       96,
    "ps_decode_reset_tb": 96,
}

FINAL   = re.compile(r"^(\w+): (\d+) checks, (\d+) failures$")
FAILURE = re.compile(r"^FAIL (\w+): ")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Output of one bench
# ------------------------------------------------------------------

def count_failures(name, output, checks):
    lines = [line.strip() for line in output.splitlines()]
    finals = [(index, FINAL.match(line)) for index, line in enumerate(lines) if FINAL.match(line)]
    if len(finals) != 1:
        raise BenchError(f"{name}: {len(finals)} final count lines, expected one")

    index, match = finals[0]
    if match.group(1) != name:
        raise BenchError(f"{name}: final count names {match.group(1)}")
    if int(match.group(2)) != checks:
        raise BenchError(f"{name}: {match.group(2)} checks, expected {checks}")

    # A FAIL line after the count, or a count that disagrees with the FAIL
    # lines, means the output was cut or mixed, so neither is trusted.
    failed = [number for number, line in enumerate(lines) if FAILURE.match(line)]
    if any(number > index for number in failed):
        raise BenchError(f"{name}: failure printed after the final count")
    if any(FAILURE.match(lines[number]).group(1) != name for number in failed):
        raise BenchError(f"{name}: failure line of another bench")
    failures = int(match.group(3))
    if failures != len(failed):
        raise BenchError(f"{name}: count of {failures} failures against {len(failed)} lines")
    return failures


def total_failures(outputs):
    missing = [name for name in BENCHES if name not in outputs]
    if missing:
        raise BenchError(f"no output from {', '.join(missing)}")
    return sum(count_failures(name, outputs[name], checks) for name, checks in BENCHES.items())


# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------

def run_bench(name, rtl, workdir):
    source = ROOT / "benches" / "logic" / f"{name}.sv"
    image = workdir / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(source.parent), "-s", name, "-o", str(image),
         str(source), str(rtl)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               stdin=subprocess.DEVNULL)
    if simulated.returncode != 0:
        raise BenchError(f"{name}: vvp exited {simulated.returncode}\n{simulated.stdout}{simulated.stderr}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        if not args.rtl.is_file():
            raise BenchError(f"{args.rtl} is missing")
        args.workdir.mkdir(parents=True, exist_ok=True)

        outputs = {name: run_bench(name, args.rtl, args.workdir) for name in BENCHES}
        total = total_failures(outputs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for output in outputs.values():
        sys.stdout.write(output)
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
