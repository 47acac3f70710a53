# ----------------------------------------------------------------------------
# test_liberty_write.py : tests of the median Liberty writer
# ----------------------------------------------------------------------------

import dataclasses
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from toniq import arcs, function, guard, waveform
from toniq.corners import Corner
from toniq.liberty import model, write
from toniq.liberty.model import EDGES
from toniq.liberty.write import WriteError

PS = 1e-12
FF = 1e-15

KIT = SimpleNamespace(library="toniq_test", power="VPWR", ground="VGND", bodies={"VPB": "power", "VNB": "ground"})
HEADER = SimpleNamespace(time_unit=1e-9, capacitance_unit=1e-12, slew_derate_from_library=1.0,
                         thresholds={key: 20.0 if "lower" in key else 80.0 if "upper" in key else 50.0
                                     for key in write.THRESHOLDS})
CORNER = Corner("tt", 1.8, 27)
# Driver waveforms of unequal shapes, so that a swapped edge shows; the rise has a second row at 60 ps, inside
# the slew range of the test tables, and the fall one row
DRIVERS = {"rise": waveform.Driver(((20e-12, waveform.Shape((0.0, 0.5, 1.0), (0.0, 0.4, 2.0))),
                                    (60e-12, waveform.Shape((0.0, 0.5, 1.0), (0.0, 1.0, 2.5))))),
           "fall": waveform.Driver(((20e-12, waveform.Shape((0.0, 0.5, 1.0), (0.0, 1.2, 1.8))),))}
NS = 1e-9
CASES = Path(__file__).parent / "cases"

INVERTER = "test_inv"
NAND2 = "test_nand2"
MUX2 = "test_mux2"
MUX_FUNCTION = "(A0 S')+(A1 S)"

# Mux arc from A0, rise edge on a 2 x 3 grid
RISE_SLEWS = [10 * PS, 100 * PS]
RISE_LOADS = [1 * FF, 5 * FF, 20 * FF]
RISE_DELAY = [[[50, 41, 62], [70, 83, 90]],
              [[46, 43, 61], [74, 80, 95]]]
RISE_TRANSITION = [[[20, 21, 22], [23, 24, 25]],
                   [[30, 31, 32], [33, 34, 35]]]

# Mux arc from A0, fall edge on a 3 x 2 grid
FALL_SLEWS = [10 * PS, 50 * PS, 200 * PS]
FALL_LOADS = [2 * FF, 30 * FF]
FALL_DELAY = [[[55, 66], [57, 80], [90, 120]],
              [[58, 65], [56, 81], [91, 119]]]
FALL_TRANSITION = [[[10, 11], [12, 13], [14, 15]],
                   [[40, 41], [42, 43], [44, 45]]]


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def edge(slews, loads, delay, transition):
    return {"slews": slews, "loads": loads, "unresolved": [],
            "delay": (np.asarray(delay, dtype=float) * PS).tolist(),
            "transition": (np.asarray(transition, dtype=float) * PS).tolist()}


def flat_edge(delay, transition, states=1, slews=RISE_SLEWS, loads=RISE_LOADS):
    shape = (states, len(slews), len(loads))
    return edge(slews, loads, np.full(shape, delay), np.full(shape, transition))


def flat_arc(related, states, rise, fall, output="Y", sense="negative_unate"):
    return {"related": related, "output": output, "sense": sense, "timing_type": "combinational",
            "states": states, "edges": {"rise": flat_edge(*rise, len(states)), "fall": flat_edge(*fall, len(states))}}


def record(cell, inputs, text, arcs, output="Y"):
    return {"cell": cell, "corner": CORNER.name, "inputs": inputs, "outputs": [output], "functions": {output: text},
            "pins": {pin: {"rise": 1.5 * FF, "fall": 1.7 * FF} for pin in inputs}, "arcs": arcs}


def inverter(rise=(20, 12), fall=(30, 18)):
    """Flat tables, so a path's arrival is a plain sum of delays."""
    return record(INVERTER, ["A"], "!A", [flat_arc("A", [[]], rise, fall)])


def nand2(rise=(25, 14), fall=(45, 16)):
    return record(NAND2, ["A", "B"], "!(A&B)", [flat_arc("A", [[["B", 1]]], rise, fall),
                                                 flat_arc("B", [[["A", 1]]], rise, fall)])


