#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# Wells, diffusion, poly and the first three metals: enough to see the ABBA wells, the DAC
# array and the wiring without the implants and the fill drowning them.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="drosa_core")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"{gds}: no layout; run make layout first")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"{layers}: no layer properties")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{gds}: no cell {args.cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(layers))

    shown = 0
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        shown += node.visible
    if shown == 0:
        sys.exit(f"{layers}: none of the shown layers is defined")

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um, {args.width} x {height} px")


if __name__ == "__main__":
    main()
