"""Decoupling cells: thin-oxide gates between the rails, each gate contacted in the gap.

The n-device's gate is VDD over channel and diffusion at VSS, the p-device's gate is VSS
over channel and diffusion at VDD. Every finger carries two poly pads in the gap, one
for each device, on opposite sides of the finger. Contact columns alternate between a
VSS strap that reaches up to the p-gates' contacts and a VDD strap that reaches down to
the n-gates' contacts.
"""

from yoring.layout.devices import CONTACT, sg13_lv_nmos, sg13_lv_pmos
from yoring.layout.frame import HEIGHT, NWELL, SITE, frame
from yoring.layout.rules import rule, snap
from yoring.layout.stage import ACTIV_ENCLOSURE, N_BOTTOM_MIN, P_BOTTOM, P_TOP_MAX, PAD_HALF

CLEAR = rule("Cnt.f") + CONTACT / 2
FIRST_COLUMN = snap(ACTIV_ENCLOSURE + rule("Act.b") / 2)

# the p-gate's contact sits Cnt.e below the p-channel; the n-channel stops where its gate's
# end cap keeps Gat.b from that contact's pad
P_CONTACT = (snap(P_BOTTOM - rule("Cnt.e") - CONTACT), snap(P_BOTTOM - rule("Cnt.e")))
P_PAD_BOTTOM = P_CONTACT[0] - rule("Cnt.d")
N_TOP = snap(P_PAD_BOTTOM - rule("Gat.b") - rule("Gat.c"), up=False)
N_CONTACT = (snap(N_TOP + rule("Cnt.e")), snap(N_TOP + rule("Cnt.e") + CONTACT))
N_PAD_TOP = N_CONTACT[1] + rule("Cnt.d")
N_W = round(N_TOP - N_BOTTOM_MIN, 3)
P_W = round(P_TOP_MAX - P_BOTTOM, 3)


def longest(sites, fingers):
    """The longest gate that this many fingers fit into a cell of this many sites, on the grid."""
    span = sites * SITE - 2 * FIRST_COLUMN
    return snap(span / fingers - 2 * CLEAR, up=False)


def check():
    if N_TOP > NWELL[0] - rule("NW.d") + 1e-9:
        raise ValueError(f"n-channel top {N_TOP} is within NW.d of the well")
    if P_BOTTOM - rule("Gat.c") - N_PAD_TOP < rule("Gat.b") - 1e-9:
        raise ValueError("the n-gate's pad comes within Gat.b of the p-gate's end cap")
    if P_PAD_BOTTOM - (N_TOP + rule("Gat.c")) < rule("Gat.b") - 1e-9:
        raise ValueError("the p-gate's pad comes within Gat.b of the n-gate's end cap")


def pad(drawing, x, contact, poly):
    """Poly pad, contact and Metal1 bar end of one gate contact at x."""
    drawing.rect("GatPoly", x - PAD_HALF, min(poly[0], contact[0] - rule("Cnt.d")), x + PAD_HALF,
                 max(poly[1], contact[1] + rule("Cnt.d")))
    drawing.rect("Cont", x - CONTACT / 2, contact[0], x + CONTACT / 2, contact[1])


def decap(name, sites, fingers, l=None):
    check()
    l = longest(sites, fingers) if l is None else l
    if l > longest(sites, fingers) + 1e-9:
        raise ValueError(f"{fingers} fingers of l {l} do not fit in {sites} sites")
    drawing = frame(name, sites)
    nmos = sg13_lv_nmos(drawing, FIRST_COLUMN, N_BOTTOM_MIN, N_W, l, fingers)
    pmos = sg13_lv_pmos(drawing, FIRST_COLUMN, P_BOTTOM, P_W, l, fingers)
    columns = sorted(nmos.source + nmos.drain)
    p_columns = sorted(pmos.source + pmos.drain)
    endcap = CONTACT / 2 + rule("M1.c1")

    # straps to the rails; even columns carry VSS up to the p-gates' bar, odd ones VDD down
    for index, (n_strap, p_strap) in enumerate(zip(columns, p_columns)):
        if index % 2:
            drawing.rect("Metal1", n_strap[0], 0, n_strap[2], n_strap[3])
            drawing.rect("Metal1", p_strap[0], N_CONTACT[0], p_strap[2], HEIGHT)
        else:
            drawing.rect("Metal1", n_strap[0], 0, n_strap[2], P_CONTACT[1])
            drawing.rect("Metal1", p_strap[0], p_strap[1], p_strap[2], HEIGHT)

    # each gate's pads on the sides of its finger that face its own net's column
    for finger, (n_gate, p_gate) in enumerate(zip(nmos.gate, pmos.gate)):
        left, right = columns[finger], columns[finger + 1]
        near_left = n_gate[0] + PAD_HALF
        near_right = n_gate[2] - PAD_HALF
        n_x, p_x = (near_right, near_left) if finger % 2 == 0 else (near_left, near_right)
        vdd_column, vss_column = (right, left) if finger % 2 == 0 else (left, right)
        pad(drawing, n_x, N_CONTACT, (n_gate[3], n_gate[3]))
        pad(drawing, p_x, P_CONTACT, (p_gate[1], p_gate[1]))
        drawing.rect("Metal1", min(n_x - endcap, vdd_column[0]), N_CONTACT[0], max(n_x + endcap, vdd_column[2]),
                     N_CONTACT[1])
        drawing.rect("Metal1", min(p_x - endcap, vss_column[0]), P_CONTACT[0], max(p_x + endcap, vss_column[2]),
                     P_CONTACT[1])
    return drawing
