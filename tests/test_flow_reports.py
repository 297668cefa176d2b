import json
from pathlib import Path

import pytest

from flow.run import FlowError, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def metrics(tmp_path, errors):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__net": 364, "detailedroute__route__drc_errors": errors}))
    return path


# ROUTING VIOLATIONS

def test_report_of_one_router_pass_counts_eleven(tmp_path):
    assert route_violations(CASES / "route_drc_11.rpt", metrics(tmp_path, 11)) == 11


def test_empty_report_of_a_clean_route_counts_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_violations(report, metrics(tmp_path, 0)) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "5_route_drc.rpt", metrics(tmp_path, 0))


def test_report_without_violation_lines_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short on Metal2 between _119_ and VSS\n")
    with pytest.raises(FlowError):
        route_violations(report, metrics(tmp_path, 0))


@pytest.mark.parametrize("errors", [0, 10, 12])
def test_count_that_disagrees_with_the_router_fails(tmp_path, errors):
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc_11.rpt", metrics(tmp_path, errors))


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__net": 364}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": 0.5}', "[0]"])
def test_missing_or_garbled_router_count_fails(tmp_path, text):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        route_violations(report, path)


def test_missing_router_metrics_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError):
        route_violations(report, tmp_path / "5_2_route.json")


# SLACK

def test_slow_corner_log_gives_its_hold_slack():
    assert worst_slack((CASES / "timing_slow.log").read_text()) == pytest.approx(0.2570)


@pytest.mark.parametrize("setup, hold, worst", [
    ("3.7998", "0.2570", 0.2570),
    ("0.2570", "3.7998", 0.2570),
    ("-0.5000", "0.1000", -0.5),
    ("0.1000", "-0.5000", -0.5),
])
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, worst):
    assert worst_slack(f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n") == pytest.approx(worst)
    assert worst_slack(f"hold_slack_ns = {hold}\nsetup_slack_ns = {setup}\n") == pytest.approx(worst)


@pytest.mark.parametrize("log", [
    "",
    "setup_slack_ns = 3.7998\n",
    "hold_slack_ns = 0.2570\n",
    "setup_slack_ns = 3.7998\nhold_slack_ns = n/a\n",
    "setup_slack_ns = 3.7998\nhold_slack_ns = 0.2570\nhold_slack_ns = 0.5\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.2570\n",
    "setup_slack_ns = 3.7998\nhold_slack_ns = inf\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.2570\n",
    "Error: timing.tcl, 3 cannot open '6_final.spef'.\n",
])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(FlowError):
        worst_slack(log)
