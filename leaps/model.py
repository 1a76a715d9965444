"""The real-number model of the front end (model/) around rtl/sar_ctrl.sv, under Icarus."""

from dataclasses import dataclass
from pathlib import Path

from .cdac import SEARCH_GROUPS, TRIM_GROUPS, group_capacitances
from .frontend import TRIM_MIDDLE
from .logic import compile_testbench, run_tool
from .measure import CODES, MeasureError
from .noise import bench_sigma
from .spice import ROOT, SimulationError

SOURCES = [ROOT / "model" / "leaps_frontend.sv", ROOT / "model" / "leaps_model_tb.sv",
           ROOT / "rtl" / "sar_ctrl.sv"]


def comparator_offset(capacitance, parasitic, vdd, flip_offset):
    """Comparator offset at top from the in-place msb flip at the middle trim code.

    The trim plates do not move at the middle code, so at the flip level
    vin = vdd / 2 + flip_offset the msb trial leaves top at vdd - offset:
    (C_b8 vdd - C_search vin) / C_total = -offset.
    """
    missing = [name for name in SEARCH_GROUPS + TRIM_GROUPS if name not in capacitance]
    if missing:
        raise MeasureError(f"no capacitance for {', '.join(missing)}")
    search = sum(capacitance[name] for name in SEARCH_GROUPS)
    total = search + sum(capacitance[name] for name in TRIM_GROUPS) + parasitic
    if search <= 0 or parasitic < 0:
        raise MeasureError(f"search array {search} F with {parasitic} F on top")
    level = vdd / 2 + flip_offset
    return (search * level - capacitance["b8"] * vdd) / total


@dataclass
class Parameters:
    """Block figures that the model takes, in volts, farads and degrees Celsius."""
    vdd: float
    temperature: float
    capacitance: dict
    parasitic: float
    offset: float
    sigma: float
    seed: int = 1

    def plusargs(self):
        values = {"vdd": self.vdd, "temperature": self.temperature, "c_top": self.parasitic,
                  "offset": self.offset, "sigma": self.sigma}
        for index, name in enumerate(reversed(SEARCH_GROUPS)):
            values[f"c_b{index}"] = self.capacitance[name]
        for index, name in enumerate(reversed(TRIM_GROUPS)):
            values[f"c_t{index}"] = self.capacitance[name]
        return [f"+{name}={value:.9e}" for name, value in values.items()] + [f"+seed={self.seed}"]


def block_parameters(corner, folder, trim_result=None):
    """Model parameters from the cdac deck and the comparator noise estimate at a corner and sample.

    The comparator offset comes from the in-place flip at the middle trim
    code that a trim search measured. Without a search the comparator is
    taken as free of offset, which moves every transition alike.
    """
    capacitance, parasitic = group_capacitances(corner, folder / "cdac")
    sigma = bench_sigma(corner, folder / "noise")
    offset = 0.0
    if trim_result is not None:
        if TRIM_MIDDLE not in trim_result.offsets:
            raise MeasureError(f"the trim search did not measure code {TRIM_MIDDLE}")
        offset = comparator_offset(capacitance, parasitic, corner.vdd, trim_result.offsets[TRIM_MIDDLE])
    return Parameters(vdd=corner.vdd, temperature=corner.temperature, capacitance=capacitance,
                      parasitic=parasitic, offset=offset, sigma=sigma, seed=corner.seed or 1)


class Model:
    """The model compiled once in a folder, then run on lists of input levels."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.program = compile_testbench(self.folder, "leaps_model_tb", SOURCES)

    def convert(self, parameters, levels, trim, tag):
        """Codes of back-to-back conversions of the levels, in order."""
        if not levels:
            raise MeasureError("no levels to convert")
        levels_path = self.folder / f"{tag}_levels.txt"
        codes_path = self.folder / f"{tag}_codes.txt"
        levels_path.write_text("".join(f"{level:.9e}\n" for level in levels))
        codes_path.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.program), *parameters.plusargs(),
                   f"+levels={levels_path}", f"+codes={codes_path}", f"+trim={trim}"]
        result = run_tool(command, self.folder)
        (self.folder / f"{tag}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
            raise SimulationError(f"the model stopped, see {self.folder / tag}.log")
        return read_codes(codes_path, len(levels))


def read_codes(path, count):
    """Codes written by the model's testbench, one a line, exactly count of them."""
    if not path.is_file():
        raise SimulationError(f"the model wrote no codes to {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            code = int(line)
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {line!r} is not a code") from error
        if not 0 <= code < CODES:
            raise SimulationError(f"{path}:{number}: code {code} out of range")
        codes.append(code)
    if len(codes) != count:
        raise SimulationError(f"{path}: {len(codes)} codes for {count} levels")
    return codes
