# ------------------------------------------------------------------------------
# test_pins.py    Pin access of the cell LEF and of a placed block
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from defs import Design
from spl import block, pins, template
from spl.cells import CELLS

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "pins"
FAULTS    = ROOT / "tests" / "faults"
SCRIPT    = ROOT / "block" / "pins.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF  = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
CELL_LEF  = ROOT / "lef" / "spl13hv.lef"
SITE_LEF  = ROOT / "lef" / "spl13hv_site.lef"
SHAPES    = tomllib.loads((CASES / "pins.toml").read_text())


def committed(path):
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


# ------------------------------------------------------------- LEF cases ---

def macro_span(text, name):
    start = text.index(f"MACRO {name}\n")
    return start, text.index(f"END {name}\n", start) + len(f"END {name}\n")


def pin_span(text, cell, pin):
    start, end = macro_span(text, cell)
    first = text.index(f"  PIN {pin}\n", start, end)
    return first, text.index(f"  END {pin}\n", first, end) + len(f"  END {pin}\n")


def rect(values):
    return "RECT " + " ".join(f"{value:g}" for value in values) + " ;"


def with_pins(text, shapes):
    """The LEF text with INV_RA_X1's pin rectangles replaced."""
    for pin, values in shapes.items():
        start, end = pin_span(text, "INV_RA_X1", pin)
        block_text, replaced = re.subn(r"^(\s*)RECT [^;]*;", rf"\g<1>{rect(values)}", text[start:end], flags=re.M)
        assert replaced == 1, block_text
        text = text[:start] + block_text + text[end:]
    return text


def with_obstructions(text, blocked):
    """The LEF text with the obstruction sets of the named pins added, {cell: [pin, ...]}."""
    for cell, names in blocked.items():
        start, end = macro_span(text, cell)
        at = text.index("  OBS\n", start, end) + len("  OBS\n")
        added = "".join(f"    LAYER {layer} ;\n" + "".join(f"      {rect(box)}\n" for box in boxes)
                        for name in names for layer, boxes in SHAPES["blocked"][cell][name].items())
        text = text[:at] + added + text[at:]
    return text


def blocked_lef(tmp_path, blocked):
    name = "blocked_" + "_".join(f"{cell}_{''.join(names)}" for cell, names in blocked.items())
    return lef_case(tmp_path, name, with_obstructions(committed(CELL_LEF), blocked))


def lef_case(tmp_path, name, text=None):
    text = with_pins(committed(CELL_LEF), SHAPES[name]) if text is None else text
    path = tmp_path / f"{name}.lef"
    path.write_text(text)
    return path


