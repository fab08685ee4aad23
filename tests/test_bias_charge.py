import concurrent.futures
from pathlib import Path

import numpy as np
import pytest

from yoring.characterise import characterise as ch
from yoring.characterise import decks, liberty, measure, ngspice, plain
from yoring.characterise.corners import DEFAULT_FILES, Corner, merge_limits, read_corner, read_limits
from yoring.study import bias_charge as bc
from yoring.study.bias_charge import BiasChargeError

ROOT = Path(__file__).resolve().parents[1]
VERILOG = str(ROOT / "cells" / "{cell}" / "{cell}.v")
KIT = "ihp-sg13g2"
TT = Corner("tt", "tt", 1.2, 27)
PORTS = ["A", "X", "VN", "VDD", "VSS"]


def job(tmp_path, folder):
    return ch.Job(TT, "dly_cs_1", PORTS, tmp_path / "dly_cs_1.spice", tmp_path / folder, {"VN": 1.0})


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")
    return ngspice.read_wrdata(path)


# synthetic record

# a 2 fC bump on the rise and a -1 fC bump on the fall, inside a window that closes at 1.1 ns, over
# held currents that differ by 1.5 uA between the states; a second bump after the window must not count
TIMES_NS = np.array([0.0, 0.1, 0.3, 0.5, 0.8, 1.1, 1.3, 1.5, 2.0])
HELD = {0: {"VN": 0.5e-6}, 1: {"VN": 2e-6}}


@pytest.mark.parametrize("direction, after, peak, vdd_energy_pj, charge_fc, share_pct", [
    ("rise", 2e-6, 10e-6, 0.012, 2.0, 20.0),
    ("fall", 0.5e-6, -5e-6, 0.006, -1.0, -20.0),
])
def test_charge_and_share_of_a_synthetic_record(direction, after, peak, vdd_energy_pj, charge_fc, share_pct):
    bump = np.interp(TIMES_NS, [0.1, 0.3, 0.5], [0, peak, 0], left=0, right=0)
    late = np.interp(TIMES_NS, [1.1, 1.3, 1.5], [0, peak, 0], left=0, right=0)
    delivered = after + bump + late
    waves = {"time": TIMES_NS * 1e-9, "i(vvn)": -delivered}
    found = {"output_edge": direction, "energy_pj": vdd_energy_pj, "settle_ns": 1.0}

    (row,) = bc.edge_rows("dly_a", "X", 1.2, direction, found, waves, 0.1e-9, HELD, {"VN": 1.0}, "here")
    assert row["charge_fc"] == pytest.approx(charge_fc, rel=1e-9)
    assert row["energy_fj"] == pytest.approx(1.2 * charge_fc, rel=1e-9)
    assert row["vdd_energy_fj"] == pytest.approx(1e3 * vdd_energy_pj)
    assert row["share_pct"] == pytest.approx(share_pct, rel=1e-9)
    assert (row["output_edge"], row["window_ns"], row["level_v"]) == (direction, 1.0, 1.2)


# garbled or missing input

def test_an_edge_record_without_the_bias_column_is_refused(tmp_path, monkeypatch):
    def edge_point(job, pin_in, pin_out, sense, direction, slew_ns, load_pf, leak, kit_path, kit):
        deck, _ = decks.edge(job.cell, job.ports, job.corner, pin_in, pin_out, slew_ns, load_pf, 4.0, direction,
                             job.bias)
        job.folder.mkdir(parents=True)
        (job.folder / "deck.sp").write_text(deck)
        write_record(job.folder / "wave.txt", {"time": [0, 1e-9, 4.1e-9], "i(vVDD)": [0, -1e-6, 0]})
        return {"output_edge": direction, "energy_pj": 0.006, "settle_ns": 1.0, "window_ns": 4.0}

    monkeypatch.setattr(ch, "edge_point", edge_point)
    with pytest.raises(BiasChargeError, match=r"dly_cs_1 at tt, A fall .*holds no i\(vvn\)"):
        bc.edge(job(tmp_path, "fall"), "A", "X", "positive_unate", "fall", 0.2, 0.018, {}, HELD, Path("kit"), KIT)


def test_a_leakage_record_without_the_bias_column_is_refused(tmp_path, monkeypatch):
    def run(folder, deck, netlist, kit_path, kit):
        folder.mkdir(parents=True)
        return write_record(folder / "wave.txt", {"time": [0, 5e-9], "i(vVDD)": [-1e-11, -1e-11], "i(vA)": [0, 0],
                                                  "v(X)": [1.2, 1.2]})

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(BiasChargeError, match=r"dly_cs_1 at tt, A rise, state after the edge .*'i\(vvn\)'"):
        bc.leak_state(job(tmp_path, "leak_A1"), "A", 1, Path("kit"), KIT)


