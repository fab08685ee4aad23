"""Paths into the process kit under $PDK_ROOT."""

import json
import os
import pathlib

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def root(kit=KIT):
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    path = pathlib.Path(value) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit} under PDK_ROOT ({value})")
    return path


def deck_rules(kit=KIT):
    """Rule values that the kit's KLayout DRC deck reads."""
    path = root(kit) / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not path.exists():
        raise KitError(f"{kit} has no KLayout rule values at {path}")
    return json.loads(path.read_text())["drc_rules"]
