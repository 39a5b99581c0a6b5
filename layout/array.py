"""Abut copies of the drawn column at the bitcell pitch, with one strap at the right, for a DRC run."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from column import CELL_WIDTH, STRAP_RIGHT  # noqa: E402

REACH = 10000


def build(source, columns):
    layout = kdb.Layout()
    layout.read(str(source))
    column = layout.top_cell()
    column.flatten(True)

    array = kdb.Layout()
    array.dbu = layout.dbu
    top = array.create_cell(f"array{columns}")
    bottom = column.bbox().bottom - REACH
    height = column.bbox().height() + 2 * REACH
    tile_box = kdb.Box(-REACH, bottom, CELL_WIDTH, bottom + height)
    strap_box = kdb.Box(CELL_WIDTH, bottom, STRAP_RIGHT + REACH, bottom + height)

    # the tile keeps what overhangs its left edge, where the neighbour draws the same bands
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        shapes = kdb.Region(column.shapes(index))
        target = top.shapes(array.layer(info))
        tile = shapes & kdb.Region(tile_box)
        for position in range(columns):
            target.insert(tile.moved(position * CELL_WIDTH, 0))
        strap = shapes & kdb.Region(strap_box)
        target.insert(strap.moved((columns - 1) * CELL_WIDTH, 0))
    for index in array.layer_indexes():
        region = kdb.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return array


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the built column")
    parser.add_argument("target")
    parser.add_argument("--columns", type=int, default=4)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"error: {args.gds}: no such file", file=sys.stderr)
        return 2
    build(args.gds, args.columns).write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
