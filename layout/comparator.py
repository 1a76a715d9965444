"""The StrongARM comparator, mirrored about x = 0 with the input pair in a cross-quad."""

from collections import defaultdict

import klayout.db as db

from layout.kit import *  # noqa: F401,F403

SCHEMATIC = ROOT / "ip" / "comparator.spice"

# half cell: the inp side, left of the axis, in the order placed outward-in
LOWER = ["xna_pd2", "xna_pd1", "xln_p", "xcap_p"]
UPPER = ["xna_pu2", "xna_pu1", "xrs_lp", "xlp_p", "xrs_ip"]
# channel tracks from the bottom. lat and dec cross the axis as pairs, so each
# pair sits on neighbouring tracks. ckc, steady through a decision, runs between
# them because dec carries the logic's flip-flop and decb does not, and what dec
# couples back into the latch while it regenerates is an offset
TRACKS = ["int_p", "na_mid", "lat_p", "lat_n", "ckc", "dec", "decb"]
CROSSING = [("lat_n", "lat_p"), ("decb", "dec")]
LOWER_END = -5.8
UPPER_END = -3.5
CROSS_REACH = 1.0

# input pair, two rows of four 4 um fingers: dummy, pair, pair, dummy
FINGER = 1.38
PAIR_ROW = 4.0
INT_LOW, INT_HIGH = 0.2, 0.7
TAIL_LEVEL = 1.3
ROW2 = TAIL_LEVEL + 2.3
GATE_LOW = ROW2 + PAIR_ROW + 0.4
GATE_HIGH = GATE_LOW + 0.9
ROW1 = GATE_HIGH + 0.4
DRAIN_BAR = ROW1 + PAIR_ROW + 0.9
STRAP = 3.8
RISER = 4.3
INPUT_END = 5.0
CLOCK_BAR = RAIL - RAIL_WIDTH / 2 - 0.7


class Mirror:
    """A pen that draws every box twice, once on each side of x = 0."""

    def __init__(self, pen):
        self.pen = pen

    def box(self, layer, left, bottom, right, top):
        self.pen.box(layer, left, bottom, right, top)
        self.pen.box(layer, -right, bottom, -left, top)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def hline(pen, layer, left, right, y, end=0.145):
    pen.box(layer, min(left, right) - end, y - LINE / 2, max(left, right) + end, y + LINE / 2)


def vline(pen, layer, x, low, high, end=0.145):
    pen.box(layer, x - LINE / 2, min(low, high) - end, x + LINE / 2, max(low, high) + end)


def cross(pen, first, second, reach):
    """Swap two neighbouring Metal3 tracks at the axis: the net on `first` at the
    left goes on at `second` on the right over a Metal4 jog, and the other net
    the opposite way over the same jog on Metal2."""
    middle = (first + second) / 2
    for high, start, end in ((True, first, second), (False, second, first)):
        metal, via = (METAL4, VIA3) if high else (METAL2, VIA2)
        hline(pen, METAL3, -reach, -0.6, start, 0)
        hline(pen, METAL3, 0.6, reach, end, 0)
        for x, y in ((-0.6, start), (0.6, end)):
            pen.box(METAL3, x - 0.145, y - LINE / 2, x + 0.145, y + LINE / 2)
            pen.square(via, x, y, VIA)
            vline(pen, metal, x, y, middle)
        hline(pen, metal, -0.6, 0.6, middle)


def poly_contact(pen, x, edge, direction):
    """A head on a gate finger beyond the active edge, with one contact 0.4 um out."""
    pen.box(GATPOLY, x - 0.5, min(edge, edge + 0.55 * direction), x + 0.5, max(edge, edge + 0.55 * direction))
    y = edge + 0.4 * direction
    pen.square(CONT, x, y, CONTACT)
    pen.square(METAL1, x, y, 0.3)
    return y


def stripe_vias(pen, x, bottom, top):
    """Metal2 over a source or drain stripe, with a column of Via1."""
    pen.box(METAL1, x - 0.105, bottom, x + 0.105, top)
    pen.box(METAL2, x - 0.13, bottom, x + 0.13, top)
    for row in range(int((top - bottom - 0.4) / VIA_PITCHES[0]) + 1):
        pen.square(VIA1, x, bottom + 0.2 + row * VIA_PITCHES[0], VIA)


