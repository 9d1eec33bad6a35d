# ------------------------------------------------------------------------------
# test_check_corners.py    Truth tables at the skew corners
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from simulation import extracted_netlist
from spl import cells, check_corners, rules
from spl.check_corners import CheckError, Plan
from spl.ngspice import END_MARK, Runner, SpiceError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "corners"
OUTPUT = (CASES / "XOR2_X1.out").read_text()
COLD   = "sf_3p00V_m40C"

KEEPER = ("X14 xn p VDD VDD sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u "
          "w=0.3u l=1u pre_layout=0")
STAGE  = ("* keeper and inverter\n"
          f"{KEEPER}\n"
          "X6 p xn VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u\n")


def plan(name, condition=COLD, tables=None):
    cell = cells.CELLS[name]
    chosen = check_corners.condition_by_name(condition)
    return Plan(cell, chosen, check_corners.pin_levels(cell, chosen, tables or {}))


def output(values):
    """ngspice output text holding `values` by measure name."""
    lines = [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    return "\n".join(["No. of Data Rows : 500", *lines, END_MARK, ""])


def ideal(xor, **changes):
    values = {}
    for step in xor.sequence:
        for pin in xor.cell.outputs:
            low, high = xor.levels[pin]
            values[xor.measure(step, pin)] = high if step.state["A"] ^ step.state["B"] else low
    values.update(changes)
    return values


def runner(tmp_path):
    return Runner(tmp_path, 2)


# --------------------------------------------------------------- sequence ---

@pytest.mark.parametrize("count", [1, 2, 3])
def test_walk_makes_every_edge_once(count):
    walk = check_corners.edge_walk(count)
    edges = list(zip(walk, walk[1:]))
    assert walk[0] == walk[-1] == 0
    assert len(edges) == len(set(edges)) == count * 2 ** count
    assert all(bin(before ^ after).count("1") == 1 for before, after in edges)


def test_steps_name_the_moved_pin_and_its_sides():
    found = check_corners.steps(["A", "B", "CI"])
    assert len(found) == 25
    assert found[0].text() == "at start with A=0 B=0 CI=0"
    assert found[1].text() == "after A rise with B=0 CI=0"
    assert check_corners.steps(["A"])[2].text() == "after A fall"


def test_four_conditions():
    names = [condition["name"] for condition in check_corners.conditions()]
    assert names == ["sf_3p00V_m40C", "sf_3p00V_125C", "fs_3p00V_m40C", "fs_3p00V_125C"]


def test_deck_drives_cycles_and_loads():
    deck = plan("FA_X1").deck(CASES / "inside.spice", ["A", "B", "CI", "S", "CO", "VDD", "VSS"])
    assert "mos_sf" in deck and ".temp -40" in deck
    assert "vin_A A 0 pwl(0 0 10n 0 11n 3 " in deck
    assert "cload_S S 0 10f" in deck and "cload_CO CO 0 10f" in deck
    assert deck.count("meas tran") == 25 * 2
    assert "meas tran c24_co find v(CO) at=250n" in deck


# ------------------------------------------------------------------- band ---
# The XOR2_X1 output of a real run, with one value moved to a share of the
# swing off its level

@pytest.mark.parametrize("measure, volts, missed", [
    ("c1_y", 3.0 * 0.89, True),
    ("c1_y", 3.0 * 0.91, False),
    ("c2_y", 3.0 * 0.11, True),
    ("c2_y", 3.0 * 0.09, False),
])
def test_band_just_past_and_inside(measure, volts, missed):
    xor = plan("XOR2_X1")
    text = re.sub(rf"^{measure}\s.*$", f"{measure} = {volts:.6e}", OUTPUT, flags=re.M)
    found = xor.read(text)
    assert [miss.volts for miss in found] == ([pytest.approx(volts)] if missed else [])


def test_real_output_passes():
    assert plan("XOR2_X1").read(OUTPUT) == []


@pytest.mark.parametrize("first, second", [(1.5, 0.6), (0.6, 1.5)])
def test_unequal_misses_in_both_orders_are_all_listed(first, second):
    xor = plan("XOR2_X1")
    found = xor.read(output(ideal(xor, c3_y=first, c6_y=second)))
    assert [miss.text() for miss in found] == [
        f"XOR2_X1 {COLD} after B rise with A=0: Y at {first:.2f} V, expected 3.00 V",
        f"XOR2_X1 {COLD} after B rise with A=1: Y at {second:.2f} V, expected 0.00 V",
    ]


def test_report_counts_misses_and_fails():
    xor = plan("XOR2_X1")
    misses = xor.read(output(ideal(xor, c3_y=1.5, c6_y=0.6)))
    lines, status = check_corners.report([check_corners.Result(xor, misses=misses)], 1, 1)
    assert lines[-1] == "corners: 1 cells, 1 conditions, 8 edges, 2 misses"
    assert status == 1


def test_clean_report_passes():
    lines, status = check_corners.report([check_corners.Result(plan("XOR2_X1"), misses=[])], 1, 1)
    assert lines == ["corners: 1 cells, 1 conditions, 8 edges, 0 misses"] and status == 0


# ---------------------------------------------------------- broken inputs ---

def test_truncated_output_fails():
    with pytest.raises(SpiceError, match="truncated"):
        plan("XOR2_X1").read(OUTPUT.split("c5_y")[0])


def test_garbled_value_fails():
    with pytest.raises(SpiceError, match="c4_y"):
        plan("XOR2_X1").read(re.sub(r"^c4_y\s.*$", "c4_y = 7.39x-10", OUTPUT, flags=re.M))


def test_missing_measure_fails():
    with pytest.raises(CheckError, match="no value for c8_y"):
        plan("XOR2_X1").read(re.sub(r"^c8_y\s.*\n", "", OUTPUT, flags=re.M))


def test_missing_netlist_fails(tmp_path):
    pool = runner(tmp_path)
    try:
        results = check_corners.check(["INV_RA_X1"], check_corners.conditions()[:1],
                                      str(tmp_path / "{cell}.spice"), pool, {})
    finally:
        pool.close()
    lines, status = check_corners.report(results, 1, 1)
    assert status == 1
    assert re.match(rf"corners: INV_RA_X1 {COLD} cannot be read: netlist .* is missing", lines[0])
    assert lines[-1] == "corners: 1 runs cannot be read"


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    pool = runner(tmp_path)
    try:
        result = check_corners.run_plan(pool, plan("INV_RA_X1"), CASES / "inside.spice")
    finally:
        pool.close()
    assert result.error == "ngspice is not on PATH"


def test_garbled_netlist_fails(tmp_path):
    pool = runner(tmp_path)
    try:
        result = check_corners.run_plan(pool, plan("INV_RA_X1"), CASES / "garbled.spice")
    finally:
        pool.close()
    assert result.error is not None and result.misses is None


@pytest.mark.parametrize("arguments, message", [
    (["--condition", "tt_3p30V_25C"], "no condition tt_3p30V_25C"),
    (["--condition", "sf_3p00V_25C"], "no condition sf_3p00V_25C"),
    (["--cell", "TAP"], "TAP is not a logic cell"),
])
def test_unknown_condition_or_cell_fails(tmp_path, capsys, arguments, message):
    status = check_corners.main(["check", *arguments, "--out", str(tmp_path)])
    assert status == 1
    assert message in capsys.readouterr().out


# ----------------------------------------------------------------- levels ---

def test_levels_from_cell_and_library_tables():
    tables = check_corners.read_levels(CASES / "levels.toml")
    fa = plan("FA_X1", tables=tables)
    assert fa.levels["CO"] == pytest.approx((0.0, 2.2))
    assert fa.levels["CI"] == pytest.approx((0.0, 2.2))
    assert fa.levels["S"] == (0.0, 3.0) and fa.levels["A"] == (0.0, 3.0)
    assert plan("XOR2_X1", tables=tables).levels["Y"] == pytest.approx((0.3, 2.7))


@pytest.mark.parametrize("share, missed", [(0.11, True), (0.09, False)])
def test_levels_band_is_a_share_of_the_pin_swing(share, missed):
    fa = plan("FA_X1", tables=check_corners.read_levels(CASES / "levels.toml"))
    values = {}
    for step in fa.sequence:
        total = sum(step.state.values())
        values[fa.measure(step, "S")] = 3.0 * (total % 2)
        values[fa.measure(step, "CO")] = 2.2 * (1 - share) if total >= 2 else 0.0
    found = fa.read(output(values))
    assert bool(found) == missed
    assert all(miss.output == "CO" and miss.expected == pytest.approx(2.2) for miss in found)


def test_levels_drive_the_inputs():
    fa = plan("FA_X1", tables=check_corners.read_levels(CASES / "levels.toml"))
    deck = fa.deck(CASES / "inside.spice", ["A", "B", "CI", "S", "CO", "VDD", "VSS"])
    assert re.search(r"^vin_CI CI 0 pwl\(0 0 70n 0 71n 2\.2 ", deck, re.M)
    assert re.search(r"^vin_A A 0 pwl\(0 0 10n 0 11n 3 ", deck, re.M)


@pytest.mark.parametrize("levels, message", [
    ('{CO = [0, "vdd - vddq"]}', "no value for vddq"),
    ('{CO = [0, "vdd -"]}', "cannot be read"),
    ('{CO = [0, "__import__(\'os\')"]}', "not a sum"),
    ('{CO = [0]}', "must be a pair"),
    ('{CO = [2.2, 2.2]}', "is not below"),
    ('{CO = [0, true]}', "neither a number"),
    ('{Z = [0, 3.0]}', "no signal pin"),
])
def test_bad_levels_fail(tmp_path, levels, message):
    path = tmp_path / "bad.toml"
    path.write_text(f'[[cell]]\nname = "FA_X1"\nlevels = {levels}\n')
    with pytest.raises(CheckError, match=message):
        plan("FA_X1", tables=check_corners.read_levels(path))


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[[cell]\nname = ", "cannot be read"),
    ('[[cell]]\nlevels = {CO = [0, 3]}\n', "has no name"),
])
def test_missing_or_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "config.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        check_corners.read_levels(path)


