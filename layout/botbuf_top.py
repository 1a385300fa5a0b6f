"""Botbuf amplifier and macro layout."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db

import devices
from channels import Channel, WIDE
from devices import box, label, snap, via_stack

LABEL_LAYERS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
BOUNDARY = (235, 4)
BLOCKS = ["botbuf_ota", "botbuf_ccomp", "botbuf_bias", "botbuf_trim", "botbuf_ctrl", "botbuf_fb"]
DIGITAL = ["pd_n", "pd", "sink", "source"] + [f"dac{bit}{suffix}" for bit in range(5, -1, -1) for suffix in ("", "_n")]
PAD_PINS = ["mode1", "mode0"] + [f"trim{bit}" for bit in range(6, -1, -1)]
SUPPLIES = ("vdd", "vss")

# Gaps between blocks and channel sizes in um
GAP = 1.0
CHANNEL_H = 10.0
CHANNEL_V1 = 5.0
CHANNEL_V2 = 3.0
DROP_CLEARANCE = 1.2
DROP_WIDTH = 0.3


class Block:
    """A drawn block read from its GDS: its cell in the target layout, outline and labelled pins."""

    def __init__(self, layout, folder, name):
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"Error: {path} is missing; draw the blocks first")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"Error: {path} holds no cell {name}")
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cell)

        # Take the outline from the boundary layer, or the cell's extent where there is none
        outline = db.DBox()
        index = source.find_layer(*BOUNDARY)
        if index is not None:
            for shape in cell.shapes(index).each():
                outline += shape.dbbox()
        self.outline = outline if not outline.empty() else cell.dbbox()

        self.pins = []
        for (layer, datatype), metal in LABEL_LAYERS.items():
            index = source.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    self.pins.append((shape.text.string, metal, shape.text.x * source.dbu, shape.text.y * source.dbu))
        self.shapes = source, cell


class Placed:
    """A block placed in the amplifier, with its pins in the amplifier's coordinates."""

    def __init__(self, parent, block, x, y, rotation=0, mirror=False):
        self.block = block
        turn = db.DCplxTrans(1, rotation, mirror, 0, 0)
        corner = turn * block.outline
        self.trans = db.DCplxTrans(db.DVector(x - corner.left, y - corner.bottom)) * turn
        parent.insert(db.DCellInstArray(block.cell.cell_index(), self.trans))
        self.box = self.trans * block.outline
        self.pins = {}
        for net, metal, px, py in block.pins:
            point = self.trans * db.DPoint(px, py)
            self.pins.setdefault(net, []).append((metal, snap(point.x), snap(point.y), self.edge(point)))

    def edge(self, point):
        distances = {
            "left": point.x - self.box.left, "right": self.box.right - point.x,
            "bottom": point.y - self.box.bottom, "top": self.box.top - point.y,
        }
        side = min(distances, key=distances.get)
        return side if distances[side] < 1.0 else "inside"

    def pin(self, net, edge):
        found = [pin for pin in self.pins.get(net, []) if pin[3] == edge]
        if not found:
            sys.exit(f"Error: {self.block.name} has no pin {net} on its {edge} edge")
        return found[0]

    def metal_shape(self, net, metal):
        """The bounding box of the block's own shape under a net's label on a metal, in amplifier coordinates."""
        source, cell = self.block.shapes
        index = source.find_layer(*devices.LAYERS[metal])
        for _, label_metal, px, py in [p for p in self.block.pins if p[0] == net and p[1] == metal]:
            probe = db.DBox(px - 0.01, py - 0.01, px + 0.01, py + 0.01)
            for shape in cell.shapes(index).each_overlapping(probe):
                return self.trans * shape.dbbox()
        sys.exit(f"Error: {self.block.name} has no {metal} shape under its {net} label")


