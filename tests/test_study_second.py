import shutil
from pathlib import Path

import pytest

from yoring import characterise, netlist, plain, study
from yoring.corners import read_corner, read_limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "yoring.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

# bench against the plain deck, relative
TIMING_TOLERANCE = 0.01
# the two agree within 0.05 %; the bench stops integrating once the supply current is back within
# 1 % of leakage, which leaves out under 0.1 % of an edge here
ENERGY_TOLERANCE = 0.01

# the difference comes out 0.07 fJ under the hand sum on both edges, which the crossover current,
# changing with the edge rates, may explain; that was not simulated apart. The two edges' hand sums
# are 0.62 fJ apart, so a swapped edge or a factor of 2 still falls outside.
WIRING_TOLERANCE_PJ = 1e-4


def tt_corner():
    limits = read_limits(LIMITS)
    return read_corner(limits, "tt"), limits["kit"]


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make first"
    return path


def tools(pdk_root):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner, kit = tt_corner()
    assert (pdk_root / kit).is_dir(), f"{kit} is not installed under PDK_ROOT"
    return corner, kit, characterise.kit_dir(kit)


# bench against a plain deck

def test_bench_against_a_plain_deck(tmp_path, pdk_root):
    corner, kit, kit_path = tools(pdk_root)
    bench = study.read_bench(ROOT / study.BENCH)
    cell = "sg13g2_buf_1"
    cell_path, inverter_path = extracted(cell), extracted(bench.driver)

    result = study.study([], [cell], corner, bench, str(EXTRACTED / "{cell}.spice"), str(tmp_path / "{cell}.gds"),
                         tmp_path / "bench", kit, workers=1, log=lambda line: None)
    found = result["cells"][cell]
    assert found["sense"] == "positive_unate"

    combined = tmp_path / "plain.spice"
    combined.write_text(cell_path.read_text() + "\n" + inverter_path.read_text())
    pins = netlist.subckt(cell_path, cell).ports
    second = plain.between_inverters(tmp_path / "plain", kit_path, combined, corner, cell, pins, bench.driver,
                                     bench.ramp_ps, bench.wire_ff)

    figures = {"delay_ns": TIMING_TOLERANCE, "transition_ns": TIMING_TOLERANCE,
               "input_transition_ns": TIMING_TOLERANCE, "energy_pj": ENERGY_TOLERANCE}
    for figure, tolerance in figures.items():
        rise, fall = found["rise"][figure], found["fall"][figure]
        assert abs(rise - fall) > 2 * tolerance * max(rise, fall), f"{figure}: rise and fall are too close"
        for edge in ("rise", "fall"):
            assert second[edge][figure] == pytest.approx(found[edge][figure], rel=tolerance), (edge, figure)
    assert second["load_ff"] == pytest.approx(found["load_ff"], rel=TIMING_TOLERANCE)


# wiring capacitance by hand

def wiring_capacitors(text):
    """(name, node, node, farads) of every extracted wiring capacitor (Cw...)."""
    found = []
    for _, line in netlist.lines(text):
        words = line.split()
        if words[0].lower().startswith("cw"):
            found.append((words[0], words[1], words[2], netlist.value(words[3])))
    return found


def supply_charge(capacitors, start, end, supply="VDD", driven=("A",)):
    """Charge that the capacitors draw from the supply over one edge, in coulombs.

    start and end are the levels of every node in volts. A plate is charged from the
    supply when its node is the supply itself or ends high, unless it is driven from
    outside the cell, and its charge moves by C times the change across the capacitor.
    """
    rail = end[supply]
    charge = 0.0
    for _, first, second, farads in capacitors:
        for node, other in ((first, second), (second, first)):
            if node in driven or not (node == supply or end[node] > 0.5 * rail):
                continue
            charge += farads * ((end[node] - start[node]) - (end[other] - start[other]))
    return charge


