"""Draws ota_core from the kit's MOS and tie PCells, placed and wired with gdstk."""

import argparse
import os
import sys
from pathlib import Path

import gdstk

# devices of design/ota_core.spice: kind, w and l (um), ng, drain, gate, source, bulk
DEVICES = {
    "Xtail": ("pmos", 345, 0.5, 23, "TAIL", "VBP", "VDD", "VDD"),
    "Xinp": ("pmos", 360, 0.2, 16, "XN", "INP", "TAIL", "TAIL"),
    "Xinn": ("pmos", 360, 0.2, 16, "XP", "INN", "TAIL", "TAIL"),
    "Xsinkp": ("nmos", 154, 1, 44, "XP", "VBN", "VSS", "VSS"),
    "Xsinkn": ("nmos", 154, 1, 44, "XN", "VBN", "VSS", "VSS"),
    "Xcmcp": ("nmos", 49, 1, 14, "XP", "CMC", "VSS", "VSS"),
    "Xcmcn": ("nmos", 49, 1, 14, "XN", "CMC", "VSS", "VSS"),
    "Xcasnp": ("nmos", 96, 0.3, 6, "OUTP", "GXP", "XP", "VSS"),
    "Xcasnn": ("nmos", 96, 0.3, 6, "OUTN", "GXN", "XN", "VSS"),
    "Xcaspp": ("pmos", 120, 0.2, 6, "OUTP", "GYP", "YP", "VDD"),
    "Xcaspn": ("pmos", 120, 0.2, 6, "OUTN", "GYN", "YN", "VDD"),
    "Xloadp": ("pmos", 138, 0.5, 10, "YP", "VBP", "VDD", "VDD"),
    "Xloadn": ("pmos", 138, 0.5, 10, "YN", "VBP", "VDD", "VDD"),
}

# Layout only: one input finger with every terminal on TAIL, which LVS drops.
DUMMY = ("pmos", DEVICES["Xinp"][1] / DEVICES["Xinp"][3], DEVICES["Xinp"][2], 1, "TAIL", "TAIL", "TAIL", "TAIL")

# input pair rows, A for Xinp and B for Xinn
INPUT_PATTERN = ("ABBA", "BAAB")

PORTS = "INP INN OUTP OUTN CMC XP XN YP YN GXP GXN GYP GYN VBP VBN VDD VSS".split()

# layers (number, datatype)
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
PSD, NWELL, METAL3_TEXT = (14, 0), (31, 0), (30, 25)

GRID = 0.005
UNIT_GAP = 0.6
TRACK_SPACE = 0.4
GATE_PITCH = 0.8
GATE_TRACK = 0.38
VIA = 0.19
VIA1_PITCH = 0.41
VIA2_PITCH = 0.48
TRUNK_SPACE = 0.6

# Line widths in um. We keep wide lines at 0.4 mA per um or less: at 30 uA of
# IBIAS the tail carries about 600 uA, each sink row 500 uA, and VDD both the
# tail and the loads, fed from both sides.
WIDTH = {"VDD": 2.0, "VSS": 2.0, "TAIL": 1.6, "XP": 1.0, "XN": 1.0, "YP": 1.0, "YN": 1.0,
         "OUTP": 1.0, "OUTN": 1.0}
GATE_WIDTH = 0.5

# trunks from the array outwards; VDD, VSS and TAIL run on both sides
LEFT = ["XP", "YP", "OUTP", "TAIL", "INP", "GXP", "GYP", "VBP", "VSS", "VDD"]
RIGHT = ["XN", "YN", "OUTN", "TAIL", "INN", "GXN", "GYN", "VBN", "CMC", "VSS", "VDD"]


def snap(value):
    return round(value / GRID) * GRID