def test_committed_configuration_is_read():
    check_corners.read_levels()


# ----------------------------------------------------------------- keeper ---

@pytest.mark.parametrize("length, found", [
    (rules.KEEPER_L_MIN - 0.05, {}),
    (rules.KEEPER_L_MIN, {"xn": 1}),
    (rules.KEEPER_L_MAX, {"xn": 1}),
    (rules.KEEPER_L_MAX + 0.05, {}),
])
def test_keeper_found_by_length(length, found):
    assert check_corners.keepers(STAGE.replace(" l=1u", f" l={length:.2f}u")) == found


def test_widened_keeper_scales_its_diffusion():
    line = check_corners.widen(STAGE, "xn", 0.6).splitlines()[1]
    assert "w=6e-07" in line and "ad=2.04e-13" in line and "pd=1.88e-06" in line and "l=1u" in line


@pytest.mark.parametrize("text, node, message", [
    (STAGE, "sn", "no keeper restores sn"),
    (STAGE.replace("w=0.3u", "w=0.3x"), "xn", "cannot be read"),
    (STAGE + KEEPER.replace("X14", "X15") + "\n", "xn", "two keepers"),
    (STAGE.replace(" w=0.3u", ""), "xn", "no width"),
])
def test_bad_keeper_netlist_fails(text, node, message):
    with pytest.raises(CheckError, match=message):
        check_corners.widen(text, node, 0.6)


