"""SKY130 device drawing routines."""

import math
import os
import sys
from pathlib import Path

import klayout.db as db

# Drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Metal stack: (metal, via above it, via size, via pitch, enclosure below, enclosure above)
STACK = ["li", "met1", "met2", "met3", "met4"]
VIAS = {
    "li": ("mcon", 0.17, 0.36, 0.0, 0.06),
    "met1": ("via", 0.15, 0.32, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.40, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.40, 0.09, 0.065),
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

GRID = 0.005
CONTACT = 0.17
CONTACT_PITCH = 0.34
SD_WIDTH = 0.29
GATE_CONTACT_GAP = 0.235


def kit_check():
    """Stop with a clear message when the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("Error: PDK_ROOT is not set, so the sky130A layers cannot be checked")
    properties = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"Error: the kit's layer file {properties} is missing")
    text = properties.read_text()
    for name, (layer, datatype) in LAYERS.items():
        if f"{layer}/{datatype}@" not in text:
            sys.exit(f"Error: layer {name} ({layer}/{datatype}) is not in {properties}")


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(cell, layer, left, bottom, right, top):
    """Draw a rectangle in um on a named layer."""
    index = cell.layout().layer(*LAYERS[layer])
    left, right = sorted((snap(left), snap(right)))
    bottom, top = sorted((snap(bottom), snap(top)))
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    return (left, bottom, right, top)


def label(cell, metal, text, x, y):
    """Place a net label on a metal layer."""
    index = cell.layout().layer(*LABELS[metal])
    cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))


def cuts(cell, layer, left, bottom, right, top, size, pitch, margin=0.0):
    """Fill a rectangle with an array of square cuts, centred, keeping margin to its edges."""
    width, height = right - left - 2 * margin, top - bottom - 2 * margin
    columns = max(1, int(math.floor((width - size) / pitch + 1e-9)) + 1)
    rows = max(1, int(math.floor((height - size) / pitch + 1e-9)) + 1)
    if width < size - 1e-9 or height < size - 1e-9:
        raise ValueError(f"no room for a {layer} cut in {width:.3f} x {height:.3f} um")
    # Snap the origin, not each cut, so rounding never narrows a gap below the pitch
    x0 = snap((left + right) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = snap((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = round(x0 + column * pitch, 6), round(y0 + row * pitch, 6)
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x, y, bottom, top, width=None, height=None):
    """Connect metals from bottom to top at (x, y) with one or more cuts per level."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        via, size, pitch, below, above = VIAS[lower]
        span_x = max(width or size, size)
        span_y = max(height or size, size)
        left, right = x - span_x / 2, x + span_x / 2
        low, high = y - span_y / 2, y + span_y / 2
        cuts(cell, via, left, low, right, high, size, pitch)
        for metal, margin in ((lower, below), (upper, above)):
            pad = max(margin, 0.03)
            extent_x = span_x / 2 + pad
            extent_y = span_y / 2 + pad
            if metal in ("met3", "met4"):
                extent_x, extent_y = max(extent_x, 0.25), max(extent_y, 0.25)
            if metal == "met1":
                extent_x, extent_y = max(extent_x, 0.145), max(extent_y, 0.145)
            box(cell, metal, x - extent_x, y - extent_y, x + extent_x, y + extent_y)


def wire(cell, metal, points, width=None):
    """Draw a Manhattan path of rectangles through the points."""
    half = (width or max(WIDTH[metal], 0.26 if metal in ("met1", "met2") else WIDTH[metal])) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {x1, y1} to {x2, y2} is not Manhattan")
        box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class MosRow:
    """Placement facts of a drawn finger row."""

    def __init__(self, left, bottom, right, top, sd_x, gate_x, gate_y, pad_top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.sd_x, self.gate_x, self.gate_y, self.pad_top = sd_x, gate_x, gate_y, pad_top


def mos_row(cell, x, y, kind, w, l, gates, diffusions, buses, gate_buses, lvt=False):
    """Draw one diffusion strip of len(gates) fingers, each w wide and l long, with its left end at x and bottom at y.

    gates names each finger's gate net and diffusions each of the len(gates) + 1 source and drain columns. Each
    column's met1 strip runs down to the met2 bus of its net at the y that buses gives, or stays on the diffusion
    for the caller to strap where that y is None; the gates run up to the met2 buses at the y that gate_buses gives.
    A row whose gates share one net joins them on a poly bar. kind is "nfet" or "pfet". Returns a MosRow; the caller
    draws the well, for a pfet at least 0.18 um beyond the diffusion.
    """
    if len(diffusions) != len(gates) + 1:
        raise ValueError("a row needs one more diffusion column than gates")
    if w < 0.42:
        raise ValueError(f"finger width {w} is under 0.42 um")
    pitch = snap(l + SD_WIDTH)
    length = snap(len(gates) * pitch + SD_WIDTH)
    top = snap(y + w)
    box(cell, "diff", x, y, x + length, top)
    box(cell, "psdm" if kind == "pfet" else "nsdm", x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)
    if lvt:
        box(cell, "lvtn", x - 0.18, y - 0.18, x + length + 0.18, top + 0.18)

    # Source and drain columns
    sd_x = []
    for column, net in enumerate(diffusions):
        left = snap(x + column * pitch)
        centre = left + SD_WIDTH / 2
        sd_x.append(centre)
        cuts(cell, "licon", centre - CONTACT / 2, y + 0.06, centre + CONTACT / 2, top - 0.06, CONTACT, CONTACT_PITCH)
        box(cell, "li", centre - 0.085, y - 0.02, centre + 0.085, top + 0.02)
        cuts(cell, "mcon", centre - CONTACT / 2, y + 0.06, centre + CONTACT / 2, top - 0.06, CONTACT, 0.36)
        bus = buses[net]
        if bus is None:
            box(cell, "met1", centre - 0.13, y, centre + 0.13, top)
            continue
        if bus > y - 0.45:
            raise ValueError(f"bus {net} at {bus} is not 0.45 um below the row at {y}")
        box(cell, "met1", centre - 0.13, min(bus - 0.16, y), centre + 0.13, top)
        via_stack(cell, centre, bus, "met1", "met2")
        if column and diffusions[column - 1] == net and pitch < 0.46:
            box(cell, "met1", sd_x[-2], bus - 0.16, centre, bus + 0.16)

    # Gates
    gate_x = []
    pad_bottom = snap(top + GATE_CONTACT_GAP)
    pad_top = snap(pad_bottom + CONTACT)
    shared = len(set(gates)) == 1
    for finger, net in enumerate(gates):
        left = snap(x + SD_WIDTH + finger * pitch)
        gate_x.append(left + l / 2)
        box(cell, "poly", left, y - 0.13, left + l, pad_top + 0.08)
    if shared:
        first, last = x + SD_WIDTH, x + SD_WIDTH + (len(gates) - 1) * pitch + l
        box(cell, "poly", first, pad_bottom - 0.08, last, pad_top + 0.08)
        spans = [(first, last)]
    else:
        if l < 0.5:
            raise ValueError("fingers with separate gate nets need l of at least 0.5 um for their contacts")
        spans = [(gx - l / 2, gx + l / 2) for gx in gate_x]
    gate_y = snap(pad_bottom + CONTACT / 2)
    # The cuts may sit 0.08 um inside the poly's ends; npc encloses each poly contact by 0.1 um (licon.15)
    box(cell, "npc", spans[0][0] - 0.02, pad_bottom - 0.1, spans[-1][1] + 0.02, pad_top + 0.1)
    for (left, right), net in zip(spans, [gates[0]] if shared else gates):
        cuts(cell, "licon", left + 0.08, pad_bottom, right - 0.08, pad_top, CONTACT, CONTACT_PITCH)
        box(cell, "li", left, pad_bottom, right, pad_top)
        cuts(cell, "mcon", left + 0.08, pad_bottom, right - 0.08, pad_top, CONTACT, 0.36)
        box(cell, "met1", left + 0.02, pad_bottom - 0.03, right - 0.02, pad_top + 0.03)
    for finger, (gx, net) in enumerate(zip(gate_x, gates)):
        bus = gate_buses[net]
        if bus < pad_top + 0.45:
            raise ValueError(f"gate bus {net} at {bus} is not 0.45 um above the gate contacts at {pad_top}")
        box(cell, "met1", gx - 0.13, pad_bottom - 0.03, gx + 0.13, bus + 0.16)
        via_stack(cell, gx, bus, "met1", "met2")

        # Join via pads of short fingers, which would sit closer than the met1 spacing
        if finger and gates[finger - 1] == net and pitch < 0.46:
            box(cell, "met1", gate_x[finger - 1], bus - 0.16, gx, bus + 0.16)
    return MosRow(x, y, x + length, top, sd_x, gate_x, gate_y, pad_top)


class Buses:
    """Horizontal met2 segments, one per net and track, grown to every column and trunk that lands on them."""

    def __init__(self, width=0.32, space=0.4):
        self.segments = {}
        self.width, self.space = width, space

    def add(self, net, y, x, width=None):
        width = width or self.width
        left, right, old = self.segments.get((net, y), (x, x, width))
        self.segments[(net, y)] = (min(left, x), max(right, x), max(old, width))

    def draw(self, cell):
        by_track = {}
        for (net, y), (left, right, width) in self.segments.items():
            bus(cell, y, left - 0.16, right + 0.16, width=width)
            by_track.setdefault(y, []).append((left, right, net))

        # Check segments sharing a track
        for y, spans in by_track.items():
            spans.sort()
            for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
                if left - right < 0.32 + self.space:
                    raise ValueError(f"buses {net} and {other} at y = {y} are too close")


def spread(counts, slots):
    """Order names over slots so that each lands as evenly as its count allows."""
    placed = dict.fromkeys(counts, 0)
    order = []
    for slot in range(slots):
        name = max(counts, key=lambda n: (counts[n] * (slot + 1) / slots - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def bus(cell, y, left, right, metal="met2", width=0.32):
    """Draw a horizontal bus."""
    box(cell, metal, left, y - width / 2, right, y + width / 2)


def tap_ring(cell, left, bottom, right, top, kind, width=0.47):
    """Draw a closed ring of substrate ("p") or well ("n") taps with contacts up to met1, inside the given outline."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (left, bottom, right, bottom + width), (left, top - width, right, top),
        (left, bottom, left + width, top), (right - width, bottom, right, top),
    ]
    for side in sides:
        box(cell, "tap", *side)
        box(cell, "li", *side)
        box(cell, "met1", *side)
    box(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, bottom + width + 0.125)
    box(cell, implant, left - 0.125, top - width - 0.125, right + 0.125, top + 0.125)
    box(cell, implant, left - 0.125, bottom - 0.125, left + width + 0.125, top + 0.125)
    box(cell, implant, right - width - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    # Contacts clear of the corners
    inset = width + 0.2
    for x0, y0, x1, y1 in (
        (left + inset, bottom, right - inset, bottom + width), (left + inset, top - width, right - inset, top),
        (left, bottom + inset, left + width, top - inset), (right - width, bottom + inset, right, top - inset),
    ):
        cuts(cell, "licon", x0, y0, x1, y1, CONTACT, CONTACT_PITCH, margin=0.12)
        cuts(cell, "mcon", x0, y0, x1, y1, CONTACT, 0.36, margin=0.06)


def poly_resistor(cell, x, y, w, l, vertical=True):
    """Draw a res_high_po body of w by l um with its bottom-left at (x, y), heads above and below.

    Returns the met1 centres of the (bottom, top) heads. The body is the polyres marker; each head is 2.16 um of
    contacted poly with one 0.19 um slot contact for each 0.5 um of width.
    """
    head = 2.16
    bottom, top = snap(y - head), snap(y + l + head)
    box(cell, "poly", x, bottom, x + w, top)
    box(cell, "polyres", x, y, x + w, y + l)
    box(cell, "rpm", x - 0.2, bottom - 0.2, x + w + 0.2, top + 0.2)
    box(cell, "psdm", x - 0.11, bottom - 0.11, x + w + 0.11, top + 0.11)
    box(cell, "npc", x - 0.095, bottom - 0.095, x + w + 0.095, top + 0.095)
    slots = max(1, int((w - 0.16) // 0.5) + 1)
    spread = (w - 0.16 - 0.19) / max(slots - 1, 1)
    centres = []
    for low, high in ((bottom + 0.08, y - 0.08), (y + l + 0.08, top - 0.08)):
        for slot in range(slots):
            left = snap(x + 0.08 + slot * spread) if slots > 1 else snap(x + (w - 0.19) / 2)
            box(cell, "licon", left, low + 0.0, left + 0.19, low + 2.0)
        box(cell, "li", x, low - 0.08, x + w, low + 2.08)
        cuts(cell, "mcon", x + 0.03, low, x + w - 0.03, low + 2.0, CONTACT, 0.36)
        box(cell, "met1", x + 0.02, low - 0.05, x + w - 0.02, low + 2.05)
        centres.append((snap(x + w / 2), snap(low + 1.0)))
    return centres


def mim_unit(cell, x, y, side, plate_margin=0.2, strips=0):
    """Draw one cap_mim_m3_1 of side x side um with its capm's bottom-left at (x, y).

    The met3 bottom plate encloses the capm by plate_margin (a shared plate is drawn by the caller). The met4 top
    plate sits inside the capm and reaches it through a via3 array. With strips > 0 the met4 is that many vertical
    1 um strips instead of a full plate, because Magic extracts met4 over met3 through the capm as about 0.08 fF/um2
    that the capm shields in silicon. Returns the box spanned by the met4.
    """
    box(cell, "capm", x, y, x + side, y + side)
    box(cell, "met3", x - plate_margin, y - plate_margin, x + side + plate_margin, y + side + plate_margin)
    if not strips:
        cuts(cell, "via3", x, y, x + side, y + side, 0.2, 0.4, margin=0.3)
        return box(cell, "met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)

    # Spread the strips evenly over the capm
    pitch = (side - 0.4 - 1.0) / max(strips - 1, 1)
    for strip in range(strips):
        left = snap(x + 0.2 + strip * pitch) if strips > 1 else snap(x + (side - 1.0) / 2)
        cuts(cell, "via3", left, y, left + 1.0, y + side, 0.2, 0.4, margin=0.3)
        box(cell, "met4", left, y + 0.2, left + 1.0, y + side - 0.2)
    first = snap(x + 0.2) if strips > 1 else snap(x + (side - 1.0) / 2)
    return (first, snap(y + 0.2), snap(first + (strips - 1) * pitch + 1.0), snap(y + side - 0.2))


def boundary(cell, left, bottom, right, top):
    box(cell, "boundary", left, bottom, right, top)
