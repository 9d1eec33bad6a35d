# ------------------------------------------------------------------------------
# test_midpoints.py    Interpolation between grid points and settled windows
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from simulation import CORNERS, ROOT, extracted_netlist
from spl import characterise as ch
from spl import midpoints
from spl.cells import CELLS, LOGIC
from spl.liberty import read_liberty, table_index, table_values
from spl.ngspice import Runner

CHAR   = ROOT / "build" / "char"
RECORD = ROOT / "tests" / "cases" / "midpoints" / "worst.json"
LIB    = ROOT / "build" / "lib"

SLEWS = [0.1, 0.3]
LOADS = [1.0, 11.0]


def built_results(corner):
    path = CHAR / corner / "results.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make liberty first")
    return json.loads(path.read_text())


# ---------------------------------------------------------- interpolation ---

def test_bilinear_by_hand():
    table = [[1.0, 3.0], [2.0, 8.0]]
    assert midpoints.bilinear(SLEWS, LOADS, table, 0.1, 1.0) == 1.0
    assert midpoints.bilinear(SLEWS, LOADS, table, 0.3, 11.0) == 8.0
    assert midpoints.bilinear(SLEWS, LOADS, table, 0.2, 6.0) == pytest.approx(3.5)
    assert midpoints.bilinear(SLEWS, LOADS, table, 0.15, 11.0) == pytest.approx(4.25)


@pytest.mark.parametrize("slew, load", [(0.09, 5.0), (0.31, 5.0), (0.2, 0.9), (0.2, 11.1)])
def test_point_outside_the_table_fails(slew, load):
    with pytest.raises(midpoints.MidpointError, match="outside"):
        midpoints.bilinear(SLEWS, LOADS, [[1.0, 3.0], [2.0, 8.0]], slew, load)


def test_bound_is_five_percent_or_ten_picoseconds():
    assert midpoints.bound(0.1) == pytest.approx(0.010)
    assert midpoints.bound(0.3) == pytest.approx(0.015)
    assert midpoints.bound(0.19) == pytest.approx(0.010)
    assert midpoints.bound(0.21) == pytest.approx(0.0105)


def study_row(cell, when, row, column, error, corner="typ_3p30V_25C"):
    return {"corner": corner, "cell": cell, "input": "A", "output": "Y", "when": when, "row": row,
            "column": column, "error_ns": error, "bound_ns": 0.010, "ok": abs(error) <= 0.010}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_intervals_in_both_orders(order):
    rows = [study_row("X", "B", 0, 0, 0.002), study_row("X", "B", 0, 0, -0.009),
            study_row("X", "!B", 1, 2, 0.008), study_row("X", "B", 2, 2, 0.003),
            study_row("Z", "", 0, 0, 0.011)]
    worst = midpoints.worst_rows(rows[::order], 2)
    assert [(item["cell"], item["when"], item["row"], item["column"], item["ratio"]) for item in worst] == [
        ("X", "B", 0, 0, 0.9), ("X", "!B", 1, 2, 0.8), ("Z", "", 0, 0, 1.1)]


def record_case(tmp_path, **changes):
    results = {"slews": SLEWS, "loads": LOADS,
               "cells": {"INV_RA_X1": {"arcs": [{"input": "A", "output": "Y", "when": ""}]}}}
    netlist = tmp_path / "{cell}.spice"
    (tmp_path / "INV_RA_X1.spice").write_text(".subckt INV_RA_X1 A Y VDD VSS\n.ends\n")
    rows = [study_row("INV_RA_X1", "", 0, 0, 0.004)]
    path = tmp_path / "worst.json"
    midpoints.write_record(path, rows, results, str(netlist), "run-x", 2)
    record = json.loads(path.read_text())
    record.update(changes)
    path.write_text(json.dumps(record))
    return path, results, str(netlist)


def test_recorded_interval_is_read_back(tmp_path):
    path, results, netlist = record_case(tmp_path)
    assert midpoints.recorded_intervals(path, results, "typ_3p30V_25C", "INV_RA_X1", netlist) == [(0, 0, 0)]


@pytest.mark.parametrize("changes, message", [
    ({"loads": [1.0, 12.0]}, "another grid"),
    ({"slews": [0.1, 0.4]}, "another grid"),
    ({"netlists": {"INV_RA_X1": "0" * 64}}, "INV_RA_X1 changed"),
    ({"netlists": {}}, "INV_RA_X1 changed"),
    ({"worst": []}, "names no interval"),
    ({"worst": [{"corner": "typ_3p30V_25C", "cell": "INV_RA_X1", "input": "B", "output": "Y",
                 "when": "", "row": 0, "column": 0}]}, "no arc B to Y"),
])
def test_stale_or_wrong_record_fails(tmp_path, changes, message):
    path, results, netlist = record_case(tmp_path, **changes)
    with pytest.raises(midpoints.MidpointError, match=message):
        midpoints.recorded_intervals(path, results, "typ_3p30V_25C", "INV_RA_X1", netlist)


