"""The real-number model of the front end (model/) around rtl/sar_ctrl.sv, under Icarus."""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .cdac import SEARCH_GROUPS, TRIM_GROUPS, group_capacitances
from .frontend import MSB_TRIAL, TRIM_MIDDLE, TRIM_SAMPLED
from .logic import compile_testbench, run_tool
from .measure import CODES, MeasureError
from .noise import bench_sigma
from .spice import ROOT, SimulationError

SOURCES = [ROOT / "model" / "leaps_frontend.sv", ROOT / "model" / "leaps_model_tb.sv",
           ROOT / "rtl" / "sar_ctrl.sv"]


def _top(capacitance, parasitic, vdd, level, code, trim):
    """top at a trial code and trim code for a sampled level, and top's share of the search array.

    While tracking, top is held at vdd with the search plates at the input
    and the trim plates at their sampling code. b0 terminates the array at vss.
    """
    missing = [name for name in SEARCH_GROUPS + TRIM_GROUPS if name not in capacitance]
    if missing:
        raise MeasureError(f"no capacitance for {', '.join(missing)}")
    search = sum(capacitance[name] for name in SEARCH_GROUPS)
    total = search + sum(capacitance[name] for name in TRIM_GROUPS) + parasitic
    if search <= 0 or parasitic < 0:
        raise MeasureError(f"search array {search} F with {parasitic} F on top")
    check_code(code)
    if not 0 <= trim < 1 << len(TRIM_GROUPS):
        raise MeasureError(f"trim code {trim!r} out of range")
    driven = 0.0
    for bit, name in enumerate(reversed(SEARCH_GROUPS[:-1])):
        driven += capacitance[name] * ((code >> bit) & 1)
    for bit, name in enumerate(reversed(TRIM_GROUPS)):
        driven += capacitance[name] * (((trim >> bit) & 1) - ((TRIM_SAMPLED >> bit) & 1))
    top = vdd + (driven * vdd - search * level) / total
    return top, search / total


def comparator_offset(capacitance, parasitic, vdd, level, code=MSB_TRIAL, trim=TRIM_MIDDLE):
    """Comparator offset at top from the level at which an in-place decision flipped.

    At the flip level the trial code leaves top exactly at vdd - offset.
    """
    top, _ = _top(capacitance, parasitic, vdd, level, code, trim)
    return vdd - top


def transition_level(capacitance, parasitic, vdd, offset, code, trim):
    """Input level at which the decision at a trial code flips, for an offset at top."""
    top, share = _top(capacitance, parasitic, vdd, 0.0, code, trim)
    return (top - vdd + offset) / share


def check_code(code):
    if not isinstance(code, int) or not 0 < code < CODES:
        raise MeasureError(f"trial code must be from 1 to {CODES - 1}, got {code!r}")


def check_offsets(msb_offset, offsets):
    """The msb offset, and offsets by the other trial codes, must be finite numbers."""
    for code, offset in [(MSB_TRIAL, msb_offset), *offsets.items()]:
        check_code(code)
        if not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise MeasureError(f"offset at code {code} is not a number: {offset!r}")
    if MSB_TRIAL in offsets:
        raise MeasureError(f"code {MSB_TRIAL} takes the msb offset, not a fitted one")


def offset_at(msb_offset, offsets, code):
    """Comparator offset at top for a trial code, as the model computes it.

    The msb trial, the first decision of a conversion, has an offset of its
    own. The other trials take an offset linear in the code between the
    fitted codes and held at the end ones beyond them, or the msb offset if
    no other code was fitted. model/leaps_frontend.sv has the same equation.
    """
    check_offsets(msb_offset, offsets)
    knots = sorted(offsets)
    if code == MSB_TRIAL or not knots:
        return msb_offset
    if code <= knots[0]:
        return offsets[knots[0]]
    for low, high in zip(knots, knots[1:]):
        if code <= high:
            return offsets[low] + (offsets[high] - offsets[low]) * (code - low) / (high - low)
    return offsets[knots[-1]]


