#!/usr/bin/env python3
"""SNDR of the model for one mismatch sample, with the sample's array and in-place offset."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

import math
import os

from leaps.frontend import MSB_TRIAL, TRIM_MIDDLE, FrontEnd
from leaps.model import Model, block_parameters
from leaps.spectrum import coherent_cycles, sndr_db
from leaps.spice import bench_main, Corner, work_folder

SAMPLES = 10_000
FREQUENCY = 1.67e3
RATE = 100e3
LEVEL_DB = -0.5


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    result = FrontEnd(corner, folder / "trim").trim_search()

    # one comparator offset, from the msb flip at the middle trim code, and the
    # .noise estimate of the comparator noise, since ngspice's devices are
    # silent in a transient
    parameters = block_parameters(corner, folder / "model", {MSB_TRIAL: result.flips[TRIM_MIDDLE].level})
    samples = int(os.environ.get("LEAPS_SINE_SAMPLES", SAMPLES))
    cycles = coherent_cycles(FREQUENCY, RATE, samples)
    vdd = corner.vdd
    amplitude = vdd / 2 * 10 ** (LEVEL_DB / 20)
    levels = [vdd / 2 + amplitude * math.sin(2 * math.pi * cycles * k / samples) for k in range(samples)]
    codes = Model(folder / "model").convert(parameters, levels, result.code, "sine")

    print(f"samples = {samples}")
    print(f"input_hz = {cycles * RATE / samples:.1f}")
    print(f"trim_code = {result.code}")
    print(f"model_offset_mv = {parameters.msb_offset * 1e3:.4f}")
    print(f"model_sigma_uv = {parameters.sigma * 1e6:.2f}")
    print(f"sndr_db = {sndr_db(codes, cycles):.2f}")


if __name__ == "__main__":
    bench_main("sndr", main)
