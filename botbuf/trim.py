"""Residuals of the offset trim search."""

import os
import sys

from botbuf import runlog, wave

GAIN = 2.0
SAMPLE_TIMES = [(20 + 2 * step) * 1e-6 for step in range(8)] + [43e-6, 45e-6, 47e-6]
BIAS_CHECK_TIME = 20e-6
DOWN_CHECK_TIME = 38e-6
DOWN_LIMIT = 0.05
FULL_SCALE = 63
SEARCH_FIGURES = ["vos0_mv", "code", "vos_mv", "vos_quiet_mv", "vos_cold_mv", "vos0_cold_mv", "vos_hot_mv", "vos0_hot_mv"]


def search_figures(log_path, table_path):
    """The trim figures from the search's printed offsets and its function run at the code kept."""
    try:
        printed = runlog.figures([log_path], SEARCH_FIGURES)
    except runlog.RunLogError as error:
        raise wave.WaveError(f"the search did not finish: {error}") from None
    code = printed["code"]
    if code != round(code) or abs(code) > FULL_SCALE:
        raise wave.WaveError(f"code = {code:g} is not a whole number from -{FULL_SCALE} to {FULL_SCALE}")

    # Check the bias in the function run before any sample
    table = wave.read(table_path, ["input", "output", "nr", "nr_lo", "nr_hi"])
    time = table["time"]
    nr = wave.at(time, table["nr"], BIAS_CHECK_TIME)
    if not wave.at(time, table["nr_lo"], BIAS_CHECK_TIME) <= nr <= wave.at(time, table["nr_hi"], BIAS_CHECK_TIME):
        raise wave.WaveError(f"the bias is out of its window at {BIAS_CHECK_TIME * 1e6:g} us in the function run, v(nr) = {nr:.4g} V")

    # Check that out has fallen in power-down, just before the wake-up
    down = wave.at(time, table["output"], DOWN_CHECK_TIME)
    if down > DOWN_LIMIT:
        raise wave.WaveError(f"out is {down * 1e3:.4g} mV at {DOWN_CHECK_TIME * 1e6:g} us in power-down, above {DOWN_LIMIT * 1e3:g} mV")

    # Take the worst error of the function run's samples
    errors = []
    for moment in SAMPLE_TIMES:
        sample_in = wave.at(time, table["input"], moment)
        sample_out = wave.at(time, table["output"], moment)
        errors.append(100 * abs(sample_out - GAIN * sample_in) / (GAIN * sample_in))

    cold, hot = abs(printed["vos_cold_mv"]), abs(printed["vos_hot_mv"])
    return {
        "trim_code": code,
        "residual_mv": abs(printed["vos_mv"]),
        "residual_cold_mv": cold,
        "residual_hot_mv": hot,
        "residual_temp_mv": max(cold, hot),
        "residual_quiet_mv": abs(printed["vos_quiet_mv"]),
        "untrimmed_mv": printed["vos0_mv"],
        "untrimmed_drift_cold_mv": printed["vos0_cold_mv"] - printed["vos0_mv"],
        "untrimmed_drift_hot_mv": printed["vos0_hot_mv"] - printed["vos0_mv"],
        "gain_error_pct": max(errors),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return wave.post("trim", lambda table: search_figures(os.path.join(folder, "run.log"), table))


if __name__ == "__main__":
    sys.exit(main())
