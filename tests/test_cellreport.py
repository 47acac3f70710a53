# ----------------------------------------------------------------------------
# test_cellreport.py : tests of the characterised cell report
# ----------------------------------------------------------------------------

import json
import re

import pytest

from test_characterise import whole_record
from test_cli import liberty_ready
from toniq import cellreport, cli, layout, runs
from toniq.cellreport import CellReportError
from toniq.liberty import model
from toniq.liberty.model import SideState, StateCapacitance, Table

PS = 1e-12
FF = 1e-15
KIT = "ihp-sg13g2"
CORNER = "tt_027C_1v20"
SLEWS = [10 * PS, 100 * PS]
LOADS = [1 * FF, 4 * FF, 16 * FF]
MUX = "test_mux2"
MUX_FUNCTION = "(A0&!S)|(A1&S)"
SELECT_ONE = (("A0", 0), ("A1", 1))
SELECT_TWO = (("A0", 1), ("A1", 0))


# ----------------------------------------------------------------------------
# Hand-built cells
# ----------------------------------------------------------------------------

def delay_table(middle):
    """MIDDLE ps at the middle entry (first slew, second load) and 300 - MIDDLE ps elsewhere, so that the
    order of two states away from the middle point is the opposite of their order at it."""
    rows = [[300 - middle, middle, 300 - middle], [300 - middle] * 3]
    return Table(SLEWS, LOADS, [[value * PS for value in row] for row in rows])


def tables(rise, fall):
    slow = Table(SLEWS, LOADS, [[20 * PS] * 3] * 2, positive=True)
    return {"cell_rise": delay_table(rise), "rise_transition": slow,
            "cell_fall": delay_table(fall), "fall_transition": slow}


def make_cell(name, inputs, function_text, arcs, capacitances=None):
    """ARCS maps each related pin to (sense, [SideState]); an input not in CAPACITANCES gets 2 fF in one state."""
    capacitances = capacitances or {}
    pins = []
    for pin in inputs:
        states = tuple(capacitances.get(pin, (StateCapacitance(None, 2 * FF, 2 * FF),)))
        largest = model.largest_capacitance(states)
        pins.append(model.Pin(pin, "input", rise_capacitance=largest.rise, fall_capacitance=largest.fall,
                              states=states))
    timing = [group for related, (sense, states) in arcs.items()
              for group in model.arc_groups(related, "combinational", sense, states)]
    pins.append(model.Pin("X", "output", function=function_text, timing=tuple(timing)))
    return model.Cell(name, CORNER, 50 * PS, tuple(pins))


def mux(select_one=(100, 100), select_two=(100, 100), capacitances=None):
    """A mux2 whose select arc has the middle delays SELECT_ONE (rise, fall) with A0 low and A1 high, and
    SELECT_TWO with A0 high and A1 low."""
    data = {related: ("positive_unate", [SideState(((other, level), ("S", select)), "positive_unate",
                                                   tables(100, 100)) for level in (0, 1)])
            for related, other, select in (("A0", "A1", 0), ("A1", "A0", 1))}
    select = ("non_unate", [SideState(SELECT_ONE, "positive_unate", tables(*select_one)),
                            SideState(SELECT_TWO, "negative_unate", tables(*select_two))])
    return make_cell(MUX, ["A0", "A1", "S"], MUX_FUNCTION, dict(data, S=select), capacitances)


def render(*cells):
    return cellreport.report([(KIT, [(CORNER, list(cells))])], "RUN", "COMMIT")


