# ------------------------------------------------------------------------------
# layout.py    CMOS_XOR2_X1 layout recipe
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl.cells import CELLS

T = L.T

# ------------------------------------------------------------------ lanes ---
# Metal1 lanes between the device bands, as (bottom, top). The Y lane drops
# under the inverters, whose 0.60 um NMOS end lower, so that Via1 pads fit
# on the B and BN lanes there.

LANE_Y      = (1.38, 1.54)   # Y, over the stacks
LANE_Y_IN   = (1.18, 1.34)   # Y, under the inverters
LANE_B      = (1.72, 1.88)   # B, then BN
LANE_P1     = (2.10, 2.26)   # P1
LANE_TOP    = (3.56, 3.72)   # Y over the AN and BN pull-up, M1.e to the rail
LANE_HOP    = (3.62, 3.78)   # the same lane over the P1 drains, M1.b to them
HOP_SIDE    = 0.40           # half length of a hop, under 1 um beside the rail
HOP_OVERLAP = 0.16           # M1.a across the step
POLY_TOP    = (3.85, 4.03)   # poly runs over the PMOS end caps
STRAP       = (0.98, 1.20)   # N1 and N2, over the upper half of the VSS drain
MIDDLE      = 0.10           # union of NMOS and PMOS gates, this far off the Activ

# ------------------------------------------------------------------ places ---

LEFT                = T.ACTIV_SIDE   # A and B stack
INVERTERS           = 4.055
RIGHT               = 6.265          # AN and BN stack
PMOS_SHIFT_STACK    = 0.10           # centres the 0.78 um PMOS pitch on the 0.83 um NMOS pitch
PMOS_SHIFT_INVERTER = 0.05
NMOS_PITCH          = 0.45 + L.Device.SHARED
PMOS_PITCH          = 0.40 + L.Device.SHARED


def via_across(cell, x, y):
    """Via1 whose Metal1 end enclosure runs along a horizontal lane."""
    half = L.VIA1 / 2
    cell.shape("Via1", x - half, y - half, x + half, y + half)
    cell.m1(x - half - L.VIA1_M1_END, y - half - L.VIA1_M1, x + half + L.VIA1_M1_END, y + half + L.VIA1_M1)
    cell.m2(x - half - L.VIA1_M2, y - half - L.VIA1_M2_END, x + half + L.VIA1_M2, y + half + L.VIA1_M2_END)


def lane(cell, x1, x2, band):
    cell.m1(x1, band[0], x2, band[1])


def column(device, side):
    return device.left if side == "left" else device.right


def row(cell, kind, x, w, count, pitch):
    make = cell.nmos if kind == "nmos" else lambda x, w: cell.pmos(x, w, bottom=True)
    return [make(round(x + k * pitch, 3), w) for k in range(count)]


def stripe(cell, nmos, pmos):
    """Gate stripe from the NMOS to the PMOS gate, across their pitch offset."""
    x1 = min(nmos.gate[0], pmos.gate[0])
    x2 = max(nmos.gate[1], pmos.gate[1])
    cell.poly(x1, nmos.top + MIDDLE, x2, pmos.y - MIDDLE)
    return (x1, x2)


def jumper(cell, track, landings):
    """Metal2 jumper on a pin track, with Via1 at each (column x, y) landing."""
    x = T.pin_x(track)
    for column_x, y in landings:
        cell.via1(x, y)
        cell.m1(min(x - 0.105, column_x - 0.08), y - 0.145, max(x + 0.105, column_x + 0.08), y + 0.145)
    ys = [y for _, y in landings]
    cell.m2(x - 0.10, min(ys) - 0.145, x + 0.10, max(ys) + 0.145)
    return x