def inverter_pair_levels(vdd, a_rises):
    low = {"A": 0.0, "mid": vdd, "X": 0.0, "VDD": vdd, "VSS": 0.0}
    high = {"A": vdd, "mid": 0.0, "X": vdd, "VDD": vdd, "VSS": 0.0}
    return (low, high) if a_rises else (high, low)


def test_supply_charge_of_two_capacitors():
    capacitors = wiring_capacitors("""* made up
.subckt pair A X VDD VSS
Cw0 A VDD 2f
Cw1 n1 X 0.5f
.ends pair
""")
    assert capacitors == [("Cw0", "A", "VDD", 2e-15), ("Cw1", "n1", "X", 0.5e-15)]
    low = {"A": 0.0, "n1": 1.2, "X": 0.0, "VDD": 1.2, "VSS": 0.0}
    high = {"A": 1.2, "n1": 0.0, "X": 1.2, "VDD": 1.2, "VSS": 0.0}

    # A rises: the VDD plate of Cw0 gives back 2f * 1.2 V = 2.4 fC, A's plate is the driver's,
    # n1 ends low, X ends high and takes 0.5f * (1.2 + 1.2) V = 1.2 fC, so -1.2 fC in all
    assert supply_charge(capacitors, low, high) == pytest.approx(-1.2e-15)

    # A falls: the VDD plate of Cw0 takes 2.4 fC, X ends low, n1 ends high and takes
    # 0.5f * (1.2 + 1.2) V = 1.2 fC, so 3.6 fC in all
    assert supply_charge(capacitors, high, low) == pytest.approx(3.6e-15)


def test_wiring_energy_of_dly_inv2_1_against_a_hand_sum(tmp_path, pdk_root):
    corner, kit, kit_path = tools(pdk_root)
    bench = study.read_bench(ROOT / study.BENCH)
    cell = "dly_inv2_1"
    cell_path, inverter_path = extracted(cell), extracted(bench.driver)
    text = cell_path.read_text()
    capacitors = wiring_capacitors(text)
    assert capacitors, f"{cell_path.relative_to(ROOT)} holds no Cw lines: run make first"
    nodes = {node for _, first, second, _ in capacitors for node in (first, second)}
    assert nodes <= {"A", "mid", "X", "VDD", "VSS"}, f"unexpected nodes {sorted(nodes)} in {cell}"

    bare = tmp_path / f"{cell}_bare.spice"
    bare.write_text("".join(line for line in text.splitlines(True) if not line.lower().startswith("cw")))

    energies = {}
    for name, path in (("wired", cell_path), ("bare", bare)):
        combined = tmp_path / name / "netlist.spice"
        ports, inverter_ports = study.combined(combined, path, cell, inverter_path, bench.driver)
        job = study.Job(corner, cell, ports, bench.driver, inverter_ports, combined, tmp_path / name / "run", {},
                        bench)
        found = study.study_cell(job, kit_path, kit)
        assert found["sense"] == "positive_unate"
        energies[name] = {edge: found[edge]["energy_pj"] for edge in ("rise", "fall")}

    hand = {}
    for edge, a_rises in (("rise", True), ("fall", False)):
        start, end = inverter_pair_levels(corner.vdd, a_rises)
        hand[edge] = supply_charge(capacitors, start, end) * corner.vdd * 1e12
    assert abs(hand["rise"] - hand["fall"]) > 2 * WIRING_TOLERANCE_PJ

    for edge in ("rise", "fall"):
        difference = energies["wired"][edge] - energies["bare"][edge]
        assert difference == pytest.approx(hand[edge], abs=WIRING_TOLERANCE_PJ), (edge, difference, hand[edge])


# the tail run of a series stack against plain decks

