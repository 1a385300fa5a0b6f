"""Botbuf offset trim DAC layout."""

from devices import CONTACT, CONTACT_PITCH, SD_WIDTH, Buses, boundary, box, cuts, label, mos_row, snap, spread, tap_ring, via_stack, wire

RING = 0.47

# The ring sits inset by its implant's overhang, so that every shape stays inside the outline
INSET = 0.125
RAIL = INSET + RING / 2
WIDTH = 156.0
TRACK = 0.32

# Unit array: 10 finger columns of 0.5/10 units, 24 unit rows between dummy rows
UNIT_W = 0.5
UNIT_L = 10.0
PITCH = snap(UNIT_L + SD_WIDTH)
COLUMNS = 10
ROWS = 24
ROW_PITCH = 0.77
CONTACT_ROW = 12
CONTACT_GAP = 0.37
DUMMY_GAP = 0.47
ARRAY_X = 13.8
ARRAY_Y = 17.11
BUS_PITCH = 0.46

# Group of each couple of drain slots, point-symmetric about the array centre
GROUPS = {"g5": 8, "g4": 4, "g3": 2, "g2": 1, "pg": 20}
BUS_ORDER = ["pg", "g0", "g1", "g2", "g3", "g4", "g5"]

# Trunks on met3 over the steering column
TRUNK_NETS = ["bus", "g0", "g1", "g2", "g3", "g4", "g5", "pg", "vdd", "na", "sd", "tap"]
TRUNKS = {net: snap(1.9 + 0.8 * index) for index, net in enumerate(TRUNK_NETS)}

# Steering strips, bottom to top: (first gate, second gate)
STRIPS = [("pd_n", "pd"), ("sink", "source")] + [(f"dac{k}", f"dac{k}_n") for k in range(5, -1, -1)]

# Gate pads two steps of 2.04 um a strip, so that a strip is as tall as its two pads
PAD_BASE = 3.06
PAD_PITCH = 2.04
JOG_X = 1.4

# Reference and degeneration bars: two columns of nine, mirror images about the gap between them
BAR_L = 67.0
BAR_X = 13.1
BAR_Y = 1.1
BAR_PITCH = 1.4
BAR_ROWS = 9
BAR_GAP = 1.0
HEAD = 2.16

# Tier over the bars: sink mirror, reference pair and diode, with their tracks over the top bars.
# It clears the bars by the 0.48 um that a poly resistor keeps from other poly and diffusion.
TIER_Y = 13.95
LEVELS = [snap(TIER_Y - 0.455 - 0.5 * index) for index in range(5)]
MIRROR_LEVELS = {"sd": LEVELS[0], "sdd": LEVELS[1], "sod": LEVELS[2], "tap": LEVELS[3]}
XN_LEVELS = {"vss": LEVELS[0], "nr": LEVELS[1], "pg": LEVELS[2], "na": LEVELS[4]}
MIRROR_X = 41.5
MIRROR_ORDER = "ABABBABA"
MIRROR_TAPS = (1, 3, 5)
XN_X = 118.3


def left_pad(cell, net, y):
    """Port pad of 0.7 x 0.7 um on met2, flush on the left edge, with its label."""
    box(cell, "met2", 0, y - 0.35, 0.7, y + 0.35)
    label(cell, "met2", net, 0.35, y)


def top_pad(cell, net, x, top):
    """Port pad of 0.7 x 0.7 um on met2, flush on the top edge, with its label."""
    box(cell, "met2", x - 0.35, top - 0.7, x + 0.35, top)
    label(cell, "met2", net, x, top - 0.35)


