"""decap_4: gate-oxide decoupling on four sites, one finger of each device."""

from yoring.layout.decap import decap


def build():
    return decap("decap_4", 4, 1)
