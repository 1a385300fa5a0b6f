"""Botbuf compensation bank layout."""

import devices
from devices import box, bus, label, via_stack, wire

SIDE = 22.36
GAP = 1.0
PITCH = SIDE + GAP

# Keep the ring's implant inside the outline
RING = 0.47
INSET = 0.125

# Fold the units into three rows of three, bottom row first
# Cc1 lies on the diagonal, so Cc1 and Cc2 share their centroid. The square leaves no site for a
# dummy, and the bank needs no matching beyond its -15% to +20% rows.
ARRAY = [
    ["rz", "plate", "plate"],
    ["plate", "rz", "plate"],
    ["plate", "plate", "rz"],
]

# Run one top-plate rail below, between and above the rows, alternating rz and plate
RAILS = ["rz", "plate", "rz", "plate"]
RAIL_WIDTH = 0.8
ROW_GAP = 1.2
STUB_WIDTH = 4.0

# Place the array right of the switch column
ARRAY_LEFT = 14.7
ARRAY_BOTTOM = 2.0

# Place the switch rows and Rz in the left column
ROWS_X = 4.2
NMOS_Y = 4.1
PMOS_Y = 10.2
FINGER_W = 2.5
RZ_X = 6.0
RZ_BOTTOM = 18.46

# Place the met3 columns that gather the rails
RZ_COLUMN = 11.7
PLATE_COLUMN = 12.9

# Size the pads
PAD = 0.8
PAD_HEIGHT = 1.2


def row_bottom(row):
    return ARRAY_BOTTOM + row * (SIDE + ROW_GAP)


def rail_y(index):
    if index == 0:
        return ARRAY_BOTTOM - 0.2 - RAIL_WIDTH / 2
    return row_bottom(index - 1) + SIDE + ROW_GAP / 2


def draw_array(cell):
    """Draw the units on one shared out plate with their top-plate rails. Returns the array's right edge."""
    columns = len(ARRAY[0])
    right = ARRAY_LEFT + columns * PITCH - GAP
    top = row_bottom(len(ARRAY) - 1) + SIDE

    # Share one out plate under every unit, reaching left for the switches' vias
    box(cell, "met3", ARRAY_LEFT - 1.0, ARRAY_BOTTOM - 0.3, right + 0.2, top + 0.3)

    # Draw the units and their top-plate stubs
    reach = {}
    for row, nets in enumerate(ARRAY):
        bottom = row_bottom(row)
        for column, net in enumerate(nets):
            x = ARRAY_LEFT + column * PITCH
            centre_x = x + SIDE / 2
            devices.mim_unit(cell, x, bottom, SIDE, strips=3)
            rail = row if RAILS[row] == net else row + 1
            y = rail_y(rail)
            edge = bottom + 1.0 if rail == row else bottom + SIDE - 1.0
            box(cell, "met4", centre_x - STUB_WIDTH / 2, y, centre_x + STUB_WIDTH / 2, edge)
            reach[rail] = max(reach.get(rail, 0.0), centre_x + STUB_WIDTH / 2)

    # Run the rails out to their met3 columns
    half = RAIL_WIDTH / 2
    for index, net in enumerate(RAILS):
        if index not in reach:
            continue
        column = RZ_COLUMN if net == "rz" else PLATE_COLUMN
        y = rail_y(index)
        box(cell, "met4", column - 0.3, y - half, reach[index], y + half)
        via_stack(cell, column, y, "met3", "met4", width=0.6, height=0.6)
    return right


def bottom_pad(cell, net, x, to_met1=True):
    """Draw a pad on the bottom edge, joined to a met1 column above it."""
    box(cell, "met2", x - PAD / 2, 0, x + PAD / 2, PAD_HEIGHT)
    if to_met1:
        via_stack(cell, x, PAD_HEIGHT - 0.25, "met1", "met2")
    label(cell, "met2", net, x, PAD / 2)


def left_pad(cell, net, y, reach):
    """Draw a pad on the left edge with its met2 line out to x = reach."""
    box(cell, "met2", 0, y - PAD / 2, PAD, y + PAD / 2)
    bus(cell, y, PAD, reach)
    label(cell, "met2", net, PAD / 2, y)


