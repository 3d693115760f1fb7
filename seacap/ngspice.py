"""ngspice runs and their output files"""

import os
import pathlib
import shutil
import subprocess

import numpy as np

KIT = "ihp-sg13g2"
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs"},
}


class SimulationError(RuntimeError):
    """ngspice failed, or wrote nothing that can be read."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / KIT).is_dir():
        raise SimulationError(f"PDK_ROOT must point at a folder holding {KIT}")
    return pathlib.Path(root) / KIT


def model_lines(corner):
    """The .lib lines that load the kit's device models at a corner."""
    settings = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{settings['process']}",
        f".lib {models / 'cornerRES.lib'} res_{settings['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{settings['cap']}",
        f".temp {settings['temp']}",
    ]


def run(deck_text, folder, name="run", minutes=10):
    """Run one deck in batch mode in its own folder and return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran out of its {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "\nError" in log or log.startswith("Error"):
        raise SimulationError(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    return log


def read_wrdata(path, columns):
    """Read a file from ngspice's wrdata: pairs of scale and value columns, one pair per vector.

    Returns the scale and a dict of the named vectors. A missing file, a short row or text
    that is not a number fails.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: not a row of numbers") from error
        if len(values) != 2 * len(columns):
            raise SimulationError(f"{path}:{number}: {len(values)} columns, expected {2 * len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