def via23(cell, x, y):
    """via2 from a 0.32 um met2 track up to met3, its met2 landing no taller than the track."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def riser(cell, x, low, high):
    """met3 riser between two met2 tracks."""
    via23(cell, x, low)
    via23(cell, x, high)
    wire(cell, "met3", [(x, low), (x, high)], width=0.5)


def tap_bar(cell, left, bottom, right, top, kind, metal=True):
    """Straight tap with contacts up to li, and met1 unless told otherwise."""
    box(cell, "tap", left, bottom, right, top)
    box(cell, "psdm" if kind == "p" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    box(cell, "li", left, bottom, right, top)
    cuts(cell, "licon", left, bottom, right, top, CONTACT, CONTACT_PITCH, margin=0.12)
    if metal:
        box(cell, "met1", left, bottom, right, top)
        cuts(cell, "mcon", left, bottom, right, top, CONTACT, 0.36, margin=0.06)


def bar(cell, x, y, length, w=1.0):
    """res_high_po bar lying along x, body from x to x + length, heads at both ends; returns head centres."""
    left, right = snap(x - HEAD), snap(x + length + HEAD)
    box(cell, "poly", left, y, right, y + w)
    box(cell, "polyres", x, y, x + length, y + w)
    centres = []
    for low in (left + 0.08, x + length + 0.08):
        for offset in (0.08, w - 0.27):
            box(cell, "licon", low, y + offset, low + 2.0, y + offset + 0.19)
        box(cell, "li", low - 0.08, y, low + 2.08, y + w)
        cuts(cell, "mcon", low, y + 0.03, low + 2.0, y + w - 0.03, CONTACT, 0.36)
        box(cell, "met1", low - 0.05, y + 0.02, low + 2.05, y + w - 0.02)
        centres.append((snap(low + 1.0), snap(y + w / 2)))
    return centres


def array_plan():
    """Net of every drain slot of every unit row, and the row and finger left empty beside group 0."""
    plan = {}
    for row in range(ROWS):
        plan[(row, 1)] = plan[(row, COLUMNS - 1)] = "pg"

    # Centre the two smallest groups on the middle slot
    middle = COLUMNS // 2
    low, high = ROWS // 2 - 1, ROWS // 2
    plan[(low, middle)] = "g1"
    plan[(high, middle)] = "g0"

    # Couple every other slot with its image through the centre
    couples = []
    for row in range(ROWS):
        couples.append(((row, 3), (ROWS - 1 - row, COLUMNS - 3)))
        if row < low:
            couples.append(((row, middle), (ROWS - 1 - row, middle)))
    couples.sort(key=lambda couple: abs(couple[0][0] - (ROWS - 1) / 2) + 0.1 * couple[0][1])
    for couple, group in zip(couples, spread(GROUPS, len(couples))):
        for place in couple:
            plan[place] = group
    return plan, (high, middle)


def draw_array(cell):
    """Draw the unit array with its dummies, taps and top buses; returns the bus levels and vdd band ends."""
    plan, hole = array_plan()
    x0 = ARRAY_X
    right = snap(x0 + COLUMNS * PITCH + SD_WIDTH)
    slot_x = [snap(x0 + slot * PITCH) for slot in range(COLUMNS + 1)]
    centre = [snap(x + SD_WIDTH / 2) for x in slot_x]

    # Stack the rows between the tap strips
    bottom_tap = ARRAY_Y
    bottom_poly = snap(bottom_tap + RING + 0.3)
    bottom_dummy = snap(bottom_poly + 0.08 + CONTACT + 0.235)
    first = snap(bottom_dummy + UNIT_W + DUMMY_GAP)
    rows = [snap(first + row * ROW_PITCH + (CONTACT_GAP if row >= CONTACT_ROW else 0)) for row in range(ROWS)]
    top_dummy = snap(rows[-1] + UNIT_W + DUMMY_GAP)
    top_poly = snap(top_dummy + UNIT_W + 0.235 + CONTACT + 0.08)
    top_tap = snap(top_poly + 0.3)

    # Draw the n-well with a tap strip below and above
    box(cell, "nwell", x0 - 0.5, bottom_tap - 0.18, right + 0.5, top_tap + RING + 0.18)
    for y in (bottom_tap, top_tap):
        tap_bar(cell, x0 - 0.2, y, right + 0.2, y + RING, "n")
    box(cell, "psdm", x0 - 0.125, bottom_dummy - 0.125, right + 0.125, top_dummy + UNIT_W + 0.125)

    # Draw the diffusion strips, cutting the empty finger out of its row
    hole_row, hole_finger = hole
    hole_left, hole_right = slot_x[hole_finger] + SD_WIDTH, slot_x[hole_finger + 1]
    for row, y in enumerate([bottom_dummy] + rows + [top_dummy]):
        if row - 1 == hole_row:
            box(cell, "diff", x0, y, hole_left, y + UNIT_W)
            box(cell, "diff", hole_right, y, right, y + UNIT_W)
        else:
            box(cell, "diff", x0, y, right, y + UNIT_W)

    # Draw the unit poly columns on pg, notched 0.075 um clear of the cut diffusion
    poly_low, poly_high = snap(rows[0] - 0.13), snap(rows[-1] + UNIT_W + 0.13)
    for finger in range(COLUMNS):
        left, right_edge = slot_x[finger] + SD_WIDTH, slot_x[finger + 1]
        if finger == hole_finger:
            y = rows[hole_row]
            notch_low, notch_high = y - 0.075, y + UNIT_W + 0.075
            box(cell, "poly", left, poly_low, right_edge, notch_low)
            box(cell, "poly", left + 0.075, notch_low, right_edge - 0.075, notch_high)
            box(cell, "poly", left, notch_high, right_edge, poly_high)
        else:
            box(cell, "poly", left, poly_low, right_edge, poly_high)

    # Tie the dummy rows' poly to vdd, contacted outward to the vdd bands
    bottom_licon = snap(bottom_poly + 0.08)
    top_licon = snap(top_dummy + UNIT_W + 0.235)
    for finger in range(COLUMNS):
        left, right_edge = slot_x[finger] + SD_WIDTH, slot_x[finger + 1]
        box(cell, "poly", left, bottom_poly, right_edge, bottom_dummy + UNIT_W + 0.13)
        box(cell, "poly", left, top_dummy - 0.13, right_edge, top_poly)
        for low in (bottom_licon, top_licon):
            cuts(cell, "licon", left + 0.08, low, right_edge - 0.08, low + CONTACT, CONTACT, CONTACT_PITCH)
    for low in (bottom_licon, top_licon):
        box(cell, "npc", x0, low - 0.1, right, low + CONTACT + 0.1)
        box(cell, "li", x0 + 0.2, low, right - 0.2, low + CONTACT)
        cuts(cell, "mcon", x0 + 0.2, low, right - 0.2, low + CONTACT, CONTACT, 0.36)

    # Cover the taps, the dummy gates and the dummy rows with vdd bands
    bottom_band = (bottom_tap, snap(bottom_dummy + 0.395))
    top_band = (snap(top_dummy + 0.105), top_tap + RING)
    for low, high in (bottom_band, top_band):
        box(cell, "met1", x0 - 0.2, low, right + 0.2, high)

    # Contact every slot of every row
    for y in [bottom_dummy] + rows + [top_dummy]:
        middle = snap(y + UNIT_W / 2)
        for slot, x in enumerate(centre):
            box(cell, "licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            box(cell, "li", x - 0.085, middle - 0.165, x + 0.085, middle + 0.165)
            box(cell, "mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            box(cell, "met1", x - 0.145, middle - 0.145, x + 0.145, middle + 0.145)

    # Strap the source slots to both bands
    for slot in range(2, COLUMNS - 1, 2):
        box(cell, "met1", centre[slot] - 0.145, bottom_band[0], centre[slot] + 0.145, top_band[1])

    # Place tracks over each finger column, pg in the middle and the groups of its drain slot near the slot
    tracks = {}
    for finger in range(COLUMNS):
        tracks[(finger, "pg")] = snap(slot_x[finger] + SD_WIDTH + UNIT_L / 2)
    for slot in range(3, COLUMNS - 2, 2):
        groups = sorted({plan[(row, slot)] for row in range(ROWS)} - {"pg"}, key=BUS_ORDER.index)
        for index, net in enumerate(groups):
            tracks[(slot, net)] = snap(slot_x[slot] + SD_WIDTH + 1.2 + 0.6 * index)

    # Jog each drain to its track, and the edge slots to the edge columns' pg tracks
    track_low = {}
    for row, y in enumerate(rows):
        middle = snap(y + UNIT_W / 2)
        jogs = [(0, 0, "pg"), (1, 0, "pg"), (COLUMNS - 1, COLUMNS - 1, "pg"), (COLUMNS, COLUMNS - 1, "pg")]
        jogs += [(slot, slot, plan[(row, slot)]) for slot in range(3, COLUMNS - 2, 2)]
        for slot, column, net in jogs:
            x = tracks[(column, net)]
            box(cell, "met1", min(centre[slot], x) - 0.13, middle - 0.13, max(centre[slot], x) + 0.13, middle + 0.13)
            via_stack(cell, x, middle, "met1", "met2")
            track_low[(column, net)] = min(track_low.get((column, net), middle), middle)

    # Contact the unit gates in one row, up to every column's pg track
    contact_low = snap(rows[CONTACT_ROW - 1] + UNIT_W + 0.235)
    contact_middle = snap(contact_low + CONTACT / 2)
    box(cell, "npc", x0, contact_low - 0.1, right, contact_low + CONTACT + 0.1)
    for finger in range(COLUMNS):
        x = tracks[(finger, "pg")]
        cuts(cell, "licon", x - 1.2, contact_low, x + 1.2, contact_low + CONTACT, CONTACT, CONTACT_PITCH)
        box(cell, "li", x - 1.3, contact_low, x + 1.3, contact_low + CONTACT)
        cuts(cell, "mcon", x - 1.2, contact_low, x + 1.2, contact_low + CONTACT, CONTACT, 0.36)
        box(cell, "met1", x - 1.25, contact_middle - 0.16, x + 1.25, contact_middle + 0.16)
        via_stack(cell, x, contact_middle, "met1", "met2")
        track_low[(finger, "pg")] = min(track_low.get((finger, "pg"), contact_middle), contact_middle)

    # Drop every track onto its own met1 bus above the array
    first_bus = snap(top_band[1] + 0.45)
    levels = {net: snap(first_bus + BUS_PITCH * index) for index, net in enumerate(BUS_ORDER)}
    spans = {}
    for (column, net), x in tracks.items():
        y = levels[net]
        box(cell, "met2", x - 0.16, track_low[(column, net)], x + 0.16, y)
        via_stack(cell, x, y, "met1", "met2")
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return {"levels": levels, "spans": spans, "bottom_band": bottom_band, "top_band": top_band,
            "left": x0, "right": right, "top": levels[BUS_ORDER[-1]] + 0.16, "centre": centre}


def draw_steering(cell, wires):
    """Draw the steering strips under their pads, every strip's first gate jogged on met1 from its pad."""
    nwell_low = nwell_high = None
    tap_x = 9.5
    for index, (first, second) in enumerate(STRIPS):
        pad = snap(PAD_BASE + 2 * index * PAD_PITCH)
        gates = {first: snap(pad + PAD_PITCH - 0.46), second: snap(pad + PAD_PITCH)}
        base = snap(gates[first] - 2.655)
        tracks = [base, snap(base + 0.46), snap(base + 0.92)]
        y = snap(base + 1.375)
        left_pad(cell, first, pad)
        left_pad(cell, second, gates[second])

        if first == "pd_n":
            buses = {"vss": tracks[0], "na": tracks[1], "pg": tracks[2]}
            rows = [
                mos_row(cell, 2.0, y, "nfet", 0.42, 0.5, ["pd"], ["vss", "na"], buses, gates),
                mos_row(cell, 6.3, y, "pfet", 0.42, 0.5, ["pd_n"], ["pg", "vdd"], dict(buses, vdd=None), gates),
            ]
            box(cell, "met1", rows[1].sd_x[1] - 0.13, y, tap_x + 0.2, y + 0.42)
            plan = [(rows[0], ["vss", "na"], ["pd"]), (rows[1], ["pg"], ["pd_n"])]
        elif first == "sink":
            buses = {"tap": tracks[0], "sd": tracks[1], "bus": tracks[2]}
            rows = [
                mos_row(cell, 2.0, y, "nfet", 0.42, 1, ["source", "sink"], ["tap", "bus", "sd"], buses, gates, lvt=True),
                mos_row(cell, 6.3, y, "pfet", 0.42, 1, ["sink", "source"], ["tap", "bus", "sd"], buses, gates, lvt=True),
            ]
            plan = [(rows[0], ["tap", "bus", "sd"], ["source", "sink"]), (rows[1], ["tap", "bus", "sd"], ["sink", "source"])]
        else:
            group = "g" + first[3]
            buses = {"vss": tracks[0], "bus": tracks[1], group: tracks[2]}
            rows = [
                mos_row(cell, 2.0, y, "nfet", 0.42, 1, [second], ["vss", group], buses, gates),
                mos_row(cell, 3.9, y, "nfet", 0.42, 1, [first], [group, "bus"], buses, gates, lvt=True),
                mos_row(cell, 6.3, y, "pfet", 0.42, 1, [second], [group, "bus"], buses, gates, lvt=True),
            ]
            box(cell, "nsdm", rows[0].right, y - 0.125, rows[1].left, y + 0.545)
            plan = [(rows[0], ["vss", group], [second]), (rows[1], [group, "bus"], [first]), (rows[2], [group, "bus"], [second])]

        # Wire the columns to their tracks and the gates from their pads
        for row, columns, names in plan:
            for x, net in zip(row.sd_x, columns):
                wires.add(net, buses[net], x)
            for x, net in zip(row.gate_x, names):
                wires.add(net, gates[net], x)
        wires.add(second, gates[second], 0.35)

        # Jog the first gate's line down to its pad, so that a strip is as tall as its two pads
        wires.add(first, gates[first], JOG_X)
        wires.add(first, pad, 0.35)
        wires.add(first, pad, JOG_X)
        for level in (pad, gates[first]):
            via_stack(cell, JOG_X, level, "met1", "met2")
        box(cell, "met1", JOG_X - 0.13, pad, JOG_X + 0.13, gates[first])

        # Run the tracks out to the trunks and vss to the ring
        for net, level in buses.items():
            if net == "vss":
                wires.add(net, level, RAIL)
                via_stack(cell, RAIL, level, "met1", "met2")
            elif net in TRUNKS:
                wires.add(net, level, TRUNKS[net])
                via23(cell, TRUNKS[net], level)
        low, high = y - 0.18, y + 0.42 + 0.18
        nwell_low = low if nwell_low is None else nwell_low
        nwell_high = high

    # Place vss and vdd above the last strip's pads
    vss_y = snap(PAD_BASE + 2 * len(STRIPS) * PAD_PITCH)
    vdd_y = snap(vss_y + PAD_PITCH)
    left_pad(cell, "vss", vss_y)
    via_stack(cell, RAIL, vss_y, "met1", "met2")
    left_pad(cell, "vdd", vdd_y)
    wires.add("vdd", vdd_y, 0.35)
    wires.add("vdd", vdd_y, TRUNKS["vdd"])
    via23(cell, TRUNKS["vdd"], vdd_y)

    # Draw the PMOS column's n-well and tap, strapped to the vdd wire above
    box(cell, "nwell", 6.0, nwell_low, 10.1, nwell_high)
    tap_bar(cell, tap_x, nwell_low + 0.25, tap_x + 0.41, nwell_high - 0.25, "n")
    box(cell, "met1", tap_x + 0.045, nwell_high - 0.25, tap_x + 0.365, vdd_y + 0.16)
    via_stack(cell, tap_x + 0.205, vdd_y, "met1", "met2")
    wires.add("vdd", vdd_y, tap_x + 0.205)


