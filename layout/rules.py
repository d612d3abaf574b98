#!/usr/bin/env python3
"""Latch-up and wide-line spacing rules"""

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as db

# Take the layers as the kit's rule decks derive them. N+ is Activ outside pSD and nSD.block in the
# p-well, which is the cell's extent less NWell, PWell.block and the rim of DigiSub, and a
# substrate tie is Activ under pSD in the p-well.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0

# Wide-line rules: name, layer, line wider than, run above, space at least (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# Round the halo's vertices outward so that it always covers the full 20 um. It then reaches at
# most two database units further (2 nm), below the kit's 5 nm grid.
CIRCLE_STEPS = 512


class CheckError(Exception):
    pass


def report(message):
    print(f"rules: {message}", flush=True)


def point_text(x, y):
    return f"({x:.3f}, {y:.3f}) um"


# Case files

def read_case(path):
    shapes = []
    top = None
    text = Path(path).read_text()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "top" and len(words) == 2:
            top = words[1]
            continue
        if len(words) != 5 or words[0] not in LAYERS:
            raise ValueError(f"{path}:{number}: expected 'LAYER X1 Y1 X2 Y2' in um, got '{raw}'")
        try:
            x1, y1, x2, y2 = (float(word) for word in words[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: coordinates must be numbers, got '{raw}'") from None
        if x1 == x2 or y1 == y2:
            raise ValueError(f"{path}:{number}: empty rectangle '{raw}'")
        shapes.append((words[0], x1, y1, x2, y2))
    if top is None:
        raise ValueError(f"{path}: no 'top CELL' line")
    if not shapes:
        raise ValueError(f"{path}: no rectangles")
    return top, shapes


def write_case_gds(case_path, gds_path, reverse=False):
    top, shapes = read_case(case_path)
    if reverse:
        shapes = shapes[::-1]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    layout.write(str(gds_path))
    return top


# Layout loading

def load(gds_path, top_name):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no such file: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"can't read {gds_path}: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell '{top_name}' in {gds_path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{gds_path} has {len(tops)} top cells, give one with --top")
        top = tops[0]
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


# LU.b

def circle(radius):
    outer = radius / math.cos(math.pi / CIRCLE_STEPS)
    points = []
    for k in range(CIRCLE_STEPS):
        angle = 2 * math.pi * k / CIRCLE_STEPS
        x, y = outer * math.cos(angle), outer * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x) - 1e-9), x),
                               math.copysign(math.ceil(abs(y) - 1e-9), y)))
    return db.Polygon(points)


def near_ties(area, ties, radius):
    box = area.bbox().enlarged(radius + 2, radius + 2)
    return ties & db.Region(box)


def beyond(area, ties, radius):
    near = near_ties(area, ties, radius)
    if near.is_empty():
        return area.dup()
    return area - near.minkowski_sum(circle(radius)).merged()


def distance_to(point, ties):
    best = math.inf
    for polygon in ties.each():
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, edge.euclidian_distance(point))
    return best


def worst_tie_distance(area, ties, radius, limit):
    # Bracket the farthest point by doubling the halo, then halve down to one database unit
    low, high = radius, radius
    while True:
        high = min(2 * high, limit)
        if beyond(area, ties, high).is_empty():
            break
        if high == limit:
            return None, area.bbox().center()
        low = high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # Measure the corners and centres of what is left exactly, keep the farthest, then lowest x, y
    near = near_ties(area, ties, high + 2)
    points = []
    for piece in beyond(area, ties, low).each():
        points += [piece.bbox().center()] + list(piece.each_point_hull())
    distance, place = min(((distance_to(point, near), point) for point in points),
                          key=lambda c: (-c[0], c[1].x, c[1].y))
    return distance, place