def mux2():
    arc = {"related": "A0", "output": "X", "sense": "positive_unate", "timing_type": "combinational",
           "states": [[["A1", 0], ["S", 0]], [["A1", 1], ["S", 0]]],
           "edges": {"rise": edge(RISE_SLEWS, RISE_LOADS, RISE_DELAY, RISE_TRANSITION),
                     "fall": edge(FALL_SLEWS, FALL_LOADS, FALL_DELAY, FALL_TRANSITION)}}
    side_arcs = [flat_arc("A1", [[["A0", 0], ["S", 1]]], (30, 12), (35, 14), "X", "positive_unate"),
                 flat_arc("S", [[["A0", 0], ["A1", 1]]], (40, 15), (45, 16), "X", "non_unate")]
    return record(MUX2, ["A0", "A1", "S"], MUX_FUNCTION, [arc, *side_arcs], output="X")


def close(expected):
    """Written numbers carry six significant digits."""
    return pytest.approx(expected, rel=1e-6, abs=0)


def cell_of(record):
    """A library cell from a synthetic record, through the model's own arc grouping. Side states and senses
    come from the function; a record arc with one table for several states gives each state that table."""
    if isinstance(record, model.Cell):
        return record
    inputs = record["inputs"]
    pins = [model.Pin(pin, "input", rise_capacitance=caps["rise"], fall_capacitance=caps["fall"],
                      states=(model.StateCapacitance(None, caps["rise"], caps["fall"]),))
            for pin, caps in record["pins"].items()]
    timing = {output: [] for output in record["outputs"]}
    for item in record["arcs"]:
        output = item["output"]
        table = function.truth_table(function.parse(record["functions"][output], pins=inputs), inputs)
        arc = {found.related: found for found in arcs.combinational_arcs(inputs, output, table)}[item["related"]]
        states = []
        for index, levels in enumerate(arc.side_states):
            tables = {}
            for name, side in item["edges"].items():
                stored = index if len(side["delay"]) == len(arc.side_states) else 0
                tables[f"cell_{name}"] = model.Table(side["slews"], side["loads"], side["delay"][stored])
                tables[f"{name}_transition"] = model.Table(side["slews"], side["loads"], side["transition"][stored],
                                                           positive=True)
            states.append(model.SideState(levels, arc.state_senses[index], tables))
        timing[output] += model.arc_groups(arc.related, arc.timing_type, arc.sense, states)
    pins += [model.Pin(output, "output", function=record["functions"][output], timing=tuple(timing[output]))
             for output in record["outputs"]]
    return model.Cell(record["cell"], record["corner"], 50 * PS, tuple(pins))


def library_text(records=None, areas=None):
    records = records if records is not None else [inverter(), nand2(), mux2()]
    cells = [cell_of(record) for record in records]
    areas = areas if areas is not None else {cell.name: 3.75 for cell in cells}
    return write.library("toniq_test_lib", KIT, CORNER, HEADER, cells, areas, DRIVERS)


def write_library(folder, records=None):
    path = folder / "toniq_test_lib.lib"
    path.write_text(library_text(records))
    return path


# ----------------------------------------------------------------------------
# Written groups
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def parsed():
    return parse_liberty(library_text())


def timing_groups(parsed, cell, pin, related=None):
    groups = parsed.get_group("cell", cell).get_group("pin", pin).get_groups("timing")
    return [group for group in groups if related is None or str(group["related_pin"]).strip('"') == related]


def values(group, name):
    return group.get_group(name).get_array("values")


def test_default_group_takes_slowest_state(parsed):
    groups = timing_groups(parsed, MUX2, "X", "A0")
    default = [group for group in groups if "when" not in group]
    assert len(default) == 1
    for name, delays, transitions in (("rise", RISE_DELAY, RISE_TRANSITION), ("fall", FALL_DELAY, FALL_TRANSITION)):
        delays, transitions = np.asarray(delays), np.asarray(transitions)
        slowest = np.argmax(delays, axis=0)

        # Both states must win somewhere, or the test shows nothing
        assert set(slowest.flat) == {0, 1}
        expected_delay = np.take_along_axis(delays, slowest[np.newaxis], axis=0)[0] * PS / NS
        expected_transition = np.take_along_axis(transitions, slowest[np.newaxis], axis=0)[0] * PS / NS
        assert values(default[0], f"cell_{name}") == close(expected_delay)
        assert values(default[0], f"{name}_transition") == close(expected_transition)


