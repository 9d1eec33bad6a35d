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


# ------------------------------------------------------------ driven deck ---

def levels_at_mid_cycle(text, node):
    """Logic level of a pwl source at the middle of every cycle."""
    match = re.search(rf"^V\S+ {node} 0 pwl\((.*?)\)", text, re.M | re.S)
    words = match.group(1).replace("\n+", " ").split()
    points = [(float(time.rstrip("n")), 0 if level == "0" else 1) for time, level in zip(words[::2], words[1::2])]
    found = []
    for cycle in range(power.CYCLES):
        middle = (cycle + 0.5) * power.PERIOD_NS
        found.append([level for time, level in points if time <= middle][-1])
    return found


def test_driven_inputs_are_the_complement_of_the_ideal_ones():
    cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
    ideal, driven = power.deck(cells, 4.0), power.driven_deck(cells, 4.0)
    for pin in INPUTS:
        sequence = levels_at_mid_cycle(ideal, f"in_{pin.lower()}")
        assert sequence == power.stimulus([pin])[pin]
        assert levels_at_mid_cycle(driven, f"in_{pin.lower()}_n") == power.complement(sequence)


def test_driven_deck_drives_every_pin_from_the_cell_supply():
    cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
    text = power.driven_deck(cells, 4.0)
    drivers = re.findall(r"^Xdrive_\S+ (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    assert len(drivers) == sum(len(cell.inputs) for cell in cells)
    for cell in cells:
        name = f"{cell.name}_fo{power.DRIVEN_FANOUT}".lower()
        ports = re.search(rf"^X{name} (.*) {cell.name}$", text, re.M).group(1).split()
        own = [(source, output) for source, output, supply, ground, model in drivers
               if supply == f"vdd_{name}" and ground == "vss" and model == power.DRIVER]
        assert own == [(f"in_{pin.lower()}_n", port) for pin, port in zip(cell.inputs, ports)]
        assert len(re.findall(rf"^V\S+ vdd_{name} ", text, re.M)) == 1
        assert f'echo "{cell.name}_fo{power.DRIVEN_FANOUT} = $&p_{name}"' in text


def test_driver_ports_follow_the_cell_list():
    driver = cell_list.CELLS[power.DRIVER]
    assert (driver.inputs, list(driver.outputs), driver.supplies) == (("A",), ["Y"], ("VDD", "VSS"))


def test_driven_loads_are_those_of_fanout_4():
    cells = [cell_list.CELLS[name] for name in cell_list.LOGIC]
    ideal = re.findall(r"^(C\S+_fo4) \S+ 0 (\S+)$", power.deck(cells, 4.0), re.M)
    driven = re.findall(r"^(C\S+) \S+ 0 (\S+)$", power.driven_deck(cells, 4.0), re.M)
    assert driven == ideal and len(driven) == sum(len(cell.outputs) for cell in cells)


@pytest.mark.parametrize("bench, title", [("power", "power of"), ("power_driven", "driven-input power of")])
def test_each_bench_is_written(tmp_path, bench, title):
    out = tmp_path / f"{bench}.sp"
    assert power.main(["--bench", bench, "--out", str(out)]) == 0
    assert out.read_text().startswith(title)


def test_bench_without_liberty_is_not_written(tmp_path):
    out = tmp_path / "power_driven.sp"
    assert power.main(["--bench", "power_driven", "--liberty", str(tmp_path / "absent.lib"),
                       "--out", str(out)]) == 1
    assert not out.exists()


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
