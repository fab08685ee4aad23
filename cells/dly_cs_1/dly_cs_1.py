"""dly_cs_1: current-starved cascaded inverters, with VN on the control NMOS at each output."""

from yoring.layout.frame import TRACKS, frame
from yoring.layout.stage import Device, current_starved_chain, current_starved_place

# (input NMOS, control NMOS, input PMOS, added PMOS); the added PMOS of the first stage is
# 1.5 um in the schematic, above the 1.24 um that a p-device may reach, so each is drawn as
# two fingers
FIRST = (Device(0.55, 0.13), Device(0.325, 0.13), Device(0.75, 0.13), Device(1.50, 0.13, 2))
SECOND = (Device(0.60, 0.13), Device(0.20, 0.13), Device(0.50, 0.13), Device(1.00, 0.13, 2))


def build(first=FIRST, second=SECOND, name="dly_cs_1"):
    _, sites = current_starved_place([first, second])
    drawing = frame(name, sites, bias=("VN",))
    current_starved_chain(drawing, [first, second], "A", "X", TRACKS["VN"])
    return drawing
