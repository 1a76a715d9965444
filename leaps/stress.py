"""Device voltage ratings: the MOS devices of the flattened macro and their margins."""

import itertools
import math
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_MODELS = LV_MODELS + HV_MODELS
PASSIVES = ("cap_cmim", "cparasitic", "rhigh", "rppd", "rsil")
ELEMENT_KINDS = {"c": "capacitor", "r": "resistor", "l": "inductor", "d": "diode",
                 "v": "voltage source", "i": "current source", "m": "mosfet", "q": "bipolar"}
LOGIC = "sar_ctrl"
CELL_PREFIX = "sg13g2_"
GROUND = "0"

# ratings at 1.3 V
LV_LIMIT = 1.6
HV_GATE_LIMIT = 3.0
HV_BULK_LIMIT = 3.0
FORWARD_LIMIT = 0.3

PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")


class StressError(ValueError):
    """The netlist or the waveforms can't be rated."""


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: dict

    @property
    def is_pmos(self):
        return self.model.endswith("pmos")

    @property
    def is_hv(self):
        return self.model in HV_MODELS


@dataclass(frozen=True)
class Check:
    name: str
    plus: str
    minus: str
    limit: float
    forward: bool = False


@dataclass(frozen=True)
class Stress:
    device: str
    model: str
    check: str
    stress: float
    limit: float
    time: float

    @property
    def margin(self):
        return self.limit - self.stress


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclass
class Flattened:
    devices: list
    unchecked: Counter
    skipped: Counter


# netlist text

def logical_lines(text):
    """Lines with comments dropped, continuations joined and everything lower-cased."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\S*\{[^}]*\}\S*|\S+", line)


def split_nets(fields):
    """Leading fields up to the first parameter, so nets and the subcircuit name."""
    nets = []
    for field in fields:
        if "=" in field or field == "params:":
            break
        nets.append(field)
    return nets


def expand_includes(path, seen=None):
    """Text of a netlist file with its .include files inserted."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    if not path.is_file():
        raise StressError(f"netlist {path} does not exist")
    parts = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            parts.append(expand_includes(path.parent / name, seen))
        else:
            parts.append(line)
    return "\n".join(parts)


