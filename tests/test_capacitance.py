# ------------------------------------------------------------------------------
# test_capacitance.py    INV_RA_X1 input capacitance against its own deck
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from simulation import CORNERS, OutputError, ROOT, extracted_netlist, figure, header, ngspice
from spl.liberty import LibertyError, read_liberty

CASES = Path(__file__).parent / "cases" / "capacitance"

CELL = "INV_RA_X1"
PIN  = "A"

# Pin capacitance must not depend on the stimulus, so the edge and load differ
# from the characteriser's 0.2 ns 20-80 % edge into 1 fF.
EDGE_NS     = 1.0      # 0 to 100 %
LOAD_FF     = 10.0
START_NS    = 5.0
WINDOW_NS   = 20.0     # per edge
STEP_NS     = 0.01
STEP_MAX_NS = 0.02

TOLERANCE   = 0.05     # Liberty against this deck
SETTLED     = 0.001    # charge change allowed over the second half of a window

EDGES = ("rise", "fall")


class CapacitanceError(Exception):
    pass


def liberty_path(corner):
    return ROOT / "lib" / f"spl13hv_{corner}.lib"


# ------------------------------------------------------------------- deck ---

def deck(corner, netlist):
    vdd = corner["vdd"]
    rise = START_NS
    fall = rise + WINDOW_NS
    stop = fall + WINDOW_NS
    half = WINDOW_NS / 2

    def integral(name, start, end):
        return f"meas tran {name} integ i(va) from={start}n to={end}n"

    body = f"""
VSS   vss 0 0
VDD   vdd 0 {vdd}
VA    a   0 pwl(0 0 {rise}n 0 {rise + EDGE_NS}n {vdd} {fall}n {vdd} {fall + EDGE_NS}n 0)
XDUT  a y vdd vss {CELL}
CLOAD y vss {LOAD_FF}f

.control
set num_threads=1
tran {STEP_NS}n {stop}n 0 {STEP_MAX_NS}n
{integral("q_rise", rise, fall)}
{integral("q_rise_half", rise, rise + half)}
{integral("q_fall", fall, stop)}
{integral("q_fall_half", fall, fall + half)}

* source current is negative while the source delivers charge
let rise_charge      = -q_rise
let rise_charge_half = -q_rise_half
let fall_charge      = q_fall
let fall_charge_half = q_fall_half
echo "rise_charge = $&rise_charge"
echo "rise_charge_half = $&rise_charge_half"
echo "fall_charge = $&fall_charge"
echo "fall_charge_half = $&fall_charge_half"
.endc

.end
"""
    return header(f"{CELL} pin {PIN} capacitance", corner, netlist) + body


# -------------------------------------------------------------- read back ---

def capacitances(log, swing):
    """Rise and fall capacitance in fF from the charge over each window."""
    found = {}
    for edge in EDGES:
        charge = figure(log, f"{edge}_charge")
        half = figure(log, f"{edge}_charge_half")
        if charge <= 0:
            raise OutputError(f"{edge} charge is {charge:g} C, not positive")
        if abs(charge - half) > SETTLED * charge:
            raise OutputError(f"{edge} charge still moving in the second half of its window "
                              f"({half:g} C, then {charge:g} C)")
        found[edge] = charge / swing * 1e15
    return found


def liberty_capacitance(path, cell=CELL, pin=PIN):
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} is missing")

    try:
        library = read_liberty(path.read_text())
        if library.complex.get("capacitive_load_unit") != [["1", "ff"]]:
            raise CapacitanceError(f"{path}: capacitive_load_unit is not (1, ff)")
        group = library.one("cell", cell).one("pin", pin)
        return {edge: float(group.attributes[f"{edge}_capacitance"]) for edge in EDGES}
    except LibertyError as error:
        raise CapacitanceError(f"{path}: {error}") from None
    except KeyError as error:
        raise CapacitanceError(f"{path}: {cell}/{pin} has no {error.args[0]}") from None
    except ValueError as error:
        raise CapacitanceError(f"{path}: {cell}/{pin}: {error}") from None


def check_capacitance(simulated, path, cell=CELL, pin=PIN):
    """Liberty values and their share off the simulation; a miss raises."""
    committed = liberty_capacitance(path, cell, pin)
    offsets = {edge: committed[edge] / simulated[edge] - 1 for edge in EDGES}
    misses = [f"{edge} {committed[edge]:.4g} fF against {simulated[edge]:.4g} fF "
              f"({offsets[edge]:+.1%})"
              for edge in EDGES if abs(offsets[edge]) > TOLERANCE]
    if misses:
        raise CapacitanceError(f"{path} {cell}/{pin}: " + ", ".join(misses))
    return committed, offsets


# ------------------------------------------------------------------ tests ---

REFERENCE = {"rise": 4.0, "fall": 5.0}


@pytest.mark.parametrize("case", ["rise_high_4", "rise_low_4"])
def test_within_tolerance(case):
    committed, offsets = check_capacitance(REFERENCE, CASES / f"{case}.lib")
    assert all(abs(abs(offset) - 0.04) < 1e-9 for offset in offsets.values())


@pytest.mark.parametrize("case", ["rise_high_6", "rise_low_6", "fall_high_6", "fall_low_6"])
def test_past_tolerance(case):
    edge = case.split("_")[0]
    with pytest.raises(CapacitanceError, match=f"{edge} .*6.0%"):
        check_capacitance(REFERENCE, CASES / f"{case}.lib")


@pytest.mark.parametrize("case", ["no_pin_a", "unit_pf", "missing"])
def test_liberty_refused(case):
    with pytest.raises(CapacitanceError):
        check_capacitance(REFERENCE, CASES / f"{case}.lib")


def test_charges_read():
    found = capacitances((CASES / "good.out").read_text(), 3.3)
    assert found["rise"] == pytest.approx(4.08321, rel=1e-5)
    assert found["fall"] == pytest.approx(4.08233, rel=1e-5)


@pytest.mark.parametrize("case", ["garbled", "failed_measure", "missing", "twice",
                                  "negative", "unsettled"])
def test_charges_refused(case):
    with pytest.raises(OutputError):
        capacitances((CASES / f"{case}.out").read_text(), 3.3)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("share, settled", [(0.0009, True), (0.0011, False)])
def test_settle_limit(edge, share, settled):
    halves = {name: 1e-14 for name in EDGES}
    halves[edge] *= 1 - share
    log = "".join(f"{name}_charge = 1e-14\n{name}_charge_half = {halves[name]!r}\n"
                  for name in EDGES)
    if settled:
        assert capacitances(log, 1.0)[edge] == pytest.approx(10.0)
    else:
        with pytest.raises(OutputError, match=f"{edge} charge still moving"):
            capacitances(log, 1.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_capacitance(corner, tmp_path):
    netlist = extracted_netlist(CELL)
    settings = CORNERS[corner]
    simulated = capacitances(ngspice(tmp_path, deck(settings, netlist)), settings["vdd"])
    committed, offsets = check_capacitance(simulated, liberty_path(corner))
    for edge in EDGES:
        print(f"{corner}: {CELL}/{PIN} {edge} deck {simulated[edge]:.4f} fF, "
              f"Liberty {committed[edge]:.4f} fF ({offsets[edge]:+.2%})")
