#!/usr/bin/env python3
# ------------------------------------------------------------------
# rf_measure.py   compression, noise figure and output spectra
# ------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from phase_measure import (STEP_DEG, MeasureError, decibels, exact_cycles, is_number,  # noqa: E402
                           phasor, positive_float, positive_int, read_record, report, resample, whole_cycles,
                           wrap)

SOURCE_OHMS         = 100.0         # differential, 50 ohm per side
COMPRESSION_DB      = 1.0
LINEAR_DB           = 0.1           # gain change allowed between the two lowest levels
SETTLED_DB          = 0.05          # gain change allowed between the halves of a window
FREQUENCY_TOLERANCE = 1e-6          # relative
POLY_TOLERANCE      = 0.1           # relative, poly resistor density against 4kTR
BOLTZMANN           = 1.380649e-23  # J/K
ZERO_CELSIUS        = 273.15        # K


# ------------------------------------------------------------------
# Input level and compression
# ------------------------------------------------------------------

def available_dbm(emf_peak, resistance=SOURCE_OHMS):
    # Power that the source delivers into a matched load: (peak/2)^2 / 2 / R.
    return 10.0 * math.log10(emf_peak**2 / (8.0 * resistance) / 1e-3)


def emf_mvpp(level_dbm, resistance=SOURCE_OHMS):
    return 2e3 * math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (level_dbm / 10.0))


def compression_point(levels, gains, drop=COMPRESSION_DB):
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.size < 3 or levels.size != gains.size:
        raise MeasureError(f"{levels.size} levels and {gains.size} gains, need at least three of each")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("two records at the same input level")
    if abs(gains[1] - gains[0]) > LINEAR_DB:
        raise MeasureError(f"gain moves {gains[1] - gains[0]:+.3g} dB between the two lowest levels, "
                           f"so the sweep does not start small-signal")

    target = gains[0] - drop
    below = np.flatnonzero(gains <= target)
    if not below.size:
        raise MeasureError(f"gain falls {gains[0] - gains.min():.3g} dB at most, "
                           f"never {drop:g} dB, up to {levels[-1]:.3g} dBm")
    k = below[0]
    fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
    return levels[k - 1] + fraction * (levels[k] - levels[k - 1])


