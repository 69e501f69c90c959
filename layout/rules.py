"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 layers, as layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


# A space rule applies where one of the two lines is wider than width_um and they run
# side by side for more than run_um
WIDE_RULES = [
    WideRule("Metal1 wide", (8, 0), 0.3, 1.0, 0.22),
    WideRule("Metal1 wide 10", (8, 0), 10.0, 10.0, 0.6),
    WideRule("Metal2 wide", (10, 0), 0.39, 1.0, 0.24),
    WideRule("Metal2 wide 10", (10, 0), 10.0, 10.0, 0.6),
    WideRule("Metal3 wide", (30, 0), 0.39, 1.0, 0.24),
    WideRule("Metal3 wide 10", (30, 0), 10.0, 10.0, 0.6),
    WideRule("Metal4 wide", (50, 0), 0.39, 1.0, 0.24),
    WideRule("Metal4 wide 10", (50, 0), 10.0, 10.0, 0.6),
    WideRule("Metal5 wide", (67, 0), 0.39, 1.0, 0.24),
    WideRule("Metal5 wide 10", (67, 0), 10.0, 10.0, 0.6),
    WideRule("TopMetal2 wide", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    count: int
    worst_um: float | None
    limit: str
    where: str = ""


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merged_semantics = True
    return result.merged()


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def disc(radius):
    """Polygon inscribed in a circle, so a dilation by it never reaches past the radius."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def distance_to_edges(point, edges):
    best = math.inf
    for edge in edges.each():
        best = min(best, edge.euclidian_distance(point))
    return best


def tie_distance(layout, top):
    """LU.b: every part of an N+ area outside a well within 20 um of a substrate tie."""
    activ = region(layout, top, ACTIV)
    implant_p = region(layout, top, PSD)
    implant_n = region(layout, top, NSD)
    blocked = region(layout, top, NSD_BLOCK) + implant_p
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    contacts = region(layout, top, CONT)

    # N+ is drawn nSD or active that no p implant or block covers
    n_active = activ & (implant_n + (activ - blocked))
    n_outside = n_active - wells
    ties = ((activ - n_active) - wells).interacting(contacts)

    limit = f"at most {TIE_DISTANCE_UM:g} um"
    if n_outside.is_empty():
        return Finding("LU.b", 0, None, limit, "no N+ outside a well")

    radius = dbu(layout, TIE_DISTANCE_UM)
    reach = ties.minkowski_sum(disc(radius)).merged() if not ties.is_empty() else db.Region()
    far = (n_outside - reach).merged()

    # Take the worst distance at the vertices of the N+ areas
    tie_edges = ties.edges()
    tie_polygons = list(ties.each())
    worst = 0.0
    place = None
    for polygon in n_outside.each():
        for point in polygon.each_point_hull():
            inside = any(tie.inside(point) for tie in tie_polygons)
            distance = 0.0 if inside else distance_to_edges(point, tie_edges)
            if distance > worst:
                worst, place = distance, point
    worst_um = um(layout, worst) if math.isfinite(worst) else math.inf
    where = f"at ({um(layout, place.x):.2f}, {um(layout, place.y):.2f}) um" if place else ""
    if ties.is_empty():
        where = "no substrate tie in the layout"
    return Finding("LU.b", far.count(), worst_um, limit, where)


def wide_space(layout, top, rule):
    metal = region(layout, top, rule.layer)
    limit = f"at least {rule.space_um:g} um beside lines wider than {rule.width_um:g} um, run above {rule.run_um:g} um"
    if metal.is_empty():
        return Finding(rule.name, 0, None, limit, "no shapes")

    # Keep only the parts wider than the rule's width: an opening by half that width
    half = dbu(layout, rule.width_um) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Finding(rule.name, 0, None, limit, "no wide line")

    # Shielding is off because the wide part's own edges lie on the metal's and would hide it
    pairs = metal.separation_check(wide, dbu(layout, rule.space_um), False, db.Metrics.Euclidian,
                                   None, dbu(layout, rule.run_um) + 1, None, False)
    if pairs.is_empty():
        return Finding(rule.name, 0, None, limit)
    markers = pairs.polygons(1).merged()
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    center = closest.bbox().center()
    where = f"at ({um(layout, center.x):.2f}, {um(layout, center.y):.2f}) um"
    return Finding(rule.name, markers.count(), um(layout, closest.distance()), limit, where)


def check(path):
    layout, top = read_layout(path)
    findings = [tie_distance(layout, top)]
    findings += [wide_space(layout, top, rule) for rule in WIDE_RULES]
    return top.name, findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)

    status = 0
    for path in args.layouts:
        print(f"rules: {path}", flush=True)
        try:
            cell, findings = check(path)
        except LayoutError as error:
            print(f"  error: {error}")
            status = max(status, 2)
            continue
        for finding in findings:
            worst = "" if finding.worst_um is None else f", worst {finding.worst_um:.3f} um"
            print(f"  {cell} {finding.rule}: {finding.count} violations{worst} ({finding.limit}) {finding.where}".rstrip())
            if finding.count:
                status = max(status, 1)
    print("rules: " + ("PASS" if status == 0 else "FAIL"))
    return status


if __name__ == "__main__":
    sys.exit(main())