@pytest.mark.parametrize("threshold, expected", [
    (2.330, (2.325, 2.330)),
    (0.305, (0.300, 0.305)),
    (9.995, (9.990, 9.995)),
    (20.0, (10.0, None)),
])
def test_margin_search_finds_the_first_failing_width(tmp_path, monkeypatch, threshold, expected):
    netlist = tmp_path / "FA_X1.spice"
    netlist.write_text(STAGE)
    tried = []

    def evaluates(runner, cell, path, temps, tag, tables):
        width = check_corners._si(re.search(r" w=(\S+)", path.read_text()).group(1)) * 1e6
        tried.append(width)
        return width < threshold - 1e-9

    monkeypatch.setattr(check_corners, "evaluates", evaluates)
    good, bad, runs = check_corners.keeper_margin(None, netlist, tmp_path, "xn", {})
    assert (good, bad) == expected
    assert len(tried) <= 13 and runs == 2 * len(tried)


def test_margin_fails_where_the_drawn_keeper_misses(tmp_path, monkeypatch):
    netlist = tmp_path / "FA_X1.spice"
    netlist.write_text(STAGE)
    monkeypatch.setattr(check_corners, "evaluates", lambda *arguments: False)
    with pytest.raises(CheckError, match="drawn keepers"):
        check_corners.keeper_margin(None, netlist, tmp_path, "xn", {})


# ------------------------------------------------------------- simulation ---

@pytest.mark.parametrize("netlist, misses", [("outside.spice", 3), ("inside.spice", 0)])
def test_case_netlist_around_the_band(tmp_path, netlist, misses):
    pool = runner(tmp_path)
    try:
        result = check_corners.run_plan(pool, plan("INV_RA_X1"), CASES / netlist)
    finally:
        pool.close()
    assert result.error is None
    assert len(result.misses) == misses


def test_extracted_keepers_of_the_full_adder():
    text = extracted_netlist("FA_X1").read_text()
    assert sorted(check_corners.keepers(text)) == ["con", "sn", "xn"]


def test_built_full_adder_passes(tmp_path):
    netlist = extracted_netlist("FA_X1")
    pool = runner(tmp_path)
    try:
        results = check_corners.check(["FA_X1"], check_corners.conditions(("sf",), (-40,)),
                                      str(netlist), pool, {})
    finally:
        pool.close()
    lines, status = check_corners.report(results, 1, 1)
    assert lines == ["corners: 1 cells, 1 conditions, 24 edges, 0 misses"] and status == 0


def test_built_full_adder_misses_a_reduced_carry_level(tmp_path):
    netlist = extracted_netlist("FA_X1")
    tables = {"FA_X1": {"CO": [0, "vdd - 0.8"]}}
    pool = runner(tmp_path)
    try:
        results = check_corners.check(["FA_X1"], check_corners.conditions(("sf",), (-40,)),
                                      str(netlist), pool, tables)
    finally:
        pool.close()
    lines, status = check_corners.report(results, 1, 1)
    assert status == 1
    assert lines[0] == f"FA_X1 {COLD} after A rise with B=1 CI=0: CO at 3.00 V, expected 2.20 V"
    assert lines[-1] == "corners: 1 cells, 1 conditions, 24 edges, 12 misses"
