#!/usr/bin/env python3
"""Model records: settling against load and gain error across the input range."""

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from botbuf import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS_PF = list(range(5, 16))
INPUTS = np.round(np.arange(0.30, 0.5501, 0.01), 3)
OUTPUT = ROOT / "doc/model_records.txt"


def fit(corner):
    """Run the model bench at one corner and load the parameters that it fitted."""
    folder = ROOT / f"build/records/model-{corner}"
    print(f"records: fitting the model at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/botbuf.toml", "model", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    run = folder / "spec/model" / corner
    files = [run / f"parameters_{kind}.json" for kind in ("rise", "fall")]
    # signoff sim also exits non-zero where the agreement row is missed, which leaves the fit usable
    ran = f"model {corner}: gm1_ms=" in done.stdout
    if not ran or not all(path.is_file() for path in files):
        raise SystemExit(f"records: the model bench failed at {corner}\n{done.stdout}{done.stderr}")
    return [model.from_json(json.loads(path.read_text())) for path in files]


def source_tree():
    """The commit that the run used, with a mark when the tree held changes beside it."""
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return described.stdout.strip() or "an unknown tree"


def main():
    tree = source_tree()
    with ThreadPoolExecutor(max_workers=3) as pool:
        fitted = dict(zip(CORNERS, pool.map(fit, CORNERS)))

    lines = [
        "Botbuf model records, written by scripts/model_records.py (make records).",
        f"Run on commit {tree}. Each corner's parameters come from the model bench's block runs of",
        "the extracted blocks (signoff sim signoff/botbuf.toml model --corner C). Every figure below",
        "is the model's; none is a transistor run. Rise and fall are the 0.25 V input step of the",
        "settling row in fast mode.",
        "",
        "0.1% settling time in ns against the sample capacitor",
        "",
        "| CL (pF) | " + " | ".join(f"{corner} rise | {corner} fall" for corner in CORNERS) + " |",
        "|---|" + "---|---|" * len(CORNERS),
    ]
    for load in LOADS_PF:
        cells = []
        for corner in CORNERS:
            rise, fall = (model.with_load(parameters, load * 1e-12) for parameters in fitted[corner])
            print(f"records: {corner} settling with {load} pF", flush=True)
            times = model.settling_ns(rise, fall, 0.3, 0.55)
            cells += [f"{times['rise']:.1f}", f"{times['fall']:.1f}"]
        lines.append(f"| {load} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "Gain error in % of out against 2 inp, fast mode, with the parameters fitted about out = 1.1 V",
        "(first figure) and about out = 0.6 V (second)",
        "",
        "| inp (V) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    transfers = {corner: [model.transfer(parameters, INPUTS) for parameters in fitted[corner]] for corner in CORNERS}
    for index, level in enumerate(INPUTS):
        cells = [" / ".join(f"{100 * (outputs[index] / (2 * level) - 1):+.4f}" for outputs in transfers[corner]) for corner in CORNERS]
        lines.append(f"| {level:.2f} | " + " | ".join(cells) + " |")

    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"records: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