def run_module(capsys, lef, tech=TECH_LEF):
    status = pins.main(["--lef", str(lef), "--tech", str(tech)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def misses(output):
    return [line for line in output.splitlines() if line.startswith("INV_RA_X1 ")]


def counts(lef):
    found = pins.check(pins.read_cells(lef), pins.read_tech(TECH_LEF))
    return {access.pin: len(access.points) for access in found["INV_RA_X1"]}


# ---------------------------------------------------------------- counting ---

def test_pin_at_the_limit_passes(tmp_path, capsys):
    lef = lef_case(tmp_path, "at_limit")
    status, out, err = run_module(capsys, lef)
    assert status == 0, out + err
    assert counts(lef) == {"A": 2, "Y": 2}
    assert misses(out) == []
    assert "pins: least 2 access points, INV_RA_X1 A" in out


def test_pin_one_pitch_shorter_fails(tmp_path, capsys):
    status, out, err = run_module(capsys, lef_case(tmp_path, "one_short"))
    assert status == 1, out + err
    assert misses(out) == ["INV_RA_X1 A 1 access point, needs 2"]


def test_pin_one_grid_step_short_fails(tmp_path, capsys):
    status, out, err = run_module(capsys, lef_case(tmp_path, "grid_short"))
    assert status == 1, out + err
    assert misses(out) == ["INV_RA_X1 A 1 access point, needs 2"]


def test_pin_off_track_by_one_grid_step_fails(tmp_path, capsys):
    status, out, err = run_module(capsys, lef_case(tmp_path, "off_track"))
    assert status == 1, out + err
    assert misses(out) == ["INV_RA_X1 A off track by +0.005 um (x 0.725, track at 0.72); "
                           "0 access points, needs 2"]


def test_pin_on_metal1_fails(tmp_path, capsys):
    text = committed(CELL_LEF)
    start, end = pin_span(text, "INV_RA_X1", "A")
    text = text[:start] + text[start:end].replace("LAYER Metal2 ;", "LAYER Metal1 ;") + text[end:]
    status, out, err = run_module(capsys, lef_case(tmp_path, "metal1", text))
    assert status == 1, out + err
    assert misses(out)[0] == "INV_RA_X1 A not on Metal2 (shapes on Metal1); 0 access points, needs 2"


@pytest.mark.parametrize("first", ["A", "Y"])
def test_least_pin_in_either_order(tmp_path, capsys, first):
    text = with_pins(committed(CELL_LEF), SHAPES["unequal"])
    a, y = pin_span(text, "INV_RA_X1", "A"), pin_span(text, "INV_RA_X1", "Y")
    assert a[1] == y[0]
    pin_a, pin_y = text[a[0]:a[1]], text[y[0]:y[1]]
    ordered = pin_a + pin_y if first == "A" else pin_y + pin_a
    lef = lef_case(tmp_path, f"unequal_{first}", text[:a[0]] + ordered + text[y[1]:])

    assert counts(lef) == {"A": 3, "Y": 2}
    status, out, err = run_module(capsys, lef)
    assert status == 0, out + err
    assert re.search(r"^pins: INV_RA_X1 +2  Y$", out, re.M), out
    assert "pins: least 2 access points, INV_RA_X1 Y" in out


# Hand count for INV_RA_X1 as drawn, A and Y from y = 1.535 to 2.665, 0.20 um
# wide on tracks 1 and 9. Via2 in the tech LEF: cut 0.19, ENCLOSURE 0.005 0.05.
# Across the pin 0.095 + 0.005 = 0.10 fills the 0.20 um width exactly, so the
# pad reaches 0.095 + 0.05 = 0.145 above and below the Metal3 track.
#   y = 1.68 (track 4): 1.535 to 1.825, bottom edge on the pin end  yes
#   y = 2.10 (track 5): 1.955 to 2.245                              yes
#   y = 2.52 (track 6): 2.375 to 2.665, top edge on the pin end     yes
# Tracks 3 (1.26) and 7 (2.94) lie outside the pin. Drawn from 1.56 to 2.64,
# as in the first landing, the pads of tracks 4 and 6 overhung by 0.025 um and
# each pin had one point.
HAND_COUNT = 3


def test_hand_count_of_inv_ra_x1():
    text = committed(CELL_LEF)
    for pin, x in (("A", template.pin_x(1)), ("Y", template.pin_x(9))):
        start, end = pin_span(text, "INV_RA_X1", pin)
        assert rect([x - 0.10, 1.535, x + 0.10, 2.665]) in text[start:end]
    assert counts(CELL_LEF) == {"A": HAND_COUNT, "Y": HAND_COUNT}


def test_template_pin_length_holds_two_pads():
    via = pins.read_tech(TECH_LEF)
    pad = max(max(pair) for pair in via.footprints(via.below)) * 2 / 1000
    assert pad == pytest.approx(template.VIA2_PAD, abs=1e-9)
    assert template.PIN_MIN_LENGTH == pytest.approx(2 * template.TRACK + pad, abs=1e-9)


def test_committed_lef_passes(capsys):
    status, out, err = run_module(capsys, committed(CELL_LEF) and CELL_LEF)
    assert status == 0, out + err


# ------------------------------------------------------------------ errors ---

def garble(text, old, new):
    start, end = macro_span(text, "INV_RA_X1")
    assert old in text[start:end], old
    return text[:start] + text[start:end].replace(old, new, 1) + text[end:]


GARBLED = {
    "short RECT":      (lambda t: garble(t, "RECT 0.62 1.535 0.82 2.665 ;", "RECT 0.62 1.535 0.82 ;"),
                        "unparsed line 'RECT 0.62 1.535 0.82 ;'"),
    "RECT typo":       (lambda t: garble(t, "RECT 0.62 1.535 0.82 2.665 ;", "RCET 0.62 1.535 0.82 2.665 ;"),
                        "unparsed line"),
    "no PORT":         (lambda t: garble(t, "    PORT\n      LAYER Metal2 ;\n        RECT 0.62",
                                         "      LAYER Metal2 ;\n        RECT 0.62"),
                        "INV_RA_X1 A: unparsed line 'LAYER Metal2 ;'"),
    "PIN without name": (lambda t: garble(t, "  PIN A\n", "  PIN\n"), "unparsed line 'PIN'"),
    "no shape":        (lambda t: garble(t, "        RECT 0.62 1.535 0.82 2.665 ;\n", ""),
                        "INV_RA_X1 pin A has no shape"),
    "empty RECT":      (lambda t: garble(t, "RECT 0.62 1.535 0.82 2.665 ;", "RECT 0.62 1.535 0.62 2.665 ;"),
                        "empty RECT"),
    "cut short":       (lambda t: t[:t.index("  END A\n")], "without END LIBRARY"),
    "cell missing":    (lambda t: t[:macro_span(t, "INV_RA_X1")[0]] + t[macro_span(t, "INV_RA_X1")[1]:],
                        "cells INV_RA_X1 of spl/cells.py are not in the LEF"),
    "pin missing":     (lambda t: t[:pin_span(t, "INV_RA_X1", "Y")[0]] + t[pin_span(t, "INV_RA_X1", "Y")[1]:],
                        "INV_RA_X1: pins Y of spl/cells.py are not in the LEF"),
    "empty":           (lambda t: "", "cell LEF is empty"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_lef_fails(tmp_path, capsys, name):
    edit, message = GARBLED[name]
    status, out, err = run_module(capsys, lef_case(tmp_path, "garbled", edit(committed(CELL_LEF))))
    assert status == 1
    assert message in err, err
    assert "pins: least" not in out and "PASS" not in out


def test_missing_lef_fails(tmp_path, capsys):
    status, out, err = run_module(capsys, tmp_path / "absent.lef")
    assert status == 1
    assert "absent.lef: cell LEF is missing" in err
    assert out == ""


TECH_EDITS = {
    "missing":           (None, "technology LEF is missing"),
    "no Via2 enclosure": ((r"(LAYER Via2\n(?:(?!END Via2).*\n)*?)\s*ENCLOSURE [^\n]*\n", r"\1"),
                          "Via2 has no Metal2 ENCLOSURE"),
    "conditional":       ((r"(LAYER Via2\n(?:(?!END Via2).*\n)*?\s*ENCLOSURE 0.005 0.05) ;", r"\1 WIDTH 1.0 ;"),
                          "Via2: unparsed line 'ENCLOSURE 0.005 0.05 WIDTH 1.0 ;'"),
    "no cut width":      ((r"(LAYER Via2\n(?:(?!END Via2).*\n)*?)\s*WIDTH\s+0.19 ;\n", r"\1"),
                          "Via2 has 0 WIDTH statements"),
}


@pytest.mark.parametrize("name", TECH_EDITS)
def test_unreadable_tech_lef_fails(tmp_path, capsys, name):
    edit, message = TECH_EDITS[name]
    tech = tmp_path / "tech.lef"
    if edit is not None:
        text, replaced = re.subn(edit[0], edit[1], committed(TECH_LEF), count=1)
        assert replaced == 1
        tech.write_text(text)
    status, out, err = run_module(capsys, CELL_LEF, tech)
    assert status == 1
    assert message in err, err


# ----------------------------------------------------------------- fault ---

@pytest.fixture(scope="module")
def built_gds(root_make):
    root_make("-s", "gds", check=True)


def test_fault_patch_says_off_track(tmp_path, built_gds):
    copy = tmp_path / "copy"
    for path in ("cells/INV_RA_X1/layout.py", "spl", "tests/faults/lef_unchecked.py"):
        target = copy / path
        target.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if (ROOT / path).is_dir() else shutil.copy)(ROOT / path, target)

    patch_file = FAULTS / "pin_off_track.patch"
    assert committed(patch_file).startswith("Deliberate test bug:")
    with open(patch_file) as patch:
        subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(copy)],
                       stdin=patch, check=True, capture_output=True)

    (copy / "build" / "gds").mkdir(parents=True)
    for name in CELLS:
        if name != "INV_RA_X1":
            shutil.copy(ROOT / "build" / "gds" / f"{name}.gds", copy / "build" / "gds")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    environment = dict(os.environ, PYTHONPATH=str(copy), PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent),
                       KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"))
    subprocess.run(["klayout", "-zz", "-rd", f"out={copy}/build/gds/INV_RA_X1.gds",
                    "-r", str(copy / "cells" / "INV_RA_X1" / "layout.py")],
                   cwd=copy, env=environment, check=True, capture_output=True)

    refused = subprocess.run([sys.executable, "spl/lef.py", "--gds", "build/gds/{cell}.gds", "--out", "build/lef"],
                             cwd=copy, env=environment, capture_output=True, text=True)
    assert refused.returncode == 1
    assert "INV_RA_X1: pin A at x = 0.725 is off its Metal2 track" in refused.stderr

    subprocess.run([sys.executable, "tests/faults/lef_unchecked.py"], cwd=copy, env=environment,
                   check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "spl.pins", "--lef", "build/lef/spl13hv.lef",
                             "--tech", str(TECH_LEF)], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert re.search(r"^INV_RA_X1 A off track by \+0\.005 um", result.stdout, re.M), result.stdout


# ------------------------------------------------------------- block cases ---

WIDTH = template.width(10)

PAIR      = [("u1", "INV_RA_X1"), ("u2", "INV_RA_X1")]
PAIR_NETS = {"a": [("u1", "A")], "n": [("u1", "Y"), ("u2", "A")], "y": [("u2", "Y")]}

# INV_RA_X1 u1 drives pin B of XOR2_X1 u2
MIXED      = {"u1": "INV_RA_X1", "u2": "XOR2_X1"}
MIXED_NETS = {"a": [("u1", "A")], "n": [("u1", "Y"), ("u2", "B")], "b": [("u2", "A")], "y": [("u2", "Y")]}


def placed_case(folder, cell_lef, components=PAIR, nets=PAIR_NETS, name="pair"):
    """Cells abutted in one row from x = WIDTH, in the order given, written to an odb by OpenROAD."""
    sizes = {cell: float(size) for cell, size in re.findall(r"^MACRO (\S+)\n(?:  .*\n)*?  SIZE (\S+) BY",
                                                             cell_lef.read_text(), re.M)}
    design = Design(name, (4 * WIDTH, 3 * template.HEIGHT))
    design.rows.append(("ROW_0", template.SITE_NAME, 0, template.HEIGHT, "N", 40))
    x = WIDTH
    for inst, cell in components:
        design.components.append((inst, cell, x, template.HEIGHT, "N"))
        x += sizes[cell]
    assert x <= 4 * WIDTH
    listed = "".join(f"  - {net} " + " ".join(f"( {inst} {pin} )" for inst, pin in pins) + " ;\n"
                     for net, pins in nets.items())
    text = design.text().replace("END DESIGN\n", f"NETS {len(nets)} ;\n{listed}END NETS\nEND DESIGN\n")
    definition = folder / f"{name}.def"
    definition.write_text(text)

    template_tcl = folder / "template.tcl"
    template_tcl.write_text(block.template_tcl())
    odb = folder / f"{name}.odb"
    script = folder / "write.tcl"
    script.write_text(
        f"source {{{template_tcl}}}\n"
        + "".join(f"read_lef {{{path}}}\n" for path in (TECH_LEF, SITE_LEF, cell_lef))
        + f"read_def {{{definition}}}\n"
        "foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {\n"
        "  make_tracks $layer -x_offset $pin_offset -x_pitch $site_width"
        " -y_offset $m3_offset -y_pitch $track_pitch\n}\n"
        "set_routing_layers -signal Metal2-Metal5\n"
        f"write_db {{{odb}}}\n")
    assert shutil.which("openroad"), "openroad is not on PATH"
    written = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=folder,
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stdout + written.stderr
    return odb


def run_block(folder, odb, script=SCRIPT):
    assert shutil.which("openroad"), "openroad is not on PATH"
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=folder,
                            env=dict(os.environ, PINS_ODB=str(odb)), capture_output=True, text=True)
    output = result.stdout + result.stderr
    lines = [line for line in output.splitlines() if line.startswith("pins: ")]
    found = [line for line in output.splitlines() if re.fullmatch(r"\S+ \S+ no access point at \S+", line)]
    return result.returncode, output, lines, found


