"""Switching thresholds of the Schmitt trigger in dly_npvc_st_1 against the square law, at each corner named.

The rising threshold is V+ = (VDD + Vt2 - Vt3 + r Vt1) / (1 + r) with r = sqrt(beta1 / beta3) of xsn1
and xsn3, and the falling one is V- = (r (VDD - Vt1) + Vt3 - Vt2) / (1 + r) with r = sqrt(beta1 / beta3)
of xsp1 and xsp3. Both hold where the input device and the follower carry equal square-law saturation
currents while the middle device (xsn2, xsp2) is just at its threshold and the output is still at its
rail. Each beta is m W / L, so k' cancels, and each Vt is the magnitude of the model's vth at the
device's own bias on the last sweep point before the output switches.

trig is made a port of a copy of the netlist and swept on its own, up from 0 and down from VDD, because
the restoring pair in front of it hides the hysteresis from A. The bench prints the closed form beside
each threshold and fails only where the trigger has no hysteresis; the 70 mV comparison is a test. A DC sweep holds its branch up to the
fold, where ngspice falls back on gmin or source stepping to reach the other branch.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from yoring import kit
from yoring.characterise import ngspice
from yoring.characterise.corners import CornerError
from yoring.study.vn_sweep import corner_of, standalone
from yoring.views import netlist
from yoring.views.netlist import NetlistError

CELL = "dly_npvc_st_1"
INPUT = "trig"
STEP_V = 0.001
BOUND_MV = 70.0
ROLES = ("xsp1", "xsp2", "xsp3", "xsn1", "xsn2", "xsn3")


class TriggerError(RuntimeError):
    pass


def kind(instance):
    model = instance.model.lower()
    if model not in netlist.MOSFETS:
        return None
    return "n" if model.endswith("nmos") else "p"


def one(cell, role, wanted):
    found = [instance for instance in cell.instances if wanted(instance)]
    if len(found) != 1:
        names = ", ".join(instance.name for instance in found) or "none"
        raise TriggerError(f"{cell.name}: {len(found)} devices fit {role} ({names}), not exactly one")
    return found[0]


def trigger_devices(cell, net=INPUT):
    """The six devices of the trigger by role, found by their connections alone.

    The extractor renumbers devices and may swap drain and source, so every role is the one
    device of its type whose gate and pair of channel nets fit, with the inner nodes and the
    output taken from the devices found before it.
    """
    ports = {port.lower() for port in cell.ports}
    for rail in ("vdd", "vss"):
        if rail not in ports:
            raise TriggerError(f"{cell.name} has no port {rail.upper()}")
    for instance in cell.instances:
        if kind(instance) and len(instance.nets) != 4:
            raise TriggerError(f"{cell.name}: {instance.name} has {len(instance.nets)} terminals, not 4")
    net = net.lower()

    def gate(instance):
        return instance.nets[1].lower()

    def channel(instance):
        return {instance.nets[0].lower(), instance.nets[2].lower()}

    def other(instance, known):
        rest = channel(instance) - {known}
        if len(rest) != 1:
            raise TriggerError(f"{cell.name}: {instance.name} has {known} on both sides of its channel")
        return rest.pop()

    def find(role, side, gate_net, fits):
        return one(cell, role, lambda device: kind(device) == side and gate(device) == gate_net
                   and fits(channel(device)))

    devices = {}
    inner = {}
    for side, rail in (("p", "vdd"), ("n", "vss")):
        devices[f"xs{side}1"] = find(f"xs{side}1", side, net, lambda nets: rail in nets)
        inner[side] = other(devices[f"xs{side}1"], rail)
        devices[f"xs{side}2"] = find(f"xs{side}2", side, net, lambda nets: inner[side] in nets and rail not in nets)
    output = other(devices["xsp2"], inner["p"])
    if other(devices["xsn2"], inner["n"]) != output:
        raise TriggerError(f"{cell.name}: xsp2 and xsn2 do not meet on one output "
                           f"({output}, {other(devices['xsn2'], inner['n'])})")
    devices["xsp3"] = find("xsp3", "p", output, lambda nets: nets == {inner["p"], "vss"})
    devices["xsn3"] = find("xsn3", "n", output, lambda nets: nets == {inner["n"], "vdd"})
    return {role: devices[role] for role in ROLES}, output


def port_copy(text, name=CELL, net=INPUT, origin="netlist"):
    """The netlist text with net added to the ports of .subckt name, and the new port list."""
    cells = {key.lower(): cell for key, cell in netlist.parse(text, origin).items()}
    cell = cells.get(name.lower())
    if cell is None:
        raise TriggerError(f"{origin} has no .subckt {name}")
    if net.lower() in (port.lower() for port in cell.ports):
        raise TriggerError(f"{origin}: {net} is a port of {name} already")
    if not any(net.lower() == each.lower() for instance in cell.instances for each in instance.nets):
        raise TriggerError(f"{origin}: no device of {name} is on a net {net}")

    lines = text.splitlines()
    start = next(number for number, words in enumerate(line.split() for line in lines)
                 if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower())
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    if any("=" in line or "params:" in line.lower() for line in lines[start:end]):
        raise TriggerError(f"{origin}: .subckt {name} has parameters, so a port can't be appended")
    lines.insert(end, f"+ {net}")
    return "\n".join(lines) + "\n", cell.ports + [net]


def vth_vector(instance):
    """ngspice's name of the vth of the PSP device inside a kit MOSFET instance of xdut."""
    return f"@n.xdut.{instance.name}.n{instance.model}[vth]".lower()