def pair(pen, kit, sizes):
    """The cross-quad of xin_p and xin_n with its tail, the drains out to a riser on each side."""
    mirror = Mirror(pen)
    finger = sizes["w"] / sizes["ng"]
    width = 4 * finger
    for row in (ROW2, ROW1):
        kit.place(pen.cell, "nmosHV", db.DTrans(-2 * FINGER - 0.15, row), w=width, l=sizes["l"], ng=4)

    # drains: row 1 holds int_p left of the axis, row 2 int_n. the outer fingers are
    # dummies with gate, source and drain on that drain's net, so LVS drops them
    for x in (2 * FINGER, FINGER):
        stripe_vias(mirror, -x, ROW1, ROW1 + PAIR_ROW)
        mirror.box(METAL2, -x - 0.13, ROW1 + PAIR_ROW, -x + 0.13, DRAIN_BAR)
        stripe_vias(mirror, -x, ROW2, ROW2 + PAIR_ROW)
        mirror.box(METAL2, -x - 0.13, INT_HIGH - 0.145, -x + 0.13, ROW2)
        mirror.square(VIA2, -x, INT_HIGH, VIA)
    hline(mirror, METAL2, -RISER, -FINGER, DRAIN_BAR)
    mirror.square(VIA2, -RISER, DRAIN_BAR, VIA)

    # int_n leaves row 2 on the left at INT_HIGH and swaps to INT_LOW at the axis
    hline(mirror, METAL3, -2 * FINGER, -CROSS_REACH, INT_HIGH, 0.145)
    hline(mirror, METAL3, -RISER, -CROSS_REACH, INT_LOW, 0.145)
    cross(pen, INT_HIGH, INT_LOW, CROSS_REACH)

    # tail: the middle stripes, joined on Metal4 across the gate gap and down to xtail on Metal1
    for row in (ROW2, ROW1):
        stripe_vias(pen, 0, row, row + PAIR_ROW)
    for y in (ROW2 + PAIR_ROW - 0.4, ROW1 + 0.4):
        pen.stack(0, y, 1, 3)
    vline(pen, METAL4, 0, ROW2 + PAIR_ROW - 0.4, ROW1 + 0.4, 0.2)

    # gates: the pair's fingers contact in the gap between the rows, the dummies outside
    low = [poly_contact(pen, x, ROW2 + PAIR_ROW, 1) for x in (-FINGER / 2, FINGER / 2)][0]
    high = [poly_contact(pen, x, ROW1, -1) for x in (-FINGER / 2, FINGER / 2)][0]
    for edge, direction in ((ROW1 + PAIR_ROW, 1), (ROW2, -1)):
        y = poly_contact(mirror, -1.5 * FINGER, edge, direction)
        hline(mirror, METAL1, -2 * FINGER, -1.5 * FINGER, y, 0.15)
        mirror.box(METAL1, -2 * FINGER - 0.105, min(y, edge), -2 * FINGER + 0.105, max(y, edge))

    # inp takes the upper left and lower right fingers over a Metal2 jog, inn the
    # others over Metal1; each leaves on Metal2 along the gap to its own side
    for x, y in ((-FINGER / 2, high), (FINGER / 2, low), (FINGER / 2, high)):
        pen.square(VIA1, x, y, VIA)
    vline(pen, METAL2, -FINGER / 2, low, high)
    hline(pen, METAL2, -FINGER / 2, FINGER / 2, low)
    hline(pen, METAL1, -FINGER / 2, 0, low, 0.1)
    vline(pen, METAL1, 0, low, high, 0.1)
    hline(pen, METAL1, 0, FINGER / 2, high, 0.1)
    hline(mirror, METAL2, -INPUT_END, -FINGER / 2, high)

    # substrate ties beside the pair
    for x in (-STRAP, STRAP):
        tap_strip(pen, db.DBox(x - TAP / 2, TAIL_LEVEL, x + TAP / 2, ROW1 + PAIR_ROW + 0.55), True)
        pen.box(METAL1, x - 0.2, RAIL, x + 0.2, ROW1 + PAIR_ROW + 0.55)

    # thick oxide over the pair and the tail
    pen.box(THICK_OXIDE, -2 * FINGER - 0.42, TAIL_LEVEL - 0.52, 2 * FINGER + 0.42, ROW1 + PAIR_ROW + 0.62)
    return high