def test_state_groups(parsed):
    groups = [group for group in timing_groups(parsed, MUX2, "X", "A0") if "when" in group]
    conditions = {str(group["when"]).strip('"'): str(group["sdf_cond"]).strip('"') for group in groups}
    assert conditions == {"!A1&!S": "A1 == 1'b0 && S == 1'b0", "A1&!S": "A1 == 1'b1 && S == 1'b0"}
    by_when = {str(group["when"]).strip('"'): group for group in groups}
    for state, when in enumerate(("!A1&!S", "A1&!S")):
        assert values(by_when[when], "cell_rise") == close(np.asarray(RISE_DELAY[state]) * PS / NS)
        assert values(by_when[when], "fall_transition") == close(np.asarray(FALL_TRANSITION[state]) * PS / NS)


def with_group(cell, output, index, **changes):
    """CELL with one timing group of OUTPUT changed; the model takes any spelling of a side state."""
    pins = []
    for pin in cell.pins:
        if pin.name == output:
            timing = list(pin.timing)
            timing[index] = dataclasses.replace(timing[index], **changes)
            pin = dataclasses.replace(pin, timing=tuple(timing))
        pins.append(pin)
    return dataclasses.replace(cell, pins=tuple(pins))


def state_group_index(cell, when):
    return next(index for index, group in enumerate(cell.pin("X").timing) if group.when == when)


@pytest.mark.parametrize("when, sdf_cond, words", [
    ("!S&A1", "A1 == 1'b1 && S == 1'b0", "when '!S&A1' must be written 'A1&!S'"),
    ("A1 & !S", "A1 == 1'b1 && S == 1'b0", "when 'A1 & !S' must be written 'A1&!S'"),
    ("A1&!S", "S == 1'b0 && A1 == 1'b1", "sdf_cond \"S == 1'b0 && A1 == 1'b1\" of when 'A1&!S' must be "
                                         "\"A1 == 1'b1 && S == 1'b0\""),
])
def test_condition_in_another_form_refused(when, sdf_cond, words):
    """The Monte Carlo stage matches side states by their when string, so only the canonical form is written."""
    cell = cell_of(mux2())
    changed = with_group(cell, "X", state_group_index(cell, "A1&!S"), when=when, sdf_cond=sdf_cond)
    with pytest.raises(WriteError) as error:
        library_text([changed])
    assert str(error.value).startswith(f"{MUX2}: output X: timing group from A0: {words}"), error.value


def test_canonical_conditions_written():
    cell = cell_of(mux2())
    same = with_group(cell, "X", state_group_index(cell, "A1&!S"), when="A1&!S")
    assert library_text([same]) == library_text([mux2()])


def test_single_state_arc_has_no_condition(parsed):
    groups = timing_groups(parsed, NAND2, "Y")
    assert len(groups) == 2
    assert not any("when" in group or "sdf_cond" in group for group in groups)


def test_one_template_per_shape(parsed):
    templates = [template for template in parsed.get_groups("lu_table_template")
                 if not str(template.args[0]).startswith(write.WAVEFORM_TEMPLATE)]
    shapes = {str(template.args[0]): (template.get_array("index_1").size, template.get_array("index_2").size)
              for template in templates}
    assert len(shapes) == len(templates)
    assert sorted(shapes.values()) == [(2, 3), (3, 2)]
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing"):
                for table in group.groups:
                    shape = (table.get_array("index_1").size, table.get_array("index_2").size)
                    assert shapes[str(table.args[0])] == shape


def test_units(parsed):
    assert str(parsed["time_unit"]).strip('"') == "1ns"
    assert [str(item) for item in parsed["capacitive_load_unit"]] == ["1", "pf"]
    table = timing_groups(parsed, MUX2, "X")[0].get_group("cell_rise")
    assert table.get_array("index_1").ravel() == close([0.01, 0.1])
    assert table.get_array("index_2").ravel() == close([0.001, 0.005, 0.02])
    pin = parsed.get_group("cell", MUX2).get_group("pin", "A0")
    assert float(pin["rise_capacitance"]) == close(0.0015)
    assert float(pin["fall_capacitance"]) == close(0.0017)
    assert float(pin["capacitance"]) == close(0.0016)


