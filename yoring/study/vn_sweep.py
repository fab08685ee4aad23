"""Delay of a VN-controlled cell from VN = VDD down to 0.65 V in 25 mV steps, as a sign-off bench.

Run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set, it prints
CELL_reversals (steps up in VN at which the mean delay does not fall), CELL_range
(slowest over fastest mean delay) and the output's 10-90 % transitions at both ends of
the sweep (CELL_fast_rise_ps, CELL_slow_fall_ps and the like). Points run from the fast
end, and each one's stop time is twenty times the mean delay of the point before it,
and 4 ns at least.

The points, decks, measures and sweeps take the control pin (VN or VP) as an argument,
and vnvp_sweep uses them for cells with both.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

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
CONTROLS = ("VN", "VP")
SIGNALS = ("A", "X", "VDD", "VSS")
MEASURES = {"rise": "rise delay", "fall": "fall delay",
            "rise_transition": "rise transition", "fall_transition": "fall transition"}


class SweepError(RuntimeError):
    pass


class Row(NamedTuple):
    control: float
    rise: float
    fall: float
    mean: float
    rise_transition: float
    fall_transition: float


def check_pin(pin):
    if pin not in CONTROLS:
        raise SweepError(f"{pin} is not a control pin (VN or VP)")


def held(pin, vdd):
    """Bias of a control pin that is not swept, which leaves the cell at its fastest."""
    check_pin(pin)
    return vdd if pin == "VN" else 0.0


def points(vdd, pin="VN", lowest=LOWEST_V, step=STEP_V):
    """Fast end first: VN from VDD down to lowest, or VP from 0 up to VDD - lowest."""
    check_pin(pin)
    if not lowest < vdd:
        raise SweepError(f"the sweep's lowest VN {lowest} V is not below VDD {vdd} V")
    count = int(np.floor((vdd - lowest) / step + 1e-9))
    below = [round(lowest + k * step, 4) for k in range(count + 1)]
    vn = [vdd] + sorted((v for v in below if v < vdd - 1e-9), reverse=True)
    if pin == "VN":
        return vn

    # VP mirrors the VN grid in gate drive, so it ends at exactly 0 and VDD - lowest
    return [round(vdd - v, 4) for v in vn]


def ports(netlist, cell):
    """The cell's pins in the order of its .subckt line in the netlist.

    The netlist is read rather than the [[cell]] entries of signoff/yoring.toml, because it
    is the netlist that ngspice binds the instance to.
    """
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"can't read the netlist {netlist}: {error.strerror}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        pins = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            pins.append(word)
        return pins
    raise SweepError(f"{netlist} has no .subckt {cell}")


def check_ports(cell, pins, pin):
    """Refuse a cell that lacks the swept pin or has a port that the deck does not drive."""
    check_pin(pin)
    names = [name.upper() for name in pins]
    unknown = [name for name in names if name not in SIGNALS + CONTROLS]
    if unknown:
        raise SweepError(f"{cell} has ports {' '.join(unknown)}, which the sweep does not drive")
    missing = [name for name in SIGNALS + (pin,) if name not in names]
    if missing:
        raise SweepError(f"{cell} has no {' or '.join(missing)} port (its ports: {' '.join(pins)})")


def deck(header, cell, pins, vdd, pin, value, stop_ns):
    """A rising and then a falling input edge, each given half the stop time."""
    check_ports(cell, pins, pin)
    bias = "".join(f"v{name} {name} 0 {value if name.upper() == pin else held(name.upper(), vdd)}\n"
                   for name in pins if name.upper() in CONTROLS)
    ramp = SLEW_NS / 0.6
    half = stop_ns / 2
    level = vdd / 2
    low = 0.1 * vdd
    high = 0.9 * vdd
    return f"""* {cell} at {pin} = {value}
