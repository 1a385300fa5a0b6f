"""Trim search measurement."""

import shutil

import pytest
from conftest import CASES, run_post

from botbuf import trim, wave


def figures(log="trim_search.log", table="trim_function.txt"):
    return trim.search_figures(CASES / log, CASES / table)


def test_residuals_of_a_search():
    result = figures()
    assert result["trim_code"] == -24
    assert result["residual_mv"] == pytest.approx(0.0375)
    assert result["residual_quiet_mv"] == pytest.approx(0.125)
    assert result["residual_cold_mv"] == pytest.approx(0.3125)
    assert result["residual_hot_mv"] == pytest.approx(0.25)
    assert result["untrimmed_mv"] == pytest.approx(2.5)


def test_untrimmed_drift_keeps_its_sign():
    result = figures()
    assert result["untrimmed_drift_cold_mv"] == pytest.approx(0.125)
    assert result["untrimmed_drift_hot_mv"] == pytest.approx(-0.125)


def test_worse_temperature_in_both_orders(tmp_path):
    assert figures()["residual_temp_mv"] == pytest.approx(0.3125)

    # Swap the two ends, so the hot residual is the larger
    text = (CASES / "trim_search.log").read_text()
    text = text.replace("vos_cold_mv = 0.3125", "vos_cold_mv = -0.25").replace("vos_hot_mv = -0.25", "vos_hot_mv = -0.3125")
    log = tmp_path / "run.log"
    log.write_text(text)
    result = trim.search_figures(log, CASES / "trim_function.txt")
    assert result["residual_temp_mv"] == pytest.approx(0.3125)
    assert result["residual_hot_mv"] == pytest.approx(0.3125)


def test_function_takes_the_worst_sample_late_and_early():
    # 0.1% at every sample and 0.5% at one, late or early; the 5% miss between samples does not count
    assert figures()["gain_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures(table="trim_function_early.txt")["gain_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures(table="trim_function_late.txt")["gain_error_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("log, table, message", [
    ("trim_search.log", "trim_function_dead.txt", "out of its window"),
    ("trim_search.log", "trim_function_awake_in_power_down.txt", "in power-down"),
    ("trim_search_unfinished.log", "trim_function.txt", "did not finish"),
    ("trim_search_garbled.log", "trim_function.txt", "not a number"),
    ("trim_search_half_code.log", "trim_function.txt", "whole number"),
])
def test_bad_run_fails(log, table, message):
    # A dead bias in the function run, out left up in power-down, a search that stopped, a garbled figure and a code between steps
    with pytest.raises(wave.WaveError, match=message):
        figures(log=log, table=table)


def test_post_script_prints_the_figures(tmp_path):
    shutil.copy(CASES / "trim_search.log", tmp_path / "run.log")
    shutil.copy(CASES / "trim_function.txt", tmp_path / "trim.txt")
    result = run_post("botbuf.trim", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "residual_mv = 0.0375" in result.stdout
    assert "residual_temp_mv = 0.3125" in result.stdout
    assert "gain_error_pct = 0.5000" in result.stdout


def test_post_script_without_its_table_fails(tmp_path):
    shutil.copy(CASES / "trim_search.log", tmp_path / "run.log")
    result = run_post("botbuf.trim", tmp_path)
    assert result.returncode != 0
    assert "Error: cannot read" in result.stdout
