import dataclasses
import json
import math
import shutil

import numpy as np
import pytest

from conftest import LISTED, ROOT
from yoring.characterise import characterise, liberty
from yoring.characterise.corners import Corner
from yoring.study import report, study
from yoring.study.report import Row, StudyReportError

CASES = ROOT / "tests" / "cases"
TEMPERATURE_CORNERS = [Corner("tt_m40", "tt", 1.2, -40), Corner("tt_150", "tt", 1.2, 150),
                       Corner("ss_m40", "ss", 1.08, -40), Corner("ss_150", "ss", 1.08, 150)]


def figures(rise=0.1, fall=0.1, area=10.0, energy=(0.01, 0.02)):
    return {"area_um2": area, "rise_delay_ns": rise, "fall_delay_ns": fall, "rise_transition_ns": 0.05,
            "fall_transition_ns": 0.04, "rise_energy_pj": energy[0], "fall_energy_pj": energy[1], "load_ff": 8.1,
            "rise_input_slew_ns": 0.012, "fall_input_slew_ns": 0.009}


def row(corner, mean, process="tt", temp=27.0, cell="dly_a"):
    return Row(cell, corner, process, 1.2, temp, figures(mean, mean))


# bench settings

def test_bench_file_of_the_project():
    bench = study.read_bench(ROOT / study.BENCH)
    assert bench.driver == bench.load == "sg13g2_inv_1"
    assert (bench.ramp_ps, bench.wire_ff) == (20, 5)
    assert "sg13g2_dlygate4sd3_1" in bench.kit_cells
    assert bench.hold_cells == ("dly_cs_1", "dly_m2_1") and bench.hold_ns == 3


GOOD_BENCH = 'kit_cells = ["a"]\ndriver = "d"\nload = "d"\nramp_ps = 20\nwire_ff = 5\nhold_cells = ["c"]\nhold_ns = 3\n'


def bench_text(**changes):
    """The good bench file with keys replaced (as TOML text) or left out (None)."""
    lines = [line for line in GOOD_BENCH.splitlines() if line.split(" = ")[0] not in changes]
    lines += [f"{key} = {value}" for key, value in changes.items() if value is not None]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (bench_text(kit_cells=None), "no kit_cells"),
    (bench_text(hold_cells=None), "no hold_cells"),
    (bench_text(hold_ns=None), "no hold_ns"),
    (bench_text(ramp_ps="0"), "ramp_ps must be"),
    (bench_text(wire_ff='"5"'), "wire_ff must be"),
    (bench_text(hold_ns="-3"), "hold_ns must be"),
    (bench_text(kit_cells="[]"), "kit_cells must be"),
    (bench_text(hold_cells='"dly_m2_1"'), "hold_cells must be"),
    (bench_text(fanout="4"), "unknown key fanout"),
    ('kit_cells = ["a"\n', "bench"),
])
def test_bad_bench_file_is_refused(tmp_path, text, message):
    path = tmp_path / "study.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_bench(path)


def test_missing_bench_file(tmp_path):
    with pytest.raises(study.StudyError, match="does not exist"):
        study.read_bench(tmp_path / "none.toml")


def test_delay_elements_are_the_dly_cells_in_order():
    assert study.delay_elements(["tie_hi", "dly_b", "tap_1", "dly_a"]) == ["dly_b", "dly_a"]
    assert study.delay_elements(LISTED) == [cell for cell in LISTED if cell.startswith("dly_")]


