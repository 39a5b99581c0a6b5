"""Abut copies of the drawn column at the bitcell pitch, with a strap at each end and after every group."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from column import CELL_WIDTH, STRAP_RIGHT  # noqa: E402

REACH = 10000
PER_COLUMN = {"din", "dout"}
PSD = (14, 0)
OVERHANG = 200


def build(source, columns, group):
    layout = kdb.Layout()
    layout.read(str(source))
    column = layout.top_cell()
    column.flatten(True)

    array = kdb.Layout()
    array.dbu = layout.dbu
    top = array.create_cell("column_array")
    bottom = column.bbox().bottom - REACH
    height = column.bbox().height() + 2 * REACH
    tile_box = kdb.Box(-REACH, bottom, CELL_WIDTH, bottom + height)
    strap_box = kdb.Box(CELL_WIDTH, bottom, STRAP_RIGHT + REACH, bottom + height)
    strap_width = STRAP_RIGHT - CELL_WIDTH

    # the tile keeps what overhangs its left edge, where the neighbour draws the same bands
    places = []
    x = 0
    for position in range(columns):
        if position % group == 0:
            places.append(("strap", x - CELL_WIDTH))
            x += strap_width
        places.append(("tile", x))
        x += CELL_WIDTH
    places.append(("strap", x - CELL_WIDTH))

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        shapes = kdb.Region(column.shapes(index))
        pieces = {"tile": shapes & kdb.Region(tile_box), "strap": shapes & kdb.Region(strap_box)}

        # a strap with no tile on its left loses the slivers of the tile's implant overhang
        strap = pieces["strap"].merged()
        if (info.layer, info.datatype) == PSD:
            strap = kdb.Region([polygon for polygon in strap.each() if polygon.bbox().right > CELL_WIDTH + OVERHANG])
        pieces["end"] = strap
        target = top.shapes(array.layer(info))
        previous = None
        for kind, offset in places:
            if kind == "strap" and previous != "tile":
                kind = "end"
            target.insert(pieces[kind].moved(offset, 0))
            previous = kind
    for index in array.layer_indexes():
        region = kdb.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    # ports: the shared nets once, from the first tile and strap, din and dout for every column
    tiles = [offset for kind, offset in places if kind == "tile"]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in column.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            name = text.string
            target = top.shapes(array.layer(info))
            if text.x >= CELL_WIDTH:
                target.insert(text.moved(places[0][1], 0))
            elif name in PER_COLUMN:
                for position, offset in enumerate(tiles):
                    target.insert(kdb.Text(f"{name}{position}", text.trans).moved(offset, 0))
            else:
                target.insert(text.moved(tiles[0], 0))
    return array


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the built column")
    parser.add_argument("target")
    parser.add_argument("--columns", type=int, default=4)
    parser.add_argument("--group", type=int, default=8, help="columns between two straps")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"error: {args.gds}: no such file", file=sys.stderr)
        return 2
    build(args.gds, args.columns, args.group).write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
