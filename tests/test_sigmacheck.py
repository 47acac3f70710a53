# ----------------------------------------------------------------------------
# test_sigmacheck.py : tests of the sigma checks and their stored form
# ----------------------------------------------------------------------------

import json
import re
from dataclasses import asdict, replace

import numpy as np
import pytest

from toniq import bench, handestimate, sigmacheck, statistics
from toniq.samples import Plan, Point, SampledEdge
from toniq.sigmacheck import Repeatability, SecondSimulation, SigmaError

PS     = 1e-12
FF     = 1e-15
NS     = 1e-9
COUNT  = 100
KIT    = "ihp-sg13g2"
CORNER = "tt_027C_0v382"
CELL   = "sg13g2_inv_1"
LABELS = ("s0l0", "s0l1", "s1l0", "s1l1", "inner", "last")


# ----------------------------------------------------------------------------
# Hand-built plan and delays
# ----------------------------------------------------------------------------

def sampled(edge, related="A", middle="inner"):
    points = tuple(Point(label, (20 + 10 * index) * PS, (2 + index) * FF, (100 + 10 * index) * PS,
                         (40 + 5 * index) * PS) for index, label in enumerate(LABELS))
    return SampledEdge(related, "Y", edge, None, "negative_unate", "fall" if edge == "rise" else "rise", middle,
                       points)


def make_plan(edges=None):
    return Plan(KIT, CORNER, CELL, 1, COUNT, 250, (sampled("rise"), sampled("fall")) if edges is None else edges)


def spread(delays, factor):
    """Delays whose ln lies FACTOR times as far from the same mean."""
    logs = np.log(delays)
    centre = logs.mean()
    return np.exp(centre + factor * (logs - centre))


def scaled_to(values, sigma):
    """VALUES moved about their own mean to a sample sigma of exactly SIGMA."""
    return values.mean() + (values - values.mean()) * sigma / np.std(values, ddof=1)


DELAYS = 2 * NS * np.random.default_rng(7).lognormal(0.0, 0.08, COUNT)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def second(delays, staged=DELAYS):
    plan = make_plan()
    return sigmacheck.compare_second(plan, plan.edges[1], staged, delays, "second.sp")


def test_second_simulation_of_the_same_delays():
    found = second(DELAYS.copy())
    assert found.difference == 0 and found.passed
    assert found.largest_delay_change == 0
    assert (found.cell, found.edge, found.point, found.samples) == (CELL, "A->Y fall", "s0l0", COUNT)


@pytest.mark.parametrize("factor, passed", [
    (1.02,   False),
    (0.995,  True),
    (1.0105, False),       # 1.04 % apart
    (1.0095, True),        # 0.94 % apart
    (0.9895, False),       # 1.06 % apart
    (0.9905, True),        # 0.96 % apart
])
def test_second_simulation_bound(factor, passed):
    delays = spread(DELAYS, factor)
    found = second(delays)
    assert found.second == pytest.approx(float(np.std(np.log(delays), ddof=1)), rel=1e-12, abs=0)
    assert found.stage == pytest.approx(float(np.std(np.log(DELAYS), ddof=1)), rel=1e-12, abs=0)
    assert found.second == pytest.approx(factor * found.stage, rel=1e-9, abs=0)
    assert found.difference == pytest.approx(abs(1 - factor) / factor, rel=1e-9, abs=0)
    assert (found.difference <= sigmacheck.SECOND_LIMIT) == passed
    assert not found.passed


def test_second_simulation_refuses_shifted_rows():
    """Rows shifted by one seed have the same sigma, and fail because no sample meets its own deck."""
    found = second(np.roll(DELAYS, 1))
    assert found.difference == pytest.approx(0, abs=1e-15)
    assert found.largest_delay_change > 0.01 and not found.passed


@pytest.mark.parametrize("change, passed", [(0.5e-6, True), (1e-6, True), (2e-6, False)])
def test_second_simulation_same_draw_bound(change, passed):
    delays = DELAYS.copy()
    delays[7] *= 1 + change
    found = second(delays)
    assert found.largest_delay_change == pytest.approx(change / (1 + change), rel=1e-6)
    assert found.passed == passed