def test_function_from_parsed_expression(parsed):
    text = str(parsed.get_group("cell", MUX2).get_group("pin", "X")["function"]).strip('"')
    assert text != MUX_FUNCTION
    assert text == function.to_liberty(function.parse(MUX_FUNCTION))
    assert function.truth_table(function.parse(text), ["A0", "A1", "S"]) == \
        function.truth_table(function.parse(MUX_FUNCTION), ["A0", "A1", "S"])


# ----------------------------------------------------------------------------
# Pin limits
# ----------------------------------------------------------------------------

def axes_arc(related, output, rise_axes, fall_axes):
    """An arc whose rise and fall tables stand on their own (slews, loads) axes."""
    return {"related": related, "output": output, "sense": "positive_unate", "timing_type": "combinational",
            "states": [[]],
            "edges": {"rise": flat_edge(20, 12, 1, *rise_axes), "fall": flat_edge(30, 18, 1, *fall_axes)}}


def split(arcs):
    """Input A drives X and Y, so it is the related pin of two arcs."""
    return {"cell": "test_split", "corner": CORNER.name, "inputs": ["A"], "outputs": ["X", "Y"],
            "functions": {"X": "A", "Y": "A"}, "pins": {"A": {"rise": 1.5 * FF, "fall": 1.7 * FF}}, "arcs": arcs}


def pin_limit(text, cell, pin, name):
    return float(parse_liberty(text).get_group("cell", cell).get_group("pin", pin)[name])


SHORT = ([10 * PS, 100 * PS], [1 * FF, 5 * FF, 20 * FF])
LONG_LOADS = ([10 * PS, 100 * PS], [2 * FF, 30 * FF])
LONG_SLEWS = ([10 * PS, 50 * PS, 200 * PS], [1 * FF, 5 * FF, 20 * FF])


@pytest.mark.parametrize("long_edge", ["rise", "fall"])
@pytest.mark.parametrize("long_first", [True, False])
def test_max_capacitance_is_largest_load_of_output(long_edge, long_first):
    long_arc = axes_arc("B", "Y", *((LONG_LOADS, SHORT) if long_edge == "rise" else (SHORT, LONG_LOADS)))
    short_arc = axes_arc("A", "Y", SHORT, SHORT)
    cell = nand2()
    cell["arcs"] = [long_arc, short_arc] if long_first else [short_arc, long_arc]
    assert pin_limit(library_text([cell]), NAND2, "Y", "max_capacitance") == close(30 * FF / HEADER.capacitance_unit)


@pytest.mark.parametrize("long_first", [True, False])
def test_max_transition_is_largest_slew_of_input(long_first):
    arcs = [axes_arc("A", "X", SHORT, SHORT), axes_arc("A", "Y", SHORT, LONG_SLEWS)]
    text = library_text([split(arcs[::-1] if long_first else arcs)])
    assert pin_limit(text, "test_split", "A", "max_transition") == close(200 * PS / HEADER.time_unit)


def test_each_output_has_its_own_max_capacitance():
    text = library_text([split([axes_arc("A", "X", SHORT, SHORT), axes_arc("A", "Y", LONG_LOADS, SHORT)])])
    assert pin_limit(text, "test_split", "X", "max_capacitance") == close(20 * FF / HEADER.capacitance_unit)
    assert pin_limit(text, "test_split", "Y", "max_capacitance") == close(30 * FF / HEADER.capacitance_unit)


def test_limits_of_mux_cover_both_edges(parsed):
    output = parsed.get_group("cell", MUX2).get_group("pin", "X")
    assert float(output["max_capacitance"]) == close(max(FALL_LOADS) / HEADER.capacitance_unit)
    select = parsed.get_group("cell", MUX2).get_group("pin", "A0")
    assert float(select["max_transition"]) == close(max(FALL_SLEWS) / HEADER.time_unit)


def test_input_of_no_arc_raises():
    """An input that the function ignores has no arc, so the writer has no max_transition for it."""
    cell = record(NAND2, ["A", "B"], "!A", [flat_arc("A", [[]], (25, 14), (45, 16))])
    with pytest.raises(WriteError, match=rf"{NAND2}: input B is in no arc"):
        library_text([cell])


def test_output_of_no_arc_raises():
    cell = split([axes_arc("A", "X", SHORT, SHORT)])
    cell["functions"]["Y"] = "1"
    with pytest.raises(WriteError, match=r"test_split: output Y is in no arc"):
        library_text([cell])


# ----------------------------------------------------------------------------
# max_capacitance bound by max_transition
# ----------------------------------------------------------------------------