def test_kit_widths_from_size(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO a\n  SIZE 0.96 BY 3.78 ;\nEND a\nMACRO b\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\nEND b\n")
    assert study.kit_widths(lef) == {"a": 0.96, "b": 1.44}


@pytest.mark.parametrize("size, message", [("SIZE 0.96 3.78 ;", "is not"), ("SIZE 0.96 BY 7.56 ;", "high"),
                                           ("SIZE wide BY 3.78 ;", "is not")])
def test_kit_widths_refuse_a_garbled_size(tmp_path, size, message):
    lef = tmp_path / "kit.lef"
    lef.write_text(f"MACRO a\n  {size}\nEND a\n")
    with pytest.raises(study.StudyError, match=message):
        study.kit_widths(lef)


def test_kit_widths_of_a_missing_file(tmp_path):
    with pytest.raises(study.StudyError, match="does not exist"):
        study.kit_widths(tmp_path / "none.lef")


def test_kit_cells_have_the_kit_widths(pdk_root):
    widths = study.kit_widths(pdk_root / "ihp-sg13g2" / study.KIT_LEF)
    assert widths["sg13g2_inv_1"] == pytest.approx(1.44)
    assert widths["sg13g2_dlygate4sd3_1"] == pytest.approx(4.32)


def test_cell_with_a_port_the_bench_does_not_drive():
    with pytest.raises(study.StudyError, match="not A X VDD VSS"):
        study.cell_nodes(["A", "B", "X", "VDD", "VSS"], "and2", {})
    assert study.cell_nodes(["A", "X", "VN", "VDD", "VSS"], "nvc", {"VN": 1.0})["VN"] == "VN"


def test_bench_refuses_a_driver_without_the_inverter_ports():
    with pytest.raises(study.StudyError, match="not Y A VDD VSS"):
        study.inverter_nodes(["Z", "A", "VDD", "VSS"], "inv", "IN", "A")


def test_wrong_kit_name_fails():
    with pytest.raises(characterise.CharacteriseError, match="nokit"):
        study.study(["dly_inv2_1"], [], Corner("tt", "tt", 1.2, 27), study.read_bench(ROOT / study.BENCH),
                    "build/extracted/{cell}.spice", "build/gds/{cell}.gds", "build/none", "nokit")


def test_cli_with_a_missing_netlist_writes_nothing(tmp_path, capsys):
    out = tmp_path / "tt.json"
    rc = study.main(["--corner", "tt", "--out", str(out), "--netlist", str(tmp_path / "{cell}.spice"),
                     "--work", str(tmp_path / "work")])
    assert rc == 1 and not out.exists()
    assert "does not exist" in capsys.readouterr().err


def test_good_bench_text_is_read(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(GOOD_BENCH)
    bench = study.read_bench(path)
    assert (bench.hold_cells, bench.hold_ns) == (("c",), 3.0)


@pytest.mark.parametrize("a_starts_high, pwl", [
    (False, "pwl(0 1.2 0.2n 1.2 0.22n 0)"),
    (True, "pwl(0 0 0.2n 0 0.22n 1.2 3.2n 1.2 3.22n 0 6.2n 0 6.22n 1.2)"),
])
def test_deck_drives_a_through_the_inverter_and_loads_x(a_starts_high, pwl):
    bench = study.Bench(("k",), "inv", "inv", 20, 5, (), 3.0)
    edges = [0.2] if not a_starts_high else [0.2, 3.2, 6.2]
    deck, times = study.edges_deck(Corner("tt", "tt", 1.2, 27), "dly_a", ["A", "X", "VDD", "VSS"], "inv",
                                   ["Y", "A", "VDD", "VSS"], bench, {}, a_starts_high, edges, 3.0)
    lines = deck.splitlines()
    assert "xdrv A IN VDRV VSS inv" in lines and "xload YL XL VDRV VSS inv" in lines
    assert "vLOAD X XL 0" in lines and "cwire XL 0 5f" in lines
    # the driver's input starts at the other level from A, and the run from its operating point
    assert f"vIN IN 0 {pwl}" in lines
    assert times["starts"] == [pytest.approx(x * 1e-9) for x in edges]
    assert times["stop"] == pytest.approx((edges[-1] + 3.0) * 1e-9)


# figures of one row

def test_row_figures_by_hand():
    r = Row("c", "tt", "tt", 1.2, 27, figures(rise=0.12, fall=0.08, area=8.0, energy=(0.003, 0.005)))
    assert r.mean_delay_ns == pytest.approx(0.1)
    assert r.skew == pytest.approx(0.4)
    assert r.energy_sum_pj == pytest.approx(0.008)
    assert r.delay_per_area == pytest.approx(12.5)
    assert r.energy_per_delay == pytest.approx(0.08)


@pytest.mark.parametrize("key, value", [("rise_delay_ns", -0.1), ("area_um2", 0.0), ("fall_transition_ns", "x"),
                                        ("load_ff", math.nan), ("rise_energy_pj", True)])
def test_garbled_figure_is_refused(key, value):
    values = figures()
    values[key] = value
    with pytest.raises(StudyReportError, match=key):
        report.checked_row("c", "tt", "tt", 1.2, 27, values, "here")


def test_missing_figure_is_refused():
    values = figures()
    del values["fall_energy_pj"]
    with pytest.raises(StudyReportError, match="no fall_energy_pj"):
        report.checked_row("c", "tt", "tt", 1.2, 27, values, "here")


# worst, best, drift and spread

@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_best_of_unequal_delays_in_both_orders(order):
    rows = [row("tt_m40", 0.10, temp=-40), row("tt", 0.12, temp=27), row("tt_150", 0.15, temp=150)][::order]
    names = ["tt_m40", "tt", "tt_150"][::order]
    assert report.worst(rows, names) == (pytest.approx(0.15), "tt_150", 150)
    assert report.best(rows, names) == (pytest.approx(0.10), "tt_m40", -40)


MIDDLE_CORNERS = [("tt_m40", -40), ("tt", 27), ("tt_125", 125), ("tt_150", 150)]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("means, worst, best", [
    ((0.12, 0.16, 0.09, 0.11), ("tt", 27), ("tt_125", 125)),
    ((0.12, 0.09, 0.16, 0.11), ("tt_125", 125), ("tt", 27)),
])
def test_worst_and_best_inside_the_temperature_range(order, means, worst, best):
    rows = [row(name, mean, temp=temp) for (name, temp), mean in zip(MIDDLE_CORNERS, means)][::order]
    names = [name for name, _ in MIDDLE_CORNERS][::order]
    assert report.worst(rows, names) == (pytest.approx(0.16), *worst)
    assert report.best(rows, names) == (pytest.approx(0.09), *best)


def test_worst_is_not_taken_from_a_corner_left_out():
    rows = [row("tt", 0.12), row("ss", 0.30, "ss")]
    assert report.worst(rows, ["tt"])[1] == "tt"


@pytest.mark.parametrize("cold, hot, expected", [(0.10, 0.15, 1.5), (0.15, 0.10, 2 / 3)])
def test_drift_is_hot_over_cold_either_way(cold, hot, expected):
    rows = [row("tt_150", hot, temp=150), row("tt", 0.12), row("tt_m40", cold, temp=-40),
            row("ss_m40", 9.0, "ss", -40)]
    assert report.drift(rows, "tt") == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_largest_over_smallest_in_both_orders(order):
    rows = [row("tt", 0.12), row("ss", 0.30, "ss"), row("tt_m40", 0.10, temp=-40)][::order]
    assert report.spread(rows, ["tt", "ss", "tt_m40"]) == pytest.approx(3.0)


def test_a_missing_corner_fails_every_figure():
    rows = [row("tt", 0.12), row("tt_m40", 0.10, temp=-40)]
    for figure in (report.worst, report.best, report.spread):
        with pytest.raises(StudyReportError, match="no row at tt_150"):
            figure(rows, ["tt", "tt_m40", "tt_150"])
    with pytest.raises(StudyReportError, match="no tt row at 150"):
        report.drift(rows, "tt")


def test_a_corner_given_twice_fails():
    rows = [row("tt", 0.12), row("tt", 0.13)]
    with pytest.raises(StudyReportError, match="two rows at tt"):
        report.worst(rows, ["tt"])
    with pytest.raises(StudyReportError, match="two tt rows at 150"):
        report.drift([row("a", 0.1, temp=150), row("b", 0.2, temp=150), row("c", 0.1, temp=-40)], "tt")


def test_a_garbled_corner_fails():
    bad = Row("dly_a", "tt_150", "tt", 1.2, 150, dict(figures(), rise_delay_ns=-0.3))
    with pytest.raises(StudyReportError, match="not positive"):
        report.spread([row("tt", 0.12), bad], ["tt", "tt_150"])
    with pytest.raises(StudyReportError, match="not positive"):
        report.drift([bad, row("tt_m40", 0.1, temp=-40)], "tt")


# the committed temperature rows and their stale guard

def netlists(tmp_path, cells):
    for cell in cells:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A X VDD VSS\n.ends\n")
    return str(tmp_path / "{cell}.spice")


def rows_file(tmp_path, cells=("dly_a", "kit_b"), corners=TEMPERATURE_CORNERS, driver="inv"):
    pattern = netlists(tmp_path, list(cells) + [driver])
    hashes = {"characteriser": "a" * 64, "bench": "b" * 64,
              "netlists": {cell: (pattern.format(cell=cell), characterise.sha256(pattern.format(cell=cell)))
                           for cell in list(cells) + [driver]}}
    results = [(corner.name, {cell: Row(cell, corner.name, corner.process, corner.vdd, corner.temp,
                                        figures(0.1 + 0.001 * corner.temp)) for cell in cells}, hashes)
               for corner in corners]
    path = tmp_path / "temperatures.txt"
    path.write_text(report.write_rows(results, "commit 0000000"))
    return path, pattern


def stale(path, pattern, cells=("dly_a", "kit_b"), characteriser="a" * 64, bench="b" * 64):
    return report.stale(path, list(cells), "inv", TEMPERATURE_CORNERS, characteriser, bench, pattern)


def test_rows_file_reads_back(tmp_path):
    path, pattern = rows_file(tmp_path)
    hashes, rows = report.read_rows(path)
    assert path.read_text().startswith("# generated by yoring/study/report.py")
    assert hashes["written"] == "commit 0000000"
    assert len(rows) == 8 and rows[1].temp == -40 and rows[2].corner == "tt_150"
    assert rows[2]["rise_delay_ns"] == pytest.approx(0.25)
    assert stale(path, pattern) == []


def test_rows_of_corners_run_from_other_netlists_are_refused():
    one = {"characteriser": "a" * 64, "bench": "b" * 64, "netlists": {}}
    two = dict(one, bench="c" * 64)
    with pytest.raises(StudyReportError, match="other netlists"):
        report.write_rows([("tt_m40", {}, one), ("tt_150", {}, two)], "commit 0")


def test_stale_characteriser_bench_and_netlist(tmp_path):
    path, pattern = rows_file(tmp_path)
    (tmp_path / "kit_b.spice").write_text("* changed\n")
    problems = stale(path, pattern, characteriser="c" * 64, bench="d" * 64)
    assert len(problems) == 3
    assert "characteriser aaaaaaaaaaaa" in problems[0] and "bench bbbbbbbbbbbb" in problems[1]
    assert "kit_b: run on sha256" in problems[2]


def test_stale_driver_netlist(tmp_path):
    path, pattern = rows_file(tmp_path)
    (tmp_path / "inv.spice").unlink()
    assert stale(path, pattern) == [f"{path}: inv: netlist {tmp_path / 'inv.spice'} is missing"]


def test_a_cell_listed_later_has_no_rows(tmp_path):
    path, pattern = rows_file(tmp_path)
    netlists(tmp_path, ["dly_c"])
    problems = stale(path, pattern, cells=("dly_a", "kit_b", "dly_c"))
    assert problems[0].endswith("dly_c: no netlist hash")
    assert [p for p in problems if "no row for dly_c" in p] and len(problems) == 5


def test_a_cell_no_longer_studied_is_stale(tmp_path):
    path, pattern = rows_file(tmp_path)
    assert stale(path, pattern, cells=("dly_a",)) == [f"{path}: kit_b is not a cell of the bench now"]


def test_a_missing_corner_row_is_stale(tmp_path):
    path, pattern = rows_file(tmp_path)
    text = path.read_text().splitlines()
    path.write_text("\n".join(line for line in text if not line.startswith("row kit_b ss_150")) + "\n")
    assert stale(path, pattern) == [f"{path}: no row for kit_b at ss_150"]


def test_a_row_whose_corner_moved_is_stale(tmp_path):
    path, pattern = rows_file(tmp_path)
    path.write_text(path.read_text().replace("row dly_a tt_150 tt 1.2 150", "row dly_a tt_150 tt 1.2 125"))
    assert stale(path, pattern) == [f"{path}: dly_a at tt_150 is tt, 1.2 V, 125 C; the corner is tt, 1.2 V, 150 C"]


def test_a_row_given_twice_is_stale(tmp_path):
    path, pattern = rows_file(tmp_path)
    text = path.read_text()
    duplicate = next(line for line in text.splitlines() if line.startswith("row dly_a tt_m40"))
    path.write_text(text + duplicate + "\n")
    assert stale(path, pattern) == [f"{path}: two rows for dly_a at tt_m40"]


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("bench_sha256 " + "b" * 64, "bench_sha256 xyz"), "one sha256"),
    (lambda t: t.replace("bench_sha256 " + "b" * 64 + "\n", ""), "no bench_sha256"),
    (lambda t: t.replace("row dly_a tt_m40 tt 1.2 -40 10", "row dly_a tt_m40 tt 1.2 -40"), "values for"),
    (lambda t: t.replace("row dly_a tt_m40 tt 1.2 -40 10", "row dly_a tt_m40 tt 1.2 -40 ten"), "area_um2"),
    (lambda t: t.replace("columns cell", "columns name"), "columns are"),
    (lambda t: t.replace("columns cell", "# columns cell"), "before the columns"),
    (lambda t: t + "rows dly_a\n", "unknown line 'rows'"),
    (lambda t: t.replace("netlist inv ", "netlist "), "cell, path and sha256"),
])
def test_garbled_rows_file_is_stale(tmp_path, change, message):
    path, pattern = rows_file(tmp_path)
    path.write_text(change(path.read_text()))
    problems = stale(path, pattern)
    assert len(problems) == 1 and message in problems[0]