def table_under(text, heading):
    """The first table after the heading that starts with HEADING, as one mapping per row."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    found = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("| ") and not line.startswith("| ---"):
            found.append([item.strip() for item in line.strip().strip("|").split("|")])
    assert found, f"no table under {heading}"
    head, *body = found
    return [dict(zip(head, row)) for row in body]


def arc_rows(text, arc):
    return [row for row in table_under(text, "### 2.1 ") if row["Arc"] == arc]


# ----------------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("one_slower_on_rise", [True, False])
def test_slowest_state_marked_on_each_edge(one_slower_on_rise):
    """One state is slower on rise and the other on fall, then the other way round."""
    fast, slow = (80, 90)
    one, two = ((slow, fast), (fast, slow)) if one_slower_on_rise else ((fast, slow), (slow, fast))
    rows = arc_rows(render(mux(one, two)), "S->X")
    assert [row["Side state"] for row in rows] == ["!A0&A1", "A0&!A1"]
    assert [row["Rise (ps)"] for row in rows] == [f"{one[0]:.1f}", f"{two[0]:.1f}"]
    assert [row["Fall (ps)"] for row in rows] == [f"{one[1]:.1f}", f"{two[1]:.1f}"]
    expected = (["yes", "no"], ["no", "yes"]) if one_slower_on_rise else (["no", "yes"], ["yes", "no"])
    assert [row["Slowest rise"] for row in rows] == expected[0]
    assert [row["Slowest fall"] for row in rows] == expected[1]
    assert {row["Rise point"] for row in rows} == {row["Fall point"] for row in rows} == {"10.0 ps, 4.00 fF"}


def test_tie_marks_first_state_alone():
    rows = arc_rows(render(mux((90, 90), (90, 90))), "S->X")
    assert [row["Slowest rise"] for row in rows] == [row["Slowest fall"] for row in rows] == ["yes", "no"]


def test_select_arc_keeps_both_senses():
    rows = arc_rows(render(mux()), "S->X")
    assert [(row["Side state"], row["Sense"]) for row in rows] == [("!A0&A1", "positive_unate"),
                                                                    ("A0&!A1", "negative_unate")]


def test_single_state_arc_lists_its_implied_state():
    """nand2 arcs hold one group without when; the state comes from the function, none for an inverter."""
    nand = make_cell("test_nand2", ["A", "B"], "!(A&B)",
                     {pin: ("negative_unate", [SideState(((other, 1),), "negative_unate", tables(70, 60))])
                      for pin, other in (("A", "B"), ("B", "A"))})
    inverter = make_cell("test_inv", ["A"], "!A",
                         {"A": ("negative_unate", [SideState((), "negative_unate", tables(50, 40))])})
    text = render(inverter, nand)
    rows = table_under(text, "### 2.1 ")
    assert [(row["Cell"], row["Arc"], row["Side state"], row["Sense"], row["Rise (ps)"], row["Fall (ps)"],
             row["Slowest rise"], row["Slowest fall"]) for row in rows] == [
        ("test_inv", "A->X", "none", "negative_unate", "50.0", "40.0", "yes", "yes"),
        ("test_nand2", "A->X", "B", "negative_unate", "70.0", "60.0", "yes", "yes"),
        ("test_nand2", "B->X", "A", "negative_unate", "70.0", "60.0", "yes", "yes")]
    assert f"No arc of {KIT} has more than one side state." in text


# ----------------------------------------------------------------------------
# Spread between side states
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("one, two, slowest", [
    ((100, 80), (80, 100), ("!A0&A1", "A0&!A1")),
    ((80, 100), (100, 80), ("A0&!A1", "!A0&A1")),
])
def test_spread_by_hand(one, two, slowest):
    """100 ps against 80 ps is a 20.0 % spread, whichever state is slower."""
    text = render(mux(one, two))
    row = next(row for row in table_under(text, "### 3.1 ") if row["Arc"] == "S->X")
    assert (row["Corner"], row["Cell"], row["States"]) == (CORNER, MUX, "2")
    assert (row["Slowest rise"], row["Slowest fall"]) == slowest
    assert (row["Rise spread (%)"], row["Fall spread (%)"]) == ("20.0", "20.0")
    assert [item["Arc"] for item in table_under(text, "### 3.1 ")] == ["A0->X", "A1->X", "S->X"]


def test_largest_spread_named_per_kit():
    text = render(mux((100, 90), (80, 100)))
    assert f"The largest spread of {KIT} is 20.0 %, on the rise edge of {MUX} S->X at {CORNER}." in text


@pytest.mark.parametrize("largest, shown", [(0, "n/a"), (1, "1100.0")])
def test_spread_needs_a_positive_largest_delay(largest, shown):
    """At a largest delay of 0 ps no spread is formed; at 1 ps against -10 ps it is 1100 %."""
    text = render(mux((largest, 100), (-10, 100)))
    row = next(row for row in table_under(text, "### 3.1 ") if row["Arc"] == "S->X")
    assert row["Rise spread (%)"] == shown


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("large_first", [True, False])
def test_capacitance_written_state_and_spread(large_first):
    """Means of 2.7 and 2.1 fF give a 22.2 % spread; the larger state is written with its own rise and fall."""
    large = StateCapacitance("A0&!A1", 2.6 * FF, 2.8 * FF)
    small = StateCapacitance("!A0&A1", 2.3 * FF, 1.9 * FF)
    cell = mux(capacitances={"S": [large, small] if large_first else [small, large]})
    rows = {row["Pin"]: row for row in table_under(render(cell), "### 4.1 ")}
    assert [rows["S"][key] for key in ("Cell", "States", "Written state", "Rise (fF)", "Fall (fF)", "Spread (%)")] \
        == [MUX, "2", "A0&!A1", "2.600", "2.800", "22.2"]
    assert [rows["A0"][key] for key in ("States", "Written state", "Spread (%)")] == ["1", "none", "0.0"]


def test_capacitance_written_from_another_state_fails():
    data = model.to_json(mux(capacitances={"S": [StateCapacitance("A0&!A1", 2.6 * FF, 2.8 * FF),
                                                 StateCapacitance("!A0&A1", 2.3 * FF, 1.9 * FF)]}))
    data["pins"][2].update(rise_capacitance=2.3 * FF, fall_capacitance=1.9 * FF)
    with pytest.raises(CellReportError, match=f"{MUX} at {CORNER}: input S is written with 2.300 and 1.900 fF"):
        render(model.from_json(data))


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------

def select_groups(data):
    """The output of a stored mux and its groups from S, in stored order (default first)."""
    output = next(pin for pin in data["pins"] if pin["direction"] == "output")
    return output, [group for group in output["timing"] if group["related_pin"] == "S"]


def test_default_axes_differ_from_states():
    """A default group stored with its own slew axis is refused by the cell model, before the report."""
    data = model.to_json(mux((100, 90), (80, 100)))
    _, groups = select_groups(data)
    for name in ("cell_rise", "rise_transition"):
        groups[0][name]["index_1"] = [10 * PS, 200 * PS]
    with pytest.raises(model.ModelError, match=f"{MUX}: .*arc S->X: the default group is not the slowest"):
        model.from_json(data)


@pytest.mark.parametrize("position", [1, 2])
def test_state_axes_differ_between_states(position):
    """A state group stored with its own slew axis is refused, whichever state it is."""
    data = model.to_json(mux((100, 90), (80, 100)))
    _, groups = select_groups(data)
    for name in ("cell_rise", "rise_transition"):
        groups[position][name]["index_1"] = [10 * PS, 200 * PS]
    with pytest.raises(model.ModelError, match=f"{MUX}: .*arc S->X.*rise tables have different axes"):
        model.from_json(data)


def test_output_without_groups_fails():
    data = model.to_json(make_cell("test_inv", ["A"], "!A",
                                   {"A": ("negative_unate", [SideState((), "negative_unate", tables(50, 40))])}))
    data["pins"][1]["timing"] = []
    with pytest.raises(model.ModelError, match="test_inv: .*no timing group from A to X"):
        model.from_json(data)


def test_constant_output_without_groups_fails():
    """The cell model takes an output whose function depends on no input, so the report refuses it."""
    cell = make_cell("test_tie", ["A"], "1", {})
    with pytest.raises(CellReportError, match=f"test_tie at {CORNER}: output X has no timing groups"):
        render(cell)


def test_cell_without_output_fails():
    cell = model.Cell("test_input", CORNER, 50 * PS, (model.Pin("A", "input", rise_capacitance=2 * FF,
                                                                fall_capacitance=2 * FF,
                                                                states=(StateCapacitance(None, 2 * FF, 2 * FF),)),))
    with pytest.raises(CellReportError, match=f"test_input at {CORNER}: no timing groups"):
        render(cell)


def test_arc_the_function_ignores_fails():
    """An inverter of A with a second input B, stored with a group from B."""
    data = model.to_json(make_cell("test_inv", ["A", "B"], "!A", {
        "A": ("negative_unate", [SideState((("B", level),), "negative_unate", tables(50, 40)) for level in (0, 1)])}))
    output = data["pins"][2]
    output["timing"].append(dict(output["timing"][0], related_pin="B"))
    with pytest.raises(model.ModelError, match="test_inv: .*arc B->X is stored, but the function '!A' does not "
                                               "depend on B"):
        model.from_json(data)


def test_state_missing_from_arc_fails():
    data = model.to_json(mux())
    output, groups = select_groups(data)
    output["timing"].remove(groups[2])
    with pytest.raises(model.ModelError, match=f"{MUX}: .*arc S->X has no group for side state A0&!A1$"):
        model.from_json(data)


def test_single_group_for_two_states_fails():
    data = model.to_json(mux())
    output, groups = select_groups(data)
    for group in groups[1:]:
        output["timing"].remove(group)
    with pytest.raises(model.ModelError, match=f"{MUX}: .*arc S->X has no group for side state !A0&A1, A0&!A1"):
        model.from_json(data)


def test_arc_of_the_function_missing_fails():
    data = model.to_json(mux())
    output, groups = select_groups(data)
    for group in groups:
        output["timing"].remove(group)
    with pytest.raises(model.ModelError, match=f"{MUX}: .*no timing group from S to X"):
        model.from_json(data)


def test_default_not_slowest_fails():
    """95 ps at the middle point of the default group, where the slower state holds 100 ps."""
    data = model.to_json(mux((100, 90), (80, 100)))
    _, groups = select_groups(data)
    groups[0]["cell_rise"]["values"][0][1] = 95 * PS
    with pytest.raises(model.ModelError, match=f"{MUX}: .*arc S->X: the default group is not the slowest"):
        model.from_json(data)


# ----------------------------------------------------------------------------
# Liberty stage
# ----------------------------------------------------------------------------

@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setattr(layout, "BUILD", folder)
    monkeypatch.setattr(layout, "REPORTS", tmp_path / "reports")
    return folder


@pytest.mark.parametrize("given", [["--report"], []])
def test_liberty_writes_the_report(given, tmp_path, monkeypatch, capsys, build, liberty_cache):
    """build/report/cells.md is written on every liberty run, reports/cells.md with --report alone."""
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache,
                                      json.dumps(whole_record("sg13g2_inv_1")))
    assert cli.main(["liberty", "--profile", name, *given]) == 0
    written = build / "report" / "cells.md"
    text = written.read_text()
    run_name = runs.stamp_of(written).read_text().strip()
    assert re.search(rf"^Generated by `toniq liberty --report` in run {run_name}, at commit \S+", text, re.M)
    listed = [row["Cell"] for row in table_under(text, f"### 2.1 {kit.name} at {corner.name}")]
    assert listed == [kit.cell(cell) for cell in cli.profile(name)["cells"]]
    committed = layout.REPORTS / "cells.md"
    assert committed.read_text() == text if given else not committed.exists()


def test_liberty_stops_on_a_garbled_cell(tmp_path, monkeypatch, capsys, build, liberty_cache):
    """A record whose default group has other axes than its state groups ends the run with a message."""
    data = model.to_json(mux((100, 90), (80, 100)))
    data["cell"] = "sg13g2_inv_1"
    for name in ("cell_fall", "fall_transition"):
        select_groups(data)[1][0][name]["index_2"] = [1 * FF, 4 * FF, 32 * FF]
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache, json.dumps(data))
    assert cli.main(["liberty", "--profile", name, "--report"]) == 1
    error = capsys.readouterr().err
    assert re.match(rf"toniq: \S+/char/{kit.name}/{corner.name}/sg13g2_inv_1\.json is not whole: sg13g2_inv_1: .*"
                    r"arc S->X: the default group is not the slowest", error) and "Traceback" not in error
    assert not (build / "report" / "cells.md").exists() and not (layout.REPORTS / "cells.md").exists()
