"""The row frame shared with sg13g2_stdcell: rails, ties, wells, implant bands and bias tracks."""

from yoring.layout.devices import ntap1, ptap1
from yoring.layout.drawing import Drawing
from yoring.layout.rules import half_space, rule

HEIGHT = 3.78
SITE = 0.48
RAIL = 0.22
PSD_SIDE = 0.07
# some kit cells draw the pSD over their p-devices up to 0.16 past a side
# (sg13g2_buf_2, sg13g2_buf_8, sg13g2_decap_4, sg13g2_slgcp_1), not the frame's 0.07
KIT_PSD_REACH = 0.16
NWELL = (1.75, 4.17)
NWELL_SIDE = 0.24
P_BAND = (1.76, 3.60)
SUBSTRATE_TIE = (-0.15, 0.15)
SUBSTRATE_PSD = (-0.18, 0.18)
WELL_TIE = (3.63, 3.93)
TRACKS = {"VN": 0.84, "VP": 2.94}
ACCESS_Y = (1.26, 1.68, 2.10, 2.52)


def access_points(width):
    """Pin access points inside a cell of this width."""
    columns = [round(SITE * k, 3) for k in range(1, int(round(width / SITE)))]
    return [(x, y) for x in columns for y in ACCESS_Y]


def frame(name, sites, p_band=True, ties=True, bias=()):
    """A Drawing holding the frame of a cell of this many sites."""
    width = round(sites * SITE, 3)
    drawing = Drawing(name)
    drawing.width = width
    drawing.rect("prBoundary", 0, 0, width, HEIGHT)

    # rails
    drawing.pin("Metal1", 0, -RAIL, width, RAIL, "VSS")
    drawing.pin("Metal1", 0, HEIGHT - RAIL, width, HEIGHT + RAIL, "VDD")

    # ties under the rails
    if ties:
        ptap1(drawing, 0, width, *SUBSTRATE_TIE, SITE)
        drawing.rect("pSD", -PSD_SIDE, SUBSTRATE_PSD[0], width + PSD_SIDE, SUBSTRATE_PSD[1])
        ntap1(drawing, 0, width, *WELL_TIE, SITE)

    # wells and implants
    drawing.rect("NWell", -NWELL_SIDE, NWELL[0], width + NWELL_SIDE, NWELL[1])
    if p_band:
        drawing.rect("pSD", -PSD_SIDE, P_BAND[0], width + PSD_SIDE, P_BAND[1])

    # bias tracks stop half a Metal2 space inside each side, so that two cells on
    # different control voltages can sit side by side; a row joins them with straps
    inset = half_space("Mn.b")
    half = rule("Mn.a") / 2
    for net in bias:
        y = TRACKS[net]
        drawing.pin("Metal2", inset, y - half, width - inset, y + half, net)
    return drawing