def test_missing_rows_file_is_stale(tmp_path):
    assert "make corners writes them" in stale(tmp_path / "none.txt", "{cell}")[0]


# the report from the corners just run and the committed rows

def result_json(tmp_path, corner, pattern, cells=("dly_a", "kit_b")):
    data = {"generator": "yoring/study/study.py", "corner": {"name": corner.name, "process": corner.process,
                                                      "vdd": corner.vdd, "temp": corner.temp},
            "bench": {"driver": "inv", "driver_netlist": pattern.format(cell="inv"),
                      "driver_netlist_sha256": characterise.sha256(pattern.format(cell="inv")),
                      "hold_cells": ["dly_a"], "hold_ns": 3.0},
            "characteriser_sha256": "a" * 64, "bench_sha256": "b" * 64, "cells": {}}
    for cell in cells:
        data["cells"][cell] = {"netlist": pattern.format(cell=cell),
                               "netlist_sha256": characterise.sha256(pattern.format(cell=cell)),
                               "area_um2": 10.0, "load_ff": 8.1,
                               "rise": {"delay_ns": 0.11, "transition_ns": 0.05, "energy_pj": 0.01,
                                        "input_slew_ns": 0.012},
                               "fall": {"delay_ns": 0.09, "transition_ns": 0.04, "energy_pj": 0.02,
                                        "input_slew_ns": 0.009}}
        if cell == "dly_a":
            data["cells"][cell]["hold"] = {"hold_ns": 3.0, "rise": {"delay_ns": 0.105, "energy_pj": 0.008},
                                           "fall": {"delay_ns": 0.085, "energy_pj": 0.017}}
    path = tmp_path / f"{corner.name}.json"
    path.write_text(json.dumps(data))
    return path


