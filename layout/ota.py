"""Botbuf OTA layout."""

from devices import CONTACT, CONTACT_PITCH, Buses, box, boundary, bus, cuts, label, mos_row, snap, spread, tap_ring, via_stack, wire

# Finger width, length and count per device
SIZES = {
    "xm1": (18, 2, 8),
    "xm2": (18, 2, 8),
    "xm3": (15, 4, 8),
    "xm4": (15, 4, 8),
    "xm5": (8, 1, 6),
    "xm5b": (8, 1, 4),
    "xm6a": (11.25, 0.5, 10),
    "xm6b": (11.25, 0.5, 26),
    "xm7a": (8, 1, 10),
    "xm7b": (8, 1, 10),
    "xm8": (10, 0.35, 4),
    "xm9": (5, 0.15, 2),
    "xm10": (10, 0.15, 2),
    "xm11": (1, 0.5, 1),
    "xm12": (8, 0.35, 2),
}

# Rows of the mirror, one per NMOS tier
MIRROR_ROWS = 2

# Bus and trunk widths in um
WIDE = {"vdd": 0.8, "vss": 0.8, "out": 0.8, "tail": 0.6, "o1": 0.5, "d1": 0.5, "d5b": 0.5, "d7b": 0.5, "s6b": 0.5}
GATE_BUS = 0.32
TRUNK = {"out": 1.2}
BUS_SPACE = 0.4
ROW_GAP = 2.0
NMOS_GAP = 0.75
RING = 0.47


