"""Macro layout picture."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402

NAMES = {
    "botbuf_ota": "OTA", "botbuf_ccomp": "Cc bank", "botbuf_bias": "bias", "botbuf_trim": "trim DAC",
    "botbuf_ctrl": "decoder", "botbuf_fb": "divider",
}
WIDTH = 1400


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/botbuf.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
    devices.kit_check()
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not source.is_file():
        sys.exit(f"Error: {source} is missing; run make layout first")

    # Read the macro and outline each block under its name
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("botbuf")
    if top is None:
        sys.exit(f"Error: {source} has no cell botbuf")
    # Drop the pin labels, which would crowd the picture
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)

    text_layer = layout.layer(235, 5)
    outline_layer = layout.layer(235, 6)
    found = set()
    for instance in top.each_inst():
        child = instance.cell
        children = [(child, instance.dcplx_trans)]
        if child.name == "botbuf_amp":
            children = [(inner.cell, instance.dcplx_trans * inner.dcplx_trans) for inner in child.each_inst()]
        for cell, trans in children:
            if cell.name not in NAMES:
                continue
            where = trans * cell.dbbox()
            top.shapes(outline_layer).insert(db.DPath([where.p1, db.DPoint(where.right, where.bottom), where.p2,
                                                       db.DPoint(where.left, where.top), where.p1], 0.6))
            top.shapes(text_layer).insert(db.DText(NAMES[cell.name], db.DTrans(where.center())))
            found.add(cell.name)
            print(f"render: {cell.name} {where.width():.1f} x {where.height():.1f} um")
    if missing := set(NAMES) - found:
        sys.exit(f"Error: the macro holds no {', '.join(sorted(missing))}")

    # Draw with the kit's colours, the outlines and names on top
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", "8")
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
