import json
import re
from pathlib import Path

import numpy as np
import pytest

from yoring import characterise as ch
from yoring import decks, plain
from yoring import liberty
from yoring.characterise import CharacteriseError
from yoring.corners import Corner, CornerError
from yoring.measure import MeasureError
from yoring.views import ViewError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "yoring.limits.toml"
SCHEMATIC = str(ROOT / "cells" / "{cell}" / "{cell}.spice")
VERILOG = str(ROOT / "cells" / "{cell}" / "{cell}.v")
KIT = "ihp-sg13g2"


def corner(name="tt"):
    return ch.read_corner(ch.read_limits(LIMITS), name)


def make_gds(path, cell, width, layer=(189, 4)):
    import gdstk

    lib = gdstk.Library()
    c = lib.new_cell(cell)
    c.add(gdstk.rectangle((0, 0), (width, ch.HEIGHT), layer=layer[0], datatype=layer[1]))
    c.add(gdstk.rectangle((0.1, 0.1), (0.3, 0.3), layer=8, datatype=0))
    lib.write_gds(str(path))


# inputs

def test_corners_from_the_limits():
    assert corner("tt") == ch.Corner("tt", "tt", 1.2, 27.0)
    assert corner("ss") == ch.Corner("ss", "ss", 1.08, 27.0)
    with pytest.raises(CornerError, match="no corner 'ff'"):
        corner("ff")


def test_ports_in_schematic_order():
    assert ch.subckt_ports(ROOT / "cells/dly_inv2_1/dly_inv2_1.spice", "dly_inv2_1") == ["A", "X", "VDD", "VSS"]
    assert ch.subckt_ports(ROOT / "cells/tap_1/tap_1.spice", "tap_1") == ["VDD", "VSS"]


def test_ports_over_a_continuation_line():
    assert ch.subckt_ports(CASES / "continued_ports.spice", "dly_inv2_1") == ["A", "X", "VDD", "VSS"]


def test_netlist_without_its_subckt():
    with pytest.raises(CharacteriseError, match=r"no_subckt.spice has no .subckt dly_inv2_1"):
        ch.subckt_ports(CASES / "no_subckt.spice", "dly_inv2_1")


def test_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        ch.subckt_ports(tmp_path / "dly_inv2_1.spice", "dly_inv2_1")


def test_cli_missing_netlist_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "tt.json"
    rc = ch.main(["--corner", "tt", "--limits", str(LIMITS), "--netlist", str(tmp_path / "{cell}.spice"),
                  "--out", str(out), "--area", "dly_inv2_1=1", "--work", str(tmp_path / "char"), "dly_inv2_1"])
    assert rc == 1 and not out.exists()
    assert "dly_inv2_1.spice does not exist" in capsys.readouterr().err


def test_cli_netlist_without_subckt(tmp_path, capsys):
    rc = ch.main(["--corner", "tt", "--limits", str(LIMITS), "--netlist", str(CASES / "no_subckt.spice"),
                  "--out", str(tmp_path / "tt.json"), "--area", "dly_inv2_1=1", "dly_inv2_1"])
    assert rc == 1
    assert "has no .subckt dly_inv2_1" in capsys.readouterr().err


def test_missing_pdk_root():
    with pytest.raises(CharacteriseError, match=r"PDK_ROOT is not set"):
        ch.kit_dir(KIT, environ={})


def test_pdk_root_not_a_folder(tmp_path):
    with pytest.raises(CharacteriseError, match="PDK_ROOT names no folder"):
        ch.kit_dir(KIT, environ={"PDK_ROOT": str(tmp_path / "absent")})


def test_cli_without_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    rc = ch.main(["--corner", "tt", "--limits", str(LIMITS), "--netlist", SCHEMATIC, "--out", str(tmp_path / "t.json"),
                  "--area", "tap_1=1", "--work", str(tmp_path / "char"), "tap_1"])
    assert rc == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_wrong_kit_name():
    with pytest.raises(CharacteriseError, match="kit 'nokit' is not installed under \\$PDK_ROOT"):
        ch.kit_dir("nokit")


def test_cli_wrong_kit_name(tmp_path, capsys):
    rc = ch.main(["--corner", "tt", "--limits", str(LIMITS), "--kit", "nokit", "--netlist", SCHEMATIC,
                  "--out", str(tmp_path / "t.json"), "--area", "tap_1=1", "--work", str(tmp_path / "char"), "tap_1"])
    assert rc == 1
    assert "'nokit'" in capsys.readouterr().err