def draw_amplifier(layout, blocks):
    """Place the DAC and the bias in a lower row, and above the channel the decoder under the divider, the OTA and the bank."""
    amp = layout.create_cell("botbuf_amp")
    ota, ccomp, bias, trim, ctrl, fb = (blocks[name] for name in BLOCKS)

    # Place the lower row right of the decoder's outputs, with the bias turned so that its pins face up
    drops = [x for net, _, x, _ in ctrl.pins if net in DIGITAL]
    placed_trim = Placed(amp, trim, snap(max(drops) + DROP_CLEARANCE), 0)
    placed_bias = Placed(amp, bias, snap(placed_trim.box.right + GAP + 2.0), 0, rotation=270)
    lower_top = max(placed_trim.box.top, placed_bias.box.top)

    # Place the upper row above the channel: decoder, OTA and bank, tops of the OTA and bank aligned
    h_bottom = snap(lower_top + GAP)
    h_top = snap(h_bottom + CHANNEL_H)
    placed_ctrl = Placed(amp, ctrl, 0, h_top + GAP)
    ota_x = snap(fb.outline.width() + CHANNEL_V1)
    placed_ota = Placed(amp, ota, ota_x, h_top + GAP)
    top = placed_ota.box.top
    cc_x = snap(placed_ota.box.right + CHANNEL_V2)
    cc_y = snap(top - ccomp.outline.height())
    if cc_y < h_top + GAP:
        cc_y = h_top + GAP
    placed_cc = Placed(amp, ccomp, cc_x, cc_y)

    # Align the divider's inn pad with the OTA's, so that inn is one straight wire, above the decoder
    inn = placed_ota.pin("inn", "left")
    fb_inn = [p for p in fb.pins if p[0] == "inn"][0]
    fb_y = snap(inn[2] - fb_inn[3])
    if fb_y < placed_ctrl.box.top + GAP:
        sys.exit(f"Error: the divider at y = {fb_y} overlaps the decoder, whose top is at {placed_ctrl.box.top}")
    fb_box = db.DBox(0, fb_y, fb.outline.width(), fb_y + fb.outline.height())
    fb_pins = {p[0]: (p[1], snap(p[2]), snap(p[3] + fb_y)) for p in fb.pins}
    return amp, dict(ctrl=placed_ctrl, trim=placed_trim, bias=placed_bias, ota=placed_ota, cc=placed_cc), fb_box, fb_pins, (h_bottom, h_top)


def drop(cell, x, top, y, edge):
    """A decoder output: met2 down from its pin to the pad's level, then met3 right to the DAC's edge."""
    box(cell, "met2", x - DROP_WIDTH / 2, y - DROP_WIDTH / 2, x + DROP_WIDTH / 2, top)
    via_stack(cell, x, y, "met2", "met3")
    box(cell, "met3", x - 0.25, y - 0.25, edge - 0.15, y + 0.25)
    via_stack(cell, edge - 0.4, y, "met2", "met3")
    box(cell, "met2", edge - 0.55, y - DROP_WIDTH / 2, edge + 0.35, y + DROP_WIDTH / 2)


def route(amp, placed, fb_box, fb_pins, channel_h):
    """Run every wire between the blocks: the decoder's drops, two channels and two met4 runs over the OTA."""
    ctrl, trim, bias, ota, cc = (placed[key] for key in ("ctrl", "trim", "bias", "ota", "cc"))
    h_bottom, h_top = channel_h
    ports = {}

    # Drop each decoder output past the channel into its pad on the DAC's left edge
    for net in DIGITAL:
        _, x, y, _ = ctrl.pin(net, "bottom")
        _, _, pad_y, _ = trim.pin(net, "left")
        drop(amp, x, y, pad_y, trim.box.left)

    # Divider side: the vertical channel between the divider and the OTA
    v1_left, v1_right = fb_box.right, ota.box.left
    v1 = Channel("divider to OTA", False, v1_left, v1_right, wide=SUPPLIES)
    for net in ("tap", "vss"):
        metal, x, y = fb_pins[net]
        v1.add(net, y, "lo", metal, edge=v1_left)
    v1.assign()
    risers = {}
    for net in ("tap", "vss"):
        risers[net] = (v1.trunks[net], snap(h_top + 0.6))
        v1.exit(net, h_top + 0.6)
    v1.draw(amp)

    # inn runs straight from the divider's pad to the OTA's
    metal, x, y, _ = ota.pin("inn", "left")
    box(amp, "met2", v1_left, y - 0.15, v1_right, y + 0.15)
    ports["inn"] = ("met2", v1_left + 0.2, y)
    ports["tap"] = ("met2", v1_left + 0.2, fb_pins["tap"][2])
    ports["vss"] = ("met2", v1_left + 0.2, fb_pins["vss"][2])

    # Horizontal channel: every net between the rows
    h = Channel("between the rows", True, h_bottom, h_top, wide=SUPPLIES)
    for block in (ota, cc, ctrl):
        for net, pins in block.pins.items():
            for metal, x, y, edge in pins:
                if edge == "bottom" and net in ("vdd", "vss", "vbp", "quiet", "quiet_n", "pd", "pd_n"):
                    h.add(net, x, "hi", metal, edge=block.box.bottom)
    for block in (trim, bias):
        for net, pins in block.pins.items():
            for metal, x, y, edge in pins:
                if edge == "top" and net in ("vdd", "vss", "vbp", "quiet", "quiet_n", "pd", "pd_n", "tap"):
                    h.add(net, x, "lo", metal, edge=block.box.top)
    for net, (x, y) in risers.items():
        h.add(net, x, "hi" if y > h_top else "lo", "met4", edge=y)

    # Carry the supplies to the amplifier's left edge for the macro's pins
    h.assign()
    h.draw(amp)
    for net in SUPPLIES:
        y = h.trunks[net]
        box(amp, "met3", 0, y - WIDE / 2, min(pin.along for pin in h.pins if pin.net == net), y + WIDE / 2)
        ports[net + "_pin"] = ("met3", 0.4, y)
    return ports


