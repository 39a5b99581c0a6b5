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

# tie strip beside the array
PTAP_VIA_X = 3140
NTAP_VIA_X = 3660
TIE_LEFT = 3000
TIE_RIGHT = 3800
STRIP_RIGHT = 4110

# periphery rows in nm
DEVICE_PITCH = 1350
TRACK_PITCH = 410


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


class Row:
    """Devices mirrored about the column centre, with a channel of Metal3 tracks below.

    left and right list (slot, device) pairs, slot 1 being next to the centre lanes; a device is
    (drain, gate, source, width, length) in nm, drain towards the centre. tracks lists the nets
    from the row downwards; nets joined by | share a track, and a net named a second time is a
    shield tied to its spine.
    """

    def __init__(self, kind, well, tie, left, right, tracks):
        self.kind = kind
        self.well = well
        self.tie = tie
        self.left = left
        self.right = right
        self.tracks = tracks
        self.center = 0

    def devices(self):
        return [device for _, device in self.left + self.right]

    def half_height(self):
        return max(max(device[3], 300) // 2 for device in self.devices())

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
    precharge = Row("p", "vdda", ("left", 3), [
        (1, ("blb", "preb", "bl", 150, 180)),
        (2, ("bl", "preb", "vdda", 500, 180)),
    ], [
        (1, ("bl", "preb", "blb", 150, 180)),
        (2, ("blb", "preb", "vdda", 500, 180)),
        (3, ("db", "din", "vdda", 300, 130)),
    ], ["vdda", "bl", "preb", "blb", "din", "db"])
    write = Row("n", "vss", ("left", 3), [
        (1, ("nt", "wen", "bl", 1000, 130)),
        (2, ("nt", "db", "vss", 1000, 130)),
    ], [
        (1, ("nb", "wen", "blb", 1000, 130)),
        (2, ("nb", "din", "vss", 1000, 130)),
        (3, ("db", "din", "vss", 150, 130)),
    ], ["vss", "nt|nb", "bl", "wen", "blb", "din", "db"])

    # isolation devices on their own row, so that no row holds more than four slots a side
    isolation = Row("p", "vdd", ("left", 2), [
        (1, ("sl", "sae", "bl", 500, 130)),
    ], [
        (1, ("slb", "sae", "blb", 500, 130)),
    ], ["bl|blb", "sl|slb", "vdd", "sae"])

    # sense latch: the header and the enable inverter sit at the centre, next to the saeb spine,
    # then the pairs a b b a about the centre with shorted dummies outside them
    sense_p = Row("p", "vdd", ("left", 5), [
        (1, ("head", "saeb", "vdd", 600, 250)),
        (2, ("slb", "sl", "head", 300, 400)),
        (3, ("sl", "slb", "head", 300, 400)),
        (4, ("vdd", "vdd", "vdd", 300, 400)),
    ], [
        (1, ("saeb", "sae", "vdd", 300, 130)),
        (2, ("slb", "sl", "head", 300, 400)),
        (3, ("sl", "slb", "head", 300, 400)),
        (4, ("vdd", "vdd", "vdd", 300, 400)),
    ], ["saeb", "sae", "vdd", "sl", "head", "slb", "vdd"])
    sense_n = Row("n", "vss", ("left", 5), [
        (1, ("foot", "sae", "vss", 1000, 130)),
        (2, ("slb", "sl", "foot", 750, 400)),
        (3, ("sl", "slb", "foot", 750, 400)),
        (4, ("vss", "vss", "vss", 750, 400)),
    ], [
        (1, ("saeb", "sae", "vss", 600, 130)),
        (2, ("slb", "sl", "foot", 750, 400)),
        (3, ("sl", "slb", "foot", 750, 400)),
        (4, ("vss", "vss", "vss", 750, 400)),
    ], ["saeb", "sae", "vss", "sl", "foot", "slb", "vss"])

    # output stage
    output_p = Row("p", "vdd", ("left", 3), [
        (1, ("om", "saeb", "vdd", 1200, 130)),
        (2, ("sout", "slb", "om", 1200, 130)),
    ], [
        (1, ("obm", "saeb", "vdd", 1200, 130)),
        (2, ("soutb", "sl", "obm", 1200, 130)),
    ], ["saeb", "vdd", "sl", "om|obm", "slb", "vdd", "sout|soutb"])
    output_n = Row("n", "vss", ("left", 3), [
        (1, ("sout", "saeb", "vss", 1200, 130)),
        (2, ("sout", "slb", "vss", 1200, 130)),
    ], [
        (1, ("soutb", "saeb", "vss", 1200, 130)),
        (2, ("soutb", "sl", "vss", 1200, 130)),
    ], ["saeb", "vss", "sl", "sout|soutb", "slb", "vss"])

    # nor latch at the centre, so that q and qb stay short
    latch_p = Row("p", "vdd", ("left", 3), [
        (1, ("qb", "q", "n1", 1600, 130)),
        (2, ("n1", "sout", "vdd", 1600, 130)),
    ], [
        (1, ("q", "qb", "n2", 1600, 130)),
        (2, ("n2", "soutb", "vdd", 1600, 130)),
    ], ["vdd", "n1|n2", "sout|soutb", "q", "qb"])
    latch_n = Row("n", "vss", ("left", 3), [
        (1, ("qb", "q", "vss", 800, 130)),
        (2, ("qb", "sout", "vss", 800, 130)),
    ], [
        (1, ("q", "qb", "vss", 1000, 130)),
        (2, ("q", "soutb", "vss", 800, 130)),
    ], ["vss", "sout|soutb", "q", "qb"])

    # output driver for the 10 fF load, gated by qb
    driver_p = Row("p", "vdd", ("left", 2), [], [
        (1, ("dout", "qb", "vdd", 1000, 130)),
        (2, ("dout", "qb", "vdd", 1000, 130)),
    ], ["vdd", "qb", "dout"])
    driver_n = Row("n", "vss", ("left", 2), [], [
        (1, ("dout", "qb", "vss", 1000, 130)),
    ], ["vss", "qb", "dout"])
    return [precharge, write, isolation, sense_p, sense_n, output_p, output_n, latch_p, latch_n,
            driver_p, driver_n]


# Metal4 spines over the rows, x in nm; the latch and output nets pair up about the centre, and
# spines in different rows may share an x
SPINE_X = {
    "bl": BIT_X, "blb": BITB_X,
    "sl": 990, "saeb": 1400, "slb": 1810,
    "sout": BIT_X - TRACK_PITCH, "soutb": BITB_X + TRACK_PITCH,
    "qb": 990, "q": 1810, "dout": BITB_X,
    "vss": 3365, "vdda": 3775, "vdd": 4185, "din": 4595, "db": 5005,
    "sae": -565,
}
PORTS = ["din", "sae", "dout", "vdd", "vss", "vdda"]
CENTER_X = CELL_WIDTH // 2
INNER_STUB = 300


def slot_x(side, slot):
    """Stub positions (outer, gate, inner) of a device slot."""
    if side == "left":
        inner = CENTER_X - INNER_STUB - DEVICE_PITCH * (slot - 1)
        return inner - 840, inner - 420, inner
    inner = CENTER_X + INNER_STUB + DEVICE_PITCH * (slot - 1)
    return inner + 840, inner + 420, inner


def build(layout):
    top = layout.create_cell("column")
    bitcell = layout.create_cell("column_bitcell")
    draw = Drawing(layout, top)
    draw_bitcell(Drawing(layout, bitcell))
    box = draw.box

    # array: even rows upright, odd rows mirrored, so pairs share the well and vss rails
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

        box(METAL2, 0, word_y - 100, 2700, word_y + 100)
        draw.label(METAL2, f"wl{row}", 100, word_y)
        box(METAL1, 0, supply_y - 120, 2750, supply_y + 120)
        draw.label(METAL1, f"vv{row}", 100, supply_y)

    # vss rails with substrate ties, wells with n-well ties
    for pair in range(ROWS // 2 + 1):
        y = 2 * pair * CELL_HEIGHT
        box(METAL1, 0, y - 120, TIE_RIGHT, y + 120)
        box(ACTIV, TIE_LEFT, y - 150, TIE_RIGHT, y + 150)
        box(PSD, TIE_LEFT - 100, y - 250, TIE_RIGHT + 100, y + 250)
        for x in (TIE_LEFT + 150, TIE_RIGHT - 150):
            draw.square(CONT, x, y, 80)
        draw.square(VIA1, PTAP_VIA_X, y, 95)
    for pair in range(ROWS // 2):
        y = (2 * pair + 1) * CELL_HEIGHT
        box(NWELL, CELL_WIDTH, y - CELL_HEIGHT + 1635, STRIP_RIGHT, y + CELL_HEIGHT - 1635)
        box(ACTIV, TIE_LEFT, y - 150, TIE_RIGHT, y + 150)
        box(METAL1, TIE_LEFT, y - 150, TIE_RIGHT, y + 150)
        for x in (TIE_LEFT + 150, TIE_RIGHT - 150):
            draw.square(CONT, x, y, 80)
        draw.square(VIA1, NTAP_VIA_X, y, 95)

    # every stub position, which the shield tracks span
    rows = periphery_rows()
    stub_xs = []
    for row in rows:
        for side, slots in (("left", row.left), ("right", row.right)):
            for slot, _ in slots:
                stub_xs += slot_x(side, slot)
        stub_xs.append(slot_x(*row.tie)[1])
    spine_x = SPINE_X
    spine_span = {}

    def reach(net, y):
        low, high = spine_span.get(net, (y, y))
        spine_span[net] = (min(low, y), max(high, y))

    # bit lines and array supplies step up to their spines below the array
    array_top = ROWS * CELL_HEIGHT
    entry_y = -700
    for net, x in (("bl", BIT_X), ("blb", BITB_X)):
        box(METAL3, x - 100, entry_y - 145, x + 100, array_top - NMOS_Y + 145)
        draw.square(VIA3, x, entry_y, 95)
        reach(net, entry_y)
    for index, (net, x) in enumerate((("vss", PTAP_VIA_X), ("vdda", NTAP_VIA_X))):
        y = entry_y - TRACK_PITCH * index
        box(METAL2, x - 140, y - 145, x + 140, array_top + 145)
        draw.square(VIA2, x, y, 95)
        box(METAL3, x - 145, y - 100, max(spine_x[net] + 145, x + 575), y + 100)
        draw.square(VIA3, spine_x[net], y, 95)
        reach(net, y)

    # periphery rows, top down
    top_y = entry_y - 1000
    for row in rows:
        row.center = top_y - (row.top() - row.center)
        top_y = row.bottom() - 500

    for row in rows:
        gate_y = row.gate_contact_y()
        first_track = {}
        shields = []
        for index, entry in enumerate(row.tracks):
            for net in entry.split("|"):
                if net in first_track:
                    shields.append((net, row.track_y(index)))
                else:
                    first_track[net] = row.track_y(index)
        stubs = {net: [] for net in first_track}
        pieces = {}

        tie_x = slot_x(*row.tie)[1]
        draw_tie(draw, tie_x, row.center, gate_y, "n" if row.kind == "p" else "p")
        stubs[row.well].append(tie_x)
        activ_left = activ_right = None
        for side, slots in (("left", row.left), ("right", row.right)):
            for slot, (drain, gate, source, width, length) in slots:
                outer, middle, inner = slot_x(side, slot)
                x0 = min(outer, inner)
                draw_device(draw, x0, row.center, gate_y, width, length)
                stubs[source].append(outer)
                stubs[gate].append(middle)
                stubs[drain].append(inner)
                activ_left = x0 - 150 if activ_left is None else min(activ_left, x0 - 150)
                activ_right = x0 + 990 if activ_right is None else max(activ_right, x0 + 990)

        # well and implant
        half = row.half_height()
        if row.kind == "p":
            box(PSD, activ_left - 300, row.center - half - 300, activ_right + 300, row.center + half + 300)
            well_left = min(activ_left, tie_x - 150) - 310
            well_right = max(activ_right, tie_x + 150) + 310
            reach_y = max(half, 400) + 310
            box(NWELL, well_left, row.center - reach_y, well_right, row.center + reach_y)

        # stubs down to their tracks, tracks out to the spines
        for net, xs in stubs.items():
            y = first_track[net]
            for x in xs:
                box(METAL2, x - 100, y - 145, x + 100, gate_y + 145)
                draw.square(VIA2, x, y, 95)
            if net in spine_x:
                xs = xs + [spine_x[net]]
                draw.square(VIA3, spine_x[net], y, 95)
                reach(net, y)
            # short pieces grow away from the centre to reach the Metal3 minimum area, so that the
            # two halves of a shared track keep apart
            x_low, x_high = min(xs), max(xs)
            if x_high - x_low < 430:
                if x_low + x_high < 2 * CENTER_X:
                    x_low = x_high - 430
                else:
                    x_high = x_low + 430
            pieces.setdefault(y, []).append((x_low - 145, x_high + 145))
            box(METAL3, x_low - 145, y - 100, x_high + 145, y + 100)
            if net in ("preb", "wen"):
                draw.label(METAL3, net, x_low, y)
        for y, spans in pieces.items():
            spans.sort()
            assert all(second[0] - first[1] >= 210 for first, second in zip(spans, spans[1:])), (y, spans)

        for net, y in shields:
            reach(net, y)
            draw.square(VIA3, spine_x[net], y, 95)
            x_low = min(min(stub_xs), spine_x[net])
            x_high = max(max(stub_xs), spine_x[net])
            box(METAL3, x_low - 145, y - 100, x_high + 145, y + 100)

    # spines closer than the track pitch would merge into one line that DRC passes
    for net, (low, high) in spine_span.items():
        for other, (other_low, other_high) in spine_span.items():
            if other != net and abs(spine_x[other] - spine_x[net]) < TRACK_PITCH:
                assert low - other_high >= 500 or other_low - high >= 500, (net, other)

    for net, (low, high) in spine_span.items():
        x = spine_x[net]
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