def test_verilog_directions():
    assert ch.verilog_directions(ROOT / "cells/dly_inv2_1/dly_inv2_1.v", "dly_inv2_1") == {"A": "input",
                                                                                          "X": "output"}
    assert ch.verilog_directions(ROOT / "cells/tap_1/tap_1.v", "tap_1") == {}


def test_verilog_ports_that_differ_from_the_netlist(tmp_path):
    v = tmp_path / "dly_inv2_1.v"
    v.write_text("module dly_inv2_1 (A, Y);\n  input A;\n  output Y;\nendmodule\n")
    with pytest.raises(CharacteriseError, match="differ from the Verilog ports"):
        ch.characterise(["dly_inv2_1"], corner(), SCHEMATIC, str(v), "", {"dly_inv2_1": 1.0}, tmp_path, KIT)


@pytest.mark.parametrize("text", ["dly_inv2_1", "dly_inv2_1=wide"])
def test_area_option_must_be_cell_and_number(text):
    with pytest.raises(CharacteriseError, match="CELL=UM2"):
        ch._parse_areas([text])


# area from the layout

def test_width_and_area_from_the_boundary(tmp_path):
    gds = tmp_path / "dly_inv2_1.gds"
    make_gds(gds, "dly_inv2_1", 1.44)
    width = ch.cell_width(gds, "dly_inv2_1")
    assert width == pytest.approx(1.44, abs=1e-9)
    assert ch.cell_area(width) == pytest.approx(5.4432, abs=1e-9)


def test_boundary_on_another_datatype(tmp_path):
    gds = tmp_path / "dly_inv2_1.gds"
    make_gds(gds, "dly_inv2_1", 1.44, layer=(189, 0))
    with pytest.raises(ViewError, match=r"no prBoundary on 189/4 \(layer 189 has datatypes \[0\]\)"):
        ch.cell_width(gds, "dly_inv2_1")


def test_layout_without_the_cell_or_file(tmp_path):
    gds = tmp_path / "x.gds"
    make_gds(gds, "other", 1.0)
    with pytest.raises(ViewError, match="has no cell dly_inv2_1"):
        ch.cell_width(gds, "dly_inv2_1")
    with pytest.raises(ViewError, match="does not exist"):
        ch.cell_width(tmp_path / "none.gds", "dly_inv2_1")
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout")
    with pytest.raises(ViewError, match="cannot be read as GDS"):
        ch.cell_width(bad, "dly_inv2_1")


# decks

def test_ramp_has_the_table_slew_from_20_to_80_percent():
    deck, times = decks.transient("dly_inv2_1", ["A", "X", "VDD", "VSS"], corner(), "A", "X", 0.18, 0.015, 3.0)
    pwl = re.search(r"pwl\(([^)]*)\)", deck).group(1).split()
    t = [float(x.rstrip("n")) for x in pwl[0::2]]
    v = [float(x) for x in pwl[1::2]]
    assert v == [0, 0, 1.2, 1.2, 0]
    assert (t[2] - t[1]) * 0.6 == pytest.approx(0.18, rel=1e-6)
    assert (t[4] - t[3]) * 0.6 == pytest.approx(0.18, rel=1e-6)
    assert times["rise"] == pytest.approx(t[1] * 1e-9) and times["fall"] == pytest.approx(t[3] * 1e-9)
    assert "cX X 0 0.015p" in deck and "set num_threads=1" in deck and ".lib cornerMOSlv.lib mos_tt" in deck


def test_ss_deck_uses_its_models_and_supply():
    deck = decks.leakage("dly_inv2_1", ["A", "X", "VDD", "VSS"], corner("ss"), {"A": 1}, ch.SUPPLIES)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and "vVDD VDD 0 1.08" in deck and "vA A 0 1.08" in deck
    assert ".temp 27" in deck


# runs of ngspice

def test_cli_tap_cell_gets_leakage_and_area(tmp_path, pdk_root):
    make_gds(tmp_path / "tap_1.gds", "tap_1", 0.48)
    out = tmp_path / "tt.json"
    rc = ch.main(["--corner", "tt", "--limits", str(LIMITS), "--netlist", SCHEMATIC, "--out", str(out),
                  "--gds", str(tmp_path / "{cell}.gds"), "--work", str(tmp_path / "char"), "tap_1"])
    assert rc == 0
    assert out.read_text().splitlines()[0] == '{"generator": "yoring/characterise.py",'
    tap = json.loads(out.read_text())["cells"]["tap_1"]
    assert tap["area_um2"] == pytest.approx(0.48 * 3.78)
    assert "arcs" not in tap and len(tap["leakage"]) == 1
    assert (tmp_path / "char" / "tt" / "tap_1" / "leak" / ".spiceinit").is_file()