def tap_bar(cell, left, bottom, right, top, kind, inset):
    """Draw a straight tap with contacts up to met1, keeping them inset from both ends."""
    box(cell, "tap", left, bottom, right, top)
    box(cell, "psdm" if kind == "p" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    box(cell, "li", left, bottom, right, top)
    box(cell, "met1", left, bottom, right, top)
    if right - left > top - bottom:
        left, right = left + inset, right - inset
    else:
        bottom, top = bottom + inset, top - inset
    cuts(cell, "licon", left, bottom, right, top, CONTACT, CONTACT_PITCH, margin=0.12)
    cuts(cell, "mcon", left, bottom, right, top, CONTACT, 0.36, margin=0.06)


def stack(start, widths, upward=True):
    """Centres of buses of the given widths, packed from start."""
    centres, edge = [], start
    for width in widths:
        centre = edge + width / 2 if upward else edge - width / 2
        centres.append(snap(centre))
        edge = centre + width / 2 + BUS_SPACE if upward else centre - width / 2 - BUS_SPACE
    return centres


def centroid_row(source, first, second, dummy=True, rows=1, flip=False):
    """Gates and columns of two devices in ABBA pairs around shared sources, given (gate, drain) of each.

    With rows above 1 this is one of that many rows, each holding an equal share of the pairs. A flipped row
    starts with the second device (BAAB), so that stacked rows cross-couple.
    """
    fingers = SIZES[first[0]][2]
    if fingers % 2 or SIZES[second[0]][2] != fingers or fingers % rows:
        raise ValueError(f"{first[0]} and {second[0]} need the same even finger count, split over {rows} rows")
    gates, columns = [], [source]
    if dummy:
        gates, columns = [source], [source, source]
    for pair in range(fingers // rows):
        _, gate, drain = first if (pair % 4 in (0, 3)) != flip else second
        gates += [gate, gate]
        columns += [drain, source]
    if dummy:
        gates.append(source)
        columns.append(source)
    return gates, columns


def split_row(source, first, second):
    """Gates and columns of two devices of one finger size but unequal counts, given (gate, drain) of each.

    Each device's finger pairs are spread along the row as evenly as the counts allow, between end dummies.
    """
    counts = {device: SIZES[device[0]][2] // 2 for device in (first, second)}
    if any(SIZES[name][2] % 2 for name, *_ in counts):
        raise ValueError(f"{first[0]} and {second[0]} need even finger counts")
    gates, columns = [source], [source, source]
    for _, gate, drain in spread(counts, sum(counts.values())):
        gates += [gate, gate]
        columns += [drain, source]
    gates.append(source)
    columns.append(source)
    return gates, columns


def unit_row(source, gate, devices):
    """Gates and columns of a row of equal fingers, drains mirrored about the row centre."""
    pairs, singles = {}, []
    for name, drain in devices:
        fingers = SIZES[name][2]
        if fingers % 2:
            raise ValueError(f"{name} needs an even finger count to share its source columns")
        pairs[drain] = fingers // 4
        if fingers // 2 % 2:
            singles.append(drain)

    # Put one odd drain in the centre and pair the others off across it
    centre = singles.pop(0) if len(singles) % 2 else None
    mixed = list(zip(singles[::2], singles[1::2]))
    for index in range(len(mixed)):
        pairs[index] = 1
    half = spread({net: count for net, count in pairs.items() if count}, sum(pairs.values()))
    left = [mixed[net][0] if isinstance(net, int) else net for net in half]
    right = [mixed[net][1] if isinstance(net, int) else net for net in half]
    drains = left + ([centre] if centre else []) + right[::-1]

    columns = [source]
    for drain in drains:
        columns += [drain, source]
    return [gate] * len(drains) * 2, columns


def row_width(name, fingers=None):
    _, length, count = SIZES[name]
    return snap((fingers or count) * snap(length + 0.29) + 0.29)


def draw(layout):
    cell = layout.create_cell("botbuf_ota")
    buses = Buses()

    # Plan the columns and gates of every row
    pair_gates, pair_columns = centroid_row("tail", ("xm1", "inn", "d1"), ("xm2", "inp", "o1"))
    mirror_plans = [
        centroid_row("vss", ("xm3", "d1", "d1"), ("xm4", "d1", "o1"), rows=MIRROR_ROWS, flip=bool(tier % 2))
        for tier in range(MIRROR_ROWS)
    ]
    units = [("xm5", "tail"), ("xm5b", "d5b"), ("xm7a", "out"), ("xm7b", "d7b")]
    unit_gates, unit_columns = unit_row("vdd", "vbp", units)
    if len({SIZES[name][:2] for name, _ in units}) != 1:
        raise ValueError("xm5, xm5b, xm7a and xm7b must share one unit finger")
    if SIZES["xm6a"][:2] != SIZES["xm6b"][:2]:
        raise ValueError("xm6a and xm6b must share one finger")

    # Share the out columns between the xm6 parts, whose sources differ
    # The end dummies then sit on out, with drain, gate and source all on that net.
    stage_gates, stage_columns = split_row("out", ("xm6a", "o1", "vss"), ("xm6b", "o1", "s6b"))
    switch_columns = ["d7b", "out"] * (SIZES["xm8"][2] // 2) + ["d7b"]
    shunt_columns = ["d7b", "out"] * (SIZES["xm9"][2] // 2) + ["d7b"]
    footer_columns = ["vss", "s6b"] * (SIZES["xm10"][2] // 2) + ["vss"]
    tail_switch_columns = ["d5b", "tail"] * (SIZES["xm12"][2] // 2) + ["d5b"]

    # Place the NMOS rows in two tiers
    x_mirror = 1.0
    mirror_width = row_width("xm3", len(mirror_plans[0][0]))
    x_right = snap(x_mirror + mirror_width + NMOS_GAP)
    x_pull = snap(x_right + 1.0)
    x_footer = snap(x_pull + row_width("xm11") + ROW_GAP)
    x_shunt = snap(x_footer + row_width("xm10") + ROW_GAP)
    w3, l3, _ = SIZES["xm3"]
    w6, l6, n6 = SIZES["xm6a"]
    w9, l9, n9 = SIZES["xm9"]
    w10, l10, n10 = SIZES["xm10"]
    w11, l11, _ = SIZES["xm11"]

    # Draw each tier over its own bus stack, with a substrate bar above it
    # A single 30 um tall mirror would be out of the 15 um latch-up reach of its taps, so it is split in two rows.
    tiers = []
    base = RING + 0.5
    for tier, (mirror_gates, mirror_columns) in enumerate(mirror_plans):
        lower = stack(base, [WIDE["d1"], WIDE["o1"], WIDE["vss"]])
        lower_bus = {"d1": lower[0], "d7b": lower[0], "s6b": lower[0], "o1": lower[1], "out": lower[1], "vss": lower[2]}
        y_n = snap(lower[2] + WIDE["vss"] / 2 + 0.45)
        pad = snap(y_n + w3 + 0.405)
        mirror_gate_bus = dict(zip(["d1", "vss"], stack(pad + 0.46 - GATE_BUS / 2, [GATE_BUS, GATE_BUS])))
        mirror = mos_row(cell, x_mirror, y_n, "nfet", w3, l3, mirror_gates, mirror_columns, lower_bus, mirror_gate_bus, lvt=True)
        rows = [(mirror, mirror_columns, mirror_gates, mirror_gate_bus)]

        if tier == 0:
            pad = snap(y_n + w6 + 0.405)
            gate_bus = dict(zip(["o1", "out"], stack(pad + 0.46 - GATE_BUS / 2, [GATE_BUS, GATE_BUS])))
            stage = mos_row(cell, x_right, y_n, "nfet", w6, l6, stage_gates, stage_columns, lower_bus, gate_bus, lvt=True)
            rows.append((stage, stage_columns, stage_gates, gate_bus))
        else:
            gate_bus = {"quiet_n": snap(y_n + max(w9, w10) + 0.405 + 0.46)}
            footer = mos_row(cell, x_footer, y_n, "nfet", w10, l10, ["quiet_n"] * n10, footer_columns, lower_bus, gate_bus)
            shunt = mos_row(cell, x_shunt, y_n, "nfet", w9, l9, ["quiet_n"] * n9, shunt_columns, lower_bus, gate_bus, lvt=True)
            rows.append((footer, footer_columns, ["quiet_n"] * n10, gate_bus))
            rows.append((shunt, shunt_columns, ["quiet_n"] * n9, gate_bus))

            # Pull o1 down in power-down from the tier's o1 track
            pd_bus = {"pd": snap(y_n + w11 + 0.405 + 0.46)}
            pull = mos_row(cell, x_pull, y_n, "nfet", w11, l11, ["pd"], ["o1", "vss"], lower_bus, pd_bus)
            rows.append((pull, ["o1", "vss"], ["pd"], pd_bus))

        # Collect their bus segments
        top = 0
        for row, columns, gates, gate_buses in rows:
            for x, net in zip(row.sd_x, columns):
                buses.add(net, lower_bus[net], x, WIDE[net])
            for x, net in zip(row.gate_x, gates):
                buses.add(net, gate_buses[net], x, GATE_BUS)
            top = max([top] + [y + GATE_BUS / 2 for y in gate_buses.values()])
        bar = snap(top + 0.35)
        tiers.append({"lower": lower_bus, "mirror_gate": mirror_gate_bus, "gate": gate_bus, "rows": rows, "bar": bar})
        base = bar + RING + 0.5
    lower_top = top
    stage = tiers[0]["rows"][1][0]
    stage_gate_bus = tiers[0]["gate"]
    shunt_gate_bus = tiers[1]["gate"]

    # Place the PMOS band in one n-well
    well_bottom = snap(lower_top + 2.0)
    ring_bottom = snap(well_bottom + 0.25)
    upper = stack(ring_bottom + RING + 0.6, [WIDE["vdd"], WIDE["d1"], WIDE["out"], WIDE["d5b"], WIDE["tail"]])
    upper_bus = {"vdd": upper[0], "d1": upper[1], "d7b": upper[1], "o1": upper[2], "out": upper[2], "d5b": upper[3], "tail": upper[4]}
    y_p = snap(upper[4] + WIDE["tail"] / 2 + 0.45)
    x_pair = 3.2
    x_unit = snap(x_pair + row_width("xm1", len(pair_gates)) + ROW_GAP)
    x_switch = snap(x_unit + row_width("xm5", len(unit_gates)) + ROW_GAP)
    x_tail_switch = snap(x_switch + row_width("xm8") + ROW_GAP)

    # Draw the PMOS rows
    w1, l1, _ = SIZES["xm1"]
    pad = snap(y_p + w1 + 0.405)
    pair_gate_bus = dict(zip(["inn", "inp", "tail"], stack(pad + 0.46 - GATE_BUS / 2, [GATE_BUS] * 3)))
    pair = mos_row(cell, x_pair, y_p, "pfet", w1, l1, pair_gates, pair_columns, upper_bus, pair_gate_bus, lvt=True)

    w5, l5, _ = SIZES["xm5"]
    unit_gate_bus = {"vbp": snap(y_p + w5 + 0.405 + 0.46)}
    unit = mos_row(cell, x_unit, y_p, "pfet", w5, l5, unit_gates, unit_columns, upper_bus, unit_gate_bus, lvt=True)

    w8, l8, n8 = SIZES["xm8"]
    switch_gate_bus = {"quiet": snap(y_p + w8 + 0.405 + 0.46)}
    switch = mos_row(cell, x_switch, y_p, "pfet", w8, l8, ["quiet"] * n8, switch_columns, upper_bus, switch_gate_bus, lvt=True)

    w12, l12, n12 = SIZES["xm12"]
    tail_switch_gate_bus = {"quiet_n": snap(y_p + w12 + 0.405 + 0.46)}
    tail_switch = mos_row(
        cell, x_tail_switch, y_p, "pfet", w12, l12, ["quiet_n"] * n12, tail_switch_columns, upper_bus, tail_switch_gate_bus, lvt=True
    )

    # Collect their bus segments
    for row, columns, gates, gate_bus in (
        (pair, pair_columns, pair_gates, pair_gate_bus),
        (unit, unit_columns, unit_gates, unit_gate_bus),
        (switch, switch_columns, ["quiet"] * n8, switch_gate_bus),
        (tail_switch, tail_switch_columns, ["quiet_n"] * n12, tail_switch_gate_bus),
    ):
        for x, net in zip(row.sd_x, columns):
            buses.add(net, upper_bus[net], x, WIDE[net])
        for x, net in zip(row.gate_x, gates):
            buses.add(net, gate_bus[net], x, GATE_BUS)
    upper_top = max(pair_gate_bus["tail"], unit_gate_bus["vbp"], switch_gate_bus["quiet"], tail_switch_gate_bus["quiet_n"]) + GATE_BUS / 2

    # Draw the well and its tap ring
    ring_left, ring_right = snap(x_pair - 1.2 - RING), snap(tail_switch.right + 1.2 + RING)
    ring_top = snap(upper_top + 0.6 + RING)
    tap_ring(cell, ring_left, ring_bottom, ring_right, ring_top, "n")
    box(cell, "nwell", ring_left - 0.25, well_bottom, ring_right + 0.25, ring_top + 0.25)

    # Draw the substrate ring
    nmos_right = max(row.right for tier in tiers for row, *_ in tier["rows"])
    right = snap(max(ring_right + 1.75, nmos_right + 1.0))
    top = snap(ring_top + 0.25 + 1.2)
    tap_ring(cell, 0, 0, right, top, "p")

    # Add taps inside the rings
    # The mirror rows and the pair are too tall for the 15 um latch-up reach of a ring tap.
    # A substrate bar runs above each NMOS tier, and a well tap column splits the n-well.
    for tier in tiers:
        tap_bar(cell, 0, tier["bar"], right, tier["bar"] + RING, "p", RING + 0.2)
    column = snap((pair.right + x_unit - RING) / 2)
    tap_bar(cell, column, ring_bottom, column + RING, ring_top, "n", RING + 0.2)
    boundary(cell, 0, 0, right, top)

    # Tie the supply buses to their rings
    for x in (ring_left + RING / 2, ring_right - RING / 2):
        buses.add("vdd", upper_bus["vdd"], x, WIDE["vdd"])
        via_stack(cell, x, upper_bus["vdd"], "met1", "met2", height=WIDE["vdd"] - 0.17)
    for tier in tiers:
        for x in (RING / 2, right - RING / 2):
            buses.add("vss", tier["lower"]["vss"], x, WIDE["vss"])
            via_stack(cell, x, tier["lower"]["vss"], "met1", "met2", height=WIDE["vss"] - 0.17)
        buses.add("vss", tier["mirror_gate"]["vss"], RING / 2, GATE_BUS)
        via_stack(cell, RING / 2, tier["mirror_gate"]["vss"], "met1", "met2")

    # Join the bands and tiers with met3 trunks
    first, second = tiers
    d1_stops = [(upper_bus["d1"], WIDE["d1"])]
    for tier in tiers:
        d1_stops += [(tier["mirror_gate"]["d1"], GATE_BUS), (tier["lower"]["d1"], WIDE["d1"])]
    trunks = [
        ("d1", snap(x_pair + 0.3 * (pair.right - x_pair)), d1_stops),
        ("o1", snap(x_pair + 0.7 * (pair.right - x_pair)), [
            (upper_bus["o1"], WIDE["o1"]), (second["lower"]["o1"], WIDE["o1"]),
            (stage_gate_bus["o1"], GATE_BUS), (first["lower"]["o1"], WIDE["o1"]),
        ]),
        ("tail", snap((x_pair + pair.right) / 2), [(upper_bus["tail"], WIDE["tail"]), (pair_gate_bus["tail"], GATE_BUS)]),
        ("out", snap((stage.left + stage.right) / 2), [
            (upper_bus["out"], WIDE["out"]), (second["lower"]["out"], WIDE["out"]),
            (stage_gate_bus["out"], GATE_BUS), (first["lower"]["out"], WIDE["out"]),
        ]),
        ("d7b", snap((shunt.left + shunt.right) / 2), [(upper_bus["d7b"], WIDE["d7b"]), (second["lower"]["d7b"], WIDE["d7b"])]),
        ("s6b", footer.sd_x[1], [(second["lower"]["s6b"], WIDE["s6b"]), (first["lower"]["s6b"], WIDE["s6b"])]),
        ("quiet_n", snap((tail_switch.left + tail_switch.right) / 2), [
            (tail_switch_gate_bus["quiet_n"], GATE_BUS), (shunt_gate_bus["quiet_n"], GATE_BUS),
        ]),
    ]
    for net, x, stops in trunks:
        width = TRUNK.get(net, 0.6)
        ys = [y for y, _ in stops]
        wire(cell, "met3", [(x, min(ys)), (x, max(ys))], width=width)
        for y, bus_width in stops:
            buses.add(net, y, x - width / 2 + 0.2, bus_width)
            buses.add(net, y, x + width / 2 - 0.2, bus_width)
            via_stack(cell, x, y, "met2", "met3", width=width - 0.17, height=bus_width - 0.17)
    buses.draw(cell)

    # Bring the ports out to the edges
    # inn leaves on its own bus to the left edge, inp on met3 to the top edge, and the bias, mode and supply nets
    # on met3 to the bottom edge, clear of the trunks. o1 and out stay on their trunks, where the amplifier's
    # wiring lands on met4.
    bus(cell, pair_gate_bus["inn"], 0, pair.gate_x[1] + 0.16, width=GATE_BUS)
    label(cell, "met2", "inn", 0.3, pair_gate_bus["inn"])
    stubs = [
        ("inp", pair.gate_x[3], pair_gate_bus["inp"], top),
        ("vbp", unit.gate_x[-1], unit_gate_bus["vbp"], 0),
        ("quiet", switch.gate_x[0], switch_gate_bus["quiet"], 0),
        ("quiet_n", trunks[-1][1], shunt_gate_bus["quiet_n"], 0),
        ("pd", pull.gate_x[0], pd_bus["pd"], 0),
        ("vdd", ring_right - RING / 2, upper_bus["vdd"], 0),
    ]
    trunk_x = [x for _, x, _ in trunks]
    for net, x, y, edge in stubs:
        if net != "quiet_n" and min(abs(x - other) for other in trunk_x) < 1.5:
            raise ValueError(f"the {net} stub at x = {x} runs too close to a trunk")
        via_stack(cell, x, y, "met2", "met3")
        wire(cell, "met3", [(x, y), (x, edge - 0.15 if edge else 0.15)])
        box(cell, "met3", x - 0.3, edge - 0.6 if edge else 0, x + 0.3, edge + 0.6 if not edge else edge)
        label(cell, "met3", net, x, edge - 0.3 if edge else 0.3)

    # Tie a vss pad on the bottom edge to the ring
    vss_x = snap(x_mirror + 2.0)
    via_stack(cell, vss_x, RING / 2, "met1", "met2")
    box(cell, "met2", vss_x - 0.3, 0, vss_x + 0.3, 0.6)
    label(cell, "met2", "vss", vss_x, 0.3)

    # Label the trunks where the wiring lands
    label(cell, "met3", "o1", trunks[1][1], (upper_bus["o1"] + second["lower"]["o1"]) / 2)
    label(cell, "met3", "out", trunks[3][1], (upper_bus["out"] + second["lower"]["out"]) / 2)
    return cell
