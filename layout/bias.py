"""Botbuf bias reference layout."""

from devices import boundary, box, bus, cuts, label, mim_unit, mos_row, poly_resistor, tap_ring, via_stack, wire

# Source resistor body, as xr in the schematic
RESISTOR_LENGTH = 21.6

RING = 0.47

# Place met1 trunks in the left channel
TRUNKS = {"sn": 1.2, "ng": 1.9, "vbp": 2.6, "nr": 3.3}

# Set the outline and the n-well
WIDTH = 47.45
HEIGHT = 37.51
WELL = (4.0, 23.0, 38.45, 36.32)
WELL_RING = (4.25, 23.25, 38.2, 36.07)

# Pin pads on the left edge
LEFT_PINS = {"nr": 5.0, "ng": 7.0, "sn": 9.0, "vbp": 14.5, "vss": 17.0, "pd": 19.5, "pd_n": 29.6, "vdd": 33.2}
PAD = 0.6


class Router:
    """Collect bus taps by net and level, then draw each met2 bus out to its trunk or ring."""

    def __init__(self, cell):
        self.cell = cell
        self.taps = {}

    def add(self, net, y, x):
        self.taps.setdefault((net, y), []).append(x)

    def add_row(self, row, diffusions, gates, buses, gate_buses):
        for x, net in zip(row.sd_x, diffusions):
            if net != "s1" and buses[net] is not None:
                self.add(net, buses[net], x)
        for x, net in zip(row.gate_x, gates):
            self.add(net, gate_buses[net], x)

    def draw(self):
        anchors = dict(TRUNKS, vss=RING / 2, vdd=WELL_RING[0] + RING / 2)
        spans = {}
        for (net, y), xs in self.taps.items():
            anchor = anchors[net]
            bus(self.cell, y, anchor - 0.16, max(xs) + 0.16)
            via_stack(self.cell, anchor, y, "met1", "met2")
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))

        # Join each net's levels on its trunk
        for net, x in TRUNKS.items():
            low, high = spans[net]
            wire(self.cell, "met1", [(x, low), (x, high)])
        return spans


def tap_column(cell, left, bottom, top, bus_y):
    """Substrate tap strip 0.41 um wide, strapped down to the vss bus."""
    centre = left + 0.205
    box(cell, "tap", left, bottom, left + 0.41, top)
    box(cell, "psdm", left - 0.125, bottom - 0.125, left + 0.535, top + 0.125)
    cuts(cell, "licon", left, bottom + 0.06, left + 0.41, top - 0.06, 0.17, 0.34, margin=0.12)
    box(cell, "li", centre - 0.085, bottom, centre + 0.085, top)
    cuts(cell, "mcon", centre - 0.085, bottom + 0.06, centre + 0.085, top - 0.06, 0.17, 0.36)
    box(cell, "met1", centre - 0.145, bus_y - 0.16, centre + 0.145, top)
    via_stack(cell, centre, bus_y, "met1", "met2")


