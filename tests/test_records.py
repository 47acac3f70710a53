# ----------------------------------------------------------------------------
# test_records.py : tests of side states in stored cell records
# ----------------------------------------------------------------------------

import json
import re
from types import SimpleNamespace

import pytest

from test_characterise import whole_record
from test_cli import build, liberty_ready
from toniq import arcs, characterise, cli, function
from toniq.corners import Corner
from toniq.liberty import model

PS = 1e-12
FF = 1e-15
SLEWS = [10 * PS, 100 * PS]
LOADS = [1 * FF, 10 * FF]
A21OI = "sg13g2_a21oi_1"
NAND2 = "sg13g2_nand2_1"

# Side states of each arc and the canonical when of each, as cell_tables writes them
A21OI_STATES = {
    "A1": [(("A2", 1), ("B1", 0))],
    "A2": [(("A1", 1), ("B1", 0))],
    "B1": [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))],
}
A21OI_WHENS = {"A1": ["A2&!B1"], "A2": ["A1&!B1"], "B1": ["!A1&!A2", "!A1&A2", "A1&!A2"]}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def tables(scale):
    values = [[scale * 20 * PS, scale * 40 * PS], [scale * 30 * PS, scale * 50 * PS]]
    return {name: model.Table(SLEWS, LOADS, values, positive=name.endswith("transition"))
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


def a21oi(corner):
    """A whole a21oi_1 record: each side state its own tables and its own capacitance."""
    timing = []
    for related, states in A21OI_STATES.items():
        measured = [model.SideState(state, "negative_unate", tables(1 + 0.1 * index))
                    for index, state in enumerate(states)]
        timing += model.arc_groups(related, "combinational", "negative_unate", measured)
    pins = []
    for pin, whens in A21OI_WHENS.items():
        states = tuple(model.StateCapacitance(when, (1.5 + 0.1 * index) * FF, (1.6 + 0.1 * index) * FF)
                       for index, when in enumerate(whens))
        largest = model.largest_capacitance(states)
        pins.append(model.Pin(pin, "input", rise_capacitance=largest.rise, fall_capacitance=largest.fall,
                              states=states))
    pins.append(model.Pin("Y", "output", function="!((A1*A2)+B1)", timing=tuple(timing)))
    refinement = tuple(model.Refinement(related, "Y", edge) for related in A21OI_STATES for edge in ("rise", "fall"))
    cell = model.Cell(A21OI, corner.name, 50 * PS, tuple(pins), refinement)
    return json.loads(json.dumps(characterise.stored_cell(cell, corner)))


def nand2(corner):
    """A whole nand2_1 record, whose arcs have one side state each and so no when."""
    pins = [model.Pin(pin, "input", rise_capacitance=1.5 * FF, fall_capacitance=1.6 * FF,
                      states=(model.StateCapacitance(other, 1.5 * FF, 1.6 * FF),))
            for pin, other in (("A", "B"), ("B", "A"))]
    timing = [group for pin, other in (("A", "B"), ("B", "A"))
              for group in model.arc_groups(pin, "combinational", "negative_unate",
                                            [model.SideState(((other, 1),), "negative_unate", tables(1.0))])]
    pins.append(model.Pin("Y", "output", function="!(A&B)", timing=tuple(timing)))
    cell = model.Cell(NAND2, corner.name, 50 * PS, tuple(pins))
    return json.loads(json.dumps(characterise.stored_cell(cell, corner)))


def pin_of(record, name):
    return next(pin for pin in record["pins"] if pin["name"] == name)


def groups_from(record, related):
    return [group for group in pin_of(record, "Y")["timing"] if group["related_pin"] == related]


def state_group(record, related, when):
    return next(group for group in groups_from(record, related) if group["when"] == when)


def liberty_run(tmp_path, monkeypatch, build, liberty_cache, cell, change=None):
    """The liberty stage on stored records of a passed run, the record of CELL built and changed in place."""
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache,
                                      json.dumps(whole_record("sg13g2_inv_1")))
    record = {A21OI: a21oi, NAND2: nand2}[cell](corner)
    if change:
        change(record)
    path = cli.table_path(kit, corner, cell)
    path.write_text(json.dumps(record))
    return cli.main(["liberty", "--profile", name]), path, cli.library_path(kit, corner)


def refused(capsys, path, library, words):
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "Traceback" not in error, error
    assert f"{path.name} is not whole: " in error and words in error, error
    assert not library.exists()


# ----------------------------------------------------------------------------
# Whole records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [A21OI, NAND2])
def test_whole_record_passes(cell, tmp_path, monkeypatch, capsys, build, liberty_cache):
    result, path, library = liberty_run(tmp_path, monkeypatch, build, liberty_cache, cell)
    assert result == 0, capsys.readouterr().err
    assert f"cell ({cell})" in library.read_text()


def test_helper_holds_measured_states():
    """The helper's states are those cell_tables measures, so that the refusals below test the check."""
    inputs = ["A1", "A2", "B1"]
    made = SimpleNamespace(inputs=inputs, outputs=["Y"],
                           tables={"Y": function.truth_table(function.parse("!((A1*A2)+B1)"), inputs)})
    record = a21oi(Corner("tt", 1.2, 27))
    for pin, whens in A21OI_WHENS.items():
        assert [state.when for state in characterise.switchings(made, pin)] == whens
        assert [state["when"] for state in pin_of(record, pin)["states"]] == whens


# ----------------------------------------------------------------------------
# Side state conditions
# ----------------------------------------------------------------------------

