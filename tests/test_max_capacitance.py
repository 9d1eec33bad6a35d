# ------------------------------------------------------------------------------
# test_max_capacitance.py    Output max_capacitance against max_transition
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass, field

import pytest

from simulation import CORNERS, ROOT, extracted_netlist
from spl import characterise as ch
from spl import liberty
from spl.arcs import plan_arcs, slowest
from spl.cells import CELLS
from spl.functions import when_text
from spl.ngspice import Runner

CASES     = ROOT / "tests" / "cases" / "maxcap"
LIBRARIES = ROOT / "build" / "lib"

# small tables
LOADS     = [1.0, 10.0, 100.0, 200.0]
LIMIT     = 2.0
FAST      = [0.4, 0.8, 1.2, 1.6]
FIRST     = [0.3, 0.6, 0.9, 1.2]       # a faster row at a smaller slew

# built library
SIMULATED = {"INV_RA_X1": "Y", "XOR2_X1": "Y", "FA_X1": "S"}
TIMED     = ("INV_RA_X1", "FA_X1")
TOLERANCE = 0.05                       # share of max_transition
FLOOR_NS  = 0.010
MARGINS   = (0.98, 1.02)
CHECKS    = ("max slew", "max capacitance")


def arc(last, table="rise_transition", other=FAST, input="A"):
    """Arc whose `table` ends in the row `last` and whose other table ends in `other`."""
    tables = {"rise_transition": [FIRST, other], "fall_transition": [FIRST, other]}
    tables[table] = [FIRST, last]
    return {"input": input, **tables}


def crossing(*arcs):
    return liberty.max_capacitance(list(arcs), LOADS, LIMIT, "CELL/Y")


# --------------------------------------------------------------- crossing ---

@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_crossing_between_two_loads(table):
    assert crossing(arc([0.5, 1.0, 1.5, 2.5], table)) == pytest.approx(150.0)


@pytest.mark.parametrize("last, load", [
    ([2.0, 2.5, 3.0, 4.0], 1.0),
    ([0.5, 1.0, 2.0, 3.0], 100.0),
    ([0.5, 1.0, 1.5, 2.0], 200.0),
])
def test_crossing_at_a_grid_load(last, load):
    assert crossing(arc(last)) == load


def test_no_crossing_gives_the_last_load():
    assert crossing(arc([0.5, 1.0, 1.5, 1.9999])) == 200.0


# The table is written to six digits, so 1.9999999 reads back as 2
def test_crossing_reads_the_written_digits():
    assert crossing(arc([0.5, 1.0, 1.9999999, 3.0])) == 100.0


@pytest.mark.parametrize("first", [2.0001, 3.0])
def test_over_at_the_first_load_fails(first):
    with pytest.raises(liberty.LibertyError,
                       match="CELL/Y from A, rise_transition at slew 1: transition .* first load 1 fF is over"):
        crossing(arc([first, 2.5, 3.0, 4.0]))


# A row of a smaller slew may be the slower one; every row is read.
def test_slower_row_above_the_last_sets_the_crossing():
    case = arc(FAST)
    case["rise_transition"] = [[0.5, 1.0, 1.5, 2.5], FAST]
    assert crossing(case) == pytest.approx(150.0)
    case["rise_transition"] = [[2.5, 3.0, 3.5, 4.0], FAST]
    with pytest.raises(liberty.LibertyError, match="at slew 0: transition 2.5 ns at the first load"):
        crossing(case)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_arc_sets_the_crossing(order):
    arcs = [arc([0.5, 1.0, 1.5, 2.5], input="A"), arc([0.5, 1.0, 1.5, 3.0], input="B")]
    assert crossing(*(arcs[index] for index in order)) == pytest.approx(100 + 100 / 3)


