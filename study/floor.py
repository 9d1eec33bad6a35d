# ------------------------------------------------------------------------------
# floor.py    Threshold voltages of the library's devices and the supply floor
# ------------------------------------------------------------------------------
# Sign-off runs this as the command of bench "floor", once at each of its
# corners. It reads the cell's extracted netlist, takes the pass NMOS and the
# PMOS of the restoring inverter at their drawn sizes, and sweeps each one's
# gate at |VDS| = 0.1 V in the corner's models. VT comes from two methods:
#
#   constant current   |VGS| where |ID| = 100 nA * W / L
#   extrapolation      the linear-region tangent at the largest gm, crossing
#                      ID = 0, less VDS / 2
#
# The floor is VTN + |VTP| and the paper's optimum supply 2 (VTN + |VTP|)
# ("Single Ended Pass-Transistor Logic", sections 2 and 7), both by the
# constant-current values, at zero source-bulk voltage.
#
# At the typical process the bench also runs the fast corner's conditions, ff
# models at 3.6 V and -40 C, with the header's model sections changed from tt
# to ff, because the fast corner is not a sign-off corner yet. Those figures
# end in _ff.

import argparse
import os
import re
import sys
from pathlib import Path

from spl import block, rule_check
from spl.ngspice import SpiceError, run_deck

VDS_V      = 0.1
CURRENT_A  = 100e-9     # times W / L
STEP_V     = 0.005
FAST       = {"process": "ff", "vdd": 3.6, "temp": -40}
SUPPLIES   = ("VDD", "VDDL", "VSS")


class FloorError(Exception):
    pass


# ---------------------------------------------------------------- devices ---

def devices(path, cell):
    """The pass NMOS and the restoring inverter's PMOS of `cell` in `path`.

    The extracted wiring capacitors are left out, since the devices and their
    connections alone say which is which.
    """
    if not Path(path).is_file():
        raise FloorError(f"{path} is missing")
    try:
        subcircuits = block.read_subcircuits(Path(path).read_text())
    except block.NetlistError as error:
        raise FloorError(f"{path}: {error}") from None
    if cell not in subcircuits:
        raise FloorError(f"{path} has no subcircuit {cell}")
    subcircuit = subcircuits[cell]
    try:
        found = [rule_check.read_device(words, number, path) for number, words in subcircuit["instances"]]
        stage = rule_check.restoring_stage(found, [port for port in subcircuit["ports"] if port in SUPPLIES])
    except rule_check.RuleError as error:
        raise FloorError(f"{path}: {cell}: {error}") from None
    return stage["pass"], stage["p"]


# ------------------------------------------------------------------- deck ---

def corner_header(header, process=None, temp=None, vdd=None):
    """The header, with its MOS sections, temperature and supply changed."""
    text = header
    if process:
        text, count = re.subn(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)mos_\w+",
                              rf"\1mos_{process}", text, flags=re.M)
        if count != 2:
            raise FloorError(f"the header has {count} MOS model sections, not 2")
    for key, value, pattern in (("temp", temp, r"^\.temp\s+\S+"),
                                ("vdd", vdd, r"^\.param\s+vdd\s*=\s*\S+")):
        if value is None:
            continue
        line = f".temp {value}" if key == "temp" else f".param vdd={value}"
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise FloorError(f"the header sets {key} {count} times, not once")
    return text


