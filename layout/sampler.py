"""Draws the sampler (Cs, Cf and their switches) from the kit's cmim and MOS PCells, placed and wired with gdstk."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1, TOPVIA1,  # noqa: E402
                 VIA, VIA1, VIA2, VIA3, VIA4, box, cut, label, load, main, shapes, snap,
                 strap_gates, strip_to_track, via_array, write)

TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
TOPMETAL2_TEXT = (134, 25)

# devices of design/sampler.spice: kind, w and l (um), ng, drain, gate, source
DEVICES = {
    "XMISPN": ("nmos", 30, 0.4, 6, "BSP", "PH1", "VINP"),
    "XMISPP": ("pmos", 50, 0.4, 10, "BSP", "PH1B", "VINP"),
    "XMIFPN": ("nmos", 30, 0.4, 6, "BFP", "PH1", "VINP"),
    "XMIFPP": ("pmos", 50, 0.4, 10, "BFP", "PH1B", "VINP"),
    "XMISNN": ("nmos", 30, 0.4, 6, "BSN", "PH1", "VINN"),
    "XMISNP": ("pmos", 50, 0.4, 10, "BSN", "PH1B", "VINN"),
    "XMIFNN": ("nmos", 30, 0.4, 6, "BFN", "PH1", "VINN"),
    "XMIFNP": ("pmos", 50, 0.4, 10, "BFN", "PH1B", "VINN"),
    "XMTP": ("nmos", 10, 0.3, 2, "TOPP", "PH1E", "VCMI"),
    "XMTN": ("nmos", 10, 0.3, 2, "TOPN", "PH1E", "VCMI"),
    "XMFPN": ("nmos", 30, 0.4, 6, "BFP", "PH2", "OUTP"),
    "XMFPP": ("pmos", 50, 0.4, 10, "BFP", "PH2B", "OUTP"),
    "XMFNN": ("nmos", 30, 0.4, 6, "BFN", "PH2", "OUTN"),
    "XMFNP": ("pmos", 50, 0.4, 10, "BFN", "PH2B", "OUTN"),
    "XMDHP": ("pmos", 150, 0.3, 30, "BSP", "EHB", "VREFP"),
    "XMDZPN": ("nmos", 90, 0.4, 18, "BSP", "EZ", "VCM"),
    "XMDZPP": ("pmos", 60, 0.4, 12, "BSP", "EZB", "VCM"),
    "XMDLP": ("nmos", 30, 0.3, 6, "BSP", "EL", "VREFN"),
    "XMDHN": ("nmos", 30, 0.3, 6, "BSN", "EH", "VREFN"),
    "XMDZNN": ("nmos", 90, 0.4, 18, "BSN", "EZ", "VCM"),
    "XMDZNP": ("pmos", 60, 0.4, 12, "BSN", "EZB", "VCM"),
    "XMDLN": ("pmos", 150, 0.3, 30, "BSN", "ELB", "VREFP"),
    "XMRN": ("nmos", 50, 0.4, 10, "OUTP", "RESET", "OUTN"),
    "XMRP": ("pmos", 100, 0.4, 20, "OUTP", "RESETB", "OUTN"),
}

PORTS = ("VINP VINN TOPP TOPN OUTP OUTN VCMI VREFP VREFN VCM PH1 PH1B PH1E PH1EB PH2 PH2B RESET RESETB "
         "EH EHB EZ EZB EL ELB VDD VSS").split()

# Capacitor array, rows from the north, inside a ring of dummy units. Each side holds two
# opposite 2 by 2 blocks, P north-west and south-east, so every side meets the ring on 8 edges and
# the other side on 8. Each kind has one unit in every row and every column, which puts all four
# centroids at the centre, and the N units are the P units mirrored in x.
ARRAY = ("SP FP FN SN", "FP SP SN FN", "SN FN FP SP", "FN SN SP FP")
PLATES = {"SP": ("TOPP", "BSP"), "FP": ("TOPP", "BFP"), "SN": ("TOPN", "BSN"), "FN": ("TOPN", "BFN")}
# bottom-plate track from the unit's centre, by column for the P side; an N unit takes the
# offset of its mirror image, negated where its track crosses the centre line
TRACK_OFFSET = {1: 2.5, 2: -2.5, 3: 2.5, 4: 5.0}

MIM = 12.86
PITCH = 15.5
HALF_MIM = MIM / 2
HALF_PLATE = HALF_MIM + 0.6  # Metal5 bottom plate
HALF_TOP = HALF_MIM - 0.13  # TopMetal1 top plate
RING = 3.0
ARRAY_EDGE = 2.5 * PITCH + HALF_PLATE + RING

SPINE_WIDTH = 2.0
# risers over the dummy columns: west P inner and N outer, mirrored in the east
RISER_X = {("P", -1): -35.75, ("N", -1): -41.75, ("P", 1): 41.75, ("N", 1): 35.75}
# collectors north of the ring: each side takes the TopMetal2 band over its own half and the
# TopMetal1 band over the other half, and the two cross once at the centre line
LOW_BAND = (50.0, 52.0)
CROSSING_BAND = (53.7, 55.4)
HIGH_BAND = (54.0, 56.0)
EXIT_X = 8.0

# Metal3 trunks beside the array and the banks
TRUNK_X = {"BSP": -51.0, "BFP": -53.0, "VCMI": -55.5, "BSN": 51.0, "BFN": 53.0, "VSS": 56.0, "VDD": 58.5}
TRUNK_WIDTH = 1.0
WEST_EDGE = -59.0

# switch rows, west to east; the N half mirrors the P half
SOUTH_NMOS = ["XMIFPN", "XMISPN", "XMDZPN", "XMDLP", "XMDHN", "XMDZNN", "XMISNN", "XMIFNN"]
SOUTH_PMOS = ["XMIFPP", "XMISPP", "XMDZPP", "XMDHP", "XMDLN", "XMDZNP", "XMISNP", "XMIFNP"]
FEEDBACK_NMOS = ["XMFPN", "XMRN", "XMFNN"]
FEEDBACK_PMOS = ["XMFPP", "XMRP", "XMFNP"]

# lanes over a row for source and drain nets, top down; the nets of a lane never share a row half
LANES = {
    "south": [("BFP", "BFN"), ("BSP", "BSN"), ("VINP", "VINN"), ("VCM",), ("VREFN", "VREFP")],
    "top": [("TOPP", "TOPN"), ("VCMI",)],
    "feedback": [("BFP", "BFN"), ("OUTP",), ("OUTN",)],
}

UNIT_GAP = 0.6
CENTRE_GAP = 1.6
GATE_PITCH = 0.8
GATE_TRACK = 0.38
VIA_PITCH = 0.48
TOPVIA1_SIZE = 0.42
TOPVIA2_SIZE = 0.9
TIE_TRACK = 0.8

# south bank trunks of the shared references; the inputs and outputs take theirs from the rows
REFERENCE_X = {"VREFN": -3.0, "VCM": 0.0, "VREFP": 3.0}

# from the ring down, and from the top-plate row up
SOUTH_TOP = -ARRAY_EDGE - 2.0
TOP_ROW = 66.5
FEEDBACK_GAP = 8.0
SHIELD_MARGIN = 9.0
SHIELD_GAP = 1.0


def unit_name(kind, width, length, fingers):
    return f"{kind}_w{width:g}_l{length:g}_ng{fingers}"


def pcell_list(tie_widths):
    wanted = [("cmim", "cmim", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"})]
    for kind, width, length, fingers in sorted({device[:4] for device in DEVICES.values()}):
        wanted.append((unit_name(kind, width, length, fingers), kind,
                       {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}))
    for width in sorted(set(tie_widths)):
        wanted += [(f"{kind}_w{width:g}", kind, {"w": f"{width:g}u", "l": "1u"}) for kind in ("ptap1", "ntap1")]
    return wanted


class Sampler:
    def __init__(self, cells):
        self.top = gdstk.Cell("sampler")
        self.cells = cells
        self.tracks = {}  # net: [(y, width, x_min, x_max)] on Metal2
        self.trunk_ends = {}  # net: [y] that its trunk must reach

    # capacitor array

    def centre(self, column, row):
        return (column - 2.5) * PITCH, (2.5 - row) * PITCH

    def array(self):
        unit = self.cells["cmim"]
        for row in range(6):
            for column in range(6):
                x, y = self.centre(column, row)
                self.top.add(gdstk.Reference(unit, (snap(x - HALF_MIM), snap(y - HALF_MIM))))
                if 0 < row < 5 and 0 < column < 5:
                    self.plates(ARRAY[row - 1].split()[column - 1], column, x, y)
                else:
                    self.dummy(column, row, x, y)

        # one spine along each half row to the side's riser; a side's riser over its own half
        # (P west, N east) rises to the TopMetal2 band, the other ends on the TopMetal1 band
        lowest = {}
        for row in range(1, 5):
            y = self.centre(0, row)[1]
            for half, columns in ((-1, (0, 1)), (1, (2, 3))):
                sides = {ARRAY[row - 1].split()[column][1] for column in columns}
                assert len(sides) == 1, "a half row holds one side"
                side = sides.pop()
                riser = RISER_X[side, half]
                end = half * (0.5 * PITCH - HALF_TOP + 0.3)
                box(self.top, TOPMETAL2, riser + half * SPINE_WIDTH / 2, y - SPINE_WIDTH / 2, end,
                    y + SPINE_WIDTH / 2)
                lowest[side, half] = y
        for (side, half), riser in RISER_X.items():
            bottom = lowest[side, half] - SPINE_WIDTH / 2
            if (side == "P") == (half < 0):
                box(self.top, TOPMETAL2, riser - SPINE_WIDTH / 2, bottom, riser + SPINE_WIDTH / 2, HIGH_BAND[1])
            else:
                box(self.top, TOPMETAL2, riser - SPINE_WIDTH / 2, bottom, riser + SPINE_WIDTH / 2, LOW_BAND[1])
                via_array(self.top, TOPVIA2, riser - SPINE_WIDTH / 2, LOW_BAND[0], riser + SPINE_WIDTH / 2,
                          LOW_BAND[1], 1.96, 0.5, TOPVIA2_SIZE)

        # collectors
        box(self.top, TOPMETAL2, RISER_X["P", -1] - SPINE_WIDTH / 2, HIGH_BAND[0], 1.0, HIGH_BAND[1])
        box(self.top, TOPMETAL1, -1.0, LOW_BAND[0], RISER_X["P", 1] + SPINE_WIDTH / 2, LOW_BAND[1])
        box(self.top, TOPMETAL1, RISER_X["N", -1] - SPINE_WIDTH / 2, LOW_BAND[0], -3.0, LOW_BAND[1])
        box(self.top, TOPMETAL2, 3.0, HIGH_BAND[0], RISER_X["N", 1] + SPINE_WIDTH / 2, HIGH_BAND[1])

        # crossing: TOPP drops from its TopMetal2 band to its TopMetal1 band over TOPN, which
        # passes under in TopMetal1 and rises to its own TopMetal2 band east of the centre
        box(self.top, TOPMETAL2, -1.0, LOW_BAND[0], 1.0, HIGH_BAND[1])
        via_array(self.top, TOPVIA2, -1.0, LOW_BAND[0], 1.0, LOW_BAND[1], 1.96, 0.5, TOPVIA2_SIZE)
        box(self.top, TOPMETAL1, -5.0, LOW_BAND[0], -3.0, CROSSING_BAND[1])
        box(self.top, TOPMETAL1, -5.0, CROSSING_BAND[0], 5.0, CROSSING_BAND[1])
        box(self.top, TOPMETAL1, 3.0, CROSSING_BAND[0], 5.0, HIGH_BAND[1])
        via_array(self.top, TOPVIA2, 3.0, HIGH_BAND[0], 5.0, HIGH_BAND[1], 1.96, 0.5, TOPVIA2_SIZE)

        # ring of Metal5 joining the dummies' bottom plates
        inner = ARRAY_EDGE - RING - 0.5
        for sign in (-1, 1):
            box(self.top, METAL5, -ARRAY_EDGE, sign * inner, ARRAY_EDGE, sign * ARRAY_EDGE)
            box(self.top, METAL5, sign * inner, -ARRAY_EDGE, sign * ARRAY_EDGE, ARRAY_EDGE)

    def plates(self, kind, column, x, y):
        """Top plate onto its spine, bottom plate onto its track; the same for every unit."""
        side = kind[1]
        for k in range(-2, 3):
            cut(self.top, TOPVIA2, x + 1.96 * k - TOPVIA2_SIZE / 2, y - TOPVIA2_SIZE / 2, TOPVIA2_SIZE)

        if side == "P":
            track = y + TRACK_OFFSET[column]
        else:
            track = y + (1 if column > 2 else -1) * TRACK_OFFSET[5 - column]
        via_array(self.top, VIA4, x - 1.0, track - 0.5, x + 1.0, track + 0.5, VIA_PITCH, 0.06, VIA)
        net = PLATES[kind][1]
        trunk = TRUNK_X[net]
        box(self.top, METAL4, min(trunk - TRUNK_WIDTH / 2, x - 1.0), track - 0.5,
            max(trunk + TRUNK_WIDTH / 2, x + 1.0), track + 0.5)
        via_array(self.top, VIA3, trunk - TRUNK_WIDTH / 2, track - 0.5, trunk + TRUNK_WIDTH / 2, track + 0.5,
                  VIA_PITCH, 0.06, VIA)
        self.trunk_ends.setdefault(net, []).extend([track - 0.5, track + 0.5])

    def dummy(self, column, row, x, y):
        """Top plate tied to the bottom plate on the ring, outside the array."""
        dx, dy = (0, 1) if row == 0 else (0, -1) if row == 5 else (-1, 0) if column == 0 else (1, 0)
        near, far = HALF_TOP - 0.3, HALF_PLATE + 2.2
        if dx == 0:
            box(self.top, TOPMETAL1, x - 1.5, y + dy * near, x + 1.5, y + dy * far)
            base = y + dy * (far - 0.42) - (TOPVIA1_SIZE if dy > 0 else 0)
            for offset in (-0.63, 0.21):
                cut(self.top, TOPVIA1, x + offset, base, TOPVIA1_SIZE)
        else:
            box(self.top, TOPMETAL1, x + dx * near, y - 1.5, x + dx * far, y + 1.5)
            base = x + dx * (far - 0.42) - (TOPVIA1_SIZE if dx > 0 else 0)
            for offset in (-0.63, 0.21):
                cut(self.top, TOPVIA1, base, y + offset, TOPVIA1_SIZE)


    # switch rows

    def row(self, names, top, lanes, positions):
        """Places MOS devices with their active tops at top and x at their left edges, wires their strips
        onto Metal2 lanes over the row and their gates onto Metal2 tracks below it, and returns the y
        under the gate tracks."""
        cells = [self.cells[unit_name(*DEVICES[name][:4])] for name in names]
        height = max(max(b[1][1] for b in shapes(cell, ACTIV)) for cell in cells)
        bottom = snap(top - height)
        lane_of = {net: index for index, nets in enumerate(lanes) for net in nets}
        used = sorted({lane_of[net] for name in names for net in (DEVICES[name][4], DEVICES[name][6])})
        pitch = height / len(used)
        lane_y = {index: bottom + height - pitch * (k + 0.5) for k, index in enumerate(used)}
        width = min(1.0, snap(pitch - 0.4))
        gates = []
        for name in names:
            if DEVICES[name][5] not in gates:
                gates.append(DEVICES[name][5])
        gate_y = {net: bottom - 1.1 - GATE_PITCH * index for index, net in enumerate(gates)}
        reach = {}

        for name, cell, x in zip(names, cells, positions):
            self.top.add(gdstk.Reference(cell, (x, bottom)))
            drain, gate, source = DEVICES[name][4:7]
            strips = sorted({(b[0][0] + b[1][0]) / 2 for b in shapes(cell, METAL1)
                             if b[1][1] - b[0][1] > height - 0.01})
            for index, centre in enumerate(strips):
                net = source if index % 2 == 0 else drain
                strip_to_track(self.top, x + centre, lane_y[lane_of[net]], width)
                reach.setdefault(net, []).append(x + centre)

            # gate fingers strapped in GatPoly under the active, contacted and taken to the gate track
            reach.setdefault(("gate", gate), []).append(strap_gates(self.top, cell, x, bottom, gate_y[gate]))

        # one pSD over a PMOS row, so that no gap between devices is narrower than pSD.b
        if DEVICES[names[0]][0] == "pmos":
            box(self.top, PSD, positions[0] - 0.18, bottom - 0.30,
                positions[-1] + self.width(names[-1]) + 0.18, top + 0.30)

        for net, xs in reach.items():
            if isinstance(net, tuple):
                self.track(net[1], gate_y[net[1]], GATE_TRACK, min(xs) - 0.2, max(xs) + 0.2)
            else:
                self.track(net, lane_y[lane_of[net]], width, min(xs) - 0.2, max(xs) + 0.2)
        return snap(bottom - 1.1 - GATE_PITCH * (len(gates) - 1) - GATE_TRACK / 2)

    def width(self, name):
        kind, _, length, fingers = DEVICES[name][:4]
        return snap(fingers * (length + 0.38) + 0.3)

    def mirrored(self, names, centre=0.0):
        """Left edges for a row whose second half mirrors the first about centre, or one with a middle device."""
        widths = [self.width(name) for name in names]
        if len(names) % 2:
            middle = len(names) // 2
            left = [centre - widths[middle] / 2]
            right_edge = centre + widths[middle] / 2
            west, east = [], []
            edge = left[0]
            for index in range(middle - 1, -1, -1):
                edge -= UNIT_GAP + widths[index]
                west.insert(0, edge)
            edge = right_edge
            for index in range(middle + 1, len(names)):
                east.append(edge + UNIT_GAP)
                edge += UNIT_GAP + widths[index]
            return [snap(x) for x in west + left + east]
        half = len(names) // 2
        west, edge = [], centre - CENTRE_GAP / 2
        for index in range(half - 1, -1, -1):
            edge -= widths[index]
            west.insert(0, edge)
            edge -= UNIT_GAP
        east, edge = [], centre + CENTRE_GAP / 2
        for index in range(half, len(names)):
            east.append(edge)
            edge += widths[index] + UNIT_GAP
        return [snap(x) for x in west + east]

    def track(self, net, y, width, x_min, x_max):
        self.tracks.setdefault(net, []).append((snap(y), width, snap(x_min), snap(x_max)))

    def tie(self, net, top, x0, x1):
        """A tie strip from x0 to x1 whose top lies at top, with its Metal2 track; returns its bottom."""
        kind = "ntap1" if net == "VDD" else "ptap1"
        width = snap(x1 - x0)
        self.top.add(gdstk.Reference(self.cells[f"{kind}_w{width:g}"], (snap(x0), snap(top - 1.0))))
        via_array(self.top, VIA1, x0 + 0.3, top - 0.9, x1 - 0.3, top - 0.1, 2.0, margin=0.3)
        self.track(net, top - 0.5, TIE_TRACK, x0 + 0.3, x1 - 0.3)
        return snap(top - 1.0)

    def zone(self, plan, top, x0, x1):
        """Ties, rows and wells from the top down, as in the core; returns the bottom."""
        y, well_top = top, None
        for entry in plan:
            kind = entry[0]
            if kind == "well":
                well_top = y
                y -= 0.8
            elif kind == "end":
                box(self.top, NWELL, x0 - 0.8, y - 0.3, x1 + 0.8, well_top)
                y -= 3.0
            elif kind == "tie":
                y = self.tie(entry[1], y, x0, x1) - 1.0
            elif kind == "gap":
                y -= entry[1]
            else:
                _, names, lanes, positions = entry
                y = self.row(names, y - 0.4, lanes, positions) - 0.9
        return y

    # wiring between rows, trunks and ports

    def trunk(self, net, x, y_low=None, y_high=None, width=TRUNK_WIDTH):
        """A Metal3 trunk at x joined by Via2 to every Metal2 track of the net; ends stretched to y_low, y_high."""
        x0, x1 = snap(x - width / 2), snap(x + width / 2)
        tracks = self.tracks.get(net, [])
        ys = [y - w / 2 for y, w, _, _ in tracks] + [y + w / 2 for y, w, _, _ in tracks]
        ys += self.trunk_ends.get(net, [])
        ys += [value for value in (y_low, y_high) if value is not None]
        box(self.top, METAL3, x0, min(ys), x1, max(ys))
        for index, (y, w, a, b) in enumerate(tracks):
            tracks[index] = (y, w, min(a, x0 - 0.2), max(b, x1 + 0.2))
            via_array(self.top, VIA2, x0, y - w / 2, x1, y + w / 2, VIA_PITCH)
        return x0, x1, min(ys), max(ys)

    def stack(self, x, y, upto):
        """Vias from a Metal2 point up to TopMetal1 or TopMetal2, each on its own pad."""
        box(self.top, METAL2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        for cut_layer, metal, half in ((VIA2, METAL3, 0.4), (VIA3, METAL4, 0.4), (VIA4, METAL5, 0.5)):
            box(self.top, metal, x - half, y - half, x + half, y + half)
            via_array(self.top, cut_layer, x - 0.4, y - 0.4, x + 0.4, y + 0.4, VIA_PITCH, margin=0.06)
        box(self.top, TOPMETAL1, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        cut(self.top, TOPVIA1, x - TOPVIA1_SIZE / 2, y - TOPVIA1_SIZE / 2, TOPVIA1_SIZE)
        if upto == TOPMETAL2:
            cut(self.top, TOPVIA2, x - TOPVIA2_SIZE / 2, y - TOPVIA2_SIZE / 2, TOPVIA2_SIZE)

    def draw_tracks(self):
        for tracks in self.tracks.values():
            for y, w, a, b in tracks:
                box(self.top, METAL2, a, y - w / 2, b, y + w / 2)


def south_plan(sampler):
    nmos, pmos = sampler.mirrored(SOUTH_NMOS), sampler.mirrored(SOUTH_PMOS)
    return [
        ("tie", "VSS"),
        ("row", SOUTH_NMOS, LANES["south"], nmos),
        ("tie", "VSS"),
        ("gap", 2.0),
        ("well", "VDD"),
        ("tie", "VDD"),
        ("row", SOUTH_PMOS, LANES["south"], pmos),
        ("tie", "VDD"),
        ("end",),
    ]


def feedback_plan(sampler):
    nmos, pmos = sampler.mirrored(FEEDBACK_NMOS), sampler.mirrored(FEEDBACK_PMOS)
    return [
        ("well", "VDD"),
        ("tie", "VDD"),
        ("row", FEEDBACK_PMOS, LANES["feedback"], pmos),
        ("tie", "VDD"),
        ("end",),
        ("tie", "VSS"),
        ("row", FEEDBACK_NMOS, LANES["feedback"], nmos),
        ("tie", "VSS"),
    ]


def top_plan(sampler):
    # each switch centred under its summing node's exit, with its drain in the middle
    positions = [snap(-EXIT_X - sampler.width("XMTP") / 2), snap(EXIT_X - sampler.width("XMTN") / 2)]
    return [
        ("tie", "VSS"),
        ("row", ["XMTP", "XMTN"], LANES["top"], positions),
        ("tie", "VSS"),
    ]


def zone_width(names_rows):
    return max(sum(fingers * (length + 0.38) + 0.3 for _, _, length, fingers in
                   (DEVICES[name][:4] for name in names)) + UNIT_GAP * len(names) + CENTRE_GAP
               for names in names_rows)


def zone_height(plan):
    """The height that Sampler.zone takes for a plan."""
    height = 0.0
    for entry in plan:
        if entry[0] == "well":
            height += 0.8
        elif entry[0] == "end":
            height += 3.0
        elif entry[0] == "tie":
            height += 2.0
        elif entry[0] == "gap":
            height += entry[1]
        else:
            gates = len({DEVICES[name][5] for name in entry[1]})
            height += 0.4 + 5.0 + 1.1 + GATE_PITCH * (gates - 1) + GATE_TRACK / 2 + 0.9
    return snap(height)


def trunk_x(sampler, net):
    """The middle of the x range that every Metal2 track of a net covers, or of the gap between them."""
    tracks = sampler.tracks[net]
    return snap((max(t[2] for t in tracks) + min(t[3] for t in tracks)) / 2)


def build(out):
    south_half = snap(zone_width([SOUTH_NMOS, SOUTH_PMOS]) / 2 + 1.0)
    feedback_half = snap(zone_width([FEEDBACK_NMOS, FEEDBACK_PMOS]) / 2 + 1.0)
    top_half = snap(EXIT_X + 4.0)
    sampler = Sampler(load(pcell_list([2 * south_half, 2 * feedback_half, 2 * top_half]),
                           out.with_name("sampler_devices.gds")))
    sampler.array()

    # rows: the bottom-plate switches under the array, the top-plate switches north of the
    # collectors and the feedback and reset switches beyond them
    south = sampler.zone(south_plan(sampler), SOUTH_TOP, -south_half, south_half) - 1.0
    sampler.zone(top_plan(sampler), TOP_ROW, -top_half, top_half)
    feedback_bottom = TOP_ROW + FEEDBACK_GAP
    north = snap(feedback_bottom + zone_height(feedback_plan(sampler)))
    sampler.zone(feedback_plan(sampler), north, -feedback_half, feedback_half)
    north += 1.0

    # summing nodes: exits from the collectors to the north edge, through the top-plate switches
    topp_y, topn_y = [y for y, _, _, _ in sampler.tracks["TOPP"]][0], [y for y, _, _, _ in sampler.tracks["TOPN"]][0]
    for x, y in ((-EXIT_X, topp_y), (EXIT_X, topn_y)):
        box(sampler.top, TOPMETAL2, x - SPINE_WIDTH / 2, HIGH_BAND[0], x + SPINE_WIDTH / 2, north)
        sampler.stack(x, y, TOPMETAL2)
    sampler.top.add(gdstk.Label("TOPP", (-EXIT_X, snap(north - 1.0)), layer=TOPMETAL2_TEXT[0],
                                texttype=TOPMETAL2_TEXT[1]))
    sampler.top.add(gdstk.Label("TOPN", (EXIT_X, snap(north - 1.0)), layer=TOPMETAL2_TEXT[0],
                                texttype=TOPMETAL2_TEXT[1]))

    # Metal5 under the exits over the feedback rows, so that OUTP, OUTN and the clocks there
    # couple to VSS and not to the summing nodes; two plates, each narrow enough to need no slit
    for sign in (-1, 1):
        box(sampler.top, METAL5, sign * SHIELD_GAP / 2, feedback_bottom - 1.0, sign * (EXIT_X + SHIELD_MARGIN), north)

    # bottom plates, supplies and VCMI on trunks beside the array and the banks
    for net in ("BSP", "BFP", "BSN", "BFN", "VSS", "VDD"):
        sampler.trunk(net, TRUNK_X[net])
    sampler.trunk("VCMI", TRUNK_X["VCMI"], y_low=south)
    label(sampler.top, "VCMI", TRUNK_X["VCMI"], south + 0.5, METAL3)

    # inputs and references to the south edge, outputs to the north edge
    for net, x in REFERENCE_X.items():
        sampler.trunk(net, x, y_low=south)
        label(sampler.top, net, x, south + 0.5, METAL3)
    for net in ("VINP", "VINN"):
        x = trunk_x(sampler, net)
        sampler.trunk(net, x, y_low=south)
        label(sampler.top, net, x, south + 0.5, METAL3)
    for net in ("OUTP", "OUTN"):
        x = trunk_x(sampler, net)
        sampler.trunk(net, x, y_high=north)
        label(sampler.top, net, x, north - 0.5, METAL3)

    # the dummies' ring onto the VSS trunk
    ring_y = -ARRAY_EDGE + RING / 2
    box(sampler.top, METAL5, ARRAY_EDGE - 1.0, ring_y - 0.75, TRUNK_X["VSS"] + 0.5, ring_y + 0.75)
    box(sampler.top, METAL4, TRUNK_X["VSS"] - 0.5, ring_y - 0.75, TRUNK_X["VSS"] + 0.5, ring_y + 0.75)
    via_array(sampler.top, VIA4, TRUNK_X["VSS"] - 0.5, ring_y - 0.75, TRUNK_X["VSS"] + 0.5, ring_y + 0.75, VIA_PITCH)
    via_array(sampler.top, VIA3, TRUNK_X["VSS"] - 0.5, ring_y - 0.75, TRUNK_X["VSS"] + 0.5, ring_y + 0.75, VIA_PITCH)
    label(sampler.top, "VSS", TRUNK_X["VSS"], ring_y, METAL3)

    # the shield onto a VSS tie of the feedback rows
    shield_y = min(y for y, _, a, b in sampler.tracks["VSS"] if y > feedback_bottom)
    for x in (-EXIT_X - SHIELD_MARGIN + 1.0, EXIT_X + SHIELD_MARGIN - 1.0):
        for metal in (METAL4, METAL3):
            box(sampler.top, metal, x - 0.4, shield_y - 0.4, x + 0.4, shield_y + 0.4)
        for cut_layer in (VIA4, VIA3, VIA2):
            via_array(sampler.top, cut_layer, x - 0.4, shield_y - 0.4, x + 0.4, shield_y + 0.4, VIA_PITCH)

    # Metal5 on VSS over PH1E and its gate taps from edge to edge, taken to the top row's lower tie,
    # so the clock reaches neither the collectors nor the crossing between them
    tie_y = min(y for y, _, _, _ in sampler.tracks["VSS"] if y > HIGH_BAND[1])
    clock_y = sampler.tracks["PH1E"][0][0]
    box(sampler.top, METAL5, WEST_EDGE + 0.5, tie_y - 0.4, -WEST_EDGE - 0.5, clock_y + 1.0)
    for x in (-top_half + 0.8, top_half - 0.8):
        for metal in (METAL4, METAL3):
            box(sampler.top, metal, x - 0.4, tie_y - 0.4, x + 0.4, tie_y + 0.4)
        for cut_layer in (VIA4, VIA3, VIA2):
            via_array(sampler.top, cut_layer, x - 0.4, tie_y - 0.4, x + 0.4, tie_y + 0.4, VIA_PITCH)

    # clocks and decode lines to the west edge
    for net in ("PH1", "PH1B", "PH1E", "PH2", "PH2B", "RESET", "RESETB", "EH", "EHB", "EZ", "EZB", "EL", "ELB"):
        tracks = sampler.tracks[net]
        for index, (y, w, a, b) in enumerate(tracks):
            tracks[index] = (y, w, WEST_EDGE, b)
        label(sampler.top, net, WEST_EDGE + 0.3, tracks[0][0], METAL2)
    sampler.track("PH1EB", TOP_ROW + FEEDBACK_GAP / 2, GATE_TRACK, WEST_EDGE, WEST_EDGE + 2.0)
    label(sampler.top, "PH1EB", WEST_EDGE + 0.3, TOP_ROW + FEEDBACK_GAP / 2, METAL2)
    label(sampler.top, "VDD", TRUNK_X["VDD"], ring_y, METAL3)

    sampler.draw_tracks()
    write(sampler.top, out)
    return sampler


if __name__ == "__main__":
    main(build, "sampler", __doc__)
