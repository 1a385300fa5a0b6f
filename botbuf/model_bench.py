"""Model bench: block runs, the model's figures and the transistors' beside them."""

import dataclasses
import json
import math
import sys

from botbuf import blocks, model, settle, wave

LOW, HIGH = blocks.LEVELS[0], blocks.LEVELS[-1]
NOISE_HZ = 1e5


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def agreement(predicted, measured):
    """Error in % of the model's settling time against the transistors' for each edge, and the worse of the two."""
    if set(predicted) != {"rise", "fall"} or set(measured) != {"rise", "fall"}:
        raise model.ModelError("settling times need a rise and a fall from both the model and the transistors")
    errors = {}
    for kind in ("rise", "fall"):
        if not measured[kind] > 0:
            raise model.ModelError(f"the transistors' {kind} time {measured[kind]} ns is not positive")
        errors[kind] = 100 * abs(predicted[kind] - measured[kind]) / measured[kind]
    return errors, max(errors.values())


def in_folder(setting, name):
    folder = setting.folder / name
    folder.mkdir(exist_ok=True)
    return dataclasses.replace(setting, folder=folder)


def main():
    try:
        setting = blocks.Setting.from_environment()

        # Fit each edge's parameters about the rest it settles to, in fast mode
        rise, transfer = blocks.characterise(in_folder(setting, "rise"), quiet=0, level=HIGH)
        fall, _ = blocks.characterise(in_folder(setting, "fall"), quiet=0, level=LOW)

        # Fit the quiet mode's own parameters about the middle of the range
        quiet_mode, _ = blocks.characterise(in_folder(setting, "quiet_mode"), quiet=1, level=blocks.MIDDLE)

        # Settle the same step on the model and on the transistors
        predicted = model.settling_ns(rise, fall, LOW, HIGH)
        measured = settle.settling_ns(str(blocks.transistor_settling(in_folder(setting, "settle"))))

        # Take the quiet mode's noise apart
        quiet = in_folder(setting, "noise")
        total, parts = blocks.noise(quiet, quiet=1)
        groups = blocks.noise_groups(quiet, total, parts)
    except (blocks.BlockError, model.ModelError, wave.WaveError) as error:
        print(f"model bench failed: {error}")
        return 1

    # Keep the fitted parameters with the run, for the records that the model makes
    for kind, parameters in (("rise", rise), ("fall", fall)):
        parameters = dataclasses.replace(parameters, noise=groups)
        (setting.folder / f"parameters_{kind}.json").write_text(json.dumps(model.to_json(parameters)))

    print("Parameters in fast mode, about out = 1.1 V")
    show("gm1_ms", rise.gm1 * 1e3)
    show("gm2_ms", rise.gm2 * 1e3)
    show("r1_mohm", 1e-6 / rise.g1)
    show("r2_kohm", 1e-3 / rise.g2)
    show("dc_gain_db", 20 * math.log10(rise.dc_gain))
    show("tail_ua", rise.tail_current * 1e6)
    show("pull_up_ua", rise.pull_up * 1e6)
    show("tail_pole_mhz", rise.tail_pole_hz / 1e6)
    show("tail_pf", rise.tail_capacitance * 1e12)
    show("tail_share_per_v", rise.tail_share)
    show("mirror_pole_mhz", rise.mirror_pole_hz / 1e6)
    show("cc_pf", rise.cc * 1e12)
    show("rz_kohm", rise.rz / 1e3)
    show("cf_pf", rise.cf * 1e12)
    show("cl_pf", rise.cl * 1e12)
    crossover, margin = model.crossover(rise)
    show("crossover_mhz", crossover / 1e6)
    show("phase_margin_deg", margin)

    print("Quiet mode, about out = 0.85 V")
    show("quiet_gm2_ms", quiet_mode.gm2 * 1e3)
    show("quiet_cc_pf", quiet_mode.cc * 1e12)
    crossover, margin = model.crossover(quiet_mode)
    show("quiet_crossover_mhz", crossover / 1e6)
    show("quiet_phase_margin_deg", margin)

    print("0.1% settling of the 0.25 V step, model against transistors")
    errors, worst = agreement(predicted, measured)
    for kind in ("rise", "fall"):
        show(f"model_{kind}_ns", predicted[kind])
        show(f"transistor_{kind}_ns", measured[kind])
        show(f"settle_error_{kind}_pct", errors[kind])
    show("settle_error_pct", worst)

    print("DC accuracy, fast mode (gate nothing)")
    model_gain, model_offset = model.gain_and_offset(blocks.LEVELS, model.transfer(rise, blocks.LEVELS))
    transistor_gain, transistor_offset = model.gain_and_offset(transfer["input"], transfer["output"])
    show("model_gain_error_pct", model_gain)
    show("transistor_gain_error_pct", transistor_gain)
    show("model_offset_mv", model_offset)
    show("transistor_offset_mv", transistor_offset)

    print("Input noise at 100 kHz, quiet mode (gate nothing)")
    for name, group in groups.items():
        show(f"model_noise_{name}_nv", math.sqrt(group.density(NOISE_HZ)) * 1e9)
    show("model_noise_nv", model.noise_density(groups, NOISE_HZ) * 1e9)
    index = list(total["frequency"]).index(NOISE_HZ)
    show("transistor_noise_nv", total["inoise_spectrum"][index] * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