def test_result_reads_back(tmp_path):
    pattern = netlists(tmp_path, ["dly_a", "kit_b", "inv"])
    name, rows, hashes = report.read_result(result_json(tmp_path, Corner("tt", "tt", 1.2, 27), pattern))
    assert name == "tt" and rows["kit_b"]["fall_delay_ns"] == 0.09 and rows["kit_b"].skew == pytest.approx(0.2)
    assert set(hashes["netlists"]) == {"dly_a", "kit_b", "inv"}


def garbled_result(tmp_path, change):
    pattern = netlists(tmp_path, ["dly_a", "kit_b", "inv"])
    path = result_json(tmp_path, Corner("tt", "tt", 1.2, 27), pattern)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda d: d["cells"]["dly_a"]["rise"].pop("delay_ns"), "no 'delay_ns'"),
    (lambda d: d.pop("bench_sha256"), "no 'bench_sha256'"),
    (lambda d: d["cells"]["dly_a"].update(load_ff="many"), "load_ff"),
    (lambda d: d.update(cells={}), "holds no cell"),
])
def test_garbled_result_is_refused(tmp_path, change, message):
    with pytest.raises(StudyReportError, match=message):
        report.read_result(garbled_result(tmp_path, change))


def test_holds_read_back_and_reach_the_report(tmp_path):
    pattern = netlists(tmp_path, ["dly_a", "kit_b", "inv"])
    path = result_json(tmp_path, Corner("tt", "tt", 1.2, 27), pattern)
    holds = report.read_holds(path)
    assert list(holds) == ["dly_a"]
    assert holds["dly_a"]["fall_delay_ns"] == 0.09 and holds["dly_a"]["held_fall_delay_ns"] == 0.085
    assert holds["dly_a"]["rise_energy_pj"] == 0.01 and holds["dly_a"]["held_rise_energy_pj"] == 0.008
    lines = report.hold_table([("tt", holds)], 3.0)
    # settled then held: rise delay, fall delay, rise energy, fall energy
    assert lines[-11:-1] == ["   * - dly_a", "     - tt", "     - 110.0", "     - 105.0", "     - 90.0", "     - 85.0",
                             "     - 10.00", "     - 8.00", "     - 20.00", "     - 17.00"]


