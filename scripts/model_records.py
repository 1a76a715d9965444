#!/usr/bin/env python3
"""Full-code linearity at every corner and a long spectrum, on the model, written to model/records.rst."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/leaps.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
STEPS_PER_CODE = 256
SINE_SAMPLES = 65536
SPECTRUM_SAMPLES = 3


def run(bench, corners, samples, environment, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(len(corners)), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, **environment))
    lines = (result.stdout + result.stderr).splitlines()
    printed = [line for line in lines if line.startswith((f"{bench} ", "row "))]
    if result.returncode != 0 or not printed:
        printed.append(f"exit {result.returncode}: {lines[-1] if lines else 'no output'}")
    return printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "model" / "records.rst")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "records")
    args = parser.parse_args()

    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    jobs = [("linearity", CORNERS, 0, {"LEAPS_STEPS_PER_CODE": str(STEPS_PER_CODE)}),
            ("sndr", ["tt"], SPECTRUM_SAMPLES, {"LEAPS_SINE_SAMPLES": str(SINE_SAMPLES)})]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: run(*job, args.folder / job[0]), jobs))

    lines = ["Model records",
             "=============",
             "",
             f"Made by ``make model-records`` (scripts/model_records.py) on revision {revision}, "
             f"with the run folders in {args.folder.relative_to(ROOT)}. Both benches take the group "
             "capacitances of the extracted cdac and the comparator noise estimate of each corner. "
             "signoff writes 'on the schematic' because the comparator and the blocks around "
             "the array are schematics.",
             "",
             f"Full-code linearity, benches/linearity.py with {STEPS_PER_CODE} ramp steps a code at "
             f"{', '.join(CORNERS)}:",
             ""]
    lines += [f"- {line}" for line in results[0]]
    lines += ["",
              f"Long spectrum, benches/sndr.py with {SINE_SAMPLES} samples at tt, mismatch samples 1 to "
              f"{SPECTRUM_SAMPLES}, each with its in-place trim search:",
              ""]
    lines += [f"- {line}" for line in results[1]]
    args.output.write_text("\n".join(lines) + "\n")
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
