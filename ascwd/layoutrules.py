"""Layout rule measurement"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_LIMIT = 20.0
GDS_HEADER = b"\x00\x06\x00\x02"

# Grow the ties with a disk drawn as a polygon of this many sides inscribed in a circle. Sizing with
# square or octagon corners would reach up to 41 % or 8 % beyond the radius along a diagonal and hide a
# far corner.
CIRCLE_SIDES = 512

# Search for neighbours out to this multiple of each limit, so a space that holds is still measured.
SEARCH_REACH = 10


@dataclass(frozen=True)
class WideRule:
    name: str
    width: float
    run: float
    space: float


@dataclass(frozen=True)
class MetalLayer:
    name: str
    layer: tuple
    rules: tuple
    exclude: tuple = None


METALS = (
    MetalLayer("Metal1", (8, 0), (WideRule("M1.e", 0.3, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.6))),
    MetalLayer("Metal2", (10, 0), (WideRule("M2.e", 0.39, 1.0, 0.24), WideRule("M2.f", 10.0, 10.0, 0.6))),
    MetalLayer("Metal3", (30, 0), (WideRule("M3.e", 0.39, 1.0, 0.24), WideRule("M3.f", 10.0, 10.0, 0.6))),
    MetalLayer("Metal4", (50, 0), (WideRule("M4.e", 0.39, 1.0, 0.24), WideRule("M4.f", 10.0, 10.0, 0.6))),
    MetalLayer("Metal5", (67, 0), (WideRule("M5.e", 0.39, 1.0, 0.24), WideRule("M5.f", 10.0, 10.0, 0.6))),
    MetalLayer("TopMetal2", (134, 0), (WideRule("TM2.bR", 5.0, 50.0, 5.0),), exclude=IND),
)


class LayoutRuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class TieDistance:
    distance: float
    location: tuple
    limit: float
    holds: bool
    n_plus_areas: int
    ties: int


@dataclass(frozen=True)
class WideSpace:
    layer: str
    has_wide_line: bool
    rule: str = None
    space: float = None
    limit: float = None
    location: tuple = None
    holds: bool = True


def region(layout, cell, layer):
    """The merged, flattened shapes of cell on one layer, empty when the layout lacks the layer."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_not_empty(cell):
    if cell.bbox().empty():
        raise LayoutRuleError(f"top cell {cell.name} is empty")


def tie_layers(layout, cell):
    """N+ Activ in PWell and the pSD-PWell ties, derived as the kit's own deck does."""
    nanometre = max(1, round(0.001 / layout.dbu))
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-nanometre)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - digisub_gap

    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    n_plus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return n_plus, ties


def circle(radius, sides=CIRCLE_SIDES):
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    """The ties grown by radius in database units, as the union of each tie, a band along each edge and a disk on each vertex.

    The union equals the Minkowski sum with the disk, and it is built here because Region.minkowski_sum
    takes many times longer on the same input."""
    disk = circle(radius)
    pieces = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            pieces.insert(disk.moved(edge.p1.x, edge.p1.y))
            if edge.dx() == 0 or edge.dy() == 0:
                pieces.insert(db.Box(edge.p1, edge.p2).enlarged(radius if edge.dy() else 0, radius if edge.dx() else 0))
                continue
            offset = db.Vector(round(-edge.dy() / edge.length() * radius), round(edge.dx() / edge.length() * radius))
            pieces.insert(db.Polygon([edge.p1 + offset, edge.p2 + offset, edge.p2 - offset, edge.p1 - offset]))
    return pieces


def beyond(n_plus, ties, radius):
    """The parts of n_plus farther than radius (in database units) from every tie."""
    if radius == 0:
        return n_plus - ties
    return n_plus - grown(ties, radius)


def tie_distance(layout, cell):
    """The largest distance in um from any point of N+ Activ outside NWell to the nearest substrate tie (LU.b).

    The radius of the grown ties is bisected down to one database unit, and the answer lies within
    0.005 um of the exact Euclidean distance."""
    check_not_empty(cell)
    n_plus, ties = tie_layers(layout, cell)
    if n_plus.is_empty():
        raise LayoutRuleError(f"{cell.name} has no N+ Activ outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise LayoutRuleError(f"{cell.name} has N+ Activ but no substrate tie (Activ under pSD outside NWell)")

    # bracket with a covering radius
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    if not beyond(n_plus, ties, high).is_empty():
        raise LayoutRuleError(f"{cell.name}: ties grown by {high * layout.dbu:.3f} um still leave N+ Activ uncovered")

    # bisect to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # locate the worst point
    centers = sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in beyond(n_plus, ties, low).each())
    location = (centers[0][0] * layout.dbu, centers[0][1] * layout.dbu)
    limit = round(TIE_LIMIT / layout.dbu)
    return TieDistance(high * layout.dbu, location, TIE_LIMIT, high <= limit, n_plus.count(), ties.count())


