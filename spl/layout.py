# ------------------------------------------------------------------------------
# layout.py    Cell layout builder on the kit's SG13_dev PCells
# ------------------------------------------------------------------------------
# Coordinates are in um, with the cell's lower left corner at the origin.

import os

import klayout.db as db

from spl import template as T
from spl import rules as R

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "pSD":          (14, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Via1":         (19, 0),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "NWell":        (31, 0),
    "ThickGateOx":  (44, 0),
    "HeatTrans":    (51, 0),
    "TEXT":         (63, 0),
    "Boundary":     (189, 4),
}

# PCell shapes that the template draws instead
STRIPPED = ["NWell", "pSD", "ThickGateOx", "HeatTrans", "TEXT",
            "Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text"]

# ----------------------------------------------------------- contact sizes ---

CONT       = 0.16
CONT_POLY  = 0.07    # Cnt.d
CONT_M1    = 0.05    # M1.c1, on two opposite sides
VIA1       = 0.19
VIA1_M1    = 0.01    # V1.c
VIA1_M1_END = 0.05   # V1.c1
VIA1_M2    = 0.005   # M2.c
VIA1_M2_END = 0.05   # M2.c1


def dbu(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


class Device:
    """A placed PCell transistor, with its geometry in cell coordinates."""

    SD      = 0.34   # source or drain length drawn by the PCell
    SD_CONT = 0.15   # contact centre from the Activ end
    SHARED  = 0.38   # gate to gate across a shared contact, Cnt.f both sides

    def __init__(self, kind, x, y, w, l):
        self.kind, self.x, self.y, self.w, self.l = kind, x, y, w, l

    @property
    def gate(self):
        return (self.x + self.SD, self.x + self.SD + self.l)

    @property
    def end(self):
        return self.x + 2 * self.SD + self.l

    @property
    def left(self):
        return self.x + self.SD_CONT

    @property
    def right(self):
        return self.end - self.SD_CONT

    @property
    def top(self):
        return self.y + self.w


class CellLayout:
    def __init__(self, name, sites):
        self.name = name
        self.psd_holes = []
        self.sites = sites
        self.width = T.width(sites)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.devices = []
        self.cuts = []

    # ------------------------------------------------------------- devices ---

    def nmos(self, x, w, l=R.NMOS_L, top=False):
        y = T.NMOS_TOP - w if top else T.NMOS_BOTTOM
        return self._device("nmos", "nmosHV", x, y, w, l)

    def pmos(self, x, w, l=R.PMOS_L, bottom=False):
        y = T.PMOS_BOTTOM if bottom else T.PMOS_TOP - w
        return self._device("pmos", "pmosHV", x, y, w, l)

    def after(self, previous, w, l=None):
        """A device of the same kind sharing the right source or drain of `previous`."""
        x = previous.gate[1] + Device.SHARED - Device.SD
        if previous.kind == "nmos":
            return self.nmos(x, w, l or R.NMOS_L)
        return self.pmos(x, w, l or R.PMOS_L)

    def _device(self, kind, pcell, x, y, w, l):
        limit = R.NMOS_W_MAX if kind == "nmos" else R.PMOS_W_MAX
        if not R.WIDTH_MIN - 1e-9 <= w <= limit + 1e-9:
            raise ValueError(f"{self.name}: {kind} width {w} outside {R.WIDTH_MIN} to {limit}")
        parameters = {"w": f"{w:.3f}u", "ws": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": "1", "m": "1"}
        variant = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"PCell {pcell} of SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(dbu(x), dbu(y))))
        device = Device(kind, x, y, w, l)
        self.devices.append(device)
        return device

    # -------------------------------------------------------------- shapes ---

    def shape(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer[layer]).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def poly(self, x1, y1, x2, y2):
        self.shape("GatPoly", x1, y1, x2, y2)

    def m1(self, x1, y1, x2, y2):
        self.shape("Metal1", x1, y1, x2, y2)

    def m2(self, x1, y1, x2, y2):
        self.shape("Metal2", x1, y1, x2, y2)

    def cut(self, layer, x1, y1, x2, y2):
        """Remove PCell shapes of `layer` inside a box after flattening."""
        if layer not in self.layer or layer.endswith(".text"):
            raise ValueError(f"{self.name}: no cut on layer {layer}")
        for value in (x1, y1, x2, y2):
            if not T.on_grid(value, T.GRID):
                raise ValueError(f"{self.name}: cut on {layer} at {value} is off the {T.GRID} um grid")
        if abs(x2 - x1) < T.GRID or abs(y2 - y1) < T.GRID:
            raise ValueError(f"{self.name}: cut on {layer} has no area")
        self.cuts.append((layer, box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def poly_contact(self, x, y, horizontal=False):
        """Cont on GatPoly at centre (x, y), with its poly and Metal1 pads."""
        half = CONT / 2
        self.shape("Cont", x - half, y - half, x + half, y + half)
        pad = half + CONT_POLY
        self.poly(x - pad, y - pad, x + pad, y + pad)
        if horizontal:
            self.m1(x - half - CONT_M1, y - half, x + half + CONT_M1, y + half)
        else:
            self.m1(x - half, y - half - CONT_M1, x + half, y + half + CONT_M1)

    def via1(self, x, y):
        """Via1 at centre (x, y) with Metal1 and Metal2 enclosures."""
        half = VIA1 / 2
        self.shape("Via1", x - half, y - half, x + half, y + half)
        self.m1(x - half - VIA1_M1, y - half - VIA1_M1_END, x + half + VIA1_M1, y + half + VIA1_M1_END)
        self.m2(x - half - VIA1_M2, y - half - VIA1_M2_END, x + half + VIA1_M2, y + half + VIA1_M2_END)

    def pin(self, name, track, y1, y2, vias=()):
        """Signal pin on Metal2, centred on pin track `track`, with Via1 at each y of `vias`."""
        x = T.pin_x(track)
        half = T.PIN_WIDTH / 2
        if y2 - y1 < T.PIN_MIN_LENGTH - 1e-9:
            raise ValueError(f"{self.name}: pin {name} is {y2 - y1:.3f} um long, under {T.PIN_MIN_LENGTH}")
        for y in vias:
            self.via1(x, y)
        self.m2(x - half, y1, x + half, y2)
        self.shape("Metal2.pin", x - half, y1, x + half, y2)
        self.cell.shapes(self.layer["Metal2.text"]).insert(
            db.Text(name, db.Trans(dbu(x), dbu((y1 + y2) / 2))))

    def rail_to(self, x1, x2, y_from, rail):
        """Metal1 from a device edge at y_from to the VSS or VDD rail."""
        y_rail = 0.0 if rail == "VSS" else T.HEIGHT
        self.m1(x1, y_from, x2, y_rail)

    # -------------------------------------------------------------- finish ---

    def finish(self):
        for index in self.cell.each_child_cell():
            child = self.layout.cell(index)
            for name in STRIPPED:
                child.shapes(self.layer[name]).clear()
        # Cuts apply to the PCells' shapes only, so the recipe's own shapes
        # are set aside while the devices are flattened and cut.
        own = {}
        for name in dict.fromkeys(name for name, _ in self.cuts):
            shapes = self.cell.shapes(self.layer[name])
            own[name] = db.Region(shapes)
            shapes.clear()
        self.cell.flatten(True)
        for name, area in self.cuts:
            shapes = self.cell.shapes(self.layer[name])
            kept = db.Region(shapes) - db.Region(area)
            shapes.clear()
            shapes.insert(kept)
        for name, region in own.items():
            self.cell.shapes(self.layer[name]).insert(region)
        self._template()
        for name, layer in self.layer.items():
            if name.endswith(".text"):
                continue
            region = db.Region(self.cell.shapes(layer)).merged()
            self.cell.shapes(layer).clear()
            self.cell.shapes(layer).insert(region)
        self.layout.cleanup()

    def _template(self):
        width, height = self.width, T.HEIGHT
        half = T.RAIL / 2
        for name, y in (("VSS", 0.0), ("VDD", height)):
            self.m1(0, y - half, width, y + half)
            self.shape("Metal1.pin", 0, y - half, width, y + half)
            self.cell.shapes(self.layer["Metal1.text"]).insert(
                db.Text(name, db.Trans(dbu(width / 2), dbu(y))))
        self.shape("NWell", 0, T.NWELL_BOTTOM, width, T.NWELL_TOP)
        self._psd_band()
        self.shape("ThickGateOx", 0, 0, width, height)
        self.shape("Boundary", 0, 0, width, height)

    def _psd_band(self):
        band = db.Region(box(0, T.PSD_BOTTOM, self.width, T.PSD_TOP))
        for hole in self.psd_holes:
            band -= db.Region(box(*hole))
        self.cell.shapes(self.layer["pSD"]).insert(band)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def main(build, name, path=None):
    """Build, finish and write one cell; `path` comes from klayout -rd out=PATH."""
    path = path or os.path.join("build", "gds", f"{name}.gds")
    cell = build()
    cell.finish()
    cell.write(path)
    print(f"layout {name}: {cell.width:.2f} x {T.HEIGHT:.2f} um, {len(cell.devices)} devices, {path}")