# Each arc alone crosses at 150 fF, and OpenSTA interpolates each arc on its
# own, so together they still cross at 150 fF, where neither is over.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_arc_is_interpolated_on_its_own(order):
    arcs = [arc([0.5, 1.0, 1.5, 2.5], input="A"), arc([0.6, 1.2, 1.8, 2.2], input="B")]
    assert [crossing(arcs[0]), crossing(arcs[1])] == pytest.approx([150.0, 150.0])
    assert crossing(*(arcs[index] for index in order)) == pytest.approx(150.0)


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_slower_edge_sets_the_crossing(table):
    case = arc([0.5, 1.0, 1.5, 3.0], table, other=[0.5, 1.0, 1.5, 2.5])
    assert crossing(case) == pytest.approx(100 + 100 / 3)


@pytest.mark.parametrize("change", [
    lambda case: case.pop("fall_transition"),
    lambda case: case.update(fall_transition=None),
    lambda case: case.update(fall_transition=[]),
    lambda case: case.update(fall_transition=[FIRST, None]),
    lambda case: case.update(fall_transition=[FIRST, FAST[:3]]),
    lambda case: case["rise_transition"][1].__setitem__(2, None),
    lambda case: case["rise_transition"][1].__setitem__(2, "1.5"),
    lambda case: case["rise_transition"][1].__setitem__(2, float("nan")),
    lambda case: case["rise_transition"][1].__setitem__(2, float("inf")),
    lambda case: case["rise_transition"][1].__setitem__(2, True),
    lambda case: case["rise_transition"][1].__setitem__(2, 0.0),
    lambda case: case["rise_transition"][1].__setitem__(2, -1.5),
], ids=["no_table", "none", "empty", "no_row", "short_row", "value_none", "value_text",
        "value_nan", "value_inf", "value_bool", "value_zero", "value_negative"])
def test_missing_or_garbled_table_fails(change):
    case = arc([0.5, 1.0, 1.5, 2.5])
    case["rise_transition"] = [list(row) for row in case["rise_transition"]]
    change(case)
    with pytest.raises(liberty.LibertyError, match="CELL/Y from A"):
        crossing(case)


def test_pin_without_arcs_fails():
    with pytest.raises(liberty.LibertyError, match="CELL/Y: no timing arc"):
        crossing()


# ----------------------------------------------------------- built library ---
# The Liberty of build/lib is read as written, so these tests follow any grid.

def built_path(corner):
    path = LIBRARIES / f"spl13hv_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; write it with python -m spl.liberty")
    return path


def built_library(corner):
    return liberty.read_liberty(built_path(corner).read_text())


def max_transition(library):
    limit = float(library.attributes["default_max_transition"])
    template = library.find("lu_table_template")[0]
    assert limit == liberty.numbers(template.complex["index_1"][0][0])[-1]
    return limit


def interpolate(loads, row, load):
    for column in range(1, len(loads)):
        if loads[column - 1] <= load <= loads[column]:
            share = (load - loads[column - 1]) / (loads[column] - loads[column - 1])
            return row[column - 1] + share * (row[column] - row[column - 1])
    pytest.fail(f"load {load} fF lies outside the table's {loads}")