def draw_bars(cell, wires):
    """Draw the two columns of bars and join them; returns the top bars' inner head centres and the nr track."""
    columns = [BAR_X, snap(BAR_X + BAR_L + 2 * HEAD + BAR_GAP)]
    ends = {}
    for column, x in enumerate(columns):
        for row in range(BAR_ROWS):
            left, right = bar(cell, x, snap(BAR_Y + row * BAR_PITCH), BAR_L)
            ends[(column, row)] = (left, right) if column == 0 else (right, left)
    left, right = snap(BAR_X - HEAD), snap(columns[1] + BAR_L + HEAD)
    low, high = BAR_Y, snap(BAR_Y + (BAR_ROWS - 1) * BAR_PITCH + 1.0)
    box(cell, "rpm", left - 0.2, low - 0.2, right + 0.2, high + 0.2)
    # Reach the bars' implant into the ring's, which would otherwise sit 0.27 um from it (psdm.1)
    box(cell, "psdm", left - 0.11, RAIL, right + 0.11, high + 0.11)
    box(cell, "npc", left - 0.095, low - 0.095, right + 0.095, high + 0.095)

    # Join each column the same way: reference pairs at the inner ends, the chain on alternate ends
    def join(column, side, first, second):
        (x1, y1), (x2, y2) = ends[(column, first)][side], ends[(column, second)][side]
        box(cell, "met1", x1 - 0.5, y1, x1 + 0.5, y2)

    for column in (0, 1):
        for first in (0, 2, 4, 6):
            join(column, 1, first, first + 1)
        for first in (1, 3, 5, 7):
            join(column, 0, first, first + 1)

    # Tie the outer vss heads to the bottom ring on a met2 riser, and the outer nr heads to one nr track
    nr_y = snap(BAR_Y + BAR_PITCH + 1.0 + (BAR_PITCH - 1.0) / 2)
    for column, outward in ((0, -1), (1, 1)):
        hx = ends[(column, 0)][0][0]
        x = snap(hx + 0.7 * outward)
        for row in (0, 3):
            via_stack(cell, x, ends[(column, row)][0][1], "met1", "met2")
        via_stack(cell, x, RAIL, "met1", "met2")
        box(cell, "met2", x - 0.16, RAIL, x + 0.16, ends[(column, 3)][0][1])
        x = snap(hx - 0.3 * outward)
        via_stack(cell, x, nr_y, "met1", "met2")
        wires.add("nr", nr_y, x)
    return ends[(0, BAR_ROWS - 1)][1], ends[(1, BAR_ROWS - 1)][1], nr_y


