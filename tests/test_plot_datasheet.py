"""Run folders read by the datasheet plot script."""

import importlib.util

import pytest
from conftest import CASES, ROOT

from botbuf import runlog

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def make_run(folder, corner, log=None):
    run = folder / "spec" / "settle" / corner
    run.mkdir(parents=True)
    (run / "settle.txt").write_text("time source output\n0 0.3 0.6\n1e-9 0.3 0.6\n")
    if log:
        (run / "post.log").write_text((CASES / log).read_text())
    (run / "run.log").write_text("bias in its window at the operating point\n")
    return run


def test_table_and_figures_of_one_run(tmp_path):
    run = make_run(tmp_path, "tt", "runlog_settle.txt")
    table = plot_datasheet.table_path(tmp_path, "settle", "settle")
    assert table == run / "settle.txt"
    assert runlog.figures(plot_datasheet.logs(table), ["rise_ns"])["rise_ns"] == pytest.approx(103.7993)


def test_missing_table_is_refused(tmp_path):
    (tmp_path / "spec" / "settle" / "tt").mkdir(parents=True)
    with pytest.raises(plot_datasheet.PlotError, match="found 0"):
        plot_datasheet.table_path(tmp_path, "settle", "settle")


def test_two_tables_are_refused(tmp_path):
    make_run(tmp_path, "tt")
    make_run(tmp_path, "tt_quiet_1")
    with pytest.raises(plot_datasheet.PlotError, match="found 2"):
        plot_datasheet.table_path(tmp_path, "settle", "settle")


def test_missing_run_log_is_refused(tmp_path):
    run = make_run(tmp_path, "tt", "runlog_settle.txt")
    (run / "run.log").unlink()
    with pytest.raises(runlog.RunLogError, match="cannot read"):
        runlog.figures(plot_datasheet.logs(run / "settle.txt"), ["rise_ns"])


def test_noise_runs_hold_their_mode_and_code_0():
    command = plot_datasheet.Run("noise", "ss_hot", "noise", ["en_nv", "out_uv"], quiet=0).command()
    assert command[:6] == ["signoff", "sim", "signoff/botbuf.toml", "noise", "--corner", "ss_hot"]
    assert "quiet=0" in command and "trim=0" in command
    assert command[-1] == "build/plots/noise-ss_hot-quiet0"
