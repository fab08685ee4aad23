"""Current from VDD to VSS through the fill cells, as a sign-off bench.

The kit's extraction and models carry no NWell-to-substrate junction, so a clean fill cell
draws only the solver's floor. A cell whose netlist holds a device or joins its rails fails
before it is simulated.
"""

import argparse
import math
import re
import sys
from collections import deque
from pathlib import Path

from yoring import kit
from yoring.characterise import ngspice
from yoring.characterise.corners import CornerError
from yoring.study.vn_sweep import SweepError, batch, bench_arguments, corner_of, settings
from yoring.views import netlist as reader

CELLS = ["fill_1", "fill_2"]
RAILS = ("VDD", "VSS")
GROUND = ("0", "gnd")
# elements that conduct between their first two nodes
CONDUCTING = "rlveh"
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*|\{[^{}]*\}|'[^']*'", re.I)
MODEL = re.compile(r"[a-z_]\w*", re.I)
NOTE = "note: the figures exclude the NWell-to-substrate junction, which the kit's extraction and models do not carry"


class FillError(RuntimeError):
    pass


def cards(text):
    """Logical lines with the number of their first line, and no spaces around '='."""
    try:
        joined = reader.lines(text)
    except reader.NetlistError as error:
        raise FillError(str(error)) from None
    return [(number, re.sub(r"\s*=\s*", "=", card)) for number, card in joined]


def definitions(text, cell):
    """Ports and body cards of every .subckt of the cell in the text."""
    found = []
    body = None
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word)
                body = []
                found.append((number, ports, body))
        elif keyword == ".ends":
            body = None
        else:
            body.append((number, card))
    if body is not None:
        raise FillError(f"the .subckt {cell} on line {found[-1][0]} has no .ends")
    if not found:
        raise FillError(f"no .subckt {cell}")
    return found


def element(number, card, cell):
    """Letter, name, nodes and model of one element card, the model None for a plain R or C."""
    words = card.split()
    positional = [word for word in words if "=" not in word]
    unreadable = FillError(f"line {number}: can't read '{card[:60]}' in the .subckt of {cell}")
    if not (card.isascii() and card.isprintable() and re.fullmatch(r"[a-z][^\s=]*", words[0], re.I)):
        raise unreadable
    if positional != words[:len(positional)]:
        raise unreadable
    letter = words[0][0].lower()
    if letter in "rc":
        if len(positional) < 4 or not (VALUE.fullmatch(positional[3]) or MODEL.fullmatch(positional[3])):
            raise unreadable
        model = None if len(positional) == 4 and VALUE.fullmatch(positional[3]) else positional[-1]
        return letter, words[0], positional[1:3], model
    if letter == "x":
        if len(positional) < 2:
            raise unreadable
        return letter, words[0], positional[1:-1], positional[-1]
    if len(positional) < 3:
        raise unreadable
    return letter, words[0], positional[1:3], ""


def path_between(elements, start, ends):
    """Names of the conducting elements on one DC path from start to any of ends, or None."""
    links = {}
    for letter, name, nodes, _ in elements:
        if letter in CONDUCTING:
            a, b = (node.lower() for node in nodes[:2])
            links.setdefault(a, []).append((b, name))
            links.setdefault(b, []).append((a, name))
    came = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        if node in ends:
            names = []
            while came[node]:
                node, name = came[node]
                names.append(name)
            return names[::-1]
        for other, name in links.get(node, []):
            if other not in came:
                came[other] = (node, name)
                queue.append(other)
    return None


