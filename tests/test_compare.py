# ------------------------------------------------------------------------------
# test_compare.py    Table reads of the logic style comparison
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from spl import compare
from spl.compare import CompareError

CASES = Path(__file__).parent / "cases" / "compare"
TINY  = (CASES / "tiny.lib").read_text()


def library(text=TINY, tmp_path=None):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return compare.read(path)


# ----------------------------------------------------------- interpolate ---

def test_grid_points_are_the_table():
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert compare.interpolate([0, 1], [0, 10], values, 1, 10) == 5.0
    assert compare.interpolate([0, 1], [0, 10], values, 0, 0) == 1.0


def test_centre_is_the_mean_of_the_corners():
    assert compare.interpolate([0, 1], [0, 10], [[1.0, 2.0], [3.0, 5.0]], 0.5, 5) == pytest.approx(2.75)


@pytest.mark.parametrize("x, y", [(-0.01, 5), (1.01, 5), (0.5, -0.1), (0.5, 10.1)])
def test_outside_the_table_fails(x, y):
    with pytest.raises(CompareError, match="outside"):
        compare.interpolate([0, 1], [0, 10], [[1.0, 2.0], [3.0, 5.0]], x, y)


# The kit's sg13g2_xor2_1, A to X when !B, cell_rise, at 0.2 ns and 10 fF,
# between slews 0.174 and 0.3294 ns and loads 0.001 and 0.0234 pF:
#   at 0.174:  0.133612 + (0.266107 - 0.133612) * 0.009 / 0.0224 = 0.186845
#   at 0.3294: 0.170334 + (0.302101 - 0.170334) * 0.009 / 0.0224 = 0.223276
#   at 0.2:    0.186845 + (0.223276 - 0.186845) * 0.026 / 0.1554  = 0.192941
KIT_HAND_NS = 0.192941


def test_kit_xor_against_hand():
    delay, arc = compare.worst_delay(compare.read(compare.KIT_LIB), compare.KIT_CELL)
    assert delay == pytest.approx(KIT_HAND_NS, abs=2e-6)
    assert arc == "A to X !B cell_rise"


# ----------------------------------------------------------------- worst ---

def test_slowest_arc_in_either_order(tmp_path):
    first = library(tmp_path=tmp_path)
    delay, arc = compare.worst_delay(first, "TWO", slew_ns=0.2, load_ff=11)
    assert delay == pytest.approx(0.65) and arc == "B to Y cell_rise"

    second = library((CASES / "tiny_swapped.lib").read_text(), tmp_path)
    assert compare.worst_delay(second, "TWO", slew_ns=0.2, load_ff=11) == (delay, arc)


def test_largest_input_capacitance(tmp_path):
    assert compare.input_capacitance(library(tmp_path=tmp_path), "TWO") == 3.0
    reversed_pins = TINY.replace("capacitance : 2.0", "capacitance : 9.0")
    assert compare.input_capacitance(library(reversed_pins, tmp_path), "TWO") == 9.0


def test_picofarad_library_scales(tmp_path):
    text = TINY.replace("(1, ff)", "(1, pf)").replace('"1, 21"', '"0.001, 0.021"')
    assert compare.input_capacitance(library(text, tmp_path), "TWO") == 3000.0
    assert compare.worst_delay(library(text, tmp_path), "TWO", 0.2, 11)[0] == pytest.approx(0.65)


def test_unknown_capacitance_unit_fails(tmp_path):
    with pytest.raises(CompareError, match="capacitive_load_unit"):
        compare.input_capacitance(library(TINY.replace("(1, ff)", "(1, nokit)"), tmp_path), "TWO")


# ----------------------------------------------------------------- power ---

HEADER = "row,where,value,unit,netlist\n"


def test_power_rows_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "power_FA_X1_fo4,typ_3p30V_25C,57.9,uW,layout\n"
                    "power_driven_FA_X1_fo4,typ_3p30V_25C,83.1,uW,layout\n"
                    "static_FA_X1,typ_3p30V_25C,7.1,pA,layout\n")
    assert compare.powers(path) == {"FA_X1_fo4": 57.9}
    assert compare.powers(path, "power_driven") == {"FA_X1_fo4": 83.1}


def test_driven_rows_alone_hold_no_ideal_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "power_driven_FA_X1_fo4,typ_3p30V_25C,83.1,uW,layout\n")
    with pytest.raises(CompareError, match="holds no power figure"):
        compare.powers(path)


@pytest.mark.parametrize("body, message", [
    ("", "holds no power figure"),
    ("power_FA_X1_fo4,typ_3p30V_25C,many,uW,layout\n", "is not a number"),
    ("power_FA_X1_fo4,typ_3p30V_25C,1,uW,layout\npower_FA_X1_fo4,typ_3p30V_25C,2,uW,layout\n", "twice"),
])
def test_bad_power_rows_fail(tmp_path, body, message):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(CompareError, match=message):
        compare.powers(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CompareError, match="is missing"):
        compare.powers(tmp_path / "absent.csv")


