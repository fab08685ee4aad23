"""Writes build/gds/CELL.gds from each cell's generator in cells/CELL/CELL.py."""

import argparse
import importlib.util
import pathlib
import sys

from yoring.config import ROOT


def each_cell(argv, description, out, write, **folders):
    """Command line of the per-cell writers: write(cell, out_folder, args) for every cell named."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=out)
    for name, default in folders.items():
        parser.add_argument(f"--{name}", default=default)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        write(cell, folder, args)


def generator(cell):
    path = ROOT / "cells" / cell / f"{cell}.py"
    if not path.exists():
        raise SystemExit(f"no generator for {cell}: {path.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location(f"cells.{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(cell, out, args):
    drawing = generator(cell).build()
    if drawing.name != cell:
        raise SystemExit(f"{cell}: generator drew a cell named {drawing.name}")
    drawing.write(str(out / f"{cell}.gds"))
    print(f"{cell}: {out / (cell + '.gds')}")


def main(argv=None):
    each_cell(argv, __doc__, "build/gds", draw)


if __name__ == "__main__":
    sys.exit(main())
