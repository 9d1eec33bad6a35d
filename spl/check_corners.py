# ------------------------------------------------------------------------------
# check_corners.py    Cell truth tables at the skew corners
# ------------------------------------------------------------------------------

import argparse
import ast
import operator
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from spl import cells as cell_list
from spl import rules as R
from spl.characterise import CharError, read_ports
from spl.corners import CornerError, supply_level
from spl.functions import FunctionError, evaluate, parse_function
from spl.ngspice import END_MARK, MODELS, Runner, SpiceError, parse_measures, worker_count
from spl.power import EDGE_NS, PERIOD_NS

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "signoff" / "spl13hv.toml"
NETLIST   = "build/extracted/{cell}.spice"
OUT       = "build/check-corners"

# ------------------------------------------------------------- conditions ---

VDD       = 3.0
PROCESSES = ("sf", "fs")
TEMPS     = (-40, 125)
LOAD_FF   = 10.0
BAND      = 0.10        # share of the output swing
STEP_NS   = 0.05        # largest time step

# ----------------------------------------------------------------- margin ---

MARGIN_CELL    = "FA_X1"
MARGIN_PROCESS = "sf"
MARGIN_MAX_W   = 10.0   # um, widest keeper tried


class CheckError(Exception):
    pass


def condition_name(process, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{process}_{volts}V_{degrees}C"


def conditions(processes=PROCESSES, temps=TEMPS, vdd=VDD):
    return [{"name": condition_name(process, vdd, temp), "process": process, "vdd": vdd, "temp": temp}
            for process in processes for temp in temps]


def condition_by_name(name):
    for condition in conditions():
        if condition["name"] == name:
            return condition
    known = ", ".join(condition["name"] for condition in conditions())
    raise CheckError(f"no condition {name} (known: {known})")


# ----------------------------------------------------------------- levels ---
# Pin levels come from the levels tables of the sign-off configuration: an
# input's pair is its drive, an output's pair its 0 and 1 level. Values are
# volts or expressions of the condition's vdd, such as "vdd - 0.8".

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _value(node, variables, text):
    if isinstance(node, ast.Expression):
        return _value(node.body, variables, text)
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in variables:
            raise CheckError(f"level {text!r}: no value for {node.id}")
        return float(variables[node.id])
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, variables, text),
                                        _value(node.right, variables, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.operand, variables, text))
    raise CheckError(f"level {text!r} is not a sum of numbers and vdd")


def level_volts(value, variables):
    if type(value) in (int, float):
        return float(value)
    if not isinstance(value, str):
        raise CheckError(f"level {value!r} is neither a number nor an expression")
    try:
        tree = ast.parse(value, mode="eval")
    except SyntaxError:
        raise CheckError(f"level {value!r} cannot be read") from None
    try:
        return _value(tree, variables, value)
    except ZeroDivisionError:
        raise CheckError(f"level {value!r} divides by zero") from None


def _load_toml(path):
    if not path.is_file():
        raise CheckError(f"configuration {path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"configuration {path} cannot be read: {error}") from None


def read_levels(config=CONFIG, root=ROOT):
    """Levels tables of a configuration and its includes: {cell or '*': {pin: pair}}."""
    found, seen, queue = {}, set(), [Path(config)]
    while queue:
        path = queue.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        table = _load_toml(path)
        includes = table.get("include", [])
        queue += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]

        library = table.get("library", {})
        if "levels" in library:
            found.setdefault("*", {}).update(library["levels"])
        for entry in table.get("cell", []):
            if "levels" in entry:
                if "name" not in entry:
                    raise CheckError(f"{path}: a [[cell]] table with levels has no name")
                found.setdefault(entry["name"], {}).update(entry["levels"])
    return found


def pin_levels(cell, condition, tables):
    """(low, high) in volts of every input and output of `cell`."""
    vdd = float(condition["vdd"])
    variables = {"vdd": vdd, **condition.get("params", {})}
    given = {**tables.get("*", {}), **tables.get(cell.name, {})}
    pins = list(cell.inputs) + list(cell.outputs)
    levels = {pin: (0.0, vdd) for pin in pins}
    for pin, pair in given.items():
        if pin not in pins:
            if cell.name in tables and pin in tables[cell.name]:
                raise CheckError(f"{cell.name}: levels name {pin}, which is no signal pin")
            continue
        if not isinstance(pair, list) or len(pair) != 2:
            raise CheckError(f"{cell.name}/{pin}: levels must be a pair, not {pair!r}")
        low, high = (level_volts(value, variables) for value in pair)
        if not low < high:
            raise CheckError(f"{cell.name}/{pin}: level 0 ({low:.3g} V) is not below level 1 ({high:.3g} V)")
        levels[pin] = (low, high)
    return levels


