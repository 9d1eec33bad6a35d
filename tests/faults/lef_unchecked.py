# ------------------------------------------------------------------------------
# lef_unchecked.py    Cell LEF of a fault copy, template check skipped
# ------------------------------------------------------------------------------

# The pin_off_track fault builds its LEF with this, because spl/lef.py stops
# at an off-track pin before it writes any LEF, and the fault is meant for
# make check-pins. The LEF writer is the product's own, only check() is left
# out, and the file says so in its first line.

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from spl import lef
from spl import template as T
from spl.cells import CELLS

NOTE = "# Written by tests/faults/lef_unchecked.py for a fault copy, without the template check.\n"


def main():
    build = os.path.join(ROOT, "build")
    try:
        abstracts = [lef.Abstract(os.path.join(build, "gds", f"{name}.gds"), name) for name in CELLS]
        text = lef.library(abstracts)
    except lef.TemplateError as error:
        print(f"lef_unchecked: {error}", file=sys.stderr)
        return 1

    folder = os.path.join(build, "lef")
    os.makedirs(folder, exist_ok=True)
    for name, body in ((f"{T.LIBRARY}.lef", text), (f"{T.LIBRARY}_site.lef", lef.site())):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(NOTE + body)
    print(f"lef_unchecked: {len(abstracts)} cells written to {folder} without the template check")
    return 0


if __name__ == "__main__":
    sys.exit(main())
