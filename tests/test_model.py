# ----------------------------------------------------------------------------
# test_model.py : tests of the typed cell model
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from liberty.parser import parse_liberty

from test_liberty_write import CORNER, HEADER, KIT, NS, PS, FF, DRIVERS, close
from toniq.liberty import model, write
from toniq.liberty.model import ModelError, SideState, StateCapacitance, Table

SLEWS = [10 * PS, 100 * PS]
LOADS = [1 * FF, 4 * FF, 16 * FF]
MUX = "test_mux2"
FUNCTION = "(A0&!S)|(A1&S)"


def table(rows, positive=False):
    return Table(SLEWS, LOADS, [[value * PS for value in row] for row in rows], positive=positive)


def tables(rise, fall, rise_slew=(20, 21, 22), fall_slew=(30, 31, 32)):
    """Delay rows in ps for each edge; transitions one flat row per edge, repeated on every slew."""
    return {"cell_rise": table(rise), "rise_transition": table([rise_slew] * 2, True),
            "cell_fall": table(fall), "fall_transition": table([fall_slew] * 2, True)}


# ----------------------------------------------------------------------------
# Default group
# ----------------------------------------------------------------------------

FIRST = [[50, 60, 70], [80, 90, 100]]
SECOND = [[55, 58, 75], [78, 95, 99]]


@pytest.mark.parametrize("first_slower", [True, False])
def test_default_takes_slowest_state_entry_by_entry(first_slower):
    """Each state is slower at some entries; swapping the states swaps the winners, not the result."""
    one = SideState((("A1", 0), ("S", 0)), "positive_unate", tables(FIRST, SECOND, (1, 2, 3), (4, 5, 6)))
    two = SideState((("A1", 1), ("S", 0)), "positive_unate", tables(SECOND, FIRST, (7, 8, 9), (10, 11, 12)))
    states = [one, two] if first_slower else [two, one]
    groups = model.arc_groups("A0", "combinational", "positive_unate", states)
    default = groups[0]
    assert default.when is None and [group.when for group in groups[1:]] == \
        [("!A1&!S" if state is one else "A1&!S") for state in states]
    expected_rise = [[55, 60, 75], [80, 95, 100]]
    assert default.cell_rise.array == close(np.array(np_ps(expected_rise)))
    assert default.cell_fall.array == close(np.array(np_ps(expected_rise)))
    # Rise: FIRST is one's rise, SECOND two's, so the winner's own transition row comes along
    rise_from = [[two, one, two], [one, two, one]]
    for row in range(2):
        for column in range(3):
            winner = rise_from[row][column]
            loser = two if winner is one else one
            assert default.rise_transition.values[row][column] == winner.tables["rise_transition"].values[row][column]
            assert default.fall_transition.values[row][column] == loser.tables["fall_transition"].values[row][column]


def np_ps(rows):
    return [[value * PS for value in row] for row in rows]


def test_default_needs_common_axes():
    one = SideState((("B", 0),), "negative_unate", tables(FIRST, FIRST))
    shifted = dict(tables(SECOND, SECOND), cell_rise=Table([10 * PS, 200 * PS], LOADS, np_ps(SECOND)),
                   rise_transition=Table([10 * PS, 200 * PS], LOADS, np_ps([[1, 2, 3]] * 2), positive=True))
    two = SideState((("B", 1),), "negative_unate", shifted)
    with pytest.raises(ModelError, match="different axes"):
        model.arc_groups("A", "combinational", "negative_unate", [one, two])


def test_no_state_fails():
    with pytest.raises(ModelError, match="no side state"):
        model.arc_groups("A", "combinational", "negative_unate", [])
    with pytest.raises(ModelError, match="no side state groups"):
        model.default_group([], "negative_unate")


def test_single_state_has_no_when():
    groups = model.arc_groups("A", "combinational", "negative_unate",
                              [SideState((("B", 1),), "negative_unate", tables(FIRST, SECOND))])
    assert len(groups) == 1 and groups[0].when is None and groups[0].sdf_cond is None


# ----------------------------------------------------------------------------
# Opposite senses in one arc
# ----------------------------------------------------------------------------

