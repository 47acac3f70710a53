# ----------------------------------------------------------------------------
# test_samples.py : tests of the Monte Carlo sample record
# ----------------------------------------------------------------------------

import dataclasses
import json
import re

import numpy as np
import pytest

from toniq import samples
from toniq.samples import CellSamples, Plan, Point, SampledEdge, SamplesError, seed_of

PS     = 1e-12
FF     = 1e-15
LABELS = ("s0l0", "s0l1", "s1l0", "s1l1", "inner", "last")
COUNT  = 3
WHERE  = "mc/ihp-sg13g2/tt_027C_0v382/sg13g2_nand2_1.csv"


# ----------------------------------------------------------------------------
# Hand-built plan
# ----------------------------------------------------------------------------

def points():
    return tuple(Point(label, (20 + 10 * index) * PS, (2 + index) * FF, (100 + 10 * index) * PS,
                       (40 + 5 * index) * PS, label in samples.UNSEEN) for index, label in enumerate(LABELS))


def sampled(related="A", edge="rise", sense="negative_unate", input_edge=None, middle="inner", found=None):
    if input_edge is None:
        input_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    return SampledEdge(related, "Y", edge, None, sense, input_edge, middle, points() if found is None else found)


def make_plan(count=COUNT, edges=None, seed_set=1, steps=250):
    return Plan("ihp-sg13g2", "tt_027C_0v382", "sg13g2_nand2_1", seed_set, count, steps,
                (sampled("A", "rise"), sampled("B", "fall")) if edges is None else edges, "ci", 2, "plain")


def make_samples(plan=None):
    """Full-precision values, with one negative delay, which a slow input ramp gives."""
    plan = plan or make_plan()
    generator = np.random.default_rng(4)
    values = {column: generator.lognormal(np.log(80 * PS), 0.3, plan.samples) for column in plan.columns()}
    values[plan.columns()[0]][1] = -1.2345678901234567e-12
    return CellSamples(plan, values)


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed_set, sample, seed", [(1, 1, 10001), (2, 100, 20100), (1, 9999, 19999),
                                                     (3, 9999, 39999)])
def test_seed_of(seed_set, sample, seed):
    assert seed_of(seed_set, sample) == seed


@pytest.mark.parametrize("seed_set, sample", [(1, 10000), (1, 0), (0, 1), (-1, 1), (1, 1.0), (1.0, 1), (1, "1")])
def test_seed_out_of_range_fails(seed_set, sample):
    with pytest.raises(SamplesError, match="is not a whole number"):
        seed_of(seed_set, sample)


@pytest.mark.parametrize("seed_set, sample", [(1, True), (True, 1)])
def test_seed_of_bool_fails(seed_set, sample):
    with pytest.raises(SamplesError, match="is not a whole number"):
        seed_of(seed_set, sample)


def test_seed_sets_do_not_overlap():
    assert max(make_plan(9999, seed_set=1).seeds) < min(make_plan(2, seed_set=2).seeds)


# ----------------------------------------------------------------------------
# Points, edges and plans
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("label, slew, load, delay, transition, words", [
    ("middle", 20 * PS, 2 * FF, 50 * PS, 40 * PS, "neither sIlJ"),
    ("s10l1",  20 * PS, 2 * FF, 50 * PS, 40 * PS, "neither sIlJ"),
    ("S0L0",   20 * PS, 2 * FF, 50 * PS, 40 * PS, "neither sIlJ"),
    (None,     20 * PS, 2 * FF, 50 * PS, 40 * PS, "neither sIlJ"),
    ("s0l0",   0.0,     2 * FF, 50 * PS, 40 * PS, "not both above 0"),
    ("s0l0",   -20 * PS, 2 * FF, 50 * PS, 40 * PS, "not both above 0"),
    ("s0l0",   20 * PS, 0.0,    50 * PS, 40 * PS, "not both above 0"),
    ("s0l0",   True,    2 * FF, 50 * PS, 40 * PS, "not both above 0"),
    ("s0l0",   "2e-11", 2 * FF, 50 * PS, 40 * PS, "not both above 0"),
    ("s0l0",   20 * PS, 2 * FF, float("nan"), 40 * PS, "is not a number"),
    ("s0l0",   20 * PS, 2 * FF, 50 * PS, 0.0, "is not a number"),
    ("s0l0",   20 * PS, 2 * FF, 50 * PS, float("inf"), "is not a number"),
])
def test_point_refuses(label, slew, load, delay, transition, words):
    with pytest.raises(SamplesError, match=words):
        Point(label, slew, load, delay, transition)


