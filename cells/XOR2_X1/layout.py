# ------------------------------------------------------------------------------
# layout.py    XOR2_X1 layout recipe
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl import rules as R
from spl.cells import CELLS

T = L.T

# ------------------------------------------------------------------ lanes ---
# Metal1 lanes between the device bands, bottom to top. The pitch leaves
# M1.b between a lane and a Via1 pad on its neighbour.

LANE_A  = 1.29    # A to MNA
LANE_AN = 1.655   # AN to MNB
LANE_BN = 2.02    # B contact, BN to MN4 and MP4
LANE_X  = 2.385   # X to MN2 and MP2
LANE_Y  = 2.74    # Y to the keeper

HALF    = 0.08    # half a minimum Metal1 lane


def via_across(cell, x, y):
    """Via1 whose Metal1 end enclosure runs along a horizontal lane."""
    half = L.VIA1 / 2
    cell.shape("Via1", x - half, y - half, x + half, y + half)
    cell.m1(x - half - L.VIA1_M1_END, y - half - L.VIA1_M1, x + half + L.VIA1_M1_END, y + half + L.VIA1_M1)
    cell.m2(x - half - L.VIA1_M2, y - half - L.VIA1_M2_END, x + half + L.VIA1_M2, y + half + L.VIA1_M2_END)


def lane(cell, x1, x2, y):
    cell.m1(x1, y - HALF, x2, y + HALF)


