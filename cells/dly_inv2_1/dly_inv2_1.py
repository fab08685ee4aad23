"""dly_inv2_1: cascaded inverter pair, a long-channel first stage and a drive stage."""

from yoring.frame import frame
from yoring.stage import Device, cell_sites, chain


FIRST = (Device(0.30, 0.39), Device(0.70, 0.39))
SECOND = (Device(0.74, 0.13), Device(1.12, 0.13))


def build(first=FIRST, second=SECOND, name="dly_inv2_1"):
    sites = cell_sites([first, second])
    drawing = frame(name, sites)
    chain(drawing, [first, second], "A", "X")
    return drawing