def closest_space(metal, base, rule, dbu):
    """The closest edge pair between metal and the lines of base wider than the rule's width, over a run above its run."""
    half = round(rule.width / 2 / dbu)
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return False, None

    # Turn shielding off, because the edges of the wide part lie on the metal edges and would shield every
    # pair between two wide lines. The kit's own deck misses such pairs for that reason.
    reach = round(SEARCH_REACH * rule.space / dbu)
    shortest_run = round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, shortest_run, None, False)
    if pairs.is_empty():
        return True, None
    return True, min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))


def wide_spacing(layout, cell):
    """The smallest space beside a wide line on each metal layer that holds a shape, against the rule it falls under."""
    check_not_empty(cell)
    dbu = layout.dbu
    results = []
    for metal_layer in METALS:
        metal = region(layout, cell, metal_layer.layer)
        if metal.is_empty():
            continue
        base = metal - region(layout, cell, metal_layer.exclude) if metal_layer.exclude else metal

        # keep the least margin
        has_wide_line, worst = False, None
        for rule in metal_layer.rules:
            wide, pair = closest_space(metal, base, rule, dbu)
            has_wide_line |= wide
            if pair is None:
                continue
            margin = pair.distance() - round(rule.space / dbu)
            if worst is None or margin < worst[0]:
                worst = (margin, rule, pair)

        if worst is None:
            results.append(WideSpace(metal_layer.name, has_wide_line))
            continue
        margin, rule, pair = worst
        center = pair.bbox().center()
        results.append(WideSpace(metal_layer.name, True, rule.name, pair.distance() * dbu, rule.space,
                                 (center.x * dbu, center.y * dbu), margin >= 0))
    if not results:
        raise LayoutRuleError(f"{cell.name} has no shape on {', '.join(metal.name for metal in METALS)}")
    return results


def report(layout, cell):
    """Print both rules for cell and return whether every one holds."""
    name = cell.name
    print(f"{name}: LU.b, N+ Activ outside NWell against pSD ties", flush=True)
    tie = tie_distance(layout, cell)
    x, y = tie.location
    print(f"{name}: {tie.n_plus_areas} N+ areas, {tie.ties} ties")
    print(f"{name} tie_distance_um = {tie.distance:.2f} at ({x:.2f}, {y:.2f}) (limit {tie.limit:g})", flush=True)
    broken = []
    if not tie.holds:
        broken.append(f"LU.b: N+ Activ at ({x:.2f}, {y:.2f}) lies {tie.distance:.2f} um from the nearest tie, limit {tie.limit:g} um")

    print(f"{name}: wide-metal spacing", flush=True)
    for space in wide_spacing(layout, cell):
        key = f"{name} wide_space_{space.layer}_um"
        if not space.has_wide_line:
            print(f"{key} = none (no wide line)")
        elif space.space is None:
            print(f"{key} = none (no line beside a wide one over a qualifying run)")
        else:
            x, y = space.location
            print(f"{key} = {space.space:.3f} at ({x:.2f}, {y:.2f}) (limit {space.limit:g}, {space.rule})")
            if not space.holds:
                broken.append(f"{space.rule}: {space.space:.3f} um beside a wide {space.layer} line at ({x:.2f}, {y:.2f}), limit {space.limit:g} um")

    for line in broken:
        print(f"{name} breaks {line}")
    return not broken


def load(path):
    """The layout in a GDS file and its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"no such file {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutRuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutRuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ascwd.layoutrules",
                                     description="Measure LU.b and the wide-metal spacing on the top cell of each GDS file.")
    parser.add_argument("files", nargs="+", metavar="GDS", help="GDS file to measure")
    options = parser.parse_args(arguments)
    sys.stdout.reconfigure(line_buffering=True)

    # measure every file first
    broken, failed = [], []
    for path in options.files:
        print(f"reading {path}")
        try:
            layout, cell = load(path)
            if not report(layout, cell):
                broken.append(cell.name)
        except LayoutRuleError as error:
            print(f"layoutrules: error: {error}", file=sys.stderr, flush=True)
            failed.append(str(path))

    if failed:
        print(f"layout rules not measured on {', '.join(failed)}")
        sys.exit(2)
    if broken:
        print(f"layout rules broken in {', '.join(broken)}")
        sys.exit(1)
    print("layout rules hold")


if __name__ == "__main__":
    main()
