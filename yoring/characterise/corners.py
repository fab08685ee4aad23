"""Corners of the limits files, and the Liberty name of each, which the kit's convention gives."""

import argparse
import sys
from dataclasses import dataclass

from yoring.config import ConfigError, read_toml

DEFAULT_FILES = ("signoff/yoring.limits.toml", "benches/corners.toml")


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        """Library and file name by process, voltage and temperature (yoring_ss_1p08V_m40C)."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{abs(self.temp):g}".replace(".", "p")
        return f"yoring_{self.process}_{volts}V_{'m' if self.temp < 0 else ''}{degrees}C"


def read_limits(path):
    try:
        return read_toml(path, "limits file")
    except ConfigError as error:
        raise CornerError(str(error)) from None


def merge_limits(tables):
    """One table of corners from several files, which must name the same kit."""
    kits = {table["kit"] for table in tables if "kit" in table}
    if len(kits) > 1:
        raise CornerError(f"the corner files name different kits: {', '.join(sorted(kits))}")
    merged = {"corner": [corner for table in tables for corner in table.get("corner", [])]}
    if kits:
        merged["kit"] = kits.pop()
    return merged


def read_corner(limits, name):
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            try:
                return Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
            except KeyError as exc:
                raise CornerError(f"corner {name} has no {exc.args[0]}") from None
    names = [entry.get("name") for entry in limits.get("corner", [])]
    raise CornerError(f"no corner {name!r} in the limits (corners: {', '.join(map(str, names))})")


def every_corner(limits):
    return [read_corner(limits, entry.get("name")) for entry in limits.get("corner", [])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.characterise.corners",
                                     description="print CORNER:LIBRARY for every corner of the files")
    parser.add_argument("files", nargs="*", default=list(DEFAULT_FILES))
    args = parser.parse_args(argv)
    try:
        limits = merge_limits([read_limits(path) for path in args.files])
        corners = every_corner(limits)
    except CornerError as exc:
        print(f"corners: {exc}", file=sys.stderr)
        return 1
    libraries = [corner.library for corner in corners]
    if len(set(libraries)) != len(libraries):
        print(f"corners: two corners share a Liberty name: {' '.join(libraries)}", file=sys.stderr)
        return 1
    print(" ".join(f"{corner.name}:{corner.library}" for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
