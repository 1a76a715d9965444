"""The boosted reference switch M1, its bootstrap capacitor and pump, and the senses."""

import klayout.db as db

from layout.kit import *  # noqa: F401,F403

SCHEMATIC = ROOT / "ip" / "refsw.spice"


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


def draw(layout):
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

    return finish(cell, kit)


SHOWN = {(layer, 0) for layer in (ACTIV, GATPOLY, NWELL, METAL1, METAL2, METAL3, METAL4, MIM, TOPMETAL2)} | {(layer, LABEL) for layer in (METAL1, METAL2, METAL3, TOPMETAL2)}
