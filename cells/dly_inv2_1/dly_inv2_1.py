"""dly_inv2_1: cascaded inverter pair, a long-channel first stage and a drive stage."""

from yoring.devices import sg13_lv_nmos, sg13_lv_pmos
from yoring.frame import HEIGHT, frame

N_BOTTOM = 0.48
P_BOTTOM = 2.06
GAP_WIRE = (1.60, 1.76)

FIRST = dict(wn=0.30, wp=0.70, l=0.39, x=0.60)
SECOND = dict(wn=0.74, wp=1.12, l=0.13, x=1.89)


def inverter(drawing, stage):
    n = sg13_lv_nmos(drawing, stage["x"], N_BOTTOM, stage["wn"], stage["l"])
    p = sg13_lv_pmos(drawing, stage["x"], P_BOTTOM, stage["wp"], stage["l"])
    gate_n, gate_p = n.gate[0], p.gate[0]
    drawing.rect("GatPoly", gate_n[0], gate_n[1], gate_n[2], gate_p[3])
    return n, p


def sources_to_rails(drawing, n, p):
    strap = n.source[0]
    drawing.pin("Metal1", strap[0], 0, strap[2], strap[3], "VSS", label=False)
    strap = p.source[0]
    drawing.pin("Metal1", strap[0], strap[1], strap[2], HEIGHT, "VDD", label=False)


def build():
    drawing = frame("dly_inv2_1", 6)
    n1, p1 = inverter(drawing, FIRST)
    n2, p2 = inverter(drawing, SECOND)
    sources_to_rails(drawing, n1, p1)
    sources_to_rails(drawing, n2, p2)

    # input: poly contact on the first gate under a pin in the gap between the devices
    gate = n1.gate[0]
    drawing.rect("Cont", gate[0] + 0.07, 1.60, gate[0] + 0.23, 1.76)
    drawing.pin("Metal1", 0.335, 1.575, 1.105, 1.785, "A")

    # mid: first drains to the second gate through a poly pad left of that gate
    drain_n, drain_p = n1.drain[0], p1.drain[0]
    drawing.rect("Metal1", drain_n[0], drain_n[1], drain_n[2], drain_p[3])
    gate = n2.gate[0]
    drawing.rect("GatPoly", gate[0] - 0.245, 1.53, gate[2], 1.83)
    drawing.rect("Cont", gate[0] - 0.175, 1.60, gate[0] - 0.015, 1.76)
    drawing.rect("Metal1", drain_n[0], GAP_WIRE[0], gate[0] + 0.035, GAP_WIRE[1])

    # output: a strap wide enough to land a Via1 on each access point
    drain_n, drain_p = n2.drain[0], p2.drain[0]
    x = (drain_n[0] + drain_n[2]) / 2
    drawing.pin("Metal1", x - 0.105, drain_n[1], x + 0.105, drain_p[3], "X")
    return drawing
