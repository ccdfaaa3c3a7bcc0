"""Measures two SG13G2 rules on a GDS: the latch-up tie distance LU.b and the spacing beside wide metal."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

ACTIV, GATPOLY, PSD, CONT, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
NEEDED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

LU_B_UM = 20.0

# (layer, wider than, parallel run over, space at least), all in um
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in ((f"Metal{n}", 0.39, 1.0, 0.24), (f"Metal{n}", 10.0, 10.0, 0.6))],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 64


class RuleError(Exception):
    """The layout can't be measured."""


@dataclass
class Result:
    rule: str
    measured: str
    violations: list = field(default_factory=list)
    value: float = None

    @property
    def passed(self):
        return not self.violations


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise RuleError(f"can't read {path}: {error}") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


def circle(radius):
    """A polygon inside the circle of this radius (in dbu), so that the reach it gives is never too long."""
    points = [db.Point(math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def within(ties, target, radius):
    """The part of target farther than radius (dbu) from every tie."""
    reach = db.Region()
    shape = circle(radius)
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(shape, False))
    return target - reach.merged()


def lu_b(layout, cell, limit=LU_B_UM):
    """Every part of an N+ area outside NWell must lie within limit of a contacted P+ substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD) or db.Region()
    nwell = region(layout, cell, NWELL) or db.Region()
    contacts = region(layout, cell, CONT) or db.Region()
    gates = region(layout, cell, GATPOLY) or db.Region()

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).not_interacting(gates).interacting(contacts)
    if nplus.is_empty():
        return Result("LU.b", "no N+ area outside NWell")
    if ties.is_empty():
        box = nplus.bbox()
        return Result("LU.b", f"{nplus.area() * layout.dbu ** 2:.1f} um2 of N+ outside NWell and no substrate tie",
                      [f"N+ at ({um(layout, box.left):g}, {um(layout, box.bottom):g}) has no substrate tie"])

    # farthest N+ point from a tie, by bisection on the reach of the ties
    low, high = 0, dbu(layout, limit)
    while not within(ties, nplus, high).is_empty():
        high *= 2
    while high - low > dbu(layout, 0.01):
        middle = (low + high) // 2
        if within(ties, nplus, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = um(layout, high)
    measured = (f"{nplus.area() * layout.dbu ** 2:.1f} um2 of N+ outside NWell, {ties.count()} substrate ties, "
                f"farthest N+ {farthest:.2f} um from a tie (limit {limit:g} um)")
    violations = [f"N+ at ({um(layout, p.bbox().left):g}, {um(layout, p.bbox().bottom):g}) lies more than "
                  f"{limit:g} um from a substrate tie" for p in within(ties, nplus, dbu(layout, limit)).each()]
    return Result("LU.b", measured, violations, farthest)


def opening(metal, width):
    """The parts of metal that belong to lines wider than width (dbu)."""
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def facing_run(part, other):
    """Length of part that projects onto the edge other."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    def along(point):
        return (point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy
    a, b = sorted((along(part.p1), along(part.p2)))
    return max(0.0, min(b, length) - max(a, 0.0))


def wide_spacing(layout, metal, name, wider, run, space, search=1.0):
    """Smallest space beside lines wider than wider over a parallel run above run, all in um."""
    label = f"{name} wider than {wider:g} um over a run above {run:g} um"
    wide = opening(metal, dbu(layout, wider))
    if wide.is_empty():
        return Result(label, f"{name}: no line wider than {wider:g} um")
    wide_edges = metal.edges() & wide.edges()
    pairs = metal.space_check(dbu(layout, space + search))

    smallest, violations = None, []
    for pair in pairs.each():
        for this, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([this]) & wide_edges).each():
                if facing_run(part, other) <= dbu(layout, run):
                    continue
                distance = um(layout, db.EdgePair(part, other).distance())
                if smallest is None or distance < smallest:
                    smallest = distance
                if distance < space - 1e-9:
                    centre = part.bbox().center()
                    violations.append(f"{name} space {distance:.3f} um beside a line wider than {wider:g} um at "
                                      f"({um(layout, centre.x):g}, {um(layout, centre.y):g}), rule {space:g} um")
    if smallest is None:
        measured = f"{name}: {wide.count()} wide parts, none within {space + search:g} um of other {name} over such a run"
    else:
        measured = f"{name}: {wide.count()} wide parts, smallest space {smallest:.3f} um (rule {space:g} um)"
    return Result(label, measured, sorted(set(violations)), smallest)


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    missing = [name for name, layer in NEEDED.items() if layout.find_layer(*layer) is None]
    if missing:
        raise RuleError(f"{path} lacks the layers {', '.join(missing)}")
    results = [lu_b(layout, cell)]
    for name, wider, run, space in WIDE_SPACING:
        metal = region(layout, cell, METALS[name])
        if metal is None:
            results.append(Result(f"{name} wider than {wider:g} um", f"{name}: not drawn"))
            continue
        results.append(wide_spacing(layout, metal, name, wider, run, space))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    failed = 0
    for result in results:
        print(f"{'pass' if result.passed else 'FAIL'}  {result.rule}: {result.measured}")
        for violation in result.violations[:10]:
            print(f"        {violation}")
        failed += len(result.violations)
    print(f"rules: {failed} violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
