"""Waveform tables written by ngspice's wrdata."""

import math
import os


class WaveError(ValueError):
    """A table that is missing, empty or garbled."""


def read(path, names, scale="time"):
    """Read a table written with wr_singlescale and wr_vecnames, and return {name: [values]} with the scale too.

    Lines that begin with # are comments. Every name asked for must be a column, every row must hold one finite number a column, and the scale (time, or frequency for an AC table) must rise.
    """
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two rows")
    header, rows = [name.lower() for name in lines[0]], lines[1:]
    wanted = [scale, *(name.lower() for name in names)]
    if missing := [name for name in wanted if name not in header]:
        raise WaveError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in wanted}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise WaveError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path} line {number} holds a value that is not finite")
        for name in wanted:
            columns[name].append(values[header.index(name)])

    steps = columns[scale]
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise WaveError(f"{path} has a {scale} column that does not rise")
    return columns


def at(time, values, when):
    """The value at a time, interpolated linearly between samples."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def last_exit(time, values, final, band, start):
    """The last time after start at which the values leave final +- band, or start if they never do.

    Between samples the exit is placed by linear interpolation at the band's edge.
    """
    if band <= 0:
        raise WaveError("the settling band must be positive")
    last = start
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1] - final, values[index] - final
        if abs(after) > band:
            last = time[index]
        elif abs(before) > band:
            edge = band if before > 0 else -band
            crossing = time[index - 1] + (edge - before) / (after - before) * (time[index] - time[index - 1])
            last = max(start, crossing)
    return last


def first_entry(time, values, final, band):
    """The first time at which the values come within final +- band, interpolated at the band's edge, or None."""
    if band <= 0:
        raise WaveError("the settling band must be positive")
    for index, value in enumerate(values):
        if abs(value - final) > band:
            continue
        if index == 0:
            return time[0]
        before, after = values[index - 1] - final, value - final
        edge = band if before > 0 else -band
        return time[index - 1] + (edge - before) / (after - before) * (time[index] - time[index - 1])
    return None


def post(name, measure):
    """Run a bench's post script: read NAME.txt from $SIGNOFF_DIR and print its figures, or an Error line.

    measure takes the table's path and returns {figure: value}. Returns the exit code.
    """
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.txt")
    print(f"{name}: reading {path}")
    try:
        figures = measure(path)
    except WaveError as error:
        print(f"Error: {error}")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0
