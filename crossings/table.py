#!/usr/bin/env python3
# ------------------------------------------------------------------
# table.py   writes doc/crossings.md from the crossing runs
# ------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# bench, figure, row judged by signoff, heading, format
FIGURES = [
    ("select", "gain_db",          "gain",             "Gain, dB",                    "{:.2f}"),
    ("select", "step_error_deg",   "function",         "Step error, deg",             "{:.2f}"),
    ("ac",     "step_error_deg",   "phase_step_error", "Step error, AC, deg",         "{:.2f}"),
    ("ac",     "gain_spread_db",   "gain_spread",      "Gain spread, dB",             "{:.3f}"),
    ("ac",     "gain_ss_db",       None,               "Small-signal gain, dB",       "{:.2f}"),
    ("change", "change_error_deg", "state_change",     "State change error, deg",     "{:.2f}"),
    ("select", "power_mw",         "power",            "Power, mW",                   "{:.2f}"),
    ("bias",   "supply_ma",        None,               "Supply current, mA",          "{:.2f}"),
]
BENCHES = ["bias", "ac", "select", "change"]

# bench, figure, row with samples judged by signoff, heading, format. Each
# comes from a run of its bench with the row's mismatch samples, in the
# folder samples/ of the runs, and gives the worst sample's figure.
SAMPLED = [
    ("select", "gain_db", "gain_samples", "Gain, worst of {count} samples, dB", "{:.2f}"),
]
SAMPLED_FOLDER = "samples"

# Runs with --samples 0 leave the mismatch row out, so signoff prints no
# verdict for it and the nominal figure is held to the row's limit here.
NOMINAL_ROWS = {"phase_step_error"}

OUTPUT_NAME = "doc/crossings.md"
VERDICT = re.compile(r"^row (\w+), (\w+) ")
# row NAME, met on the schematic: -4.31 dB (at least -6) at CORNER sample 17; 30 values from -4.31 to -4.1
SAMPLED_VERDICT = r"^row {row}, (\w+)(?: on the schematic)?: (\S+) .*\) at {corner} sample (\d+); (\d+) values from (\S+) to (\S+?)(?:, \d+ outside)?$"
# FIGURE=LEAST..GREATEST(sigma S), or FIGURE=VALUE where every sample gave the same
SAMPLED_FIGURE = re.compile(r"^(\S+?)\.\.(\S+?)\(sigma \S+\)$|^(\S+)$")


class TableError(Exception):
    pass


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def read_config(path, seen=()):
    if path in seen:
        raise TableError(f"{path}: included twice")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})")

    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for include in includes:
        included_corners, included_rows = read_config(include, (*seen, path))
        corners += included_corners
        rows += included_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def own_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise TableError(f"{path}: no corners of its own")
    return corners


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {row['unit']}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {row['unit']}")
    return " and ".join(parts)


def one_corner(row):
    return len(row.get("corners", [])) == 1


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def read_log(runs, bench, corner):
    """The lines of a run's log and its verdicts, once its exit status shows that it ran."""
    log_path = runs / f"{bench}.{corner}.log"
    status_path = runs / f"{bench}.{corner}.status"
    try:
        lines = log_path.read_text().splitlines()
        status = status_path.read_text().strip()
    except OSError as error:
        raise TableError(f"{bench} at {corner}: no run ({error.strerror}: {error.filename})")

    verdicts = {}
    for line in lines:
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    unknown = {name: word for name, word in verdicts.items() if word not in ("met", "missed")}
    if unknown:
        raise TableError(f"{log_path}: verdicts other than met or missed: {unknown}")

    # signoff exits 1 on a missed row; any other failure must not pass as a figure
    if status == "1" and "missed" not in verdicts.values():
        raise TableError(f"{log_path}: signoff exited 1 with no missed row")
    if status not in ("0", "1"):
        raise TableError(f"{log_path}: signoff exited {status}")
    return log_path, lines, verdicts


def summary(log_path, lines, prefix):
    summaries = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if len(summaries) != 1:
        raise TableError(f"{log_path}: {len(summaries)} lines '{prefix.strip()}', expected one")
    return dict(item.partition("=")[::2] for item in summaries[0].split(", "))


def read_run(runs, bench, corner):
    log_path, lines, verdicts = read_log(runs, bench, corner)
    figures = {}
    for name, value in summary(log_path, lines, f"{bench} {corner}: ").items():
        try:
            figures[name] = float(value)
        except ValueError:
            raise TableError(f"{log_path}: figure '{name}={value}' is not a number")
    return figures, verdicts


