"""dly_npvc_st_1: np-voltage-controlled inverter pair, a Schmitt trigger and an output inverter."""

from yoring.layout.frame import TRACKS, frame
from yoring.layout.schmitt import Schmitt
from yoring.layout.stage import Device, NpStage, bus_contact_x, cell_sites, chain, control_bus, p_control_bus, place

PAIR = NpStage(n=Device(0.30, 0.13), control_n=Device(0.30, 0.13), control_p=Device(0.55, 0.13), p=Device(0.55, 0.13))
TRIGGER = Schmitt(n=Device(0.36, 0.13), p=Device(0.60, 0.13), feedback_n=Device(0.30, 0.13),
                  feedback_p=Device(0.40, 0.13), out_n=Device(0.55, 0.13), out_p=Device(1.00, 0.13))


def build(pair=PAIR, trigger=TRIGGER, name="dly_npvc_st_1"):
    stages = [pair, pair, trigger]
    drawing = frame(name, cell_sites(stages), bias=("VN", "VP"))
    drawn = chain(drawing, stages, "A", "X")
    sources, _ = place(stages)
    x = bus_contact_x(sources[1])
    control_bus(drawing, drawn[:2], x, TRACKS["VN"])
    p_control_bus(drawing, drawn[:2], x, TRACKS["VP"])
    return drawing
