"""Liberty tables read as a timer reads them, against a plain ngspice deck between their indices."""

import argparse
import sys
from pathlib import Path

import numpy as np

from yoring import kit
from yoring.characterise import liberty, plain
from yoring.characterise.corners import Corner
from yoring.characterise.ngspice import SimulationError

KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class InterpolationError(ValueError):
    pass


def bilinear(index_1, index_2, values, x, y):
    """The table's value at (x, y), linear in each index between the two points around it."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size) or index_1.size < 2 or index_2.size < 2:
        raise InterpolationError(f"a {values.shape} table does not fit indices of {index_1.size} and {index_2.size}")
    if not (np.all(np.diff(index_1) > 0) and np.all(np.diff(index_2) > 0)):
        raise InterpolationError("indices must increase")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise InterpolationError(f"({x}, {y}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, index_1.size - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def compare(lib_path, cell, netlist, points, work, kit_path):
    """Rows of (slew, load, key, deck, table, error in per cent) for each point."""
    lib = liberty.read(lib_path)
    cells = liberty.cells(lib)
    if cell not in cells:
        raise InterpolationError(f"{lib_path} has no cell {cell}")
    conditions = lib.one("operating_conditions")
    process = lib.name.split("_")[1] if lib.name.count("_") >= 3 else ""
    if process not in PROCESSES:
        raise InterpolationError(f"{lib_path}: library {lib.name} names no process of {', '.join(PROCESSES)}")
    corner = Corner(lib.name, process, float(conditions.attr("voltage")), float(conditions.attr("temperature")))
    timing = cells[cell].one("pin", "X").one("timing")
    rows = []
    for slew, load in points:
        deck = plain.point(Path(work) / f"{lib.name}_{slew}_{load}", kit_path, netlist, corner, cell,
                           ["A", "X", "VDD", "VSS"], slew, load)
        for key in KEYS:
            table = bilinear(*timing.one(key).table(), slew, load)
            rows.append((slew, load, key, deck[key], table, 100 * (table - deck[key]) / deck[key]))
    return rows


def _point(text):
    try:
        slew, load = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW_NS,LOAD_PF") from None
    return slew, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.characterise.interpolation", description=__doc__)
    parser.add_argument("--cell", default="dly_inv2_1")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--at", type=_point, action="append", required=True, metavar="SLEW_NS,LOAD_PF")
    parser.add_argument("--work", default="build/interpolation")
    parser.add_argument("libraries", nargs="+")
    args = parser.parse_args(argv)
    try:
        kit_path = kit.ngspice_setup()
        for path in args.libraries:
            for slew, load, key, deck, table, error in compare(path, args.cell, args.netlist.format(cell=args.cell),
                                                              args.at, args.work, kit_path):
                print(f"{Path(path).stem} {slew:g} ns {load * 1000:g} fF {key}: deck {deck * 1000:.1f} ps, "
                      f"table {table * 1000:.1f} ps, {error:+.2f} %")
    except (InterpolationError, liberty.LibertyError, SimulationError, kit.KitError) as error:
        print(f"interpolation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