def plain_charges(folder, kit_path, combined, corner, cell, pins, bench, window_ns, ends_ns, max_step_ns=None):
    """Supply charge after each edge over [from, to] ns, the load's charge on the rising edge, and the leakage
    at the end of each half, from a plain deck with .meas at default options."""
    vdd, start = corner.vdd, 1.0
    ramp = bench.ramp_ps * 1e-3
    middle, stop = start + window_ns, start + 2 * window_ns
    step = f" 0 {max_step_ns}n" if max_step_ns else ""
    # with steps of microseconds the default integration rings and the default charge tolerance
    # passes over the leakage tail
    options = ".option method=gear chgtol=1e-18\n" if max_step_ns else ""
    (rise_from, rise_to), (fall_from, fall_to) = ends_ns
    body = f"""vDRV VDRV 0 {vdd}
vIN IN 0 pwl(0 {vdd} {start}n {vdd} {start + ramp}n 0 {middle}n 0 {middle + ramp}n {vdd})
xdrv A IN VDRV VSS {bench.driver}
xdut {' '.join(pins)} {cell}
vLOAD X XL 0
cwire XL 0 {bench.wire_ff}f
xload YL XL VDRV VSS {bench.driver}
{options}.tran 1p {stop}n{step}
.meas tran qr integ i(vVDD) from={start + rise_from}n to={start + rise_to}n
.meas tran qf integ i(vVDD) from={middle + fall_from}n to={middle + fall_to}n
.meas tran ql integ i(vLOAD) from={start}n to={middle}n
.meas tran ih avg i(vVDD) from={middle - 0.1 * window_ns}n to={middle}n
.meas tran il avg i(vVDD) from={stop - 0.1 * window_ns}n to={stop}n
.control
set num_threads=1
run
.endc
"""
    return plain.run(folder, kit_path, combined, corner, body, ("qr", "qf", "ql", "ih", "il"))


def test_stacked_cell_energy_through_the_tail_run_against_plain_decks(tmp_path, pdk_root):
    corner, kit, kit_path = tools(pdk_root)
    bench = study.read_bench(ROOT / study.BENCH)
    cell = "dly_m2_1"
    cell_path, inverter_path = extracted(cell), extracted(bench.driver)

    result = study.study([cell], [], corner, bench, str(EXTRACTED / "{cell}.spice"), str(ROOT / "build/gds/{cell}.gds"),
                         tmp_path / "bench", kit, workers=1, log=lambda line: None)
    found = result["cells"][cell]
    assert found.get("tail"), "dly_m2_1's supply current settled in the fine run, so the tail run was not exercised"
    settled = {edge: found[edge]["settle_ns"] for edge in ("rise", "fall")}
    assert min(settled.values()) > 1000

    # a fine deck up to 5 ns after each edge, and a coarse one from there to the bench's settle time
    combined = tmp_path / "plain.spice"
    combined.write_text(cell_path.read_text() + "\n" + inverter_path.read_text())
    pins = netlist.subckt(cell_path, cell).ports
    fine = plain_charges(tmp_path / "fine", kit_path, combined, corner, cell, pins, bench, 5.0, ((0, 5), (0, 5)))
    window = 4 * max(settled.values())
    tail = plain_charges(tmp_path / "tail", kit_path, combined, corner, cell, pins, bench, window,
                         ((5, settled["rise"]), (5, settled["fall"])), window / 2000)
    vdd = corner.vdd
    second = {"rise": vdd * (tail["ih"] * settled["rise"] * 1e-9 - fine["qr"] - tail["qr"] - fine["ql"]),
              "fall": vdd * (tail["il"] * settled["fall"] * 1e-9 - fine["qf"] - tail["qf"])}

    # the tail holds a few per cent of the rising edge's energy, so a fixed 5 ns window alone falls short
    rise, fall = found["rise"]["energy_pj"], found["fall"]["energy_pj"]
    assert abs(rise - fall) > 2 * ENERGY_TOLERANCE * max(rise, fall)
    for edge in ("rise", "fall"):
        assert second[edge] * 1e12 == pytest.approx(found[edge]["energy_pj"], rel=ENERGY_TOLERANCE), (edge, second, found[edge])
