import sys
from pathlib import Path

import klayout.db as kdb

# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

ROWS = 16

# bitcell grid in nm
CELL_WIDTH = 2800
CELL_HEIGHT = 2885
NMOS_Y = 1025
PMOS_Y = 2245
WORD_Y = 450
SUPPLY_Y = 2675
BIT_X = 255
BITB_X = 2545

# strap beside the column: ties, supply straps and the spines of the shared nets
STRAP_LEFT = CELL_WIDTH
STRAP_RIGHT = 4110
TIE_LEFT = 3000
TIE_RIGHT = 3800
NTAP_OFFSET = 700
VDD_X = 2960
VDDA_X = 3370
VSS_X = 3780
TIE_X = 3450

# periphery rows in nm
TRACK_PITCH = 410
TRACK_SPACE = 210
EDGE_SPACE = 105


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(
            kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, half):
        self.box(spec, x - half, y - half, x + half, y + half)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(TEXT[spec])).insert(kdb.Text(text, kdb.Trans(x, y)))


def draw_bitcell(draw):
    """One 6T cell, vss rail at y = 0 and the well edge at the top; mirrored copies share both."""
    box = draw.box

    # n diffusion: access devices 0.20 wide with contact pads, pull-downs 0.30 wide
    box(ACTIV, 105, 875, 405, 1175)
    box(ACTIV, 405, 925, 675, 1125)
    box(ACTIV, 675, 875, 2125, 1175)
    box(ACTIV, 2125, 925, 2395, 1125)
    box(ACTIV, 2395, 875, 2695, 1175)

    # p diffusion: pull-ups 0.15 wide between contact pads
    box(ACTIV, 610, 2095, 910, 2395)
    box(ACTIV, 910, 2170, 1250, 2320)
    box(ACTIV, 1250, 2095, 1550, 2395)
    box(ACTIV, 1550, 2170, 1890, 2320)
    box(ACTIV, 1890, 2095, 2190, 2395)

    # gates: 0.13 over the pull-downs, 0.20 over the pull-ups
    box(GATPOLY, 1015, 695, 1145, 1600)
    box(GATPOLY, 980, 1600, 1180, 2500)
    box(GATPOLY, 1655, 695, 1785, 1245)
    box(GATPOLY, 1620, 1245, 1820, 2500)
    box(GATPOLY, 1065, 1725, 1365, 2025)
    box(GATPOLY, 1435, 1245, 1735, 1545)

    # word line poly joins both access gates under the cell
    box(GATPOLY, 475, 385, 605, 1305)
    box(GATPOLY, 2195, 385, 2325, 1305)
    box(GATPOLY, 475, 385, 2325, 515)
    box(GATPOLY, 390, 300, 690, 600)

    # contacts
    for x in (BIT_X, 825, 1400, 1975, BITB_X):
        draw.square(CONT, x, NMOS_Y, 80)
    for x in (760, 1400, 2040):
        draw.square(CONT, x, PMOS_Y, 80)
    draw.square(CONT, 1215, 1875, 80)
    draw.square(CONT, 1585, 1395, 80)
    draw.square(CONT, 540, WORD_Y, 80)

    # storage nodes and cross coupling
    box(METAL1, 680, 895, 905, 2375)
    box(METAL1, 1895, 895, 2120, 2375)
    box(METAL1, 1085, 1795, 1895, 1955)
    box(METAL1, 905, 1315, 1715, 1475)

    # supply and ground stubs
    # their inner ends stop flush with the contact, without an end cap, to keep 0.18 um from the
    # coupling wires; the cap on both sides of the contact satisfies M1.c1 instead
    box(METAL1, 1270, 0, 1530, 1105)
    box(METAL1, 1270, 2165, 1530, 2600)

    # bit line stacks up to Metal3, word line contact up to Metal2
    for x in (BIT_X, BITB_X):
        draw.square(METAL1, x, NMOS_Y, 150)
        draw.square(VIA1, x, NMOS_Y, 95)
        box(METAL2, x - 150, NMOS_Y - 240, x + 150, NMOS_Y + 240)
        draw.square(VIA2, x, NMOS_Y, 95)
    draw.square(METAL1, 540, WORD_Y, 150)
    draw.square(VIA1, 540, WORD_Y, 95)

    # well and p implant up to the shared edge
    box(NWELL, 0, 1635, CELL_WIDTH, CELL_HEIGHT)
    box(PSD, 0, 1635, CELL_WIDTH, CELL_HEIGHT)


