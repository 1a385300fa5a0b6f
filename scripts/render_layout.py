"""Core layout picture."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402

CELLS = ["botbuf_ota", "botbuf_bias", "botbuf_ccomp"]
GAP = 8.0
WIDTH = 1400


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
    devices.kit_check()
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # Place the blocks in one layout, OTA and bias side by side above the bank
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("botbuf_core_view")
    text_layer = layout.layer(235, 5)
    placed = []
    for name in CELLS:
        path = source / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"Error: {path} is missing; run make layout first")
        block = db.Layout()
        block.read(str(path))
        cell = block.cell(name)
        if cell is None:
            sys.exit(f"Error: {path} has no cell {name}")
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        placed.append((copy, cell.dbbox()))
    ota, bias, bank = placed
    bank_box = bank[1]
    ota_box, bias_box = ota[1], bias[1]
    positions = {
        "botbuf_ccomp": db.DVector(-bank_box.left, -bank_box.bottom),
        "botbuf_ota": db.DVector(-ota_box.left, bank_box.height() + GAP + 6 - ota_box.bottom),
        "botbuf_bias": db.DVector(ota_box.width() + GAP - bias_box.left, bank_box.height() + GAP + 6 - bias_box.bottom),
    }
    for cell, box in placed:
        shift = positions[cell.name]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        where = box.moved(shift)
        top.shapes(text_layer).insert(db.DText(cell.name, db.DTrans(db.DVector(where.left, where.top + 2))))
        print(f"render: {cell.name} {box.width():.1f} x {box.height():.1f} um")

    # Draw with the kit's colours and scale the text to the picture
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", "3")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(properties))
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * (box.height() + 12) / (box.width() + 12))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)
    print(f"render: wrote {target}, {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
