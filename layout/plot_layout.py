"""Renders the OTA core's GDS to a PNG with KLayout's LayoutView."""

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
}

# KLayout stipple numbers: 0 solid, 1 hollow, 5 and 9 diagonal hatches, 2 dotted
STIPPLES = {(31, 0): 2, (14, 0): 1, (1, 0): 0, (5, 0): 0, (8, 0): 5, (10, 0): 9, (30, 0): 5}


def render(gds, png, width):
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    index = view.load_layout(str(gds), True)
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
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/layout/ota_core.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/img/ota_core_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    os.environ.setdefault("QT_QPA_PLATFORM", "offscreen")
    render(args.gds, args.out, args.width)
    print(f"wrote {args.out} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
