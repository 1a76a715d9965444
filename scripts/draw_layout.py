#!/usr/bin/env python3
"""Draw the hard cells of LEAPS as GDS, one file a cell, from their schematic sizes."""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))

from gen_cdac import COLUMNS, HALF_GROUP, HALF_UNIT_UM, ROWS, SEARCH_GROUPS, TRIM_GROUPS, UNIT_UM  # noqa: E402

# SG13G2 layers, from the kit's sg13g2.lyp
ACTIV = 1
GATPOLY = 5
CONT = 6
METAL1 = 8
VIA1 = 19
PSD = 14
NWELL = 31
THICK_OXIDE = 44
METAL2 = 10
VIA2 = 29
METAL3 = 30
VIA3 = 49
METAL4 = 50
VIA4 = 66
METAL5 = 67
MIM = 36
VMIM = 129
TOPVIA1 = 125
TOPMETAL1 = 126
TOPVIA2 = 133
TOPMETAL2 = 134
PIN, LABEL = 2, 25

# SG13G2 rules, in um
MIM_ENCLOSURE = 0.6
MIM_DISTANCE = 0.36
VIA = 0.19
ENDCAP = 0.05
WIDE_SPACE = 0.24
TOPVIA = 0.42
TOPMETAL = 1.64
TOPVIA2_SIDE = 0.9
TOPVIA2_ENCLOSURE = 0.5
TOPMETAL2_WIDTH = 2.0

# array
PLATE = UNIT_UM + 2 * MIM_ENCLOSURE
PITCH = PLATE + WIDE_SPACE
WIRE = 0.26
WIRE_PITCH = 0.47
PAD = 0.4
BUS = 0.3
BUS_PITCH = 0.6
STUB = 1.0


def square(x, y, side):
    return db.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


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


def cdac(layout):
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


# refsw: the boosted reference switch and its pump

KIT_PCELLS = "ihp-sg13g2/libs.tech/klayout/python"
SCHEMATIC = ROOT / "ip" / "refsw.spice"
TERMINALS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "sg13_lv_nmos": 4, "cap_cmim": 2}
PCELL = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "sg13_lv_nmos": "nmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}

# metal stack, lowest first: vias, via sides and the least pad on each metal
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
VIA_SIDES = [VIA, VIA, VIA, VIA, TOPVIA, TOPVIA2_SIDE]
VIA_PITCHES = [0.41, 0.48, 0.48, 0.48, 0.84, 1.96]
PAD_SIDES = [0.4, 0.4, 0.4, 0.4, 0.62, 1.9, TOPMETAL2_WIDTH]
# the PCells' substrate, heat and text markers stay out of the drawing
KIT_LAYERS_DROPPED = {40, 51, 52, 63}

# rows, in um from the edge of active area on the rail side
RAIL = -1.2
RAIL_WIDTH = 0.6
TAP = 0.36
CONTACT = 0.16
CONTACT_PITCH = 0.36
GATE_OFFSET = 0.47
GAP = 0.6
# the thin-oxide MOS cap keeps clear of the thick oxide around its neighbours
LOW_VOLTAGE_GAP = 2.0
CAP_GAP = 1.1
WELL_SPACE = 1.8
TRACK_PITCH = 0.5
LINE = 0.2


def value(text):
    number = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not number:
        raise ValueError(f"cannot read the value {text!r}")
    return float(number.group(1)) * SUFFIX[number.group(2)]