@pytest.mark.parametrize("change, message", [
    (lambda d: d["cells"]["dly_a"].pop("hold"), "'hold'"),
    (lambda d: d["bench"].pop("hold_cells"), "'hold_cells'"),
    (lambda d: d["cells"]["dly_a"]["hold"]["fall"].update(delay_ns="fast"), "hold fall delay_ns"),
    (lambda d: d["cells"]["dly_a"]["hold"].update(hold_ns=6.0), "held 6 ns, the bench's hold is 3 ns"),
])
def test_garbled_holds_are_refused(tmp_path, change, message):
    with pytest.raises(StudyReportError, match=message):
        report.read_holds(garbled_result(tmp_path, change))


def test_holds_of_a_missing_file(tmp_path):
    with pytest.raises(StudyReportError, match="can't be read"):
        report.read_holds(tmp_path / "none.json")


def test_result_that_is_not_json(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("{ study")
    with pytest.raises(StudyReportError, match="not JSON"):
        report.read_result(path)


def write_report(results, rows, corners, bias=None):
    return report.report(results, rows, "commit 0000000", corners,
                               study.Bench(("kit_b",), "inv", "inv", 20, 5, (), 3.0), bias or {}, "commit 1111111")


def sample_report(tmp_path, bias=None):
    path, pattern = rows_file(tmp_path)
    results = [report.read_result(result_json(tmp_path, Corner("tt", "tt", 1.2, 27), pattern))]
    _, rows = report.read_rows(path)
    corners = [Corner("tt_m40", "tt", 1.2, -40), Corner("tt", "tt", 1.2, 27)] + TEMPERATURE_CORNERS[1:]
    return write_report(results, rows, corners, bias or {"dly_a": {"VN": 1.0}})


def section(text, title):
    """Lines under a heading of the report, up to the next heading."""
    lines = text.splitlines()
    start = lines.index(title) + 2
    for end in range(start, len(lines) - 1):
        if lines[end + 1] and set(lines[end + 1]) == {"-"} and len(lines[end + 1]) == len(lines[end]):
            return lines[start:end]
    return lines[start:]


def table_rows(lines):
    """Cells of each list-table row below the header."""
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line.removeprefix("   * - ")])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line.removeprefix("     - "))
    return rows[1:]


