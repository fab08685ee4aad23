"""Characterises cells in ngspice on their extracted netlists and writes the results as JSON.

The input is a straight ramp whose 20-80 % time is the table slew, and the load is an
ideal capacitor, as sign-off simulates the tables again.
"""

import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from yoring import measure, netlist
from yoring.corners import Corner, CornerError, merge_limits, read_corner, read_limits
from yoring.frame import HEIGHT
from yoring.kit import KitError, ngspice_setup
from yoring.views import ViewError, cell_width, verilog_directions

GENERATOR = "yoring/characterise.py"
# delay is concave in input slew, so seven slews keep a timer's interpolation within about 1 %
SLEWS_NS = (0.02, 0.045, 0.1, 0.2, 0.4, 0.7, 1.2)
LOADS_PF = (0.001, 0.003, 0.008, 0.018, 0.035, 0.06, 0.1)
SUPPLIES = ("VDD", "VSS")
LEAD_NS = 0.1
MAX_STEP_PS = 1.0
SETTLE_TRIES = 3
NGSPICE_TIMEOUT_S = 900
# with the default trapezoidal rule the supply current rings by tens of nA after an edge
# and never comes within 1 % of a leakage of tens of pA; gear damps it
OPTIONS = "method=gear reltol=1e-4 abstol=1e-15"
# leakage below the current resolution (abstol) times about a volt is simulator noise
LEAK_RESOLUTION_W = 1e-15


class CharError(RuntimeError):
    pass


def kit_dir(kit, environ=None):
    try:
        return ngspice_setup(kit, environ)
    except KitError as error:
        raise CharError(str(error)) from None