def draw_mirror(cell, wires, starts):
    """Interdigitate the sink mirror over the top bars, with substrate taps at its ends and in three gaps.

    The bottom ring is more than 15 um from the mirror's upper edge, so the taps keep every unit within latch-up
    reach, placed symmetrically about the middle so that both sides see the same.
    """
    sd_gate = snap(TIER_Y + 2 + 0.41 + 0.45)
    taps = [snap(MIRROR_X - 0.71)]
    x = MIRROR_X
    previous = None
    for index, unit in enumerate(MIRROR_ORDER):
        columns = ["sdd", "sd"] if unit == "A" else ["sod", "tap"]
        row = mos_row(cell, x, TIER_Y, "nfet", 2, 8, ["sd"], columns, MIRROR_LEVELS, {"sd": sd_gate})
        for column_x, net in zip(row.sd_x, columns):
            wires.add(net, MIRROR_LEVELS[net], column_x)
        wires.add("sd", sd_gate, row.gate_x[0])
        if previous:
            box(cell, "nsdm", previous.right, TIER_Y - 0.125, row.left, TIER_Y + 2.125)
        if index in MIRROR_TAPS or index == len(MIRROR_ORDER) - 1:
            taps.append(snap(row.right + 0.3))
            x = snap(row.right + 1.01)
            previous = None
        else:
            x = snap(row.right + 0.3)
            previous = row
    for tap in taps:
        tap_bar(cell, tap, TIER_Y, tap + 0.41, TIER_Y + 2, "p", metal=False)

    # Land the mirror sources on the chains' first heads, and take sd and tap to their trunks
    for net, (hx, _) in zip(("sdd", "sod"), starts):
        via_stack(cell, hx, MIRROR_LEVELS[net], "met1", "met2")
        wires.add(net, MIRROR_LEVELS[net], hx)
    for net, level in (("sd", MIRROR_LEVELS["sd"]), ("tap", MIRROR_LEVELS["tap"]), ("sd", sd_gate)):
        wires.add(net, level, TRUNKS[net])
        via23(cell, TRUNKS[net], level)


