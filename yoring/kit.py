"""Paths into the process kit under $PDK_ROOT."""

import json
import os
import pathlib
import re

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def root(kit=KIT, environ=None):
    environ = os.environ if environ is None else environ
    value = environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds the kit")
    if not pathlib.Path(value).is_dir():
        raise KitError(f"PDK_ROOT names no folder ({value})")
    path = pathlib.Path(value) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under $PDK_ROOT")
    return path


def ngspice_setup(kit=KIT, environ=None):
    """The kit's folder, checked for the ngspice start-up file and the MOSFET corners."""
    path = root(kit, environ)
    for need in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not (path / need).is_file():
            raise KitError(f"kit {kit!r} has no {need} under $PDK_ROOT/{kit}")
    return path


def deck_rules(kit=KIT):
    """Rule values that the kit's KLayout DRC decks read.

    Most come from the decks' value table. The maximal deck writes a few into its own
    rules (M2.c1 among them); those are read from the message of each rule's output.
    """
    decks = root(kit) / "libs.tech/klayout/tech/drc/rule_decks"
    path = decks / "sg13g2_tech_default.json"
    if not path.exists():
        raise KitError(f"kit {kit!r} has no KLayout rule values at {path}")
    values = json.loads(path.read_text())["drc_rules"]
    maximal = decks / "sg13g2_maximal.drc"
    if maximal.exists():
        for name, value in re.findall(r'output\("([\w.]+)", "[^"\n]*= ([0-9.]+)"\)', maximal.read_text()):
            values.setdefault(name.replace(".", "_"), float(value))
    return values