def deck(header, ports, output, devices, vdd, start, stop):
    bias = {"a": "0", "vn": f"{vdd}", "vp": "0", "vdd": f"{vdd}", "vss": "0"}
    sources = []
    for port in ports:
        key = port.lower()
        if key in bias:
            sources.append(f"v{port} {port} 0 {bias[key]}")
        elif key not in ("x", INPUT):
            raise TriggerError(f"{CELL} has a port {port} that the bench does not drive")
    sources = "\n".join(sources)
    step = STEP_V if stop > start else -STEP_V
    vectors = " ".join(vth_vector(instance) for instance in devices.values())
    names = " ".join(f"vth_{role}" for role in devices)
    lets = "\n".join(f"let vth_{role} = {vth_vector(instance)}" for role, instance in devices.items())
    return f"""* {CELL} trigger, {INPUT} swept from {start:g} V to {stop:g} V
.include {header}
.include cell.spice
{sources}
v{INPUT} {INPUT} 0 {start}
xdut {" ".join(ports)} {CELL}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.{output}) {vectors}
dc v{INPUT} {start} {stop} {step}
{lets}
wrdata wave.txt v(xdut.{output}) {names}
.endc
.end
"""


def sweep_columns(waves, output, roles=ROLES):
    """Input, output and the vth of every role from the waves of one sweep."""
    needed = ["v-sweep", f"v(xdut.{output})".lower()] + [f"vth_{role}" for role in roles]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise TriggerError(f"the sweep wrote no {', '.join(missing)}")
    if len(waves["v-sweep"]) < 3:
        raise TriggerError(f"the sweep has {len(waves['v-sweep'])} points, too few to find a threshold")
    return (waves["v-sweep"], waves[needed[1]], {role: abs(waves[f"vth_{role}"]) for role in roles})


def crossing(level, output, vdd, output_falls):
    """Input level at which the output crosses VDD / 2, and the index of the last point before it.

    The output must start on the far side, cross exactly once and end on the near side, because
    any other sweep is a lost branch or an unfinished one.
    """
    level = np.asarray(level, dtype=float)
    output = np.asarray(output, dtype=float)
    if level.size != output.size or level.size < 3 or not np.all(np.isfinite(output)):
        raise TriggerError("a sweep needs matching finite input and output points")
    above = output > vdd / 2
    if above[0] != output_falls or above[-1] == output_falls:
        edge = "fall" if output_falls else "rise"
        raise TriggerError(f"the output does not {edge} through VDD/2 across the sweep "
                           f"({output[0]:.4g} V to {output[-1]:.4g} V)")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise TriggerError(f"the output crosses VDD/2 {changes.size} times on one sweep")
    index = int(changes[0])
    share = (vdd / 2 - output[index]) / (output[index + 1] - output[index])
    return float(level[index] + share * (level[index + 1] - level[index])), index


def strengths(devices):
    """m W / L of each role."""
    beta = {}
    for role, instance in devices.items():
        try:
            width = netlist.value(instance.params["w"])
            length = netlist.value(instance.params["l"])
        except KeyError as missing:
            raise TriggerError(f"{instance.name} ({role}) has no {missing.args[0]}") from None
        count = netlist.value(instance.params.get("m", "1"))
        if not (width > 0 and length > 0 and count > 0):
            raise TriggerError(f"{instance.name} ({role}) has w={width}, l={length}, m={count}")
        beta[role] = count * width / length
    return beta


