# ----------------------------------------------------------------------------
# montecarlo.py : mismatch samples of every arc at its Monte Carlo points
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from toniq import arcs as arcs_module
from toniq import guard, jobs, window as windows
from toniq.bench import EDGES
from toniq.characterise import stretched
from toniq.liberty import model
from toniq.samples import FIGURES, UNSEEN, CellSamples, Plan, Point, SampledEdge, SamplesError
from toniq.spice import SpiceError

SUBGRIDS = (2, 3)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def _nearest(values, target):
    """Position of the value nearest TARGET, the lower one on a tie to within rounding."""
    span = max(abs(value - target) for value in values) or 1.0
    return min(range(len(values)), key=lambda position: (round(abs(values[position] - target) / span, 9), position))


def subgrid(axis, size):
    """Positions of a SIZE-point subgrid of an axis: first and last, and the geometric centre for three."""
    if size not in SUBGRIDS:
        raise SamplesError(f"a subgrid of {size!r} points a side is neither 2 nor 3")
    if len(axis) < 3:
        raise SamplesError(f"an axis of {len(axis)} points leaves no point off a subgrid")
    last = len(axis) - 1
    return [0, last] if size == 2 else [0, model.middle_index(axis), last]


def halfway(axis, low, high):
    """Halfway along the table interval between positions LOW and HIGH whose log midpoint lies nearest
    the log midpoint of the two."""
    logs = [math.log(value) for value in axis]
    middles = [0.5 * (logs[position] + logs[position + 1]) for position in range(low, high)]
    chosen = low + _nearest(middles, 0.5 * (logs[low] + logs[high]))
    return 0.5 * (axis[chosen] + axis[chosen + 1])


def unseen(axis, size):
    """The two unseen values of an axis: halfway along the table interval nearest the log midpoint of the
    first subgrid cell and of the last one. Where the subgrid is one cell, the second lies halfway along
    the last table interval instead, so that the last interval is tested too."""
    nodes = subgrid(axis, size)
    inner = halfway(axis, nodes[0], nodes[1])
    last = halfway(axis, nodes[-2], nodes[-1]) if size > 2 else 0.5 * (axis[-2] + axis[-1])
    return inner, last


def table_points(delay, transition, size):
    """The Monte Carlo points of the subgrid, with the table's values there."""
    slews, loads = delay.index_1, delay.index_2
    return tuple(Point(f"s{row}l{column}", slews[i], loads[j], delay.values[i][j], transition.values[i][j])
                 for row, i in enumerate(subgrid(slews, size)) for column, j in enumerate(subgrid(loads, size)))


def middle_label(delay, size):
    """The label of the Monte Carlo point nearest the axes' geometric centre in log slew and log load, the
    first on a tie: the subgrid's centre on a 3 x 3 subgrid, the nearer unseen point on a 2 x 2 one."""
    slews, loads = delay.index_1, delay.index_2
    places = [(f"s{row}l{column}", slews[i], loads[j]) for row, i in enumerate(subgrid(slews, size))
              for column, j in enumerate(subgrid(loads, size))] + list(unseen_points(delay, size))
    slew, load = delay.middle_point()
    return min(places, key=lambda place: round(math.log(place[1] / slew) ** 2 + math.log(place[2] / load) ** 2, 12))[0]


def unseen_points(delay, size):
    """(label, slew, load) of the two unseen points of a table."""
    return tuple(zip(UNSEEN, unseen(delay.index_1, size), unseen(delay.index_2, size)))


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def slowest(groups, edge, slew, load):
    """The side-state group with the largest delay at a point of its tables; the first on a tie."""
    return max(groups, key=lambda group: group.delay(edge).at(slew, load))


@dataclass(frozen=True)
class Stamp:
    """What a plan is made under: kit, profile, seed set, sample count, steps, subgrid and sampling."""
    kit:      str
    profile:  str
    seed_set: int
    samples:  int
    steps:    int
    subgrid:  int
    sampling: str = "plain"


def plan(workers, made, cell, stamp):
    """Every delay arc of a characterised cell, both output edges, in each side state that is the slowest
    at one of the Monte Carlo points or more, with a nominal run of its own at every unseen point.

    The states of an arc share their axes, so the points are the same for each. A state that is slowest
    at the middle point can be faster elsewhere (sky130 mux2_1 S->X fall at 0.765 V: the other state is
    26 % slower at the largest slew into the smallest load), so the slowest state is taken point by point.
    """
    size = stamp.subgrid
    chosen_edges = []
    for pin in (cell.pin(name) for name in cell.outputs):
        states = {arc.related: arc for arc in arcs_module.combinational_arcs(made.inputs, pin.name,
                                                                             made.tables[pin.name])}
        for (related, _), groups in pin.arcs().items():
            arc = states.get(related)
            if arc is None:
                raise SamplesError(f"{cell.name}: the record has an arc {related}->{pin.name} that the function lacks")
            state_groups = [group for group in groups if group.when is not None] if len(groups) > 1 else groups
            for edge in EDGES:
                first = state_groups[0]
                shared = table_points(first.delay(edge), first.transition(edge), size)
                middle = middle_label(first.delay(edge), size)
                places = [(point.label, point.slew, point.load) for point in shared]
                places += list(unseen_points(first.delay(edge), size))
                chosen = {}
                for label, slew, load in places:
                    group = slowest(state_groups, edge, slew, load)
                    chosen.setdefault(id(group), (group, []))[1].append(label)
                for group in state_groups:
                    if id(group) not in chosen:
                        continue
                    labels = chosen[id(group)][1]
                    if len(arc.side_states) == 1:
                        levels = arc.side_states[0]
                    else:
                        levels = next((state for state in arc.side_states if arcs_module.when(state) == group.when),
                                      None)
                        if levels is None:
                            raise SamplesError(f"{cell.name}: when {group.when!r} of {related}->{pin.name} is no "
                                               "side state of its function")
                    sense = arc.state_sense(levels)
                    input_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
                    points = table_points(group.delay(edge), group.transition(edge), size)
                    when = group.when if len(arc.side_states) > 1 else None
                    chosen_edges.append((related, pin.name, edge, group, when, levels, sense, input_edge, middle,
                                         points, tuple(labels)))

    # Nominal runs at the unseen points, in windows sized from the table there
    wanted = {}
    for index, (related, output, edge, group, _, levels, _, input_edge, *_) in enumerate(chosen_edges):
        for label, slew, load in unseen_points(group.delay(edge), size):
            expected = abs(group.delay(edge).at(slew, load)) + group.transition(edge).at(slew, load)
            wanted[index, label] = (related, output, levels, input_edge, edge, slew, load, expected)
    direct = nominal(workers, made, wanted)

    edges = []
    for index, (related, output, edge, group, when, _, sense, input_edge, middle, points, labels) in \
            enumerate(chosen_edges):
        off = tuple(Point(label, slew, load, direct[index, label].delay, direct[index, label].transition, True)
                    for label, slew, load in unseen_points(group.delay(edge), size))
        edges.append(SampledEdge(related, output, edge, when, sense, input_edge, middle, points + off, labels))
    return Plan(stamp.kit, cell.corner, cell.name, stamp.seed_set, stamp.samples, stamp.steps, tuple(edges),
                stamp.profile, size, stamp.sampling)


