# ------------------------------------------------------------------
# test_phase_measure.py   known answers and errors for phase_measure
# ------------------------------------------------------------------

import importlib.util
import re
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from helpers import measure_script, run_script, uneven_time

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "phase_measure.py"
_SPEC  = importlib.util.spec_from_file_location("phase_measure", SCRIPT)
phase_measure = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(phase_measure)
FC     = 2.44e9
FM     = 10e6
OMEGA  = 2 * np.pi * FC


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def write_record(path, time, **columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns.values()]), fmt="%.12e")
    return path


def run(*args):
    return run_script(SCRIPT, *args)


def measure(*args):
    return measure_script(SCRIPT, *args)


# ------------------------------------------------------------------
# Select
# ------------------------------------------------------------------

SELECT = ["--t0", 10e-9, "--state", 60e-9, "--window", 20e-9]


def select_record(path, phases_deg, amplitudes):
    time = uneven_time(260e-9, FC)
    state = np.clip(((time - 10e-9) // 60e-9).astype(int), 0, len(phases_deg) - 1)
    phases = np.radians(phases_deg)[state]
    out = np.asarray(amplitudes)[state] * np.cos(OMEGA * time + phases + 0.4)
    emf = 0.1 * np.cos(OMEGA * time + 0.4)
    return write_record(path, time, out=out, emf=emf)


def test_select_quadrature_steps(tmp_path):
    record = select_record(tmp_path / "select.txt", [0, -90, -180, -270], [0.09, 0.08, 0.07, 0.085])
    figures = measure("select", record, *SELECT)

    assert figures["step_error_deg"] < 0.01
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.7), abs=0.01)
    assert figures["gain_spread_db"] == pytest.approx(20 * np.log10(0.09 / 0.07), abs=0.01)
    for k, expected in enumerate([0, -90, -180, -270]):
        assert abs((figures[f"phase_{k}_deg"] - expected + 180) % 360 - 180) < 0.01


@pytest.mark.parametrize("phases, error", [
    ([0, -93, -180, -270], 3.0),
    ([0, 90, 180, 270],    180.0),
])
def test_select_step_error(tmp_path, phases, error):
    record = select_record(tmp_path / "select.txt", phases, [0.1] * 4)
    assert measure("select", record, *SELECT)["step_error_deg"] == pytest.approx(error, abs=0.01)


def test_select_counts_step_back_to_first_state(tmp_path):
    record = select_record(tmp_path / "select.txt", [0, -90, -180, -270], [0.1] * 4)
    figures = measure("select", record, *SELECT, "--states", 3)
    assert figures["step_error_deg"] == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("amplitudes", [[0.1, 0.1, 0.1, 0.05], [0.05, 0.1, 0.1, 0.1]])
