#!/usr/bin/env python3
"""Voltage ratings of every MOS device over conversions with full-scale input steps, and over power-down."""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import measure, modes, stress
from leaps.frontend import (COSIM_LOGIC, CONFIG_PINS, DOUT, DUT, EDGE, PERIOD, TRIM_MIDDLE, deck, dut,
                            pin_drivers, pwl)
from leaps.spice import TOP_LEVEL, bench_main, Corner, run_deck, work_folder

WAVES = "stress_waves.txt"
CLOCK_START = 400e-9
PD_DELAY = 200e-9
PD_LENGTH = 2e-6
INPUT_EDGE = 1e-9
INPUT_HOLD = 20e-9
WAKE_CYCLES = 3
# the decks of the two benches that share this script, each run side by side
PARTS = ("step_up", "step_down", "power_down", "modes")
BENCHES = {"stress": ("step_up", "step_down", "power_down"), "stress_modes": ("modes",)}
LSB = 1 / modes.CODES

# the modes deck: mode, input as a fraction of vdd, and the register write
# taken at the conversion's launch edge. the 1-bit conversion ends after the
# msb with TOP near 0.5 VDD when SAMPLE falls. the next two track from the
# msb alone to 0 and from 127 to vdd, where every plate but one is already at
# the input's rail. the threshold reaches 127 through 64, the step limit's
# largest moves, with TOP near VDD
MODE_SEQUENCE = (
    (modes.RESOLUTION, 1.0, (0, 0x01)),
    (modes.BINS, 0.0, (1, 127)),
    (modes.THRESHOLD, 127.5 * LSB, None),
    (modes.LAST, 1.0, None),
)
MODE_CONFIG = modes.Config(resolution=1, threshold=127)
WELL, TOP, BOOSTED, SAMPLE = "xdut.xcore.xref.well", "xdut.xcore.top", "xdut.xcore.boosted", "xdut.xcore.sample"
SEARCH_NODES = [WELL, TOP, BOOSTED, SAMPLE]


class Schedule:
    """Edge times of one of the bench's decks, each a conversion from power-up.

    READY needs two clock edges after reset, so the conversion starts at the
    third rising edge. In the step decks the input steps full scale 20 ns
    after rise 2, just after the input switches have opened, and the run goes
    on through the next conversion's track phase and sampling edge. In the
    power-down deck PD rises in cycle 3 and falls 2 us later.
    """

    def __init__(self, part):
        if part not in PARTS:
            raise ValueError(f"no stress deck {part!r}")
        self.part = part
        self.launch = CLOCK_START + 2 * PERIOD
        self.searches = []
        self.launches = [self.launch]
        last_code = modes.MID_SCALE
        for mode, vin, _ in MODE_SEQUENCE:
            code = min(int(vin * modes.CODES), modes.CODES - 1)
            search = modes.search(code, mode, MODE_CONFIG, last_code)
            last_code = search.last_code
            self.searches.append(search)
            self.launches.append(self.launches[-1] + search.cycles * PERIOD)

    def rise(self, conversion, cycle):
        return self.launch + (12 * conversion + cycle) * PERIOD

    def read(self, conversion):
        return self.rise(conversion, 11) + PERIOD / 2

    @property
    def step(self):
        return self.rise(0, 2) + INPUT_HOLD

    @property
    def pd_high(self):
        return self.rise(0, 3) + PD_DELAY

    @property
    def pd_low(self):
        return self.pd_high + PD_LENGTH

    def done(self, conversion):
        """Middle of the DONE cycle of one conversion of the modes deck."""
        return self.launches[conversion + 1] - PERIOD / 2

    @property
    def stop(self):
        if self.part == "power_down":
            return self.pd_low + WAKE_CYCLES * PERIOD
        if self.part == "modes":
            return self.launches[len(MODE_SEQUENCE) - 1] + 3 * PERIOD
        return self.rise(1, 3)


def mode_drivers(vdd, schedule):
    """Input, MODE and register write points of the modes deck.

    The input moves in the DONE cycle, MODE half a cycle before the launch
    edge, and a write is held across the launch edge that takes it.
    """
    vin = [(0, MODE_SEQUENCE[0][1] * vdd)]
    levels = {name: [(0, 0.0)] for name in CONFIG_PINS}

    def set_pin(name, time, value):
        level = vdd if value else 0.0
        if levels[name][-1][1] != level:
            levels[name] += [(time, levels[name][-1][1]), (time + EDGE, level)]

    for conversion, (mode, level, write) in enumerate(MODE_SEQUENCE):
        launch = schedule.launches[conversion]
        if conversion:
            moved = schedule.done(conversion - 1)
            vin += [(moved, vin[-1][1]), (moved + INPUT_EDGE, level * vdd)]
        for bit in range(3):
            set_pin(f"mode{bit}", launch - PERIOD / 2, (mode >> bit) & 1)
        if write:
            address, data = write
            for bit in range(3):
                set_pin(f"cfg_addr{bit}", launch - PERIOD / 2, (address >> bit) & 1)
            for bit in range(8):
                set_pin(f"cfg_data{bit}", launch - PERIOD / 2, (data >> bit) & 1)
            set_pin("cfg_we", launch - PERIOD / 2, 1)
            set_pin("cfg_we", launch + PERIOD / 2, 0)
    vin.append((schedule.stop, vin[-1][1]))
    driven = {name: points + [(schedule.stop, points[-1][1])] for name, points in levels.items() if len(points) > 1}
    return vin, driven


