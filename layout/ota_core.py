"""Draws ota_core from the kit's MOS and tie PCells, placed and wired with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (ACTIV, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, box, label, load, main,  # noqa: E402
                 shapes, snap, strap_gates, strip_to_track, via_array, write)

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

UNIT_GAP = 0.6
TRACK_SPACE = 0.4
GATE_PITCH = 0.8
GATE_TRACK = 0.38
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


def pcell_list(units, tie_width):
    """The kit's PCells that the core needs: one a MOS unit and one a tie strip."""
    wanted = [(f"{kind}_w{w:g}_l{l:g}_ng{ng}", kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
              for kind, w, l, ng in units]
    return wanted + [(f"{kind}_w{tie_width:g}", kind, {"w": f"{tie_width:g}u", "l": "1u"})
                     for kind in ("ptap1", "ntap1")]


class Core:
    def __init__(self, cells):
        self.top = gdstk.Cell("ota_core")
        self.cells = cells
        self.tracks = {}  # net: [(y, width, x_min, x_max)]

    def cell(self, name):
        return self.cells[name]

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
                strip_to_track(self.top, x + centre, track_y[net], track_w[net])
                reach[net].append(x + centre)

            # gate fingers strapped in GatPoly under the active, contacted and taken to the gate track
            reach[gate].append(strap_gates(self.top, cell, x, bottom, gate_y[gate]))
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
                    label(self.top, net, (x0 + x1) / 2, (y0 + y1) / 2, METAL3)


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

    core = Core(load(pcell_list(units, tie_width), out.with_name("ota_core_devices.gds")))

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

    write(core.top, out)
    return core


if __name__ == "__main__":
    main(build, "ota_core", __doc__)
