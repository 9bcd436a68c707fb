"""Two SG13G2 rules measured on a GDS: latch-up tie distance and wide-metal spacing."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as kdb

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE_UM = 20.0

# Circle for the tie distance: a polygon inscribed in the circle, so that the
# check errs on the strict side by at most r(1 - cos(pi/n)), 6 nm here.
CIRCLE_POINTS = 128


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [
    WideRule("M1.wide", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.wide10", (8, 0), 10.0, 10.0, 0.6),
    *[WideRule(f"M{n}.wide", (layer, 0), 0.39, 1.0, 0.24)
      for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    *[WideRule(f"M{n}.wide10", (layer, 0), 10.0, 10.0, 0.6)
      for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    WideRule("TM2.wide", (134, 0), 5.0, 50.0, 5.0),
]


@dataclass
class Violation:
    rule: str
    x_um: float
    y_um: float
    value_um: float


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def check_tie_distance(layout, cell):
    """LU.b: every part of N+ active outside an n-well within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)

    reach = kdb.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle(TIE_DISTANCE_UM / dbu), False))
    reach.merge()

    violations = []
    for piece in (nplus - reach).each():
        box = piece.bbox()
        distance = nearest_distance(piece, ties) * dbu if not ties.is_empty() else math.inf
        violations.append(Violation("LU.b", box.center().x * dbu, box.center().y * dbu, distance))
    return violations


def nearest_distance(piece, ties):
    """Largest distance from a vertex of the uncovered piece to its nearest tie, for the report."""
    worst = 0.0
    for point in piece.each_point_hull():
        nearest = min(tie_distance(point, tie) for tie in ties.each())
        worst = max(worst, nearest)
    return worst


def tie_distance(point, tie):
    if tie.inside(point):
        return 0.0
    return min(segment_distance(point, edge) for edge in tie.each_edge())


def segment_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length2 = dx * dx + dy * dy
    t = 0.0
    if length2:
        t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
        t = min(1.0, max(0.0, t))
    return math.hypot(point.x - (edge.p1.x + t * dx), point.y - (edge.p1.y + t * dy))


def check_wide_spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return []

    half = round(rule.width_um / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    space = round(rule.space_um / dbu)
    run = round(rule.run_um / dbu) + 1
    pairs = metal.space_check(space, False, kdb.Metrics.Euclidian, None, run, None)

    violations = []
    for pair in pairs.each():
        if any((kdb.Edges([edge]) & wide_edges).length() >= run for edge in (pair.first, pair.second)):
            box = pair.bbox()
            violations.append(Violation(rule.name, box.center().x * dbu, box.center().y * dbu,
                                        pair.distance() * dbu))
    return violations


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = {"LU.b": check_tie_distance(layout, cell)}
    for rule in WIDE_RULES:
        results[rule.name] = check_wide_spacing(layout, cell, rule)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    total = 0
    for name, violations in results.items():
        print(f"{name:12s} {len(violations)} violations")
        for violation in violations:
            print(f"  at ({violation.x_um:.3f}, {violation.y_um:.3f}) um: {violation.value_um:.3f} um")
        total += len(violations)
    print(f"kit rules: {total} violations in {args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
