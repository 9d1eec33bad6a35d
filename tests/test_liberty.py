# ------------------------------------------------------------------------------
# test_liberty.py    Liberty writer and reader
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess

import pytest

from spl import characterise as ch
from spl import liberty
from spl.arcs import plan_arcs, states
from spl.corners import corner_by_name, corners, typical_corner
from spl.functions import when_text
from spl import template
from spl.cells import CELLS, LOGIC

TABLES = liberty.TABLES + liberty.POWERS


def synthetic_value(kind, row, column, index, number, limit):
    # transitions cross max_transition between loads 2 and 3 on the last row
    if kind.endswith("_transition"):
        return round(limit * (0.4 + column / 4 + row / 100 + index / 1000 + number / 10000), 6)
    return round(0.1 + row + column / 10 + index / 1000 + number / 100, 6)


def synthetic_results(corner):
    """Results with a distinct value at every table point, no simulation."""
    slews = list(ch.SLEWS_NS)
    loads = [1.0, 21.0, 82.0, 205.0, 410.0]
    cells = {}
    for name in LOGIC:
        cell = CELLS[name]
        arcs = []
        for number, arc in enumerate(plan_arcs(cell)):
            tables = {kind: [[synthetic_value(kind, row, column, index, number, slews[-1])
                              for column in range(len(loads))] for row in range(len(slews))]
                      for index, kind in enumerate(TABLES)}
            arcs.append({"output": arc.output, "input": arc.input, "when": arc.when,
                         "sense": arc.sense, **tables})
        leakage = [{"when": when_text(state), "pw": 1.0 + index}
                   for index, state in enumerate(states(cell.inputs))]
        pins = {pin: {"rise": 3.5, "fall": 3.25} for pin in cell.inputs}
        cells[name] = {"pins": pins, "leakage": leakage, "arcs": arcs}
    return {"corner": corner, "netlist": "tests/{cell}.spice", "slews": slews, "loads": loads,
            "thresholds": {"delay": ch.DELAY_PCT, "slew_low": ch.SLEW_LOW_PCT,
                           "slew_high": ch.SLEW_HIGH_PCT, "ramp_share": ch.RAMP_SHARE},
            "cells": cells}


@pytest.fixture(params=[corner["name"] for corner in corners()])
def written(request, tmp_path):
    corner = corner_by_name(request.param)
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
    corner = typical_corner()
    results = synthetic_results(corner)
    del results["cells"]["INV_RA_X1"]
    with pytest.raises(liberty.LibertyError, match="INV_RA_X1"):
        liberty.write_library(results, corner)


def inverter(results):
    return results["cells"]["INV_RA_X1"]


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("value", [0.0, -0.01, float("nan"), None])
def test_non_positive_transition_fails(table, value):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0][table][2][3] = value
    with pytest.raises(liberty.LibertyError, match=f"INV_RA_X1 A to Y, {table} at slew 2, load 3"):
        liberty.write_library(results, corner)


# The slew of row 2 is 0.5 ns, so its ramp reaches 50 % 0.417 ns after it starts
@pytest.mark.parametrize("table", liberty.DELAYS)
@pytest.mark.parametrize("value", [-0.42, -5.0, float("nan"), float("inf"), None])
def test_delay_before_the_ramp_or_not_a_number_fails(table, value):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0][table][2][3] = value
    with pytest.raises(liberty.LibertyError, match=f"INV_RA_X1 A to Y, {table} at slew 2, load 3"):
        liberty.write_library(results, corner)


# An input whose threshold sits below 50 % switches the output before the
# middle of a slow ramp, as XOR2_X1 does from A at 4 ns and 1 fF.
@pytest.mark.parametrize("table", liberty.DELAYS)
@pytest.mark.parametrize("value", [-0.41, 0.0])
def test_delay_after_the_ramp_starts_is_written(table, value):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0][table][2][3] = value
    library = liberty.read_liberty(liberty.write_library(results, corner))
    timing = library.one("cell", "INV_RA_X1").one("pin", "Y").one("timing")
    assert liberty.table_values(timing.one(table))[2][3] == value


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("value", [0.0, -3.5, float("inf")])
def test_non_positive_capacitance_fails(edge, value):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["pins"]["A"][edge] = value
    with pytest.raises(liberty.LibertyError, match=f"INV_RA_X1/A {edge} capacitance"):
        liberty.write_library(results, corner)


def test_missing_capacitance_fails():
    corner = typical_corner()
    results = synthetic_results(corner)
    del inverter(results)["pins"]["A"]
    with pytest.raises(liberty.LibertyError, match="INV_RA_X1/A: no capacitance"):
        liberty.write_library(results, corner)


def test_smallest_positive_values_are_written():
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0]["cell_fall"][0][0] = 1e-6
    inverter(results)["pins"]["A"]["fall"] = 1e-6
    library = liberty.read_liberty(liberty.write_library(results, corner))
    pin = library.one("cell", "INV_RA_X1").one("pin", "A")
    assert float(pin.attributes["fall_capacitance"]) == 1e-6


