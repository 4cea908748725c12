# ==============================================================================
# test_flowreports.py   Figures read from the logic flow's reports
# ==============================================================================
from pathlib import Path

import pytest

from luarin import flowreports

CASES = Path(__file__).parent / "cases" / "flow"


def test_corner_report_of_a_met_run():
    s = flowreports.corner_slacks((CASES / "corners_met.rpt").read_text())
    assert s[("setup_slack_ns", "slow")] == pytest.approx(1.6864)
    assert flowreports.worst(s, "setup_slack_ns") == (pytest.approx(1.6864), "slow")
    assert flowreports.worst(s, "hold_slack_ns") == (pytest.approx(0.0066), "fast")


def test_negative_slack_is_read_with_its_sign():
    text = (CASES / "corners_met.rpt").read_text().replace("hold_slack_ns fast = 0.0066",
                                                          "hold_slack_ns fast = -0.1250")
    s = flowreports.corner_slacks(text)
    assert flowreports.worst(s, "hold_slack_ns") == (pytest.approx(-0.125), "fast")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("setup_slack_ns fast = 1.9134\n", ""),          # a check missing at a corner
    lambda t: t + "setup_slack_ns fast = 1.0\n",                         # given twice
    lambda t: t + "Error: no setup path\n",                              # a line not understood
    lambda t: t.replace("1.9134", "nan"),                                # not a number
    lambda t: "",                                                        # empty
])
def test_corner_report_not_understood_fails(edit):
    with pytest.raises(flowreports.ReportError):
        flowreports.corner_slacks(edit((CASES / "corners_met.rpt").read_text()))


def test_route_violations_last_count_and_report_agree():
    log = (CASES / "route_tail.log").read_text()
    assert flowreports.route_violations(log, (CASES / "route_drc_two.rpt").read_text()) == 2
    clean = log.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flowreports.route_violations(clean, "") == 0


def test_route_violations_disagreeing_or_missing_fail():
    log = (CASES / "route_tail.log").read_text()
    with pytest.raises(flowreports.ReportError):
        flowreports.route_violations(log, "")
    with pytest.raises(flowreports.ReportError):
        flowreports.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_area_and_cells_of_the_final_report():
    text = (CASES / "report_tail.log").read_text()
    assert flowreports.design_area(text) == (162.0, 46.0)
    rows = flowreports.cell_usage(text)
    assert rows["Total"] == (3255, 352.11)
    assert flowreports.logic_cells(rows) == 3255 - 1824 - 138
    with pytest.raises(flowreports.ReportError):
        flowreports.design_area("Design area unknown\n")
