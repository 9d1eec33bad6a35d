# ------------------------------------------------------------------------------
# block.py    Block netlist to structural Verilog
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from spl import template
from spl.cells import CELLS

CELL_FOLDER = Path(__file__).resolve().parent.parent / "cells"
SUPPLIES    = {pin for cell in CELLS.values() for pin in cell.supplies}
DIRECTIONS  = {"I": "input", "O": "output", "B": "inout"}

BIT         = re.compile(r"^([A-Za-z_][A-Za-z0-9_$]*)\[(\d+)\]$")
PLAIN       = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
RANGE       = re.compile(r"^([A-Za-z_][A-Za-z0-9_$]*)\[(\d+):(\d+)\]$")
SYMBOL_PIN  = re.compile(r"^B\s+5\s.*\{.*\bname=([^\s}]+)")
MISSING     = re.compile(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", re.MULTILINE)


class NetlistError(Exception):
    pass


def bus_bits(port):
    """Bits of a PININFO name; xschem writes a bus as NAME[MSB:LSB]."""
    match = RANGE.match(port)
    if not match:
        return [port]
    name, first, last = match.group(1), int(match.group(2)), int(match.group(3))
    step = 1 if last >= first else -1
    return [f"{name}[{bit}]" for bit in range(first, last + step, step)]


# ---------------------------------------------------------------- reading ---

def logical_lines(text):
    """Joined SPICE lines with their first line numbers, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            lines.append([number, line[1:]])
        elif not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a line")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.split(";")[0].strip()])
    return lines


def read_subcircuits(text):
    missing = MISSING.search(text)
    if missing:
        raise NetlistError(f"xschem found no symbol for {missing.group(1)} "
                           f"({missing.group(2)})")

    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = {"name": words[1], "ports": ports, "directions": {},
                       "instances": [], "others": []}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            current = None
        elif current is None:
            continue
        elif keyword == ".pininfo":
            for item in words[1:]:
                port, _, code = item.rpartition(":")
                if code.upper() not in DIRECTIONS or not port:
                    raise NetlistError(f"line {number}: bad PININFO item '{item}'")
                for bit in bus_bits(port):
                    current["directions"][bit] = DIRECTIONS[code.upper()]
        elif keyword.startswith("x"):
            current["instances"].append((number, words))
        else:
            current["others"].append((number, line))

    if current is not None:
        raise NetlistError(f".subckt {current['name']} has no .ends")
    return subcircuits


def symbol_pins(cell, folder):
    path = Path(folder) / cell / f"{cell}.sym"
    if not path.is_file():
        raise NetlistError(f"no subcircuit and no symbol {path} for cell {cell}")
    pins = []
    for line in path.read_text().splitlines():
        match = SYMBOL_PIN.match(line)
        if match:
            pins.append(match.group(1))
    return pins


def cell_pins(cell, subcircuits, folder):
    if cell not in CELLS:
        raise NetlistError(f"unknown cell {cell}, not in spl/cells.py")
    if cell in subcircuits:
        pins = subcircuits[cell]["ports"]
    else:
        pins = symbol_pins(cell, folder)

    known = CELLS[cell]
    expected = set(known.inputs) | set(known.outputs) | set(known.supplies)
    if set(pins) != expected or len(pins) != len(expected):
        raise NetlistError(f"cell {cell} has pins {' '.join(pins)}, "
                           f"spl/cells.py lists {' '.join(sorted(expected))}")
    return pins


# ---------------------------------------------------------------- netlist ---

def read_block(text, top=None, folder=CELL_FOLDER):
    subcircuits = read_subcircuits(text)
    if not subcircuits:
        raise NetlistError("no .subckt in the netlist")
    if top is None:
        top = next(iter(subcircuits))
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top} in the netlist")
    block = subcircuits[top]

    if block["others"]:
        number, line = block["others"][0]
        raise NetlistError(f"line {number}: not a cell instance: {line}")
    if not block["instances"]:
        raise NetlistError(f"{top} holds no cell instance")

    ports = [port for port in block["ports"] if port not in SUPPLIES]
    for port in ports:
        if port not in block["directions"]:
            raise NetlistError(f"port {port} has no direction in PININFO")

    instances = []
    names = set()
    for number, words in block["instances"]:
        words = [word for word in words if "=" not in word]
        if len(words) < 3:
            raise NetlistError(f"line {number}: instance needs nets and a cell: "
                               f"{' '.join(words)}")
        name, nets, cell = words[0], words[1:-1], words[-1]
        if name in names:
            raise NetlistError(f"line {number}: instance {name} given twice")
        names.add(name)

        pins = cell_pins(cell, subcircuits, folder)
        if len(nets) != len(pins):
            raise NetlistError(f"line {number}: {name} has {len(nets)} nets, "
                               f"cell {cell} has {len(pins)} pins")

        # OpenROAD joins supplies by pin name, so a supply pin tied to
        # another net would be joined wrongly without a word.
        connections = []
        for pin, net in zip(pins, nets):
            if pin in CELLS[cell].supplies:
                if net != pin:
                    raise NetlistError(f"line {number}: supply pin {name}/{pin} "
                                       f"is on net {net}, not {pin}")
                continue
            if net in SUPPLIES:
                raise NetlistError(f"line {number}: signal pin {name}/{pin} "
                                   f"is on supply {net}")
            connections.append((pin, net))
        instances.append((name, cell, connections))

    return {"name": top, "ports": ports, "directions": block["directions"],
            "instances": instances}


# ---------------------------------------------------------------- Verilog ---

def identifier(name):
    return name if PLAIN.match(name) else f"\\{name} "


def reference(name):
    match = BIT.match(name)
    if match:
        return f"{identifier(match.group(1))}[{match.group(2)}]"
    return identifier(name)


def group(names):
    """Scalars and buses in first-seen order, as (base, bits or None)."""
    order = []
    bits = {}
    scalars = set()
    for name in names:
        match = BIT.match(name)
        base = match.group(1) if match else name
        if match:
            if base in scalars:
                raise NetlistError(f"{base} is used as a scalar and as a bus")
            if base not in bits:
                bits[base] = []
                order.append(base)
            bits[base].append(int(match.group(2)))
        else:
            if base in bits:
                raise NetlistError(f"{base} is used as a scalar and as a bus")
            if base not in scalars:
                scalars.add(base)
                order.append(base)

    groups = []
    for base in order:
        if base in scalars:
            groups.append((base, None))
            continue
        indices = sorted(set(bits[base]))
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise NetlistError(f"bus {base} has gaps: {indices}")
        groups.append((base, (indices[-1], indices[0])))
    return groups


def declaration(kind, base, bits):
    span = "" if bits is None else f"[{bits[0]}:{bits[1]}] "
    return f"  {kind:<7}{span}{identifier(base)};"


def write_verilog(block, source="netlist"):
    ports = group(block["ports"])
    port_bases = {base for base, _ in ports}

    directions = {}
    for port in block["ports"]:
        match = BIT.match(port)
        base = match.group(1) if match else port
        directions.setdefault(base, set()).add(block["directions"][port])
    for base, kinds in directions.items():
        if len(kinds) > 1:
            raise NetlistError(f"bus {base} mixes directions {' '.join(sorted(kinds))}")

    nets = [net for _, _, connections in block["instances"] for _, net in connections]
    wires = [(base, bits) for base, bits in group(nets) if base not in port_bases]

    lines = [f"// Structural netlist of {block['name']}, written by spl/block.py "
             f"from {source}",
             "",
             f"module {identifier(block['name'])} ("
             + ", ".join(identifier(base) for base, _ in ports) + ");"]

    # declarations
    for base, bits in ports:
        lines.append(declaration(directions[base].pop(), base, bits))
    if wires:
        lines.append("")
    for base, bits in wires:
        lines.append(declaration("wire", base, bits))

    # instances
    lines.append("")
    for name, cell, connections in block["instances"]:
        pins = ", ".join(f".{pin}({reference(net)})" for pin, net in connections)
        lines.append(f"  {cell} {identifier(name)} ({pins});")

    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# -------------------------------------------------------- template in Tcl ---

def template_tcl():
    tap = [cell.name for cell in CELLS.values() if cell.kind == "tap"]
    fill = [cell.name for cell in CELLS.values() if cell.kind == "fill"]
    if len(tap) != 1 or not fill:
        raise NetlistError("spl/cells.py must list exactly one tap and a filler")

    values = [
        ("site_name",     template.SITE_NAME),
        ("site_width",    template.SITE),
        ("track_pitch",   template.TRACK),
        ("row_height",    template.HEIGHT),
        ("pin_offset",    template.PIN_OFFSET),
        ("m3_offset",     template.M3_OFFSET),
        ("rail_width",    template.RAIL),
        ("grid",          template.GRID),
        ("tap_pitch_max", template.TAP_PITCH_MAX),
        ("latchup",       template.LATCHUP),
        ("tap_cell",      tap[0]),
        ("fill_cells",    "{" + " ".join(fill) + "}"),
        ("supplies",      "{" + " ".join(sorted(SUPPLIES)) + "}"),
    ]
    lines = ["# Row template of spl13hv, written by spl/block.py from spl/template.py", ""]
    for name, value in values:
        if isinstance(value, float):
            value = f"{round(value, 6):g}"
        lines.append(f"set {name:<14} {value}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(prog="spl/block.py",
                                     description="Block netlist to structural Verilog")
    commands = parser.add_subparsers(dest="command", required=True)

    verilog = commands.add_parser("verilog", help="SPICE block netlist to Verilog")
    verilog.add_argument("netlist")
    verilog.add_argument("-o", "--output", required=True)
    verilog.add_argument("--top", help="block subcircuit (default: the first)")
    verilog.add_argument("--cells", default=str(CELL_FOLDER),
                         help="folder of cell symbols")

    tcl = commands.add_parser("tcl", help="template numbers as Tcl variables")
    tcl.add_argument("-o", "--output", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "verilog":
            path = Path(arguments.netlist)
            if not path.is_file():
                raise NetlistError(f"no netlist {path}")
            block = read_block(path.read_text(), arguments.top, arguments.cells)
            text = write_verilog(block, path.name)
        else:
            text = template_tcl()
    except NetlistError as error:
        print(f"spl/block.py: error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
