"""Flow bench report parsing tests"""

from pathlib import Path

import pytest

from riolock import bench_flow
from riolock.bench_flow import ReportError

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_route_has_no_violations():
    assert bench_flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_route_violations_counted():
    assert bench_flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(ReportError, match="lists 2 violations"):
        bench_flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_clean.log")


def test_missing_drc_report_fails():
    with pytest.raises(ReportError, match="missing"):
        bench_flow.route_violations(CASES / "absent.txt", CASES / "flow_route_clean.log")


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unreadable line"):
        bench_flow.route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_route_two.log")


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        bench_flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_nocount.log")


def test_slack_read():
    figures = bench_flow.sta_figures((CASES / "flow_sta.txt").read_text(), ["setup_slack_s", "hold_slack_s"])
    assert figures["setup_slack_s"] == pytest.approx(19.24e-12, rel=1e-3)
    assert figures["hold_slack_s"] == pytest.approx(84.57e-12, rel=1e-3)


def test_unclocked_design_fails():
    # OpenSTA gives 1e30 when no path is timed, which must never read as a large slack
    with pytest.raises(ReportError, match="no finite value"):
        bench_flow.sta_figures((CASES / "flow_sta_unclocked.txt").read_text(), ["setup_slack_s"])


def test_missing_slack_fails():
    with pytest.raises(ReportError, match="printed no hold_slack_s"):
        bench_flow.sta_figures((CASES / "flow_sta_missing.txt").read_text(), ["setup_slack_s", "hold_slack_s"])


def test_repeated_figure_fails():
    text = (CASES / "flow_sta.txt").read_text() * 2
    with pytest.raises(ReportError, match="twice"):
        bench_flow.sta_figures(text, ["setup_slack_s"])


def test_power_read():
    assert bench_flow.power_mw(CASES / "flow_power.rpt") == pytest.approx(0.0263)


def test_power_not_a_number_fails():
    with pytest.raises(ReportError, match="no finite value"):
        bench_flow.power_mw(CASES / "flow_power_nan.rpt")


def test_missing_power_report_fails():
    with pytest.raises(ReportError, match="missing"):
        bench_flow.power_mw(CASES / "absent.txt")


def test_empty_power_report_fails():
    with pytest.raises(ReportError, match="0 Total rows"):
        bench_flow.power_mw(CASES / "empty.txt")


def test_session_without_routed_design_fails(tmp_path):
    with pytest.raises(ReportError, match="6_final.v is missing"):
        bench_flow.sta_session("slow", "slow", bench_flow.TIMING, tmp_path, tmp_path)
