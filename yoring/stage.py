"""Logic stages placed from device sizes: an n-device under a p-device with a common gate.

The n-devices hang from a fixed top line and the p-devices stand on a fixed bottom
line, so that every stage leaves the same gap between them. The gap carries one
horizontal Metal1 track at y = 1.68 (the gate contacts, the input pin and the wires
from one stage's output to the next stage's gate) and the vertical straps that join
each stage's n- and p-drains. Sources reach the rails straight up and down, so no
source strap enters the gap.
"""

from dataclasses import dataclass, field

from yoring.devices import CONTACT, gate_pitch, series_nmos, series_pmos, sg13_lv_nmos, sg13_lv_pmos
from yoring.frame import HEIGHT, NWELL, P_BAND, RAIL, SITE, SUBSTRATE_PSD, SUBSTRATE_TIE
from yoring.rules import rule, snap

GAP_Y = 1.68
VIA = rule("V1.a") + 2 * rule("V1.c")
PIN_HALF = VIA / 2

# a contact strap ends M1.c1 past its last contact, which sits Cnt.c inside the Activ
STRAP_INSET = rule("Cnt.c") - rule("M1.c1")
N_TOP = snap(GAP_Y - PIN_HALF - rule("M1.b") + STRAP_INSET, up=False)
P_BOTTOM = snap(NWELL[0] + rule("NW.c"))
P_TOP_MAX = snap(P_BAND[1] - rule("pSD.i"), up=False)
N_BOTTOM_MIN = snap(max(SUBSTRATE_TIE[1] + rule("Gat.d") + rule("Gat.c"), SUBSTRATE_PSD[1] + rule("pSD.j")))
ACTIV_ENCLOSURE = CONTACT / 2 + rule("Cnt.c")
PAD_HALF = CONTACT / 2 + rule("Cnt.d")
RULES_GRID = rule("grid")


@dataclass(frozen=True)
class Device:
    """Sizes as the schematic gives them: w is the total of every finger's width."""
    w: float
    l: float
    fingers: int = 1
    series: int = 1

    @property
    def finger(self):
        return snap(self.w / self.fingers, up=False)


@dataclass
class Stage:
    gate_contact: tuple
    drains: list
    gates: list = field(default_factory=list)
    control: tuple = None


def stage_pitch(n, p):
    """Column to gate centre, the same for both devices of a stage so that their columns line up."""
    return max(gate_pitch(n.l, n.finger), gate_pitch(p.l, p.finger))


def contact_x(gate, l, pitch=None):
    """Centre of the gate contact, on the source side of the first gate.

    The contact's Metal1 must clear the drain strap by M1.b, and its poly pad must
    still reach the gate, so short gates get their contact pushed left of centre.
    """
    drain_edge = gate + (gate_pitch(l) if pitch is None else pitch) - PIN_HALF
    limit = drain_edge - rule("M1.b") - rule("M1.c1") - CONTACT / 2
    reach = gate - l / 2 - rule("Cnt.d") - CONTACT / 2 + 0.005
    x = snap(min(gate, limit), up=False)
    if x < reach:
        raise ValueError(f"gate contact at {x} cannot reach a gate of length {l} at {gate}")
    return x


def check_sizes(n, p):
    if n.l != p.l or n.fingers != p.fingers or n.series != p.series:
        raise ValueError("n- and p-devices of a stage share their gates, so l, fingers and series must agree")
    if n.series > 1 and n.fingers > 1:
        raise ValueError("a stage of devices in series takes one finger")
    for device in (n, p):
        if abs(device.finger * device.fingers - device.w) > 1e-9:
            raise ValueError(f"w {device.w} does not split into {device.fingers} fingers on the grid")
    if N_TOP - n.finger < N_BOTTOM_MIN - 1e-9:
        raise ValueError(f"n-device finger of {n.finger} does not fit below the gap "
                         f"(at most {N_TOP - N_BOTTOM_MIN:.3f})")
    if P_BOTTOM + p.finger > P_TOP_MAX + 1e-9:
        raise ValueError(f"p-device finger of {p.finger} does not fit above the gap "
                         f"(at most {P_TOP_MAX - P_BOTTOM:.3f})")


