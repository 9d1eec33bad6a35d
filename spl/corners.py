# ------------------------------------------------------------------------------
# corners.py    Corner table of the locked limits file
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "spl13hv.limits.toml"


class CornerError(Exception):
    pass


def corners(limits=LIMITS):
    path = Path(limits)
    if not path.is_file():
        raise CornerError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} cannot be read: {error}") from None
    found = table.get("corner", [])
    if not found:
        raise CornerError(f"{path} lists no corner")
    return found


def corner_by_name(name, limits=LIMITS):
    for corner in corners(limits):
        if corner["name"] == name:
            return corner
    raise CornerError(f"no corner {name} in {limits}")


def typical_corner(limits=LIMITS):
    found = [corner for corner in corners(limits) if corner["process"] == "tt"]
    if len(found) != 1:
        raise CornerError(f"{limits} must hold exactly one tt corner")
    return found[0]


def supply_level(supply, corner):
    """Voltage of a supply pin at a corner; VDDL and the like come from its params."""
    if supply == "VSS":
        return 0.0
    if supply == "VDD":
        return float(corner["vdd"])
    params = corner.get("params", {})
    if supply.lower() not in params:
        raise CornerError(f"corner {corner['name']} gives no level for supply {supply}")
    return float(params[supply.lower()])
