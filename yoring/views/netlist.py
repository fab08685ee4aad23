"""A reader for the SPICE netlists of the project: hand-written schematics and extracted cells."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def lines(text):
    """Logical lines: comments dropped, '+' continuations joined, inline '$' and ';' comments cut."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"line {number}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def value(text):
    """A SPICE number with its scale suffix (0.5u, 130.00n, 1e-6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse(text, origin="netlist"):
    """Every .subckt of the text, by name, with its ports and X instances."""
    subckts = {}
    current = None
    for number, line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{origin} line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{origin} line {number}: .subckt with no name")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{origin} line {number}: .ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None and head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            if len(nets) < 2:
                raise NetlistError(f"{origin} line {number}: instance {words[0]} names no model")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text_value = word.partition("=")
                    params[key.lower()] = text_value
            current.instances.append(Instance(words[0], nets[:-1], nets[-1], params))
    if current is not None:
        raise NetlistError(f"{origin}: .subckt {current.name} has no .ends")
    return subckts


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    return parse(path.read_text(errors="replace"), str(path))


def subckt(path, name):
    found = {key.lower(): item for key, item in read(path).items()}
    if name.lower() not in found:
        raise NetlistError(f"netlist {path} has no .subckt {name}")
    return found[name.lower()]


def gate_areas(cell):
    """Gate area in um2 on each net: w times l over every MOSFET, with w the total width of its fingers."""
    areas = {}
    for instance in cell.instances:
        if instance.model.lower() not in MOSFETS:
            continue
        if len(instance.nets) != 4:
            raise NetlistError(f"{cell.name}: {instance.name} has {len(instance.nets)} terminals, not 4")
        try:
            w, l = value(instance.params["w"]), value(instance.params["l"])
        except KeyError as missing:
            raise NetlistError(f"{cell.name}: {instance.name} has no {missing.args[0]}") from None
        count = value(instance.params.get("m", "1"))
        gate = instance.nets[1]
        areas[gate] = areas.get(gate, 0.0) + w * l * count * 1e12
    return areas
