"""A plain ngspice deck with .meas around one cell, apart from the characteriser's own decks and measures.

It serves as the second simulation that a characterised figure is held against.
"""

import re
import subprocess

from yoring.characterise.ngspice import SimulationError, prepare

WINDOW_NS = 5.0
RUN = """.control
set num_threads=1
run
.endc
"""


def run(folder, kit_path, netlist, corner, body, names):
    """Figures printed as NAME = VALUE by a deck of body around the netlist, at default options."""
    deck = f"""* plain deck
.lib cornerMOSlv.lib mos_{corner.process}
.include cell.spice
.temp {corner.temp}
vVDD VDD 0 {corner.vdd}
vVSS VSS 0 0
{body}.end
"""
    folder, environ = prepare(folder, deck, netlist, kit_path)
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environ)
    if process.returncode != 0:
        raise SimulationError(f"plain deck in {folder}: exit code {process.returncode}")
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", process.stdout, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"plain deck in {folder} printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def edge_measures(vdd, levels, start, middle, stop):
    """.meas lines for both edges of A to X: delays at 50 %, X's slew between levels (fractions of VDD),
    and the VDD charge of each window with the mean current over its last nanosecond."""
    half, low, high = 0.5 * vdd, levels[0] * vdd, levels[1] * vdd
    return f""".meas tran tr trig v(a) val={half} rise=1 targ v(x) val={half} rise=1
.meas tran tf trig v(a) val={half} fall=1 targ v(x) val={half} fall=1
.meas tran sr trig v(x) val={low} rise=1 targ v(x) val={high} rise=1
.meas tran sf trig v(x) val={high} fall=1 targ v(x) val={low} fall=1
.meas tran qr integ i(vVDD) from={start}n to={middle}n
.meas tran qf integ i(vVDD) from={middle}n to={stop}n
.meas tran ih avg i(vVDD) from={middle - 1}n to={middle}n
.meas tran il avg i(vVDD) from={stop - 1}n to={stop}n
"""


EDGE_NAMES = ("tr", "tf", "sr", "sf", "qr", "qf", "ih", "il")


def energies(found, vdd, window_ns, rising_load_charge):
    """Energy of each edge in joules: VDD charge less leakage over its window, times VDD, less the load's
    charge times VDD where X rose."""
    window = window_ns * 1e-9
    rise = vdd * (-found["qr"] + found["ih"] * window) - rising_load_charge * vdd
    fall = vdd * (-found["qf"] + found["il"] * window)
    return rise, fall


def point(folder, kit_path, netlist, corner, cell, pins, slew_ns, load_pf):
    """Delays, slews and energies of a non-inverting cell at one input slew and load.

    pins is the cell's port list in order; the input is A and the output X. Energy is
    the supply charge less leakage over each 5 ns half, times VDD, less C*VDD^2 where X rose.
    """
    vdd = corner.vdd
    ramp = slew_ns / 0.6
    start, middle, stop = 1.0, 1.0 + WINDOW_NS, 1.0 + 2 * WINDOW_NS
    body = f"""vA A 0 pwl(0 0 {start}n 0 {start + ramp}n {vdd} {middle}n {vdd} {middle + ramp}n 0)
cX X 0 {load_pf}p
xdut {' '.join(pins)} {cell}
.tran 1p {stop}n
{edge_measures(vdd, (0.2, 0.8), start, middle, stop)}{RUN}"""
    found = run(folder, kit_path, netlist, corner, body, EDGE_NAMES)
    rise, fall = energies(found, vdd, WINDOW_NS, load_pf * 1e-12 * vdd)
    return {"cell_rise": found["tr"] * 1e9, "cell_fall": found["tf"] * 1e9, "rise_transition": found["sr"] * 1e9,
            "fall_transition": found["sf"] * 1e9, "rise_power": rise * 1e12, "fall_power": fall * 1e12}