# Largest slew 100 ps, so the library max_transition is 0.1 ns
BOUND_SLEWS = [10 * PS, 100 * PS]
FAST_ROW = [10, 11, 12]


def bound_edge(rows, loads=RISE_LOADS):
    """Transition at the largest slew in ps, one row per side state; the smaller slew gets half of it."""
    transition = [[[0.5 * value for value in row], row] for row in rows]
    return edge(BOUND_SLEWS, loads, np.full(np.shape(transition), 20), transition)


def bound_arc(related, rise_rows, fall_rows=(FAST_ROW,), states=None, rise_loads=RISE_LOADS, fall_loads=RISE_LOADS):
    return {"related": related, "output": "Y", "sense": "non_unate", "timing_type": "combinational",
            "states": states or [[]], "edges": {"rise": bound_edge(rise_rows, rise_loads),
                                                "fall": bound_edge(fall_rows, fall_loads)}}


def bound_inverter(rise_rows, fall_rows=(FAST_ROW,), loads=RISE_LOADS):
    return record(INVERTER, ["A"], "!A", [bound_arc("A", rise_rows, fall_rows, rise_loads=loads, fall_loads=loads)])


def max_capacitance(cell, name=INVERTER):
    return pin_limit(library_text([cell]), name, "Y", "max_capacitance") * HEADER.capacitance_unit / FF


def test_crossing_in_last_interval():
    # 70 ps at 5 fF and 130 ps at 20 fF reach 100 ps half way
    assert max_capacitance(bound_inverter([[40, 70, 130]])) == close(12.5)


def test_crossing_in_middle_interval():
    loads = [1 * FF, 5 * FF, 20 * FF, 40 * FF]
    assert max_capacitance(bound_inverter([[40, 70, 130, 200]], [FAST_ROW + [13]], loads)) == close(12.5)


def test_crossing_at_exact_index():
    assert max_capacitance(bound_inverter([[40, 100, 130]])) == close(5)


def test_never_reached_is_largest_load():
    assert max_capacitance(bound_inverter([[40, 70, 99]])) == close(20)


def test_past_at_first_load_extrapolates_below_it():
    # 150 ps at 6 fF and 110 ps at 2 fF put 100 ps at 1 fF
    assert max_capacitance(bound_inverter([[110, 150, 210]], loads=[2 * FF, 6 * FF, 20 * FF])) == close(1)


def test_past_at_every_load_raises():
    with pytest.raises(WriteError, match=rf"{INVERTER}: output Y rise transition from A reaches max_transition"):
        library_text([bound_inverter([[120, 160, 200]])])
    with pytest.raises(WriteError, match=rf"{INVERTER}: output Y rise transition from A reaches max_transition"):
        library_text([bound_inverter([[120, 110, 100]])])


# Slower row reaches 100 ps at 12.5 fF, the faster one at 17.5 fF
SLOW_ROW = [40, 70, 130]
QUICK_ROW = [30, 50, 110]


@pytest.mark.parametrize("slow_first", [True, False])
def test_slower_edge_sets_limit(slow_first):
    rows = ([SLOW_ROW], [QUICK_ROW]) if slow_first else ([QUICK_ROW], [SLOW_ROW])
    assert max_capacitance(bound_inverter(*rows)) == close(12.5)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slower_state_sets_limit(slow_first):
    rows = [SLOW_ROW, QUICK_ROW] if slow_first else [QUICK_ROW, SLOW_ROW]
    arcs = [bound_arc("A", rows, [FAST_ROW, FAST_ROW], [[["B", 0]], [["B", 1]]]),
            bound_arc("B", [FAST_ROW, FAST_ROW], [FAST_ROW, FAST_ROW], [[["A", 0]], [["A", 1]]])]
    assert max_capacitance(record("test_xor2", ["A", "B"], "A^B", arcs), "test_xor2") == close(12.5)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slower_arc_on_other_loads_sets_limit(slow_first):
    # The quicker arc's loads run to 30 fF and reach 100 ps at 26 fF
    slow = bound_arc("A", [SLOW_ROW])
    quick = bound_arc("B", [[30, 60, 110]], rise_loads=[2 * FF, 10 * FF, 30 * FF])
    arcs = [slow, quick] if slow_first else [quick, slow]
    assert max_capacitance(record(NAND2, ["A", "B"], "!(A&B)", arcs), NAND2) == close(12.5)
    slow["edges"]["rise"] = bound_edge([[40, 70, 80]])
    assert max_capacitance(record(NAND2, ["A", "B"], "!(A&B)", arcs), NAND2) == close(26)