def draw_reference(cell, wires, nr_y):
    """Draw the reference pair and diode beside the array, with the feed units above them; returns where pg rises and the feed sits."""
    na_gate = snap(TIER_Y + 16 + 0.41 + 0.45)
    xn2 = mos_row(cell, XN_X, TIER_Y, "nfet", 16, 4, ["na", "na"], ["nr", "pg", "nr"], XN_LEVELS, {"na": na_gate}, lvt=True)
    sub_tap = snap(xn2.right + 0.38)
    tap_bar(cell, sub_tap, TIER_Y, sub_tap + 0.41, TIER_Y + 16, "p")
    box(cell, "met1", sub_tap + 0.045, XN_LEVELS["vss"] - 0.16, sub_tap + 0.365, TIER_Y)
    via_stack(cell, sub_tap + 0.205, XN_LEVELS["vss"], "met1", "met2")
    wires.add("vss", XN_LEVELS["vss"], sub_tap + 0.205)
    xn1_columns = ["vss", "na", "vss", "na", "vss"]
    xn1 = mos_row(cell, snap(sub_tap + 0.41 + 0.3), TIER_Y, "nfet", 8, 4, ["na"] * 4, xn1_columns, XN_LEVELS, {"na": na_gate})
    for row, columns in ((xn2, ["nr", "pg", "nr"]), (xn1, xn1_columns)):
        for column_x, net in zip(row.sd_x, columns):
            wires.add(net, XN_LEVELS[net], column_x)
        for gate_x in row.gate_x:
            wires.add("na", na_gate, gate_x)
    wires.add("vss", XN_LEVELS["vss"], WIDTH - RAIL)
    via_stack(cell, WIDTH - RAIL, XN_LEVELS["vss"], "met1", "met2")

    # Take na along the bars to its trunk and up to the gate line, and nr down to the bars' nr track
    wires.add("na", XN_LEVELS["na"], TRUNKS["na"])
    via23(cell, TRUNKS["na"], XN_LEVELS["na"])
    na_x = snap(sub_tap + 0.205)
    wires.add("na", XN_LEVELS["na"], na_x)
    wires.add("na", na_gate, na_x)
    riser(cell, na_x, XN_LEVELS["na"], na_gate)
    nr_x = snap(xn2.sd_x[0] + 1.15)
    wires.add("nr", nr_y, nr_x)
    wires.add("nr", XN_LEVELS["nr"], nr_x)
    riser(cell, nr_x, nr_y, XN_LEVELS["nr"])

    # Draw the feed units over the pair in a well joined to the array's, on na and a vdd track above the gate line
    levels = {"na": na_gate, "vdd": snap(na_gate + 0.5)}
    feed_y = snap(levels["vdd"] + 0.455)
    feed_tap = XN_X
    feed_columns = ["vdd", "na", "vdd", "na", "vdd"]
    vbp_gate = snap(feed_y + 4 + 0.41 + 0.45)
    feed = mos_row(cell, snap(feed_tap + 0.71), feed_y, "pfet", 4, 8, ["vbp"] * 4, feed_columns, levels, {"vbp": vbp_gate}, lvt=True)
    for column_x, net in zip(feed.sd_x, feed_columns):
        wires.add(net, levels[net], column_x)
    for gate_x in feed.gate_x:
        wires.add("vbp", vbp_gate, gate_x)
    tap_low = snap(feed_y - 0.9)
    box(cell, "nwell", snap(XN_X - 1.0), tap_low - 0.18, feed.right + 0.3, feed_y + 4 + 0.18)
    tap_bar(cell, feed_tap, tap_low, feed_tap + 0.41, feed_y + 4, "n")
    tap_bar(cell, feed_tap + 0.41, tap_low, feed.right, snap(tap_low + 0.42), "n", metal=False)
    via_stack(cell, feed_tap + 0.205, levels["vdd"], "met1", "met2")
    wires.add("vdd", levels["vdd"], feed_tap + 0.205)

    # Raise pg from the pair's drain track past the feed row
    pg_x = snap(xn2.sd_x[1] + 0.8)
    wires.add("pg", XN_LEVELS["pg"], pg_x)
    via23(cell, pg_x, XN_LEVELS["pg"])
    return {"pg_x": pg_x, "tap": feed_tap, "top": feed_y + 4, "vbp": (feed.gate_x[1], vbp_gate)}