def read_devices(path, name):
    """Ports and devices of one subcircuit, each device as (instance, nodes, model, {w, l in um; ng})."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model not in TERMINALS or len(nodes) != TERMINALS[model]:
                raise ValueError(f"{words[0]}: no drawing for {model} with {len(nodes)} terminals")
            sizes = {key: value(number) for key, number in (word.split("=") for word in words if "=" in word)}
            sizes = {key: round(number / 1e-6, 4) if key in ("w", "l") else number for key, number in sizes.items()}
            devices.append((words[0].lower(), nodes, model, sizes))
    if not devices:
        raise ValueError(f"no devices of {name} in {path}")
    return ports, devices


class Pen:
    """Boxes in um into one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top, purpose=0):
        self.cell.shapes(self.layout.layer(layer, purpose)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack(self, x, y, low, high):
        """Vias and pads from metal `low` up to metal `high` (indices in METALS)."""
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, PAD_SIDES[level])
            if level < high:
                self.square(VIAS[level], x, y, VIA_SIDES[level])

    def array(self, level, box):
        """As many vias above metal `level` as fit in box, the metals enclosing them."""
        side, pitch = VIA_SIDES[level], VIA_PITCHES[level]
        margin = 0.5 if level >= 4 else 0.1
        columns = max(1, int((box.width() - 2 * margin - side) / pitch) + 1)
        rows = max(1, int((box.height() - 2 * margin - side) / pitch) + 1)
        left = box.center().x - (columns - 1) * pitch / 2
        bottom = box.center().y - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.square(VIAS[level], left + column * pitch, bottom + row * pitch, side)

    def contacts(self, box):
        """A row or column of contacts along the long side of box."""
        horizontal = box.width() >= box.height()
        length = box.width() if horizontal else box.height()
        count = max(1, int((length - 0.14 - CONTACT) / CONTACT_PITCH) + 1)
        start = -(count - 1) * CONTACT_PITCH / 2
        for index in range(count):
            shift = start + index * CONTACT_PITCH
            x = box.center().x + (shift if horizontal else 0)
            y = box.center().y + (0 if horizontal else shift)
            self.square(CONT, x, y, CONTACT)

    def label(self, layer, box, name):
        self.box(layer, box.left, box.bottom, box.right, box.top, PIN)
        self.cell.shapes(self.layout.layer(layer, LABEL)).insert(db.DText(name, box.center().x, box.center().y))


class Kit:
    """The kit's PCells, placed flat into a cell."""

    def __init__(self, layout):
        folder = Path(os.environ["PDK_ROOT"]) / KIT_PCELLS
        for path in (folder / "pycell4klayout-api" / "source" / "python", folder):
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        # the kit's library writes its preprocessed modules under one fixed
        # name in the temporary folder and removes them after import, so two
        # builds at once remove each other's files: give each its own folder
        previous = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="leaps-pycells-")
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = previous
        self.layout, self.variants = layout, {}

    def place(self, cell, name, trans=db.DTrans(), **parameters):
        """Insert a PCell, and return its shapes in the cell's frame as {layer: Region}."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", {k: f"{v:g}u" if k in "wl" else str(v) for k, v in parameters.items()})
            self.variants[key] = variant
        variant = self.variants[key]
        shapes = {}
        dbu = db.CplxTrans(self.layout.dbu)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            region = db.Region(variant.begin_shapes_rec(index))
            if region.is_empty() or info.datatype != 0 or info.layer in KIT_LAYERS_DROPPED:
                continue
            region.transform(dbu.inverted() * db.DCplxTrans(trans) * dbu)
            cell.shapes(index).insert(region)
            shapes[info.layer] = region
        return shapes


def boxes(region, layout):
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()), key=lambda box: box.left)


class Part:
    """A device with its own wiring, drawn rail side down at the origin."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.pen = Pen(layout, self.cell)
        self.terminals = []
        self.thick = False
        self.low_voltage = False
        self.margin = GAP

    def extent(self):
        """Bounding box of the conductors; wells, implants and oxide merge with the neighbours'."""
        box = db.DBox()
        for layer in (ACTIV, GATPOLY) + tuple(METALS):
            box += self.cell.dbbox_per_layer(self.cell.layout().layer(layer, 0))
        return box


def mos_part(layout, kit, name, nodes, model, sizes, rail):
    drain, gate, source, _ = nodes
    part = Part(layout, name)
    pen = part.pen
    fingers = int(sizes.get("ng", 1))
    shapes = kit.place(part.cell, PCELL[model], w=sizes["w"], l=sizes["l"], ng=fingers)
    stripes = boxes(shapes[METAL1], layout)
    polys = boxes(shapes[GATPOLY], layout)
    top = shapes[ACTIV].bbox().to_dtype(layout.dbu).top

    # gate: poly bar over the finger ends, contact beside the first stripe
    gate_x = stripes[0].center().x - GATE_OFFSET
    gate_y = top + 0.23
    pen.box(GATPOLY, gate_x - 0.15, top + 0.08, polys[-1].right, top + 0.38)
    pen.square(CONT, gate_x, gate_y, CONTACT)
    pen.box(METAL1, gate_x - 0.15, gate_y - 0.2, gate_x + 0.15, gate_y + 0.2)
    pen.square(VIA1, gate_x, gate_y, VIA)
    part.terminals.append((gate, gate_x, gate_y))

    # sources and drains, outer stripes first
    for index, stripe in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        x = stripe.center().x
        if net == rail:
            pen.box(METAL1, x - 0.08, RAIL + RAIL_WIDTH / 2 - 0.05, x + 0.08, stripe.bottom + 0.05)
        else:
            pen.box(METAL1, x - 0.105, stripe.top - 0.45, x + 0.105, stripe.top)
            pen.square(VIA1, x, stripe.top - 0.2, VIA)
            part.terminals.append((net, x, stripe.top - 0.2))
    part.thick = model.startswith("sg13_hv")
    part.low_voltage = not part.thick
    if part.low_voltage:
        part.margin = LOW_VOLTAGE_GAP
    return part


