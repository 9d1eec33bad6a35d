# ------------------------------------------------------------------------------
# simulation.py    Kit, corners and ngspice runs of the tests
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from spl import corners, power
from spl.ngspice import MODELS, SpiceError, run_deck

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
    try:
        return power.printed(log, name)
    except power.PowerError as error:
        raise OutputError(str(error)) from None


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


def ngspice(folder, deck):
    """Run a deck in `folder`; a failed run fails the test with its log's end."""
    try:
        return run_deck(folder, "run", deck)
    except SpiceError as error:
        log = Path(folder) / "run.log"
        pytest.fail(f"{error}:\n{log.read_text()[-2000:] if log.is_file() else ''}")
