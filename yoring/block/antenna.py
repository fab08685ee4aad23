"""The kit's antenna rules on a routed layout, by its own KLayout deck (run_drc.py --antenna_only).

Sign-off leaves antennas out, so this check stands in for it on the routed block. It
fails on any marker, and on a run that gives no report or a report that can't be read.
"""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from yoring import kit

RUNNER = "libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(RuntimeError):
    pass


def markers(report):
    """Rules that ran and the markers of each, from a KLayout report database."""
    path = Path(report)
    if not path.is_file():
        raise AntennaError(f"no report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path} can't be read: {error}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise AntennaError(f"{path} is not a KLayout report database")

    rules = [category.findtext("name", "").strip("'") for category in categories.iter("category")]
    if not rules:
        raise AntennaError(f"{path} holds no rule, so the deck checked nothing")
    found = {rule: 0 for rule in rules}
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in found:
            raise AntennaError(f"{path}: a marker names the rule {rule!r}, which the report does not list")
        found[rule] += 1
    return found


def run(gds, top, folder, kit_name=kit.KIT, python=None):
    """Run the kit's antenna deck on gds in a fresh folder and return the markers of each rule."""
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise AntennaError(f"no layout {gds}")
    try:
        runner = kit.root(kit_name) / RUNNER
    except kit.KitError as error:
        raise AntennaError(str(error)) from None
    if not runner.is_file():
        raise AntennaError(f"kit {kit_name!r} has no {RUNNER}")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()

    # the kit's runner needs a Python with the klayout module
    python = python or os.environ.get("PYTHON_EXE") or "python3"
    command = [python, str(runner), f"--path={gds.resolve()}", f"--topcell={top}", "--antenna_only",
               f"--run_dir={folder.resolve()}"]
    with open(folder / "run_drc.log", "w") as log:
        process = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the antenna run wrote {len(reports)} reports in {folder}, not one "
                           f"(exit code {process.returncode}, log {folder / 'run_drc.log'})")
    found = markers(reports[0])
    if process.returncode != 0 and not any(found.values()):
        raise AntennaError(f"the antenna run ended with exit code {process.returncode} and no marker "
                           f"(log {folder / 'run_drc.log'})")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.block.antenna", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True, help="folder for the run")
    parser.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        found = run(args.gds, args.top, args.out, args.kit)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    broken = {rule: count for rule, count in found.items() if count}
    for rule, count in sorted(broken.items()):
        print(f"antenna: {args.top}: {count} markers of {rule}", file=sys.stderr)
    print(f"antenna: {args.top}: {len(found)} rules, {sum(broken.values())} markers")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
