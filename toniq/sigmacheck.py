# ----------------------------------------------------------------------------
# sigmacheck.py : sigma against a second simulation and a second seed set
# ----------------------------------------------------------------------------

from dataclasses import asdict, dataclass

import numpy as np

from toniq import guard, handestimate, jobs, montecarlo, statistics
from toniq.characterise import stretched
from toniq.window import EXTENSIONS
from toniq.samples import CellSamples, Plan, SampledEdge, seed_of
from toniq.spice import SpiceError

SECOND_LIMIT  = 0.01          # relative, sigma of ln(delay) of the stage against the single-point decks
SAME_DRAW     = 1e-6          # relative, each sample's delay against its single-point deck's
SECOND_POINT  = "s0l0"        # smallest slew and load
SECOND_EDGE   = "fall"
REPEAT_EDGE   = "fall"
RESAMPLES     = statistics.RESAMPLES
DIFFERENCE_SEED = 20261221


class SigmaError(RuntimeError):
    """A sigma check that missed its bound, or could not be made."""


def edge_named(plan, edge):
    """The plan's only arc edge of an output EDGE; the checked cells have one arc."""
    found = [sampled for sampled in plan.edges if sampled.edge == edge]
    if len(found) != 1:
        raise SigmaError(f"{plan.cell} at {plan.corner}: {len(found)} arc edges {edge}, not one")
    return found[0]


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SecondSimulation:
    kit:        str
    corner:     str
    cell:       str
    edge:       str
    point:      str
    samples:    int
    stage:      float        # sigma of ln(delay) of the Monte Carlo stage, by toniq/statistics.py
    second:     float        # the same of the single-point decks, reduced here with numpy
    difference: float        # relative
    largest_delay_change: float
    deck:       str

    @property
    def passed(self):
        """Both sigmas agree, and so does every sample with its own seed's deck, so that a shift of the
        rows against the seeds cannot pass with equal sigmas."""
        return self.difference <= SECOND_LIMIT and self.largest_delay_change <= SAME_DRAW


def single_point_delays(workers, made, sampled, label, seeds, steps):
    """The delay at one point of one edge in decks of the nominal arc template, one a seed, with the
    kit's mismatch models under each seed. Windows as in the sample decks; a measure that does not
    trigger stops the run, because this is a check of the same draws and may not be sized apart."""
    point = sampled.point(label)
    levels = montecarlo.levels_of(made, sampled)
    models = "\n".join(made.kit.models(mismatch=True))

    # Windows stretched by count as in the sample decks, so that a seed the stage stretched runs here in
    # the same window and step
    def job_of(key, stretch):
        stop, step = montecarlo.window(made, point, steps, stretch)
        return jobs.ArcJob("second", sampled.related, sampled.output, levels, sampled.input_edge, sampled.edge,
                           point.slew, point.load, stop, step)

    def one(seed):
        found, missed, result = stretched(workers, made, {seed: 1.0}, job_of, f"{made.cell}_second_{seed}",
                                          {"models": f".option seed={seed}\n{models}"})
        if missed:
            raise SpiceError(f"{made.cell} second simulation, seed {seed}: the delay did not trigger after "
                             f"{EXTENSIONS} window extensions; deck {result.deck}")
        return found[seed].delay, str(result.deck)

    found = guard.each(one, seeds, 8)
    return np.array([delay for delay, _ in found]), found[-1][1]


def second_simulation(workers, made, found: CellSamples):
    """The stage's sigma of ln(delay) at the smallest slew and load of the fall edge against 100 single-point
    decks of the same seeds, reduced with numpy here and never through toniq/statistics.py."""
    plan = found.plan
    sampled = edge_named(plan, SECOND_EDGE)
    delays, deck = single_point_delays(workers, made, sampled, SECOND_POINT, plan.seeds, plan.steps)
    staged = found.figures(sampled, SECOND_POINT, "delay")
    return compare_second(plan, sampled, staged, delays, deck)


def compare_second(plan, sampled, staged, delays, deck):
    if np.any(delays <= 0) or delays.shape != staged.shape:
        raise SigmaError(f"{plan.cell} at {plan.corner}: the second simulation gave {delays.size} delays for "
                         f"{staged.size} samples, or one at or below zero")
    second = float(np.std(np.log(delays), ddof=1))
    stage = statistics.sigma_log(staged, what=f"{plan.cell} {sampled.name} at {SECOND_POINT}")
    return SecondSimulation(plan.kit, plan.corner, plan.cell, sampled.name, SECOND_POINT, plan.samples, stage, second,
                            abs(stage - second) / second, float(np.max(np.abs(staged - delays) / delays)), deck)


# ----------------------------------------------------------------------------
# Second seed set
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Repeatability:
    kit:        str
    corner:     str
    cell:       str
    edge:       str
    point:      str
    samples:    int
    seed_set:   int
    first:      float        # sigma of the delay, seed set of the libraries
    low:        float        # its 95 % bootstrap interval
    high:       float
    second:     float        # sigma of the delay, the other seed set, at the same count
    difference_low:  float   # 95 % bootstrap interval of first less second
    difference_high: float

    @property
    def inside(self):
        return statistics.Interval(self.low, self.high).contains(self.second)


