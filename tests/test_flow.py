from pathlib import Path

import pytest

from pamvcocolumn import flow
from pamvcocolumn.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_worst_slacks_known_answer():
    assert flow.worst_slacks(case("flow_slack_slow.rpt")) == {"max": 0.412, "min": 0.031}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_either_order(order):
    slacks = {"slow": flow.worst_slacks(case("flow_slack_slow.rpt")),
              "fast": flow.worst_slacks(case("flow_slack_fast.rpt"))}
    figures = {}
    for corner in order:
        figures[f"setup_slack_ns_{corner}"] = slacks[corner]["max"]
        figures[f"hold_slack_ns_{corner}"] = slacks[corner]["min"]
    assert flow.worst_of_corners(figures) == {"setup_slack_ns": 0.412, "hold_slack_ns": -0.02}


def test_latest_clock_arrival_takes_the_latest_edge():
    assert flow.latest_clock_arrival(case("flow_latency.rpt")) == pytest.approx(1.1913)


def test_strobe_delay_counts_from_the_launching_clock_pin():
    assert flow.launch_to_output(case("flow_strobe.json")) == pytest.approx(0.4252)


def test_total_power_known_answer():
    power = flow.total_power(case("flow_power.rpt"))
    assert power["total"] * 1e6 == pytest.approx(281.8991)
    assert power["leakage"] * 1e6 == pytest.approx(0.226039)


def test_route_violations_count_the_last_pass_and_the_antenna_nets():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3
    assert flow.route_violations(case("flow_route.log").replace("= 2.", "= 0."), "") == 1


def test_route_violations_that_disagree_or_lack_a_check_fail():
    with pytest.raises(MeasurementError):
        flow.route_violations(case("flow_route.log"), "")
    no_antenna = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(MeasurementError):
        flow.route_violations(no_antenna, case("flow_route_drc.rpt"))
    with pytest.raises(MeasurementError):
        flow.route_violations("", "")


def test_garbled_reports_fail():
    with pytest.raises(MeasurementError):
        flow.worst_slacks(case("flow_slack_garbled.rpt"))
    with pytest.raises(MeasurementError):
        flow.worst_slacks("worst slack max 0.4\n")
    with pytest.raises(MeasurementError):
        flow.total_power(case("flow_power_no_total.rpt"))
    with pytest.raises(MeasurementError):
        flow.total_power(case("flow_power.rpt").replace("Clock ", "Clock x "))
    with pytest.raises(MeasurementError):
        flow.launch_to_output(case("flow_strobe_truncated.json"))
    with pytest.raises(MeasurementError):
        flow.latest_clock_arrival(case("flow_latency.rpt") + "garbled\n")
    with pytest.raises(MeasurementError):
        flow.latest_clock_arrival("")
    with pytest.raises(MeasurementError):
        flow.check_setup("Warning: There is 1 unclocked register/latch pin.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow.timing_figures(tmp_path / "slow", "slow")


def test_flow_without_its_install_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([]) == 1
    assert flow.main(["nokit"]) == 2
