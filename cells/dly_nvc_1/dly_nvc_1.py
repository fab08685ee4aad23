"""dly_nvc_1: cascaded inverter pair whose pull-downs run through NMOS devices gated by VN."""

from yoring.layout.frame import TRACKS, frame
from yoring.layout.stage import Device, bus_contact_x, cell_sites, chain, control_bus, place

FIRST = (Device(0.36, 0.13), Device(0.36, 0.13), Device(0.40, 0.13))
SECOND = (Device(0.47, 0.13), Device(0.47, 0.13), Device(0.50, 0.13))


def build(first=FIRST, second=SECOND, name="dly_nvc_1"):
    drawing = frame(name, cell_sites([first, second]), bias=("VN",))
    drawn = chain(drawing, [first, second], "A", "X")
    sources, _ = place([first, second])
    control_bus(drawing, drawn, bus_contact_x(sources[1]), TRACKS["VN"])
    return drawing
