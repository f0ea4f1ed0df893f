#!/usr/bin/env python3
# ------------------------------------------------------------------
# phase_measure.py   phase, gain and sideband figures from ngspice
# ------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

POINTS_PER_PERIOD = 64      # resampled points per carrier period
STEP_DEG          = 90.0    # lag from one state to the next
SETTLED_AMPLITUDE = 0.5     # of the final output amplitude
EDGE_TOLERANCE    = 1e-6    # carrier periods
CYCLE_TOLERANCE   = 1e-6    # cycles
DIVIDE_TOLERANCE  = 1e-6    # relative to the window


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Record and resampling
# ------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path, names, scale="time"):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # header
    header = numbered[0][1]
    if is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header[0].lower() != scale:
        raise MeasureError(f"{path}: first column is '{header[0]}', expected '{scale}'")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names in '{' '.join(header)}' (set wr_singlescale)")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' in header '{' '.join(header)}'")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-numeric value")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {numbered[bad[0] + 1][0]} holds NaN or inf")
    axis = data[:, 0]
    bad = np.flatnonzero(np.diff(axis) <= 0)
    if bad.size:
        raise MeasureError(f"{path}: {scale} does not increase at line {numbered[bad[0] + 2][0]}")

    record = {scale: axis}
    for name in names:
        record[name] = data[:, header.index(name)]
    return record


def resample(record, names, start, period, cycles, points):
    time = record["time"]
    stop = start + cycles * period
    slack = EDGE_TOLERANCE * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"record spans {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"window needs {start:.6g} to {stop:.6g} s")
    grid = start + np.arange(cycles * points) * (period / points)
    return grid, [np.interp(grid, time, record[name]) for name in names]


def phasor(grid, values, frequency):
    turns = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.sum(values * turns, axis=-1) / grid.shape[-1]


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def wrap(degrees):
    return 180.0 - np.mod(180.0 - degrees, 360.0)


def step_errors(phases):
    """|step - 90| from each state to the next, 11 to 00 included.

    phases in degrees, states on the first axis. The error is wrapped as
    well as the step: a half-turn step measured as -179.99 deg must read
    90, not 270.
    """
    steps = wrap(phases - np.roll(phases, -1, axis=0))
    return np.abs(wrap(steps - STEP_DEG))


def decibels(ratio):
    # Floor at -300 dB so that an exact zero still prints as a number.
    return 20.0 * math.log10(max(ratio, 1e-15))


def whole_cycles(span, frequency, what):
    cycles = math.floor(span * frequency + CYCLE_TOLERANCE)
    if cycles < 1:
        raise MeasureError(f"{what} of {span:.6g} s holds no whole cycle at {frequency:.6g} Hz")
    return cycles


def exact_cycles(span, frequency, what):
    cycles = round(span * frequency)
    if cycles < 1 or abs(cycles / frequency - span) > DIVIDE_TOLERANCE * span:
        raise MeasureError(f"{what} of {span:.6g} s is not a whole number of periods at {frequency:.6g} Hz")
    return cycles


def transfer(record, args, start, cycles, what):
    names = [args.out, args.emf]
    grid, (out, emf) = resample(record, names, start, 1.0 / args.fc, cycles, args.points)
    out_phasor = phasor(grid, out, args.fc)
    emf_phasor = phasor(grid, emf, args.fc)
    if emf_phasor == 0 or out_phasor == 0:
        raise MeasureError(f"no carrier on '{args.out}' or '{args.emf}' in {what}")
    return out_phasor / emf_phasor


def check_states(args):
    if args.window > args.state * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"window of {args.window:.6g} s is longer than a state of {args.state:.6g} s")


# ------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------

def measure_select(args):
    names = [args.out, args.emf]
    record = read_record(args.file, names)
    if args.states < 2:
        raise MeasureError("select needs at least two states")
    check_states(args)
    period = 1.0 / args.fc
    cycles = whole_cycles(args.window, args.fc, "window")

    responses = []
    for k in range(args.states):
        stop = args.t0 + (k + 1) * args.state
        responses.append(transfer(record, args, stop - cycles * period, cycles, f"state {k}"))

    phases = np.degrees(np.angle(responses))
    gains = [decibels(abs(response)) for response in responses]

    figures = [(f"phase_{k}_deg", wrap(phase)) for k, phase in enumerate(phases)]
    figures.append(("step_error_deg", np.max(step_errors(phases))))
    figures.append(("gain_db", min(gains)))
    figures.append(("gain_spread_db", max(gains) - min(gains)))
    return figures