def test_point_takes_a_negative_delay():
    point = Point("last", 20 * PS, 2 * FF, -3 * PS, 40 * PS, True)
    assert point.unseen and not Point("s1l0", 20 * PS, 2 * FF, 3 * PS, 40 * PS).unseen


@pytest.mark.parametrize("label, direct", [("inner", False), ("last", False), ("s0l1", True), ("s1l1", True)])
def test_point_nominal_from_its_own_run_off_the_table_alone(label, direct):
    """An unseen point's nominal values come from a run of their own, every other point's from the table."""
    with pytest.raises(SamplesError, match=f"point {label}: nominal values must come from a run of their own"):
        Point(label, 20 * PS, 2 * FF, 3 * PS, 40 * PS, direct)


@pytest.mark.parametrize("change, words", [
    ({"sense": "negative_unate", "input_edge": "rise"}, "a negative_unate state cannot move the output rise"),
    ({"sense": "positive_unate", "input_edge": "fall"}, "a positive_unate state cannot move the output rise"),
    ({"sense": "non_unate"}, "sense 'non_unate' is not one of"),
    ({"edge": "up"}, "are not rise or fall"),
    ({"input_edge": "down"}, "are not rise or fall"),
    ({"middle": "s2l2"}, "middle point 's2l2' is not one of its points"),
    ({"found": ()}, "no points"),
    ({"found": points()[:2] + points()[:1]}, "a point label is used twice"),
    ({"found": ("s0l0",)}, "no points"),
])
def test_sampled_edge_refuses(change, words):
    with pytest.raises(SamplesError, match=f"A->Y .*{re.escape(words)}"):
        sampled(**change)


@pytest.mark.parametrize("count, steps, seed_set, words", [
    (1, 250, 1, "sample count 1 is not from 2 to 9999"),
    (10000, 250, 1, "sample count 10000 is not from 2 to 9999"),
    (100.0, 250, 1, "sample count 100.0"),
    (100, 1, 1, "step count 1"),
    (100, 250, 0, "seed set 0"),
    (100, 250, 214748, "seed set 214748 is not a whole number from 1 to 214747"),
])
def test_plan_refuses(count, steps, seed_set, words):
    with pytest.raises(SamplesError, match=words):
        make_plan(count, seed_set=seed_set, steps=steps)


@pytest.mark.parametrize("count", [2, 9999])
def test_plan_takes_counts_at_the_limits(count):
    assert len(make_plan(count).seeds) == count


def test_last_seed_set_stays_below_two_to_the_31():
    """ngspice keeps the low 32 bits of a seed: seed set 268,435,457 would draw seed set 1's devices."""
    plan = make_plan(9999, seed_set=samples.SEED_SETS)
    assert plan.seeds[-1] == 2147479999 < 2 ** 31


@pytest.mark.parametrize("name, value", [("subgrid", 4), ("sampling", "paired"), ("profile", "")])
def test_plan_refuses_a_garbled_stamp(name, value):
    plan = make_plan()
    stamp = {"profile": plan.profile, "subgrid": plan.subgrid, "sampling": plan.sampling, name: value}
    with pytest.raises(SamplesError, match=name):
        Plan(plan.kit, plan.corner, plan.cell, plan.seed_set, plan.samples, plan.steps, plan.edges, stamp["profile"],
             stamp["subgrid"], stamp["sampling"])


@pytest.mark.parametrize("name, value", [("kit", "sky130"), ("corner", "tt_n40C_0v305"), ("cell", "sg13g2_inv_1"),
                                         ("profile", "release"), ("subgrid", 3), ("sampling", "paired"),
                                         ("seed_set", 2), ("samples", 100)])
