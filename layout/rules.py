"""Latch-up tie distance (LU.b) and wide-line spacing, measured on a GDS with klayout.db."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOP_METAL2 = ("TopMetal2", (134, 0))

# name, layer, wider than (um), space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 0.22),
    ("Metal2", (10, 0), 0.39, 0.24),
    ("Metal3", (30, 0), 0.39, 0.24),
    ("Metal4", (50, 0), 0.39, 0.24),
    ("Metal5", (67, 0), 0.39, 0.24),
]
WIDE_RUN = 1.0
HUGE_WIDTH = 10.0
HUGE_RUN = 10.0
HUGE_SPACE = 0.6
TOP_WIDTH = 5.0
TOP_RUN = 50.0
TOP_SPACE = 5.0
TIE_REACH = 20.0


class Finding:
    def __init__(self, rule, box, detail):
        self.rule = rule
        self.box = box
        self.detail = detail

    def __str__(self):
        return (f"{self.rule}: {self.detail} at ({self.box.left:.3f}, {self.box.bottom:.3f}) to "
                f"({self.box.right:.3f}, {self.box.top:.3f})")


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise OSError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OSError(f"{path}: can't be read as a layout ({error})") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise OSError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise OSError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def latchup(layout, cell):
    """N+ diffusion outside a well that lies more than 20 um from every substrate tie."""
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    implant = shapes(layout, cell, PSD)
    well = shapes(layout, cell, NWELL)
    contacts = shapes(layout, cell, CONT)

    n_plus = activ - implant - well
    ties = ((activ & implant) - well).interacting(contacts)

    # the grown ties cut their corners at 45 degrees, which errs on the safe side off the axes
    reach = ties.sized(round(TIE_REACH / dbu), round(TIE_REACH / dbu), 2)
    far = n_plus - reach
    findings = []
    for polygon in far.each():
        box = polygon.bbox().to_dtype(dbu)
        findings.append(Finding("LU.b", box, f"N+ outside a well beyond {TIE_REACH:g} um of a substrate tie"))
    return findings


def wide_spacing(metal, dbu, width, space, run, rule):
    """Spaces under `space` beside parts of `metal` wider than `width`, over a run longer than `run`."""
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / dbu), False, kdb.Region.Projection, None,
                              round(run / dbu) + 1, None)
    findings = []
    for pair in pairs.each():
        marker = kdb.Region(pair.polygon(0)).sized(1)
        if (marker & wide).is_empty():
            continue
        measured = pair.distance() * dbu
        findings.append(Finding(rule, pair.bbox().to_dtype(dbu),
                                f"space {measured:.3f} um beside a line wider than {width:g} um "
                                f"(at least {space:g} um)"))
    return findings


def metal_rules(layout, cell):
    dbu = layout.dbu
    findings = []
    for name, spec, width, space in WIDE_RULES:
        metal = shapes(layout, cell, spec)
        findings += wide_spacing(metal, dbu, width, space, WIDE_RUN, f"{name} wide")
        findings += wide_spacing(metal, dbu, HUGE_WIDTH, HUGE_SPACE, HUGE_RUN, f"{name} 10 um")
    name, spec = TOP_METAL2
    metal = shapes(layout, cell, spec)
    findings += wide_spacing(metal, dbu, TOP_WIDTH, TOP_SPACE, TOP_RUN, f"{name} wide")
    return findings


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    return latchup(layout, cell) + metal_rules(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        findings = check(args.gds, args.cell)
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"violations = {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
