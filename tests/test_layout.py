# ------------------------------------------------------------------------------
# test_layout.py    Cuts of PCell shapes in the layout builder
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from spl import layout as L
from spl import template as T

ROOT   = Path(__file__).resolve().parents[1]
RECIPE = ROOT / "tests" / "cases" / "layout" / "cut_nmos.py"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STEP   = T.GRID
BOX    = (1.00, 1.00, 1.50, 1.60)
SQUARE = 0.16

# corner orders of BOX that cut() must treat alike
ORDERS = {
    "lower left first":  (1.00, 1.00, 1.50, 1.60),
    "upper right first": (1.50, 1.60, 1.00, 1.00),
    "upper left first":  (1.00, 1.60, 1.50, 1.00),
    "lower right first": (1.50, 1.00, 1.00, 1.60),
}


# ---------------------------------------------------------------- helpers ---

def finished(device, cuts, own=(), pins=()):
    """A finished cell whose `device` shapes sit in a child cell, as a PCell's do."""
    cell = L.CellLayout("CUT", 4)
    child = cell.layout.create_cell("DEVICE")
    for layer, corners in device:
        child.shapes(cell.layer[layer]).insert(L.box(*corners))
    cell.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    for layer, corners in own:
        cell.shape(layer, *corners)
    for name, track in pins:
        cell.pin(name, track, 1.535, 2.665)
    for layer, corners in cuts:
        cell.cut(layer, *corners)
    cell.finish()
    return cell


def region(cell, layer):
    return db.Region(cell.cell.shapes(cell.layer[layer]))


def boxes(*corners):
    result = db.Region()
    for corner in corners:
        result.insert(L.box(*corner))
    return result


def same(first, second):
    return (first ^ second).is_empty()


def square(x, y):
    return (x, y, x + SQUARE, y + SQUARE)


# ----------------------------------------------------------------- inside ---

def test_shape_inside_is_removed():
    cell = finished([("Cont", square(1.10, 1.10))], [("Cont", BOX)])
    assert region(cell, "Cont").is_empty()


def test_shape_filling_the_box_is_removed():
    cell = finished([("Cont", BOX)], [("Cont", BOX)])
    assert region(cell, "Cont").is_empty()


# ------------------------------------------------------------------ edges ---
# A shape past an edge is kept whole, one touching it too, and one that
# overlaps the box by a grid step loses that step only.

EDGES = {
    "left":   (lambda offset: square(1.00 - SQUARE - offset, 1.20), (1.00 - SQUARE + STEP, 1.20, 1.00, 1.36)),
    "right":  (lambda offset: square(1.50 + offset, 1.20),          (1.50, 1.20, 1.50 - STEP + SQUARE, 1.36)),
    "bottom": (lambda offset: square(1.20, 1.00 - SQUARE - offset), (1.20, 1.00 - SQUARE + STEP, 1.36, 1.00)),
    "top":    (lambda offset: square(1.20, 1.60 + offset),          (1.20, 1.60, 1.36, 1.60 - STEP + SQUARE)),
}


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [STEP, 0.0], ids=["past", "touching"])
def test_shape_outside_an_edge_is_kept(edge, offset):
    shape = EDGES[edge][0](offset)
    cell = finished([("Cont", shape)], [("Cont", BOX)])
    assert same(region(cell, "Cont"), boxes(shape))


@pytest.mark.parametrize("edge", EDGES)
def test_shape_one_step_inside_an_edge_is_clipped(edge):
    shape, kept = EDGES[edge][0](-STEP), EDGES[edge][1]
    cell = finished([("Cont", shape)], [("Cont", BOX)])
    assert same(region(cell, "Cont"), boxes(kept))
    assert region(cell, "Cont").area() == L.dbu(SQUARE) * L.dbu(SQUARE - STEP)


# ----------------------------------------------------------------- layers ---

def test_other_layers_are_left_alone():
    device = [(layer, square(1.10, 1.10)) for layer in ("Cont", "Activ", "GatPoly", "Via1")]
    cell = finished(device, [("Cont", BOX)])
    assert region(cell, "Cont").is_empty()
    for layer in ("Activ", "GatPoly", "Via1"):
        assert same(region(cell, layer), boxes(square(1.10, 1.10))), layer


