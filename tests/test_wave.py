"""Waveform reader and settling helpers."""

import math

import pytest

from botbuf import wave


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_read_columns(tmp_path):
    table = write(tmp_path / "t.txt", ["time", "v(a)", "v(b)"], [(0, 1, 2), (1e-9, 3, 4), (2e-9, 5, 6)])
    columns = wave.read(table, ["v(b)", "V(A)"])
    assert columns["time"] == [0, 1e-9, 2e-9]
    assert columns["v(a)"] == [1, 3, 5]
    assert columns["v(b)"] == [2, 4, 6]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 x\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a)\n1e-9 1\n0 2\n",
    "time v(c)\n0 1\n1e-9 2\n",
])
def test_read_refuses_bad_tables(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(wave.WaveError):
        wave.read(tmp_path / "t.txt", ["v(a)"])


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read(tmp_path / "absent.txt", ["v(a)"])


def test_at_interpolates():
    assert wave.at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(wave.WaveError):
        wave.at([0, 1, 2], [0, 10, 30], 3)


def test_last_exit_of_exponential():
    # Step response 1 - exp(-t/tau) enters a 0.1% band at tau ln(1000)
    tau = 10e-9
    time = [index * 0.1e-9 for index in range(2000)]
    values = [1 - math.exp(-moment / tau) for moment in time]
    assert wave.last_exit(time, values, 1.0, 1e-3, 0.0) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_last_exit_takes_the_last_of_two_exits():
    time = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1.5, 1.0, 1.0, 0.5, 1.0, 1.0]
    assert wave.last_exit(time, values, 1.0, 0.1, 0) == pytest.approx(4.8)


def test_last_exit_falling_edge_and_settled_signal():
    assert wave.last_exit([0, 1, 2], [2.0, 1.0, 1.0], 1.0, 0.5, 0) == pytest.approx(0.5)
    assert wave.last_exit([0, 1, 2], [1.0, 1.0, 1.0], 1.0, 0.1, 0.5) == 0.5


def test_read_skips_comment_lines(tmp_path):
    (tmp_path / "t.txt").write_text("# generated\ntime v(a)\n0 1\n1e-9 2\n")
    assert wave.read(tmp_path / "t.txt", ["v(a)"])["v(a)"] == [1, 2]


def test_read_frequency_scale(tmp_path):
    table = write(tmp_path / "t.txt", ["frequency", "loop_db"], [(10, 60.5), (100, 60.1), (1000, 40.2)])
    columns = wave.read(table, ["loop_db"], scale="frequency")
    assert columns["frequency"] == [10, 100, 1000]
    assert columns["loop_db"] == [60.5, 60.1, 40.2]
    with pytest.raises(wave.WaveError, match="no column time"):
        wave.read(table, ["loop_db"])


def test_read_refuses_falling_frequency(tmp_path):
    table = write(tmp_path / "t.txt", ["frequency", "loop_db"], [(100, 60.1), (10, 60.5)])
    with pytest.raises(wave.WaveError, match="frequency column"):
        wave.read(table, ["loop_db"], scale="frequency")
