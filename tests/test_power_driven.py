# ------------------------------------------------------------------------------
# test_power_driven.py    Driven-input power bench against its estimate
# ------------------------------------------------------------------------------

import pytest

from simulation import ROOT, extracted_netlist, header, ngspice
from spl import cells as cell_list
from spl import power
from spl.corners import typical_corner

CASES  = ROOT / "tests" / "cases" / "power"
WINDOW = 10.0

# tests/cases/power/tiny.lib at 3 V and the bench's 0.6 ns slew, pin A 4 fF
# and pin B 7 fF:
#   driver rise energy  at 4 fF 15 fJ, at 7 fF 18 fJ; fall energy 20 fJ
#   A 0 1 1 0: 2 x 0.5 x 4 x 9 + 15 + 20 = 71.0 fJ, 7.10 uW over 10 ns
#   B 1 0 0 0: 1 x 0.5 x 7 x 9 + 20      = 51.5 fJ, 5.15 uW
# With the rise and fall tables swapped, B takes 31.5 + 18 = 49.5 fJ.
LEVELS  = {"A": [0, 1, 1, 0], "B": [1, 0, 0, 0]}
HAND    = {"A": 7.10, "B": 5.15}
SWAPPED = {"A": 7.10, "B": 4.95}


def tiny(tmp_path, text=None, name="tiny.lib"):
    if text is None:
        return power.read(CASES / name)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return power.read(path)


# --------------------------------------------------------------- estimate ---

def test_driver_power_against_hand(tmp_path):
    found = power.driver_uw(tiny(tmp_path), "TWO", LEVELS, WINDOW)
    assert found == pytest.approx(HAND)


def test_rise_and_fall_tables_in_the_other_order(tmp_path):
    text = (CASES / "tiny.lib").read_text()
    text = text.replace("rise_power", "swap").replace("fall_power", "rise_power").replace("swap", "fall_power")
    found = power.driver_uw(tiny(tmp_path, text), "TWO", LEVELS, WINDOW)
    assert found == pytest.approx(SWAPPED)


def test_estimate_adds_the_drivers_to_the_ideal_figure(tmp_path):
    found = power.estimate_uw(tiny(tmp_path), "TWO", 30.0, LEVELS, WINDOW)
    assert found == pytest.approx(30.0 + HAND["A"] + HAND["B"])


def test_missing_pin_capacitance_fails(tmp_path):
    with pytest.raises(power.PowerError, match="TWO/B has no capacitance"):
        power.driver_uw(tiny(tmp_path, name="no_capacitance.lib"), "TWO", LEVELS, WINDOW)


def test_missing_energy_table_fails(tmp_path):
    with pytest.raises(power.PowerError, match="no internal energy of INV_RA_X1"):
        power.driver_uw(tiny(tmp_path, name="no_fall_power.lib"), "TWO", LEVELS, WINDOW)


def test_load_just_below_the_table_fails(tmp_path):
    text = (CASES / "tiny.lib").read_text().replace("capacitance : 7.0", "capacitance : 0.99")
    with pytest.raises(power.PowerError, match="load 0.99 lies outside"):
        power.driver_uw(tiny(tmp_path, text), "TWO", LEVELS, WINDOW)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(power.PowerError, match="is missing"):
        power.read(tmp_path / "absent.lib")


def test_pin_without_stimulus_fails(tmp_path):
    with pytest.raises(power.PowerError, match="no stimulus for TWO/B"):
        power.driver_uw(tiny(tmp_path), "TWO", {"A": LEVELS["A"]}, WINDOW)


# ------------------------------------------------------------- comparison ---

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    assert not power.within(factor * 80.0, 80.0)


@pytest.mark.parametrize("ratio, inside", [
    (1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False),
])
def test_tolerance_edges(ratio, inside):
    assert power.within(ratio * 80.0, 80.0) is inside


def test_estimate_that_is_not_positive_fails():
    with pytest.raises(power.PowerError, match="not positive"):
        power.within(1.0, 0.0)


def rows(tmp_path, driven):
    return power.driven_rows("TWO_fo4 = 30.0\n", driven, tiny(tmp_path), ["TWO"])


def test_rows_flag_a_driven_figure_twice_the_estimate(tmp_path):
    estimate = rows(tmp_path, "TWO_fo4 = 40.0\n")[0]["estimate"]
    assert rows(tmp_path, f"TWO_fo4 = {estimate:.6f}\n")[0]["within"]
    assert not rows(tmp_path, f"TWO_fo4 = {2 * estimate:.6f}\n")[0]["within"]
    assert not rows(tmp_path, f"TWO_fo4 = {0.5 * estimate:.6f}\n")[0]["within"]


@pytest.mark.parametrize("driven, message", [
    ("TWO_fo4 = 4O.2\n", "is not a number"),
    ("TWO_fo4 = nan\n", "not finite"),
    ("TWO_fo4 = 40.0\nTWO_fo4 = 41.0\n", "printed 2 times"),
    ("TWO_fo1 = 40.0\n", "printed 0 times"),
    ("Error: no such vector p_two_fo4\nTWO_fo4 = 40.0\n", "reported an error"),
])
def test_garbled_bench_output_fails(tmp_path, driven, message):
    with pytest.raises(power.PowerError, match=message):
        rows(tmp_path, driven)


# ------------------------------------------------------------- simulation ---
# Both benches run on the extracted netlists at the typical corner, the ideal
# one at fanout 4 only.

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    corner = typical_corner()
    cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
    netlists = [extracted_netlist(name) for name in cell_list.LOGIC]
    includes = "".join(f".include {path}\n" for path in netlists[1:])
    inverter = power.inverter_ff()

    logs = {}
    for bench, text in (("ideal", power.deck(cells, inverter, fanouts=(power.DRIVEN_FANOUT,))),
                        ("driven", power.driven_deck(cells, inverter))):
        body = text.split("\n", 1)[1]
        deck = header(f"{bench} power of the logic cells", corner, netlists[0]) + includes + body
        logs[bench] = ngspice(tmp_path_factory.mktemp(bench), deck)

    found = power.driven_rows(logs["ideal"], logs["driven"], power.read(), cell_list.LOGIC)
    for row in found:
        print(f"{row['cell']:14s} ideal {row['ideal']:7.2f} uW  driven {row['driven']:7.2f} uW  "
              f"estimate {row['estimate']:7.2f} uW")
    return {row["cell"]: row for row in found}


@pytest.mark.parametrize("cell", cell_list.LOGIC)
def test_driven_figure_against_estimate(simulated, cell):
    row = simulated[cell]
    assert row["within"], (f"{cell}: driven {row['driven']:.2f} uW, estimate {row['estimate']:.2f} uW, "
                           f"ideal {row['ideal']:.2f} uW")


# The ideal figure is up to two thirds of the estimate, so a doubled driver
# share can stay inside the tolerance of the whole. The share that the drivers
# add is held to the driver estimate as well, at a tolerance that leaves room
# for the cell's own drop at the sharper edges and that a factor of 2 breaks.
SHARE_TOLERANCE = 0.4


@pytest.mark.parametrize("cell", cell_list.LOGIC)
def test_driver_share_against_estimate(simulated, cell):
    row = simulated[cell]
    share = row["driven"] - row["ideal"]
    assert power.within(share, row["drivers"], SHARE_TOLERANCE), \
        f"{cell}: drivers add {share:.2f} uW, estimate {row['drivers']:.2f} uW"