def test_cuts_on_two_layers_keep_their_own_boxes():
    device = [("Cont", square(1.10, 1.10)), ("Cont", square(0.30, 1.10)),
              ("Activ", square(1.10, 1.10)), ("Activ", square(0.30, 1.10))]
    cell = finished(device, [("Cont", BOX), ("Activ", (0.20, 1.00, 0.60, 1.60))])
    assert same(region(cell, "Cont"), boxes(square(0.30, 1.10)))
    assert same(region(cell, "Activ"), boxes(square(1.10, 1.10)))


def test_recipe_shapes_are_not_cut():
    cell = finished([("Cont", square(1.10, 1.10))], [("Cont", BOX)], own=[("Cont", square(1.30, 1.30))])
    assert same(region(cell, "Cont"), boxes(square(1.30, 1.30)))


# ----------------------------------------------------------- corner order ---

@pytest.mark.parametrize("order", ORDERS)
def test_corner_order_gives_the_same_cut(order):
    device = [("Cont", square(1.40, 1.50)), ("Cont", square(0.90, 0.90)), ("Cont", square(1.20, 1.20))]
    cell = finished(device, [("Cont", ORDERS[order])])
    kept = boxes(square(1.40, 1.50), square(0.90, 0.90)) - boxes(BOX)
    assert same(region(cell, "Cont"), kept)
    assert not kept.is_empty()


# ---------------------------------------------------------------- garbled ---

@pytest.mark.parametrize("value, error", [("1.0", TypeError), (None, TypeError),
                                          (float("nan"), ValueError), (float("inf"), OverflowError)],
                         ids=["text", "none", "nan", "infinite"])
def test_garbled_coordinate_fails(value, error):
    cell = L.CellLayout("CUT", 4)
    with pytest.raises(error):
        cell.cut("Cont", 1.00, value, 1.50, 1.60)


# An off-grid box would leave a clipped PCell shape with an off-grid edge, and
# finish() sets a cut layer's own shapes aside as a Region, which holds no
# texts, so a cut on a text layer would delete every pin label.
REFUSED = {
    "unknown layer": (("Metal9", *BOX),                         "no cut on layer Metal9"),
    "text layer":    (("Metal2.text", 0.00, 0.00, 0.10, 0.10),  "no cut on layer Metal2.text"),
    "no area":       (("Cont", 1.20, 1.00, 1.20, 1.60),         "has no area"),
    "off the grid":  (("Cont", 1.002, 1.00, 1.50, 1.60),        "off the 0.005 um grid"),
}


@pytest.mark.parametrize("name", REFUSED)
def test_bad_cut_is_refused(name):
    arguments, message = REFUSED[name]
    cell = L.CellLayout("CUT", 4)
    with pytest.raises(ValueError, match=message):
        cell.cut(*arguments)
    assert cell.cuts == []


def test_box_one_grid_step_wide_is_taken():
    cell = L.CellLayout("CUT", 4)
    cell.cut("Cont", 1.20, 1.00, 1.205, 1.60)
    assert len(cell.cuts) == 1


def test_labels_are_kept_without_a_text_cut():
    cell = finished([("Cont", square(1.10, 1.10))], [("Cont", BOX)], pins=[("A", 1)])
    labels = [shape.text_string for shape in cell.cell.shapes(cell.layer["Metal2.text"]).each() if shape.is_text()]
    assert labels == ["A"]


# -------------------------------------------------------------- kit PCell ---

def test_kit_nmos_loses_only_the_cut_contact(tmp_path):
    # The kit's PCell library writes its modules to fixed names in TMPDIR,
    # so the run gets a folder of its own, as in make gds.
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent),
                       KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"), TMPDIR=str(tmp_path))
    subprocess.run(["klayout", "-zz", "-rd", f"out={tmp_path}", "-r", str(RECIPE)],
                   cwd=ROOT, env=environment, check=True, capture_output=True, timeout=120)

    layers = {}
    for name in ("WHOLE", "CUT"):
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        cell = layout.cell(name)
        layers[name] = {layer: db.Region(cell.shapes(layout.layer(*number))) for layer, number in L.LAYERS.items()}

    whole, cut = layers["WHOLE"]["Cont"], layers["CUT"]["Cont"]
    inside = whole.inside(boxes((0.185, 0.80, 0.385, 1.20)))
    assert whole.count() == 4
    assert inside.count() == 1
    assert same(cut, whole - inside)
    for layer in L.LAYERS:
        if layer != "Cont":
            assert same(layers["CUT"][layer], layers["WHOLE"][layer]), layer
