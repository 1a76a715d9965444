#!/usr/bin/env python3
"""Estimate the comparator's input-referred noise from ngspice .noise of its input pair."""

import argparse
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leaps.measure import CODES
from leaps.noise import (BOLTZMANN, DRAIN_SHARE, LOAD_OHMS, NETLIST, THRESHOLD, WHITE_FREQUENCY,
                         NoiseError, estimate, instance_line, read_devices)
from leaps.spice import SimulationError

CORNERS = ["tt", "ss_cold", "ff_hot"]

ARRAY_FARADS = 1.8e-12
BUDGET_LSB = 0.1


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


def deck_head(corner, options):
    """Kit models, options and temperature, and the supply, shared by both decks."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = []
    for library in ("cornerMOShv.lib", "cornerMOSlv.lib"):
        path = models / library
        if not path.is_file():
            raise NoiseError(f"kit model library missing: {path}")
        lines.append(f".lib {path} mos_{corner['process']}")
    lines += [f".option {options}", f".temp {corner['temp']}",
              f"vsupply vdd vss {corner['vdd']}", "vground vss 0 0"]
    return lines


def sampled_lsb(corner):
    return math.sqrt(BOLTZMANN * (corner["temp"] + 273.15) / ARRAY_FARADS) / (corner["vdd"] / CODES)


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
        result = estimate(deck_head(corner, options), corner["vdd"], devices, folder)
        result["sampled_lsb"] = sampled_lsb(corner)
        result["total_lsb"] = math.hypot(result["sigma_lsb"], result["sampled_lsb"])
        results.append((corner, result))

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