def slowest_transition(library, pin, load, limit):
    """Largest transition of any arc and slew of `pin` at `load`, its timing group, table, loads
    and slew."""
    found = []
    for timing in pin.find("timing"):
        for kind in ("rise_transition", "fall_transition"):
            table = timing.one(kind)
            slews = liberty.table_index(library, table, "index_1")
            assert slews[-1] == limit
            loads = liberty.table_index(library, table, "index_2")
            for row, slew in zip(liberty.table_values(table), slews):
                found.append((interpolate(loads, row, load), timing, kind, loads, slew))
    if not found:
        pytest.fail(f"pin {pin.names} has no timing group")
    return max(found, key=lambda item: item[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell_name", SIMULATED)
def test_simulated_transition_at_max_capacitance(tmp_path, cell_name, corner):
    library = built_library(corner)
    limit = max_transition(library)
    output = SIMULATED[cell_name]
    pin = library.one("cell", cell_name).one("pin", output)
    load = float(pin.attributes["max_capacitance"])
    table, timing, kind, loads, slew = slowest_transition(library, pin, load, limit)
    assert table <= limit * (1 + 1e-5)
    if load < loads[-1]:
        assert table == pytest.approx(limit, rel=1e-5)

    # every side state of the slowest arc, the slowest one counts
    cell = CELLS[cell_name]
    related, when = timing.attributes["related_pin"], timing.attributes.get("when", "")
    plan = [item for item in plan_arcs(cell)
            if (item.output, item.input, item.when) == (output, related, when)]
    assert len(plan) == 1, f"{cell_name} {related} to {output} when {when!r} is not one planned arc"
    netlist = extracted_netlist(cell_name)
    setup = ch.Setup(CORNERS[corner], cell, str(netlist), ch.read_ports(netlist, cell))
    point = {0: ch.Point(slew, load, ch.settle_time(load))}
    direction = kind.split("_")[0]
    runner = Runner(tmp_path, 1)
    try:
        static = ch.static_run(runner, setup)
        leakage = {item["when"]: item["pw"] for item in static["leakage"]}
        steady = {"leakage": leakage, "finals": static["finals"]}
        edges = {}
        for member in plan[0].members:
            result = ch.sweep(runner, setup, related, member, point, steady, "maxcap")[0]
            edges[when_text(member)] = [value for (_, name), value in result.items()
                                        if name == output and value["edge"] == direction][0]
    finally:
        runner.close()

    chosen = edges[slowest({tag: value["delay"] for tag, value in edges.items()})]
    assert chosen["slew"] == pytest.approx(limit, abs=max(TOLERANCE * limit, FLOOR_NS)), \
        f"{cell_name} {related} to {output} when {when!r}: {direction} {chosen['slew']:.4f} ns " \
        f"at {load} fF, table {table:.4f} ns, max_transition {limit} ns"


# ---------------------------------------------------------------- OpenSTA ---

STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design top
set_input_transition {transition} [all_inputs]
{loads}
puts "@@ worst"
report_check_types -max_slew -max_capacitance -digits 4
puts "@@ violators"
report_check_types -max_slew -max_capacitance -violators -digits 4
puts "@@ counts [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"
"""

ROW    = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")


class StaError(Exception):
    pass


@dataclass
class Row:
    pin:    str
    limit:  float
    value:  float
    slack:  float
    status: str


@dataclass
class Checks:
    worst:     dict = field(default_factory=dict)     # check, Row
    violators: dict = field(default_factory=dict)     # check, list of Row
    counts:    tuple = None


def read_checks(output):
    """Worst rows, violators and violation counts of the STA script's output."""
    if re.search(r"^\s*(Warning|Error)\b", output, re.M):
        raise StaError("OpenSTA printed a warning or an error")
    checks = Checks()
    part = check = None
    for line in output.splitlines():
        text = line.strip()
        if not text or re.fullmatch(r"-+", text) or HEADER.match(text):
            continue
        if text.startswith("@@ "):
            words = text.split()
            part, check = words[1], None
            if part == "counts":
                if len(words) != 4 or not all(word.isdigit() for word in words[2:]):
                    raise StaError(f"unparsed counts: {text!r}")
                checks.counts = (int(words[2]), int(words[3]))
            continue
        if text in CHECKS and part in ("worst", "violators"):
            check = text
            continue
        match = ROW.match(text)
        if not match or check is None:
            raise StaError(f"unparsed line: {text!r}")
        row = Row(match[1], float(match[2]), float(match[3]), float(match[4]), match[5])
        if (row.slack < 0) != (row.status == "VIOLATED"):
            raise StaError(f"slack and status disagree: {text!r}")
        if part == "worst":
            if check in checks.worst:
                raise StaError(f"two worst rows of {check}")
            checks.worst[check] = row
        elif row.status != "VIOLATED":
            raise StaError(f"violator that is met: {text!r}")
        else:
            checks.violators.setdefault(check, []).append(row)

    missing = [check for check in CHECKS if check not in checks.worst]
    if missing:
        raise StaError(f"no worst row of {', '.join(missing)}")
    if checks.counts is None:
        raise StaError("no violation counts")
    for check, count in zip(CHECKS, checks.counts):
        if len(checks.violators.get(check, [])) != count:
            raise StaError(f"{count} {check} violations counted, {len(checks.violators.get(check, []))} listed")
    return checks


def top_netlist(cell):
    ports = [pin.lower() for pin in (*cell.inputs, *cell.outputs)]
    connections = ", ".join(f".{pin}({pin.lower()})" for pin in (*cell.inputs, *cell.outputs))
    return "\n".join([f"module top ({', '.join(ports)});",
                      *(f"  input {pin.lower()};" for pin in cell.inputs),
                      *(f"  output {pin.lower()};" for pin in cell.outputs),
                      f"  {cell.name} u1 ({connections});",
                      "endmodule", ""])


def run_sta(tmp_path, corner, cell, loads, transition):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")
    netlist = tmp_path / "top.v"
    netlist.write_text(top_netlist(cell))
    script = tmp_path / "checks.tcl"
    script.write_text(STA_SCRIPT.format(
        library=built_path(corner), netlist=netlist, transition=transition,
        loads="\n".join(f"set_load {load:.6g} [get_ports {pin.lower()}]" for pin, load in loads.items())))
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output
    return output


@pytest.mark.parametrize("margin", MARGINS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell_name", TIMED)
def test_opensta_slew_check_at_max_capacitance(tmp_path, cell_name, corner, margin):
    library = built_library(corner)
    limit = max_transition(library)
    cell = CELLS[cell_name]
    capacitance = {pin: float(library.one("cell", cell_name).one("pin", pin).attributes["max_capacitance"])
                   for pin in cell.outputs}
    loads = {pin: margin * value for pin, value in capacitance.items()}
    output = run_sta(tmp_path, corner, cell, loads, limit)
    checks = read_checks(output)

    assert checks.worst["max slew"].limit == pytest.approx(limit, abs=1e-4), output
    assert any(checks.worst["max capacitance"].limit == pytest.approx(value, abs=1e-3)
               for value in capacitance.values()), output
    outputs = sorted(f"u1/{pin}" for pin in cell.outputs)
    if margin < 1:
        assert checks.violators == {}, output
    else:
        assert sorted(row.pin for row in checks.violators["max slew"]) == outputs, output
        assert sorted(row.pin for row in checks.violators["max capacitance"]) == outputs, output


# ----------------------------------------------------------- STA read-back ---

def canned(name):
    return (CASES / name).read_text()


def test_met_output_reads_back():
    checks = read_checks(canned("met.out"))
    assert checks.worst["max slew"] == Row("u1/Y", 4.0, 3.9209, 0.0791, "MET")
    assert checks.violators == {} and checks.counts == (0, 0)


def test_violated_output_reads_back():
    checks = read_checks(canned("violated.out"))
    assert [row.pin for row in checks.violators["max slew"]] == ["u1/Y"]
    assert checks.violators["max capacitance"][0].slack == pytest.approx(-7.968)
    assert checks.counts == (1, 1)


@pytest.mark.parametrize("name, change, message", [
    ("met.out", lambda text: "", "no worst row"),
    ("met.out", lambda text: text.replace("@@ counts 0 0", ""), "no violation counts"),
    ("met.out", lambda text: text.replace("@@ counts 0 0", "@@ counts 0"), "unparsed counts"),
    ("met.out", lambda text: text.replace("@@ counts 0 0", "@@ counts 1 0"), "counted"),
    ("met.out", lambda text: text.replace("3.9209", "3.92e0"), "unparsed line"),
    ("met.out", lambda text: text.replace("(MET)", "(VIOLATED)", 1), "disagree"),
    ("met.out", lambda text: "Warning: cell u1 not found\n" + text, "warning"),
    ("violated.out", lambda text: re.sub(r"max capacitance\n.*?\(VIOLATED\)\n", "", text, count=1, flags=re.S),
     "no worst row of max capacitance"),
    ("violated.out", lambda text: text.replace("@@ counts 1 1", "@@ counts 1 0"), "counted"),
], ids=["empty", "no_counts", "short_counts", "count_mismatch", "number", "status", "warning",
        "missing_section", "listed_mismatch"])
def test_garbled_sta_output_fails(name, change, message):
    with pytest.raises(StaError, match=message):
        read_checks(change(canned(name)))
