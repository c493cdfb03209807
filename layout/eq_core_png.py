"""Equalizer core layout picture"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom up, with fill colour and dither pattern index
LAYERS = [
    ((31, 0), "NWell", 0xB0B0B0, 5),
    ((1, 0), "Activ", 0x00C000, 0),
    ((14, 0), "pSD", 0xE0C000, 9),
    ((5, 0), "GatPoly", 0xD00000, 0),
    ((128, 0), "PolyRes", 0x800000, 2),
    ((8, 0), "Metal1", 0x3050FF, 5),
    ((10, 0), "Metal2", 0xC0A000, 6),
    ((30, 0), "Metal3", 0x20B0B0, 7),
    ((50, 0), "Metal4", 0xC060C0, 8),
    ((67, 0), "Metal5", 0x808000, 9),
    ((36, 0), "MIM", 0xFF8000, 10),
    ((126, 0), "TopMetal1", 0x606060, 11),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"eq_core_png: {args.gds} not found, run make layout first")

    layout = db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    height = int(round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, args.width, height)
    print(f"eq_core_png: {box.width():.1f} x {box.height():.1f} um written to "
          f"{args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
