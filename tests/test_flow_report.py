"""Flow report tests"""

import pathlib

import pytest

from ledtrim import flow_report
from ledtrim.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
ROUTE = CASES / "flow_route_metrics.json"
FINAL = CASES / "flow_final_metrics.json"
CORNERS = ("slow", "fast")


def slacks(check, slow, fast):
    return {f"finish__timing__{check}__ws__corner:slow": slow,
            f"finish__timing__{check}__ws__corner:fast": fast,
            f"finish__timing__{check}__ws": min(slow, fast)}


# Known answer from a run

def test_figures_of_a_run():
    found, failed = flow_report.figures(ROUTE, FINAL, CORNERS)
    assert failed == {}
    assert list(found) == ["route_violations", "setup_slack_ns", "hold_slack_ns"]
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(58.1764, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.0966, abs=1e-4)


def test_route_count_is_the_last_not_the_first_iteration():
    metrics = flow_report.read_metrics(ROUTE)
    assert metrics["detailedroute__route__drc_errors__iter:0"] > 0
    assert flow_report.route_violations(metrics) == 0


# Worst corner

@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(corners):
    metrics = {**slacks("setup", 2.5, 3.1), **slacks("hold", 0.31, -0.12)}
    assert flow_report.worst_slack(metrics, "setup", corners) == pytest.approx(2.5)
    assert flow_report.worst_slack(metrics, "hold", corners) == pytest.approx(-0.12)


@pytest.mark.parametrize("slow, fast", [(-0.4, 0.2), (0.2, -0.4)])
def test_worst_corner_with_either_corner_failing(slow, fast):
    assert flow_report.worst_slack(slacks("setup", slow, fast), "setup", CORNERS) == pytest.approx(-0.4)


def test_corners_against_the_flow_worst():
    metrics = slacks("setup", 2.5, 3.1)
    metrics["finish__timing__setup__ws"] = 1.0
    with pytest.raises(MeasureError):
        flow_report.worst_slack(metrics, "setup", CORNERS)


# Bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow_report.read_metrics(tmp_path / "6_report.json")
    found, failed = flow_report.figures(tmp_path / "5_2_route.json", tmp_path / "6_report.json", CORNERS)
    assert found == {}
    assert set(failed) == {"route_violations", "setup_slack_ns", "hold_slack_ns"}


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        flow_report.read_metrics(CASES / "flow_metrics_garbled.json")
    found, failed = flow_report.figures(ROUTE, CASES / "flow_metrics_garbled.json", CORNERS)
    assert found == {"route_violations": 0}
    assert set(failed) == {"setup_slack_ns", "hold_slack_ns"}


@pytest.mark.parametrize("value", ["N/A", None, True, float("nan"), [1.0]])
def test_unreadable_slack_fails(value):
    metrics = slacks("hold", 0.1, 0.2)
    metrics["finish__timing__hold__ws__corner:fast"] = value
    with pytest.raises(MeasureError):
        flow_report.worst_slack(metrics, "hold", CORNERS)


def test_missing_corner_fails():
    metrics = slacks("setup", 2.5, 3.1)
    del metrics["finish__timing__setup__ws__corner:fast"]
    with pytest.raises(MeasureError):
        flow_report.worst_slack(metrics, "setup", CORNERS)
    with pytest.raises(MeasureError):
        flow_report.worst_slack(slacks("setup", 2.5, 3.1), "setup", ())


@pytest.mark.parametrize("value", [-1, 2.5, "7"])
def test_route_count_must_be_a_count(value):
    with pytest.raises(MeasureError):
        flow_report.route_violations({"detailedroute__route__drc_errors": value})
