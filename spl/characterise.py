# ------------------------------------------------------------------------------
# characterise.py    ngspice characterisation of the spl13hv cells
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from spl import cells as cell_list
from spl import rule_check
from spl.arcs import ArcError, output_edges, plan_arcs, slowest, states
from spl.corners import CornerError, corner_by_name, corners, supply_level, typical_corner
from spl.functions import FunctionError, when_text
from spl.ngspice import END_MARK, MODELS, Runner, SpiceError, parse_measures, worker_count

SET_RC = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "setRC.tcl"

# ------------------------------------------------------------------- grid ---

SLEWS_NS      = (0.05, 0.2, 0.5, 1.0, 1.5, 2.0)            # 20 to 80 %
LOADS_FF      = (1.0, 5.0, 10.0, 21.0, 42.0, 84.0, 210.0)
SMALL_LOAD_FF = 1.0
WIRE_UM       = 100.0

DELAY_PCT     = 50
SLEW_LOW_PCT  = 20
SLEW_HIGH_PCT = 80
RAMP_SHARE    = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100

# ----------------------------------------------------------------- timing ---
# Every edge gets a window of its ramp plus a settling time that grows with
# the load. A window has ended only once every node of the cell, internal
# ones included, lies within SETTLE_FRACTION of the supply of its DC level in
# the new input state. Points that miss are run again with four times the
# settling time, at most RETRIES times.

START_NS         = 0.1
SETTLE_NS        = 3.5
SETTLE_NS_PER_FF = 0.04
SETTLE_FRACTION  = 0.01
RETRIES          = 2

# A channel counts as on in a DC state where its gate drive exceeds half the
# supply. Nodes that no on channel ties to a rail or an input only drift with
# leakage (stack nodes of the CMOS references), so they are left out.
ON_SHARE         = 0.5

# ngspice's error control does not shorten the step at a fast output edge
# here, so the step is capped at a tenth of the fastest edge expected on the
# load (an X4 drive) or of the input ramp.
EDGE_NS          = 0.03
EDGE_NS_PER_FF   = 0.0025
STEPS_PER_EDGE   = 10
STEP_MIN_NS      = 0.001
STEP_MAX_NS      = 0.05
CAP_SLEW_NS      = 0.2      # pin capacitance is taken here, on the small load


class CharError(Exception):
    pass


# ----------------------------------------------------------------- set-up ---

def wire_ff():
    """Capacitance of the load wire, from the flow's Metal2 value in pF/um."""
    if not SET_RC.is_file():
        raise CharError(f"{SET_RC} is missing")
    match = re.search(r"-layer\s+Metal2\s.*?-capacitance\s+(\S+)", SET_RC.read_text())
    if not match:
        raise CharError(f"{SET_RC} gives no Metal2 capacitance")
    return float(match.group(1)) * 1e3 * WIRE_UM


def read_ports(netlist, cell):
    """Port order of the cell's .subckt line, with continuation lines."""
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"netlist {path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            needed = set(cell.inputs) | set(cell.outputs) | set(cell.supplies)
            if needed - set(ports):
                raise CharError(f"{path}: .subckt {cell.name} lacks {sorted(needed - set(ports))}")
            return ports
    raise CharError(f"{path} holds no .subckt {cell.name}")


def read_devices(netlist, cell):
    """MOS devices of the cell's .subckt, read as the rule check reads them.

    Extracted netlists also hold wiring capacitors, so only X and M lines
    inside the cell's .subckt are read.
    """
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"netlist {path} is missing")
    lines, inside = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines and inside:
            lines[-1][1].extend(word for word in [words[0][1:]] + words[1:] if word)
        elif words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell.name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append((number, words))

    devices = []
    for number, words in lines:
        if words[0][0].lower() not in "xm":
            continue
        try:
            device = rule_check.read_device(words, number, path)
        except rule_check.RuleError as error:
            raise CharError(str(error)) from None
        if device.kind is None:
            raise CharError(f"{path}: line {number}: {device.name} is a {device.model}, not a MOS device")
        devices.append(device)
    if not devices:
        raise CharError(f"{path}: .subckt {cell.name} holds no MOS device")
    return devices


