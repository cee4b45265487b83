#!/usr/bin/env python3
# Layout picture of the input array

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawn layers worth seeing, as (layer, datatype)
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
    (68, 5), (69, 5), (70, 5),  # labels
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="wta_array")
    parser.add_argument("--width", type=int, default=1800)
    args = parser.parse_args()

    # Check the inputs
    if not args.gds.is_file():
        sys.exit(f"no layout at {args.gds}; run make layout first")
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not props.is_file():
        sys.exit(f"no layer properties at {props}")

    # Load the layout with the kit's colours
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(props))
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()

    # Hide implants, markers and cuts
    shown = 0
    for node in view.each_layer():
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
    if shown == 0:
        sys.exit("none of the drawn layers is in the layer properties")

    # Write the picture at the cell's aspect ratio
    box = cell.dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(1.0, 1.0))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png} ({args.width} x {height}, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
