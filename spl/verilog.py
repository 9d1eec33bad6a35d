# ------------------------------------------------------------------------------
# verilog.py    Verilog models of spl13hv with specify delays
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from spl import cells as cell_list
from spl import template
from spl.functions import FunctionError, parse_function, to_verilog
from spl.liberty import LibertyError, read_liberty, table_index, table_values

# Specify delays are the typical Liberty's at one table point: 0.2 ns input
# slew and 21 fF, about one INV_RA_X1 input behind 100 um of Metal2.
SLEW_NS = 0.2
LOAD_FF = 21.0

RULE = "// " + "-" * 77


def named_point(library, table):
    slews = table_index(library, table, "index_1")
    loads = table_index(library, table, "index_2")
    matches = [row for row, slew in enumerate(slews) if abs(slew - SLEW_NS) < 1e-9]
    if not matches:
        raise LibertyError(f"table {table.kind} has no {SLEW_NS} ns slew")
    columns = [column for column, load in enumerate(loads) if abs(load - LOAD_FF) < 1e-9]
    if not columns:
        raise LibertyError(f"table {table.kind} has no {LOAD_FF:g} fF load")
    return matches[0], columns[0], loads[columns[0]]


def path_delays(library, cell_name, output):
    """(input, when, rise, fall) for each timing group of an output, in ns."""
    pin = library.one("cell", cell_name).one("pin", output)
    delays = []
    for timing in pin.find("timing"):
        values = {}
        for kind in ("cell_rise", "cell_fall"):
            table = timing.one(kind)
            row, column, _ = named_point(library, table)
            values[kind] = table_values(table)[row][column]
        delays.append((timing.attributes["related_pin"], timing.attributes.get("when", ""),
                       values["cell_rise"], values["cell_fall"]))
    return delays


def module(library, cell):
    lines = []
    if cell.kind != "logic":
        return [f"module {cell.name};", "endmodule"]

    ports = list(cell.inputs) + list(cell.outputs)
    lines.append(f"module {cell.name} ({', '.join(ports)});")
    for pin in cell.inputs:
        lines.append(f"  input  {pin};")
    for pin in cell.outputs:
        lines.append(f"  output {pin};")
    lines.append("")

    liberty_cell = library.one("cell", cell.name)
    for pin, function in cell.outputs.items():
        written = liberty_cell.one("pin", pin).attributes.get("function")
        if written is None or parse_function(written) != parse_function(function):
            raise LibertyError(f"{cell.name}/{pin}: Liberty function {written!r} is not {function!r}")
        lines.append(f"  assign {pin} = {_strip(to_verilog(parse_function(function)))};")

    paths = []
    for pin in cell.outputs:
        for source, when, rise, fall in path_delays(library, cell.name, pin):
            path = f"({source} => {pin}) = ({rise:.3f}, {fall:.3f});"
            if when:
                path = f"if ({_strip(to_verilog(parse_function(when)))}) " + path
            paths.append("    " + path)
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines.append("endmodule")
    return lines


def _strip(expression):
    if expression.startswith("(") and expression.endswith(")"):
        depth = 0
        for position, character in enumerate(expression):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(expression) - 1:
                return expression
        return expression[1:-1]
    return expression


def write_models(library):
    name = library.names[0]
    table = next(timing.one("cell_rise")
                 for cell in library.find("cell") for pin in cell.find("pin")
                 for timing in pin.find("timing"))
    _, _, load = named_point(library, table)
    lines = [RULE,
             f"// {template.LIBRARY}.v    Cell models of {template.LIBRARY}, from spl/verilog.py",
             RULE,
             f"// Specify delays are those of {name} at {SLEW_NS} ns input slew",
             f"// and {load:g} fF load.",
             "",
             "`timescale 1ns / 1ps"]
    for cell in cell_list.CELLS.values():
        lines += ["", "`celldefine"] + module(library, cell) + ["`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Verilog models from the typical Liberty.")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    source = Path(args.lib)
    if not source.is_file():
        raise SystemExit(f"verilog: {source} is missing")
    try:
        text = write_models(read_liberty(source.read_text()))
    except (LibertyError, FunctionError) as error:
        raise SystemExit(f"verilog: {error}") from None
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"verilog: wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