def stops(output):
    return re.findall(r"^\[ERROR DRT-0073\] No access point for (.+)\.$", output, re.M)


def test_block_pins_reached(tmp_path):
    status, output, lines, found = run_block(tmp_path, placed_case(tmp_path, CELL_LEF))
    assert status == 0, output
    assert lines == ["pins: 4 instance pins, 0 without access"]
    assert found == []


# pin_access names only the first instance of a class of like instances,
# here u1, so u2 is listed from the class.
def test_blocked_pin_fails(tmp_path):
    lef = blocked_lef(tmp_path, {"INV_RA_X1": ["A"]})
    status, output, lines, found = run_block(tmp_path, placed_case(tmp_path, lef))
    assert status != 0, output
    assert set(stops(output)) == {"u1/A (INV_RA_X1)"}, output
    assert found == ["INV_RA_X1 A no access point at u1", "INV_RA_X1 A no access point at u2"]
    assert lines == ["pins: 4 instance pins, 2 without access"]


@pytest.mark.parametrize("first", ["INV_RA_X1", "XOR2_X1"])
def test_blocked_pins_of_two_cells_fail(tmp_path, first):
    lef = blocked_lef(tmp_path, {"INV_RA_X1": ["A"], "XOR2_X1": ["B"]})
    components = sorted(MIXED.items(), key=lambda item: item[1] != first)
    status, output, lines, found = run_block(tmp_path, placed_case(tmp_path, lef, components, MIXED_NETS, "mixed"))
    assert status != 0, output
    assert found == ["INV_RA_X1 A no access point at u1", "XOR2_X1 B no access point at u2"]
    assert lines == ["pins: 5 instance pins, 2 without access"]
    assert "2 instance pins without access" in output


