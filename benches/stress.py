#!/usr/bin/env python3
"""Voltage ratings of every MOS device over back-to-back conversions, input steps and power-down."""

import csv
import resource
import sys

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure, stress
from leaps.frontend import COSIM_LOGIC, DOUT, DUT, EDGE, PERIOD, TRIM_MIDDLE, deck, pin_drivers, pwl
from leaps.spice import TOP_LEVEL, bench_main, Corner, run_deck, work_folder

WAVES = "stress_waves.txt"
CLOCK_START = 400e-9
PD_DELAY = 200e-9
PD_LENGTH = 2e-6
INPUT_EDGE = 1e-9
INPUT_HOLD = 20e-9
WAKE_CYCLES = 3
WELL, TOP, BOOSTED, SAMPLE = "xdut.xcore.xref.well", "xdut.xcore.top", "xdut.xcore.boosted", "xdut.xcore.sample"
SEARCH_NODES = [WELL, TOP, BOOSTED, SAMPLE]


class Schedule:
    """Edge times of back-to-back conversions.

    READY needs two clock edges after reset, so the first conversion starts at
    the third rising edge. The input steps full scale 20 ns after rise 2 of
    the first two conversions, once up and once down, just after the input
    switches have opened.
    """

    def __init__(self):
        self.launch = CLOCK_START + 2 * PERIOD

    def rise(self, conversion, cycle):
        return self.launch + (12 * conversion + cycle) * PERIOD

    def read(self, conversion):
        return self.rise(conversion, 11) + PERIOD / 2

    @property
    def step_up(self):
        return self.rise(0, 2) + INPUT_HOLD

    @property
    def step_down(self):
        return self.rise(1, 2) + INPUT_HOLD

    @property
    def pd_high(self):
        return self.rise(2, 3) + PD_DELAY

    @property
    def pd_low(self):
        return self.pd_high + PD_LENGTH

    @property
    def stop(self):
        return self.pd_low + WAKE_CYCLES * PERIOD


def build_deck(corner, schedule, nodes):
    vdd = corner.vdd
    stop = schedule.stop
    vin = [(0, 0.0), (schedule.step_up, 0.0), (schedule.step_up + INPUT_EDGE, vdd),
           (schedule.step_down, vdd), (schedule.step_down + INPUT_EDGE, 0.0), (stop, 0.0)]
    pd = [(0, vdd), (100e-9, vdd), (100e-9 + EDGE, 0.0),
          (schedule.pd_high, 0.0), (schedule.pd_high + EDGE, vdd),
          (schedule.pd_low, vdd), (schedule.pd_low + EDGE, 0.0), (stop, 0.0)]
    body = pin_drivers(vdd, TRIM_MIDDLE, pd_points=pd, clk_start=CLOCK_START,
                       start_points=[(0, vdd), (stop, vdd)],
                       vin_source=f"vin vin_src 0 {pwl(vin)}")
    vectors = [f"v({node})" for node in nodes]
    prints = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(vectors)}"]
    return deck("leaps device stress", corner, body, f".include {COSIM_LOGIC}", vectors,
                f"tran 1n {stop:.6g} 0 20n", prints)


def read_code(times, voltages, time, vdd):
    bits = [measure.logic_level(stress.value_at(times, voltages[name], time), vdd) for name in DOUT]
    return measure.bits_to_code(bits)


def write_table(path, results):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "model", "check", "stress_v", "limit_v", "margin_v", "time_s"])
        for item in results:
            writer.writerow([item.device, item.model, item.check, f"{item.stress:.5f}",
                             f"{item.limit:.3f}", f"{item.margin:.5f}", f"{item.time:.6e}"])


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)

    cells = stress.expand_includes(corner.netlist)
    flat = stress.flatten(cells, TOP_LEVEL.read_text(), DUT)
    if not flat.devices:
        raise stress.StressError("no MOS device found under the top level")
    nodes = stress.node_names(flat.devices)
    for name in DOUT + SEARCH_NODES:
        if name not in nodes:
            nodes.append(name)

    schedule = Schedule()
    waves = folder / WAVES
    if waves.exists():
        waves.unlink()
    run_deck(folder, "stress", build_deck(corner, schedule, nodes), [])
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    times, voltages = stress.read_waveforms(waves)
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise stress.StressError(f"{waves}: {len(missing)} saved nodes missing, "
                                 + ", ".join(missing[:8]))
    if times[-1] < schedule.stop * 0.999:
        raise stress.StressError(f"{waves} ends at {times[-1]:.6g} s, before {schedule.stop:.6g} s")

    results = stress.device_stress(flat.devices, times, voltages)
    write_table(folder / "stress.csv", results)
    worst = stress.least_margin(results)
    groups = {
        "margin_lv_v": [r for r in results if r.model in stress.LV_MODELS and "forward" not in r.check],
        "margin_hv_gate_v": [r for r in results if r.model in stress.HV_MODELS
                             and ("g" in r.check or r.check == "ds")],
        "margin_hv_bulk_v": [r for r in results if r.model in stress.HV_MODELS
                             and r.check in ("db", "sb")],
        "margin_forward_v": [r for r in results if "forward" in r.check],
    }

    print(f"devices = {len(flat.devices)}")
    for name, group in groups.items():
        print(f"{name} = {stress.least_margin(group).margin:.4f}")
    print(f"code_low = {read_code(times, voltages, schedule.read(0), corner.vdd)}")
    print(f"code_high = {read_code(times, voltages, schedule.read(1), corner.vdd)}")
    print(f"margin_v = {worst.margin:.4f}")

    # well over top while the drivers search, from the sensed boost to sample's fall
    margin, time = stress.least_difference_while(
        times, voltages[WELL], voltages[TOP], [voltages[BOOSTED], voltages[SAMPLE]], corner.vdd / 2)
    print(f"well_over_top_v = {margin:.4f}")

    log = sys.stderr
    print(f"stress: least margin {worst.margin:.4f} V at {worst.device} ({worst.model}), "
          f"{worst.check} at {worst.stress:.4f} V against {worst.limit} V, "
          f"t = {worst.time * 1e6:.4f} us", file=log)
    for name, group in groups.items():
        item = stress.least_margin(group)
        print(f"stress: {name[:-2]} at {item.device} {item.check}, {item.stress:.4f} V, "
              f"t = {item.time * 1e6:.4f} us", file=log)
    print(f"stress: well over top least at t = {time * 1e6:.4f} us", file=log)
    unchecked = ", ".join(f"{count} {kind}" for kind, count in sorted(flat.unchecked.items()))
    skipped = ", ".join(f"{count} {kind}" for kind, count in sorted(flat.skipped.items()))
    print(f"stress: not checked: {unchecked or 'none'}; logic and kit cells left out: "
          f"{skipped or 'none'}", file=log)
    print(f"stress: {len(times)} time points of {len(nodes)} nodes, ngspice CPU {cpu_seconds:.0f} s",
          file=log)


if __name__ == "__main__":
    bench_main("stress", main, (stress.StressError, OSError,))
