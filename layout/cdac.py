"""The binary-weighted MIM array under its shield, one plate a unit."""

import sys
from collections import defaultdict

import klayout.db as db

from layout.kit import *  # noqa: F401,F403

sys.path.insert(0, str(ROOT / "ip"))

from gen_cdac import COLUMNS, HALF_GROUP, HALF_UNIT_UM, ROWS, SEARCH_GROUPS, TRIM_GROUPS, UNIT_UM  # noqa: E402

# array
PLATE = UNIT_UM + 2 * MIM_ENCLOSURE
PITCH = PLATE + WIDE_SPACE
WIRE = 0.26
WIRE_PITCH = 0.47
PAD = 0.4
BUS = 0.3
BUS_PITCH = 0.6
STUB = 1.0



def trailing_ones(number):
    count = 0
    while number & 1:
        count, number = count + 1, number >> 1
    return count


def placement():
    """{(row, column): group} for the core, rows counted from the bottom."""
    cells = {}
    middle = ROWS // 2

    def pair(row, column, first, second):
        cells[row, column] = first
        cells[ROWS - 1 - row, COLUMNS - 1 - column] = second

    # groups take cells in pairs mirrored through the centre. a pair's index takes
    # checkerboard and row bits in turn at each scale and its trailing ones pick the
    # group, so every group is a lattice spread over the whole core.
    halves = [(name, name) for name, units in SEARCH_GROUPS if units > 1]
    halves.append((*(name for name, units in TRIM_GROUPS if units == 1), HALF_GROUP))
    depth = (middle - 1).bit_length()
    for row in range(middle):
        for column in range(COLUMNS):
            index = column >> depth << 2 * depth
            for bit in range(depth):
                index |= ((row ^ column) >> bit & 1) << 2 * bit
                index |= (row >> bit & 1) << 2 * bit + 1
            pair(row, column, *halves[trailing_ones(index)])

    # middle row: the single search units at the centre, the trim groups outward
    pair(middle, COLUMNS // 2 - 1, *(name for name, units in SEARCH_GROUPS if units == 1))
    trims = [name for name, units in TRIM_GROUPS if units > 1]
    for index in range(COLUMNS // 2 - 1):
        name = trims[trailing_ones(index)]
        pair(middle, COLUMNS // 2 - 2 - index, name, name)
    return cells


def draw(layout):
    cell = layout.create_cell("cdac")
    shapes = {}

    def region(shape):
        return db.Region(shape.to_itype(layout.dbu))

    def draw(layer, shape, purpose=0):
        shapes.setdefault((layer, purpose), db.Region()).insert(region(shape))

    def pin(layer, shape, name):
        draw(layer, shape)
        draw(layer, shape, PIN)
        centre = shape.center()
        cell.shapes(layout.layer(layer, LABEL)).insert(db.DText(name, centre.x, centre.y))

    cells = placement()
    names = [name for name, _ in SEARCH_GROUPS + TRIM_GROUPS] + [HALF_GROUP]
    groups = defaultdict(set)
    for (row, column), name in cells.items():
        groups[column].add(name)
    slots = max(len(here) for here in groups.values())

    bus_y = {name: STUB + (len(names) - 1 - index) * BUS_PITCH for index, name in enumerate(names)}
    shield_bottom = bus_y[names[0]] + BUS / 2 + 0.5

    def x(column):
        return PLATE / 2 + (column + 1) * PITCH

    def y(row):
        return shield_bottom + PLATE / 2 + (row + 1) * PITCH

    top = y(ROWS) + PLATE / 2 + 1.0

    # plates and MIM, one Vmim each. a dummy's Vmim sits at its outer edge, so the
    # top-plate strips can cover the rim of every core plate alike.
    ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
            if (row, column) not in cells]
    outward = UNIT_UM / 2 - MIM_DISTANCE - TOPVIA / 2
    for row, column in list(cells) + ring:
        side = HALF_UNIT_UM if cells.get((row, column)) == HALF_GROUP else UNIT_UM
        draw(METAL5, square(x(column), y(row), PLATE))
        draw(MIM, square(x(column), y(row), side))
        shift_x = outward * ((column == COLUMNS) - (column == -1))
        shift_y = outward * ((row == ROWS) - (row == -1))
        draw(VMIM, square(x(column) + shift_x, y(row) + shift_y, TOPVIA))

    # dummy plates onto the shield
    corner = PLATE / 2 - 0.3
    for row, column in ring:
        draw(VIA4, square(x(column) - corner, y(row) - corner, VIA))

    # bottom-plate wires run on Metal3 under the shield, so that the top plate sees
    # none of them. each plate drops to its wire through a pad in a shield hole that
    # stays under its own rim.
    holes = db.Region()
    wires = {}
    for (row, column), name in sorted(cells.items()):
        slot = sorted(groups[column], key=names.index).index(name)
        wire_x = x(column) + (slot - (slots - 1) / 2) * WIRE_PITCH
        pad_y = y(row) - PLATE / 2 + PAD / 2 + WIDE_SPACE + 0.015
        draw(VIA4, square(wire_x, pad_y, VIA))
        draw(METAL4, square(wire_x, pad_y, PAD))
        draw(VIA3, square(wire_x, pad_y, VIA))
        holes.insert(region(square(wire_x, pad_y, PAD + 2 * WIDE_SPACE)))
        wires[name, wire_x] = max(wires.get((name, wire_x), pad_y), pad_y)
    for (name, wire_x), pad_y in wires.items():
        draw(METAL3, db.DBox(wire_x - WIRE / 2, bus_y[name] - VIA / 2 - ENDCAP, wire_x + WIRE / 2, pad_y + VIA / 2 + ENDCAP))
        draw(VIA2, square(wire_x, bus_y[name], VIA))

    # buses below the array, each with a stub between two columns down to its pin
    for index, name in enumerate(names):
        stub_x = x(index + (COLUMNS - len(names)) // 2) + PITCH / 2
        spots = [wire_x for (wire_name, wire_x) in wires if wire_name == name] + [stub_x]
        draw(METAL2, db.DBox(min(spots) - VIA / 2 - ENDCAP, bus_y[name] - BUS / 2, max(spots) + VIA / 2 + ENDCAP, bus_y[name] + BUS / 2))
        draw(VIA2, square(stub_x, bus_y[name], VIA))
        draw(METAL3, db.DBox(stub_x - WIRE / 2, STUB, stub_x + WIRE / 2, bus_y[name] + VIA / 2 + ENDCAP))
        pin(METAL3, db.DBox(stub_x - WIRE / 2, 0, stub_x + WIRE / 2, STUB), name)

    # shield
    shield = region(db.DBox(x(-1) - PLATE / 2, shield_bottom, x(COLUMNS) + PLATE / 2, top)) - holes
    shapes[METAL4, 0].insert(shield)
    pin(METAL4, db.DBox(x(-1) - PLATE / 2, top - 1.0, x(-1) + PLATE / 2, top), "vss")

    # top plate: a TopMetal1 strip over each column, taken to the edge on TopMetal2.
    # the strips are joined over the middle row because the extra overlap there
    # lands on b1, b0 and trim units, where it moves the weights least.
    half = TOPMETAL / 2
    for column in range(COLUMNS):
        draw(TOPMETAL1, db.DBox(x(column) - half, y(0) - PLATE / 2, x(column) + half, y(ROWS - 1) + PLATE / 2))
    middle_y = y(ROWS // 2)
    draw(TOPMETAL1, db.DBox(x(0) - half, middle_y - half, x(COLUMNS - 1) + half, middle_y + half))
    exit_x = x(COLUMNS // 2 - 1)
    landing = TOPVIA2_SIDE / 2 + TOPVIA2_ENCLOSURE
    draw(TOPMETAL1, square(exit_x, middle_y, 2 * landing))
    draw(TOPVIA2, square(exit_x, middle_y, TOPVIA2_SIDE))
    draw(TOPMETAL2, db.DBox(exit_x - TOPMETAL2_WIDTH / 2, middle_y - landing, exit_x + TOPMETAL2_WIDTH / 2, top))
    pin(TOPMETAL2, db.DBox(exit_x - TOPMETAL2_WIDTH / 2, top - 1.0, exit_x + TOPMETAL2_WIDTH / 2, top), "top")

    # dummy top plates: a TopMetal1 ring over their Vmims, tied to the corner
    # dummy's plate through a TopVia1 on an extension of it
    rim = TOPVIA / 2 + TOPVIA - outward
    inner = db.DBox(x(-1) + rim, y(-1) + rim, x(COLUMNS) - rim, y(ROWS) - rim)
    shapes[TOPMETAL1, 0].insert(region(inner.enlarged(TOPMETAL, TOPMETAL)) - region(inner))
    corner_x, corner_y = x(-1), y(ROWS)
    reach = PLATE / 2 + 1.2
    draw(METAL5, db.DBox(corner_x - reach, corner_y - PLATE / 2, corner_x + PLATE / 2, corner_y + reach))
    tie = square(corner_x - reach + 0.2 + TOPVIA / 2, corner_y + reach - 0.2 - TOPVIA / 2, TOPVIA)
    draw(TOPVIA1, tie)
    draw(TOPMETAL1, db.DBox(tie.left - TOPVIA, inner.top, inner.left, tie.top + TOPVIA))

    for (layer, purpose), merged in shapes.items():
        cell.shapes(layout.layer(layer, purpose)).insert(merged.merged())
    return cell


SHOWN = {(METAL2, 0), (METAL3, 0), (METAL5, 0), (MIM, 0), (TOPMETAL1, 0), (TOPMETAL2, 0)} | {(layer, LABEL) for layer in (METAL3, METAL4, TOPMETAL2)}
