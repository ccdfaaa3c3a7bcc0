"""What the layout scripts share: the kit's layers, its PCells drawn into a GDS, port labels and cuts.

Each block's script places and wires its own devices; nothing here routes or places.
"""

import argparse
import os
import sys
from pathlib import Path

import gdstk

# layers (number, datatype)
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PSD, NSD, NWELL = (14, 0), (7, 0), (31, 0)
# pin text on each metal, which the kit's LVS and Magic read as ports
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25)}

GRID = 0.005
VIA = 0.19  # Via1 to Via4 cuts
VIA1_PITCH = 0.41


def snap(value):
    return round(value / GRID) * GRID


def pcells(wanted, path):
    """Draws the kit's PCells (library SG13_dev) into one GDS, a static cell each.

    wanted: [(cell name, PCell name, {parameter: text})]. Returns {cell name: name in the GDS}.
    """
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    names = {}
    for name, kind, parameters in wanted:
        # one PCell at a time, each made static and renamed
        cell = layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"the kit's {kind} PCell drew nothing for {parameters}")
        index = layout.convert_cell_to_static(cell.cell_index())
        layout.cell(index).name = name.replace(".", "p")
        names[name] = layout.cell(index).name
    for cell in list(layout.each_cell()):
        if cell.name not in names.values():
            layout.delete_cell(cell.cell_index())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return names


def load(wanted, path):
    """The PCells of pcells() read back with gdstk, as {cell name: gdstk.Cell}; the file is removed."""
    names = pcells(wanted, path)
    library = gdstk.read_gds(str(path))
    Path(path).unlink()
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[gds_name] for name, gds_name in names.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=VIA):
    """A square cut with its lower left corner at (x, y), snapped as one so that it keeps its size."""
    box(cell, layer, snap(x), snap(y), snap(x) + size, snap(y) + size)


def via_array(cell, layer, x0, y0, x1, y1, pitch, margin=0.06, size=VIA):
    """Fills a crossing with cuts, at least margin inside both metals."""
    columns = max(1, int((x1 - x0 - 2 * margin - size) // pitch) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) // pitch) + 1)
    left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            cut(cell, layer, left + column * pitch, bottom + row * pitch, size)


def label(cell, net, x, y, metal):
    """A port label on the given metal, at a point that the metal covers."""
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=texttype))


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def write(top, path):
    """Writes top and everything it references as one GDS library named after the top cell."""
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def strip_to_track(cell, x, y, track_width):
    """A source or drain strip at x onto the Metal2 track at y, with up to three Via1 cuts across it."""
    count = max(1, min(3, int((track_width - 0.02 - VIA) // VIA1_PITCH) + 1))
    span = (count - 1) * VIA1_PITCH + VIA
    base = snap(y - span / 2)
    box(cell, METAL1, x - 0.105, base - 0.05, x + 0.105, base + span + 0.05)
    for k in range(count):
        cut(cell, VIA1, x - VIA / 2, base + k * VIA1_PITCH)


def strap_gates(cell, device, x, bottom, y):
    """Straps a device's gate fingers in GatPoly below its active, contacts them and takes them to
    the gate track at y. Returns the x of the riser."""
    fingers = shapes(device, GATPOLY)
    left, right = x + min(b[0][0] for b in fingers), x + max(b[1][0] for b in fingers)
    if right - left < 0.5:
        left, right = snap((left + right) / 2 - 0.25), snap((left + right) / 2 + 0.25)
    box(cell, GATPOLY, left, bottom - 0.60, right, bottom - 0.18)
    box(cell, METAL1, left, bottom - 0.60, right, bottom - 0.26)
    count = int((right - left - 0.14 - 0.16) // 0.36) + 1
    start = (left + right) / 2 - ((count - 1) * 0.36 + 0.16) / 2
    for k in range(count):
        cut(cell, CONT, start + k * 0.36, bottom - 0.47, 0.16)
    centre = snap((left + right) / 2)
    box(cell, METAL1, centre - 0.105, bottom - 0.5, centre + 0.105, y - VIA / 2 - 0.05)
    cut(cell, VIA1, centre - VIA / 2, y - VIA / 2)
    return centre


def main(build, name, description):
    """Command line of a layout script: draws its cell into --out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=f"build/layout/{name}.gds", type=Path)
    args = parser.parse_args()
    build(args.out)
    print(f"wrote {args.out}")
