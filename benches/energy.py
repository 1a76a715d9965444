#!/usr/bin/env python3
"""Energy per conversion of each search mode, with each block's share and the logic core's."""

import os
import sys
from pathlib import Path

sys.path.insert(0, __file__.rsplit("/benches/", 1)[0])

from leaps import energy, modes
from leaps.energy import Clock
from leaps.frontend import (CONFIG_PINS, DOUT, EDGE, PERIOD, SUPPLIES, SUPPLY_METERS, TRIM_MIDDLE, config_nodes,
                            deck, measure_at, pin_drivers, pwl, step_points)
from leaps.logic import compile_testbench, run_testbench, run_tool
from leaps.measure import MeasureError, logic_level
from leaps.spice import COSIM_LOGIC, ROOT, Corner, SimulationError, bench_main, run_deck, work_folder

CLOCK_ORIGIN = 400e-9
PD_RELEASE = 100e-9
# the gate-level run has no pwrsw, so its reset is released by the bench
RESET_RELEASE = 300e-9
WRITES_FROM = 2
FIRST_LAUNCH = 6

# resolution 4 bits, three bin edges, the first of which is the threshold
CONFIG = modes.Config(resolution=4, threshold=64, edges=[64, 96, 192])
# each input sits mid-bin and takes its mode's usual number of decisions:
# the last code is the full search's, with the input unchanged
CONVERSIONS = [("full", modes.FULL, 150), ("last_unchanged", modes.LAST, 150), ("threshold", modes.THRESHOLD, 40),
               ("resolution4", modes.RESOLUTION, 153), ("bins", modes.BINS, 80)]
DECISIONS = {"full": 8, "last_unchanged": 3, "threshold": 2, "resolution4": 4, "bins": 3}
RATIOS = ("threshold", "resolution4", "last_unchanged")

NETLIST = ROOT / "build" / "sar_ctrl.v"
COMPILED = ROOT / "build" / "sar_ctrl.vvp"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
SPICE_NODES = {"track": "xdut.track", "dec": "xdut.dec", "done": "done", **{name: name for name in DOUT}}


def plan():
    conversions = energy.schedule(CONVERSIONS, CONFIG, FIRST_LAUNCH)
    for item in conversions:
        if len(item.search.trials) != DECISIONS[item.name]:
            raise MeasureError(f"{item.name} takes {len(item.search.trials)} decisions, "
                               f"{DECISIONS[item.name]} expected")
    return conversions


# spice part

def macro_charges(corner, folder, conversions, clock, changes, stop):
    """Charge of the pin and of each share in each window, after the run's checks."""
    vdd = corner.vdd
    config_points = {}
    for bit, pin in zip((2, 1, 0), ("mode2", "mode1", "mode0")):
        config_points[pin] = step_points(vdd, changes["mode"], bit, stop)
    config_points["cfg_we"] = step_points(vdd, changes["cfg_we"], 0, stop)
    for bit in range(3):
        config_points[f"cfg_addr{bit}"] = step_points(vdd, changes["cfg_addr"], bit, stop)
    for bit in range(8):
        config_points[f"cfg_data{bit}"] = step_points(vdd, changes["cfg_data"], bit, stop)

    # the input moves to the next level in the DONE cycle, with the input switches open
    level = [(item.code + 0.5) / modes.CODES * vdd for item in conversions]
    vin = [(0.0, level[0])]
    for item, following in zip(conversions, level[1:]):
        moved = clock.middle(item.done)
        vin += [(moved, vin[-1][1]), (moved + EDGE, following)]
    vin.append((stop, vin[-1][1]))

    body = pin_drivers(vdd, TRIM_MIDDLE, pd_points=[(0, vdd), (PD_RELEASE, vdd), (PD_RELEASE + EDGE, 0), (stop, 0)],
                       clk_start=CLOCK_ORIGIN, start_points=step_points(vdd, changes["start"], 0, stop),
                       vin_source=f"vin vin_src 0 {pwl(vin)}", config_points=config_points)
    body += "\n" + SUPPLY_METERS
    dut = ("xdut " + " ".join(f"vdd_{name}" for name in SUPPLIES)
           + f" 0 vin clk start pd {config_nodes(CONFIG_PINS)} trim4 trim3 trim2 trim1 trim0 "
           + " ".join(DOUT) + " done ready leaps_core")

    currents = {"pin": "i(vdd)", **{name: f"i(v{name})" for name in SUPPLIES}}
    prints, names = [], []
    for index, (start, end) in enumerate(energy.windows(conversions, clock)):
        for name, current in currents.items():
            label = f"charge_{name}_{index}"
            prints += [f"meas tran {label} integ {current} from={start:.9g} to={end:.9g}", f'echo "{label} = $&{label}"']
            names.append(label)
    checks = energy.probes(conversions, clock) + energy.decision_probes(conversions, clock)
    for probe in checks:
        prints += measure_at(probe.name, SPICE_NODES[probe.node], probe.time)
        names.append(probe.name)

    saves = list(currents.values()) + [f"v({node})" for node in dict.fromkeys(SPICE_NODES.values())]
    text = deck("leaps energy per conversion of each search mode", corner, body, f".include {COSIM_LOGIC}", saves,
                f"tran 1n {stop:.9g} 0 20n", prints, dut=dut)
    values = run_deck(folder, "energy", text, names)

    levels = {probe.name: logic_level(values[probe.name], vdd) for probe in checks}
    misses = energy.misses(checks, levels)
    if misses:
        raise MeasureError("the macro run went astray: " + "; ".join(misses[:4]))
    return [{name: values[f"charge_{name}_{index}"] for name in currents} for index in range(len(conversions))]


