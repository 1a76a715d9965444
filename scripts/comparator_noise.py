#!/usr/bin/env python3
"""Estimate the comparator's input-referred noise from ngspice .noise of its input pair."""

import argparse
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leaps.measure import CODES
from leaps.spice import SimulationError, read_wrdata, run_deck, run_log

NETLIST = ROOT / "ip" / "comparator.spice"
CORNERS = ["tt", "ss_cold", "ff_hot"]
BOLTZMANN = 1.380649e-23

WHITE_FREQUENCY = 50e6
DRAIN_SHARE = 0.9
LOAD_OHMS = 1e3
THRESHOLD = 0.35
ARRAY_FARADS = 1.8e-12
BUDGET_LSB = 0.1

# device, the nodes the decks drive it by
DEVICES = {"xtail": ("tail", "ckc", "vss", "vss"),
           "xin_p": ("int_p", "inp", "tail", "vss"),
           "xin_n": ("int_n", "inn", "tail", "vss"),
           "xcap_p": ("vss", "int_p", "vss", "vss"),
           "xcap_n": ("vss", "int_n", "vss", "vss")}


class NoiseError(RuntimeError):
    """A netlist line, corner or simulated value the estimate needs is missing."""


def read_devices(path):
    """Instance lines of the devices in DEVICES, from the comparator subcircuit."""
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    inside = False
    found = {}
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "comparator"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] in DEVICES:
            if words[0] in found:
                raise NoiseError(f"{path}: {words[0]} is given twice")
            found[words[0]] = parse_instance(path, words)

    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise NoiseError(f"{path}: no line for {', '.join(missing)} in subckt comparator")
    return found


def parse_instance(path, words):
    name = words[0]
    if len(words) < 6:
        raise NoiseError(f"{path}: can't parse the line of {name}: {' '.join(words)}")
    nodes, model = tuple(words[1:5]), words[5]
    parameters = {}
    for word in words[6:]:
        match = re.fullmatch(r"([a-z_]\w*)=(\S+)", word)
        if not match:
            raise NoiseError(f"{path}: can't parse {word!r} on the line of {name}")
        parameters[match.group(1)] = match.group(2)
    for key in ("w", "l"):
        if key not in parameters:
            raise NoiseError(f"{path}: {name} has no {key}")
    if nodes != DEVICES[name]:
        raise NoiseError(f"{path}: {name} connects {' '.join(nodes)}, "
                         f"the decks drive it as {' '.join(DEVICES[name])}")
    return {"nodes": nodes, "model": model, "parameters": parameters}


def instance_line(name, device):
    sizes = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
    return f"{name} {' '.join(device['nodes'])} {device['model']} {sizes}"