def gate_contact(drawing, gate, l, pitch, poly_right):
    """Poly pad, contact and Metal1 of a stage's input on the gap track, left of its first gate."""
    x = contact_x(gate, l, pitch)
    drawing.rect("GatPoly", x - PAD_HALF, GAP_Y - PAD_HALF, max(x + PAD_HALF, poly_right), GAP_Y + PAD_HALF)
    drawing.rect("Cont", x - CONTACT / 2, GAP_Y - CONTACT / 2, x + CONTACT / 2, GAP_Y + CONTACT / 2)
    endcap = CONTACT / 2 + rule("M1.c1")
    return drawing.rect("Metal1", x - endcap, GAP_Y - CONTACT / 2, x + endcap, GAP_Y + CONTACT / 2)


def to_rails(drawing, nmos, pmos):
    """Sources straight down to VSS and up to VDD, never into the gap."""
    for strap in nmos.source:
        drawing.rect("Metal1", strap[0], 0, strap[2], strap[3])
    for strap in pmos.source:
        drawing.rect("Metal1", strap[0], strap[1], strap[2], HEIGHT)


def rails_and_drains(drawing, nmos, pmos):
    """Sources to the rails, and each n-drain joined to the p-drain above it across the gap."""
    to_rails(drawing, nmos, pmos)
    drains = []
    for bottom, top in zip(nmos.drain, pmos.drain):
        centre = (bottom[0] + bottom[2]) / 2
        drains.append(drawing.rect("Metal1", centre - PIN_HALF, bottom[1], centre + PIN_HALF, top[3]))
    return drains


def join_gates(drawing, nmos_gates, pmos_gates):
    for gate_n, gate_p in zip(nmos_gates, pmos_gates):
        drawing.rect("GatPoly", gate_n[0], gate_n[1], gate_n[2], gate_p[3])


def pair(drawing, source_x, n, p):
    """An n-device under a p-device on one gate, with its contact on the gap track: (nmos, pmos, contact)."""
    check_sizes(n, p)
    pitch = stage_pitch(n, p)
    nmos = sg13_lv_nmos(drawing, source_x, snap(N_TOP - n.finger), n.finger, n.l, n.fingers, ears="down", pitch=pitch)
    pmos = sg13_lv_pmos(drawing, source_x, P_BOTTOM, p.finger, p.l, p.fingers, ears="up", pitch=pitch)

    # gates joined across the gap, and a poly bar for more than one finger
    join_gates(drawing, nmos.gate, pmos.gate)
    gate = (nmos.gate[0][0] + nmos.gate[0][2]) / 2
    return nmos, pmos, gate_contact(drawing, gate, n.l, pitch, nmos.gate[-1][2])


def inverter(drawing, source_x, n, p):
    """An inverter whose first source column is centred on source_x."""
    if n.series > 1:
        return stacked_inverter(drawing, source_x, n, p)
    nmos, pmos, pad = pair(drawing, source_x, n, p)
    return Stage(pad, rails_and_drains(drawing, nmos, pmos), nmos.gate)


def stacked_inverter(drawing, source_x, n, p):
    """An inverter of n.series devices in series on each side, their gates tied by a poly bar in the gap."""
    check_sizes(n, p)
    pitch = stage_pitch(n, p)
    inner = snap(rule("Gat.b"))
    nmos = series_nmos(drawing, source_x, snap(N_TOP - n.w), n.w, [n.l] * n.series, inner)
    pmos = series_pmos(drawing, source_x, P_BOTTOM, p.w, [p.l] * p.series, inner)
    join_gates(drawing, nmos.gate, pmos.gate)
    gate = (nmos.gate[0][0] + nmos.gate[0][2]) / 2
    pad = gate_contact(drawing, gate, n.l, pitch, nmos.gate[-1][2])
    return Stage(pad, rails_and_drains(drawing, nmos, pmos), nmos.gate)


def control_inner(n, pitch):
    """Diffusion between the control gate and the input gate, so that the input's poly pad clears the control gate."""
    pad_left = contact_x(0.0, n.l, pitch) - PAD_HALF
    return snap(max(rule("Gat.b"), -n.l / 2 - (pad_left - rule("Gat.b"))))


