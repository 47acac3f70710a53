# ----------------------------------------------------------------------------
# sigmacheck.py : sigma against a second simulation and a second seed set
# ----------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass

import numpy as np

from toniq import arcs as arcs_module
from toniq import guard, handestimate, jobs, montecarlo, statistics, window
from toniq.bench import EDGES
from toniq.characterise import stretched
from toniq.samples import CellSamples, Plan, SampledEdge, seed_of
from toniq.spice import SpiceError

SECOND_LIMIT  = 0.01          # relative, sigma of ln(delay) of the stage against the single-point decks
SAME_DRAW     = 1e-6          # relative, each sample's delay against its single-point deck's
CHECK_EDGE    = "fall"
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


def check_label(plan):
    """Label of the smallest slew into the largest load, by subgrid position, where the on-current sets
    the delay and the input ramp carries least of it."""
    return f"s0l{plan.subgrid - 1}"


def staged_delays(found: CellSamples, edge=CHECK_EDGE):
    """The stage's own delays of EDGE at the check point, as the stage filed them."""
    plan = found.plan
    sampled = edge_named(plan, edge)
    return found.figures(sampled, check_label(plan), "delay"), sampled, check_label(plan)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Place:
    """What the second simulation runs, from the stored table axes and the cell's function alone."""
    related:    str
    output:     str
    levels:     tuple
    input_edge: str
    edge:       str
    slew:       float
    load:       float
    expected:   float        # the table's delay plus transition there, which sizes the window


def place_of(made, cell, edge=CHECK_EDGE):
    """EDGE of a one-arc cell at the smallest slew into the largest load of its stored table, with the
    input edge and side levels that its function gives."""
    output = made.outputs[0] if len(made.outputs) == 1 else None
    found = arcs_module.combinational_arcs(made.inputs, output, made.tables[output]) if output else []
    if len(found) != 1 or len(found[0].side_states) != 1:
        raise SigmaError(f"{made.cell}: the second simulation needs a cell of one arc in one side state")
    arc = found[0]
    levels = arc.side_states[0]
    input_edge = edge if arc.state_sense(levels) == "positive_unate" else ("fall" if edge == "rise" else "rise")
    groups = [group for (related, _), groups in cell.pin(output).arcs().items() if related == arc.related
              for group in groups]
    if len(groups) != 1:
        raise SigmaError(f"{made.cell}: the stored record holds {len(groups)} timing groups from {arc.related}, "
                         "not one")
    delay, transition = groups[0].delay(edge), groups[0].transition(edge)
    slew, load = delay.index_1[0], delay.index_2[-1]
    return Place(arc.related, output, levels, input_edge, edge, slew, load,
                 abs(delay.values[0][-1]) + transition.values[0][-1])


def check_placed(found: CellSamples, place):
    """Refuse samples whose plan puts the check point or edge elsewhere than the stored axes and the function
    do, so that the hand estimate is not held to another point's sigma."""
    plan = found.plan
    _, sampled, label = staged_delays(found)
    point = sampled.point(label)
    same = (math.isclose(point.slew, place.slew, rel_tol=1e-9) and math.isclose(point.load, place.load, rel_tol=1e-9)
            and (sampled.edge, sampled.input_edge) == (place.edge, place.input_edge))
    if not same:
        raise SigmaError(f"{plan.cell} at {plan.corner}: the plan puts {sampled.name} at {label} at slew "
                         f"{point.slew:.4g} s and load {point.load:.4g} F from an input {sampled.input_edge}, where the "
                         f"stored axes and the function put it at {place.slew:.4g} s and {place.load:.4g} F from an "
                         f"input {place.input_edge}")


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


