"""The bottom-plate switches, one column a group under the array's pin and the shared gates at the left end."""

import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from layout import cdac
from layout.kit import *  # noqa: F401,F403

SCHEMATIC = ROOT / "ip" / "bpswitch.spice"

# columns and levels
COLUMN = 3.44
LEVELS = 6
ACTIVE_LEFT = 0.7
TRACKS = [0.3 + 0.41 * index for index in range(8)]
OUTPUT_TRACK = 4
LEVEL_SPACE = 2.7
EDGE = 1.0
BUS_PITCH = 0.45
# the least length of a 0.2 um line for the 0.144 um2 of M2.d and M3.d
SHORTEST = 0.75

# each group's devices, lowest level first, in the nMOS rows and then the pMOS rows.
# the rail-side device of each stack sits below its partner, so that the stack
# node is a short track between adjacent levels. spanning two levels, beside
# the pd track, it took 1.1 fF from pd and fell 0.48 v under ground at ss_cold
# when the drivers were disabled
DRIVER_N = ["xdr{0}.xdnd", "xdr{0}.xdne", "xdr{0}.xupe", "xdr{0}.xupn", "xdr{0}.xoutn", "xtn{0}"]
DRIVER_P = ["xtp{0}", "xdr{0}.xoutp", "xdr{0}.xupd", "xdr{0}.xupp", "xdr{0}.xdnp1", "xdr{0}.xdnp2"]
GROUPS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "t4", "t3", "t2", "t1", "t0"]
SHARED = ["xtrb", "xreq", "xreqb", "xrelb", "xdreq", "xtg", "xdrv", "xtgd1", "xtgd2",
          "xtgb", "xdrb", "xsel", "xselt"]
INPUTS_BELOW = re.compile(r"d\d|trim\d")
INPUTS_LEFT = ("vin", "track", "sample", "released", "boosted")
# the predrivers' outputs run the column's height beside the code bit that
# switches them. next to its track, pd took 8.8 fF from d7 and was kicked
# 0.35 v under ground at ss_cold, so they take tracks from the far side, short
# of the last, which lies beside the next column's code bit
PREDRIVER = re.compile(r"xdr\d\.(pd|pub)")
# every other track first, so long lines keep a track between them where the
# column has room. trackb took 6.3 fF from track beside it and was kicked
# 0.28 v under ground as track fell
SPREAD = list(range(0, len(TRACKS), 2)) + list(range(1, len(TRACKS), 2))