def repeat_plan(plan, seed_set):
    """The fall edge at its middle point alone, under another seed set and the same count."""
    sampled = edge_named(plan, REPEAT_EDGE)
    middle = sampled.point(sampled.middle)
    alone = SampledEdge(sampled.related, sampled.output, sampled.edge, sampled.when, sampled.sense, sampled.input_edge,
                        middle.label, (middle,))
    return Plan(plan.kit, plan.corner, plan.cell, seed_set, plan.samples, plan.steps, (alone,))


def repeatability(workers, made, found: CellSamples, seed_set):
    plan = found.plan
    other = montecarlo.cell_samples(workers, made, repeat_plan(plan, seed_set))
    sampled = edge_named(plan, REPEAT_EDGE)
    first = found.figures(sampled, sampled.middle, "delay")
    second = other.values[other.plan.edges[0].column(sampled.middle, "delay")]
    return compare_repeat(plan, sampled, first, second, seed_set)


def compare_repeat(plan, sampled, first, second, seed_set):
    what = f"{plan.cell} {sampled.name} at {sampled.middle}"
    interval = statistics.summarise(first, what=what).sigma_interval
    difference = difference_interval(first, second)
    return Repeatability(plan.kit, plan.corner, plan.cell, sampled.name, sampled.middle, len(first), seed_set,
                         statistics.sigma(first, what=what), interval.low, interval.high,
                         statistics.sigma(second, what=f"{what}, seed set {seed_set}"), *difference)


def difference_interval(first, second, resamples=RESAMPLES, seed=DIFFERENCE_SEED):
    """95 % percentile-bootstrap interval of sigma(first) less sigma(second), each set resampled alone."""
    generator = np.random.default_rng(seed)
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    rows_first = first[generator.integers(0, first.size, (resamples, first.size))]
    rows_second = second[generator.integers(0, second.size, (resamples, second.size))]
    differences = np.array([statistics.sigma(one) - statistics.sigma(other)
                            for one, other in zip(rows_first, rows_second)])
    low, high = np.percentile(differences, [2.5, 97.5])
    return float(low), float(high)


# ----------------------------------------------------------------------------
# Stored checks
# ----------------------------------------------------------------------------

KINDS = {"SecondSimulation": ("stage", "second", "difference", "largest_delay_change"),
         "HandEstimate": ("measured", "estimate", "ratio"),
         "Repeatability": ("first", "low", "high", "second")}
HAND_BOUNDS = (handestimate.LOW, handestimate.HIGH)


def to_json(item, kit):
    return {"kind": type(item).__name__, "kit": kit, **asdict(item)}


def check_stored(data):
    """The stored checks of a kit: each of a known kind with its figures as finite numbers."""
    if not isinstance(data, list) or not data:
        raise ValueError("not a list of checks")
    for item in data:
        if not isinstance(item, dict) or item.get("kind") not in KINDS:
            raise ValueError(f"a check of no known kind: {str(item)[:80]}")
        for key in ("kit", "corner", "cell", *KINDS[item["kind"]]):
            value = item.get(key)
            if key in ("kit", "corner", "cell"):
                if not isinstance(value, str) or not value:
                    raise ValueError(f"{item['kind']} check has no {key}")
            elif not (isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)):
                raise ValueError(f"{item['kind']} check: {key} is {value!r}, not a number")


def lines(data):
    """Each stored check as (kit, corner, name, measured, bound, verdict) for the report."""
    found = []
    for item in data:
        kit, corner, cell = item["kit"], item["corner"], item["cell"]
        if item["kind"] == "SecondSimulation":
            passed = item["difference"] <= SECOND_LIMIT and item["largest_delay_change"] <= SAME_DRAW
            found.append((kit, corner, f"second simulation, {cell} {item['edge']} at {item['point']}",
                          f"sigma of ln(delay) {item['stage']:.4f} against {item['second']:.4f}, "
                          f"{item['difference']:.2%} apart, each sample within "
                          f"{item['largest_delay_change']:.1e} of its own deck",
                          f"{SECOND_LIMIT:.0%}, and {SAME_DRAW:.0e} a sample", "pass" if passed else "fail"))
        elif item["kind"] == "HandEstimate":
            low, high = HAND_BOUNDS
            verdict = "pass" if low <= item["ratio"] <= high else "fail"
            scaled = item.get("sigma_vth_scaled")
            device = (f", sigma_Vth {item['sigma_vth'] * 1e3:.2f} mV of the drawn {item['device']} "
                      f"{item['width'] * 1e6:.3g} x {item['length'] * 1e6:.3g} um"
                      + (f" ({scaled * 1e3:.2f} mV scaled from 1 um by Pelgrom's law)" if scaled else "")
                      if "sigma_vth" in item else "")
            found.append((kit, corner, f"hand estimate, {cell} fall, 1 ps edge into C1",
                          f"sigma of ln(delay) {item['measured']:.4f} against (gm/Id) x sigma_Vth "
                          f"{item['estimate']:.4f}, ratio {item['ratio']:.3f}{device}", f"ratio {low} to {high}",
                          verdict))
        else:
            inside = item["low"] <= item["second"] <= item["high"]
            found.append((kit, corner, f"second seed set, {cell} {item['edge']} at {item['point']}",
                          f"sigma {item['second'] * 1e12:.2f} ps of seed set {item['seed_set']} against "
                          f"{item['first'] * 1e12:.2f} ps [{item['low'] * 1e12:.2f}, {item['high'] * 1e12:.2f}] ps",
                          "inside the 95 % interval", "pass" if inside else "listed miss"))
    return found


def seeds_of(seed_set, count):
    return [seed_of(seed_set, sample) for sample in range(1, count + 1)]
