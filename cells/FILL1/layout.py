# ------------------------------------------------------------------------------
# layout.py    FILL1 one-site filler
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from spl import layout as L
from spl.cells import CELLS


def build():
    return L.CellLayout("FILL1", CELLS["FILL1"].sites)


if __name__ == "__main__":
    L.main(build, "FILL1", globals().get("out"))