def test_main_refuses_broken_results(tmp_path):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0]["rise_transition"][0][0] = -0.02
    folder = tmp_path / corner["name"]
    folder.mkdir()
    (folder / "results.json").write_text(json.dumps(results))
    out = tmp_path / "out.lib"
    with pytest.raises(SystemExit, match="rise_transition"):
        liberty.main(["--corner", corner["name"], "--char", str(tmp_path), "--out", str(out)])
    assert not out.exists()


@pytest.mark.parametrize("text", [None, "{\"cells\": "])
def test_main_refuses_missing_or_garbled_results(tmp_path, text):
    corner = typical_corner()
    if text is not None:
        (tmp_path / corner["name"]).mkdir()
        (tmp_path / corner["name"] / "results.json").write_text(text)
    with pytest.raises(SystemExit, match="results.json"):
        liberty.main(["--corner", corner["name"], "--char", str(tmp_path), "--out", str(tmp_path / "out.lib")])


# -------------------------------------------------------- max_capacitance ---

def crossing_transition(library, pin, load):
    """Largest transition of the pin's arcs on the last slew row at `load`, as OpenSTA interpolates."""
    largest = 0.0
    for timing in pin.find("timing"):
        for kind in ("rise_transition", "fall_transition"):
            table = timing.one(kind)
            loads = liberty.table_index(library, table, "index_2")
            row = liberty.table_values(table)[-1]
            column = next(column for column in range(1, len(loads)) if load <= loads[column])
            share = (load - loads[column - 1]) / (loads[column] - loads[column - 1])
            largest = max(largest, row[column - 1] + share * (row[column] - row[column - 1]))
    return largest


def test_max_capacitance_meets_max_transition(written):
    _, results, path = written
    library = liberty.read_liberty(path.read_text())
    limit = float(library.attributes["default_max_transition"])
    assert limit == results["slews"][-1]
    loads = results["loads"]
    for name in LOGIC:
        for pin in CELLS[name].outputs:
            found = library.one("cell", name).one("pin", pin)
            load = float(found.attributes["max_capacitance"])
            assert loads[2] < load < loads[3], f"{name}/{pin}"
            assert crossing_transition(library, found, load) == pytest.approx(limit, rel=1e-5), f"{name}/{pin}"


def test_transition_below_the_limit_gives_the_last_load():
    corner = typical_corner()
    results = synthetic_results(corner)
    for arc in inverter(results)["arcs"]:
        for table in ("rise_transition", "fall_transition"):
            arc[table] = [[value / 2 for value in row] for row in arc[table]]
    library = liberty.read_liberty(liberty.write_library(results, corner))
    pin = library.one("cell", "INV_RA_X1").one("pin", "Y")
    assert float(pin.attributes["max_capacitance"]) == results["loads"][-1]


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_transition_over_the_limit_at_the_first_load_fails(table):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0][table][-1][0] = results["slews"][-1] * 1.001
    with pytest.raises(liberty.LibertyError,
                       match=f"INV_RA_X1/Y from A, {table} at slew 5: transition .* over max_transition"):
        liberty.write_library(results, corner)


@pytest.mark.parametrize("value", [None, "0.5", float("nan")])
def test_last_transition_row_not_a_number_fails(value):
    corner = typical_corner()
    results = synthetic_results(corner)
    inverter(results)["arcs"][0]["fall_transition"][-1][1] = value
    with pytest.raises(liberty.LibertyError, match="INV_RA_X1 A to Y, fall_transition at slew 5, load 1"):
        liberty.write_library(results, corner)


# ----------------------------------------------------------------- reader ---

def test_truncated_library_fails(written):
    _, _, path = written
    with pytest.raises(liberty.LibertyError):
        liberty.read_liberty(path.read_text()[:-40])


# ------------------------------------------------------------ templates ---

TEMPLATES = """library (t) {
  lu_table_template (grid) { variable_1 : input_net_transition; index_1 ("0.1, 0.2"); index_2 ("1, 2"); }
  power_lut_template (grid) { variable_1 : input_transition_time; index_1 ("0.3, 0.4"); index_2 ("5, 6"); }
  power_lut_template (bare) { variable_1 : input_transition_time; }
  cell (c) { pin (y) {
    timing () { cell_rise (grid) { values ("1, 2", "3, 4"); } }
    internal_power () { rise_power (grid) { values ("1, 2", "3, 4"); }
                        fall_power (bare) { values ("1, 2", "3, 4"); } }
  } }
}
"""


def test_energy_table_reads_its_power_template_and_delay_table_its_own():
    library = liberty.read_liberty(TEMPLATES)
    pin = library.one("cell", "c").one("pin", "y")
    delay = pin.one("timing").one("cell_rise")
    energy = pin.one("internal_power").one("rise_power")
    assert liberty.table_index(library, delay, "index_1") == [0.1, 0.2]
    assert liberty.table_index(library, energy, "index_1") == [0.3, 0.4]
    assert liberty.table_index(library, energy, "index_2") == [5.0, 6.0]


def test_template_without_the_index_fails():
    library = liberty.read_liberty(TEMPLATES)
    energy = library.one("cell", "c").one("pin", "y").one("internal_power").one("fall_power")
    with pytest.raises(liberty.LibertyError, match="power_lut_template bare has no index_1"):
        liberty.table_index(library, energy, "index_1")
