#!/usr/bin/env python3
# ============================================================================
# rule_check.py   latch-up and wide-metal spacing rules on a GDS
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


# ============================================================================
# Kit layers
# ============================================================================

# GDS layer and datatype, as the layer definitions of the kit's KLayout DRC
# deck give them
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
DIGISUB     = (60, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"


# ============================================================================
# Rules
# ============================================================================

LU_B_DISTANCE_UM = 20.0

# Sides of the polygon that stands in for a circle of reach. Its sides touch
# the circle, so a point reads as reached up to 0.008 % beyond the radius and
# a drawn violation is never a rounding artefact.
CIRCLE_SIDES = 256


@dataclass(frozen=True)
class WideSpaceRule:
    name:     str
    layer:    tuple
    width_um: float
    run_um:   float
    space_um: float
    exclude:  tuple = None


# A line counts as wide where it is strictly wider than width_um, and the
# space applies over a parallel run strictly above run_um. TopMetal2 under
# Ind is not taken as a wide line, as in the kit's TM2.bR.
WIDE_SPACE_RULES = [
    WideSpaceRule("m1_e",   METAL1,     0.30,  1.0, 0.22),
    WideSpaceRule("m1_f",   METAL1,    10.0,  10.0, 0.60),
    WideSpaceRule("m2_e",   METAL2,     0.39,  1.0, 0.24),
    WideSpaceRule("m2_f",   METAL2,    10.0,  10.0, 0.60),
    WideSpaceRule("m3_e",   METAL3,     0.39,  1.0, 0.24),
    WideSpaceRule("m3_f",   METAL3,    10.0,  10.0, 0.60),
    WideSpaceRule("m4_e",   METAL4,     0.39,  1.0, 0.24),
    WideSpaceRule("m4_f",   METAL4,    10.0,  10.0, 0.60),
    WideSpaceRule("m5_e",   METAL5,     0.39,  1.0, 0.24),
    WideSpaceRule("m5_f",   METAL5,    10.0,  10.0, 0.60),
    WideSpaceRule("tm2_br", TOPMETAL2,  5.0,  50.0, 5.00, exclude=IND),
]

RULE_GROUPS = ("lu_b", "wide_space")


class RuleCheckError(Exception):
    pass


# ============================================================================
# Layout access
# ============================================================================

@dataclass
class Design:
    layout: db.Layout
    cell:   db.Cell

    def to_dbu(self, value_um):
        return int(round(value_um / self.layout.dbu))

    def to_um(self, value_dbu):
        return value_dbu * self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(layer[0], layer[1])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))


def load_design(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"no GDS file at {path}")

    # klayout reads several formats and guesses from the content, so a text
    # file could pass as another format; insist on the GDSII header record
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleCheckError(f"cannot open {path}: {error}") from error
    if header != GDS_HEADER:
        raise RuleCheckError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"cannot read {path}: {error}") from error

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleCheckError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleCheckError(f"no cell in {path}")
        if len(tops) > 1:
            names = sorted(top.name for top in tops)
            listed = ", ".join(names[:4]) + (", ..." if len(names) > 4 else "")
            raise RuleCheckError(f"{len(names)} top cells in {path} ({listed}); "
                                 "name one with --top")
        cell = tops[0]

    return Design(layout, cell)


# ============================================================================
# LU.b, N+ area outside an N-well within reach of a substrate tie
# ============================================================================