@pytest.mark.parametrize("change", [
    lambda delays: delays.__setitem__(5, 0.0),
    lambda delays: delays.__setitem__(99, -1 * PS),
])
def test_second_simulation_refuses_a_delay_at_or_below_zero(change):
    delays = DELAYS.copy()
    change(delays)
    with pytest.raises(SigmaError, match=f"{CELL} at {CORNER}: the second simulation gave 100 delays for 100 "
                                         "samples, or one at or below zero"):
        second(delays)


def test_second_simulation_refuses_a_short_set():
    with pytest.raises(SigmaError, match=f"{CELL} at {CORNER}: the second simulation gave 99 delays for 100"):
        second(DELAYS[:99].copy())


def test_second_simulation_refuses_a_staged_zero():
    staged = DELAYS.copy()
    staged[3] = 0.0
    with pytest.raises(statistics.StatisticsError, match=f"{CELL} A->Y fall at s0l0: ln is not defined"):
        second(DELAYS.copy(), staged)


# ----------------------------------------------------------------------------
# Second seed set
# ----------------------------------------------------------------------------

FIRST = np.random.default_rng(21).normal(100 * PS, 5 * PS, COUNT)
SAME  = scaled_to(np.random.default_rng(22).normal(100 * PS, 5 * PS, COUNT), np.std(FIRST, ddof=1))
WIDE  = scaled_to(np.random.default_rng(23).normal(100 * PS, 5 * PS, COUNT), 2 * np.std(FIRST, ddof=1))


@pytest.mark.parametrize("first, other, inside", [
    (FIRST, SAME, True),
    (SAME, FIRST, True),
    (FIRST, WIDE, False),
    (WIDE, FIRST, False),
], ids=["same", "same-swapped", "twice", "twice-swapped"])
def test_repeat(first, other, inside):
    plan = make_plan()
    found = sigmacheck.compare_repeat(plan, plan.edges[1], first, other, 2)
    interval = statistics.summarise(first).sigma_interval
    assert (found.low, found.high) == (interval.low, interval.high)
    assert found.first == pytest.approx(float(np.std(first, ddof=1)), rel=1e-12, abs=0)
    assert found.second == pytest.approx(float(np.std(other, ddof=1)), rel=1e-12, abs=0)
    assert (found.edge, found.point, found.samples, found.seed_set) == ("A->Y fall", "inner", COUNT, 2)
    assert found.inside == inside
    assert (found.difference_low <= 0 <= found.difference_high) == inside


@pytest.mark.parametrize("first, other, sign", [(1.0, 1.0, 0), (1.0, 3.0, -1), (3.0, 1.0, 1)])
def test_difference_interval(first, other, sign):
    one = np.random.default_rng(31).normal(0.0, first, COUNT)
    two = np.random.default_rng(32).normal(0.0, other, COUNT)
    low, high = sigmacheck.difference_interval(one, two)
    assert low < high
    if sign == 0:
        assert low <= 0 <= high
    else:
        assert (low > 0) if sign > 0 else (high < 0)
        assert low <= first - other <= high


@pytest.mark.parametrize("fall_first", [True, False])
@pytest.mark.parametrize("middle", ["inner", "s1l1"])
def test_repeat_plan(fall_first, middle):
    fall = sampled("fall", middle=middle)
    plan = make_plan((fall, sampled("rise")) if fall_first else (sampled("rise"), fall))
    again = sigmacheck.repeat_plan(plan, 2)
    assert (again.kit, again.corner, again.cell, again.samples, again.steps) == \
        (plan.kit, plan.corner, plan.cell, plan.samples, plan.steps)
    assert again.seed_set == 2 and again.seeds[0] == 20001 and not set(again.seeds) & set(plan.seeds)
    (edge,) = again.edges
    assert (edge.name, edge.middle, edge.input_edge, edge.sense) == ("A->Y fall", middle, "rise", "negative_unate")
    assert edge.points == (fall.point(middle),)


