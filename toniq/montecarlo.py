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
from toniq.samples import FIGURES, CellSamples, Plan, Point, SampledEdge, SamplesError
from toniq.spice import SpiceError

SUBGRIDS = (2, 3)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def subgrid(axis, size):
    """Positions of a SIZE-point subgrid of an axis: first and last, and the middle for three."""
    if size not in SUBGRIDS:
        raise SamplesError(f"a subgrid of {size!r} points a side is neither 2 nor 3")
    if len(axis) < 3:
        raise SamplesError(f"an axis of {len(axis)} points leaves no point off a subgrid")
    last = len(axis) - 1
    return [0, last] if size == 2 else [0, model.middle_index(axis), last]


def unseen(axis):
    """The two unseen values of an axis: halfway from the middle point to the next, and halfway along the
    last interval. Neither is a table point, and both lie off every subgrid."""
    middle = model.middle_index(axis)
    return 0.5 * (axis[middle] + axis[middle + 1]), 0.5 * (axis[-2] + axis[-1])


def points_of(delay, transition, size):
    """The Monte Carlo points of one table, with its values there, and the label of the one nearest the
    table's middle point in log slew and log load."""
    slews, loads = delay.index_1, delay.index_2
    found = [Point(f"s{row}l{column}", slews[i], loads[j], delay.values[i][j], transition.values[i][j])
             for row, i in enumerate(subgrid(slews, size)) for column, j in enumerate(subgrid(loads, size))]
    for label, slew, load in zip(("inner", "last"), unseen(slews), unseen(loads)):
        found.append(Point(label, slew, load, delay.at(slew, load), transition.at(slew, load)))
    slew, load = delay.middle_point()
    nearest = min(found, key=lambda point: (math.log(point.slew / slew) ** 2 + math.log(point.load / load) ** 2))
    return tuple(found), nearest.label


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def slowest(groups, edge, slew, load):
    """The side-state group with the largest delay at a point of its tables; the first on a tie."""
    return max(groups, key=lambda group: group.delay(edge).at(slew, load))


def plan(made, cell, kit_name, seed_set, samples, steps, size):
    """Every delay arc of a characterised cell, both output edges, in each side state that is the slowest
    at one of the Monte Carlo points or more.

    The states of an arc share their axes, so the points are the same for each. A state that is slowest
    at the middle point can be faster elsewhere (sky130 mux2_1 S->X fall at 0.765 V: the other state is
    26 % slower at the largest slew into the smallest load), so the slowest state is taken point by point.
    """
    edges = []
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
                shared, middle = points_of(first.delay(edge), first.transition(edge), size)
                chosen = {}
                for point in shared:
                    group = slowest(state_groups, edge, point.slew, point.load)
                    chosen.setdefault(id(group), (group, []))[1].append(point.label)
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
                    points, _ = points_of(group.delay(edge), group.transition(edge), size)
                    edges.append(SampledEdge(related, pin.name, edge, group.when if len(arc.side_states) > 1 else None,
                                             sense, input_edge, middle, points, tuple(labels)))
    return Plan(kit_name, cell.corner, cell.name, seed_set, samples, steps, tuple(edges))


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
    found, pending, result = stretched(workers, made, pending, job_of, f"{made.cell}_mc_{seed}",
                                       {"models": models, "seed": str(seed)})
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