def starved_inverter(drawing, source_x, n, control, p):
    """An inverter whose pull-down runs through a control NMOS at VSS, whose first column is centred on source_x.

    The n-side is one Activ: the VSS column, the control gate, bare diffusion, the
    input gate and the drain. The p-device shares the input gate and the drain column.
    """
    check_sizes(n, p)
    if n.fingers != 1 or control.fingers != 1 or control.w != n.w:
        raise ValueError("a starved stage takes one finger and the same w for the input and control devices")
    pitch = stage_pitch(n, p)
    stack = series_nmos(drawing, source_x, snap(N_TOP - n.w), n.w, [control.l, n.l], control_inner(n, pitch))
    gate = (stack.gate[1][0] + stack.gate[1][2]) / 2
    pmos = sg13_lv_pmos(drawing, gate - pitch, P_BOTTOM, p.finger, p.l, p.fingers, ears="up", pitch=pitch)
    join_gates(drawing, stack.gate[1:], pmos.gate)
    pad = gate_contact(drawing, gate, n.l, pitch, stack.gate[1][2])
    stage = Stage(pad, rails_and_drains(drawing, stack, pmos), stack.gate[1:])
    stage.control = stack.gate[0]
    return stage


def gap_wire(drawing, x0, x1):
    """Metal1 along the gap track, from one stage's output to the next stage's gate contact."""
    half = CONTACT / 2
    return drawing.rect("Metal1", min(x0, x1), GAP_Y - half, max(x0, x1), GAP_Y + half)


def input_pin(drawing, stage, net):
    """The gate contact's Metal1 stretched left over the two nearest access columns."""
    right = stage.gate_contact[2]
    column = int((right - PIN_HALF) / SITE + 1e-9) * SITE
    if column - SITE < SITE - 1e-9:
        raise ValueError(f"the gate contact of {net} at {right} leaves no two access columns to its left")
    return drawing.pin("Metal1", column - SITE - PIN_HALF, GAP_Y - PIN_HALF, right, GAP_Y + PIN_HALF, net)


def output_pin(drawing, stage, net):
    """The stage's drain strap as the pin; it must sit on an access column."""
    strap = stage.drains[0]
    centre = (strap[0] + strap[2]) / 2
    if abs(centre / SITE - round(centre / SITE)) > 1e-6:
        raise ValueError(f"output {net} at x = {centre} is off the access columns")
    return drawing.pin("Metal1", *strap, net)


def _columns(source_x, stage):
    """Extents of a stage drawn from source_x: Activ, poly, first drain column and gate contact."""
    n, p = stage[0], stage[-1]
    pitch = stage_pitch(n, p)
    if len(stage) == 3:
        control = stage[1]
        control_left = source_x + rule("Cnt.f") + CONTACT / 2
        gate = control_left + control.l + control_inner(n, pitch) + n.l / 2
        drain = gate + pitch
        pad_x = contact_x(gate, n.l, pitch)
        poly = (min(pad_x - PAD_HALF, control_left), gate + n.l / 2)
        return {"activ": (source_x - ACTIV_ENCLOSURE, drain + ACTIV_ENCLOSURE), "poly": poly, "drain": drain,
                "contact": pad_x, "control": control_left + control.l / 2}
    if n.series > 1:
        first = source_x + pitch
        last_right = first - n.l / 2 + n.series * n.l + (n.series - 1) * snap(rule("Gat.b"))
        drain = last_right + rule("Cnt.f") + CONTACT / 2
        pad_x = contact_x(first, n.l, pitch)
        return {"activ": (source_x - ACTIV_ENCLOSURE, drain + ACTIV_ENCLOSURE), "drain": drain, "contact": pad_x,
                "poly": (pad_x - PAD_HALF, last_right)}
    step = 2 * pitch
    gates = [source_x + step * (k + 0.5) for k in range(n.fingers)]
    activ = (source_x - ACTIV_ENCLOSURE, source_x + n.fingers * step + ACTIV_ENCLOSURE)
    pad_x = contact_x(gates[0], n.l, pitch)
    poly = (pad_x - PAD_HALF, max(pad_x + PAD_HALF, gates[-1] + n.l / 2))
    return {"activ": activ, "poly": poly, "drain": source_x + step, "contact": pad_x}


def place(stages):
    """Source columns of a chain of inverters, packed left to right, and the cell's width in sites.

    Each stage is an (n, p) pair of Devices, or (n, control, p) for a stage starved by a
    control NMOS. The first keeps its input pin over two access columns, and the last
    puts its output strap on an access column.
    """
    if not stages:
        raise ValueError("a chain needs at least one stage")
    grid = RULES_GRID
    sources = []
    previous = None
    for index, stage in enumerate(stages):
        check_sizes(stage[0], stage[-1])
        source = snap(ACTIV_ENCLOSURE + rule("Act.b") / 2)
        while True:
            c = _columns(source, stage)
            ok = c["poly"][0] >= rule("Gat.b") / 2 - 1e-9
            if previous is None:
                right = c["contact"] + CONTACT / 2 + rule("M1.c1")
                ok = ok and int((right - PIN_HALF) / SITE + 1e-9) >= 2
            else:
                ok = ok and c["activ"][0] - previous["activ"][1] >= rule("Act.b") - 1e-9
                ok = ok and c["poly"][0] - previous["poly"][1] >= rule("Gat.b") - 1e-9
            if index == len(stages) - 1:
                ok = ok and abs(c["drain"] / SITE - round(c["drain"] / SITE)) < 1e-6
            if ok:
                break
            source = round(source + grid, 3)
        sources.append(source)
        previous = c
    width = max(previous["activ"][1] + rule("Act.b") / 2, previous["drain"] + SITE)
    return sources, int(width / SITE - 1e-9) + 1