def subckt_ports(path, cell):
    """Ports of .subckt cell in a netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"netlist {path} does not exist (signoff extract signoff/yoring.toml {cell} writes it)")
    try:
        return netlist.subckt(path, cell).ports
    except netlist.NetlistError as error:
        raise CharError(str(error)) from None


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cell_area(width_um, height_um=HEIGHT):
    if not width_um > 0:
        raise CharError(f"cell width {width_um} um is not positive")
    return round(width_um * height_um, 6)


def _fmt(x):
    return f"{x:.6g}"


def deck_header(cell, corner, title):
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        ".include cell.spice",
        f".temp {_fmt(corner.temp)}",
        f".option {OPTIONS}",
        f"vVDD VDD 0 {_fmt(corner.vdd)}",
        "vVSS VSS 0 0",
    ])


def deck_leakage(cell, ports, corner, levels, stop_ns=5.0):
    """Deck for the supply current with the inputs held at levels (name: 0 or 1)."""
    lines = [deck_header(cell, corner, f"{cell} leakage at {corner.name} " +
                         " ".join(f"{k}={v}" for k, v in levels.items()))]
    for pin, bit in levels.items():
        lines.append(f"v{pin} {pin} 0 {_fmt(corner.vdd if bit else 0.0)}")
    lines.append(f"xdut {' '.join(ports)} {cell}")
    outputs = [p for p in ports if p not in levels and p not in SUPPLIES]
    vecs = ["i(vVDD)"] + [f"i(v{p})" for p in levels] + [f"v({p})" for p in outputs]
    lines += _control(f"tran 0.05n {_fmt(stop_ns)}n", vecs)
    return "\n".join(lines) + "\n"


def ramp_ns(slew_ns):
    lo, hi = measure.SLEW_LEVELS
    return slew_ns / (hi - lo)


def _seconds(ns):
    """Time in ns as the deck writes it, and as seconds parsed back from that text."""
    text = f"{ns:.9g}n"
    return text, float(text[:-1]) * 1e-9


def deck_transient(cell, ports, corner, pin_in, pin_out, slew_ns, load_pf, window_ns):
    """Deck with one rising then one falling straight ramp on pin_in and a capacitor on pin_out.

    Returns the deck and the edges' start times and the stop time in seconds, as written.
    """
    r = ramp_ns(slew_ns)
    (a, t0), (b, _) = _seconds(LEAD_NS), _seconds(LEAD_NS + r)
    (c, t1), (d, _) = _seconds(LEAD_NS + window_ns), _seconds(LEAD_NS + window_ns + r)
    e, t2 = _seconds(LEAD_NS + 2 * window_ns)
    v = _fmt(corner.vdd)
    pwl = f"0 0 {a} 0 {b} {v} {c} {v} {d} 0"
    lines = [deck_header(cell, corner, f"{cell} {pin_in}->{pin_out} at {corner.name}, "
                         f"slew {_fmt(slew_ns)} ns, load {_fmt(load_pf)} pF")]
    lines.append(f"v{pin_in} {pin_in} 0 pwl({pwl})")
    lines.append(f"c{pin_out} {pin_out} 0 {_fmt(load_pf)}p")
    lines.append(f"xdut {' '.join(ports)} {cell}")
    vecs = [f"v({pin_in})", f"v({pin_out})", "i(vVDD)", f"i(v{pin_in})"]
    lines += _control(f"tran {_fmt(MAX_STEP_PS)}p {e}", vecs)
    return "\n".join(lines) + "\n", {"rise": t0, "fall": t1, "stop": t2}


def _control(analysis, vecs):
    return [
        ".control",
        "set num_threads=1",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata wave.txt {' '.join(vecs)}",
        "quit",
        ".endc",
        ".end",
    ]


_LOG_FAULT = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|aborted", re.I | re.M)


def run_ngspice(folder, deck, netlist, kit_path, kit):
    """Run deck in a fresh folder and return its waveforms as a dict of arrays."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_path / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    shutil.copyfile(netlist, folder / "cell.spice")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_path.parent))
    try:
        with open(folder / "ngspice.log", "w") as log:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice timed out after {NGSPICE_TIMEOUT_S} s in {folder}") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    fault = _LOG_FAULT.search(text)
    if proc.returncode != 0 or fault:
        what = fault.group(0).strip() if fault else f"exit code {proc.returncode}"
        raise CharError(f"ngspice failed in {folder}: {what}")
    return read_wrdata(folder / "wave.txt")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"ngspice wrote no {path}")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as exc:
            raise CharError(f"{path}: {exc}") from None
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise CharError(f"{path}: {data.shape[1] if data.size else 0} columns for names {names}")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


@dataclass
class Job:
    corner: Corner
    cell: str
    ports: list
    netlist: Path
    folder: Path


def leakage_state(job, levels, kit_path, kit):
    w = run_ngspice(job.folder, deck_leakage(job.cell, job.ports, job.corner, levels), job.netlist, kit_path, kit)
    t = w["time"]
    supply = measure.leakage(t, -w["i(vvdd)"], job.corner.vdd, name="VDD current")
    if supply < -LEAK_RESOLUTION_W:
        raise CharError(f"{job.folder}: VDD takes in {-supply:.4g} W where it should supply leakage")
    out = {"vdd_current_a": supply / job.corner.vdd, "levels": {}, "input_current_a": {}}

    # an input held high also feeds gate leakage into the cell, from its driver's supply
    power = supply
    for pin, bit in levels.items():
        current = measure.mean(t, -w[f"i(v{pin.lower()})"], name=f"{pin} current")
        out["input_current_a"][pin] = current
        power += current * (job.corner.vdd if bit else 0.0)
    out["power_w"] = 0.0 if abs(power) < LEAK_RESOLUTION_W else power
    for p in job.ports:
        if p not in levels and p not in SUPPLIES:
            out["levels"][p] = float(w[f"v({p.lower()})"][-1])
    return out


