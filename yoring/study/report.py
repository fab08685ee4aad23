"""The study's results: the committed temperature rows, their stale guard, the figures over temperature, doc/study.rst.

`rows` (make corners) writes the rows of the temperature corners, with the hashes of the
netlists, the characteriser and the bench they came from. `report` (make study) checks
those rows against what would be built now, adds the tt and ss rows just run, and
writes the tables with the worst, best, drift and spread of each cell's mean delay.
"""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from yoring.characterise import characterise
from yoring.characterise.corners import CornerError, every_corner, merge_limits, read_limits
from yoring.config import ConfigError, listed_cells
from yoring.study import study

GENERATOR = "yoring/study/report.py"
TEMPERATURES = "doc/study_temperatures.txt"
FIGURES = ("area_um2", "rise_delay_ns", "fall_delay_ns", "rise_transition_ns", "fall_transition_ns",
           "rise_energy_pj", "fall_energy_pj", "load_ff", "rise_input_slew_ns", "fall_input_slew_ns")
COLUMNS = ("cell", "corner", "process", "vdd", "temp") + FIGURES
# drift is the mean delay at the hot end over that at the cold end, in degrees C
DRIFT_TEMPS = (-40.0, 150.0)
SHA = re.compile(r"[0-9a-f]{64}")


class StudyReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One cell at one corner, with the figures of the bench."""
    cell: str
    corner: str
    process: str
    vdd: float
    temp: float
    figures: dict

    def __getitem__(self, key):
        return self.figures[key]

    @property
    def mean_delay_ns(self):
        return 0.5 * (self["rise_delay_ns"] + self["fall_delay_ns"])

    @property
    def skew(self):
        """|rise - fall| over the mean delay."""
        return abs(self["rise_delay_ns"] - self["fall_delay_ns"]) / self.mean_delay_ns

    @property
    def energy_sum_pj(self):
        return self["rise_energy_pj"] + self["fall_energy_pj"]

    @property
    def delay_per_area(self):
        """Mean delay over area, in ps per um2."""
        return 1e3 * self.mean_delay_ns / self["area_um2"]

    @property
    def energy_per_delay(self):
        """Both edges' energy over the mean delay, in fJ per ps."""
        return self.energy_sum_pj / self.mean_delay_ns


