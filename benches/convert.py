#!/usr/bin/env python3
"""Trim search in place, then the eight bench levels on the whole macro and on the model."""

import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure
from leaps.frontend import TRIM_MIDDLE, FrontEnd, conversions
from leaps.model import Model, block_parameters, fit_offsets
from leaps.spice import bench_main, Corner, work_folder


FITTED_CODES = (64, 192, 32, 224)
HELD_OUT_CODES = (96, 200)


def fit_model(front_end, corner, folder, result):
    """Model parameters fitted to in-place flips at a few trial codes, with held-out flips printed.

    The model runs noiseless here, because ngspice's devices are silent in a
    transient.
    """
    trim = result.code
    parameters = block_parameters(corner, folder / "model", noise=False)
    parameters, flips, last = fit_offsets(front_end, parameters, trim, result.flips[trim], FITTED_CODES)
    print(f"model_msb_offset_mv = {parameters.msb_offset * 1e3:.4f}")
    for code, offset in sorted(parameters.offsets.items()):
        print(f"model_offset_code{code}_mv = {offset * 1e3:.4f}")

    # flips at codes left out of the fit, against the model's transitions
    errors = []
    for code in HELD_OUT_CODES:
        predicted = parameters.transition(code, trim)
        last = front_end.flip(trim, predicted, last, code)
        errors.append(predicted - last.level)
        print(f"heldout_code{code}_level_mv = {last.level * 1e3:.4f}")
        print(f"heldout_code{code}_error_mv = {errors[-1] * 1e3:.4f}")
    print(f"heldout_error_mv = {max(abs(error) for error in errors) * 1e3:.4f}")
    print(f"fit_decisions = {front_end.runs - result.probes}")
    return parameters


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    vdd = corner.vdd

    front_end = FrontEnd(corner, folder / "trim")
    result = front_end.trim_search()
    trim = result.code
    for code, offset in sorted(result.offsets.items()):
        print(f"offset_trim{code}_mv = {offset * 1e3:.4f}")
    print(f"trim_code = {trim}")
    print(f"residual_lsb = {abs(result.residual) / vdd * measure.CODES:.4f}")
    print(f"centred_offset_lsb = {abs(result.offsets[TRIM_MIDDLE]) / vdd * measure.CODES:.4f}")
    print(f"decisions = {front_end.runs}")

    # four runs of two back-to-back conversions, each with a large input
    # change between them, beside the model's fit
    levels = measure.ideal_levels(vdd)
    pairs = [(0, 7), (6, 1), (2, 5), (4, 3)]
    with ThreadPoolExecutor(max_workers=len(pairs)) as pool:
        runs = pool.map(
            lambda pair: conversions(corner, folder, [levels[k] for k in pair], trim, f"levels_{pair[0]}_{pair[1]}"),
            pairs)
        parameters = fit_model(front_end, corner, folder, result)
        results = list(runs)
    codes = [None] * len(levels)
    for pair, pair_codes in zip(pairs, results):
        for index, code in zip(pair, pair_codes):
            codes[index] = code
    for index, (vin, code) in enumerate(zip(levels, codes)):
        print(f"level{index}_code = {code}")
        print(f"level{index}_error_lsb = {measure.code_error_lsb(vin, vdd, code):.4f}")
    print(f"error_lsb = {measure.worst_code_error_lsb(levels, vdd, codes):.4f}")

    model_codes = Model(folder / "model").convert(parameters, levels, trim, "levels")
    for index, code in enumerate(model_codes):
        print(f"model_level{index}_code = {code}")
    print(f"model_error_lsb = {max(abs(a - b) for a, b in zip(model_codes, codes))}")


if __name__ == "__main__":
    bench_main("convert", main)
