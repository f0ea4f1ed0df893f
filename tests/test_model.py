# ------------------------------------------------------------------
# test_model.py   known answers and errors for the model bench
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

FREQUENCIES = np.linspace(2.3e9, 2.6e9, 7)


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def admittance(block, values, frequencies=FREQUENCIES):
    """Admittance matrices of a block built from its own stamps."""
    kinds = {element[0]: element[1] for element in block.elements}
    matrices = []
    for frequency in frequencies:
        omega = 2 * np.pi * frequency
        total = sum((1.0 / values[name] if kinds[name] == "R" else values[name])
                    * model.stamp(block, name, omega) for name in block.names)
        matrices.append(total)
    return np.array(matrices)


DRIVER_VALUES = {
    "c_pin": 22e-15, "c_in": 2e-12, "r_b1": 2.5e3, "c_g1": 115e-15,
    "c_gd1": 29e-15, "gm1": 20e-3, "c_gm1": -26e-15, "r_d1": 320.0,
    "c_d1": 80e-15, "c_c2": 3e-12, "r_b2": 5e3, "c_f": 29e-15,
}


def responses(steps_deg, gains_db=(0, 0, 0, 0), points=5):
    """Four states whose phase lags by the given steps, flat over the band."""
    phase = np.concatenate([[0.0], -np.cumsum(steps_deg[:3])])
    return np.array([10 ** (gain / 20) * np.exp(1j * np.radians(angle)) * np.ones(points)
                     for angle, gain in zip(phase, gains_db)])


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------

def test_fit_recovers_every_driver_element():
    fitted, residual = model.fit_block(model.DRIVER, FREQUENCIES, admittance(model.DRIVER, DRIVER_VALUES))
    assert residual < 1e-9
    for name, value in DRIVER_VALUES.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_fit_tells_a_resistor_from_its_double():
    doubled = dict(DRIVER_VALUES, r_d1=640.0)
    fitted, _ = model.fit_block(model.DRIVER, FREQUENCIES, admittance(model.DRIVER, doubled))
    assert fitted["r_d1"] == pytest.approx(640.0, rel=1e-6)


def test_fit_separates_cross_and_direct_capacitors():
    values = {name: 1.0 for name in model.CORE.names}
    values.update({name: 500.0 for name in ("r_1", "r_2", "r_3")}, r_on=60.0)
    values.update({name: 20e-15 for name in model.CORE.names if name.startswith("c_")})
    values.update(c_1=185e-15, c_2=130e-15, c_3=94e-15)
    fitted, _ = model.fit_block(model.CORE, FREQUENCIES, admittance(model.CORE, values))
    assert fitted["c_1"] == pytest.approx(185e-15, rel=1e-6)
    assert fitted["c_2"] == pytest.approx(130e-15, rel=1e-6)
    assert fitted["c_3"] == pytest.approx(94e-15, rel=1e-6)
    assert fitted["r_on"] == pytest.approx(60.0, rel=1e-6)


def test_cross_element_has_the_opposite_coupling():
    block = model.Block("pair", ["a", "b"], [("c", "C", "a", "b"), ("x", "C", "a", "-b")])
    direct = model.stamp(block, "c", 1.0)
    cross = model.stamp(block, "x", 1.0)
    assert direct[0, 1] == -1j and cross[0, 1] == 1j
    assert direct[0, 0] == cross[0, 0] == 1j


def test_fit_fails_on_a_negative_resistor():
    wrong = admittance(model.DRIVER, DRIVER_VALUES)
    wrong[:, 2, 2] -= 2 / DRIVER_VALUES["r_d1"]
    with pytest.raises(model.ModelError, match="r_d1"):
        model.fit_block(model.DRIVER, FREQUENCIES, wrong)


def test_fit_fails_on_wrong_shape_and_nan():
    data = admittance(model.DRIVER, DRIVER_VALUES)
    with pytest.raises(model.ModelError, match="shape"):
        model.fit_block(model.DRIVER, FREQUENCIES, data[:, :3, :3])
    data[2, 1, 1] = np.nan
    with pytest.raises(model.ModelError, match="finite"):
        model.fit_block(model.DRIVER, FREQUENCIES, data)


def test_block_rejects_unknown_node_and_kind():
    with pytest.raises(model.ModelError, match="node"):
        model.Block("bad", ["a"], [("r", "R", "a", "b")])
    with pytest.raises(model.ModelError, match="kind"):
        model.Block("bad", ["a"], [("l", "L", "a", None)])


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_step_error_of_exact_quadrature_is_zero():
    assert model.step_error_deg(responses([90, 90, 90])) == pytest.approx(0, abs=1e-9)


def test_step_error_finds_the_worst_pair_in_both_orders():
    assert model.step_error_deg(responses([93, 90, 88.5])) == pytest.approx(3.0, abs=1e-9)
    assert model.step_error_deg(responses([88.5, 90, 93])) == pytest.approx(3.0, abs=1e-9)


def test_step_error_sees_a_lead_as_an_error():
    # a 90 degree lead in place of a lag is 180 degrees off
    assert model.step_error_deg(responses([-90, 90, 90])) == pytest.approx(180.0, abs=1e-9)


def test_phase_error_wraps_and_takes_the_largest():
    circuit = np.exp(1j * np.radians([[179.0], [10.0], [-100.0], [0.0]]))
    near = np.exp(1j * np.radians([[-179.0], [10.5], [-100.0], [0.0]]))
    assert model.phase_error_deg(near, circuit) == pytest.approx(2.0, abs=1e-9)
    assert model.phase_error_deg(circuit, near) == pytest.approx(2.0, abs=1e-9)


def test_gain_and_spread_take_the_worst_state():
    data = responses([90, 90, 90], gains_db=(-2.0, -2.5, -2.2, -2.1))
    assert model.gain_db(data) == pytest.approx(-2.5, abs=1e-9)
    assert model.gain_spread_db(data) == pytest.approx(0.5, abs=1e-9)
    assert model.gain_db(data[::-1]) == pytest.approx(-2.5, abs=1e-9)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def test_read_columns_reads_complex_pairs(tmp_path):
    path = tmp_path / "state0.txt"
    path.write_text(" 2.3e9 1.0 -2.0\n 2.4e9 3.0 4.0\n")
    frequency, values = model.read_columns(path, 1, 2)
    assert list(frequency) == [2.3e9, 2.4e9]
    assert values[1, 0] == 3 + 4j


def test_read_columns_fails_on_missing_garbled_and_short(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_columns(tmp_path / "none.txt", 1, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 2.3e9 1.0 x\n")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_columns(garbled, 1, 1)
    short = tmp_path / "short.txt"
    short.write_text(" 2.3e9 1.0 -2.0\n")
    with pytest.raises(model.ModelError, match="expected"):
        model.read_columns(short, 1, 2)


def test_routes_are_read_and_checked(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("cwire_fp   fp   vss  5f\ncwire_mp   mp   vss  6.5f\nxcore fp fn ps_core\n")
    assert model.top_level_routes(top) == ["cwire_fp fp vss 5f", "cwire_mp mp vss 6.5f"]
    top.write_text("cwire_fp   fp   fn  5f\n")
    with pytest.raises(model.ModelError, match="vss"):
        model.top_level_routes(top)
    top.write_text("xcore fp fn ps_core\n")
    with pytest.raises(model.ModelError, match="no route"):
        model.top_level_routes(top)