def read_sampled(runs, bench, figure, row_name, corner):
    """(worst value, its sample, samples, verdict) of a row with samples, from a run with them."""
    log_path, lines, verdicts = read_log(runs / SAMPLED_FOLDER, bench, corner)
    if row_name not in verdicts:
        raise TableError(f"{log_path}: no verdict for row {row_name}")
    pattern = re.compile(SAMPLED_VERDICT.format(row=re.escape(row_name), corner=re.escape(corner)))
    matches = [match for match in map(pattern.match, lines) if match]
    if len(matches) != 1:
        raise TableError(f"{log_path}: {len(matches)} lines of row {row_name} with a worst sample at {corner}, "
                         f"expected one")
    word, value, sample, count, least, greatest = matches[0].groups()
    try:
        value, least, greatest = float(value), float(least), float(greatest)
    except ValueError:
        raise TableError(f"{log_path}: row {row_name} holds a figure that is not a number")
    if word != verdicts[row_name]:
        raise TableError(f"{log_path}: row {row_name} is both {verdicts[row_name]} and {word}")

    # The samples' own line must hold the figure, and its range the worst sample at one end.
    figures = summary(log_path, lines, f"{bench} {corner} mismatch: ")
    if figure not in figures:
        raise TableError(f"{log_path}: the samples printed no figure {figure}")
    spread = SAMPLED_FIGURE.match(figures[figure])
    try:
        ends = [float(end) for end in ((spread[1], spread[2]) if spread and spread[1] else (figures[figure],) * 2)]
    except ValueError:
        raise TableError(f"{log_path}: the samples' {figure}={figures[figure]} is not a range of numbers")
    if ends != [least, greatest] or not any(math.isclose(value, end, rel_tol=1e-4) for end in ends):
        raise TableError(f"{log_path}: row {row_name}, worst {value:g} of {least:g} to {greatest:g}, "
                         f"disagrees with the samples' {figure}={figures[figure]}")
    return value, int(sample), int(count), word


def verdict(bench, figure, row_name, figures, verdicts, rows, where):
    if figure not in figures:
        raise TableError(f"{bench} at {where}: no figure {figure}")
    value = figures[figure]
    if row_name is None or one_corner(rows[row_name]):
        return value, None
    if row_name in NOMINAL_ROWS:
        return value, "met" if within(rows[row_name], value) else "missed"
    if row_name not in verdicts:
        raise TableError(f"{bench} at {where}: no verdict for row {row_name}")
    return value, verdicts[row_name]


# ------------------------------------------------------------------
# Tree state
# ------------------------------------------------------------------