def build():
    cell = L.CellLayout("CMOS_XOR2_X1", CELLS["CMOS_XOR2_X1"].sites)

    # ------------------------------------------------------------ devices ---
    # NMOS: Y | A | N1 | B | VSS | B | N1 | A | Y    AN | A | VSS | B | BN    Y | AN | N2 | BN | VSS | BN | N2 | AN | Y
    # PMOS: P1 | A | VDD | B | P1 | B | VDD | A | P1  AN | A | VDD | B | BN    Y | AN | P1 | BN | Y | BN | P1 | AN | Y

    left_n = row(cell, "nmos", LEFT, 0.80, 4, NMOS_PITCH)
    left_p = row(cell, "pmos", LEFT + PMOS_SHIFT_STACK, 1.00, 4, PMOS_PITCH)
    inv_n = row(cell, "nmos", INVERTERS, 0.60, 2, NMOS_PITCH)
    inv_p = row(cell, "pmos", INVERTERS + PMOS_SHIFT_INVERTER, 0.80, 2, PMOS_PITCH)
    right_n = row(cell, "nmos", RIGHT, 0.80, 4, NMOS_PITCH)
    right_p = row(cell, "pmos", RIGHT + PMOS_SHIFT_STACK, 1.00, 4, PMOS_PITCH)

    n = [column(left_n[0], "left")] + [column(d, "right") for d in left_n]
    p = [column(left_p[0], "left")] + [column(d, "right") for d in left_p]
    m = [column(right_n[0], "left")] + [column(d, "right") for d in right_n]
    q = [column(right_p[0], "left")] + [column(d, "right") for d in right_p]
    out1_n, vss_inv, out2_n = inv_n[0].left, inv_n[0].right, inv_n[1].right
    out1_p, vdd_inv, out2_p = inv_p[0].left, inv_p[0].right, inv_p[1].right

    stack_top = left_n[0].top
    stack_bottom = left_p[0].y
    pmos_top = left_p[0].top
    inverter_top = inv_p[0].top

    # ------------------------------------------------------------- rails ---

    for x in (n[2], vss_inv, m[2]):
        cell.rail_to(x - 0.08, x + 0.08, T.NMOS_BOTTOM, "VSS")
    for x in (p[1], p[3]):
        cell.rail_to(x - 0.08, x + 0.08, pmos_top, "VDD")
    cell.rail_to(vdd_inv - 0.08, vdd_inv + 0.08, inverter_top, "VDD")

    # ------------------------------------------------------- N1 and N2 ---
    # The middle node of each pull-down stack is strapped across the VSS
    # drain between its fingers, inside the NMOS band. That drain keeps only
    # its lower contact, which leaves room for the strap above it.

    for x in (n[2], m[2]):
        for layer in ("Cont", "Metal1"):
            cell.cut(layer, x - 0.20, STRAP[0] - 0.18, x + 0.20, stack_top)
    for first, last in ((n[1], n[3]), (m[1], m[3])):
        cell.m1(first - 0.08, STRAP[0], last + 0.08, STRAP[1])

    # ---------------------------------------------------------------- Y ---

    cell.m1(n[0] - 0.08, stack_top, n[0] + 0.08, LANE_Y[1])
    cell.m1(n[4] - 0.08, LANE_Y_IN[0], n[4] + 0.08, LANE_Y[1])
    cell.m1(m[0] - 0.08, LANE_Y_IN[0], m[0] + 0.08, LANE_Y[1])
    lane(cell, n[0] - 0.08, n[4] + 0.08, LANE_Y)
    lane(cell, n[4] - 0.08, m[0] + 0.08, LANE_Y_IN)
    lane(cell, m[0] - 0.08, m[4] + 0.08, LANE_Y)

    # m4 is Y on both rows and joins the lane to the strap over the pull-up
    cell.m1(min(m[4], q[4]) - 0.08, stack_top, max(m[4], q[4]) + 0.08, stack_bottom)

    # The strap runs 0.26 um under the VDD rail for M1.e and steps up only
    # over the P1 drains for M1.b, in stretches shorter than 1 um.
    for x in (q[0], q[2], q[4]):
        cell.m1(x - 0.08, pmos_top, x + 0.08, LANE_TOP[1])
    low = HOP_SIDE - HOP_OVERLAP
    edges = [q[0] - 0.08, q[1] - low, q[1] + low, q[3] - low, q[3] + low, q[4] + 0.08]
    for k in range(0, len(edges), 2):
        lane(cell, edges[k], edges[k + 1], LANE_TOP)
    for x in (q[1], q[3]):
        lane(cell, x - HOP_SIDE, x + HOP_SIDE, LANE_HOP)

    # --------------------------------------------------------------- P1 ---

    for x in (p[0], p[2], p[4], q[1], q[3]):
        cell.m1(x - 0.08, LANE_P1[0], x + 0.08, stack_bottom)
    lane(cell, p[0] - 0.08, q[3] + 0.08, LANE_P1)

    # ------------------------------------------------------- gate stripes ---

    g = [stripe(cell, a, b) for a, b in zip(left_n, left_p)]
    i = [stripe(cell, a, b) for a, b in zip(inv_n, inv_p)]
    h = [stripe(cell, a, b) for a, b in zip(right_n, right_p)]
    y_bridge = (LANE_B[0] - 0.07, LANE_B[1] + 0.07)

    # ---------------------------------------------------------------- A ---
    # A joins its two stack gates over the PMOS and reaches the inverter in
    # poly under the lanes.

    for device in (left_p[0], left_p[3]):
        cell.poly(device.gate[0], pmos_top, device.gate[1], POLY_TOP[1])
    cell.poly(left_p[0].gate[0], POLY_TOP[0], left_p[3].gate[1], POLY_TOP[1])
    cell.poly(g[3][1], 1.95, i[0][0], 2.15)

    x_a = T.pin_x(6)
    contact_a = sum(left_p[3].gate) / 2
    cell.poly_contact(contact_a, 3.70, horizontal=True)
    cell.m1(x_a - 0.105, 3.355, x_a + 0.105, 3.78)
    cell.via1(x_a, 3.50)
    cell.pin("A", 6, 2.37, 3.645)

    # ---------------------------------------------------------------- B ---

    cell.poly(g[1][1], y_bridge[0], g[2][0], y_bridge[1])
    cell.poly_contact(n[2], sum(LANE_B) / 2, horizontal=True)
    x_i2 = sum(inv_n[1].gate) / 2
    cell.poly_contact(x_i2, sum(LANE_B) / 2, horizontal=True)
    lane(cell, n[2] - 0.13, x_i2 + 0.13, LANE_B)

    x_b = T.pin_x(9)
    via_across(cell, x_b, sum(LANE_B) / 2)
    cell.pin("B", 9, 1.535, 2.665)

    # --------------------------------------------------------------- AN ---
    # AN is taken from the top of its PMOS drain and runs in poly over the
    # end caps to the outer gates of the right stack.

    jumper(cell, 8, [(out1_n, 0.70), (out1_p, 2.84)])
    x_an = 3.95
    cell.poly_contact(x_an, 3.70, horizontal=True)
    cell.m1(x_an - 0.13, 3.62, out1_p + 0.08, 3.78)
    cell.m1(out1_p - 0.08, inverter_top, out1_p + 0.08, 3.78)
    cell.poly(x_an - 0.15, 3.55, x_an + 0.15, POLY_TOP[1])
    cell.poly(x_an - 0.15, POLY_TOP[0], right_p[3].gate[1], POLY_TOP[1])
    for device in (right_p[0], right_p[3]):
        cell.poly(device.gate[0], pmos_top, device.gate[1], POLY_TOP[1])

    # --------------------------------------------------------------- BN ---

    x_bn = jumper(cell, 12, [(out2_n, 0.70), (out2_p, 2.84)])
    via_across(cell, x_bn, sum(LANE_B) / 2)
    cell.poly(h[1][1], y_bridge[0], h[2][0], y_bridge[1])
    cell.poly_contact(m[2], sum(LANE_B) / 2, horizontal=True)
    lane(cell, x_bn - 0.145, m[2] + 0.13, LANE_B)

    # --------------------------------------------------------------- pins ---

    # The pad fills the notch to the Y drain column beside it.
    via_across(cell, T.pin_x(19), sum(LANE_Y) / 2)
    cell.m1(T.pin_x(19), sum(LANE_Y) / 2 - 0.105, m[4], sum(LANE_Y) / 2 + 0.105)
    cell.pin("Y", 19, 1.30, 2.665)

    return cell


if __name__ == "__main__":
    L.main(build, "CMOS_XOR2_X1", globals().get("out"))
