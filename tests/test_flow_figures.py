# ------------------------------------------------------------------
# test_flow_figures.py   known answers and errors for flow/figures.py
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from helpers import run_script

SCRIPT    = Path(__file__).resolve().parents[1] / "flow" / "figures.py"
ENDPOINTS = ["d0", "d1", "ri"]

ANNOTATED = """Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>m1.1</name></category>
  <category><name>m1.2</name></category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

ITEM = """  <item>
   <category>'m1.1'</category>
   <cell>ps_decode</cell>
   <multiplicity>1</multiplicity>
   <values><value>edge-pair: (0,0;0,2)|(0.1,2;0.1,0)</value></values>
  </item>
"""


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def timing_report(path, slack, header=ANNOTATED):
    lines = [header, "Startpoint: sel0 (input port clocked by vclk)", "  4.7609   data arrival time"]
    lines += [f"endpoint {name} setup {setup} hold {hold}" for name, (setup, hold) in slack.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def route_files(folder, drc=0, antenna=0, listed=None, metrics=None):
    if metrics is None:
        metrics = json.dumps({
            "detailedroute__route__net": 18,
            "detailedroute__route__drc_errors": drc,
            "detailedroute__antenna__violating__nets": antenna,
        })
    if listed is None:
        listed = drc > 0
    (folder / "5_2_route.json").write_text(metrics)
    text = "violation type: Short\n\tsrcs: net1 net2\n" if listed else ""
    (folder / "5_route_drc.rpt").write_text(text)
    return ["--route-metrics", folder / "5_2_route.json", "--route-report", folder / "5_route_drc.rpt"]


def klayout_file(folder, items=0, text=None):
    path = folder / "6_drc.lyrdb"
    path.write_text(LYRDB.format(items=ITEM * items) if text is None else text)
    return ["--klayout", path]


def clean_slack(setup=3.0, hold=6.0):
    return {"d0": (setup, hold), "d1": (setup + 0.5, hold + 0.5), "ri": (setup + 1.0, hold + 1.0)}


def run(folder, timing, route=None, klayout=None):
    args = []
    for corner, path in timing:
        args += ["--timing", f"{corner}={path}"]
    args += ["--endpoints", *ENDPOINTS]
    args += route if route is not None else route_files(folder)
    args += klayout if klayout is not None else klayout_file(folder)
    return run_script(SCRIPT, *args)


def measure(folder, timing, **files):
    result, figures = run(folder, timing, **files)
    assert result.returncode == 0, result.stderr
    return figures


def refused(folder, timing, **files):
    result, figures = run(folder, timing, **files)
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.startswith("figures: ")
    return result.stderr


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def test_slack_known_answer(tmp_path):
    slow = timing_report(tmp_path / "slow.rpt", {"d0": (2.5, 7.0), "d1": (1.25, 7.5), "ri": (3.0, 8.0)})
    fast = timing_report(tmp_path / "fast.rpt", {"d0": (3.5, 6.0), "d1": (3.25, 0.75), "ri": (4.0, 6.5)})
    figures = measure(tmp_path, [("slow", slow), ("fast", fast)])
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_slow_ns"] == pytest.approx(7.0)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.25)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.75)
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.75)
    assert figures["worst_slack_ns"] == pytest.approx(0.75)


@pytest.mark.parametrize("order", [("late", "early"), ("early", "late")])
def test_negative_setup_wins_in_either_order(tmp_path, order):
    slack = {"late": clean_slack(setup=-0.3), "early": clean_slack(setup=0.4)}
    timing = [(corner, timing_report(tmp_path / f"{corner}.rpt", slack[corner])) for corner in order]
    figures = measure(tmp_path, timing)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["worst_slack_ns"] == pytest.approx(-0.3)


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_negative_hold_wins_in_either_order(tmp_path, order):
    slack = {"short": clean_slack(hold=-0.2), "long": clean_slack(hold=0.2)}
    timing = [(corner, timing_report(tmp_path / f"{corner}.rpt", slack[corner])) for corner in order]
    figures = measure(tmp_path, timing)
    assert figures["hold_slack_ns"] == pytest.approx(-0.2)
    assert figures["worst_slack_ns"] == pytest.approx(-0.2)


def test_worst_endpoint_in_either_order(tmp_path):
    forward = timing_report(tmp_path / "a.rpt", {"d0": (-1.5, 2.0), "d1": (0.5, 2.0), "ri": (0.5, 2.0)})
    backward = timing_report(tmp_path / "b.rpt", {"ri": (0.5, 2.0), "d1": (0.5, 2.0), "d0": (-1.5, 2.0)})
    assert measure(tmp_path, [("a", forward)])["worst_slack_ns"] == pytest.approx(-1.5)
    assert measure(tmp_path, [("b", backward)])["worst_slack_ns"] == pytest.approx(-1.5)


def test_missing_timing_report_fails(tmp_path):
    assert "cannot read" in refused(tmp_path, [("slow", tmp_path / "absent.rpt")])


def test_garbled_endpoint_line_fails(tmp_path):
    path = timing_report(tmp_path / "slow.rpt", clean_slack())
    path.write_text(path.read_text().replace("endpoint d1 setup 3.5 hold 6.5", "endpoint d1 setup 3.5"))
    assert "cannot be read" in refused(tmp_path, [("slow", path)])


def test_unconstrained_endpoint_fails(tmp_path):
    path = timing_report(tmp_path / "slow.rpt", {"d0": ("INF", "INF"), "d1": (3.0, 6.0), "ri": (3.0, 6.0)})
    assert "unconstrained" in refused(tmp_path, [("slow", path)])


def test_missing_endpoint_fails(tmp_path):
    path = timing_report(tmp_path / "slow.rpt", {"d0": (3.0, 6.0), "d1": (3.0, 6.0)})
    assert "missing ['ri']" in refused(tmp_path, [("slow", path)])


def test_report_without_endpoints_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text(ANNOTATED + "Error: timing.tcl, 3 cannot read file\n")
    assert "endpoints missing" in refused(tmp_path, [("slow", path)])


def test_unannotated_drivers_fail(tmp_path):
    header = "Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    path = timing_report(tmp_path / "slow.rpt", clean_slack(), header=header)
    assert "without parasitics" in refused(tmp_path, [("slow", path)])


def test_missing_annotation_summary_fails(tmp_path):
    path = timing_report(tmp_path / "slow.rpt", clean_slack(), header="")
    assert "annotation" in refused(tmp_path, [("slow", path)])


def test_repeated_corner_fails(tmp_path):
    path = timing_report(tmp_path / "slow.rpt", clean_slack())
    assert "repeat" in refused(tmp_path, [("slow", path), ("slow", path)])


# ------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------

def test_violations_known_answer(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    figures = measure(tmp_path, timing, route=route_files(tmp_path, drc=3, antenna=1),
                      klayout=klayout_file(tmp_path, items=2))
    assert figures["route_drc"] == 3
    assert figures["antenna_nets"] == 1
    assert figures["klayout_drc"] == 2
    assert figures["violations"] == 6


def test_clean_result_counts_zero(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    assert measure(tmp_path, timing)["violations"] == 0


def test_route_report_disagreeing_with_metrics_fails(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    assert "disagrees" in refused(tmp_path, timing, route=route_files(tmp_path, drc=0, listed=True))
    assert "disagrees" in refused(tmp_path, timing, route=route_files(tmp_path, drc=2, listed=False))


def test_garbled_route_metrics_fail(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    assert "not JSON" in refused(tmp_path, timing, route=route_files(tmp_path, metrics='{"detailedroute__route'))
    assert "not a count" in refused(tmp_path, timing, route=route_files(tmp_path, metrics='{"detailedroute__route__net": 18}'))
    text = '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}'
    assert "not a count" in refused(tmp_path, timing, route=route_files(tmp_path, metrics=text))


def test_missing_route_report_fails(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    route = route_files(tmp_path)
    (tmp_path / "5_route_drc.rpt").unlink()
    assert "cannot read" in refused(tmp_path, timing, route=route)


def test_garbled_klayout_report_fails(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    truncated = LYRDB.format(items=ITEM)[:200]
    assert "not a report database" in refused(tmp_path, timing, klayout=klayout_file(tmp_path, text=truncated))
    empty_deck = "<report-database><categories/><items/></report-database>"
    assert "did not run" in refused(tmp_path, timing, klayout=klayout_file(tmp_path, text=empty_deck))


def test_missing_klayout_report_fails(tmp_path):
    timing = [("slow", timing_report(tmp_path / "slow.rpt", clean_slack()))]
    assert "cannot read" in refused(tmp_path, timing, klayout=["--klayout", tmp_path / "absent.lyrdb"])
