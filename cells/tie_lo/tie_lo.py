"""tie_lo: constant 0, from an n-device whose gate a diode-connected p-device holds high."""

from yoring.layout.frame import SITE, frame
from yoring.layout.stage import PIN_HALF, Device, tie

N = Device(0.60, 0.13)
P = Device(0.30, 0.13)
# the only access row below the gap is y = 1.26, so the pin reaches the next column
PIN_Y = 1.26


def build(name="tie_lo"):
    drawing = frame(name, 4)
    strap = tie(drawing, 2 * SITE - 0.51, N, P, diode="p")
    x = (strap[0] + strap[2]) / 2
    drawing.pin("Metal1", x - PIN_HALF, min(strap[1], PIN_Y - PIN_HALF), x + PIN_HALF, max(strap[3], PIN_Y + PIN_HALF),
                "LO")
    drawing.pin("Metal1", x - PIN_HALF, PIN_Y - PIN_HALF, x + SITE + PIN_HALF, PIN_Y + PIN_HALF, "LO", label=False)
    return drawing