# logic part

def logic_energies(folder, conversions, clock, changes, stop):
    """Energy in pJ of the logic core in each window, output buffers left out."""
    # the macro runs the compiled rtl and the activity comes from the netlist, so both must be of the rtl as it is
    for built in (NETLIST, COMPILED):
        if not built.is_file() or built.stat().st_mtime < RTL.stat().st_mtime:
            raise SimulationError(f"{built} is missing or older than {RTL}: run make -C rtl")
    if not LIBERTY.is_file():
        raise SimulationError(f"liberty missing: {LIBERTY}")
    folder.mkdir(parents=True, exist_ok=True)

    # zero-delay run of the netlist on the same inputs, with the decisions of the schedule
    checks = energy.probes(conversions, clock)
    cycles = conversions[-1].end + 1
    bench = folder / "energy_tb.v"
    bench.write_text(energy.testbench(changes, clock, cycles, RESET_RELEASE, checks, stop))
    program = compile_testbench(folder, "energy_tb", [bench, NETLIST])
    output = run_testbench(program, [], folder)
    misses = energy.misses(checks, energy.read_levels(output, checks))
    if misses:
        raise MeasureError("the gate-level run went astray: " + "; ".join(misses[:4]))

    dump = (folder / "gates.vcd").read_text()
    tick = energy.vcd_tick(dump)
    bounds = energy.windows(conversions, clock)
    pieces = energy.split_vcd(dump, [(round(start / tick), round(end / tick)) for start, end in bounds])
    for index, piece in enumerate(pieces):
        (folder / f"window_{index}.vcd").write_text(piece)

    library, changed = energy.exclusive_defaults(LIBERTY.read_text())
    if not changed:
        raise MeasureError(f"{LIBERTY.name}: no internal power group to confine, so the library is not the one expected")
    (folder / LIBERTY.name).write_text(library)

    script = energy.power_script(LIBERTY.name, NETLIST, len(pieces), PERIOD)
    (folder / "power.tcl").write_text(script)
    result = run_tool(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder)
    log = result.stdout + result.stderr
    (folder / "power.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"sta stopped with status {result.returncode}, see {folder / 'power.log'}")
    return energy.core_energies(log, bounds)


def main():
    corner = Corner.from_environment()
    folder = work_folder()
    conversions = plan()
    clock = Clock(CLOCK_ORIGIN, PERIOD)
    changes = energy.input_changes(conversions, CONFIG, clock, WRITES_FROM)
    stop = clock.middle(conversions[-1].end) + 10e-9

    logic = logic_energies(folder / "gates", conversions, clock, changes, stop)
    charges = macro_charges(corner, folder, conversions, clock, changes, stop)

    results = {}
    for item, window_charges, logic_pj in zip(conversions, charges, logic):
        shares = energy.window_energies(window_charges, corner.vdd)
        results[item.name] = {"energy": shares["pin"] + logic_pj, **{name: shares[name] for name in SUPPLIES},
                              "logic": logic_pj}

    print(f"energy_pj = {results['full']['energy']:.4f}")
    for name, figures in results.items():
        for share, value in figures.items():
            print(f"{name}_{share}_pj = {value:.4f}")
    for name in RATIOS:
        print(f"{name}_ratio = {results[name]['energy'] / results['full']['energy']:.4f}")


if __name__ == "__main__":
    bench_main("energy", main)
