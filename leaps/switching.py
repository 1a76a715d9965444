"""Energy that the bottom-plate drivers put into the array over one search, from its capacitances.

Every plate moves at once to its trial level and TOP and any other undriven
node settle by charge sharing, so the estimate leaves out the drivers
themselves and every resistive loss beyond the ideal charge transfer.
"""

import re

import numpy

from .cdac import SEARCH_GROUPS, TRIM_GROUPS
from .frontend import TRIM_SAMPLED
from .measure import BITS, MeasureError

# cap_cmim at the typical corner
MIM_FARADS_PER_UM2 = 1.5e-15
MIM_FARADS_PER_UM = 40e-18
GROUND = "vss"
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")


def read_capacitors(text, cell="cdac", scale=1.0):
    """Capacitance between each pair of nodes of one subcircuit, in farads.

    MIM devices are sized by the kit's area and perimeter densities times
    scale, and extracted wire capacitors (names starting with c) are taken as
    printed.
    """
    lines = text.splitlines()
    head = f".subckt {cell} "
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(head))
    except StopIteration:
        raise MeasureError(f"no subcircuit {cell} in the netlist") from None
    capacitors = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower().startswith(".ends"):
            return capacitors
        if fields[0].lower().startswith("c"):
            value = float(fields[3])
        elif "cap_cmim" in fields:
            size = dict(SIZE.findall(line))
            if set(size) != {"w", "l"}:
                raise MeasureError(f"cap_cmim without w and l: {line}")
            width, length = float(size["w"]), float(size["l"])
            value = scale * (MIM_FARADS_PER_UM2 * width * length + MIM_FARADS_PER_UM * 2 * (width + length))
        else:
            continue
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            pair = tuple(sorted((first, second)))
            capacitors[pair] = capacitors.get(pair, 0.0) + value
    raise MeasureError(f"subcircuit {cell} has no .ends")


def search_energy(capacitors, vdd, vin, trim=TRIM_SAMPLED):
    """Code and energy drawn from vdd by the plates over one search.

    The plates start at vin (trim plates at their sampling code) with TOP at vdd, and the
    first trial code also moves the trim plates to trim, as bpswitch does.
    A bit stays while TOP is below vdd.
    """
    nodes = sorted({node for pair in capacitors for node in pair} | {"top", GROUND})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for (first, second), value in capacitors.items():
        i, j = index[first], index[second]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    plates = SEARCH_GROUPS + TRIM_GROUPS
    driven = [index[node] for node in nodes if node in plates or node == GROUND]
    floating = [index[node] for node in nodes if node not in plates and node != GROUND]
    sharing = numpy.linalg.solve(matrix[numpy.ix_(floating, floating)],
                                 -matrix[numpy.ix_(floating, driven)])

    levels = {node: 0.0 for node in nodes}
    for node in SEARCH_GROUPS:
        levels[node] = vin
    for bit, node in enumerate(TRIM_GROUPS):
        levels[node] = vdd if (TRIM_SAMPLED >> (4 - bit)) & 1 else 0.0
    levels["top"] = vdd

    energy = 0.0
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        target = {node: vdd if (trial >> (7 - position)) & 1 else 0.0
                  for position, node in enumerate(SEARCH_GROUPS[:BITS])}
        target["b0"] = 0.0
        for position, node in enumerate(TRIM_GROUPS):
            target[node] = vdd if (trim >> (4 - position)) & 1 else 0.0

        step = numpy.zeros(len(nodes))
        for node, level in target.items():
            if node in index:
                step[index[node]] = level - levels[node]
        step[floating] = sharing @ step[driven]
        charge = matrix @ step
        energy += vdd * sum(charge[index[node]] for node, level in target.items()
                            if node in index and level == vdd)
        for node in nodes:
            levels[node] += step[index[node]]

        if levels["top"] < vdd:
            code = trial
    return code, energy
