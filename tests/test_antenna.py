# ------------------------------------------------------------------------------
# test_antenna.py    Antenna step of the block flow
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from defs import Design
from spl import template

ROOT     = Path(__file__).resolve().parents[1]
STEP     = ROOT / "block" / "antenna.tcl"
TECH_LEF = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
            / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef")
CELL_LEF = ROOT / "lef" / "spl13hv.lef"
LEFS     = [TECH_LEF, ROOT / "lef" / "spl13hv_site.lef", CELL_LEF]

READ = "".join(f"read_lef {path}\n" for path in LEFS)

# Drawn Metal2 area over A's gate area, either side of the technology LEF's
# ratio of 200. OpenROAD counts a little less metal than the drawn wire, so
# the case over the limit is drawn 0.6 % over.
RATIO_OVER  = 201.2
RATIO_UNDER = 198.8
WIRE_BOTTOM = 1.70      # um, on pin A's Metal2 track


# ------------------------------------------------------------------ cases ---

def lef_number(path, pattern):
    found = re.findall(pattern, path.read_text(), re.S)
    assert len(found) == 1, f"{path}: {pattern!r} found {len(found)} times"
    return float(found[0])


def gate_area():
    return lef_number(CELL_LEF, r"MACRO INV_RA_X1\b.*?PIN A\b.*?ANTENNAGATEAREA (\S+) LAYER Metal2 ;")


def metal2_width():
    return lef_number(TECH_LEF, r"LAYER Metal2\s.*?WIDTH\s+(\S+) ;")


def wire_case(tmp_path, name, ratio, inverters=1):
    """INV_RA_X1 inputs A on Metal2 wires, each drawn at `ratio` to its gate."""
    length = round(ratio * gate_area() / metal2_width(), 2)
    width = template.width(10)
    design = Design(name, (inverters * width, length + 2 * WIRE_BOTTOM + 1.0))
    pins, wires = [], []
    for index in range(inverters):
        design.components.append((f"u{index + 1}", "INV_RA_X1", index * width, 0, "N"))
        pins.append((f"u{index + 1}", "A"))
        wires.append((index * width + template.pin_x(1), WIRE_BOTTOM, WIRE_BOTTOM + length))
    design.nets.append(("a", pins, wires))
    return design.write(tmp_path)


def openroad(tmp_path, script):
    assert shutil.which("openroad"), "openroad is not on PATH"
    path = tmp_path / "run.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", str(path)], cwd=tmp_path,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def flow_step(tmp_path, case):
    return openroad(tmp_path, READ + f"read_def {case}\nsource {STEP}\n"
                              "antenna_verdict [antenna_counts]\n")


def counts_line(log):
    lines = [line for line in log.splitlines() if line.startswith("flow.tcl: antenna")]
    assert len(lines) == 1, log
    return lines[0]


# --------------------------------------------------------- routed cases ---

def test_wire_just_over_the_ratio_fails(tmp_path):
    status, log = flow_step(tmp_path, wire_case(tmp_path, "long", RATIO_OVER))
    assert status != 0, log
    assert counts_line(log) == "flow.tcl: antenna net violations 1, pin violations 1"
    assert "check_antennas found 1 net and 1 pin violations" in log


def test_wire_just_under_the_ratio_passes(tmp_path):
    status, log = flow_step(tmp_path, wire_case(tmp_path, "short", RATIO_UNDER))
    assert status == 0, log
    assert counts_line(log) == "flow.tcl: antenna net violations 0, pin violations 0"


def test_two_pins_on_one_net_are_counted_apart(tmp_path):
    status, log = flow_step(tmp_path, wire_case(tmp_path, "two", RATIO_OVER, inverters=2))
    assert status != 0, log
    assert counts_line(log) == "flow.tcl: antenna net violations 1, pin violations 2"


def test_missing_def_fails(tmp_path):
    status, log = flow_step(tmp_path, tmp_path / "absent.def")
    assert status != 0, log
    assert "flow.tcl: antenna" not in log


def test_garbled_def_fails(tmp_path):
    text = wire_case(tmp_path, "long", RATIO_OVER).read_text()
    garbled = tmp_path / "garbled.def"
    garbled.write_text(text[:text.index("NETS") + len("NETS 1 ;")])
    status, log = flow_step(tmp_path, garbled)
    assert status != 0, log
    assert "flow.tcl: antenna" not in log


def test_no_design_fails(tmp_path):
    status, log = openroad(tmp_path, READ + f"source {STEP}\nantenna_verdict [antenna_counts]\n")
    assert status != 0, log
    assert "flow.tcl: antenna" not in log


# A stand-in for check_antennas that logs through OpenROAD's own logger but
# returns a net count other than the one it logs.
STAND_IN = """
rename check_antennas {}
proc check_antennas {args} {
  utl::info ANT 2 "Found 0 net violations."
  utl::info ANT 1 "Found 0 pin violations."
  return 1
}
"""


def test_returned_count_other_than_logged_fails(tmp_path):
    status, log = openroad(tmp_path, READ + f"read_def {wire_case(tmp_path, 'short', RATIO_UNDER)}\nsource {STEP}\n"
                                     + STAND_IN + "antenna_verdict [antenna_counts]\n")
    assert status != 0, log
    assert "check_antennas returned '1' but logged 0 net violations" in log


# ------------------------------------------------------------ log reading ---

NETS = "[INFO ANT-0002] Found {} net violations."
PINS = "[INFO ANT-0001] Found {} pin violations."


def verdict(tmp_path, lines):
    log = tmp_path / "check.log"
    log.write_text("\n".join(lines) + "\n")
    return openroad(tmp_path, f"source {STEP}\n"
                              f"set handle [open {log}]\n"
                              "antenna_verdict [antenna_parse [read $handle]]\n")


def test_clean_log_passes(tmp_path):
    status, log = verdict(tmp_path, [NETS.format(0), PINS.format(0)])
    assert status == 0, log


@pytest.mark.parametrize("nets, pins", [(0, 1), (1, 0)])
def test_either_count_fails(tmp_path, nets, pins):
    status, log = verdict(tmp_path, [NETS.format(nets), PINS.format(pins)])
    assert status != 0, log
    assert f"found {nets} net and {pins} pin violations" in log


@pytest.mark.parametrize("lines, message", [
    ([], "logged no nets count"),
    ([NETS.format(0)], "logged no pins count"),
    ([PINS.format(0)], "logged no nets count"),
    ([NETS.format("many"), PINS.format(0)], "unread check_antennas line"),
    ([NETS.format(0), NETS.format(0), PINS.format(0)], "nets count twice"),
    (["[WARNING ANT-0010] -report_filename is deprecated.", NETS.format(0), PINS.format(0)],
     "check_antennas: \\[WARNING ANT-0010\\]"),
])
def test_missing_or_garbled_log_fails(tmp_path, lines, message):
    status, log = verdict(tmp_path, lines)
    assert status != 0, log
    assert re.search(message, log), log
