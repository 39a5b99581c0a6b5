"""Wire length of the column's labelled nets on each metal, read from the GDS."""

import sys
from pathlib import Path

import klayout.db as kdb

METALS = [("Metal1", (8, 0), (8, 25)), ("Metal2", (10, 0), (10, 25)), ("Metal3", (30, 0), (30, 25)),
          ("Metal4", (50, 0), (50, 25))]
VIAS = [(19, 0), (29, 0), (49, 0)]


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
    if not source.is_file():
        sys.exit(f"{source}: no such file")
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    dbu = layout.dbu

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    metals = []
    for name, drawing, text in METALS:
        metal = extractor.make_layer(layout.layer(*drawing), name)
        label = extractor.make_text_layer(layout.layer(*text), name + "_text")
        extractor.connect(metal)
        extractor.connect(metal, label)
        metals.append((name, metal))
    for index, spec in enumerate(VIAS):
        via = extractor.make_layer(layout.layer(*spec), f"via{index + 1}")
        extractor.connect(via)
        extractor.connect(metals[index][1], via)
        extractor.connect(via, metals[index + 1][1])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    named = {net.name: net for net in circuit.each_net() if net.name}

    # the bit lines carry no label, so they are found under their Metal3 lines in row 0
    metal3 = metals[2][1]
    for name, x in (("bl", 0.255), ("blb", 2.545)):
        named[name] = extractor.probe_net(metal3, kdb.DPoint(x, 0.5))

    print(f"{'net':8s} " + " ".join(f"{name:>10s}" for name, _ in metals) + "   (um)")
    for name in sorted(named):
        net = named[name]
        # each merged shape counts with the longer side of its bounding box
        lengths = []
        for _, metal in metals:
            total = 0.0
            for polygon in extractor.shapes_of_net(net, metal, True).each():
                box = polygon.bbox()
                total += max(box.width(), box.height()) * dbu
            lengths.append(total)
        print(f"{name:8s} " + " ".join(f"{length:10.1f}" for length in lengths))


if __name__ == "__main__":
    main()
