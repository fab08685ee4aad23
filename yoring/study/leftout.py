"""The charge that the energy window leaves out on the stacked cells, from one long plain run per edge.

For each cell and corner it reads the characterised energy and window end at the smallest
table point from the characteriser's JSON, runs the same edge for a long time in a plain
deck, and prints the charge inside the window (held against the characterised energy)
and the charge after it until the supply current is back within 1 % of leakage.
"""

import argparse
import json
import sys
from pathlib import Path

from yoring.characterise import characterise, plain
from yoring.characterise.corners import CornerError, merge_limits, read_corner, read_limits
from yoring.characterise.ngspice import SimulationError
from yoring.study import study
from yoring.views import netlist

STOP_NS = 5e6
# the plain run's energy inside the window against the characterised one
AGREEMENT = 0.03


class LeftOutError(RuntimeError):
    pass


def smallest_point(result, cell, path):
    """(slew ns, load pF, {edge: (energy pJ, window end ns)}) at the smallest table point of a cell."""
    try:
        arc = result["cells"][cell]["arcs"][0]
        slew, load = result["index"]["slew_ns"][0], result["index"]["load_pf"][0]
        edges = {edge: (float(arc[f"{edge}_power"][0][0]), float(arc[f"{edge}_settle_ns"][0][0]))
                 for edge in ("rise", "fall")}
        sense = arc["sense"]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise LeftOutError(f"{path}: no {error} for {cell} where the characteriser writes it") from None
    if sense != "positive_unate":
        raise LeftOutError(f"{path}: {cell} is {sense}; the plain deck drives a non-inverting cell")
    return float(slew), float(load), edges


def compare(edge, characterised_pj, window_c, vdd, load_pf, where):
    """The plain run's energy inside the window, which must lie within AGREEMENT of the characterised one."""
    energy_pj = (window_c * vdd - (load_pf * 1e-12 * vdd * vdd if edge == "rise" else 0.0)) * 1e12
    if abs(energy_pj - characterised_pj) > AGREEMENT * abs(characterised_pj):
        raise LeftOutError(f"{where}: the plain run gives {1e3 * energy_pj:.3f} fJ inside the window, the "
                           f"characteriser {1e3 * characterised_pj:.3f} fJ")
    return energy_pj


def left_out(cell, corner, result, result_path, netlist_path, work, kit_path, bias):
    slew, load, edges = smallest_point(result, cell, result_path)
    pins = netlist.subckt(netlist_path, cell).ports
    rows = []
    for edge, (energy_pj, window_end_ns) in edges.items():
        where = f"{cell} {edge} at {corner.name}"
        found = plain.left_out(Path(work) / corner.name / cell / edge, kit_path, netlist_path, corner, cell, pins,
                               edge, slew, load, window_end_ns, STOP_NS, bias)
        plain_pj = compare(edge, energy_pj, found["window_c"], corner.vdd, load, where)
        rows.append({"cell": cell, "corner": corner.name, "edge": edge, "energy_fj": 1e3 * energy_pj,
                     "plain_fj": 1e3 * plain_pj, "window_ns": window_end_ns, "left_fc": found["left_c"] * 1e15,
                     "left_fj": found["left_c"] * corner.vdd * 1e15, "settle_us": found["settle_s"] * 1e6})
    return rows


def table(rows, slew, load):
    lines = [f".. list-table:: Charge left out of the energy window at {slew:g} ns and {1e3 * load:g} fF",
             "   :header-rows: 1", "",
             "   * - cell", "     - corner", "     - output edge", "     - energy (fJ)", "     - plain run (fJ)",
             "     - window (ns)", "     - left out (fC)", "     - left out × VDD (fJ)", "     - back within 1 % (µs)"]
    for row in rows:
        values = [row["cell"], row["corner"], row["edge"], f"{row['energy_fj']:.2f}", f"{row['plain_fj']:.2f}",
                  f"{row['window_ns']:.2f}", f"{row['left_fc']:.3f}", f"{row['left_fj']:.3f}",
                  f"{row['settle_us']:.1f}"]
        lines += ["   * - " + values[0]] + [f"     - {value}" for value in values[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.leftout", description=__doc__.splitlines()[0])
    parser.add_argument("--limits", action="append", help="files of [[corner]] tables")
    parser.add_argument("--config", default="signoff/yoring.toml")
    parser.add_argument("--bench", default=study.BENCH, help="study bench whose hold_cells are the stacked cells")
    parser.add_argument("--results", default="build/char/{corner}.json", help="characteriser JSON, {corner} for its name")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/leftout")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        limits = merge_limits([read_limits(path) for path in args.limits or ["signoff/yoring.limits.toml"]])
        kit_path = characterise.kit_dir(limits["kit"])
        cells = study.read_bench(args.bench).hold_cells
        bias = characterise.read_bias(args.config)
        rows = []
        for name in args.corners:
            corner = read_corner(limits, name)
            path = Path(args.results.format(corner=name))
            if not path.is_file():
                raise LeftOutError(f"{path} does not exist (make characterise writes it)")
            result = json.loads(path.read_text())
            for cell in cells:
                rows += left_out(cell, corner, result, path, Path(args.netlist.format(cell=cell)), args.work, kit_path,
                                 bias.get(cell, {}))
        slew, load, _ = smallest_point(result, cells[0], path)
    except (LeftOutError, CornerError, SimulationError, study.StudyError, characterise.CharacteriseError,
            netlist.NetlistError, json.JSONDecodeError) as error:
        print(f"leftout: {error}", file=sys.stderr)
        return 1
    print(table(rows, slew, load))
    return 0


if __name__ == "__main__":
    sys.exit(main())
