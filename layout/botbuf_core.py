"""Botbuf core layout."""

import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

import devices

BLOCKS = {"botbuf_ota": "ota", "botbuf_ccomp": "ccomp", "botbuf_bias": "bias", "botbuf_fb": "fb", "botbuf_trim": "trim"}


def main():
    parser = argparse.ArgumentParser(description="Draw the Botbuf core blocks into build/gds.")
    parser.add_argument("cells", nargs="*", default=list(BLOCKS), help="blocks to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="output folder")
    arguments = parser.parse_args()
    devices.kit_check()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in BLOCKS:
            sys.exit(f"Error: {name} is not a drawn block ({', '.join(BLOCKS)})")

        # Draw one block in its own layout
        layout = db.Layout()
        layout.dbu = 0.001
        module = importlib.import_module(BLOCKS[name])
        cell = module.draw(layout)
        if cell.name != name:
            sys.exit(f"Error: the {BLOCKS[name]} module drew {cell.name}, not {name}")
        path = out / f"{name}.gds"
        layout.write(str(path))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um written to {path}")


if __name__ == "__main__":
    main()
