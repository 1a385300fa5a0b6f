"""Slack and violation counts of the routed mode and trim decoder."""

import shutil
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

from botbuf import flow_report
from botbuf.flow_report import ReportError


def test_slack_of_a_met_path():
    assert flow_report.slack_ns(CASES / "flow_slow_setup/setup_slow.rpt", "setup", "slow") == pytest.approx(1.5)


def test_slack_of_a_violated_path_is_negative():
    assert flow_report.slack_ns(CASES / "flow_fast_setup/setup_fast.rpt", "setup", "fast") == pytest.approx(-0.25)


@pytest.mark.parametrize("case, setup, setup_corner, hold, hold_corner", [
    ("flow_slow_setup", 1.5, "slow", 0.3, "fast"),
    ("flow_fast_setup", -0.25, "fast", 0.3, "slow"),
])
def test_worst_slack_over_both_corners(case, setup, setup_corner, hold, hold_corner):
    assert flow_report.worst_slack_ns(CASES / case, "setup") == (pytest.approx(setup), setup_corner)
    assert flow_report.worst_slack_ns(CASES / case, "hold") == (pytest.approx(hold), hold_corner)


def test_report_of_the_wrong_check_or_corner_fails():
    with pytest.raises(ReportError, match="not a setup report"):
        flow_report.slack_ns(CASES / "flow_slow_setup/hold_slow.rpt", "setup", "slow")
    with pytest.raises(ReportError, match="not at the fast corner"):
        flow_report.slack_ns(CASES / "flow_slow_setup/setup_slow.rpt", "setup", "fast")


def test_report_without_a_path_fails():
    with pytest.raises(ReportError, match="no timed path"):
        flow_report.slack_ns(CASES / "flow_no_paths.rpt", "setup", "slow")


def test_report_with_a_garbled_slack_fails(tmp_path):
    text = (CASES / "flow_slow_setup/setup_slow.rpt").read_text().replace("1.5000   slack (MET)", "1.5O00   slack (MET)")
    (tmp_path / "setup_slow.rpt").write_text(text)
    with pytest.raises(ReportError, match="0 slack lines"):
        flow_report.slack_ns(tmp_path / "setup_slow.rpt", "setup", "slow")


def test_slack_whose_sign_disagrees_with_its_verdict_fails(tmp_path):
    text = (CASES / "flow_slow_setup/setup_slow.rpt").read_text().replace("1.5000   slack (MET)", "-1.5000   slack (MET)")
    (tmp_path / "setup_slow.rpt").write_text(text)
    with pytest.raises(ReportError, match="as MET"):
        flow_report.slack_ns(tmp_path / "setup_slow.rpt", "setup", "slow")


def test_missing_corner_report_fails(tmp_path):
    shutil.copytree(CASES / "flow_slow_setup", tmp_path / "final")
    (tmp_path / "final/hold_fast.rpt").unlink()
    with pytest.raises(ReportError, match="hold_fast.rpt is missing"):
        flow_report.worst_slack_ns(tmp_path / "final", "hold")


def test_drc_counts():
    assert flow_report.drc_count(CASES / "flow_drc_clean.rpt") == 0
    assert flow_report.drc_count(CASES / "flow_drc_three.rpt") == 3


def test_drc_report_with_a_foreign_line_fails():
    with pytest.raises(ReportError, match="line 4"):
        flow_report.drc_count(CASES / "flow_drc_garbled.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow_report.drc_count(tmp_path / "5_route_drc.rpt")


def test_violation_counts():
    counts = flow_report.violation_counts(CASES / "flow_violations_two_unrouted.rpt")
    assert counts == {"antenna violations": 1, "unrouted nets": 2}


@pytest.mark.parametrize("case, message", [
    ("flow_violations_miscounted.rpt", "lists 1 unrouted nets but counts 0"),
    ("flow_violations_no_unrouted.rpt", "no count of unrouted nets"),
])
def test_bad_violation_summary_fails(case, message):
    with pytest.raises(ReportError, match=message):
        flow_report.violation_counts(CASES / case)


def test_figures_add_every_violation(tmp_path):
    shutil.copytree(CASES / "flow_slow_setup", tmp_path / "final")
    shutil.copy(CASES / "flow_violations_two_unrouted.rpt", tmp_path / "final/violations.rpt")
    result = flow_report.figures(tmp_path / "final", CASES / "flow_drc_three.rpt")
    assert result == {"setup_slack_ns": pytest.approx(1.5), "hold_slack_ns": pytest.approx(0.3), "violations": 6}


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "botbuf.flow_report", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_figures():
    result = run_module(CASES / "flow_fast_setup", CASES / "flow_drc_clean.rpt")
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = -0.2500" in result.stdout
    assert "hold_slack_ns = 0.3000" in result.stdout
    assert "violations = 0" in result.stdout


def test_command_fails_without_its_reports(tmp_path):
    result = run_module(tmp_path, CASES / "flow_drc_clean.rpt")
    assert result.returncode != 0
    assert "= " not in result.stdout