def draw(layout):
    cell = layout.create_cell("botbuf_trim")
    wires = Buses(TRACK)

    # Draw the steering column with its pads on the left edge, the bars, the mirror and the reference
    draw_steering(cell, wires)
    sdd_head, sod_head, nr_y = draw_bars(cell, wires)
    draw_mirror(cell, wires, (sdd_head, sod_head))
    feed = draw_reference(cell, wires, nr_y)

    # Draw the unit array
    array = draw_array(cell)

    # Raise pg to the array's pg bus
    pg_x = feed["pg_x"]
    pg_level = array["levels"]["pg"]
    via_stack(cell, pg_x, pg_level, "met1", "met3")
    wire(cell, "met3", [(pg_x, XN_LEVELS["pg"]), (pg_x, pg_level)], width=0.5)

    # Run the array buses out to the trunks on met1
    for net, y in array["levels"].items():
        low, high = array["spans"][net]
        if net == "pg":
            high = max(high, pg_x)
        box(cell, "met1", TRUNKS[net] - 0.16, y - 0.13, high + 0.16, y + 0.13)
        via_stack(cell, TRUNKS[net], y, "met1", "met3")

    # Run the array's top vdd band out to the vdd trunk and over to the feed tap
    band_low, band_high = array["top_band"]
    band_y = snap((band_low + band_high) / 2)
    box(cell, "met1", TRUNKS["vdd"] - 0.16, band_y - 0.25, array["left"], band_y + 0.25)
    via_stack(cell, TRUNKS["vdd"], band_y, "met1", "met3")
    tap_right = snap(feed["tap"] + 0.365)
    box(cell, "met1", array["right"], band_low, tap_right, band_high)
    box(cell, "met1", snap(feed["tap"] + 0.045), feed["top"], tap_right, band_high)

    # Set the height above the array buses
    height = snap(array["top"] + 0.14 + RING + INSET)

    # Draw each trunk from its lowest to its highest landing
    spans = {}
    for (net, y), (left, right, _) in wires.segments.items():
        if net in TRUNKS and left - 0.01 <= TRUNKS[net] <= right + 0.01:
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
    for net, y in array["levels"].items():
        low, high = spans[net]
        spans[net] = (low, max(high, y))
    low, high = spans["vdd"]
    spans["vdd"] = (low, max(high, band_y))
    spans["tap"] = (spans["tap"][0], height - 0.35)
    for net, (low, high) in spans.items():
        wire(cell, "met3", [(TRUNKS[net], low), (TRUNKS[net], high)], width=0.5)

    # Place the top pads: tap on its trunk, vbp over the feed, vdd onto the array band, vss onto the ring
    top_pad(cell, "tap", TRUNKS["tap"], height)
    via_stack(cell, TRUNKS["tap"], height - 0.35, "met2", "met3")
    vbp_x, vbp_gate = feed["vbp"]
    top_pad(cell, "vbp", vbp_x, height)
    box(cell, "met2", vbp_x - 0.16, vbp_gate, vbp_x + 0.16, height - 0.35)
    vdd_x = array["centre"][4]
    top_pad(cell, "vdd", vdd_x, height)
    box(cell, "met2", vdd_x - 0.16, band_low + 0.2, vdd_x + 0.16, height - 0.35)
    via_stack(cell, vdd_x, band_low + 0.4, "met1", "met2")
    vss_top = array["centre"][6]
    top_pad(cell, "vss", vss_top, height)
    via_stack(cell, vss_top, height - RAIL, "met1", "met2")

    # Close the wires, the substrate ring and the outline
    wires.draw(cell)
    tap_ring(cell, INSET, INSET, WIDTH - INSET, height - INSET, "p")
    boundary(cell, 0, 0, WIDTH, height)
    return cell