def measure_wake(args):
    names = [args.out, args.emf]
    record = read_record(args.file, names)
    time = record["time"]
    period = 1.0 / args.fc
    if time[0] >= args.t_en:
        raise MeasureError(f"record starts at {time[0]:.6g} s, not before EN at {args.t_en:.6g} s")

    # single cycles from the first sample
    count = whole_cycles(time[-1] - time[0], args.fc, "record")
    grid, (out, emf) = resample(record, names, time[0], period, count, args.points)
    shape = (count, args.points)
    out_cycles = phasor(grid.reshape(shape), out.reshape(shape), args.fc)
    emf_cycles = phasor(grid.reshape(shape), emf.reshape(shape), args.fc)

    # final window at the end of the record
    cycles = whole_cycles(args.final, args.fc, "final window")
    grid, (out, emf) = resample(record, names, time[-1] - cycles * period, period, cycles, args.points)
    out_final = phasor(grid, out, args.fc)
    emf_final = phasor(grid, emf, args.fc)
    if emf_final == 0 or out_final == 0:
        raise MeasureError(f"no carrier on '{args.out}' or '{args.emf}' in the final window")
    final = out_final / emf_final
    final_deg = math.degrees(np.angle(final))

    # settled cycles
    # A cycle with no source carrier divides to NaN, which compares false and so counts as unsettled.
    with np.errstate(divide="ignore", invalid="ignore"):
        error_deg = wrap(np.degrees(np.angle(out_cycles / emf_cycles)) - final_deg)
    settled = (np.abs(error_deg) <= args.limit) & (np.abs(out_cycles) >= SETTLED_AMPLITUDE * abs(out_final))
    unsettled = np.flatnonzero(~settled)

    wake = 0.0
    if unsettled.size:
        last_stop = time[0] + (unsettled[-1] + 1) * period
        wake = max(0.0, (last_stop - args.t_en) * 1e9)

    return [("wake_ns", wake),
            ("final_phase_deg", wrap(final_deg)),
            ("final_gain_db", decibels(abs(final)))]


def measure_change(args):
    record = read_record(args.file, [args.out, args.emf])
    check_states(args)
    period = 1.0 / args.fc
    cycles = whole_cycles(args.window, args.fc, "window")
    early_stop = args.delay + args.cycles * period
    if early_stop > args.state * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"{args.cycles} cycles from {args.delay:.6g} s after a change "
                           f"end beyond a state of {args.state:.6g} s")

    figures = []
    for k in range(args.states):
        change = args.t0 + k * args.state
        early = transfer(record, args, change + args.delay, args.cycles, f"change {k}")
        settled = transfer(record, args, change + args.state - cycles * period, cycles, f"state {k}")
        figures.append((f"change_{k}_error_deg", wrap(math.degrees(np.angle(early / settled)))))

    figures.append(("change_error_deg", max(abs(value) for _, value in figures)))
    return figures


def measure_ripple(args):
    names = [args.out]
    record = read_record(args.file, names)
    if args.fm >= args.fc:
        raise MeasureError("ripple frequency must lie below the carrier")
    check_states(args)
    period = 1.0 / args.fc
    cycles = exact_cycles(args.window, args.fc, "window")
    exact_cycles(args.window, args.fm, "window")

    figures = []
    for k in range(args.states):
        stop = args.t0 + (k + 1) * args.state
        grid, (out,) = resample(record, names, stop - cycles * period, period, cycles, args.points)
        carrier = abs(phasor(grid, out, args.fc))
        if carrier == 0:
            raise MeasureError(f"no carrier on '{args.out}' in state {k}")
        sides = [decibels(abs(phasor(grid, out, args.fc + sign * args.fm)) / carrier) for sign in (-1, 1)]
        figures.append((f"sideband_{k}_dbc", max(sides)))

    figures.append(("sideband_dbc", max(value for _, value in figures)))
    return figures


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def positive_float(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"expected a positive number, got '{text}'")
    return value


def positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"expected a positive count, got '{text}'")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="phase_measure.py",
                                     description="Phase, gain and sideband figures from an ngspice wrdata record.")
    commands = parser.add_subparsers(dest="command", required=True)

    def add_command(name, measure, help_text, emf=True):
        command = commands.add_parser(name, help=help_text)
        command.set_defaults(measure=measure)
        command.add_argument("file", help="wrdata record with a header line")
        command.add_argument("--fc",     type=positive_float, default=2.44e9,            help="carrier frequency, Hz")
        command.add_argument("--points", type=positive_int,   default=POINTS_PER_PERIOD, help="resampled points per carrier period")
        command.add_argument("--out",                         default="out",             help="output column")
        if emf:
            command.add_argument("--emf",                     default="emf",             help="source EMF column")
        return command

    def add_states(command):
        command.add_argument("--t0",     type=float,          required=True, help="start of state 0, s")
        command.add_argument("--state",  type=positive_float, required=True, help="state length, s")
        command.add_argument("--states", type=positive_int,   default=4,     help="number of states")
        command.add_argument("--window", type=positive_float, required=True, help="measured tail of each state, s")

    select = add_command("select", measure_select, "phase step and gain of each state")
    add_states(select)

    wake = add_command("wake", measure_wake, "time from EN to settled phase")
    wake.add_argument("--t_en",  type=float,          required=True, help="EN time, s")
    wake.add_argument("--limit", type=positive_float, default=5.0,   help="settled phase limit, deg")
    wake.add_argument("--final", type=positive_float, default=20e-9, help="final window at the end of the record, s")

    change = add_command("change", measure_change, "phase error soon after each state change")
    add_states(change)
    change.add_argument("--delay",  type=positive_float, default=20e-9, help="start of the early window after each change, s")
    change.add_argument("--cycles", type=positive_int,   default=5,     help="carrier cycles in the early window")

    ripple = add_command("ripple", measure_ripple, "sidebands at carrier +- ripple frequency", emf=False)
    ripple.add_argument("--fm", type=positive_float, default=10e6, help="ripple frequency, Hz")
    add_states(ripple)

    return parser.parse_args(argv)


def report(program, args):
    try:
        figures = args.measure(args)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {float(value):.6g}")
    return 0


def main(argv=None):
    return report("phase_measure", parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