def between_inverters(folder, kit_path, netlist, corner, cell, pins, inverter, ramp_ps, wire_ff):
    """Figures of a non-inverting cell between two kit inverters, by output edge.

    netlist holds the cell and the inverter (ports Y A VDD VSS). The driver and the load
    inverter run from their own supply VDRV. The driver's input ramps down at 1 ns, so A
    and X rise, and back up 5 ns later. Energy is the VDD charge less leakage over each
    5 ns half, times VDD, less the charge into the load times VDD where X rose.
    """
    vdd = corner.vdd
    ramp = ramp_ps * 1e-3
    start, middle, stop = 1.0, 1.0 + WINDOW_NS, 1.0 + 2 * WINDOW_NS
    low, high = 0.1 * vdd, 0.9 * vdd
    body = f"""vDRV VDRV 0 {vdd}
vIN IN 0 pwl(0 {vdd} {start}n {vdd} {start + ramp}n 0 {middle}n 0 {middle + ramp}n {vdd})
xdrv A IN VDRV VSS {inverter}
xdut {' '.join(pins)} {cell}
vLOAD X XL 0
cwire XL 0 {wire_ff}f
xload YL XL VDRV VSS {inverter}
.tran 1p {stop}n
{edge_measures(vdd, (0.1, 0.9), start, middle, stop)}.meas tran ar trig v(a) val={low} rise=1 targ v(a) val={high} rise=1
.meas tran af trig v(a) val={high} fall=1 targ v(a) val={low} fall=1
.meas tran ql integ i(vLOAD) from={start}n to={middle}n
{RUN}"""
    found = run(folder, kit_path, netlist, corner, body, EDGE_NAMES + ("ar", "af", "ql"))
    rise, fall = energies(found, vdd, WINDOW_NS, found["ql"])
    return {"rise": {"delay_ns": found["tr"] * 1e9, "transition_ns": found["sr"] * 1e9,
                     "input_transition_ns": found["ar"] * 1e9, "energy_pj": rise * 1e12},
            "fall": {"delay_ns": found["tf"] * 1e9, "transition_ns": found["sf"] * 1e9,
                     "input_transition_ns": found["af"] * 1e9, "energy_pj": fall * 1e12},
            "load_ff": found["ql"] / vdd * 1e15}


def copy_nodes(cell, pins, names, bias=()):
    """Nodes of a second copy of the cell: A, X and VDD renamed by names, VSS and the bias pins shared."""
    unknown = [pin for pin in pins if pin not in ("A", "X", "VDD", "VSS") and pin not in bias]
    if unknown:
        raise SimulationError(f"{cell}: the plain deck drives no {', '.join(unknown)}")
    return " ".join(names.get(pin, pin) for pin in pins)


def settled_circuit(cell, pins, corner, direction, slew_ns, load_pf, start, bias):
    """A ramp on A from its settled level at start ns, a load on X, and a second copy of the cell on supply
    VDDH with A held at the level that the edge ends at."""
    vdd = corner.vdd
    first, last = (0, vdd) if direction == "rise" else (vdd, 0)
    held = copy_nodes(cell, pins, {"A": "AH", "X": "XH", "VDD": "VDDH"}, bias)
    sources = "".join(f"v{pin} {pin} 0 {share * vdd}\n" for pin, share in bias.items())
    return f"""vA A 0 pwl(0 {first} {start}n {first} {start + slew_ns / 0.6}n {last})
{sources}cX X 0 {load_pf}p
xdut {' '.join(pins)} {cell}
vVDDH VDDH 0 {vdd}
vAH AH 0 {last}
xheld {held} {cell}
"""


def settled_edge(folder, kit_path, netlist, corner, cell, pins, direction, slew_ns, load_pf, bias=None):
    """Delay and energy of one edge of A to X from the DC operating point, at one input slew and load.

    A second copy of the cell, on its own supply, holds A at the level that the edge ends
    at, and its mean supply current is the leakage. Energy is the VDD charge less that
    leakage over the WINDOW_NS after the edge starts, times VDD, less C*VDD^2 where X rises.
    bias holds other pins at a share of VDD.
    """
    vdd = corner.vdd
    start, stop = 1.0, 1.0 + WINDOW_NS
    body = f"""{settled_circuit(cell, pins, corner, direction, slew_ns, load_pf, start, bias or {})}.tran 1p {stop}n
.meas tran d trig v(a) val={0.5 * vdd} {direction}=1 targ v(x) val={0.5 * vdd} {direction}=1
.meas tran q integ i(vVDD) from={start}n to={stop}n
.meas tran leak avg i(vVDDH) from={start}n to={stop}n
{RUN}"""
    found = run(folder, kit_path, netlist, corner, body, ("d", "q", "leak"))
    energy = vdd * (-found["q"] + found["leak"] * WINDOW_NS * 1e-9)
    if direction == "rise":
        energy -= load_pf * 1e-12 * vdd * vdd
    return {"delay_ns": found["d"] * 1e9, "energy_pj": energy * 1e12}


