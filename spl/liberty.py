# ------------------------------------------------------------------------------
# liberty.py    Liberty writer and reader of spl13hv
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from spl import cells as cell_list
from spl import template

# ------------------------------------------------------------------ units ---

TIME_UNIT    = "1ns"
LEAKAGE_UNIT = "1pW"

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")


class LibertyError(Exception):
    pass


# -------------------------------------------------------------- functions ---
# Liberty precedence: inversion first, then XOR, then AND, then OR.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, const, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif const:
            tokens.append(("const", int(const)))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LibertyError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.disjunction()
        if self.peek() is not None:
            raise LibertyError(f"function {self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif not (token and (token[0] != "op" or token[1] in "(!")):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.inversion())
        tree = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                raise LibertyError(f"function {self.text!r}: missing ')'")
            return tree
        raise LibertyError(f"function {self.text!r}: unexpected {value!r}")


def parse_function(text):
    return _Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise LibertyError(f"no value for pin {tree[1]}")
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def to_verilog(tree):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + to_verilog(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_verilog(tree[1])} {symbol} {to_verilog(tree[2])})"


def when_text(state):
    """Liberty condition for a dict of pin levels, '' for an empty state."""
    return " & ".join(pin if level else "!" + pin for pin, level in state.items())


# ----------------------------------------------------------------- writer ---

def _number(value):
    return f"{value:.6g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value} ;")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template_name, values):
        self.open(f"{name} ({template_name})")
        self.line("values ( \\")
        rows = [f'  "{_row(row)}"' for row in values]
        for index, row in enumerate(rows):
            self.line(row + (", \\" if index < len(rows) - 1 else " \\"))
        self.line(") ;")
        self.close()


def _table_name(results):
    return f"delay_{len(results['slews'])}x{len(results['loads'])}"


def _power_name(results):
    return f"energy_{len(results['slews'])}x{len(results['loads'])}"


def write_library(results, corner):
    """Liberty text of the whole cell list for one corner's results."""
    name = f"{template.LIBRARY}_{corner['name']}"
    supplies = _supply_levels(corner)
    thresholds = results["thresholds"]
    out = _Writer()

    # header
    low, high = thresholds["slew_low"], thresholds["slew_high"]
    out.line(f"/* {name}.lib")
    out.line("   Generated by spl/liberty.py from ngspice runs of spl/characterise.py")
    out.line(f"   on {results['netlist']}. Do not edit.")
    out.line(f"   Delays are taken at {thresholds['delay']} % and slews from {low} % to {high} % of the swing.")
    out.line("   The driver is a straight ramp from 0 to 100 % that lasts the table slew")
    out.line(f"   divided by {thresholds['ramp_share']:g}. Internal energy is in fJ. */")
    out.line()
    out.open(f"library ({name})")
    out.attribute("delay_model", "table_lookup")
    out.line()

    # units
    out.attribute("time_unit", f'"{TIME_UNIT}"')
    out.attribute("voltage_unit", '"1V"')
    out.attribute("current_unit", '"1uA"')
    out.attribute("pulling_resistance_unit", '"1kohm"')
    out.attribute("leakage_power_unit", f'"{LEAKAGE_UNIT}"')
    out.line("capacitive_load_unit (1, ff) ;")
    out.line()

    # thresholds
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", thresholds["delay"])
        out.attribute(f"output_threshold_pct_{edge}", thresholds["delay"])
    for edge in ("rise", "fall"):
        out.attribute(f"slew_lower_threshold_pct_{edge}", thresholds["slew_low"])
        out.attribute(f"slew_upper_threshold_pct_{edge}", thresholds["slew_high"])
    out.attribute("slew_derate_from_library", "1")
    out.line()

    # operating conditions
    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", _number(corner["vdd"]))
    out.attribute("nom_temperature", _number(corner["temp"]))
    out.open(f"operating_conditions ({corner['name']})")
    out.attribute("process", "1")
    out.attribute("voltage", _number(corner["vdd"]))
    out.attribute("temperature", _number(corner["temp"]))
    out.close()
    out.attribute("default_operating_conditions", corner["name"])
    for supply, level in supplies.items():
        out.line(f"voltage_map ({supply}, {_number(level)}) ;")
    out.line()

    # defaults
    out.attribute("default_cell_leakage_power", "0")
    out.attribute("default_leakage_power_density", "0")
    out.attribute("default_inout_pin_cap", "0")
    out.attribute("default_input_pin_cap", "0")
    out.attribute("default_output_pin_cap", "0")
    out.attribute("default_fanout_load", "1")
    out.attribute("default_max_transition", _number(results["slews"][-1]))
    out.line()

    # templates
    index_1 = f'"{_row(results["slews"])}"'
    index_2 = f'"{_row(results["loads"])}"'
    out.open(f"lu_table_template ({_table_name(results)})")
    out.attribute("variable_1", "input_net_transition")
    out.attribute("variable_2", "total_output_net_capacitance")
    out.line(f"index_1 ({index_1}) ;")
    out.line(f"index_2 ({index_2}) ;")
    out.close()
    out.open(f"power_lut_template ({_power_name(results)})")
    out.attribute("variable_1", "input_transition_time")
    out.attribute("variable_2", "total_output_net_capacitance")
    out.line(f"index_1 ({index_1}) ;")
    out.line(f"index_2 ({index_2}) ;")
    out.close()

    for cell in cell_list.CELLS.values():
        out.line()
        if cell.kind == "logic":
            if cell.name not in results["cells"]:
                raise LibertyError(f"no characterisation results for {cell.name} at {corner['name']}")
            _write_logic(out, cell, results["cells"][cell.name], results)
        else:
            _write_physical(out, cell)

    out.close()
    return "\n".join(out.lines) + "\n"


