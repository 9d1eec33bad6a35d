# ------------------------------------------------------------------------------
# test_taps.py    Tests of the block flow's TAP placement and tap check
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from defs import Design
from spl import block, template

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "taps"
FAULTS    = ROOT / "tests" / "faults"
TAPS      = ROOT / "block" / "taps.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF  = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
CELL_LEFS = [ROOT / "lef" / "spl13hv_site.lef", ROOT / "lef" / "spl13hv.lef"]

PITCH     = template.TAP_PITCH_MAX
INSIDE    = 62 * template.SITE      # 29.76 um
PAST      = 63 * template.SITE      # 30.24 um

# DEF cases start their rows at this core corner, two rows high
CORE_X, CORE_Y = 2.88, 4.2
ROWS           = tomllib.loads((CASES / "rows.toml").read_text())

# Die and core of the floorplan case, 3 rows of 167 sites (80.16 um)
FLOOR_DIE  = "0 0 86.4 21"
FLOOR_CORE = "2.88 4.2 83.04 16.8"


# ---------------------------------------------------------------- scripts ---

READ = """\
source {{{template}}}
read_lef {{{tech}}}
read_lef {{{site}}}
read_lef {{{cells}}}
source {{{taps}}}
"""

CHECK = """\
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach row [[ord::get_db_block] getRows] {
  puts "row: [$row getName] [expr {[[$row getBBox] dx] / double($dbu)}]"
}
set result [check_taps $tap_cell $tap_pitch_max]
foreach fault [dict get $result faults] {
  puts "fault: $fault"
}
puts "widest: [dict get $result widest]"
"""


@dataclass
class Run:
    status: int
    output: str
    rows: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    widest: float = None


def run_openroad(tmp_path, body, taps=TAPS):
    template_tcl = tmp_path / "template.tcl"
    template_tcl.write_text(block.template_tcl())
    script = tmp_path / "check.tcl"
    script.write_text(READ.format(template=template_tcl, tech=TECH_LEF, site=CELL_LEFS[0],
                                  cells=CELL_LEFS[1], taps=taps) + body + CHECK)

    process = subprocess.run(["openroad", "-exit", "-no_init", str(script)],
                             capture_output=True, text=True, cwd=tmp_path)
    run = Run(process.returncode, process.stdout + process.stderr)
    for line in process.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key == "row":
            name, width = value.split()
            run.rows[name] = float(width)
        elif key == "fault":
            run.faults.append(value)
        elif key == "widest":
            run.widest = float(value) if value else None
    return run


def check_def(tmp_path, path):
    return run_openroad(tmp_path, f"read_def {{{path}}}\n")


def case(name):
    """Placed rows of one case of rows.toml, as a DEF design."""
    table = ROWS[name]
    design = Design(name, (2 * CORE_X + table["sites"] * template.SITE, 4 * template.HEIGHT))
    for index, sites in enumerate(table["rows"]):
        y = CORE_Y + index * template.HEIGHT
        orient = "FS" if index % 2 else "N"
        design.rows.append((f"ROW_{index}", template.SITE_NAME, CORE_X, y, orient, table["sites"]))
        for site in sites:
            design.components.append((f"tap_{index}_{site}", "TAP", CORE_X + site * template.SITE, y, orient))
    return design


def check_case(tmp_path, name):
    return check_def(tmp_path, case(name).write(tmp_path))


def check_ran(run):
    assert run.status == 0, run.output
    assert run.widest is not None, run.output
    assert run.rows and min(run.rows.values()) > 2 * PITCH, run.rows


# ------------------------------------------------------------- DEF cases ---

def test_pitches_just_inside_pass(tmp_path):
    run = check_case(tmp_path, "inside")
    check_ran(run)
    assert run.faults == []
    assert run.widest == pytest.approx(INSIDE)


