"""Figures printed by a bench run."""

import math
import re


class RunLogError(ValueError):
    """A figure that is missing, repeated or not a number."""


def figures(paths, names):
    """Read each named figure from lines "name = value" in the logs, and return {name: value}.

    Every name must be printed exactly once over all the logs, as a finite number. Text after the
    number, such as the "at=" of an ngspice measure, is ignored.
    """
    lines = []
    for path in paths:
        try:
            with open(path) as file:
                lines += file.read().splitlines()
        except OSError as error:
            raise RunLogError(f"cannot read {path}: {error.strerror}") from None

    result = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
        found = [match.group(1) for line in lines if (match := pattern.match(line))]
        if len(found) != 1:
            raise RunLogError(f"{name} is printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise RunLogError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise RunLogError(f"{name} = {found[0]} is not finite")
        result[name] = value
    return result
