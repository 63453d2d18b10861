#!/usr/bin/env python3
"""Draw a picture of a GDS layout with KLayout's own renderer."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 DRAWING LAYERS
# Name, layer, datatype, colour and KLayout stipple (0 solid, 1 hollow, 5 sparse dots).
LAYERS = [
    ("capm", 89, 44, 0x9467bd, 1),
    ("met4", 71, 20, 0xbcbd22, 1),
    ("met3", 70, 20, 0x17becf, 1),
    ("met2", 69, 20, 0xff7f0e, 5),
    ("met1", 68, 20, 0x1f77b4, 5),
    ("poly", 66, 20, 0xd62728, 0),
    ("diff", 65, 20, 0x2ca02c, 0),
    ("tap", 65, 44, 0x8c564b, 0),
    ("nwell", 64, 20, 0xc7c7c7, 1),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"cannot read {args.gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"{args.gds} is empty")

    view = lay.LayoutView()
    index = view.load_layout(args.gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}: {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main()
