"""Botbuf compensation bank layout."""

import devices
from devices import box, bus, label, via_stack, wire

SIDE = 22.36
GAP = 1.0
PITCH = SIDE + GAP
RING = 0.47

# Order the units with Cc1 spread symmetrically and a dummy at each end
ROW = ["dummy", "plate", "plate", "rz", "plate", "rz", "plate", "rz", "plate", "plate", "dummy"]

# Place the array and its top-plate rails
ARRAY_LEFT = 1.8
CAPM_BOTTOM = 2.6
RZ_RAIL = 1.4
PLATE_RAIL = CAPM_BOTTOM + SIDE + 1.14
RAIL_WIDTH = 1.0
STUB_WIDTH = 4.0

# Place the switch rows
NMOS_Y = 3.5
PMOS_Y = 9.6
FINGER_W = 2.5


def draw_array(cell):
    """Draw the MIM row on one shared out plate. Returns its last capm's right edge and the rz and plate unit centres."""
    capm_top = CAPM_BOTTOM + SIDE
    centre_y = CAPM_BOTTOM + SIDE / 2
    right = ARRAY_LEFT + (len(ROW) - 1) * PITCH + SIDE

    # Share one out plate under every unit
    box(cell, "met3", ARRAY_LEFT - 1.2, CAPM_BOTTOM - 0.3, right + 0.9, capm_top + 0.3)

    # Draw the units and their top-plate stubs
    rz_x, plate_x = [], []
    for index, net in enumerate(ROW):
        x = ARRAY_LEFT + index * PITCH
        centre_x = x + SIDE / 2
        devices.mim_unit(cell, x, CAPM_BOTTOM, SIDE, strips=3)
        if net == "rz":
            box(cell, "met4", centre_x - STUB_WIDTH / 2, RZ_RAIL, centre_x + STUB_WIDTH / 2, CAPM_BOTTOM + 1.0)
            rz_x.append(centre_x)
        elif net == "plate":
            box(cell, "met4", centre_x - STUB_WIDTH / 2, capm_top - 1.0, centre_x + STUB_WIDTH / 2, PLATE_RAIL)
            plate_x.append(centre_x)

    # Tie both dummy plates to out
    # The via3 must land on plate metal outside the capm, so each dummy reaches out sideways.
    left_via = ARRAY_LEFT - 0.6
    box(cell, "met4", left_via - 0.25, centre_y - 0.5, ARRAY_LEFT + 1.0, centre_y + 0.5)
    via_stack(cell, left_via, centre_y, "met3", "met4", width=0.6, height=0.6)
    right_via = right + 0.55
    box(cell, "met4", right - 1.0, centre_y - 0.5, right_via + 0.25, centre_y + 0.5)
    via_stack(cell, right_via, centre_y, "met3", "met4")

    return right, rz_x, plate_x


