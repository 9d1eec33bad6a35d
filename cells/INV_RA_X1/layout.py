# ------------------------------------------------------------------------------
# layout.py    INV_RA_X1 layout recipe
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl import rules as R
from spl.cells import CELLS


def build():
    cell = L.CellLayout("INV_RA_X1", CELLS["INV_RA_X1"].sites)

    # ------------------------------------------------------------ devices ---
    # NMOS row: AN | MN1 A | VSS | MNL AN | X | MNH A | VDD     VSS | MN2 X | Y
    # PMOS row: AN | MP1 A | VDD     X | MPK Y | VDD     VDD | MP2 X | Y

    mn1 = cell.nmos(L.T.ACTIV_SIDE, 0.60)
    mnl = cell.after(mn1, 0.60)
    mnh = cell.after(mnl, 0.60)
    mn2 = cell.nmos(3.535, 0.80)
    mp1 = cell.pmos(0.135, 0.80)
    mpk = cell.pmos(1.645, R.KEEPER_W, l=1.00)
    mp2 = cell.pmos(3.535, 1.00)

    # ------------------------------------------------------------- rails ---

    cell.rail_to(mn1.right - 0.08, mn1.right + 0.08, mn1.y, "VSS")
    cell.rail_to(mn2.left - 0.08, mn2.left + 0.08, mn2.y, "VSS")
    cell.rail_to(mp1.right - 0.08, mp1.right + 0.08, mp1.top, "VDD")
    cell.rail_to(mpk.right - 0.08, mpk.right + 0.08, mpk.top, "VDD")
    cell.rail_to(mp2.left - 0.08, mp2.left + 0.08, mp2.top, "VDD")

    # ------------------------------------------------------ drain columns ---

    cell.m1(mn1.left - 0.08, mn1.y, mn1.left + 0.08, mp1.top)                 # AN
    cell.m1(mpk.left - 0.08, mnl.y, mnl.right + 0.08, mpk.top)                # X

    cell.m1(mp2.right - 0.08, mn2.y, mn2.right + 0.08, mp2.top)               # Y

    # The pass device MNH takes VDD at its drain, which is brought up on a
    # Metal2 jumper so that the X and Y lanes can cross the cell in Metal1.
    jumper = 6
    x_jumper = L.T.pin_x(jumper)
    cell.m1(mnh.right - 0.08, 0.505, x_jumper + 0.105, 0.795)
    cell.via1(x_jumper, 0.65)
    cell.via1(x_jumper, 3.65)
    cell.m1(x_jumper - 0.105, 3.545, mpk.right + 0.08, L.T.HEIGHT)
    cell.m2(x_jumper - 0.10, 0.505, x_jumper + 0.10, 3.745)

    # -------------------------------------------------------------- gates ---

    # A on MN1, MP1 and MNH
    cell.poly(mn1.gate[0], mn1.top + 0.18, mp1.gate[1], mp1.y - 0.18)
    cell.poly(mn1.gate[0], 1.64, mnh.gate[1], 1.84)
    cell.poly(mnh.gate[0], mnh.top + 0.18, mnh.gate[1], 1.84)
    cell.poly_contact(L.T.pin_x(1), 2.20)
    cell.m1(L.T.pin_x(1) - 0.13, 2.00, L.T.pin_x(1) + 0.13, 2.40)

    # AN on MNL
    cell.poly_contact(1.455, 1.31)
    cell.m1(mn1.left - 0.08, 1.18, 1.535, 1.44)

    # X on MN2 and MP2
    cell.poly(mn2.gate[0], mn2.top + 0.18, mp2.gate[1], mp2.y - 0.18)
    cell.poly_contact(4.05, 1.53)
    cell.m1(mnl.right + 0.08, 1.40, 4.13, 1.66)

    # Y on the keeper MPK
    cell.poly(2.25, 2.04, 2.55, mpk.y - 0.18)
    cell.poly_contact(2.40, 2.19)
    cell.m1(2.32, 2.06, mn2.right + 0.08, 2.32)

    # --------------------------------------------------------------- pins ---

    cell.pin("A", 1, 1.535, 2.665, vias=[2.20])
    cell.pin("Y", 9, 1.535, 2.665, vias=[2.19])

    return cell


if __name__ == "__main__":
    L.main(build, "INV_RA_X1", globals().get("out"))