def read_corners():
    limits = tomllib.loads((ROOT / "signoff" / "leaps.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "leaps.toml").read_text())
    table = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise NoiseError(f"signoff/leaps.limits.toml has no corner {', '.join(missing)}")
    options = config.get("spice", {}).get("options")
    if not options:
        raise NoiseError("signoff/leaps.toml has no [spice] options")
    return [table[name] for name in CORNERS], options


def deck_head(title, corner, options):
    """Title, kit models, options and temperature, and the supply, shared by both decks."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"{title}, {corner['name']}"]
    for library in ("cornerMOShv.lib", "cornerMOSlv.lib"):
        path = models / library
        if not path.is_file():
            raise NoiseError(f"kit model library missing: {path}")
        lines.append(f".lib {path} mos_{corner['process']}")
    lines += [f".option {options}", f".temp {corner['temp']}",
              f"vsupply vdd vss {corner['vdd']}", "vground vss 0 0"]
    return lines


def noise_deck(corner, options, devices):
    # the loads are written noisy=0 so that only the pair and tail reach the output sum
    vdd = corner["vdd"]
    return "\n".join([
        *deck_head("comparator input pair noise", corner, options),
        "vclock ckc vdd 0",
        "vinp inp vdd dc 0 ac 1",
        "vinn inn vdd 0",
        f"vbias bias vss {DRAIN_SHARE * vdd:.6g}",
        f"rload_p bias int_p {LOAD_OHMS:g} noisy=0",
        f"rload_n bias int_n {LOAD_OHMS:g} noisy=0",
        *(instance_line(name, devices[name]) for name in ("xtail", "xin_p", "xin_n")),
        ".control",
        "set num_threads=1",
        "noise v(int_p,int_n) vinp dec 20 1k 10g",
        "setplot noise1",
        "wrdata inoise.dat inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def integration_deck(corner, options, devices):
    # the reset devices are left out, and .ic holds the int nodes at vdd through the operating point instead
    vdd = corner["vdd"]
    return "\n".join([
        *deck_head("comparator integration time", corner, options),
        f"vclock ckc vss pulse(0 {vdd} 1n 100p 100p 500n 1u)",
        "vinp inp vdd 0",
        "vinn inn vdd 0",
        *(instance_line(name, devices[name]) for name in DEVICES),
        f".ic v(int_p)={vdd} v(int_n)={vdd}",
        ".control",
        "set num_threads=1",
        "tran 10p 200n",
        f"meas tran clock_edge when v(ckc)={vdd / 2:.6g} rise=1",
        f"meas tran threshold_reached when v(int_p)={vdd - THRESHOLD:.6g} fall=1",
        "let integration = threshold_reached - clock_edge",
        'echo "integration_time = $&integration"',
        ".endc",
        ".end",
        "",
    ])


def density_at(frequencies, values, frequency):
    """Log-log interpolation of a spectrum at one frequency."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            first, second = values[index - 1], values[index]
            if first <= 0 or second <= 0:
                break
            return math.exp(math.log(first) + share * math.log(second / first))
    raise NoiseError(f"no positive input noise density around {frequency:g} Hz")


def estimate(corner, options, devices, folder):
    spectrum = folder / "inoise.dat"
    spectrum.unlink(missing_ok=True)
    run_log(folder, "noise", noise_deck(corner, options, devices))
    frequencies, (density,) = read_wrdata(spectrum, 1)
    white = density_at(frequencies, density, WHITE_FREQUENCY)

    values = run_deck(folder, "integration", integration_deck(corner, options, devices),
                      ["integration_time"])
    time = values["integration_time"]
    if not math.isfinite(time) or time <= 0:
        raise NoiseError(f"{corner['name']}: integration time {time} s")

    vdd = corner["vdd"]
    lsb = vdd / CODES
    sigma = math.sqrt(white ** 2 / (2 * time))
    sampled = math.sqrt(BOLTZMANN * (corner["temp"] + 273.15) / ARRAY_FARADS)
    return {"white": white, "time": time, "sigma": sigma, "sigma_lsb": sigma / lsb,
            "sampled_lsb": sampled / lsb, "total_lsb": math.hypot(sigma, sampled) / lsb}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(tempfile.gettempdir()) / "noise",
                        help="run folder, one subfolder a corner")
    args = parser.parse_args()

    devices = read_devices(NETLIST)
    corners, options = read_corners()
    results = []
    for corner in corners:
        folder = args.folder.resolve() / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        results.append((corner, estimate(corner, options, devices, folder)))

    print("Comparator input-referred noise, an estimate")
    print(f"Devices read from {NETLIST.relative_to(ROOT)}:")
    for name, device in devices.items():
        print(f"  {instance_line(name, device)}")
    print(f"S_white is the .noise input density of xtail, xin_p and xin_n alone at "
          f"{WHITE_FREQUENCY / 1e6:g} MHz, with ckc and both gates at VDD")
    print(f"and both drains held near {DRAIN_SHARE:g} VDD by noiseless {LOAD_OHMS / 1e3:g} kOhm loads.")
    print(f"T runs from ckc rising to int_p falling by {THRESHOLD:g} V (taken as one nMOS threshold)")
    print("in a transient of the same devices with xcap_p and xcap_n, the int nodes starting at VDD.")
    print("sigma = sqrt(S_white / (2 T)) is the white noise through the integration window.")
    print("Flicker noise below the conversion rate acts as a slow offset and is left out.")
    print(f"kT/C is sampled onto the array with C = {ARRAY_FARADS * 1e12:g} pF nominal. "
          f"LSB = VDD/{CODES}.")
    print(f"The budget column judges the comparator sigma against {BUDGET_LSB:g} LSB.")
    print(f"Decks and logs are in {args.folder.resolve()}.")
    print()
    header = ("corner", "S_white nV/rtHz", "T ns", "sigma uV", "sigma LSB", "kT/C LSB",
              "rss LSB", "budget")
    rows = []
    for corner, result in results:
        verdict = "within" if result["sigma_lsb"] <= BUDGET_LSB else "over"
        rows.append((corner["name"], f"{result['white'] * 1e9:.2f}", f"{result['time'] * 1e9:.2f}",
                     f"{result['sigma'] * 1e6:.1f}", f"{result['sigma_lsb']:.4f}",
                     f"{result['sampled_lsb']:.4f}", f"{result['total_lsb']:.4f}", verdict))
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    for row in [header, *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, SimulationError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