def header_vdd(header):
    values = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if len(values) != 1:
        raise FloorError(f"the header sets vdd {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise FloorError(f"the header's vdd is not a number: {values[0]}") from None


def deck(header, nmos, pmos, data):
    vdd = header_vdd(header)
    return "\n".join((
        "threshold sweeps of the pass NMOS and the restoring PMOS",
        header.rstrip(),
        f"VGN gn 0 0",
        f"VDN dn 0 {VDS_V}",
        f"XMN dn gn 0 0 {nmos.model} w={nmos.width:g}u l={nmos.length:g}u ng={nmos.fingers}",
        f"VS  sp 0 {{vdd}}",
        f"VGP gp 0 {{vdd}}",
        f"VDP dp 0 {{vdd - {VDS_V}}}",
        f"XMP dp gp sp sp {pmos.model} w={pmos.width:g}u l={pmos.length:g}u ng={pmos.fingers}",
        ".control",
        "set num_threads=1",
        f"dc VGN 0 {vdd:g} {STEP_V}",
        f"wrdata {data}_n.txt -i(VDN)",
        f"dc VGP {vdd:g} 0 -{STEP_V}",
        "let vsg = v(sp) - v(gp)",
        f"wrdata {data}_p.txt vsg i(VDP)",
        ".endc",
        ".end",
        "",
    ))


# ------------------------------------------------------------- threshold ---

def read_sweep(path):
    """(gate drive, |drain current|) pairs, in rising gate drive."""
    if not Path(path).is_file():
        raise FloorError(f"{path} is missing")
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FloorError(f"{path}: line {number} is not numbers: {line.strip()}") from None
        if len(values) == 2:
            points.append((values[0], abs(values[1])))
        elif len(values) == 4:
            points.append((values[1], abs(values[3])))
        else:
            raise FloorError(f"{path}: line {number} has {len(values)} columns")
    points.sort()
    if len(points) < 10:
        raise FloorError(f"{path} holds {len(points)} points")
    return points


def constant_current(points, width, length):
    """Gate drive at which the current first reaches CURRENT_A * W / L."""
    target = CURRENT_A * width / length
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 < target <= i1:
            return v0 + (target - i0) * (v1 - v0) / (i1 - i0)
    raise FloorError(f"the current never crosses {target:.3g} A")


def extrapolated(points, vds=VDS_V):
    """Linear extrapolation at the largest transconductance, less VDS / 2."""
    slopes = [((i1 - i0) / (v1 - v0), (v0 + v1) / 2, (i0 + i1) / 2)
              for (v0, i0), (v1, i1) in zip(points, points[1:])]
    gm, gate, current = max(slopes)
    if gm <= 0:
        raise FloorError("the current never rises with the gate")
    return gate - current / gm - vds / 2


def thresholds(folder, nmos, pmos):
    n = read_sweep(folder / "sweep_n.txt")
    p = read_sweep(folder / "sweep_p.txt")
    return {
        "vtn_cc": constant_current(n, nmos.width, nmos.length),
        "vtn_gm": extrapolated(n),
        "vtp_cc": constant_current(p, pmos.width, pmos.length),
        "vtp_gm": extrapolated(p),
    }


def run(folder, header, nmos, pmos):
    try:
        log = run_deck(folder, "floor", deck(header, nmos, pmos, "sweep"))
    except SpiceError as error:
        raise FloorError(str(error)) from None
    if re.search(r"^\s*Error\b", log, re.M):
        raise FloorError(f"ngspice printed an error in {folder / 'floor.log'}")
    values = thresholds(folder, nmos, pmos)
    values["floor"] = values["vtn_cc"] + values["vtp_cc"]
    values["optimum"] = 2 * values["floor"]
    return values


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold voltages and the supply floor")
    parser.add_argument("--cell", default="INV_RA_X1")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/study/floor"))
    args = parser.parse_args(argv)
    try:
        for name in ("netlist", "header", "process"):
            if not getattr(args, name):
                raise FloorError(f"no {name}: give --{name} or run under signoff")
        if not Path(args.header).is_file():
            raise FloorError(f"{args.header} is missing")
        header = Path(args.header).read_text()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        nmos, pmos = devices(args.netlist, args.cell)
        print(f"* pass NMOS {nmos.name} {nmos.width:g}/{nmos.length:g} um, "
              f"restoring PMOS {pmos.name} {pmos.width:g}/{pmos.length:g} um")
        runs = [("", header)]
        if args.process == "tt":
            runs.append(("_ff", corner_header(header, **FAST)))
        for suffix, text in runs:
            values = run(out / f"corner{suffix or '_own'}", text, nmos, pmos)
            for name, value in values.items():
                print(f"{name}{suffix} = {value:.4f}")
    except (FloorError, rule_check.RuleError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