# FA_X1 and XOR2_X1 at half the driven power of their references, and at
# 0.25 and 4 times their ideal power, so that swapped columns show
POWERS = {"FA_X1": (10.0, 40.0), "CMOS_FA_X1": (40.0, 80.0),
          "XOR2_X1": (20.0, 30.0), "CMOS_XOR2_X1": (5.0, 60.0)}


def values_file(tmp_path, skip=None):
    lines = [HEADER]
    for cell, (ideal, driven) in POWERS.items():
        for bench, value in (("power", ideal), ("power_driven", driven)):
            if (bench, cell) != skip:
                lines.append(f"{bench}_{cell}_fo4,typ_3p30V_25C,{value},uW,layout\n")
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    return path


def test_table_prints_driven_power_and_ratio(tmp_path, capsys):
    assert compare.main(["--values", str(values_file(tmp_path))]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert lines[0][7:11] == ["power", "uW", "driven", "uW"]
    named = {line[0]: line for line in lines}
    assert named["FA_X1"][4:6] == ["10.00", "40.00"]
    assert named["CMOS_XOR2_X1"][4:6] == ["5.00", "60.00"]
    ratios = [line[4:6] for line in lines if line[0] == "ratio"]
    assert ratios == [["0.25", "0.50"], ["4.00", "0.50"]]


@pytest.mark.parametrize("skip, message", [
    (("power_driven", "CMOS_FA_X1"), "no power_driven figure CMOS_FA_X1_fo4"),
    (("power", "XOR2_X1"), "no power figure XOR2_X1_fo4"),
])
def test_table_without_a_power_row_fails(tmp_path, capsys, skip, message):
    assert compare.main(["--values", str(values_file(tmp_path, skip))]) == 1
    assert message in capsys.readouterr().err


# --------------------------------------------------------- context adder ---
# tests/cases/compare/context.lib by hand, at a 0.2 ns slew:
#   first stage, A or B to P:   XOR B to X 0.50 ns, slowest transition 0.25 ns
#   P to S:    XOR A to X at 0.25 ns   0.35 ns, path 0.85 ns
#   P to CO:   MUX S to X at 0.25 ns   0.25 ns, path 0.75 ns
#   CI to S 0.50 ns, CI to CO and A to CO 0.20 ns
#   inputs: A 2.0 + 1.0, B 3.0, CI 3.0 + 1.5 fF; area 2 x 10 + 12

CONTEXT = (CASES / "context.lib").read_text()


def context(tmp_path, text=CONTEXT):
    return compare.context_adder(library(text, tmp_path), xor="XOR", mux="MUX")


def test_context_adder_against_hand(tmp_path):
    figures = context(tmp_path)
    assert figures["delay"] == pytest.approx(0.85) and figures["arc"] == "A or B to P to S"
    assert figures["capacitance"] == pytest.approx(4.5)
    assert figures["area"] == pytest.approx(32.0)


def slower(pin, old, new):
    """CONTEXT with the cell_rise of the arc from `pin` raised from `old` to `new`."""
    head = f'''related_pin : "{pin}" ;
        cell_rise (grid) {{
          values ("{old}")'''
    assert head in CONTEXT
    return CONTEXT.replace(head, head.replace(old, new))


@pytest.mark.parametrize("pin, old, new, delay, arc", [
    ("S", '0.10, 0.10", "0.30, 0.30', '0.50, 0.50", "0.70, 0.70', 1.15, "A or B to P to CO"),
    ("A0", '0.20, 0.20", "0.20, 0.20', '2.00, 2.00", "2.00, 2.00', 2.0, "A to CO"),
])
def test_context_adder_slowest_path_in_other_orders(tmp_path, pin, old, new, delay, arc):
    figures = context(tmp_path, slower(pin, old, new))
    assert figures["delay"] == pytest.approx(delay) and figures["arc"] == arc


def test_context_transition_just_past_the_table_fails(tmp_path):
    text = CONTEXT.replace('values ("0.25, 0.25", "0.25, 0.25")', 'values ("0.31, 0.31", "0.31, 0.31")')
    with pytest.raises(CompareError, match="slew 0.31 lies outside"):
        context(tmp_path, text)


def test_context_arc_without_transition_fails(tmp_path):
    start = CONTEXT.index("        rise_transition (grid)")
    end = CONTEXT.index("        }", start) + len("        }\n")
    with pytest.raises(CompareError, match="0 rise_transition"):
        context(tmp_path, CONTEXT[:start] + CONTEXT[end:])


def test_kit_context_adder_area_by_hand():
    # two sg13g2_xor2_1 of 14.5152 um2 and one sg13g2_mux2_1 of 18.144 um2
    figures = compare.context_adder(compare.read(compare.KIT_LIB))
    assert figures["area"] == pytest.approx(2 * 14.5152 + 18.144)