def held_between_inverters(folder, kit_path, netlist, corner, cell, pins, inverter, ramp_ps, wire_ff, hold_ns):
    """Delay and energy of each edge of a non-inverting cell between two kit inverters, hold_ns after the
    edge before.

    A starts high and settled, then falls, rises and falls again hold_ns apart; the rise
    and the second fall are measured. Two more copies of the cell, on supplies of their
    own, hold A high and low, and their mean supply currents are the leakage. Energy is
    the VDD charge less leakage from an edge to the next (the second fall: over WINDOW_NS),
    times VDD, less the charge into the load times VDD where X rose.
    """
    vdd = corner.vdd
    ramp = ramp_ps * 1e-3
    first, rise, fall = 1.0, 1.0 + hold_ns, 1.0 + 2 * hold_ns
    stop = fall + WINDOW_NS
    high = copy_nodes(cell, pins, {"A": "AH", "X": "XH", "VDD": "VDDH"})
    low = copy_nodes(cell, pins, {"A": "AL", "X": "XL0", "VDD": "VDDL"})
    body = f"""vDRV VDRV 0 {vdd}
vIN IN 0 pwl(0 0 {first}n 0 {first + ramp}n {vdd} {rise}n {vdd} {rise + ramp}n 0 {fall}n 0 {fall + ramp}n {vdd})
xdrv A IN VDRV VSS {inverter}
xdut {' '.join(pins)} {cell}
vLOAD X XL 0
cwire XL 0 {wire_ff}f
xload YL XL VDRV VSS {inverter}
vVDDH VDDH 0 {vdd}
vAH AH 0 {vdd}
xhigh {high} {cell}
vVDDL VDDL 0 {vdd}
vAL AL 0 0
xlow {low} {cell}
.tran 1p {stop}n
.meas tran tr trig v(a) val={0.5 * vdd} rise=1 targ v(x) val={0.5 * vdd} rise=1
.meas tran tf trig v(a) val={0.5 * vdd} fall=2 targ v(x) val={0.5 * vdd} fall=2
.meas tran qr integ i(vVDD) from={rise}n to={fall}n
.meas tran qf integ i(vVDD) from={fall}n to={stop}n
.meas tran ql integ i(vLOAD) from={rise}n to={fall}n
.meas tran ih avg i(vVDDH) from={first}n to={stop}n
.meas tran il avg i(vVDDL) from={first}n to={stop}n
{RUN}"""
    found = run(folder, kit_path, netlist, corner, body, ("tr", "tf", "qr", "qf", "ql", "ih", "il"))
    rise_energy = vdd * (-found["qr"] + found["ih"] * hold_ns * 1e-9) - found["ql"] * vdd
    fall_energy = vdd * (-found["qf"] + found["il"] * WINDOW_NS * 1e-9)
    return {"rise": {"delay_ns": found["tr"] * 1e9, "energy_pj": rise_energy * 1e12},
            "fall": {"delay_ns": found["tf"] * 1e9, "energy_pj": fall_energy * 1e12}}


def left_out(folder, kit_path, netlist, corner, cell, pins, direction, slew_ns, load_pf, window_end_ns, stop_ns,
             bias=None):
    """Charge that an edge's energy window leaves out: from window_end_ns after the edge starts until the
    supply current is back within 1 % of leakage, from one long run of the edge from its operating point.

    The leakage is the mean supply current of a second copy of the cell that holds A at
    the level the edge ends at. Returns, in coulombs and seconds, the charge beyond
    leakage inside the window (window_c) and after it (left_c), and the time from the
    edge's start to the current's return (settle_s). bias holds other pins at a share of VDD.
    """
    start = 1.0
    # steps of up to a thousandth of the run follow the leakage tail; the default charge tolerance
    # of 10 fC would pass over it
    body = f"""{settled_circuit(cell, pins, corner, direction, slew_ns, load_pf, start, bias or {})}.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
tran 1p {stop_ns}n 0 {stop_ns / 1000}n
meas tran leak avg i(vvddh) from={start}n to={stop_ns}n
let excess = leak - i(vvdd)
let deviation = abs(excess)
let bound = 0.01 * abs(leak)
meas tran back when deviation=$&bound cross=LAST
meas tran window_c integ excess from={start}n to={start + window_end_ns}n
meas tran left_c integ excess from={start + window_end_ns}n to=$&back
let settle_s = back - {start}e-9
print settle_s
.endc
"""
    found = run(folder, kit_path, netlist, corner, body, ("leak", "back", "window_c", "left_c", "settle_s"))
    if found["back"] >= stop_ns * 1e-9 * 0.999:
        raise SimulationError(f"{cell} {direction} at {corner.name}: the current is not back within 1 % of leakage "
                              f"by {stop_ns:g} ns")
    return {"window_c": found["window_c"], "left_c": found["left_c"], "settle_s": found["settle_s"]}
