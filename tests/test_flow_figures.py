"""Known-answer tests of the sequencer flow's figures."""
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")
CASES = os.path.join(HERE, "cases", "flow")
spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run(drc, route_log, slow, fast):
    paths = [os.path.join(CASES, name) for name in (drc, route_log, slow, fast)]
    return subprocess.run(
        [sys.executable, SCRIPT, "--drc", paths[0], "--route-log", paths[1], "--slow", paths[2], "--fast", paths[3]],
        capture_output=True, text=True)


def test_violations_are_counted_from_the_report():
    assert figures.route_violations(case("drc_three.rpt"), case("route_three.log")) == 3
    assert figures.route_violations(case("drc_empty.rpt"), case("route_zero.log")) == 0


def test_report_and_log_must_agree():
    with pytest.raises(ValueError):
        figures.route_violations(case("drc_empty.rpt"), case("route_three.log"))
    with pytest.raises(ValueError):
        figures.route_violations(case("drc_three.rpt"), case("route_zero.log"))


def test_garbled_report_or_log_fails():
    with pytest.raises(ValueError):
        figures.route_violations(case("drc_garbled.rpt"), case("route_three.log"))
    with pytest.raises(ValueError):
        figures.route_violations(case("drc_empty.rpt"), case("route_stopped.log"))


def test_worst_slack_is_the_smaller_in_either_order():
    assert figures.worst_slack(case("slack_hold_worse.log")) == pytest.approx(0.5118)
    assert figures.worst_slack(case("slack_setup_worse.log")) == pytest.approx(-0.25)
    assert figures.slacks(case("slack_hold_worse.log")) == {"setup": 14.5016, "hold": 0.5118}


@pytest.mark.parametrize("name", ["slack_no_hold.log", "slack_garbled.log", "slack_infinite.log", "drc_empty.rpt"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(ValueError):
        figures.slacks(case(name))


def test_script_prints_the_three_figures():
    result = run("drc_three.rpt", "route_three.log", "slack_setup_worse.log", "slack_hold_worse.log")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == ["route_violations = 3", "slack_slow_ns = -0.2500", "slack_fast_ns = 0.5118"]


def test_script_fails_on_a_missing_report_and_prints_no_figure():
    result = run("drc_absent.rpt", "route_zero.log", "slack_hold_worse.log", "slack_hold_worse.log")
    assert result.returncode != 0
    assert " = " not in result.stdout
    result = run("drc_empty.rpt", "route_zero.log", "slack_hold_worse.log", "slack_no_hold.log")
    assert result.returncode != 0
    assert " = " not in result.stdout
