import re
import subprocess
import tomllib

import pytest

from yoring.study import vn_sweep, vnvp_sweep
from yoring.study.vn_sweep import Row, SweepError

from conftest import ROOT

SCHEMATIC = ROOT / "cells/dly_npvc_st_1/dly_npvc_st_1.spice"
LOG = ("rise = 2.8e-10 targ= 1 trig= 0\nfall = 2.9e-10 targ= 1 trig= 0\n"
       "rise_transition = 6.2e-11 targ= 1 trig= 0\nfall_transition = 6.3e-11 targ= 1 trig= 0\n")


def least_response(row):
    with open(ROOT / "signoff/yoring.limits.toml", "rb") as f:
        specs = {spec["name"]: spec for spec in tomllib.load(f)["spec"]}
    return specs[row]["min"]


# point grid

def test_vp_mirrors_vn_at_tt():
    vn = vn_sweep.points(1.2, "VN")
    vp = vn_sweep.points(1.2, "VP")
    assert vn[0] == 1.2 and vn[-1] == 0.65 and len(vn) == 23
    assert vp[0] == 0 and vp[1] == 0.025 and vp[-1] == 0.55 and len(vp) == 23
    assert [round(1.2 - v, 4) for v in vn] == vp


def test_vp_mirrors_vn_at_ss_and_ends_at_exactly_zero():
    vn = vn_sweep.points(1.08, "VN")
    vp = vn_sweep.points(1.08, "VP")
    assert vn[:3] == [1.08, 1.075, 1.05] and vn[-1] == 0.65
    assert vp[:4] == [0.0, 0.005, 0.03, 0.055] and vp[-2:] == [0.405, 0.43]
    assert vp[0] == 0.0 and len(vp) == len(vn) == 19


def test_no_control_pin_but_vn_and_vp():
    with pytest.raises(SweepError, match="not a control pin"):
        vn_sweep.points(1.2, "VB")


# response against the locked rows

@pytest.mark.parametrize("row", ["npvc_st_vn_response", "npvc_st_vp_response"])
@pytest.mark.parametrize("over", [-1e-3, 1e-3])
@pytest.mark.parametrize("order", [1, -1])
def test_response_just_past_the_row(row, over, order):
    least = least_response(row)
    means = [100.0, 110.0, 100.0 + least + over][::order]
    pct = vn_sweep.response_pct(means)
    assert pct == pytest.approx(least + over, abs=1e-9)
    assert (pct >= least) == (over > 0)


def test_response_takes_the_fastest_wherever_it_lies():
    assert vn_sweep.response_pct([120.0, 100.0, 150.0]) == pytest.approx(50)
    assert vn_sweep.response_pct([150.0, 100.0, 120.0]) == pytest.approx(50)


@pytest.mark.parametrize("means", [[1.0], [1.0, float("nan")], [0.0, 1.0], [-1.0, 1.0]])
def test_garbled_response(means):
    with pytest.raises(SweepError):
        vn_sweep.response_pct(means)


@pytest.mark.parametrize("means, count", [([1, 2, 3], 0), ([3, 2, 1], 2), ([1, 1, 2], 1), ([1, 3, 2], 1)])
def test_reversals_from_the_fast_end(means, count):
    assert vn_sweep.reversals(means) == count


# transitions at the ends

def rows_for(pin):
    values = vn_sweep.points(1.2, pin)
    return [Row(value, 0.1 * k, 0.1 * k, 0.1 * k, 0.060 + 0.001 * k, 0.070 + 0.002 * k)
            for k, value in enumerate(values, start=1)]


@pytest.mark.parametrize("pin", ["VN", "VP"])
@pytest.mark.parametrize("order", [1, -1])
def test_transitions_at_both_ends_in_either_order(pin, order):
    rows = rows_for(pin)
    figures = vn_sweep.transitions(rows[::order], pin)
    assert figures == pytest.approx({"fast_rise_ps": 61, "fast_fall_ps": 72, "slow_rise_ps": 83, "slow_fall_ps": 116})
    fast, slow = vn_sweep.ends(rows[::order], pin)
    assert (fast.control, slow.control) == ((1.2, 0.65) if pin == "VN" else (0.0, 0.55))


def test_a_transition_that_is_not_a_number_is_refused():
    rows = rows_for("VP")
    rows[-1] = rows[-1]._replace(fall_transition=float("nan"))
    with pytest.raises(SweepError, match="VP = 0.55 V the fall transition"):
        vn_sweep.transitions(rows, "VP")


def test_figures_are_named_by_cell_and_pin():
    figures = vnvp_sweep.figures("dly_npvc_st_1", "VP", rows_for("VP"))
    assert list(figures) == [f"dly_npvc_st_1_vp_{name}" for name in
                             ("pct", "reversals", "fast_rise_ps", "fast_fall_ps", "slow_rise_ps", "slow_fall_ps")]
    assert figures["dly_npvc_st_1_vp_reversals"] == "0"


# measures

