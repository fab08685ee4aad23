"""Delay of a VN-controlled cell from VN = VDD down to 0.65 V in 25 mV steps, as a sign-off bench.

Run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set, it prints
CELL_reversals (steps up in VN at which the mean delay does not fall) and CELL_range
(slowest over fastest mean delay). Points run from VDD down, and each one's stop time
is twenty times the mean delay of the point before it, and 4 ns at least.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from yoring import kit
from yoring.characterise import ngspice
from yoring.characterise.corners import DEFAULT_FILES, CornerError, merge_limits, read_corner, read_limits
from yoring.study import fit

LOWEST_V = 0.65
STEP_V = 0.025
SLEW_NS = 0.02
LOAD_FF = 5.0
FIRST_STOP_NS = 4.0
STOP_FACTOR = 20


class SweepError(RuntimeError):
    pass


def points(vdd, lowest=LOWEST_V, step=STEP_V):
    """VN from VDD down to lowest: VDD itself, then every step below it."""
    if not lowest < vdd:
        raise SweepError(f"the sweep's lowest VN {lowest} V is not below VDD {vdd} V")
    count = int(np.floor((vdd - lowest) / step + 1e-9))
    below = [round(lowest + k * step, 4) for k in range(count + 1)]
    return [vdd] + sorted((v for v in below if v < vdd - 1e-9), reverse=True)


def deck(header, cell, vdd, vn, stop_ns):
    """A rising and then a falling input edge, each given half the stop time."""
    ramp = SLEW_NS / 0.6
    half = stop_ns / 2
    level = vdd / 2
    return f"""* {cell} at VN = {vn}
.include {header}
.include cell.spice
vVDD VDD 0 {vdd}
vVSS VSS 0 0
vVN VN 0 {vn}
vA A 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n {vdd} {half:.6g}n {vdd} {half + ramp:.6g}n 0)
cX X 0 {LOAD_FF}f
xdut A X VN VDD VSS {cell}
.control
set num_threads=1
tran 1p {stop_ns:.6g}n 0 {max(stop_ns / 4000, 0.001):.6g}n
meas tran rise trig v(a) val={level} rise=1 targ v(x) val={level} rise=1
meas tran fall trig v(a) val={level} fall=1 targ v(x) val={level} fall=1
.endc
.end
"""


def measured(text, vn):
    found = dict(re.findall(r"^(rise|fall)\s*=\s*([-+0-9.eE]+)", text, re.M))
    missing = [edge for edge in ("rise", "fall") if edge not in found]
    if missing:
        raise SweepError(f"at VN = {vn} V the {' and '.join(missing)} delay did not trigger")
    return float(found["rise"]) * 1e9, float(found["fall"]) * 1e9


def run_point(folder, kit_path, header, netlist, cell, vdd, vn, stop_ns):
    folder, environ = ngspice.prepare(folder, deck(header, cell, vdd, vn, stop_ns), netlist, kit_path)
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, env=environ)
    text = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(text)
    delays = measured(text, vn)
    try:
        ngspice.check_log(text, process.returncode, folder)
    except ngspice.SimulationError as error:
        raise SweepError(f"at VN = {vn} V: {error}") from None
    return delays


def sweep(folder, kit_path, header, netlist, cell, vdd, lowest=LOWEST_V):
    """(vn, rise, fall, mean) in ns for every point, in ascending VN."""
    rows = []
    stop = FIRST_STOP_NS
    for vn in points(vdd, lowest):
        rise, fall = run_point(Path(folder) / f"vn_{vn:.3f}", kit_path, header, netlist, cell, vdd, vn, stop)
        mean = (rise + fall) / 2
        rows.append((vn, rise, fall, mean))
        stop = max(FIRST_STOP_NS, STOP_FACTOR * mean)
    return sorted(rows)


def reversals(means):
    """Steps up in VN at which the mean delay does not fall."""
    means = np.asarray(means, dtype=float)
    if means.size < 2 or not np.all(np.isfinite(means)):
        raise SweepError("a sweep needs two finite delays at least")
    return int(np.sum(np.diff(means) >= 0))


def delay_range(means):
    """Slowest over fastest mean delay."""
    means = np.asarray(means, dtype=float)
    if means.size < 2 or not np.all(np.isfinite(means)) or np.any(means <= 0):
        raise SweepError("a range needs two positive finite delays at least")
    return float(means.max() / means.min())


def standalone(corner, out, netlist, kit_path):
    """The settings that signoff gives the bench, made here for a run outside sign-off."""
    out = Path(out) / corner.name
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(f".lib {kit_path}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}\n"
                      f".temp {corner.temp:g}\n")
    return {"HEADER": str(header.resolve()), "NETLIST": str(Path(netlist).resolve()), "DIR": str(out),
            "VDD": str(corner.vdd)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.vn_sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", action="append", help="cell to sweep, repeatable (default: dly_nvc_1)")
    parser.add_argument("--lowest", type=float, default=LOWEST_V, help="lowest VN in V")
    parser.add_argument("--fit", action="append", default=[], metavar="CELL",
                        help="also print the fitted a, b, alpha, c and worst error of this cell, repeatable")
    parser.add_argument("--corner", help="run outside sign-off at this corner of the limits, on --netlist")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/vn_sweep")
    args = parser.parse_args(argv)
    cells = args.cell or ["dly_nvc_1"]
    try:
        unswept = sorted(set(args.fit) - set(cells))
        if unswept:
            raise SweepError(f"--fit names {', '.join(unswept)}, which is not swept")
        if args.corner:
            corner = read_corner(merge_limits([read_limits(path) for path in DEFAULT_FILES]), args.corner)
        for cell in cells:
            if args.corner:
                environ = standalone(corner, Path(args.out) / cell, args.netlist.format(cell=cell),
                                     kit.ngspice_setup())
                folder = Path(environ["DIR"])
            else:
                environ = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "VDD")}
                missing = [name for name, value in environ.items() if not value]
                if missing:
                    raise SweepError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: signoff runs this bench")
                folder = Path(environ["DIR"]) / cell
            rows = sweep(folder, kit.ngspice_setup(), environ["HEADER"], environ["NETLIST"], cell,
                         float(environ["VDD"]), args.lowest)
            means = [row[3] for row in rows]
            with open(folder / f"{cell}_sweep.csv", "w", newline="") as f:
                writer = csv.writer(f)
                writer.writerow(["vn_v", "rise_ns", "fall_ns", "mean_ns"])
                writer.writerows(rows)
            print(f"{cell}_reversals = {reversals(means)}")
            print(f"{cell}_range = {delay_range(means):.6g}")
            if cell in args.fit:
                result = fit.fit([row[0] for row in rows], means)
                print(f"{cell}_fit_a = {result.a:.6g}")
                print(f"{cell}_fit_b = {result.b:.6g}")
                print(f"{cell}_fit_alpha = {result.alpha:.6g}")
                print(f"{cell}_fit_c = {result.c:.6g}")
                print(f"{cell}_fit_worst_pct = {result.worst_pct:.6g}")
    except (SweepError, fit.FitError, kit.KitError, CornerError, OSError) as error:
        print(f"vn_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
