# ----------------------------------------------------------------------------
# test_montecarlo.py : tests of Monte Carlo points, plans and sample decks
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from toniq import bench, characterise, function, jobs, montecarlo, spice, window
from toniq import kit as kits
from toniq.bench import START
from toniq.corners import Corner
from toniq.kit import KitError
from toniq.liberty import model, read
from toniq.liberty.model import SideState, StateCapacitance, Table
from toniq.samples import Plan, Point, SampledEdge, SamplesError
from toniq.spice import SpiceError

PS = 1e-12
FF = 1e-15
NS = 1e-9

KITS      = ("sky130", "ihp-sg13g2")
THRESHOLD = {"sky130": 0.765, "ihp-sg13g2": 0.382}     # Vth_kit, V
STEPS     = 250
SAMPLES   = 100
SEED      = 10001
OTHER     = 10002

# Table axes of the hand-made records, four points a side so that inner and last differ
SLEWS = (20 * PS, 100 * PS, 500 * PS, 2 * NS)
LOADS = (2 * FF, 5 * FF, 10 * FF, 20 * FF)

# Nominal inv_1 at 1.0 x Vth_kit and 27 C as straight lines, rounded from the nominal bench at slews
# 20 ps to 2 ns and loads 2 fF to 50 fF: delay at no load (s), delay per load (s/F), delay per slew,
# transition at no load (s), transition per load (s/F)
LINES = {
    "sky130":     {"rise": (1.7 * NS,  1.5e6,  0.6, 1.3 * NS,   2.3e6),
                   "fall": (0.13 * NS, 0.1e6,  0.7, 0.085 * NS, 0.15e6)},
    "ihp-sg13g2": {"rise": (1.75 * NS, 0.52e6, 0.6, 1.2 * NS,   0.7e6),
                   "fall": (3.0 * NS,  0.96e6, 0.6, 2.4 * NS,   1.42e6)},
}


# ----------------------------------------------------------------------------
# Hand-made records
# ----------------------------------------------------------------------------

def table(values, positive=False):
    return Table(SLEWS, LOADS, values, positive=positive)


def line_tables(kit_name):
    tables = {}
    for edge, (delay, per_load, per_slew, transition, transition_per_load) in LINES[kit_name].items():
        tables[f"cell_{edge}"] = table([[delay + per_load * load + per_slew * slew for load in LOADS]
                                        for slew in SLEWS])
        tables[f"{edge}_transition"] = table([[transition + transition_per_load * load for load in LOADS]
                                              for _ in SLEWS], positive=True)
    return tables


def input_pin(name):
    return model.Pin(name, "input", rise_capacitance=2 * FF, fall_capacitance=2 * FF,
                     states=(StateCapacitance(None, 2 * FF, 2 * FF),))


def inverter_record(cell, corner, kit_name):
    groups = model.arc_groups("A", "combinational", "negative_unate",
                              [SideState((), "negative_unate", line_tables(kit_name))])
    return model.Cell(cell, corner, 100 * PS, (input_pin("A"), model.Pin("Y", "output", function="!A",
                                                                        timing=tuple(groups))))


def spot_table(middle, rest, positive=False):
    """Every entry REST except the middle one (second slew, second load)."""
    return table([[middle if (row, column) == (1, 1) else rest for column in range(len(LOADS))]
                  for row in range(len(SLEWS))], positive)


def state_tables(rise, fall, transition):
    """Delay tables as (middle, rest) in ps, and one flat transition in ps for both edges."""
    return {"cell_rise": spot_table(rise[0] * PS, rise[1] * PS), "cell_fall": spot_table(fall[0] * PS, fall[1] * PS),
            "rise_transition": spot_table(transition * PS, transition * PS, True),
            "fall_transition": spot_table(transition * PS, transition * PS, True)}


MUX       = "test_mux2"
MUX_TEXT  = "(A0&!S)|(A1&S)"
MUX_PINS  = ["A0", "A1", "S"]
POSITIVE  = (("A0", 0), ("A1", 1))        # S->X follows S
NEGATIVE  = (("A0", 1), ("A1", 0))        # S->X inverts S