def draw(layout):
    cell = layout.create_cell("botbuf_ccomp")
    right, rz_x, plate_x = draw_array(cell)

    # Place the columns right of the array
    out_x = right + 0.45
    plate_column = right + 1.8
    rz_column = right + 2.8
    resistor_x = right + 3.8
    quiet_x = right + 5.6
    rows_x = right + 6.4
    quiet_n_x = right + 12.5
    width = right + 13.1 + RING
    height = PLATE_RAIL + RAIL_WIDTH / 2 + 0.13 + RING

    # Run the top-plate rails on met4
    rail_half = RAIL_WIDTH / 2
    box(cell, "met4", rz_x[0] - STUB_WIDTH / 2, RZ_RAIL - rail_half, rz_column + 0.3, RZ_RAIL + rail_half)
    box(cell, "met4", plate_x[0] - STUB_WIDTH / 2, PLATE_RAIL - rail_half, plate_column + 0.3, PLATE_RAIL + rail_half)
    via_stack(cell, rz_column, RZ_RAIL, "met3", "met4", width=0.6, height=0.6)
    via_stack(cell, plate_column, PLATE_RAIL, "met3", "met4", width=0.6, height=0.6)

    # Draw the NMOS switches
    nmos_buses = {"out": NMOS_Y - 0.6, "plate": NMOS_Y - 1.3, "rz": NMOS_Y - 2.0}
    nmos_gate = NMOS_Y + FINGER_W + 1.0
    xnq = devices.mos_row(cell, rows_x, NMOS_Y, "nfet", FINGER_W, 0.15, ["quiet"] * 4,
                          ["rz", "plate", "rz", "plate", "rz"], nmos_buses, {"quiet": nmos_gate})
    xnf = devices.mos_row(cell, xnq.right + 0.95, NMOS_Y, "nfet", FINGER_W, 0.15, ["quiet_n"] * 2,
                          ["out", "plate", "out"], nmos_buses, {"quiet_n": nmos_gate})

    # Draw the PMOS switches
    pmos_buses = {"out": PMOS_Y - 0.6, "plate": PMOS_Y - 1.3, "rz": PMOS_Y - 2.0}
    pmos_gate = PMOS_Y + FINGER_W + 1.0
    xpf = devices.mos_row(cell, rows_x, PMOS_Y, "pfet", FINGER_W, 0.35, ["quiet"] * 2,
                          ["out", "plate", "out"], pmos_buses, {"quiet": pmos_gate}, lvt=True)
    xpq = devices.mos_row(cell, xpf.right + 0.95, PMOS_Y, "pfet", FINGER_W, 0.35, ["quiet_n"] * 4,
                          ["rz", "plate", "rz", "plate", "rz"], pmos_buses, {"quiet_n": pmos_gate}, lvt=True)

    # Bring the switch buses out to the columns
    bus(cell, nmos_buses["out"], out_x - 0.3, xnf.right + 0.2)
    bus(cell, nmos_buses["plate"], plate_column - 0.3, xnf.right + 0.2)
    bus(cell, nmos_buses["rz"], rz_column - 0.3, xnq.right + 0.2)
    bus(cell, pmos_buses["out"], out_x - 0.3, xpf.right + 0.2)
    bus(cell, pmos_buses["plate"], plate_column - 0.3, xpq.right + 0.2)
    bus(cell, pmos_buses["rz"], rz_column - 0.3, xpq.right + 0.2)
    for y in (nmos_buses["out"], pmos_buses["out"]):
        via_stack(cell, out_x, y, "met2", "met3")
    for y in (nmos_buses["plate"], pmos_buses["plate"]):
        via_stack(cell, plate_column, y, "met2", "met3")
    for y in (nmos_buses["rz"], pmos_buses["rz"]):
        via_stack(cell, rz_column, y, "met2", "met3")

    # Run the met3 columns up to the rails
    box(cell, "met3", plate_column - 0.3, nmos_buses["plate"] - 0.3, plate_column + 0.3, PLATE_RAIL + 0.3)
    box(cell, "met3", rz_column - 0.3, RZ_RAIL - 0.3, rz_column + 0.3, pmos_buses["rz"] + 0.3)

    # Join the mode gates on met1 columns
    bus(cell, nmos_gate, quiet_x - 0.2, xnq.gate_x[-1] + 0.2)
    bus(cell, pmos_gate, quiet_x - 0.2, xpf.gate_x[-1] + 0.2)
    bus(cell, nmos_gate, xnf.gate_x[0] - 0.2, quiet_n_x + 0.2)
    bus(cell, pmos_gate, xpq.gate_x[0] - 0.2, quiet_n_x + 0.2)
    for x in (quiet_x, quiet_n_x):
        wire(cell, "met1", [(x, nmos_gate), (x, pmos_gate)], width=0.3)
        via_stack(cell, x, nmos_gate, "met1", "met2")
        via_stack(cell, x, pmos_gate, "met1", "met2")

    # Land the zero resistor's rz head on the PMOS rz bus
    body_y = pmos_buses["rz"] + 1.08
    (rz_head, o1_head) = devices.poly_resistor(cell, resistor_x, body_y, 1.0, 4.0)
    via_stack(cell, rz_head[0], rz_head[1], "met1", "met2")

    # Draw the n-well and its vdd tap
    tap_bottom = pmos_gate + 0.6
    tap_top = tap_bottom + 0.47
    well_left, well_right = xpf.left - 0.4, xpq.right + 0.4
    box(cell, "nwell", well_left, PMOS_Y - 0.4, well_right, tap_top + 0.3)
    box(cell, "tap", xpf.left, tap_bottom, xpq.right, tap_top)
    box(cell, "nsdm", xpf.left - 0.125, tap_bottom - 0.125, xpq.right + 0.125, tap_top + 0.125)
    box(cell, "li", xpf.left, tap_bottom, xpq.right, tap_top)
    box(cell, "met1", xpf.left, tap_bottom, xpq.right, tap_top)
    devices.cuts(cell, "licon", xpf.left, tap_bottom, xpq.right, tap_top, devices.CONTACT, devices.CONTACT_PITCH,
                 margin=0.12)
    devices.cuts(cell, "mcon", xpf.left, tap_bottom, xpq.right, tap_top, devices.CONTACT, 0.36, margin=0.06)

    # Close the substrate ring and outline
    devices.tap_ring(cell, 0, 0, width, height, "p", RING)
    devices.boundary(cell, 0, 0, width, height)

    # Label the ports
    label(cell, "met1", "vdd", (xpf.left + xpq.right) / 2, (tap_bottom + tap_top) / 2)
    label(cell, "met1", "vss", width / 2, RING / 2)
    label(cell, "met1", "o1", o1_head[0], o1_head[1])
    label(cell, "met3", "out", out_x + 0.1, CAPM_BOTTOM + 4.0)
    label(cell, "met1", "quiet", quiet_x, (nmos_gate + pmos_gate) / 2)
    label(cell, "met1", "quiet_n", quiet_n_x, (nmos_gate + pmos_gate) / 2)
    return cell
