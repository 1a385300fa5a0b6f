"""Bias start-up time from a supply ramp."""

import sys

from botbuf import wave

RAMP_END = 10e-6
FINAL_TIME = 60e-6
BAND = 0.01


def read(path):
    return wave.read(path, ["nr", "injector_vgs", "nr_lo", "nr_hi", "supply"])


def not_running(table, when):
    """The reason the core is not in its working state at a time, or None if it is.

    The table needs the columns nr, nr_lo, nr_hi and injector_vgs.
    """
    time = table["time"]
    nr = wave.at(time, table["nr"], when)
    low = wave.at(time, table["nr_lo"], when)
    high = wave.at(time, table["nr_hi"], when)
    if not low < high:
        raise wave.WaveError(f"bias window {low:.4g} to {high:.4g} V is empty")
    if not low <= nr <= high:
        return f"v(nr) = {nr:.4g} V at {when * 1e6:g} us lies outside its window, {low:.4g} to {high:.4g} V"
    injector = wave.at(time, table["injector_vgs"], when)
    if injector > 0:
        return f"the start-up injector's VGS is {injector:.3f} V at {when * 1e6:g} us, so it still conducts"
    return None


def final_state(table):
    """v(nr) at 60 us, and the reason the core has not started, or None if it runs."""
    return wave.at(table["time"], table["nr"], FINAL_TIME), not_running(table, FINAL_TIME)


def bias_us(path):
    """Time in us after the ramp's end at which v(nr) last leaves 1% of its 60 us value, 0 if never.

    A core that is not in its working state at 60 us, with v(nr) outside its window or the start-up
    injector still on, has not started within the run. It gets the whole time after the ramp, 50 us,
    which is a lower bound and fails the limit.
    """
    return figures(path)["bias_us"]


def entry_vdd(path):
    """Supply voltage at which v(nr) first comes within 1% of its 60 us value, or None for a core that has not started."""
    return figures(path).get("entry_vdd")


def figures(path):
    """bias_us, and entry_vdd for a core that has started, from one read of the table."""
    table = read(path)
    time, nr = table["time"], table["nr"]
    final, dead = final_state(table)
    if dead:
        not_started = (FINAL_TIME - RAMP_END) * 1e6
        print(f"startup: {dead}, so the core has not started and bias_us is at least {not_started:g}")
        print("startup: the core has not started, so entry_vdd is not printed")
        return {"bias_us": not_started}

    result = {"bias_us": (wave.last_exit(time, nr, final, BAND * final, RAMP_END) - RAMP_END) * 1e6}
    entry = wave.first_entry(time, nr, final, BAND * final)
    if entry is None:
        print("startup: v(nr) never comes within 1% of its final value, so entry_vdd is not printed")
    else:
        result["entry_vdd"] = wave.at(time, table["supply"], entry)
    return result


def main():
    return wave.post("startup", figures)


if __name__ == "__main__":
    sys.exit(main())
