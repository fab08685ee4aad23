import math

import numpy as np
import pytest

from yoring.characterise import ngspice
from yoring.characterise.ngspice import SimulationError
from yoring.study import trigger
from yoring.study.trigger import TriggerError
from yoring.views import netlist

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "dly_npvc_st_1" / "dly_npvc_st_1.spice"
EXTRACTED = CASES / "trigger_extracted.spice"
ROLES = {"xsp1": "X10", "xsp2": "X3", "xsp3": "X7", "xsn1": "X5", "xsn2": "X13", "xsn3": "X0"}


def cell_of(text):
    return netlist.parse(text)["dly_npvc_st_1"]


def without(text, name):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] != [name]) + "\n"


# devices by their connections

def test_schematic_roles_are_its_own_names():
    devices, output = trigger.trigger_devices(cell_of(SCHEMATIC.read_text()))
    assert {role: instance.name for role, instance in devices.items()} == {role: role for role in trigger.ROLES}
    assert output == "sto"


def test_extracted_roles_survive_renumbering_and_swapped_terminals():
    devices, output = trigger.trigger_devices(cell_of(EXTRACTED.read_text()))
    assert {role: instance.name for role, instance in devices.items()} == ROLES
    assert output == "sto"


def test_sizes_are_read_from_the_netlist():
    text = EXTRACTED.read_text().replace("w=0.3u l=0.13u pre_layout=0\nX1 ", "w=0.45u l=0.13u m=2 pre_layout=0\nX1 ")
    devices, _ = trigger.trigger_devices(cell_of(text))
    beta = trigger.strengths(devices)
    assert beta["xsn3"] == pytest.approx(2 * 0.45 / 0.13)
    assert beta["xsp1"] == pytest.approx(0.60 / 0.13)


def test_vth_vector_names_the_psp_device_inside_the_kit_subcircuit():
    devices, _ = trigger.trigger_devices(cell_of(EXTRACTED.read_text()))
    assert trigger.vth_vector(devices["xsn3"]) == "@n.xdut.x0.nsg13_lv_nmos[vth]"
    assert trigger.vth_vector(devices["xsp1"]) == "@n.xdut.x10.nsg13_lv_pmos[vth]"


@pytest.mark.parametrize("source", [SCHEMATIC, EXTRACTED])
@pytest.mark.parametrize("role", trigger.ROLES)
def test_a_missing_device_is_named(source, role):
    devices, _ = trigger.trigger_devices(cell_of(source.read_text()))
    text = without(source.read_text(), devices[role].name)
    with pytest.raises(TriggerError, match="0 devices fit"):
        trigger.trigger_devices(cell_of(text))


def test_a_second_device_in_a_role_is_refused():
    text = EXTRACTED.read_text().replace(".ends", "X16 VSS trig sxn VSS sg13_lv_nmos w=0.36u l=0.13u\n.ends")
    with pytest.raises(TriggerError, match="2 devices fit xsn1"):
        trigger.trigger_devices(cell_of(text))


def test_halves_that_do_not_meet_are_refused():
    text = EXTRACTED.read_text().replace("X13 sto trig sxn", "X13 stn trig sxn")
    with pytest.raises(TriggerError, match="do not meet"):
        trigger.trigger_devices(cell_of(text))


# the copy with trig as a port

@pytest.mark.parametrize("source", [SCHEMATIC, EXTRACTED])
def test_copy_appends_trig_to_the_ports(source):
    copy, ports = trigger.port_copy(source.read_text())
    assert ports == ["A", "X", "VN", "VP", "VDD", "VSS", "trig"]
    assert cell_of(copy).ports == ports
    assert len(cell_of(copy).instances) == len(cell_of(source.read_text()).instances)


def test_copy_goes_after_a_continued_port_list():
    text = SCHEMATIC.read_text().replace("VN VP VDD VSS\n", "VN VP\n+ VDD VSS\n", 1)
    copy, ports = trigger.port_copy(text)
    assert cell_of(copy).ports == ports == ["A", "X", "VN", "VP", "VDD", "VSS", "trig"]


def test_a_netlist_without_trig_is_refused():
    text = EXTRACTED.read_text().replace("trig", "trg")
    with pytest.raises(TriggerError, match="no device of dly_npvc_st_1 is on a net trig"):
        trigger.port_copy(text)


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(TriggerError, match="no .subckt dly_npvc_st_1"):
        trigger.port_copy((CASES / "continued_ports.spice").read_text())


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(TriggerError, match="does not exist"):
        trigger.bench(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "none.spice", 1.2)


