"""Running ngspice on project decks and reading back what they print."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "ip" / "leaps_adc.spice"
COSIM_LOGIC = ROOT / "ip" / "sar_ctrl_cosim.spice"


def kit_cells():
    """The kit's standard-cell netlist, for bench buffers and the logic."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"kit cell netlist missing: {path}")
    return path

VALUE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = ("error", "failed", "timestep too small", "singular matrix", "aborted")


class SimulationError(RuntimeError):
    """ngspice did not run, or did not print what the bench needs."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    seed: int
    temperature: float = 27.0

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST") if key not in os.environ]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        return cls(name=os.environ["SIGNOFF_CORNER"],
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temperature=float(os.environ["SIGNOFF_TEMP"]),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   seed=int(os.environ.get("SIGNOFF_SEED") or 0))


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def write_spiceinit(folder):
    """Load the kit's compact models where signoff has not set an init folder."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{path}'" for path in sorted(models.glob("*.osdi"))]
    if not lines:
        raise SimulationError(f"no compact models found in {models}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def _environment():
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    return environment


FINE_STEP = "1n"
STALLS = ("timestep too small", "operating point could not", "gmin stepping failed",
          "transient op failed")


def stalled(log):
    """True if ngspice stopped on a time step or operating point anywhere in its log."""
    text = log.lower()
    return any(stall in text for stall in STALLS)


def _finer(text):
    return re.sub(r"(?m)^(tran \S+ \S+ 0) \S+$", rf"\1 {FINE_STEP}", text)


def _from_zero(text):
    return re.sub(r"(?m)^(tran \S+ \S+ 0 \S+)$", r"\1 uic", _finer(text))


# each retry is logged; none changes the circuit or a measure. signoff's
# header sets method=gear for every run, so integration is not varied
RETRIES = (("fine", _finer, "with a 1 ns step limit"),
           ("uic", _from_zero, "from zero initial conditions, without an operating point"))


class Stall(SimulationError):
    """ngspice stopped on a time step or an operating point."""


def run_deck(folder, name, text, expect):
    """Run one deck in folder and return the values it printed for the names in expect.

    A run that stalls is run again with a 1 ns step limit, then from zero
    initial conditions, and each stall is written to retries.log in the
    folder. Only a run that completes gives values.
    """
    try:
        return _run_once(folder, name, text, expect)
    except Stall as error:
        last = error
    for suffix, change, how in RETRIES:
        changed = change(text)
        if changed == text:
            continue
        with open(folder / "retries.log", "a") as log:
            log.write(f"{name}: {last}\n{name}: run again {how}\n")
        try:
            return _run_once(folder, f"{name}_{suffix}", changed, expect)
        except Stall as error:
            last = error
    raise last


def _execute(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=_environment(),
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return log, result.returncode, deck


def _run_once(folder, name, text, expect):
    log, returncode, deck = _execute(folder, name, text)
    try:
        return parse_values(log, expect, f"{deck}", returncode)
    except SimulationError as error:
        if stalled(log):
            raise Stall(str(error)) from error
        raise


def run_log(folder, name, text):
    """Run one deck that must not fail, and return its log."""
    log, returncode, deck = _execute(folder, name, text)
    parse_values(log, [], f"{deck}", returncode)
    return log


NODE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def nodesets(log):
    """.nodeset lines for every circuit node that an ngspice 'print all' listed."""
    pairs = []
    for line in log.splitlines():
        match = NODE_LINE.match(line.lower())
        if match and "branch" not in match.group(1):
            pairs.append(f"v({match.group(1)})={float(match.group(2)):.6g}")
    if not pairs:
        raise SimulationError("the operating point listed no node voltages")
    return "\n".join(".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def parse_values(log, expect, source="ngspice", returncode=0):
    """Values printed as 'name = number', checked for every expected name."""
    problems = [line.strip() for line in log.splitlines()
                if any(word in line.lower() for word in FAILURES)
                and "warning" not in line.lower() and not VALUE_LINE.match(line)]
    if returncode != 0:
        problems.insert(0, f"exit status {returncode}")
    if problems:
        raise SimulationError(f"{source}: " + "; ".join(problems[:5]))
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"{source}: no value printed for {', '.join(missing)}")
    return {name: values[name] for name in expect}


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file, one list a vector (its time column dropped)."""
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform data in {path}")
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 * count:
            raise SimulationError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from error
        times.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    return times, columns


def bench_main(name, main, errors=()):
    """Run a command bench; a failed simulation or measurement exits 1 with its message."""
    from .measure import MeasureError
    try:
        main()
    except (SimulationError, MeasureError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