def single_point_delays(workers, made, place, seeds, steps):
    """The delay at PLACE in decks of the nominal arc template, one a seed, with the kit's mismatch models
    under each seed. Windows follow the rule of the sample decks, so that a seed the stage stretched runs
    here in the same window and step; a measure that does not trigger stops the run."""
    models = "\n".join(made.kit.models(mismatch=True))
    ramp = max(made.ramp(place.slew, edge) for edge in EDGES)

    def job_of(key, stretch):
        stop, step = window.span(ramp, place.expected, steps, stretch)
        return jobs.ArcJob("second", place.related, place.output, place.levels, place.input_edge, place.edge,
                           place.slew, place.load, stop, step)

    def one(seed):
        found, missed, result = stretched(workers, made, {seed: 1.0}, job_of, f"{made.cell}_second_{seed}",
                                          {"models": f".option seed={seed}\n{models}"})
        if missed:
            raise SpiceError(f"{made.cell} second simulation, seed {seed}: the delay did not trigger after "
                             f"{window.EXTENSIONS} window extensions; deck {result.deck}")
        return found[seed].delay, str(result.deck)

    found = guard.each(one, seeds, 8)
    return np.array([delay for delay, _ in found]), found[-1][1]


def second_simulation(workers, made, cell, found: CellSamples, seeds, steps):
    """The stage's sigma of ln(delay) at the check point against single-point decks of SEEDS, placed from
    the stored CELL record and the function, and reduced with numpy here, never through
    toniq/statistics.py."""
    place = place_of(made, cell)
    delays, deck = single_point_delays(workers, made, place, seeds, steps)
    staged, sampled, label = staged_delays(found)
    return compare_second(found.plan, sampled, label, staged, delays, deck)


def compare_second(plan, sampled, label, staged, delays, deck):
    if np.any(delays <= 0) or delays.shape != staged.shape:
        raise SigmaError(f"{plan.cell} at {plan.corner}: the second simulation gave {delays.size} delays for "
                         f"{staged.size} samples, or one at or below zero")
    second = float(np.std(np.log(delays), ddof=1))
    stage = statistics.sigma_log(staged, what=f"{plan.cell} {sampled.name} at {label}")
    return SecondSimulation(plan.kit, plan.corner, plan.cell, sampled.name, label, plan.samples, stage, second,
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
    first:      float        # sigma of ln(delay), seed set of the libraries
    low:        float        # its 95 % BCa interval
    high:       float
    second:     float        # sigma of ln(delay), the other seed set, at the same count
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
    return Plan(plan.kit, plan.corner, plan.cell, seed_set, plan.samples, plan.steps, (alone,), plan.profile,
                plan.subgrid, plan.sampling)


def repeatability(workers, made, found: CellSamples, seed_set):
    plan = found.plan
    other = montecarlo.cell_samples(workers, made, repeat_plan(plan, seed_set))
    sampled = edge_named(plan, REPEAT_EDGE)
    first = found.figures(sampled, sampled.middle, "delay")
    second = other.values[other.plan.edges[0].column(sampled.middle, "delay")]
    return compare_repeat(plan, sampled, first, second, seed_set)


def compare_repeat(plan, sampled, first, second, seed_set):
    what = f"{plan.cell} {sampled.name} at {sampled.middle}"
    summary = statistics.summarise(first, what=what)
    if summary.sigma_log_interval is None:
        raise SigmaError(f"{what}: a delay at or below zero leaves no sigma of ln(delay) to repeat")
    interval = summary.sigma_log_interval
    difference = difference_interval(first, second)
    return Repeatability(plan.kit, plan.corner, plan.cell, sampled.name, sampled.middle, len(first), seed_set,
                         summary.sigma_log, interval.low, interval.high,
                         statistics.sigma_log(second, what=f"{what}, seed set {seed_set}"), *difference)


def difference_interval(first, second, resamples=RESAMPLES, seed=DIFFERENCE_SEED):
    """95 % percentile-bootstrap interval of sigma of ln(first) less that of ln(second), each set resampled
    alone."""
    generator = np.random.default_rng(seed)
    first, second = np.log(np.asarray(first, dtype=float)), np.log(np.asarray(second, dtype=float))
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


MONTECARLO = ("mc_samples", "mc_seed_set", "mc_repeat_seed_set", "mc_subgrid", "mc_steps_per_window",
              "mc_cell_steps", "mc_check")


def to_json(item, kit):
    return {"kind": type(item).__name__, "kit": kit, **asdict(item)}


def stamped(checks, kit, run, sources, settings):
    """A kit's checks with the run that made them, the runs of the samples they read and the Monte Carlo
    settings, so that a report of other runs never shows them."""
    return {"kit": kit, "run": run, "sources": sorted(sources),
            "montecarlo": {name: settings[name] for name in MONTECARLO}, "checks": checks}


def check_stored(data):
    """The stored checks of a kit: stamped, each of a known kind with its figures as finite numbers."""
    if not isinstance(data, dict) or set(data) != {"kit", "run", "sources", "montecarlo", "checks"}:
        raise ValueError("not a stamped set of checks (kit, run, sources, montecarlo, checks)")
    if not (isinstance(data["sources"], list) and data["sources"]
            and all(isinstance(name, str) and name for name in data["sources"])):
        raise ValueError("the checks name no run of the samples they read")
    if not isinstance(data["montecarlo"], dict) or sorted(data["montecarlo"]) != sorted(MONTECARLO):
        raise ValueError(f"the checks' Monte Carlo settings are not {', '.join(MONTECARLO)}")
    checks = data["checks"]
    if not isinstance(checks, list) or not checks:
        raise ValueError("not a list of checks")
    for item in checks:
        if not isinstance(item, dict) or item.get("kind") not in KINDS:
            raise ValueError(f"a check of no known kind: {str(item)[:80]}")
        if item.get("kit") != data["kit"]:
            raise ValueError(f"a {item['kind']} check of kit {item.get('kit')!r} among the checks of {data['kit']}")
        for key in ("kit", "corner", "cell", *KINDS[item["kind"]]):
            value = item.get(key)
            if key in ("kit", "corner", "cell"):
                if not isinstance(value, str) or not value:
                    raise ValueError(f"{item['kind']} check has no {key}")
            elif not (isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)):
                raise ValueError(f"{item['kind']} check: {key} is {value!r}, not a number")