def findings(ports, body, cell):
    found = []
    names = [port.upper() for port in ports]
    twice = sorted({port for port in names if names.count(port) > 1})
    if twice:
        found.append(f"{cell} names {twice[0]} for two of its ports, which joins them")
    elif sorted(names) != sorted(RAILS):
        found.append(f"{cell} has ports {' '.join(ports) or 'none'}, and the bench drives VDD and VSS only")

    elements = []
    for number, card in body:
        if card[0] == ".":
            if card.split()[0].lower() != ".param":
                raise FillError(f"line {number}: can't read '{card[:60]}' in the .subckt of {cell}")
            continue
        elements.append(element(number, card, cell))

    # Extraction writes wiring as plain capacitors and resistors (wire pieces, port ties, the
    # 1e15 ohm ties of floating nets), so any other element, or an R or C that names a model, is drawn.
    devices = [f"{name} ({model})" if model else name for _, name, _, model in elements if model is not None]
    if devices:
        shown = ", ".join(devices[:6]) + (f" and {len(devices) - 6} more" if len(devices) > 6 else "")
        found.append(f"{cell} holds {len(devices)} device{'s' * (len(devices) > 1)}: {shown}")

    # the testbench holds VSS at ground, so a path to node 0 leaks as well
    if not twice:
        through = path_between(elements, "vdd", {"vss"})
        if through is not None:
            found.append(f"{cell} joins VDD and VSS through {', '.join(through)}")
        else:
            through = path_between(elements, "vdd", set(GROUND))
            if through is not None:
                found.append(f"{cell} joins VDD to ground (node 0), which the testbench holds at VSS, "
                             f"through {', '.join(through)}")
    return found


def check_netlist(netlist, cell):
    """Fail a fill cell whose .subckt holds a device or joins VDD and VSS. Returns its ports."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise FillError(f"can't read the netlist {netlist}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FillError(f"{netlist} is not a text netlist") from None
    try:
        found = definitions(text, cell)
        problems = [problem for _, ports, body in found for problem in findings(ports, body, cell)]
    except FillError as error:
        raise FillError(f"{netlist}: {error}") from None
    if problems:
        raise FillError(f"{netlist}: {'; '.join(dict.fromkeys(problems))}")
    return found[0][1]


def deck(header, cell, ports, vdd):
    return f"""* {cell} at VDD = {vdd} V, DC operating point
.include {header}
.include cell.spice
vVDD VDD 0 {vdd}
vVSS VSS 0 0
xdut {' '.join(ports)} {cell}
.control
set num_threads=1
op
let leak_a = -i(vvdd)
print leak_a
.endc
.end
"""


def current_na(text):
    """The current from VDD into the cell in nA, signed, from an ngspice log."""
    found = re.findall(r"^leak_a\s*=\s*(\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise FillError(f"ngspice printed leak_a {len(found)} times, not once")
    try:
        amps = float(found[0])
    except ValueError:
        amps = math.nan
    if not math.isfinite(amps):
        raise FillError(f"ngspice printed leak_a = {found[0]!r}, not a current")
    return amps * 1e9


def figure(nanoamps):
    """The printed figure, a magnitude, since the solver's floor can come out negative."""
    return f"{abs(nanoamps):.6g}"


def leak_na(folder, kit_path, header, netlist, cell, ports, vdd):
    folder, log, code = batch(folder, deck(header, cell, ports, vdd), netlist, kit_path)
    try:
        ngspice.check_log(log, code, folder)
        return current_na(log)
    except (ngspice.SimulationError, FillError) as error:
        raise FillError(f"{cell} at VDD = {vdd} V: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.fill_dc", description=__doc__.splitlines()[0])
    bench_arguments(parser, CELLS, "build/fill_dc")
    args = parser.parse_args(argv)
    try:
        corner = corner_of(args.corner)
        for cell in args.cell or CELLS:
            header, netlist, folder, vdd = settings(cell, corner, args.netlist, args.out)
            ports = check_netlist(netlist, cell)
            value = leak_na(folder / "op", kit.ngspice_setup(), header, netlist, cell, ports, vdd)
            print(f"{cell}_leak_na = {figure(value)}")
    except (FillError, SweepError, kit.KitError, CornerError, OSError) as error:
        print(f"fill_dc: {error}", file=sys.stderr)
        return 1

    # only figures go to stdout under signoff
    print(NOTE, file=sys.stdout if corner else sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