def test_a_whole_point_is_read_in_ns():
    assert vn_sweep.measured(LOG, "VP", 0.43) == pytest.approx(
        {"rise": 0.28, "fall": 0.29, "rise_transition": 0.062, "fall_transition": 0.063})


@pytest.mark.parametrize("pin, value", [("VP", 0.43), ("VN", 0.65)])
def test_a_point_that_does_not_trigger_names_its_value(pin, value):
    log = LOG.replace("rise = 2.8e-10 targ= 1 trig= 0\n",
                      "Error: measure  rise  trig(TARG) : out of interval\n meas tran rise ... failed!\n")
    with pytest.raises(SweepError, match=f"at {pin} = {value} V the rise delay did not trigger"):
        vn_sweep.measured(log, pin, value)


def test_an_empty_log_names_every_measure():
    with pytest.raises(SweepError, match="rise delay, fall delay, rise transition and fall transition did not"):
        vn_sweep.measured("", "VP", 0.005)


@pytest.mark.parametrize("number", ["1.2.3e-10", "-6.2e-11", "0", "nan"])
def test_a_garbled_measure_is_refused(number):
    log = LOG.replace("6.2e-11", number)
    with pytest.raises(SweepError, match=f"VP = 0.1 V the rise transition reads '{re.escape(number)}'"):
        vn_sweep.measured(log, "VP", 0.1)


# deck and ports

def test_ports_come_from_the_subckt_line(tmp_path):
    assert vn_sweep.ports(SCHEMATIC, "dly_npvc_st_1") == ["A", "X", "VN", "VP", "VDD", "VSS"]
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* two lines\n.SUBCKT Other A X\n.ends\n.subckt dly_npvc_st_1 A X VP\n+ VN VDD VSS w=1\n")
    assert vn_sweep.ports(netlist, "dly_npvc_st_1") == ["A", "X", "VP", "VN", "VDD", "VSS"]


def test_a_missing_netlist_or_cell_is_refused(tmp_path):
    with pytest.raises(SweepError, match="can't read"):
        vn_sweep.ports(tmp_path / "none.spice", "dly_npvc_st_1")
    with pytest.raises(SweepError, match="no .subckt dly_npvc_1"):
        vn_sweep.ports(SCHEMATIC, "dly_npvc_1")


@pytest.mark.parametrize("pin, vn, vp", [("VN", "0.7", "0.0"), ("VP", "1.08", "0.38")])
def test_the_deck_holds_the_other_pin_at_its_fast_end(pin, vn, vp):
    value = 0.7 if pin == "VN" else 0.38
    text = vn_sweep.deck("h.spice", "dly_npvc_st_1", ["A", "X", "VP", "VN", "VDD", "VSS"], 1.08, pin, value, 4.0)
    assert text.startswith(f"* dly_npvc_st_1 at {pin} = {value}\n")
    assert f"\nvVN VN 0 {vn}\n" in text and f"\nvVP VP 0 {vp}\n" in text
    assert "\nxdut A X VP VN VDD VSS dly_npvc_st_1\n" in text
    assert "val=0.108 rise=1 targ v(x) val=0.972 rise=1" in text


def test_a_cell_without_the_swept_pin_is_refused():
    with pytest.raises(SweepError, match="dly_nvc_1 has no VP port"):
        vn_sweep.deck("h.spice", "dly_nvc_1", ["A", "X", "VN", "VDD", "VSS"], 1.2, "VP", 0.0, 4.0)


# the sweep, with ngspice replaced

@pytest.fixture
def fake_kit(tmp_path):
    path = tmp_path / "kit"
    (path / "libs.tech/ngspice").mkdir(parents=True)
    (path / "libs.tech/ngspice/.spiceinit").write_text("")
    return path


def fake_ngspice(monkeypatch, silent_at=None):
    """Delay grows towards each slow end, and the point silent_at, (pin, value), prints no fall delay."""
    stops = []

    def run(command, cwd, **kwargs):
        text = (cwd / "deck.sp").read_text()
        pin, value = re.search(r"^\* \S+ at (VN|VP) = (\S+)", text, re.M).groups()
        stops.append(float(re.search(r"^tran 1p (\S+)n", text, re.M).group(1)))
        delay = 2e-10 * (1 + float(value) if pin == "VP" else 3 - float(value))
        log = LOG.replace("2.8e-10", f"{delay:g}").replace("2.9e-10", f"{delay:g}")
        if (pin, float(value)) == silent_at:
            log = log.replace(f"fall = {delay:g}", "")
        return subprocess.CompletedProcess(command, 0, log, "")

    monkeypatch.setattr(vn_sweep.subprocess, "run", run)
    return stops


def test_stop_times_follow_the_point_before(monkeypatch, tmp_path, fake_kit):
    stops = fake_ngspice(monkeypatch)
    rows = vn_sweep.sweep(tmp_path / "run", fake_kit, "h.spice", SCHEMATIC, "dly_npvc_st_1", 1.2, "VP")
    assert [row.control for row in rows] == vn_sweep.points(1.2, "VP")
    assert stops[0] == vn_sweep.FIRST_STOP_NS
    assert stops[1:] == pytest.approx([max(vn_sweep.FIRST_STOP_NS, vn_sweep.STOP_FACTOR * row.mean)
                                       for row in rows[:-1]], rel=1e-5)
    assert stops[-1] > vn_sweep.FIRST_STOP_NS