def arc_point(job, pin_in, pin_out, sense, slew_ns, load_pf, leak, kit_path, kit):
    """Delays, slews, energies and input charge at one (slew, load) point.

    The supply current must settle in the first half of each edge's window; if it
    does not, the window is doubled, SETTLE_TRIES times at most.
    """
    window = 2 * ramp_ns(slew_ns) + 2.0 + 80.0 * load_pf
    for attempt in range(SETTLE_TRIES):
        deck, times = deck_transient(job.cell, job.ports, job.corner, pin_in, pin_out, slew_ns, load_pf, window)
        w = run_ngspice(job.folder, deck, job.netlist, kit_path, kit)
        try:
            res = _measure_point(w, job.corner.vdd, pin_in, pin_out, sense, times, load_pf, leak)
        except measure.MeasureError as exc:
            if "does not settle" not in str(exc) or attempt == SETTLE_TRIES - 1:
                raise CharError(f"{job.folder}: {exc}") from None
        else:
            late = max(res[e]["settle_ns"] for e in ("rise", "fall"))
            if late <= 0.5 * window:
                res["window_ns"] = window
                return res
            if attempt == SETTLE_TRIES - 1:
                raise CharError(f"{job.folder}: supply current settles {late:.4g} ns into a {window:.4g} ns "
                                f"window after {SETTLE_TRIES} tries")
        window *= 2


def _measure_point(w, vdd, pin_in, pin_out, sense, times, load_pf, leak):
    t = w["time"]
    a, x = w[f"v({pin_in.lower()})"], w[f"v({pin_out.lower()})"]
    i_vdd = -w["i(vvdd)"]
    i_in = -w[f"i(v{pin_in.lower()})"]
    # each edge's window closes a femtosecond before the next edge starts
    windows = {"rise": (times["rise"], times["fall"] - 1e-15, 1), "fall": (times["fall"], t[-1], 0)}
    res = {}
    by_out = {}
    for in_dir, (lo, hi, state) in windows.items():
        out_dir = in_dir if sense == "positive_unate" else ("fall" if in_dir == "rise" else "rise")
        d = measure.delay(t, a, t, x, vdd, in_dir, out_dir, after=lo, before=hi)
        s = measure.slew(t, x, vdd, out_dir, after=lo, before=hi, name=pin_out)
        q = measure.charge(t, i_in, lo, hi, baseline=leak[state]["input_current_a"][pin_in], name=f"{pin_in} current")
        c = measure.pin_capacitance(q, vdd if in_dir == "rise" else -vdd)
        res[out_dir] = {"delay_ns": d * 1e9, "slew_ns": s * 1e9}
        res[f"cap_{in_dir}"] = c * 1e12
        by_out[out_dir] = (lo, hi, leak[state]["vdd_current_a"])
    e = measure.energy_pair(t, i_vdd, vdd, by_out["rise"], by_out["fall"], c_load=load_pf * 1e-12, name="VDD current")
    for out_dir in ("rise", "fall"):
        res[out_dir]["energy_pj"] = e[out_dir] * 1e12
        res[out_dir]["settle_ns"] = (e[f"{out_dir}_end"] - by_out[out_dir][0]) * 1e9
    res["energy_sum_pj"] = e["sum"] * 1e12
    return res


