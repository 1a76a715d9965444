#!/usr/bin/env python3
"""Measure the SG13G2 rules LU.b and wide-metal spacing on a drawn cell.

Layers and rule forms are those of the kit's KLayout DRC deck (ihp-sg13g2.drc
and its rule decks feol/7_2_latchup.drc, beol/5_16_metal1.drc, 5_17_metaln.drc
and 5_25_topmetal2.drc). LU.b is stricter than the deck, which passes an N+
shape when any part of it is in reach of a tie.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_REACH = 20.0
DISTANCE_STEP = 0.01
CIRCLE_POINTS = 256

# name, layer, space, width, parallel run (um), layer kept out of the wide part
WIDE_SPACE_RULES = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0, None),
    ("M1.f", METAL1, 0.6, 10.0, 10.0, None),
]
for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5)):
    WIDE_SPACE_RULES += [
        (f"M{number}.e", layer, 0.24, 0.39, 1.0, None),
        (f"M{number}.f", layer, 0.6, 10.0, 10.0, None),
    ]
WIDE_SPACE_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0, IND))


class InputError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError("no such file")
    if path.stat().st_size == 0:
        raise InputError("empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"unreadable ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError("no top cell")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise InputError(f"several top cells ({names}), choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} holds no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# latch-up
def grown(layout, ties, reach):
    # The circle's corners lie on the radius, so the grown area stays inside the
    # true reach and a point just inside it can only be flagged, never missed.
    radius = reach / layout.dbu
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    circle = db.Polygon(points)
    pieces = ties.decompose_convex_to_region()
    return pieces.minkowski_sum(circle).merged()


def check_lu_b(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)

    # p-well as the kit derives it
    pwell = db.Region(cell.bbox())
    pwell -= shapes(layout, cell, PWELL_BLOCK)
    pwell -= shapes(layout, cell, NWELL)
    pwell -= digisub - digisub.sized(-to_dbu(layout, 0.001))

    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return [], None

    if ties.is_empty():
        outside = nplus.merged()
        worst = math.inf
    else:
        outside = nplus - grown(layout, ties, LU_B_REACH)
        if outside.is_empty():
            low, high = 0.0, LU_B_REACH
        else:
            box = (nplus + ties).bbox()
            low = LU_B_REACH
            # margin for the circle's corners
            high = 1.01 * math.hypot(box.width(), box.height()) * layout.dbu + DISTANCE_STEP
        while high - low > DISTANCE_STEP:
            middle = (low + high) / 2
            if (nplus - grown(layout, ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        worst = high

    return [piece.bbox() for piece in outside.each()], worst


# wide-metal spacing
def check_wide_space(layout, cell):
    markers = []
    for name, layer, space, width, run, excluded in WIDE_SPACE_RULES:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue

        base = metal - shapes(layout, cell, excluded) if excluded else metal
        half = to_dbu(layout, width / 2)
        wide = base.sized(-half).sized(half)
        if wide.is_empty():
            continue

        pairs = metal.separation_check(
            wide,
            to_dbu(layout, space),
            metrics=db.Region.Euclidian,
            min_projection=to_dbu(layout, run) + 1,
        )
        for pair in pairs.each():
            markers.append((name, pair.distance() * layout.dbu, pair.bbox()))
    return markers


def check_file(path, cell_name):
    label = Path(path).stem
    try:
        layout, cell = load(path, cell_name)
    except InputError as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 2

    status = 0

    lu_b, worst = check_lu_b(layout, cell)
    print(f"{label} lu_b_violations = {len(lu_b)}")
    if worst is None:
        print(f"{label} note: no N+ outside a well")
    else:
        print(f"{label} lu_b_worst_distance_um = {worst:.2f}")
        if math.isinf(worst):
            print(f"{label} note: no substrate tie")
    for box in lu_b:
        print(f"{label} LU.b N+ beyond {LU_B_REACH:g} um of a substrate tie at {place(layout, box)}",
              file=sys.stderr)
    if lu_b:
        status = 1

    wide = check_wide_space(layout, cell)
    print(f"{label} wide_space_violations = {len(wide)}")
    for name, distance, box in wide:
        print(f"{label} {name} space {distance:.3f} um at {place(layout, box)}", file=sys.stderr)
    if wide:
        status = 1

    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on SG13G2 layouts.")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.layouts:
        status = max(status, check_file(path, arguments.cell))
    return status


if __name__ == "__main__":
    sys.exit(main())
