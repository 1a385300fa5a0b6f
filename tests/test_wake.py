"""Wake-up measurement."""

import math

import pytest
from conftest import CASES, run_post

from botbuf import wake, wave


def test_out_sets_the_wake_time():
    # out with tau = 0.5 us enters 0.1% at 0.5 ln(1000) us, after nr's 1% at 0.2 ln(100) us
    figures = wake.figures(CASES / "wake_out_last.txt")
    assert figures["wake_us"] == pytest.approx(0.5 * math.log(1000), abs=0.02)


def test_bias_sets_the_wake_time():
    # nr with tau = 1 us enters 1% at ln(100) us, after out's 0.1% at 0.3 ln(1000) us
    figures = wake.figures(CASES / "wake_bias_last.txt")
    assert figures["wake_us"] == pytest.approx(math.log(100), abs=0.02)


def test_powered_down_current_is_a_time_mean():
    assert wake.figures(CASES / "wake_out_last.txt")["pd_supply_ua"] == pytest.approx(0.3, rel=1e-6)
    assert wake.figures(CASES / "wake_rising_current.txt")["pd_supply_ua"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("name", ["wake_dead.txt", "wake_injector_on.txt", "wake_out_stuck.txt"])
def test_buffer_that_has_not_woken_fails_the_limit(name):
    assert wake.figures(CASES / name)["wake_us"] == pytest.approx(20, abs=0.001)


def test_short_run_is_refused():
    with pytest.raises(wave.WaveError):
        wake.figures(CASES / "wake_short.txt")


@pytest.mark.parametrize("text", [
    "",
    "time supply input output supply_current nr injector_vgs nr_lo\n0 1.8 0.55 1.1 3e-4 0.075 -0.68 0.06\n"
    "3.5e-5 1.8 0.55 1.1 3e-4 0.075 -0.68 0.06\n",
    "time supply input output supply_current nr injector_vgs nr_lo nr_hi\n"
    "0 1.8 0.55 1.1 3e-4 0.075 -0.68 0.06 0.09\n"
    "1.5e-5 1.8 0.55 0 garbage 0 0 0.06 0.09\n"
    "3.5e-5 1.8 0.55 1.1 3e-4 0.075 -0.68 0.06 0.09\n",
    "time supply input output supply_current nr injector_vgs nr_lo nr_hi\n"
    "0 1.8 0.55 1.1 3e-4 0.075 -0.68 0.09 0.06\n"
    "3.5e-5 1.8 0.55 1.1 3e-4 0.075 -0.68 0.09 0.06\n",
])
def test_bad_tables_are_refused(tmp_path, text):
    (tmp_path / "wake.txt").write_text(text)
    with pytest.raises(wave.WaveError):
        wake.figures(tmp_path / "wake.txt")


def test_post_prints_the_figures(tmp_path):
    (tmp_path / "wake.txt").write_text((CASES / "wake_out_last.txt").read_text())
    result = run_post("botbuf.wake", tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "pd_supply_ua = 0.3000" in lines
    wake_lines = [line for line in lines if line.startswith("wake_us = ")]
    assert len(wake_lines) == 1
    assert float(wake_lines[0].split("=")[1]) == pytest.approx(0.5 * math.log(1000), abs=0.02)


def test_post_fails_without_a_table(tmp_path):
    result = run_post("botbuf.wake", tmp_path)
    assert result.returncode != 0
    assert "Error:" in result.stdout
