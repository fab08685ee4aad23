"""Logic stages placed from device sizes: an n-device under a p-device with a common gate.

The n-devices hang from a fixed top line and the p-devices stand on a fixed bottom
line, so that every stage leaves the same gap between them. The gap carries one
horizontal Metal1 track at y = 1.68 (the gate contacts, the input pin and the wires
from one stage's output to the next stage's gate) and the vertical straps that join
each stage's n- and p-drains. Sources reach the rails straight up and down, so no
source strap enters the gap.
"""

from dataclasses import dataclass, field

from yoring.layout.devices import (CONTACT, CONTACT_ACTIV, column_height, contact_span, gate_pitch, series_nmos,
                                   series_pmos, sg13_lv_nmos, sg13_lv_pmos, stack, stack_columns)
from yoring.layout.frame import HEIGHT, NWELL, P_BAND, RAIL, SITE, SUBSTRATE_PSD, SUBSTRATE_TIE, WELL_TIE
from yoring.layout.rules import rule, snap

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
    p_gates: list = field(default_factory=list)
    p_control: tuple = None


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


@dataclass(frozen=True)
class NpStage:
    """An inverter starved on both sides: a control NMOS at VSS gated by VN and a control PMOS at VDD gated by VP."""
    n: Device
    control_n: Device
    control_p: Device
    p: Device

    def check(self):
        check_sizes(self.n, self.p)
        if any(device.fingers != 1 for device in (self.n, self.control_n, self.control_p, self.p)):
            raise ValueError("an np-starved stage takes one finger for every device")
        if self.control_n.w != self.n.w or self.control_p.w != self.p.w:
            raise ValueError("each control device takes the w of the input device in series with it")
        if self.control_n.l != self.control_p.l:
            raise ValueError("the two control devices sit on the same columns, so their l must agree")

    def extents(self, source_x):
        return _columns(source_x, (self.n, self.control_n, self.p))

    def draw(self, drawing, source_x):
        self.check()
        n, p = self.n, self.p
        pitch = stage_pitch(n, p)
        inner = control_inner(n, pitch)
        nmos = series_nmos(drawing, source_x, snap(N_TOP - n.w), n.w, [self.control_n.l, n.l], inner)
        pmos = series_pmos(drawing, source_x, P_BOTTOM, p.w, [self.control_p.l, p.l], inner)
        join_gates(drawing, nmos.gate[1:], pmos.gate[1:])
        gate = (nmos.gate[1][0] + nmos.gate[1][2]) / 2
        pad = gate_contact(drawing, gate, n.l, pitch, nmos.gate[1][2])
        return Stage(pad, rails_and_drains(drawing, nmos, pmos), nmos.gate[1:], nmos.gate[0], pmos.gate[1:],
                     pmos.gate[0])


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
    if hasattr(stage, "extents"):
        return stage.extents(source_x)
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
        if hasattr(stage, "check"):
            stage.check()
        else:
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
    drawn = []
    for source, stage in zip(sources, stages):
        if hasattr(stage, "draw"):
            drawn.append(stage.draw(drawing, source))
        elif len(stage) == 2:
            drawn.append(inverter(drawing, source, *stage))
        else:
            drawn.append(starved_inverter(drawing, source, *stage))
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


