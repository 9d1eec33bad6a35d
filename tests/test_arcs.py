# ------------------------------------------------------------------------------
# test_arcs.py    Arc plan, side states and the slowest state
# ------------------------------------------------------------------------------

import pytest

from spl.arcs import ArcError, output_edges, plan_arcs, slowest
from spl.cells import CELLS, Cell


# ------------------------------------------------------------ side states ---

def test_inverter_has_one_arc():
    arcs = plan_arcs(CELLS["INV_RA_X1"])
    assert [(arc.input, arc.when, arc.sense, arc.members) for arc in arcs] == \
        [("A", "", "negative_unate", [{}])]


def test_states_that_keep_their_sense_share_a_when():
    mux = Cell("MUX_T", sites=1, inputs=("A0", "A1", "S"), outputs={"Y": "(A0 & !S) | (A1 & S)"})
    arcs = {(arc.input, arc.when): arc for arc in plan_arcs(mux)}
    assert arcs[("A0", "!S")].members == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert arcs[("S", "!A0 & A1")].sense == "positive_unate"
    assert arcs[("S", "A0 & !A1")].sense == "negative_unate"
    assert len(arcs) == 4


def test_each_sense_gets_its_own_when():
    xor = Cell("XOR_T", sites=1, inputs=("A", "B"), outputs={"Y": "A ^ B"})
    arcs = [(arc.input, arc.when, arc.sense) for arc in plan_arcs(xor)]
    assert ("A", "!B", "positive_unate") in arcs and ("A", "B", "negative_unate") in arcs
    assert len(arcs) == 4


@pytest.mark.parametrize("delays", [{"0": 1.0, "1": 2.0}, {"1": 2.0, "0": 1.0}])
def test_slowest_is_picked_in_either_order(delays):
    assert slowest(delays) == "1"


def test_slowest_refuses_a_missing_delay():
    with pytest.raises(ArcError):
        slowest({"0": 1.0, "1": float("nan")})
    with pytest.raises(ArcError):
        slowest({})


def test_output_edges_follow_the_function():
    xor = Cell("XOR_T", sites=1, inputs=("A", "B"), outputs={"Y": "A ^ B", "YN": "!(A ^ B)"})
    assert output_edges(xor, "A", {"B": 0}) == {1: {"Y": "rise", "YN": "fall"}, 2: {"Y": "fall", "YN": "rise"}}
    assert output_edges(xor, "A", {"B": 1}) == {1: {"Y": "fall", "YN": "rise"}, 2: {"Y": "rise", "YN": "fall"}}
