"""Tests of the flow script's figures on report extracts."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def figures(timing, route):
    run = subprocess.run(
        ["tclsh", str(ROOT / "flow" / "flow.tcl"), "figures", str(CASES / timing), str(CASES / route)],
        capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout, run.stderr


def parsed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(value)
    return values


def test_met_run():
    code, stdout, stderr = figures("met_timing.rpt", "met_route.log")
    assert code == 0, stderr
    # setup is worst at the slow corner and hold at the fast one, each in another path group
    assert parsed(stdout) == {"period_ns": 8.0, "router_violations": 0,
                              "setup_slack_ns": 0.597, "hold_slack_ns": 0.192}


@pytest.mark.parametrize("timing", ["failing_timing.rpt", "swapped_timing.rpt"])
def test_failing_run(timing):
    code, stdout, stderr = figures(timing, "failing_route.log")
    assert code == 0, stderr
    # setup is worst at the fast corner and hold at the slow one; the router's last count wins
    assert parsed(stdout) == {"period_ns": 10.0, "router_violations": 3,
                              "setup_slack_ns": -0.25, "hold_slack_ns": -0.031}


@pytest.mark.parametrize("timing, message", [
    ("garbled_slack.rpt", "unreadable slack"),
    ("inf_slack.rpt", "unreadable slack"),
    ("no_paths.rpt", "unparsed line: No paths found."),
    ("truncated_timing.rpt", "no hold slack at the fast corner"),
    ("underated_timing.rpt", "not derated by 5 %"),
    ("wrong_derate.rpt", "not derated by 5 %"),
    ("no_clock.rpt", "no period for clk_div"),
    ("missing_timing.rpt", "no report"),
])
def test_bad_timing_report(timing, message):
    code, stdout, stderr = figures(timing, "met_route.log")
    assert code != 0
    assert stdout == ""
    assert message in stderr


@pytest.mark.parametrize("route, message", [
    ("unfinished_route.log", "did not complete after its last count"),
    ("garbled_route.log", "unparsed line"),
    ("no_count_route.log", "no violation count"),
    ("missing_route.log", "no report"),
])
def test_bad_route_log(route, message):
    code, stdout, stderr = figures("met_timing.rpt", route)
    assert code != 0
    assert stdout == ""
    assert message in stderr
