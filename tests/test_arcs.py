# ----------------------------------------------------------------------------
# test_arcs.py : tests of timing arc extraction
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from toniq.arcs import Arc, combinational_arcs, sdf_cond, slowest, when
from toniq.function import parse, truth_table


def arcs_of(text, inputs, output="Y"):
    return combinational_arcs(inputs, output, truth_table(parse(text), inputs))


# ----------------------------------------------------------------------------
# Arc extraction
# ----------------------------------------------------------------------------

def test_nand4():
    arcs = arcs_of("!(A&B&C&D)", ["A", "B", "C", "D"])
    assert [arc.related for arc in arcs] == ["A", "B", "C", "D"]
    expected_when = {"A": "B&C&D", "B": "A&C&D", "C": "A&B&D", "D": "A&B&C"}
    for arc in arcs:
        assert arc.sense == "negative_unate"
        assert arc.timing_type == "combinational"
        assert len(arc.side_states) == 1
        assert when(arc.side_states[0]) == expected_when[arc.related]


def test_a21oi():
    arcs = {arc.related: arc for arc in arcs_of("!((A1&A2)|B1)", ["A1", "A2", "B1"])}
    assert arcs["B1"].side_states == (
        (("A1", 0), ("A2", 0)),
        (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0)),
    )
    assert arcs["A1"].side_states == ((("A2", 1), ("B1", 0)),)
    assert sdf_cond(arcs["A1"].side_states[0]) == "A2 == 1'b1 && B1 == 1'b0"
    assert all(arc.sense == "negative_unate" for arc in arcs.values())


def test_mux2_select_is_non_unate():
    arcs = {arc.related: arc for arc in arcs_of("(A0&!S)|(A1&S)", ["A0", "A1", "S"])}
    select = arcs["S"]
    assert select.sense == "non_unate"
    assert len(select.side_states) == 2
    assert {select.state_sense(state) for state in select.side_states} == {
        "positive_unate", "negative_unate"}
    assert select.state_sense((("A0", 0), ("A1", 1))) == "positive_unate"
    assert arcs["A0"].sense == "positive_unate"


def test_single_input_and_constant():
    arcs = arcs_of("!A", ["A"])
    assert arcs == [Arc("Y", "A", "negative_unate", "combinational", ((),))]
    assert when(()) == "" and sdf_cond(()) == ""
    assert arcs_of("A|!A", ["A"]) == []


def test_bad_table_and_arc():
    with pytest.raises(ValueError):
        combinational_arcs(["A"], "Y", 0b10000)
    with pytest.raises(ValueError):
        Arc("Y", "S", "non_unate", "combinational", ((("A", 0),),))
    with pytest.raises(ValueError):
        when((("A", 2),))


# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

def test_slowest_picks_each_entry():
    delays = [np.array([[5.0, 1.0]]), np.array([[2.0, 3.0]])]
    transitions = [np.array([[50.0, 10.0]]), np.array([[20.0, 30.0]])]
    delay, transition, index = slowest(delays, transitions)
    assert delay.tolist() == [[5.0, 3.0]]
    assert transition.tolist() == [[50.0, 30.0]]
    assert index.tolist() == [[0, 1]]


@pytest.mark.parametrize("delays, transitions", [
    ([np.zeros(2), np.zeros(3)], [np.zeros(2), np.zeros(3)]),
    ([np.zeros(2)], [np.zeros(3)]),
    ([], []),
    ([np.zeros(2), np.array([1.0, np.nan])], [np.zeros(2), np.zeros(2)]),
    ([np.zeros(2)], [np.array([np.nan, 1.0])]),
])
def test_slowest_rejects(delays, transitions):
    with pytest.raises(ValueError):
        slowest(delays, transitions)
