# ------------------------------------------------------------------------------
# test_verilog.py    Verilog models and their specify delays
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spl.corners import typical_corner
from spl import liberty
from spl.functions import parse_function, to_verilog
from spl import verilog
from spl.cells import CELLS
from spl.functions import parse_function, to_verilog
from test_liberty import synthetic_results

ROOT = Path(__file__).resolve().parents[1]
PATH = re.compile(r"^\s*(?:if \((?P<when>[^)]*)\) )?\((?P<source>\w+) => (?P<sink>\w+)\) = "
                  r"\((?P<rise>[\d.]+), (?P<fall>[\d.]+)\);", re.M)


def synthetic_library():
    corner = typical_corner()
    return liberty.read_liberty(liberty.write_library(synthetic_results(corner), corner))


def specify_delays(text):
    return {(match["source"], match["sink"], match["when"] or ""):
            (float(match["rise"]), float(match["fall"])) for match in PATH.finditer(text)}


def liberty_delays(library):
    """Delays of every timing group at the named point, from the tables themselves."""
    delays = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                values = []
                for kind in ("cell_rise", "cell_fall"):
                    table = timing.one(kind)
                    template = library.one("lu_table_template", table.names[0])
                    slews = liberty.numbers(template.complex["index_1"][0][0])
                    loads = liberty.numbers(template.complex["index_2"][0][0])
                    values.append(liberty.table_values(table)[slews.index(verilog.SLEW_NS)]
                                  [loads.index(verilog.LOAD_FF)])
                when = timing.attributes.get("when", "")
                if when:
                    when = verilog._strip(to_verilog(parse_function(when)))
                delays[(timing.attributes["related_pin"], pin.names[0], when)] = tuple(values)
    return delays


def assert_same(specify, tables):
    assert specify.keys() == tables.keys()
    for key, (rise, fall) in tables.items():
        assert specify[key] == (pytest.approx(rise, abs=5e-4), pytest.approx(fall, abs=5e-4)), key


# -------------------------------------------------------------- synthetic ---

def test_specify_delays_equal_the_named_table_point():
    library = synthetic_library()
    text = verilog.write_models(library)
    assert_same(specify_delays(text), liberty_delays(library))
    assert "(A => Y) = (1.200, 1.202);" in text


def test_every_cell_has_a_module():
    text = verilog.write_models(synthetic_library())
    assert re.findall(r"^module (\w+)", text, re.M) == list(CELLS)
    assert "module TAP;\nendmodule" in text and "module FILL1;\nendmodule" in text
    assert "assign Y = ~A;" in text


def test_a_table_without_the_named_slew_fails():
    corner = typical_corner()
    results = synthetic_results(corner)
    results["slews"] = [0.05, 0.3, 0.5, 1.0, 2.0, 4.0]
    library = liberty.read_liberty(liberty.write_library(results, corner))
    with pytest.raises(liberty.LibertyError, match="0.2 ns"):
        verilog.write_models(library)


def test_a_function_that_differs_from_the_cell_list_fails():
    corner = typical_corner()
    text = liberty.write_library(synthetic_results(corner), corner).replace('"!A"', '"A"', 1)
    text = text.replace('function : "!A"', 'function : "A"')
    with pytest.raises(liberty.LibertyError, match="function"):
        verilog.write_models(liberty.read_liberty(text))


def test_models_compile(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    path = tmp_path / "spl13hv.v"
    path.write_text(verilog.write_models(synthetic_library()))
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "models"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# ------------------------------------------------------------------ built ---

def test_built_models_follow_the_built_typical_liberty():
    lib = ROOT / "build" / "lib" / f"spl13hv_{typical_corner()['name']}.lib"
    models = ROOT / "build" / "verilog" / "spl13hv.v"
    for path in (lib, models):
        assert path.is_file(), f"{path} is missing; run make liberty verilog first"
    assert_same(specify_delays(models.read_text()), liberty_delays(liberty.read_liberty(lib.read_text())))
