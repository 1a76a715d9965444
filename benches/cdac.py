#!/usr/bin/env python3
"""Group capacitances of the array from the charge each bottom plate draws."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps.cdac import SEARCH_WEIGHTS, TRIM_WEIGHTS, worst_weight_error_lsb
from leaps.frontend import pwl
from leaps.spice import bench_main, Corner, run_deck, work_folder

WINDOW = 20e-9
RAMP = 5e-9
STEP = 1.0


def main():
    corner = Corner.from_environment()
    groups = list(SEARCH_WEIGHTS) + list(TRIM_WEIGHTS)
    stop = (len(groups) + 1) * WINDOW + WINDOW

    # each plate ramps by 1 V in a window of its own while top is held at 0 V;
    # the last window lifts top itself to get its parasitic to vss
    lines = []
    prints = []
    for index, name in enumerate(groups + ["top"]):
        begin = (index + 0.5) * WINDOW
        node = "top_src" if name == "top" else name
        points = [(0, 0), (begin, 0), (begin + RAMP, STEP), (stop, STEP)]
        lines.append(f"vramp_{name} {node} 0 {pwl(points)}")
        prints += [f"meas tran q_{name} integ i(vtop) from={begin - 1e-9:.6g} to={begin + RAMP + 5e-9:.6g}",
                   f'echo "q_{name} = $&q_{name}"']
    lines.append("vtop top_src top 0")
    pins = " ".join(groups)
    text = "\n".join([
        "leaps cdac group capacitances",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *lines,
        f"xarray top {pins} 0 cdac",
        ".control",
        "set num_threads=1",
        "save i(vtop)",
        f"tran 0.1n {stop:.6g}",
        *prints,
        ".endc",
        ".end",
        "",
    ])
    charge = run_deck(work_folder(), "cdac", text, [f"q_{name}" for name in groups + ["top"]])

    capacitance = {name: -charge[f"q_{name}"] / STEP for name in groups}
    array = sum(capacitance.values())
    parasitic = charge["q_top"] / STEP - array
    for name in groups:
        print(f"c_{name}_ff = {capacitance[name] * 1e15:.4f}")
    print(f"c_array_ff = {array * 1e15:.3f}")
    print(f"c_top_parasitic_ff = {parasitic * 1e15:.3f}")
    print(f"weight_error_lsb = {worst_weight_error_lsb(capacitance):.4f}")


if __name__ == "__main__":
    bench_main("cdac", main)