.include {header}
.include cell.spice
vVDD VDD 0 {vdd}
vVSS VSS 0 0
{bias}vA A 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n {vdd} {half:.6g}n {vdd} {half + ramp:.6g}n 0)
cX X 0 {LOAD_FF}f
xdut {' '.join(pins)} {cell}
.control
set num_threads=1
tran 1p {stop_ns:.6g}n 0 {max(stop_ns / 4000, 0.001):.6g}n
meas tran rise trig v(a) val={level} rise=1 targ v(x) val={level} rise=1
meas tran fall trig v(a) val={level} fall=1 targ v(x) val={level} fall=1
meas tran rise_transition trig v(x) val={low:.6g} rise=1 targ v(x) val={high:.6g} rise=1
meas tran fall_transition trig v(x) val={high:.6g} fall=1 targ v(x) val={low:.6g} fall=1
.endc
.end
"""


def measured(text, pin, value):
    """Delays and transitions of one point in ns, by measure name, from its ngspice log."""
    found = {name: number for name, number in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M) if name in MEASURES}
    missing = [words for name, words in MEASURES.items() if name not in found]
    if missing:
        listed = ", ".join(missing[:-1]) + " and " + missing[-1] if len(missing) > 1 else missing[0]
        raise SweepError(f"at {pin} = {value} V the {listed} did not trigger")
    times = {}
    for name, number in found.items():
        try:
            seconds = float(number)
        except ValueError:
            seconds = math.nan
        if not (math.isfinite(seconds) and seconds > 0):
            raise SweepError(f"at {pin} = {value} V the {MEASURES[name]} reads {number!r}, not a positive time")
        times[name] = seconds * 1e9
    return times


def batch(folder, text, netlist, kit_path):
    """ngspice -b on one deck in a folder of its own: the folder, the log (also kept there) and the exit code."""
    folder, environ = ngspice.prepare(folder, text, netlist, kit_path)
    try:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, env=environ)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    return folder, log, process.returncode


def run_point(folder, kit_path, header, netlist, cell, pins, vdd, pin, value, stop_ns):
    text = deck(header, cell, pins, vdd, pin, value, stop_ns)
    folder, log, code = batch(folder, text, netlist, kit_path)
    times = measured(log, pin, value)
    try:
        ngspice.check_log(log, code, folder)
    except ngspice.SimulationError as error:
        raise SweepError(f"at {pin} = {value} V: {error}") from None
    return times


def sweep(folder, kit_path, header, netlist, cell, vdd, pin="VN", lowest=LOWEST_V):
    """A Row in ns for every point, from the fast end to the slow end."""
    pins = ports(netlist, cell)
    rows = []
    stop = FIRST_STOP_NS
    for value in points(vdd, pin, lowest):
        times = run_point(Path(folder) / f"{pin.lower()}_{value:.3f}", kit_path, header, netlist, cell, pins,
                          vdd, pin, value, stop)
        mean = (times["rise"] + times["fall"]) / 2
        rows.append(Row(value, times["rise"], times["fall"], mean, times["rise_transition"],
                        times["fall_transition"]))
        stop = max(FIRST_STOP_NS, STOP_FACTOR * mean)
    return rows


def reversals(means):
    """Steps towards the slow end at which the mean delay does not rise, the means from the fast end."""
    means = np.asarray(means, dtype=float)
    if means.size < 2 or not np.all(np.isfinite(means)):
        raise SweepError("a sweep needs two finite delays at least")
    return int(np.sum(np.diff(means) <= 0))


def positive(means, what):
    means = np.asarray(means, dtype=float)
    if means.size < 2 or not np.all(np.isfinite(means)) or np.any(means <= 0):
        raise SweepError(f"{what} needs two positive finite delays at least")
    return means


def delay_range(means):
    """Slowest over fastest mean delay."""
    means = positive(means, "a range")
    return float(means.max() / means.min())


def response_pct(means):
    """Slowest less fastest mean delay, in percent of the fastest."""
    means = positive(means, "a response")
    return float((means.max() - means.min()) / means.min() * 100)


def ends(rows, pin):
    """The rows at the fast and at the slow end of a sweep, whatever the order of rows."""
    check_pin(pin)
    if len(rows) < 2:
        raise SweepError(f"a {pin} sweep needs two points at least")
    ordered = sorted(rows, key=lambda row: row.control)
    return (ordered[-1], ordered[0]) if pin == "VN" else (ordered[0], ordered[-1])


def transitions(rows, pin):
    """The output's 10-90 % transitions at both ends of a sweep, in ps, by figure name."""
    fast, slow = ends(rows, pin)
    figures = {}
    for end, row in (("fast", fast), ("slow", slow)):
        for edge, value in (("rise", row.rise_transition), ("fall", row.fall_transition)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SweepError(f"at {pin} = {row.control} V the {edge} transition reads {value!r}")
            figures[f"{end}_{edge}_ps"] = value * 1000
    return figures


def write_csv(path, pin, rows):
    """Rows in ascending control voltage."""
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow([f"{pin.lower()}_v", "rise_ns", "fall_ns", "mean_ns", "rise_transition_ns",
                         "fall_transition_ns"])
        writer.writerows(sorted(rows))


def standalone(corner, out, netlist, kit_path):
    """The settings that signoff gives the bench, made here for a run outside sign-off."""
    out = Path(out) / corner.name
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(f".lib {kit_path}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}\n"
                      f".temp {corner.temp:g}\n")
    return {"HEADER": str(header.resolve()), "NETLIST": str(Path(netlist).resolve()), "DIR": str(out),
            "VDD": str(corner.vdd)}


def corner_of(name):
    return read_corner(merge_limits([read_limits(path) for path in DEFAULT_FILES]), name) if name else None


def settings(cell, corner, netlist, out):
    """Header, netlist, work folder and VDD of one cell, from signoff, or made here for a corner."""
    if corner:
        environ = standalone(corner, Path(out) / cell, netlist.format(cell=cell), kit.ngspice_setup())
        folder = Path(environ["DIR"])
    else:
        environ = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "VDD")}
        missing = [name for name, value in environ.items() if not value]
        if missing:
            raise SweepError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: signoff runs this bench")
        folder = Path(environ["DIR"]) / cell
    try:
        vdd = float(environ["VDD"])
    except ValueError:
        raise SweepError(f"VDD {environ['VDD']!r} is not a number") from None
    return environ["HEADER"], environ["NETLIST"], folder, vdd