def tail(pen, kit, sizes):
    """xtail on the axis under the pair, turned so that its gate spans the axis,
    with a gate contact and a clock drop on each side. The drops keep clear of
    the int crossing, whose two jogs differ in layer."""
    kit.place(pen.cell, "nmosHV", db.DTrans(db.DTrans.R90, db.DVector(sizes["w"] / 2, TAIL_LEVEL)), w=sizes["w"], l=sizes["l"], ng=1)
    top = TAIL_LEVEL + 0.34 + sizes["l"] + 0.34
    pen.box(METAL1, -0.105, top - 0.23, 0.105, ROW2)
    pen.box(METAL1, -0.105, RAIL, 0.105, TAIL_LEVEL + 0.23)
    mirror = Mirror(pen)
    gate_y = TAIL_LEVEL + 0.34 + sizes["l"] / 2
    mirror.box(GATPOLY, -0.75, gate_y - sizes["l"] / 2, -0.3, gate_y + sizes["l"] / 2)
    mirror.square(CONT, -0.6, gate_y, CONTACT)
    hline(mirror, METAL1, -1.5 * FINGER, -0.6, gate_y, 0.15)
    vline(mirror, METAL1, -1.5 * FINGER, gate_y, RAIL + RAIL_WIDTH / 2 + 0.4, 0.15)
    mirror.square(METAL1, -1.5 * FINGER, RAIL + RAIL_WIDTH / 2 + 0.4, 0.3)
    mirror.square(VIA1, -1.5 * FINGER, RAIL + RAIL_WIDTH / 2 + 0.4, VIA)
    vline(mirror, METAL2, -1.5 * FINGER, RAIL + RAIL_WIDTH / 2 + 0.4, CLOCK_BAR)


def route(pen, terminals, track_y, stack_y, reach):
    """A Metal3 track for each net of the half cell. Terminals below reach it on
    Metal2, those above on Metal4; `reach` extends tracks to further points."""
    spans = defaultdict(list)
    for net, x, *_ in terminals:
        spans[net].append(x)
    for net, places in reach.items():
        spans[net].extend(places)
    drops(pen, terminals, track_y, stack_y)
    for net, places in spans.items():
        pen.box(METAL3, min(places) - 0.15, track_y[net] - LINE / 2, max(places) + 0.15, track_y[net] + LINE / 2)


def row_width(parts):
    return sum(part.extent().width() + part.margin for part in parts) - parts[-1].margin


