"""The logic supply header, its decoupling, the reset hold and the power-down clamps."""

import klayout.db as db

from layout.kit import *  # noqa: F401,F403

SCHEMATIC = ROOT / "ip" / "pwrsw.spice"

# the hold resistor runs along x under the nMOS row
RESISTOR_DROP = 3.2
RETURN_DROP = 1.2
FEED_PITCH = 0.8
# the rhigh PCell's implants reach 0.61 um past the bar, and its contacts sit 0.28 um past it
RESISTOR_END = 0.61
RESISTOR_CONTACT = 0.28


def resistor(pen, kit, sizes, left, y):
    """The rhigh bar along x from left, with a Metal2 pad beyond each end; returns the pads' centres."""
    start = left + RESISTOR_END
    end = start + sizes["l"]
    kit.place(pen.cell, "rhigh", db.DTrans(db.DTrans.R90, db.DVector(end, y - sizes["w"] / 2)),
              w=sizes["w"], l=sizes["l"], b=0)
    pads = []
    for outward, contact_x in ((-1, start - RESISTOR_CONTACT), (1, end + RESISTOR_CONTACT)):
        x = contact_x + outward * 0.3
        pen.box(METAL1, min(x, contact_x) - 0.2, y - 0.23, max(x, contact_x) + 0.2, y + 0.23)
        pen.stack(x, y, 0, 1)
        pads.append(db.DPoint(x, y))
    return pads


def draw(layout):
    ports, devices = read_devices(SCHEMATIC, "pwrsw")
    *signals, vdd, vss = ports
    vddl = signals[1]
    kit = Kit(layout)
    cell = layout.create_cell("pwrsw")
    pen = Pen(layout, cell)

    # nMOS on vss below the tracks, pMOS above them in an n-well for each bulk
    lower, vddl_group, vdd_group = [], [tap_part(layout, "vddl_tap", vddl)], []
    hold_resistor = None
    for name, nodes, model, sizes in devices:
        if model == "rhigh":
            hold_resistor = (nodes, sizes)
        elif model.endswith("pmos"):
            group = {vddl: vddl_group, vdd: vdd_group}[nodes[3]]
            group.append(mos_part(layout, kit, name, nodes, model, sizes, nodes[3]))
        else:
            lower.append(mos_part(layout, kit, name, nodes, model, sizes, vss))

    # thin oxide first, then the thick devices, the decoupling last
    decoupling = {name for name, nodes, *_ in devices if nodes[1] == vddl}
    lower.sort(key=lambda part: (part.cell.name in decoupling, not part.low_voltage))
    for group in (vddl_group, vdd_group):
        group.sort(key=lambda part: part.low_voltage)
    for group in (lower, vddl_group, vdd_group):
        for before, after in zip(group, group[1:]):
            if after.low_voltage:
                before.margin = max(before.margin, LOW_VOLTAGE_GAP)

    # rows, with room for a track per net between them
    parts = lower + vddl_group + vdd_group
    nets = {net for part in parts for net, *_ in part.terminals} | set(hold_resistor[0][:2])
    channel = max(part.extent().top for part in lower) + 0.5
    stack_y = channel + 0.3 + (len(nets) - 1) * TRACK_PITCH + 0.8
    base = stack_y + 0.5 + max(part.extent().top for part in vddl_group + vdd_group)
    row_left = 1.0 + 3 * FEED_PITCH
    terminals, lower_rail = place_row(pen, lower, row_left, 0.0, False)
    pen.label(METAL1, db.DBox(lower_rail.left, lower_rail.bottom, lower_rail.left + 1.0, lower_rail.top), vss)

    vddl_terminals, vddl_rail = place_row(pen, vddl_group, row_left, base, True)
    vddl_well = nwell_box(cell, vddl_group, layout) + tap_well(vddl_rail)
    pen.box(NWELL, vddl_well.left, vddl_well.bottom, vddl_well.right, vddl_well.top)

    vdd_left = vddl_well.right + WELL_SPACE + 0.62 + 0.5
    vdd_terminals, vdd_rail = place_row(pen, vdd_group, vdd_left, base, True)
    vdd_well = nwell_box(cell, vdd_group, layout) + tap_well(vdd_rail)
    pen.box(NWELL, vdd_well.left, vdd_well.bottom, vdd_well.right, vdd_well.top)
    pen.label(METAL1, db.DBox(vdd_rail.left, vdd_rail.bottom, vdd_rail.left + 1.0, vdd_rail.top), vdd)

    # hold resistor under the nMOS rail. both ends come up on Metal2 left of
    # the row, the far one along a return under the bar
    (first_net, second_net, _), sizes = hold_resistor
    resistor_y = lower_rail.bottom - RESISTOR_DROP
    near, far = resistor(pen, kit, sizes, row_left, resistor_y)
    near_x, far_x = 1.0 + 2 * FEED_PITCH, 1.0 + FEED_PITCH
    return_y = resistor_y - RETURN_DROP
    pen.box(METAL2, near_x - LINE / 2, near.y - LINE / 2, near.x, near.y + LINE / 2)
    pen.box(METAL2, far.x - LINE / 2, return_y - LINE / 2, far.x + LINE / 2, far.y)
    pen.box(METAL2, far_x - LINE / 2, return_y - LINE / 2, far.x + LINE / 2, return_y + LINE / 2)
    feeds = []
    for net, x, bottom in ((first_net, near_x, near.y), (second_net, far_x, return_y)):
        pen.box(METAL2, x - LINE / 2, bottom - LINE / 2, x + LINE / 2, channel)
        feeds.append((net, x, channel, "below"))

    # tracks
    route(pen, terminals + vddl_terminals + vdd_terminals + feeds, channel, stack_y, signals)

    return finish(cell, kit)


SHOWN = {(layer, 0) for layer in (ACTIV, GATPOLY, NWELL, METAL1, METAL2, METAL3, METAL4)} | {(layer, LABEL) for layer in (METAL1, METAL3)}