def mux_record(negative_first=False, default_last=False):
    """S->X slowest at its middle point in the negative state on rise and in the positive state on fall,
    while the other state is slower at every other entry. A0->X and A1->X are slowest with the side
    input high."""
    data = []
    for related, other, select in (("A0", "A1", 0), ("A1", "A0", 1)):
        states = [SideState(tuple(sorted(((other, level), ("S", select)))), "positive_unate",
                            state_tables((100 + 50 * level, 90 + 5 * level), (110 + 50 * level, 95 + 5 * level),
                                         40 + 10 * level))
                  for level in (0, 1)]
        data += model.arc_groups(related, "combinational", "positive_unate", states)
    select = [SideState(POSITIVE, "positive_unate", state_tables((300, 600), (500, 150), 60)),
              SideState(NEGATIVE, "negative_unate", state_tables((400, 350), (200, 700), 80))]
    groups = model.arc_groups("S", "combinational", "non_unate", select[::-1] if negative_first else select)
    data += groups[1:] + groups[:1] if default_last else groups
    output = model.Pin("X", "output", function=MUX_TEXT, timing=tuple(data))
    return model.Cell(MUX, "tt_027C_1v20", 100 * PS, tuple(map(input_pin, MUX_PINS)) + (output,))


def mux_bench():
    """The parts of a bench that a plan reads: inputs and each output's truth table."""
    return SimpleNamespace(inputs=MUX_PINS, tables={"X": function.truth_table(function.parse(MUX_TEXT, pins=MUX_PINS),
                                                                              MUX_PINS)})


# ----------------------------------------------------------------------------
# Real benches
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def views(liberty_cache):
    """Header and inv_1 record of each kit's Liberty file, parsed once a session into its cache."""
    found = {}
    for name in KITS:
        kit = kits.load(name)
        header, records = read.read(kit.liberty, cells=[kit.cell("inv_1")], cache_dir=liberty_cache)
        found[name] = header, records[kit.cell("inv_1")]
    return found


def inverter_bench(kit, views, like=None):
    """inv_1 of a kit at 1.0 x Vth_kit and 27 C, with a hand-made record of its tables; LIKE names the
    kit whose views, threshold and tables a copied kit takes."""
    like = like or kit.name
    header, record = views[like]
    made = characterise.setup(kit, Corner("tt", THRESHOLD[like], 27), header, record, STEPS,
                              characterise.straight_drivers(header))
    return made, inverter_record(record.name, made.corner.name, like)


@pytest.fixture(scope="module", params=KITS)
def inverter(request, views):
    return inverter_bench(kits.load(request.param), views)


@pytest.fixture(scope="module")
def ihp_inverter(views):
    return inverter_bench(kits.load("ihp-sg13g2"), views)


class NominalWorkers:
    """Workers for the nominal runs at the unseen points, which give every measure fixed figures."""

    def __init__(self):
        self.calls = []

    def run(self, text, init_lines, wanted, name):
        self.calls.append((text, list(wanted), name))
        measures = {measure: MEASURED_DELAY if measure.startswith("delay_") else MEASURED_TRANSITION
                    for measure in wanted}
        return spice.Result(deck=Path(f"{name}.sp"), measures=measures, failed=[])


def stamp(kit_name="ihp-sg13g2", seed_set=1, size=2):
    return montecarlo.Stamp(kit_name, "ci", seed_set, SAMPLES, STEPS, size)


def plan_of(made, record, seed_set=1, size=2, workers=None):
    return montecarlo.plan(workers or NominalWorkers(), made, record, stamp(made.kit.name, seed_set, size))


@pytest.fixture
def fixed_nominal(monkeypatch):
    """Nominal runs at the unseen points that give fixed figures, for hand-made benches that cannot run."""
    monkeypatch.setattr(montecarlo, "nominal", lambda workers, made, wanted: {
        key: jobs.ArcFigures(MEASURED_DELAY, MEASURED_TRANSITION) for key in wanted})


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("axis, size, positions", [
    (SLEWS, 2, [0, 3]),
    (SLEWS, 3, [0, 1, 3]),
    (SLEWS[:3], 3, [0, 1, 2]),
    (tuple(range(1, 8)), 3, [0, 2, 6]),
    ((1, 2, 4, 8, 16, 32, 64), 3, [0, 3, 6]),
    ((1, 2, 3, 4, 8, 12, 16, 32, 64), 3, [0, 4, 8]),
])
def test_subgrid(axis, size, positions):
    """The centre of a 3 x 3 subgrid is the axis's geometric centre, which refinement keeps a table point."""
    assert montecarlo.subgrid(axis, size) == positions


