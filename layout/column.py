"""Draw the column cell (16 bitcells, precharge, write driver, sense amplifier and output latch)."""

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
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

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
FIRST_DEVICE_X = 1000
TIE_X = 300
TRACK_PITCH = 410
SPINE_X = -500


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

    # supply and ground stubs; their inner ends stop flush with the contact to keep clear of the coupling wires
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
    """A row of single-gate devices with its routing channel of Metal3 tracks below."""

    def __init__(self, kind, well, devices):
        self.kind = kind
        self.well = well
        self.devices = devices
        self.center = 0
        self.tracks = {}

    def half_height(self):
        return max(max(w, 300) // 2 for _, _, _, _, w, _ in self.devices)

    def nets(self):
        found = [self.well]
        for _, drain, gate, source, _, _ in self.devices:
            for net in (source, gate, drain):
                if net not in found:
                    found.append(net)
        return found

    def gate_contact_y(self):
        return self.center - self.half_height() - 220

    def top(self):
        return self.center + max(self.half_height(), 400) + 310

    def bottom(self):
        return self.gate_contact_y() - 600 - TRACK_PITCH * (len(self.tracks) - 1) - 100


def draw_device(draw, x0, yc, gate_y, width, length, kind):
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
    # (name, drain, gate, source, width, length) in nm; split devices are drawn as parallel fingers
    precharge = Row("p", "vdda", [
        ("xpre.xpbl", "bl", "preb", "vdda", 500, 180),
        ("xpre.xeq", "bl", "preb", "blb", 300, 180),
        ("xpre.xpblb", "blb", "preb", "vdda", 500, 180),
        ("xwd.xpinv", "db", "din", "vdda", 300, 130),
    ])
    write = Row("n", "vss", [
        ("xwd.xninv", "db", "din", "vss", 150, 130),
        ("xwd.xnte", "bl", "wen", "nt", 1000, 130),
        ("xwd.xntd", "nt", "db", "vss", 1000, 130),
        ("xwd.xnbd", "nb", "din", "vss", 1000, 130),
        ("xwd.xnbe", "blb", "wen", "nb", 1000, 130),
    ])

    # latch pairs interleaved a b b a between shorted dummies
    sense_p = Row("p", "vdd", [
        ("dummy", "vdd", "vdd", "vdd", 300, 400),
        ("xsa.xpl", "sl", "slb", "head", 300, 400),
        ("xsa.xpr", "slb", "sl", "head", 300, 400),
        ("xsa.xpr", "slb", "sl", "head", 300, 400),
        ("xsa.xpl", "sl", "slb", "head", 300, 400),
        ("dummy", "vdd", "vdd", "vdd", 300, 400),
        ("xsa.xil", "bl", "sae", "sl", 500, 130),
        ("xsa.xir", "blb", "sae", "slb", 500, 130),
        ("xsa.xhead", "head", "saeb", "vdd", 600, 250),
        ("xsa.xsp", "saeb", "sae", "vdd", 300, 130),
    ])
    sense_n = Row("n", "vss", [
        ("dummy", "vss", "vss", "vss", 750, 400),
        ("xsa.xnl", "sl", "slb", "foot", 750, 400),
        ("xsa.xnr", "slb", "sl", "foot", 750, 400),
        ("xsa.xnr", "slb", "sl", "foot", 750, 400),
        ("xsa.xnl", "sl", "slb", "foot", 750, 400),
        ("dummy", "vss", "vss", "vss", 750, 400),
        ("xsa.xfoot", "foot", "sae", "vss", 1000, 130),
        ("xsa.xsn", "saeb", "sae", "vss", 150, 130),
    ])
    output_p = Row("p", "vdd", [
        ("xsa.xop1", "om", "saeb", "vdd", 600, 130),
        ("xsa.xop2", "sout", "slb", "om", 600, 130),
        ("xsa.xobp1", "obm", "saeb", "vdd", 600, 130),
        ("xsa.xobp2", "soutb", "sl", "obm", 600, 130),
        ("xol.xp1", "n1", "sout", "vdd", 800, 130),
        ("xol.xp2", "qb", "q", "n1", 800, 130),
        ("xol.xp3", "n2", "soutb", "vdd", 800, 130),
        ("xol.xp4", "q", "qb", "n2", 800, 130),
    ])
    output_n = Row("n", "vss", [
        ("xsa.xon1", "sout", "saeb", "vss", 600, 130),
        ("xsa.xon2", "sout", "slb", "vss", 600, 130),
        ("xsa.xobn1", "soutb", "saeb", "vss", 600, 130),
        ("xsa.xobn2", "soutb", "sl", "vss", 600, 130),
        ("xol.xn1", "qb", "sout", "vss", 400, 130),
        ("xol.xn2", "qb", "q", "vss", 400, 130),
        ("xol.xn3", "q", "soutb", "vss", 400, 130),
        ("xol.xn4", "q", "qb", "vss", 500, 130),
    ])
    driver_p = Row("p", "vdd", [
        ("xol.xpb", "qd", "q", "vdd", 600, 130),
        ("xol.xpo", "dout", "qd", "vdd", 1000, 130),
        ("xol.xpo", "dout", "qd", "vdd", 1000, 130),
    ])
    driver_n = Row("n", "vss", [
        ("xol.xnb", "qd", "q", "vss", 300, 130),
        ("xol.xno", "dout", "qd", "vss", 1000, 130),
    ])
    return [precharge, write, sense_p, sense_n, output_p, output_n, driver_p, driver_n]


# nets that leave the array, in the order they turn down to their spines
ARRAY_EXITS = [("bl", METAL3, BIT_X), ("blb", METAL3, BITB_X), ("vss", METAL2, PTAP_VIA_X),
               ("vdda", METAL2, NTAP_VIA_X)]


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

    # periphery rows, top down
    rows = periphery_rows()
    exit_y = [-700 - TRACK_PITCH * index for index in range(len(ARRAY_EXITS))]
    top_y = exit_y[-1] - 500
    for row in rows:
        nets = row.nets()
        row.tracks = {net: index for index, net in enumerate(nets)}
        row.center = top_y - (row.top() - row.center)
        top_y = row.bottom() - 500

    # nets in more than one row, or leaving the column, get a Metal2 spine on the left
    uses = {}
    for index, row in enumerate(rows):
        for net in row.tracks:
            uses.setdefault(net, set()).add(index)
    ports = {"din", "sae", "dout", "vdd", "vss", "vdda"}
    spine_nets = [net for net in uses if len(uses[net]) > 1 or net in ports or net in ("bl", "blb")]
    spine_x = {net: SPINE_X - TRACK_PITCH * index for index, net in enumerate(spine_nets)}
    spine_span = {}

    def reach(net, y):
        low, high = spine_span.get(net, (y, y))
        spine_span[net] = (min(low, y), max(high, y))

    # array exits: each turns on Metal3 below the one before, so no turn crosses a line still going down
    array_top = ROWS * CELL_HEIGHT
    for (net, metal, x), y in zip(ARRAY_EXITS, exit_y):
        if metal == METAL3:
            box(METAL3, x - 100, y - 100, x + 100, array_top - NMOS_Y + 145)
            box(METAL3, spine_x[net] - 145, y - 100, x + 100, y + 100)
        else:
            box(METAL2, x - 140, y - 145, x + 140, array_top + 145)
            draw.square(VIA2, x, y, 95)
            box(METAL3, spine_x[net] - 145, y - 100, x + 145, y + 100)
        draw.square(VIA2, spine_x[net], y, 95)
        reach(net, y)

    for row in rows:
        gate_y = row.gate_contact_y()
        track_y = {net: gate_y - 600 - TRACK_PITCH * index for net, index in row.tracks.items()}
        stubs = {net: [] for net in row.tracks}

        draw_tie(draw, TIE_X, row.center, gate_y, "n" if row.kind == "p" else "p")
        stubs[row.well].append(TIE_X)
        left = TIE_X - 150
        right = TIE_X + 150
        for index, (_, drain, gate, source, width, length) in enumerate(row.devices):
            x0 = FIRST_DEVICE_X + DEVICE_PITCH * index
            draw_device(draw, x0, row.center, gate_y, width, length, row.kind)
            stubs[source].append(x0)
            stubs[gate].append(x0 + 420)
            stubs[drain].append(x0 + 840)
            right = x0 + 990

        # wells and implants
        half = max(row.half_height(), 400)
        if row.kind == "p":
            box(PSD, FIRST_DEVICE_X - 450, row.center - row.half_height() - 300, right + 300,
                row.center + row.half_height() + 300)
            box(NWELL, left - 310, row.center - half - 310, right + 310, row.center + half + 310)

        # stubs down to the tracks, tracks out to the spines
        for net, xs in stubs.items():
            y = track_y[net]
            for x in xs:
                box(METAL2, x - 100, y - 145, x + 100, gate_y + 145)
                draw.square(VIA2, x, y, 95)
            x_low = min(xs)
            x_high = max(xs)
            if net in spine_x:
                x_low = spine_x[net]
                draw.square(VIA2, x_low, y, 95)
                reach(net, y)
            if x_high - x_low < 430:
                x_high = x_low + 430
            box(METAL3, x_low - 145, y - 100, x_high + 145, y + 100)
            if net in ("preb", "wen"):
                draw.label(METAL3, net, x_high, y)

    for net, (low, high) in spine_span.items():
        x = spine_x[net]
        box(METAL2, x - 100, low - 145, x + 100, high + 145)
        if net in ports:
            draw.label(METAL2, net, x, high)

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
