#!/usr/bin/env python3
"""Trim search in place, then the eight bench levels on the whole macro."""

import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure
from leaps.frontend import FrontEnd, conversion
from leaps.spice import bench_main, Corner, work_folder

LEVEL_WORKERS = 4


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    vdd = corner.vdd

    trim, residual, offsets = FrontEnd(corner, folder / "trim").trim_search()
    for code, offset in sorted(offsets.items()):
        print(f"offset_trim{code}_mv = {offset * 1e3:.4f}")
    print(f"trim_code = {trim}")
    print(f"residual_lsb = {abs(residual) / vdd * measure.CODES:.4f}")

    levels = measure.ideal_levels(vdd)

    def convert(index):
        vin = levels[index]
        step_to = vdd if vin < vdd / 2 else 0.0
        return conversion(corner, folder, vin, trim, f"level_{index}", step_to=step_to)

    with ThreadPoolExecutor(max_workers=LEVEL_WORKERS) as pool:
        codes = list(pool.map(convert, range(len(levels))))
    for index, (vin, code) in enumerate(zip(levels, codes)):
        print(f"level{index}_code = {code}")
        print(f"level{index}_error_lsb = {measure.code_error_lsb(vin, vdd, code):.4f}")
    print(f"error_lsb = {measure.worst_code_error_lsb(levels, vdd, codes):.4f}")


if __name__ == "__main__":
    bench_main("convert", main)