def level_and_gain(path, args):
    names = [args.out, args.emf]
    record = read_record(path, names)
    period = 1.0 / args.fc
    cycles = whole_cycles(args.window, args.fc, "window")
    if cycles < 2:
        raise MeasureError(f"window of {args.window:.6g} s holds fewer than two cycles")
    start = record["time"][-1] - cycles * period
    grid, (out, emf) = resample(record, names, start, period, cycles, args.points)

    # whole window, and its first and last half in whole cycles for the settling check
    half = (cycles // 2) * args.points
    gains = []
    for part in (slice(None), slice(None, half), slice(grid.size - half, None)):
        emf_phasor = phasor(grid[part], emf[part], args.fc)
        if emf_phasor == 0:
            raise MeasureError(f"{path}: no carrier on '{args.emf}'")
        gains.append(decibels(abs(phasor(grid[part], out[part], args.fc) / emf_phasor)))
    if abs(gains[2] - gains[1]) > SETTLED_DB:
        raise MeasureError(f"{path}: gain moves {gains[2] - gains[1]:+.3g} dB across the window, not settled")

    emf_peak = abs(phasor(grid, emf, args.fc))
    return available_dbm(emf_peak), gains[0]


def measure_p1db(args):
    folder = Path(args.folder)
    figures, worst = [], []
    for state in range(args.states):
        sweep = [level_and_gain(folder / f"p1db_{state}_{level}.txt", args) for level in range(args.levels)]
        levels, gains = zip(*sweep)
        point = compression_point(levels, gains)
        worst.append(point)
        figures.append((f"p1db_{state}_dbm", point))
        figures.append((f"p1db_{state}_mvpp", emf_mvpp(point)))
        figures.append((f"gain_{state}_small_db", gains[int(np.argmin(levels))]))

    figures.append(("p1db_dbm", min(worst)))
    figures.append(("p1db_mvpp", emf_mvpp(min(worst))))
    return figures


# ------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------

def read_row(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, expected a header and one row")

    header, fields = lines
    if is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(fields) != len(header):
        raise MeasureError(f"{path}: {len(fields)} values under {len(header)} names")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' in header '{' '.join(header)}'")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: the row holds a non-numeric value")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: the row holds NaN or inf")
    return {name: values[header.index(name)] for name in names}


def measure_noise(args):
    names = ["frequency", "poly_density", "poly_resistance"]
    for state in range(args.states):
        names += [f"total_{state}", f"source_{state}"]
    row = read_row(args.file, names)

    if abs(row["frequency"] - args.fc) > FREQUENCY_TOLERANCE * args.fc:
        raise MeasureError(f"noise taken at {row['frequency']:.6g} Hz, expected {args.fc:.6g} Hz")

    # poly resistors must make thermal noise, or the figure reads low
    kelvin = args.temp + ZERO_CELSIUS
    if row["poly_resistance"] <= 0 or kelvin <= 0:
        raise MeasureError(f"poly check resistance {row['poly_resistance']:.6g} ohm at {kelvin:.6g} K")
    poly_ratio = row["poly_density"] / (4.0 * BOLTZMANN * kelvin * row["poly_resistance"])
    if abs(poly_ratio - 1.0) > POLY_TOLERANCE:
        raise MeasureError(f"res_high_po noise is {poly_ratio:.3g} times 4kTR")

    figures = []
    for state in range(args.states):
        total, source = row[f"total_{state}"], row[f"source_{state}"]
        if source <= 0:
            raise MeasureError(f"state {state}: source resistors give {source:.6g} V^2/Hz at the output")
        if total < source:
            raise MeasureError(f"state {state}: total noise {total:.6g} below the source's {source:.6g} V^2/Hz")
        figures.append((f"nf_{state}_db", 10.0 * math.log10(total / source)))

    figures.append(("nf_db", max(value for _, value in figures)))
    figures.append(("poly_noise_ratio", poly_ratio))
    return figures


# ------------------------------------------------------------------
# Spectra and cycle phases for the plots
# ------------------------------------------------------------------

def transfer_functions(path, states):
    names = [f"h{state}_{part}" for state in range(states) for part in ("real", "imag")]
    record = read_record(path, names, scale="frequency")
    responses = [record[f"h{state}_real"] + 1j * record[f"h{state}_imag"] for state in range(states)]
    if any(np.any(response == 0) for response in responses):
        raise MeasureError(f"{path}: a state's transfer function is zero")
    return record["frequency"], responses


def aligned_phases(responses, reference):
    # Each state is unwrapped across the band, then moved by whole turns
    # so that at mid-band it lies nearest a lag of 90 deg a state from
    # the reference phase.
    phases = []
    for state, response in enumerate(responses):
        phase = np.degrees(np.unwrap(np.angle(response)))
        middle = phase[phase.size // 2]
        turns = np.round((reference - STEP_DEG * state - middle) / 360.0)
        phases.append(phase + 360.0 * turns)
    return phases


def sideband_spectrum(record, name, start, span, fc, spacing, count, points=64):
    if not 0 < count * spacing < fc:
        raise MeasureError(f"{count} bins of {spacing:.6g} Hz do not fit below the carrier")
    cycles = exact_cycles(span, fc, "window")
    exact_cycles(span, spacing, "window")
    grid, (values,) = resample(record, [name], start, 1.0 / fc, cycles, points)
    carrier = abs(phasor(grid, values, fc))
    if carrier == 0:
        raise MeasureError(f"no carrier on '{name}' from {start:.6g} s")

    offsets = spacing * np.arange(-count, count + 1)
    levels = np.array([decibels(abs(phasor(grid, values, fc + offset)) / carrier) for offset in offsets])
    return offsets, levels


def worst_sideband(spectra, fm):
    # highest of the two bins at the carrier +- fm, over every spectrum
    worst, index = -math.inf, None
    for k, (offsets, levels) in enumerate(spectra):
        bins = np.flatnonzero(np.isclose(np.abs(offsets), fm, rtol=FREQUENCY_TOLERANCE, atol=0))
        if bins.size != 2:
            raise MeasureError(f"spectrum {k} has no bins at +-{fm:.6g} Hz")
        level = levels[bins].max()
        if level > worst:
            worst, index = level, k
    if index is None:
        raise MeasureError("no spectrum to judge")
    return index, worst


def cycle_phases(record, out, emf, fc, final, points=64):
    time = record["time"]
    period = 1.0 / fc
    count = whole_cycles(time[-1] - time[0], fc, "record")
    grid, (out_values, emf_values) = resample(record, [out, emf], time[0], period, count, points)
    shape = (count, points)
    with np.errstate(divide="ignore", invalid="ignore"):
        cycles = phasor(grid.reshape(shape), out_values.reshape(shape), fc) / \
                 phasor(grid.reshape(shape), emf_values.reshape(shape), fc)

    tail = whole_cycles(final, fc, "final window")
    grid, (out_values, emf_values) = resample(record, [out, emf], time[-1] - tail * period, period, tail, points)
    emf_final = phasor(grid, emf_values, fc)
    if emf_final == 0:
        raise MeasureError(f"no carrier on '{emf}' in the final window")
    settled = phasor(grid, out_values, fc) / emf_final
    if settled == 0:
        raise MeasureError(f"no carrier on '{out}' in the final window")

    stops = time[0] + period * np.arange(1, count + 1)
    error_deg = wrap(np.degrees(np.angle(cycles / settled)))
    return stops, error_deg, np.abs(cycles) / abs(settled)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="rf_measure.py",
                                     description="Compression point and noise figure from ngspice records.")
    commands = parser.add_subparsers(dest="command", required=True)

    p1db = commands.add_parser("p1db", help="input 1 dB compression point of each state")
    p1db.set_defaults(measure=measure_p1db)
    p1db.add_argument("folder", help="run folder holding p1db_STATE_LEVEL.txt")
    p1db.add_argument("--levels", type=positive_int,   required=True,     help="records per state")
    p1db.add_argument("--states", type=positive_int,   default=4,         help="number of states")
    p1db.add_argument("--window", type=positive_float, default=20e-9,     help="measured tail of each record, s")
    p1db.add_argument("--fc",     type=positive_float, default=2.44e9,    help="carrier frequency, Hz")
    p1db.add_argument("--points", type=positive_int,   default=64,        help="resampled points per carrier period")
    p1db.add_argument("--out",                         default="out",     help="output column")
    p1db.add_argument("--emf",                         default="emf",     help="source EMF column")

    noise = commands.add_parser("noise", help="noise figure of each state from the noise table")
    noise.set_defaults(measure=measure_noise)
    noise.add_argument("file", help="wrdata table of output noise densities")
    noise.add_argument("--temp",   type=float,          required=True,  help="simulation temperature, C")
    noise.add_argument("--states", type=positive_int,   default=4,      help="number of states")
    noise.add_argument("--fc",     type=positive_float, default=2.44e9, help="carrier frequency, Hz")

    return parser.parse_args(argv)


def main(argv=None):
    return report("rf_measure", parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
