"""Delay of a cell with both VN and VP controls across a sweep of each, as a sign-off bench.

VN runs from VDD down to 0.65 V with VP at 0, and VP from 0 up to VDD - 0.65 V with VN at
VDD. The VP points are VDD less each VN point, so both sweeps cover the same gate drive.
Points, decks and measures are those of vn_sweep.
"""

import argparse
import sys

from yoring import kit
from yoring.characterise.corners import CornerError
from yoring.study.vn_sweep import (CONTROLS, SweepError, bench_arguments, check_ports, corner_of, ports, response_pct, reversals,
                                   settings, sweep, transitions, write_csv)

CELLS = ["dly_npvc_st_1"]


def figures(cell, pin, rows):
    """Printed figures of one sweep by name."""
    means = [row.mean for row in rows]
    prefix = f"{cell}_{pin.lower()}"
    result = {f"{prefix}_pct": f"{response_pct(means):.6g}", f"{prefix}_reversals": str(reversals(means))}
    for name, value in transitions(rows, pin).items():
        result[f"{prefix}_{name}"] = f"{value:.6g}"
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.vnvp_sweep", description=__doc__.splitlines()[0])
    bench_arguments(parser, CELLS, "build/vnvp_sweep")
    args = parser.parse_args(argv)
    try:
        corner = corner_of(args.corner)
        for cell in args.cell or CELLS:
            header, netlist, folder, vdd = settings(cell, corner, args.netlist, args.out)
            pins = ports(netlist, cell)
            for pin in CONTROLS:
                check_ports(cell, pins, pin)
            for pin in CONTROLS:
                rows = sweep(folder, kit.ngspice_setup(), header, netlist, cell, vdd, pin)
                write_csv(folder / f"{cell}_{pin.lower()}_sweep.csv", pin, rows)
                for name, value in figures(cell, pin, rows).items():
                    print(f"{name} = {value}")
    except (SweepError, kit.KitError, CornerError, OSError) as error:
        print(f"vnvp_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
