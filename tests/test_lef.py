# ------------------------------------------------------------------------------
# test_lef.py    Template check and LEF writer
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from spl import lef
from spl import template as T
from spl.layout import LAYERS

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"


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
    length = 2.64 - 1.56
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
