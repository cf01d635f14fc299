#!/usr/bin/env python3

import argparse
import math
import sys

import klayout.db as db

# LAYERS
# GDS numbers of the SG13G2 layer table.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# RULES
LATCHUP_REACH = 20.0  # LU.b, um

# name, layer, wider than (um), run above (um), space (um)
WIDE_METAL = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.00),
]

CIRCLE_POINTS = 256


class InputError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read layout ({str(error).splitlines()[0]})")
    top = layout.cell(top_name)
    if top is None:
        names = " ".join(sorted(cell.name for cell in layout.top_cells()))
        raise InputError(f"{path}: no cell {top_name} (top cells: {names or 'none'})")
    if top.bbox().empty():
        raise InputError(f"{path}: cell {top_name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def microns(layout, value):
    return value * layout.dbu


def where(layout, box):
    center = box.center()
    return f"at ({microns(layout, center.x):.3f}, {microns(layout, center.y):.3f}) um"


# LATCH-UP
def disc(radius):
    # Vertices sit 1 dbu inside the radius, so that the polygon never reaches beyond it.
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(round((radius - 1) * math.cos(angle)), round((radius - 1) * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, top):
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = ((activ & psd) - nwell - region(layout, top, PWELL_BLOCK)).interacting(region(layout, top, CONT))

    # Each edge swept by the disc, with the ties themselves, is every point within reach,
    # also inside a ring whose hole is wider than the reach.
    shape = disc(round(LATCHUP_REACH / layout.dbu))
    reach = db.Region()
    for edge in ties.edges().each():
        reach.insert(shape.minkowski_sum(edge, False))
    reach += ties
    reach.merge()

    violations = []
    for piece in (nplus - reach).each():
        box = piece.bbox()
        violations.append(
            f"LU.b: N+ area {microns(layout, box.width()):.3f} x {microns(layout, box.height()):.3f} um "
            f"{where(layout, box)} lies beyond {LATCHUP_REACH:g} um of a substrate tie"
        )
    return violations, nplus.count(), ties.count()


# WIDE METAL
def intervals_over(pieces, start, direction, length):
    spans = []
    for piece in pieces:
        along = [(point.x - start.x) * direction[0] + (point.y - start.y) * direction[1] for point in piece.each_point_hull()]
        low, high = max(min(along), 0.0), min(max(along), length)
        if high > low:
            spans.append((low, high))
    spans.sort()
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def check_wide(layout, top, rule):
    name, layer, width, run, space = rule
    metal = region(layout, top, layer)
    if metal.is_empty():
        return [], 0

    # Opening by half the width keeps exactly the parts wider than the width.
    half = round(width / layout.dbu / 2)
    wide = metal.sized(-half).sized(half)
    wide.merge()
    depth = space / layout.dbu
    boundary = wide.edges() & metal.edges()

    violations = []
    for edge in boundary.each():
        length = edge.length()
        direction = ((edge.p2.x - edge.p1.x) / length, (edge.p2.y - edge.p1.y) / length)
        # Merged hulls run clockwise, so the outside is on the left of every edge.
        normal = (-direction[1], direction[0])
        offset = db.Vector(round(normal[0] * depth), round(normal[1] * depth))
        band = db.Region(db.Polygon([edge.p1, edge.p2, edge.p2 + offset, edge.p1 + offset]))
        near = metal & band
        if near.is_empty():
            continue
        for low, high in intervals_over(near.each(), edge.p1, direction, length):
            if (high - low) * layout.dbu > run + 1e-9:
                gap = min(
                    abs((point.x - edge.p1.x) * normal[0] + (point.y - edge.p1.y) * normal[1])
                    for piece in near.each()
                    for point in piece.each_point_hull()
                )
                start = edge.p1 + db.Vector(round(direction[0] * low), round(direction[1] * low))
                violations.append(
                    f"{name}: space {gap * layout.dbu:.3f} um over a run of {(high - low) * layout.dbu:.3f} um "
                    f"beside a line wider than {width:g} um, from ({microns(layout, start.x):.3f}, "
                    f"{microns(layout, start.y):.3f}) um, needs {space:g} um"
                )
    return violations, boundary.count()


def main():
    parser = argparse.ArgumentParser(description="Latch-up tie reach and wide-metal spacing of an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    total = 0
    violations, nplus, ties = check_latchup(layout, top)
    for line in violations:
        print(line)
    print(f"LU.b: {len(violations)} violations, {nplus} N+ areas, {ties} substrate ties")
    total += len(violations)

    for rule in WIDE_METAL:
        violations, edges = check_wide(layout, top, rule)
        for line in violations:
            print(line)
        print(f"{rule[0]}: {len(violations)} violations, {edges} wide-line edges")
        total += len(violations)

    print(f"{'FAIL' if total else 'PASS'}: {total} violations in {arguments.top}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