@pytest.mark.parametrize("edges, count", [((sampled("rise"),), 0), ((sampled("fall"), sampled("fall", "B")), 2)])
def test_repeat_plan_needs_one_fall_edge(edges, count):
    with pytest.raises(SigmaError, match=f"{CELL} at {CORNER}: {count} arc edges fall, not one"):
        sigmacheck.repeat_plan(make_plan(edges), 2)


# ----------------------------------------------------------------------------
# Stored checks
# ----------------------------------------------------------------------------

def second_check(difference=0.004, change=0.0):
    return SecondSimulation(KIT, CORNER, CELL, "A->Y fall", "s0l0", COUNT, 0.0812, 0.0812 / (1 + difference),
                            difference, change, "build/mc/second.sp")


def hand_check(ratio=1.1):
    return handestimate.HandEstimate(CELL, CORNER, COUNT, 20261220, "sg13_lv_nmos", 0.74e-6, 0.13e-6, 0.012, 24.0,
                                     0.288, 0.288 * ratio, ratio, "build/mc/hand.sp")


def repeat_check(second=5.0 * PS):
    return Repeatability(KIT, CORNER, "sg13g2_inv_8", "A->Y fall", "inner", COUNT, 2, 5.1 * PS, 4.4 * PS, 5.9 * PS,
                         second, -0.6 * PS, 0.8 * PS)


def hand_json(ratio=1.1):
    """A hand estimate as the report reads it, with its kit."""
    return {"kind": "HandEstimate", "kit": KIT, **asdict(hand_check(ratio))}


def stored():
    return json.loads(json.dumps([sigmacheck.to_json(second_check(), KIT), hand_json(),
                                  sigmacheck.to_json(repeat_check(), KIT)]))


def test_stored_checks_taken():
    data = stored()
    sigmacheck.check_stored(data)
    assert [line[-1] for line in sigmacheck.lines(data)] == ["pass", "pass", "pass"]


def test_stored_checks_as_written():
    data = json.loads(json.dumps([sigmacheck.to_json(item, KIT) for item in (second_check(), hand_check(),
                                                                          repeat_check())]))
    sigmacheck.check_stored(data)
    assert [line[:2] for line in sigmacheck.lines(data)] == [(KIT, CORNER)] * 3


def garbled(position, change):
    data = stored()
    change(data[position])
    return data


