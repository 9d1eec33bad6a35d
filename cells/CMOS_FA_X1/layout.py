# ------------------------------------------------------------------------------
# layout.py    CMOS_FA_X1 layout recipe
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl.cells import CELLS

T = L.T

# ----------------------------------------------------------------- lanes ---
# Five horizontal Metal1 lanes between the device rows, at a pitch that leaves
# room for a flat Via1 pad next to a used lane. Gate poly turns from the NMOS
# to the PMOS gate position at JOG, between lanes 3 and 4, so contacts on
# lanes 1 to 3 sit on the NMOS part of a gate stripe and on lanes 4 and 5 on
# the PMOS part.

LANE     = {1: 1.26, 2: 1.63, 3: 2.00, 4: 2.37, 5: 2.74}
JOG      = 2.185
WIRE     = 0.16
STRIPE   = 0.30     # gate poly width between the rows, one contact pad
PAD      = 0.145    # half length of a Via1 pad
CONTACT  = 0.13     # half length of a poly contact pad on a lane

ROW_N      = 0.70
ROW_N_WIDE = 0.80
ROW_P      = 3.40
PIN_LOW    = 1.485
PIN_HIGH   = 2.665


def centre(device):
    return round((device.gate[0] + device.gate[1]) / 2, 3)


class Router:
    def __init__(self, cell):
        self.cell = cell

    def lane(self, k, x1, x2):
        y = LANE[k]
        self.cell.m1(x1, y - WIRE / 2, x2, y + WIRE / 2)

    def jog(self, x, k1, k2):
        """Metal1 step between two lanes, WIRE wide from x."""
        self.cell.m1(x, LANE[k1] - WIRE / 2, x + WIRE, LANE[k2] + WIRE / 2)

    def via(self, x, y, flat=True):
        """Via1 with its Metal1 pad long in x on a lane (flat) or in y in a row."""
        half = L.VIA1 / 2
        self.cell.shape("Via1", x - half, y - half, x + half, y + half)
        wide, narrow = half + L.VIA1_M1_END, half + L.VIA1_M1
        if flat:
            self.cell.m1(x - wide, y - narrow, x + wide, y + narrow)
        else:
            self.cell.m1(x - narrow, y - wide, x + narrow, y + wide)
        self.cell.m2(x - half - L.VIA1_M2, y - half - L.VIA1_M2_END,
                     x + half + L.VIA1_M2, y + half + L.VIA1_M2_END)

    def jumper(self, track, ends):
        """Metal2 on a pin track with a Via1 at each height in `ends`."""
        x = T.pin_x(track)
        for y in ends:
            self.via(x, y, flat=y in LANE.values())
        half = T.PIN_WIDTH / 2
        self.cell.m2(x - half, min(ends) - PAD, x + half, max(ends) + PAD)
        return x

    def stub(self, x_column, x_via, y):
        """Metal1 in a device row from a source or drain column to a Via1."""
        left = min(x_column - WIRE / 2, x_via - 0.105)
        right = max(x_column + WIRE / 2, x_via + 0.105)
        self.cell.m1(left, y - PAD, right, y + PAD)

    def riser(self, device, side, k):
        """Source or drain column extended into the band up to lane k."""
        x = device.left if side == "left" else device.right
        if device.kind == "nmos":
            self.cell.m1(x - WIRE / 2, device.top - 0.05, x + WIRE / 2, LANE[k] + WIRE / 2)
        else:
            self.cell.m1(x - WIRE / 2, LANE[k] - WIRE / 2, x + WIRE / 2, device.y + 0.05)
        return x

    def stripe(self, nmos, pmos):
        """Gate poly across the band from the NMOS gate to the PMOS gate."""
        xn, xp = centre(nmos), centre(pmos)
        half = STRIPE / 2
        self.cell.poly(xn - half, nmos.top + 0.10, xn + half, JOG + 0.08)
        self.cell.poly(xp - half, JOG - 0.08, xp + half, pmos.y - 0.10)
        self.cell.poly(min(xn, xp) - half, JOG - 0.08, max(xn, xp) + half, JOG + 0.08)
        return xn, xp

    def contact(self, x, k):
        self.cell.poly_contact(x, LANE[k], horizontal=True)

    def gate(self, nmos, pmos, k):
        """Stripe with its contact on lane k; returns the contact's x."""
        xn, xp = self.stripe(nmos, pmos)
        x = xn if k <= 3 else xp
        self.contact(x, k)
        return x