def flatten(path, name):
    """Ports and MOS devices of a subcircuit, its own subcircuits expanded, as
    read_devices gives them; inner nets and devices are named instance.name."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    bodies, heads, current = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            heads[current] = words[2:]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            bodies[current].append(words)

    def expand(cell, prefix, nets, values):
        ports = [word for word in heads[cell] if "=" not in word]
        defaults = dict(word.split("=") for word in heads[cell] if "=" in word)
        scope = {key: values.get(key, number) for key, number in defaults.items()}
        mapping = dict(zip(ports, nets))
        devices = []
        for words in bodies[cell]:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            sizes = {}
            for key, number in (word.split("=") for word in words if "=" in word):
                number = number.strip("{}")
                sizes[key] = scope.get(number, number)
            local = [mapping.get(node, prefix + node) for node in nodes]
            instance = prefix + words[0].lower()
            if model in heads:
                devices += expand(model, instance + ".", local, sizes)
            elif model in PCELL:
                if len(local) != TERMINALS[model]:
                    raise ValueError(f"{instance}: {model} with {len(local)} terminals")
                size = {key: value(number) for key, number in sizes.items()}
                size = {key: round(number / 1e-6, 4) if key in ("w", "l") else number for key, number in size.items()}
                devices.append((instance, local, model, size))
            else:
                raise ValueError(f"{instance}: no drawing for {model}")
        return devices

    if name not in heads:
        raise ValueError(f"no subcircuit {name} in {path}")
    ports = heads[name]
    return ports, expand(name, "", ports, {})


def device(pen, kit, nodes, model, sizes, origin, rail, high):
    """One MOS at origin (its active's lower left), the rail side on the left
    stripe. Returns its terminals as (net, x, y) and its active's top."""
    drain, gate, source, _ = nodes
    if drain == rail:
        drain, source = source, drain
    shapes = kit.place(pen.cell, PCELL[model], db.DTrans(origin), w=sizes["w"], l=sizes["l"], ng=int(sizes.get("ng", 1)))
    stripes = boxes(shapes[METAL1], pen.layout)
    polys = boxes(shapes[GATPOLY], pen.layout)
    active = shapes[ACTIV].bbox().to_dtype(pen.layout.dbu)
    top = active.top

    terminals = [(gate, *gate_contact(pen, stripes, polys, top))]

    # left stripe down to the rail or to a via under the device, right stripe up past the gate
    left, right = stripes[0].center().x, stripes[-1].center().x
    if source == rail:
        pen.box(METAL1, left - 0.08, origin.y + RAIL + RAIL_WIDTH / 2 - 0.05, left + 0.08, stripes[0].bottom + 0.05)
    else:
        low = origin.y - 0.45
        pen.box(METAL1, left - 0.105, low - 0.145, left + 0.105, stripes[0].bottom + 0.1)
        pen.square(VIA1, left, low, VIA)
        terminals.append((source, left, low))
    pen.box(METAL1, right - 0.105, stripes[-1].top - 0.1, right + 0.105, high + 0.145)
    pen.square(VIA1, right, high, VIA)
    terminals.append((drain, right, high))
    return terminals, top


def columns(devices):
    """[(group or None, [n devices], [p devices])] from left to right."""
    names = {name: entry for name, *entry in devices}
    used = set()

    def take(name):
        if name not in names:
            raise ValueError(f"no device {name} in the schematic")
        used.add(name)
        return (name, *names[name])

    def gate(prefix, kind):
        return [take(name) for name in names if name.startswith(prefix + ".") and names[name][1].endswith(kind)]

    # shared gates, first fit into columns of six levels each way
    shared = []
    for instance in SHARED:
        lower, upper = gate(instance, "nmos"), gate(instance, "pmos")
        for column in shared:
            if len(column[1]) + len(lower) <= LEVELS and len(column[2]) + len(upper) <= LEVELS:
                column[1].extend(lower)
                column[2].extend(upper)
                break
        else:
            shared.append((None, lower, upper))

    # the output devices keep the driven groups' levels in every column, so
    # that each group's wire to the array has the same length
    result = shared
    for group in GROUPS:
        index = group[1]
        if group.startswith("b") and f"xdr{index}.xoutn" in names:
            lower = [take(name.format(index)) for name in DRIVER_N]
            upper = [take(name.format(index)) for name in DRIVER_P]
        elif group == "b0":
            lower = [None] * 4 + [take("xdr0"), take("xtn0")]
            upper = [take("xtp0")]
        else:
            select, buffer = gate(f"xtm{index}", "nmos"), gate(f"xtm{index}o", "nmos")
            lower = select + [None] * (4 - len(select)) + buffer
            upper = [None] + gate(f"xtm{index}o", "pmos") + gate(f"xtm{index}", "pmos")
        result.append((group, lower, upper))
    if missing := set(names) - used:
        raise ValueError(f"devices in no column: {', '.join(sorted(missing))}")
    return result


def pins_of_array():
    """{name: x} of the array's group pins, from its own drawing."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = cdac.draw(layout)
    pins = {}
    for text in db.Texts(cell.shapes(layout.layer(METAL3, LABEL))).each():
        pins[text.string] = text.x * layout.dbu
    return pins


def draw(layout):
    ports, devices = flatten(SCHEMATIC, "bpswitch")
    vdd, vss = ports[-2], ports[-1]
    kit = Kit(layout)
    cell = layout.create_cell("bpswitch")
    pen = Pen(layout, cell)

    # columns: each group's under its array pin, the shared gates to the left
    plan = columns(devices)
    pins = pins_of_array()
    first = next(index for index, (group, *_) in enumerate(plan) if group)
    origin_x = pins[plan[first][0]] - TRACKS[OUTPUT_TRACK] - first * COLUMN
    lefts = []
    for index, (group, *_) in enumerate(plan):
        left = origin_x + index * COLUMN
        if group and abs(left + TRACKS[OUTPUT_TRACK] - pins[group]) > 1e-6:
            raise ValueError(f"{group}: the array's pins are not on a {COLUMN} um pitch")
        lefts.append(left)

    # levels: the nMOS rows from y = 0, the pMOS rows above them in one n-well
    def heights(region):
        return [max((entries[region][level][3]["w"] for entries in (column[1:] for column in plan)
                     if level < len(entries[region]) and entries[region][level]), default=0.3) for level in range(LEVELS)]

    bases, y = [], 0.0
    for region in (0, 1):
        for level, height in enumerate(heights(region)):
            bases.append((region, level, y, y + max(height, 0.3) + 0.75))
            y += max(height, 0.3) + LEVEL_SPACE
    top_edge = y - LEVEL_SPACE + 0.9 + EDGE
    bottom_edge = RAIL - RAIL_WIDTH / 2 - EDGE
    split = bases[LEVELS][2] + RAIL - RAIL_WIDTH / 2 - 0.2

    # devices
    terminals = defaultdict(list)
    for column, (group, *regions) in enumerate(plan):
        for region, level, base, high in bases:
            entries = regions[region]
            if level >= len(entries) or not entries[level]:
                continue
            name, nodes, model, sizes = entries[level]
            rail = vss if region == 0 else vdd
            origin = db.DPoint(lefts[column] + ACTIVE_LEFT, base)
            for net, x, y in device(pen, kit, nodes, model, sizes, origin, rail, high)[0]:
                terminals[net].append((column, x, y))
                # a gate on a rail reaches it through a via onto the nearest rail of that net
                if net in (vdd, vss):
                    level_base = bases[LEVELS - 1 if net == vss else LEVELS][2]
                    tap = db.DPoint(lefts[column] + 1.5, level_base + RAIL)
                    pen.square(VIA1, tap.x, tap.y, VIA)
                    terminals[net].append((column, tap.x, tap.y))

    # rails with their ties, joined by a strap at each end
    left_edge, right_edge = lefts[0] - 1.6, lefts[-1] + COLUMN + 1.0
    straps = [left_edge + 0.3, right_edge - 0.3]
    rails = {vss: [], vdd: []}
    for region, level, base, _ in bases:
        net = vss if region == 0 else vdd
        rail = db.DBox(left_edge, base + RAIL - RAIL_WIDTH / 2, right_edge, base + RAIL + RAIL_WIDTH / 2)
        pen.box(METAL1, rail.left, rail.bottom, rail.right, rail.top)
        tap_strip(pen, db.DBox(rail.left + 0.1, base + RAIL - TAP / 2, rail.right - 0.1, base + RAIL + TAP / 2), region == 0)
        rails[net].append(rail)
    for net, group in rails.items():
        for x in straps:
            pen.box(METAL1, x - 0.3, group[0].bottom, x + 0.3, group[-1].top)
        pen.label(METAL1, db.DBox(straps[0] - 0.3, group[0].bottom, straps[0] + 0.3, group[0].top), net)

    # n-well over the pMOS rows and their ties
    well = cell.dbbox_per_layer(layout.layer(NWELL, 0))
    low = rails[vdd][0].bottom - 0.3
    pen.box(NWELL, left_edge - 0.4, low, right_edge + 0.4, max(well.top, rails[vdd][-1].top + 0.3))
    top_edge = max(top_edge, well.top)

    # buses: a Metal4 line across the columns of each net shared between them,
    # one in each row region where the net has terminals in more than one column
    def region_of(y):
        return 0 if y < split else 1

    spans = {}
    for net, places in terminals.items():
        used = sorted({column for column, *_ in places})
        for region in (0, 1):
            here = sorted(y for column, x, y in places if region_of(y) == region)
            outside = net in INPUTS_LEFT and here and region == region_of(min(y for *_, y in places))
            if len({column for column, x, y in places if region_of(y) == region}) > 1 or outside:
                left = left_edge if outside else lefts[used[0]]
                spans[net, region] = (here[len(here) // 2], left, lefts[used[-1]] + COLUMN)
    buses, taken = {}, []
    for key, (wanted, left, right) in sorted(spans.items(), key=lambda item: item[1][1] - item[1][2]):
        for step in range(400):
            y = wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            clear = all(abs(y - other) >= BUS_PITCH for other, other_left, other_right in taken
                        if other_left < right + BUS_PITCH and left < other_right + BUS_PITCH)
            if clear and bottom_edge + 0.5 < y < top_edge - 0.5:
                break
        else:
            raise ValueError(f"no room for the bus of {key[0]}")
        taken.append((y, left, right))
        buses[key] = y
        pen.box(METAL4, left, y - LINE / 2, right, y + LINE / 2)
        if left == left_edge:
            pen.label(METAL4, db.DBox(left, y - LINE / 2, left + 1.0, y + LINE / 2), key[0])

    # tracks: a Metal3 line in the column for each net over its terminals, its
    # buses and, for a port, the way to the block's edge. where a net has a bus
    # in both regions, one column joins them and the others keep to their own
    for column, (group, *_) in enumerate(plan):
        wanted = []
        for net, places in terminals.items():
            here = [(x, y) for where, x, y in places if where == column]
            if not here:
                continue
            regions = defaultdict(list)
            for x, y in here:
                regions[region_of(y)].append((x, y))
            split_buses = (net, 0) in buses and (net, 1) in buses and column != joiner(terminals[net], region_of)
            groups = list(regions.items()) if split_buses else [(None, here)]
            for region, places_here in groups:
                ys = [y for _, y in places_here]
                reached = [y for key, y in buses.items() if key[0] == net and region in (None, key[1])]
                span = ys + reached
                fixed = None
                if net == group:
                    span.append(top_edge - 0.145)
                    fixed = TRACKS[OUTPUT_TRACK]
                if INPUTS_BELOW.fullmatch(net):
                    span.append(bottom_edge + 0.145)
                # short lines are lengthened to the least metal area
                low, high = min(span), max(span)
                stretch = max(0, SHORTEST - 0.29 - (high - low)) / 2
                wanted.append((net, low - stretch, high + stretch, fixed, places_here, reached))
        for net, track in assign(pen, lefts[column], wanted, column).items():
            if INPUTS_BELOW.fullmatch(net):
                x = lefts[column] + track
                pen.label(METAL3, db.DBox(x - LINE / 2, bottom_edge, x + LINE / 2, bottom_edge + 1.0), net)
        if group:
            x = lefts[column] + TRACKS[OUTPUT_TRACK]
            pen.label(METAL3, db.DBox(x - LINE / 2, top_edge - 1.0, x + LINE / 2, top_edge), group)

    return finish(cell, kit)


def joiner(places, region_of):
    """The leftmost column with the net in both row regions, else its leftmost column."""
    both = sorted(column for column in {place[0] for place in places}
                  if {region_of(y) for where, _, y in places if where == column} == {0, 1})
    return both[0] if both else min(place[0] for place in places)


def assign(pen, left, wanted, column):
    """Left-edge track assignment in one column, the fixed tracks first; returns {net: track offset}."""
    ends = {index: [] for index in range(len(TRACKS))}
    chosen = {}
    for net, low, high, fixed, places, bus_ys in sorted(wanted, key=lambda item: (item[3] is None, item[1])):
        if fixed is not None:
            choices = [TRACKS.index(fixed)]
        elif PREDRIVER.fullmatch(net):
            choices = range(len(TRACKS) - 2, -1, -1)
        else:
            choices = SPREAD
        for index in choices:
            if all(high + 0.5 <= other_low or other_high + 0.5 <= low for other_low, other_high in ends[index]):
                break
        else:
            raise ValueError(f"column {column}: no track left for {net}")
        ends[index].append((low, high))
        x = left + TRACKS[index]
        chosen[net] = TRACKS[index]
        pen.box(METAL3, x - LINE / 2, low - 0.145, x + LINE / 2, high + 0.145)
        for place_x, place_y in places:
            start, end = min(place_x, x) - 0.145, max(place_x, x) + 0.145
            if end - start < SHORTEST:
                if (start + end) / 2 < left + COLUMN / 2:
                    end = start + SHORTEST
                else:
                    start = end - SHORTEST
            pen.box(METAL2, start, place_y - LINE / 2, end, place_y + LINE / 2)
            pen.square(VIA2, x, place_y, VIA)
        for bus_y in bus_ys:
            pen.square(VIA3, x, bus_y, VIA)
    return chosen


SHOWN = {(layer, 0) for layer in (ACTIV, GATPOLY, NWELL, METAL1, METAL2, METAL3, METAL4)} | {(layer, LABEL) for layer in (METAL1, METAL3, METAL4)}