def test_deck_drives_every_port_but_x_and_refuses_an_unknown_one():
    devices, output = trigger.trigger_devices(cell_of(EXTRACTED.read_text()))
    ports = ["A", "X", "VN", "VP", "VDD", "VSS", "trig"]
    text = trigger.deck("header.spice", ports, output, devices, 1.08, 1.08, 0.0)
    assert "xdut A X VN VP VDD VSS trig dly_npvc_st_1" in text
    assert "vVN VN 0 1.08" in text and "vVP VP 0 0" in text
    assert "dc vtrig 1.08 0.0 -0.001" in text
    with pytest.raises(TriggerError, match="port EN"):
        trigger.deck("header.spice", ports + ["EN"], output, devices, 1.08, 0.0, 1.08)


# the sweep read back

def sweep(start, stop, trip, vdd=1.2):
    level = np.linspace(start, stop, 121)
    high = level < trip if stop > start else level > trip
    output = np.where(high, vdd, 0.0) if stop > start else np.where(high, 0.0, vdd)
    return level, output


def test_rising_crossing_by_hand():
    level = np.array([0.0, 0.5, 0.7, 0.8, 1.2])
    output = np.array([1.2, 1.2, 1.0, 0.2, 0.0])
    threshold, index = trigger.crossing(level, output, 1.2, output_falls=True)
    assert threshold == pytest.approx(0.7 + 0.1 * 0.4 / 0.8) and index == 2


def test_falling_crossing_on_a_down_sweep():
    level, output = sweep(1.2, 0.0, 0.455)
    threshold, index = trigger.crossing(level, output, 1.2, output_falls=False)
    assert 0.45 <= threshold <= 0.46 and output[index] == 0.0


@pytest.mark.parametrize("output", [[1.2, 1.2, 1.2, 1.2], [0.0, 0.0, 0.0, 0.0], [1.2, 0.0, 1.2, 0.0],
                                    [0.0, 1.2, 1.2, 0.0], [1.2, float("nan"), 0.0, 0.0]])
def test_an_undecided_sweep_is_refused(output):
    with pytest.raises(TriggerError):
        trigger.crossing([0.0, 0.4, 0.8, 1.2], output, 1.2, output_falls=True)


def test_a_wave_without_a_vth_column_is_refused():
    waves = {"v-sweep": np.linspace(0, 1.2, 5), "v(xdut.sto)": np.zeros(5)}
    waves.update({f"vth_{role}": np.full(5, 0.45) for role in trigger.ROLES if role != "xsn3"})
    with pytest.raises(TriggerError, match="vth_xsn3"):
        trigger.sweep_columns(waves, "sto")


@pytest.mark.parametrize("text", ["", " v-sweep v(xdut.sto)\n", " v-sweep v(xdut.sto)\n 0.0 1.2\n 0.001 abc\n",
                                  " v-sweep v(xdut.sto)\n 0.0 1.2 0.4\n"])
