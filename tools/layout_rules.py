#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0
STEP_UM = 0.01
COARSE_SIDES = 32


@dataclass
class SpaceRule:
    label: str
    width_um: float
    run_um: float
    space_um: float


@dataclass
class MetalLayer:
    name: str
    layer: tuple
    window_um: float
    rules: list


def lower_metal(name, layer, width_um, space_um):
    return MetalLayer(name, layer, 2.0, [SpaceRule("wide", width_um, 1.0, space_um),
                                         SpaceRule("extra_wide", 10.0, 10.0, 0.6)])


METALS = [
    lower_metal("metal1", (8, 0), 0.3, 0.22),
    lower_metal("metal2", (10, 0), 0.39, 0.24),
    lower_metal("metal3", (30, 0), 0.39, 0.24),
    lower_metal("metal4", (50, 0), 0.39, 0.24),
    lower_metal("metal5", (67, 0), 0.39, 0.24),
    MetalLayer("topmetal2", (134, 0), 10.0, [SpaceRule("wide", 5.0, 50.0, 5.0)]),
]


class LayoutError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"no cell {cell_name} in {path}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    center = box.center()
    return f"({um(center.x, dbu)}, {um(center.y, dbu)})"


# latch-up tie distance

def snapped(value, outer):
    # the small offsets keep exact values such as 20000.0000001 from moving a dbu out
    size = math.ceil(abs(value) - 1e-6) if outer else math.floor(abs(value) + 1e-6)
    return int(math.copysign(size, value))


def regular_polygon(radius, sides, outer):
    # the outer polygon holds the circle and touches it with its edges, the inner one lies within it
    scale = radius / math.cos(math.pi / sides) if outer else radius
    offset = math.pi / sides if outer else 0.0
    points = []
    for index in range(sides):
        angle = offset + 2 * math.pi * index / sides
        points.append(db.Point(snapped(scale * math.cos(angle), outer), snapped(scale * math.sin(angle), outer)))
    return db.Polygon(points)


def fine_sides(radius):
    # enough corners to keep the outer polygon within half a dbu of the circle
    sides = math.pi / math.acos(radius / (radius + 0.5))
    return max(COARSE_SIDES, 8 * math.ceil(sides / 8))


class TieDistance:
    # The ties are grown by a radius and the N+ left outside is what lies farther away. Growth
    # with the fine outer polygon counts N+ up to 2 dbu beyond the radius as covered, so an
    # exact distance such as 17 um reads 17.00 rather than one step more.

    def __init__(self, nplus, ties):
        self.nplus = nplus
        self.ties = ties

    def grown_near(self, shapes, radius, sides, outer):
        near = self.ties.interacting(shapes.sized(radius))
        return near.minkowski_sum(regular_polygon(radius, sides, outer))

    def coarse(self, candidates, radius):
        return candidates - self.grown_near(candidates, radius, COARSE_SIDES, False)

    def exact(self, rest, radius):
        if rest.is_empty():
            return rest
        return rest - self.grown_near(rest, radius, fine_sides(radius), True)

    def covered(self, candidates, radius):
        # the coarse polygons settle most radii, so only the ties near the rest get the fine one
        rest = self.coarse(candidates, radius)
        if rest.is_empty():
            return True, rest
        if not (rest - self.grown_near(rest, radius + 3, COARSE_SIDES, True)).is_empty():
            return False, rest
        return self.exact(rest, radius).is_empty(), rest

    def largest(self, limit, step, beyond):
        # Bisection over whole steps with the low end never covered and the high end always
        # covered. The candidates hold whatever may still lie beyond the low end, so each step
        # works on less N+ than the one before.
        low, high = 0, limit // step
        candidates = self.nplus
        if not beyond.is_empty():
            low, candidates = high, beyond
            box = self.nplus.bbox() + self.ties.bbox()
            reach = math.ceil(math.hypot(box.width(), box.height()) / step) + 1
            while True:
                high = min(2 * low, reach)
                done, rest = self.covered(candidates, high * step)
                if done:
                    break
                if high >= reach:
                    raise LayoutError("N+ is not covered even by ties grown across the whole layout")
                low, candidates = high, rest
        while high - low > 1:
            middle = (low + high) // 2
            done, rest = self.covered(candidates, middle * step)
            if done:
                high = middle
            else:
                low, candidates = middle, rest
        return high * step


def latchup(layout, cell, passive=False):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    # a cell of capacitors alone is named as such, so that an empty or wrong cell never passes unseen
    if passive:
        if not activ.is_empty():
            raise LayoutError("the cell was named passive but holds Activ")
        return [("rules.lu_b_max_um", "0.00"), ("rules.lu_b_violations", "0")], []
    if activ.is_empty():
        raise LayoutError("no Activ in the cell, so there is nothing to check")

    outside = activ - flat_region(layout, cell, NWELL) - flat_region(layout, cell, GATPOLY)
    psd = flat_region(layout, cell, PSD)
    nplus = outside - psd
    ties = outside & psd

    figures = []
    violations = []
    limit = round(LU_B_UM / dbu)
    step = max(1, round(STEP_UM / dbu))

    if nplus.is_empty():
        largest = "0.00"
        beyond = db.Region()
    elif ties.is_empty():
        # a region is never found interacting with itself, so a copy is taken
        largest = "inf"
        beyond = nplus.dup()
    else:
        distance = TieDistance(nplus, ties)
        beyond = distance.exact(distance.coarse(nplus, limit), limit)
        reach = distance.largest(limit, step, beyond)
        largest = f"{reach * dbu:.2f}"

    pieces = nplus.interacting(beyond)
    for piece in pieces.each():
        part = (beyond & db.Region(piece)).bbox()
        violations.append(f"violation LU.b Activ {ACTIV[0]}/{ACTIV[1]} at {place(part, dbu)} um: "
                          f"N+ over ({um(part.left, dbu)}, {um(part.bottom, dbu)}; "
                          f"{um(part.right, dbu)}, {um(part.top, dbu)}) is more than "
                          f"{LU_B_UM:g} um from a substrate tie")

    figures.append(("rules.lu_b_max_um", largest))
    figures.append(("rules.lu_b_violations", str(pieces.count())))
    return figures, violations