def half(layout, kit, devices, vdd, vss):
    """The inp side's latch, reset, integration capacitor and NAND, left of the axis."""
    cell = layout.create_cell("comparator_half")
    pen = Pen(layout, cell)
    rows = []
    for names, rail in ((LOWER, vss), (UPPER, vdd)):
        parts = [mos_part(layout, kit, name, *devices[name], rail) for name in names]
        for before, after in zip(parts, parts[1:]):
            if after.low_voltage:
                before.margin = max(before.margin, LOW_VOLTAGE_GAP)
        rows.append(parts)
    lower, upper = rows

    channel = max(DRAIN_BAR + 0.145, max(part.extent().top for part in lower)) + 0.5
    track_y = {net: channel + 0.3 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    stack_y = max(track_y.values()) + 0.8
    base = stack_y + 0.5 + max(part.extent().top for part in upper)
    terminals, lower_rail = place_row(pen, lower, LOWER_END - row_width(lower), 0.0, False)
    upper_terminals, upper_rail = place_row(pen, upper, UPPER_END - row_width(upper), base, True)

    # rails and the n-well run on to the axis, where the mirror joins them
    for rail in (lower_rail, upper_rail):
        pen.box(METAL1, rail.left, rail.bottom, 0, rail.top)
    well = nwell_box(cell, upper, layout) + tap_well(upper_rail)
    pen.box(NWELL, well.left, well.bottom, 0, well.top)

    # clock: the bar under the rail, up the outer edge on Metal4 to its track
    edge = min(lower_rail.left, upper_rail.left) - 0.6
    pen.box(METAL2, edge - 0.2, CLOCK_BAR - LINE / 2, 0, CLOCK_BAR + LINE / 2)
    pen.stack(edge, CLOCK_BAR, 1, 3)
    vline(pen, METAL4, edge, CLOCK_BAR, track_y["ckc"])
    pen.square(VIA3, edge, track_y["ckc"], VIA)

    reach = defaultdict(list, {"int_p": [-RISER], "ckc": [edge], "dec": [edge - 0.8]})
    for first, second in CROSSING:
        reach[first].append(-CROSS_REACH)
        reach[second].append(-CROSS_REACH)
    route(pen, terminals + upper_terminals, track_y, stack_y, reach)
    return cell, track_y, lower_rail, upper_rail, edge


def draw(layout):
    ports, listed = read_devices(SCHEMATIC, "comparator")
    inp, inn, ckc, dec, vdd, vss = ports
    devices = {name: (nodes, model, sizes) for name, nodes, model, sizes in listed}
    kit = Kit(layout)
    cell = layout.create_cell("comparator")
    pen = Pen(layout, cell)

    # both halves from one drawing, the right one mirrored
    side, track_y, lower_rail, upper_rail, edge = half(layout, kit, devices, vdd, vss)
    for trans in (db.DTrans.R0, db.DTrans.M90):
        cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(trans)))

    # the rail ties across the centre, their contacts clear of the halves' own
    for rail, implant in ((lower_rail, True), (upper_rail, False)):
        y = rail.center().y
        end = rail.right - 0.1
        tie = db.DBox(end, y - TAP / 2, -end, y + TAP / 2)
        pen.box(ACTIV, tie.left, tie.bottom, tie.right, tie.top)
        pen.contacts(db.DBox(end + 0.3, tie.bottom, -end - 0.3, tie.top))
        if implant:
            pen.box(PSD, tie.left - 0.03, tie.bottom - 0.03, tie.right + 0.03, tie.top + 0.03)

    # centre: pair, tail, int risers and the crossings of lat and dec
    gate_y = pair(pen, kit, devices["xin_p"][2])
    tail(pen, kit, devices["xtail"][2])
    Mirror(pen).box(METAL3, -RISER - LINE / 2, INT_LOW - 0.145, -RISER + LINE / 2, track_y["int_p"] + 0.145)
    for first, second in CROSSING:
        cross(pen, track_y[first], track_y[second], CROSS_REACH)

    # ports
    pen.label(METAL2, db.DBox(-INPUT_END - 0.145, gate_y - LINE / 2, -INPUT_END + 0.5, gate_y + LINE / 2), inp)
    pen.label(METAL2, db.DBox(INPUT_END - 0.5, gate_y - LINE / 2, INPUT_END + 0.145, gate_y + LINE / 2), inn)
    pen.label(METAL2, db.DBox(edge - 0.2, CLOCK_BAR - LINE / 2, edge + 0.8, CLOCK_BAR + LINE / 2), ckc)
    left = edge - 0.8 - 0.15
    pen.label(METAL3, db.DBox(left, track_y["dec"] - LINE / 2, left + 0.5, track_y["dec"] + LINE / 2), dec)
    pen.label(METAL1, db.DBox(lower_rail.left, lower_rail.bottom, lower_rail.left + 1.0, lower_rail.top), vss)
    pen.label(METAL1, db.DBox(upper_rail.left, upper_rail.bottom, upper_rail.left + 1.0, upper_rail.top), vdd)

    return finish(cell, kit)


SHOWN = {(layer, 0) for layer in (ACTIV, GATPOLY, NWELL, METAL1, METAL2, METAL3, METAL4)} | {(layer, LABEL) for layer in (METAL1, METAL2, METAL3)}
