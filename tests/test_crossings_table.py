# ------------------------------------------------------------------
# test_crossings_table.py   crossing table from made-up run logs
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "table.py"

LIMITS = """
[[spec]]
name = "gain"
figure = "select.gain_db"
min = -6
unit = "dB"

[[spec]]
name = "function"
figure = "select.step_error_deg"
max = 5
unit = "deg"

[[spec]]
name = "power"
figure = "select.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "phase_step_error"
figure = "ac.step_error_deg"
max = 5
unit = "deg"

[[spec]]
name = "gain_spread"
figure = "ac.gain_spread_db"
max = 1
unit = "dB"

[[spec]]
name = "state_change"
figure = "change.change_error_deg"
max = 1
unit = "deg"

[[spec]]
name = "gain_samples"
figure = "select.gain_db"
min = -6
unit = "dB"
samples = 30
"""

CORNER = """
[[corner]]
name = "{name}"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
"""

RUNS = {
    "select": ("gain_db=-6.5234, step_error_deg=0.29, power_mw=9.2",
               ["row gain, missed on the schematic: -6.52343 dB (at least -6) at {corner}",
                "row function, met on the schematic: 0.29 deg (at most 5) at {corner}"]),
    "ac":     ("step_error_deg=0.21, gain_spread_db=0.05, gain_ss_db=-6.1",
               ["row gain_spread, met on the schematic: 0.05 dB (at most 1) at {corner}"]),
    "change": ("change_error_deg=1.4",
               ["row state_change, missed on the schematic: 1.4 deg (at most 1) at {corner}"]),
    "bias":   ("vb1_v=1.06, supply_ma=6.09", []),
}


# A run of the select bench with the samples of gain_samples, as signoff
# prints it: the plain runs of the other rows, the samples' line of ranges,
# and the row's worst sample with the range of all of them.
SAMPLED_LOG = """select {corner}: gain_db=-4.1508, step_error_deg=0.37, power_mw=10.66
select {corner} vdd=1.62: gain_db=-4.1508, step_error_deg=0.37, power_mw=10.66
select {corner} mismatch: power_mw=10.721..11.291(sigma 0.403), step_error_deg=0.47..0.52(sigma 0.0353), \
gain_db={least}..{greatest}(sigma 0.289), gain_spread_db=0.056..0.066(sigma 0.00724)
row gain, met on the schematic: -4.15077 dB (at least -6) at {corner}
row gain_supply_ends, met on the schematic: -4.15077 dB (at least -5) at {corner} vdd=1.62; 2 values from -4.1508 to -3.5124
row gain_samples, {word} on the schematic: {worst} dB (at least -6) at {corner} sample {sample}; \
{count} values from {least} to {greatest}{outside}
Not a sign-off. Schematic of ps_bias, ps_driver, ps_output, ps_decode; runs in build/crossings/samples/select.{corner}/spec
"""


def write_sampled(runs, corner, worst, sample, greatest=-3.7358, count=30):
    least = float(f"{worst:.5g}")
    missed = worst < -6
    text = SAMPLED_LOG.format(corner=corner, word="missed" if missed else "met", worst=f"{worst:.7g}",
                              sample=sample, count=count, least=f"{least:.5g}", greatest=f"{greatest:.5g}",
                              outside=", 1 outside" if missed else "")
    folder = runs / "samples"
    folder.mkdir(exist_ok=True)
    (folder / f"select.{corner}.log").write_text(text)
    (folder / f"select.{corner}.status").write_text("1\n" if missed else "0\n")
    return folder / f"select.{corner}.log"


