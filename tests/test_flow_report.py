import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "flow" / "run.py"
specification = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_run)

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = CASES / "flow_route_three.log"


# DRC REPORT

def test_report_with_three_violations():
    assert flow_run.route_violations(CASES / "flow_drc_three.rpt", ROUTE_LOG) == 3


def test_clean_report_is_empty(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_run.route_violations(report, log) == 0


def test_garbled_report_fails():
    with pytest.raises(flow_run.FlowError, match="line 6"):
        flow_run.route_violations(CASES / "flow_drc_garbled.rpt", ROUTE_LOG)


def test_report_cut_inside_a_violation_fails():
    text = (CASES / "flow_drc_three.rpt").read_text()
    with pytest.raises(flow_run.FlowError, match="inside a violation"):
        flow_run.count_drc_report(text.rsplit("\tbbox", 1)[0])


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="missing DRC report"):
        flow_run.route_violations(tmp_path / "5_route_drc.rpt", ROUTE_LOG)


def test_empty_report_after_a_lost_run_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(flow_run.FlowError, match="router logged 3"):
        flow_run.route_violations(report, ROUTE_LOG)


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_run.FlowError, match="no router violation count"):
        flow_run.route_violations(CASES / "flow_drc_three.rpt", log)


# TIMING FIGURES

def test_timing_figures_keep_their_sign():
    figures = flow_run.sta_figures((CASES / "flow_sta_slow.log").read_text(), "slow")
    assert figures["setup_slack_slow_ns"] == pytest.approx(3.3452)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.0421)
    assert figures["electrical_violations_slow"] == 2
    assert figures["cells"] == 59


def test_untimed_corner_fails():
    text = (CASES / "flow_sta_slow.log").read_text().replace("3.3452", "1e+30")
    with pytest.raises(flow_run.FlowError, match="no timed path"):
        flow_run.sta_figures(text, "slow")


def test_missing_hold_figure_fails():
    lines = (CASES / "flow_sta_slow.log").read_text().splitlines()
    text = "\n".join(line for line in lines if "hold_slack" not in line)
    with pytest.raises(flow_run.FlowError, match="no hold_slack_slow_ns"):
        flow_run.sta_figures(text, "slow")