def test_one_pitch_just_past_fails(tmp_path):
    run = check_case(tmp_path, "past")
    check_ran(run)
    assert run.faults == ["ROW_0: TAPs at x = 62.40 and 92.64 um are 30.24 um apart, over 30 um"]
    assert run.widest == pytest.approx(PAST)


def test_missing_left_tap_fails(tmp_path):
    run = check_case(tmp_path, "no_left")
    check_ran(run)
    assert run.faults == ["ROW_0: first TAP 29.76 um from the left edge"]


def test_missing_right_tap_fails(tmp_path):
    run = check_case(tmp_path, "no_right")
    check_ran(run)
    assert run.faults == ["ROW_1: last TAP 29.76 um from the right edge"]


def test_row_without_tap_fails(tmp_path):
    run = check_case(tmp_path, "no_tap")
    check_ran(run)
    assert run.faults == ["ROW_1: no TAP in 91.20 um"]


@pytest.mark.parametrize("name", ["wide_first", "wide_last"])
def test_widest_pitch_in_either_order(tmp_path, name):
    run = check_case(tmp_path, name)
    check_ran(run)
    assert run.faults == []
    assert run.widest == pytest.approx(INSIDE)


def test_rows_of_one_tap_fail_without_a_pitch(tmp_path):
    run = check_case(tmp_path, "one_tap")
    assert run.status == 0, run.output
    assert run.faults == ["ROW_0: last TAP 89.28 um from the right edge",
                          "ROW_1: first TAP 89.28 um from the left edge",
                          "one_tap: no row holds two TAPs, no pitch measured"]
    assert run.widest is None


# ----------------------------------------------------------------- errors ---

def test_missing_def_fails(tmp_path):
    run = check_def(tmp_path, tmp_path / "absent.def")
    assert run.status != 0
    assert "absent.def does not exist" in run.output
    assert run.widest is None and run.faults == []


def test_garbled_def_fails(tmp_path):
    text = case("inside").text()
    garbled = tmp_path / "garbled.def"
    garbled.write_text(text[:text.index("tap_0_62") + len("tap_0_62 TAP")])
    run = check_def(tmp_path, garbled)
    assert run.status != 0
    assert "DEF parser returns an error" in run.output
    assert run.widest is None and run.faults == []


def test_block_without_rows_fails(tmp_path):
    run = check_case(tmp_path, "no_rows")
    assert run.status != 0
    assert "block no_rows has no rows" in run.output
    assert run.widest is None


def test_unknown_tap_cell_fails(tmp_path):
    path = case("inside").write(tmp_path)
    run = run_openroad(tmp_path, f"read_def {{{path}}}\nset tap_cell NOTAP\n")
    assert run.status != 0
    assert "no LEF macro NOTAP" in run.output
    assert run.widest is None


# -------------------------------------------------------------- placement ---

FLOORPLAN = f"""\
read_verilog {{{CASES / "floor.v"}}}
link_design floor
initialize_floorplan -site $site_name -die_area {{{FLOOR_DIE}}} -core_area {{{FLOOR_CORE}}}
place_taps $tap_cell $tap_pitch_max
"""


def test_flow_placement_passes_on_wide_rows(tmp_path):
    run = run_openroad(tmp_path, FLOORPLAN)
    check_ran(run)
    assert len(run.rows) == 3
    assert run.faults == []
    assert run.widest <= PITCH


def test_tap_distance_of_60_um_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "block").mkdir(parents=True)
    shutil.copy(TAPS, copy / "block" / "taps.tcl")
    with open(FAULTS / "tap_distance_60.patch") as patch:
        subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(copy)],
                       stdin=patch, check=True, capture_output=True)

    run = run_openroad(tmp_path, FLOORPLAN, taps=copy / "block" / "taps.tcl")
    check_ran(run)
    assert run.faults
    assert all("apart, over 30 um" in fault for fault in run.faults)
    assert {fault.split(":")[0] for fault in run.faults} == set(run.rows)
    assert run.widest > PITCH