def reordered_group(record):
    state_group(record, "B1", "A1&!A2")["when"] = "!A2&A1"


def reordered_capacitance(record):
    pin_of(record, "B1")["states"][2]["when"] = "!A2&A1"


def foreign_group(record):
    group = state_group(record, "B1", "A1&!A2")
    group["when"], group["sdf_cond"] = "A1&A2", "A1 == 1'b1 && A2 == 1'b1"


def foreign_capacitance(record):
    pin_of(record, "B1")["states"][2]["when"] = "A1&A2"


def wrong_sdf_cond(record):
    state_group(record, "B1", "A1&!A2")["sdf_cond"] = "A2 == 1'b0 && A1 == 1'b1"


@pytest.mark.parametrize("change, words", [
    (reordered_group, f"{A21OI}: output Y: timing group from B1: when '!A2&A1' must be written 'A1&!A2', the canonical "
                      "form of that side state"),
    (reordered_capacitance, f"{A21OI}: input B1: capacitance when '!A2&A1' must be written 'A1&!A2'"),
    (foreign_group, f"{A21OI}: arc B1->Y: when 'A1&A2' is not a state in which the output follows B1"),
    (foreign_capacitance, f"{A21OI}: input B1: capacitance when 'A1&A2' names none of the side states "
                          "'!A1&!A2', '!A1&A2', 'A1&!A2'"),
    (wrong_sdf_cond, f"{A21OI}: output Y: timing group from B1: sdf_cond \"A2 == 1'b0 && A1 == 1'b1\" of when "
                     "'A1&!A2' must be \"A1 == 1'b1 && A2 == 1'b0\""),
], ids=["reordered_group", "reordered_capacitance", "foreign_group", "foreign_capacitance", "sdf_cond"])
def test_condition_refused(change, words, tmp_path, monkeypatch, capsys, build, liberty_cache):
    result, path, library = liberty_run(tmp_path, monkeypatch, build, liberty_cache, A21OI, change)
    assert result == 1
    refused(capsys, path, library, words)


# ----------------------------------------------------------------------------
# Capacitance states
# ----------------------------------------------------------------------------

def removed(record):
    del pin_of(record, "B1")["states"][1]


def duplicated(record):
    states = pin_of(record, "B1")["states"]
    states.append(dict(states[0]))


def renamed(record):
    pin_of(record, "B1")["states"][1]["when"] = "A1&A2"


def unconditioned(record):
    pin_of(record, "A")["states"][0]["when"] = None


@pytest.mark.parametrize("cell, change, words", [
    (A21OI, removed, f"{A21OI}: input B1 has no capacitance in side state '!A1&A2', which its arcs have"),
    (A21OI, duplicated, f"{A21OI}: input B1 holds 2 capacitances in side state '!A1&!A2', not 1, one for each "
                        "arc that has it"),
    (A21OI, renamed, f"{A21OI}: input B1: capacitance when 'A1&A2' names none of the side states"),
    (NAND2, unconditioned, f"{NAND2}: input A: a capacitance has no when, but the pin switches an output only in "
                           "side states 'B'"),
], ids=["removed", "duplicated", "renamed", "unconditioned"])
def test_capacitance_states_refused(cell, change, words, tmp_path, monkeypatch, capsys, build, liberty_cache):
    result, path, library = liberty_run(tmp_path, monkeypatch, build, liberty_cache, cell, change)
    assert result == 1
    refused(capsys, path, library, words)


def test_record_check_alone():
    """The check on the model, without a run: the whole record passes and one state removed does not."""
    record = a21oi(Corner("tt", 1.2, 27))
    characterise.check_states(model.from_json(record))
    removed(record)
    with pytest.raises(ValueError, match=re.escape("input B1 has no capacitance in side state '!A1&A2'")):
        characterise.check_states(model.from_json(record))


def half_adder(whens):
    """A two-output cell, whose input A switches SUM in both states of B and COUT in B alone."""
    inputs = ["A", "B"]
    pins = [model.Pin(pin, "input", rise_capacitance=1.5 * FF, fall_capacitance=1.6 * FF,
                      states=tuple(model.StateCapacitance(when, 1.5 * FF, 1.6 * FF) for when in whens[pin]))
            for pin in inputs]
    for output, text in (("COUT", "A&B"), ("SUM", "A^B")):
        timing = []
        for arc in arcs.function_arcs(inputs, output, text):
            measured = [model.SideState(state, sense, tables(1.0))
                        for state, sense in zip(arc.side_states, arc.state_senses)]
            timing += model.arc_groups(arc.related, arc.timing_type, arc.sense, measured)
        pins.append(model.Pin(output, "output", function=text, timing=tuple(timing)))
    return model.Cell("test_ha", "tt", 50 * PS, tuple(pins))


def test_state_of_two_arcs_held_twice():
    """cell_tables measures an input once for each arc and side state, so a state that two outputs share is held
    twice."""
    made = SimpleNamespace(inputs=["A", "B"], outputs=["COUT", "SUM"],
                           tables={"COUT": 0b1000, "SUM": 0b0110})
    assert [state.when for state in characterise.switchings(made, "A")] == ["B", "!B", "B"]
    characterise.check_states(half_adder({"A": ["B", "!B", "B"], "B": ["A", "!A", "A"]}))
    with pytest.raises(ValueError, match=re.escape("test_ha: input A holds 1 capacitance in side state 'B', not 2")):
        characterise.check_states(half_adder({"A": ["B", "!B"], "B": ["A", "!A", "A"]}))
