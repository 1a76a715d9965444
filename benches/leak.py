#!/usr/bin/env python3
"""Top-plate droop with top held at 1.5 VDD from rise 2 to rise 11."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure
from leaps.frontend import PERIOD, TRIM_MIDDLE, Sequence, top_samples
from leaps.spice import bench_main, Corner, work_folder


def main():
    corner = Corner.from_environment()
    vdd = corner.vdd

    # vin at 0 with trial code 1000_0000 puts top at 1.5 vdd; no decisions,
    # so only leakage moves it
    sequence = Sequence(vdd=vdd, code=0b1000_0000, compare_cycles=(), stop_cycle=11.1)
    sequence.sample_end = sequence.rise(11)
    reads = {"top_before": sequence.rise(2) - 20e-9,
             "top_held": sequence.rise(2) + 0.6 * PERIOD,
             "top_end": sequence.rise(11) - 10e-9}
    # the kit's tolerances resolve top only to reltol times 1.9 V, some 0.04 LSB,
    # so this run resolves 2 uV
    top = top_samples(corner, work_folder(), "leak", sequence, 0.0, TRIM_MIDDLE, reads,
                      options="reltol=1e-6 vntol=1e-9")

    gain = (top["top_held"] - top["top_before"]) / (vdd / 2)
    if not 0.5 < gain <= 1.0:
        raise measure.MeasureError(f"array gain {gain:.3f} is not plausible, top did not reach 1.5 vdd")
    droop = top["top_end"] - top["top_held"]
    print(f"top_held_v = {top['top_held']:.5f}")
    print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"gain = {gain:.4f}")
    print(f"error_lsb = {abs(droop) / gain / (vdd / measure.CODES):.4f}")


if __name__ == "__main__":
    bench_main("leak", main)
