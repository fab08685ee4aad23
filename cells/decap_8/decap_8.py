"""decap_8: gate-oxide decoupling on eight sites, two fingers of each device."""

from yoring.layout.decap import decap


def build():
    return decap("decap_8", 8, 2)
