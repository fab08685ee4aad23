"""Facts read from a cell's own views: port directions from its Verilog, width from its layout."""

import re
from pathlib import Path

import numpy as np

from yoring.layout.layers import LAYERS


class ViewError(RuntimeError):
    pass


def verilog_directions(path, cell):
    """Port name to 'input', 'output' or 'inout', from module cell of a Verilog file."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"Verilog model {path} does not exist")
    text = re.sub(r"//.*", "", path.read_text())
    found = re.search(r"\bmodule\s+" + re.escape(cell) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise ViewError(f"{path} has no module {cell}")
    directions = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", found.group(1)):
        names = re.sub(r"\b(wire|reg)\b|\[[^\]]*\]", " ", names)
        for name in re.split(r"[\s,]+", names.strip()):
            if name:
                directions[name] = kind
    return directions


def cell_width(gds, cell, layer=LAYERS["prBoundary"]):
    """Width in um of the cell's prBoundary in a GDS file."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise ViewError(f"layout {gds} does not exist")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise ViewError(f"{gds} cannot be read as GDS: {error}") from None
    cells = {c.name: c for c in library.cells}
    if cell not in cells:
        raise ViewError(f"{gds} has no cell {cell}")
    polygons = cells[cell].get_polygons(layer=layer[0], datatype=layer[1], depth=0)
    if not polygons:
        found = sorted({p.datatype for p in cells[cell].get_polygons(depth=0) if p.layer == layer[0]})
        raise ViewError(f"{gds}: cell {cell} has no prBoundary on {layer[0]}/{layer[1]}"
                        + (f" (layer {layer[0]} has datatypes {found})" if found else ""))
    xs = np.concatenate([p.points[:, 0] for p in polygons])
    return float((xs.max() - xs.min()) * library.unit / 1e-6)