def test_shorter_table_extrapolated_past_its_loads():
    """OpenSTA extends A's table past 20 fF to 100 ps at 27.5 fF, inside B's loads."""
    arcs = [bound_arc("A", [[40, 70, 90]]), bound_arc("B", [[30, 60, 90]], rise_loads=[2 * FF, 10 * FF, 30 * FF])]
    assert max_capacitance(record(NAND2, ["A", "B"], "!(A&B)", arcs), NAND2) == close(27.5)


@pytest.mark.parametrize("long_first", [True, False])
def test_least_input_max_transition_bounds_library(long_first):
    """A cell whose own slews reach 200 ps is still held to the 100 ps of the other cell's input."""
    long_cell = record("test_buf", ["A"], "A", [{"related": "A", "output": "Y", "sense": "positive_unate",
                                                  "timing_type": "combinational", "states": [[]],
                                                  "edges": {"rise": flat_edge(20, 12, 1, *LONG_SLEWS),
                                                            "fall": edge(LONG_SLEWS[0], LONG_SLEWS[1],
                                                                         np.full((1, 3, 3), 20),
                                                                         [[[40, 70, 130]] * 3])}}])
    cells = [long_cell, bound_inverter([FAST_ROW])]
    text = library_text(cells if long_first else cells[::-1])
    assert float(parse_liberty(text)["default_max_transition"]) == close(100 * PS / HEADER.time_unit)
    assert pin_limit(text, "test_buf", "A", "max_transition") == close(200 * PS / HEADER.time_unit)
    assert pin_limit(text, "test_buf", "Y", "max_capacitance") == close(12.5 * FF / HEADER.capacitance_unit)


def garble(change):
    data = model.to_json(cell_of(bound_inverter([SLOW_ROW])))
    change(data["pins"][1]["timing"][0]["rise_transition"])
    return data


@pytest.mark.parametrize("change", [
    lambda table: table.pop("values"),
    lambda table: table["values"].pop(),
    lambda table: table["values"][1].pop(),
    lambda table: table["values"].append(table["values"][0]),
    lambda table: table["values"][1].__setitem__(2, float("nan")),
    lambda table: table["values"][0].__setitem__(0, 0.0),
    lambda table: table["values"][1].__setitem__(1, "fast"),
    lambda table: table.__setitem__("values", None),
    lambda table: table["index_2"].reverse(),
], ids=["missing", "short_slews", "short_loads", "extra_row", "nan", "zero", "text", "none", "falling_loads"])
def test_garbled_transition_raises(change):
    with pytest.raises(model.ModelError, match=rf"^{INVERTER}: pin Y: timing group from A when None: rise_transition:"):
        model.from_json(garble(change))


def test_library_without_inputs_raises():
    with pytest.raises(WriteError, match="toniq_test_lib: no cell has an input"):
        library_text([])


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

# Load past and inside max_capacitance, as a fraction of it
OVER = 1.01
UNDER = 0.99


def run_sta(folder, lines):
    script = folder / "check.tcl"
    script.write_text("\n".join(lines) + "\n")
    process = guard.call("sta", ["-no_init", "-no_splash", "-exit", str(script)], script, cwd=folder,
                         log=folder / "sta.log")
    output = process.output
    assert process.returncode == 0, output
    assert not re.search(r"\b(warning|error)\b", output, re.I), output
    return output


def test_opensta_reads_without_complaint(tmp_path):
    library = write_library(tmp_path)
    output = run_sta(tmp_path, [f"read_liberty {library}", 'puts "cells [llength [get_lib_cells */*]]"'])
    assert "cells 3" in output


