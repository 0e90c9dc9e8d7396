# ============================================================================
# test_flow_reports.py   Slack and route violations of the SAR controller flow
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from flow_reports import ReportError, route_violations, worst_slacks

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "meas" / "flow_reports.py"


def case(name):
    return (CASES / name).read_text()


def run(*names):
    arguments = [str(CASES / name) for name in names]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------

def test_worst_of_each_check_over_both_corners():
    # setup is worst at slow (0.669 against 1.679), hold at fast (0.280 against 0.943)
    assert worst_slacks(case("flow_corners.rpt")) == pytest.approx((0.669, 0.280), abs=1e-9)


def test_order_of_corners_does_not_matter():
    assert worst_slacks(case("flow_corners_fast_first.rpt")) == pytest.approx((0.669, 0.280), abs=1e-9)


def test_negative_slack_stays_negative():
    assert worst_slacks(case("flow_corners_violated.rpt")) == pytest.approx((-0.213, -0.041), abs=1e-9)


def test_missing_section_fails():
    with pytest.raises(ReportError, match="min fast is missing"):
        worst_slacks(case("flow_corners_missing.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="0.2.80"):
        worst_slacks(case("flow_corners_garbled.rpt"))


def test_section_without_paths_fails():
    text = case("flow_corners.rpt").replace("0.280 (MET)", "").replace("39.762 (MET)", "")
    with pytest.raises(ReportError, match="min fast lists no path"):
        worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(ReportError, match="missing"):
        worst_slacks("")


# ----------------------------------------------------------------------------
# route violations
# ----------------------------------------------------------------------------

def test_final_count_is_read_not_an_iteration():
    assert route_violations(case("flow_route.json")) == 0
    assert route_violations(case("flow_route_violations.json")) == 3


def test_missing_route_metric_fails():
    with pytest.raises(ReportError, match="0 times"):
        route_violations(case("flow_route_missing.json"))


def test_garbled_route_metric_fails():
    text = case("flow_route.json").replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0x"')
    with pytest.raises(ReportError, match="not a count"):
        route_violations(text)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_prints_three_figures():
    result = run("flow_corners_violated.rpt", "flow_route_violations.json")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "setup_slack_ns = -0.213",
        "hold_slack_ns = -0.041",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("names", [
    ("flow_corners_missing.rpt", "flow_route.json"),
    ("flow_corners_garbled.rpt", "flow_route.json"),
    ("flow_corners.rpt", "flow_route_missing.json"),
    ("flow_corners.rpt", "no_such_file.json"),
])
def test_failure_exits_with_one_line(names):
    result = run(*names)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
