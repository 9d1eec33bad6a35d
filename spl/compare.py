# ------------------------------------------------------------------------------
# compare.py    Logic style comparison of the full adder and XOR
# ------------------------------------------------------------------------------

import argparse
import bisect
import sys
from pathlib import Path

from spl.liberty import LibertyError, read_liberty, table_index, table_values
from spl.ngspice import PDK_ROOT
from spl.values import ValuesError, read_values

ROOT     = Path(__file__).resolve().parents[1]
LIBERTY  = ROOT / "lib" / "spl13hv_typ_3p30V_25C.lib"
KIT_LIB  = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELL = "sg13g2_xor2_1"
KIT_MUX  = "sg13g2_mux2_1"
VALUES   = ROOT / "build" / "signoff" / "spl13hv" / "spec" / "values.csv"

PAIRS    = [("FA_X1", "CMOS_FA_X1"), ("XOR2_X1", "CMOS_XOR2_X1")]
SLEW_NS  = 0.2
LOAD_FF  = 10.0
FANOUT   = 4
BENCHES  = ("power_driven", "power")   # longest first

# ratios of section 4 of the SPL paper, SPL full adder over the standard cell
PAPER    = {"area": 276.04 / 405.72, "power": 0.5}

CAP_SCALE = {"ff": 1.0, "pf": 1000.0}


class CompareError(Exception):
    pass


# ---------------------------------------------------------------- tables ---