@pytest.mark.parametrize("data, words", [
    ({}, "not a list of checks"),
    ([], "not a list of checks"),
    (garbled(0, lambda item: item.update(kind="ThirdCheck")), "a check of no known kind"),
    (garbled(0, lambda item: item.pop("kind")), "a check of no known kind"),
    (garbled(1, lambda item: item.pop("cell")), "HandEstimate check has no cell"),
    (garbled(2, lambda item: item.update(cell="")), "Repeatability check has no cell"),
    (garbled(0, lambda item: item.update(difference=float("nan"))), "SecondSimulation check: difference is nan"),
    (garbled(2, lambda item: item.update(high=float("inf"))), "Repeatability check: high is inf"),
    (garbled(1, lambda item: item.update(ratio="1.1")), "HandEstimate check: ratio is '1.1'"),
    (garbled(1, lambda item: item.update(measured=True)), "HandEstimate check: measured is True"),
    (garbled(2, lambda item: item.pop("second")), "Repeatability check: second is None"),
])
def test_garbled_stored_checks_fail(data, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        sigmacheck.check_stored(data)


@pytest.mark.parametrize("difference, verdict", [(0.0099, "pass"), (0.01, "pass"), (0.0101, "fail")])
def test_second_simulation_verdict(difference, verdict):
    (line,) = sigmacheck.lines([sigmacheck.to_json(second_check(difference), KIT)])
    assert line[-1] == verdict and line[-2] == "1%, and 1e-06 a sample"


@pytest.mark.parametrize("change, verdict", [(1e-6, "pass"), (1.1e-6, "fail")])
def test_second_simulation_verdict_of_a_sample(change, verdict):
    (line,) = sigmacheck.lines([sigmacheck.to_json(second_check(0.0, change), KIT)])
    assert line[-1] == verdict


@pytest.mark.parametrize("ratio, verdict", [(0.669, "fail"), (0.67, "pass"), (0.671, "pass"), (1.499, "pass"),
                                            (1.5, "pass"), (1.501, "fail")])
def test_hand_estimate_verdict(ratio, verdict):
    (line,) = sigmacheck.lines([hand_json(ratio)])
    assert line[-1] == verdict and line[-2] == "ratio 0.67 to 1.5"


@pytest.mark.parametrize("second, verdict", [(4.39, "listed miss"), (4.4, "pass"), (4.41, "pass"), (5.89, "pass"),
                                             (5.9, "pass"), (5.91, "listed miss")])
def test_repeat_verdict(second, verdict):
    item = sigmacheck.to_json(replace(repeat_check(), low=4.4 * PS, high=5.9 * PS, second=second * PS), KIT)
    (line,) = sigmacheck.lines([item])
    assert line[-1] == verdict and line[-2] == "inside the 95 % interval"


# ----------------------------------------------------------------------------
# Windows of the single-point decks
# ----------------------------------------------------------------------------

def test_single_point_deck_stretches_as_the_stage_does(monkeypatch):
    """A seed whose delay does not trigger runs again in a window stretched by 4, as the sample decks do, so
    that a seed the stage stretched is measured here in the same window and step."""
    from types import SimpleNamespace

    from toniq import jobs, montecarlo
    stops, misses = [], {10002: 2}

    def run(workers, made, batch, name, extra=None):
        (job,) = batch
        stops.append((name, job.stop, job.step))
        seed = int(name.rsplit("_", 1)[1])
        if misses.get(seed, 0):
            misses[seed] -= 1
            return {job.tag: None}, SimpleNamespace(deck=f"{name}.sp")
        return {job.tag: jobs.ArcFigures(1e-9 * seed / 10000, 1e-10)}, SimpleNamespace(deck=f"{name}.sp")

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(montecarlo, "levels_of", lambda made, sampled: ())
    kit = SimpleNamespace(models=lambda mismatch=False: ["* models"])
    made = SimpleNamespace(cell=CELL, kit=kit, ramp=lambda slew, edge: slew)
    edge = make_plan().edges[1]
    delays, _ = sigmacheck.single_point_delays(None, made, edge, "s0l0", [10001, 10002], 250)
    assert list(delays) == pytest.approx([1.0001e-9, 1.0002e-9])
    second = sorted((stop, step) for name, stop, step in stops if name.endswith("10002"))
    first = [(stop, step) for name, stop, step in stops if name.endswith("10001")]
    assert len(second) == 3 and len(first) == 1
    point = edge.point("s0l0")
    for count, (stop, step) in enumerate(second):
        assert (stop, step) == pytest.approx(montecarlo.window(made, point, 250, 4.0 ** count))
    assert first[0] == pytest.approx(montecarlo.window(made, point, 250, 1.0))


def test_single_point_deck_stops_after_the_extensions(monkeypatch):
    from types import SimpleNamespace

    from toniq import montecarlo
    from toniq.spice import SpiceError
    monkeypatch.setattr(bench, "run", lambda workers, made, batch, name, extra=None:
                        ({batch[0].tag: None}, SimpleNamespace(deck=f"{name}.sp")))
    monkeypatch.setattr(montecarlo, "levels_of", lambda made, sampled: ())
    made = SimpleNamespace(cell=CELL, kit=SimpleNamespace(models=lambda mismatch=False: []),
                           ramp=lambda slew, edge: slew)
    with pytest.raises(SpiceError, match=r"seed 10001: the delay did not trigger after 3 window extensions; "
                                         r"deck .*_second_10001\.sp"):
        sigmacheck.single_point_delays(None, made, make_plan().edges[1], "s0l0", [10001], 250)