def bench_arguments(parser, cells, out):
    """--cell, --corner, --netlist and --out, which every bench that signoff runs takes."""
    parser.add_argument("--cell", action="append", help=f"cell to run, repeatable (default: {' '.join(cells)})")
    parser.add_argument("--corner", help="run outside sign-off at this corner of the limits, on --netlist")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.vn_sweep", description=__doc__.splitlines()[0])
    bench_arguments(parser, ["dly_nvc_1"], "build/vn_sweep")
    parser.add_argument("--lowest", type=float, default=LOWEST_V, help="lowest VN in V")
    parser.add_argument("--fit", action="append", default=[], metavar="CELL",
                        help="also print the fitted a, b, alpha, c and worst error of this cell, repeatable")
    args = parser.parse_args(argv)
    cells = args.cell or ["dly_nvc_1"]
    try:
        unswept = sorted(set(args.fit) - set(cells))
        if unswept:
            raise SweepError(f"--fit names {', '.join(unswept)}, which is not swept")
        corner = corner_of(args.corner)
        for cell in cells:
            header, netlist, folder, vdd = settings(cell, corner, args.netlist, args.out)
            rows = sweep(folder, kit.ngspice_setup(), header, netlist, cell, vdd, "VN", args.lowest)
            write_csv(folder / f"{cell}_sweep.csv", "VN", rows)
            means = [row.mean for row in rows]
            print(f"{cell}_reversals = {reversals(means)}")
            print(f"{cell}_range = {delay_range(means):.6g}")

            # fit in ascending VN
            if cell in args.fit:
                ordered = sorted(rows)
                result = fit.fit([row.control for row in ordered], [row.mean for row in ordered])
                print(f"{cell}_fit_a = {result.a:.6g}")
                print(f"{cell}_fit_b = {result.b:.6g}")
                print(f"{cell}_fit_alpha = {result.alpha:.6g}")
                print(f"{cell}_fit_c = {result.c:.6g}")
                print(f"{cell}_fit_worst_pct = {result.worst_pct:.6g}")

            for name, value in transitions(rows, "VN").items():
                print(f"{cell}_{name} = {value:.6g}")
    except (SweepError, fit.FitError, kit.KitError, CornerError, OSError) as error:
        print(f"vn_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
