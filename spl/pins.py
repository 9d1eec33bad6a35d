# ------------------------------------------------------------------------------
# pins.py    On-grid Metal2 pin access of the cell LEF
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from spl import template as T
from spl.cells import CELLS

NM          = 1000            # LEF numbers are held as integer nm
PIN_LAYER   = "Metal2"
CUT_LAYER   = "Via2"
TRACK_LAYER = "Metal3"
SUPPLY_USE  = {"POWER", "GROUND"}
FLOW_HOME   = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
TECH_LEF    = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lef", "sg13g2_tech.lef")

NUMBER      = r"-?\d+(?:\.\d+)?"
RECT        = re.compile(rf"^RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")


class PinError(Exception):
    pass


def nm(text):
    return int(round(float(text) * NM))


def um(value):
    return f"{value / NM:.3f}"


def points(count):
    return f"{count} access point" + ("" if count == 1 else "s")


# ------------------------------------------------------------- cell LEF ---

@dataclass
class Pin:
    name:   str
    use:    str = "SIGNAL"
    shapes: list = field(default_factory=list)     # layer, (x1, y1, x2, y2) in nm


@dataclass
class Macro:
    name: str
    pins: dict = field(default_factory=dict)


# Statements read and not needed; any other line is an error
SKIPPED = {
    "top":   {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"},
    "macro": {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"},
    "pin":   {"DIRECTION", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
              "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA"},
}


def read_cells(path):
    """Macros of a cell LEF with their pins and pin shapes."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path}: cell LEF is missing")
    text = path.read_text()
    if not text.strip():
        raise PinError(f"{path}: cell LEF is empty")

    macros = {}
    macro = pin = None
    context = "top"
    layer = None
    ended = False

    def fail(number, message):
        raise PinError(f"{path}, line {number}: {message}")

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]
        if ended:
            fail(number, f"text after END LIBRARY: '{line}'")

        if context == "top":
            if keyword == "MACRO" and len(words) == 2:
                macro = Macro(words[1])
                if macro.name in macros:
                    fail(number, f"macro {macro.name} twice")
                macros[macro.name] = macro
                context = "macro"
            elif keyword == "SITE" and len(words) == 2:
                context = "site"
            elif line == "END LIBRARY":
                ended = True
            elif keyword in SKIPPED["top"] and line.endswith(";"):
                pass
            else:
                fail(number, f"unparsed line '{line}'")

        elif context == "site":
            if keyword == "END":
                context = "top"
            elif not line.endswith(";"):
                fail(number, f"unparsed line '{line}'")

        elif context == "macro":
            if keyword == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    fail(number, f"{macro.name}: pin {words[1]} twice")
                pin = Pin(words[1])
                macro.pins[pin.name] = pin
                context = "pin"
            elif line == "OBS":
                context = "obs"
            elif line == f"END {macro.name}":
                context = "top"
            elif keyword in SKIPPED["macro"] and line.endswith(";"):
                pass
            else:
                fail(number, f"{macro.name}: unparsed line '{line}'")

        elif context == "pin":
            if line == "PORT":
                context = "port"
                layer = None
            elif line == f"END {pin.name}":
                context = "macro"
            elif keyword == "USE" and len(words) == 3 and words[2] == ";":
                pin.use = words[1]
            elif keyword in SKIPPED["pin"] and line.endswith(";"):
                pass
            else:
                fail(number, f"{macro.name} {pin.name}: unparsed line '{line}'")

        elif context in ("port", "obs"):
            owner = f"{macro.name} {pin.name}" if context == "port" else f"{macro.name} OBS"
            rect = RECT.match(line)
            if line == "END":
                context = "pin" if context == "port" else "macro"
            elif keyword == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
            elif rect:
                if layer is None:
                    fail(number, f"{owner}: RECT before any LAYER")
                x1, y1, x2, y2 = (nm(value) for value in rect.groups())
                if x1 >= x2 or y1 >= y2:
                    fail(number, f"{owner}: empty RECT '{line}'")
                if context == "port":
                    pin.shapes.append((layer, (x1, y1, x2, y2)))
            else:
                fail(number, f"{owner}: unparsed line '{line}'")

    if context != "top" or not ended:
        raise PinError(f"{path}: ends inside {context} {macro.name if macro else ''} without END LIBRARY".rstrip())
    if not macros:
        raise PinError(f"{path}: no MACRO")
    for macro in macros.values():
        for pin in macro.pins.values():
            if not pin.shapes:
                raise PinError(f"{path}: {macro.name} pin {pin.name} has no shape")
    return macros


# -------------------------------------------------------- technology LEF ---

@dataclass
class Via:
    cut:     int        # cut side in nm
    below:   list       # Metal2 overhang pairs in nm
    above:   list       # Metal3 overhang pairs in nm
    grid:    int        # manufacturing grid in nm

    def footprints(self, overhangs):
        """Half widths and half heights of the via's metal, either way round."""
        half = self.cut / 2
        found = set()
        for first, second in overhangs:
            found.add((half + first, half + second))
            found.add((half + second, half + first))
        return sorted(found)


def read_tech(path):
    """Via2 cut size, its Metal2 and Metal3 enclosures and the grid, from a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path}: technology LEF is missing")
    text = path.read_text()

    grid = re.findall(rf"^\s*MANUFACTURINGGRID\s+({NUMBER})\s*;", text, re.M)
    if len(grid) != 1:
        raise PinError(f"{path}: {len(grid)} MANUFACTURINGGRID statements")

    # layer order, to know which routing layers lie below and above the cut
    order = re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+(\S+)\s*;", text, re.M)
    names = [name for name, _ in order]
    if CUT_LAYER not in names:
        raise PinError(f"{path}: no LAYER {CUT_LAYER}")
    index = names.index(CUT_LAYER)
    routing = lambda part: [name for name, kind in part if kind == "ROUTING"]
    below = routing(order[:index])[-1:]
    above = routing(order[index + 1:])[:1]
    if below != [PIN_LAYER] or above != [TRACK_LAYER]:
        raise PinError(f"{path}: {CUT_LAYER} lies between {below} and {above}, "
                       f"not {PIN_LAYER} and {TRACK_LAYER}")

    block = re.search(rf"^LAYER\s+{CUT_LAYER}\s*\n(.*?)^END\s+{CUT_LAYER}\b", text, re.M | re.S)
    if block is None:
        raise PinError(f"{path}: LAYER {CUT_LAYER} has no END {CUT_LAYER}")
    widths, enclosures = [], {"BELOW": [], "ABOVE": []}
    for raw in block.group(1).splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "WIDTH":
            if len(words) != 3 or words[2] != ";":
                raise PinError(f"{path}: {CUT_LAYER}: unparsed line '{raw.strip()}'")
            widths.append(nm(words[1]))
        elif words[0] == "ENCLOSURE":
            side = words[1] if words[1] in enclosures else None
            values = words[2:] if side else words[1:]
            # Conditional enclosures (WIDTH, LENGTH, EXTRACUT) are not read, so
            # a tech LEF that has them stops the check instead of being half read.
            if len(values) != 3 or values[2] != ";" or not all(re.fullmatch(NUMBER, v) for v in values[:2]):
                raise PinError(f"{path}: {CUT_LAYER}: unparsed line '{raw.strip()}'")
            pair = (nm(values[0]), nm(values[1]))
            for key in ([side] if side else enclosures):
                enclosures[key].append(pair)

    if len(widths) != 1:
        raise PinError(f"{path}: {CUT_LAYER} has {len(widths)} WIDTH statements")
    for key, layer in (("BELOW", PIN_LAYER), ("ABOVE", TRACK_LAYER)):
        if not enclosures[key]:
            raise PinError(f"{path}: {CUT_LAYER} has no {layer} ENCLOSURE")
    return Via(widths[0], enclosures["BELOW"], enclosures["ABOVE"], nm(grid[0]))


# ---------------------------------------------------------------- access ---

def covered(box, rects):
    """True where the rectangle `box` lies inside the union of `rects`."""
    x1, y1, x2, y2 = box
    clipped = [(max(x1, a), max(y1, b), min(x2, c), min(y2, d))
               for a, b, c, d in rects if a < x2 and c > x1 and b < y2 and d > y1]
    xs = sorted({x1, x2, *[v for r in clipped for v in (r[0], r[2])]})
    ys = sorted({y1, y2, *[v for r in clipped for v in (r[1], r[3])]})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(a <= left and right <= c and b <= bottom and top <= d for a, b, c, d in clipped):
                return False
    return True


def tracks(low, high, pitch, offset):
    first = -((offset - low) // pitch)
    return [offset + pitch * k for k in range(first, (high - offset) // pitch + 1)]


@dataclass
class Access:
    cell:    str
    pin:     str
    points:  list = field(default_factory=list)    # (x, y) in nm
    reasons: list = field(default_factory=list)


def pin_access(cell, pin, via):
    """On-grid Via2 points of one pin and the reasons it misses, if any."""
    result = Access(cell, pin.name)
    site, offset, pitch = nm(T.SITE), nm(T.PIN_OFFSET), nm(T.TRACK)

    others = sorted({layer for layer, _ in pin.shapes if layer != PIN_LAYER})
    if others:
        result.reasons.append(f"not on {PIN_LAYER} (shapes on {', '.join(others)})")
    rects = [box for layer, box in pin.shapes if layer == PIN_LAYER]

    for x1, y1, x2, y2 in rects:
        if any(value % via.grid for value in (x1, y1, x2, y2)):
            result.reasons.append(f"off the {um(via.grid)} um grid at "
                                  f"({um(x1)} {um(y1)} {um(x2)} {um(y2)})")
        centre = (x1 + x2) / 2
        track = offset + site * round((centre - offset) / site)
        if centre != track:
            result.reasons.append(f"off track by {(centre - track) / NM:+.3f} um "
                                  f"(x {centre / NM:.4g}, track at {track / NM:.4g})")

    if rects:
        left, bottom = min(r[0] for r in rects), min(r[1] for r in rects)
        right, top = max(r[2] for r in rects), max(r[3] for r in rects)
        footprints = via.footprints(via.below)
        for x in tracks(left, right, site, offset):
            for y in tracks(bottom, top, pitch, nm(T.M3_OFFSET)):
                if any(covered((x - hx, y - hy, x + hx, y + hy), rects) for hx, hy in footprints):
                    result.points.append((x, y))

    count = len(result.points)
    if count < T.PIN_MIN_ACCESS:
        result.reasons.append(f"{points(count)}, needs {T.PIN_MIN_ACCESS}")
    return result


def least(accesses):
    """The pin with the fewest points, ties to the first cell and pin by name."""
    if not accesses:
        return None
    return min(accesses, key=lambda a: (len(a.points), a.cell, a.pin))


def check(macros, via, cells=None):
    """Access of every signal pin, by cell, for the cells of `cells` (all of spl/cells.py)."""
    cells = list(CELLS) if cells is None else cells
    missing = [name for name in cells if name not in macros]
    if missing:
        raise PinError(f"cells {', '.join(missing)} of spl/cells.py are not in the LEF")

    found = {}
    for name, macro in macros.items():
        listed = CELLS.get(name)
        if listed is not None:
            absent = [pin for pin in (*listed.inputs, *listed.outputs) if pin not in macro.pins]
            if absent:
                raise PinError(f"{name}: pins {', '.join(absent)} of spl/cells.py are not in the LEF")
        found[name] = [pin_access(name, pin, via) for pin in macro.pins.values()
                       if pin.use not in SUPPLY_USE]
    return found


# ---------------------------------------------------------------- report ---

def enclosures(pairs):
    return " or ".join(f"{first / NM:.3g} by {second / NM:.3g}" for first, second in pairs)


def report(found, via, out=None):
    out = out or sys.stdout
    width = max(len(name) for name in found)
    pads = " or ".join(f"{2 * hx / NM:.2f} x {2 * hy / NM:.2f}" for hx, hy in via.footprints(via.below))
    print(f"pins: Via2 cut {via.cut / NM:.2f} um, Metal2 enclosure {enclosures(via.below)} um, "
          f"Metal2 pad {pads} um, Metal3 enclosure {enclosures(via.above)} um", file=out)
    print(f"pins: Metal2 tracks x = {T.PIN_OFFSET} + {T.SITE} k, Metal3 tracks y = {T.TRACK} k, "
          f"at least {T.PIN_MIN_ACCESS} points a pin", file=out)

    print(f"pins: {'cell':<{width}}  {'pin':<5} {'track':>5}  points  at y (um)", file=out)
    for name, accesses in found.items():
        for access in sorted(accesses, key=lambda a: a.pin):
            xs = sorted({x for x, _ in access.points})
            track = ",".join(str(round((x - nm(T.PIN_OFFSET)) / nm(T.SITE))) for x in xs) or "-"
            ys = " ".join(f"{y / NM:.2f}" for _, y in access.points) or "-"
            print(f"pins: {name:<{width}}  {access.pin:<5} {track:>5}  {len(access.points):>6}  {ys}", file=out)

    print(f"pins: {'cell':<{width}}  least  pin", file=out)
    for name, accesses in found.items():
        lowest = least(accesses)
        if lowest is None:
            print(f"pins: {name:<{width}}  {'-':>5}  no signal pins", file=out)
        else:
            print(f"pins: {name:<{width}}  {len(lowest.points):>5}  {lowest.pin}", file=out)

    lowest = least([access for accesses in found.values() for access in accesses])
    if lowest is None:
        raise PinError("no signal pin in the LEF")
    print(f"pins: least {points(len(lowest.points))}, {lowest.cell} {lowest.pin}", file=out)

    misses = [access for accesses in found.values() for access in accesses if access.reasons]
    print(f"pins: {len(misses)} pins miss", file=out)
    for access in misses:
        print(f"{access.cell} {access.pin} {'; '.join(access.reasons)}", file=out)
    return misses, lowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count on-grid Metal2 to Metal3 access points of every signal pin.")
    parser.add_argument("--lef", default="build/lef/spl13hv.lef")
    parser.add_argument("--tech", default=TECH_LEF)
    args = parser.parse_args(argv)

    try:
        via = read_tech(args.tech)
        found = check(read_cells(args.lef), via)
        misses, _ = report(found, via)
    except PinError as error:
        print(f"pins: error: {error}", file=sys.stderr)
        return 1
    print(f"pins: {'FAIL' if misses else 'PASS'} {args.lef}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