def p_control_bus(drawing, stages, x, track_y):
    """Poly over the stages joining their control PMOS gates, and the contact and Via1 down to the bias track at x.

    The mirror of control_bus: the bus keeps Gat.b above the input gates' end caps and
    Gat.d below the well tie, and its contact keeps its Metal1 M1.b clear of the VDD rail.
    """
    gates = [gate for stage in stages for gate in stage.p_gates]
    controls = [stage.p_control for stage in stages]
    bottom = snap(max(gate[3] for gate in gates) + rule("Gat.b"))
    top = bottom + 2 * PAD_HALF
    centre = (top + bottom) / 2
    if top > WELL_TIE[0] - rule("Gat.d") + 1e-9:
        raise ValueError(f"the p control bus at y = {top:.3f} comes within Gat.d of the well tie; "
                         "the starved p-devices are too wide")
    for gate in controls:
        drawing.rect("GatPoly", gate[0], gate[3], gate[2], top)
    left = min(min(gate[0] for gate in controls), x - PAD_HALF)
    right = max(max(gate[2] for gate in controls), x + PAD_HALF)
    drawing.rect("GatPoly", left, bottom, right, top)

    half = CONTACT / 2
    highest = snap(HEIGHT - RAIL - rule("M1.b") - half - rule("M1.c1"), up=False)
    if centre > highest:
        centre = highest
        drawing.rect("GatPoly", x - PAD_HALF, centre - PAD_HALF, x + PAD_HALF, centre + PAD_HALF)
    via = rule("V1.a") / 2
    landing = (x - via - rule("V1.c1"), track_y - via - rule("V1.c"), x + via + rule("V1.c1"), track_y + via + rule("V1.c"))
    drains = [strap for stage in stages for strap in stage.drains]
    for strap in drains:
        if strap[0] - rule("M1.b") < landing[2] and landing[0] < strap[2] + rule("M1.b") \
                and landing[1] < strap[3] + rule("M1.b") - 1e-9:
            raise ValueError(f"the VP landing at y = {landing[1]:.3f} comes within M1.b of a drain strap")
    drawing.rect("Cont", x - half, centre - half, x + half, centre + half)
    drawing.rect("Metal1", x - half, track_y, x + half, centre + half + rule("M1.c1"))
    drawing.rect("Via1", x - via, track_y - via, x + via, track_y + via)
    return drawing.rect("Metal1", *landing)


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


# current-starved stages, each given as (n, control, p, added)

VIA_HALF = rule("V1.a") / 2
VIA_PAD = VIA_HALF + rule("V1.c1")
METAL2_HALF = VIA_HALF + rule("Mn.c")
METAL2_END = VIA_HALF + rule("M2.c1")
JOG_BOTTOM = snap(N_TOP + rule("Gat.c") + rule("Gat.b"))
NODE_TOP = snap(GAP_Y - PIN_HALF - rule("M1.b"), up=False)
# the added gates' Metal2 keeps Mn.b from the Metal2 of a Via1 on the input pin, so that a router reaches A
ADDED_BOTTOM = snap(max(GAP_Y + PIN_HALF + rule("M1.b"),
                        GAP_Y + VIA_HALF + rule("M2.c1") + rule("Mn.b") + METAL2_HALF - rule("V1.a") / 2 - rule("V1.c")))
ADDED_TOP = snap(ADDED_BOTTOM + rule("V1.a") + 2 * rule("V1.c"))
ADDED_LENGTH = max(2 * VIA_PAD, snap(rule("M1.d") / (ADDED_TOP - ADDED_BOTTOM)))


@dataclass
class CurrentStarvedStage:
    gate_contact: tuple
    drains: list
    node: tuple
    added: tuple


def check_current_starved(n, control, p, added):
    if n.l != p.l:
        raise ValueError("the input devices share their gate, so their l must agree")
    if any(device.fingers != 1 for device in (n, control, p)) or added.fingers != 2:
        raise ValueError("a current-starved stage takes one finger for the input and control devices "
                         "and two for the added PMOS")
    if abs(added.finger * 2 - added.w) > 1e-9:
        raise ValueError(f"w {added.w} does not split into 2 fingers on the grid")
    if N_TOP - n.w < N_BOTTOM_MIN - 1e-9:
        raise ValueError(f"input NMOS of {n.w} does not fit below the gap (at most {N_TOP - N_BOTTOM_MIN:.3f})")


def _n_row(n, control):
    return [n.w, control.w], [n.l, control.l]


def _p_row(p, added):
    return [added.finger] * 2 + [p.w], [added.l] * 2 + [p.l]