def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), inside its index ranges only."""
    for index, value, name in ((index_1, x, "slew"), (index_2, y, "load")):
        if not index[0] <= value <= index[-1]:
            raise CompareError(f"{name} {value:g} lies outside the table's {index[0]:g} to {index[-1]:g}")

    def bracket(index, value):
        upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        lower = upper - 1
        return lower, upper, (value - index[lower]) / (index[upper] - index[lower])

    row, row_next, row_share = bracket(index_1, x)
    column, column_next, column_share = bracket(index_2, y)
    top = values[row][column] + (values[row][column_next] - values[row][column]) * column_share
    bottom = values[row_next][column] + (values[row_next][column_next] - values[row_next][column]) * column_share
    return top + (bottom - top) * row_share


def cap_scale(library):
    unit = library.complex.get("capacitive_load_unit")
    if not unit or unit[0][1].lower() not in CAP_SCALE or float(unit[0][0]) != 1:
        raise CompareError(f"capacitive_load_unit {unit} is not 1 ff or 1 pf")
    return CAP_SCALE[unit[0][1].lower()]


def worst_delay(library, cell_name, slew_ns=SLEW_NS, load_ff=LOAD_FF):
    """Slowest delay of a cell over its outputs, arcs, whens and edges, in ns."""
    cell = library.one("cell", cell_name)
    scale = cap_scale(library)
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            for kind in ("cell_rise", "cell_fall"):
                table = timing.one(kind)
                value = interpolate(table_index(library, table, "index_1"), table_index(library, table, "index_2"),
                                    table_values(table), slew_ns, load_ff / scale)
                found.append((value, f"{timing.attributes['related_pin']} to {pin.names[0]} "
                                     f"{timing.attributes.get('when', '')} {kind}".replace("  ", " ")))
    if not found:
        raise CompareError(f"{cell_name} has no timing arc")
    return max(found)


def input_capacitance(library, cell_name):
    """Largest input pin capacitance of a cell, in fF."""
    cell = library.one("cell", cell_name)
    scale = cap_scale(library)
    values = [float(pin.attributes["capacitance"]) * scale for pin in cell.find("pin")
              if pin.attributes.get("direction") == "input"]
    if not values:
        raise CompareError(f"{cell_name} has no input pin")
    return max(values)


def pin_capacitance(library, cell_name, pin_name):
    """Capacitance of one input pin, in fF."""
    pin = library.one("cell", cell_name).one("pin", pin_name)
    try:
        return float(pin.attributes["capacitance"]) * cap_scale(library)
    except (KeyError, ValueError):
        raise CompareError(f"{cell_name}/{pin_name} has no capacitance") from None


def slowest_arc(library, cell_name, related, slew_ns, load_ff):
    """Slowest delay and slowest output transition of the arcs from `related`, in ns.

    Each is the greatest over the cell's arcs from those pins, their whens
    and both edges, taken apart, so the pair may come from different arcs.
    """
    cell = library.one("cell", cell_name)
    scale = cap_scale(library)
    delays, transitions = [], []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            if timing.attributes.get("related_pin", "").strip('"') not in related:
                continue
            for kinds, found in ((("cell_rise", "cell_fall"), delays),
                                 (("rise_transition", "fall_transition"), transitions)):
                for kind in kinds:
                    tables = timing.find(kind)
                    if len(tables) != 1:
                        raise CompareError(f"{cell_name}: an arc from "
                                           f"{timing.attributes.get('related_pin')} has {len(tables)} {kind}")
                    table = tables[0]
                    found.append(interpolate(table_index(library, table, "index_1"),
                                             table_index(library, table, "index_2"),
                                             table_values(table), slew_ns, load_ff / scale))
    if not delays:
        raise CompareError(f"{cell_name} has no arc from {', '.join(related)}")
    return max(delays), max(transitions)


def context_adder(library, xor=KIT_CELL, mux=KIT_MUX, slew_ns=SLEW_NS, load_ff=LOAD_FF):
    """The kit's context full adder: P = A ^ B, S = P ^ CI, CO = P ? CI : A.

    Two XOR cells and a multiplexer with P on its select, A on A0 and CI on
    A1, as the plan's design review (finding 5) sets. A path through P is
    the slowest arc of the first XOR, loaded by the second XOR's A and the
    multiplexer's S, plus the slowest arc of the second stage at the first
    stage's slowest transition. The edges are not matched, so the sum is an
    upper bound.
    """
    p_load = pin_capacitance(library, xor, "A") + pin_capacitance(library, mux, "S")
    first, transition = slowest_arc(library, xor, ("A", "B"), slew_ns, p_load)
    paths = [
        (first + slowest_arc(library, xor, ("A",), transition, load_ff)[0], "A or B to P to S"),
        (first + slowest_arc(library, mux, ("S",), transition, load_ff)[0], "A or B to P to CO"),
        (slowest_arc(library, xor, ("B",), slew_ns, load_ff)[0], "CI to S"),
        (slowest_arc(library, mux, ("A1",), slew_ns, load_ff)[0], "CI to CO"),
        (slowest_arc(library, mux, ("A0",), slew_ns, load_ff)[0], "A to CO"),
    ]
    delay, arc = max(paths)
    inputs = {"A": pin_capacitance(library, xor, "A") + pin_capacitance(library, mux, "A0"),
              "B": pin_capacitance(library, xor, "B"),
              "CI": pin_capacitance(library, xor, "B") + pin_capacitance(library, mux, "A1")}
    area = 2 * float(library.one("cell", xor).attributes["area"]) \
        + float(library.one("cell", mux).attributes["area"])
    return {"area": area, "capacitance": max(inputs.values()), "delay": delay, "arc": arc}


def cell_figures(library, cell_name):
    delay, arc = worst_delay(library, cell_name)
    return {"area": float(library.one("cell", cell_name).attributes["area"]),
            "capacitance": input_capacitance(library, cell_name), "delay": delay, "arc": arc}


# ----------------------------------------------------------------- power ---

def powers(path=VALUES, bench="power"):
    """Power figures of one power bench from sign-off's values table, in uW.

    Each power row must stand once, at its one corner. The rows of the
    driven bench begin with the ideal bench's prefix too, so the longest
    matching bench name decides.
    """
    try:
        table = read_values(path)
    except ValuesError as error:
        raise CompareError(str(error)) from None
    found = {}
    for (row, _, _), value in table.items():
        owner = next((name for name in BENCHES if row.startswith(f"{name}_")), None)
        if owner != bench:
            continue
        key = row[len(bench) + 1:]
        if key in found:
            raise CompareError(f"{path}: {row} appears twice")
        found[key] = value
    if not found:
        raise CompareError(f"{path} holds no {bench} figure")
    return found


# ----------------------------------------------------------------- table ---

def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        return read_liberty(path.read_text())
    except LibertyError as error:
        raise CompareError(f"{path}: {error}") from None


def table(liberty=LIBERTY, kit=KIT_LIB, values=VALUES):
    library, kit_library = read(liberty), read(kit)
    power = {bench: powers(values, bench) for bench in BENCHES}
    rows = []
    for spl_cell, cmos_cell in PAIRS:
        figures = {}
        for name in (spl_cell, cmos_cell):
            figures[name] = cell_figures(library, name)
            key = f"{name}_fo{FANOUT}"
            for bench, column in (("power", "power"), ("power_driven", "driven")):
                if key not in power[bench]:
                    raise CompareError(f"no {bench} figure {key}")
                figures[name][column] = power[bench][key]
        rows.append((spl_cell, cmos_cell, figures))
    return rows, cell_figures(kit_library, KIT_CELL), context_adder(kit_library)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the logic style comparison")
    parser.add_argument("--values", default=str(VALUES))
    args = parser.parse_args(argv)
    try:
        rows, kit, adder = table(values=args.values)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':14s} {'area um2':>9s} {'cap fF':>7s} {'delay ns':>9s} {'power uW':>9s} {'driven uW':>9s}"
          "  slowest arc")
    for spl_cell, cmos_cell, figures in rows:
        for name in (spl_cell, cmos_cell):
            item = figures[name]
            print(f"{name:14s} {item['area']:9.2f} {item['capacitance']:7.2f} {item['delay']:9.3f} "
                  f"{item['power']:9.2f} {item['driven']:9.2f}  {item['arc']}")
        ratio = {key: figures[spl_cell][key] / figures[cmos_cell][key]
                 for key in ("area", "capacitance", "delay", "power", "driven")}
        print(f"{'ratio':14s} {ratio['area']:9.2f} {ratio['capacitance']:7.2f} {ratio['delay']:9.2f} "
              f"{ratio['power']:9.2f} {ratio['driven']:9.2f}")
    print(f"{KIT_CELL:14s} {kit['area']:9.2f} {kit['capacitance']:7.2f} {kit['delay']:9.3f} "
          f"{'-':>9s} {'-':>9s}  {kit['arc']} (1.2 V, context)")
    print(f"{'kit adder':14s} {adder['area']:9.2f} {adder['capacitance']:7.2f} {adder['delay']:9.3f} "
          f"{'-':>9s} {'-':>9s}  {adder['arc']} (1.2 V, context: 2 {KIT_CELL} and {KIT_MUX}, upper bound)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
