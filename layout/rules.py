import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db

# RULE VALUES (um)
TIE_REACH = 20.0  # LU.b

WIDE_RULES = [  # rule, layer, wider than, run above, least space
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The disc is a 256-gon on the grid, so at 20 um the reach is within 2 nm of
# a true circle and mostly short of it, which errs toward a violation.
DISC_POINTS = 256
WORST_STEP = 0.002  # um, resolution of the largest tie distance

FRONT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Cont"]
METAL_LAYERS = list(dict.fromkeys(layer for _, layer, *_ in WIDE_RULES))
LAYERS = FRONT_LAYERS + METAL_LAYERS + ["IND"]


class RuleError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    violations: int
    worst: float | None = None  # um, tie distance for LU.b, space otherwise
    where: db.DPoint | None = None
    note: str = ""


# KIT LAYER MAP
# PDK is left unread on purpose, because a login shell can name another kit
# there while the rules below hold for SG13G2 alone.
def layer_map_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def kit_layers(path=None):
    path = path or layer_map_file()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit layer map {path}: {error}")

    found = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", entry.findtext("source") or "")
        if match:
            found[name.removesuffix(".drawing")] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise RuleError(f"the kit layer map {path} lacks {', '.join(missing)}")
    return {name: found[name] for name in LAYERS}


# LAYOUT
def read_top(path, top=None):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{path} has several top cells ({names}), so --top is needed")
        cell = tops[0]
    return layout, cell


def drawn(layout, cell, layers):
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*layers[name])
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    if all(regions[name].is_empty() for name in ["Activ"] + METAL_LAYERS):
        raise RuleError(f"cell {cell.name} has no Activ and no metal, so nothing can be measured")
    return regions


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def centre(layout, box):
    return box.center().to_dtype(layout.dbu)


# LU.B
def disc(radius):
    step = 2 * math.pi / DISC_POINTS
    return [(round(radius * math.cos(index * step)), round(radius * math.sin(index * step)))
            for index in range(DISC_POINTS)]


def counterclockwise(points):
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    points = points if area > 0 else points[::-1]
    start = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    # Edges of two convex polygons merged by angle. KLayout's own
    # minkowski_sum takes about nine times as long on a box and a disc.
    first, second = counterclockwise(first), counterclockwise(second)
    first, second = first + first[:2], second + second[:2]
    i = j = 0
    points = []
    while i < len(first) - 2 or j < len(second) - 2:
        points.append((first[i][0] + second[j][0], first[i][1] + second[j][1]))
        a = (first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1])
        b = (second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1])
        cross = a[0] * b[1] - a[1] * b[0]
        if cross >= 0 and i < len(first) - 2:
            i += 1
        if cross <= 0 and j < len(second) - 2:
            j += 1
    return points


def reach(pieces, radius):
    circle = disc(radius)
    grown = db.Region()
    for piece in pieces:
        grown.insert(db.Polygon([db.Point(x, y) for x, y in convex_sum(piece, circle)]))
    return grown.merged()


def lu_b(layout, regions):
    # Derived as in the kit's latch-up deck. The substrate is everything
    # outside NWell and PWell.block, N+ is Activ without pSD or nSD.block.
    # A tie must also carry a contact here, which the kit's deck does not ask.
    wells = regions["NWell"] + regions["PWell.block"]
    n_plus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - wells).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - wells).merged().interacting(regions["Cont"])

    if n_plus.is_empty():
        return Finding("LU.b", 0, note="no N+ area outside NWell")
    if ties.is_empty():
        first = next(n_plus.each())
        return Finding("LU.b", n_plus.count(), where=centre(layout, first.bbox()), note="no substrate tie")

    # Convex pieces keep the holes of a tie ring out of the growth
    pieces = [[(point.x, point.y) for point in piece.each_point_hull()] for piece in ties.decompose_convex()]

    rule = to_dbu(layout, TIE_REACH)
    within = reach(pieces, rule)
    violations = n_plus.not_inside(within).count()

    # Largest tie distance by bisection, keeping what is left just short of it
    extent = n_plus.bbox() + ties.bbox()
    near, far, left = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1, n_plus
    outside = n_plus - within
    if outside.is_empty():
        far = rule
    else:
        near, left = rule, outside
    while far - near > to_dbu(layout, WORST_STEP):
        middle = (near + far) // 2
        remainder = n_plus - reach(pieces, middle)
        if remainder.is_empty():
            far = middle
        else:
            near, left = middle, remainder
    spot = max(left.each(), key=lambda part: part.area())
    return Finding("LU.b", violations, far * layout.dbu, centre(layout, spot.bbox()))


# WIDE METAL
def wide_space(layout, regions, rule, layer, width, run, space):
    metal = regions[layer]
    source = metal - regions["IND"] if layer == "TopMetal2" else metal

    # As in the kit's metal decks, the wide part is the layer opened by half
    # the width, and the layer is checked against it over a run above the limit.
    half = to_dbu(layout, width / 2)
    wide = source.sized(-half).sized(half)

    # Shielding is off because a wide neighbour's own edge lies on its wide
    # part and would hide the pair. Each such pair then comes in both
    # directions, so the markers are merged before counting.
    pairs = metal.separation_check(
        wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
        to_dbu(layout, run) + 1, None, False)
    if pairs.is_empty():
        return Finding(rule, 0)

    markers = db.Region([pair.polygon(0) for pair in pairs.each()]).merged()
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    return Finding(rule, markers.count(), worst.distance() * layout.dbu, centre(layout, worst.bbox()))


# CHECK
def check(path, top=None, layers=None):
    layers = layers or kit_layers()
    layout, cell = read_top(path, top)
    regions = drawn(layout, cell, layers)

    findings = [lu_b(layout, regions)]
    for rule in WIDE_RULES:
        findings.append(wide_space(layout, regions, *rule))
    return findings


def describe(finding):
    count = f"{finding.violations} violation{'' if finding.violations == 1 else 's'}"
    place = f" at ({finding.where.x:.3f}, {finding.where.y:.3f}) um" if finding.where else ""
    if finding.note:
        detail = f", {finding.note}{place}"
    elif finding.worst is None:
        detail = ""
    elif finding.rule == "LU.b":
        detail = f", largest tie distance {finding.worst:.3f} um{place}"
    else:
        detail = f", least space {finding.worst:.3f} um{place}"
    return f"{finding.rule:<7} {count}{detail}"


def figures(findings):
    tie = findings[0]
    result = {"lu_b_violations": tie.violations}
    if tie.worst is not None:
        result["lu_b_worst_um"] = round(tie.worst, 3)
    result["wide_metal_violations"] = sum(finding.violations for finding in findings[1:])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m layout.rules", description="LU.b tie reach and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    options = parser.parse_args(argv)

    try:
        findings = check(options.gds, options.top)
    except RuleError as error:
        print(f"layout.rules: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(describe(finding))
    for name, value in figures(findings).items():
        print(f"{name} = {value}")
    return 1 if any(finding.violations for finding in findings) else 0


if __name__ == "__main__":
    sys.exit(main())
