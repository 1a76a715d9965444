"""Icarus testbenches of rtl/sar_ctrl.sv and the counts that they print."""

import os
import subprocess
from pathlib import Path

from .spice import SimulationError


def kit_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    paths = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"kit cell models missing: {', '.join(missing)}")
    return paths


def compile_testbench(folder, top, sources):
    """Compile a testbench with the kit's cell models; the program's path."""
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources)]
    for path in kit_verilog():
        command += ["-l", str(path)]
    result = run_tool(command, folder)
    log = folder / f"{top}.iverilog.log"
    log.write_text(result.stdout + result.stderr)
    # icarus reports every ifnone path of the kit models as unsupported,
    # so only its exit status counts
    if result.returncode != 0 or not program.is_file():
        raise SimulationError(f"iverilog failed on {top}, see {log}")
    return program


def run_testbench(program, plusargs, folder):
    """Run a compiled testbench; what it printed on stdout."""
    result = run_tool(["vvp", "-n", str(program), *plusargs], folder)
    log = program.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp stopped with status {result.returncode}, see {log}")
    return result.stdout


def read_count(output, name, finished):
    """The count printed once as 'name = N', before the testbench's finished line."""
    lines = [line.strip() for line in output.splitlines()]
    if finished not in lines:
        raise SimulationError(f"the testbench did not reach its end: no line '{finished}'")
    end = lines.index(finished)
    counts = []
    for number, line in enumerate(lines):
        key, equals, value = line.partition("=")
        if not equals or key.strip() != name:
            continue
        try:
            count = int(value)
        except ValueError as error:
            raise SimulationError(f"{name}: unparsed line {line!r}") from error
        if count < 0 or number > end:
            raise SimulationError(f"{name}: line {line!r} is not a count of the finished run")
        counts.append(count)
    if len(counts) != 1:
        raise SimulationError(f"{name}: {len(counts)} lines give it, one expected")
    return counts[0]


def run_tool(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} is not installed") from error
