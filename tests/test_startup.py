"""Bias start-up measurement."""

import math

import pytest
from conftest import CASES, run_post

from botbuf import startup, wave


def test_exponential_settling_time():
    # 1 - exp(-t/tau) from the ramp's end, tau = 1 us, enters the 1% band at tau ln(100)
    assert startup.bias_us(CASES / "startup_exponential.txt") == pytest.approx(math.log(100), abs=0.02)


def test_overshoot_takes_the_last_exit():
    # The overshoot leaves the band at 11.07 us, the later dip re-enters it at 15.9 us
    assert startup.bias_us(CASES / "startup_overshoot.txt") == pytest.approx(5.9, abs=1e-6)


def test_core_settled_before_the_ramp_ends():
    assert startup.bias_us(CASES / "startup_flat.txt") == 0


def test_dead_core_fails_the_limit():
    assert startup.bias_us(CASES / "startup_dead.txt") == pytest.approx(50)


def test_conducting_injector_fails_the_limit():
    assert startup.bias_us(CASES / "startup_injector_on.txt") == pytest.approx(50)


def test_entry_supply_after_the_ramp():
    # The exponential enters its band 4.6 us after the ramp has reached 1.8 V
    assert startup.entry_vdd(CASES / "startup_exponential.txt") == pytest.approx(1.8, abs=1e-9)


def test_entry_supply_during_the_ramp():
    # 0.0693 V is crossed at 7.991 us, where the 10 us ramp to 1.8 V stands at 1.4384 V
    assert startup.entry_vdd(CASES / "startup_flat.txt") == pytest.approx(1.8 * 7.991e-6 / 10e-6, abs=2e-3)


def test_entry_supply_takes_the_first_entry():
    # The overshoot case comes within 1% at 10.99 us, before it leaves again at 11.07 us
    assert startup.entry_vdd(CASES / "startup_overshoot.txt") == pytest.approx(1.8, abs=1e-9)


def test_dead_core_has_no_entry_supply():
    assert startup.entry_vdd(CASES / "startup_dead.txt") is None


def test_short_run_is_refused():
    with pytest.raises(wave.WaveError):
        startup.bias_us(CASES / "startup_short.txt")


@pytest.mark.parametrize("text", [
    "",
    "time nr injector_vgs nr_lo\n0 0 0.5 0.056\n6e-5 0.07 -0.6 0.056\n",
    "time nr injector_vgs nr_lo nr_hi supply\n0 0 0.5 0.056 0.084 0\n6e-5 0.07 -0.6 0.056 garbage 1.8\n",
    "time nr injector_vgs nr_lo nr_hi\n0 0 0.5 0.056 0.084\n3e-5 0.07 -0.6 0.056 0.084\n6e-5 0.07 -0.6 0.056 0.084\n",
])
def test_bad_tables_are_refused(tmp_path, text):
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(wave.WaveError):
        startup.bias_us(tmp_path / "startup.txt")


def test_post_prints_the_figure(tmp_path):
    (tmp_path / "startup.txt").write_text((CASES / "startup_exponential.txt").read_text())
    result = run_post("botbuf.startup", tmp_path)
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("bias_us = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(math.log(100), abs=0.02)
    assert "entry_vdd = 1.8000" in result.stdout.splitlines()


def test_post_fails_without_a_table(tmp_path):
    result = run_post("botbuf.startup", tmp_path)
    assert result.returncode != 0
    assert any(line.startswith("Error:") for line in result.stdout.splitlines())
    assert "bias_us" not in result.stdout


def test_post_prints_the_bound_for_a_dead_core(tmp_path):
    (tmp_path / "startup.txt").write_text((CASES / "startup_dead.txt").read_text())
    result = run_post("botbuf.startup", tmp_path)
    assert result.returncode == 0
    assert "bias_us = 50.0000" in result.stdout.splitlines()
    assert "entry_vdd" not in result.stdout.replace("so entry_vdd is not printed", "")