def make_case(path, corners=("ss_low_hot", "ff_high_cold"), sampled=((-4.61234, 17), (-4.20871, 3))):
    limits = path / "limits.toml"
    limits.write_text(LIMITS)
    config = path / "crossings.toml"
    config.write_text(f'include = "{limits}"\n' + "".join(CORNER.format(name=name) for name in corners))
    runs = path / "runs"
    runs.mkdir()
    for corner, (worst, sample) in zip(corners, sampled):
        for bench, (figures, verdicts) in RUNS.items():
            lines = [f"{bench} {corner}: {figures}", *[line.format(corner=corner) for line in verdicts]]
            (runs / f"{bench}.{corner}.log").write_text("\n".join(lines) + "\n")
            missed = any("missed" in line for line in verdicts)
            (runs / f"{bench}.{corner}.status").write_text("1\n" if missed else "0\n")
        write_sampled(runs, corner, worst, sample)
    return config, runs


def run_table(config, runs, output):
    return subprocess.run([sys.executable, str(SCRIPT), "--config", str(config), "--runs", str(runs),
                           "--output", str(output)], capture_output=True, text=True, cwd=ROOT)


def table_cells(text, corner):
    rows = [line for line in text.splitlines() if line.startswith(f"| {corner} | -")]
    assert len(rows) == 1
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def check_fails(config, runs, output, words):
    result = run_table(config, runs, output)
    assert result.returncode != 0
    assert words in result.stderr
    assert not output.exists()


def test_table_rows_and_verdicts(tmp_path):
    config, runs = make_case(tmp_path)
    output = tmp_path / "crossings.md"
    result = run_table(config, runs, output)
    assert result.returncode == 0, result.stderr

    text = output.read_text()
    assert "generated by `make crossings`" in text
    rows = [line for line in text.splitlines() if line.startswith("| ss_low_hot | -6.52")]
    assert len(rows) == 1
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    assert cells == ["ss_low_hot", "-6.52 missed", "0.29 met", "0.21 met", "0.050 met", "-6.10",
                     "1.40 missed", "9.20", "6.09", "-4.61 met, sample 17"]
    assert "| Crossing | Gain, dB |" in text
    assert " | Supply current, mA | Gain, worst of 30 samples, dB |" in text
    assert "| select.gain_db | gain_samples | at least -6 dB, over 30 mismatch samples |" in text
    assert "these runs drew" not in text


def test_table_missing_figure_fails(tmp_path):
    config, runs = make_case(tmp_path)
    log = runs / "bias.ff_high_cold.log"
    log.write_text(log.read_text().replace(", supply_ma=6.09", ""))
    output = tmp_path / "crossings.md"
    result = run_table(config, runs, output)
    assert result.returncode != 0
    assert "supply_ma" in result.stderr
    assert not output.exists()


def test_table_failed_run_fails(tmp_path):
    config, runs = make_case(tmp_path)
    (runs / "ac.ss_low_hot.status").write_text("1\n")
    output = tmp_path / "crossings.md"
    result = run_table(config, runs, output)
    assert result.returncode != 0
    assert not output.exists()


# ------------------------------------------------------------------
# The worst of the mismatch samples
# ------------------------------------------------------------------