def build():
    cell = L.CellLayout("XOR2_X1", CELLS["XOR2_X1"].sites)

    # ------------------------------------------------------------ devices ---
    # NMOS row: AN | MN1 A | VSS | MN3 B | BN | MNB AN | X | MNA A | BB | MN4 BN | VSS     Y | MN2 X | VSS
    # PMOS row: AN | MP1 A | VDD | MP3 B | BN     X | MPK Y | VDD     BB | MP4 BN | VDD     Y | MP2 X | VDD

    mn1 = cell.nmos(T.ACTIV_SIDE, 0.60)
    mn3 = cell.after(mn1, 0.60)
    mnb = cell.after(mn3, 0.60)
    mna = cell.after(mnb, 0.60)
    mn4 = cell.after(mna, 0.60)
    mn2 = cell.nmos(5.455, 0.80)

    mp1 = cell.pmos(T.ACTIV_SIDE, 0.80)
    mp3 = cell.after(mp1, 0.80)
    mpk = cell.pmos(2.205, R.KEEPER_W, l=1.00)
    mp4 = cell.pmos(4.095, 0.80)
    mp2 = cell.pmos(5.505, 1.00)

    # ------------------------------------------------------------- rails ---

    for device in (mn1, mn4, mn2):
        cell.rail_to(device.right - 0.08, device.right + 0.08, device.y, "VSS")
    for device in (mp1, mpk, mp4, mp2):
        cell.rail_to(device.right - 0.08, device.right + 0.08, device.top, "VDD")

    # ------------------------------------------------------ drain columns ---

    cell.m1(mn1.left - 0.08, mn1.y, mn1.left + 0.08, mp1.top)                 # AN
    cell.m1(mn2.left - 0.08, mn2.y, mp2.left + 0.08, mp2.top)                 # Y

    # ------------------------------------------------------------ jumpers ---
    # BN, X and BB cross the lanes on Metal2 jumpers of their own pin tracks,
    # each landing on a Metal1 bar beside its source or drain contact.

    x_bn, x_x, x_bb = T.pin_x(4), T.pin_x(5), T.pin_x(7)
    y_nmos, y_pmos = 0.70, 3.165

    # BN from MN3 and MP3
    cell.via1(x_bn, y_nmos)
    cell.m1(mn3.right - 0.08, 0.555, x_bn + 0.105, 0.845)
    via_across(cell, x_bn, y_pmos)
    cell.m1(mp3.right - 0.08, y_pmos - 0.105, x_bn + 0.145, y_pmos + 0.105)
    via_across(cell, x_bn, LANE_BN)
    cell.m2(x_bn - 0.10, y_nmos - 0.145, x_bn + 0.10, y_pmos + 0.145)

    # X from MNB and MNA to the keeper's drain
    cell.via1(x_x, y_nmos)
    cell.m1(x_x - 0.105, 0.555, mnb.right + 0.08, 0.845)
    cell.via1(x_x, 3.65)
    cell.m1(mpk.left - 0.08, mpk.y, x_x + 0.105, mpk.top)
    via_across(cell, x_x, LANE_X)
    cell.m2(x_x - 0.10, y_nmos - 0.145, x_x + 0.10, 3.65 + 0.145)

    # BB from MNA and MN4 to MP4
    cell.via1(x_bb, y_nmos)
    via_across(cell, x_bb, y_pmos)
    cell.m1(x_bb - 0.145, y_pmos - 0.105, mp4.left + 0.08, y_pmos + 0.105)
    cell.m2(x_bb - 0.10, y_nmos - 0.145, x_bb + 0.10, y_pmos + 0.145)

    # -------------------------------------------------------------- gates ---

    bottom = mn1.top + 0.18          # end caps of the 0.60 um NMOS
    top = mp1.y - 0.18               # end caps of the 0.80 um PMOS

    # A on MN1 and MP1, and along its lane to MNA
    cell.poly(mn1.gate[0], bottom, mp1.gate[1], top)
    cell.poly_contact(T.pin_x(1), LANE_A, horizontal=True)
    cell.poly(mna.gate[0], bottom, mna.gate[1], LANE_A)
    cell.poly_contact(3.19, LANE_A, horizontal=True)
    lane(cell, T.pin_x(1) - 0.145, 3.32, LANE_A)

    # AN on MNB
    cell.poly(mnb.gate[0], bottom, mnb.gate[1], LANE_AN)
    cell.poly_contact(2.36, LANE_AN, horizontal=True)
    lane(cell, mn1.left - 0.08, 2.49, LANE_AN)

    # B on MN3 and MP3
    cell.poly(mn3.gate[0], bottom, mp3.gate[1], top)
    cell.poly_contact(T.pin_x(3), LANE_BN, horizontal=True)
    cell.m1(1.35, LANE_BN - 0.105, T.pin_x(3), LANE_BN + 0.105)       # M1.d area

    # BN on MN4 and MP4, with a jog between their gates
    cell.poly(mn4.gate[0], bottom, mn4.gate[1], LANE_BN + 0.15)
    cell.poly(mn4.gate[0], LANE_BN - 0.15, mp4.gate[1], LANE_BN + 0.15)
    cell.poly(mp4.gate[0], LANE_BN - 0.15, mp4.gate[1], top)
    cell.poly_contact(4.02, LANE_BN, horizontal=True)
    lane(cell, x_bn, 4.15, LANE_BN)

    # X on MN2 and MP2, reached in poly under the Y column
    cell.poly(mp2.gate[0], mn2.top + 0.18, mp2.gate[1], mp2.y - 0.18)
    cell.poly(5.04, LANE_X - 0.15, mp2.gate[0], LANE_X + 0.15)
    cell.poly_contact(5.19, LANE_X, horizontal=True)
    lane(cell, x_x, 5.32, LANE_X)

    # Y on the keeper MPK
    cell.poly(3.05, LANE_Y, 3.35, mpk.y - 0.18)
    cell.poly_contact(3.20, LANE_Y, horizontal=True)
    lane(cell, 3.07, mp2.left + 0.08, LANE_Y)

    # --------------------------------------------------------------- pins ---

    via_across(cell, T.pin_x(1), LANE_A)
    cell.pin("A", 1, LANE_A - 0.145, 2.665)
    via_across(cell, T.pin_x(3), LANE_BN)
    cell.pin("B", 3, 1.535, 2.665)
    cell.pin("Y", 11, 1.535, 2.665, vias=[1.70])

    return cell


if __name__ == "__main__":
    L.main(build, "XOR2_X1", globals().get("out"))
