"""Capacitance of a decoupling cell at 1 MHz against a hand calculation from the kit's model card, as a sign-off bench.

Every MOS device of the cell must be a gate capacitor between the rails, an NMOS with its gate
on VDD and drain, source and bulk on VSS, or a PMOS the other way round. The hand calculation
takes each device's oxide, geometry and gate doping from its own PSP card at the corner's
process, and adds the wiring capacitors that the netlist holds between VDD and VSS.
"""

import argparse
import ast
import csv
import math
import operator
import os
import re
import sys
from pathlib import Path

from yoring import kit
from yoring.characterise import ngspice
from yoring.characterise.corners import CornerError
from yoring.study.vn_sweep import SweepError, batch, bench_arguments, corner_of, ports, settings
from yoring.views import netlist as reader

CELLS = ["decap_4", "decap_8"]
RAILS = ("VDD", "VSS")
FREQUENCY_HZ = 1e6
STIMULUS_V = 1e-3

MOSLV_MOD = "sg13g2_moslv_mod.lib"
MOSLV_PARM = "sg13g2_moslv_parm.lib"
MOSLV_CORNERS = "cornerMOSlv.lib"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
CARD = ("type", "swgeo", "tr", "toxo", "epsroxo", "toxovo", "lov", "lap", "lvaro", "lvarl", "lvarw", "wvaro",
        "wvarl", "wvarw", "wot", "dlq", "dwq", "vfbo", "stvfbo", "nsubo", "npo", "npl", "cfrw", "cgbovl")

# physical constants
EPSILON_0 = 8.8541878128e-12
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# silicon and inversion layer, textbook values
SILICON_PERMITTIVITY = 11.7
INTRINSIC_300K = 1.0e16
BANDGAP_EV = 1.12
CENTROID_M = 1.0e-9

# PSP's reference length for its W and L scaling rules
PSP_LENGTH = 1.0e-6

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{]+)")
BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}


class DecapError(RuntimeError):
    pass


# spice text

def logical_lines(text):
    try:
        return [line for _, line in reader.lines(text)]
    except reader.NetlistError as error:
        raise DecapError(str(error)) from None


def assignments(line):
    """The name = value pairs of one logical line, names in lower case and quotes stripped."""
    return {name.lower(): value.strip("'{}").strip() for name, value in ASSIGNMENT.findall(line)}


def evaluate(expression, scope):
    """An arithmetic model-card expression, its names looked up in scope."""
    try:
        return reader.value(expression)
    except ValueError:
        pass
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise DecapError(f"can't read {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise DecapError(f"{expression!r} names {node.id}, which nothing sets")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](value(node.operand))
        raise DecapError(f"can't evaluate {expression!r}")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError):
        raise DecapError(f"{expression!r} has no finite value") from None
    if not math.isfinite(result):
        raise DecapError(f"{expression!r} has no finite value")
    return result


# model files

def model_card(text, model):
    """The parameters of .model NAME as unevaluated expressions, by lower-case name."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".model" and words[1].lower() == model.lower():
            return assignments(line)
    raise DecapError(f"the model file has no .model {model}")


def corner_parameters(text, process):
    """The .param values of the mos_PROCESS section of the corner file."""
    section = f"mos_{process}".lower()
    values = None
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            current = words[1].lower()
            if current == section:
                values = {}
        elif head == ".endl":
            current = None
        elif head == ".param" and current == section:
            for name, expression in assignments(line).items():
                values[name] = evaluate(expression, values)
    if values is None:
        raise DecapError(f"the corner file has no section {section}")
    return values


def subckt_defaults(text, name):
    """The default parameters on the .subckt line of a kit device."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return assignments(line)
    raise DecapError(f"the model file has no .subckt {name}")


def read_models(folder, process):
    """Corner parameters, device defaults and cards of the kit's low-voltage MOS models in folder."""
    folder = Path(folder)
    try:
        texts = {name: (folder / name).read_text(errors="replace") for name in (MOSLV_MOD, MOSLV_PARM, MOSLV_CORNERS)}
    except OSError as error:
        raise DecapError(f"can't read the model file {error.filename}: {error.strerror}") from None
    corner = corner_parameters(texts[MOSLV_CORNERS], process)
    devices = {device: (subckt_defaults(texts[MOSLV_MOD], device), model_card(texts[MOSLV_PARM], model))
               for device, model in MODELS.items()}
    return corner, devices


def card_values(card, model, scope):
    values = {}
    for name in CARD:
        if name not in card:
            raise DecapError(f"the model card {model} gives no {name.upper()}")
        try:
            values[name] = evaluate(card[name], scope)
        except DecapError as error:
            raise DecapError(f"{model} {name.upper()}: {error}") from None

    # the hand calculation follows PSP's physical scaling, which SWGEO = 2 replaces by binning rules
    if values["swgeo"] != 1:
        raise DecapError(f"{model} has SWGEO = {values['swgeo']:g}, and only physical scaling (1) is covered")
    if values["type"] not in (1, -1):
        raise DecapError(f"{model} has TYPE = {values['type']:g}, neither an NMOS (+1) nor a PMOS (-1)")
    return values