def _supply_levels(corner):
    levels = {}
    for cell in cell_list.CELLS.values():
        for supply in cell.supplies:
            levels[supply] = supply_level(supply, corner)
    return levels


def supply_level(supply, corner):
    if supply == "VSS":
        return 0.0
    if supply == "VDD":
        return float(corner["vdd"])
    params = corner.get("params", {})
    if supply.lower() not in params:
        raise LibertyError(f"corner {corner['name']} gives no level for supply {supply}")
    return float(params[supply.lower()])


def _area(cell):
    return round(template.width(cell.sites) * template.HEIGHT, 4)


def _write_pg_pins(out, cell):
    for supply in cell.supplies:
        out.open(f"pg_pin ({supply})")
        out.attribute("voltage_name", supply)
        out.attribute("pg_type", "primary_ground" if supply == "VSS" else "primary_power")
        out.close()


def _write_physical(out, cell):
    out.open(f"cell ({cell.name})")
    out.attribute("area", _number(_area(cell)))
    out.attribute("dont_touch", "true")
    out.attribute("dont_use", "true")
    _write_pg_pins(out, cell)
    out.close()


def _write_logic(out, cell, data, results):
    power, ground = _rails(cell)
    leakage = data["leakage"]

    out.open(f"cell ({cell.name})")
    out.attribute("area", _number(_area(cell)))
    out.attribute("cell_leakage_power", _number(sum(item["pw"] for item in leakage) / len(leakage)))
    for item in leakage:
        out.open("leakage_power ()")
        out.attribute("when", f'"{item["when"]}"')
        out.attribute("value", _number(item["pw"]))
        out.close()
    _write_pg_pins(out, cell)

    for pin in cell.inputs:
        capacitance = data["pins"][pin]
        out.open(f"pin ({pin})")
        out.attribute("direction", "input")
        out.attribute("related_power_pin", power)
        out.attribute("related_ground_pin", ground)
        out.attribute("capacitance", _number(max(capacitance["rise"], capacitance["fall"])))
        out.attribute("rise_capacitance", _number(capacitance["rise"]))
        out.attribute("fall_capacitance", _number(capacitance["fall"]))
        out.close()

    for pin, function in cell.outputs.items():
        arcs = [arc for arc in data["arcs"] if arc["output"] == pin]
        out.open(f"pin ({pin})")
        out.attribute("direction", "output")
        out.attribute("function", f'"{function}"')
        out.attribute("related_power_pin", power)
        out.attribute("related_ground_pin", ground)
        out.attribute("max_capacitance", _number(results["loads"][-1]))
        for arc in arcs:
            out.open("timing ()")
            out.attribute("related_pin", f'"{arc["input"]}"')
            out.attribute("timing_sense", arc["sense"])
            out.attribute("timing_type", "combinational")
            if arc["when"]:
                out.attribute("when", f'"{arc["when"]}"')
            for table in TABLES:
                out.table(table, _table_name(results), arc[table])
            out.close()
        for arc in arcs:
            out.open("internal_power ()")
            out.attribute("related_pin", f'"{arc["input"]}"')
            if arc["when"]:
                out.attribute("when", f'"{arc["when"]}"')
            for table in POWERS:
                out.table(table, _power_name(results), arc[table])
            out.close()
        out.close()
    out.close()


def _rails(cell):
    ground = [supply for supply in cell.supplies if supply == "VSS"]
    power = [supply for supply in cell.supplies if supply == "VDD"]
    if not ground or not power:
        raise LibertyError(f"{cell.name} needs VDD and VSS")
    return power[0], ground[0]


# ----------------------------------------------------------------- reader ---
# Enough of the Liberty grammar for files that this module writes: groups,
# simple and complex attributes, quoted strings and line continuations.

LEXEME = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _lex(text):
    position = 0
    tokens = []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            raise LibertyError(f"cannot read Liberty at offset {position}")
        lexeme = match.group()
        position = match.end()
        if lexeme.isspace() or lexeme.startswith("/*") or lexeme == "\\\n":
            continue
        tokens.append(lexeme)
    return tokens


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} groups {kind} {name or ''}")
        return found[0]


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def read_liberty(text):
    tokens = _lex(text)
    position = 0

    def peek():
        if position >= len(tokens):
            raise LibertyError("Liberty ends early")
        return tokens[position]

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def expect(symbol):
        found = take()
        if found != symbol:
            raise LibertyError(f"expected {symbol!r}, found {found!r}")

    def arguments():
        expect("(")
        values = []
        while (token := take()) != ")":
            if token != ",":
                values.append(_unquote(token))
        return values

    def body(group):
        while (name := take()) != "}":
            if peek() == ":":
                take()
                group.attributes[name] = _unquote(take())
                expect(";")
                continue
            values = arguments()
            if position < len(tokens) and peek() == "{":
                take()
                child = Group(name, values)
                body(child)
                group.groups.append(child)
            else:
                expect(";")
                group.complex.setdefault(name, []).append(values)

    library = Group(take(), [])
    library.names = arguments()
    expect("{")
    body(library)
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library


def numbers(text):
    return [float(value) for value in text.split(",")]


def table_values(group):
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"table {group.kind} has no values")
    return [numbers(row) for row in rows[0]]


# ------------------------------------------------------------------- main ---

def main(argv=None):
    from spl import characterise

    parser = argparse.ArgumentParser(description="Write the Liberty file of one corner.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--char", default="build/char", help="characterisation folder")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    corner = characterise.corner_by_name(args.corner)
    source = Path(args.char) / corner["name"] / "results.json"
    if not source.is_file():
        raise SystemExit(f"liberty: {source} is missing")
    results = json.loads(source.read_text())
    text = write_library(results, corner)
    read_liberty(text)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"liberty: wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