def test_an_unparsed_ngspice_result_is_refused(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(tmp_path / "wave.txt")


def test_no_wave_file_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        ngspice.read_wrdata(tmp_path / "wave.txt")


# the closed form and the comparison

def test_closed_form_with_equal_thresholds_is_the_textbook_ratio():
    vdd, vt = 1.2, 0.45
    beta = {"xsn1": 4.0, "xsn2": 2.0, "xsn3": 1.0, "xsp1": 9.0, "xsp2": 3.0, "xsp3": 1.0}
    rising, falling = trigger.closed_form(vdd, beta, {role: vt for role in trigger.ROLES})
    assert (vdd - rising) / (rising - vt) == pytest.approx(math.sqrt(4.0))
    assert falling / (vdd - falling - vt) == pytest.approx(math.sqrt(9.0))


def test_closed_form_follows_the_middle_and_follower_thresholds():
    beta = {role: 1.0 for role in trigger.ROLES}
    vth = {role: 0.45 for role in trigger.ROLES}
    base = trigger.closed_form(1.2, beta, vth)
    vth.update(xsn2=0.55, xsp2=0.55)
    shifted = trigger.closed_form(1.2, beta, vth)
    assert shifted[0] - base[0] == pytest.approx(0.05)
    assert shifted[1] - base[1] == pytest.approx(-0.05)


def test_closed_form_without_a_device_is_refused():
    beta = {role: 1.0 for role in trigger.ROLES if role != "xsp3"}
    with pytest.raises(TriggerError, match="xsp3"):
        trigger.closed_form(1.2, beta, {role: 0.45 for role in trigger.ROLES})


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_of_70_mv(edge, sign):
    measured = {"rising": 0.77, "falling": 0.46}

    def closed(offset_mv):
        values = dict(measured)
        values[edge] += sign * offset_mv / 1e3
        return values["rising"], values["falling"]

    errors = trigger.compare(measured["rising"], measured["falling"], *closed(69.5))
    assert max(errors) == pytest.approx(69.5)
    with pytest.raises(TriggerError, match=f"{edge} "):
        trigger.compare(measured["rising"], measured["falling"], *closed(70.5))


def test_exchanged_thresholds_fail():
    with pytest.raises(TriggerError, match="not above"):
        trigger.compare(0.46, 0.77, 0.46, 0.77)


@pytest.mark.parametrize("values", [(float("nan"), 0.46, 0.8, 0.42), (0.77, 0.46, None, 0.42),
                                    (0.77, "0.46", 0.8, 0.42)])
def test_a_garbled_threshold_fails(values):
    with pytest.raises(TriggerError):
        trigger.compare(*values)


# the command

def test_a_corner_must_be_named(capsys):
    with pytest.raises(SystemExit):
        trigger.main([])
    assert "--corner" in capsys.readouterr().err


def test_an_unknown_corner_stops(capsys):
    assert trigger.main(["--corner", "nokit"]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("rising, falling, code", [(0.77, 0.46, 0), (0.46, 0.77, 1)])
def test_the_bench_prints_the_closed_form_and_fails_without_hysteresis(monkeypatch, capsys, tmp_path, rising,
                                                                        falling, code):
    devices, _ = trigger.trigger_devices(cell_of(EXTRACTED.read_text()))
    result = {"devices": devices, "beta": trigger.strengths(devices), "vth": {role: 0.45 for role in trigger.ROLES},
              "rising": rising, "falling": falling, "closed_rising": 0.85, "closed_falling": 0.43}
    monkeypatch.setattr(trigger.kit, "ngspice_setup", lambda: tmp_path)
    monkeypatch.setattr(trigger, "bench", lambda *args: result)
    assert trigger.main(["--corner", "tt", "--out", str(tmp_path)]) == code
    out = capsys.readouterr()
    assert f"dly_npvc_st_1_hysteresis_mv = {(rising - falling) * 1e3:.1f}" in out.out
    assert f"dly_npvc_st_1_rising_error_mv = {abs(rising - 0.85) * 1e3:.1f}" in out.out
    assert ("not above" in out.err) == bool(code)


# the extracted cell against the closed form; the square law misses by more than the bound at ss,
# where the middle device still conducts below its threshold when the output switches

MISSES = {
    "ss": "the square law puts both ss thresholds 84 and 88 mV from the sweep (miss:trigger_closed_form:ss)",
    "ss_m40": "the square law puts both ss -40 C thresholds 92 and 100 mV from the sweep "
              "(miss:trigger_closed_form:ss_m40)",
}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=[pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else [])
    for name in ("tt", "ss", "ss_m40")])
def test_extracted_thresholds_lie_within_70_mv_of_the_square_law(corner, tmp_path, monkeypatch):
    from yoring import kit
    from yoring.study.vn_sweep import corner_of, standalone

    monkeypatch.chdir(ROOT)
    extracted = ROOT / "build" / "extracted" / "dly_npvc_st_1.spice"
    assert extracted.is_file(), f"{extracted} is missing; make extract writes it"
    settings = corner_of(corner)
    kit_path = kit.ngspice_setup()
    environ = standalone(settings, tmp_path, extracted, kit_path)
    result = trigger.bench(environ["DIR"], kit_path, environ["HEADER"], extracted, settings.vdd)
    trigger.compare(result["rising"], result["falling"], result["closed_rising"], result["closed_falling"])


def test_each_listed_miss_has_its_row_in_the_pending_list():
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    keys = [line.split()[0] for line in pending if line.startswith("miss:trigger_closed_form:")]
    assert sorted(keys) == sorted(f"miss:trigger_closed_form:{corner}" for corner in MISSES)