def test_a_window_that_never_closes_names_the_edge(tmp_path, monkeypatch):
    tries = []

    def measure_edge(*args):
        tries.append(args)
        raise measure.MeasureError("VDD current: does not fall within 0.10% of its peak")

    monkeypatch.setattr(ngspice, "run", lambda *args: {})
    monkeypatch.setattr(ch, "measure_edge", measure_edge)
    with pytest.raises(BiasChargeError, match=r"dly_cs_1 at tt, A rise, slew 0.2 ns, load 0.018 pF .*does not fall"):
        bc.edge(job(tmp_path, "rise"), "A", "X", "positive_unate", "rise", 0.2, 0.018, {}, HELD, Path("kit"), KIT)
    assert len(tries) == ch.SETTLE_TRIES


def test_a_cell_without_a_bias_pin_is_refused(tmp_path, capsys):
    assert bc.main(["--work", str(tmp_path), "dly_inv2_1"]) == 1
    assert "dly_inv2_1 at tt, rise and fall: dly_inv2_1 has no bias pin" in capsys.readouterr().err
    assert not (tmp_path / "tt.txt").exists()


def test_a_missing_netlist_is_refused(tmp_path, capsys):
    assert bc.main(["--work", str(tmp_path), "--netlist", str(tmp_path / "{cell}.spice"), "dly_cs_1"]) == 1
    err = capsys.readouterr().err
    assert "dly_cs_1 at tt, rise and fall: netlist" in err and "does not exist" in err
    assert not (tmp_path / "tt.txt").exists()


@pytest.mark.parametrize("scale, ok", [(1.0, True), (1 + 2e-5, False)])
def test_vdd_energy_against_the_liberty_figure(scale, ok):
    path = ROOT / "lib" / f"{TT.library}.lib"
    found = bc.read_liberty(path)
    power = found["dly_cs_1"].one("pin", "X").one("internal_power").one("fall_power")
    written = 1e3 * power.table()[2][3, 3]
    row = {"cell": "dly_cs_1", "output": "X", "output_edge": "fall", "vdd_energy_fj": scale * written}
    if ok:
        bc.check_liberty([row], found, path, TT, 0.2, 0.018)
    else:
        with pytest.raises(BiasChargeError, match="dly_cs_1 at tt, X fall: VDD energy"):
            bc.check_liberty([row], found, path, TT, 0.2, 0.018)


# second simulation

# the module's VN energy against a plain deck's VDD energy with VN joined to VDD less that with VN on
# its own source. The plain deck integrates over 5 ns and the module up to where the window closes,
# so the slow tail of the VN current of dly_cs_1 leaves them 5.4 % apart on its falling edge.
BIAS_TOLERANCE = 0.08


@pytest.mark.parametrize("cell", ["dly_cs_1", "dly_nvc_1"])
def test_bias_energy_against_vn_joined_to_vdd_at_the_cold_slow_corner(tmp_path, pdk_root, cell):
    extracted = ROOT / f"build/extracted/{cell}.spice"
    assert extracted.is_file(), f"build/extracted/{cell}.spice is missing: run make first"
    corner = read_corner(merge_limits([read_limits(ROOT / path) for path in DEFAULT_FILES]), "ss_m40")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, -40)
    pins = ch.subckt_ports(extracted, cell)
    joined = ["VDD" if pin == "VN" else pin for pin in pins]
    plans = bc.plan_cells([cell], corner, {cell: {"VN": 1.0}}, str(extracted), VERILOG)

    def settled(direction, name, ports, bias):
        return plain.settled_edge(tmp_path / direction / name, pdk_root / KIT, extracted, corner, cell, ports,
                                  direction, bc.SLEW_NS, bc.LOAD_PF, bias)["energy_pj"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        module = pool.submit(bc.bias_charge, plans, corner, bc.SLEW_NS, bc.LOAD_PF, tmp_path / "module", KIT, 4)
        runs = {(direction, name): pool.submit(settled, direction, name, ports, bias)
                for direction in ("rise", "fall")
                for name, ports, bias in (("own", pins, {"VN": 1.0}), ("joined", joined, None))}
        rows = {row["input_edge"]: row for row in module.result()}
        energies = {key: future.result() for key, future in runs.items()}

    for direction, row in rows.items():
        difference_fj = 1e3 * (energies[(direction, "joined")] - energies[(direction, "own")])
        assert row["energy_fj"] == pytest.approx(difference_fj, rel=BIAS_TOLERANCE), (direction, row, difference_fj)

    # an exchanged edge must fall outside the tolerance
    rise, fall = rows["rise"]["energy_fj"], rows["fall"]["energy_fj"]
    assert abs(rise - fall) > 2 * BIAS_TOLERANCE * max(abs(rise), abs(fall))
