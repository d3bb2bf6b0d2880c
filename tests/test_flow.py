# ==============================================================================
# test_flow.py  report readers of the flow script
# ==============================================================================

from pathlib import Path

import pytest

from flow.run import (
    FlowError,
    design_summary,
    read_text,
    route_violations,
    total_power_mw,
    worst_corner,
    worst_slack,
)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------

def test_route_violations_clean_takes_the_last_count():
    assert route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0


def test_route_violations_counted():
    assert route_violations(case("route_three.log"), case("drc_three.rpt")) == 3


def test_route_violations_garbled_log():
    with pytest.raises(FlowError):
        route_violations(case("route_garbled.log"), case("drc_clean.rpt"))


def test_route_violations_log_and_report_disagree():
    with pytest.raises(FlowError):
        route_violations(case("route_clean.log"), case("drc_three.rpt"))


def test_missing_report():
    with pytest.raises(FlowError):
        read_text(CASES / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worst_slack_known():
    text = case("sta_slack.txt")
    assert worst_slack(text, "max") == pytest.approx(1.14)
    assert worst_slack(text, "min") == pytest.approx(0.22)


@pytest.mark.parametrize("name", ["sta_slack_garbled.txt", "sta_slack_unconstrained.txt"])
def test_worst_slack_unreadable(name):
    with pytest.raises(FlowError):
        worst_slack(case(name), "max")


def test_worst_slack_missing_check():
    with pytest.raises(FlowError):
        worst_slack(case("sta_slack_no_hold.txt"), "min")


@pytest.mark.parametrize("slacks", [{"slow": -0.05, "fast": 0.31}, {"fast": 0.31, "slow": -0.05}])
def test_worst_corner_slow(slacks):
    assert worst_corner(slacks) == ("slow", -0.05)


@pytest.mark.parametrize("slacks", [{"slow": 1.14, "fast": 0.12}, {"fast": 0.12, "slow": 1.14}])
def test_worst_corner_fast(slacks):
    assert worst_corner(slacks) == ("fast", 0.12)


def test_worst_corner_none():
    with pytest.raises(FlowError):
        worst_corner({})


# ------------------------------------------------------------------------------
# Power and size
# ------------------------------------------------------------------------------

def test_total_power_in_mw():
    assert total_power_mw(case("power_typical.rpt")) == pytest.approx(3.41)


@pytest.mark.parametrize("name", ["power_truncated.rpt", "power_garbled.rpt"])
def test_total_power_unreadable(name):
    with pytest.raises(FlowError):
        total_power_mw(case(name))


def test_design_summary():
    assert design_summary(case("final_report.log")) == (15789.0, 47.0, 1598)


def test_design_summary_without_area():
    with pytest.raises(FlowError):
        design_summary(case("route_clean.log"))