def _number(value, what):
    if isinstance(value, bool):
        raise StudyReportError(f"{what} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StudyReportError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise StudyReportError(f"{what} is not finite")
    return number


def checked_row(cell, corner, process, vdd, temp, figures, where):
    """A Row whose delays, transitions and area are positive and whose every figure is finite."""
    values = {}
    for key in FIGURES:
        if key not in figures:
            raise StudyReportError(f"{where}: {cell} at {corner} has no {key}")
        values[key] = _number(figures[key], f"{where}: {cell} at {corner}: {key}")
    for key in FIGURES:
        if not key.endswith("energy_pj") and values[key] <= 0:
            raise StudyReportError(f"{where}: {cell} at {corner}: {key} is {values[key]:g}, not positive")
    return Row(cell, corner, process, _number(vdd, f"{where}: {corner} vdd"), _number(temp, f"{where}: {corner} temp"),
               values)


# results of one corner, as study.py writes them

def read_result(path):
    """(corner, rows by cell, hashes) of one corner's JSON; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyReportError(f"study results {path} do not exist")
    try:
        data = json.loads(path.read_text())
        corner = data["corner"]
        cells = data["cells"]
        hashes = {"characteriser": data["characteriser_sha256"], "bench": data["bench_sha256"],
                  "netlists": {name: (entry["netlist"], entry["netlist_sha256"]) for name, entry in cells.items()}}
        hashes["netlists"][data["bench"]["driver"]] = (data["bench"]["driver_netlist"],
                                                       data["bench"]["driver_netlist_sha256"])
        rows = {}
        for name, entry in cells.items():
            figures = {"area_um2": entry["area_um2"], "load_ff": entry["load_ff"]}
            for edge in ("rise", "fall"):
                figures[f"{edge}_delay_ns"] = entry[edge]["delay_ns"]
                figures[f"{edge}_transition_ns"] = entry[edge]["transition_ns"]
                figures[f"{edge}_energy_pj"] = entry[edge]["energy_pj"]
                figures[f"{edge}_input_slew_ns"] = entry[edge]["input_slew_ns"]
            rows[name] = checked_row(name, corner["name"], corner["process"], corner["vdd"], corner["temp"], figures,
                                     path)
    except json.JSONDecodeError as error:
        raise StudyReportError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise StudyReportError(f"{path}: no {error} where the study writes it") from None
    if not rows:
        raise StudyReportError(f"{path}: holds no cell")
    return corner["name"], rows, hashes


HOLD_FIGURES = ("delay_ns", "energy_pj")


def read_holds(path):
    """{cell: {settled and held figures}} of the cells that one corner's JSON gives after a hold; the
    cells the bench names for it must all be there."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        wanted = data["bench"]["hold_cells"]
        hold_ns = float(data["bench"]["hold_ns"])
        found = {}
        for cell in wanted:
            entry = data["cells"][cell]
            figures = {"hold_ns": _number(entry["hold"]["hold_ns"], f"{path}: {cell} hold_ns")}
            for edge in ("rise", "fall"):
                for key in HOLD_FIGURES:
                    figures[f"{edge}_{key}"] = _number(entry[edge][key], f"{path}: {cell} {edge} {key}")
                    figures[f"held_{edge}_{key}"] = _number(entry["hold"][edge][key],
                                                            f"{path}: {cell} hold {edge} {key}")
            if figures["hold_ns"] != hold_ns:
                raise StudyReportError(f"{path}: {cell} was held {figures['hold_ns']:g} ns, the bench's hold is "
                                       f"{hold_ns:g} ns")
            found[cell] = figures
    except (OSError, json.JSONDecodeError) as error:
        raise StudyReportError(f"{path}: can't be read ({error})") from None
    except (KeyError, TypeError) as error:
        raise StudyReportError(f"{path}: no {error} where the study writes it") from None
    return found


# the committed rows of the temperature corners

def provenance(outputs=(), root=None):
    """'commit X', with ' and uncommitted changes' when the tree differs from it outside the run's own outputs."""
    excluded = [f":(exclude){path}" for path in outputs]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."] + excluded,
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def write_rows(results, made_at):
    """Text of the temperature rows from (corner, rows, hashes) of several corners, which share their hashes."""
    if not results:
        raise StudyReportError("no corner to write")
    _, _, hashes = results[0]
    for corner, _, other in results[1:]:
        if other != hashes:
            raise StudyReportError(f"{corner} was run from other netlists, characteriser or bench than {results[0][0]}")
    lines = [f"# generated by {GENERATOR} rows from the study bench at the temperature corners (make corners); "
             "do not edit",
             f"# written at {made_at}",
             f"characteriser_sha256 {hashes['characteriser']}",
             f"bench_sha256 {hashes['bench']}"]
    for cell, (path, sha) in sorted(hashes["netlists"].items()):
        lines.append(f"netlist {cell} {path} {sha}")
    lines.append("columns " + " ".join(COLUMNS))
    for corner, rows, _ in results:
        for cell, row in rows.items():
            values = [cell, corner, row.process, f"{row.vdd:g}", f"{row.temp:g}"]
            values += [f"{row[key]:.6g}" for key in FIGURES]
            lines.append("row " + " ".join(values))
    return "\n".join(lines) + "\n"


def read_rows(path):
    """(hashes, rows) of a temperature rows file; every line must be read, or it fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyReportError(f"temperature rows {path} do not exist (make corners writes them)")
    hashes = {"netlists": {}}
    rows, columns = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path} line {number}"
        words = line.split()
        if line.startswith("# written at "):
            hashes["written"] = line.removeprefix("# written at ").strip()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key in ("characteriser_sha256", "bench_sha256"):
            if len(words) != 2 or not SHA.fullmatch(words[1]):
                raise StudyReportError(f"{where}: {key} must be followed by one sha256")
            hashes[key.removesuffix("_sha256")] = words[1]
        elif key == "netlist":
            if len(words) != 4 or not SHA.fullmatch(words[3]):
                raise StudyReportError(f"{where}: netlist must be followed by cell, path and sha256")
            hashes["netlists"][words[1]] = (words[2], words[3])
        elif key == "columns":
            if tuple(words[1:]) != COLUMNS:
                raise StudyReportError(f"{where}: columns are {' '.join(words[1:])}, the reader's are "
                                       f"{' '.join(COLUMNS)}")
            columns = COLUMNS
        elif key == "row":
            if columns is None:
                raise StudyReportError(f"{where}: a row before the columns line")
            if len(words) - 1 != len(columns):
                raise StudyReportError(f"{where}: {len(words) - 1} values for {len(columns)} columns")
            item = dict(zip(columns, words[1:]))
            rows.append(checked_row(item["cell"], item["corner"], item["process"], item["vdd"], item["temp"],
                                    {key: item[key] for key in FIGURES}, where))
        else:
            raise StudyReportError(f"{where}: unknown line {key!r}")
    for key in ("characteriser", "bench"):
        if key not in hashes:
            raise StudyReportError(f"{path}: no {key}_sha256 line")
    return hashes, rows


def stale(path, cells, driver, corners, characteriser, bench, netlist_pattern=study.NETLIST_PATTERN):
    """Lines naming every way in which the temperature rows no longer describe what would be built now.

    cells are the cells studied, each of which needs a row at every corner (Corner
    objects); the driver's netlist is hashed as theirs are.
    """
    try:
        hashes, rows = read_rows(path)
    except StudyReportError as error:
        return [str(error)]
    problems = []
    if hashes["characteriser"] != characteriser:
        problems.append(f"{path}: written by characteriser {hashes['characteriser'][:12]}, the sources are now "
                        f"{characteriser[:12]}")
    if hashes["bench"] != bench:
        problems.append(f"{path}: written by bench {hashes['bench'][:12]}, the bench is now {bench[:12]}")
    for cell in list(cells) + [driver]:
        netlist = Path(netlist_pattern.format(cell=cell))
        if cell not in hashes["netlists"]:
            problems.append(f"{path}: {cell}: no netlist hash")
        elif not netlist.is_file():
            problems.append(f"{path}: {cell}: netlist {netlist} is missing")
        else:
            now = characterise.sha256(netlist)
            if now != hashes["netlists"][cell][1]:
                problems.append(f"{path}: {cell}: run on sha256 {hashes['netlists'][cell][1][:12]}, {netlist} is now "
                                f"{now[:12]}")
    for cell in sorted(set(hashes["netlists"]) - set(cells) - {driver}):
        problems.append(f"{path}: {cell} is not a cell of the bench now")
    by_key = {}
    for row in rows:
        if (row.cell, row.corner) in by_key:
            problems.append(f"{path}: two rows for {row.cell} at {row.corner}")
        by_key[(row.cell, row.corner)] = row
    names = {corner.name: corner for corner in corners}
    for (cell, name), row in sorted(by_key.items()):
        if name not in names:
            problems.append(f"{path}: {cell} has a row at {name}, which is not a temperature corner")
        elif (row.process, row.vdd, row.temp) != (names[name].process, names[name].vdd, names[name].temp):
            problems.append(f"{path}: {cell} at {name} is {row.process}, {row.vdd:g} V, {row.temp:g} C; the corner is "
                            f"{names[name].process}, {names[name].vdd:g} V, {names[name].temp:g} C")
    for cell in cells:
        for name in names:
            if (cell, name) not in by_key:
                problems.append(f"{path}: no row for {cell} at {name}")
    return problems


# figures over temperature

def _mean_delays(rows, need):
    """{corner: (temp, mean delay)} of one cell's rows; every needed corner must be there, once."""
    found = {}
    for row in rows:
        if row.corner in found:
            raise StudyReportError(f"{row.cell}: two rows at {row.corner}")
        mean = row.mean_delay_ns
        if not (math.isfinite(mean) and mean > 0):
            raise StudyReportError(f"{row.cell} at {row.corner}: mean delay {mean} is not positive")
        found[row.corner] = (row.temp, mean)
    missing = [name for name in need if name not in found]
    if missing:
        raise StudyReportError(f"no row at {', '.join(missing)}")
    return {name: found[name] for name in need}


def worst(rows, corners):
    """(mean delay, corner, temperature) of the largest mean delay over the corners named."""
    found = _mean_delays(rows, corners)
    name = max(corners, key=lambda n: found[n][1])
    return found[name][1], name, found[name][0]


def best(rows, corners):
    """(mean delay, corner, temperature) of the smallest mean delay over the corners named."""
    found = _mean_delays(rows, corners)
    name = min(corners, key=lambda n: found[n][1])
    return found[name][1], name, found[name][0]


def drift(rows, process, cold=DRIFT_TEMPS[0], hot=DRIFT_TEMPS[1]):
    """Mean delay at the hot temperature over that at the cold one, for one process."""
    at = {}
    for row in rows:
        if row.process == process and row.temp in (cold, hot):
            if row.temp in at:
                raise StudyReportError(f"{row.cell}: two {process} rows at {row.temp:g} C")
            at[row.temp] = _mean_delays([row], [row.corner])[row.corner][1]
    for temp in (cold, hot):
        if temp not in at:
            raise StudyReportError(f"no {process} row at {temp:g} C")
    return at[hot] / at[cold]


def spread(rows, corners):
    """The largest mean delay over the corners named, over the smallest."""
    found = _mean_delays(rows, corners)
    delays = [found[name][1] for name in corners]
    return max(delays) / min(delays)


# the report

def _corner_rows(rows, corner):
    return [row for row in rows if row.corner == corner]


def corner_table(rows, corner, caption):
    """A list-table of every cell at one corner."""
    heads = ["cell", "area (µm²)", "rise delay (ps)", "fall delay (ps)", "mean delay (ps)", "rise transition (ps)",
             "fall transition (ps)", "rise energy (fJ)", "fall energy (fJ)", "energy sum (fJ)",
             "delay per area (ps/µm²)", "energy per delay (fJ/ps)", "skew (%)"]
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    lines += ["   * - " + heads[0]] + [f"     - {head}" for head in heads[1:]]
    for row in rows:
        values = [row.cell, f"{row['area_um2']:.2f}", f"{1e3 * row['rise_delay_ns']:.1f}",
                  f"{1e3 * row['fall_delay_ns']:.1f}", f"{1e3 * row.mean_delay_ns:.1f}",
                  f"{1e3 * row['rise_transition_ns']:.1f}", f"{1e3 * row['fall_transition_ns']:.1f}",
                  f"{1e3 * row['rise_energy_pj']:.2f}", f"{1e3 * row['fall_energy_pj']:.2f}",
                  f"{1e3 * row.energy_sum_pj:.2f}", f"{row.delay_per_area:.2f}", f"{row.energy_per_delay:.3f}",
                  f"{100 * row.skew:.1f}"]
        lines += ["   * - " + values[0]] + [f"     - {value}" for value in values[1:]]
    return lines + [""]


def temperature_table(cells, rows, corners):
    """Worst and best mean delay of each process with their temperatures, drift and spread."""
    processes = sorted({corner.process for corner in corners}, key=lambda p: (p != "tt", p))
    heads = ["cell"]
    for process in processes:
        heads += [f"{process} worst (ps, °C)", f"{process} best (ps, °C)", f"{process} drift"]
    heads.append("spread")
    lines = [".. list-table:: Mean delay over temperature: worst, best, drift (150 °C over −40 °C) and spread "
             "(largest over smallest at every corner)", "   :header-rows: 1", ""]
    lines += ["   * - " + heads[0]] + [f"     - {head}" for head in heads[1:]]
    for cell in cells:
        mine = [row for row in rows if row.cell == cell]
        values = [cell]
        for process in processes:
            names = [corner.name for corner in sorted(corners, key=lambda c: c.temp) if corner.process == process]
            high, _, high_temp = worst(mine, names)
            low, _, low_temp = best(mine, names)
            values += [f"{1e3 * high:.1f} at {high_temp:g}", f"{1e3 * low:.1f} at {low_temp:g}",
                       f"{drift(mine, process):.3f}"]
        values.append(f"{spread(mine, [corner.name for corner in corners]):.3f}")
        lines += ["   * - " + values[0]] + [f"     - {value}" for value in values[1:]]
    return lines + [""]


def hold_table(holds, hold_ns):
    """Delay and energy of each held cell from a settled start and after a hold, at each corner run now."""
    heads = ["cell", "corner"]
    for figure, unit in (("delay", "ps"), ("energy", "fJ")):
        for edge in ("rise", "fall"):
            heads += [f"{edge} {figure}, settled ({unit})", f"{edge} {figure}, after {hold_ns:g} ns ({unit})"]
    lines = [f".. list-table:: Settled start against a start {hold_ns:g} ns after the edge before", "   :header-rows: 1",
             ""]
    lines += ["   * - " + heads[0]] + [f"     - {head}" for head in heads[1:]]
    for corner, by_cell in holds:
        for cell, figures in by_cell.items():
            values = [cell, corner]
            for key, scale, digits in (("delay_ns", 1e3, 1), ("energy_pj", 1e3, 2)):
                for edge in ("rise", "fall"):
                    values += [f"{scale * figures[f'{edge}_{key}']:.{digits}f}",
                               f"{scale * figures[f'held_{edge}_{key}']:.{digits}f}"]
            lines += ["   * - " + values[0]] + [f"     - {value}" for value in values[1:]]
    return lines + [""]


def report(results, temperature_rows, written, corners, bench, bias, made_at, holds=()):
    """doc/study.rst from the corners just run and the committed temperature rows."""
    rows = [row for _, by_cell, _ in results for row in by_cell.values()] + list(temperature_rows)
    cells = list(results[0][1])
    run_now = [name for name, _, _ in results]
    loads = [row["load_ff"] for row in rows]
    biased = ", ".join(f"{cell} at {' and '.join(f'{pin} = ' + ('VDD' if share else '0') for pin, share in pins.items())}"
                       for cell, pins in bias.items() if cell in cells) or "none"
    title = "The study: delay elements beside the kit's delay and buffer cells"
    lines = [f".. generated by {GENERATOR} (make study); do not edit", "", title, "=" * len(title), "",
             f"Written by ``make study`` at {made_at}. The {' and '.join(run_now)} rows were run by it; the rows of the "
             f"temperature corners were written by ``make corners`` at {written} into "
             f"``{TEMPERATURES}``, which ``make study`` checks against the netlists, characteriser and bench of "
             "this tree and refuses when stale.",
             "",
             f"Each cell is the netlist that ``signoff extract`` wrote from its layout, the kit's cells too. Its input "
             f"A is driven by an extracted {bench.driver} whose own input is a straight {bench.ramp_ps:g} ps ramp, "
             f"and its output X drives an extracted {bench.load}'s input and {bench.wire_ff:g} fF of wire. The "
             f"load's capacitance, from the charge that flows into it while X rises, is {min(loads):.2f} to "
             f"{max(loads):.2f} fF over every row. The driver and the load have a supply of their own, so the energy "
             "is the cell's alone. Voltage-controlled cells run with their bias pins as in their Liberty: "
             f"{biased}.",
             "",
             "Each edge is run on its own from the DC operating point, so that it starts from the settled state. "
             "Delay is from 50 % of A to 50 % of X, transition from 10 % to 90 % of X. Energy per transition is the "
             "charge drawn from the cell's VDD from the start of the driver's input edge until the supply current, "
             "less leakage and averaged over two time steps, stays within 0.1 % of its peak, times VDD, less the "
             "leakage over that window, and less the load's C·VDD² on the edge where X rises "
             "(``yoring/characterise/measure.py``). Area is the width times 3.78 µm. Skew is \\|rise − fall\\| over "
             "the mean delay.",
             ""]
    for corner in corners:
        here = [row for row in rows if row.corner == corner.name]
        if not here:
            raise StudyReportError(f"no row at {corner.name}")
        order = {cell: k for k, cell in enumerate(cells)}
        here.sort(key=lambda row: order.get(row.cell, len(order)))
        caption = f"{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} °C"
        lines += [caption, "-" * len(caption), ""] + corner_table(here, corner.name, caption)
    section = "Over temperature"
    lines += [section, "-" * len(section), "",
              "Drift is the mean delay at 150 °C over that at −40 °C. Spread is the largest mean delay over every "
              "corner above over the smallest. Worst and best are the largest and smallest mean delay of one "
              "process over its temperatures.", ""]
    lines += temperature_table(cells, rows, corners)
    if holds:
        hold_ns = {figures["hold_ns"] for _, by_cell in holds for figures in by_cell.values()}
        if len(hold_ns) != 1:
            raise StudyReportError(f"holds of {', '.join(f'{value:g}' for value in sorted(hold_ns))} ns in one report")
        hold_ns = hold_ns.pop()
        section = "After a hold"
        held = sorted({cell for _, by_cell in holds for cell in by_cell})
        lines += [section, "-" * len(section), "",
                  f"A node between two series devices of {' and '.join(held)} keeps a memory of the edge before for "
                  "microseconds, so their delay and energy depend on how long the input was held. The tables above "
                  f"and the Liberty files start every edge from the settled state. Here each edge also starts "
                  f"{hold_ns:g} ns after the edge before, as in a delay line that switches every few nanoseconds. "
                  f"The run starts with A settled high, and A falls, rises and falls again {hold_ns:g} ns apart. The "
                  "rise and the second fall are measured, and the rise's energy window must close before the fall "
                  "starts.", ""]
        lines += hold_table(holds, hold_ns)
    return "\n".join(lines)


def _corners(files):
    try:
        return every_corner(merge_limits([read_limits(path) for path in files]))
    except CornerError as error:
        raise StudyReportError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.report", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    rows = sub.add_parser("rows", help="write the temperature rows from the study's JSON of those corners")
    rows.add_argument("--out", default=TEMPERATURES)
    rows.add_argument("--output", action="append", default=[], dest="outputs",
                      help="another file or folder that the same run writes, left out of its provenance; repeatable")
    rows.add_argument("results", nargs="+")
    rep = sub.add_parser("report", help="check the temperature rows and write the report")
    rep.add_argument("--temperatures", default=TEMPERATURES)
    rep.add_argument("--limits", action="append", help="files of [[corner]] tables: the corners run now")
    rep.add_argument("--corners", action="append", help="files of [[corner]] tables: the temperature corners")
    rep.add_argument("--config", default="signoff/yoring.toml")
    rep.add_argument("--bench", default=study.BENCH)
    rep.add_argument("--netlist", default=study.NETLIST_PATTERN)
    rep.add_argument("--out", required=True)
    rep.add_argument("results", nargs="+", help="the study's JSON of the corners run now")
    args = parser.parse_args(argv)
    try:
        if args.command == "rows":
            text = write_rows([read_result(path) for path in args.results], provenance([args.out] + args.outputs))
        else:
            bench = study.read_bench(args.bench)
            cells = study.delay_elements(listed_cells(args.config)) + list(bench.kit_cells)
            now = _corners(args.limits or ["signoff/yoring.limits.toml"])
            temperatures = _corners(args.corners or ["benches/corners.toml"])
            results = [read_result(path) for path in args.results]
            ran = {name for name, _, _ in results}
            if ran != {corner.name for corner in now}:
                raise StudyReportError(f"results of {', '.join(sorted(ran))} given, the corners are "
                                       f"{', '.join(corner.name for corner in now)}")
            for name, by_cell, _ in results:
                if sorted(by_cell) != sorted(cells):
                    raise StudyReportError(f"{name}: cells {', '.join(sorted(by_cell))}, the bench's are "
                                           f"{', '.join(sorted(cells))}")
            problems = stale(args.temperatures, cells, bench.driver, temperatures,
                             characterise.characteriser_sha256(), study.bench_sha256(), args.netlist)
            if problems:
                for line in problems:
                    print(f"report: {line}", file=sys.stderr)
                raise StudyReportError(f"{len(problems)} stale or missing in {args.temperatures}; make corners "
                                       "writes it again")
            hashes, temperature_rows = read_rows(args.temperatures)
            order = {name: k for k, name in enumerate(corner.name for corner in now + temperatures)}
            every = sorted(now + temperatures, key=lambda c: (c.process != "tt", c.process, c.temp, order[c.name]))
            holds = [(read_result(path)[0], read_holds(path)) for path in args.results]
            text = report(results, temperature_rows, hashes.get("written", "an unnamed commit"), every, bench,
                          characterise.read_bias(args.config), provenance([args.out]), holds)
    except (StudyReportError, study.StudyError, ConfigError, characterise.CharacteriseError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
