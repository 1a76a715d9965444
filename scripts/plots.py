#!/usr/bin/env python3
"""The datasheet's curves, drawn from named run folders into doc/plots."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from leaps.linearity import dnl_inl
from leaps.measure import CODES, ideal_levels
from leaps.spectrum import one_sided_power
from leaps.spice import VALUE_LINE, read_wrdata

CORNERS = {"tt": 1.2, "ss_cold": 1.1, "ff_hot": 1.3}
SIZE = (6.4, 3.4)
DPI = 100


class PlotError(RuntimeError):
    """A run folder lacks what a plot needs."""


def printed(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def numbers(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return [float(line) for line in path.read_text().split()]


def save(figure, name, run):
    figure.text(0.01, 0.01, run, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = ROOT / "doc" / "plots" / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(path.relative_to(ROOT))


def code_error(spec, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, vdd) in enumerate(CORNERS.items()):
        values = printed(spec / "convert" / corner / "command.log")
        levels = ideal_levels(vdd)
        shares = [100 * level / vdd for level in levels]
        # signed distance from each level to the middle of the bin of its code
        for prefix, marker, shift, label in (("", "o", 0.0, "transistors"), ("model_", "x", 0.4, "model")):
            codes = [values[f"{prefix}level{k}_code"] for k in range(len(levels))]
            errors = [code + 0.5 - level / vdd * CODES for code, level in zip(codes, levels)]
            axes.plot([share + (index - 1) * 1.2 + shift for share in shares], errors, marker,
                      color=f"C{index}", label=f"{corner}, {label}")
    for bound in (-1.5, 1.5):
        axes.axhline(bound, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="0.8", linewidth=0.8)
    axes.set_xlabel("input level (% of VDD)")
    axes.set_ylabel("code + 0.5 - 256 VIN / VDD (LSB)")
    axes.set_ylim(-2, 2)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    axes.set_title("Code error at the eight bench levels (dashed: 1 LSB outside the bin)", fontsize=9)
    save(figure, "code_error", run)


def linearity(folder, run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for index, corner in enumerate(CORNERS):
        model = folder / "linearity" / corner / "model"
        levels = numbers(model / "ramp_levels.txt")
        codes = [int(code) for code in numbers(model / "ramp_codes.txt")]
        dnl, inl = dnl_inl(codes, levels[0], levels[1] - levels[0])
        upper.plot(range(1, len(dnl) + 1), dnl, linewidth=0.8, color=f"C{index}", label=corner)
        lower.plot(range(1, len(inl) + 1), inl, linewidth=0.8, color=f"C{index}", label=corner)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=7, ncol=3)
    upper.set_title("Model, full-code DNL and INL from a slow ramp", fontsize=9)
    save(figure, "model_linearity", run)


def spectrum(folder, run):
    samples = sorted((folder / "sndr").glob("tt_sample_*"))
    if not samples:
        raise PlotError(f"no sndr sample in {folder / 'sndr'}")
    values = printed(samples[0] / "command.log")
    codes = numpy.array(numbers(samples[0] / "model" / "sine_codes.txt"))
    power = one_sided_power(codes)
    full_scale = 2 * (CODES / 2 * len(codes) / 2) ** 2
    density = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    frequency = numpy.arange(len(power)) * 100e3 / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, density[1:], linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model, {len(codes)} samples, {values['input_hz']:.0f} Hz at -0.5 dBFS, "
                   f"SNDR {values['sndr_db']:.2f} dB ({samples[0].name})", fontsize=9)
    save(figure, "model_spectrum", run)


def wake_up(folder, run):
    values = printed(folder / "command.log")
    times, (current, reset, track, *bits) = read_wrdata(folder / "waves.txt", 11)
    time = numpy.array(times) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(time, reset, label="rst_n")
    upper.plot(time, track, label="TRACK")
    upper.axvline(2.0, color="0.5", linestyle="--", linewidth=0.8)
    upper.axvline(4.0, color="0.5", linestyle=":", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(fontsize=7)
    upper.set_title(f"Wake-up at tt: PD falls at 2 us (dashed), START at 4 us (dotted), "
                    f"code {values['first_code']:.0f}", fontsize=9)
    lower.semilogy(time, numpy.maximum(-numpy.array(current) * 1e6, 1e-4), linewidth=0.6)
    lower.set_ylabel("IDD (uA)")
    lower.set_xlabel("time (us)")
    lower.set_xlim(0, values["first_reset_release_ns"] * 1e-3 + 16)
    save(figure, "wake_up", run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, required=True, help="spec folder of a signoff run of leaps")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--run", required=True, help="words that name the signoff run")
    parser.add_argument("--records-run", required=True, help="words that name the records run")
    args = parser.parse_args()
    code_error(args.spec, f"{args.run}, convert")
    wake_up(args.spec / "powerdown" / "tt", f"{args.run}, powerdown at tt")
    linearity(args.records / "linearity" / "spec", f"{args.records_run}, linearity")
    spectrum(args.records / "sndr" / "spec", f"{args.records_run}, sndr")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
