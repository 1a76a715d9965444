#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow, with its slack at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
READOUT = ROOT / "flow" / "readout.tcl"
SDC = ROOT / "flow" / "sar_ctrl.sdc"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORES = 2  # CI runs this beside many one-thread ngspice runs, maybe on 2 cores
RUN = "ihp-sg13g2/sar_ctrl/base"
# kit cells of the RTL: one output buffer for each output pin, and the clock
# gates, which pre_floorplan.tcl counts in the synthesised netlist
OUTPUT_BUFFERS = 21
KEPT = re.compile(r"(?m)^leaps: (\d+) output buffers kept \(dont_touch\), (\d+) clock gates$")
READ = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "output_buffers", "clock_gates", "open_supply_pins")


class FlowError(Exception):
    """The flow or a readout failed, or a report is missing."""


def run(command, work, log, env=None):
    """Run a command in the work folder with its output in a log there."""
    with open(log, "w") as out:
        code = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if code:
        raise FlowError(f"{Path(command[0]).name} {command[-1]} failed (exit {code}); see {log}")
    return log.read_text()


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def kept_cells(log):
    """Output buffers and clock gates that pre_floorplan.tcl counted, from the floorplan log."""
    found = KEPT.findall(log)
    if len(found) != 1:
        raise FlowError(f"the floorplan log counts the RTL's kit cells {len(found)} times, once expected")
    return tuple(int(count) for count in found[0])


def readout(work, results, lib, corner, gates):
    """{name: value} of one corner's session; every name of READ is required."""
    env = dict(os.environ, LEAPS_LIB=str(need(lib)), LEAPS_ODB=str(need(results / "6_final.odb")),
               LEAPS_SPEF=str(need(results / "6_final.spef")), LEAPS_SDC=str(SDC),
               LEAPS_REPORT=str(work / f"readout_{corner}.rpt"),
               LEAPS_ANTENNA=str(work / f"readout_{corner}_antenna.rpt"))
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(READOUT)],
               work, work / f"readout_{corner}.log", env)
    found = {}
    for name, value in re.findall(r"(?m)^leaps (\w+) (\S+)$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{corner}: {name} reads {value!r}; see {work}/readout_{corner}.log") from None
    for name in READ:
        if name not in found or not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise FlowError(f"{corner}: no finite {name} in {work}/readout_{corner}.log")
    if found["output_buffers"] != OUTPUT_BUFFERS or found["clock_gates"] != gates:
        raise FlowError(f"{corner}: the routed design lost kit cells of the RTL "
                        f"({found['output_buffers']:.0f} of {OUTPUT_BUFFERS} output buffers, "
                        f"{found['clock_gates']:.0f} of {gates} clock gates)")
    if found["open_supply_pins"]:
        raise FlowError(f"{corner}: {found['open_supply_pins']:.0f} supply pins are not connected")
    return found


def route_violations(reports, logs):
    """Violations of the detailed router's last pass, from its report, checked against its log."""
    report = need(reports / "5_route_drc.rpt").read_text()
    counted = len(re.findall(r"(?m)^\s*violation type:", report))
    passes = re.findall(r"Number of violations = (\d+)", need(logs / "5_2_route.log").read_text())
    if not passes:
        raise FlowError(f"the detailed router's log {logs}/5_2_route.log gives no count of violations")
    if int(passes[-1]) != counted:
        raise FlowError(f"the detailed router's report counts {counted} violations, its log {passes[-1]}")
    return counted


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    # every run starts afresh: make would take an old stage as done
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    run(["make", "-f", str(need(flow_home / "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], work, work / "flow.log")

    results, reports, logs = (work / folder / RUN for folder in ("results", "reports", "logs"))
    buffers, gates = kept_cells(need(logs / "2_1_floorplan.log").read_text())
    if buffers != OUTPUT_BUFFERS or not gates:
        raise FlowError(f"synthesis kept {buffers} of {OUTPUT_BUFFERS} output buffers and {gates} clock gates")
    corners = {corner: readout(work, results, kit / lib, corner, gates) for corner, lib in CORNERS.items()}
    drc = route_violations(reports, logs)
    antenna = max(int(found["antenna_nets"]) for found in corners.values())

    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in corners.values()):.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