# --------------------------------------------------------------- sequence ---

def edge_walk(count):
    """Input states, as bit masks, of a walk over every single-input edge.

    The walk is an Euler circuit of the directed n-cube, so it starts and
    ends at all zeros and makes each of the n * 2**n edges exactly once.
    """
    unused = {state: [state ^ (1 << bit) for bit in range(count)] for state in range(2 ** count)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


@dataclass
class Step:
    cycle: int
    state: dict           # input levels during the cycle
    pin:   str = None     # input that moved at the cycle start, None in the first cycle

    def text(self):
        side = " ".join(f"{name}={level}" for name, level in self.state.items() if name != self.pin)
        if self.pin is None:
            return f"at start with {side}" if side else "at start"
        edge = "rise" if self.state[self.pin] else "fall"
        return f"after {self.pin} {edge}" + (f" with {side}" if side else "")


def steps(inputs):
    walk = edge_walk(len(inputs))
    found = []
    for cycle, mask in enumerate(walk):
        state = {pin: mask >> bit & 1 for bit, pin in enumerate(inputs)}
        moved = None
        if cycle:
            changed = mask ^ walk[cycle - 1]
            moved = inputs[changed.bit_length() - 1]
        found.append(Step(cycle, state, moved))
    return found


# ------------------------------------------------------------------- deck ---

@dataclass
class Miss:
    cell:      str
    condition: str
    step:      str
    output:    str
    volts:     float
    expected:  float

    def text(self):
        return (f"{self.cell} {self.condition} {self.step}: {self.output} at {self.volts:.2f} V, "
                f"expected {self.expected:.2f} V")


def _pwl(pin, sequence, levels):
    low, high = levels[pin]
    volts = [low, high]
    points, current = [f"0 {volts[sequence[0].state[pin]]:.6g}"], sequence[0].state[pin]
    for step in sequence[1:]:
        value = step.state[pin]
        if value == current:
            continue
        start = step.cycle * PERIOD_NS
        points += [f"{start:g}n {volts[current]:.6g}", f"{start + EDGE_NS:g}n {volts[value]:.6g}"]
        current = value
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


@dataclass
class Plan:
    """One cell at one condition: its deck, measures and judgement."""
    cell:      object
    condition: dict
    levels:    dict

    def __post_init__(self):
        self.sequence = steps(list(self.cell.inputs))
        self.functions = {pin: parse_function(text) for pin, text in self.cell.outputs.items()}

    @property
    def edges(self):
        return len(self.sequence) - 1

    def measure(self, step, output):
        return f"c{step.cycle}_{output}".lower()

    def names(self):
        return [self.measure(step, output) for step in self.sequence for output in self.cell.outputs]

    def deck(self, netlist, ports):
        cell, condition = self.cell, self.condition
        stop = len(self.sequence) * PERIOD_NS
        lines = [f"* check-corners {cell.name} {condition['name']}",
                 f".lib {MODELS} mos_{condition['process']}",
                 f".include {Path(netlist).resolve()}",
                 f".temp {condition['temp']}",
                 f".param vdd={condition['vdd']}"]
        for supply in cell.supplies:
            lines.append(f"vsup_{supply} {supply} 0 {supply_level(supply, condition):.6g}")
        for pin in cell.inputs:
            lines.append(f"vin_{pin} {pin} 0 {_pwl(pin, self.sequence, self.levels)}")
        lines.append(f"xdut {' '.join(ports)} {cell.name}")
        for pin in cell.outputs:
            lines.append(f"cload_{pin} {pin} 0 {LOAD_FF:g}f")

        lines += [".control", "save " + " ".join(list(cell.inputs) + list(cell.outputs)),
                  f"tran {STEP_NS:g}n {stop + EDGE_NS:g}n 0 {STEP_NS:g}n"]
        for step in self.sequence:
            at = (step.cycle + 1) * PERIOD_NS
            for output in cell.outputs:
                lines.append(f"meas tran {self.measure(step, output)} find v({output}) at={at:g}n")
        lines += [f"echo {END_MARK}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def misses(self, values):
        """Misses of one run; a measure that is absent is an error, never a pass."""
        found = []
        for step in self.sequence:
            for output, tree in self.functions.items():
                name = self.measure(step, output)
                if name not in values:
                    raise CheckError(f"{self.cell.name} {self.condition['name']}: no value for {name}")
                low, high = self.levels[output]
                expected = high if evaluate(tree, step.state) else low
                volts = values[name]
                if abs(volts - expected) > BAND * (high - low):
                    found.append(Miss(self.cell.name, self.condition["name"], step.text(), output,
                                      volts, expected))
        return found

    def read(self, text):
        return self.misses(parse_measures(text, self.names()))


# -------------------------------------------------------------------- run ---

@dataclass
class Result:
    plan:   Plan
    misses: list = None
    error:  str = None


def run_plan(runner, plan, netlist, tag=""):
    cell, condition = plan.cell, plan.condition
    try:
        ports = read_ports(netlist, cell)
        text = runner.run(condition["name"], f"{cell.name}{tag}", plan.deck(netlist, ports), 1)
        return Result(plan, misses=plan.read(text))
    except FileNotFoundError:
        return Result(plan, error="ngspice is not on PATH")
    except (CharError, SpiceError, CheckError, CornerError) as error:
        return Result(plan, error=str(error))


def check(cell_names, chosen, netlist, runner, tables):
    plans = [Plan(cell_list.CELLS[name], condition, pin_levels(cell_list.CELLS[name], condition, tables))
             for name in cell_names for condition in chosen]
    return runner.map(lambda plan: run_plan(runner, plan, netlist.format(cell=plan.cell.name)), plans)


def report(results, cell_count, condition_count):
    """Lines to print and the exit status."""
    lines, misses, edges, errors = [], 0, 0, 0
    for result in results:
        name = f"{result.plan.cell.name} {result.plan.condition['name']}"
        if result.error is not None:
            lines.append(f"corners: {name} cannot be read: {result.error}")
            errors += 1
            continue
        lines += [miss.text() for miss in result.misses]
        misses += len(result.misses)
        edges += result.plan.edges
    lines.append(f"corners: {cell_count} cells, {condition_count} conditions, {edges} edges, {misses} misses")
    if errors:
        lines.append(f"corners: {errors} runs cannot be read")
    return lines, int(bool(misses or errors))


# ----------------------------------------------------------------- margin ---
# Keepers are the PMOS of keeper length in an extracted netlist, named by the
# node that they restore. A wider keeper gets its diffusion areas scaled and
# its perimeters lengthened with the width.

DEVICE    = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
SCALES    = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOLERANCE = 1e-6     # um


def _si(word):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([unpf]?)", word)
    if not match:
        raise CheckError(f"size {word!r} cannot be read")
    return float(match.group(1)) * SCALES[match.group(2)]


def _sizes(words):
    return {word.split("=", 1)[0]: word.split("=", 1)[1] for word in words if "=" in word}


def keepers(text):
    """{node: line index} of the keepers of an extracted netlist."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        match = DEVICE.match(line)
        if not match or match.group(6) != R.PMOS_MODEL:
            continue
        sizes = _sizes(match.group(7).split())
        if "l" not in sizes:
            continue
        length = _si(sizes["l"]) * 1e6
        if not R.KEEPER_L_MIN - TOLERANCE <= length <= R.KEEPER_L_MAX + TOLERANCE:
            continue
        drain, source = match.group(2), match.group(4)
        node = source if drain == "VDD" else drain
        if node in found:
            raise CheckError(f"two keepers restore {node}")
        found[node] = index
    return found


def widen(text, node, width):
    """The netlist with the keeper of `node` at `width` um."""
    lines = text.splitlines()
    index = keepers(text).get(node)
    if index is None:
        raise CheckError(f"no keeper restores {node}")
    words = lines[index].split()
    sizes = {key: _si(value) for key, value in _sizes(words).items() if key in ("w", "ad", "as", "pd", "ps")}
    if "w" not in sizes:
        raise CheckError(f"the keeper of {node} has no width")
    drawn, wide = sizes["w"], width * 1e-6
    scaled = {"w": wide}
    for key in ("ad", "as"):
        if key in sizes:
            scaled[key] = sizes[key] * wide / drawn
    for key in ("pd", "ps"):
        if key in sizes:
            scaled[key] = sizes[key] + 2 * (wide - drawn)
    rewritten = []
    for word in words:
        key = word.split("=", 1)[0]
        rewritten.append(f"{key}={scaled[key]:.6g}" if "=" in word and key in scaled else word)
    lines[index] = " ".join(rewritten)
    return "\n".join(lines) + "\n"


def evaluates(runner, cell, netlist, temps, tag, tables):
    """True where `cell` misses nothing at every temperature; a run that fails raises."""
    plans = [Plan(cell, condition, pin_levels(cell, condition, tables))
             for condition in conditions((MARGIN_PROCESS,), temps)]
    results = runner.map(lambda plan: run_plan(runner, plan, netlist, tag), plans)
    for result in results:
        if result.error is not None:
            raise CheckError(result.error)
    return all(not result.misses for result in results)


def keeper_margin(runner, netlist, folder, node, tables, temps=TEMPS, widest=MARGIN_MAX_W):
    """Widest keeper of `node`, on the width grid, with which the cell still evaluates.

    Bisection over grid steps from the drawn width to `widest`, both ends
    checked first, so the run count is bounded by log2 of the step count
    plus two. Returns (passing width, failing width or None, runs).
    """
    cell = cell_list.CELLS[MARGIN_CELL]
    text = Path(netlist).read_text()
    drawn = R.KEEPER_W
    top = round((widest - drawn) / R.WIDTH_STEP)
    runs = 0

    def width(steps_wide):
        return round(drawn + steps_wide * R.WIDTH_STEP, 3)

    def passes(steps_wide):
        nonlocal runs
        tag = f"_{node}_{width(steps_wide):.3f}"
        path = Path(folder) / f"{cell.name}{tag}.spice"
        path.write_text(widen(text, node, width(steps_wide)))
        runs += len(temps)
        return evaluates(runner, cell, path, temps, tag, tables)

    if not passes(0):
        raise CheckError(f"{cell.name} misses at {MARGIN_PROCESS} with the drawn keepers")
    if passes(top):
        return width(top), None, runs
    good, bad = 0, top
    while bad - good > 1:
        middle = (good + bad) // 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return width(good), width(bad), runs


# ------------------------------------------------------------------- main ---

def main_check(args):
    cell_names = args.cell or list(cell_list.LOGIC)
    for name in cell_names:
        if name not in cell_list.LOGIC:
            raise CheckError(f"{name} is not a logic cell of spl/cells.py")
    chosen = [condition_by_name(name) for name in args.condition] if args.condition else conditions()
    tables = read_levels(args.config)

    started = time.perf_counter()
    runner = Runner(args.out, worker_count(args.jobs))
    try:
        results = check(cell_names, chosen, args.netlist, runner, tables)
    finally:
        runner.close()
    lines, status = report(results, len(cell_names), len(chosen))
    busy = sum(runner.busy.values())
    lines.append(f"corners: {runner.workers} workers, wall {time.perf_counter() - started:.1f} s, "
                 f"ngspice busy {busy:.1f} s, run {runner.folder_root}")
    print("\n".join(lines))
    return status


def main_margin(args):
    cell = cell_list.CELLS[MARGIN_CELL]
    netlist = Path(args.netlist.format(cell=cell.name))
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} is missing")
    nodes = args.node or sorted(keepers(netlist.read_text()))
    if not nodes:
        raise CheckError(f"{netlist} holds no keeper")
    tables = read_levels(args.config)

    started = time.perf_counter()
    runner = Runner(args.out, worker_count(args.jobs))
    folder = runner.folder_root / "netlists"
    folder.mkdir()
    results = {}
    try:
        for node in nodes:
            good, bad, runs = keeper_margin(runner, netlist, folder, node, tables)
            results[node] = good
            failing = f"fails at {bad:.3f} um" if bad is not None else f"no miss up to {good:.3f} um"
            print(f"keeper-margin: {cell.name} keeper on {node}: evaluates at {good:.3f} um, {failing}, "
                  f"{runs} runs", flush=True)
    finally:
        runner.close()
    weakest = min(results, key=lambda node: (results[node], node))
    print(f"keeper-margin: {cell.name} at mos_{MARGIN_PROCESS}, {VDD:.2f} V, "
          f"{' and '.join(f'{temp} C' for temp in TEMPS)}: {results[weakest]:.3f} um "
          f"(keeper on {weakest}), drawn {R.KEEPER_W:.3f} um, l = 1.00 um, "
          f"wall {time.perf_counter() - started:.1f} s, ngspice busy {sum(runner.busy.values()):.1f} s, "
          f"run {runner.folder_root}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Truth tables of the logic cells at the skew corners")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("check", help="every single-input edge of every logic cell")
    table.add_argument("--cell", action="append", help="cell name (default: every logic cell)")
    table.add_argument("--condition", action="append", help="condition name (default: all four)")
    margin = commands.add_parser("margin", help=f"widest keepers of {MARGIN_CELL} that still evaluate")
    margin.add_argument("--node", action="append", help="keeper by the node it restores (default: each)")
    for command in (table, margin):
        command.add_argument("--netlist", default=NETLIST, help="netlist path pattern with {cell}")
        command.add_argument("--config", default=str(CONFIG))
        command.add_argument("--out", default=OUT)
        command.add_argument("--jobs", type=int, help="workers (default and limit: usable cores)")
    args = parser.parse_args(argv)

    try:
        return main_check(args) if args.command == "check" else main_margin(args)
    except (CheckError, CornerError, FunctionError) as error:
        print(f"corners: {error}")
        print("corners: FAIL")
        return 1


if __name__ == "__main__":
    sys.exit(main())
