"""tap_1: two sites of well and substrate tie, for rows where substrate noise matters."""

from yoring.layout.devices import CONTACT
from yoring.layout.frame import HEIGHT, KIT_PSD_REACH, NWELL, frame
from yoring.layout.rules import half_space, rule

# kit cells put n+ Activ within 0.1 of their sides, so the substrate tie body keeps
# its pSD half a pSD space inside each side, which also leaves a full space between
# two taps
P_SIDE = half_space("pSD.b")

# a neighbour's pSD band reaching over the well tie body would make p+ Activ in the
# well, so the n+ Activ keeps pSD.d1 and its contacts Cnt.g1 beyond the widest band
N_SIDE = KIT_PSD_REACH + rule("pSD.d1")
N_CONTACT_SIDE = KIT_PSD_REACH + rule("Cnt.g1")
P_TOP = 1.42
N_BOTTOM = 1.99


def body(drawing, rows, columns, net, y0, y1):
    half = CONTACT / 2
    for y in rows:
        for x in columns:
            drawing.rect("Cont", x - half, y, x + half, y + CONTACT)
    endcap = rule("M1.c1")
    return drawing.pin("Metal1", columns[0] - half - endcap, y0, columns[-1] + half + endcap, y1, net, label=False)


def build():
    drawing = frame("tap_1", 2, p_band=False)
    width = drawing.width
    pitch = CONTACT + rule("Cnt.b")
    endcap = rule("M1.c1")

    # substrate tie body, its implant a pSD space below the neighbours' bands
    psd = (P_SIDE, width - P_SIDE)
    drawing.rect("pSD", psd[0], 0, psd[1], P_TOP + rule("pSD.c1"))
    drawing.rect("Activ", psd[0] + rule("pSD.c1"), 0, psd[1] - rule("pSD.c1"), P_TOP)
    rows = [0.26 + k * pitch for k in range(3)]
    body(drawing, rows, [width / 2], "VSS", 0, rows[-1] + CONTACT + endcap)

    # well tie body, NW.e inside the well, one contact column
    assert N_BOTTOM - NWELL[0] >= rule("NW.e")
    assert width / 2 - CONTACT / 2 >= max(N_CONTACT_SIDE, N_SIDE + rule("Cnt.c"))
    drawing.rect("Activ", N_SIDE, N_BOTTOM, width - N_SIDE, HEIGHT)
    rows = [2.34 + k * pitch for k in range(4)]
    body(drawing, rows, [width / 2], "VDD", rows[0] - endcap, HEIGHT)
    return drawing