@pytest.mark.parametrize("factor, violated", [(OVER, True), (UNDER, False)])
def test_opensta_flags_load_past_max_capacitance(tmp_path, factor, violated):
    """The largest load is 200 fF, because OpenSTA takes any capacitance slack under 1 fF as zero
    and would not list a violation of 1 % on a smaller limit."""
    cell = inverter()
    for side in cell["arcs"][0]["edges"].values():
        side["loads"] = [1 * FF, 50 * FF, 200 * FF]
    library = write_library(tmp_path, [cell])
    limit = pin_limit(library.read_text(), INVERTER, "Y", "max_capacitance")
    assert limit == close(200 * FF / HEADER.capacitance_unit)
    output = run_sta(tmp_path, [f"read_liberty {library}", f"read_verilog {CASES / 'write_inverter.v'}",
                                "link_design one_inverter", f"set_load {factor * limit:.9g} [get_ports y]",
                                "report_check_types -max_capacitance -violators"])
    assert bool(re.search(r"^u1/Y\s.*VIOLATED", output, re.M)) == violated, output


# sg13g2_nand4_1 at tt_n40C_0v31
SG13G2 = SimpleNamespace(library="sg13g2_stdcell", power="VDD", ground="VSS", bodies={})
NAND4 = "sg13g2_nand4_1"
NAND4_OLD_LIMIT = 102.246 * FF

# Below this OpenSTA reports no capacitance violation
STA_CAPACITANCE_FLOOR = 1 * FF
MARGIN = 1.5 * FF


@pytest.fixture
def nand4_library(tmp_path):
    """The cold nand4_1 record; tests/cases/write_nand4_cold.json names the committed sample and command."""
    cell = json.loads((CASES / "write_nand4_cold.json").read_text())
    text = write.library("toniq_nand4_cold", SG13G2, Corner("tt", 0.31, -40), HEADER, [cell_of(cell)],
                         {NAND4: 10.8864}, DRIVERS)
    path = tmp_path / "toniq_nand4_cold.lib"
    path.write_text(text)
    limit = pin_limit(text, NAND4, "Y", "max_capacitance") * HEADER.capacitance_unit
    slew = float(parse_liberty(text)["default_max_transition"]) * HEADER.time_unit
    return path, limit, slew


def nand4_check(folder, library, load, limit, slew, check):
    """Whether OpenSTA lists u1/Y at LOAD; a second report at twice LIMIT must list it, or the check is dead."""
    lines = [f"read_liberty {library}", f"read_verilog {CASES / 'write_nand4.v'}", "link_design one_nand4",
             f"set_input_transition {slew / HEADER.time_unit:.9g} [get_ports {{a b c d}}]"]
    for value in (load, 2 * limit):
        lines += ['puts "load"', f"set_load {value / HEADER.capacitance_unit:.9g} [get_ports y]",
                  f"report_check_types {check} -violators"]
    _, tested, control = run_sta(folder, lines).split("load\n")
    assert re.search(r"^u1/Y\s.*VIOLATED", control, re.M), control
    return bool(re.search(r"^u1/Y\s.*VIOLATED", tested, re.M))


def test_nand4_limit_from_fall_transition(nand4_library):
    """A's fall transition at 8.13 us slew passes 8.13 us between 10.1 and 18.1 fF."""
    _, limit, slew = nand4_library
    assert slew == close(8134.98 * NS)
    assert limit == pytest.approx(17.0271 * FF, rel=1e-5)
    assert limit < 0.2 * NAND4_OLD_LIMIT


@pytest.mark.parametrize("factor, violated", [(OVER, True), (UNDER, False)])
def test_opensta_flags_nand4_slew_past_max_capacitance(tmp_path, nand4_library, factor, violated):
    library, limit, slew = nand4_library
    assert nand4_check(tmp_path, library, factor * limit, limit, slew, "-max_slew") == violated


@pytest.mark.parametrize("factor, violated", [
    pytest.param(OVER, True, marks=pytest.mark.xfail(strict=True, reason="1 % of 17.0 fF is 0.17 fF, under the "
                                                                            "1 fF that OpenSTA takes as zero slack")),
    (UNDER, False)])
def test_opensta_flags_nand4_load_past_max_capacitance(tmp_path, nand4_library, factor, violated):
    library, limit, slew = nand4_library
    assert nand4_check(tmp_path, library, factor * limit, limit, slew, "-max_capacitance") == violated


@pytest.mark.parametrize("sign, violated", [(1, True), (-1, False)])
def test_opensta_flags_nand4_load_past_max_capacitance_by_margin(tmp_path, nand4_library, sign, violated):
    library, limit, slew = nand4_library
    assert (OVER - 1) * limit < STA_CAPACITANCE_FLOOR < MARGIN
    assert nand4_check(tmp_path, library, limit + sign * MARGIN, limit, slew, "-max_capacitance") == violated


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda pin: pin.pop("rise_capacitance"),
    lambda pin: pin.__setitem__("fall_capacitance", 0.0),
    lambda pin: pin.__setitem__("states", []),
], ids=["missing", "zero", "no_state"])
def test_missing_capacitance_raises(change):
    data = model.to_json(cell_of(nand2()))
    change(data["pins"][1])
    with pytest.raises(model.ModelError, match=rf"^{NAND2}: pin B: input B has no"):
        model.from_json(data)


