"""SG13G2 layers, rules, via stacks and device calls shared by the block drawings."""

import os
import re
import shutil
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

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

def square(x, y, side):
    return db.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


KIT_PCELLS = "ihp-sg13g2/libs.tech/klayout/python"
TERMINALS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "sg13_lv_pmos": 4, "sg13_lv_nmos": 4, "cap_cmim": 2, "rhigh": 3}
PCELL = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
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

    gate_x, gate_y = gate_contact(pen, stripes, polys, top)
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


def drops(pen, terminals, track_y, stack_y):
    """Each terminal to its net's Metal3 track: from below on Metal2, from above
    on Metal2 to a stack at stack_y and on Metal4 from there, from elsewhere on Metal4."""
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


def gate_contact(pen, stripes, polys, top):
    """A poly bar over the finger ends with its contact beside the first stripe; returns the contact's centre."""
    gate_x = stripes[0].center().x - GATE_OFFSET
    gate_y = top + 0.23
    pen.box(GATPOLY, gate_x - 0.15, top + 0.08, polys[-1].right, top + 0.38)
    pen.square(CONT, gate_x, gate_y, CONTACT)
    pen.box(METAL1, gate_x - 0.15, gate_y - 0.2, gate_x + 0.15, gate_y + 0.2)
    pen.square(VIA1, gate_x, gate_y, VIA)
    return gate_x, gate_y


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
    drops(pen, terminals, track_y, stack_y)
    for net in order:
        left = 0.0 if net in pins else min(spans[net]) - 0.15
        pen.box(METAL3, left, track_y[net] - LINE / 2, max(spans[net]) + 0.15, track_y[net] + LINE / 2)
    for pin in pins:
        pen.label(METAL3, db.DBox(0, track_y[pin] - LINE / 2, 1.0, track_y[pin] + LINE / 2), pin)


def finish(cell, kit):
    """Flatten the cell, drop the PCell variants and merge each drawing layer."""
    layout = cell.layout()
    cell.flatten(-1, True)
    for variant in kit.variants.values():
        layout.delete_cell(variant.cell_index())
    for index in layout.layer_indexes():
        region = db.Region(cell.shapes(index))
        if layout.get_info(index).datatype == 0 and not region.is_empty():
            cell.shapes(index).clear()
            cell.shapes(index).insert(region.merged())
    return cell


def render(gds, png, shown):
    """A picture of the layers in `shown`, as (layer, purpose) pairs."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 760)