@pytest.mark.parametrize("axis, size, words", [
    (SLEWS, 4, "a subgrid of 4 points a side is neither 2 nor 3"),
    (SLEWS, 1, "a subgrid of 1 points"),
    (SLEWS, True, "a subgrid of True points"),
    (SLEWS[:2], 2, "an axis of 2 points leaves no point off a subgrid"),
    (SLEWS[:2], 3, "an axis of 2 points"),
])
def test_subgrid_refused(axis, size, words):
    with pytest.raises(SamplesError, match=re.escape(words)):
        montecarlo.subgrid(axis, size)


@pytest.mark.parametrize("axis, size, inner, last", [
    ((1.0, 2.0, 6.0, 10.0), 2, 4.0, 8.0),
    ((1.0, 2.0, 3.0, 7.0, 15.0), 2, 5.0, 11.0),
    ((1.0, 3.0, 4.0, 10.0, 11.0, 20.0), 2, 3.5, 15.5),
    ((1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0), 2, 6.0, 48.0),
    ((1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0), 3, 3.0, 24.0),
    ((1.0, 2.0, 3.0, 4.0, 8.0, 12.0, 16.0, 32.0, 64.0), 3, 2.5, 24.0),
])
def test_unseen_by_hand(axis, size, inner, last):
    """Halfway along the table interval nearest the log midpoint of the first and last subgrid cell; on a
    one-cell subgrid the second lies halfway along the last interval. The last case is a refined 3 x 3
    axis, where the inner point falls in the refined interval 2 to 3 and not beside a subgrid node."""
    assert montecarlo.unseen(axis, size) == (inner, last)
    assert inner not in axis and last not in axis
    nodes = [axis[position] for position in montecarlo.subgrid(axis, size)]
    assert nodes[0] < inner < nodes[1] and nodes[-2] < last < nodes[-1]


# Corners 10, 40, 70 and 100 ps, all different, and no plane through the entries
CORNERS = [[10, 13, 17, 40], [12, 19, 23, 29], [15, 31, 37, 43], [70, 53, 59, 100]]


@pytest.mark.parametrize("size, labels, middle", [
    (2, ["s0l0", "s0l1", "s1l0", "s1l1"], "inner"),
    (3, ["s0l0", "s0l1", "s0l2", "s1l0", "s1l1", "s1l2", "s2l0", "s2l1", "s2l2"], "s1l1"),
])
def test_table_points(size, labels, middle):
    """Subgrid entries are the table's own; the middle point is the sampled point nearest the centre at
    100 ps and 5 fF (sqrt(20 ps x 2 ns) and sqrt(2 x 20 fF)), the inner unseen point at 300 ps and 7.5 fF on
    a 2 x 2 subgrid."""
    delay = table(np.array(CORNERS) * PS)
    transition = table(np.array(CORNERS)[::-1, ::-1] * PS + 5 * PS, positive=True)
    found = montecarlo.table_points(delay, transition, size)
    assert [point.label for point in found] == labels
    assert montecarlo.middle_label(delay, size) == middle

    positions = montecarlo.subgrid(SLEWS, size)
    for point in found:
        row, column = (positions[int(digit)] for digit in point.label[1::2])
        assert (point.slew, point.load) == (SLEWS[row], LOADS[column])
        assert point.delay == delay.values[row][column] and not point.direct
        assert point.transition == transition.values[row][column]


@pytest.mark.parametrize("size, inner, last", [(2, (300 * PS, 7.5 * FF), (1250 * PS, 15 * FF)),
                                               (3, (60 * PS, 3.5 * FF), (300 * PS, 7.5 * FF))])
