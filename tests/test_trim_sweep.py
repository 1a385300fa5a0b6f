"""Offset trim sweep measurement."""

import importlib.util
import math

import pytest
from conftest import CASES, run_post

from botbuf import trim_sweep, wave

spec = importlib.util.spec_from_file_location("trim_sweep_cases", CASES / "trim_sweep_cases.py")
trim_sweep_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_sweep_cases)

LSB = trim_sweep_cases.LSB


def figures(name):
    return trim_sweep.figures(CASES / f"trim_sweep_{name}.txt")


@pytest.mark.parametrize("name, lines", trim_sweep_cases.cases().items())
def test_cases_are_current(name, lines):
    assert (CASES / f"trim_sweep_{name}.txt").read_text().splitlines()[1:] == lines


def test_linear_sweep():
    result = figures("linear")
    assert result["lsb_mv"] == pytest.approx(LSB, abs=1e-9)
    assert result["range_mv"] == pytest.approx(63 * LSB, abs=1e-9)
    assert result["average_lsb_mv"] == pytest.approx(LSB, abs=1e-9)
    assert result["step_min_lsb"] == pytest.approx(1, abs=1e-9)
    assert result["step_max_lsb"] == pytest.approx(1, abs=1e-9)
    assert result["zero_sign_mv"] == pytest.approx(0.004, abs=1e-9)


@pytest.mark.parametrize("name", ["double_early", "double_late"])
def test_double_and_missing_steps(name):
    # The 126 steps still span 126 LSB, so the average LSB stays exact and the zero side loses or gains one LSB
    result = figures(name)
    assert result["lsb_mv"] == pytest.approx(2 * LSB, abs=1e-9)
    assert result["step_max_lsb"] == pytest.approx(2, abs=1e-9)
    assert result["step_min_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["range_mv"] == pytest.approx(62 * LSB, abs=1e-9)
    assert result["average_lsb_mv"] == pytest.approx(LSB, abs=1e-9)


def test_swapped_sign_gives_negative_steps():
    # The sign-1 half climbs 0.9 LSB a code, so the sweep's ends lie 6.3 LSB apart and the average LSB is 0.05 LSB
    result = figures("swapped_sign")
    assert result["average_lsb_mv"] == pytest.approx(0.05 * LSB, abs=1e-9)
    assert result["step_min_lsb"] == pytest.approx(-18, abs=1e-6)
    assert result["step_max_lsb"] == pytest.approx(20, abs=1e-6)
    assert result["range_mv"] == pytest.approx(63 * 0.9 * LSB, abs=1e-9)


@pytest.mark.parametrize("name", ["wide_positive", "wide_negative"])
def test_unequal_sides(name):
    result = figures(name)
    assert result["lsb_mv"] == pytest.approx(0.12, abs=1e-9)
    assert result["range_mv"] == pytest.approx(6.3, abs=1e-9)
    assert result["average_lsb_mv"] == pytest.approx(0.11, abs=1e-9)
    assert result["step_min_lsb"] == pytest.approx(0.10 / 0.11, abs=1e-9)
    assert result["step_max_lsb"] == pytest.approx(0.12 / 0.11, abs=1e-9)


@pytest.mark.parametrize("name", ["short", "missing_code", "flat_ends", "garbled", "not_finite"])
def test_bad_sweeps_are_refused(name):
    with pytest.raises(wave.WaveError):
        figures(name)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(wave.WaveError):
        trim_sweep.figures(tmp_path / "trim_sweep.txt")


def test_post_prints_the_figures(tmp_path):
    (tmp_path / "trim_sweep.txt").write_text((CASES / "trim_sweep_double_late.txt").read_text())
    result = run_post("botbuf.trim_sweep", tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(printed) == {"lsb_mv", "range_mv", "step_min_lsb", "step_max_lsb", "zero_sign_mv", "average_lsb_mv"}
    assert float(printed["lsb_mv"]) == pytest.approx(2 * LSB, abs=1e-5)
    assert float(printed["step_min_lsb"]) == pytest.approx(0, abs=1e-5)
    assert all(math.isfinite(float(value)) for value in printed.values())


@pytest.mark.parametrize("name", [None, "short", "garbled", "not_finite", "missing_code", "flat_ends"])
def test_post_fails_on_a_bad_table(tmp_path, name):
    if name:
        (tmp_path / "trim_sweep.txt").write_text((CASES / f"trim_sweep_{name}.txt").read_text())
    result = run_post("botbuf.trim_sweep", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert " = " not in result.stdout