def cap_part(layout, kit, name, nodes, sizes, rail):
    plus, minus = nodes
    part = Part(layout, name)
    pen = part.pen
    width, length = sizes["w"], sizes["l"]
    kit.place(part.cell, "cmim", db.DTrans(MIM_ENCLOSURE, MIM_ENCLOSURE), w=width, l=length)
    plate = width + 2 * MIM_ENCLOSURE
    centre_y = MIM_ENCLOSURE + length / 2

    # top plate: TopMetal1 over the whole MIM and out to a stack beside the
    # plate. an edge of TopMetal1 must not come within 0.6 um of the MIM (MIM.e).
    island = plate + 0.6 + PAD_SIDES[4] / 2
    pen.box(TOPMETAL1, 0, 0, island + PAD_SIDES[5] / 2, length + 2 * MIM_ENCLOSURE)
    for net, x, y, high in ((plus, island, centre_y, 5), (minus, 0.35, 0.35, 4)):
        if net == rail:
            pen.stack(x, y, 0, high)
            pen.box(METAL1, x - 0.1, RAIL, x + 0.1, y)
        else:
            pen.stack(x, y, 1, high)
            part.terminals.append((net, x, y))
    part.margin = GAP + CAP_GAP
    return part


def tap_part(layout, name, net):
    part = Part(layout, name)
    part.pen.box(METAL1, -0.1, RAIL, 0.1, 0.4)
    part.pen.stack(0, 0.2, 0, 1)
    part.terminals.append((net, 0, 0.2))
    return part


def tap_strip(pen, box, implant):
    """A substrate or well tie under a Metal1 rail."""
    pen.box(ACTIV, box.left, box.bottom, box.right, box.top)
    pen.contacts(box)
    if implant:
        pen.box(PSD, box.left - 0.03, box.bottom - 0.03, box.right + 0.03, box.top + 0.03)


def tap_well(rail):
    """The n-well over the tie under a rail."""
    return rail.enlarged(0.24 - 0.1, 0.24 - (RAIL_WIDTH - TAP) / 2)


def nwell_box(cell, parts, layout):
    names = {part.cell.name for part in parts}
    box = db.DBox()
    for instance in cell.each_inst():
        if instance.cell.name in names:
            box += instance.dbbox_per_layer(layout.layer(NWELL, 0))
    return box


def place_row(pen, parts, left, base, mirror):
    """Parts side by side over a tied rail, rail toward -y (or +y when mirrored); returns the terminals and the rail."""
    flip = db.DTrans.M0 if mirror else db.DTrans.R0
    sign = -1 if mirror else 1
    terminals, thick, x = [], db.Region(), left
    for part in parts:
        extent = part.extent()
        trans = db.DTrans(flip, x - extent.left, base)
        pen.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        for net, tx, ty in part.terminals:
            point = trans * db.DPoint(tx, ty)
            terminals.append((net, point.x, point.y, "above" if mirror else "below"))
        if part.thick:
            thick.insert((trans * extent).enlarged(0.4, 0.4).to_itype(pen.layout.dbu))
        x += extent.width() + part.margin
    right = x - parts[-1].margin
    rail = db.DBox(left - 0.5, base + sign * (RAIL - RAIL_WIDTH / 2), right + 0.3, base + sign * (RAIL + RAIL_WIDTH / 2))
    pen.box(METAL1, rail.left, rail.bottom, rail.right, rail.top)
    tap_strip(pen, db.DBox(rail.left + 0.1, base + sign * RAIL - TAP / 2, rail.right - 0.1, base + sign * RAIL + TAP / 2), not mirror)
    # thick oxide over the HV devices, kept off the tie under the rail
    grow = int(0.5 / pen.layout.dbu)
    band = db.DBox(left - 5, base - sign * 0.62, right + 5, base + sign * 100).to_itype(pen.layout.dbu)
    pen.cell.shapes(pen.layout.layer(THICK_OXIDE, 0)).insert(thick.merged().sized(grow).sized(-grow) & db.Region(band))
    return terminals, rail


