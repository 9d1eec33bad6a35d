# ------------------------------------------------------------------------------
# layout.py    FA_X1 layout recipe
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl import rules as R
from spl.cells import CELLS

T = L.T

# ----------------------------------------------------------------- lanes ---
# Horizontal Metal1 lanes between the device rows. At a pitch of 0.37 um a
# Via1 pad fits on any lane next to a used one. Lane 6 lies under the keepers
# only, where the PMOS row leaves room.

LANE       = {1: 1.26, 2: 1.63, 3: 2.00, 4: 2.37, 5: 2.74, 6: 3.12}
WIRE       = 0.16
PAD        = 0.145    # half length of a Via1 pad, Metal1 and Metal2

ROW_N      = 0.70     # Via1 on a 0.60 um NMOS column
ROW_N_WIDE = 0.80     # Via1 on a 0.80 um NMOS column, between its contacts
ROW_P      = 3.40
ROW_KEEPER = 3.65
PIN_LOW    = 1.485    # input pins, three Metal3 tracks each
PIN_HIGH   = 2.665


def centre(device):
    return (device.gate[0] + device.gate[1]) / 2


class Router:
    def __init__(self, cell):
        self.cell = cell

    def lane(self, k, x1, x2):
        y = LANE[k]
        self.cell.m1(x1, y - WIRE / 2, x2, y + WIRE / 2)

    def column(self, x, y1, y2):
        self.cell.m1(x - WIRE / 2, y1, x + WIRE / 2, y2)

    def via(self, x, y, flat=True):
        """Via1 with its Metal1 pad long in x (flat) or in y."""
        half = L.VIA1 / 2
        self.cell.shape("Via1", x - half, y - half, x + half, y + half)
        wide, narrow = half + L.VIA1_M1_END, half + L.VIA1_M1
        if flat:
            self.cell.m1(x - wide, y - narrow, x + wide, y + narrow)
        else:
            self.cell.m1(x - narrow, y - wide, x + narrow, y + wide)
        self.cell.m2(x - half - L.VIA1_M2, y - half - L.VIA1_M2_END,
                     x + half + L.VIA1_M2, y + half + L.VIA1_M2_END)

    def jumper(self, track, ends, flat=()):
        """Metal2 on a pin track with a Via1 at each height in `ends`."""
        x = T.pin_x(track)
        for y in ends:
            self.via(x, y, flat=y in flat)
        half = T.PIN_WIDTH / 2
        self.cell.m2(x - half, min(ends) - PAD, x + half, max(ends) + PAD)
        return x

    def stub(self, x_column, x_via, y):
        """Metal1 in a device row from a source or drain column to a Via1 pad."""
        left = min(x_column - WIRE / 2, x_via - 0.105)
        right = max(x_column + WIRE / 2, x_via + 0.105)
        self.cell.m1(left, y - PAD, right, y + PAD)

    def contact(self, x, k):
        self.cell.poly_contact(x, LANE[k], horizontal=True)

    def stripe(self, nmos, pmos):
        """Gate poly of an inverter across the band, over both gates."""
        x1 = min(nmos.gate[0], pmos.gate[0])
        x2 = max(nmos.gate[1], pmos.gate[1])
        self.cell.poly(x1, nmos.top + 0.10, x2, pmos.y - 0.10)
        return round((x1 + x2) / 2 / T.GRID) * T.GRID

    def rise(self, nmos, k):
        """Gate poly of a pass NMOS up to a contact on lane k."""
        self.cell.poly(nmos.gate[0], nmos.top, nmos.gate[1], LANE[k])
        self.contact(centre(nmos), k)
        return centre(nmos)

    def drop(self, keeper, x, k=6):
        """Gate poly of a keeper down to a contact on lane k."""
        self.cell.poly(x - 0.15, LANE[k], x + 0.15, keeper.y)
        self.contact(x, k)