# pin_access stops at the first pin of an instance it cannot reach, so the
# second blocked pin of XOR2_X1 is found on a later pass.
def test_blocked_pins_of_one_cell_fail(tmp_path):
    lef = blocked_lef(tmp_path, {"XOR2_X1": ["A", "B"]})
    components = [("u1", "XOR2_X1"), ("u2", "INV_RA_X1")]
    nets = {"a": [("u1", "A")], "b": [("u1", "B")], "n": [("u1", "Y"), ("u2", "A")], "y": [("u2", "Y")]}
    status, output, lines, found = run_block(tmp_path, placed_case(tmp_path, lef, components, nets, "xor"))
    assert status != 0, output
    assert sorted(stops(output)) == ["u1/A (XOR2_X1)", "u1/B (XOR2_X1)"], output
    assert found == ["XOR2_X1 A no access point at u1", "XOR2_X1 B no access point at u1"]
    assert lines == ["pins: 5 instance pins, 2 without access"]


def test_make_prints_misses(tmp_path):
    lef = blocked_lef(tmp_path, {"INV_RA_X1": ["A"], "XOR2_X1": ["B"]})
    odb = placed_case(tmp_path, lef, list(MIXED.items()), MIXED_NETS, "mixed")
    made = subprocess.run(["make", "--no-print-directory", "check-pins-block", f"PINS_ODB={odb}",
                           f"BUILD={tmp_path / 'build'}"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode != 0, made.stdout + made.stderr
    assert made.stdout.splitlines()[:3] == ["INV_RA_X1 A no access point at u1", "XOR2_X1 B no access point at u2",
                                            "pins: 5 instance pins, 2 without access"], made.stdout
    assert f"check-pins: openroad exit 1, log {tmp_path}/build/pins/block.log" in made.stdout


# The router reaches a pin 0.005 um off its track through an off-grid via,
# so only the LEF count catches it.
def test_router_reaches_pin_off_track(tmp_path, capsys):
    lef = lef_case(tmp_path, "off_track")
    status, output, lines, found = run_block(tmp_path, placed_case(tmp_path, lef))
    assert status == 0, output
    assert lines == ["pins: 4 instance pins, 0 without access"]
    status, out, err = run_module(capsys, lef)
    assert status == 1 and "INV_RA_X1 A off track" in out


def test_routed_block_passes(tmp_path, root_make):
    odb = ROOT / "build" / "adder4" / "adder4.odb"
    # The whole block target, because remaking the database alone deletes the block GDS.
    made = root_make("-s", "block")
    assert made.returncode == 0, made.stdout + made.stderr
    status, output, lines, found = run_block(tmp_path, odb)
    assert status == 0, output
    assert len(lines) == 1 and re.fullmatch(r"pins: \d+ instance pins, 0 without access", lines[0]), output
    assert int(lines[0].split()[1]) > 0


# ------------------------------------------------------ pin_access runs ---

# pin_access is replaced by a stand-in that runs the real step on the first
# call, which numbers the classes, and the given body on later calls.
STAND_IN = """\
rename pin_access real_pin_access
set calls 0
proc pin_access {args} {
  incr ::calls
  if {$::calls == 1} {
    FIRST
  } else {
    LATER
  }
}
source {SCRIPT}
"""

REAL = "return [real_pin_access {*}$args]"


def stop(text):
    return f'utl::error DRT 73 "{text}"'


RUNS = {
    "repeated stop":     (REAL, stop("No access point for u1/A (INV_RA_X1)."),
                          "pin_access stopped at u1/A, and its class has no connected pin A"),
    "supply pin":        (REAL, stop("No access point for u1/VDD (INV_RA_X1)."),
                          "pin_access named u1/VDD, which is not a signal pin"),
    "unparsed stop":     (REAL, stop("No access point for u1 A."),
                          "pin_access: [ERROR DRT-0073] No access point for u1 A."),
    "unknown instance":  (REAL, stop("No access point for u9/A (INV_RA_X1)."),
                          "pin_access named u9/A (INV_RA_X1), not an instance of its classes"),
    "other master":      (REAL, stop("No access point for u1/A (XOR2_X1)."),
                          "pin_access named u1/A (XOR2_X1), not an instance of its classes"),
    "unknown pin":       (REAL, stop("No access point for u1/B (INV_RA_X1)."),
                          "pin_access named pin B, which u1 does not have"),
    "unnamed stop":      (REAL, "error DRT-0073", "pin_access stopped without naming a pin: DRT-0073"),
    "other error":       (REAL, 'utl::error DRT 1 "No access point for u1/A (INV_RA_X1)."', "pin_access: DRT-0001"),
    "no count":          (REAL, "return", "pin_access logged 0 counts of pins without access"),
    "regrouped":         (REAL, "real_pin_access {*}$args\n    [[ord::get_db_block] findInst u2] setPinAccessIdx 7",
                          "pin_access grouped the instances of its last pass unlike those of the numbering pass"),
    "numbering stopped": (stop("No access point for u1/A (INV_RA_X1)."), REAL,
                          "pin_access without signal pins: DRT-0073"),
}


@pytest.mark.parametrize("name", RUNS)
def test_unusable_pin_access_run_fails(tmp_path, name):
    first, later, message = RUNS[name]
    # A special supply net joins the VDD pins, so that a stop at a supply
    # pin is told apart from a stop at an unconnected one.
    nets = dict(PAIR_NETS, vdd=[("u1", "VDD"), ("u2", "VDD")])
    odb = placed_case(tmp_path, CELL_LEF, PAIR, nets)
    supply = tmp_path / "supply.tcl"
    supply.write_text(f"read_db {{{odb}}}\nset net [[ord::get_db_block] findNet vdd]\n"
                      f"$net setSigType POWER\n$net setSpecial\nwrite_db {{{odb}}}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(supply)], cwd=tmp_path, check=True, capture_output=True)
    script = tmp_path / "stand_in.tcl"
    script.write_text(STAND_IN.replace("FIRST", first).replace("LATER", later).replace("SCRIPT", str(SCRIPT)))
    status, output, lines, found = run_block(tmp_path, odb, script)
    assert status != 0, output
    assert f"pins.tcl: {message}" in output, output
    assert lines == [] and found == []


def test_missing_odb_fails(tmp_path):
    status, output, lines, found = run_block(tmp_path, tmp_path / "absent.odb")
    assert status != 0
    assert "missing file" in output and lines == []


def test_garbled_odb_fails(tmp_path):
    odb = placed_case(tmp_path, CELL_LEF)
    odb.write_bytes(odb.read_bytes()[:1000])
    status, output, lines, found = run_block(tmp_path, odb)
    assert status != 0
    assert lines == []


def test_odb_without_routing_layers_fails(tmp_path):
    odb = placed_case(tmp_path, CELL_LEF)
    script = tmp_path / "clear.tcl"
    script.write_text(f"read_db {{{odb}}}\n[ord::get_db_block] setMinRoutingLayer 0\n"
                      f"[ord::get_db_block] setMaxRoutingLayer 0\nwrite_db {{{odb}}}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=tmp_path, check=True, capture_output=True)
    status, output, lines, found = run_block(tmp_path, odb)
    assert status != 0
    assert "has no signal routing layers" in output and lines == []
