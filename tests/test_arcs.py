# ----------------------------------------------------------------------------
# test_arcs.py : tests of timing arc extraction
# ----------------------------------------------------------------------------

import re

import pytest

from toniq.arcs import Arc, combinational_arcs, function_arcs, named_state, sdf_cond, when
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
    assert when(arcs["B1"].side_states[2]) == "A1&!A2"
    assert all(arc.sense == "negative_unate" for arc in arcs.values())
    assert arcs["B1"].state_senses == ("negative_unate",) * 3


def test_mux2_select_is_non_unate():
    arcs = {arc.related: arc for arc in arcs_of("(A0&!S)|(A1&S)", ["A0", "A1", "S"])}
    select = arcs["S"]
    assert select.sense == "non_unate"
    assert len(select.side_states) == 2
    assert {select.state_sense(state) for state in select.side_states} == {
        "positive_unate", "negative_unate"}
    assert select.state_sense((("A0", 0), ("A1", 1))) == "positive_unate"
    assert select.state_sense((("A0", 1), ("A1", 0))) == "negative_unate"
    for data in ("A0", "A1"):
        assert arcs[data].sense == "positive_unate"
        assert arcs[data].state_senses == ("positive_unate", "positive_unate")
    assert arcs["A0"].side_states == ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)))
    assert arcs["A1"].side_states == ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1)))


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
# Stored conditions
# ----------------------------------------------------------------------------

A21OI_B1 = {arc.related: arc for arc in function_arcs(["A1", "A2", "B1"], "Y", "!((A1&A2)|B1)")}["B1"].side_states


def test_function_arcs_follow_truth_table():
    assert function_arcs(["A1", "A2", "B1"], "Y", "!((A1*A2)+B1)") == arcs_of("!((A1&A2)|B1)", ["A1", "A2", "B1"])


def test_canonical_when_names_its_state():
    assert [named_state(when(state), A21OI_B1) for state in A21OI_B1] == list(A21OI_B1)
    assert named_state("", [()]) == ()


@pytest.mark.parametrize("text, canonical", [("!A2&A1", "A1&!A2"), ("A1 & !A2", "A1&!A2"), ("!(A1|A2)", "!A1&!A2"),
                                             ("(!A1)&(A2)", "!A1&A2")])
def test_other_spelling_refused_with_canonical_form(text, canonical):
    with pytest.raises(ValueError, match=re.escape(f"when {text!r} must be written {canonical!r}")):
        named_state(text, A21OI_B1)


@pytest.mark.parametrize("text", ["A1&A2", "A1", "A1&!A2&B1", "A1&!A3", "A1&&"])
def test_when_of_no_side_state_refused(text):
    """A1&A2 holds the output low whatever B1 does, so it is no side state of B1's arc."""
    with pytest.raises(ValueError, match=re.escape(f"when {text!r} names none of the side states "
                                                   "'!A1&!A2', '!A1&A2', 'A1&!A2'")):
        named_state(text, A21OI_B1)