def test_a_silent_point_fails_the_bench(monkeypatch, tmp_path, fake_kit, capsys):
    fake_ngspice(monkeypatch, silent_at=("VP", 0.405))
    monkeypatch.setattr(vn_sweep.kit, "ngspice_setup", lambda: fake_kit)
    for name, value in (("HEADER", "h.spice"), ("NETLIST", str(SCHEMATIC)), ("DIR", str(tmp_path)),
                        ("VDD", "1.08")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert vnvp_sweep.main(["--cell", "dly_npvc_st_1"]) == 1
    out, err = capsys.readouterr()
    assert "at VP = 0.405 V the fall delay did not trigger" in err
    assert "dly_npvc_st_1_vn_pct = " in out and "_vp_" not in out


def test_a_cell_without_vp_is_refused_before_any_point(monkeypatch, tmp_path, fake_kit, capsys):
    stops = fake_ngspice(monkeypatch)
    monkeypatch.setattr(vn_sweep.kit, "ngspice_setup", lambda: fake_kit)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt dly_nvc_1 A X VN VDD VSS\n.ends\n")
    for name, value in (("HEADER", "h.spice"), ("NETLIST", str(netlist)), ("DIR", str(tmp_path)), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert vnvp_sweep.main(["--cell", "dly_nvc_1"]) == 1
    assert "dly_nvc_1 has no VP port" in capsys.readouterr().err
    assert stops == []


def test_outside_signoff_it_stops(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert vnvp_sweep.main([]) == 1
    assert "not set" in capsys.readouterr().err


# one point in ngspice

def test_one_point_in_ngspice(tmp_path, pdk_root):
    kit = pdk_root / "ihp-sg13g2"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    pins = vn_sweep.ports(SCHEMATIC, "dly_npvc_st_1")
    times = vn_sweep.run_point(tmp_path / "vp_0.550", kit, header, SCHEMATIC, "dly_npvc_st_1", pins, 1.2, "VP",
                               0.55, 12.0)
    assert 0 < times["fall"] < times["rise"] < 6
    assert 0 < times["rise_transition"] < times["rise"]
    assert 0 < times["fall_transition"] < times["fall"]


# the slow ends of both sweeps at ss against a plain deck of their own

@pytest.mark.parametrize("pin, value", [("VN", 0.65), ("VP", 0.43)])
def test_slow_end_at_ss_against_a_plain_deck(tmp_path, monkeypatch, pin, value):
    from yoring import kit
    from yoring.characterise import plain

    monkeypatch.chdir(ROOT)
    netlist = ROOT / "build/extracted/dly_npvc_st_1.spice"
    assert netlist.is_file(), "build/extracted/dly_npvc_st_1.spice is missing: run make first"
    corner = vn_sweep.corner_of("ss")
    kit_path = kit.ngspice_setup()
    environ = vn_sweep.standalone(corner, tmp_path, netlist, kit_path)
    assert vn_sweep.points(corner.vdd, pin)[-1] == value
    pins = vn_sweep.ports(netlist, "dly_npvc_st_1")
    bench = vn_sweep.run_point(tmp_path / "bench", kit_path, environ["HEADER"], netlist, "dly_npvc_st_1", pins,
                               corner.vdd, pin, value, 40.0)

    # a straight 20 ps ramp on A in each direction, 20 ns apart, into 5 fF
    vdd = corner.vdd
    vn, vp = (value, 0) if pin == "VN" else (vdd, value)
    ramp = vn_sweep.SLEW_NS / 0.6
    body = f"""vVN VN 0 {vn}
vVP VP 0 {vp}
vA A 0 pwl(0 0 1n 0 {1 + ramp}n {vdd} 21n {vdd} {21 + ramp}n 0)
cX X 0 {vn_sweep.LOAD_FF}f
xdut {' '.join(pins)} dly_npvc_st_1
.tran 1p 41n
{plain.edge_measures(vdd, (0.1, 0.9), 1, 21, 41)}{plain.RUN}"""
    found = plain.run(tmp_path / "plain", kit_path, netlist, corner, body, ("tr", "tf", "sr", "sf"))
    for name, key in (("rise", "tr"), ("fall", "tf"), ("rise_transition", "sr"), ("fall_transition", "sf")):
        assert bench[name] == pytest.approx(found[key] * 1e9, rel=0.02), name

    # each edge of X passes one n- and one p-starved stage, yet VN slows X's fall more than its rise
    # and VP its rise (on the schematic at tt, 727 against 548 ps at VN = 0.65 V)
    slow, fast = ("fall", "rise") if pin == "VN" else ("rise", "fall")
    assert bench[slow] > 1.2 * bench[fast]