def over_ota(amp, ota, cc, fb_pins, v1_left, top):
    """o1 and out leave their OTA trunks on met4: out to the divider, the bank and the top edge, o1 to the bank."""
    ports = {}
    o1_trunk = ota.metal_shape("o1", "met3")
    out_trunk = ota.metal_shape("out", "met3")
    for net, trunk in (("o1", o1_trunk), ("out", out_trunk)):
        metal, px, py, _ = cc.pin(net, "left")
        x = trunk.center().x
        y = py
        if not trunk.bottom + 0.5 < y < trunk.top - 0.5:
            sys.exit(f"Error: the bank's {net} pad at y = {y} is off the OTA's {net} trunk")
        via_stack(amp, x, y, "met3", "met4")
        box(amp, "met4", x - 0.3, y - 0.3, cc.box.left - 1.2, y + 0.3)
        via_stack(amp, cc.box.left - 1.0, y, "met2", "met4")
        box(amp, "met2", cc.box.left - 1.2, y - 0.15, cc.box.left, y + 0.15)

    # Take out up its trunk's top to the divider's out pad and the top edge
    x = out_trunk.center().x
    y0 = out_trunk.top - 0.5
    metal, _, y_fb = fb_pins["out"]
    via_stack(amp, x, y0, "met3", "met4")
    box(amp, "met4", x - 0.5, y0 - 0.3, x + 0.5, top)
    box(amp, "met4", v1_left + 0.6, y_fb - 0.4, x + 0.5, y_fb + 0.4)
    via_stack(amp, v1_left + 1.0, y_fb, "met2", "met4")
    box(amp, "met2", v1_left, y_fb - 0.15, v1_left + 1.2, y_fb + 0.15)
    ports["out"] = ("met2", v1_left + 0.2, y_fb)
    ports["out_pin"] = ("met4", x, top - 0.5)
    return ports


def label_edge_pins(cell, ota, ctrl):
    """Label inp at the OTA's top edge and the mode and trim pins at the decoder's left edge."""
    metal, x, y, _ = ota.pin("inp", "top")
    label(cell, metal, "inp", x, y)
    for net in PAD_PINS:
        metal, x, y, _ = ctrl.pin(net, "left")
        label(cell, metal, net, x, y)


def main():
    parser = argparse.ArgumentParser(description="Draw the Botbuf amplifier and macro into build/gds.")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn blocks and the output")
    arguments = parser.parse_args()
    devices.kit_check()

    layout = db.Layout()
    layout.dbu = 0.001
    blocks = {name: Block(layout, arguments.gds, name) for name in BLOCKS}
    amp, placed, fb_box, fb_pins, channel_h = draw_amplifier(layout, blocks)
    print(f"amplifier: channels at y = {channel_h[0]:.2f} to {channel_h[1]:.2f}")
    ports = route(amp, placed, fb_box, fb_pins, channel_h)
    top = placed["ota"].box.top
    ports.update(over_ota(amp, placed["ota"], placed["cc"], fb_pins, fb_box.right, top))

    # Label the amplifier's ports and the bias nets that the benches read
    ota, ctrl, bias = placed["ota"], placed["ctrl"], placed["bias"]
    for net in ("inn", "tap", "out", "vss"):
        metal, x, y = ports[net]
        label(amp, metal, net, x, y)
    metal, x, y = ports["vdd_pin"]
    label(amp, metal, "vdd", x, y)
    label_edge_pins(amp, ota, ctrl)
    for net in ("nr", "ng", "sn"):
        metal, x, y, _ = bias.pin(net, "top")
        label(amp, metal, net, x, y)
    box_all = amp.dbbox()
    devices.boundary(amp, 0, 0, snap(box_all.right), snap(top))

    # Join the divider by abutment in the macro
    macro = layout.create_cell("botbuf")
    macro.insert(db.DCellInstArray(amp.cell_index(), db.DTrans()))
    macro.insert(db.DCellInstArray(blocks["botbuf_fb"].cell.cell_index(), db.DTrans(db.DVector(fb_box.left, fb_box.bottom))))
    for net, key in (("vdd", "vdd_pin"), ("vss", "vss_pin"), ("out", "out_pin")):
        metal, x, y = ports[key]
        label(macro, metal, net, x, y)
    label_edge_pins(macro, ota, ctrl)
    devices.boundary(macro, 0, 0, snap(box_all.right), snap(top))

    out = Path(arguments.gds)
    for cell in (amp, macro):
        path = out / f"{cell.name}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(path), options)
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um written to {path}")


if __name__ == "__main__":
    main()