def build():
    cell = L.CellLayout("FA_X1", CELLS["FA_X1"].sites)
    route = Router(cell)

    # ------------------------------------------------------------ devices ---
    # NMOS: VSS MN5 P | BN MN3 VSS MN1 AN | BN MNX2 XN MNX1 BB MN4 VSS MN6 PN |
    #       CN MN7 VSS | P MNS1 SN MNS2 PN | CN MNC1 CON MNC2 AN | CO MN10 VSS MN9 S
    # PMOS: VDD MP5 P | BN MP3 VDD MP1 AN | VDD MPK1 XN  BB MP4 VDD MP6 PN |
    #       CN MP7 VDD | SN MPK2 VDD MPK3 CON | CO MP10 VDD MP9 S

    mn5 = cell.nmos(0.135, 0.80)
    mn3 = cell.nmos(1.475, 0.60)
    mn1 = cell.after(mn3, 0.60)
    mnx2 = cell.nmos(3.70, 0.60)
    mnx1 = cell.after(mnx2, 0.60)
    mn4 = cell.after(mnx1, 0.60)
    mn6 = cell.after(mn4, 0.60)
    mn7 = cell.nmos(7.58, 0.60)
    mns1 = cell.nmos(8.92, 0.60)
    mns2 = cell.after(mns1, 0.60)
    mnc1 = cell.nmos(11.09, 0.60)
    mnc2 = cell.after(mnc1, 0.60)
    mn10 = cell.nmos(13.26, 0.80)
    mn9 = cell.after(mn10, 0.80)

    mp5 = cell.pmos(0.135, 1.00)
    mp3 = cell.pmos(1.525, 0.80)
    mp1 = cell.after(mp3, 0.80)
    mpk1 = cell.pmos(3.595, R.KEEPER_W, l=1.00)
    mp4 = cell.pmos(5.485, 0.80)
    mp6 = cell.after(mp4, 0.80)
    mp7 = cell.pmos(7.58, 0.80)
    mpk2 = cell.pmos(9.84, R.KEEPER_W, l=1.00)
    mpk3 = cell.after(mpk2, R.KEEPER_W, l=1.00)
    mp10 = cell.pmos(13.31, 1.00)
    mp9 = cell.after(mp10, 1.00)

    # ------------------------------------------------------------- rails ---

    for x, device in ((mn5.left, mn5), (mn3.right, mn3), (mn4.right, mn4),
                      (mn7.right, mn7), (mn10.right, mn10)):
        cell.rail_to(x - 0.08, x + 0.08, device.y, "VSS")
    for x, device in ((mp5.left, mp5), (mp3.right, mp3), (mpk1.left, mpk1), (mp4.right, mp4),
                      (mp7.right, mp7), (mpk2.right, mpk2), (mp10.right, mp10)):
        cell.rail_to(x - 0.08, x + 0.08, device.top, "VDD")

    # ------------------------------------------------------ inverter gates ---

    s_xn = route.stripe(mn5, mp5)
    s_b = route.stripe(mn3, mp3)
    s_a = route.stripe(mn1, mp1)
    s_bn = route.stripe(mn4, mp4)
    s_p = route.stripe(mn6, mp6)
    s_ci = route.stripe(mn7, mp7)
    s_con = route.stripe(mn10, mp10)
    s_sn = route.stripe(mn9, mp9)

    # ---------------------------------------------------------------- XN ---

    route.contact(s_xn, 3)
    x = route.jumper(9, [ROW_N, LANE[3], ROW_KEEPER], flat=[LANE[3]])
    route.stub(mnx2.right, x, ROW_N)
    route.stub(mpk1.right, x, ROW_KEEPER)
    route.lane(3, s_xn - 0.13, x + PAD)

    # ----------------------------------------------------------------- P ---
    # Lane 1 runs from MN5's drain past the sum's P source to the carry pass
    # gate. MPK1 takes P from lane 6 under the keeper.

    x = route.jumper(2, [ROW_N_WIDE, LANE[1], ROW_P], flat=[LANE[1]])
    route.stub(mn5.right, x, ROW_N_WIDE)
    route.stub(mp5.right, x, ROW_P)

    # The pad on lane 1 overlaps the top of MN5's wide drain column; the fill
    # closes the notch between them.
    cell.m1(mn5.right - WIRE / 2, ROW_N_WIDE - PAD, x + PAD, LANE[1] + 0.105)

    route.contact(s_p, 1)
    route.column(mns1.left, mns1.top, LANE[1])
    x_c1 = route.rise(mnc1, 1)
    x_k1 = route.jumper(10, [LANE[1], LANE[6]], flat=[LANE[1], LANE[6]])
    route.drop(mpk1, mpk1.gate[1] - 0.15)
    route.lane(6, mpk1.gate[1] - 0.28, x_k1 + PAD)
    route.lane(1, x - PAD, x_c1 + 0.13)

    # ----------------------------------------------------------------- B ---

    route.contact(s_b, 2)
    route.via(T.pin_x(4), LANE[2])
    route.lane(2, s_b - 0.24, T.pin_x(4) + 0.34)
    cell.pin("B", 4, PIN_LOW, PIN_HIGH)

    # ----------------------------------------------------------------- A ---

    route.contact(s_a, 2)
    x_a = route.rise(mnx1, 2)
    route.via(T.pin_x(7), LANE[2])
    route.lane(2, s_a - 0.13, x_a + 0.13)
    cell.pin("A", 7, PIN_LOW, PIN_HIGH)

    # ---------------------------------------------------------------- AN ---

    x = route.jumper(6, [ROW_N, LANE[5]], flat=[LANE[5]])
    route.stub(mn1.right, x, ROW_N)
    route.column(mp1.right, LANE[5] - WIRE / 2, mp1.y)
    route.rise(mnx2, 5)
    x_end = route.jumper(26, [ROW_N, LANE[5]], flat=[LANE[5]])
    route.stub(mnc2.right, x_end, ROW_N)
    route.lane(5, x - PAD, x_end + PAD)

    # ---------------------------------------------------------------- BN ---

    x = route.jumper(3, [ROW_N, LANE[4], ROW_P], flat=[LANE[4]])
    route.stub(mn3.left, x, ROW_N)
    route.stub(mp3.left, x, ROW_P)
    x_chain = route.jumper(8, [ROW_N, LANE[4]], flat=[LANE[4]])
    route.stub(mnx2.left, x_chain, ROW_N)
    route.contact(s_bn, 4)
    route.lane(4, x - PAD, s_bn + 0.13)

    # ---------------------------------------------------------------- BB ---

    x = route.jumper(11, [ROW_N, ROW_P])
    route.stub(mnx1.right, x, ROW_N)
    route.stub(mp4.left, x, ROW_P)

    # ---------------------------------------------------------------- PN ---
    # Lane 2 takes PN to the carry pass gate; the sum's PN source joins it
    # through a jumper, because lane 1 carries P above that drain.

    x = route.jumper(14, [ROW_N, LANE[2], ROW_P], flat=[LANE[2]])
    route.stub(mn6.right, x, ROW_N)
    route.stub(mp6.right, x, ROW_P)
    x_source = route.jumper(22, [ROW_N, LANE[2]], flat=[LANE[2]])
    route.stub(mns2.right, x_source, ROW_N)
    x_c2 = route.rise(mnc2, 2)
    route.lane(2, x - PAD, x_c2 + 0.13)

    # ---------------------------------------------------------------- CN ---

    x = route.jumper(16, [ROW_N, LANE[3], ROW_P], flat=[LANE[3]])
    route.stub(mn7.left, x, ROW_N)
    route.stub(mp7.left, x, ROW_P)
    route.rise(mns2, 3)
    x_source = route.jumper(23, [ROW_N, LANE[3]], flat=[LANE[3]])
    route.stub(mnc1.left, x_source, ROW_N)
    route.lane(3, x - PAD, x_source + PAD)

    # ---------------------------------------------------------------- CI ---

    route.contact(s_ci, 4)
    route.via(T.pin_x(17), LANE[4])
    x_s1 = route.rise(mns1, 4)
    route.lane(4, s_ci - 0.13, x_s1 + 0.13)
    cell.pin("CI", 17, PIN_LOW, PIN_HIGH)

    # ---------------------------------------------------------------- SN ---

    x = route.jumper(21, [ROW_N, LANE[4], ROW_KEEPER], flat=[LANE[4]])
    route.stub(mns1.right, x, ROW_N)
    route.stub(mpk2.left, x, ROW_KEEPER)
    route.contact(s_sn, 4)
    route.lane(4, x - PAD, s_sn + 0.13)

    # ----------------------------------------------------------------- S ---
    # The output pin joins the two drains, and lane 3 returns S to MPK2
    # through a jumper past the end of CN.

    x_pin = T.pin_x(30)
    route.via(x_pin, ROW_N_WIDE, flat=False)
    route.via(x_pin, LANE[3])
    route.via(x_pin, ROW_P, flat=False)
    route.stub(mn9.right, x_pin, ROW_N_WIDE)
    route.stub(mp9.right, x_pin, ROW_P)
    cell.pin("S", 30, ROW_N_WIDE - PAD, ROW_P + PAD)
    x = route.jumper(24, [LANE[3], LANE[6]], flat=[LANE[3], LANE[6]])
    route.lane(3, x - PAD, x_pin + PAD)
    x_k2 = mpk2.gate[1] - 0.25
    route.drop(mpk2, x_k2)
    route.lane(6, x_k2 - 0.13, x + PAD)

    # --------------------------------------------------------------- CON ---
    # MNC1 and MNC2 share their CON diffusion. The node climbs to lane 1,
    # reaches MPK3 through a jumper and steps up to lane 2 for MN10 and MP10.

    x_con = mnc1.right
    route.column(x_con, mnc1.top, LANE[1])
    x = route.jumper(25, [LANE[1], ROW_KEEPER], flat=[LANE[1]])
    route.stub(mpk3.right, x, ROW_KEEPER)
    cell.m1(x_con - WIRE / 2, LANE[1] - 0.105, x + PAD, LANE[1] + WIRE / 2)
    x_step = 12.92
    route.lane(1, x_con - WIRE / 2, x_step + WIRE / 2)
    route.column(x_step, LANE[1], LANE[2])
    route.contact(s_con, 2)
    route.lane(2, x_step - WIRE / 2, s_con + 0.13)

    # ---------------------------------------------------------------- CO ---
    # The output pin joins the two drains, and lane 6 takes CO from MP10's
    # drain to MPK3.

    x_pin = T.pin_x(28)
    route.via(x_pin, ROW_N_WIDE, flat=False)
    route.via(x_pin, ROW_P, flat=False)
    route.stub(mn10.left, x_pin, ROW_N_WIDE)
    route.stub(mp10.left, x_pin, ROW_P)
    cell.pin("CO", 28, ROW_N_WIDE - PAD, ROW_P + PAD)
    x_k3 = 12.30
    route.drop(mpk3, x_k3)
    route.lane(6, x_k3 - 0.13, mp10.left + WIRE / 2)

    return cell


if __name__ == "__main__":
    L.main(build, "FA_X1", globals().get("out"))
