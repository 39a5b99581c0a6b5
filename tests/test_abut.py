import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import abut  # noqa: E402


def draw_column(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("column")
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(kdb.Box(100, 0, 200, 1000))
    cell.shapes(metal).insert(kdb.Box(3000, 0, 3100, 1000))
    cell.shapes(layout.layer(50, 25)).insert(kdb.Text("din", kdb.Trans(150, 500)))
    cell.shapes(layout.layer(50, 25)).insert(kdb.Text("vss", kdb.Trans(3050, 500)))
    layout.write(str(path))
    return path


def lefts(array, spec):
    top = array.top_cell()
    return sorted(polygon.bbox().left for polygon in kdb.Region(top.shapes(array.layer(*spec))).each())


def labels(array):
    top = array.top_cell()
    return sorted((shape.text_string, shape.text_pos.x) for shape in top.shapes(array.layer(50, 25)).each())


def test_tiles_abut_at_the_pitch_with_straps_at_the_ends_and_between_groups(tmp_path):
    array = abut.build(draw_column(tmp_path / "column.gds"), 3, 2)
    # strap, tile, tile, strap, tile, strap: tiles 2.8 um apart inside a group, 1.31 um more across a strap
    assert lefts(array, (8, 0)) == [200, 1410, 4210, 7110, 8320, 11220]


def test_ports_are_shared_once_and_numbered_per_column(tmp_path):
    array = abut.build(draw_column(tmp_path / "column.gds"), 3, 2)
    assert labels(array) == [("din0", 1460), ("din1", 4260), ("din2", 8370), ("vss", 250)]


def test_missing_column_fails(tmp_path):
    assert abut.main([str(tmp_path / "none.gds"), str(tmp_path / "array.gds")]) == 2