def build_deck(corner, schedule, nodes):
    vdd = corner.vdd
    stop = schedule.stop
    driven = {}
    if schedule.part == "modes":
        vin, driven = mode_drivers(vdd, schedule)
    else:
        start, end = {"step_up": (0.0, vdd), "step_down": (vdd, 0.0), "power_down": (0.0, 0.0)}[schedule.part]
        vin = [(0, start), (schedule.step, start), (schedule.step + INPUT_EDGE, end), (stop, end)]
    pd = [(0, vdd), (100e-9, vdd), (100e-9 + EDGE, 0.0)]
    if schedule.part == "power_down":
        pd += [(schedule.pd_high, 0.0), (schedule.pd_high + EDGE, vdd),
               (schedule.pd_low, vdd), (schedule.pd_low + EDGE, 0.0)]
    pd.append((stop, 0.0))
    body = pin_drivers(vdd, TRIM_MIDDLE, pd_points=pd, clk_start=CLOCK_START,
                       start_points=[(0, vdd), (stop, vdd)],
                       vin_source=f"vin vin_src 0 {pwl(vin)}", config_points=driven)
    vectors = [f"v({node})" for node in nodes]
    prints = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(vectors)}"]
    return deck(f"leaps device stress, {schedule.part.replace('_', ' ')}", corner, body,
                f".include {COSIM_LOGIC}", vectors, f"tran 1n {stop:.6g} 0 20n", prints,
                dut=dut(driven))


def run_part(corner, folder, part, nodes):
    """One deck in its own folder; returns its schedule, times and voltages."""
    schedule = Schedule(part)
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / WAVES
    if waves.exists():
        waves.unlink()
    run_deck(folder, "stress", build_deck(corner, schedule, nodes), [])
    times, voltages = stress.read_waveforms(waves)
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise stress.StressError(f"{waves}: {len(missing)} saved nodes missing, "
                                 + ", ".join(missing[:8]))
    if times[-1] < schedule.stop * 0.999:
        raise stress.StressError(f"{waves} ends at {times[-1]:.6g} s, before {schedule.stop:.6g} s")
    return schedule, times, voltages


def read_code(times, voltages, time, vdd):
    bits = [measure.logic_level(stress.value_at(times, voltages[name], time), vdd) for name in DOUT]
    return measure.bits_to_code(bits)


def write_table(path, results, parts):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "model", "check", "stress_v", "limit_v", "margin_v", "deck", "time_s"])
        for item in results:
            writer.writerow([item.device, item.model, item.check, f"{item.stress:.5f}",
                             f"{item.limit:.3f}", f"{item.margin:.5f}", parts[item], f"{item.time:.6e}"])


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "stress"
    if bench not in BENCHES:
        raise stress.StressError(f"no stress bench {bench!r}")
    decks = BENCHES[bench]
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

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = dict(zip(decks, pool.map(lambda part: run_part(corner, folder / part, part, nodes), decks)))
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    parts = {}
    for part, (schedule, times, voltages) in runs.items():
        for item in stress.device_stress(flat.devices, times, voltages):
            parts[item] = part
    results = list(parts)
    write_table(folder / "stress.csv", results, parts)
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
    if bench == "stress":
        for name, part in (("code_low", "step_up"), ("code_high", "step_down")):
            schedule, times, voltages = runs[part]
            print(f"{name} = {read_code(times, voltages, schedule.read(0), corner.vdd)}")
    else:
        # every conversion of the modes deck must give its own result, or the
        # deck did not run the sequence that it stands for
        schedule, times, voltages = runs["modes"]
        for conversion, search in enumerate(schedule.searches[:-1]):
            code = read_code(times, voltages, schedule.done(conversion), corner.vdd)
            print(f"mode_code{conversion} = {code}")
            if code != search.result:
                raise stress.StressError(f"modes deck: conversion {conversion} gave {code}, not {search.result}")
    print(f"margin_v = {worst.margin:.4f}")

    # well over top while the drivers search, from the sensed boost to sample's fall
    margin, time, where = min(
        (*stress.least_difference_while(times, voltages[WELL], voltages[TOP],
                                        [voltages[BOOSTED], voltages[SAMPLE]], corner.vdd / 2), part)
        for part, (_, times, voltages) in runs.items())
    print(f"well_over_top_v = {margin:.4f}")

    log = sys.stderr
    print(f"stress: least margin {worst.margin:.4f} V at {worst.device} ({worst.model}), "
          f"{worst.check} at {worst.stress:.4f} V against {worst.limit} V, "
          f"t = {worst.time * 1e6:.4f} us in {parts[worst]}", file=log)
    for name, group in groups.items():
        item = stress.least_margin(group)
        print(f"stress: {name[:-2]} at {item.device} {item.check}, {item.stress:.4f} V, "
              f"t = {item.time * 1e6:.4f} us in {parts[item]}", file=log)
    print(f"stress: well over top least at t = {time * 1e6:.4f} us in {where}", file=log)
    unchecked = ", ".join(f"{count} {kind}" for kind, count in sorted(flat.unchecked.items()))
    skipped = ", ".join(f"{count} {kind}" for kind, count in sorted(flat.skipped.items()))
    print(f"stress: not checked: {unchecked or 'none'}; logic and kit cells left out: "
          f"{skipped or 'none'}", file=log)
    points = sum(len(times) for _, times, _ in runs.values())
    print(f"stress: {points} time points of {len(nodes)} nodes in {len(runs)} decks, "
          f"ngspice CPU {cpu_seconds:.0f} s", file=log)


if __name__ == "__main__":
    bench_main(sys.argv[1] if len(sys.argv) > 1 else "stress", main, (stress.StressError, OSError,))