def check_lu_b(regions, extent, dbu):
    outside = db.Region(extent)
    digisub = regions["DigiSub"]
    rim = digisub - digisub.sized(-1)
    pwell = outside - regions["NWell"] - regions["PWell.block"] - rim

    activ = regions["Activ"]
    nplus = ((activ - regions["pSD"] - regions["nSD.block"]) & pwell).merged()
    ties = ((activ & regions["pSD"]) & pwell).merged()
    report(f"LU.b: {nplus.count()} N+ areas outside n-well, {ties.count()} substrate ties")

    radius = round(LU_B_DISTANCE / dbu)
    limit = 2 * max(extent.width(), extent.height()) + 2 * radius
    far = beyond(nplus, ties, radius)
    violations = []
    for polygon in nplus.interacting(far).each():
        area = db.Region(polygon)
        if ties.is_empty():
            distance, place = None, polygon.bbox().center()
        else:
            distance, place = worst_tie_distance(area, ties, radius, limit)
        violations.append((distance, place))

    violations.sort(key=lambda v: (-(v[0] if v[0] is not None else math.inf), v[1].x, v[1].y))
    lines = []
    for distance, place in violations:
        where = point_text(place.x * dbu, place.y * dbu)
        if distance is None:
            lines.append(f"LU.b  N+ at {where} has no substrate tie in reach")
        else:
            lines.append(f"LU.b  N+ at {where} is {distance * dbu:.3f} um from the nearest "
                         f"substrate tie (max {LU_B_DISTANCE:.3f} um)")
    return lines


# Wide-line spacing

def check_wide_rule(metal, rule, dbu):
    name, layer, width, run, space = rule
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Check without shielding, because a wide line's own edges otherwise shield it from a wide
    # neighbour and the pair is never reported
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection, None,
                                   round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return []

    # Group edge pairs by their merged gap, keep the narrowest of each
    gaps = list(pairs.polygons().merged().each())
    worst = {}
    for pair in pairs.each():
        first, second = pair.first, pair.second
        mid = db.Point((first.p1.x + first.p2.x + second.p1.x + second.p2.x) // 4,
                       (first.p1.y + first.p2.y + second.p1.y + second.p2.y) // 4)
        inside = [i for i, gap in enumerate(gaps) if gap.inside(mid)]
        owner = inside[0] if inside else (mid.x, mid.y)
        key = (pair.distance(), mid.x, mid.y)
        if owner not in worst or key < worst[owner]:
            worst[owner] = key

    lines = []
    for distance, x, y in sorted(worst.values()):
        lines.append(f"{name}  {layer} space {distance * dbu:.3f} um < {space:.3f} um beside a "
                     f"line wider than {width:.3f} um at {point_text(x * dbu, y * dbu)}")
    return lines


def check_wide_spacing(regions, dbu):
    lines = []
    for rule in WIDE_RULES:
        metal = regions[rule[1]]
        if metal.is_empty():
            continue
        found = check_wide_rule(metal, rule, dbu)
        report(f"{rule[0]}: {len(found)} violations on {rule[1]}")
        lines += found
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # Load and flatten the layers
    try:
        report(f"reading {args.gds}")
        layout, top = load(args.gds, args.top)
        regions = flat_regions(layout, top)
        needed = ["Activ"] + [rule[1] for rule in WIDE_RULES]
        if all(regions[name].is_empty() for name in needed):
            raise CheckError(f"cell '{top.name}' has none of the layers "
                             f"{', '.join(dict.fromkeys(needed))}")
    except CheckError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    extent = top.bbox()
    report(f"top cell {top.name}, extent {extent.width() * dbu:.3f} x {extent.height() * dbu:.3f} um")

    # Run both rules
    lu_lines = check_lu_b(regions, extent, dbu) if not regions["Activ"].is_empty() else []
    if regions["Activ"].is_empty():
        report("LU.b: no Activ in the cell")
    wide_lines = check_wide_spacing(regions, dbu)

    # Print the figures and each violation's worst place
    for line in lu_lines + wide_lines:
        print(line)
    print(f"lu_b_violations = {len(lu_lines)}")
    print(f"wide_spacing_violations = {len(wide_lines)}")
    report(f"done in {time.monotonic() - start:.2f} s")
    return 0 if not lu_lines and not wide_lines else 1


if __name__ == "__main__":
    sys.exit(main())
