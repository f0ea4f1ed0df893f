#!/usr/bin/env python3
# ------------------------------------------------------------------
# figures.py   slack and violation figures of the decoder flow
# ------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ENDPOINT   = re.compile(r"endpoint (\S+) setup (\S+) hold (\S+)")
ANNOTATION = re.compile(r"Found (\d+) (partially )?unannotated drivers\.")

ROUTE_DRC    = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error.strerror})")


# ------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------

def read_slack(path, endpoints):
    setup = {}
    hold = {}
    annotation = {}

    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()

        # parasitics
        found = ANNOTATION.fullmatch(line)
        if found:
            annotation[bool(found.group(2))] = int(found.group(1))
            continue

        # endpoints
        if not line.startswith("endpoint"):
            continue
        found = ENDPOINT.fullmatch(line)
        if not found:
            raise FigureError(f"{path}: line {number} cannot be read: '{line}'")
        name = found.group(1)
        if name in setup:
            raise FigureError(f"{path}: line {number} repeats endpoint {name}")
        try:
            setup[name] = float(found.group(2))
            hold[name] = float(found.group(3))
        except ValueError:
            raise FigureError(f"{path}: line {number} holds a slack that is not a number")
        if not (math.isfinite(setup[name]) and math.isfinite(hold[name])):
            raise FigureError(f"{path}: endpoint {name} is unconstrained (slack {found.group(2)}, {found.group(3)})")

    if sorted(annotation) != [False, True]:
        raise FigureError(f"{path}: no parasitic annotation summary")
    if any(annotation.values()):
        raise FigureError(f"{path}: drivers without parasitics from the SPEF")
    if set(setup) != set(endpoints):
        missing = sorted(set(endpoints) - set(setup))
        extra = sorted(set(setup) - set(endpoints))
        raise FigureError(f"{path}: endpoints missing {missing}, unexpected {extra}")

    return min(setup.values()), min(hold.values())


# ------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------

def count(metrics, key, path):
    value = metrics.get(key)
    if type(value) is not int or value < 0:
        raise FigureError(f"{path}: {key} is {value!r}, not a count")
    return value


def read_route(metrics_path, report_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(metrics, dict):
        raise FigureError(f"{metrics_path}: not a table of metrics")
    drc = count(metrics, ROUTE_DRC, metrics_path)
    antenna = count(metrics, ANTENNA_NETS, metrics_path)

    # The router writes an empty report when it leaves no violation
    listed = bool(read_text(report_path).strip())
    if listed != (drc > 0):
        raise FigureError(f"{report_path}: disagrees with {ROUTE_DRC} = {drc} in {metrics_path}")

    return drc, antenna


def read_klayout(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FigureError(f"{path}: not a report database ({error})")
    if root.tag != "report-database":
        raise FigureError(f"{path}: root element is {root.tag}, not report-database")
    if root.find("categories/category") is None:
        raise FigureError(f"{path}: no rule categories, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise FigureError(f"{path}: no items list")
    return len(items.findall("item"))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def corner_report(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=REPORT")
    return name, path


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="slack and violation figures of the decoder flow")
    parser.add_argument("--timing",        type=corner_report, action="append", required=True, help="CORNER=STA report, once per Liberty file")
    parser.add_argument("--endpoints",     nargs="+",          required=True, help="outputs that every report must time")
    parser.add_argument("--route-metrics", required=True, help="detailed router's metrics (5_2_route.json)")
    parser.add_argument("--route-report",  required=True, help="detailed router's violation report (5_route_drc.rpt)")
    parser.add_argument("--klayout",       required=True, help="KLayout DRC report database (6_drc.lyrdb)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        figures = []
        setups = []
        holds = []
        corners = [corner for corner, _ in args.timing]
        if len(set(corners)) != len(corners):
            raise FigureError(f"corner names repeat: {' '.join(corners)}")
        for corner, path in args.timing:
            setup, hold = read_slack(path, args.endpoints)
            figures += [(f"setup_slack_{corner}_ns", f"{setup:.4f}"), (f"hold_slack_{corner}_ns", f"{hold:.4f}")]
            setups.append(setup)
            holds.append(hold)
        route, antenna = read_route(args.route_metrics, args.route_report)
        klayout = read_klayout(args.klayout)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2

    figures += [
        ("setup_slack_ns", f"{min(setups):.4f}"),
        ("hold_slack_ns",  f"{min(holds):.4f}"),
        ("worst_slack_ns", f"{min(setups + holds):.4f}"),
        ("route_drc",      route),
        ("antenna_nets",   antenna),
        ("klayout_drc",    klayout),
        ("violations",     route + antenna + klayout),
    ]
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
