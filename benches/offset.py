#!/usr/bin/env python3
"""In-place offset of one mismatch sample, before and after its trim search."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure
from leaps.frontend import TRIM_MIDDLE, FrontEnd
from leaps.spice import bench_main, Corner, work_folder


def main():
    corner = Corner.from_environment()
    front_end = FrontEnd(corner, work_folder())
    result = front_end.trim_search()
    print(f"untrimmed_mv = {result.offsets[TRIM_MIDDLE] * 1e3:.4f}")
    print(f"trim_code = {result.code}")
    print(f"residual_lsb = {abs(result.residual) / corner.vdd * measure.CODES:.4f}")
    print(f"decisions = {front_end.runs}")


if __name__ == "__main__":
    bench_main("offset", main)
