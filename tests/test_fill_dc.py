import pytest

from yoring import kit
from yoring.study import fill_dc
from yoring.study.fill_dc import FillError
from yoring.study.vn_sweep import corner_of, settings

from conftest import ROOT

CLEAN = ROOT / "tests/cases/fill_dc_clean.spice"


def edited(tmp_path, *lines, subckt=".subckt fill_1 VDD VSS"):
    """The clean netlist with lines added to fill_1 and its .subckt line replaced."""
    text = CLEAN.read_text().replace(".subckt fill_1 VDD VSS", subckt)
    text = text.replace(".ends fill_1", "\n".join([*lines, ".ends fill_1"]))
    path = tmp_path / "fill.spice"
    path.write_text(text)
    return path


def test_clean_fill_cells_pass():
    assert fill_dc.check_netlist(CLEAN, "fill_1") == ["VDD", "VSS"]
    assert fill_dc.check_netlist(CLEAN, "fill_2") == ["VDD", "VSS"]


def test_a_capacitor_alone_between_the_rails_passes(tmp_path):
    assert fill_dc.check_netlist(edited(tmp_path, "Cextra VDD VSS 1p"), "fill_1") == ["VDD", "VSS"]


@pytest.mark.parametrize("lines, subckt, found", [
    (["X9 VSS VDD VSS VSS sg13_lv_nmos w=0.42u l=1u"], None, r"fill_1 holds 1 device: X9 \(sg13_lv_nmos\)"),
    (["Rjoin VDD VSS 1e9"], None, "fill_1 joins VDD and VSS through Rjoin"),
    (["Ljoin VDD VSS 1n"], None, "fill_1 holds 1 device: Ljoin; fill_1 joins VDD and VSS through Ljoin"),
    (["Vjoin VDD VSS 0"], None, "fill_1 holds 1 device: Vjoin; fill_1 joins VDD and VSS through Vjoin"),
    ([], ".subckt fill_1 VDD VDD", "fill_1 names VDD for two of its ports"),
    (["R1 VDD n1 1k", "R2 n1 VSS 1k"], None, "fill_1 joins VDD and VSS through R1, R2"),
    (["Cw9 VDD"], None, "can't read 'Cw9 VDD' in the .subckt of fill_1"),
])
def test_devices_joins_and_garbled_lines_fail(tmp_path, lines, subckt, found):
    netlist = edited(tmp_path, *lines, subckt=subckt or ".subckt fill_1 VDD VSS")
    with pytest.raises(FillError, match=found):
        fill_dc.check_netlist(netlist, "fill_1")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(FillError, match="no .subckt fill_4"):
        fill_dc.check_netlist(CLEAN, "fill_4")


def test_a_planted_device_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    netlist = edited(tmp_path, "X9 VSS VDD VSS VSS sg13_lv_nmos w=0.42u l=1u")
    assert fill_dc.main(["--corner", "tt", "--netlist", str(netlist), "--cell", "fill_1",
                         "--out", str(tmp_path / "out")]) == 1
    assert "fill_1 holds 1 device" in capsys.readouterr().err


@pytest.mark.parametrize("printed, shown, passes", [
    ("-2.000000e-09", "2", False), ("2.000000e-09", "2", False),
    ("-1.010000e-09", "1.01", False), ("1.010000e-09", "1.01", False),
    ("-9.900000e-10", "0.99", True), ("9.900000e-10", "0.99", True),
])
def test_the_figure_is_a_magnitude_in_na(printed, shown, passes):
    shown_here = fill_dc.figure(fill_dc.current_na(f"No. of Data Rows : 1\nleak_a = {printed}\n"))
    assert shown_here == shown
    assert (float(shown_here) <= 1) == passes


@pytest.mark.parametrize("log", ["No. of Data Rows : 1\n", "leak_a = -1.2e-0x9\n", "leak_a = nan\n", "leak_a =\n",
                                 "leak_a = 1e-21\nleak_a = 1e-21\n"])
def test_a_missing_or_garbled_current_fails(log):
    with pytest.raises(FillError, match="leak_a"):
        fill_dc.current_na(log)


def test_ngspice_at_ss_m40_on_a_clean_and_a_joined_fill(tmp_path, monkeypatch, pdk_root):
    monkeypatch.chdir(ROOT)
    corner = corner_of("ss_m40")
    joined = edited(tmp_path, "Rjoin VDD VSS 1e9")
    with pytest.raises(FillError, match="joins VDD and VSS"):
        fill_dc.check_netlist(joined, "fill_1")

    readings = {}
    for name, netlist in (("clean", CLEAN), ("joined", joined)):
        header, netlist, folder, vdd = settings("fill_1", corner, str(netlist), tmp_path / name)
        readings[name] = fill_dc.leak_na(folder / "op", kit.ngspice_setup(), header, netlist, "fill_1",
                                         ["VDD", "VSS"], vdd)
    assert abs(readings["clean"]) < 1e-6

    # 1.08 V across 1 GOhm, flowing from VDD into the cell
    assert corner.vdd == 1.08
    assert readings["joined"] == pytest.approx(1.08, rel=1e-3)
    assert fill_dc.figure(readings["joined"]) == "1.08"