def test_plan_of_another_place_refused(name, value):
    """A plan copied from another corner, cell, profile, subgrid, sampling, seed set or count is refused."""
    plan = make_plan()
    plan.expect(WHERE, **plan.stamp)
    with pytest.raises(SamplesError, match=f"^{re.escape(WHERE)}: the samples are of {name} "):
        plan.expect(WHERE, **{name: value})


def test_samples_read_by_timing_group():
    """A group's samples by related pin, timing type and when, as the cell model keys its groups."""
    found = make_samples()
    group = samples.GroupKey("B", "combinational", None)
    assert found.plan.edges[1].group == group
    assert np.array_equal(found.of("Y", group, "fall", "s1l0", "delay"), found.values["B->Y/fall/s1l0/delay"])
    with pytest.raises(SamplesError, match="0 sampled rise edges of Y"):
        found.of("Y", group, "rise", "s1l0", "delay")


@pytest.mark.parametrize("edges, words", [
    ((sampled("A", "rise"), sampled("A", "rise", middle="last")), "an arc edge is sampled twice"),
    ((), "no sampled edges"),
    (("A->Y rise",), "no sampled edges"),
])
def test_plan_refuses_edges(edges, words):
    with pytest.raises(SamplesError, match=f"sg13g2_nand2_1: {words}"):
        make_plan(edges=edges)


def test_plan_needs_a_cell():
    with pytest.raises(SamplesError, match="plan has no cell"):
        Plan("ihp-sg13g2", "tt_027C_0v382", "", 1, 3, 250, (sampled(),), "ci", 2, "plain")


def test_plan_columns_and_seeds():
    plan = make_plan()
    assert plan.seeds == (10001, 10002, 10003)
    assert len(plan.columns()) == 2 * len(LABELS) * 2
    assert plan.columns()[:2] == ["A->Y/rise/s0l0/delay", "A->Y/rise/s0l0/transition"]


# ----------------------------------------------------------------------------
# Stored plan
# ----------------------------------------------------------------------------

def test_plan_round_trip():
    plan = make_plan()
    stored = json.loads(json.dumps(samples.plan_json(plan)))
    samples.check_plan(stored)
    assert samples.plan_from_json(stored) == plan


def garbled(change):
    data = json.loads(json.dumps(samples.plan_json(make_plan())))
    change(data)
    return data


@pytest.mark.parametrize("data, words", [
    (garbled(lambda data: data.pop("steps")), "plan is not whole (KeyError: 'steps')"),
    (garbled(lambda data: data["edges"][0].pop("middle")), "plan is not whole (KeyError: 'middle')"),
    (garbled(lambda data: data["edges"][1]["points"][0].pop("load")), "plan is not whole (KeyError: 'load')"),
    (garbled(lambda data: data.update(samples="100")), "sample count '100'"),
    (garbled(lambda data: data.update(seed_set="1")), "seed set '1'"),
    (garbled(lambda data: data["edges"][0]["points"][2].update(slew="3e-11")), "slew '3e-11'"),
    (garbled(lambda data: data["edges"][0]["points"][2].update(delay=None)), "nominal delay None"),
    (garbled(lambda data: data.update(edges=None)), "plan is not whole (TypeError"),
    (garbled(lambda data: data["edges"][0].update(points="s0l0")), "plan is not whole (TypeError"),
    ([], "plan is not whole (TypeError"),
    (None, "plan is not whole (TypeError"),
])
def test_garbled_plan_fails(data, words):
    with pytest.raises(SamplesError, match=re.escape(words)):
        samples.check_plan(data)


# ----------------------------------------------------------------------------
# Samples as CSV
# ----------------------------------------------------------------------------

def test_csv_round_trip_is_exact():
    found = make_samples()
    text = samples.csv_text(found)
    again = samples.from_csv(text, found.plan, WHERE)
    assert again.plan == found.plan
    for column, values in found.values.items():
        assert np.array_equal(again.values[column], values), column
    assert samples.csv_text(again) == text


def test_samples_refuse_a_missing_column():
    plan = make_plan()
    values = {column: [1 * PS] * COUNT for column in plan.columns()[1:]}
    with pytest.raises(SamplesError, match="sg13g2_nand2_1: samples and plan differ in column A->Y/rise/s0l0/delay"):
        CellSamples(plan, values)