def switch(pen, kit, sizes, origin):
    """M1 with sources down to a wide bar and drains up to the top-plate landing."""
    shapes = kit.place(pen.cell, "pmosHV", db.DTrans(origin), w=sizes["w"], l=sizes["l"], ng=int(sizes.get("ng", 1)))
    active = shapes[ACTIV].bbox().to_dtype(pen.layout.dbu)
    polys = boxes(shapes[GATPOLY], pen.layout)
    source_bar = db.DBox(active.left - 0.3, active.bottom - 2.3, active.right, active.bottom - 0.9)
    drain_bar = db.DBox(active.left - 0.3, active.top + 0.5, active.right + 0.3, active.top + 3.0)
    for index, stripe in enumerate(boxes(shapes[METAL1], pen.layout)):
        x = stripe.center().x
        pen.box(METAL1, x - 0.105, active.bottom, x + 0.105, active.top)
        for row in range(int((active.height() - 0.4) / VIA_PITCHES[0]) + 1):
            pen.square(VIA1, x, active.bottom + 0.2 + row * VIA_PITCHES[0], VIA)
        if index % 2 == 0:
            pen.box(METAL2, x - 0.13, source_bar.bottom, x + 0.13, active.top)
        else:
            pen.box(METAL2, x - 0.13, active.bottom, x + 0.13, drain_bar.top)
    pen.box(METAL2, drain_bar.left, drain_bar.bottom, drain_bar.right, drain_bar.top)
    for level in (1, 2, 3):
        pen.box(METALS[level + 1], drain_bar.left, drain_bar.bottom, drain_bar.right, drain_bar.top)
        pen.array(level, drain_bar)

    # gate bar under the fingers, out past the last source
    gate_y = active.bottom - 0.4
    gate_end = active.right + 0.5
    pen.box(GATPOLY, polys[0].left, active.bottom - 0.55, polys[-1].right, active.bottom - 0.08)
    for poly in polys:
        pen.square(CONT, poly.center().x, gate_y, CONTACT)
    pen.box(METAL1, polys[0].left, gate_y - 0.2, gate_end + 0.15, gate_y + 0.2)
    pen.square(VIA1, gate_end, gate_y, VIA)
    return active, source_bar, drain_bar, db.DPoint(gate_end, gate_y)


def route(pen, terminals, bottom, stack_y, pins):
    """A Metal3 track for each net between the rows. Terminals below reach it on
    Metal2, those above on Metal4; the nets in `pins` run on to the left edge."""
    spans = defaultdict(list)
    for net, x, *_ in terminals:
        spans[net].append(x)
    lonely = [net for net, places in spans.items() if len(places) < 2 and net not in pins]
    if lonely:
        raise ValueError(f"nets with one terminal: {', '.join(sorted(lonely))}")
    order = sorted(spans, key=lambda net: min(spans[net]))
    track_y = {net: bottom + 0.3 + index * TRACK_PITCH for index, net in enumerate(order)}
    for net, x, y, side in terminals:
        level_y = track_y[net]
        if side == "below":
            pen.box(METAL2, x - LINE / 2, y - 0.145, x + LINE / 2, level_y + 0.145)
            pen.square(VIA2, x, level_y, VIA)
            continue
        if side == "above":
            pen.box(METAL2, x - LINE / 2, stack_y - 0.145, x + LINE / 2, y + 0.145)
            pen.square(VIA2, x, stack_y, VIA)
            pen.box(METAL3, x - LINE / 2, stack_y - 0.36, x + LINE / 2, stack_y + 0.36)
            pen.square(VIA3, x, stack_y, VIA)
            y = stack_y
        pen.box(METAL4, x - LINE / 2, level_y - 0.145, x + LINE / 2, y + 0.145)
        pen.square(VIA3, x, level_y, VIA)
    for net in order:
        left = 0.0 if net in pins else min(spans[net]) - 0.15
        pen.box(METAL3, left, track_y[net] - LINE / 2, max(spans[net]) + 0.15, track_y[net] + LINE / 2)
    for pin in pins:
        pen.label(METAL3, db.DBox(0, track_y[pin] - LINE / 2, 1.0, track_y[pin] + LINE / 2), pin)


