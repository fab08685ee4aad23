"""One ngspice run in a folder of its own, its log read for faults, and its waveforms read back.

No run is timed by the clock. Each deck has a fixed stop time and maximum step, and
ngspice gives up by its own counts: ITL4 iterations at a time point before it cuts the
step, and an abort once the step has shrunk below its minimum ('timestep too small').
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FAULT = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|iteration limit|aborted", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def check_log(text, returncode, folder):
    """Raise SimulationError when ngspice exited badly or its log names a fault."""
    fault = FAULT.search(text)
    if returncode != 0 or fault:
        what = fault.group(0).strip() if fault else f"exit code {returncode}"
        line = next((l.strip() for l in text.splitlines() if fault and fault.group(0) in l), "")
        raise SimulationError(f"ngspice failed in {folder}: {what}" + (f" ({line})" if line and line != what else ""))


def prepare(folder, deck, netlist, kit_path):
    """A fresh run folder with the kit's .spiceinit, the netlist as cell.spice and the deck as deck.sp."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_path / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    shutil.copyfile(netlist, folder / "cell.spice")
    (folder / "deck.sp").write_text(deck)
    return folder, dict(os.environ, PDK=kit_path.name, PDK_ROOT=str(kit_path.parent))


def run(folder, deck, netlist, kit_path, kit):
    """Run deck in a fresh folder beside a copy of the netlist and return its waveforms by name."""
    folder, environ = prepare(folder, deck, netlist, kit_path)
    environ["PDK"] = kit
    try:
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environ, stdout=log,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    check_log((folder / "ngspice.log").read_text(errors="replace"), process.returncode, folder)
    return read_wrdata(folder / "wave.txt")


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    with open(path) as f:
        names = f.readline().split()
        rows = [line for line in f if line.strip()]
    if not names:
        raise SimulationError(f"{path}: no names on the first line")
    if not rows:
        raise SimulationError(f"{path}: no data under the names {names}")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for names {names}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}
