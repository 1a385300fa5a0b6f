"""Botbuf feedback divider layout."""

import devices
from devices import box, label, via_stack, wire

# Resistor bars, as the units in the schematic
BAR_WIDTH = 2.0
BAR_LENGTH = 29.565
BAR_GAP = 0.4
PITCH = BAR_WIDTH + BAR_GAP
HEAD = 2.16
CF_SIDE = 17.0

# Keep the ring's implant inside the outline
RING = 0.47
INSET = 0.125

# Order the bars A B A B between dummies, each with its (top, bottom) head nets
# Each chain turns at alternate ends, so out, inn and the vss end of Rg all land on top heads.
BARS = [
    ("vss", "vss"), ("out", "tap"), ("vss", "rb3"), ("ra2", "tap"), ("rb2", "rb3"),
    ("ra2", "ra3"), ("rb2", "rb1"), ("inn", "ra3"), ("inn", "rb1"), ("vss", "vss"),
]

# Set the outline
WIDTH = 26.0
HEIGHT = 54.4
FIRST_BAR = 1.2
BAR_BOTTOM = 1.9
CAPM_LEFT = 6.8
CAPM_BOTTOM = 36.7
TOP_TRACK = 36.3
BOTTOM_TRACK = 1.2

# Place the pads on the right edge, top to bottom
PAD = 1.0
PINS = {"inn": 51.6, "out": 49.1, "tap": 3.1, "vss": 0.6}


def bar_x(index):
    return FIRST_BAR + index * PITCH + BAR_WIDTH / 2


def pad(cell, net, y):
    box(cell, "met2", WIDTH - PAD, y - PAD / 2, WIDTH, y + PAD / 2)
    label(cell, "met2", net, WIDTH - PAD / 2, y)


def draw(layout):
    cell = layout.create_cell("botbuf_fb")

    # Draw the bars
    for index in range(len(BARS)):
        bottom_head, top_head = devices.poly_resistor(cell, FIRST_BAR + index * PITCH, BAR_BOTTOM + HEAD,
                                                      BAR_WIDTH, BAR_LENGTH)
    top_y, bottom_y = top_head[1], bottom_head[1]
    poly_top = BAR_BOTTOM + 2 * HEAD + BAR_LENGTH

    # Merge the bars' implants across the narrow gaps and into the ring's
    box(cell, "psdm", INSET + RING, BAR_BOTTOM - 0.11, WIDTH - INSET - RING, poly_top + 0.11)
    box(cell, "npc", FIRST_BAR - 0.095, BAR_BOTTOM - 0.095, bar_x(len(BARS) - 1) + BAR_WIDTH / 2 + 0.095,
        poly_top + 0.095)

    # Tie the dummies' heads to the side rings
    for y in (top_y, bottom_y):
        box(cell, "met1", INSET, y - 0.5, bar_x(0), y + 0.5)
        box(cell, "met1", bar_x(len(BARS) - 1), y - 0.5, WIDTH - INSET, y + 0.5)

    # Join the heads that a net holds twice on one side
    # Neighbours touch on met1. Otherwise an A pair takes a met1 track beyond the heads and a B pair a
    # met2 strap across them.
    tracks = {0: TOP_TRACK, 1: BOTTOM_TRACK}
    for side, head_y in ((0, top_y), (1, bottom_y)):
        nets = [bar[side] for bar in BARS]
        edge = poly_top - 0.13 if side == 0 else BAR_BOTTOM + 0.13
        for net in sorted(set(nets) - {"vss", "out"}):
            first, second = [index for index, name in enumerate(nets) if name == net]
            if second - first == 1:
                box(cell, "met1", bar_x(first), head_y - 0.25, bar_x(second), head_y + 0.25)
            elif first % 2:
                for index in (first, second):
                    box(cell, "met1", bar_x(index) - 0.25, tracks[side], bar_x(index) + 0.25, edge)
                wire(cell, "met1", [(bar_x(first), tracks[side]), (bar_x(second), tracks[side])], width=0.3)
            else:
                for index in (first, second):
                    via_stack(cell, bar_x(index), head_y, "met1", "met2")
                wire(cell, "met2", [(bar_x(first), head_y), (bar_x(second), head_y)], width=0.32)

    # Take the vss end of Rg along the top track to the left ring
    box(cell, "met1", bar_x(2) - 0.25, TOP_TRACK, bar_x(2) + 0.25, poly_top - 0.13)
    wire(cell, "met1", [(INSET + 0.15, TOP_TRACK), (bar_x(2), TOP_TRACK)], width=0.3)

    # Bring tap out to its pad, clear of the vss pad
    tap_turn = 24.1
    via_stack(cell, bar_x(3), BOTTOM_TRACK, "met1", "met2")
    wire(cell, "met2", [(bar_x(3), BOTTOM_TRACK), (tap_turn, BOTTOM_TRACK), (tap_turn, PINS["tap"]),
                        (WIDTH - PAD, PINS["tap"])], width=0.3)
    pad(cell, "tap", PINS["tap"])

    # Draw Cf over the bars, its plate on out and its top plate on inn
    devices.mim_unit(cell, CAPM_LEFT, CAPM_BOTTOM, CF_SIDE, strips=3)
    capm_right = CAPM_LEFT + CF_SIDE
    last_strip = capm_right - 1.2

    # Take out from the first A bar up to the plate
    out_y = CAPM_BOTTOM + 0.5
    via_stack(cell, bar_x(1), top_y, "met1", "met3")
    wire(cell, "met3", [(bar_x(1), top_y), (bar_x(1), out_y), (CAPM_LEFT, out_y)], width=0.5)

    # Reach the top plate from the inn heads below
    # The via3 must land on met3 1.34 um clear of the capm, so the top plate reaches out to it on met4.
    inn_x = bar_x(8)
    via_stack(cell, inn_x, top_y, "met1", "met4")
    box(cell, "met4", inn_x - 0.25, top_y - 0.25, capm_right - 0.2, CAPM_BOTTOM + 1.0)

    # Bring inn and out to their pads
    pad_x = WIDTH - PAD / 2
    via_stack(cell, pad_x, PINS["inn"], "met2", "met4")
    box(cell, "met4", last_strip, PINS["inn"] - 0.25, pad_x + 0.25, PINS["inn"] + 0.25)
    pad(cell, "inn", PINS["inn"])
    box(cell, "met3", capm_right, PINS["out"] - PAD / 2, pad_x + 0.35, PINS["out"] + PAD / 2)
    via_stack(cell, pad_x, PINS["out"], "met2", "met3")
    pad(cell, "out", PINS["out"])

    # Close the substrate ring, tie the vss pad to it, and draw the outline
    devices.tap_ring(cell, INSET, INSET, WIDTH - INSET, HEIGHT - INSET, "p", RING)
    via_stack(cell, WIDTH - INSET - RING / 2, PINS["vss"], "met1", "met2")
    pad(cell, "vss", PINS["vss"])
    devices.boundary(cell, 0, 0, WIDTH, HEIGHT)
    return cell