def draw(layout):
    cell = layout.create_cell("botbuf_ccomp")
    right = draw_array(cell)
    width = right + 0.2 + 0.3 + RING + INSET
    height = rail_y(len(RAILS) - 1) + RAIL_WIDTH / 2 + 0.3 + RING + INSET
    quiet_x = ROWS_X - 0.8
    quiet_n_x = ROWS_X + 6.1
    vdd_x = 1.0
    out_via_x = ARRAY_LEFT - 0.6

    # Draw the NMOS switches
    nmos_buses = {"out": NMOS_Y - 0.6, "plate": NMOS_Y - 1.3, "rz": NMOS_Y - 2.0}
    nmos_gate = NMOS_Y + FINGER_W + 1.0
    xnq = devices.mos_row(cell, ROWS_X, NMOS_Y, "nfet", FINGER_W, 0.15, ["quiet"] * 4,
                          ["rz", "plate", "rz", "plate", "rz"], nmos_buses, {"quiet": nmos_gate})
    xnf = devices.mos_row(cell, xnq.right + 0.95, NMOS_Y, "nfet", FINGER_W, 0.15, ["quiet_n"] * 2,
                          ["out", "plate", "out"], nmos_buses, {"quiet_n": nmos_gate})

    # Draw the PMOS switches
    pmos_buses = {"out": PMOS_Y - 0.6, "plate": PMOS_Y - 1.3, "rz": PMOS_Y - 2.0}
    pmos_gate = PMOS_Y + FINGER_W + 1.0
    xpf = devices.mos_row(cell, ROWS_X, PMOS_Y, "pfet", FINGER_W, 0.35, ["quiet"] * 2,
                          ["out", "plate", "out"], pmos_buses, {"quiet": pmos_gate}, lvt=True)
    xpq = devices.mos_row(cell, xpf.right + 0.95, PMOS_Y, "pfet", FINGER_W, 0.35, ["quiet_n"] * 4,
                          ["rz", "plate", "rz", "plate", "rz"], pmos_buses, {"quiet_n": pmos_gate}, lvt=True)

    # Run the switch buses right to the columns and the out plate
    bus(cell, nmos_buses["out"], xnf.left - 0.2, out_via_x + 0.3)
    bus(cell, nmos_buses["plate"], xnq.left - 0.2, PLATE_COLUMN + 0.3)
    bus(cell, nmos_buses["rz"], xnq.left - 0.2, RZ_COLUMN + 0.3)
    bus(cell, pmos_buses["out"], xpf.left - 0.2, out_via_x + 0.3)
    bus(cell, pmos_buses["plate"], xpf.left - 0.2, PLATE_COLUMN + 0.3)
    bus(cell, pmos_buses["rz"], xpq.left - 0.2, RZ_COLUMN + 0.3)
    for y in (nmos_buses["out"], pmos_buses["out"]):
        via_stack(cell, out_via_x, y, "met2", "met3")
    for y in (nmos_buses["plate"], pmos_buses["plate"]):
        via_stack(cell, PLATE_COLUMN, y, "met2", "met3")
    for y in (nmos_buses["rz"], pmos_buses["rz"]):
        via_stack(cell, RZ_COLUMN, y, "met2", "met3")

    # Run the met3 columns up to their highest rails
    box(cell, "met3", PLATE_COLUMN - 0.3, nmos_buses["plate"] - 0.3, PLATE_COLUMN + 0.3, rail_y(3) + 0.3)
    box(cell, "met3", RZ_COLUMN - 0.3, rail_y(0) - 0.3, RZ_COLUMN + 0.3, rail_y(2) + 0.3)

    # Join the mode gates on met1 columns down to their pads
    bus(cell, nmos_gate, quiet_x - 0.2, xnq.gate_x[-1] + 0.2)
    bus(cell, pmos_gate, quiet_x - 0.2, xpf.gate_x[-1] + 0.2)
    bus(cell, nmos_gate, xnf.gate_x[0] - 0.2, quiet_n_x + 0.2)
    bus(cell, pmos_gate, xpq.gate_x[0] - 0.2, quiet_n_x + 0.2)
    for x, net in ((quiet_x, "quiet"), (quiet_n_x, "quiet_n")):
        wire(cell, "met1", [(x, PAD_HEIGHT - 0.25), (x, pmos_gate)], width=0.3)
        via_stack(cell, x, nmos_gate, "met1", "met2")
        via_stack(cell, x, pmos_gate, "met1", "met2")
        bottom_pad(cell, net, x)

    # Draw the n-well and its vdd tap, strapped down to the vdd pad
    tap_bottom = pmos_gate + 0.6
    tap_top = tap_bottom + 0.47
    well_left, well_right = xpf.left - 0.4, xpq.right + 0.4
    box(cell, "nwell", well_left, PMOS_Y - 0.4, well_right, tap_top + 0.3)
    box(cell, "tap", xpf.left, tap_bottom, xpq.right, tap_top)
    box(cell, "nsdm", xpf.left - 0.125, tap_bottom - 0.125, xpq.right + 0.125, tap_top + 0.125)
    box(cell, "li", xpf.left, tap_bottom, xpq.right, tap_top)
    box(cell, "met1", vdd_x - 0.15, tap_bottom, xpq.right, tap_top)
    devices.cuts(cell, "licon", xpf.left, tap_bottom, xpq.right, tap_top, devices.CONTACT, devices.CONTACT_PITCH,
                 margin=0.12)
    devices.cuts(cell, "mcon", xpf.left, tap_bottom, xpq.right, tap_top, devices.CONTACT, 0.36, margin=0.06)
    wire(cell, "met1", [(vdd_x, PAD_HEIGHT - 0.25), (vdd_x, tap_top)], width=0.3)
    bottom_pad(cell, "vdd", vdd_x)

    # Draw the zero resistor above the switches
    # Its rz head joins the rz column and its o1 head the o1 pad.
    rz_head, o1_head = devices.poly_resistor(cell, RZ_X, RZ_BOTTOM, 1.0, 4.0)
    via_stack(cell, rz_head[0], rz_head[1], "met1", "met2")
    bus(cell, rz_head[1], rz_head[0] - 0.16, RZ_COLUMN + 0.3)
    via_stack(cell, RZ_COLUMN, rz_head[1], "met2", "met3")
    via_stack(cell, o1_head[0], o1_head[1], "met1", "met2")
    left_pad(cell, "o1", o1_head[1], o1_head[0] + 0.16)

    # Take out from the plate down to its pad
    out_y = o1_head[1] + 2.5
    via_stack(cell, out_via_x, out_y, "met2", "met3")
    left_pad(cell, "out", out_y, out_via_x + 0.3)

    # Close the substrate ring, tie the vss pad to it, and draw the outline
    devices.tap_ring(cell, INSET, INSET, width - INSET, height - INSET, "p", RING)
    vss_x = (quiet_x + quiet_n_x) / 2
    bottom_pad(cell, "vss", vss_x, to_met1=False)
    via_stack(cell, vss_x, INSET + RING / 2, "met1", "met2")
    devices.boundary(cell, 0, 0, width, height)
    return cell
