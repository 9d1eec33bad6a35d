# ------------------------------------------------------------------------------
# layout.py    TAP well and substrate ties, also the row endcap
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl import rules as R
from spl.cells import CELLS

T = L.T

# --------------------------------------------------------------- numbers ---

TIE_SIDE   = R.TGO_A          # endcap side, nothing beyond it
NTIE_SIDE  = R.NW_E1          # NWell tie inside the NWell on every side
PSD_OVER   = 0.03             # pSD.c1 around the substrate tie
PSD_HOLE   = 0.10             # pSD kept off the NWell tie, Cnt.g1
PSD_TOP    = 0.35             # pSD strip over the hole, pSD.a with margin
CONT_STEP  = L.CONT + 0.18    # Cnt.b


def contacts(cell, x1, y1, x2, y2):
    """A grid of contacts centred in the Activ box, 0.07 inside it."""
    inner = 0.07
    columns = int((x2 - x1 - 2 * inner + 0.18) // CONT_STEP)
    rows = int((y2 - y1 - 2 * inner + 0.18) // CONT_STEP)
    span_x = columns * CONT_STEP - 0.18
    span_y = rows * CONT_STEP - 0.18
    x0 = (x1 + x2 - span_x) / 2
    y0 = (y1 + y2 - span_y) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * CONT_STEP, y0 + j * CONT_STEP
            cell.shape("Cont", x, y, x + L.CONT, y + L.CONT)
    return x0, y0, x0 + span_x, y0 + span_y


def build():
    cell = L.CellLayout("TAP", CELLS["TAP"].sites)
    width = cell.width

    # substrate tie to VSS
    sub = (TIE_SIDE, T.NMOS_BOTTOM, width - TIE_SIDE, T.NMOS_TOP)
    cell.shape("Activ", *sub)
    cell.shape("pSD", sub[0] - PSD_OVER, sub[1] - PSD_OVER, sub[2] + PSD_OVER, sub[3] + PSD_OVER)
    x1, y1, x2, y2 = contacts(cell, *sub)
    cell.m1(x1 - 0.05, 0.0, x2 + 0.05, y2 + 0.05)

    # NWell tie to VDD
    # The pSD hole is closed at the top edge, because a hole open to the
    # edge leaves pSD corners that touch across flipped rows (pSD.a).
    well = (NTIE_SIDE, T.PMOS_BOTTOM, width - NTIE_SIDE, T.HEIGHT - PSD_TOP - PSD_HOLE)
    cell.shape("Activ", *well)
    cell.psd_holes.append((well[0] - PSD_HOLE, well[1] - PSD_HOLE, well[2] + PSD_HOLE, well[3] + PSD_HOLE))
    x1, y1, x2, y2 = contacts(cell, *well)
    cell.m1(x1 - 0.05, y1 - 0.05, x2 + 0.05, T.HEIGHT)
    return cell


if __name__ == "__main__":
    L.main(build, "TAP", globals().get("out"))