def check_stamp(data, where, sources, settings):
    """Refuse checks made on samples of other runs or under other Monte Carlo settings."""
    if set(data["sources"]) != set(sources):
        raise SigmaError(f"{where}: the sigma checks read the samples of run {', '.join(data['sources'])}, not of "
                         f"run {', '.join(sorted(sources))}; run toniq sigma again")
    changed = [name for name in MONTECARLO if data["montecarlo"][name] != settings[name]]
    if changed:
        raise SigmaError(f"{where}: the sigma checks were made with other Monte Carlo settings "
                         f"({', '.join(changed)}); run toniq sigma again")


def lines(data):
    """Each stored check as (kit, corner, name, measured, bound, verdict) for the report."""
    found = []
    for item in data["checks"]:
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
            found.append((kit, corner, f"hand estimate, {cell} {item['edge']} at {item['point']}",
                          f"the stage's sigma of ln(delay) {item['measured']:.4f} against (gm/Id) x sigma_Vth "
                          f"{item['estimate']:.4f}, ratio {item['ratio']:.3f}{device}", f"ratio {low} to {high}",
                          verdict))
        else:
            inside = item["low"] <= item["second"] <= item["high"]
            found.append((kit, corner, f"second seed set, {cell} {item['edge']} at {item['point']}",
                          f"sigma of ln(delay) {item['second']:.4f} of seed set {item['seed_set']} against "
                          f"{item['first']:.4f} [{item['low']:.4f}, {item['high']:.4f}]",
                          "inside the 95 % interval", "pass" if inside else "listed miss"))
    return found


def seeds_of(seed_set, count):
    return [seed_of(seed_set, sample) for sample in range(1, count + 1)]