def text_lines():
    return samples.csv_text(make_samples()).splitlines()[1:]


def joined(lines):
    return "\n".join([samples.stamp_line(make_plan()), *lines]) + "\n"


def changed_cell(lines, row, column, value):
    """Row ROW (0 the header) with the cell under COLUMN, a header name or a position, set to VALUE."""
    cells = lines[row].split(",")
    cells[lines[0].split(",").index(column) if isinstance(column, str) else column] = value
    lines[row] = ",".join(cells)
    return lines


def swapped_header(lines):
    cells = lines[0].split(",")
    cells[2], cells[3] = cells[3], cells[2]
    lines[0] = ",".join(cells)
    return lines


@pytest.mark.parametrize("change, words", [
    (swapped_header, "the header is not that of the plan's 24 measures"),
    (lambda lines: [lines[0].replace("seed,", "")] + lines[1:], "the header is not"),
    (lambda lines: [], "the header is not"),
    (lambda lines: lines[:-1], "2 sample rows, not 3"),
    (lambda lines: lines + [lines[-1]], "4 sample rows, not 3"),
    (lambda lines: changed_cell(lines, 2, "seed", "10003"), "row 2 is not sample 2 with seed 10002"),
    (lambda lines: changed_cell(lines, 2, "sample", "3"), "row 2 is not sample 2 with seed 10002"),
    (lambda lines: changed_cell(lines, 3, "A->Y/rise/s0l1/delay", "1.2e-1x"),
     "row 3, A->Y/rise/s0l1/delay: '1.2e-1x' is not a number"),
    (lambda lines: changed_cell(lines, 3, "A->Y/rise/s0l1/delay", ""),
     "row 3, A->Y/rise/s0l1/delay: '' is not a number"),
    (lambda lines: changed_cell(lines, 1, -1, lines[1].split(",")[-1] + ",1e-12"),
     "row 1 is not sample 1 with seed 10001 and every measure"),
    (lambda lines: changed_cell(lines, 2, "B->Y/fall/last/transition", "1e-12,"),
     "row 2 is not sample 2 with seed 10002 and every measure"),
    (lambda lines: changed_cell(lines, 2, "A->Y/rise/s0l0/delay", "nan"),
     "column A->Y/rise/s0l0/delay does not hold 3 finite values"),
    (lambda lines: changed_cell(lines, 2, "A->Y/rise/s0l0/delay", "-inf"),
     "column A->Y/rise/s0l0/delay does not hold 3 finite values"),
    (lambda lines: changed_cell(lines, 1, "A->Y/rise/inner/transition", "0.0"),
     "column A->Y/rise/inner/transition holds a transition at or below zero"),
    (lambda lines: changed_cell(lines, 3, "A->Y/rise/inner/transition", "-1e-12"),
     "column A->Y/rise/inner/transition holds a transition at or below zero"),
])
def test_garbled_csv_fails(change, words):
    with pytest.raises(SamplesError, match=f"^{re.escape(WHERE)}: .*{re.escape(words)}"):
        samples.from_csv(joined(change(text_lines())), make_plan(), WHERE)


def test_csv_cut_inside_its_last_number_refused():
    """3.097151e-10 cut to 3.097151 parses as a delay of 3 s, so the last row must end in a newline."""
    text = samples.csv_text(make_samples())
    assert text.endswith("\n")
    with pytest.raises(SamplesError, match=f"^{re.escape(WHERE)}: the last row does not end in a newline"):
        samples.from_csv(text[:-5], make_plan(), WHERE)


@pytest.mark.parametrize("name, value", [("corner", "tt_n40C_0v305"), ("profile", "release"), ("subgrid", 3),
                                         ("seed_set", 2)])
def test_csv_of_another_place_refused(name, value):
    """A sample file copied from another corner (which gave the 27 C report a -40 C median), profile,
    subgrid or seed set is refused by its stamp line, even under a plan of this place."""
    plan = make_plan()
    other = dataclasses.replace(plan, **{name: value})
    text = samples.csv_text(CellSamples(other, make_samples().values))
    with pytest.raises(SamplesError, match=f"^{re.escape(WHERE)}: the stamp line .* is not the plan's"):
        samples.from_csv(text, plan, WHERE)