def test_unseen_points_of_a_table(size, inner, last):
    found = montecarlo.unseen_points(table(np.array(CORNERS) * PS), size)
    assert [label for label, *_ in found] == ["inner", "last"]
    assert [place for _, *place in found] == [pytest.approx(inner, rel=1e-12), pytest.approx(last, rel=1e-12)]


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

def group(middle, rest, when):
    delay, transition = spot_table(middle * PS, rest * PS), spot_table(50 * PS, 50 * PS, True)
    return model.TimingGroup("S", "combinational", "positive_unate", delay, transition, delay, transition, when=when,
                             sdf_cond=when)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_in_both_orders(edge, slow_first):
    """The group slower at the table's middle entry is faster at every other entry, so the slowest
    group depends on the point, whichever order the groups come in."""
    slow, fast = group(300, 100, "A0&!A1"), group(250, 900, "!A0&A1")
    groups = [slow, fast] if slow_first else [fast, slow]
    assert montecarlo.slowest(groups, edge, SLEWS[1], LOADS[1]) is slow
    assert montecarlo.slowest(groups, edge, SLEWS[0], LOADS[0]) is fast
    assert montecarlo.slowest(groups, edge, SLEWS[-1], LOADS[-1]) is fast


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_tie_takes_the_first(order):
    groups = [group(300, 100, "A0&!A1"), group(300, 900, "!A0&A1")]
    first = groups[order[0]]
    assert montecarlo.slowest([groups[index] for index in order], "rise", SLEWS[1], LOADS[1]) is first


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("negative_first", [True, False])
def test_plan_of_mux(negative_first, fixed_nominal):
    record = mux_record(negative_first)
    plan = montecarlo.plan(NominalWorkers(), mux_bench(), record, stamp())
    assert (plan.kit, plan.corner, plan.cell, plan.seed_set, plan.samples, plan.steps) == \
        ("ihp-sg13g2", "tt_027C_1v20", MUX, 1, SAMPLES, STEPS)
    assert (plan.profile, plan.subgrid, plan.sampling) == ("ci", 2, "plain")
    everywhere = ("s0l0", "s0l1", "s1l0", "s1l1", "inner", "last")
    found = {(edge.related, edge.edge): (edge.when, edge.sense, edge.input_edge) for edge in plan.edges}
    assert len(plan.edges) == len(found) == 6
    assert all(edge.output == "X" for edge in plan.edges)
    assert found == {
        ("A0", "rise"): ("A1&!S", "positive_unate", "rise"),
        ("A0", "fall"): ("A1&!S", "positive_unate", "fall"),
        ("A1", "rise"): ("A0&S", "positive_unate", "rise"),
        ("A1", "fall"): ("A0&S", "positive_unate", "fall"),
        ("S", "rise"):  ("!A0&A1", "positive_unate", "rise"),
        ("S", "fall"):  ("A0&!A1", "negative_unate", "rise"),
    }
    assert all(edge.slowest == everywhere for edge in plan.edges)

    # Points from the chosen state's own tables
    groups = {group.when: group for group in record.pin("X").timing if group.related_pin == "S"}
    for edge in plan.edges:
        if edge.related == "S":
            chosen = groups[edge.when]
            assert edge.points[:-2] == montecarlo.table_points(chosen.delay(edge.edge), chosen.transition(edge.edge), 2)
            assert edge.middle == montecarlo.middle_label(chosen.delay(edge.edge), 2) == "inner"


