"""Renders a drawn block's GDS to a PNG with KLayout's LayoutView."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# fill colours of the layers shown, bottom up
COLOURS = {
    (31, 0): 0xd8d8a0,  # NWell
    (1, 0): 0x30b030,  # Activ
    (14, 0): 0xc09060,  # pSD
    (5, 0): 0xd03030,  # GatPoly
    (6, 0): 0x202020,  # Cont
    (8, 0): 0x3060e0,  # Metal1
    (19, 0): 0x404040,  # Via1
    (10, 0): 0xe0a020,  # Metal2
    (29, 0): 0x404040,  # Via2
    (30, 0): 0xa040c0,  # Metal3
    (128, 0): 0x806040,  # PolyRes
    (50, 0): 0x20a0a0,  # Metal4
    (67, 0): 0x808080,  # Metal5
    (36, 0): 0xe06080,  # MIM
    (126, 0): 0x604020,  # TopMetal1
    (134, 0): 0x40a040,  # TopMetal2
}

# port labels, one text layer a metal
PIN_TEXT = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]

# KLayout stipple numbers: 0 solid, 1 hollow, 5 and 9 diagonal hatches, 2 dotted
STIPPLES = {(31, 0): 2, (14, 0): 1, (1, 0): 0, (5, 0): 0, (8, 0): 5, (10, 0): 9, (30, 0): 5, (128, 0): 1,
            (50, 0): 9, (67, 0): 1, (36, 0): 2, (126, 0): 1, (134, 0): 5}


def render(gds, png, width):
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    # only the layers listed here, so that the PCells' own annotations stay out of the picture
    index = view.load_layout(str(gds), False)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour in COLOURS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = STIPPLES.get((layer, datatype), 0)
        view.insert_layer(view.end_layers(), properties)
    for layer, datatype in PIN_TEXT:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.frame_color = 0x000080
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    os.environ.setdefault("QT_QPA_PLATFORM", "offscreen")
    render(args.gds, args.out, args.width)
    print(f"wrote {args.out} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
