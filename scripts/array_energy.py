#!/usr/bin/env python3
"""Estimate the array's switching energy over one search from its capacitances."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leaps.frontend import TRIM_MIDDLE
from leaps.measure import MeasureError
from leaps.switching import GROUND, read_capacitors, search_energy


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=ROOT / "ip" / "cdac.spice",
                        help="netlist holding cdac, such as cells.spice of an energy run (extracted)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--vin", type=float, default=0.4, help="input as a fraction of vdd")
    parser.add_argument("--trim", type=int, default=TRIM_MIDDLE, help="trim code, 16 as in the energy bench")
    arguments = parser.parse_args()

    try:
        capacitors = read_capacitors(arguments.netlist.read_text())
    except (OSError, MeasureError) as error:
        print(f"array_energy: {error}", file=sys.stderr)
        sys.exit(1)

    # the same search on three nested sets of capacitors
    on_top = {pair: value for pair, value in capacitors.items() if "top" in pair}
    to_ground = {pair: value for pair, value in capacitors.items() if "top" in pair or GROUND in pair}
    vin = arguments.vin * arguments.vdd
    for label, subset in (("top", on_top), ("top_and_ground", to_ground), ("all", capacitors)):
        code, energy = search_energy(subset, arguments.vdd, vin, arguments.trim)
        print(f"code_{label} = {code}")
        print(f"energy_{label}_pj = {energy * 1e12:.3f}")


if __name__ == "__main__":
    main()