def circle(radius_dbu):
    # apothem equal to the radius, with one side facing each axis
    corner = radius_dbu / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for index in range(CIRCLE_SIDES):
        angle = (index + 0.5) * 2.0 * math.pi / CIRCLE_SIDES
        points.append((round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return points


def counterclockwise(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    twice_area = sum(x0 * y1 - x1 * y0
                     for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if twice_area < 0:
        points.reverse()
    lowest = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[lowest:] + points[:lowest]


def convex_sum(first, second):
    # Edge merge of two convex counterclockwise outlines, each starting at
    # its lowest point
    first = first + first[:2]
    second = second + second[:2]
    result = []
    i = j = 0
    while i < len(first) - 2 or j < len(second) - 2:
        result.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        cross = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                 - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(result)


def reach(ties, radius_dbu):
    # Region.minkowski_sum takes seconds on a large guard ring, so the ties
    # are cut into convex pieces and each is summed with the circle directly
    disk = counterclockwise(db.Polygon([db.Point(x, y) for x, y in circle(radius_dbu)]))
    pieces = db.Region()
    for shape in ties.decompose_convex().each():
        pieces.insert(convex_sum(counterclockwise(shape.polygon), disk))
    return pieces.merged()


def substrate_regions(design):
    activ = design.region(ACTIV)
    if activ.is_empty():
        raise RuleCheckError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in cell {design.cell.name}, "
                             "so LU.b cannot be measured")

    psd         = design.region(PSD)
    nsd_block   = design.region(NSD_BLOCK)
    nwell       = design.region(NWELL)
    pwell_block = design.region(PWELL_BLOCK)
    digisub     = design.region(DIGISUB)

    # P-well and N+ as the kit derives them. N+ is Activ outside pSD and
    # nSD:block, so the nSD drawing itself plays no part.
    extent      = db.Region(design.cell.bbox())
    digisub_gap = digisub - digisub.sized(-design.to_dbu(0.001))
    pwell       = extent - pwell_block - nwell - digisub_gap
    n_active    = activ - (psd + nsd_block)
    n_plus      = (n_active & pwell).merged()

    # A P+ island without a contact is not tied to anything, so it does not
    # count as a tie here, although the kit's own LU.b counts it.
    ties = ((activ & psd) & pwell).merged().interacting(design.region(CONT))
    return n_plus, ties


def measure_lu_b(design):
    n_plus, ties = substrate_regions(design)
    limit = design.to_dbu(LU_B_DISTANCE_UM)

    if ties.is_empty():
        violations = n_plus
    else:
        violations = (n_plus - reach(ties, limit)).merged()

    figures = {
        "lu_b_n_plus_regions":  n_plus.count(),
        "lu_b_substrate_ties":  ties.count(),
        "lu_b_violations":      violations.count(),
        "lu_b_worst_excess_um": 0.0,
    }
    if violations.is_empty():
        return figures
    if ties.is_empty():
        figures["lu_b_worst_excess_um"] = math.inf
        return figures

    # Bisection on the reach that covers every violating part. The octagon of
    # plain sizing holds the circle, so it safely picks the ties in range.
    box = violations.bbox() + ties.bbox()
    low = limit
    high = limit + int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        nearby = ties.interacting(violations.sized(middle))
        if (violations - reach(nearby, middle)).is_empty():
            high = middle
        else:
            low = middle

    figures["lu_b_worst_excess_um"] = design.to_um(high - limit)
    return figures


# ============================================================================
# Wide-metal spacing
# ============================================================================

def measure_wide_rule(design, rule):
    metal = design.region(rule.layer)
    candidates = metal
    if rule.exclude is not None:
        candidates = metal - design.region(rule.exclude)

    # Opening by half the width keeps the parts of a line wider than width_um
    half_width = design.to_dbu(rule.width_um / 2.0)
    wide = candidates.sized(-half_width).sized(half_width)

    # A check of the metal against its own wide part lets the coincident
    # edges shield each other, which hides two facing wide lines (the kit's
    # deck misses them this way). Wide against narrow and wide against wide
    # are therefore checked apart.
    space = design.to_dbu(rule.space_um)
    run = design.to_dbu(rule.run_um) + 1
    narrow = metal - wide
    pairs = wide.separation_check(
        narrow, space, min_projection=run,
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    pairs += wide.space_check(space, min_projection=run)

    # Both lines of a wide pair report the same gap, so count merged markers
    markers = pairs.polygons().merged()
    worst = max((space - pair.distance() for pair in pairs.each()), default=0)
    return markers.count(), design.to_um(worst)


def measure_wide_space(design, rules=WIDE_SPACE_RULES):
    layers = sorted({rule.layer for rule in rules})
    if all(design.region(layer).is_empty() for layer in layers):
        names = ", ".join(f"{layer[0]}/{layer[1]}" for layer in layers)
        raise RuleCheckError(f"no metal ({names}) in cell {design.cell.name}, "
                             "so the wide-metal spacing cannot be measured")

    figures = {}
    total = 0
    worst = 0.0
    for rule in rules:
        count, shortfall = measure_wide_rule(design, rule)
        figures[f"{rule.name}_violations"] = count
        figures[f"{rule.name}_worst_shortfall_um"] = shortfall
        total += count
        worst = max(worst, shortfall)

    figures["wide_space_violations"] = total
    figures["wide_space_worst_shortfall_um"] = worst
    return figures


# ============================================================================
# Command line
# ============================================================================

def format_figure(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def check(path, top_name=None, groups=RULE_GROUPS):
    design = load_design(path, top_name)
    figures = {}
    if "lu_b" in groups:
        figures.update(measure_lu_b(design))
    if "wide_space" in groups:
        figures.update(measure_wide_space(design))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing of IHP SG13G2 on a GDS.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--rule", action="append", choices=RULE_GROUPS,
                        help="rule to measure, repeatable (default: both)")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when any violation is found")
    arguments = parser.parse_args(argv)

    groups = tuple(arguments.rule) if arguments.rule else RULE_GROUPS
    try:
        figures = check(arguments.gds, arguments.top, groups)
    except RuleCheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    if math.isinf(figures.get("lu_b_worst_excess_um", 0.0)):
        print("rule_check: N+ area outside an N-well and no substrate tie at all", file=sys.stderr)

    violations = figures.get("lu_b_violations", 0) + figures.get("wide_space_violations", 0)
    if arguments.strict and violations > 0:
        print(f"rule_check: {violations:g} violations in {arguments.gds}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
