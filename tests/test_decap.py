import re
import shutil
import tomllib

import numpy as np
import pytest

from yoring.characterise import liberty, ngspice
from yoring.study import decap
from yoring.study.decap import DecapError
from yoring.study.vn_sweep import corner_of, standalone

from conftest import ROOT

CASES = ROOT / "tests/cases"
MODELS = CASES / "decap_models"

# the kit's sg13g2_decap_4 as signoff extract writes it, kept so that the test needs no build
DECAP_4 = ROOT / "tests" / "fixtures" / "decap_sg13g2_decap_4.spice"

EPSILON = 8.8541878128e-12 * 3.9
CHARGE = 1.602176634e-19


def most_error(row):
    with open(ROOT / "signoff/yoring.limits.toml", "rb") as f:
        specs = {spec["name"]: spec for spec in tomllib.load(f)["spec"]}
    return specs[row]["max"]


def hand(cell, process="tt", vdd=1.2, temp=27, models=MODELS):
    corner, devices = decap.read_models(models, process)
    return decap.hand_capacitance((CASES / f"{cell}.spice").read_text(), cell, corner, devices, vdd, temp)


# hand calculation

def test_hand_calculation_of_a_small_card_at_ss():
    total, rows = hand("decap_pair", "ss", 1.08, 26.85)

    # nmos: 3 nm of oxide, 2 phi_F = 0.83337 V at 300 K, two fingers of 0.5 um by 0.46 um
    charge = EPSILON / 3e-9 * (1.08 + 1.0 - 0.83337)
    thickness = 3e-9 + (charge / (CHARGE * 1e26) + 1e-9) / 3
    nmos = 2 * (EPSILON * 0.5e-6 * 0.46e-6 / thickness + 2 * EPSILON * 0.5e-6 * 1e-8 / 3e-9 + 2 * 0.5e-16 * 0.5)

    # pmos: 5 nm of oxide and 7.5 nm over the overlaps, NP cut to 4.5e25 by NPL, 2.01 um by 1.01 um
    charge = EPSILON / 5e-9 * (1.08 + 0.8 - 0.95242)
    thickness = 5e-9 + (charge / (CHARGE * 4.5e25) + 1e-9) / 3
    pmos = (EPSILON * 2.01e-6 * 1.01e-6 / thickness + 2 * EPSILON * 2.01e-6 * 2e-8 / 7.5e-9
            + 2 * 2e-16 * 2.03 + 1e-17 * 1.05)

    assert [row["element"] for row in rows] == ["XP", "XN", "wiring"]
    assert rows[0]["total"] == pytest.approx(pmos, rel=1e-5, abs=0)
    assert rows[1]["total"] == pytest.approx(nmos, rel=1e-5, abs=0)
    assert total == pytest.approx(pmos + nmos + 1.5e-15, rel=1e-5, abs=0)


def test_the_kit_cards_give_each_device_its_own_oxide_at_ss(pdk_root):
    models = pdk_root / "ihp-sg13g2/libs.tech/ngspice/models"
    corner, devices = decap.read_models(models, "ss")
    _, rows = decap.hand_capacitance(DECAP_4.read_text(), "sg13g2_decap_4", corner, devices, 1.08, 27)
    oxides = {row["device"]: row["oxide_nm"] for row in rows[:-1]}
    assert oxides == pytest.approx({"sg13_lv_pmos": 1.9704 * 1.04, "sg13_lv_nmos": 2.2404 * 1.04})
    assert rows[-1]["total"] == 9.8402e-16


@pytest.mark.parametrize("cell, wrong", [("decap_gate_on_vss", "XN has its gate on VSS"),
                                         ("decap_pmos_bulk_on_vss", "XP has its bulk on VSS")])
def test_a_device_out_of_the_decap_pattern_is_refused(cell, wrong):
    with pytest.raises(DecapError, match=wrong):
        hand(cell)


def test_a_card_without_its_poly_doping_is_refused(tmp_path):
    shutil.copytree(MODELS, tmp_path, dirs_exist_ok=True)
    parm = tmp_path / "sg13g2_moslv_parm.lib"
    parm.write_text(re.sub(r"npo\s*=\s*5e\+25", "", parm.read_text()))
    with pytest.raises(DecapError, match="sg13g2_lv_pmos_psp gives no NPO"):
        hand("decap_pair", models=tmp_path)


