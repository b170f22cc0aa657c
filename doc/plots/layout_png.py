#!/usr/bin/env python3
# Layout picture of a drawn block

import argparse
import os
import sys

import klayout.lay as lay

# GDS layer, name, colour and KLayout stipple, drawn in this order
# Each via is solid in a darker shade of the metal above it.
LAYERS = [
    (31, 0, "NWell", 0xC8B560, 9),
    (14, 0, "pSD", 0xE0A0E0, 9),
    (1, 0, "Activ", 0x20A020, 0),
    (5, 0, "GatPoly", 0xD02020, 0),
    (8, 0, "Metal1", 0x2050E0, 5),
    (10, 0, "Metal2", 0xA040C0, 3),
    (30, 0, "Metal3", 0xF07000, 4),
    (50, 0, "Metal4", 0x10A8B8, 8),
    (67, 0, "Metal5", 0x8C564B, 11),
    (126, 0, "TopMetal1", 0xE03070, 13),
    (134, 0, "TopMetal2", 0x505050, 15),
    (6, 0, "Cont", 0x000000, 0),
    (19, 0, "Via1", 0x602080, 0),
    (29, 0, "Via2", 0xA04800, 0),
    (49, 0, "Via3", 0x087080, 0),
    (66, 0, "Via4", 0x5A3530, 0),
    (125, 0, "TopVia1", 0x901040, 0),
    (133, 0, "TopVia2", 0x202020, 0),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a small PNG with coloured layers.")
    parser.add_argument("gds", help="layout to draw, for example build/layout/rom_array.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=560, help="picture width in pixels")
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.gds):
        print(f"layout_png: error: {arguments.gds} not found, run make layout first", file=sys.stderr)
        return 1

    # Load the layout
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture in the layout's proportions
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        print(f"layout_png: error: {arguments.gds} holds no shapes", file=sys.stderr)
        return 1
    height = round(arguments.width * box.height() / box.width())
    print(f"layout_png: {box.width():.2f} x {box.height():.2f} um drawn as {arguments.width} x {height} pixels")

    os.makedirs(os.path.dirname(os.path.abspath(arguments.png)), exist_ok=True)
    view.save_image(arguments.png, arguments.width, height)
    print(f"layout_png: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
