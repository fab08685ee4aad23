"""Writes signoff/abut_CELL.toml for each yoring row cell: that cell beside every row cell of sg13g2_stdcell."""

import argparse
import json
import re
import sys
from pathlib import Path

from yoring import kit
from yoring.config import ROOT, ConfigError, read_toml

GENERATOR = "yoring/layout/abutment.py"
CONFIG = "signoff/yoring.toml"
LIMITS = "signoff/yoring.limits.toml"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE = "CoreSite"
LIBRARY_KEYS = ("layout", "mag_path", "schematic", "lef", "verilog")
CELL_KEYS = ("layout", "schematic", "lef", "verilog", "ports", "joined")

# top-level LEF blocks that end with END and their own name or keyword
NAMED_BLOCKS = {"SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}
KEYWORD_BLOCKS = {"PROPERTYDEFINITIONS", "UNITS", "SPACING"}


class AbutmentError(ValueError):
    pass


class Tokens:
    def __init__(self, text, origin):
        text = re.sub(r"#[^\n]*", "", text)
        self.items = re.findall(r'"[^"]*"|;|[^\s;]+', text)
        self.position = 0
        self.origin = origin

    def next(self, inside):
        if self.position >= len(self.items):
            raise AbutmentError(f"{self.origin}: file ends inside {inside}")
        self.position += 1
        return self.items[self.position - 1]

    def done(self):
        return self.position >= len(self.items)

    def statement(self, inside):
        words = []
        while (word := self.next(inside)) != ";":
            words.append(word)
        return words

    def skip_to_end(self, name, inside):
        previous = None
        while (word := self.next(inside)) != name or previous != "END":
            previous = word


def _macro(tokens, name):
    inside = f"MACRO {name}"
    found = {}
    while True:
        word = tokens.next(inside)
        if word == "END":
            end = tokens.next(inside)
            if end != name:
                raise AbutmentError(f"{tokens.origin}: MACRO {name} ends with END {end}")
            return found
        if word == "PIN":
            tokens.skip_to_end(tokens.next(inside), inside)
        elif word == "OBS":
            while tokens.next(inside) != "END":
                pass
        elif word in ("CLASS", "SITE", "SIZE"):
            words = tokens.statement(inside)
            if not words:
                raise AbutmentError(f"{tokens.origin}: MACRO {name} has an empty {word} statement")
            found[word] = words
        elif word == "MACRO":
            raise AbutmentError(f"{tokens.origin}: MACRO {name} has no END before the next MACRO")
        else:
            tokens.statement(inside)


def statements(path):
    """{name: {keyword: words}} of the CLASS, SITE and SIZE statements of every MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise AbutmentError(f"LEF {path} does not exist")
    tokens = Tokens(path.read_text(errors="replace"), path)
    found = {}
    while not tokens.done():
        word = tokens.next("the library")
        if word == "MACRO":
            name = tokens.next("a MACRO statement")
            found[name] = _macro(tokens, name)
        elif word in NAMED_BLOCKS:
            tokens.skip_to_end(tokens.next(word), word)
        elif word in KEYWORD_BLOCKS:
            tokens.skip_to_end(word, word)
        elif word == "END":
            tokens.next("END")
        else:
            tokens.statement(word)
    return found


def macros(path):
    """{name: (class words, site name)} of every MACRO in a LEF file."""
    found = {}
    for name, words in statements(path).items():
        for keyword in ("CLASS", "SITE"):
            if keyword not in words:
                raise AbutmentError(f"{path}: MACRO {name} has no {keyword}")
        found[name] = (words["CLASS"], words["SITE"][0])
    return found


def sizes(path):
    """{name: (width, height)} in um of every MACRO in a LEF file that gives its SIZE."""
    found = {}
    for name, words in statements(path).items():
        if "SIZE" not in words:
            continue
        size = words["SIZE"]
        try:
            if len(size) != 3 or size[1] != "BY":
                raise ValueError
            found[name] = (float(size[0]), float(size[2]))
        except ValueError:
            raise AbutmentError(f"{path}: SIZE of {name} is not 'SIZE W BY H ;' but {' '.join(size)}") from None
    return found


def kit_row_cells(path, site=SITE):
    """Macros of CLASS CORE on the site, fill and antenna cells among them, in the LEF's order."""
    names = [name for name, (kind, on) in macros(path).items() if kind[0] == "CORE" and on == site]
    if not names:
        raise AbutmentError(f"{path} has no MACRO of CLASS CORE on SITE {site}")
    return names


def yoring_row_cells(config):
    """(the library table, {cell: its own [[cell]] view keys}) for every row cell listed in the configuration."""
    path = Path(config)
    try:
        settings = read_toml(path, "configuration")
    except ConfigError as error:
        raise AbutmentError(str(error)) from None
    library = settings.get("library", {})
    if not library.get("cells"):
        raise AbutmentError(f"{path} lists no cells in [library]")
    entries = {entry["name"]: entry for entry in settings.get("cell", [])}
    row_default = library.get("row", True)
    cells = {}
    for name in library["cells"]:
        entry = entries.get(name, {})
        if entry.get("row", row_default):
            cells[name] = {key: entry[key] for key in CELL_KEYS if key in entry}
    return library, cells


def _value(value):
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return json.dumps(value, ensure_ascii=False)


def configuration(cell, library, own, kit_cells, lef_shown):
    lines = [
        f"# generated by {GENERATOR} from {CONFIG} and {lef_shown}; do not edit",
        f"# {cell} beside each of the {len(kit_cells)} row cells of sg13g2_stdcell on {SITE}, the CORE SPACER and CORE ANTENNACELL macros among them",
        f'include = "{LIMITS}"',
        "",
        "[library]",
        f"cells = [{_value(cell)}]",
    ]
    lines += [f"{key} = {_value(library[key])}" for key in LIBRARY_KEYS if key in library]
    lines.append("abuts = [")
    lines += [f"    {_value(name)}," for name in kit_cells]
    lines.append("]")
    if own:
        lines += ["", "[[cell]]", f"name = {_value(cell)}"]
        lines += [f"{key} = {_value(value)}" for key, value in own.items()]
    return "\n".join(lines) + "\n"


def generate(root=ROOT):
    """{path relative to root: text} of every abutment configuration."""
    lef_shown = f"$PDK_ROOT/{kit.KIT}/{KIT_LEF}"
    kit_cells = kit_row_cells(kit.root() / KIT_LEF)
    library, cells = yoring_row_cells(Path(root) / CONFIG)
    return {f"signoff/abut_{cell}.toml": configuration(cell, library, own, kit_cells, lef_shown) for cell, own in cells.items()}


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        files = generate(ROOT)
    except (AbutmentError, kit.KitError) as error:
        raise SystemExit(f"abutment: {error}")

    # configurations of cells that are no longer listed go
    for stale in (ROOT / "signoff").glob("abut_*.toml"):
        if str(stale.relative_to(ROOT)) not in files:
            stale.unlink()
            print(f"removed {stale.relative_to(ROOT)}")
    for name, text in files.items():
        (ROOT / name).write_text(text)
        print(name)


if __name__ == "__main__":
    sys.exit(main())