def refsw(layout):
    ports, devices = read_devices(SCHEMATIC, "refsw")
    top_net, *signals, vdd, vss = ports
    kit = Kit(layout)
    cell = layout.create_cell("refsw")
    pen = Pen(layout, cell)

    # M1 drives top; its bulk is the boosted well, and the largest cap on the well is Cb
    switch_name, (_, gate_net, _, well), _, switch_sizes = next(device for device in devices if device[1][0] == top_net)
    caps = [device for device in devices if device[2] == "cap_cmim" and device[1][0] == well]
    bootstrap_name, (_, bottom_net), _, bootstrap_sizes = max(caps, key=lambda device: device[3]["w"] * device[3]["l"])

    # the rest go by bulk: nMOS row, pMOS on the well, pMOS on vdd
    lower, well_group, vdd_group = [], [], [tap_part(layout, "vdd_tap", vdd)]
    for name, nodes, model, sizes in devices:
        if name in (switch_name, bootstrap_name):
            continue
        if model == "cap_cmim":
            group, rail = (well_group, well) if well in nodes else (lower, vss)
            group.append(cap_part(layout, kit, name, nodes, sizes, rail))
        elif model == "sg13_hv_pmos":
            group = {well: well_group, vdd: vdd_group}[nodes[3]]
            group.append(mos_part(layout, kit, name, nodes, model, sizes, nodes[3]))
        else:
            lower.append(mos_part(layout, kit, name, nodes, model, sizes, vss))
    for group in (lower, well_group, vdd_group):
        for before, after in zip(group, group[1:]):
            if after.low_voltage:
                before.margin = max(before.margin, LOW_VOLTAGE_GAP)

    # rows, with room for a track per net between them
    parts = lower + well_group + vdd_group
    nets = {net for part in parts for net, *_ in part.terminals} | {gate_net, bottom_net}
    channel = max(part.extent().top for part in lower) + 0.5
    stack_y = channel + 0.3 + (len(nets) - 1) * TRACK_PITCH + 0.8
    base = stack_y + 0.5 + max(part.extent().top for part in well_group + vdd_group)
    terminals, lower_rail = place_row(pen, lower, 1.0, 0.0, False)
    well_terminals, well_rail = place_row(pen, well_group, 1.0, base, True)
    rail_y = well_rail.center().y
    pen.label(METAL1, db.DBox(lower_rail.left, lower_rail.bottom, lower_rail.left + 1.0, lower_rail.top), vss)

    # M1 above the pump pMOS, in the same n-well, with its own tie
    active, source_bar, drain_bar, gate_end = switch(pen, kit, switch_sizes, db.DVector(1.62, rail_y + 3.0))
    tie_x = active.right + 1.6
    tie = db.DBox(tie_x - TAP / 2, active.bottom - 0.5, tie_x + TAP / 2, active.top)
    tap_strip(pen, tie, False)
    well_stack_y = drain_bar.center().y
    pen.box(METAL1, tie_x - 0.2, rail_y, tie_x + 0.2, well_stack_y + 0.2)
    pen.box(METAL1, well_rail.left, well_rail.bottom, tie_x + 0.2, well_rail.top)
    pen.stack(tie_x, well_stack_y, 0, 5)
    upper = active.enlarged(0.62, 0.62) + tie.enlarged(0.24, 0.24) + db.DPoint(tie.center().x, rail_y)
    lower_box = nwell_box(cell, well_group, layout) + tap_well(well_rail)
    for box in (upper, lower_box):
        pen.box(NWELL, box.left, box.bottom, box.right, box.top)
    well_right = max(upper.right, lower_box.right)

    # gate and bottom plate come down to their tracks between the two n-wells
    gate_x = well_right + 0.6
    bottom_x = gate_x + 0.7
    pen.box(METAL2, gate_end.x - 0.15, gate_end.y - 0.15, gate_x + 0.2, gate_end.y + 0.15)
    pen.stack(gate_x, gate_end.y, 1, 3)

    # pMOS on vdd in their own n-well; the source bar drops onto their rail
    vdd_left = well_right + WELL_SPACE + 0.62 + 0.5
    vdd_terminals, vdd_rail = place_row(pen, vdd_group, vdd_left, base, True)
    vdd_box = nwell_box(cell, vdd_group, layout) + tap_well(vdd_rail)
    pen.box(NWELL, vdd_box.left, vdd_box.bottom, vdd_box.right, vdd_box.top)
    pen.box(METAL2, source_bar.left, source_bar.bottom, vdd_left + 0.4, source_bar.top)
    pen.box(METAL2, vdd_left - 0.4, vdd_rail.bottom, vdd_left + 0.4, source_bar.top)
    pen.array(0, db.DBox(vdd_left - 0.4, vdd_rail.bottom, vdd_left + 0.4, vdd_rail.top))
    pen.label(METAL2, db.DBox(source_bar.left, source_bar.bottom, source_bar.left + 1.0, source_bar.top), vdd)

    # top on TopMetal1 and TopMetal2, clear of the well's TopMetal1
    landing = db.DBox(drain_bar.left, drain_bar.bottom, tie_x - PAD_SIDES[5] / 2 - TOPMETAL - 0.02, drain_bar.top)
    pen.array(4, landing.enlarged(-0.1, -0.1))
    pen.box(TOPMETAL1, landing.left, landing.bottom, landing.right, landing.top)
    pen.array(5, landing)
    pen.box(TOPMETAL2, landing.left, landing.bottom, landing.right, landing.top)
    pen.label(TOPMETAL2, landing, top_net)

    # Cb beside M1. its TopMetal1 covers the whole MIM and runs to the well stack
    mim = db.DBox(0, 0, bootstrap_sizes["w"], bootstrap_sizes["l"]).moved(bottom_x - 0.5 + MIM_ENCLOSURE, rail_y + 2.0)
    kit.place(cell, "cmim", db.DTrans(mim.p1 - db.DPoint()), w=bootstrap_sizes["w"], l=bootstrap_sizes["l"])
    pen.stack(bottom_x, mim.bottom - MIM_ENCLOSURE + 0.3, 3, 4)
    cover = mim.enlarged(MIM_ENCLOSURE, MIM_ENCLOSURE)
    pen.box(TOPMETAL1, cover.left, cover.bottom, cover.right, cover.top)
    pen.box(TOPMETAL1, tie_x - TOPMETAL / 2, well_stack_y - TOPMETAL / 2, cover.left, well_stack_y + TOPMETAL / 2)

    # tracks
    feeds = [(gate_net, gate_x, gate_end.y, "feed"), (bottom_net, bottom_x, mim.bottom - MIM_ENCLOSURE + 0.3, "feed")]
    route(pen, terminals + well_terminals + vdd_terminals + feeds, channel, stack_y, signals)

    cell.flatten(-1, True)
    for variant in kit.variants.values():
        layout.delete_cell(variant.cell_index())
    for index in layout.layer_indexes():
        region = db.Region(cell.shapes(index))
        if layout.get_info(index).datatype == 0 and not region.is_empty():
            cell.shapes(index).clear()
            cell.shapes(index).insert(region.merged())
    return cell


CELLS = {"cdac": cdac, "refsw": refsw}
SHOWN = {
    "cdac": {(METAL2, 0), (METAL3, 0), (METAL5, 0), (MIM, 0), (TOPMETAL1, 0), (TOPMETAL2, 0)} | {(layer, LABEL) for layer in (METAL3, METAL4, TOPMETAL2)},
    "refsw": {(layer, 0) for layer in (ACTIV, GATPOLY, NWELL, METAL1, METAL2, METAL3, METAL4, MIM, TOPMETAL2)} | {(layer, LABEL) for layer in (METAL1, METAL2, METAL3, TOPMETAL2)},
}


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    shown = SHOWN[gds.stem]
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 760)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="cell", help=f"cells to draw (default all: {', '.join(CELLS)})")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--png", type=Path, metavar="FOLDER", help="also render each cell as FOLDER/<cell>_layout.png")
    args = parser.parse_args(arguments)
    if unknown := sorted(set(args.cells) - set(CELLS)):
        parser.error(f"no drawing for {', '.join(unknown)}")

    args.output.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        layout.write(str(args.output / f"{name}.gds"))
        if args.png:
            render(args.output / f"{name}.gds", args.png / f"{name}_layout.png")


if __name__ == "__main__":
    main()