# netlist

def cell_elements(text, cell):
    """The element lines of .subckt CELL, split into words."""
    elements = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            elements = []
        elif elements is not None and head == ".ends":
            return elements
        elif elements is not None:
            elements.append(words)
    raise DecapError(f"the netlist has no complete .subckt {cell}")


def split_instance(words):
    """Nodes, subcircuit and parameters of an X line."""
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise DecapError(f"{words[0]} names no subcircuit")
    return words[1:first - 1], words[first - 1], assignments(" ".join(words[first:]))


def check_pattern(name, nodes, polarity):
    """Refuse a device that is not a gate capacitor between the rails."""
    if len(nodes) != 4:
        raise DecapError(f"{name} has {len(nodes)} nodes, not drain, gate, source and bulk")
    gate_rail, channel_rail = ("VDD", "VSS") if polarity > 0 else ("VSS", "VDD")
    wanted = {"drain": channel_rail, "gate": gate_rail, "source": channel_rail, "bulk": channel_rail}
    wrong = [f"{terminal} on {node}" for (terminal, rail), node in zip(wanted.items(), nodes) if node.upper() != rail]
    if wrong:
        kind = "NMOS" if polarity > 0 else "PMOS"
        raise DecapError(f"{name} has its {', '.join(wrong)}, which is no decap {kind} "
                         f"(gate on {gate_rail}, drain, source and bulk on {channel_rail})")


def wiring_capacitance(words):
    """The capacitance of a C line between VDD and VSS, or 0 for one across a single rail."""
    nets = {words[1].upper(), words[2].upper()}
    if not nets <= set(RAILS):
        raise DecapError(f"{words[0]} is on {words[1]} and {words[2]}, and only VDD and VSS are covered")
    if len(nets) == 1:
        return 0.0
    try:
        value = reader.value(words[3]) * reader.value(assignments(" ".join(words[4:])).get("m", "1"))
    except (IndexError, ValueError):
        raise DecapError(f"{words[0]} has no readable capacitance") from None
    return value


# hand calculation

def device_capacitance(card, w, l, ng, m, vdd, temp):
    """Gate capacitance in F of one decap device in strong inversion, by term.

    The gate area is the card's own, not the drawn one. PSP 103 (SWGEO = 1) charges the channel
    over W_E,cv by L_E,cv, the drawn finger less 2 WOT and 2 LAP, trimmed by DWQ and DLQ and shifted
    by the process biases WVARO and LVARO, and it models each overlap LOV apart with its own
    TOXOVO. Both overlaps are accumulated at a decap's bias, so each adds its full oxide
    capacitance, and so do the outer fringe CFRW on both sides and the gate-bulk overlap CGBOVL.

    In series with the oxide (TOXO, EPSROXO) are the depleted poly gate and the inversion
    layer's charge centroid, both from Taur and Ning, Fundamentals of Modern VLSI Devices, 2nd
    ed., on polysilicon-gate depletion and on quantum-mechanical effects in the inversion layer.
    The poly is depleted over W_p = Q/(q NP), where Q = C_ox (VDD - V_FB - 2 phi_F) is the
    inversion and bulk depletion charge, V_FB is VFBO moved by STVFBO from TR, and phi_F follows
    from NSUBO and the intrinsic density (1.0e10 cm^-3 at 300 K, scaled with T^1.5 and a 1.12 eV
    gap). The centroid is the textbook 1 nm for either carrier. PSP's own quantum correction
    (QMC) is not used. Each adds (EPSROXO / 11.7) times its depth to the oxide thickness.
    """
    width = w / ng
    shift_l = card["lvaro"] * (1 + card["lvarl"] * PSP_LENGTH / l) * (1 + card["lvarw"] * PSP_LENGTH / width)
    shift_w = card["wvaro"] * (1 + card["wvarl"] * PSP_LENGTH / l) * (1 + card["wvarw"] * PSP_LENGTH / width)
    length_e = l + shift_l - 2 * card["lap"]
    length_cv = length_e + card["dlq"]
    width_cv = width + shift_w - 2 * card["wot"] + card["dwq"]
    if min(length_e, length_cv, width_cv) <= 0:
        raise DecapError(f"W = {w:.4g} m, L = {l:.4g} m leaves no channel after the card's offsets")

    permittivity = EPSILON_0 * card["epsroxo"]
    oxide = permittivity / card["toxo"]

    # gate charge and the poly depletion it needs
    kelvin = temp + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    thermal_300k = BOLTZMANN * 300 / CHARGE
    intrinsic = INTRINSIC_300K * (kelvin / 300) ** 1.5 * math.exp(BANDGAP_EV / 2 * (1 / thermal_300k - 1 / thermal))
    fermi = thermal * math.log(card["nsubo"] / intrinsic)
    flat_band = card["vfbo"] + card["stvfbo"] * (temp - card["tr"])
    drive = vdd - flat_band - 2 * fermi
    if drive <= 0:
        raise DecapError(f"at VDD = {vdd:g} V the device is not inverted (VFB {flat_band:.3g} V, "
                         f"2 phi_F {2 * fermi:.3g} V)")
    doping = card["npo"] * max(1e-6, 1 + card["npl"] * PSP_LENGTH / length_e)
    depletion = oxide * drive / (CHARGE * doping)
    thickness = card["toxo"] + card["epsroxo"] / SILICON_PERMITTIVITY * (depletion + CENTROID_M)

    channel = permittivity * width_cv * length_cv / thickness
    overlap = 2 * permittivity * width_cv * card["lov"] / card["toxovo"]
    fringe = (2 * card["cfrw"] * (width + shift_w + card["dwq"])
              + card["cgbovl"] * (l + shift_l + card["dlq"])) / PSP_LENGTH
    count = ng * m
    return {"oxide_nm": card["toxo"] * 1e9, "poly_nm": depletion * 1e9, "effective_nm": thickness * 1e9,
            "channel": count * channel, "overlap": count * overlap, "fringe": count * fringe,
            "total": count * (channel + overlap + fringe)}


