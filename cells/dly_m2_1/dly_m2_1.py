"""dly_m2_1: m-transistor cascaded inverters with m = 2, two devices in series on each side of each stage."""

from yoring.layout.frame import frame
from yoring.layout.stage import Device, cell_sites, chain

FIRST = (Device(0.30, 0.13, series=2), Device(0.59, 0.13, series=2))
SECOND = (Device(0.61, 0.13, series=2), Device(1.24, 0.13, series=2))


def build(first=FIRST, second=SECOND, name="dly_m2_1"):
    drawing = frame(name, cell_sites([first, second]))
    chain(drawing, [first, second], "A", "X")
    return drawing