# wide-metal spacing

def wide_parts(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half)


def facing_pairs(metal, wide, window, run):
    # Edges are checked rather than polygons because the polygon check skips notches
    # between a wide line and the rest of its own polygon.
    edges = metal.edges()
    wide_edges = wide.edges() & edges
    return edges.separation_check(wide_edges, window, False, db.Metrics.Projection, None,
                                  run + 1, None, db.ZeroDistanceMode.NeverIncludeZeroDistance)


def merged_markers(pairs):
    # The two lines of a pair that are both wide are reported from either side, and these
    # markers are merged so that one space counts once.
    markers = db.Region()
    for pair in pairs:
        markers.insert(pair.polygon(0))
    polygons = list(markers.merged().each())

    bucket = 10000
    buckets = {}
    for index, polygon in enumerate(polygons):
        box = polygon.bbox()
        for x in range(box.left // bucket, box.right // bucket + 1):
            for y in range(box.bottom // bucket, box.top // bucket + 1):
                buckets.setdefault((x, y), []).append(index)

    gaps = [None] * len(polygons)
    for pair in pairs:
        first, second = pair.first, pair.second
        middle = db.Point((first.p1.x + first.p2.x + second.p1.x + second.p2.x) // 4,
                          (first.p1.y + first.p2.y + second.p1.y + second.p2.y) // 4)
        nearby = buckets.get((middle.x // bucket, middle.y // bucket), [])
        # a skewed pair may round its middle onto the marker outline, so the box is the fallback
        owners = [index for index in nearby if polygons[index].inside(middle)]
        owners = owners or [index for index in nearby if polygons[index].bbox().contains(middle)]
        for index in owners[:1]:
            gaps[index] = pair.distance() if gaps[index] is None else min(gaps[index], pair.distance())
    return [(polygon.bbox(), gap) for polygon, gap in zip(polygons, gaps)]


def spacing(layout, cell, metal_layer):
    dbu = layout.dbu
    metal = flat_region(layout, cell, metal_layer.layer)
    name = metal_layer.name
    window = round(metal_layer.window_um / dbu)
    figures = []
    violations = []

    for rule in metal_layer.rules:
        wide = wide_parts(metal, round(rule.width_um / dbu))
        lines = metal.interacting(wide).count()
        if rule.label != "wide" and lines == 0:
            continue
        figures.append((f"rules.{name}_{rule.label}_lines", str(lines)))
        if lines == 0:
            continue

        pairs = facing_pairs(metal, wide, window, round(rule.run_um / dbu))
        if pairs.is_empty():
            figures.append((f"rules.{name}_{rule.label}_neighbours", "0"))
            continue
        smallest = min(pair.distance() for pair in pairs.each())
        figures.append((f"rules.{name}_{rule.label}_space_um", f"{smallest * dbu:.3f}"))

        space = round(rule.space_um / dbu)
        close = [pair for pair in pairs.each() if pair.distance() < space]
        for box, gap in merged_markers(close):
            measured = f"space {um(gap, dbu)} um" if gap is not None else "space"
            violations.append(f"violation {name} {metal_layer.layer[0]}/{metal_layer.layer[1]} at {place(box, dbu)} um: "
                              f"{measured} beside a line wider than {rule.width_um:g} um "
                              f"over more than {rule.run_um:g} um, {rule.space_um:g} um needed")

    count = len(violations)
    figures.append((f"rules.{name}_wide_space_violations", str(count)))
    return figures, violations


def measure(path, cell_name, passive=False):
    layout, cell = load(path, cell_name)
    if passive and all(flat_region(layout, cell, metal.layer).is_empty() for metal in METALS):
        raise LayoutError("the passive cell holds none of the checked metals")
    figures, violations = latchup(layout, cell, passive)

    total = 0
    for metal_layer in METALS:
        layer_figures, layer_violations = spacing(layout, cell, metal_layer)
        figures += layer_figures
        violations += layer_violations
        total += len(layer_violations)
    figures.append(("rules.wide_space_violations", str(total)))
    return figures, violations


def main(argv):
    passive = argv[3:] == ["--passive"]
    if len(argv) != 3 and not passive:
        print("usage: layout_rules.py GDS CELL [--passive]", file=sys.stderr)
        return 2
    try:
        figures, violations = measure(argv[1], argv[2], passive)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"layout_rules: check failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value}")
    for line in violations:
        print(line)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