def hand_capacitance(netlist_text, cell, corner_values, devices, vdd, temp):
    """Total capacitance in F and a row for every device and the wiring."""
    rows = []
    wiring = 0.0
    for words in cell_elements(netlist_text, cell):
        name = words[0]
        letter = name[0].lower()
        if letter == "c":
            wiring += wiring_capacitance(words)
            continue
        if letter != "x":
            raise DecapError(f"{cell} holds {name}, which is neither a MOS device nor a capacitor")
        nodes, device, given = split_instance(words)
        if device.lower() not in devices:
            raise DecapError(f"{name} is a {device}, and only {' and '.join(MODELS)} are covered")
        defaults, card = devices[device.lower()]
        model = MODELS[device.lower()]
        scope = dict(corner_values)
        for parameter, text in defaults.items():
            try:
                scope[parameter] = reader.value(text)
            except ValueError:
                continue
        for parameter, text in given.items():
            try:
                scope[parameter] = reader.value(text)
            except ValueError:
                raise DecapError(f"{name} has {parameter} = {text}, which is not a number") from None
        for parameter in ("w", "l", "ng", "m", "rfmode"):
            if parameter not in scope:
                raise DecapError(f"{name} has no {parameter}")

        # the kit switches to another card when rfmode is set
        if scope["rfmode"] != 0:
            raise DecapError(f"{name} has rfmode = {scope['rfmode']:g}, whose card is not covered")

        values = card_values(card, model, scope)
        check_pattern(name, nodes, values["type"])
        if min(scope["w"], scope["l"], scope["ng"], scope["m"]) <= 0:
            raise DecapError(f"{name} has a size that is not positive")
        terms = device_capacitance(values, scope["w"], scope["l"], scope["ng"], scope["m"], vdd, temp)
        rows.append({"element": name, "device": device, "w_um": scope["w"] * 1e6, "l_um": scope["l"] * 1e6,
                     "ng": scope["ng"], "m": scope["m"], **terms})
    if not rows:
        raise DecapError(f"{cell} holds no MOS device")
    rows.append({"element": "wiring", "total": wiring})
    return sum(row["total"] for row in rows), rows


def write_terms(path, rows):
    """The hand calculation by device and term, capacitances in fF."""
    sizes = ("element", "device", "w_um", "l_um", "ng", "m", "oxide_nm", "poly_nm", "effective_nm")
    terms = ("channel", "overlap", "fringe", "total")
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(sizes + tuple(f"{term}_ff" for term in terms))
        for row in rows:
            line = [row.get(name, "") for name in sizes]
            line = [f"{value:.6g}" if isinstance(value, float) else value for value in line]
            writer.writerow(line + [f"{row[term] * 1e15:.6g}" if term in row else "" for term in terms])


# simulation

def deck(header, cell, pins, vdd):
    """An operating point for the leakage, then an AC point for the capacitance."""
    return f"""* {cell} at {FREQUENCY_HZ:g} Hz
.include {header}
.include cell.spice
vVDD VDD 0 dc {vdd} ac {STIMULUS_V:g}
vVSS VSS 0 0
xdut {' '.join(pins)} {cell}
.control
set num_threads=1
op
let leakage = -i(vvdd)
print leakage
ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
let charging = -imag(i(vvdd))
print charging
.endc
.end
"""