def split(device, count):
    fingers = DEVICES[device][3]
    return [fingers // count + (index < fingers % count) for index in range(count)]


def interleave(a, b, count, start=0):
    """count units of each device in ABBA order, starting with B when start is odd."""
    units_a, units_b = split(a, count), split(b, count)
    row = []
    for index in range(count):
        pair = [(a, units_a[index]), (b, units_b[index])]
        row += pair if (index + start) % 2 == 0 else pair[::-1]
    return row


def crossed(a, b):
    """Two rows of two halves, AB over BA."""
    units_a, units_b = split(a, 2), split(b, 2)
    return [[(a, units_a[0]), (b, units_b[0])], [(b, units_b[1]), (a, units_a[1])]]


def centroid(a, b, pattern):
    """Rows of a cross-coupled pair from letter patterns (A for a, B for b), with a dummy at each end."""
    units = sum(len(letters) for letters in pattern) // 2
    fingers, remainder = divmod(DEVICES[a][3], units)
    if remainder or DEVICES[b][3] != DEVICES[a][3]:
        raise SystemExit(f"{a} and {b} must split into {units} equal units")
    return [[("dummy", 1), *[(a if letter == "A" else b, fingers) for letter in letters], ("dummy", 1)]
            for letters in pattern]


def floorplan():
    """Entries from the top: ("tie", net), ("row", units), and ("well", net) to ("end", None) around an NWell."""
    input_rows = centroid("Xinp", "Xinn", INPUT_PATTERN)
    sinks = crossed("Xsinkp", "Xsinkn")
    return [
        ("well", "VDD"),
        ("tie", "VDD"),
        ("row", interleave("Xloadp", "Xloadn", 2)),
        ("tie", "VDD"),
        ("row", interleave("Xcaspp", "Xcaspn", 2)),
        ("tie", "VDD"),
        ("row", [("Xtail", count) for count in split("Xtail", 4)]),
        ("tie", "VDD"),
        ("end", None),
        ("well", "TAIL"),
        ("tie", "TAIL"),
        ("row", input_rows[0]),
        ("tie", "TAIL"),
        ("row", input_rows[1]),
        ("tie", "TAIL"),
        ("end", None),
        ("tie", "VSS"),
        ("row", interleave("Xcasnp", "Xcasnn", 2)),
        ("tie", "VSS"),
        ("row", sinks[0]),
        ("row", sinks[1]),
        ("row", interleave("Xcmcp", "Xcmcn", 3)),
        ("tie", "VSS"),
    ]


def device(name):
    return DUMMY if name == "dummy" else DEVICES[name]


def unit_parameters(name, fingers):
    kind, width, length, count = device(name)[:4]
    return kind, round(width / count * fingers, 4), length, fingers


def draw_pcells(units, tie_width, path):
    """Writes one GDS cell for each MOS unit and tie strip, drawn by the kit's PCells."""
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    names = {}
    wanted = [(f"{kind}_w{w:g}_l{l:g}_ng{ng}", kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
              for kind, w, l, ng in units]
    wanted += [(f"{kind}_w{tie_width:g}", kind, {"w": f"{tie_width:g}u", "l": "1u"}) for kind in ("ptap1", "ntap1")]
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
    layout.write(str(path))
    return names


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=VIA):
    """A square cut with its lower left corner at (x, y), snapped as one so that it keeps its size."""
    box(cell, layer, snap(x), snap(y), snap(x) + size, snap(y) + size)


def via_array(cell, layer, x0, y0, x1, y1, pitch, margin=0.06):
    """Fills a crossing with vias, at least margin inside both metals."""
    columns = max(1, int((x1 - x0 - 2 * margin - VIA) // pitch) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - VIA) // pitch) + 1)
    left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + VIA) / 2)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + VIA) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            cut(cell, layer, x, y)


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


