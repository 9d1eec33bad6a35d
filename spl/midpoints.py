# ------------------------------------------------------------------------------
# midpoints.py    Table interpolation against ngspice between grid points
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

from spl import cells as cell_list
from spl.arcs import ArcError, plan_arcs, slowest
from spl.characterise import CharError, Point, Setup, read_ports, settle_time, static_run, sweep
from spl.corners import CornerError, corner_by_name
from spl.functions import when_text
from spl.ngspice import Runner, SpiceError, worker_count

TIMING       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SHARE        = 0.05      # of the simulated value
FLOOR_NS     = 0.010
EDGE_TABLES  = {1: {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")},
                2: {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}}


class MidpointError(Exception):
    pass


# ---------------------------------------------------------- interpolation ---

def bilinear(slews, loads, table, slew, load):
    """Value of `table` at (slew, load) as STA reads it inside the grid."""
    if not slews[0] <= slew <= slews[-1] or not loads[0] <= load <= loads[-1]:
        raise MidpointError(f"({slew}, {load}) lies outside the table")
    row = min(max(index for index, value in enumerate(slews) if value <= slew), len(slews) - 2)
    column = min(max(index for index, value in enumerate(loads) if value <= load), len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = table[row][column] * (1 - down) + table[row][column + 1] * down
    high = table[row + 1][column] * (1 - down) + table[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def centre(slews, loads, row, column):
    return (slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2


def bound(value):
    return max(SHARE * abs(value), FLOOR_NS)


def _bend(points, values, first):
    """Gap between the chord of interval `first` and the parabola through it
    and its nearer outer neighbour, at the interval's middle."""
    third = first + 2 if first + 2 < len(points) else first - 1
    if third < 0:
        return 0.0
    xs = [points[first], points[first + 1], points[third]]
    ys = [values[first], values[first + 1], values[third]]
    middle = (xs[0] + xs[1]) / 2
    parabola = sum(ys[k] * math.prod((middle - xs[m]) / (xs[k] - xs[m]) for m in range(3) if m != k)
                   for k in range(3))
    return abs(parabola - (ys[0] + ys[1]) / 2)


def bend_score(slews, loads, table, row, column):
    """Estimated interpolation error of an interval, in units of its bound."""
    scores = []
    for line in (row, row + 1):
        scores.append(_bend(loads, table[line], column) / bound(table[line][column]))
    for line in (column, column + 1):
        values = [table[index][line] for index in range(len(slews))]
        scores.append(_bend(slews, values, row) / bound(table[row][line]))
    return max(scores)


def worst_intervals(results, cell_name, count):
    """The `count` (arc number, row, column) of a cell with the largest bend score."""
    slews, loads = results["slews"], results["loads"]
    scored = []
    for number, arc in enumerate(results["cells"][cell_name]["arcs"]):
        for row in range(len(slews) - 1):
            for column in range(len(loads) - 1):
                score = max(bend_score(slews, loads, arc[name], row, column) for name in TIMING)
                scored.append((score, number, row, column))
    scored.sort(key=lambda item: (-item[0], item[1:]))
    return [item[1:] for item in scored[:count]]


# ------------------------------------------------------------- simulation ---

def _members(cell, arc):
    for planned in plan_arcs(cell):
        if (planned.output, planned.input, planned.when) == (arc["output"], arc["input"], arc["when"]):
            return planned.members
    raise MidpointError(f"{cell.name}: no arc {arc['input']} to {arc['output']} when {arc['when']!r}")


def simulate(runner, corner, cell_name, netlist, results, picks):
    """Simulated and interpolated timing at the centre of each pick.

    The simulated value is that of the slowest side state of the arc's
    `when`, as in the written tables.
    """
    cell = cell_list.CELLS[cell_name]
    path = netlist.format(cell=cell_name)
    setup = Setup(corner, cell, path, read_ports(path, cell))
    static = static_run(runner, setup)
    steady = {"leakage": {item["when"]: item["pw"] for item in static["leakage"]},
              "finals": static["finals"]}
    slews, loads = results["slews"], results["loads"]
    arcs = results["cells"][cell_name]["arcs"]

    jobs = {}
    for number, row, column in picks:
        arc = arcs[number]
        slew, load = centre(slews, loads, row, column)
        for member in _members(cell, arc):
            key = (arc["input"], when_text(member))
            jobs.setdefault(key, (arc["input"], member, {}))[2][(row, column)] = \
                Point(slew, load, settle_time(load))

    def run(job):
        pin, member, points = job
        indexed = dict(enumerate(points.values()))
        found = sweep(runner, setup, pin, member, indexed, steady, "midpoint")
        return {key: found[index] for index, key in enumerate(points)}

    simulated = dict(zip(jobs, runner.map(run, jobs.values())))

    rows = []
    for number, row, column in picks:
        arc = arcs[number]
        slew, load = centre(slews, loads, row, column)
        members = [when_text(member) for member in _members(cell, arc)]
        for edge in (1, 2):
            found = {tag: simulated[(arc["input"], tag)][(row, column)][(edge, arc["output"])]
                     for tag in members}
            worst = found[slowest({tag: value["delay"] for tag, value in found.items()})]
            delay_name, slew_name = EDGE_TABLES[edge][worst["edge"]]
            for name, value in ((delay_name, worst["delay"]), (slew_name, worst["slew"])):
                table = bilinear(slews, loads, arc[name], slew, load)
                rows.append({"cell": cell_name, "corner": corner["name"], "input": arc["input"],
                             "output": arc["output"], "when": arc["when"], "table": name,
                             "slew": slew, "load": load, "row": row, "column": column,
                             "table_ns": table, "ngspice_ns": value, "error_ns": table - value,
                             "bound_ns": bound(value), "ok": abs(table - value) <= bound(value)})
    return rows


def all_intervals(results, cell_name):
    slews, loads = results["slews"], results["loads"]
    return [(number, row, column) for number in range(len(results["cells"][cell_name]["arcs"]))
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


# ------------------------------------------------------------------- main ---

def read_results(char, corner):
    source = Path(char) / corner / "results.json"
    if not source.is_file():
        raise MidpointError(f"{source} is missing")
    try:
        return json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise MidpointError(f"{source} cannot be read: {error}") from None


def line(row):
    when = f" when {row['when']}" if row["when"] else ""
    verdict = "ok" if row["ok"] else "MISS"
    return (f"{row['cell']} {row['corner']} {row['input']} to {row['output']}{when} {row['table']} "
            f"at {row['slew']:g} ns, {row['load']:g} fF: table {row['table_ns']:.4f}, "
            f"ngspice {row['ngspice_ns']:.4f}, error {row['error_ns'] * 1e3:+.1f} ps, "
            f"bound {row['bound_ns'] * 1e3:.1f} ps {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate table midpoints against interpolation.")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--cell", action="append", help="default: every logic cell")
    parser.add_argument("--worst", type=int, default=0, help="intervals a cell by bend score (default: all)")
    parser.add_argument("--out", default="build/midpoints")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    runner = Runner(args.out, worker_count(args.jobs))
    rows = []
    try:
        for name in args.corner:
            corner = corner_by_name(name)
            results = read_results(args.char, name)
            for cell_name in args.cell or cell_list.LOGIC:
                if cell_name not in results["cells"]:
                    raise MidpointError(f"{cell_name} has no results at {name}")
                picks = (worst_intervals(results, cell_name, args.worst) if args.worst
                         else all_intervals(results, cell_name))
                rows += simulate(runner, corner, cell_name, args.netlist, results, picks)
    finally:
        runner.close()

    (runner.folder_root / "midpoints.json").write_text(json.dumps(rows, indent=1) + "\n")
    for row in sorted(rows, key=lambda row: -abs(row["error_ns"]) / row["bound_ns"]):
        print(line(row))
    misses = sum(not row["ok"] for row in rows)
    print(f"midpoints: {len(rows)} values, {misses} over 5 % or 10 ps, run {runner.folder_root}")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MidpointError, CharError, SpiceError, ArcError, CornerError) as error:
        sys.exit(f"midpoints: {error}")