def reading(log, name, what, cell, corner):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise DecapError(f"{cell} at {corner}: ngspice printed no {what}")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DecapError(f"{cell} at {corner}: the {what} reads {found[-1]!r}, not a finite number")
    return value


def ac_capacitance(log, cell, corner):
    """The capacitance in F that the AC current of the VDD source shows."""
    current = reading(log, "charging", "AC current", cell, corner)
    capacitance = current / (2 * math.pi * FREQUENCY_HZ * STIMULUS_V)
    if capacitance <= 0:
        raise DecapError(f"{cell} at {corner}: the AC capacitance reads {capacitance:.4g} F, not a positive one")
    return capacitance


def simulate(folder, kit_path, header, netlist, cell, vdd, corner):
    """AC capacitance in F and leakage from VDD to VSS in A."""
    pins = ports(netlist, cell)
    if sorted(pin.upper() for pin in pins) != sorted(RAILS):
        raise DecapError(f"{cell} has ports {' '.join(pins)}, not VDD and VSS")
    folder, log, code = batch(folder, deck(header, cell, pins, vdd), netlist, kit_path)
    try:
        ngspice.check_log(log, code, folder)
    except ngspice.SimulationError as error:
        raise DecapError(f"{cell} at {corner}: {error}") from None
    return ac_capacitance(log, cell, corner), reading(log, "leakage", "leakage", cell, corner)


# figures

def error_pct(capacitance, hand):
    """Signed difference of the simulated capacitance from the hand calculation, in percent of the latter."""
    return (capacitance - hand) / hand * 100


def figures(capacitance, hand, leakage, area=None):
    error = error_pct(capacitance, hand)
    result = {"error_pct": abs(error), "signed_error_pct": error, "capacitance_ff": capacitance * 1e15,
              "hand_ff": hand * 1e15, "leakage_na": leakage * 1e9}
    if area:
        result |= {"area_um2": area, "ff_per_um2": capacitance * 1e15 / area}
    return result


def conditions(corner):
    """Process, temperature and name of the corner, from the limits or from signoff."""
    if corner:
        return corner.process, corner.temp, corner.name
    environ = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("CORNER", "PROCESS", "TEMP")}
    missing = [name for name, value in environ.items() if not value]
    if missing:
        raise DecapError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set: signoff runs this bench")
    try:
        temp = float(environ["TEMP"])
    except ValueError:
        temp = math.nan
    if not math.isfinite(temp):
        raise DecapError(f"SIGNOFF_TEMP {environ['TEMP']!r} is not a temperature")
    return environ["PROCESS"], temp, environ["CORNER"]


def lef_area(paths, cell):
    """Area in um2 from the SIZE of MACRO cell in the first of the LEF files that holds it."""
    for pattern in paths:
        path = Path(pattern.format(cell=cell))
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not macro:
            continue
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
        try:
            width, height = float(size.group(1)), float(size.group(2))
        except (AttributeError, ValueError):
            raise DecapError(f"{path} gives {cell} no readable SIZE") from None
        if not (width > 0 and height > 0):
            raise DecapError(f"{path} gives {cell} a size of {width} by {height}")
        return width * height
    raise DecapError(f"no LEF of {', '.join(paths)} holds MACRO {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.decap", description=__doc__.splitlines()[0])
    bench_arguments(parser, CELLS, "build/decap")
    parser.add_argument("--lef", action="append", default=[], metavar="PATH",
                        help="LEF file, {cell} allowed, whose SIZE gives the capacitance per area, repeatable")
    args = parser.parse_args(argv)
    cells = args.cell or CELLS
    try:
        areas = {cell: lef_area(args.lef, cell) for cell in cells} if args.lef else {}
        corner = corner_of(args.corner)
        process, temp, name = conditions(corner)
        kit_path = kit.ngspice_setup()
        corner_values, devices = read_models(kit_path / "libs.tech/ngspice/models", process)
        for cell in cells:
            header, netlist, folder, vdd = settings(cell, corner, args.netlist, args.out)
            if not (math.isfinite(vdd) and vdd > 0):
                raise DecapError(f"VDD {vdd} is not a positive voltage")
            try:
                text = Path(netlist).read_text(errors="replace")
            except OSError as error:
                raise DecapError(f"can't read the netlist {netlist}: {error.strerror}") from None
            hand, rows = hand_capacitance(text, cell, corner_values, devices, vdd, temp)
            capacitance, leakage = simulate(folder / "ac", kit_path, header, netlist, cell, vdd, name)
            write_terms(folder / f"{cell}_hand.csv", rows)
            for figure, value in figures(capacitance, hand, leakage, areas.get(cell)).items():
                print(f"{cell}_{figure} = {value:.6g}")
    except (DecapError, SweepError, kit.KitError, CornerError, OSError) as error:
        print(f"decap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
