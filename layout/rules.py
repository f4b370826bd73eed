#!/usr/bin/env python3
# Latch-up and wide-metal rule measurement

import argparse
import math
import os
import sys
import time

import klayout.db as db

# Drawn layers of the kit, as GDS layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Wide-metal rules as (wider than, run above, space) in um
METALS = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

LU_B_UM = 20.0
DISK_VERTICES = 128
BISECTION_DBU = 5


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if not os.access(path, os.R_OK):
        raise RuleError(f"{path}: not readable")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be parsed ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # Inscribe the polygon in the circle, so distances err high by at most 0.03%
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grow(shapes, radius):
    # Build the sum with a disk from edge strips and vertex disks, because
    # Region.minkowski_sum takes seconds on a tie ring with many holes
    edges = shapes.edges()
    strips = edges.extended(0, 0, radius, radius, False)
    circle = disk(radius)
    corners = db.Region([circle.moved(edge.p1.x, edge.p1.y) for edge in edges.each()])
    return shapes + strips + corners


def measure_lu_b(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ drawn, so LU.b has nothing to measure")

    # Derive N+ Activ and contacted ties
    # N+ is Activ outside pSD and nSD:block, and the substrate is everything
    # outside NWell and PWell:block, as in the kit's DRC deck. A tie is P+ Activ
    # in the substrate that overlaps a contact, which the kit's deck does not
    # ask for, so that the bare P+ ring of an npn13G2 counts as no tie.
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    implants = region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK)
    nplus = (activ - implants - wells).merged()
    pplus = activ & region(layout, cell, PSD)
    ties = (pplus - wells).merged().overlapping(region(layout, cell, CONT))
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} contacted substrate ties")
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell, so LU.b has nothing to measure")

    if ties.is_empty():
        print("lu_b_worst_um = no substrate tie")
        print(f"lu_b_violations = {nplus.count()}")
        return False

    def uncovered(distance):
        return nplus - grow(ties, distance)

    # Count the places beyond the limit
    limit = round(LU_B_UM / dbu)
    beyond = uncovered(limit)

    # Bracket and bisect the worst distance
    low, high = 0, limit
    if not beyond.is_empty():
        low, high = limit, 2 * limit
        while not uncovered(high).is_empty():
            low, high = high, 2 * high
    while high - low > BISECTION_DBU:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    print(f"lu_b_worst_um = {high * dbu:.3f}")
    print(f"lu_b_violations = {beyond.count()}")
    return beyond.is_empty()


def wide_spaces(metal, width, run, limit, dbu):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    run = round(run / dbu)
    limit = round(limit / dbu)

    # Measure from the wide part grown by 1 dbu, because a coincident edge of
    # the second input shields every space between two wide lines. The run
    # threshold allows for the 2 dbu this adds, which stays below the 5 nm grid.
    pairs = wide.sized(1).separation_check(metal, limit - 1, False, db.Region.Projection,
                                           None, run + 3, None)
    spaces = [(pair.distance() + 1, pair.normalized().polygon(1)) for pair in pairs.each()]

    # Add notches along the wide part, which the separation skips
    # A marker reaches 1 dbu into the metal on each side, so its overlap with
    # the wide part in dbu squared is the run beside that part in dbu.
    notches = metal.notch_check(limit, False, db.Region.Projection, None, run + 1, None)
    for pair in notches.each():
        marker = pair.normalized().polygon(1)
        if (db.Region(marker) & wide).area() > run:
            spaces.append((pair.distance(), marker))
    return wide, spaces


def measure_wide_space(layout, cell, name, layer, rules):
    dbu = layout.dbu
    key = name.lower()
    metal = region(layout, cell, layer).merged()
    print(f"{name}: {metal.count()} merged polygons")

    # Find the smallest space beside a wide line within twice the largest rule
    width, run, _ = rules[0]
    window = 2 * max(space for _, _, space in rules)
    wide, spaces = wide_spaces(metal, width, run, window, dbu)
    if wide.is_empty():
        print(f"{key}_wide_space_min_um = no wide line")
        print(f"{key}_wide_space_violations = 0")
        return True
    if spaces:
        smallest = min(distance for distance, _ in spaces)
        print(f"{key}_wide_space_min_um = {smallest * dbu:.3f}")
    else:
        print(f"{key}_wide_space_min_um = none within {window:g}")

    # Merge the markers of every rule into places
    markers = db.Region()
    for width, run, space in rules:
        for _, marker in wide_spaces(metal, width, run, space, dbu)[1]:
            markers.insert(marker)
    violations = markers.merged().count()
    print(f"{key}_wide_space_violations = {violations}")
    return violations == 0


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--layers", default="", help="metal layers that must be drawn, such as Metal1,Metal2")
    arguments = parser.parse_args()
    started = time.time()

    try:
        required = [name for name in arguments.layers.split(",") if name]
        unknown = [name for name in required if name not in METALS]
        if unknown:
            raise RuleError(f"unknown layer {', '.join(unknown)} (known: {', '.join(METALS)})")

        print(f"reading {arguments.gds}")
        layout, cell = load(arguments.gds, arguments.cell)
        print(f"top cell {cell.name}, bounding box {cell.dbbox()}")

        # Refuse required layers without shapes before measuring anything
        for name in required:
            if region(layout, cell, METALS[name][0]).is_empty():
                raise RuleError(f"{name} is named in --layers but has no shapes in {cell.name}")

        passed = measure_lu_b(layout, cell)
        for name, (layer, rules) in METALS.items():
            if region(layout, cell, layer).is_empty():
                print(f"{name}: not drawn, not measured")
                continue
            passed = measure_wide_space(layout, cell, name, layer, rules) and passed
    except RuleError as error:
        print(f"error: {error}")
        print("RULES FAIL")
        return 2

    print(f"measured in {time.time() - started:.1f} s")
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
