from pathlib import Path

import pytest

from scripts.flow import (CORNERS, FlowError, antenna_violations, figures, flow_time, leakage_nw,
                          route_violations, worst_slack)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_clean_route():
    assert route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0
    assert antenna_violations(case("route_clean.log")) == 0


def test_last_route_and_antenna_check_count():
    assert route_violations(case("route_repaired.log"), case("drc_two.rpt")) == 2
    assert antenna_violations(case("route_repaired.log")) == 1


@pytest.mark.parametrize("log, report", [
    ("", "drc_clean.rpt"),
    ("route_clean.log", "drc_two.rpt"),
    ("route_repaired.log", "drc_clean.rpt"),
])
def test_route_count_and_report_must_agree(log, report):
    with pytest.raises(FlowError):
        route_violations(case(log) if log else "", case(report))


@pytest.mark.parametrize("text", [
    "",
    case("route_clean.log").replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    case("route_repaired.log").replace("Found 1 net violations", "Found one net violations"),
])
def test_missing_or_garbled_antenna_check_fails(text):
    with pytest.raises(FlowError):
        antenna_violations(text)


def test_garbled_route_count_fails():
    with pytest.raises(FlowError):
        route_violations(case("route_clean.log").replace("violations = 0.", "violations = x."), "")


def test_worst_slack_of_every_path_group():
    assert worst_slack(case("setup_slow.rpt"), "setup") == pytest.approx(7.5293, abs=1e-9)
    assert worst_slack(case("hold_fast.rpt"), "hold") == pytest.approx(0.2500, abs=1e-9)
    assert worst_slack(case("hold_violated.rpt"), "hold") == pytest.approx(-0.0420, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    case("setup_none.rpt"),
    case("setup_slow.rpt").replace("7.5293   slack (MET)", "7.5293"),
    case("setup_slow.rpt").replace("7.5293   slack (MET)", "nan   slack (MET)"),
    case("setup_slow.rpt").replace("18.7777   slack (MET)", "INF   slack (MET)"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text, "setup")


def test_leakage_in_nanowatts():
    assert leakage_nw(case("power_fast.rpt")) == pytest.approx(0.4943376, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    case("power_fast.rpt").replace("Power (Watts)", "Power (mW)"),
    case("power_fast.rpt").replace("Leakage", "Static"),
    case("power_fast.rpt").replace("4.943376e-10", "-4.943376e-10"),
    case("power_fast.rpt").replace("4.943376e-10", "n/a"),
    case("power_fast.rpt") + case("power_fast.rpt").splitlines()[-2] + "\n",
])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(FlowError):
        leakage_nw(text)


@pytest.mark.parametrize("setup, hold, worst_setup, worst_hold", [
    ({"slow": 7.5, "fast": 9.0}, {"slow": 0.8, "fast": 0.25}, 7.5, 0.25),
    ({"slow": 9.0, "fast": 7.5}, {"slow": 0.25, "fast": 0.8}, 7.5, 0.25),
    ({"slow": -0.3, "fast": 0.1}, {"slow": 0.1, "fast": -0.2}, -0.3, -0.2),
])
def test_worst_of_both_corners(setup, hold, worst_setup, worst_hold):
    found = figures(setup, hold, 0.49)
    assert found["setup_slack_ns"] == worst_setup
    assert found["hold_slack_ns"] == worst_hold
    assert found["leakage_nw"] == 0.49
    for corner in CORNERS:
        assert found[f"setup_slack_{corner}_ns"] == setup[corner]
        assert found[f"hold_slack_{corner}_ns"] == hold[corner]


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        figures({"slow": 7.5}, {"slow": 0.8, "fast": 0.25}, 0.49)
    with pytest.raises(FlowError):
        figures({"slow": 7.5, "fast": 9.0}, {"fast": 0.25}, 0.49)


def test_flow_time():
    wall, cpu = flow_time(case("time.txt"))
    assert wall == pytest.approx(50.93)
    assert cpu == pytest.approx(61.59)


@pytest.mark.parametrize("text", ["", "50.93 51.91", "50.93 51.91 x", "Command exited with non-zero status 2\n1 2 3"])
def test_garbled_time_fails(text):
    with pytest.raises(FlowError):
        flow_time(text)
