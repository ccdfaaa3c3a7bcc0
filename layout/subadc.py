"""Draws subadc from the kit's MOS, rhigh, cmim and tie PCells, placed and wired with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1,  # noqa: E402
                 VIA, VIA1, VIA2, VIA3, VIA4, ACTIV, label, load, main, shapes, snap, write)

# comparator (strongarm in design/subadc.spice): kind, w and l (um), ng, drain, gate, source
COMPARATOR = {
    "XMT": ("nmos", 8, 0.13, 4, "S", "CLK", "VSS"),
    "XM1": ("nmos", 8, 0.5, 4, "P", "INP", "S"),
    "XM2": ("nmos", 8, 0.5, 4, "Q", "INN", "S"),
    "XM3": ("nmos", 8, 0.5, 4, "P", "REFN", "S"),
    "XM4": ("nmos", 8, 0.5, 4, "Q", "REFP", "S"),
    "XM5": ("nmos", 3, 0.3, 1, "A", "B", "P"),
    "XM6": ("nmos", 3, 0.3, 1, "B", "A", "Q"),
    "XM7": ("pmos", 2, 0.3, 1, "A", "B", "VDD"),
    "XM8": ("pmos", 2, 0.3, 1, "B", "A", "VDD"),
    "XM9": ("pmos", 1, 0.13, 1, "P", "CLK", "VDD"),
    "XM10": ("pmos", 1, 0.13, 1, "Q", "CLK", "VDD"),
    "XM11": ("pmos", 1, 0.13, 1, "A", "CLK", "VDD"),
    "XM12": ("pmos", 1, 0.13, 1, "B", "CLK", "VDD"),
    "XM13": ("nmos", 1, 0.13, 1, "OP", "A", "VSS"),
    "XM14": ("pmos", 0.3, 0.13, 1, "OP", "A", "VDD"),
    "XM15": ("nmos", 1, 0.13, 1, "ON", "B", "VSS"),
    "XM16": ("pmos", 0.3, 0.13, 1, "ON", "B", "VDD"),
}

# S half of the decision latch (subadc_latch); its set input is the comparator's OP, and DH, DHB
# stand for its outputs Q and QB
LATCH_S = {
    "XHOLDS.XMP1": ("pmos", 1, 0.13, 1, "XS", "OP", "VDD"),
    "XHOLDS.XMP2": ("pmos", 1, 0.13, 1, "HS", "DH", "XS"),
    "XHOLDS.XMN1": ("nmos", 0.3, 0.13, 1, "HS", "OP", "VSS"),
    "XHOLDS.XMN2": ("nmos", 0.3, 0.13, 1, "HS", "DH", "VSS"),
    "XQ.XMP1": ("pmos", 1.5, 0.13, 1, "X1Q", "CLEAR", "VDD"),
    "XQ.XMP2": ("pmos", 1.5, 0.13, 1, "X2Q", "HS", "X1Q"),
    "XQ.XMP3": ("pmos", 1.5, 0.13, 1, "DH", "DHB", "X2Q"),
    "XQ.XMN1": ("nmos", 0.3, 0.13, 1, "DH", "CLEAR", "VSS"),
    "XQ.XMN2": ("nmos", 0.3, 0.13, 1, "DH", "HS", "VSS"),
    "XQ.XMN3": ("nmos", 0.3, 0.13, 1, "DH", "DHB", "VSS"),
}
# the R half is the S half with these names exchanged
SWAP = {"XHOLDS": "XHOLDR", "XQ": "XQB", "OP": "ON", "DH": "DHB", "DHB": "DH", "HS": "HR", "XS": "XR",
        "X1Q": "X1QB", "X2Q": "X2QB"}


def swapped(name):
    return ".".join(SWAP.get(part, part) for part in name.split("."))


LATCH = {**LATCH_S, **{swapped(name): (*entry[:4], *(SWAP.get(net, net) for net in entry[4:]))
                       for name, entry in LATCH_S.items()}}
DEVICES = {**COMPARATOR, **LATCH}

# Layout only: end fingers of the input row with every terminal on VSS, which LVS drops.
DUMMY = ("nmos", 2, 0.5, 1, "VSS", "VSS", "VSS")

# input and reference pairs in one row of two-finger units, each device's centroid in the middle
INPUT_ROW = ["XM1", "XM2", "XM3", "XM4", "XM4", "XM3", "XM2", "XM1"]

# Rows of one comparator and its latch from the top: units are (device, fingers, flipped) and
# optionally the x of their centre, and a flipped unit has its drain on the left. The right half
# of every row mirrors the left. The second row is spread so that none of its lines crosses a
# line of another net from the rows above and below it, which puts XM5 and XM6 beyond the input
# row. A strip whose net has no track in its own channel drops on Metal2 to the channel on the
# gate side, as the drains of XM5 and XM6 do. In a channel an empty name leaves a track free, and
# a net and its partner in parentheses share one track where neither reaches the middle. Every
# channel has the same neighbours on either side of each P and Q side net.
LEFT_LATCH = ["XHOLDS.XMP1", "XHOLDS.XMP2", "XQ.XMP1", "XQ.XMP2", "XQ.XMP3"]
LEFT_LATCH_N = [("XHOLDS.XMN1", False), ("XHOLDS.XMN2", True), ("XQ.XMN1", False), ("XQ.XMN2", True),
                ("XQ.XMN3", False)]


def mirrored_row(left):
    """The left half (device, fingers, flipped) followed by its mirror image."""
    return left + [(swapped(name), fingers, not flipped) for name, fingers, flipped in reversed(left)]


SLICE = [
    ("tie", "VSS"),
    ("channel", ["REFN", "REFP", "INN", "INP"]),
    ("row", "up", [("dummy", 1, False), *[(name, 2, False) for name in INPUT_ROW], ("dummy", 1, False)]),
    ("channel", ["VSS", "", "P", "S", "Q", "", "VSS", ("OP", "ON")]),
    ("row", "down", [("XM5", 1, True, -13.5), ("XM13", 1, False, -5.1), ("XMT", 4, False, 0.0),
                     ("XM15", 1, True, 5.1), ("XM6", 1, False, 13.5)]),
    ("channel", ["A", "CLK", "B"]),
    ("well", None),
    ("row", "up", [("XM14", 1, False), ("XM9", 1, False), ("XM11", 1, False), ("XM7", 1, False),
                   ("XM8", 1, True), ("XM12", 1, True), ("XM10", 1, True), ("XM16", 1, True)]),
    # VDD comes first under the PMOS row, so that its many source lines end at once rather than
    # cross the tracks of one side only
    ("channel", ["VDD", ("OP", "ON"), ("A", "B"), ("P", "Q")]),
    ("tie", "VDD"),
    ("channel", [("HS", "HR"), ("DH", "DHB"), "VDD"]),
    ("row", "down", mirrored_row([(name, 1, False) for name in LEFT_LATCH])),
    ("channel", [("OP", "ON"), ("HS", "HR"), "DH", "CLEAR", "DHB"]),
    ("end", None),
    ("row", "up", mirrored_row([(name, 1, flipped) for name, flipped in LEFT_LATCH_N])),
    ("channel", [("HS", "HR"), ("DH", "DHB"), "VSS"]),
    ("tie", "VSS"),
]

# Vertical Metal3 lanes beside each slice, from the array outwards, for the nets that leave it
LANES = {
    -1: [["VSS"], ["VDD"], ["INP"], ["INN"]],
    1: [["VSS"], ["VDD"], ["REFP"], ["REFN"]],
}

# Vertical Metal3 straps over the slice for the nets that stay inside it, at x on the P side; a Q
# side net gets the mirror image. Each sits where its net's tracks already are. With every net on a
# lane beside the slice, P, Q, A and B carried 16 to 19 fF of wiring and the decision at ss_cold
# took 2.1 ns.
STRAPS = {"A": [-2.1], "OP": [-5.6], "HS": [-4.0], "P": [-3.7], "DH": [-2.9], "CLEAR": [-1.45, 1.45],
          "CLK": [0.0]}
SUPPLIES = {"VDD", "VSS"}

# CLK lines reach the A and B tracks from both sides, four from the PMOS row and one from the tail.
# Each runs on past the far track as far as it came before the near one, so A and B see the same
# CLK metal. A 0.05 fF difference in A and B's coupling to STROBE moved both thresholds by about
# 1 mV at ss_cold.
EVEN_OVERHANG = {"CLK"}
MIRROR = {"P": "Q", "A": "B", "OP": "ON", "HS": "HR", "DH": "DHB"}
MIRROR.update({value: key for key, value in MIRROR.items()})
STRAPS.update({MIRROR[net]: [-x for x in xs] for net, xs in list(STRAPS.items()) if net in MIRROR})

# slice nets that leave it, for the high and the low comparator
HIGH = {"INP": "VINP", "INN": "VINN", "REFP": "TAPH", "REFN": "TAPL", "CLK": "STROBE", "CLEAR": "CLEAR",
        "DH": "DH", "DHB": "DHB", "VDD": "VDD", "VSS": "VSS"}
LOW = {**HIGH, "REFP": "TAPL", "REFN": "TAPH", "DH": "DL", "DHB": "DLB"}

# reference ladder from left to right, with the ends (top, bottom) of each segment; XR4 and XR5
# (between the taps) sit in the middle, and the three segments above and the three below the taps
# are spread over both sides
LADDER = [("dummy", "VSS", "VSS"), ("XR1", "VREFP", "L1"), ("XR6", "L4", "TAPL"), ("XR7", "L4", "L5"),
          ("XR4", "L3", "TAPH"), ("XR5", "L3", "TAPL"), ("XR2", "L2", "L1"), ("XR3", "L2", "TAPH"),
          ("XR8", "VREFN", "L5"), ("dummy", "VSS", "VSS")]
LADDER_TRACKS = ["L1", "L5", "VSS", "TAPH", "TAPL"]
RESISTOR = {"w": "1u", "l": "20u"}
LADDER_PITCH = 2.0

# tap decoupling, each (top plate, bottom plate); 26 um by 26 um as in the schematic
CAPS = [("XCH", "TAPH", "VSS"), ("XCD", "TAPH", "TAPL"), ("XCL", "TAPL", "VSS")]
CAP_SIDE = 26.0

# buses below the slices, from the top
BUSES = ["STROBE", "CLEAR", "VSS", "VDD", "VINP", "VINN"]
TAP_BUSES = ["TAPL", "TAPH"]

GAP = 0.6
TRACK = 0.3
PITCH = 0.6
MARGIN = 0.5
TIE_TRACK = 0.8
LANE = 0.4
LANE_SUPPLY = 0.6
LANE_SPACE = 0.5
LANE_START = 1.2
BUS = 0.6
BUS_PITCH = 1.2
SLICE_GAP = 1.4

# space on one layer between wires of different nets
SPACE = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64}


def device(name):
    return DUMMY if name == "dummy" else DEVICES[name]


def unit_name(name, fingers):
    kind, width, length, count = device(name)[:4]
    return f"{kind}_w{width / count * fingers:g}_l{length:g}_ng{fingers}"


def unit_parameters(name, fingers):
    kind, width, length, count = device(name)[:4]
    return kind, {"w": f"{width / count * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}


class Canvas:
    """Draws into the top cell through a mirror in x and a shift, and keeps every wire with its net."""

    def __init__(self, top, wires, nets=None, prefix="", mirror=False, shift=0.0):
        self.top, self.wires, self.nets, self.prefix = top, wires, nets or {}, prefix
        self.mirror, self.shift = mirror, shift

    def net(self, name):
        if name in self.nets or not self.prefix:
            return self.nets.get(name, name)
        return f"{self.prefix}/{name}"

    def x(self, x):
        return snap(self.shift - x if self.mirror else self.shift + x)

    def box(self, layer, x0, y0, x1, y1, net=None):
        a, b = sorted((self.x(x0), self.x(x1)))
        c, d = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((a, c), (b, d), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.wires.append((layer, a, c, b, d, self.net(net)))

    def cut(self, layer, x, y, size=VIA):
        """A square cut centred at (x, y), placed by its snapped corner so that it keeps its size."""
        left, bottom = snap(self.x(x) - size / 2), snap(y - size / 2)
        self.top.add(gdstk.rectangle((left, bottom), (left + size, bottom + size), layer=layer[0],
                                     datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, pitch, margin=0.06, size=VIA):
        """Fills a crossing with cuts, at least margin inside both metals."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * margin - size) // pitch) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) // pitch) + 1)
        for column in range(columns):
            for row in range(rows):
                self.cut(layer, (x0 + x1) / 2 + (column - (columns - 1) / 2) * pitch,
                         (y0 + y1) / 2 + (row - (rows - 1) / 2) * pitch, size)

    def place(self, cell, x, y, flip=False):
        """A PCell with its origin at (x, y), upside down when flip."""
        rotation = 3.141592653589793 if self.mirror else 0.0
        self.top.add(gdstk.Reference(cell, (self.x(x), snap(y)), rotation=rotation,
                                     x_reflection=flip != self.mirror))