def contact_rows(height):
    count = 1
    while 160 * (count + 1) + 180 * count <= height - 140:
        count += 1
    return count


# stub positions (outer, gate, inner) of the two device slots, mirrored about the centre
CENTER_X = CELL_WIDTH // 2
SLOTS = {"left": (260, 680, 1100), "right": (2540, 2120, 1700)}


class Row:
    """At most one device on each side of the centre, with a channel of Metal3 tracks below.

    A device is (inner, gate, outer, width, length) in nm, inner being the terminal next to the
    centre.
    """

    def __init__(self, name, kind, well, left=None, right=None):
        self.name = name
        self.kind = kind
        self.well = well
        self.sides = [(side, device) for side, device in (("left", left), ("right", right)) if device]
        self.center = 0
        self.tracks = []

    def terminals(self):
        for side, (inner, gate, outer, _, _) in self.sides:
            outer_x, gate_x, inner_x = SLOTS[side]
            yield outer, outer_x
            yield gate, gate_x
            yield inner, inner_x

    def half_height(self):
        return max(max(device[3], 300) // 2 for _, device in self.sides)

    def gate_contact_y(self):
        return self.center - self.half_height() - 220

    def track_y(self, index):
        return self.gate_contact_y() - 600 - TRACK_PITCH * index

    def top(self):
        return self.center + max(self.half_height(), 400) + 310

    def bottom(self):
        return self.track_y(len(self.tracks) - 1) - 100


def draw_device(draw, x0, yc, gate_y, width, length):
    box = draw.box
    pad = max(width, 300)

    # diffusion, with contact pads for narrow devices
    if width >= 300:
        box(ACTIV, x0 - 150, yc - width // 2, x0 + 990, yc + width - width // 2)
    else:
        box(ACTIV, x0 - 150, yc - 150, x0 + 150, yc + 150)
        box(ACTIV, x0 + 690, yc - 150, x0 + 990, yc + 150)
        box(ACTIV, x0 + 150, yc - width // 2, x0 + 690, yc + width - width // 2)

    # gate with its contact below the diffusion
    # the three stubs stand 420 nm apart: Magic merges vias up to 220 nm apart into one when it
    # reads the GDS, which would short source, gate and drain in the extracted netlist
    gate_x = x0 + 420
    box(GATPOLY, gate_x - length // 2, gate_y - 150, gate_x + length - length // 2,
        yc + width - width // 2 + 180)
    draw.square(GATPOLY, gate_x, gate_y, 150)
    draw.square(CONT, gate_x, gate_y, 80)
    box(METAL1, gate_x - 105, gate_y - 145, gate_x + 105, gate_y + 285)
    draw.square(VIA1, gate_x, gate_y, 95)

    # source and drain columns
    count = contact_rows(pad)
    first = yc - (count - 1) * 170
    for x in (x0, x0 + 840):
        for index in range(count):
            draw.square(CONT, x, first + 340 * index, 80)
        box(METAL1, x - 105, gate_y - 145, x + 105, first + 340 * (count - 1) + 130)
        draw.square(VIA1, x, gate_y, 95)


def draw_tie(draw, x, yc, gate_y, kind):
    draw.box(ACTIV, x - 150, yc - 400, x + 150, yc + 400)
    for y in (yc - 170, yc + 170):
        draw.square(CONT, x, y, 80)
    draw.box(METAL1, x - 105, gate_y - 145, x + 105, yc + 300)
    draw.square(VIA1, x, gate_y, 95)
    if kind == "p":
        draw.box(PSD, x - 250, yc - 500, x + 250, yc + 500)


def periphery_rows():
    # precharge and write driver; the equaliser is split so that each bit line sees one finger per side
    rows = [
        Row("precharge", "p", "vdda", ("vdda", "preb", "bl", 500, 180), ("vdda", "preb", "blb", 500, 180)),
        Row("equaliser", "p", "vdda", ("blb", "preb", "bl", 150, 180), ("bl", "preb", "blb", 150, 180)),
        Row("data p", "p", "vdda", ("db", "din", "vdda", 300, 130)),
        Row("write enable", "n", "vss", ("nt", "wen", "bl", 1000, 130), ("nb", "wen", "blb", 1000, 130)),
        Row("write data", "n", "vss", ("nt", "db", "vss", 1000, 130), ("nb", "din", "vss", 1000, 130)),
        Row("data n", "n", "vss", ("db", "din", "vss", 150, 130)),
        Row("isolation", "p", "vdd", ("sl", "sae", "bl", 500, 130), ("slb", "sae", "blb", 500, 130)),

        # sense latch: header and enable inverter, then each pair as a 2 x 2 common centroid
        Row("header", "p", "vdd", ("vdd", "saeb", "head", 600, 250), ("saeb", "sae", "vdd", 300, 130)),
        Row("latch p 1", "p", "vdd", ("sl", "slb", "head", 300, 400), ("slb", "sl", "head", 300, 400)),
        Row("latch p 2", "p", "vdd", ("slb", "sl", "head", 300, 400), ("sl", "slb", "head", 300, 400)),
        Row("latch n 1", "n", "vss", ("sl", "slb", "foot", 750, 400), ("slb", "sl", "foot", 750, 400)),
        Row("latch n 2", "n", "vss", ("slb", "sl", "foot", 750, 400), ("sl", "slb", "foot", 750, 400)),
        Row("foot", "n", "vss", ("vss", "sae", "foot", 1000, 130), ("saeb", "sae", "vss", 600, 130)),

        # output stage
        Row("output p 1", "p", "vdd", ("om", "saeb", "vdd", 1200, 130), ("obm", "saeb", "vdd", 1200, 130)),
        Row("output p 2", "p", "vdd", ("om", "slb", "sout", 1200, 130), ("obm", "sl", "soutb", 1200, 130)),
        Row("output n 1", "n", "vss", ("vss", "saeb", "sout", 1200, 130), ("vss", "saeb", "soutb", 1200, 130)),
        Row("output n 2", "n", "vss", ("vss", "slb", "sout", 1200, 130), ("vss", "sl", "soutb", 1200, 130)),

        # nor latch and the output driver
        Row("nor p 1", "p", "vdd", ("n1", "sout", "vdd", 1600, 130), ("n2", "soutb", "vdd", 1600, 130)),
        Row("nor p 2", "p", "vdd", ("n1", "q", "qb", 1600, 130), ("n2", "qb", "q", 1600, 130)),
        Row("nor n 1", "n", "vss", ("vss", "sout", "qb", 800, 130), ("vss", "soutb", "q", 800, 130)),
        Row("nor n 2", "n", "vss", ("vss", "q", "qb", 800, 130), ("vss", "qb", "q", 1000, 130)),
        Row("driver p", "p", "vdd", ("dout", "qb", "vdd", 1000, 130), ("dout", "qb", "vdd", 1000, 130)),
        Row("driver n", "n", "vss", ("dout", "qb", "vss", 1000, 130)),
    ]
    return rows


# nets shared with the other columns run on full-width tracks and join on Metal4 in the strap;
# preb drops between its two rows and wen is used in one row, so neither needs a spine
# vdd takes the strap's lane next to the tile, where it keeps sae away from saeb, and the lane is
# empty beside blb above the isolation row
SHARED = {"vss": VSS_X, "vdda": VDDA_X, "vdd": VDD_X, "sae": VDDA_X, "preb": None, "wen": None}

# Metal4 lanes of the column's own nets, x in nm, symmetric about the centre; nets whose rows do
# not overlap share a lane
# din changes at every clock edge, just after the precharge ends and leaves the bit lines and the
# latch floating, so it runs alone on the centre lane, two lanes from sl and slb; saeb runs on both
# outermost lanes so that its fall at the sense instant couples into sl and slb alike
LANE = {
    "bl": (255,), "saeb": (255, 2545), "sout": (255,), "dout": (255,),
    "sl": (785,), "qb": (785,),
    "db": (990,),
    "din": (1400,),
    "slb": (2015,), "q": (2015,),
    "blb": (2545,), "soutb": (2545,),
}

# column nets that leave at the bottom edge
BOTTOM_PORTS = {"din", "dout"}
PORTS = ["sae", "vdd", "vss", "vdda"]

# Metal3 pieces keep this far from the tile's edges, so that abutting tiles keep the space
PIECE_LOW = EDGE_SPACE + 145
PIECE_HIGH = CELL_WIDTH - EDGE_SPACE - 145


def piece_span(xs):
    """x range of a track piece, grown to the Metal3 minimum area away from the centre."""
    low, high = min(xs), max(xs)
    if high - low < 430:
        if low + high < 2 * CENTER_X:
            low = max(high - 430, PIECE_LOW)
            high = max(high, low + 430)
        else:
            high = min(low + 430, PIECE_HIGH)
            low = min(low, high - 430)
    assert PIECE_LOW <= low and high <= PIECE_HIGH, xs
    return low, high


def plan_tracks(row, needs):
    """Assign the row's nets to tracks: shared nets on their own, the others packed first fit."""
    stubs = {}
    for net, x in row.terminals():
        if net in SHARED or net in needs:
            stubs.setdefault(net, []).append(x)
    stubs.setdefault(row.well, [])

    shared = [net for net in stubs if net in SHARED]
    local = []
    for net, xs in stubs.items():
        if net not in SHARED:
            local.append((piece_span(xs + list(LANE.get(net, ()))), net))
    local.sort()

    tracks = []
    for (low, high), net in local:
        for track in tracks:
            if all(low - other_high >= 2 * 145 + TRACK_SPACE or other_low - high >= 2 * 145 + TRACK_SPACE
                   for (other_low, other_high), _ in track):
                track.append(((low, high), net))
                break
        else:
            tracks.append([((low, high), net)])
    tracks += [[((145, STRAP_RIGHT - 145), net)] for net in shared]
    return stubs, tracks


def plan_wiring(rows):
    """Drops join a net's contacts at one x in consecutive rows on Metal2; the rest take tracks.

    Returns the drops as (net, x, upper row, lower row) and, for each row, the nets that take a
    track there: every net with two contacts in the row, and one row of each group of dropped
    contacts of a net that runs on a spine.
    """
    places = {}
    for index, row in enumerate(rows):
        for net, x in row.terminals():
            if net not in SHARED or SHARED[net] is None:
                places.setdefault(net, set()).add((index, x))

    drops = []
    needs = [set() for _ in rows]
    for net, where in places.items():
        parent = {place: place for place in where}

        def find(place):
            while parent[place] != place:
                place = parent[place]
            return place

        for index, x in sorted(where):
            in_row = [place for place in where if place[0] == index]
            if len(in_row) > 1:
                needs[index].add(net)
                for place in in_row:
                    parent[find(place)] = find((index, x))
            if (index - 1, x) in where:
                drops.append((net, x, index - 1, index))
                parent[find((index - 1, x))] = find((index, x))

        groups = {}
        for place in where:
            groups.setdefault(find(place), set()).add(place[0])
        if net in SHARED:
            continue
        if net in LANE:
            for members in groups.values():
                if not any(net in needs[index] for index in members):
                    needs[max(members)].add(net)
        else:
            assert len(groups) == 1, (net, groups)
    return drops, needs


def draw_array(draw, top, bitcell):
    box = draw.box

    # array: even rows upright, odd rows mirrored, so pairs share the well and vss rails; word
    # lines and row supplies run to both edges so that they join the next tile and cross the strap
    for row in range(ROWS):
        if row % 2 == 0:
            trans = kdb.Trans(0, False, 0, row * CELL_HEIGHT)
            word_y = row * CELL_HEIGHT + WORD_Y
            supply_y = row * CELL_HEIGHT + SUPPLY_Y
        else:
            trans = kdb.Trans(0, True, 0, (row + 1) * CELL_HEIGHT)
            word_y = (row + 1) * CELL_HEIGHT - WORD_Y
            supply_y = (row + 1) * CELL_HEIGHT - SUPPLY_Y
        top.insert(kdb.CellInstArray(bitcell.cell_index(), trans))

        box(METAL2, 0, word_y - 100, STRAP_RIGHT, word_y + 100)
        draw.label(METAL2, f"wl{row}", 100, word_y)
        box(METAL1, 0, supply_y - 120, STRAP_RIGHT, supply_y + 120)
        draw.label(METAL1, f"vv{row}", 100, supply_y)

    # substrate ties under the vss rails, with a via stack up to the vss strap
    for pair in range(ROWS // 2 + 1):
        y = 2 * pair * CELL_HEIGHT
        box(METAL1, 0, y - 120, STRAP_RIGHT, y + 120)
        box(ACTIV, TIE_LEFT, y - 150, TIE_RIGHT, y + 150)
        box(PSD, TIE_LEFT - 100, y - 250, TIE_RIGHT + 100, y + 250)
        for x in (TIE_LEFT + 150, TIE_RIGHT - 150):
            draw.square(CONT, x, y, 80)
        via_stack(draw, VSS_X, y)

    # n-well ties below the middle of each band, clear of the two row supplies that cross it
    for pair in range(ROWS // 2):
        y = (2 * pair + 1) * CELL_HEIGHT
        tie_y = y - NTAP_OFFSET
        box(NWELL, STRAP_LEFT, y - CELL_HEIGHT + 1635, STRAP_RIGHT, y + CELL_HEIGHT - 1635)
        box(ACTIV, TIE_LEFT + 50, tie_y - 150, TIE_RIGHT, tie_y + 150)
        box(METAL1, TIE_LEFT + 50, tie_y - 150, TIE_RIGHT + 100, tie_y + 150)
        for x in (TIE_LEFT + 200, TIE_RIGHT - 150):
            draw.square(CONT, x, tie_y, 80)
        via_stack(draw, VDDA_X, tie_y)


def via_stack(draw, x, y):
    # the Metal2 pad is long enough for the minimum area and ends inside the strap
    draw.square(VIA1, x, y, 95)
    draw.box(METAL2, min(x - 145, STRAP_RIGHT - 145 - 720), y - 100, min(x + 575, STRAP_RIGHT - 145), y + 100)
    draw.square(VIA2, x, y, 95)


def build(layout):
    top = layout.create_cell("column")
    bitcell = layout.create_cell("column_bitcell")
    draw = Drawing(layout, top)
    draw_bitcell(Drawing(layout, bitcell))
    box = draw.box
    draw_array(draw, top, bitcell)

    spine_span = {}

    def reach(net, y):
        low, high = spine_span.get(net, (y, y))
        spine_span[net] = (min(low, y), max(high, y))

    def lanes(net):
        if net in SHARED:
            return () if SHARED[net] is None else (SHARED[net],)
        return LANE.get(net, ())

    # bit lines step over to their spines below the array; the supply straps run on Metal3 over
    # the strap, where Metal2 carries the word lines across
    array_top = ROWS * CELL_HEIGHT
    entry_y = -700
    for net, x in (("bl", BIT_X), ("blb", BITB_X)):
        lane = LANE[net][0]
        box(METAL3, x - 100, entry_y - 100, x + 100, array_top - NMOS_Y + 145)
        box(METAL3, min(x - 100, lane - 145), entry_y - 100, max(x + 100, lane + 145), entry_y + 100)
        draw.square(VIA3, lane, entry_y, 95)
        reach(net, entry_y)
    # the two straps step down at different heights: Magic merges vias up to 220 nm apart
    for index, (net, x) in enumerate((("vss", VSS_X), ("vdda", VDDA_X))):
        y = entry_y - TRACK_PITCH * index
        box(METAL3, x - 100, y - 145, x + 100, array_top + 145)
        draw.square(VIA3, x, y, 95)
        reach(net, y)


    rows = periphery_rows()
    drops, needs = plan_wiring(rows)
    plans = []
    for row, row_needs in zip(rows, needs):
        stubs, row.tracks = plan_tracks(row, row_needs)
        plans.append(stubs)

    # periphery rows, top down
    top_y = entry_y - 1000
    for row in rows:
        row.center = top_y - (row.top() - row.center)
        top_y = row.bottom() - 500
    bottom_y = top_y + 500 - 100

    for net, x, upper, lower in drops:
        box(METAL2, x - 100, rows[lower].gate_contact_y() - 145, x + 100, rows[upper].gate_contact_y() + 145)

    for row, stubs in zip(rows, plans):
        gate_y = row.gate_contact_y()
        draw_tie(draw, TIE_X, row.center, gate_y, "n" if row.kind == "p" else "p")
        stubs[row.well].append(TIE_X)

        activ_left = activ_right = None
        for side, (inner, gate, outer, width, length) in row.sides:
            outer_x, _, inner_x = SLOTS[side]
            x0 = min(outer_x, inner_x)
            draw_device(draw, x0, row.center, gate_y, width, length)
            activ_left = x0 - 150 if activ_left is None else min(activ_left, x0 - 150)
            activ_right = x0 + 990 if activ_right is None else max(activ_right, x0 + 990)

        # well and implant; the well reaches the tie in the strap and both overhang the tile's
        # edges, where the neighbouring tile draws the same band
        half = row.half_height()
        if row.kind == "p":
            box(PSD, activ_left - 300, row.center - half - 300, activ_right + 300, row.center + half + 300)
            reach_y = max(half, 400) + 310
            box(NWELL, activ_left - 310, row.center - reach_y, TIE_X + 150 + 310, row.center + reach_y)

        # stubs down to their tracks, tracks out to the spines
        for index, track in enumerate(row.tracks):
            y = row.track_y(index)
            for (low, high), net in track:
                for x in stubs[net]:
                    box(METAL2, x - 100, y - 145, x + 100, gate_y + 145)
                    draw.square(VIA2, x, y, 95)
                for x in lanes(net):
                    draw.square(VIA3, x, y, 95)
                    reach(net, y)
                box(METAL3, low - 145, y - 100, high + 145, y + 100)
                if net in ("preb", "wen"):
                    draw.label(METAL3, net, 100, y)

    for net in BOTTOM_PORTS:
        reach(net, bottom_y + 100)

    # spines closer than the track pitch would merge into one line that DRC passes
    spines = [(net, x, span) for net, span in spine_span.items() for x in lanes(net)]
    for net, x, (low, high) in spines:
        for other, other_x, (other_low, other_high) in spines:
            if other != net and abs(other_x - x) < TRACK_PITCH:
                assert low - other_high >= 500 or other_low - high >= 500, (net, other)

    for net, x, (low, high) in spines:
        if net in BOTTOM_PORTS:
            box(METAL4, x - 100, bottom_y, x + 100, high + 145)
            draw.label(METAL4, net, x, bottom_y + 100)
        else:
            box(METAL4, x - 100, low - 145, x + 100, high + 145)
        if net in PORTS:
            draw.label(METAL4, net, x, high)

    return top


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
    layout = kdb.Layout()
    layout.dbu = 0.001
    build(layout)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    main()
