#!/usr/bin/env python3
"""Run each block's shortest bench at the crossing corners and record the rows."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/leaps.toml"
# the offset rows take mismatch samples, at least two a run; the rest take none
SAMPLES = {"offset": 2}
CORNERS = ["ss_hot_low", "ff_cold_low", "ff_hot_low", "ff_wcs"]

# block, its shortest bench, then the whole macro
BENCHES = [("cdac", "cdac"), ("refsw", "leak"), ("bpswitch and trim groups", "trim"),
           ("comparator in place", "offset"), ("pwrsw", "powerdown"),
           ("whole macro", "convert"), ("whole macro", "stress")]


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(SAMPLES.get(bench, 0)),
               "--out", str(ROOT / "build" / "crossings" / f"{bench}_{corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    figures = [line for line in lines if line.startswith(f"{bench} {corner}")]
    if not rows and not figures:
        rows = [f"no row printed (exit {result.returncode}): {lines[-1] if lines else 'no output'}"]
    return bench, corner, figures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "crossings" / "results.md")
    parser.add_argument("--benches", nargs="*", default=[bench for _, bench in BENCHES])
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args()

    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    jobs = [(bench, corner) for bench in args.benches for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    blocks = {bench: block for block, bench in BENCHES}
    lines = ["Crossing corners",
             "================",
             "",
             f"Made by ``make crossings`` (scripts/crossings.py, {CONFIG}) on revision {revision}. "
             "Each block's shortest bench, and convert and stress on the whole macro, run on the schematic with the drawn cells extracted, "
             "once at each corner, the offset rows on mismatch samples 1 and 2. Missed rows stand as they were printed.",
             ""]
    for bench, corner, figures, rows in results:
        lines.append(f"{blocks.get(bench, bench)}, ``{bench}`` at ``{corner}``")
        lines.append("")
        for line in figures + rows:
            lines.append(f"- {line}")
        lines.append("")
    args.output.write_text("\n".join(lines))
    print(args.output)
    missed = [row for *_, rows in results for row in rows
              if "missed" in row or "not measured" in row or row.startswith("no row")]
    print(f"{len(results)} runs, {len(missed)} rows missed or not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
