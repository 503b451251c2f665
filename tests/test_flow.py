# ------------------------------------------------------------------
# test_flow.py  report reading of the flow command
# ------------------------------------------------------------------

import pathlib

import pytest

from umbcsa import flow, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def test_slacks_in_ns_with_their_sign():
    assert flow.slacks(text("timing_slow.log")) == pytest.approx({"setup": 76.3031, "hold": 0.5157}, rel=1e-9)
    assert flow.slacks(text("timing_negative.log")) == pytest.approx({"setup": 12.5, "hold": -0.0123}, rel=1e-9)


def test_slacks_of_a_report_in_ps_are_given_in_ns():
    assert flow.slacks(text("timing_ps.log")) == pytest.approx({"setup": 2.5, "hold": 0.045}, rel=1e-9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_the_corners_in_either_order(order):
    found = {corner: flow.slacks(text(f"timing_{corner}.log")) for corner in order}
    assert flow.worst({corner: found[corner]["setup"] for corner in order}) == pytest.approx(76.3031, rel=1e-9)
    assert flow.worst({corner: found[corner]["hold"] for corner in order}) == pytest.approx(0.111, rel=1e-9)


def test_worst_of_no_corner_fails():
    with pytest.raises(measure.MeasureError):
        flow.worst({})


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_infinite.log", "timing_no_unit.log", "timing_unconstrained.log"])
def test_slacks_fail_on_a_missing_or_garbled_report(name):
    with pytest.raises(measure.MeasureError):
        flow.slacks(text(name))


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [("route.json", 0), ("route_left.json", 7)])
def test_route_violations_are_the_final_count(name, expected):
    assert flow.route_violations(text(name)) == expected


@pytest.mark.parametrize("name", ["route_garbled.json", "route_missing.json", "route_truncated.json", "route_repeated.json"])
def test_route_violations_fail_on_a_missing_or_garbled_metric(name):
    with pytest.raises(measure.MeasureError):
        flow.route_violations(text(name))


# ------------------------------------------------------------------
# Design and power
# ------------------------------------------------------------------

def test_design_figures():
    assert flow.design_figures(text("final.json")) == pytest.approx(
        {"cells": 244, "cell_area_um2": 1810.49, "core_area_um2": 4817.12}, rel=1e-9)


def test_design_figures_fail_without_the_cell_area():
    with pytest.raises(measure.MeasureError):
        flow.design_figures(text("final_no_area.json"))


def test_flow_power_at_each_corner_in_uw():
    assert flow.corner_power(text("finish.rpt"), ["slow", "fast"]) == pytest.approx({"slow": 30.1, "fast": 42.5}, rel=1e-9)


def test_flow_power_fails_on_a_missing_corner():
    with pytest.raises(measure.MeasureError):
        flow.corner_power(text("finish_slow_only.rpt"), ["slow", "fast"])


def test_idle_power_in_uw():
    assert flow.power_total(text("timing_slow.log")) == pytest.approx(15.9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        flow.power_total(text("timing_ps.log"))


# ------------------------------------------------------------------
# Settings and runs
# ------------------------------------------------------------------

def test_make_variables_fail_on_an_empty_value():
    values = flow.make_variables(text("variables.log"), ["CORNERS", "RESULTS_DIR"])
    assert values["CORNERS"].split() == ["slow", "fast"]
    with pytest.raises(measure.MeasureError):
        flow.make_variables(text("variables.log"), ["CORNERS", "LOG_DIR"])


def test_command_fails_without_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1
    assert not any(tmp_path.iterdir())