def tree_state():
    def git(*args):
        result = subprocess.run(["git", *args], capture_output=True, text=True)
        if result.returncode != 0:
            raise TableError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short=12", "HEAD").strip()
    changed = sorted({line[3:] for line in git("status", "--porcelain").splitlines()} - {OUTPUT_NAME})
    if not changed:
        return f"commit {commit}, with a clean tree"
    return f"commit {commit}, with uncommitted changes to {', '.join(changed)}"


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def document(config_path, runs):
    corners = own_corners(config_path)
    _, row_list = read_config(config_path)
    rows = {row["name"]: row for row in row_list}
    for _, _, row_name, _, _ in FIGURES:
        if row_name is not None and row_name not in rows:
            raise TableError(f"{config_path}: no row {row_name}")
    for _, _, row_name, _, _ in SAMPLED:
        if row_name not in rows or "samples" not in rows[row_name]:
            raise TableError(f"{config_path}: no row {row_name} with samples")

    results, misses, counts = [], [], {}
    for corner in corners:
        name = corner["name"]
        runs_here = {bench: read_run(runs, bench, name) for bench in BENCHES}
        cells = []
        for bench, figure, row_name, heading, style in FIGURES:
            figures, verdicts = runs_here[bench]
            value, word = verdict(bench, figure, row_name, figures, verdicts, rows, name)
            cells.append(style.format(value) if word is None else f"{style.format(value)} {word}")
            if word == "missed":
                misses.append((name, heading, style.format(value), rows[row_name]))
        for bench, figure, row_name, heading, style in SAMPLED:
            value, sample, count, word = read_sampled(runs, bench, figure, row_name, name)
            counts.setdefault(row_name, {})[name] = count
            cells.append(f"{style.format(value)} {word}, sample {sample}")
            if word == "missed":
                misses.append((name, heading, f"{style.format(value)}, sample {sample}", rows[row_name]))
        results.append((corner, cells))

    # Every crossing must have drawn the same samples, whose number the headings give.
    drawn = {}
    for row_name, found in counts.items():
        if len(set(found.values())) != 1:
            raise TableError(f"row {row_name}: samples differ between crossings: "
                             + ", ".join(f"{count} at {name}" for name, count in found.items()))
        drawn[row_name] = next(iter(found.values()))
    headings = [heading for _, _, _, heading, _ in FIGURES]
    headings += [heading.format(count=drawn[row_name]) for _, _, row_name, heading, _ in SAMPLED]
    misses = [(name, heading.format(count=drawn[row["name"]]) if "{count}" in heading else heading, value, row)
              for name, heading, value, row in misses]

    lines = [
        "# Crossing runs of the phase shifter",
        "",
        f"This file is generated by `make crossings`, which runs crossings/table.py, on {tree_state()}.",
        "It is not edited by hand.",
        "",
        "The macro is simulated at the crossings of process, passives, temperature and supply that the "
        "specification's ranges allow and the locked corners leave out. Every figure comes from the "
        "drawn core as extracted, inside the other blocks as schematics with estimated wire loads, through "
        f"`signoff sim {config_path} BENCH --corner NAME` with the bias, ac, select and change benches, "
        "each run once. The ac and select benches run with `--samples 0`, so their figures carry no mismatch. "
        + " ".join(f"The {bench} bench runs once more with the mismatch samples of the row {row_name}, "
                   f"{drawn[row_name]} at each crossing, for the worst of {figure} and the sample that gave it."
                   for bench, figure, row_name, _, _ in SAMPLED),
        "",
        "## 1 Crossings",
        "",
        "The crossings are listed in the following table.",
        "",
        "| Crossing | Process | Resistors and capacitors | Temperature, C | VDD, V |",
        "|---|---|---|---|---|",
    ]
    for corner, _ in results:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typical')} "
                     f"| {corner['temp']:g} | {corner['vdd']:g} |")

    lines += [
        "",
        "## 2 Figures",
        "",
        "The figures at each crossing are given in the following table, each with its verdict where a row "
        "holds it.",
        "",
        "| Crossing | " + " | ".join(headings) + " |",
        "|---" * (len(headings) + 1) + "|",
    ]
    for corner, cells in results:
        lines.append(f"| {corner['name']} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## 3 Limits",
        "",
        "The rows that hold the figures are listed in the following table.",
        "",
        "| Figure | Row | Limit |",
        "|---|---|---|",
    ]
    for bench, figure, row_name, _, _ in FIGURES:
        if row_name is None:
            lines.append(f"| {bench}.{figure} | none | none |")
        elif one_corner(rows[row_name]):
            lines.append(f"| {bench}.{figure} | {row_name} | {limit_text(rows[row_name])}, "
                         f"at {rows[row_name]['corners'][0]} alone |")
        elif "samples" in rows[row_name]:
            lines.append(f"| {bench}.{figure} | {row_name} | {limit_text(rows[row_name])}, "
                         f"over {rows[row_name]['samples']} mismatch samples |")
        else:
            lines.append(f"| {bench}.{figure} | {row_name} | {limit_text(rows[row_name])} |")
    for bench, figure, row_name, _, _ in SAMPLED:
        lines.append(f"| {bench}.{figure} | {row_name} | {limit_text(rows[row_name])}, "
                     f"over {drawn[row_name]} mismatch samples |")
    lines += [
        "",
        "The step error of the ac bench is held to its row here without the row's mismatch samples. "
        "A row stated at one corner alone gives no verdict at a crossing."
        + "".join(f" The row {row_name} holds {rows[row_name]['samples']} samples, and these runs drew "
                  f"{drawn[row_name]}." for _, _, row_name, _, _ in SAMPLED
                  if drawn[row_name] != rows[row_name]["samples"]),
        "",
        "## 4 Misses",
        "",
    ]
    if misses:
        lines += ["The figures that miss their rows are listed in the following table.",
                  "",
                  "| Crossing | Figure | Value | Limit |",
                  "|---|---|---|---|"]
        lines += [f"| {name} | {heading} | {value} | {limit_text(row)} |" for name, heading, value, row in misses]
    else:
        lines.append("Every figure meets its row at every crossing.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the crossing table from the runs of make crossings.")
    parser.add_argument("--config", required=True, help="crossing configuration")
    parser.add_argument("--runs",   required=True, type=Path, help="folder of the crossing runs")
    parser.add_argument("--output", required=True, type=Path, help="document to write")
    args = parser.parse_args(argv)

    try:
        text = document(args.config, args.runs)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 2
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
