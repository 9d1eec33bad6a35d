# ------------------------------------------------------------------------------
# test_power.py    Power testbench stimulus, loads and a hand estimate
# ------------------------------------------------------------------------------

import math
import re

import pytest

from simulation import CORNERS, ROOT, extracted_netlist, figure, header, ngspice
from spl import cells as cell_list
from spl import power
from spl.corners import typical_corner

INPUTS = ["A", "B", "CI"]

# 199 cycle boundaries at a toggle chance of 0.5: mean 99.5, sigma 7.05,
# and three sigma either side
TOGGLES_LOW  = 79
TOGGLES_HIGH = 120


# --------------------------------------------------------------- stimulus ---

def test_activity_within_the_sample_bounds():
    levels = power.stimulus(INPUTS)
    for pin in INPUTS:
        assert len(levels[pin]) == power.CYCLES
        assert TOGGLES_LOW <= power.toggles(levels[pin]) <= TOGGLES_HIGH, pin


def test_activity_sense():
    assert all(power.toggles(sequence) == 0 for sequence in power.stimulus(INPUTS, activity=0).values())
    assert all(power.toggles(sequence) == power.CYCLES - 1
               for sequence in power.stimulus(INPUTS, activity=1).values())


def test_same_seed_same_stimulus():
    assert power.stimulus(INPUTS, seed=7) == power.stimulus(INPUTS, seed=7)


def test_other_seed_other_stimulus():
    assert power.stimulus(INPUTS, seed=7) != power.stimulus(INPUTS, seed=8)


def test_pin_sequence_does_not_depend_on_other_pins():
    assert power.stimulus(["A"])["A"] == power.stimulus(INPUTS)["A"]


def test_pwl_edges_follow_the_levels():
    text = power.pwl([0, 1, 1, 0])
    assert text == "pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0)"


# ------------------------------------------------------------------- deck ---

def test_deck_holds_every_cell_at_every_load():
    cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
    text = power.deck(cells, 4.0)
    for cell in cells:
        for fanout in power.FANOUTS:
            assert f'echo "{cell.name}_fo{fanout} = ' in text
    assert len(re.findall(r"^X\S+ ", text, re.M)) == len(cells) * len(power.FANOUTS)


def test_port_order_follows_the_schematic():
    for name in cell_list.LOGIC:
        cell = cell_list.CELLS[name]
        path = ROOT / "build" / "netlist" / f"{name}.spice"
        assert path.is_file(), f"{path} is missing; run make netlists"
        ports = re.search(rf"^\.subckt {name} (.*)$", path.read_text(), re.M).group(1).split()
        assert ports == [*cell.inputs, *cell.outputs, *cell.supplies]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(power.PowerError, match="is missing"):
        power.inverter_ff(tmp_path / "absent.lib")


def test_liberty_without_the_load_cell_fails(tmp_path):
    text = (ROOT / "lib" / "spl13hv_typ_3p30V_25C.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("cell (INV_RA_X1)", "cell (nokit_inv)"))
    with pytest.raises(power.PowerError, match="no capacitance"):
        power.inverter_ff(garbled)


# ------------------------------------------------------------------ hand ---
# The load's share of INV_RA_X1's power, between 10 and 1 load inverters, is
# the added capacitance times VDD squared for every pair of output edges.

def crossings(path, column, level, start, stop):
    count, previous = 0, None
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) < 2 * (column + 1):
            continue
        time, value = float(words[2 * column]), float(words[2 * column + 1])
        if not start <= time <= stop:
            continue
        above = value > level
        if previous is not None and above != previous:
            count += 1
        previous = above
    return count


def test_load_share_against_hand(tmp_path):
    corner = typical_corner()
    vdd = float(corner["vdd"])
    inverter = power.inverter_ff()
    deck = power.deck([cell_list.CELLS["INV_RA_X1"]], inverter)
    deck = deck.replace(".endc", "wrdata wave.txt v(y_inv_ra_x1_fo10)\n.endc")
    body = deck.split("\n", 1)[1]
    log = ngspice(tmp_path, header("load share of INV_RA_X1", corner,
                                   extracted_netlist("INV_RA_X1")) + body)

    measured = figure(log, "INV_RA_X1_fo10") - figure(log, "INV_RA_X1_fo1")
    start, stop = power.START_NS * 1e-9, power.CYCLES * power.PERIOD_NS * 1e-9
    edges = crossings(tmp_path / "wave.txt", 0, vdd / 2, start, stop)
    added = (power.load_ff(10, inverter) - power.load_ff(1, inverter)) * 1e-15
    hand = edges / 2 * added * vdd ** 2 / (stop - start) * 1e6
    print(f"load share: {measured:.3f} uW simulated, {hand:.3f} uW by hand, {edges} output edges")
    assert edges == power.toggles(power.stimulus(["A"])["A"])
    assert 0.8 < measured / hand < 1.25