def test_report_table_and_temperature_figures(tmp_path):
    text = sample_report(tmp_path)
    assert "dly_a at VN = VDD" in text and "``make corners`` at commit 0000000" in text
    # dly_a at tt: 110 and 90 ps, 20 % skew, 30 fJ over 100 ps
    table = text.split("tt: tt, 1.2 V, 27 °C\n")[2]
    assert "\n".join(["   * - dly_a", "     - 10.00", "     - 110.0", "     - 90.0", "     - 100.0"]) in table
    assert "     - 30.00\n     - 10.00\n     - 0.300\n     - 20.0" in table
    # rise of 0.1 + 0.001 * temp ns and fall of 0.1 ns: a mean of 80 ps at -40 and 175 ps at 150
    figures_part = text.split("Over temperature")[1]
    assert "     - 175.0 at 150\n     - 80.0 at -40\n     - 2.188" in figures_part


def test_report_gives_both_bias_pins_of_a_cell(tmp_path):
    text = sample_report(tmp_path, {"dly_a": {"VN": 1.0, "VP": 0.0}})
    assert "bias pins as in their Liberty: dly_a at VN = VDD and VP = 0." in text


def test_report_table_of_a_corner_holds_its_own_rows(tmp_path):
    tt = table_rows(section(sample_report(tmp_path), "tt: tt, 1.2 V, 27 °C"))
    # a mean of 100 ps at tt, against 80 to 175 ps at the temperature corners
    assert [(cells[0], cells[2], cells[3], cells[4]) for cells in tt] == [("dly_a", "110.0", "90.0", "100.0"),
                                                                          ("kit_b", "110.0", "90.0", "100.0")]


