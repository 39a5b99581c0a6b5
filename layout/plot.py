"""Render the column GDS to a PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/column.png")
    if not source.is_file():
        sys.exit(f"{source}: no such file")

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # only the drawn layers, so that label and pin purposes do not cover the devices
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = 1400
    width = max(200, round(height * box.width() / box.height()))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main()
