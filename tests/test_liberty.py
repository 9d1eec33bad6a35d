# ------------------------------------------------------------------------------
# test_liberty.py    Liberty writer, reader and function parser
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from spl import characterise as ch
from spl import liberty
from spl import template
from spl.cells import CELLS, LOGIC

TABLES = liberty.TABLES + liberty.POWERS


def synthetic_results(corner):
    """Results with a distinct value at every table point, no simulation."""
    slews = list(ch.SLEWS_NS)
    loads = [1.0, 20.5, 82.0, 205.0, 410.0]
    cells = {}
    for name in LOGIC:
        cell = CELLS[name]
        arcs = []
        for number, arc in enumerate(ch.plan_arcs(cell)):
            tables = {kind: [[round(0.1 + row + column / 10 + index / 1000 + number / 100, 6)
                              for column in range(len(loads))] for row in range(len(slews))]
                      for index, kind in enumerate(TABLES)}
            arcs.append({"output": arc.output, "input": arc.input, "when": arc.when,
                         "sense": arc.sense, **tables})
        leakage = [{"when": liberty.when_text(state), "pw": 1.0 + index}
                   for index, state in enumerate(ch.states(cell.inputs))]
        pins = {pin: {"rise": 3.5, "fall": 3.25} for pin in cell.inputs}
        cells[name] = {"pins": pins, "leakage": leakage, "arcs": arcs}
    return {"corner": corner, "netlist": "tests/{cell}.spice", "slews": slews, "loads": loads,
            "thresholds": {"delay": ch.DELAY_PCT, "slew_low": ch.SLEW_LOW_PCT,
                           "slew_high": ch.SLEW_HIGH_PCT, "ramp_share": ch.RAMP_SHARE},
            "cells": cells}


@pytest.fixture(params=[corner["name"] for corner in ch.corners()])
def written(request, tmp_path):
    corner = ch.corner_by_name(request.param)
    results = synthetic_results(corner)
    path = tmp_path / f"spl13hv_{corner['name']}.lib"
    path.write_text(liberty.write_library(results, corner))
    return corner, results, path


# ----------------------------------------------------------------- writer ---

def test_written_library_reads_back(written):
    corner, results, path = written
    library = liberty.read_liberty(path.read_text())
    assert library.names == [f"spl13hv_{corner['name']}"]
    assert float(library.one("operating_conditions").attributes["voltage"]) == corner["vdd"]
    assert library.attributes["slew_lower_threshold_pct_rise"] == "20"
    assert library.attributes["input_threshold_pct_fall"] == "50"
    assert [cell.names[0] for cell in library.find("cell")] == list(CELLS)

    for cell in CELLS.values():
        found = library.one("cell", cell.name)
        area = cell.sites * template.SITE * template.HEIGHT
        assert float(found.attributes["area"]) == pytest.approx(area, abs=1e-4)
        assert sorted(pg.names[0] for pg in found.find("pg_pin")) == sorted(cell.supplies)

    inverter = library.one("cell", "INV_RA_X1")
    assert float(inverter.one("pin", "A").attributes["capacitance"]) == 3.5
    assert {group.attributes["when"] for group in inverter.find("leakage_power")} == {"!A", "A"}
    timing = inverter.one("pin", "Y").one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    arc = results["cells"]["INV_RA_X1"]["arcs"][0]
    for kind in liberty.TABLES:
        assert liberty.table_values(timing.one(kind)) == arc[kind]


def test_every_arc_is_written(written):
    _, results, path = written
    library = liberty.read_liberty(path.read_text())
    for name in LOGIC:
        arcs = results["cells"][name]["arcs"]
        cell = library.one("cell", name)
        timings = [group for pin in cell.find("pin") for group in pin.find("timing")]
        powers = [group for pin in cell.find("pin") for group in pin.find("internal_power")]
        assert len(timings) == len(powers) == len(arcs)


def test_opensta_and_yosys_read_without_warning(written):
    corner, _, path = written
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    assert shutil.which("yosys"), "yosys is not on PATH"
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nreport_lib_cell spl13hv_{corner['name']}/INV_RA_X1\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "A -> Y" in output, output
    assert "Warning" not in output and "Error" not in output, output

    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr
    assert "Warning" not in yosys.stdout + yosys.stderr


def test_missing_cell_results_fail():
    corner = ch.typical_corner()
    results = synthetic_results(corner)
    del results["cells"]["INV_RA_X1"]
    with pytest.raises(liberty.LibertyError, match="INV_RA_X1"):
        liberty.write_library(results, corner)


def test_supply_without_a_level_fails():
    with pytest.raises(liberty.LibertyError, match="VDDQ"):
        liberty.supply_level("VDDQ", ch.typical_corner())


# ----------------------------------------------------------------- reader ---

def test_truncated_library_fails(written):
    _, _, path = written
    with pytest.raises(liberty.LibertyError):
        liberty.read_liberty(path.read_text()[:-40])


# -------------------------------------------------------------- functions ---

@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0),      # XOR binds first
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A B + C", {"A": 1, "B": 1, "C": 0}, 1),
    ("(A * !B) + (A' * B)", {"A": 0, "B": 1}, 1),
    ("1", {}, 1),
])
def test_functions_follow_liberty_precedence(text, values, expected):
    assert liberty.evaluate(liberty.parse_function(text), values) == expected


def test_verilog_form_keeps_liberty_precedence():
    assert liberty.to_verilog(liberty.parse_function("A & B ^ C")) == "(A & (B ^ C))"
    assert liberty.to_verilog(liberty.parse_function("!A")) == "~A"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A # B", ""])
def test_broken_function_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse_function(text)