def _current_starved_columns(out_x, stage):
    """x of the parts of a current-starved stage whose output column is centred on out_x."""
    n, control, p, added = stage
    n_columns, n_gates = stack_columns(*_n_row(n, control))
    p_columns, p_gates = stack_columns(*_p_row(p, added))
    n_left, p_left = out_x - n_columns[-1], out_x - p_columns[-1]
    node = round(n_left + n_columns[1], 4)
    input_n = round(n_left + n_gates[0], 4)
    return {
        "n_left": n_left, "p_left": p_left, "node": node, "input_n": input_n,
        "input_p": round(p_left + p_gates[2], 4),
        "added": snap(min(p_left + p_gates[0], input_n - 2 * PAD_HALF - rule("Gat.b")), up=False),
        "bias": snap(node + CONTACT / 2 + rule("M1.b") + VIA_PAD),
        "tails": [round(p_left + p_columns[0], 4), round(p_left + p_columns[2], 4)],
    }


def _added_bar(n):
    return snap(max(JOG_BOTTOM + n.l, GAP_Y + PAD_HALF) + rule("Gat.b"))


def current_starved_p_bottom(stage):
    """Lowest y of the p-row that clears the poly and Metal1 which the gap holds under it."""
    n, control, p, added = stage
    lowest = max(P_BOTTOM, _added_bar(n) + added.l + rule("Gat.d"),
                 ADDED_BOTTOM + CONTACT + rule("Cnt.e"), ADDED_BOTTOM + CONTACT + rule("Cnt.d") + rule("Gat.d"),
                 JOG_BOTTOM + n.l + rule("Gat.b") + rule("Gat.c"))
    y = snap(lowest)
    widths, _ = _p_row(p, added)
    heights = [column_height(widths, index) for index in range(len(widths) + 1)]
    while min(contact_span(y, y + h)[0] for h in heights) - rule("M1.c1") < ADDED_TOP + rule("M1.b") - 1e-9:
        y = round(y + RULES_GRID, 3)
    if y + max(heights) > P_TOP_MAX + 1e-9:
        raise ValueError(f"p-row of {max(heights)} does not fit above the gap "
                         f"(at most {P_TOP_MAX - y:.3f} from y = {y})")
    return y


def control_contact(drawing, x, out_bottom, track_y):
    """Contact on a poly pad under the output column, with a Via1 down onto the bias track. Returns the pad."""
    half = CONTACT / 2
    via_bottom, via_top = track_y - VIA_HALF, track_y + VIA_HALF
    top = snap(out_bottom - rule("M1.b"), up=False)
    if top < via_top + rule("V1.c") - 1e-9:
        raise ValueError(f"the VN contact's Metal1 comes within M1.b of the output strap at y = {out_bottom:.3f}; "
                         "the control device is too wide")
    drawing.rect("Cont", x - half, top - CONTACT, x + half, top)
    bottom = min(via_bottom - rule("V1.c"), top - snap(rule("M1.d") / (2 * VIA_PAD)))
    drawing.rect("Metal1", x - VIA_PAD, bottom, x + VIA_PAD, top)
    drawing.rect("Via1", x - VIA_HALF, via_bottom, x + VIA_HALF, via_top)
    return drawing.rect("GatPoly", x - PAD_HALF, top - CONTACT - rule("Cnt.d"), x + PAD_HALF, top + rule("Cnt.d"))