def characterise(cells, corner, netlist_pattern, verilog_pattern, gds_pattern, areas, work, kit, workers=None,
                 slews=SLEWS_NS, loads=LOADS_PF, log=print):
    """Characterise cells at one corner; returns the JSON-ready dictionary."""
    kit_path = kit_dir(kit)
    workers = workers or os.cpu_count() or 1
    started = time.monotonic()
    plan = {}
    for cell in cells:
        netlist = Path(netlist_pattern.format(cell=cell))
        ports = subckt_ports(netlist, cell)
        for s in SUPPLIES:
            if s not in ports:
                raise CharError(f"{netlist}: .subckt {cell} has no port {s}")
        signals = [p for p in ports if p not in SUPPLIES]
        dirs = verilog_directions(verilog_pattern.format(cell=cell), cell) if signals else {}
        if set(dirs) != set(signals):
            raise CharError(f"{cell}: netlist ports {signals} differ from the Verilog ports {sorted(dirs)}")
        inputs = [p for p in signals if dirs[p] == "input"]
        outputs = [p for p in signals if dirs[p] == "output"]
        if signals and (len(inputs), len(outputs)) != (1, 1) or len(inputs) + len(outputs) != len(signals):
            raise CharError(f"{cell}: only cells with one input and one output, or with no signal pin, are handled")
        if cell in areas:
            width, area = None, float(areas[cell])
        else:
            width = cell_width(gds_pattern.format(cell=cell), cell)
            area = cell_area(width)
        plan[cell] = {"netlist": netlist, "ports": ports, "inputs": inputs, "outputs": outputs,
                      "width_um": width, "area_um2": area}

    base = Path(work) / corner.name
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        leak_futures = {}
        for cell, p in plan.items():
            states = [{}] if not p["inputs"] else [{p["inputs"][0]: b} for b in (0, 1)]
            for levels in states:
                tag = "leak" + "".join(f"_{k}{v}" for k, v in levels.items())
                job = Job(corner, cell, p["ports"], p["netlist"], base / cell / tag)
                leak_futures[(cell, tag)] = (levels, pool.submit(leakage_state, job, levels, kit_path, kit))
        leaks = {}
        for (cell, tag), (levels, fut) in leak_futures.items():
            leaks.setdefault(cell, []).append((levels, fut.result()))

        point_futures = {}
        for cell, p in plan.items():
            if not p["inputs"]:
                continue
            pin_in, pin_out = p["inputs"][0], p["outputs"][0]
            by_bit = {levels[pin_in]: r for levels, r in leaks[cell]}
            lo_x, hi_x = by_bit[0]["levels"][pin_out], by_bit[1]["levels"][pin_out]
            v = corner.vdd
            if lo_x < 0.1 * v and hi_x > 0.9 * v:
                sense = "positive_unate"
            elif lo_x > 0.9 * v and hi_x < 0.1 * v:
                sense = "negative_unate"
            else:
                raise CharError(f"{cell}: {pin_out} is {lo_x:.3g} V with {pin_in} low and {hi_x:.3g} V with "
                                f"{pin_in} high, not a rail each")
            p["sense"] = sense
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    job = Job(corner, cell, p["ports"], p["netlist"], base / cell / f"tran_s{i}_c{j}")
                    point_futures[(cell, i, j)] = pool.submit(arc_point, job, pin_in, pin_out, sense, s, c,
                                                              by_bit, kit_path, kit)
        points = {k: f.result() for k, f in point_futures.items()}

    out = {"generator": GENERATOR, "kit": kit,
           "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                      "library": corner.library},
           "index": {"slew_ns": list(slews), "load_pf": list(loads)},
           "units": {"tables": "ns and pJ", "capacitance": "pF", "leakage": "pW", "area": "um2"},
           "options": OPTIONS, "cells": {}}
    for cell, p in plan.items():
        entry = {"netlist": p["netlist"].as_posix(), "netlist_sha256": sha256(p["netlist"]), "ports": p["ports"],
                 "area_um2": p["area_um2"], "width_um": p["width_um"], "inputs": p["inputs"],
                 "outputs": p["outputs"], "leakage": []}
        for levels, r in leaks[cell]:
            when = "&".join(k if b else f"!{k}" for k, b in levels.items())
            entry["leakage"].append({"when": when, "power_pw": r["power_w"] * 1e12, "levels": r["levels"]})
        if p["inputs"]:
            pin_in, pin_out = p["inputs"][0], p["outputs"][0]
            grid = [[points[(cell, i, j)] for j in range(len(loads))] for i in range(len(slews))]

            def table(edge, key):
                return [[pt[edge][key] for pt in row] for row in grid]

            caps = {d: [pt[f"cap_{d}"] for row in grid for pt in row] for d in ("rise", "fall")}
            entry["pins"] = {pin_in: {"direction": "input",
                                      "rise_capacitance_pf": float(np.mean(caps["rise"])),
                                      "fall_capacitance_pf": float(np.mean(caps["fall"])),
                                      "rise_capacitance_range_pf": list(measure.span(caps["rise"])),
                                      "fall_capacitance_range_pf": list(measure.span(caps["fall"]))},
                             pin_out: {"direction": "output"}}
            entry["arcs"] = [{"from": pin_in, "to": pin_out, "sense": p["sense"],
                              "cell_rise": table("rise", "delay_ns"), "cell_fall": table("fall", "delay_ns"),
                              "rise_transition": table("rise", "slew_ns"), "fall_transition": table("fall", "slew_ns"),
                              "rise_power": table("rise", "energy_pj"), "fall_power": table("fall", "energy_pj"),
                              "rise_settle_ns": table("rise", "settle_ns"),
                              "fall_settle_ns": table("fall", "settle_ns"),
                              "energy_sum_pj": [[pt["energy_sum_pj"] for pt in row] for row in grid],
                              "window_ns": [[pt["window_ns"] for pt in row] for row in grid]}]
        out["cells"][cell] = entry
    out["seconds"] = round(time.monotonic() - started, 1)
    log(f"characterised {', '.join(cells)} at {corner.name} in {out['seconds']} s with {workers} workers")
    return out