def test_select_picks_worst_gain(tmp_path, amplitudes):
    record = select_record(tmp_path / "select.txt", [0, -90, -180, -270], amplitudes)
    figures = measure("select", record, *SELECT)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert figures["gain_spread_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)


# ------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------

T_EN = 20e-9


def wake_record(path, out):
    time = uneven_time(400e-9, FC)
    return write_record(path, time, out=out(time), emf=0.1 * np.cos(OMEGA * time))


def test_wake_settles_at_known_time(tmp_path):
    settle = 87e-9

    def out(time):
        after = np.maximum(time - T_EN, 0.0)
        drift = np.radians(40.0) * np.exp(-after * np.log(8.0) / settle)
        return np.where(time >= T_EN, 0.08 * np.cos(OMEGA * time - np.radians(45) + drift), 0.0)

    figures = measure("wake", wake_record(tmp_path / "wake.txt", out), "--t_en", T_EN)
    assert figures["wake_ns"] == pytest.approx(settle * 1e9, abs=1e9 / FC)
    assert figures["final_phase_deg"] == pytest.approx(-45.0, abs=0.05)
    assert figures["final_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)


def test_wake_dead_output_is_not_settled(tmp_path):
    # The output holds its final phase throughout, so only its amplitude, rising from zero at EN, can unsettle it.
    def out(time):
        return 0.08 * np.clip((time - T_EN) / 50e-9, 0.0, 1.0) * np.cos(OMEGA * time)

    figures = measure("wake", wake_record(tmp_path / "wake.txt", out), "--t_en", T_EN)
    assert figures["wake_ns"] == pytest.approx(25.0, abs=1e9 / FC)


# ------------------------------------------------------------------
# Change
# ------------------------------------------------------------------

CHANGE         = ["--t0", 30e-9, "--state", 100e-9, "--window", 20e-9]
CHANGE_TAU     = 12e-9
EARLY_WINDOW   = (20e-9, 20e-9 + 5 / FC)
SETTLED_WINDOW = (100e-9 - np.floor(20e-9 * FC) / FC, 100e-9)


def change_record(path, offsets_deg, stop=430e-9):
    # State k starts at 30 + 100 k ns with a phase offset that decays from the change.
    time = uneven_time(stop, FC)
    state = np.clip(((time - 30e-9) // 100e-9).astype(int), -1, len(offsets_deg) - 1)
    after = time - 30e-9 - state * 100e-9
    targets = np.radians([-90.0, -180.0, -270.0, 0.0])[state]
    offsets = np.radians(offsets_deg)[state] * np.exp(-after / CHANGE_TAU)
    phase = np.where(state >= 0, targets + offsets, 0.0)
    out = 0.06 * np.cos(OMEGA * time + phase + 0.4)
    emf = 0.1 * np.cos(OMEGA * time + 0.4)
    return write_record(path, time, out=out, emf=emf)


def mean_offset(offset_deg, window):
    start, stop = window
    return offset_deg * CHANGE_TAU * (np.exp(-start / CHANGE_TAU) - np.exp(-stop / CHANGE_TAU)) / (stop - start)


def change_error(offset_deg):
    return mean_offset(offset_deg, EARLY_WINDOW) - mean_offset(offset_deg, SETTLED_WINDOW)


def test_change_known_error(tmp_path):
    # 30 deg decays to 5.67 deg at 20 ns, and to a mean of 5.19 deg over the five cycles read
    offsets = [30.0, -12.0, 6.0, 0.0]
    figures = measure("change", change_record(tmp_path / "change.txt", offsets), *CHANGE)

    for k, offset in enumerate(offsets):
        assert figures[f"change_{k}_error_deg"] == pytest.approx(change_error(offset), abs=0.03)
    assert figures["change_error_deg"] == pytest.approx(5.19, abs=0.03)


@pytest.mark.parametrize("offsets", [[3.0, -20.0, 8.0, 1.0], [1.0, 8.0, -20.0, 3.0]])
def test_change_picks_worst(tmp_path, offsets):
    figures = measure("change", change_record(tmp_path / "change.txt", offsets), *CHANGE)
    assert figures["change_error_deg"] == pytest.approx(abs(change_error(-20.0)), abs=0.03)


def test_change_missing_column_fails(tmp_path):
    time = uneven_time(430e-9, FC)
    record = write_record(tmp_path / "change.txt", time, out=np.cos(OMEGA * time))
    check_failure("change", record, *CHANGE)


def test_change_short_record_fails(tmp_path):
    record = change_record(tmp_path / "change.txt", [1.0, 1.0, 1.0, 1.0], stop=400e-9)
    check_failure("change", record, *CHANGE)


def test_change_garbled_record_fails(tmp_path):
    record = change_record(tmp_path / "change.txt", [1.0, 1.0, 1.0, 1.0])
    lines = record.read_text().splitlines()
    damage_text(lines)
    record.write_text("\n".join(lines) + "\n")
    check_failure("change", record, *CHANGE)


def test_change_early_window_past_state_fails(tmp_path):
    record = change_record(tmp_path / "change.txt", [1.0, 1.0, 1.0, 1.0])
    check_failure("change", record, *CHANGE, "--delay", 99e-9)


# ------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------

# As in the ripple bench: each state ends in a 100 ns window, one ripple
# period and 244 carrier periods, 30 ns after the change into it. The
# windows here are 30 to 130 ns and 160 to 260 ns.
RIPPLE        = ["--t0", 0, "--state", 130e-9, "--states", 2, "--window", 100e-9]
RIPPLE_STOP   = 260e-9
RIPPLE_CHANGE = 145e-9     # between the two windows
OMEGA_M       = 2 * np.pi * FM


def ripple_record(path, out, stop=RIPPLE_STOP):
    time = uneven_time(stop, FC)
    return write_record(path, time, out=out(time), emf=0.1 * np.cos(OMEGA * time))


def test_ripple_pure_tone(tmp_path):
    record = ripple_record(tmp_path / "ripple.txt", lambda time: 0.1 * np.cos(OMEGA * time + 0.3))
    figures = measure("ripple", record, *RIPPLE)
    for name in ["sideband_0_dbc", "sideband_1_dbc", "sideband_dbc"]:
        assert figures[name] < -100


def test_ripple_amplitude_modulation(tmp_path):
    def out(time):
        return 0.1 * (1 + 0.01 * np.cos(OMEGA_M * time)) * np.cos(OMEGA * time)

    figures = measure("ripple", ripple_record(tmp_path / "ripple.txt", out), *RIPPLE)
    for name in ["sideband_0_dbc", "sideband_1_dbc", "sideband_dbc"]:
        assert figures[name] == pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("side", [-1, 1])
def test_ripple_amplitude_modulation_each_side(tmp_path, side):
    # 1 % AM puts 0.5 % of the carrier on each side. Taking the other side
    # away leaves this one alone to read -46.02 dBc.
    def out(time):
        modulated = 0.1 * (1 + 0.01 * np.cos(OMEGA_M * time)) * np.cos(OMEGA * time)
        return modulated - 0.0005 * np.cos((OMEGA - side * OMEGA_M) * time)

    figures = measure("ripple", ripple_record(tmp_path / "ripple.txt", out), *RIPPLE)
    for name in ["sideband_0_dbc", "sideband_1_dbc", "sideband_dbc"]:
        assert figures[name] == pytest.approx(-46.02, abs=0.1)


def test_ripple_modulation_in_one_state(tmp_path):
    def out(time):
        ripple = np.where(time >= RIPPLE_CHANGE, 0.01 * np.cos(OMEGA_M * time), 0.0)
        return 0.1 * (1 + ripple) * np.cos(OMEGA * time)

    figures = measure("ripple", ripple_record(tmp_path / "ripple.txt", out), *RIPPLE)
    assert figures["sideband_0_dbc"] < -100
    assert figures["sideband_1_dbc"] == pytest.approx(-46.02, abs=0.1)
    assert figures["sideband_dbc"] == pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("side", [-1, 1])
def test_ripple_picks_worst_state_and_side(tmp_path, state, side):
    # -40 dBc on one side in one state, -60 dBc on the other side throughout
    def out(time):
        chosen = (time < RIPPLE_CHANGE) if state == 0 else (time >= RIPPLE_CHANGE)
        loud = np.where(chosen, 0.01, 0.0) * np.cos((OMEGA + side * OMEGA_M) * time)
        quiet = 0.001 * np.cos((OMEGA - side * OMEGA_M) * time)
        return np.cos(OMEGA * time) + loud + quiet

    figures = measure("ripple", ripple_record(tmp_path / "ripple.txt", out), *RIPPLE)
    assert figures["sideband_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures[f"sideband_{state}_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures[f"sideband_{1 - state}_dbc"] == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("window", [50e-9, 150e-9])
def test_ripple_window_of_part_ripple_period_fails(tmp_path, window):
    # 122 and 366 whole carrier periods, but half a ripple period over
    def out(time):
        return 0.1 * (1 + 0.01 * np.cos(OMEGA_M * time)) * np.cos(OMEGA * time)

    record = ripple_record(tmp_path / "ripple.txt", out, stop=300e-9)
    options = ["--t0", 0, "--state", 150e-9, "--states", 2, "--window", window]
    result = check_failure("ripple", record, *options)
    assert "not a whole number of periods at 1e+07 Hz" in result.stderr


def test_ripple_window_of_part_carrier_period_fails(tmp_path):
    record = ripple_record(tmp_path / "ripple.txt", lambda time: 0.1 * np.cos(OMEGA * time))
    result = check_failure("ripple", record, *RIPPLE, "--fc", 2.445e9)
    assert "not a whole number of periods at 2.445e+09 Hz" in result.stderr


def test_ripple_short_record_fails(tmp_path):
    record = ripple_record(tmp_path / "ripple.txt", lambda time: 0.1 * np.cos(OMEGA * time), stop=250e-9)
    result = check_failure("ripple", record, *RIPPLE)
    assert "window needs" in result.stderr


def test_ripple_missing_column_fails(tmp_path):
    time = uneven_time(RIPPLE_STOP, FC)
    record = write_record(tmp_path / "ripple.txt", time, emf=np.cos(OMEGA * time))
    check_failure("ripple", record, *RIPPLE)


# The bench's SEL edges, stop time and the post line's windows together
def spice_time(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_ripple_bench_windows():
    root = Path(__file__).resolve().parents[1]
    with open(root / "signoff" / "phase_shifter.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    words = shlex.split(benches["ripple"]["post"])
    assert words[2] == "ripple"
    settings = phase_measure.parse_arguments(words[2:])
    deck = (root / benches["ripple"]["deck"]).read_text()

    assert settings.t0 == pytest.approx(100e-9)
    assert settings.window == pytest.approx(100e-9)
    assert settings.window * settings.fc == pytest.approx(244)
    assert settings.window * settings.fm == pytest.approx(1)
    stop = spice_time(re.search(r"(?m)^tran\s+\S+\s+(\S+)", deck)[1])
    assert stop == pytest.approx(settings.t0 + settings.states * settings.state)

    # every SEL edge is at a state change and ends at least 45 ns before the next window
    edges = []
    for source in re.findall(r"(?m)^vsel\w*\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck):
        pairs = source.split()
        times, values = [spice_time(word) for word in pairs[0::2]], pairs[1::2]
        edges += [(times[k - 1], times[k]) for k in range(1, len(times)) if values[k] != values[k - 1]]
    assert len(re.findall(r"(?m)^vsel", deck)) == 2 and edges
    changes = [settings.t0 + k * settings.state for k in range(1, settings.states)]
    for begin, end in edges:
        assert any(begin == pytest.approx(change) for change in changes)
        window_start = begin + settings.state - settings.window
        assert window_start - end >= 45e-9 - 1e-15


# ------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------

def damage_header(lines):
    lines[0] = "time out"


def damage_text(lines):
    lines[20] = lines[20].split()[0] + " abc 0.1"


def damage_fields(lines):
    lines[20] = " ".join(lines[20].split()[:2])


def damage_time(lines):
    lines[20], lines[21] = lines[21], lines[20]


def damage_nan(lines):
    lines[20] = lines[20].split()[0] + " nan 0.1"


DAMAGES = [damage_header, damage_text, damage_fields, damage_time, damage_nan]


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_record_fails(tmp_path, damage):
    record = select_record(tmp_path / "select.txt", [0, -90, -180, -270], [0.1] * 4)
    lines = record.read_text().splitlines()
    damage(lines)
    record.write_text("\n".join(lines) + "\n")
    check_failure("select", record, *SELECT)


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_ripple_record_fails(tmp_path, damage):
    record = ripple_record(tmp_path / "ripple.txt", lambda time: 0.1 * np.cos(OMEGA * time))
    lines = record.read_text().splitlines()
    damage(lines)
    record.write_text("\n".join(lines) + "\n")
    check_failure("ripple", record, *RIPPLE)


def test_missing_file_fails(tmp_path):
    check_failure("select", tmp_path / "missing.txt", *SELECT)


@pytest.mark.parametrize("command, options", [
    ("select", [*SELECT, "--states", 5]),
    ("wake",   ["--t_en", 0]),
    ("ripple", ["--t0", 0, "--state", 60e-9, "--states", 1, "--window", 50e-9]),
])
def test_bad_request_fails(tmp_path, command, options):
    record = select_record(tmp_path / "select.txt", [0, -90, -180, -270], [0.1] * 4)
    check_failure(command, record, *options)


def check_failure(*args):
    result, _ = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    return result
