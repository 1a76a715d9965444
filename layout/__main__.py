"""Draw the analog blocks of LEAPS as GDS, one file a block, from their schematic sizes."""

import argparse
import importlib
from pathlib import Path

import klayout.db as db

from layout.kit import ROOT, render

BLOCKS = ["cdac", "refsw", "comparator", "bpswitch", "pwrsw"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout", description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="cell", help=f"blocks to draw (default all: {', '.join(BLOCKS)})")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--png", type=Path, metavar="FOLDER", help="also render each block as FOLDER/<block>_layout.png")
    args = parser.parse_args(arguments)
    if unknown := sorted(set(args.cells) - set(BLOCKS)):
        parser.error(f"no drawing for {', '.join(unknown)}")

    args.output.mkdir(parents=True, exist_ok=True)
    for name in args.cells or BLOCKS:
        block = importlib.import_module(f"layout.{name}")
        layout = db.Layout()
        layout.dbu = 0.001
        block.draw(layout)
        layout.write(str(args.output / f"{name}.gds"))
        if args.png:
            render(args.output / f"{name}.gds", args.png / f"{name}_layout.png", block.SHOWN)


if __name__ == "__main__":
    main()