def draw(layout):
    cell = layout.create_cell("botbuf_bias")
    router = Router(cell)

    # Set the bus levels of the lower band
    low_buses = {"sn": 1.3, "vss": 1.9, "ng": 2.5, "vbp": 3.1, "nr": 3.7}
    row_y = 4.3
    low_gates = {"ng": row_y + 16.9, "nr": row_y + 17.5, "sn": row_y + 18.1}

    # Draw the NMOS pair as D B B | A | B B D, one 16/4 finger a unit
    # The dummies sit on nr with gate and both sides, so LVS drops them. The tap columns between the strips
    # keep the top of every finger within 15 um of a p-tap (LU.2).
    strips = [
        (["nr", "ng", "ng"], ["nr", "nr", "vbp", "nr"]),
        (["ng"], ["vss", "ng"]),
        (["ng", "ng", "nr"], ["nr", "vbp", "nr", "nr"]),
    ]
    x = 4.2
    for index, (gates, diffusions) in enumerate(strips):
        if index:
            tap_column(cell, x + 0.35, row_y, row_y + 16, low_buses["vss"])
            router.add("vss", low_buses["vss"], x + 0.555)
            x += 1.11
        row = mos_row(cell, x, row_y, "nfet", 16, 4, gates, diffusions, low_buses, low_gates)
        router.add_row(row, diffusions, gates, low_buses, low_gates)
        x = row.right
    pair_right = row.right

    # Draw the ng pull beside the pair
    # Its gate line runs up beside the well as the pd trunk.
    pd_y = 27.4
    ng_pull = mos_row(cell, pair_right + 0.74, row_y, "nfet", 1, 0.5, ["pd"], ["vss", "ng"], low_buses, {"pd": pd_y})
    for x, net in zip(ng_pull.sd_x, ["vss", "ng"]):
        router.add(net, low_buses[net], x)
    pd_x = ng_pull.gate_x[0]

    # Draw the source resistor as one straight body
    # Each extra segment of a folded one adds a head of about 300 ohm, and two segments cut the current by 6%.
    resistor_x = ng_pull.right + 0.56
    bottom_head, top_head = poly_resistor(cell, resistor_x, row_y + 2.16, 1.0, RESISTOR_LENGTH)
    hx, hy = bottom_head
    box(cell, "met1", hx - 0.13, low_buses["nr"] - 0.16, hx + 0.13, hy)
    via_stack(cell, hx, low_buses["nr"], "met1", "met2")
    router.add("nr", low_buses["nr"], hx)
    wire(cell, "met1", [top_head, (WIDTH - RING / 2, top_head[1])], width=0.5)

    # Draw the start-up sense and injector
    sense_x = resistor_x + 2.2
    sense = mos_row(cell, sense_x, row_y, "nfet", 4, 1, ["ng"], ["sn", "vss"], low_buses, low_gates)
    router.add_row(sense, ["sn", "vss"], ["ng"], low_buses, low_gates)
    injector = mos_row(cell, sense.right + 1.0, row_y, "nfet", 2, 1, ["sn"], ["vbp", "ng"], low_buses, low_gates, lvt=True)
    router.add_row(injector, ["vbp", "ng"], ["sn"], low_buses, low_gates)

    # Hold the injector's gate from above it, strapped to its gate line and the ring
    # pd crosses the resistor on the nr gate track, which ends at the pair.
    hold_y = low_gates["nr"]
    hold = mos_row(cell, injector.gate_x[0] + 0.2, 7.3, "nfet", 0.42, 0.5, ["pd"], ["sn", "vss"],
                   {"sn": None, "vss": None}, {"pd": hold_y})
    box(cell, "met1", injector.gate_x[0], hold.bottom, hold.sd_x[0], hold.top)
    box(cell, "met1", hold.sd_x[1], hold.bottom, WIDTH - RING, hold.top)
    bus(cell, hold_y, pd_x - 0.16, hold.gate_x[0] + 0.16)
    via_stack(cell, pd_x, hold_y, "met1", "met2")

    # Draw the n-well with its own tap ring
    box(cell, "nwell", *WELL)
    tap_ring(cell, *WELL_RING, "n")
    inner = WELL_RING[0] + RING + 0.58

    # Draw the vbp pull on the mirror's buses, with pd_n out to the well's edge
    mirror_buses = {"vdd": 24.3, "vbp": 24.9, "ng": 25.5}
    pd_n_y = 29.6
    vbp_pull = mos_row(cell, inner, 26.0, "pfet", 2, 0.5, ["pd_n"], ["vdd", "vbp"], mirror_buses, {"pd_n": pd_n_y})
    for x, net in zip(vbp_pull.sd_x, ["vdd", "vbp"]):
        router.add(net, mirror_buses[net], x)
    bus(cell, pd_n_y, WELL[0], vbp_pull.gate_x[0] + 0.16)

    # Draw the PMOS mirror as D A B D, one 8/1 finger a device like the load units
    # Each dummy shares a drain and has both sides on it, so LVS drops it.
    mirror_gates = {"vbp": 35.2}
    gates = ["vbp"] * 4
    diffusions = ["vbp", "vbp", "vdd", "ng", "ng"]
    mirror = mos_row(cell, vbp_pull.right + 0.27, 26.0, "pfet", 8, 1, gates, diffusions, mirror_buses, mirror_gates, lvt=True)
    router.add_row(mirror, diffusions, gates, mirror_buses, mirror_gates)

    # Join the implant across the 0.27 um gap, which would leave it under its 0.38 um spacing
    box(cell, "psdm", vbp_pull.right, vbp_pull.bottom - 0.125, mirror.left, vbp_pull.top + 0.125)

    # Stack the two long pull-up devices, s1 on the left and s0 and sn on the right
    jog_x = mirror.right + 0.45
    pull_x = jog_x + 0.32
    first_buses, first_gates = {"s1": 24.9, "s0": None}, {"vss": 27.4}
    first = mos_row(cell, pull_x, 26.0, "pfet", 0.42, 20, ["vss"], ["s1", "s0"], first_buses, first_gates, lvt=True)
    router.add_row(first, ["s1", "s0"], ["vss"], first_buses, first_gates)
    second_buses, second_gates = {"s1": 28.0, "sn": 28.6}, {"vss": 30.6}
    second = mos_row(cell, pull_x, 29.2, "pfet", 0.42, 20, ["vss"], ["s1", "sn"], second_buses, second_gates, lvt=True)
    router.add_row(second, ["s1", "sn"], ["vss"], second_buses, second_gates)

    # Join s1 between the mirror and the strips
    for y in (first_buses["s1"], second_buses["s1"]):
        bus(cell, y, jog_x - 0.16, first.sd_x[0] + 0.16)
        via_stack(cell, jog_x, y, "met1", "met2")
    wire(cell, "met1", [(jog_x, first_buses["s1"]), (jog_x, second_buses["s1"])])

    # Cut the pull-up at its vdd end, strapped to the first strip and the ring
    cut = mos_row(cell, first.right + 0.27, 26.0, "pfet", 0.42, 0.5, ["pd"], ["s0", "vdd"],
                  {"s0": None, "vdd": None}, {"pd": pd_y})
    box(cell, "met1", first.sd_x[1], cut.bottom, cut.sd_x[0], cut.top)
    box(cell, "met1", cut.sd_x[1], cut.bottom, WELL_RING[2] - RING, cut.top)
    box(cell, "psdm", first.right, cut.bottom - 0.125, cut.left, cut.top + 0.125)
    bus(cell, pd_y, cut.gate_x[0] - 0.16, pd_x + 0.16)

    spans = router.draw()

    # Place the decoupling MIM over the pair
    # Its met3 plate is strapped to the n-tap ring beyond the capm, and the pair below uses met2 at most.
    capm_x, capm_y, side = 6.0, 0.9, 22.4
    mim_unit(cell, capm_x, capm_y, side)
    strap_x = capm_x + side + 1.6
    box(cell, "met3", capm_x + side - 1.0, WELL_RING[1] - 0.3, strap_x + 0.5, WELL_RING[1] + RING)
    via_stack(cell, strap_x, WELL_RING[1] + RING / 2, "met1", "met3")

    # Take the top plate out to the vbp trunk
    plate_y = capm_y + side / 2
    via_stack(cell, TRUNKS["vbp"], plate_y, "met1", "met4")
    wire(cell, "met4", [(TRUNKS["vbp"], plate_y), (capm_x + 1.0, plate_y)], width=1.0)

    # Close the substrate ring and outline
    tap_ring(cell, 0, 0, WIDTH, HEIGHT, "p")
    boundary(cell, 0, 0, WIDTH, HEIGHT)

    # Bring the ports out to pads on the left edge
    for net, y in LEFT_PINS.items():
        if net == "vss":
            via_stack(cell, RING / 2, y, "met1", "met2")
            box(cell, "met2", 0, y - PAD / 2, RING / 2 + 0.3, y + PAD / 2)
            continue
        if net == "pd_n":
            box(cell, "met2", 0, y - PAD / 2, WELL[0] + 0.2, y + PAD / 2)
            continue
        x = {"vdd": WELL_RING[0] + RING / 2, "pd": pd_x}.get(net) or TRUNKS[net]
        via_stack(cell, x, y, "met1", "met2")
        box(cell, "met2", 0, y - PAD / 2, x, y + PAD / 2)
        label(cell, "met2", net, PAD / 2, y)
    label(cell, "met2", "vss", PAD / 2, LEFT_PINS["vss"])
    label(cell, "met2", "pd_n", PAD / 2, LEFT_PINS["pd_n"])

    # Label inner nets
    for net, x in TRUNKS.items():
        low, high = spans[net]
        if net not in LEFT_PINS:
            label(cell, "met1", net, x, (low + high) / 2)
    label(cell, "met1", "s1", jog_x, (first_buses["s1"] + second_buses["s1"]) / 2)
    label(cell, "met1", "s0", (first.right + cut.left) / 2, (cut.bottom + cut.top) / 2)
    return cell