def _independent(folder, pdk, netlist, slew_ns, load_pf, vdd=1.2, process="tt", temp=27):
    """Delays, slews and energies of dly_inv2_1 from a plain ngspice deck with .meas, at default options."""
    return plain.point(folder, pdk, netlist, Corner("plain", process, vdd, temp), "dly_inv2_1",
                       ["A", "X", "VDD", "VSS"], slew_ns, load_pf)


def test_ngspice_liberty_against_an_independent_deck(tmp_path, pdk_root):
    slew, load = 0.06, 0.015
    unbalanced = str(CASES / "unbalanced_{cell}.spice")
    data = ch.characterise(["dly_inv2_1"], corner("tt"), unbalanced, VERILOG, "", {"dly_inv2_1": 5.4432},
                           tmp_path / "char", KIT, slews=(slew,), loads=(load,), log=lambda *a: None)
    lib = liberty.parse(liberty.write_liberty(data))
    x = liberty.cells(lib)["dly_inv2_1"].one("pin", "X")
    got = {k: liberty.smallest_point(x.one("timing").one(k))
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    got.update({k: liberty.smallest_point(x.one("internal_power").one(k)) for k in ("rise_power", "fall_power")})
    ref = _independent(tmp_path / "independent", pdk_root / KIT, CASES / "unbalanced_dly_inv2_1.spice", slew, load)
    for key in got:
        assert got[key] == pytest.approx(ref[key], rel=0.03), (key, got[key], ref[key])
    # rise and fall differ by more than the tolerance, so a swap would show
    assert abs(ref["cell_rise"] - ref["cell_fall"]) > 0.1 * ref["cell_rise"]


# sign-off simulates tt and ss again; these corners only make corners writes
STUDY = [("ss", 1.08, -40), ("tt", 1.2, 125), ("ss", 1.08, 150)]


def committed(process, vdd, temp):
    return ROOT / "lib" / f"{Corner('', process, vdd, temp).library}.lib"


@pytest.mark.parametrize("process, vdd, temp", STUDY)
def test_committed_liberty_against_an_independent_deck(tmp_path, pdk_root, process, vdd, temp):
    extracted = ROOT / "build/extracted/dly_inv2_1.spice"
    assert extracted.is_file(), "build/extracted/dly_inv2_1.spice is missing: run make first"
    lib = liberty.read(committed(process, vdd, temp))
    timing = liberty.cells(lib)["dly_inv2_1"].one("pin", "X").one("timing")

    # the point where rise and fall differ most, so that a swapped edge shows
    slews, loads, rise = timing.one("cell_rise").table()
    fall = timing.one("cell_fall").table()[2]
    i, j = np.unravel_index(np.argmax(np.abs(rise - fall) / (rise + fall)), rise.shape)
    assert abs(rise[i, j] - fall[i, j]) > 0.025 * max(rise[i, j], fall[i, j])

    ref = _independent(tmp_path / "independent", pdk_root / KIT, extracted, slews[i], loads[j], vdd, process, temp)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        got = timing.one(key).table()[2][i, j]
        assert got == pytest.approx(ref[key], rel=0.01), (key, got, ref[key])


def _independent_leakage(folder, pdk, netlist, level, vdd, process, temp):
    """Static power of dly_inv2_1 from VDD and from the source that holds A, by a plain .op deck."""
    body = f"""vA A 0 {vdd * level}
xdut A X VDD VSS dly_inv2_1
.control
set num_threads=1
op
let supply = -i(vVDD)
let held = -i(vA)
print supply held
.endc
"""
    found = plain.run(folder, pdk, netlist, Corner("plain", process, vdd, temp), body, ("supply", "held"))
    return (found["supply"] * vdd + found["held"] * vdd * level) * 1e12


@pytest.mark.parametrize("process, vdd, temp", STUDY)
def test_committed_leakage_against_an_operating_point(tmp_path, pdk_root, process, vdd, temp):
    extracted = ROOT / "build/extracted/dly_inv2_1.spice"
    assert extracted.is_file(), "build/extracted/dly_inv2_1.spice is missing: run make first"
    cell = liberty.cells(liberty.read(committed(process, vdd, temp)))["dly_inv2_1"]
    states = {group.attr("when"): float(group.attr("value")) for group in cell.find("leakage_power")}
    for when, level in (("!A", 0), ("A", 1)):
        ref = _independent_leakage(tmp_path / when.replace("!", "not"), pdk_root / KIT, extracted, level, vdd,
                                   process, temp)
        assert states[when] == pytest.approx(ref, rel=0.03), (when, states[when], ref)


def test_corners_from_two_files(tmp_path):
    study = tmp_path / "corners.toml"
    study.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt_m40"\nprocess = "tt"\nvdd = 1.2\ntemp = -40\n')
    merged = ch.merge_limits([ch.read_limits(LIMITS), ch.read_limits(study)])
    assert ch.read_corner(merged, "tt_m40").temp == -40
    assert ch.read_corner(merged, "ss").vdd == pytest.approx(1.08)


def test_corner_files_of_different_kits(tmp_path):
    other = tmp_path / "corners.toml"
    other.write_text('kit = "nokit"\n')
    with pytest.raises(CornerError, match="different kits: ihp-sg13g2, nokit"):
        ch.merge_limits([ch.read_limits(LIMITS), ch.read_limits(other)])


# limits of the characteriser

VDD = 1.2


@pytest.mark.parametrize("low, high, sense", [
    (0.1 * VDD - 1e-6, 0.9 * VDD + 1e-6, "positive_unate"),
    (0.9 * VDD + 1e-6, 0.1 * VDD - 1e-6, "negative_unate"),
])
def test_sense_just_inside_the_rails(low, high, sense):
    assert ch.sense_of("c", "A", "X", low, high, VDD) == sense


@pytest.mark.parametrize("low, high", [
    (0.1 * VDD + 1e-6, 0.9 * VDD + 1e-6), (0.1 * VDD - 1e-6, 0.9 * VDD - 1e-6),
    (0.9 * VDD - 1e-6, 0.1 * VDD - 1e-6), (0.9 * VDD + 1e-6, 0.1 * VDD + 1e-6),
    (0.0, 0.0), (float("nan"), VDD),
])
def test_sense_just_past_the_rails_is_refused(low, high):
    with pytest.raises(CharacteriseError, match="not a rail each"):
        ch.sense_of("c", "A", "X", low, high, VDD)


def attempts(lates):
    """An attempt that settles at each of lates in turn, in ns, and counts its calls."""
    calls = []

    def attempt(window):
        calls.append(window)
        late = lates[len(calls) - 1]
        if isinstance(late, Exception):
            raise late
        return {"window": window}, late(window) if callable(late) else late
    return attempt, calls


def test_settle_at_half_the_window_is_taken():
    attempt, calls = attempts([lambda w: 0.5 * w])
    assert ch.settle(4.0, attempt, "here") == ({"window": 4.0}, 4.0)
    assert calls == [4.0]


def test_settle_just_past_half_doubles_the_window():
    attempt, calls = attempts([lambda w: 0.5 * w + 1e-9, lambda w: 0.5 * w])
    result, window = ch.settle(4.0, attempt, "here")
    assert calls == [4.0, 8.0] and window == 8.0


def test_settle_gives_up_after_its_count():
    attempt, calls = attempts([lambda w: w] * (ch.SETTLE_TRIES + 1))
    with pytest.raises(CharacteriseError, match=f"after {ch.SETTLE_TRIES} tries"):
        ch.settle(4.0, attempt, "here")
    assert len(calls) == ch.SETTLE_TRIES


def test_settle_retries_a_current_that_does_not_settle_and_stops_on_other_faults():
    unsettled = MeasureError("VDD current: does not settle within 1% of leakage")
    attempt, calls = attempts([unsettled, lambda w: 0.1 * w])
    assert ch.settle(4.0, attempt, "here")[1] == 8.0
    attempt, calls = attempts([unsettled] * ch.SETTLE_TRIES)
    with pytest.raises(CharacteriseError, match="does not settle"):
        ch.settle(4.0, attempt, "here")
    attempt, calls = attempts([MeasureError("output: no rise through 0.6")])
    with pytest.raises(CharacteriseError, match="no rise"):
        ch.settle(4.0, attempt, "here")
    assert len(calls) == 1


def test_settle_refuses_a_garbled_figure():
    attempt, calls = attempts([float("nan")] * ch.SETTLE_TRIES)
    with pytest.raises(CharacteriseError, match="settles nan"):
        ch.settle(4.0, attempt, "here")


@pytest.mark.parametrize("supply, ok", [(-ch.LEAK_RESOLUTION_W * 1.01, False), (-ch.LEAK_RESOLUTION_W * 0.99, True)])
def test_supply_taking_in_power_is_refused(supply, ok):
    if ok:
        assert ch.leakage_power(supply, {}, {}, VDD, "here") == 0.0
    else:
        with pytest.raises(CharacteriseError, match="VDD takes in"):
            ch.leakage_power(supply, {}, {}, VDD, "here")


@pytest.mark.parametrize("total, expected", [(0.99, 0.0), (1.01, 1.01)])
def test_leakage_inside_the_resolution_is_zero(total, expected):
    power = ch.leakage_power(total * ch.LEAK_RESOLUTION_W, {}, {}, VDD, "here")
    assert power == pytest.approx(expected * ch.LEAK_RESOLUTION_W, abs=1e-30)


@pytest.mark.parametrize("levels", [{"A": 1, "B": 0}, {"A": 0, "B": 1}])
def test_only_an_input_held_high_adds_its_current(levels):
    currents = {"A": 10e-12, "B": 30e-12}
    high = [pin for pin, bit in levels.items() if bit][0]
    power = ch.leakage_power(100e-12, currents, levels, VDD, "here")
    assert power == pytest.approx(100e-12 + currents[high] * VDD)


def test_settle_goes_to_the_tail_at_once_when_the_outputs_are_at_their_rails():
    unsettled = MeasureError("VDD current: does not settle within 1% of leakage")
    attempt, calls = attempts([unsettled] * ch.SETTLE_TRIES)
    tails = []
    result = ch.settle(4.0, attempt, "here", lambda w: tails.append(w) or {"tail": w}, lambda: True)
    assert result == ({"tail": 4.0}, 4.0) and calls == [4.0] and tails == [4.0]


def test_settle_doubles_before_the_tail_while_an_output_moves():
    unsettled = MeasureError("VDD current: does not settle within 1% of leakage")
    attempt, calls = attempts([unsettled] * ch.SETTLE_TRIES)
    tails = []
    result = ch.settle(4.0, attempt, "here", lambda w: tails.append(w) or {"tail": w}, lambda: False)
    assert calls == [4.0, 8.0, 16.0] and tails == [16.0] and result == ({"tail": 16.0}, 16.0)


def test_settle_with_a_tail_still_stops_on_other_faults():
    attempt, calls = attempts([MeasureError("output: no rise through 0.6")])
    with pytest.raises(CharacteriseError, match="no rise"):
        ch.settle(4.0, attempt, "here", lambda w: {"tail": w}, lambda: True)


def test_tail_window_grows_by_its_factor_until_the_current_settles_in_its_first_half():
    attempt, calls = attempts([lambda w: 0.5 * w + 1, lambda w: 0.5 * w])
    assert ch.settle_tail(attempt, "here", 100.0) == {"window": 100.0 * ch.TAIL_FACTOR}
    assert calls == [100.0, 100.0 * ch.TAIL_FACTOR]


def test_tail_gives_up_after_its_count():
    unsettled = MeasureError("VDD current: does not settle within 1% of leakage")
    attempt, calls = attempts([unsettled] * ch.TAIL_TRIES)
    with pytest.raises(CharacteriseError, match=r"\(tail\).*does not settle"):
        ch.settle_tail(attempt, "here", 100.0)
    assert len(calls) == ch.TAIL_TRIES
    attempt, calls = attempts([lambda w: w] * ch.TAIL_TRIES)
    with pytest.raises(CharacteriseError, match=f"after {ch.TAIL_TRIES} tries"):
        ch.settle_tail(attempt, "here", 100.0)


def test_settled_hands_an_unsettled_edge_at_its_rails_to_one_tail_run():
    t = np.linspace(0.0, 8e-9, 81)
    waves = {"time": t, "v(x)": np.where((t > 0.5e-9) & (t < 4.5e-9), 1.2, 0.0)}
    runs = []

    def run(window_ns, max_step_ns):
        runs.append((window_ns, max_step_ns))
        return waves, {"rise": 0.1e-9, "fall": 4.1e-9}

    def figures(waves, times, tail):
        if tail is None:
            raise MeasureError("VDD current: does not settle within 1% of leakage")
        return {"rise": {"settle_ns": 10.0}, "fall": {"settle_ns": 20.0}}, 20.0

    result, window = ch.settled(4.0, run, figures, "v(x)", 1.2, "here")
    assert window == 4.0 and result["tail"] is True
    assert runs == [(4.0, None), (ch.TAIL_WINDOW_NS, ch.TAIL_WINDOW_NS / ch.TAIL_STEPS)]