def test_report_load_range_over_every_row():
    corners = [Corner("tt_m40", "tt", 1.2, -40), Corner("tt", "tt", 1.2, 27), Corner("tt_150", "tt", 1.2, 150)]
    loads = {"tt_m40": (8.05, 8.11), "tt": (7.98, 8.05), "tt_150": (8.05, 8.05)}
    rows = {corner.name: {cell: Row(cell, corner.name, "tt", 1.2, corner.temp, dict(figures(), load_ff=load))
                          for cell, load in zip(("dly_a", "kit_b"), loads[corner.name])} for corner in corners}
    text = write_report([("tt", rows["tt"], {})], [*rows["tt_m40"].values(), *rows["tt_150"].values()], corners)
    assert "is 7.98 to 8.11 fF over every row" in text


def test_report_cli_refuses_stale_rows(tmp_path, capsys):
    out = tmp_path / "study.rst"
    rows = tmp_path / "rows.txt"
    rows.write_text("# nothing\n")
    rc = report.main(["report", "--temperatures", str(rows), "--out", str(out),
                            str(ROOT / "build/study/tt.json"), str(ROOT / "build/study/ss.json")])
    assert rc == 1 and not out.exists()
    assert "stale or missing" in capsys.readouterr().err


def test_report_cli_refuses_a_missing_corner(tmp_path, capsys):
    out = tmp_path / "study.rst"
    tt = ROOT / "build/study/tt.json"
    assert tt.is_file(), "build/study/tt.json is missing: run make study first"
    rc = report.main(["report", "--out", str(out), str(tt)])
    assert rc == 1 and not out.exists()
    assert "results of tt given" in capsys.readouterr().err


# the committed figures against the committed Liberty

DRIFT_PAIRS = [(process, vdd, cell) for process, vdd in (("tt", 1.2), ("ss", 1.08))
               for cell in study.delay_elements(LISTED)]
# Study and Liberty drifts agree within 0.39 % (0.0039 in ln, dly_cs_1 at ss) for every pair, from the
# files that make corners wrote at the settled-start characteriser. The band is set at 1 %, over twice
# that, to leave room for the next characterisation.
DRIFT_BAND = 0.01
# a drift this close to 1 passes the band with its hot and cold ends exchanged
FLAT_DRIFTS = {
    ("ss", "dly_cs_1"): "the ss drift of dly_cs_1 is 0.999, so the band can't tell 150 C from -40 C",
    ("ss", "dly_m2_1"): "the ss drift of dly_m2_1 is 1.000, so the band can't tell 150 C from -40 C",
}


def table_delay(index_1, index_2, values, slew, load):
    # the study's input slews reach down to 8 ps, below the first index of 20 ps, so the table is
    # extended linearly past its edge as a timer extrapolates
    i = int(np.clip(np.searchsorted(index_1, slew, side="right") - 1, 0, index_1.size - 2))
    j = int(np.clip(np.searchsorted(index_2, load, side="right") - 1, 0, index_2.size - 2))
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def liberty_mean(lib_path, cell, entry):
    timing = liberty.cells(liberty.read(lib_path))[cell].one("pin", "X").one("timing")
    load = 1e-3 * entry["load_ff"]
    delays = []
    for edge in ("rise", "fall"):
        slews, loads, values = timing.one(f"cell_{edge}").table()
        delays.append(table_delay(slews, loads, values, entry[f"{edge}_input_slew_ns"], load))
    return 0.5 * sum(delays)


