# ------------------------------------------------------------------------------
# simulation.py    Kit, corners and ngspice runs of the tests
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from spl import corners
from spl.ngspice import MODELS, PDK_ROOT, spiceinit

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

LIMIT_TABLE = tomllib.loads(corners.LIMITS.read_text())
CORNERS     = {corner["name"]: corner for corner in corners.corners()}


class OutputError(Exception):
    pass


# ---------------------------------------------------------------- netlist ---

def extracted_netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extracted first")
    return path


# ---------------------------------------------------------------- parsing ---

def figure(log, name):
    if re.search(r"^\s*Error\b|no simulations run|simulation interrupted",
                 log, re.M | re.I):
        raise OutputError(f"ngspice reported an error before '{name}'")

    values = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.M)
    if len(values) != 1:
        raise OutputError(f"'{name} = number' printed {len(values)} times")

    try:
        value = float(values[0])
    except ValueError:
        raise OutputError(f"'{name}' is not a number: {values[0].strip()!r}")
    if not math.isfinite(value):
        raise OutputError(f"'{name}' is not finite: {value}")
    return value


# ------------------------------------------------------------------ decks ---

def header(title, corner, netlist):
    return "\n".join((
        f"* {title} at {corner['name']}",
        f".lib {MODELS} mos_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddl={corner['params']['vddl']}",
        f".include {netlist}",
        "",
    ))


# ngspice 45 reads the .spiceinit of its working folder ahead of the one
# named by SPICE_USERINIT_DIR, so both point at the run folder.
def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT),
                       SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice failed in {folder}:\n{log[-2000:]}"
    return log
