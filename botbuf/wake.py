"""Wake-up time from power-down, and the supply current while powered down."""

import sys

from botbuf import startup, wave

RELEASE = 15.0005e-6
FINAL_TIME = 35e-6
DOWN_FROM, DOWN_TO = 12e-6, 15e-6
BIAS_BAND = 0.01
OUT_BAND = 0.001
GAIN_TOLERANCE = 0.05


def read(path):
    return wave.read(path, ["supply", "input", "output", "supply_current", "nr", "injector_vgs", "nr_lo", "nr_hi"])


def awake(table):
    """The reason the buffer is not running at 35 us, or None if it is."""
    dead = startup.not_running(table, FINAL_TIME)
    if dead:
        return dead
    time = table["time"]
    output = wave.at(time, table["output"], FINAL_TIME)
    wanted = 2 * wave.at(time, table["input"], FINAL_TIME)
    if abs(output - wanted) > GAIN_TOLERANCE * abs(wanted):
        return f"v(out) = {output:.4g} V at 35 us is more than 5% away from twice the input, {wanted:.4g} V"
    return None


def mean(time, values, start, stop):
    """Time-weighted mean of the values from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise wave.WaveError(f"the span {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    points = [(start, wave.at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, wave.at(time, values, stop)))
    area = sum((later - earlier) * (first + second) / 2 for (earlier, first), (later, second) in zip(points, points[1:]))
    return area / (stop - start)


def figures(path):
    """wake_us and pd_supply_ua from one read of the table.

    wake_us runs from the middle of the release edge at 15 us to the later of the last exits of v(nr) from 1%
    and v(out) from 0.1% of their values at 35 us. A buffer that is not running at 35 us gets the whole time
    after the release, 20 us, which is a lower bound and fails the limit.
    """
    table = read(path)
    time = table["time"]
    if time[-1] < FINAL_TIME:
        raise wave.WaveError(f"the run stops at {time[-1]:g} s, before {FINAL_TIME:g} s")
    result = {"pd_supply_ua": mean(time, table["supply_current"], DOWN_FROM, DOWN_TO) * 1e6}

    dead = awake(table)
    if dead:
        bound = (FINAL_TIME - RELEASE) * 1e6
        print(f"wake: {dead}, so the buffer has not woken and wake_us is at least {bound:.4f}")
        result["wake_us"] = bound
        return result

    settled = RELEASE
    for name, band in (("nr", BIAS_BAND), ("output", OUT_BAND)):
        final = wave.at(time, table[name], FINAL_TIME)
        settled = max(settled, wave.last_exit(time, table[name], final, band * abs(final), RELEASE))
    result["wake_us"] = (settled - RELEASE) * 1e6
    return result


def main():
    return wave.post("wake", figures)


if __name__ == "__main__":
    sys.exit(main())
