# ------------------------------------------------------------------
# test_logic_bench.py   known answers and errors for logic_bench
# ------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_bench.py"
RTL    = ROOT / "rtl" / "ps_decode.sv"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def bench_output(name, failures, checks=96):
    lines = [f"FAIL {name}: en sel1 sel0 1{index % 2}0, d{index % 4} is 0, expected 1"
             for index in range(failures)]
    lines.append(f"{name}: {checks} checks, {failures} failures")
    lines.append(f"benches/logic/{name}.sv:70: $finish called at 160 (1s)")
    return "\n".join(lines) + "\n"


def run(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, env=env)
    figures = [line for line in result.stdout.splitlines() if line.startswith("failures =")]
    return result.returncode, figures


# ------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------

def test_clean_output_counts_zero():
    outputs = {"ps_decode_tb": bench_output("ps_decode_tb", 0),
               "ps_decode_reset_tb": bench_output("ps_decode_reset_tb", 0)}
    assert logic_bench.total_failures(outputs) == 0


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_failures_of_both_benches_add(first, second):
    outputs = {"ps_decode_tb": bench_output("ps_decode_tb", first),
               "ps_decode_reset_tb": bench_output("ps_decode_reset_tb", second)}
    assert logic_bench.total_failures(outputs) == 7


@pytest.mark.parametrize("output", [
    "",
    "ps_decode_tb: 96 checks, 0 failures\nps_decode_tb: 96 checks, 0 failures\n",
    "ps_decode_tb: 96 checks, 0 fail",
    "ps_decode_tb: 48 checks, 0 failures\n",
    "ps_decode_reset_tb: 96 checks, 0 failures\n",
    "FAIL ps_decode_tb: en sel1 sel0 100, d0 is 0, expected 1\nps_decode_tb: 96 checks, 0 failures\n",
    "ps_decode_tb: 96 checks, 1 failures\n",
    "ps_decode_tb: 96 checks, 0 failures\nFAIL ps_decode_tb: en sel1 sel0 100, d0 is 0, expected 1\n",
    "FAIL ps_decode_reset_tb: en sel1 sel0 0xx, d0 is x, expected 0\nps_decode_tb: 96 checks, 1 failures\n",
])
def test_garbled_output_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_failures("ps_decode_tb", output, 96)


def test_missing_bench_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.total_failures({"ps_decode_tb": bench_output("ps_decode_tb", 0)})


# ------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------

def test_decoder_passes(tmp_path):
    assert run("--workdir", tmp_path) == (0, ["failures = 0"])


def test_swapped_replica_drive_counts_eight(tmp_path):
    # rq = en & sel0 is wrong in the four enabled codes, on both passes
    rtl = tmp_path / "ps_decode.sv"
    rtl.write_text(RTL.read_text().replace("assign rq = en & ~sel0;", "assign rq = en &  sel0;"))
    assert rtl.read_text() != RTL.read_text()
    assert run("--rtl", rtl, "--workdir", tmp_path) == (0, ["failures = 8"])


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "ps_decode.sv"
    rtl.write_text("module ps_decode (\n")
    code, figures = run("--rtl", rtl, "--workdir", tmp_path)
    assert code != 0 and figures == []


def test_missing_rtl_fails(tmp_path):
    code, figures = run("--rtl", tmp_path / "absent.sv", "--workdir", tmp_path)
    assert code != 0 and figures == []


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    code, figures = run("--workdir", tmp_path, env=env)
    assert code != 0 and figures == []


@pytest.mark.parametrize("status", [0, 1])
def test_bench_that_stops_early_fails(tmp_path, status):
    # A stand-in vvp prints one failure and no final count
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(logic_bench.shutil.which("iverilog"))
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'FAIL ps_decode_tb: en sel1 sel0 100, d0 is 0, expected 1'\n"
                    f"exit {status}\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    code, figures = run("--workdir", tmp_path, env=env)
    assert code != 0 and figures == []