def switching_mux():
    """S->X fall slowest in state !A0&A1 at the smallest slew and load alone, and in A0&!A1 elsewhere."""
    flat = {edge: table([[value * PS] * len(LOADS) for value in (40,) * len(SLEWS)], positive=True)
            for edge in ("rise", "fall")}
    corner = table([[900 * PS if (row, column) == (0, 0) else 100 * PS for column in range(len(LOADS))]
                    for row in range(len(SLEWS))])
    even = table([[200 * PS] * len(LOADS) for _ in SLEWS])
    tables = {
        POSITIVE: {"cell_rise": even, "cell_fall": corner},
        NEGATIVE: {"cell_rise": table([[100 * PS] * len(LOADS) for _ in SLEWS]), "cell_fall": even}}
    data = []
    for related, other, select in (("A0", "A1", 0), ("A1", "A0", 1)):
        states = [SideState(tuple(sorted(((other, level), ("S", select)))), "positive_unate",
                            state_tables((100 + 50 * level, 90), (110 + 50 * level, 95), 40 + 10 * level))
                  for level in (0, 1)]
        data += model.arc_groups(related, "combinational", "positive_unate", states)
    select = [SideState(levels, sense, {**found, "rise_transition": flat["rise"], "fall_transition": flat["fall"]})
              for (levels, found), sense in zip(tables.items(), ("positive_unate", "negative_unate"))]
    data += model.arc_groups("S", "combinational", "non_unate", select)
    output = model.Pin("X", "output", function=MUX_TEXT, timing=tuple(data))
    return model.Cell(MUX, "tt_027C_1v20", 100 * PS, tuple(map(input_pin, MUX_PINS)) + (output,))


def test_plan_takes_the_slowest_state_point_by_point(fixed_nominal):
    """Where the slowest state changes from one point to another, both states are sampled, and each
    names the points at which it is the slowest."""
    plan = montecarlo.plan(NominalWorkers(), mux_bench(), switching_mux(), stamp())
    falls = {edge.when: edge for edge in plan.edges if edge.related == "S" and edge.edge == "fall"}
    assert sorted(falls) == ["!A0&A1", "A0&!A1"]
    assert falls["!A0&A1"].slowest == ("s0l0",)
    assert set(falls["A0&!A1"].slowest) == {"s0l1", "s1l0", "s1l1", "inner", "last"}
    assert falls["!A0&A1"].name != falls["A0&!A1"].name
    rises = [edge for edge in plan.edges if edge.related == "S" and edge.edge == "rise"]
    assert [edge.when for edge in rises] == ["!A0&A1"]
    assert len(plan.columns()) == len(set(plan.columns()))


def test_plan_with_the_default_group_last(fixed_nominal):
    plan = montecarlo.plan(NominalWorkers(), mux_bench(), mux_record(default_last=True), stamp())
    assert {edge.when for edge in plan.edges if edge.related == "S"} == {"A0&!A1", "!A0&A1"}


def test_plan_of_inverter(ihp_inverter):
    made, record = ihp_inverter
    plan = plan_of(made, record, size=3)
    assert [(edge.name, edge.when, edge.sense, edge.input_edge) for edge in plan.edges] == [
        ("A->Y rise", None, "negative_unate", "fall"), ("A->Y fall", None, "negative_unate", "rise")]
    assert all(len(edge.points) == 11 and edge.middle == "s1l1" for edge in plan.edges)


def test_unseen_points_take_a_nominal_run_of_their_own(ihp_inverter):
    """The unseen points' nominal figures come from one deck without mismatch, never from the table,
    because the table interpolates there with an error of its own."""
    made, record = ihp_inverter
    workers = NominalWorkers()
    plan = plan_of(made, record, workers=workers)
    assert len(workers.calls) == 1
    text, wanted, name = workers.calls[0]
    assert name == "sg13g2_inv_1_mc_nominal" and ".option seed" not in text and "mismatch" not in text.lower()
    assert sorted(wanted) == sorted(f"{kind}_{index}_{label}" for kind in ("delay", "transition")
                                    for index in (0, 1) for label in ("inner", "last"))
    derate = made.header.slew_derate_from_library
    for edge in plan.edges:
        group = record.pin("Y").timing[0]
        for label in ("inner", "last"):
            point = edge.point(label)
            assert point.direct and point.delay == MEASURED_DELAY
            assert point.transition == pytest.approx(MEASURED_TRANSITION / derate, rel=1e-12)
            assert point.delay != pytest.approx(group.delay(edge.edge).at(point.slew, point.load), rel=1e-3)


