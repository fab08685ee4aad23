"""tie_hi: constant 1, from a p-device whose gate a diode-connected n-device holds low."""

from yoring.layout.frame import SITE, frame
from yoring.layout.stage import PIN_HALF, Device, tie

N = Device(0.30, 0.13)
P = Device(0.80, 0.13)
# two access points on the output's column, at y = 2.10 and 2.52
PIN = (2.10 - PIN_HALF, 2.52 + PIN_HALF)


def build(name="tie_hi"):
    drawing = frame(name, 3)
    strap = tie(drawing, 2 * SITE - 0.51, N, P, diode="n")
    x = (strap[0] + strap[2]) / 2
    drawing.pin("Metal1", x - PIN_HALF, min(strap[1], PIN[0]), x + PIN_HALF, max(strap[3], PIN[1]), "HI")
    return drawing
