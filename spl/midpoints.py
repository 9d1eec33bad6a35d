# ------------------------------------------------------------------------------
# midpoints.py    Table interpolation against ngspice between grid points
# ------------------------------------------------------------------------------

import argparse
import hashlib
import json
import sys
from pathlib import Path

from spl import cells as cell_list
from spl.arcs import ArcError, plan_arcs, slowest
from spl.characterise import CharError, Point, Setup, read_ports, settle_time, static_run, sweep
from spl.corners import CornerError, corner_by_name
from spl.functions import when_text
from spl.ngspice import Runner, SpiceError, worker_count

SHARE        = 0.05      # of the simulated value
FLOOR_NS     = 0.010
EDGE_TABLES  = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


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


def ratio(row):
    return abs(row["error_ns"]) / row["bound_ns"]


def worst_rows(rows, count):
    """The `count` intervals of each cell and corner whose worst value lies
    nearest its bound, or furthest past it."""
    intervals = {}
    for row in rows:
        key = (row["corner"], row["cell"], row["input"], row["output"], row["when"], row["row"], row["column"])
        intervals[key] = max(intervals.get(key, 0.0), ratio(row))
    chosen = []
    for place in sorted({key[:2] for key in intervals}):
        ranked = sorted((key for key in intervals if key[:2] == place), key=lambda key: (-intervals[key], key))
        for key in ranked[:count]:
            chosen.append(dict(zip(("corner", "cell", "input", "output", "when", "row", "column"), key),
                               ratio=round(intervals[key], 4)))
    return chosen


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise MidpointError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_record(path, rows, results, netlist, run, count):
    corners = sorted({row["corner"] for row in rows})
    cells = sorted({row["cell"] for row in rows})
    record = {
        "generator": "python -m spl.midpoints --record; do not edit",
        "run": str(run),
        "slews": results["slews"], "loads": results["loads"],
        "netlists": {cell: digest(netlist.format(cell=cell)) for cell in cells},
        "summary": {corner: {"values": sum(row["corner"] == corner for row in rows),
                             "misses": sum(row["corner"] == corner and not row["ok"] for row in rows),
                             "worst_ratio": round(max(ratio(row) for row in rows if row["corner"] == corner), 4)}
                    for corner in corners},
        "worst": worst_rows(rows, count),
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def recorded_intervals(record_path, results, corner, cell_name, netlist):
    """(arc number, row, column) of the recorded worst intervals of a cell.

    The record must come from the same grid and the same extracted netlist,
    else the worst intervals are not known and the study must be run again.
    """
    path = Path(record_path)
    if not path.is_file():
        raise MidpointError(f"{path} is missing; run make midpoints")
    try:
        record = json.loads(path.read_text())
        slews, loads, netlists, worst = record["slews"], record["loads"], record["netlists"], record["worst"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MidpointError(f"{path} cannot be read: {error}") from None
    if slews != results["slews"] or loads != results["loads"]:
        raise MidpointError(f"{path} holds another grid; run make midpoints")
    if netlists.get(cell_name) != digest(netlist.format(cell=cell_name)):
        raise MidpointError(f"{cell_name} changed since {path} was written; run make midpoints")
    arcs = results["cells"][cell_name]["arcs"]
    picks = []
    for item in worst:
        if item.get("corner") != corner or item.get("cell") != cell_name:
            continue
        numbers = [number for number, arc in enumerate(arcs)
                   if (arc["input"], arc["output"], arc["when"]) == (item["input"], item["output"], item["when"])]
        if len(numbers) != 1:
            raise MidpointError(f"{path}: {cell_name} has no arc {item['input']} to {item['output']} "
                                f"when {item['when']!r}")
        picks.append((numbers[0], item["row"], item["column"]))
    if not picks:
        raise MidpointError(f"{path} names no interval of {cell_name} at {corner}")
    return picks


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
            delay_name, slew_name = EDGE_TABLES[worst["edge"]]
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
    parser.add_argument("--record", help="write the worst intervals of each cell and corner here")
    parser.add_argument("--count", type=int, default=2, help="intervals a cell and corner in the record")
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
                rows += simulate(runner, corner, cell_name, args.netlist, results,
                                 all_intervals(results, cell_name))
    finally:
        runner.close()

    (runner.folder_root / "midpoints.json").write_text(json.dumps(rows, indent=1) + "\n")
    if args.record:
        write_record(args.record, rows, results, args.netlist, runner.folder_root, args.count)
    for row in sorted(rows, key=lambda row: -ratio(row))[:20]:
        print(line(row))
    misses = sum(not row["ok"] for row in rows)
    print(f"midpoints: {len(rows)} values, {misses} over 5 % or 10 ps, run {runner.folder_root}")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MidpointError, CharError, SpiceError, ArcError, CornerError) as error:
        sys.exit(f"midpoints: {error}")