def nominal(workers, made, wanted):
    """Delay and transition of the nominal cell (no mismatch) at each point of WANTED, a key mapped to its
    arc, levels, edges, point and expected output time; a measure that never triggers stops the run."""
    def job_of(key, stretch):
        related, output, levels, input_edge, edge, slew, load, expected = wanted[key]
        stop, step = windows.span(max(made.ramp(slew, name) for name in EDGES), expected, made.steps, stretch)
        return jobs.ArcJob(f"{key[0]}_{key[1]}", related, output, levels, input_edge, edge, slew, load, stop, step)

    if not wanted:
        return {}
    found, pending, result = stretched(workers, made, dict.fromkeys(wanted, 1.0), job_of, f"{made.cell}_mc_nominal")
    if pending:
        missing = ", ".join(f"edge {index} at {label}" for index, label in sorted(pending))
        raise SpiceError(f"{made.cell} at {made.corner.name}: a nominal measure at an unseen point did not trigger "
                         f"after {windows.EXTENSIONS} window extensions ({missing}); deck {result.deck}")
    return found


def levels_of(made, sampled):
    """Side levels of a sampled edge, from its when or from the arc's only side state."""
    arc = next(arc for arc in arcs_module.combinational_arcs(made.inputs, sampled.output, made.tables[sampled.output])
               if arc.related == sampled.related)
    if sampled.when is None:
        return arc.side_states[0]
    return next(state for state in arc.side_states if arcs_module.when(state) == sampled.when)


# ----------------------------------------------------------------------------
# Sample decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SampleJob(jobs.ArcJob):
    """An arc job in a sample deck, which loads the mismatch models under the sample's seed."""
    template = "montecarlo"


def window(made, point, steps, stretch):
    """End of a run and its step, sized from the nominal table's delay and transition at the point."""
    ramp = max(made.ramp(point.slew, edge) for edge in EDGES)
    return windows.span(ramp, abs(point.delay) + point.transition, steps, stretch)


def sample(workers, made, plan, seed, models):
    """Every figure of one sample: one deck of every edge and point, then decks of the jobs whose measure
    did not trigger, in windows stretched by count, under the same seed and so the same draw."""
    levels = [levels_of(made, sampled) for sampled in plan.edges]

    def job_of(key, stretch):
        index, label = key
        sampled = plan.edges[index]
        point = sampled.point(label)
        stop, step = window(made, point, plan.steps, stretch)
        return SampleJob(f"{index}_{label}", sampled.related, sampled.output, levels[index], sampled.input_edge,
                         sampled.edge, point.slew, point.load, stop, step)

    pending = {(index, point.label): 1.0 for index, sampled in enumerate(plan.edges) for point in sampled.points}
    try:
        found, pending, result = stretched(workers, made, pending, job_of, f"{made.cell}_mc_{seed}",
                                           {"models": models, "seed": str(seed)})
    except SpiceError as error:
        raise SpiceError(f"{made.cell} at {made.corner.name}, seed {seed}: {error}") from None
    if pending:
        missing = ", ".join(f"{plan.edges[index].name} at {label}" for index, label in sorted(pending))
        raise SpiceError(f"{made.cell} at {made.corner.name}, seed {seed}: a measure did not trigger after "
                         f"{windows.EXTENSIONS} window extensions ({missing}); deck {result.deck}")
    values = {}
    for (index, label), figures in found.items():
        sampled = plan.edges[index]
        for figure in FIGURES:
            values[sampled.column(label, figure)] = getattr(figures, figure)
    return values


def cell_samples(workers, made, plan, threads=8, progress=None):
    """Every sample of a plan, each in its own deck; a deck that fails stops the run, and no value is
    ever filled in."""
    if not made.kit.has_mismatch:
        raise SpiceError(f"kit {made.kit.name} names no mismatch section, so {made.cell} cannot be sampled")
    models = "\n".join(made.kit.models(mismatch=True))
    if progress:
        progress.plan(plan.samples, "samples")

    def one(seed):
        found = sample(workers, made, plan, seed, models)
        if progress:
            progress.step()
        return found

    rows = guard.each(one, plan.seeds, threads)
    return CellSamples(plan, {column: [row[column] for row in rows] for column in plan.columns()})
