#!/usr/bin/env python3
"""Full-code DNL and INL of the model, from a slow ramp, with the array of this corner."""

import os
import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps.frontend import TRIM_SAMPLED
from leaps.linearity import dnl_inl, ramp_levels, worst
from leaps.model import Model, block_parameters
from leaps.spice import bench_main, Corner, work_folder

STEPS_PER_CODE = 64


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    steps = int(os.environ.get("LEAPS_STEPS_PER_CODE", STEPS_PER_CODE))

    # no comparator offset and the trim plates left at their sampling code,
    # either of which would move every transition alike, and the .noise
    # estimate of the comparator noise
    parameters = block_parameters(corner, folder)
    first, step, levels = ramp_levels(corner.vdd, steps)
    codes = Model(folder / "model").convert(parameters, levels, TRIM_SAMPLED, "ramp")
    dnl, inl = dnl_inl(codes, first, step)

    print(f"steps_per_code = {steps}")
    print(f"worst_dnl_code = {1 + max(range(len(dnl)), key=lambda k: abs(dnl[k]))}")
    print(f"dnl_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(worst(inl)):.4f}")


if __name__ == "__main__":
    bench_main("linearity", main)