@pytest.mark.parametrize("sampled", [((-4.61234, 17), (-4.20871, 3)), ((-4.20871, 3), (-4.61234, 17))])
def test_table_sampled_gain_each_crossing(tmp_path, sampled):
    # Each crossing shows its own worst sample, whichever is the lower.
    config, runs = make_case(tmp_path, sampled=sampled)
    output = tmp_path / "crossings.md"
    result = run_table(config, runs, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    for corner, (worst, sample) in zip(("ss_low_hot", "ff_high_cold"), sampled):
        assert table_cells(text, corner)[-1] == f"{worst:.2f} met, sample {sample}"


@pytest.mark.parametrize("sampled", [((-6.21234, 5), (-4.20871, 3)), ((-4.20871, 3), (-6.21234, 5))])
def test_table_sampled_miss(tmp_path, sampled):
    config, runs = make_case(tmp_path, sampled=sampled)
    output = tmp_path / "crossings.md"
    result = run_table(config, runs, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    corner = ("ss_low_hot", "ff_high_cold")[[worst for worst, _ in sampled].index(-6.21234)]
    assert table_cells(text, corner)[-1] == "-6.21 missed, sample 5"
    assert f"| {corner} | Gain, worst of 30 samples, dB | -6.21, sample 5 | at least -6 dB |" in text


def test_table_sampled_count_from_runs(tmp_path):
    # A quick look with fewer samples than the row's says so.
    config, runs = make_case(tmp_path)
    for corner, (worst, sample) in zip(("ss_low_hot", "ff_high_cold"), [(-4.14387, 2), (-4.5, 1)]):
        write_sampled(runs, corner, worst, sample, count=2)
    output = tmp_path / "crossings.md"
    result = run_table(config, runs, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "| Gain, worst of 2 samples, dB |" in text
    assert table_cells(text, "ss_low_hot")[-1] == "-4.14 met, sample 2"
    assert "The row gain_samples holds 30 samples, and these runs drew 2." in text


def test_table_sampled_counts_differ_fails(tmp_path):
    config, runs = make_case(tmp_path)
    write_sampled(runs, "ff_high_cold", -4.5, 1, count=2)
    check_fails(config, runs, tmp_path / "crossings.md", "samples differ between crossings")


@pytest.mark.parametrize("missing", ["log", "status"])
def test_table_sampled_missing_run_fails(tmp_path, missing):
    config, runs = make_case(tmp_path)
    (runs / "samples" / f"select.ff_high_cold.{missing}").unlink()
    check_fails(config, runs, tmp_path / "crossings.md", "select at ff_high_cold: no run")


def damage_worst(text):
    return text.replace("dB (at least -6) at ff_high_cold sample 3;", "dB (at least -6) at ff_high_cold sample x;")


def damage_value(text):
    return text.replace("met on the schematic: -4.20871 dB", "met on the schematic: -4.2O871 dB")


def damage_not_at_end(text):
    # the worst sample lies inside the range of the samples
    return text.replace("met on the schematic: -4.20871 dB", "met on the schematic: -4.00871 dB")


def damage_range(text):
    return text.replace("gain_db=-4.2087..-3.7358(sigma", "gain_db=-4.3087..-3.7358(sigma")


def damage_no_figure(text):
    return text.replace("gain_db=-4.2087..-3.7358(sigma 0.289), ", "")


def damage_no_samples_line(text):
    return "\n".join(line for line in text.splitlines() if " mismatch: " not in line) + "\n"


def damage_not_measured(text):
    lines = [line for line in text.splitlines() if not line.startswith("row gain_samples,")]
    return "\n".join([*lines, "row gain_samples, not measured: 1 of 30 runs gave no value"]) + "\n"


def damage_no_row(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("row gain_samples,")) + "\n"


def damage_twice(text):
    line = next(line for line in text.splitlines() if line.startswith("row gain_samples,"))
    return text + line + "\n"


@pytest.mark.parametrize("damage, words", [
    (damage_worst,           "lines of row gain_samples"),
    (damage_value,           "not a number"),
    (damage_not_at_end,      "disagrees with the samples"),
    (damage_range,           "disagrees with the samples"),
    (damage_no_figure,       "no figure gain_db"),
    (damage_no_samples_line, "lines 'select ff_high_cold mismatch:'"),
    (damage_not_measured,    "verdicts other than met or missed"),
    (damage_no_row,          "no verdict for row gain_samples"),
    (damage_twice,           "2 lines of row gain_samples"),
])
def test_table_sampled_garbled_run_fails(tmp_path, damage, words):
    config, runs = make_case(tmp_path)
    log = runs / "samples" / "select.ff_high_cold.log"
    damaged = damage(log.read_text())
    assert damaged != log.read_text()
    log.write_text(damaged)
    check_fails(config, runs, tmp_path / "crossings.md", words)


@pytest.mark.parametrize("status", ["2", "1"])
def test_table_sampled_failed_run_fails(tmp_path, status):
    # exit 1 passes only with a missed row, and this run misses none
    config, runs = make_case(tmp_path)
    (runs / "samples" / "select.ss_low_hot.status").write_text(status + "\n")
    check_fails(config, runs, tmp_path / "crossings.md", "signoff exited")