def liberty_drift(rows, process, vdd, cell):
    ends = {}
    for entry in rows:
        if entry.temp in report.DRIFT_TEMPS:
            library = ROOT / "lib" / f"{Corner('', process, vdd, entry.temp).library}.lib"
            ends[entry.temp] = liberty_mean(library, cell, entry)
    cold, hot = report.DRIFT_TEMPS
    return ends[hot] / ends[cold]


def drifts_agree(measured, from_liberty):
    return abs(math.log(measured / from_liberty)) <= DRIFT_BAND


def cell_rows(process, cell):
    _, rows = report.read_rows(ROOT / report.TEMPERATURES)
    return [entry for entry in rows if entry.cell == cell and entry.process == process]


@pytest.mark.parametrize("process, vdd, cell", DRIFT_PAIRS)
def test_drift_against_the_temperature_liberty(process, vdd, cell):
    rows = cell_rows(process, cell)
    measured, from_liberty = report.drift(rows, process), liberty_drift(rows, process, vdd, cell)
    assert drifts_agree(measured, from_liberty), (measured, from_liberty)


def exchanged_pairs():
    pairs = []
    for process, vdd, cell in DRIFT_PAIRS:
        reason = FLAT_DRIFTS.get((process, cell))
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        pairs.append(pytest.param(process, vdd, cell, marks=marks))
    return pairs


@pytest.mark.parametrize("process, vdd, cell", exchanged_pairs())
def test_drift_with_hot_and_cold_exchanged_fails(process, vdd, cell):
    rows = cell_rows(process, cell)
    cold, hot = report.DRIFT_TEMPS
    exchanged = [dataclasses.replace(entry, temp={cold: hot, hot: cold}.get(entry.temp, entry.temp))
                 for entry in rows]
    measured, from_liberty = report.drift(exchanged, process), liberty_drift(rows, process, vdd, cell)
    assert not drifts_agree(measured, from_liberty), (measured, from_liberty)


def test_flat_drifts_are_pairs_of_the_study():
    assert set(FLAT_DRIFTS) <= {(process, cell) for process, _, cell in DRIFT_PAIRS}


def test_each_flat_drift_is_a_listed_miss():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("miss:drift_exchanged:")]
    assert sorted(keys) == sorted(f"miss:drift_exchanged:{process}:{cell}" for process, cell in FLAT_DRIFTS)


def test_provenance_outside_git(tmp_path):
    assert report.provenance(root=tmp_path) == "a tree outside git"


def test_provenance_leaves_out_the_run_outputs(tmp_path):
    import subprocess
    def git(*args):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *args], cwd=tmp_path, check=True,
                       capture_output=True)
    git("init", "-q")
    (tmp_path / "out.rst").write_text("a\n")
    (tmp_path / "code.py").write_text("a\n")
    git("add", ".")
    git("commit", "-qm", "one")
    (tmp_path / "out.rst").write_text("b\n")
    assert "uncommitted" not in report.provenance(["out.rst"], tmp_path)
    assert "uncommitted" in report.provenance([], tmp_path)
    (tmp_path / "code.py").write_text("b\n")
    assert "uncommitted" in report.provenance(["out.rst"], tmp_path)


def test_rows_cli_takes_the_run_outputs_and_every_result(tmp_path, monkeypatch):
    pattern = netlists(tmp_path, ["dly_a", "kit_b", "inv"])
    results = [result_json(tmp_path, corner, pattern) for corner in TEMPERATURE_CORNERS[:2]]
    out = tmp_path / "rows.txt"
    monkeypatch.chdir(tmp_path)
    rc = report.main(["rows", "--out", str(out), "--output", "lib", "--output", "doc/study.rst"]
                           + [str(path) for path in results])
    assert rc == 0
    _, rows = report.read_rows(out)
    assert sorted({row.corner for row in rows}) == ["tt_150", "tt_m40"] and len(rows) == 4
