"""Routed-logic figures from the flow's reports."""

import os
import shutil

import pytest

from tacmir.flow import FlowError, figures, read, route_violations, total_power_mw, worst_slack

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    path = os.path.join(CASES, name)
    return read(path), path


def test_known_run():
    values = figures(os.path.join(CASES, "run"))
    assert values["slack_slow_ns"] == pytest.approx(0.1615)
    assert values["slack_fast_ns"] == pytest.approx(0.0861)
    assert values["route_violations"] == 0
    assert values["power_mw"] == pytest.approx(0.1387081)


def test_worst_of_setup_and_hold():
    assert worst_slack("worst slack max 2.5\nworst slack min -0.125\n", "text") == pytest.approx(-0.125)


def test_route_count():
    assert route_violations(*case("route_three.json")) == 3


def test_missing_hold_line_fails():
    with pytest.raises(FlowError, match="no 'worst slack min' line"):
        worst_slack(*case("slack_no_hold.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="'0.16.15' is not a number"):
        worst_slack(*case("slack_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="'INF' is not a number"):
        worst_slack(*case("slack_unconstrained.rpt"))


def test_missing_power_total_fails():
    with pytest.raises(FlowError, match="0 'Total' rows"):
        total_power_mw(*case("power_no_total.rpt"))


def test_garbled_power_fails():
    with pytest.raises(FlowError, match="'9.449867e-0S' is not a number"):
        total_power_mw(*case("power_garbled.rpt"))


def test_missing_route_count_fails():
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        route_violations(*case("route_no_count.json"))


def test_garbled_route_count_fails():
    with pytest.raises(FlowError, match="'O', not a count"):
        route_violations(*case("route_garbled.json"))


def test_missing_report_fails(tmp_path):
    # Copy the known run without its fast-corner report
    shutil.copytree(os.path.join(CASES, "run"), tmp_path / "run")
    os.remove(tmp_path / "run" / "figures" / "fast.rpt")
    with pytest.raises(FlowError, match="missing report .*fast.rpt"):
        figures(str(tmp_path / "run"))