def held_nodes(devices, levels, driven, vdd):
    """Nodes tied to a driven node through channels that are on at `levels`."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in devices:
        gate, ends = levels[device.gate], (levels[device.drain], levels[device.source])
        drive = gate - min(ends) if device.kind == "nmos" else max(ends) - gate
        if drive > ON_SHARE * vdd:
            parent[root(device.drain)] = root(device.source)
    anchors = {root(node) for node in driven}
    return {node for node in levels if root(node) in anchors}


# ------------------------------------------------------------------ decks ---

@dataclass
class Point:
    slew:   float      # ns, 20 to 80 %
    load:   float      # fF on every output
    settle: float      # ns after the ramp

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def window(self):
        return self.ramp + self.settle

    @property
    def edges(self):
        first = START_NS
        second = first + self.window
        return first, second, second + self.window

    @property
    def step(self):
        edge = min(self.ramp, EDGE_NS + EDGE_NS_PER_FF * self.load)
        return min(max(edge / STEPS_PER_EDGE, STEP_MIN_NS), STEP_MAX_NS)


def settle_time(load):
    return SETTLE_NS + SETTLE_NS_PER_FF * load


def _pulse(low, high, point):
    first, _, end = point.edges
    width = point.window - point.ramp
    return [low, high, first * 1e-9, point.ramp * 1e-9, point.ramp * 1e-9, width * 1e-9, 4 * end * 1e-9]


def _vector(values):
    return "[ " + " ".join(f"{value:.6g}" for value in values) + " ]"


@dataclass
class Setup:
    corner:  dict
    cell:    object
    netlist: str
    ports:   list

    def __post_init__(self):
        self.devices = read_devices(self.netlist, self.cell)
        terminals = {name for device in self.devices for name in (device.drain, device.gate, device.source)}
        self.internal = sorted(terminals - set(self.ports))

    @property
    def nodes(self):
        """Internal nodes, then outputs: every node whose settling is checked."""
        return self.internal + list(self.cell.outputs)

    def spice_node(self, node):
        return node if node in self.ports else f"xdut.{node}"

    @property
    def vdd(self):
        return float(self.corner["vdd"])

    def supplies(self):
        return {supply: supply_level(supply, self.corner) for supply in self.cell.supplies}

    def header(self, title):
        corner = self.corner
        params = {"vdd": corner["vdd"], **corner.get("params", {})}
        lines = [f"* {title}",
                 f".lib {MODELS} mos_{corner['process']}",
                 f".include {Path(self.netlist).resolve()}",
                 f".temp {corner['temp']}",
                 ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
        for supply, level in self.supplies().items():
            lines.append(f"vsup_{supply} {supply} 0 {level}")
        for pin in self.cell.inputs:
            lines.append(f"vin_{pin} {pin} 0 pulse(0 0 1 1n 1n 1 10)")
        lines.append(f"xdut {' '.join(self.ports)} {self.cell.name}")
        for pin in self.cell.outputs:
            lines.append(f"cload_{pin} {pin} 0 {SMALL_LOAD_FF}f")
        return lines

    def save(self):
        nodes = list(self.cell.inputs) + list(self.cell.outputs)
        nodes += [self.spice_node(node) for node in self.internal]
        nodes += [f"vsup_{supply}#branch" for supply in self.cell.supplies]
        nodes += [f"vin_{pin}#branch" for pin in self.cell.inputs]
        return "save " + " ".join(nodes)


def _hold(pin, level, vdd, point):
    value = vdd * level
    return f"alter @vin_{pin}[pulse] = {_vector([value, value] + _pulse(0, 0, point)[2:])}"


def transient(setup, pin, side, point, tag, outputs, finals=None):
    """Control lines and measure names of one point: `pin` rises, then falls.

    `finals` gives, for each edge, the nodes whose level is read at the end
    of its window.
    """
    vdd = setup.vdd
    first, second, end = point.edges
    lines = [f"alter @vin_{pin}[pulse] = {_vector(_pulse(0, vdd, point))}"]
    lines += [_hold(name, level, vdd, point) for name, level in side.items()]
    lines += [f"alter cload_{name} {point.load * 1e-15:.6g}" for name in setup.cell.outputs]
    lines.append(f"tran {point.step * 1e-9:.4g} {end * 1e-9:.6g}")
    names = []

    def measure(name, text):
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    middle, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    windows = {1: (first, second, "rise"), 2: (second, end, "fall")}
    for edge, (start, stop, input_edge) in windows.items():
        delay = f"td={start * 1e-9:.6g}"
        for output, output_edge in outputs.get(edge, {}).items():
            measure(f"d{edge}_{output}_{tag}",
                    f"trig v({pin}) val={middle:.6g} {delay} {input_edge}=1 "
                    f"targ v({output}) val={middle:.6g} {delay} {output_edge}=1")
            begin, finish = (low, high) if output_edge == "rise" else (high, low)
            measure(f"s{edge}_{output}_{tag}",
                    f"trig v({output}) val={begin:.6g} {delay} {output_edge}=1 "
                    f"targ v({output}) val={finish:.6g} {delay} {output_edge}=1")
            measure(f"v{edge}_{output}_{tag}", f"find v({output}) at={(stop - 0.001) * 1e-9:.6g}")
        for output in setup.cell.outputs:
            if output not in outputs.get(edge, {}) and output in (finals or {}).get(edge, {}):
                measure(f"v{edge}_{output}_{tag}", f"find v({output}) at={(stop - 0.001) * 1e-9:.6g}")
        for number, node in enumerate(setup.internal):
            if node in (finals or {}).get(edge, {}):
                measure(f"n{edge}_{number}_{tag}",
                        f"find v({setup.spice_node(node)}) at={(stop - 0.001) * 1e-9:.6g}")
        span = f"from={start * 1e-9:.6g} to={stop * 1e-9:.6g}"
        for supply, level in setup.supplies().items():
            if level:
                measure(f"q{edge}_{supply}_{tag}", f"integ i(vsup_{supply}) {span}")
        measure(f"q{edge}_in_{tag}", f"integ i(vin_{pin}) {span}")
    lines.append("destroy all")
    return lines, names


def deck(setup, title, body):
    lines = setup.header(title)
    lines += [".control", setup.save()] + body + [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------- cell routines ---

def static_run(runner, setup):
    """Leakage in every input state, and pin capacitance over side states."""
    cell, vdd = setup.cell, setup.vdd
    point = Point(CAP_SLEW_NS, SMALL_LOAD_FF, settle_time(SMALL_LOAD_FF))
    body, names, leakage_names, cap_runs = [], [], [], []

    for index, state in enumerate(states(cell.inputs)):
        body += [_hold(pin, level, vdd, point) for pin, level in state.items()]
        body.append("op")
        for number, node in enumerate(setup.nodes):
            name = f"dc{index}_{number}"
            body += [f"let {name} = v({setup.spice_node(node)})", f"print {name}"]
            names.append(name)
        for supply, level in setup.supplies().items():
            if level:
                name = f"lk{index}_{supply}"
                body += [f"let {name} = i(vsup_{supply})", f"print {name}"]
                leakage_names.append((index, supply, level, name))
        body.append("destroy all")

    for pin in cell.inputs:
        side_pins = [name for name in cell.inputs if name != pin]
        for index, side in enumerate(states(side_pins)):
            tag = f"{pin}_{index}"
            lines, found = transient(setup, pin, side, point, tag, {})
            body += lines
            names += found
            cap_runs.append((pin, tag))

    names += [name for *_, name in leakage_names]
    text = deck(setup, f"static {cell.name} {setup.corner['name']}", body)
    values = parse_measures(runner.run(setup.corner["name"], f"static_{cell.name}", text, len(cap_runs)),
                            names)
    missing = sorted(set(name.lower() for name in names) - set(values))
    if missing:
        raise CharError(f"static run of {cell.name}: no value for {', '.join(missing)}")

    leakage = []
    for index, state in enumerate(states(cell.inputs)):
        power = sum(-level * values[name.lower()]
                    for number, supply, level, name in leakage_names if number == index)
        if power < 0:
            raise CharError(f"{cell.name}: negative leakage in state {when_text(state)}")
        leakage.append({"state": state, "when": when_text(state), "pw": power * 1e12})

    finals, floating = {}, {}
    for index, state in enumerate(states(cell.inputs)):
        levels = {**setup.supplies(), **{pin: vdd * level for pin, level in state.items()}}
        levels.update({node: values[f"dc{index}_{number}"] for number, node in enumerate(setup.nodes)})
        missing = sorted({name for device in setup.devices
                          for name in (device.drain, device.gate, device.source)} - set(levels))
        if missing:
            raise CharError(f"{cell.name}: no DC level for {', '.join(missing)}")
        held = held_nodes(setup.devices, levels, set(setup.supplies()) | set(cell.inputs), vdd)
        when = when_text(state)
        loose = [output for output in cell.outputs if output not in held]
        if loose:
            raise CharError(f"{cell.name}: output {', '.join(loose)} floats in state {when}")
        finals[when] = {node: levels[node] for node in setup.nodes if node in held}
        floating[when] = [node for node in setup.nodes if node not in held]

    pins = {}
    for pin, tag in cap_runs:
        rise = -values[f"q1_in_{tag}".lower()] / vdd * 1e15
        fall = values[f"q2_in_{tag}".lower()] / vdd * 1e15
        if rise <= 0 or fall <= 0:
            raise CharError(f"{cell.name}/{pin}: input charge has the wrong sign")
        known = pins.setdefault(pin, {"rise": 0.0, "fall": 0.0})
        known["rise"] = max(known["rise"], rise)
        known["fall"] = max(known["fall"], fall)
    return {"leakage": leakage, "pins": pins, "finals": finals, "floating": floating}


def sweep(runner, setup, pin, side, points, steady, label):
    """One ngspice run over `points`; points that fail to settle run again, longer.

    `steady` holds the leakage in pW and the DC level of every held node, in
    each input state. Returns, per point index, per input edge and output:
    delay and slew in ns, internal energy in fJ and the settling time used.
    """
    cell = setup.cell
    edges = output_edges(cell, pin, side)
    finals = {}
    for edge, level in ((1, 1), (2, 0)):
        after = {**side, pin: level}
        finals[edge] = steady["finals"][when_text({name: after[name] for name in cell.inputs})]
    results = {}
    pending = dict(points)

    for attempt in range(RETRIES + 1):
        body, names = [], []
        for index, point in pending.items():
            lines, found = transient(setup, pin, side, point, str(index), edges, finals)
            body += lines
            names += found
        text = deck(setup, f"{label} {cell.name} {setup.corner['name']}", body)
        run_name = f"{label}_{cell.name}_{pin}_{_state_tag(side)}_{min(pending)}_{attempt}"
        values = parse_measures(runner.run(setup.corner["name"], run_name, text, len(pending)), names)

        again = {}
        for index, point in pending.items():
            measured = _point_result(setup, pin, side, edges, index, point, values, steady, finals)
            if measured is None:
                again[index] = Point(point.slew, point.load, point.settle * 4)
            else:
                results[index] = measured
        if not again:
            return results
        pending = again

    raise CharError(f"{cell.name} {pin} {side or ''}: points {sorted(pending)} gave no complete, "
                    f"settled result after {RETRIES} longer runs")


def _state_tag(side):
    return "".join(str(level) for level in side.values()) or "x"


def _point_result(setup, pin, side, edges, index, point, values, steady, finals):
    vdd = setup.vdd
    first, second, end = point.edges
    measured = {}
    for edge, switching in edges.items():
        after = {**side, pin: 1 if edge == 1 else 0}
        leak = steady["leakage"][when_text({name: after[name] for name in setup.cell.inputs})] * 1e-12
        window = ((second - first) if edge == 1 else (end - second)) * 1e-9
        names = [f"d{edge}_{output}_{index}" for output in switching]
        names += [f"s{edge}_{output}_{index}" for output in switching]
        names += [f"q{edge}_{supply}_{index}" for supply, level in setup.supplies().items() if level]
        reads = {output: f"v{edge}_{output}_{index}" for output in setup.cell.outputs
                 if output in switching or output in finals[edge]}
        reads.update({node: f"n{edge}_{number}_{index}" for number, node in enumerate(setup.internal)
                      if node in finals[edge]})
        if any(name.lower() not in values for name in names + list(reads.values())):
            return None
        for node, name in reads.items():
            if abs(values[name.lower()] - finals[edge][node]) > SETTLE_FRACTION * vdd:
                return None

        energy = sum(-level * values[f"q{edge}_{supply}_{index}".lower()]
                     for supply, level in setup.supplies().items() if level)
        energy -= leak * window
        rising = [output for output, output_edge in switching.items() if output_edge == "rise"]
        energy -= len(rising) * point.load * 1e-15 * vdd ** 2

        # Outputs that switch on the same edge share its energy equally, so
        # that their internal power adds up to what the supplies gave.
        share = energy / len(switching) if switching else 0.0
        for output, output_edge in switching.items():
            measured[(edge, output)] = {
                "edge":   output_edge,
                "delay":  values[f"d{edge}_{output}_{index}".lower()] * 1e9,
                "slew":   values[f"s{edge}_{output}_{index}".lower()] * 1e9,
                "energy": share * 1e15,
                "settle": point.settle,
            }
    return measured


def grid_points(slews, loads):
    return {row * len(loads) + column: Point(slew, load, settle_time(load))
            for row, slew in enumerate(slews) for column, load in enumerate(loads)}


# ------------------------------------------------------------- corner run ---

def characterise_corner(runner, corner, cell_names, netlist, rows_per_run, slews=SLEWS_NS, loads=LOADS_FF):
    """Results of one corner, as the Liberty writer reads them."""
    started = time.perf_counter()
    setups = {}
    for name in cell_names:
        cell = cell_list.CELLS[name]
        path = netlist.format(cell=name)
        setups[name] = Setup(corner, cell, path, read_ports(path, cell))

    # static runs
    statics = dict(zip(cell_names, runner.map(lambda name: static_run(runner, setups[name]), cell_names)))
    points = grid_points(slews, loads)
    steadies = {name: {"leakage": {item["when"]: item["pw"] for item in statics[name]["leakage"]},
                       "finals": statics[name]["finals"]}
                for name in cell_names}

    # probe shared conditions
    plans = {name: plan_arcs(setups[name].cell) for name in cell_names}
    probe_points = {0: points[0], len(points) - 1: points[len(points) - 1]}
    probes = {(name, arc.input, _state_tag(member)): (name, arc.input, member)
              for name in cell_names for arc in plans[name] if len(arc.members) > 1
              for member in arc.members}
    probe_results = dict(zip(probes, runner.map(
        lambda job: sweep(runner, setups[job[0]], job[1], job[2], probe_points,
                          steadies[job[0]], "probe"),
        probes.values())))

    # full grids
    chosen = {}
    for name in cell_names:
        for arc in plans[name]:
            chosen[(name, arc.output, arc.input, arc.when)] = _candidates(
                name, arc, probe_results, probe_points)
    grids = {}
    for name, output, pin, when in chosen:
        for member in chosen[(name, output, pin, when)]:
            for rows in _row_chunks(len(slews), rows_per_run):
                indices = {index: points[index] for index in points
                           if index // len(loads) in rows}
                grids[(name, pin, _state_tag(member), rows[0])] = (name, pin, member, indices)
    grid_results = dict(zip(grids, runner.map(
        lambda job: sweep(runner, setups[job[0]], job[1], job[2], job[3], steadies[job[0]], "grid"),
        grids.values())))
    merged = {}
    for (name, pin, tag, _), result in grid_results.items():
        merged.setdefault((name, pin, tag), {}).update(result)

    # tables
    cells = {}
    for name in cell_names:
        arcs = []
        for arc in plans[name]:
            members = chosen[(name, arc.output, arc.input, arc.when)]
            sweeps = {_state_tag(member): merged[(name, arc.input, _state_tag(member))]
                      for member in members}
            arcs.append(_tables(arc, sweeps, len(slews), len(loads)))
        cells[name] = {**statics[name], "arcs": arcs}

    reruns = sum(any(value["settle"] > settle_time(points[index].load) for value in found.values())
                 for result in grid_results.values() for index, found in result.items())
    wall = time.perf_counter() - started
    return {"corner": corner, "netlist": netlist, "slews": list(slews), "loads": list(loads),
            "reruns": reruns,
            "thresholds": {"delay": DELAY_PCT, "slew_low": SLEW_LOW_PCT, "slew_high": SLEW_HIGH_PCT,
                           "ramp_share": RAMP_SHARE},
            "cells": cells, "wall_s": wall}


def _row_chunks(rows, size):
    size = size or rows
    return [tuple(range(start, min(start + size, rows))) for start in range(0, rows, size)]


def _candidates(name, arc, probe_results, probe_points):
    """Members that are slowest at some probe point for some output edge."""
    if len(arc.members) == 1:
        return arc.members
    chosen = []
    for index in probe_points:
        for edge in (1, 2):
            delays = {_state_tag(member):
                      probe_results[(name, arc.input, _state_tag(member))][index][(edge, arc.output)]["delay"]
                      for member in arc.members}
            tag = slowest(delays)
            member = next(member for member in arc.members if _state_tag(member) == tag)
            if member not in chosen:
                chosen.append(member)
    return chosen


def _tables(arc, sweeps, rows, columns):
    """Liberty tables of an arc, each point from its slowest member."""
    tables = {key: [[None] * columns for _ in range(rows)]
              for key in ("cell_rise", "rise_transition", "rise_power",
                          "cell_fall", "fall_transition", "fall_power")}
    for index in range(rows * columns):
        row, column = divmod(index, columns)
        for edge in (1, 2):
            delays = {tag: sweep[index][(edge, arc.output)]["delay"] for tag, sweep in sweeps.items()}
            found = sweeps[slowest(delays)][index][(edge, arc.output)]
            direction = found["edge"]
            tables[f"cell_{direction}"][row][column] = found["delay"]
            tables[f"{direction}_transition"][row][column] = found["slew"]
            tables[f"{direction}_power"][row][column] = found["energy"]
    for key, table in tables.items():
        if any(value is None for line in table for value in line):
            raise CharError(f"{arc.output} from {arc.input}: {key} is incomplete")
    return {"output": arc.output, "input": arc.input, "when": arc.when, "sense": arc.sense,
            "states": [when_text(member) for member in arc.members], **tables}


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise spl13hv cells with ngspice.")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice",
                        help="netlist path pattern with {cell}")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--cell", action="append", help="cell name (default: every logic cell)")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, help="workers (default and limit: usable cores)")
    parser.add_argument("--rows-per-run", type=int, default=0,
                        help="slew rows in one ngspice run (default: the whole grid)")
    parser.add_argument("--list-corners", action="store_true")
    parser.add_argument("--typical", action="store_true", help="print the typical corner's name")
    parser.add_argument("--list-cells", action="store_true", help="print the cells that need a netlist")
    args = parser.parse_args(argv)

    if args.list_corners:
        print(" ".join(corner["name"] for corner in corners()))
        return 0
    if args.typical:
        print(typical_corner()["name"])
        return 0
    if args.list_cells:
        print(" ".join(cell_list.LOGIC))
        return 0

    cell_names = args.cell or list(cell_list.LOGIC)
    for name in cell_names:
        if name not in cell_list.LOGIC:
            raise CharError(f"{name} is not a logic cell of spl/cells.py")
    wanted = [corner_by_name(name) for name in args.corner] if args.corner else corners()
    typical = typical_corner()
    order = sorted(wanted, key=lambda corner: corner["name"] != typical["name"])
    runner = Runner(args.out, worker_count(args.jobs))
    try:
        run_corners(runner, order, cell_names, args)
    finally:
        runner.close()
    return 0


def run_corners(runner, order, cell_names, args):
    for corner in order:
        name = corner["name"]
        results = characterise_corner(runner, corner, cell_names, args.netlist, args.rows_per_run)
        results["run"] = str(runner.folder_root)
        text = json.dumps(results, indent=1) + "\n"
        (runner.folder_root / name).mkdir(parents=True, exist_ok=True)
        (runner.folder_root / name / "results.json").write_text(text)

        # The shared copy is replaced whole, so that a reader never sees a
        # file half written by a characterisation running beside this one.
        folder = Path(args.out) / name
        folder.mkdir(parents=True, exist_ok=True)
        partial = runner.folder_root / name / "results.json.partial"
        partial.write_text(text)
        os.replace(partial, folder / "results.json")

        line = (f"{name}: {runner.runs.get(name, 0)} ngspice runs, "
                f"{runner.transients.get(name, 0)} transients, {results['reruns']} points run again, "
                f"{len(cell_names)} cells, "
                f"{runner.workers} workers, wall {results['wall_s']:.1f} s, "
                f"ngspice busy {runner.busy.get(name, 0.0):.1f} s, run {runner.folder_root}")
        print(line)
        with open(folder / "log.txt", "a") as log:
            log.write(time.strftime("%Y-%m-%d %H:%M:%S ") + line + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharError, SpiceError, ArcError, CornerError, FunctionError) as error:
        sys.exit(f"characterise: {error}")