def read_subcircuits(text, library=None, global_nets=None):
    """Subcircuit definitions of a netlist text, added to library."""
    library = {} if library is None else library
    global_nets = set() if global_nets is None else global_nets
    current = None
    in_control = False
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0]
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {fields[1]} opens inside {current.name}")
            if len(fields) < 2:
                raise StressError(f"subcircuit without a name: {line!r}")
            current = Subcircuit(fields[1], split_nets(fields[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(f".ends without a subcircuit: {line!r}")
            library[current.name] = current
            current = None
        elif keyword == ".global":
            global_nets.update(fields[1:])
        elif keyword.startswith(".") or current is None:
            continue
        else:
            current.elements.append(fields)
    if current is not None:
        raise StressError(f"subcircuit {current.name} has no .ends")
    return library


# flattening

def flatten(cells_text, top_text, instance_line):
    """Every MOS device under the bench's instance, with ngspice's node names."""
    global_nets = set()
    library = read_subcircuits(cells_text, global_nets=global_nets)
    read_subcircuits(top_text, library, global_nets)
    lines = logical_lines(instance_line)
    if len(lines) != 1 or not lines[0].startswith("x"):
        raise StressError(f"not one subcircuit instance: {instance_line!r}")
    fields = tokens(lines[0])
    result = Flattened([], Counter(), Counter())
    _expand(fields, "", {}, library, global_nets, result)
    return result


def _net(name, prefix, ports, global_nets):
    if name in (GROUND, "gnd"):
        return GROUND
    if name in ports:
        return ports[name]
    if name in global_nets or not prefix:
        return name
    return f"{prefix}.{name}"


def _expand(fields, prefix, ports, library, global_nets, result):
    name = fields[0]
    path = f"{prefix}.{name}" if prefix else name
    nets = split_nets(fields[1:])
    if len(nets) < 2:
        raise StressError(f"instance {path} has no subcircuit name")
    target = nets.pop()
    nets = [_net(net, prefix, ports, global_nets) for net in nets]

    if target == LOGIC or target.startswith(CELL_PREFIX):
        result.skipped[target] += 1
        return
    if target in MOS_MODELS:
        if len(nets) != 4:
            raise StressError(f"{path} ({target}) has {len(nets)} nets, not d g s b")
        result.devices.append(Device(path, target, dict(zip("dgsb", nets))))
        return
    if target in PASSIVES:
        result.unchecked[target] += 1
        return
    if target not in library:
        raise StressError(f"no definition of subcircuit {target} (instance {path})")

    subcircuit = library[target]
    if len(nets) != len(subcircuit.ports):
        raise StressError(f"{path} gives {len(nets)} nets to {target}, "
                          f"which has {len(subcircuit.ports)} ports")
    inner = dict(zip(subcircuit.ports, nets))
    for element in subcircuit.elements:
        if element[0].startswith("x"):
            _expand(element, path, inner, library, global_nets, result)
        else:
            letter = element[0][0]
            result.unchecked[ELEMENT_KINDS.get(letter, f"{letter} element")] += 1


# ratings

def checks(device):
    """Every rated quantity of one device."""
    if device.model not in MOS_MODELS:
        raise StressError(f"{device.path}: no rating for {device.model}")
    rated = []
    for pair in PAIRS:
        if not device.is_hv:
            limit = LV_LIMIT
        elif "g" in pair or pair == "ds":
            limit = HV_GATE_LIMIT
        else:
            limit = HV_BULK_LIMIT
        rated.append(Check(pair, pair[0], pair[1], limit))

    # a junction is forward-biased when the p side is above the n side
    for terminal in "ds":
        if device.is_pmos:
            rated.append(Check(f"{terminal}b_forward", terminal, "b", FORWARD_LIMIT, True))
        else:
            rated.append(Check(f"{terminal}b_forward", "b", terminal, FORWARD_LIMIT, True))
    return rated


def device_stress(devices, times, voltages):
    """Largest stress of every check of every device, with its time."""
    if not devices:
        raise StressError("no MOS device to rate")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise StressError("no time samples")
    missing = sorted({node for device in devices for node in device.nodes.values()
                      if node != GROUND and node not in voltages})
    if missing:
        raise StressError(f"{len(missing)} device nodes missing from the waveforms: "
                          + ", ".join(missing[:8]))
    zero = np.zeros_like(times)

    def wave(node):
        values = zero if node == GROUND else np.asarray(voltages[node], dtype=float)
        if values.shape != times.shape:
            raise StressError(f"node {node} has {values.size} samples against {times.size} times")
        return values

    results = []
    for device in devices:
        for check in checks(device):
            difference = wave(device.nodes[check.plus]) - wave(device.nodes[check.minus])
            if not check.forward:
                difference = np.abs(difference)
            index = int(np.argmax(difference))
            results.append(Stress(device.path, device.model, check.name,
                                  float(difference[index]), check.limit, float(times[index])))
    return results


def least_margin(stresses):
    """The stress of least margin; the first one listed on a tie."""
    if not stresses:
        raise StressError("no stress to compare")
    worst = stresses[0]
    for stress in stresses[1:]:
        if stress.margin < worst.margin:
            worst = stress
    return worst


# waveforms

def vector_name(header):
    match = re.fullmatch(r"v\((.+)\)", header.lower())
    return match.group(1) if match else header.lower()


def read_waveforms(path):
    """Times and node voltages from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"waveform file {path} was not written")
    with path.open() as stream:
        header = stream.readline().split()
        if not header:
            raise StressError(f"waveform file {path} is empty")
        if header[0].lower() != "time":
            raise StressError(f"{path}: first column is {header[0]!r}, not time")
        first = stream.readline()
        if not first.strip():
            raise StressError(f"waveform file {path} holds a header and no samples")
        try:
            table = np.loadtxt(itertools.chain([first], stream), dtype=float, ndmin=2)
        except ValueError as error:
            raise StressError(f"{path}: unparsable line after the header ({error})") from error
    if table.shape[1] != len(header):
        raise StressError(f"{path}: {table.shape[1]} columns against {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: values that are not finite numbers")
    voltages = {}
    for column, name in enumerate(header[1:], start=1):
        node = vector_name(name)
        if node != "time":
            voltages.setdefault(node, table[:, column])
    return table[:, 0], voltages


def node_names(devices):
    """Distinct terminal nodes of the devices, ground left out, in first-seen order."""
    seen = {}
    for device in devices:
        for node in device.nodes.values():
            if node != GROUND:
                seen.setdefault(node, None)
    return list(seen)


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise StressError(f"time {time:.6g} lies outside the waveform ({times[0]:.6g} to {times[-1]:.6g})")
    result = float(np.interp(time, times, values))
    if not math.isfinite(result):
        raise StressError(f"no value at {time:.6g}")
    return result


def least_difference_while(times, high, low, enables, threshold):
    """Least of high - low over the samples where every enable is above threshold, and its time."""
    high, low = np.asarray(high, float), np.asarray(low, float)
    window = np.ones(len(times), bool)
    for enable in enables:
        window &= np.asarray(enable, float) > threshold
    if not window.any():
        raise StressError("the enables are never all high together")
    difference = np.where(window, high - low, np.inf)
    index = int(np.argmin(difference))
    if not math.isfinite(difference[index]):
        raise StressError(f"no value at {times[index]:.6g}")
    return float(difference[index]), float(times[index])
