#!/usr/bin/env python3
"""Draw a GDS layout to a PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

# Layers drawn, by GDS layer and datatype. Implants, markers and cuts are left
# out so that devices and wiring stay readable at this scale.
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
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=1200, help="pixels along the longer side")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.isfile(args.layers):
        view.load_layer_props(args.layers)
        view.add_missing_layers()
    view.max_hier()

    cell = view.active_cellview().layout().top_cell()
    if cell is None:
        sys.exit(f"{args.gds} has no top cell")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = cell.dbbox()
    scale = args.size / max(box.width(), box.height())
    width = max(1, int(scale * box.width()))
    height = max(1, int(scale * box.height()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, width, height)
    print(f"{args.png}: {cell.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
