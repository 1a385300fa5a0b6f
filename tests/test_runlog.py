"""Figures read from bench logs."""

import pytest
from conftest import CASES

from botbuf import runlog


def test_post_script_figures():
    figures = runlog.figures([CASES / "runlog_settle.txt"], ["rise_ns", "fall_ns"])
    assert figures == {"rise_ns": pytest.approx(103.7993), "fall_ns": pytest.approx(108.8278)}


def test_figures_over_two_logs():
    logs = [CASES / "runlog_mode_change.txt", CASES / "runlog_settle.txt"]
    figures = runlog.figures(logs, ["fall_ns", "recovery_quiet_us"])
    assert figures["fall_ns"] == pytest.approx(108.8278)
    assert figures["recovery_quiet_us"] == pytest.approx(0.290631)


def test_measure_with_its_position():
    # A meas max line carries "at=" after its value, and kick_quiet must not match kick_quiet_mv
    figures = runlog.figures([CASES / "runlog_mode_change.txt"], ["kick_quiet", "kick_quiet_mv", "exit_quiet"])
    assert figures["kick_quiet"] == pytest.approx(0.3810563)
    assert figures["kick_quiet_mv"] == pytest.approx(381.056)
    assert figures["exit_quiet"] == pytest.approx(1.291131e-6)


def test_missing_figure_is_refused():
    with pytest.raises(runlog.RunLogError, match="0 times"):
        runlog.figures([CASES / "runlog_mode_change.txt"], ["recovery_quiet_us", "pm_deg"])


def test_repeated_figure_is_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 74.4\npm_deg = 71.2\n")
    with pytest.raises(runlog.RunLogError, match="2 times"):
        runlog.figures([log], ["pm_deg"])


@pytest.mark.parametrize("value", ["x74.4", "nan", "inf", "74.4.1"])
def test_garbled_figure_is_refused(tmp_path, value):
    log = tmp_path / "run.log"
    log.write_text(f"pm_deg = {value}\n")
    with pytest.raises(runlog.RunLogError):
        runlog.figures([log], ["pm_deg"])


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(runlog.RunLogError, match="cannot read"):
        runlog.figures([tmp_path / "run.log"], ["pm_deg"])