def to_json(result):
    """JSON text whose first line names the generator."""
    text = json.dumps(result, indent=1)
    if not text.startswith('{\n "generator": '):
        raise CharError("result must start with its generator")
    return "{" + text[3:] + "\n"


def _index(text):
    try:
        values = tuple(float(v) for v in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None
    if not values or any(v <= 0 for v in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise argparse.ArgumentTypeError(f"{text!r} must be positive and increasing")
    return values


def _parse_areas(items):
    areas = {}
    for item in items or []:
        cell, sep, value = item.partition("=")
        try:
            if not sep:
                raise ValueError
            areas[cell] = float(value)
        except ValueError:
            raise CharError(f"--area takes CELL=UM2, not {item!r}") from None
    return areas


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m yoring.characterise", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", required=True, help="netlist path, {cell} stands for the cell's name")
    ap.add_argument("--out", required=True, help="JSON file to write")
    ap.add_argument("--limits", action="append",
                    help="file of [[corner]] tables, once for each file searched (default: signoff/yoring.limits.toml)")
    ap.add_argument("--kit", help="kit under $PDK_ROOT (default: the limits file's kit)")
    ap.add_argument("--verilog", default="cells/{cell}/{cell}.v", help="function model that names inputs and outputs")
    ap.add_argument("--gds", default="build/gds/{cell}.gds", help="layout whose prBoundary gives the width")
    ap.add_argument("--area", action="append", metavar="CELL=UM2", help="area given in place of the layout's")
    ap.add_argument("--work", default="build/char", help="folder for the runs")
    ap.add_argument("--workers", type=int, default=os.cpu_count())
    ap.add_argument("--slews", type=_index, default=SLEWS_NS, help="input slews in ns, comma-separated")
    ap.add_argument("--loads", type=_index, default=LOADS_PF, help="loads in pF, comma-separated")
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)
    try:
        limits = merge_limits([read_limits(path) for path in args.limits or ["signoff/yoring.limits.toml"]])
        kit = args.kit or limits.get("kit")
        if not kit:
            raise CharError(f"{' '.join(args.limits or [])} names no kit; give --kit")
        corner = read_corner(limits, args.corner)
        result = characterise(args.cells, corner, args.netlist, args.verilog, args.gds, _parse_areas(args.area),
                              args.work, kit, args.workers, args.slews, args.loads)
    except (CharError, CornerError, ViewError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(to_json(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
