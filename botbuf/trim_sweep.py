"""Offset trim sweep over every signed code."""

import os
import sys

from botbuf import wave

FULL_SCALE = 63


class SweepError(wave.WaveError):
    """A sweep that lacks a code or cannot be measured."""


def read(path):
    """The offset in mV of each code, as {(sign, magnitude): vos_mv}, with every code present exactly once."""
    table = wave.read(path, ["sign", "magnitude", "code", "vos_mv"], scale="index")
    offsets = {}
    for sign, magnitude, code, vos in zip(table["sign"], table["magnitude"], table["code"], table["vos_mv"]):
        if sign not in (0, 1) or magnitude != int(magnitude) or not 0 <= magnitude <= FULL_SCALE:
            raise SweepError(f"{path} holds sign {sign:g} and magnitude {magnitude:g}, which is no code")
        key = (int(sign), int(magnitude))
        if code != magnitude * (1 - 2 * sign):
            raise SweepError(f"{path} gives code {code:g} to sign {key[0]} and magnitude {key[1]}")
        if key in offsets:
            raise SweepError(f"{path} holds sign {key[0]} and magnitude {key[1]} twice")
        offsets[key] = vos

    missing = [f"{'-' if sign else '+'}{magnitude}" for sign in (1, 0) for magnitude in range(FULL_SCALE + 1)
               if (sign, magnitude) not in offsets]
    if missing:
        raise SweepError(f"{path} lacks {len(missing)} codes: {', '.join(missing[:8])}")
    return offsets


def figures(path):
    """lsb_mv, range_mv, step_min_lsb, step_max_lsb, zero_sign_mv and average_lsb_mv of one sweep.

    The codes run -63 to -1, 0 (sign clear) and 1 to 63. Each step is divided by the sweep's
    average LSB, (vos(+63) - vos(-63)) / 126, so a step against the overall direction is negative.
    """
    offsets = read(path)
    codes = [(1, magnitude) for magnitude in range(FULL_SCALE, 0, -1)] + [(0, magnitude) for magnitude in range(FULL_SCALE + 1)]
    values = [offsets[code] for code in codes]
    steps = [later - earlier for earlier, later in zip(values, values[1:])]

    span = offsets[(0, FULL_SCALE)] - offsets[(1, FULL_SCALE)]
    if span == 0:
        raise SweepError(f"{path} has equal offsets at -63 and +63, so the sweep has no average LSB")
    average = span / (2 * FULL_SCALE)
    ratios = [step / average for step in steps]

    worst = max(range(len(steps)), key=lambda index: abs(steps[index]))
    low = min(range(len(ratios)), key=ratios.__getitem__)
    signed = [magnitude * (1 - 2 * sign) for sign, magnitude in codes]
    print(f"trim_sweep: largest step {steps[worst]:.5f} mV from code {signed[worst]} to {signed[worst + 1]}")
    print(f"trim_sweep: smallest step {ratios[low]:.3f} LSB from code {signed[low]} to {signed[low + 1]}")

    zero = offsets[(0, 0)]
    return {
        "lsb_mv": abs(steps[worst]),
        "range_mv": min(abs(offsets[(0, FULL_SCALE)] - zero), abs(offsets[(1, FULL_SCALE)] - zero)),
        "step_min_lsb": min(ratios),
        "step_max_lsb": max(ratios),
        "zero_sign_mv": abs(offsets[(1, 0)] - zero),
        "average_lsb_mv": average,
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim_sweep.txt")
    print(f"trim_sweep: reading {path}")
    try:
        result = figures(path)
    except wave.WaveError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
