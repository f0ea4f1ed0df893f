# ------------------------------------------------------------------
# test_rf_measure.py   known answers and errors for rf_measure
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import measure_script, run_script, uneven_time

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SCRIPT  = BENCHES / "rf_measure.py"
sys.path.insert(0, str(BENCHES))
import rf_measure                     # noqa: E402
from phase_measure import MeasureError  # noqa: E402

FC        = 2.44e9
FM        = 10e6
OMEGA     = 2 * np.pi * FC
BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def write_columns(path, **columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return path


def run(*args):
    return run_script(SCRIPT, *args)


def measure(*args):
    return measure_script(SCRIPT, *args)


def fails(*args, says):
    result, figures = run(*args)
    assert result.returncode != 0
    assert says in result.stderr
    assert not figures


# ------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------

LEVELS = 12
STEP_DB = 2.0


def emf_peak(level):
    return 0.0125 * 10 ** (STEP_DB * level / 20)


def gain_db(peak, knee, slope):
    # flat at -2 dB, then falling by slope dB for every dB of input above the knee
    return -2.0 - slope * max(0.0, 20 * math.log10(peak / emf_peak(knee)))


def sweep(folder, state, knee, slope, gain=gain_db):
    time = uneven_time(40e-9, FC)
    for level in range(LEVELS):
        peak = emf_peak(level)
        emf = peak * np.cos(OMEGA * time + 0.3)
        out = 10 ** (gain(peak, knee, slope) / 20) * peak * np.cos(OMEGA * time + 0.3 - 1.2)
        write_columns(folder / f"p1db_{state}_{level}.txt", time=time, out=out, emf=emf)


def dbm(peak):
    return 10 * math.log10(peak**2 / 800 / 1e-3)


def test_p1db_known_level(tmp_path):
    # 0.3 dB of gain lost per dB above the knee: 1 dB at 10/3 dB above it
    sweep(tmp_path, 0, knee=5, slope=0.3)
    figures = measure("p1db", tmp_path, "--levels", LEVELS, "--states", 1)
    expected = dbm(emf_peak(5)) + 10 / 3
    assert figures["p1db_0_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["p1db_mvpp"] == pytest.approx(2e3 * emf_peak(5) * 10 ** (1 / 6), rel=0.003)
    assert figures["gain_0_small_db"] == pytest.approx(-2.0, abs=0.01)


def test_level_definition():
    # 200 mVpp differential from 100 ohm is 12.5 uW available
    assert rf_measure.available_dbm(0.1) == pytest.approx(10 * math.log10(12.5e-3), abs=1e-9)
    assert rf_measure.emf_mvpp(rf_measure.available_dbm(0.1)) == pytest.approx(200.0)


@pytest.mark.parametrize("knees", [(4, 7), (7, 4)])
def test_p1db_picks_lowest_state(tmp_path, knees):
    for state, knee in enumerate(knees):
        sweep(tmp_path, state, knee=knee, slope=0.5)
    figures = measure("p1db", tmp_path, "--levels", LEVELS, "--states", 2)
    expected = dbm(emf_peak(4)) + 2.0
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert max(figures["p1db_0_dbm"], figures["p1db_1_dbm"]) == pytest.approx(expected + 6.0, abs=0.02)


def test_compression_point_expansion_is_not_compression():
    # gain rising with level never reaches the 1 dB drop
    with pytest.raises(MeasureError, match="never 1 dB"):
        rf_measure.compression_point([-30, -28, -26, -24], [-2.0, -1.95, -1.5, -1.0])


def test_p1db_never_compressed_fails(tmp_path):
    sweep(tmp_path, 0, knee=LEVELS, slope=0.3)
    fails("p1db", tmp_path, "--levels", LEVELS, "--states", 1, says="never 1 dB")


def test_p1db_sweep_starting_compressed_fails(tmp_path):
    sweep(tmp_path, 0, knee=0, slope=0.3)
    fails("p1db", tmp_path, "--levels", LEVELS, "--states", 1, says="does not start small-signal")


def test_p1db_missing_record_fails(tmp_path):
    sweep(tmp_path, 0, knee=5, slope=0.3)
    (tmp_path / "p1db_0_7.txt").unlink()
    fails("p1db", tmp_path, "--levels", LEVELS, "--states", 1, says="p1db_0_7.txt: cannot read")


def test_p1db_missing_state_fails(tmp_path):
    sweep(tmp_path, 0, knee=5, slope=0.3)
    fails("p1db", tmp_path, "--levels", LEVELS, "--states", 2, says="p1db_1_0.txt: cannot read")


def test_p1db_garbled_record_fails(tmp_path):
    sweep(tmp_path, 0, knee=5, slope=0.3)
    path = tmp_path / "p1db_0_3.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    fails("p1db", tmp_path, "--levels", LEVELS, "--states", 1, says="non-numeric")


def test_p1db_unsettled_record_fails(tmp_path):
    sweep(tmp_path, 0, knee=5, slope=0.3)
    time = uneven_time(40e-9, FC)
    emf = 0.02 * np.cos(OMEGA * time)
    out = 0.02 * (0.5 + time / 40e-9) * np.cos(OMEGA * time)
    write_columns(tmp_path / "p1db_0_2.txt", time=time, out=out, emf=emf)
    fails("p1db", tmp_path, "--levels", LEVELS, "--states", 1, says="not settled")


# ------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------

TEMP = 27.0


def noise_table(path, ratios, temp=TEMP, poly_scale=1.0, frequency=FC):
    resistance = 2491.0
    columns = {"frequency": [frequency]}
    for state, ratio in enumerate(ratios):
        source = 1.07e-18 * (1 + 0.01 * state)
        columns[f"total_{state}"] = [ratio * source]
        columns[f"source_{state}"] = [source]
    columns["poly_density"] = [poly_scale * 4 * BOLTZMANN * (temp + 273.15) * resistance]
    columns["poly_resistance"] = [resistance]
    return write_columns(path, **columns)


def test_nf_known_values(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [10.0, 100.0, 2.0, 31.6227766])
    figures = measure("noise", path, "--temp", TEMP)
    for state, expected in enumerate([10.0, 20.0, 3.0103, 15.0]):
        assert figures[f"nf_{state}_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["nf_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["poly_noise_ratio"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("ratios", [[10.0, 40.0], [40.0, 10.0]])
def test_nf_picks_highest_state(tmp_path, ratios):
    path = noise_table(tmp_path / "noise.txt", ratios)
    figures = measure("noise", path, "--temp", TEMP, "--states", 2)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(40.0), abs=1e-3)


def test_nf_silent_poly_resistor_fails(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [10.0] * 4, poly_scale=0.0)
    fails("noise", path, "--temp", TEMP, says="res_high_po noise is 0 times 4kTR")


def test_nf_poly_check_uses_kelvin(tmp_path):
    # a density that matches 4kTR at 85 C does not match it at 27 C
    path = noise_table(tmp_path / "noise.txt", [10.0] * 4, temp=85.0)
    fails("noise", path, "--temp", TEMP, says="res_high_po noise")
    assert measure("noise", path, "--temp", 85)["poly_noise_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_nf_total_below_source_fails(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [10.0, 0.5, 10.0, 10.0])
    fails("noise", path, "--temp", TEMP, says="state 1: total noise")


def test_nf_wrong_frequency_fails(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [10.0] * 4, frequency=1e6)
    fails("noise", path, "--temp", TEMP, says="expected 2.44e+09 Hz")


def test_nf_missing_table_fails(tmp_path):
    fails("noise", tmp_path / "noise.txt", "--temp", TEMP, says="cannot read")


def test_nf_missing_column_fails(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [10.0] * 3)
    fails("noise", path, "--temp", TEMP, says="no column 'total_3'")


def test_nf_garbled_table_fails(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [10.0] * 4)
    path.write_text(path.read_text().replace("e-18", "e-1x", 1))
    fails("noise", path, "--temp", TEMP, says="non-numeric")


def test_nf_nan_fails(tmp_path):
    path = noise_table(tmp_path / "noise.txt", [float("nan"), 10.0, 10.0, 10.0])
    fails("noise", path, "--temp", TEMP, says="NaN")


# ------------------------------------------------------------------
# Sideband spectrum and transfer functions
# ------------------------------------------------------------------

def ripple_record(upper, lower):
    time = uneven_time(300e-9, FC)
    out = (0.2 * np.cos(OMEGA * time)
           + 0.2 * upper * np.cos((OMEGA + 2 * np.pi * FM) * time)
           + 0.2 * lower * np.cos((OMEGA - 2 * np.pi * FM) * time))
    return {"time": time, "out": out}


def test_spectrum_known_sidebands():
    record = ripple_record(upper=0.01, lower=0.001)
    offsets, levels = rf_measure.sideband_spectrum(record, "out", 50e-9, 200e-9, FC, 5e6, 4)
    assert list(offsets) == pytest.approx([-20e6, -15e6, -10e6, -5e6, 0, 5e6, 10e6, 15e6, 20e6])
    assert levels[4] == pytest.approx(0.0, abs=0.01)
    assert levels[6] == pytest.approx(-40.0, abs=0.2)
    assert levels[2] == pytest.approx(-60.0, abs=0.5)
    assert max(levels[[0, 1, 3, 5, 7, 8]]) < -70


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sideband_picks_highest(order):
    records = [ripple_record(upper=0.001, lower=0.0), ripple_record(upper=0.0, lower=0.01)]
    spectra = [rf_measure.sideband_spectrum(records[k], "out", 50e-9, 200e-9, FC, 5e6, 4) for k in order]
    index, level = rf_measure.worst_sideband(spectra, FM)
    assert order[index] == 1
    assert level == pytest.approx(-40.0, abs=0.2)


def test_spectrum_window_not_whole_periods_fails():
    with pytest.raises(MeasureError, match="not a whole number of periods"):
        rf_measure.sideband_spectrum(ripple_record(0.01, 0.0), "out", 50e-9, 150e-9, FC, 5e6, 4)


def test_transfer_functions_and_phases(tmp_path):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    columns = {"frequency": frequency}
    for state in range(4):
        # a delay of 200 ps, and each state a further 90 deg lag
        response = 0.8 * np.exp(-1j * (2 * np.pi * frequency * 200e-12 + np.pi / 2 * state))
        columns[f"h{state}_real"] = response.real
        columns[f"h{state}_imag"] = response.imag
    path = write_columns(tmp_path / "ac.txt", **columns)

    read_frequency, responses = rf_measure.transfer_functions(path, 4)
    assert read_frequency == pytest.approx(frequency)
    phases = rf_measure.aligned_phases(responses, reference=180.0)
    middle = -360 * 2.45e9 * 200e-12
    for state, phase in enumerate(phases):
        assert phase[15] == pytest.approx(middle + 360 - 90 * state, abs=1e-6)
        assert phase[0] - phase[-1] == pytest.approx(360 * 0.3e9 * 200e-12, abs=1e-6)


def test_transfer_functions_missing_column_fails(tmp_path):
    path = write_columns(tmp_path / "ac.txt", frequency=[2.3e9, 2.4e9], h0_real=[1.0, 1.0], h0_imag=[0.0, 0.0])
    with pytest.raises(MeasureError, match="no column 'h1_real'"):
        rf_measure.transfer_functions(path, 2)


# ------------------------------------------------------------------
# Cycle phases after wake-up
# ------------------------------------------------------------------

def test_cycle_phases_known_drift():
    time = uneven_time(200e-9, FC)
    drift = np.radians(30.0) * np.exp(-time / 20e-9)
    record = {"time": time,
              "out": 0.08 * np.cos(OMEGA * time - np.radians(45) + drift),
              "emf": 0.1 * np.cos(OMEGA * time)}
    stops, error_deg, amplitude = rf_measure.cycle_phases(record, "out", "emf", FC, 20e-9)
    cycle = int(round(40e-9 * FC))
    middle = stops[cycle - 1] - 0.5 / FC
    assert error_deg[cycle - 1] == pytest.approx(30.0 * np.exp(-middle / 20e-9), abs=0.3)
    assert abs(error_deg[-1]) < 0.1
    assert amplitude[cycle - 1] == pytest.approx(1.0, abs=0.01)


def test_cycle_phases_dead_source_fails():
    time = uneven_time(100e-9, FC)
    record = {"time": time, "out": np.cos(OMEGA * time), "emf": np.zeros_like(time)}
    with pytest.raises(MeasureError, match="no carrier on 'emf'"):
        rf_measure.cycle_phases(record, "out", "emf", FC, 20e-9)