def cell_sites(stages):
    return place(stages)[1]


def chain(drawing, stages, input_net, output_net):
    """Inverters in series from input_net to output_net, each driving the next along the gap track."""
    sources, _ = place(stages)
    drawn = [inverter(drawing, source, *stage) if len(stage) == 2 else starved_inverter(drawing, source, *stage)
             for source, stage in zip(sources, stages)]
    input_pin(drawing, drawn[0], input_net)
    for before, after in zip(drawn, drawn[1:]):
        gap_wire(drawing, before.drains[0][0], after.gate_contact[2])
    output_pin(drawing, drawn[-1], output_net)
    return drawn


def control_bus(drawing, stages, x, track_y):
    """Poly under the stages joining their control gates, and the one contact and Via1 up to the bias track at x.

    The bus keeps Gat.b below the input gates' end caps, so it runs under every stage.
    """
    gates = [gate for stage in stages for gate in stage.gates]
    controls = [stage.control for stage in stages]
    top = snap(min(gate[1] for gate in gates) - rule("Gat.b"), up=False)
    bottom = top - 2 * PAD_HALF
    centre = (top + bottom) / 2
    if bottom < SUBSTRATE_TIE[1] + rule("Gat.d") - 1e-9:
        raise ValueError(f"the control bus at y = {bottom:.3f} comes within Gat.d of the substrate tie; "
                         "the starved stages are too wide")
    for gate in controls:
        drawing.rect("GatPoly", gate[0], bottom, gate[2], gate[1])
    left = min(min(gate[0] for gate in controls), x - PAD_HALF)
    right = max(max(gate[2] for gate in controls), x + PAD_HALF)
    drawing.rect("GatPoly", left, bottom, right, top)

    # contact, strap and Via1 under the track; under wide devices the bus sits low, so the
    # contact stands on a pad above it to keep its Metal1 M1.b clear of the VSS rail
    half = CONTACT / 2
    lowest = snap(RAIL + rule("M1.b") + half + rule("M1.c1"))
    if centre < lowest:
        centre = lowest
        drawing.rect("GatPoly", x - PAD_HALF, centre - PAD_HALF, x + PAD_HALF, centre + PAD_HALF)
    drawing.rect("Cont", x - half, centre - half, x + half, centre + half)
    drawing.rect("Metal1", x - half, centre - half - rule("M1.c1"), x + half, track_y)
    via = rule("V1.a") / 2
    drawing.rect("Via1", x - via, track_y - via, x + via, track_y + via)
    return drawing.rect("Metal1", x - via - rule("V1.c1"), track_y - via - rule("V1.c"),
                        x + via + rule("V1.c1"), track_y + via + rule("V1.c"))


def bus_contact_x(next_source):
    """Where the bus contact's Via1 pad keeps M1.b from the VSS strap of the stage after it."""
    return snap(next_source - CONTACT / 2 - rule("M1.b") - rule("V1.a") / 2 - rule("V1.c1"), up=False)


def tie(drawing, source_x, n, p, diode):
    """A tie cell's pair: the diode device ("n" or "p") holds the common gate, the other drives the output.

    The diode's drain reaches the gate contact along the gap track; the output drain
    stays on its own side of the gap. Returns the output's drain strap.
    """
    nmos, pmos, pad = pair(drawing, source_x, n, p)
    to_rails(drawing, nmos, pmos)

    # diode drain up or down to the gap track and back to the gate contact
    held, driving = (nmos.drain[0], pmos.drain[0]) if diode == "n" else (pmos.drain[0], nmos.drain[0])
    half = CONTACT / 2
    drawing.rect("Metal1", held[0], min(held[1], GAP_Y - half), held[2], max(held[3], GAP_Y + half))
    gap_wire(drawing, held[2], pad[0])
    return driving
