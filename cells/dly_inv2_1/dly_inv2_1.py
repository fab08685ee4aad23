"""dly_inv2_1: cascaded inverter pair, a short input stage and a long-channel output stage."""

from yoring.layout.frame import frame
from yoring.layout.stage import Device, cell_sites, chain


FIRST = (Device(0.21, 0.13), Device(0.49, 0.13))
SECOND = (Device(0.77, 0.26, 2), Device(2.48, 0.26, 2))


def build(first=FIRST, second=SECOND, name="dly_inv2_1"):
    sites = cell_sites([first, second])
    drawing = frame(name, sites)
    chain(drawing, [first, second], "A", "X")
    return drawing