def build():
    cell = L.CellLayout("CMOS_FA_X1", CELLS["CMOS_FA_X1"].sites)
    route = Router(cell)

    # ------------------------------------------------------------ devices ---
    # NMOS: VSS MNS1 NS1 MNS2 VSS MNS3 NS1 MNS4 SN MNS7 NS3 MNS6 NS2 MNS5 VSS
    #       MNC4 NC2 MNC5 CON MNC3 NC1 | NC1 MNC1 VSS MNC2 NC1 | CO MN10 VSS MN9 S
    # PMOS: the same order with VDD, PS1 to PS3, PC1, PC2. The PMOS pitch is
    # 0.05 um shorter, so the first chain starts 0.25 um further right and its
    # gates drift from 0.225 um right of their NMOS gates to 0.225 um left.

    nmos = [cell.nmos(T.ACTIV_SIDE, 0.60)]
    pmos = [cell.pmos(0.385, 0.80)]
    for _ in range(9):
        nmos.append(cell.after(nmos[-1], 0.60))
        pmos.append(cell.after(pmos[-1], 0.80))

    # The NC1 gap is 0.44 um of field, the width left over in 28 sites.
    mnc1 = cell.nmos(9.175, 0.60)
    mnc2 = cell.after(mnc1, 0.60)
    mpc1 = cell.pmos(9.20, 0.80)
    mpc2 = cell.after(mpc1, 0.80)

    mn10 = cell.nmos(11.345, 0.80)
    mn9 = cell.after(mn10, 0.80)
    mp10 = cell.pmos(11.37, 1.00)
    mp9 = cell.after(mp10, 1.00)

    # ------------------------------------------------------------- rails ---

    for device, side in ((nmos[0], "left"), (nmos[1], "right"), (nmos[6], "right"),
                         (mnc1, "right"), (mn10, "right")):
        x = device.left if side == "left" else device.right
        cell.rail_to(x - 0.08, x + 0.08, device.y, "VSS")
    for device, side in ((pmos[0], "left"), (pmos[1], "right"), (pmos[6], "right"),
                         (mpc1, "right"), (mp10, "right")):
        x = device.left if side == "left" else device.right
        cell.rail_to(x - 0.08, x + 0.08, device.top, "VDD")

    # --------------------------------------------------------- sum loop ---
    # NS1 and PS1 each appear twice around the VSS and VDD of MNS2, MPS2.

    x1 = route.riser(nmos[0], "right", 1)
    x2 = route.riser(nmos[2], "right", 1)
    route.lane(1, x1 - WIRE / 2, x2 + WIRE / 2)
    x1 = route.riser(pmos[0], "right", 5)
    x2 = route.riser(pmos[2], "right", 5)
    route.lane(5, x1 - WIRE / 2, x2 + WIRE / 2)

    # ------------------------------------------------------------ carry loop ---
    # The carry chain breaks at NC1, so that A can reach MNC1 through a poly
    # contact in the gap, and the two NC1 columns join inside the rows.

    cell.m1(nmos[9].right - WIRE / 2, ROW_N - PAD, mnc1.left + WIRE / 2, ROW_N + PAD)
    cell.m1(pmos[9].right - WIRE / 2, ROW_P - PAD, mpc1.left + WIRE / 2, ROW_P + PAD)
    x1 = route.riser(mnc1, "left", 1)
    x2 = route.riser(mnc2, "right", 1)
    route.lane(1, x1 - WIRE / 2, x2 + WIRE / 2)
    x1 = route.riser(mpc1, "left", 5)
    x2 = route.riser(mpc2, "right", 5)
    route.lane(5, x1 - WIRE / 2, x2 + WIRE / 2)

    # ----------------------------------------------------------------- A ---
    # A runs on lane 2 under the sum loop and steps down to lane 1 once NS1
    # ends. MNS5 and MNC4 share one contact on a poly bridge over their VSS.

    x_first = route.gate(nmos[0], pmos[0], 2)
    x_step = nmos[2].right + WIRE / 2 + 0.18
    route.lane(2, x_first - CONTACT, x_step + WIRE)
    route.jog(x_step, 1, 2)

    route.stripe(nmos[6], pmos[6])
    route.stripe(nmos[7], pmos[7])
    x_bridge = nmos[6].right
    cell.poly(nmos[6].gate[0], LANE[1] - 0.15, nmos[7].gate[1], LANE[1] + 0.15)
    route.contact(x_bridge, 1)

    x_gap = 8.80
    route.contact(x_gap, 1)
    route.stripe(mnc1, mpc1)
    cell.poly(x_gap, LANE[1] - 0.08, centre(mnc1), LANE[1] + 0.08)
    route.lane(1, x_step, x_gap + CONTACT)

    route.via(T.pin_x(8), LANE[1])
    cell.pin("A", 8, LANE[1] - PAD, PIN_HIGH)

    # ----------------------------------------------------------------- B ---

    x_first = route.gate(nmos[1], pmos[1], 3)
    route.gate(nmos[5], pmos[5], 3)
    route.gate(nmos[8], pmos[8], 3)
    x_last = route.gate(mnc2, mpc2, 3)
    route.lane(3, x_first - CONTACT, x_last + CONTACT)
    route.via(T.pin_x(10), LANE[3])
    cell.pin("B", 10, PIN_LOW, PIN_HIGH)

    # ---------------------------------------------------------------- CI ---

    x_first = route.gate(nmos[2], pmos[2], 4)
    route.gate(nmos[4], pmos[4], 4)
    x_last = route.gate(nmos[9], pmos[9], 4)
    route.lane(4, x_first - CONTACT, x_last + CONTACT)
    route.via(T.pin_x(13), LANE[4])
    cell.pin("CI", 13, PIN_LOW, PIN_HIGH)

    # ---------------------------------------------------------------- SN ---
    # SN leaves MNS4 and MPS4 on a jumper and runs on lane 2 to MN9 and MP9.

    x = route.jumper(7, [ROW_N, LANE[2], ROW_P])
    route.stub(nmos[3].right, x, ROW_N)
    route.stub(pmos[3].right, x, ROW_P)
    x_end = route.gate(mn9, mp9, 2)
    route.lane(2, x - PAD, x_end + CONTACT)

    # --------------------------------------------------------------- CON ---
    # CON runs on lane 5 from MPS4's gate to the CON jumper of MNC5 and MPC5,
    # and steps down to lane 4 once CI has ended, before PC1 takes lane 5.

    x_start = route.gate(nmos[3], pmos[3], 5)
    x = route.jumper(16, [ROW_N, LANE[5], ROW_P])
    route.stub(nmos[8].right, x, ROW_N)
    route.stub(pmos[8].right, x, ROW_P)
    x_step = pmos[9].right - WIRE / 2
    route.lane(5, x_start - CONTACT, x_step + WIRE)
    route.jog(x_step, 4, 5)
    x_end = route.gate(mn10, mp10, 4)
    route.lane(4, x_step, x_end + CONTACT)

    # ------------------------------------------------------------ outputs ---

    for name, track, nmos_column, pmos_column in (("CO", 24, mn10.left, mp10.left),
                                                  ("S", 26, mn9.right, mp9.right)):
        x = T.pin_x(track)
        route.via(x, ROW_N_WIDE, flat=False)
        route.via(x, ROW_P, flat=False)
        route.stub(nmos_column, x, ROW_N_WIDE)
        route.stub(pmos_column, x, ROW_P)
        cell.pin(name, track, ROW_N_WIDE - PAD, ROW_P + PAD)

    return cell


if __name__ == "__main__":
    L.main(build, "CMOS_FA_X1", globals().get("out"))