def current_starved_inverter(drawing, out_x, stage, p_bottom, track_y):
    """A current-starved inverter whose output column is centred on out_x.

    The n-row is one Activ of two widths: VSS, the input gate, the node, the control
    gate and the output. The p-row is tail, added finger, VDD, added finger, tail,
    input gate and output, with both tails joined in Metal2 over the VDD column. The
    input gates form one poly net that jogs across the gap over the control gate's
    end cap, and the control gate reaches down to its contact under the output column.
    """
    check_current_starved(*stage)
    n, control, p, added = stage
    columns = _current_starved_columns(out_x, stage)
    n_row = stack(drawing, columns["n_left"], N_TOP, *_n_row(n, control), "n", hang=True)
    p_row = stack(drawing, columns["p_left"], p_bottom, *_p_row(p, added), "p")

    # supplies and output
    vss, vdd = n_row.columns[0], p_row.columns[1]
    drawing.rect("Metal1", vss[0], 0, vss[2], vss[3])
    drawing.rect("Metal1", vdd[0], vdd[1], vdd[2], HEIGHT)
    drain = drawing.rect("Metal1", out_x - PIN_HALF, n_row.columns[-1][1], out_x + PIN_HALF, p_row.columns[-1][3])

    # input contact and jog
    x, l = columns["input_n"], n.l
    drawing.rect("GatPoly", x - PAD_HALF, GAP_Y - PAD_HALF, x + PAD_HALF, GAP_Y + PAD_HALF)
    drawing.rect("Cont", x - CONTACT / 2, GAP_Y - CONTACT / 2, x + CONTACT / 2, GAP_Y + CONTACT / 2)
    endcap = CONTACT / 2 + rule("M1.c1")
    contact = drawing.rect("Metal1", x - endcap, GAP_Y - CONTACT / 2, x + endcap, GAP_Y + CONTACT / 2)
    input_p = p_row.gate[2]
    drawing.rect("GatPoly", x - l / 2, JOG_BOTTOM, input_p[2], JOG_BOTTOM + l)
    drawing.rect("GatPoly", input_p[0], JOG_BOTTOM, input_p[2], input_p[1])

    # added gates
    x, bar = columns["added"], _added_bar(n)
    drawing.rect("GatPoly", x - PAD_HALF, bar, p_row.gate[1][2], bar + added.l)
    for gate in p_row.gate[:2]:
        drawing.rect("GatPoly", gate[0], bar, gate[2], gate[1])
    drawing.rect("GatPoly", x - PAD_HALF, ADDED_BOTTOM - rule("Cnt.d"), x + PAD_HALF,
                 max(ADDED_BOTTOM + CONTACT + rule("Cnt.d"), bar + added.l))
    drawing.rect("Cont", x - CONTACT / 2, ADDED_BOTTOM, x + CONTACT / 2, ADDED_BOTTOM + CONTACT)
    added_metal = drawing.rect("Metal1", x - VIA_PAD, ADDED_BOTTOM, x - VIA_PAD + ADDED_LENGTH, ADDED_TOP)
    via = (ADDED_BOTTOM + ADDED_TOP) / 2
    drawing.rect("Via1", x - VIA_HALF, via - VIA_HALF, x + VIA_HALF, via + VIA_HALF)
    drawing.rect("Metal2", x - METAL2_END, via - METAL2_HALF, x + METAL2_END, via + METAL2_HALF)

    # tails, clear of the added gates' Metal1 and Metal2
    tails = [p_row.columns[0], p_row.columns[2]]
    y = max((tails[0][1] + tails[0][3]) / 2, via + 2 * METAL2_HALF + rule("Mn.b"),
            ADDED_TOP + rule("M1.b") + VIA_PAD)
    height = max(2 * VIA_PAD, snap(rule("M1.d") / (2 * PIN_HALF)))
    for centre in columns["tails"]:
        drawing.rect("Metal1", centre - PIN_HALF, y - VIA_PAD, centre + PIN_HALF, y - VIA_PAD + height)
        drawing.rect("Via1", centre - VIA_HALF, y - VIA_HALF, centre + VIA_HALF, y + VIA_HALF)
    drawing.rect("Metal2", columns["tails"][0] - METAL2_END, y - METAL2_HALF, columns["tails"][1] + METAL2_END,
                 y + METAL2_HALF)

    # control gate down to its contact
    pad = control_contact(drawing, columns["bias"], n_row.columns[-1][1], track_y)
    control_gate = n_row.gate[1]
    drawing.rect("GatPoly", control_gate[0], pad[1], control_gate[2], control_gate[1])

    # a node strap of one contact is below M1.d, so it runs up to the gap and down past its contacts
    node = n_row.columns[1]
    node = drawing.rect("Metal1", node[0], min(node[1], NODE_TOP - snap(rule("M1.d") / CONTACT)), node[2], NODE_TOP)
    return CurrentStarvedStage(contact, [drain], node, added_metal)


