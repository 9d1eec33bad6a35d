# ------------------------------------------------------------------------------
# cut_nmos.py    One kit NMOS, whole and with a contact cut
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L

# upper contact of the source column
CUT = (0.185, 0.80, 0.385, 1.20)


def build(name, cuts):
    cell = L.CellLayout(name, 4)
    cell.nmos(L.T.ACTIV_SIDE, 0.80)
    for corners in cuts:
        cell.cut("Cont", *corners)
    return cell


if __name__ == "__main__":
    for name, cuts in (("WHOLE", []), ("CUT", [CUT])):
        cell = build(name, cuts)
        cell.finish()
        cell.write(os.path.join(out, f"{name}.gds"))
