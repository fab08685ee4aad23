import numpy as np
import pytest

from yoring.study import fit, vn_sweep
from yoring.study.vn_sweep import SweepError

from conftest import ROOT


def test_points_from_vdd_down():
    tt = vn_sweep.points(1.2)
    assert tt[0] == 1.2 and tt[-1] == 0.65 and len(tt) == 23
    assert np.allclose(np.diff(tt), -0.025)
    ss = vn_sweep.points(1.08)
    assert ss[:3] == [1.08, 1.075, 1.05] and ss[-1] == 0.65


@pytest.mark.parametrize("vdd", [0.65, 0.6])
def test_no_sweep_without_room_below_vdd(vdd):
    with pytest.raises(SweepError, match="not below VDD"):
        vn_sweep.points(vdd)


# means from the fast end, VN = VDD first
@pytest.mark.parametrize("means, count", [([1, 2, 3], 0), ([3, 2, 1], 2), ([1, 3, 3], 1), ([2, 1, 3], 1)])
def test_reversals(means, count):
    assert vn_sweep.reversals(means) == count


@pytest.mark.parametrize("means", [[2, 1, 4], [4, 1, 2], [1, 4, 2]])
def test_range_in_any_order(means):
    assert vn_sweep.delay_range(means) == 4


@pytest.mark.parametrize("means", [[1.0], [1.0, float("nan")], [0.0, 1.0]])
def test_garbled_delays(means):
    with pytest.raises(SweepError):
        vn_sweep.delay_range(means)
    if len(means) < 2 or np.isnan(means).any():
        with pytest.raises(SweepError):
            vn_sweep.reversals(means)


def test_a_point_that_does_not_trigger_names_its_vn():
    log = "rise = 1.0e-10 targ= 1 trig= 0\nrise_transition = 6e-11\nfall_transition = 6e-11\n"
    with pytest.raises(SweepError, match="at VN = 0.65 V the fall delay did not trigger"):
        vn_sweep.measured(log, "VN", 0.65)


def test_the_csv_ascends_in_vn_with_both_transitions(tmp_path):
    rows = [vn_sweep.Row(1.2, 0.09, 0.1, 0.095, 0.08, 0.07), vn_sweep.Row(0.65, 0.3, 0.4, 0.35, 0.16, 0.57)]
    vn_sweep.write_csv(tmp_path / "sweep.csv", "VN", rows)
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == "vn_v,rise_ns,fall_ns,mean_ns,rise_transition_ns,fall_transition_ns"
    assert lines[1].startswith("0.65,") and lines[2].startswith("1.2,")


def test_outside_signoff_it_stops(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert vn_sweep.main([]) == 1
    assert "not set" in capsys.readouterr().err


@pytest.mark.parametrize("process, vdd", [("tt", 1.2), ("ss", 1.08)])
def test_sweep_of_the_extracted_cell_and_its_fit(tmp_path, pdk_root, process, vdd):
    netlist = ROOT / "build/extracted/dly_nvc_1.spice"
    assert netlist.is_file(), "build/extracted/dly_nvc_1.spice is missing: run make first"
    kit = pdk_root / "ihp-sg13g2"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}\n.temp 27\n")
    rows = vn_sweep.sweep(tmp_path, kit, header, netlist, "dly_nvc_1", vdd)
    vn = [row.control for row in rows]
    means = [row.mean for row in rows]
    assert vn_sweep.reversals(means) == 0

    # the range by hand from its two ends, the fastest at VDD and the slowest at 0.65 V
    assert vn_sweep.delay_range(means) == pytest.approx(means[-1] / means[0])
    assert vn[0] == vdd and vn[-1] == 0.65
    assert all(row.rise_transition > 0 and row.fall_transition > 0 for row in rows)

    vn, means = vn[::-1], means[::-1]
    result = fit.fit(vn, means)
    assert result.a > 0 and result.b < 0.65 and result.c >= 0
    assert np.all(np.diff(result.delay(vn)) < 0)
    assert result.worst_pct <= 10


def test_a_fit_of_a_cell_that_is_not_swept_is_refused(capsys):
    assert vn_sweep.main(["--cell", "dly_cs_1", "--fit", "dly_nvc_1"]) == 1
    assert "dly_nvc_1, which is not swept" in capsys.readouterr().err
