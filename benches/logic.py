#!/usr/bin/env python3
"""Icarus benches of rtl/sar_ctrl.sv: the self-checking testbench around the model, and the reset test."""

import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps.cdac import GROUP_UNITS
from leaps.logic import compile_testbench, read_count, run_testbench
from leaps.model import Parameters
from leaps.spice import ROOT, bench_main, work_folder

# ideal front end, in units of 6.6 fF
UNIT = 6.6e-15
TOP_PARASITIC = 300e-15
MODEL_SEED = 1
STIMULUS_SEED = 1

CHECKING_SOURCES = [ROOT / "tb" / "sar_ctrl_tb.sv", ROOT / "model" / "leaps_frontend.sv",
                    ROOT / "rtl" / "sar_ctrl.sv"]
RESET_SOURCES = [ROOT / "tb" / "sar_ctrl_reset_tb.sv", ROOT / "rtl" / "sar_ctrl.sv"]


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # the model keeps its kT/C noise, far below half an LSB at a bin centre
    parameters = Parameters(vdd=1.2, temperature=27.0,
                            capacitance={name: units * UNIT for name, units in GROUP_UNITS.items()},
                            parasitic=TOP_PARASITIC, msb_offset=0.0, sigma=0.0, seed=MODEL_SEED)

    program = compile_testbench(folder, "sar_ctrl_tb", CHECKING_SOURCES)
    output = run_testbench(program, parameters.plusargs() + [f"+stimulus_seed={STIMULUS_SEED}"], folder)
    finished = "sar_ctrl_tb finished"
    conversions = read_count(output, "conversions", finished)
    checks = read_count(output, "checks", finished)
    failures = read_count(output, "failures", finished)

    program = compile_testbench(folder, "sar_ctrl_reset_tb", RESET_SOURCES)
    output = run_testbench(program, [], folder)
    finished = "sar_ctrl_reset_tb finished"
    reset_checks = read_count(output, "checks", finished)
    unknown_outputs = read_count(output, "unknown_outputs", finished)
    # conversions after the reset that missed the register file's reset values
    reset_failures = read_count(output, "failures", finished)

    print(f"conversions = {conversions}")
    print(f"checks = {checks}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_failures = {reset_failures}")
    print(f"failures = {failures + reset_failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    bench_main("logic", main)
