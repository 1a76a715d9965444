#!/usr/bin/env python3
"""Offset step of every trim code, referred to the input by the 1-unit group."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure
from leaps.frontend import TRIM_CODES, TRIM_MIDDLE, Sequence, top_samples
from leaps.spice import bench_main, Corner, work_folder

DWELL = 100e-9


def main():
    corner = Corner.from_environment()
    vdd = corner.vdd
    sequence = Sequence(vdd=vdd, compare_cycles=())
    first = sequence.rise(3)
    unit_step = first + TRIM_CODES * DWELL
    sequence.code = [(sequence.rise(2), 0b1000_0000), (unit_step, 0b1000_0001)]
    sequence.stop_cycle = (unit_step + 2 * DWELL - sequence.rise(0)) / (sequence.rise(1) - sequence.rise(0))

    trim_steps = [(0.0, TRIM_MIDDLE)] + [(first + k * DWELL, k) for k in range(TRIM_CODES)]
    reads = {f"top{k}": first + (k + 0.9) * DWELL for k in range(TRIM_CODES)}
    reads["top_unit"] = unit_step + 0.9 * DWELL
    top = top_samples(corner, work_folder(), "trim", sequence, vdd / 2, trim_steps, reads)

    unit = top["top_unit"] - top[f"top{TRIM_CODES - 1}"]
    if unit <= 0:
        raise measure.MeasureError(f"the 1-unit group moved top by {unit * 1e3:.3f} mV")
    lsb_mv = vdd / measure.CODES * 1e3
    referred = [top[f"top{k}"] / unit * lsb_mv for k in range(TRIM_CODES)]
    steps = [b - a for a, b in zip(referred, referred[1:])]
    print(f"unit_top_mv = {unit * 1e3:.4f}")
    print(f"step_min_mv = {min(steps):.4f}")
    print(f"range_lsb = {(referred[-1] - referred[0]) / lsb_mv:.3f}")
    print(f"step_max_mv = {measure.largest_step(referred):.4f}")


if __name__ == "__main__":
    bench_main("trim", main)
