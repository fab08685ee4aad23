"""Writes build/gds/CELL.gds from each cell's generator in cells/CELL/CELL.py."""

import argparse
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def generator(cell):
    path = ROOT / "cells" / cell / f"{cell}.py"
    if not path.exists():
        raise SystemExit(f"no generator for {cell}: {path.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location(f"cells.{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        drawing = generator(cell).build()
        if drawing.name != cell:
            raise SystemExit(f"{cell}: generator drew a cell named {drawing.name}")
        drawing.write(str(out / f"{cell}.gds"))
        print(f"{cell}: {out / (cell + '.gds')}")


if __name__ == "__main__":
    sys.exit(main())
