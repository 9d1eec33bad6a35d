# ------------------------------------------------------------------------------
# gds.py    Routed DEF and cell layouts merged into GDS
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)

# KLayout's macro_resolution_mode 2 takes every macro from macro_layouts and
# leaves a ghost cell where none is given, which is caught below.
FROM_LAYOUTS = 2


def fail(message):
    print(f"gds.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def macros(lef_files):
    names = []
    for path in lef_files:
        names += MACRO.findall(Path(path).read_text())
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gds.py",
                                     description="Routed DEF and cell GDS merged into one GDS")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", action="append", required=True,
                        help="technology LEF first, then site and cell LEF")
    parser.add_argument("--map", required=True, help="kit layer map")
    parser.add_argument("--gds", required=True,
                        help="cell layout pattern with {cell}, such as build/gds/{cell}.gds")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    for path in [arguments.def_file, arguments.map, *arguments.lef]:
        if not Path(path).is_file():
            fail(f"missing file {path}")

    # cell layouts
    cells = macros(arguments.lef[1:])
    if not cells:
        fail("no MACRO in the cell LEF")
    layouts = []
    for cell in cells:
        path = Path(arguments.gds.format(cell=cell))
        if not path.is_file():
            fail(f"missing layout {path} of cell {cell}")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(cell):
            fail(f"{path} has no cell {cell}")
        layouts.append(layout)

    # DEF with the kit's layer map
    options = db.LoadLayoutOptions()
    lefdef = options.lefdef_config
    lefdef.lef_files = [str(Path(path).resolve()) for path in arguments.lef]
    lefdef.read_lef_with_def = False
    lefdef.map_file = str(Path(arguments.map).resolve())
    lefdef.macro_layouts = layouts
    lefdef.macro_resolution_mode = FROM_LAYOUTS
    lefdef.produce_cell_outlines = False

    layout = db.Layout()
    layout.read(arguments.def_file, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"expected one top cell, found {[top.name for top in tops]}")
    top = tops[0]

    # every placed macro must carry its drawn layout
    counts = Counter()
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name in cells:
            if cell.is_ghost_cell() or cell.bbox().empty():
                fail(f"cell {cell.name} has no layout in the merged GDS")
            counts[cell.name] += 1
    if not counts:
        fail("the DEF places no cell of the LEF")

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))

    placed = ", ".join(f"{name} {count}" for name, count in sorted(counts.items()))
    print(f"gds.py: {top.name} written to {output}: {placed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
