"""fill_2: two sites of rails, ties, well and implant, with no device."""

from yoring.layout.frame import frame


def build():
    return frame("fill_2", 2)