def mux_cell():
    select = model.arc_groups("S", "combinational", "non_unate", [
        SideState((("A0", 0), ("A1", 1)), "positive_unate", tables(FIRST, SECOND)),
        SideState((("A0", 1), ("A1", 0)), "negative_unate", tables(SECOND, FIRST))])
    data = [group for related, other in (("A0", "A1"), ("A1", "A0")) for group in model.arc_groups(
        related, "combinational", "positive_unate",
        [SideState(((other, level), ("S", int(related == "A1"))), "positive_unate", tables(FIRST, FIRST))
         for level in (0, 1)])]
    inputs = [model.Pin(pin, "input", rise_capacitance=2 * FF, fall_capacitance=2 * FF,
                        states=(StateCapacitance(None, 2 * FF, 2 * FF),)) for pin in ("A0", "A1", "S")]
    output = model.Pin("X", "output", function=FUNCTION, timing=tuple(data + select))
    return model.Cell(MUX, CORNER.name, 50 * PS, tuple(inputs + [output]))


def test_writer_keeps_each_state_sense():
    text = write.library("toniq_test_lib", KIT, CORNER, HEADER, [mux_cell()], {MUX: 5.0}, DRIVERS)
    groups = [group for group in parse_liberty(text).get_group("cell", MUX).get_group("pin", "X").get_groups("timing")
              if str(group["related_pin"]).strip('"') == "S"]
    senses = {str(group["when"]).strip('"') if "when" in group else None: str(group["timing_sense"]) for group in groups}
    assert senses == {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate", None: "non_unate"}
    default = [group for group in groups if "when" not in group][0]
    expected = np.array([[55, 60, 75], [80, 95, 100]]) * PS / NS
    assert default.get_group("cell_rise").get_array("values") == close(expected)


def test_round_trip():
    cell = mux_cell()
    assert model.from_json(model.to_json(cell)) == cell


# ----------------------------------------------------------------------------
# Capacitance over side states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("large_first", [True, False])
def test_largest_capacitance_keeps_its_own_rise_and_fall(large_first):
    """The larger mean wins even where the other state has the larger rise."""
    large = StateCapacitance("!A1&A2", 2.0 * FF, 3.0 * FF)
    small = StateCapacitance("A1&!A2", 2.2 * FF, 2.4 * FF)
    chosen = model.largest_capacitance([large, small] if large_first else [small, large])
    assert chosen is large
    assert (chosen.rise, chosen.fall) == (2.0 * FF, 3.0 * FF)


def test_capacitance_with_no_state_fails():
    with pytest.raises(ModelError, match="no side state capacitance"):
        model.largest_capacitance([])
    with pytest.raises(ModelError, match="input A has no capacitance measured in a side state"):
        model.Pin("A", "input", rise_capacitance=FF, fall_capacitance=FF, states=())


def test_spread():
    pin = model.Pin("B1", "input", rise_capacitance=3 * FF, fall_capacitance=3 * FF,
                    states=(StateCapacitance("!A1&!A2", 3 * FF, 3 * FF), StateCapacitance("A1&!A2", 2 * FF, 2.5 * FF)))
    assert pin.spread() == pytest.approx(0.25)


# ----------------------------------------------------------------------------
# Function and when strings
# ----------------------------------------------------------------------------

def stored():
    return model.to_json(mux_cell())


def output_of(data):
    return next(pin for pin in data["pins"] if pin["name"] == "X")


def test_function_naming_a_missing_pin_fails():
    data = stored()
    output_of(data)["function"] = "(A0&!S)|(A2&S)"
    with pytest.raises(ModelError, match=r"function .* does not parse .*unknown pin 'A2'"):
        model.from_json(data)


@pytest.mark.parametrize("when, words", [
    ("A0&&!A1", "does not parse"),
    ("A0&!Q", "does not parse"),
    ("A0&!S", "does not parse"),
    ("A0|A1", "holds in 3 states"),
    ("", "does not parse"),
])
def test_when_that_does_not_parse_fails(when, words):
    data = stored()
    group = next(group for group in output_of(data)["timing"] if group["related_pin"] == "S" and group["when"])
    group["when"] = when
    with pytest.raises(ModelError, match=words):
        model.from_json(data)


def test_when_of_state_capacitance_checked():
    data = stored()
    data["pins"][0]["states"][0]["when"] = "A1&&S"
    with pytest.raises(ModelError, match="does not parse"):
        model.from_json(data)


def test_arc_needs_one_default_group():
    data = stored()
    output_of(data)["timing"] = [group for group in output_of(data)["timing"]
                                 if not (group["related_pin"] == "S" and group["when"] is None)]
    with pytest.raises(ModelError, match="arc S->X has 0 groups without when"):
        model.from_json(data)


@pytest.mark.parametrize("data, words", [
    (None, "not a cell record"),
    ({"cell": MUX}, "no pins"),
    ("text", "not a cell record"),
])
def test_garbled_record_fails(data, words):
    with pytest.raises(ModelError, match=words):
        model.from_json(data)


# ----------------------------------------------------------------------------
# Arcs against the function
# ----------------------------------------------------------------------------

def group_of(data, related, when):
    return next(group for group in output_of(data)["timing"]
                if group["related_pin"] == related and group["when"] == when)


def test_default_below_both_states_fails():
    """The A0->X default group with its cell_rise halved, so that it lies below both states."""
    data = stored()
    default = group_of(data, "A0", None)
    default["cell_rise"]["values"] = [[value / 2 for value in row] for row in default["cell_rise"]["values"]]
    with pytest.raises(ModelError, match=f"{MUX}: .*arc A0->X: the default group is not the slowest side state"):
        model.from_json(data)


@pytest.mark.parametrize("kept, dropped", [("!A1&!S", "A1&!S"), ("A1&!S", "!A1&!S")])
def test_side_state_with_two_groups_fails(kept, dropped):
    """Two A0->X groups for one side state and none for the other, in both orders."""
    data = stored()
    group_of(data, "A0", dropped).update(when=kept, sdf_cond=group_of(data, "A0", kept)["sdf_cond"])
    with pytest.raises(ModelError, match=f"{MUX}: .*arc A0->X: side state '{kept}' has two groups"):
        model.from_json(data)


def test_when_that_does_not_sensitise_fails():
    """With S high the output follows A1, so A0 does not reach X in A1&S."""
    data = stored()
    group_of(data, "A0", "A1&!S").update(when="A1&S", sdf_cond="A1 == 1'b1 && S == 1'b1")
    with pytest.raises(ModelError, match=f"{MUX}: .*arc A0->X: when 'A1&S' is not a state in which the output "
                                         "follows A0"):
        model.from_json(data)


@pytest.mark.parametrize("when, stored_sense, sense", [
    ("!A0&A1", "negative_unate", "positive_unate"),
    ("A0&!A1", "positive_unate", "negative_unate"),
])
def test_state_with_the_wrong_sense_fails(when, stored_sense, sense):
    data = stored()
    group_of(data, "S", when)["timing_sense"] = stored_sense
    with pytest.raises(ModelError, match=f"{MUX}: .*arc S->X: state '{when}' is {stored_sense}, but its function "
                                         f"makes it {sense}"):
        model.from_json(data)


def nand_cell():
    timing = [group for related, other in (("A", "B"), ("B", "A")) for group in model.arc_groups(
        related, "combinational", "negative_unate",
        [SideState(((other, 1),), "negative_unate", tables(FIRST, SECOND))])]
    inputs = [model.Pin(pin, "input", rise_capacitance=2 * FF, fall_capacitance=2 * FF,
                        states=(StateCapacitance(None, 2 * FF, 2 * FF),)) for pin in ("A", "B")]
    output = model.Pin("Y", "output", function="!(A&B)", timing=tuple(timing))
    return model.Cell("test_nand2", CORNER.name, 50 * PS, tuple(inputs + [output]))


def test_single_state_arc_with_when_fails():
    """A nand2 arc holds one state, so a group with when beside its default group is refused."""
    data = model.to_json(nand_cell())
    output = next(pin for pin in data["pins"] if pin["name"] == "Y")
    output["timing"].append(dict(output["timing"][0], when="B", sdf_cond="B == 1'b1"))
    with pytest.raises(ModelError, match="test_nand2: .*arc A->Y has one side state in its function but groups "
                                         "with when"):
        model.from_json(data)