def node_via(drawing, stage, track_y):
    """Via1 at the top of a stage's node strap, Mn.b above the bias track. Returns the Metal2 that leads up from it."""
    x = (stage.node[0] + stage.node[2]) / 2
    top = NODE_TOP - rule("V1.c1")
    bottom = top - rule("V1.a")
    if bottom - rule("Mn.c") < track_y + rule("Mn.a") / 2 + rule("Mn.b") - 1e-9:
        raise ValueError(f"the node's Via1 at y = {bottom:.3f} comes within Mn.b of the bias track")
    drawing.rect("Metal1", x - PIN_HALF, bottom - rule("V1.c1"), x + PIN_HALF, NODE_TOP)
    drawing.rect("Via1", x - VIA_HALF, bottom, x + VIA_HALF, top)
    drawing.rect("Metal2", x - METAL2_END, bottom - rule("Mn.c"), x + METAL2_END, top + rule("Mn.c"))
    return drawing.rect("Metal2", x - METAL2_HALF, bottom - rule("Mn.c"), x + METAL2_HALF, top + rule("Mn.c"))


def _current_starved_extents(out_x, stage):
    n, control, p, added = stage
    c = _current_starved_columns(out_x, stage)
    enclosure = CONTACT_ACTIV / 2
    return {
        "activ": (min(c["n_left"], c["p_left"]) - enclosure, out_x + enclosure),
        "poly": (c["added"] - PAD_HALF, max(c["input_p"] + p.l / 2, c["bias"] + PAD_HALF)),
        "metal": (min(c["added"] - VIA_PAD, c["tails"][0] - PIN_HALF), out_x + PIN_HALF),
        "contact": c["input_n"] + CONTACT / 2 + rule("M1.c1"),
    }


def current_starved_place(stages):
    """Output columns of a chain of current-starved inverters, packed left to right, and the width in sites.

    The first stage keeps its input pin over two access columns, and the last puts
    its output strap on an access column.
    """
    if not stages:
        raise ValueError("a chain needs at least one stage")
    outs = []
    previous = None
    for index, stage in enumerate(stages):
        check_current_starved(*stage)
        out_x = 0.0
        while True:
            e = _current_starved_extents(out_x, stage)
            if previous is None:
                ok = (e["activ"][0] >= rule("Act.b") / 2 - 1e-9 and e["poly"][0] >= rule("Gat.b") / 2 - 1e-9
                      and e["metal"][0] >= rule("M1.b") / 2 - 1e-9
                      and int((e["contact"] - PIN_HALF) / SITE + 1e-9) >= 2)
            else:
                ok = (e["activ"][0] - previous["activ"][1] >= rule("Act.b") - 1e-9
                      and e["poly"][0] - previous["poly"][1] >= rule("Gat.b") - 1e-9
                      and e["metal"][0] - previous["metal"][1] >= rule("M1.b") - 1e-9)
            if index == len(stages) - 1:
                ok = ok and abs(out_x / SITE - round(out_x / SITE)) < 1e-6
            if ok:
                break
            out_x = round(out_x + RULES_GRID, 3)
        outs.append(out_x)
        previous = e
    width = max(previous["activ"][1] + rule("Act.b") / 2, outs[-1] + SITE)
    return outs, int(width / SITE - 1e-9) + 1


def current_starved_chain(drawing, stages, input_net, output_net, track_y):
    """Current-starved inverters in series. The first stage's node drives every stage's added gates through Metal2."""
    outs, _ = current_starved_place(stages)
    p_bottom = max(current_starved_p_bottom(stage) for stage in stages)
    drawn = [current_starved_inverter(drawing, x, stage, p_bottom, track_y) for x, stage in zip(outs, stages)]
    input_pin(drawing, drawn[0], input_net)
    for before, after in zip(drawn, drawn[1:]):
        gap_wire(drawing, before.drains[0][0], after.gate_contact[2])
    output_pin(drawing, drawn[-1], output_net)

    # node up to the added gates' row, then along it
    pad = node_via(drawing, drawn[0], track_y)
    vias = [(stage.added[0] + VIA_PAD, (stage.added[1] + stage.added[3]) / 2) for stage in drawn]
    y = vias[0][1]
    drawing.rect("Metal2", pad[0], pad[1], pad[2], y + METAL2_HALF)
    left = min(pad[0], min(x for x, _ in vias) - METAL2_END)
    right = max(pad[2], max(x for x, _ in vias) + METAL2_END)
    drawing.rect("Metal2", left, y - METAL2_HALF, right, y + METAL2_HALF)
    return drawn