def closed_form(vdd, beta, vth):
    """Rising and falling thresholds in V by the square law, from beta and |vth| by role."""
    for role in ROLES:
        if role not in beta or role not in vth:
            raise TriggerError(f"no beta or vth for {role}")
        if not (math.isfinite(vth[role]) and math.isfinite(beta[role]) and beta[role] > 0):
            raise TriggerError(f"{role} has beta {beta[role]} and vth {vth[role]}")
    ratio = math.sqrt(beta["xsn1"] / beta["xsn3"])
    rising = (vdd + vth["xsn2"] - vth["xsn3"] + ratio * vth["xsn1"]) / (1 + ratio)
    ratio = math.sqrt(beta["xsp1"] / beta["xsp3"])
    falling = (ratio * (vdd - vth["xsp1"]) + vth["xsp3"] - vth["xsp2"]) / (1 + ratio)
    return rising, falling


def ordered(rising, falling):
    """Raises unless the rising threshold lies above the falling one, as a working trigger's does."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (rising, falling)):
        raise TriggerError(f"thresholds must be finite numbers, not {rising, falling}")
    if not rising > falling:
        raise TriggerError(f"the rising threshold {rising:.4f} V is not above the falling one {falling:.4f} V")


def compare(rising, falling, closed_rising, closed_falling, bound_mv=BOUND_MV):
    """Errors of the two thresholds against the closed form in mV, raising when either is past the bound."""
    values = (rising, falling, closed_rising, closed_falling)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TriggerError(f"thresholds must be finite numbers, not {values}")
    ordered(rising, falling)
    errors = (abs(rising - closed_rising) * 1e3, abs(falling - closed_falling) * 1e3)
    far = [f"{edge} {measured:.4f} V against {closed:.4f} V" for edge, measured, closed, error in
           zip(("rising", "falling"), (rising, falling), (closed_rising, closed_falling), errors)
           if error > bound_mv]
    if far:
        raise TriggerError(f"more than {bound_mv:g} mV off the closed form: {', '.join(far)}")
    return errors


def bench(folder, kit_path, header, source, vdd):
    """Both sweeps of the netlist at source, and the thresholds, vth and closed form that they give."""
    folder = Path(folder)
    source = Path(source)
    if not source.is_file():
        raise TriggerError(f"netlist {source} does not exist")
    text = source.read_text(errors="replace")
    copy, ports = port_copy(text, origin=str(source))
    cells = {key.lower(): cell for key, cell in netlist.parse(copy, str(source)).items()}
    devices, output = trigger_devices(cells[CELL.lower()])
    folder.mkdir(parents=True, exist_ok=True)
    copied = folder / f"{CELL}_{INPUT}.spice"
    copied.write_text(copy)

    result = {"devices": devices, "beta": strengths(devices), "vth": {}}
    sweeps = (("rising", 0.0, vdd, True, ("xsn1", "xsn2", "xsn3")),
              ("falling", vdd, 0.0, False, ("xsp1", "xsp2", "xsp3")))
    for name, start, stop, output_falls, roles in sweeps:
        waves = ngspice.run(folder / name, deck(header, ports, output, devices, vdd, start, stop),
                            copied, kit_path, kit_path.name)
        level, response, vth = sweep_columns(waves, output)
        result[name], index = crossing(level, response, vdd, output_falls)
        result["vth"].update({role: float(vth[role][index]) for role in roles})
    result["closed_rising"], result["closed_falling"] = closed_form(vdd, result["beta"], result["vth"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.trigger", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", required=True, help="corner of the limits, repeatable")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--out", default="build/trigger")
    args = parser.parse_args(argv)
    try:
        kit_path = kit.ngspice_setup()
        for name in args.corner:
            corner = corner_of(name)
            environ = standalone(corner, args.out, args.netlist, kit_path)
            result = bench(environ["DIR"], kit_path, environ["HEADER"], environ["NETLIST"], corner.vdd)

            print(f"# {name}")
            for role in ROLES:
                instance = result["devices"][role]
                print(f"# {role} ({instance.name}): vth {result['vth'][role]:.4f} V, m W/L {result['beta'][role]:.4g}")
            print(f"{CELL}_rising_v = {result['rising']:.4f}")
            print(f"{CELL}_falling_v = {result['falling']:.4f}")
            print(f"{CELL}_hysteresis_mv = {(result['rising'] - result['falling']) * 1e3:.1f}")
            print(f"{CELL}_closed_rising_v = {result['closed_rising']:.4f}")
            print(f"{CELL}_closed_falling_v = {result['closed_falling']:.4f}")
            print(f"{CELL}_rising_error_mv = {abs(result['rising'] - result['closed_rising']) * 1e3:.1f}")
            print(f"{CELL}_falling_error_mv = {abs(result['falling'] - result['closed_falling']) * 1e3:.1f}")
            ordered(result["rising"], result["falling"])
    except (TriggerError, NetlistError, ngspice.SimulationError, kit.KitError, CornerError, OSError) as error:
        print(f"trigger: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