@dataclass
class Parameters:
    """Block figures that the model takes, in volts, farads and degrees Celsius.

    msb_offset is the comparator offset at top for the msb trial and offsets
    holds it for other trial codes, by code. sigma is the comparator's
    input-referred noise, and sampling_noise adds kT/C at the sampling edge.
    """
    vdd: float
    temperature: float
    capacitance: dict
    parasitic: float
    msb_offset: float
    sigma: float
    offsets: dict = field(default_factory=dict)
    seed: int = 1
    sampling_noise: bool = True

    def plusargs(self):
        check_offsets(self.msb_offset, self.offsets)
        values = {"vdd": self.vdd, "temperature": self.temperature, "c_top": self.parasitic,
                  "msb_offset": self.msb_offset, "sigma": self.sigma}
        for index, name in enumerate(reversed(SEARCH_GROUPS)):
            values[f"c_b{index}"] = self.capacitance[name]
        for index, name in enumerate(reversed(TRIM_GROUPS)):
            values[f"c_t{index}"] = self.capacitance[name]
        counts = {"offsets": len(self.offsets), "sampling_noise": int(self.sampling_noise), "seed": self.seed}
        for index, code in enumerate(sorted(self.offsets)):
            values[f"offset{index}"] = self.offsets[code]
            counts[f"offset_code{index}"] = code
        return ([f"+{name}={value:.9e}" for name, value in values.items()]
                + [f"+{name}={value}" for name, value in counts.items()])

    def fit(self, flips, trim):
        """A copy whose offsets put each trial code's flip at the in-place level (by code) at a trim code."""
        if MSB_TRIAL not in flips:
            raise MeasureError(f"no flip at the msb trial code {MSB_TRIAL}")
        offsets = {code: comparator_offset(self.capacitance, self.parasitic, self.vdd, level, code, trim)
                   for code, level in flips.items()}
        msb_offset = offsets.pop(MSB_TRIAL)
        check_offsets(msb_offset, offsets)
        return replace(self, msb_offset=msb_offset, offsets=offsets)

    def transition(self, code, trim):
        """Input level at which the model's decision at a trial code flips."""
        return transition_level(self.capacitance, self.parasitic, self.vdd,
                                offset_at(self.msb_offset, self.offsets, code), code, trim)


def block_parameters(corner, folder, flips=None, trim=TRIM_MIDDLE, noise=True):
    """Model parameters from the cdac deck and the comparator noise estimate at a corner and sample.

    flips holds the levels at which in-place decisions flipped, by trial
    code, all at one trim code. Without them the comparator is taken as free
    of offset, which moves every transition alike. Without noise the model
    is noiseless and the noise deck is not run.
    """
    capacitance, parasitic = group_capacitances(corner, folder / "cdac")
    sigma = bench_sigma(corner, folder / "noise") if noise else 0.0
    parameters = Parameters(vdd=corner.vdd, temperature=corner.temperature, capacitance=capacitance,
                            parasitic=parasitic, msb_offset=0.0, sigma=sigma,
                            seed=corner.seed or 1, sampling_noise=noise)
    return parameters.fit(flips, trim) if flips else parameters


def fit_offsets(front_end, parameters, trim, msb_flip, codes):
    """Parameters fitted to in-place flips at the msb trial and at codes, in order, at a trim code.

    Each flip starts from the transition that the model fitted so far
    predicts, with the figure and slope of the flip before it. Returns the
    parameters, the flips by code and the last flip.
    """
    flips = {MSB_TRIAL: msb_flip}
    last = msb_flip
    parameters = parameters.fit({MSB_TRIAL: msb_flip.level}, trim)
    for code in codes:
        last = front_end.flip(trim, parameters.transition(code, trim), last, code)
        flips[code] = last
        parameters = parameters.fit({key: flip.level for key, flip in flips.items()}, trim)
    return parameters, flips, last


class Model:
    """The model compiled once in a folder, then run on lists of input levels."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.program = compile_testbench(self.folder, "leaps_model_tb", SOURCES)

    def convert(self, parameters, levels, trim, tag, settings=None):
        """What DOUT gives for back-to-back conversions of the levels, in order.

        settings holds, for each level, its MODE and the (address, data)
        register writes taken before its conversion; without it every
        conversion is a full search.
        """
        if not levels:
            raise MeasureError("no levels to convert")
        levels_path = self.folder / f"{tag}_levels.txt"
        codes_path = self.folder / f"{tag}_codes.txt"
        levels_path.write_text("".join(f"{level:.9e}\n" for level in levels))
        codes_path.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.program), *parameters.plusargs(),
                   f"+levels={levels_path}", f"+codes={codes_path}", f"+trim={trim}"]
        if settings is not None:
            settings_path = self.folder / f"{tag}_settings.txt"
            settings_path.write_text(settings_text(settings, len(levels)))
            command.append(f"+settings={settings_path}")
        result = run_tool(command, self.folder)
        (self.folder / f"{tag}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
            raise SimulationError(f"the model stopped, see {self.folder / tag}.log")
        return read_codes(codes_path, len(levels))


def settings_text(settings, count):
    """One line a conversion: MODE, the count of writes, then address and data of each."""
    if len(settings) != count:
        raise MeasureError(f"{len(settings)} settings for {count} levels")
    lines = []
    for mode, writes in settings:
        if not isinstance(mode, int) or not 0 <= mode < 8:
            raise MeasureError(f"mode {mode!r} is not 0 to 7")
        if len(writes) > 8:
            raise MeasureError(f"{len(writes)} writes before one conversion, at most 8")
        fields = [mode, len(writes)]
        for address, data in writes:
            if not (isinstance(address, int) and isinstance(data, int) and 0 <= address < 8 and 0 <= data < 256):
                raise MeasureError(f"register write {address!r}, {data!r} out of range")
            fields += [address, data]
        lines.append(" ".join(map(str, fields)) + "\n")
    return "".join(lines)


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