def unit_geometry(cell):
    """Width and height of a MOS unit's active, its source and drain strip centres, and its gate span."""
    active = shapes(cell, ACTIV)
    width = max(b[1][0] for b in active)
    height = max(b[1][1] for b in active)
    strips = sorted({round((b[0][0] + b[1][0]) / 2, 4) for b in shapes(cell, METAL1)
                     if b[1][1] - b[0][1] > height - 0.01})
    fingers = shapes(cell, GATPOLY)
    left, right = min(b[0][0] for b in fingers), max(b[1][0] for b in fingers)
    if right - left < 0.5:
        left, right = snap((left + right) / 2 - 0.25), snap((left + right) / 2 + 0.25)
    return width, height, strips, (left, right)


class Slice:
    """One comparator with its decision latch, drawn from SLICE; the left half is the P side."""

    def __init__(self, cells):
        self.canvas, self.cells = None, cells
        self.tracks = {}  # item index: [(net, y)]
        self.reach = {}  # (item index, net, y): [x]
        self.rows = {}
        self.ties = {}
        self.core = 0.0
        for index, (kind, *entry) in enumerate(SLICE):
            if kind == "row":
                facing, units = entry
                geometry = [unit_geometry(cells[unit_name(unit[0], unit[1])]) for unit in units]
                width = sum(g[0] for g in geometry) + GAP * (len(units) - 1)
                lefts, x = [], -width / 2
                for unit, (unit_width, *_) in zip(units, geometry):
                    lefts.append(unit[3] - unit_width / 2 if len(unit) > 3 else x)
                    x = lefts[-1] + unit_width + GAP
                extent = (lefts[0], lefts[-1] + geometry[-1][0])
                self.rows[index] = (facing, units, geometry, lefts, extent)
                self.core = max(self.core, -extent[0], extent[1])
        self.tie_width = snap(2 * self.core + 1.0)
        self.layout()
        self.lane_x = {}
        for side, lanes in LANES.items():
            edge = self.core + LANE_START
            for lane in lanes:
                width = LANE_SUPPLY if set(lane) & SUPPLIES else LANE
                for net in lane:
                    self.lane_x.setdefault(net, []).append((side * (edge + width / 2), width))
                edge += width + LANE_SPACE
        self.half_width = edge - LANE_SPACE
        for net, xs in STRAPS.items():
            self.lane_x.setdefault(net, []).extend((x, LANE) for x in xs)

    def layout(self):
        """y of every tie, track and row from the top of the slice at 0 down."""
        y = 0.0
        self.y = {}
        for index, (kind, *entry) in enumerate(SLICE):
            if kind == "tie":
                self.ties[index] = (entry[0], y - 1.0)
                y -= 1.0
            elif kind == "channel":
                self.tracks[index] = [(net, snap(y - MARGIN - PITCH * position))
                                      for position, names in enumerate(entry[0])
                                      for net in (names if isinstance(names, tuple) else (names,))]
                y = snap(y - MARGIN - PITCH * (len(entry[0]) - 1) - MARGIN)
            elif kind == "row":
                facing, units, geometry, _, _ = self.rows[index]
                tallest = max(g[1] for g in geometry)
                if facing == "up":
                    self.y[index] = snap(y - 0.6)
                    y = snap(y - 0.6 - tallest)
                else:
                    self.y[index] = snap(y - tallest)
                    y = snap(y - tallest - 0.6)
        self.bottom = y

    def channel(self, index, step):
        neighbour = index + step
        while SLICE[neighbour][0] in ("well", "end"):
            neighbour += step
        if SLICE[neighbour][0] != "channel":
            raise SystemExit(f"row {index} of the slice has no channel on one side")
        return neighbour

    def connect(self, channel, net, x, y_from, width=0.16):
        """A Metal1 line from y_from to the net's track in the channel, with its Via1."""
        c = self.canvas
        ys = [y for name, y in self.tracks[channel] if name == net]
        if not ys:
            raise SystemExit(f"{net} has no track in slice item {channel}")
        y = min(ys, key=lambda y: abs(y - y_from))
        c.box(METAL1, x - width / 2, y_from, x + width / 2, y, net)
        c.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)

        # A line that crosses one track of a P and Q side pair runs on across the other, and a line
        # of such a pair runs across its partner's, so both nets of a pair get the same Metal1 and
        # the same crossings. At tt the threshold moves about 8 mV for each femtofarad that P has
        # over Q.
        paired = {}
        for name, other in self.tracks[channel]:
            if name in MIRROR:
                paired[name] = min(abs(other - y_from), paired.get(name, float("inf")))
        depth = span = abs(y - y_from)
        while True:
            wanted = max([paired[MIRROR[name]] for name, distance in paired.items()
                          if distance <= span + 1e-6 and MIRROR[name] in paired] + [span])
            if wanted <= span + 1e-6:
                break
            span = wanted
        if span > depth + 1e-6:
            overhang = min(paired.values()) if net in EVEN_OVERHANG else 0.145
            end = y_from + (span + overhang) * (1 if y > y_from else -1)
            c.box(METAL1, x - width / 2, y, x + width / 2, end, net)

        # A line that lands next to another of its net shares that one's pad and cut.
        reach = self.reach.setdefault((channel, net, y), [])
        near = [other for other in reach if abs(other - x) < 0.6]
        if near:
            c.box(METAL1, min(x, *near) - 0.105, y - 0.145, max(x, *near) + 0.105, y + 0.145, net)
        if not any(abs(other - x) < 0.41 for other in near):
            c.cut(VIA1, x, y)
        reach.append(x)

    def drop(self, channel, net, x, y_from):
        """A Via1 on a strip and a Metal2 jog outwards, then across the gate to the net's track."""
        c = self.canvas
        y = [y for name, y in self.tracks[channel] if name == net][0]
        partner = [y for name, y in self.tracks[channel] if name == MIRROR.get(net)]
        depth = max(abs(other - y_from) for other in [y] + partner)
        end = y_from + depth * (1 if y > y_from else -1)
        outward = 1 if x > 0 else -1
        x_out = x + outward * 0.46
        c.box(METAL1, x - 0.105, y_from - 0.145, x + 0.105, y_from + 0.145, net)
        c.cut(VIA1, x, y_from)
        c.box(METAL2, x - outward * 0.2, y_from - 0.15, x_out + outward * 0.15, y_from + 0.15, net)

        # the jog runs as deep as its partner's track too, for equal lengths
        c.box(METAL2, x_out - 0.15, min(y_from, end) - 0.15, x_out + 0.15, max(y_from, end) + 0.15, net)
        self.reach.setdefault((channel, net, y), []).append(x_out)

    def draw_row(self, index):
        c = self.canvas
        facing, units, geometry, lefts, (row_left, row_right) = self.rows[index]
        sign = -1 if facing == "up" else 1
        y_gate = self.y[index]
        gate_channel = self.channel(index, -1 if facing == "up" else 1)
        strip_channel = self.channel(index, 1 if facing == "up" else -1)
        strips_of_row = []
        for (name, count, flipped, *_), x, (unit_width, height, strips, (left, right)) in zip(units, lefts, geometry):
            kind, _, _, _, drain, gate, source = device(name)
            c.place(self.cells[unit_name(name, count)], x, y_gate, flip=sign < 0)
            nets = [(source if (k % 2 == 0) != flipped else drain) for k in range(len(strips))]
            for centre, net in zip(strips, nets):
                c.box(METAL1, x + centre - 0.08, y_gate, x + centre + 0.08, y_gate + sign * height, net)
                strips_of_row.append((x + centre, net, height))
                if any(name == net for name, _ in self.tracks[strip_channel]):
                    self.connect(strip_channel, net, x + centre, y_gate + sign * (height - 0.1))
                elif any(name == net for name, _ in self.tracks[gate_channel]):
                    self.drop(gate_channel, net, x + centre, y_gate + sign * 0.25)

            # gate fingers strapped in GatPoly beyond the active and contacted
            c.box(GATPOLY, x + left, y_gate - sign * 0.60, x + right, y_gate - sign * 0.18)
            c.box(METAL1, x + left, y_gate - sign * 0.60, x + right, y_gate - sign * 0.26, gate)
            contacts = int((right - left - 0.14 - 0.16) // 0.36) + 1
            start = (left + right) / 2 - (contacts - 1) * 0.36 / 2
            for k in range(contacts):
                c.cut(CONT, x + start + k * 0.36, y_gate - sign * 0.39, 0.16)
            if name == "dummy":
                first = x + strips[0]
                c.box(METAL1, first - 0.08, y_gate - sign * 0.60, first + 0.08, y_gate + sign * 0.1, gate)
                c.box(METAL1, first - 0.08, y_gate - sign * 0.60, x + left + 0.1, y_gate - sign * 0.26, gate)
            else:
                self.connect(gate_channel, gate, x + (left + right) / 2, y_gate - sign * 0.43)

        # strips of neighbouring units on one net joined across the gap
        for (x0, net0, h0), (x1, net1, h1) in zip(strips_of_row, strips_of_row[1:]):
            if net0 == net1 and x1 - x0 > 0.5:
                c.box(METAL1, x0 - 0.08, y_gate, x1 + 0.08, y_gate + sign * min(h0, h1), net0)

        # one pSD over a PMOS row, so that no gap between units is narrower than pSD.b
        if device(units[0][0])[0] == "pmos":
            tallest = max(g[1] for g in geometry)
            c.box((14, 0), row_left - 0.18, y_gate - sign * 0.3, row_right + 0.18, y_gate + sign * (tallest + 0.3))

    def draw_tie(self, index):
        c = self.canvas
        net, bottom = self.ties[index]
        kind = "ntap1" if net == "VDD" else "ptap1"
        left = -self.tie_width / 2
        c.place(self.cells[f"{kind}_w{self.tie_width:g}"], left, bottom)
        c.box(METAL1, left + 0.08, bottom + 0.03, -left - 0.08, bottom + 0.97, net)
        c.cuts(VIA1, left + 0.3, bottom + 0.1, -left - 0.3, bottom + 0.9, 2.0, margin=0.3)
        self.tracks[index] = [(net, bottom + 0.5)]
        self.reach[(index, net, bottom + 0.5)] = [left + 0.3, -left - 0.3]

    def draw(self, ends_up, ends_down):
        """Draws the slice; the lanes of the nets in ends_up and ends_down run up or down to the y given."""
        c = self.canvas
        for index, (kind, *entry) in enumerate(SLICE):
            if kind == "tie":
                self.draw_tie(index)
        for index in self.rows:
            self.draw_row(index)

        # NWell over the PMOS rows and the tie between them
        rows = sorted(self.rows)
        well = [i for i, (kind, *_) in enumerate(SLICE) if kind == "well"][0]
        end = [i for i, (kind, *_) in enumerate(SLICE) if kind == "end"][0]
        first = min(i for i in rows if i > well)
        last = max(i for i in rows if i < end)
        half = self.tie_width / 2 + 0.8
        c.box(NWELL, -half, self.y[first] + 1.0, half, self.y[last] - 1.0)

        # tracks out to their lanes, and the lanes
        spans, extents = {}, {}
        for (index, net, y), xs in self.reach.items():
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            for lane_x, lane_width in self.lane_x.get(net, []):
                x0, x1 = min(x0, lane_x - lane_width / 2), max(x1, lane_x + lane_width / 2)
            # no shorter than Metal2's minimum area allows
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            extents[(index, net, y)] = (x0, x1)

        # A track of a P or Q side net covers the mirror image of its partner's too, so that both
        # run alongside the same neighbours.
        for (index, net, y), (x0, x1) in list(extents.items()):
            for (other_index, other, _), (a0, a1) in list(extents.items()):
                if other_index == index and MIRROR.get(net) == other:
                    extents[(index, net, y)] = (min(x0, -a1), max(x1, -a0))

        for (index, net, y), (x0, x1) in extents.items():
            width = TIE_TRACK if SLICE[index][0] == "tie" else TRACK
            for lane_x, lane_width in self.lane_x.get(net, []):
                c.cuts(VIA2, lane_x - lane_width / 2, y - width / 2, lane_x + lane_width / 2, y + width / 2, 0.48)
                spans.setdefault(net, []).append(y)
            c.box(METAL2, x0, y - width / 2, x1, y + width / 2, net)
        self.ends = {}
        for net, places in self.lane_x.items():
            if net not in spans:
                raise SystemExit(f"the lane of {net} meets no track")
            # a lane of a P or Q side net spans its partner's tracks too, for equal lengths
            reach = spans[net] + spans.get(MIRROR.get(net), [])
            for lane_x, lane_width in places:
                y0 = ends_down.get(net, min(reach) - 0.4)
                y1 = ends_up.get(net, max(reach) + 0.4)

                # a lane that crosses one track of a pair crosses its partner's too
                for (index, name, y), (x0, x1) in extents.items():
                    if name in MIRROR and x0 <= lane_x <= x1 and y0 <= y <= y1:
                        for (other_index, other, y_other), (a0, a1) in extents.items():
                            if other_index == index and other == MIRROR[name] and a0 <= lane_x <= a1:
                                y0, y1 = min(y0, y_other - 0.4), max(y1, y_other + 0.4)
                c.box(METAL3, lane_x - lane_width / 2, y0, lane_x + lane_width / 2, y1, net)
                self.ends.setdefault(net, []).append((c.x(lane_x), lane_width))


def draw_ladder(canvas, cell, x0, y0):
    """The ladder with its bodies from y0 to y0 + 20 um; returns {net: (track y, x0, x1)} of its tracks."""
    reach = {}
    length = float(RESISTOR["l"].rstrip("u"))
    for position, (name, top_net, bottom_net) in enumerate(LADDER):
        x = x0 + position * LADDER_PITCH
        canvas.place(cell, x, y0)
        canvas.box(METAL1, x + 0.02, y0 + length + 0.15, x + 0.98, y0 + length + 0.41, top_net)
        canvas.box(METAL1, x + 0.02, y0 - 0.41, x + 0.98, y0 - 0.15, bottom_net)

        # bottom end down to its track
        y = y0 - 1.0 - LADDER_TRACKS.index(bottom_net) * PITCH
        canvas.box(METAL1, x + 0.35, y0 - 0.3, x + 0.65, y, bottom_net)
        canvas.box(METAL1, x + 0.35, y - 0.145, x + 0.65, y + 0.145, bottom_net)
        canvas.cut(VIA1, x + 0.5, y)
        reach.setdefault(bottom_net, []).append(x + 0.5)

        # the reference ends come up to Metal2 for their ports
        if top_net in ("VREFP", "VREFN"):
            canvas.box(METAL1, x + 0.02, y0 + length + 0.15, x + 0.98, y0 + length + 1.2, top_net)
            canvas.box(METAL2, x + 0.02, y0 + length + 0.3, x + 0.98, y0 + length + 1.2, top_net)
            canvas.cuts(VIA1, x + 0.02, y0 + length + 0.3, x + 0.98, y0 + length + 1.2, 0.41)
            label(canvas.top, top_net, canvas.x(x + 0.5), y0 + length + 0.9, METAL2)

        # a dummy's ends joined beside it
        if name == "dummy":
            side = -0.9 if position == 0 else 1.5
            canvas.box(METAL1, x + side, y0 - 0.41, x + side + 0.4, y0 + length + 0.41, "VSS")
            for y_head in (y0 - 0.41, y0 + length + 0.15):
                canvas.box(METAL1, min(x + side, x + 0.5), y_head, max(x + side + 0.4, x + 0.5), y_head + 0.26, "VSS")

    # top ends of neighbouring segments on one net joined
    for position, ((_, net0, _), (_, net1, _)) in enumerate(zip(LADDER, LADDER[1:])):
        if net0 == net1 and net0 != "VSS":
            x = x0 + position * LADDER_PITCH
            canvas.box(METAL1, x + 0.5, y0 + length + 0.15, x + LADDER_PITCH + 0.5, y0 + length + 0.41, net0)
    return {net: (y0 - 1.0 - LADDER_TRACKS.index(net) * PITCH, xs) for net, xs in reach.items()}


def drop(canvas, net, x, y_from, y_to, width=0.6):
    """A Metal3 line from a Metal3 pad at y_from down to a Metal4 bus at y_to, with its Via3."""
    canvas.box(METAL3, x - width / 2, y_to - BUS / 2, x + width / 2, y_from, net)
    canvas.cuts(VIA3, x - width / 2, y_to - BUS / 2, x + width / 2, y_to + BUS / 2, 0.48)


def draw_cap(canvas, cell, x, y, top_net, bottom_net, top_at, bottom_at, buses, reach):
    """A cmim unit with its MIM from (x, y), and both plates taken down to their buses."""
    canvas.place(cell, x, y)
    canvas.box(METAL5, x - 0.6, y - 0.6, x + CAP_SIDE + 0.6, y + CAP_SIDE + 0.6, bottom_net)
    canvas.box(TOPMETAL1, x + 0.4, y + 0.4, x + CAP_SIDE - 0.4, y + CAP_SIDE - 0.4, top_net)
    bottom = y - 4.2

    # top plate over TopVia1 onto a Metal5 island
    tab = x + top_at
    canvas.box(TOPMETAL1, tab - 1.2, bottom, tab + 1.2, y + 2.0, top_net)
    canvas.box(METAL5, tab - 1.2, bottom, tab + 1.2, bottom + 2.4, top_net)
    canvas.cuts(TOPVIA1, tab - 1.2, bottom, tab + 1.2, bottom + 2.4, 0.84, margin=0.42, size=0.42)

    # bottom plate on a Metal5 tab
    tongue = x + bottom_at
    canvas.box(METAL5, tongue - 0.6, bottom, tongue + 0.6, y - 0.5, bottom_net)
    for centre, net, half in ((tab, top_net, 1.2), (tongue, bottom_net, 0.6)):
        canvas.cuts(VIA4, centre - half, bottom, centre + half, bottom + 2.4, 0.48, margin=0.1)
        canvas.box(METAL4, centre - half, bottom, centre + half, bottom + 2.4, net)
        canvas.cuts(VIA3, centre - half, bottom, centre + half, bottom + 2.4, 0.48, margin=0.1)
        canvas.box(METAL3, centre - half, bottom, centre + half, bottom + 2.4, net)
        drop(canvas, net, centre, bottom + 0.1, buses[net])
        reach.setdefault(net, []).append(canvas.x(centre))


def check(wires):
    """Every two wires of different nets on one layer keep their layer's space."""
    problems = []
    for layer, space in SPACE.items():
        boxes = sorted((w for w in wires if w[0] == layer), key=lambda w: w[1])
        for index, (_, x0, y0, x1, y1, net) in enumerate(boxes):
            for _, a0, b0, a1, b1, other in boxes[index + 1:]:
                if a0 >= x1 + space - 1e-6:
                    break
                if other != net and b0 < y1 + space - 1e-6 and y0 < b1 + space - 1e-6:
                    dx, dy = max(a0 - x1, x0 - a1, 0), max(b0 - y1, y0 - b1, 0)
                    if (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
                        problems.append(f"{layer}: {net} at ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}) and {other} "
                                        f"at ({a0:.3f}, {b0:.3f}, {a1:.3f}, {b1:.3f})")
    if problems:
        raise SystemExit("wires of different nets too close:\n" + "\n".join(problems[:30]))


def build(out):
    units = sorted({unit_name(name, count): unit_parameters(name, count)
                    for kind, *entry in SLICE if kind == "row" for name, count, *_ in entry[1]}.items())
    cells = load([(name, kind, parameters) for name, (kind, parameters) in units], out.with_name("subadc_units.gds"))
    high, low = Slice(cells), Slice(cells)
    width = high.tie_width
    extra = [(f"{kind}_w{width:g}", kind, {"w": f"{width:g}u", "l": "1u"}) for kind in ("ptap1", "ntap1")]
    extra += [("rhigh", "rhigh", RESISTOR), ("cmim", "cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})]
    cells.update(load(extra, out.with_name("subadc_passives.gds")))

    top = gdstk.Cell("subadc")
    wires = []
    shift = high.half_width + SLICE_GAP / 2
    canvas = Canvas(top, wires)

    # buses: VSS and the taps above the slices, the rest below them
    above = {"VSS": 0.0, **{net: BUS_PITCH * (k + 1) for k, net in enumerate(TAP_BUSES)}}
    below = {net: snap(high.bottom - 1.2 - BUS_PITCH * k) for k, net in enumerate(BUSES)}
    floor = snap(min(below.values()) - 1.5)

    # slices, their lanes running to the buses of their nets
    reach = {}
    for part, nets, mirror, prefix, x in ((high, HIGH, False, "HIGH", -shift), (low, LOW, True, "LOW", shift)):
        part.canvas = Canvas(top, wires, nets, prefix, mirror, x)
        ends_up = {net: above[nets[net]] + BUS / 2 for net in ("REFP", "REFN", "VSS")}
        ends_down = {net: (below[nets[net]] - BUS / 2 if nets[net] in below else floor)
                     for net in ("CLK", "CLEAR", "VSS", "VDD", "INP", "INN", "DH", "DHB")}
        part.draw(ends_up, ends_down)
        for net, places in part.ends.items():
            for lane_x, lane_width in places:
                for buses in (above, below):
                    if nets.get(net) in buses:
                        reach.setdefault((id(buses), nets[net]), []).append(lane_x)
                        y = buses[nets[net]]
                        canvas.cuts(VIA3, lane_x - lane_width / 2, y - BUS / 2, lane_x + lane_width / 2, y + BUS / 2,
                                    0.48)
                if nets.get(net) in ("DH", "DHB", "DL", "DLB"):
                    label(top, nets[net], lane_x, floor + 0.2, METAL3)

    # ladder and caps in a row above the taps: XCH, XCD, the ladder, XCL
    y_band = 7.7
    span = 3 * (CAP_SIDE + 1.2) + len(LADDER) * LADDER_PITCH + 2.0 + 3 * 3.0
    x = -span / 2 + 0.6
    places = {}
    for name in ("XCH", "XCD", "ladder", "XCL"):
        places[name] = x
        x += (CAP_SIDE + 1.2 + 3.0) if name != "ladder" else len(LADDER) * LADDER_PITCH + 2.0 + 3.0
    above_reach = {}
    for name, top_net, bottom_net in CAPS:
        x = places[name]
        # VSS plates drop over their slice's top tie, the taps anywhere on their buses
        top_at, bottom_at = (4.0, CAP_SIDE - 4.0) if x < 0 else (CAP_SIDE - 4.0, 4.0)
        draw_cap(canvas, cells["cmim"], x, y_band, top_net, bottom_net, top_at, bottom_at, above, above_reach)
    ladder_x = places["ladder"] + 1.0
    tracks = draw_ladder(canvas, cells["rhigh"], ladder_x, 7.0)
    for index, (net, (y, xs)) in enumerate(sorted(tracks.items())):
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if net in above:
            # down to its bus from a gap between segments
            x = ladder_x + {"VSS": 3, "TAPH": 4, "TAPL": 5}[net] * LADDER_PITCH + 1.5
            canvas.cuts(VIA2, x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2, 0.48)
            drop(canvas, net, x, y + TRACK / 2 + 0.1, above[net])
            above_reach.setdefault(net, []).append(canvas.x(x))
            x0, x1 = min(x0, x - 0.4), max(x1, x + 0.4)
        canvas.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2, net)

    # the buses
    for buses, extra_reach in ((above, above_reach), (below, {})):
        for net, y in buses.items():
            xs = reach.get((id(buses), net), []) + extra_reach.get(net, [])
            x0, x1 = min(xs) - 0.6, max(xs) + 0.6
            canvas.box(METAL4, x0, y - BUS / 2, x1, y + BUS / 2, net)
            if buses is below:
                label(top, net, x0 + 0.3, y, METAL4)

    check(wires)
    write(top, out)
    return top


if __name__ == "__main__":
    main(build, "subadc", __doc__)
