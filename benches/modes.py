#!/usr/bin/env python3
"""Every search mode on the whole macro and on the model, against the ideal results of leaps/modes.py."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure, modes
from leaps.frontend import MSB_TRIAL, FrontEnd, ModeConversion, mode_conversions
from leaps.model import Model, block_parameters
from leaps.spice import bench_main, Corner, work_folder
from leaps.stress import StressError

RESET_REGISTERS = (0x08, 0x80, 0, 0, 0, 0, 0, 0)
RESOLUTION_BITS = 4
# two edges in the upper half, so the search over them takes two steps
EDGES = (100, 150, 180)
BINS_REGISTER = (len(EDGES) << 4) | RESOLUTION_BITS


@dataclass
class Case:
    """One conversion: its input in LSB, its mode and the register writes taken before it."""
    name: str
    position: float
    mode: int
    writes: tuple = ()


def threshold_pair(threshold):
    """Inputs 0.6 LSB either side of a threshold, the first conversion writing it."""
    return [Case(f"threshold{threshold}_below", threshold - 0.6, modes.THRESHOLD, ((1, threshold),)),
            Case(f"threshold{threshold}_above", threshold + 0.6, modes.THRESHOLD)]


def resolution(position, writes=()):
    return Case(f"resolution_code{math.floor(position)}", position, modes.RESOLUTION, writes)


def bins(edge):
    return [Case(f"bins_edge{edge}_below", edge - 0.6, modes.BINS),
            Case(f"bins_edge{edge}_above", edge + 0.6, modes.BINS)]


# three runs side by side. every threshold write changes the result that the
# old threshold would give, so a write that is lost shows. the full-resolution
# inputs sit in the middle of their codes, 0.5 LSB from both neighbours,
# because a full search always tries both levels around the input. the last
# code steps down from 113 above the trial at 64 that the step limit puts
# first, and the threshold conversion between must leave it alone
RUNS = {
    "thresholds": [
        resolution(47.4, ((0, RESOLUTION_BITS),)),
        resolution(96.6),
        *threshold_pair(37),
        *threshold_pair(101),
        *threshold_pair(155),
        Case("threshold219_below", 218.4, modes.THRESHOLD, ((1, 219),)),
    ],
    "bins": [
        resolution(191.4, ((0, BINS_REGISTER), (1, EDGES[0]), (2, EDGES[1]))),
        resolution(208.6, ((3, EDGES[2]),)),
        *bins(EDGES[0]),
        *bins(EDGES[1]),
        *bins(EDGES[2]),
    ],
    "last_code": [
        Case("last_first_full", 110.5, modes.FULL),
        Case("last_step0", 110.5, modes.LAST),
        Case("last_step_up3", 113.5, modes.LAST),
        Case("threshold219_above", 219.6, modes.THRESHOLD, ((1, 219),)),
        Case("last_step_down40", 73.5, modes.LAST),
        Case("last_step_up130", 203.5, modes.LAST),
    ],
}


def config(registers):
    """The search settings that the register file holds."""
    if len(registers) != 8 or any(not 0 <= value < 256 for value in registers):
        raise measure.MeasureError(f"eight register bytes expected, got {registers!r}")
    resolution_bits = registers[0] & 0x0F
    count = (registers[0] >> 4) & 0x07
    return modes.Config(resolution=resolution_bits if 1 <= resolution_bits <= 8 else 8,
                        threshold=registers[1], edges=list(registers[1:1 + count]))


def ideal_code(position):
    if not 0 <= position < measure.CODES:
        raise measure.MeasureError(f"input at {position} LSB is outside the range")
    return math.floor(position)


def expectations(cases):
    """Ideal search of each case in order, carrying the register file and the last code."""
    registers = list(RESET_REGISTERS)
    last_code = None
    searches = []
    for case in cases:
        for address, data in case.writes:
            registers[address] = data
        search = modes.search(ideal_code(case.position), case.mode, config(registers), last_code)
        last_code = search.last_code
        searches.append(search)
    return searches


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    lsb = corner.vdd / measure.CODES

    front_end = FrontEnd(corner, folder / "trim")
    result = front_end.trim_search()
    trim = result.code
    print(f"trim_code = {trim}")
    print(f"residual_lsb = {abs(result.residual) / lsb:.4f}")
    print(f"decisions = {front_end.runs}")

    searches = {tag: expectations(cases) for tag, cases in RUNS.items()}
    conversions = {tag: [ModeConversion(case.position * lsb, case.mode, case.writes, len(search.trials))
                         for case, search in zip(cases, searches[tag])]
                   for tag, cases in RUNS.items()}
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        runs = {tag: pool.submit(mode_conversions, corner, folder, plan, trim, tag)
                for tag, plan in conversions.items()}
        # the model takes the trim search's msb flip alone and runs noiseless,
        # as the transients do. fitting other trial codes as convert does
        # would cost some 20 more decisions a corner
        parameters = block_parameters(corner, folder / "model", {MSB_TRIAL: result.flips[trim].level},
                                      trim, noise=False)
        codes = {tag: run.result() for tag, run in runs.items()}

    model = Model(folder / "model")
    wrong = model_wrong = mismatches = 0
    for tag, cases in RUNS.items():
        settings = [(case.mode, case.writes) for case in cases]
        model_codes = model.convert(parameters, [conversion.vin for conversion in conversions[tag]],
                                    trim, tag, settings)
        for case, search, code, model_code in zip(cases, searches[tag], codes[tag], model_codes):
            print(f"{case.name}_result = {code}")
            print(f"{case.name}_expected = {search.result}")
            print(f"{case.name}_model = {model_code}")
            wrong += code != search.result
            model_wrong += model_code != search.result
            mismatches += model_code != code
    print(f"wrong_results = {wrong}")
    print(f"model_wrong_results = {model_wrong}")
    print(f"model_mismatches = {mismatches}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    bench_main("modes", main, (StressError,))