def test_plan_of_an_arc_the_function_lacks():
    """A record of a nand2 against a bench whose function depends on B alone."""
    groups = [group for related, other in (("A", "B"), ("B", "A")) for group in model.arc_groups(
        related, "combinational", "negative_unate",
        [SideState(((other, 1),), "negative_unate", state_tables((100, 90), (110, 95), 40))])]
    record = model.Cell("test_nand2", "tt_027C_1v20", 100 * PS,
                        (input_pin("A"), input_pin("B"), model.Pin("Y", "output", function="!(A&B)",
                                                                   timing=tuple(groups))))
    made = SimpleNamespace(inputs=["A", "B"], tables={"Y": function.truth_table(function.parse("!B"), ["A", "B"])})
    with pytest.raises(SamplesError, match="test_nand2: the record has an arc A->Y that the function lacks"):
        montecarlo.plan(NominalWorkers(), made, record, stamp())


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

RAMPS = {"rise": 1.25, "fall": 1.5}       # ramp over slew for each input edge


@pytest.mark.parametrize("delay", [300 * PS, -300 * PS])
def test_window(delay):
    made = SimpleNamespace(ramp=lambda slew, edge: slew * RAMPS[edge])
    point = Point("inner", 40 * PS, 3 * FF, delay, 100 * PS, True)
    output_time = window.MARGIN * 400 * PS
    for stretch in (1.0, 4.0):
        stop, step = montecarlo.window(made, point, 200, stretch)
        assert stop == pytest.approx(START + 60 * PS + stretch * output_time, rel=1e-12, abs=0)
        assert step == pytest.approx(stretch * output_time / 200, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Sample decks against stand-in workers
# ----------------------------------------------------------------------------

MEASURED_DELAY      = 42 * PS
MEASURED_TRANSITION = 30 * PS
MODELS              = "* stand-in mismatch models"
TRAN                = re.compile(r"^tran (\S+) (\S+) 0 \S+\nmeas tran delay_(\S+) ", re.M)


class ScriptedWorkers:
    """Workers that keep every deck and report a measure as failed wherever FAILS(call, name) holds."""

    def __init__(self, folder, fails):
        self.folder = folder
        self.fails = fails
        self.calls = []

    def run(self, text, init_lines, wanted, name):
        self.calls.append((text, list(wanted)))
        failed = [measure for measure in wanted if self.fails(len(self.calls), measure)]
        measures = {measure: MEASURED_DELAY if measure.startswith("delay_") else MEASURED_TRANSITION
                    for measure in wanted if measure not in failed}
        return spice.Result(deck=self.folder / f"{name}.sp", measures=measures, failed=failed)


def windows(text):
    """Each job's stop time in a deck, by tag."""
    return {tag: float(stop) for _, stop, tag in TRAN.findall(text)}


def test_sample_measure_never_triggers(ihp_inverter, tmp_path):
    made, record = ihp_inverter
    plan = plan_of(made, record)
    workers = ScriptedWorkers(tmp_path, lambda call, measure: True)
    with pytest.raises(SpiceError) as error:
        montecarlo.sample(workers, made, plan, 20017, MODELS)
    message = str(error.value)
    assert "seed 20017" in message and "did not trigger after 3 window extensions" in message
    assert message.endswith(f"deck {tmp_path / 'sg13g2_inv_1_mc_20017.sp'}")
    assert "A->Y rise at inner" in message and "A->Y fall at s1l1" in message
    assert len(workers.calls) == window.EXTENSIONS + 1

    # Every retry holds every job again, each window's output time stretched again
    first = windows(workers.calls[0][0])
    assert len(first) == 12
    for call, (text, _) in enumerate(workers.calls[1:], start=1):
        again = windows(text)
        assert again.keys() == first.keys()
        for tag, stop in again.items():
            index, label = tag.split("_", 1)
            point = plan.edges[int(index)].point(label)
            ramp = max(made.ramp(point.slew, edge) for edge in bench.EDGES)
            stretch = window.FACTOR ** call
            assert stop - START - ramp == pytest.approx(stretch * (first[tag] - START - ramp), rel=1e-6, abs=0)


def test_sample_asks_again_for_the_failed_jobs_alone(ihp_inverter, tmp_path):
    made, record = ihp_inverter
    plan = plan_of(made, record)
    workers = ScriptedWorkers(tmp_path, lambda call, measure: call == 1 and measure.endswith("_inner"))
    found = montecarlo.sample(workers, made, plan, 10042, MODELS)
    assert len(workers.calls) == 2
    (first, _), (second, wanted) = workers.calls
    assert sorted(wanted) == ["delay_0_inner", "delay_1_inner", "transition_0_inner", "transition_1_inner"]
    for text in (first, second):
        assert ".option seed=10042\n" + MODELS + "\n" in text
    inner = plan.edges[0].point("inner")
    ramp = max(made.ramp(inner.slew, edge) for edge in bench.EDGES)
    assert windows(second)["0_inner"] - START - ramp == pytest.approx(
        window.FACTOR * (windows(first)["0_inner"] - START - ramp), rel=1e-6, abs=0)

    # Every column filled, the transition divided by the slew derate
    assert sorted(found) == sorted(plan.columns())
    derate = made.header.slew_derate_from_library
    for column, value in found.items():
        expected = MEASURED_DELAY if column.endswith("/delay") else MEASURED_TRANSITION / derate
        assert value == pytest.approx(expected, rel=1e-12, abs=0), column


# ----------------------------------------------------------------------------
# Kit without mismatch
# ----------------------------------------------------------------------------

def test_kit_without_mismatch(views, tmp_path, monkeypatch):
    text = (kits.KITS / "sky130.toml").read_text()
    text = re.sub(r'^name\s*=.*$', 'name = "nokit"', text, flags=re.M)
    text, removed = re.subn(r"^mismatch_section\s*=.*\n", "", text, flags=re.M)
    assert removed == 1
    (tmp_path / "nokit.toml").write_text(text)
    monkeypatch.setattr(kits, "KITS", tmp_path)

    kit = kits.load("nokit")
    assert not kit.has_mismatch
    assert kit.models()
    with pytest.raises(KitError, match="kit nokit names no mismatch section"):
        kit.models(mismatch=True)

    made, record = inverter_bench(kit, views, like="sky130")
    plan = plan_of(made, record)
    workers = ScriptedWorkers(tmp_path, lambda call, measure: pytest.fail(f"a deck was run for {measure}"))
    with pytest.raises(SpiceError, match="kit nokit names no mismatch section, so sky130_fd_sc_hd__inv_1 cannot be "
                                         "sampled"):
        montecarlo.cell_samples(workers, made, plan, threads=1)
    assert not workers.calls


# ----------------------------------------------------------------------------
# Draws in ngspice
# ----------------------------------------------------------------------------

def relative(one, other):
    return abs(one - other) / abs(other)


def mismatch_models(made):
    return "\n".join(made.kit.models(mismatch=True))


def test_draw_fixed_in_a_deck(inverter, tmp_path):
    """One deck runs the fall edge's middle point twice, with reset between the runs, which re-reads
    the circuit and its models under the same seed."""
    made, record = inverter
    plan = plan_of(made, record, workers=characterise.Workers(tmp_path / "nominal", 1))
    sampled = next(edge for edge in plan.edges if edge.edge == "fall")
    point = sampled.point(sampled.middle)
    stop, step = montecarlo.window(made, point, STEPS, 1.0)
    jobs = [montecarlo.SampleJob(tag, "A", "Y", (), sampled.input_edge, "fall", point.slew, point.load, stop, step)
            for tag in ("first", "again")]
    text, wanted = bench.deck(made, jobs, extra={"models": mismatch_models(made), "seed": str(SEED)})
    text = text.replace("\n\nalter", "\n\nreset\nalter")
    assert text.count("\nreset\n") == 1 and f".option seed={SEED}\n" in text
    result = characterise.Workers(tmp_path, 1).run(text, made.kit.init_lines(), wanted, "reset")
    measures = result.measures
    assert measures["delay_first"] > 0
    for figure in ("delay", "transition"):
        assert relative(measures[f"{figure}_again"], measures[f"{figure}_first"]) <= 1e-9, measures


def test_two_seeds_differ(inverter, tmp_path):
    made, record = inverter
    workers = characterise.Workers(tmp_path, 1)
    plan = plan_of(made, record, workers=workers)
    one = montecarlo.sample(workers, made, plan, SEED, mismatch_models(made))
    other = montecarlo.sample(workers, made, plan, OTHER, mismatch_models(made))
    delays = [column for column in plan.columns() if column.endswith("/delay")]
    assert all(one[column] > 0 for column in delays)
    differences = {column: relative(other[column], one[column]) for column in delays}
    assert min(differences.values()) > 1e-4, differences


def test_same_seed_other_stimulus(inverter, tmp_path):
    """The fall edge's middle point alone in one deck, and in the other behind the rise edge with the fall
    points in reverse order."""
    made, record = inverter
    workers = characterise.Workers(tmp_path, 1)
    plan = plan_of(made, record, workers=workers)
    rise, fall = plan.edges
    alone = dataclasses.replace(plan, edges=(dataclasses.replace(fall, points=(fall.point(fall.middle),),
                                                                 slowest=()),))
    crowded = dataclasses.replace(plan, edges=(rise, dataclasses.replace(fall, points=fall.points[::-1])))
    one = montecarlo.sample(workers, made, alone, SEED, mismatch_models(made))
    many = montecarlo.sample(workers, made, crowded, SEED, mismatch_models(made))
    assert len(many) == 4 * len(fall.points)
    for figure in ("delay", "transition"):
        column = fall.column(fall.middle, figure)
        assert relative(many[column], one[column]) <= 1e-9, (figure, one[column], many[column])


def test_stages_list_a_kit_without_mismatch(tmp_path, monkeypatch, capsys):
    """The Monte Carlo, sigma and report stages name a kit without a mismatch section as not measured, with no
    number, and sample nothing for it. The report stage replaces its outputs whole, so an earlier run's report
    and histograms do not stay beside it."""
    from toniq import cli, layout, profiles
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    earlier = [tmp_path / "build" / "report" / "montecarlo.md", tmp_path / "build" / "report" / "montecarlo_summary.md",
               tmp_path / "build" / "report" / "montecarlo" / "nokit" / "tt_027C_1v80" / "inv_1_A_Y_fall.png"]
    for path in earlier:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier run")
    text = (kits.KITS / "sky130.toml").read_text()
    text = re.sub(r'^name\s*=.*$', 'name = "nokit"', text, flags=re.M)
    (tmp_path / "nokit.toml").write_text(re.sub(r"^mismatch_section\s*=.*\n", "", text, flags=re.M))
    monkeypatch.setattr(kits, "KITS", tmp_path)
    settings = dict(profiles.load("ci"), kits=["nokit"], corners=[["nominal", 27]], corner_steps=[], cell_steps=[],
                    mc_corners=[["nominal", 27, ["inv_1", "inv_8"]]], mc_check=["nominal", 27])
    cli.stage_montecarlo(settings, None, None)
    cli.stage_sigma(settings, None, None)
    cli.stage_report(settings, None)
    said = capsys.readouterr().out
    assert "toniq: sigma of nokit not measured: its kit description names no mismatch section" in said
    assert "toniq: sigma checks of nokit not made: its sigma is not measured" in said
    assert "toniq: sigma of nokit not measured: its kit description names no mismatch section; no Monte Carlo " \
           "report written" in said
    assert not re.search(r"nokit[^\n]*\d+\.\d", said)
    assert not any(path.exists() for path in earlier)
    assert not (tmp_path / "build" / "report" / "montecarlo").exists()


def test_sample_names_the_seed_of_a_non_finite_measure(ihp_inverter, tmp_path):
    """A measure that ngspice prints out of range stops the sample with its seed and deck named."""
    made, record = ihp_inverter
    plan = plan_of(made, record)

    class Overflowing:
        def run(self, text, init_lines, wanted, name):
            return spice.parse(f"{wanted[0]} = 1e999\n", tmp_path / f"{name}.sp", wanted[:1])

    with pytest.raises(SpiceError, match=r"sg13g2_inv_1 at tt_027C_0v382, seed 20017: measure delay_0_s0l0 is 1e999, "
                                         r"not a finite number, in .*sg13g2_inv_1_mc_20017\.sp"):
        montecarlo.sample(Overflowing(), made, plan, 20017, MODELS)