# error figure

@pytest.mark.parametrize("ratio, passes", [(1.2001, False), (0.7999, False), (1.1999, True), (0.8001, True)])
def test_error_beyond_the_limit_either_way(ratio, passes):
    limit = most_error("decap_4_capacitance")
    figures = decap.figures(ratio * 18.9e-15, 18.9e-15, 3e-10)
    assert (figures["error_pct"] <= limit) == passes
    assert figures["error_pct"] == pytest.approx(abs(figures["signed_error_pct"]))
    assert (figures["signed_error_pct"] < 0) == (ratio < 1)


def test_ac_capacitance_from_the_log():
    assert decap.ac_capacitance("charging = 1.130973e-10\n", "decap_4", "tt") == pytest.approx(18e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("log", ["leakage = 3.3e-10\n", "charging = nan\n", "charging = garbled\n",
                                 "charging = 0\n", "charging = -1.1e-10\n"])
def test_a_bad_ac_result_names_cell_and_corner(log):
    with pytest.raises(DecapError, match="decap_4 at ss_150"):
        decap.ac_capacitance(log, "decap_4", "ss_150")


def test_outside_signoff_it_stops(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "CORNER", "PROCESS", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert decap.main([]) == 1
    assert "not set" in capsys.readouterr().err


# simulation

def test_ac_capacitance_matches_the_charge_of_a_step_at_ss(tmp_path, pdk_root):
    kit = pdk_root / "ihp-sg13g2"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n.temp 27\n")
    capacitance, leakage = decap.simulate(tmp_path / "ac", kit, header, DECAP_4, "sg13g2_decap_4", 1.08, "ss")
    assert 0 < leakage < 1e-9

    # VDD steps by 10 mV about 1.08 V, and the leakage before the step is taken off the current
    deck = f"""* sg13g2_decap_4 charged by a step of VDD
.include {header}
.include cell.spice
vVDD VDD 0 pwl(0 1.075 1n 1.075 1.1n 1.085 3n 1.085)
vVSS VSS 0 0
xdut VDD VSS sg13g2_decap_4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 2p
wrdata wave.txt v(vdd) i(vvdd)
.endc
.end
"""
    waves = ngspice.run(tmp_path / "step", deck, DECAP_4, kit, "ihp-sg13g2")
    current = waves["i(vvdd)"] - waves["i(vvdd)"][0]
    charge = -np.sum(np.diff(waves["time"]) * (current[1:] + current[:-1]) / 2)
    step = waves["v(vdd)"][-1] - waves["v(vdd)"][0]
    assert step == pytest.approx(0.01)
    assert charge / step == pytest.approx(capacitance, rel=0.03, abs=0)


def test_the_area_is_the_size_of_the_macro_named_exactly():
    sizes = str(CASES / "decap_sizes.lef")
    assert decap.lef_area(["/no/such/{cell}.lef", sizes], "decap_4") == pytest.approx(1.92 * 3.78)
    assert decap.lef_area([sizes], "decap_40") == pytest.approx(19.2 * 3.78)


@pytest.mark.parametrize("cell, message", [("decap_8", "no readable SIZE"), ("decap_2", "holds MACRO decap_2")])
def test_a_garbled_or_missing_size_fails(cell, message):
    with pytest.raises(DecapError, match=message):
        decap.lef_area([str(CASES / "decap_sizes.lef")], cell)


def test_leakage_matches_the_liberty_leakage_at_ss_m40(tmp_path, pdk_root):
    # the bench's operating point against the characteriser's transient, where the current is least
    corner = corner_of("ss_m40")
    netlist = ROOT / "build" / "extracted" / "decap_4.spice"
    environ = standalone(corner, tmp_path, netlist, pdk_root / "ihp-sg13g2")
    _, leakage = decap.simulate(tmp_path / "ac", pdk_root / "ihp-sg13g2", environ["HEADER"], netlist, "decap_4",
                                corner.vdd, corner.name)
    cell = liberty.cells(liberty.read(ROOT / "lib" / "yoring_ss_1p08V_m40C.lib"))["decap_4"]
    power_pw = float(cell.attr("cell_leakage_power"))
    assert power_pw > 1
    assert leakage * corner.vdd * 1e12 == pytest.approx(power_pw, rel=0.02)
