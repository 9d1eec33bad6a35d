# ------------------------------------------------------------------------------
# test_taps.py    Tests of the block flow's TAP placement and tap check
# ------------------------------------------------------------------------------

import os
import re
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

# Die and core of the floorplan case, 3 rows of four TAP pitches and a TAP
# (148 sites, 71.04 um)
FLOOR_DIE  = "0 0 76.8 21"
FLOOR_CORE = "2.88 4.2 73.92 16.8"

# TAP and the widest logic cell, read from the committed LEF
WIDEST     = ("FA_X1", 32)
COLUMN     = 36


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
set gaps [check_tap_gaps $tap_cell $fill_cells]
foreach fault [dict get $gaps faults] {
  puts "gap fault: $fault"
}
puts "narrowest: [dict get $gaps narrowest]"
"""


@dataclass
class Run:
    status: int
    output: str
    rows: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    widest: float = None
    gap_faults: list = field(default_factory=list)
    narrowest: int = None


def run_openroad(tmp_path, body, taps=TAPS, cells=CELL_LEFS[1], check=CHECK):
    template_tcl = tmp_path / "template.tcl"
    template_tcl.write_text(block.template_tcl())
    script = tmp_path / "check.tcl"
    script.write_text(READ.format(template=template_tcl, tech=TECH_LEF, site=CELL_LEFS[0],
                                  cells=cells, taps=taps) + body + check)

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
        elif key == "gap fault":
            run.gap_faults.append(value)
        elif key == "narrowest":
            run.narrowest = int(value) if value else None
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


def gaps_ran(run):
    assert run.status == 0, run.output
    assert run.narrowest is not None, run.output
    assert len(run.rows) == 2, run.rows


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


# -------------------------------------------------------------- gap cases ---

def test_gap_one_site_short_is_named(tmp_path):
    run = check_case(tmp_path, "gap_short")
    gaps_ran(run)
    assert run.faults == []
    assert run.gap_faults == ["ROW_0: gap of 31 sites from x = 4.80 to 19.68 um holds no FA_X1 (32 sites)"]
    assert run.narrowest == WIDEST[1] - 1


def test_gap_of_the_widest_cell_passes(tmp_path):
    run = check_case(tmp_path, "gap_exact")
    gaps_ran(run)
    assert run.faults == [] and run.gap_faults == []
    assert run.narrowest == WIDEST[1]


@pytest.mark.parametrize("name", ["gap_narrow_first", "gap_narrow_last"])
def test_narrowest_gap_in_either_order(tmp_path, name):
    run = check_case(tmp_path, name)
    gaps_ran(run)
    assert run.gap_faults == []
    assert run.narrowest == WIDEST[1]


def test_gap_at_a_row_edge_is_named(tmp_path):
    run = check_case(tmp_path, "gap_edge")
    assert run.status == 0, run.output
    assert run.faults == ["ROW_0: first TAP 2.40 um from the left edge"]
    assert run.gap_faults == ["ROW_0: gap of 5 sites from x = 2.88 to 5.28 um holds no FA_X1 (32 sites)"]
    assert run.narrowest == 5


# ------------------------------------------------------------- TAP pitch ---

PITCH_SCRIPT = """\
read_def {{{definition}}}
puts "pitch: [tap_column_pitch $tap_cell $fill_cells $tap_pitch_max]"
"""


def macro_widths(lef_text):
    widths = {}
    for name, size in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY", lef_text, re.M):
        widths[name] = float(size)
    return widths


def column_pitch(tmp_path, cells=CELL_LEFS[1]):
    definition = case("gap_exact").write(tmp_path)
    run = run_openroad(tmp_path, PITCH_SCRIPT.format(definition=definition), cells=cells, check="")
    pitch = [line.split()[1] for line in run.output.splitlines() if line.startswith("pitch: ")]
    return run, float(pitch[0]) if pitch else None


def test_column_pitch_is_tap_and_widest_cell_of_the_lef(tmp_path):
    widths = macro_widths(CELL_LEFS[1].read_text())
    logic = {name: width for name, width in widths.items() if name not in ("TAP", "FILL1")}
    widest = max(logic, key=logic.get)
    assert (widest, round(logic[widest] / template.SITE)) == WIDEST

    run, pitch = column_pitch(tmp_path)
    assert run.status == 0, run.output
    assert pitch == pytest.approx(widths["TAP"] + logic[widest])
    assert pitch == pytest.approx(COLUMN * template.SITE)


# A 58-site cell gives a 62-site pitch (29.76 um), a 59-site one 63 sites
def test_column_pitch_just_inside_30_um_follows_a_wider_cell(tmp_path):
    text = CELL_LEFS[1].read_text()
    lef = tmp_path / "wider.lef"
    lef.write_text(text.replace("SIZE 4.8 BY", "SIZE 27.84 BY", 1))
    assert macro_widths(lef.read_text())["INV_RA_X1"] == 27.84

    run, pitch = column_pitch(tmp_path, cells=lef)
    assert run.status == 0, run.output
    assert pitch == pytest.approx(INSIDE)


def test_column_pitch_past_30_um_fails(tmp_path):
    text = CELL_LEFS[1].read_text()
    lef = tmp_path / "too_wide.lef"
    lef.write_text(text.replace("SIZE 4.8 BY", "SIZE 28.32 BY", 1))

    run, pitch = column_pitch(tmp_path, cells=lef)
    assert run.status != 0
    assert "INV_RA_X1 is 28.32 um wide, so a TAP column pitch of 30.24 um is over 30 um" in run.output
    assert pitch is None


def test_library_without_logic_cells_fails(tmp_path):
    text = CELL_LEFS[1].read_text()
    kept = [block for block in re.split(r"(?m)^(?=MACRO )", text)
            if not block.startswith("MACRO ") or block.split()[1] in ("TAP", "FILL1")]
    lef = tmp_path / "no_logic.lef"
    lef.write_text("".join(kept))

    run, pitch = column_pitch(tmp_path, cells=lef)
    assert run.status != 0
    assert "no logic cell on site spl13hv_site" in run.output
    assert pitch is None


# ---------------------------------------------------------------- packing ---

def run_tclsh(folder, body):
    script = folder / "fit.tcl"
    script.write_text(f"source {{{TAPS}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def fits(widths, gaps, gap_sites, folder):
    process = run_tclsh(folder, f"puts [cells_fit_gaps {{{' '.join(map(str, widths))}}} {gaps} {gap_sites}]")
    assert process.returncode == 0, process.stderr
    return process.stdout.strip()


# The adder4 cells in sites: FA_X1 32, CMOS_FA_X1 28, CMOS_XOR2_X1 21,
# XOR2_X1 14, INV_RA_X1 10
ADDER4 = [32] * 4 + [28] * 4 + [21, 14, 10]


def test_adder4_cells_fill_ten_gaps(tmp_path):
    assert fits(ADDER4, 10, 32, tmp_path) == "1"


def test_adder4_cells_overfill_nine_gaps(tmp_path):
    assert fits(ADDER4, 9, 32, tmp_path) == "0"


def test_gaps_one_site_short_of_a_cell_fail(tmp_path):
    assert fits([32, 10], 2, 32, tmp_path) == "1"
    assert fits([32, 10], 2, 31, tmp_path) == "0"


@pytest.mark.parametrize("widths", [[10, 22, 12, 20], [20, 12, 22, 10]])
def test_packing_in_either_order(tmp_path, widths):
    assert fits(widths, 2, 32, tmp_path) == "1"
    assert fits(widths, 2, 31, tmp_path) == "0"


def test_garbled_width_fails(tmp_path):
    process = run_tclsh(tmp_path, "puts [cells_fit_gaps {32 wide} 2 32]")
    assert process.returncode != 0
    assert "expected integer" in process.stderr


# -------------------------------------------------------------- placement ---

FLOORPLAN = f"""\
read_verilog {{{CASES / "floor.v"}}}
link_design floor
initialize_floorplan -site $site_name -die_area {{{FLOOR_DIE}}} -core_area {{{FLOOR_CORE}}}
place_taps $tap_cell [tap_column_pitch $tap_cell $fill_cells $tap_pitch_max]
"""


def test_flow_placement_passes_on_wide_rows(tmp_path):
    run = run_openroad(tmp_path, FLOORPLAN)
    check_ran(run)
    assert len(run.rows) == 3
    assert run.faults == [] and run.gap_faults == []
    assert run.widest == pytest.approx(COLUMN * template.SITE)
    assert run.narrowest == WIDEST[1]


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


# ----------------------------------------------------------- built block ---

BUILT_ODB = ROOT / "build" / "adder4" / "adder4.odb"

UTILISATION = """\
set block [ord::get_db_block]
set logic 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ni [concat $tap_cell $fill_cells]} {
    set logic [expr {$logic + [$master getWidth] * [$master getHeight]}]
  }
}
set core [$block getCoreArea]
puts "utilisation: [expr {double($logic) / ([$core dx] * [$core dy])}]"
"""


def test_built_block_rows_hold_every_cell(tmp_path):
    assert BUILT_ODB.is_file(), "make block has not been run"
    template_tcl = tmp_path / "template.tcl"
    template_tcl.write_text(block.template_tcl())
    script = tmp_path / "built.tcl"
    script.write_text(f"source {{{template_tcl}}}\nread_db {{{BUILT_ODB}}}\nsource {{{TAPS}}}\n"
                      + CHECK + UTILISATION)
    process = subprocess.run(["openroad", "-exit", "-no_init", str(script)],
                             capture_output=True, text=True, cwd=tmp_path)
    output = process.stdout + process.stderr
    assert process.returncode == 0, output

    lines = dict(line.split(": ", 1) for line in process.stdout.splitlines()
                 if line.split(": ", 1)[0] in ("widest", "narrowest", "utilisation"))
    assert not re.search(r"^(gap )?fault: ", process.stdout, re.M), output
    assert float(lines["widest"]) == pytest.approx(COLUMN * template.SITE)
    assert int(lines["narrowest"]) == WIDEST[1]
    assert float(lines["utilisation"]) >= 0.70
