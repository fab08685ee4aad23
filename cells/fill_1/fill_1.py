"""fill_1: one site of rails, ties, well and implant, with no device."""

from yoring.layout.frame import frame


def build():
    return frame("fill_1", 1)