def test_missing_or_garbled_record_fails(tmp_path):
    path, results, netlist = record_case(tmp_path)
    for text in ('{"slews": [0.1,', '{"slews": [0.1, 0.3]}'):
        path.write_text(text)
        with pytest.raises(midpoints.MidpointError, match="cannot be read"):
            midpoints.recorded_intervals(path, results, "typ_3p30V_25C", "INV_RA_X1", netlist)
    path.unlink()
    with pytest.raises(midpoints.MidpointError, match="missing"):
        midpoints.recorded_intervals(path, results, "typ_3p30V_25C", "INV_RA_X1", netlist)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(midpoints.MidpointError, match="missing"):
        midpoints.read_results(tmp_path, "typ_3p30V_25C")
    (tmp_path / "typ_3p30V_25C").mkdir()
    (tmp_path / "typ_3p30V_25C" / "results.json").write_text('{"slews": [0.1,')
    with pytest.raises(midpoints.MidpointError, match="cannot be read"):
        midpoints.read_results(tmp_path, "typ_3p30V_25C")


def test_unknown_arc_fails():
    arc = {"output": "Y", "input": "A", "when": "B"}
    with pytest.raises(midpoints.MidpointError, match="no arc"):
        midpoints._members(CELLS["INV_RA_X1"], arc)


# ------------------------------------------------------------- simulation ---
# The two intervals of each cell and corner that came nearest the bound in the
# last whole midpoint run (make midpoints) are simulated again at their
# centres against the written tables.

@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell_name", LOGIC)
def test_worst_midpoints_within_bound(tmp_path, corner, cell_name):
    extracted_netlist(cell_name)
    netlist = str(ROOT / "build" / "extracted" / "{cell}.spice")
    results = built_results(corner)
    picks = midpoints.recorded_intervals(RECORD, results, corner, cell_name, netlist)
    runner = Runner(tmp_path, 1)
    try:
        rows = midpoints.simulate(runner, CORNERS[corner], cell_name, netlist, results, picks)
    finally:
        runner.close()
    assert len(rows) == 2 * 2 * len(picks)
    misses = [midpoints.line(row) for row in rows if not row["ok"]]
    assert not misses, "\n".join(misses)


# --------------------------------------------------------------- windows ---
# Two FA_X1 points at the slow corner, run again with a settling time ten
# times longer, must agree with the written Liberty within 1 %.

def liberty_value(corner, cell_name, pin, related, when, group, table_name, slew, load):
    library = read_liberty((LIB / f"spl13hv_{corner}.lib").read_text())
    for found in library.one("cell", cell_name).one("pin", pin).find(group):
        if found.attributes["related_pin"] == related and found.attributes.get("when", "") == when:
            table = found.one(table_name)
            slews, loads = (table_index(library, table, name) for name in ("index_1", "index_2"))
            return table_values(table)[slews.index(slew)][loads.index(load)]
    raise AssertionError(f"{cell_name}/{pin} has no {group} from {related} when {when}")


@pytest.mark.parametrize("group, table, when, side, direction, quantity", [
    ("internal_power", "fall_power", "!B & !CI", {"B": 0, "CI": 0}, "fall", "energy"),
    ("timing", "cell_rise", "B & !CI", {"B": 1, "CI": 0}, "rise", "delay"),
])
def test_ten_times_longer_window_agrees(tmp_path, group, table, when, side, direction, quantity):
    corner = "slow_3p00V_125C"
    cell = CELLS["FA_X1"]
    netlist = extracted_netlist("FA_X1")
    setup = ch.Setup(CORNERS[corner], cell, str(netlist), ch.read_ports(netlist, cell))
    written = liberty_value(corner, "FA_X1", "S", "A", when, group, table, 0.05, 1.0)

    runner = Runner(tmp_path, 1)
    try:
        static = ch.static_run(runner, setup)
        steady = {"leakage": {item["when"]: item["pw"] for item in static["leakage"]},
                  "finals": static["finals"]}
        point = {0: ch.Point(0.05, 1.0, 10 * ch.settle_time(1.0))}
        found = ch.sweep(runner, setup, "A", side, point, steady, "long")[0][(2, "S")]
    finally:
        runner.close()
    assert found["edge"] == direction
    assert written == pytest.approx(found[quantity], rel=0.01)
