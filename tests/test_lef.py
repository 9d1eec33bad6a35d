# ------------------------------------------------------------------------------
# test_lef.py    Template check and LEF writer
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from spl import lef
from spl import template as T
from spl.layout import LAYERS

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
TECH_LEF = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
            / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef")

# Devices gated by INV_RA_X1's A, W and L in um, from the cell's device table
GATED_BY_A = {"MN1": (0.60, 0.45), "MP1": (0.80, 0.40), "MNH": (0.60, 0.45)}

# Tolerances in um2, against 0.27 um2 for the smallest device on A or Y
GATE_TOLERANCE = 0.005
DIFFUSION_TOLERANCE = 0.01


def built(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make gds first"
    return path


def edited(tmp_path, name, edit):
    """A copy of a built layout with `edit(layout, cell)` applied."""
    layout = db.Layout()
    layout.read(str(built(name)))
    edit(layout, layout.cell(name))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def moved(layer, dx=0.0, dy=0.0, grow=(0.0, 0.0, 0.0, 0.0), only=None):
    """An edit that moves or grows every shape on `layer` (or those whose box passes `only`)."""
    def edit(layout, cell):
        index = layout.layer(*LAYERS[layer])
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            box = shape.bbox()
            if only and not only(box):
                continue
            left, bottom, right, top = (int(round(v * 1000)) for v in grow)
            new = db.Box(box.left - left, box.bottom - bottom, box.right + right, box.top + top)
            shapes.replace(shape, new.moved(int(round(dx * 1000)), int(round(dy * 1000))))
    return edit


def check(path, name):
    lef.check(lef.Abstract(str(path), name))


def areas(path, name="INV_RA_X1"):
    return lef.antenna(lef.Abstract(str(path), name))


def removed(layer, only):
    """An edit that deletes the shapes on `layer` whose box passes `only`."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS[layer]))
        for shape in [shape for shape in shapes.each() if only(shape.bbox())]:
            shapes.erase(shape)
    return edit


def shifted(layers, dx, only):
    """An edit that moves shapes and labels on `layers` whose box passes `only` by dx um."""
    def edit(layout, cell):
        for layer in layers:
            shapes = cell.shapes(layout.layer(*LAYERS[layer]))
            for shape in [shape for shape in shapes.each() if only(shape.bbox())]:
                shapes.transform(shape, db.Trans(db.Vector(int(round(dx * 1000)), 0)))
    return edit


def added(layer, x1, y1, x2, y2):
    """An edit that draws one box on `layer`, corners in um."""
    def edit(layout, cell):
        corners = (int(round(value * 1000)) for value in (x1, y1, x2, y2))
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*corners))
    return edit


def magic_drain_area(path, net):
    """Drain and source area on `net` from the ad and as of a Magic netlist, in um2."""
    scale = {"p": 1.0, "f": 1e-3}     # square metres with a SPICE prefix
    total, devices = 0.0, 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        drain, source = fields[1], fields[3]
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for terminal, key in ((drain, "ad"), (source, "as")):
            if terminal != net:
                continue
            match = re.fullmatch(r"([0-9.eE+-]+)([pf])", values.get(key, ""))
            assert match, f"{path}: {fields[0]} {key}={values.get(key)} is not an area in p or f"
            total += float(match.group(1)) * scale[match.group(2)]
            devices += 1
    return total, devices


# ------------------------------------------------------------ clean views ---

@pytest.mark.parametrize("name", ["TAP", "FILL1", "INV_RA_X1"])
def test_built_cells_keep_the_template(name):
    check(built(name), name)


def test_macro_has_pins_site_and_obstructions():
    text = lef.macro(lef.Abstract(str(built("INV_RA_X1")), "INV_RA_X1"))
    assert "SITE spl13hv_site ;" in text
    assert "SIZE 4.8 BY 4.2 ;" in text
    for pin in ("PIN A", "PIN Y", "PIN VDD", "PIN VSS", "OBS"):
        assert pin in text


# ----------------------------------------------------- just past a limit ---

def pin_a(box):
    return abs(box.center().x - T.pin_x(1) * 1000) < 1


def test_pin_off_track_by_5nm_fails(tmp_path):
    path = edited(tmp_path, "INV_RA_X1", moved("Metal2.pin", dx=0.005, only=pin_a))
    with pytest.raises(lef.TemplateError, match="off its Metal2 track"):
        check(path, "INV_RA_X1")


def test_pin_short_by_5nm_fails(tmp_path):
    length = 2.665 - 1.535
    shrink = length - T.PIN_MIN_LENGTH + 0.005
    path = edited(tmp_path, "INV_RA_X1", moved("Metal2.pin", grow=(0, 0, 0, -shrink), only=pin_a))
    with pytest.raises(lef.TemplateError, match="long, under"):
        check(path, "INV_RA_X1")


def test_pin_wide_by_5nm_fails(tmp_path):
    path = edited(tmp_path, "INV_RA_X1", moved("Metal2.pin", grow=(0, 0, 0.005, 0), only=pin_a))
    with pytest.raises(lef.TemplateError):
        check(path, "INV_RA_X1")


def test_rail_wide_by_5nm_fails(tmp_path):
    path = edited(tmp_path, "FILL1", moved("Metal1.pin", grow=(0, 0, 0, 0.005)))
    with pytest.raises(lef.TemplateError, match="rail"):
        check(path, "FILL1")


def test_nwell_edge_low_by_5nm_fails(tmp_path):
    path = edited(tmp_path, "FILL1", moved("NWell", grow=(0, 0.005, 0, 0)))
    with pytest.raises(lef.TemplateError, match="NWell"):
        check(path, "FILL1")


def test_psd_edge_high_by_5nm_fails(tmp_path):
    path = edited(tmp_path, "INV_RA_X1", moved("pSD", grow=(0, -0.005, 0, 0)))
    with pytest.raises(lef.TemplateError, match="pSD"):
        check(path, "INV_RA_X1")


def test_activ_past_nmos_band_by_5nm_fails(tmp_path):
    def lowest(box):
        return box.bottom == int(T.NMOS_BOTTOM * 1000)
    path = edited(tmp_path, "INV_RA_X1", moved("Activ", grow=(0, 0.005, 0, 0), only=lowest))
    with pytest.raises(lef.TemplateError, match="outside the NMOS and PMOS bands"):
        check(path, "INV_RA_X1")


def test_activ_near_side_by_5nm_fails(tmp_path):
    def leftmost(box):
        return box.left == int(T.ACTIV_SIDE * 1000)
    path = edited(tmp_path, "INV_RA_X1", moved("Activ", grow=(0.005, 0, 0, 0), only=leftmost))
    with pytest.raises(lef.TemplateError, match="closer than"):
        check(path, "INV_RA_X1")


# ---------------------------------------------------------------- antenna ---

def test_gate_area_of_a_matches_device_table():
    expected = sum(w * l for w, l in GATED_BY_A.values())
    assert areas(built("INV_RA_X1"))["A"] == pytest.approx(expected, abs=GATE_TOLERANCE)


def test_diffusion_area_of_y_matches_magic_extraction():
    netlist = EXTRACTED / "INV_RA_X1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extracted first"
    expected, devices = magic_drain_area(netlist, "Y")
    assert devices == 2
    assert areas(built("INV_RA_X1"))["Y"] == pytest.approx(expected, abs=DIFFUSION_TOLERANCE)


def poly_contact_a(box):
    return box.contains(db.Point(int(round(T.pin_x(1) * 1000)), 2200))


def drain_contact_y(box):
    return box.center().x > 4300


# Each edit keeps the template but breaks the pin's net. Metal1 from A's via
# landing to the AN drain column puts a drain on the input.
BROKEN_NETS = {
    "poly contact of A removed": (removed("Cont", poly_contact_a), "input A drives no gate"),
    "pin A off its via":         (shifted(("Metal2", "Metal2.pin", "Metal2.text"), T.SITE, pin_a),
                                  "input A drives no gate"),
    "A on the AN drain":         (added("Metal1", 0.20, 2.12, 0.80, 2.28),
                                  "input A reaches a source or drain"),
    "drain contacts of Y gone":  (removed("Cont", drain_contact_y), "output Y reaches no diffusion"),
}


@pytest.mark.parametrize("case", BROKEN_NETS)
def test_broken_pin_net_fails(tmp_path, case):
    edit, message = BROKEN_NETS[case]
    path = edited(tmp_path, "INV_RA_X1", edit)
    check(path, "INV_RA_X1")
    with pytest.raises(lef.TemplateError, match=message):
        areas(path)


def test_main_writes_nothing_without_a_gate(tmp_path):
    bad = edited(tmp_path, "INV_RA_X1", removed("Cont", poly_contact_a))
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(bad.parent / "{cell}.gds"), "--out", str(out), "INV_RA_X1"]) == 1
    assert not out.exists()


def written_lef(tmp_path):
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(BUILT / "{cell}.gds"), "--out", str(out)]) == 0
    return out


def test_lef_carries_antenna_lines(tmp_path):
    text = (written_lef(tmp_path) / "spl13hv.lef").read_text()
    macro = re.search(r"^MACRO INV_RA_X1\n(.*?)^END INV_RA_X1$", text, re.MULTILINE | re.DOTALL).group(1)
    pins = dict(re.findall(r"^  PIN (\w+)\n(.*?)^  END \1$", macro, re.MULTILINE | re.DOTALL))
    assert ("    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.86 LAYER Metal2 ;\n") in pins["A"]
    assert ("    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNADIFFAREA 0.612 LAYER Metal2 ;\n") in pins["Y"]
    for rail in ("VDD", "VSS"):
        assert "ANTENNA" not in pins[rail]


READ_BACK = """
import sys
from openroad import Tech

tech = Tech()
for path in sys.argv[1:]:
    tech.readLef(path)
master = tech.getDB().findMaster("INV_RA_X1")
for pin in ("A", "Y"):
    mterm = master.findMTerm(pin)
    model = mterm.getDefaultAntennaModel()
    gates = model.getGateArea() if model else []
    for kind, values in (("gate", gates), ("diffusion", mterm.getDiffArea())):
        for area, layer in values:
            print(f"antenna {pin} {kind} {area:.4f} {layer.getName()}")
"""


def test_openroad_reads_antenna_data(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"{TECH_LEF} is missing"
    out = written_lef(tmp_path)
    script = tmp_path / "read_back.py"
    script.write_text(READ_BACK)
    result = subprocess.run(["openroad", "-python", "-exit", "-no_init", str(script), str(TECH_LEF),
                             str(out / "spl13hv_site.lef"), str(out / "spl13hv.lef")],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"\[(WARNING|ERROR)", log), log
    found = sorted(line for line in result.stdout.splitlines() if line.startswith("antenna "))
    assert found == ["antenna A gate 0.8600 Metal2", "antenna Y diffusion 0.6120 Metal2"], log


# ------------------------------------------------------- missing or bad ---

def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.TemplateError, match="missing"):
        lef.Abstract(str(tmp_path / "INV_RA_X1.gds"), "INV_RA_X1")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "INV_RA_X1.gds"
    path.write_bytes(built("INV_RA_X1").read_bytes()[:200])
    with pytest.raises(lef.TemplateError, match="cannot be read"):
        lef.Abstract(str(path), "INV_RA_X1")


def test_unlabelled_pin_fails(tmp_path):
    def unlabel(layout, cell):
        cell.shapes(layout.layer(*LAYERS["Metal2.text"])).clear()
    path = edited(tmp_path, "INV_RA_X1", unlabel)
    with pytest.raises(lef.TemplateError, match="labels none"):
        check(path, "INV_RA_X1")


def test_main_writes_nothing_on_a_fault(tmp_path):
    bad = edited(tmp_path, "INV_RA_X1", moved("Metal2.pin", dx=0.005, only=pin_a))
    out = tmp_path / "lef"
    assert lef.main(["--gds", str(bad.parent / "{cell}.gds"), "--out", str(out), "INV_RA_X1"]) == 1
    assert not out.exists()