class Core:
    def __init__(self, library, names):
        self.top = gdstk.Cell("ota_core")
        self.cells = {cell.name: cell for cell in library.cells}
        self.names = names
        self.tracks = {}  # net: [(y, width, x_min, x_max)]

    def cell(self, name):
        return self.cells[self.names[name]]

    def track(self, net, y, width, x_min, x_max):
        self.tracks.setdefault(net, []).append((snap(y), width, snap(x_min), snap(x_max)))

    def row(self, units, top):
        """Places a row of MOS units whose active tops lie at top, and returns the y under its gate tracks."""
        cells = [self.cell("{}_w{:g}_l{:g}_ng{}".format(*unit_parameters(name, count))) for name, count in units]
        widths = [max(b[1][0] for b in shapes(cell, ACTIV)) for cell in cells]
        height = max(max(b[1][1] for b in shapes(cell, ACTIV)) for cell in cells)
        bottom = snap(top - height)
        x = x_start = snap(-(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2)

        # P side nets, then shared ones, then N side nets mirrored, so that a supply or the
        # outputs lie between XP and XN and between YP and YN
        nets = {net for name, _ in units for net in (device(name)[4], device(name)[6])}
        shared = sorted(nets & {"VDD", "VSS", "TAIL"})
        strip_nets = [*sorted((n for n in nets - set(shared) if n.endswith("P")), reverse=True), *shared,
                      *sorted(n for n in nets - set(shared) if n.endswith("N"))]
        gate_nets = sorted({device(name)[5] for name, _ in units})
        lane = height / len(strip_nets)
        track_y = {net: bottom + lane * (index + 0.5) for index, net in enumerate(strip_nets)}
        track_w = {net: min(WIDTH.get(net, GATE_WIDTH), snap(lane - TRACK_SPACE)) for net in strip_nets}
        gate_y = {net: bottom - 1.1 - GATE_PITCH * index for index, net in enumerate(gate_nets)}
        reach = {net: [] for net in [*strip_nets, *gate_nets]}

        for (name, _), cell, width in zip(units, cells, widths):
            self.top.add(gdstk.Reference(cell, (x, bottom)))
            drain, gate, source = device(name)[4:7]

            # source and drain strips onto their tracks
            strips = sorted({(b[0][0] + b[1][0]) / 2 for b in shapes(cell, METAL1) if b[1][1] - b[0][1] > height - 0.01})
            for index, centre in enumerate(strips):
                net = source if index % 2 == 0 else drain
                y, w = track_y[net], track_w[net]
                count = max(1, min(3, int((w - 0.02 - VIA) // VIA1_PITCH) + 1))
                span = (count - 1) * VIA1_PITCH + VIA
                base = snap(y - span / 2)
                box(self.top, METAL1, x + centre - 0.105, base - 0.05, x + centre + 0.105, base + span + 0.05)
                for k in range(count):
                    cut(self.top, VIA1, x + centre - VIA / 2, base + k * VIA1_PITCH)
                reach[net].append(x + centre)

            # gate fingers strapped in GatPoly under the active, contacted and taken to the gate track
            fingers = shapes(cell, GATPOLY)
            left, right = x + min(b[0][0] for b in fingers), x + max(b[1][0] for b in fingers)
            if right - left < 0.5:
                left, right = snap((left + right) / 2 - 0.25), snap((left + right) / 2 + 0.25)
            box(self.top, GATPOLY, left, bottom - 0.60, right, bottom - 0.18)
            box(self.top, METAL1, left, bottom - 0.60, right, bottom - 0.26)
            count = int((right - left - 0.14 - 0.16) // 0.36) + 1
            start = (left + right) / 2 - ((count - 1) * 0.36 + 0.16) / 2
            for k in range(count):
                cut(self.top, CONT, start + k * 0.36, bottom - 0.47, 0.16)
            centre, y = snap((left + right) / 2), gate_y[gate]
            box(self.top, METAL1, centre - 0.105, bottom - 0.5, centre + 0.105, y - VIA / 2 - 0.05)
            cut(self.top, VIA1, centre - VIA / 2, y - VIA / 2)
            reach[gate].append(centre)
            x = snap(x + width + UNIT_GAP)

        # one pSD over the whole row, so that no gap between units is narrower than pSD.b
        if device(units[0][0])[0] == "pmos":
            box(self.top, PSD, x_start - 0.18, bottom - 0.30, x - UNIT_GAP + 0.18, top + 0.30)

        for net in strip_nets:
            self.track(net, track_y[net], track_w[net], min(reach[net]), max(reach[net]))
        for net in gate_nets:
            self.track(net, gate_y[net], GATE_TRACK, min(reach[net]), max(reach[net]))
        return snap(bottom - 1.1 - GATE_PITCH * (len(gate_nets) - 1) - GATE_TRACK / 2)

    def tie(self, net, top, width):
        kind = "ntap1" if net in ("VDD", "TAIL") else "ptap1"
        cell = self.cell(f"{kind}_w{width:g}")
        x = snap(-width / 2)
        self.top.add(gdstk.Reference(cell, (x, top - 1.0)))
        via_array(self.top, VIA1, x + 0.3, top - 0.9, x + width - 0.3, top - 0.1, 2.0, margin=0.3)
        self.track(net, top - 0.5, 0.8, x + 0.3, x + width - 0.3)
        return top - 1.0

    def trunks(self, half_width):
        """Vertical Metal3 trunks beside the array, joined to every Metal2 track of their net by Via2."""
        for side, nets in ((-1, LEFT), (1, RIGHT)):
            edge = half_width + 1.5
            for net in nets:
                width = WIDTH.get(net, GATE_WIDTH)
                inner, outer = edge, edge + width
                edge = outer + TRUNK_SPACE
                x0, x1 = sorted((side * inner, side * outer))
                tracks = self.tracks[net]
                y0 = min(y - w / 2 for y, w, _, _ in tracks)
                y1 = max(y + w / 2 for y, w, _, _ in tracks)
                box(self.top, METAL3, x0, y0, x1, y1)
                for y, w, a, b in tracks:
                    box(self.top, METAL2, min(a - 0.2, x0), y - w / 2, max(b + 0.2, x1), y + w / 2)
                    via_array(self.top, VIA2, x0, y - w / 2, x1, y + w / 2, VIA2_PITCH)
                if net in PORTS and (side == -1 or net not in LEFT):
                    self.top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                             layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))


def build(out):
    plan = floorplan()
    units = sorted({unit_parameters(name, count) for kind, entry in plan if kind == "row" for name, count in entry})
    half_width = 0.0
    for kind, entry in plan:
        if kind == "row":
            total = 0.0
            for name, count in entry:
                length = device(name)[2]
                total += (length + 0.38) * count + 0.3 + UNIT_GAP
            half_width = max(half_width, total / 2)
    tie_width = snap(2 * half_width + 1.0)

    out.parent.mkdir(parents=True, exist_ok=True)
    pcells = out.with_name("ota_core_devices.gds")
    names = draw_pcells(units, tie_width, pcells)
    library = gdstk.read_gds(str(pcells))
    core = Core(library, names)

    # rows, ties and wells from the top down
    y, well, well_top = 0.0, None, None
    for kind, entry in plan:
        if kind == "well":
            well, well_top = entry, y
            y -= 0.8
        elif kind == "end":
            box(core.top, NWELL, -tie_width / 2 - 0.8, y - 0.3, tie_width / 2 + 0.8, well_top)
            well = None
            y -= 3.0
        elif kind == "tie":
            y = core.tie(entry, y, tie_width) - 1.0
        else:
            for name, _ in entry:
                if device(name)[7] != (well or "VSS") or (device(name)[0] == "pmos") != bool(well):
                    raise SystemExit(f"{name} has its bulk on {device(name)[7]} but sits in {well or 'the substrate'}")
            y = core.row(entry, y - 0.4) - 0.9
    core.trunks(tie_width / 2)

    result = gdstk.Library("ota_core", unit=1e-6, precision=1e-9)
    result.add(core.top, *core.top.dependencies(True))
    result.write_gds(str(out))
    pcells.unlink()
    return core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/ota_core.gds", type=Path)
    args = parser.parse_args()
    build(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