def test_missing_area_raises():
    with pytest.raises(WriteError, match="area"):
        library_text([inverter()], {INVERTER: None})
    with pytest.raises(WriteError, match="area"):
        library_text([inverter()], {})


def test_unresolved_refinement_is_written():
    """A table left above the own refinement rule is still written; signoff's arcs check judges it."""
    entry = "cell slew 1e-11..2e-11 s, load 1e-15..2e-15 F: error 1.3 x tolerance with both axes full at 12 points"
    cell = dataclasses.replace(cell_of(inverter()), refinement=(model.Refinement("A", "Y", "fall", (entry,)),))
    assert library_text([cell]) == library_text([inverter()])


# ----------------------------------------------------------------------------
# Driver waveforms
# ----------------------------------------------------------------------------

def test_driver_waveforms_written():
    """One named waveform an edge with a row at every slew index of the file's tables, each row the edge that a
    deck at that slew drives (off the driver's rows and between them, so that a reader taking the nearest row
    and one interpolating drive the table's own edge there), and every input naming both; the rise and fall
    shapes differ, so a swap shows."""
    cells = [cell_of(record) for record in (inverter(), nand2(), mux2())]
    library = parse_liberty(library_text())
    slews = sorted({index for group in write.groups_of(cells) for edge in EDGES for index in group.delay(edge).index_1})
    assert any(20e-12 < slew < 60e-12 for slew in slews) and min(slews) < 20e-12 and max(slews) > 60e-12
    found = {str(group["driver_waveform_name"]).strip('"'): group
             for group in library.get_groups("normalized_driver_waveform")}
    assert sorted(found) == ["toniq_driver_fall", "toniq_driver_rise"]
    for edge, driver in DRIVERS.items():
        group = found[f"toniq_driver_{edge}"]
        assert str(group.args[0]).strip('"') == f"{write.WAVEFORM_TEMPLATE}_{edge}"
        assert group.get_array("index_1")[0] == pytest.approx([slew / HEADER.time_unit for slew in slews], rel=1e-5)
        assert group.get_array("index_2")[0] == pytest.approx([0.0, 0.5, 1.0])
        for slew, row in zip(slews, group.get_array("values")):
            points = driver.points(0.0, driver.duration(slew), 0.0, 1.0)
            assert list(row) == pytest.approx([time / HEADER.time_unit for time, _ in points], rel=1e-5)
    # By hand, the rise between its rows at 40 ps: the middle at (0.5 x 8 + 0.5 x 60) ps, the top at
    # (0.5 x 40 + 0.5 x 150) ps
    assert DRIVERS["rise"].at(40e-12).times == pytest.approx((0.0, 34e-12 / 40e-12, 95e-12 / 40e-12), rel=1e-12)
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "input":
                assert str(pin["driver_waveform_rise"]).strip('"') == "toniq_driver_rise"
                assert str(pin["driver_waveform_fall"]).strip('"') == "toniq_driver_fall"


def test_driver_waveform_slews_printed_alike_written_once():
    """Two slew indices that print alike in the file's time unit give one row, so index_1 keeps rising."""
    table = SimpleNamespace(index_1=[1.0000001e-11, 2e-11, 1.0000002e-11])
    group = SimpleNamespace(delay=lambda edge: table)
    cells = [SimpleNamespace(pins=[SimpleNamespace(timing=[group])])]
    lines = write.driver_waveforms(cells, DRIVERS, HEADER.time_unit)
    written = [line.split('"')[1] for line in lines if line.strip().startswith("index_1 (") and "." in line]
    assert written == ["0.01, 0.02", "0.01, 0.02"]


def test_driver_waveforms_need_both_edges():
    cells = [cell_of(inverter())]
    with pytest.raises(WriteError, match="not for rise and fall"):
        write.library("toniq_test_lib", KIT, CORNER, HEADER, cells, {cells[0].name: 3.75}, {"rise": DRIVERS["rise"]})
