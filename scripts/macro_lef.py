"""Botbuf macro LEF abstract."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

CELL = "botbuf"
PINS = {"vdd", "vss", "inp", "out", "mode1", "mode0", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"}


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/botbuf.gds").resolve()
    lef = Path(sys.argv[2] if len(sys.argv) > 2 else "build/lef/botbuf.lef").resolve()
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("Error: PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    for path in (gds, rcfile):
        if not path.is_file():
            sys.exit(f"Error: {path} is missing")
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.unlink(missing_ok=True)

    # Make the top cell's labels its ports, and hide every other shape under obstructions
    script = "\n".join([
        f"gds read {gds}",
        f"load {CELL}",
        "select top cell",
        "port makeall",
        f"lef write {lef} -hide",
        "quit -noprompt",
        "",
    ])
    print(f"lef: writing {lef} from {gds}", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        tcl = Path(folder) / "lef.tcl"
        tcl.write_text(script)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                              cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not lef.is_file():
        sys.exit(f"Error: magic wrote no LEF (exit code {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    # Check that every pin of the macro made it
    text = lef.read_text()
    found = {line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")}
    if found != PINS:
        sys.exit(f"Error: {lef} has pins {sorted(found)}, not {sorted(PINS)}")
    print(f"lef: {len(found)} pins, {text.count('RECT')} rectangles")


if __name__ == "__main__":
    main()
