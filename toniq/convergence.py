# ----------------------------------------------------------------------------
# convergence.py : time-step study that sets steps per window
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from toniq import arcs as arcs_module
from toniq import characterise, guard, montecarlo
from toniq import kit as kits
from toniq.kit import ROOT
from toniq.layout import kit_views, montecarlo_corners, profile_corners

STEPS = (125, 250, 500, 1000, 2000, 4000)
LIMIT = 0.005
FLOOR = 20e-12
REPORT = ROOT / "reports" / "convergence.md"

# Monte Carlo study
MC_STEPS   = (62, 125, 250, 500, 1000, 2000)
MC_SAMPLES = 10
MC_LIMIT   = 0.01
MC_SECTION = "## 4. Monte Carlo"


@dataclass
class Study:
    """Largest moves when the step count doubles: by kit, corner, cell and count (ROWS), by count
    (CHANGES), the chosen count, the count chosen for each kit and corner alone (CORNERS), the cells
    that need that corner's count (SETTERS), and the count of each kit, corner and cell alone (CELLS)."""
    rows:    list
    changes: dict
    chosen:  int
    corners: dict
    setters: dict
    cells:   dict


def points_of(made, reference):
    """First, middle and last point of the cell's start axes along the diagonal, the largest slew into
    the smallest load, where the input ramp outlasts the output's own time the most, and the smallest
    slew into the largest load, where the window fitted to the other corners is least sure (sky130 inv_1
    at 0.612 V and -40 C moved 0.83 % there from 250 steps, against 0.68 % at the other four points)."""
    slews, loads = characterise.axes(made, reference)
    points = [(float(slews[index]), float(loads[index])) for index in (0, len(slews) // 2, len(slews) - 1)]
    return points + [(float(slews[-1]), float(loads[0])), (float(slews[0]), float(loads[-1]))]


def figures(workers, kit, corner, header, record, reference, steps, points):
    """Every delay and transition of a cell at POINTS with STEPS per window, keyed by arc, edge and point."""
    made = characterise.setup(kit, corner, header, record, steps, characterise.drivers_of(reference))
    found = {}
    for output in made.outputs:
        for arc in arcs_module.combinational_arcs(made.inputs, output, made.tables[output]):
            for edge_name in characterise.EDGES:
                edge = characterise.Edge(made, arc, edge_name, reference=reference["reference_time"],
                                         reference_load=reference["c1"])
                for position, states in enumerate(edge.measure(workers, points)):
                    for index, state in enumerate(states):
                        found[(arc.related, output, edge_name, position, index, "delay")] = state.delay
                        found[(arc.related, output, edge_name, position, index, "transition")] = state.transition
    return found


def worst_change(coarse, fine):
    """Largest relative move of any figure from one step count to the doubled one.

    A figure below FLOOR is measured against FLOOR, because a delay near zero at a slow
    input ramp would otherwise turn a fraction of a picosecond into a large share.
    """
    if coarse.keys() != fine.keys():
        raise ValueError("the two step counts measured different figures")
    if not fine:
        raise ValueError("no figure was measured")
    return max(abs(coarse[key] - fine[key]) / max(abs(fine[key]), FLOOR) for key in fine)


def choose(changes, limit=LIMIT):
    """The smallest step count whose move to the doubled count, and every later one, is below LIMIT."""
    counts = sorted(changes)
    if not counts:
        raise ValueError("no step count was studied")
    for position, count in enumerate(counts):
        if all(changes[later] < limit for later in counts[position:]):
            return count
    raise ValueError(f"no step count up to {counts[-1]} moves less than {limit:.1%} when doubled")


def cell_counts(rows, limit=LIMIT):
    """The count each kit, corner and cell needs alone."""
    moves = {}
    for kit_name, corner_name, name, count, move in rows:
        moves.setdefault((kit_name, corner_name, name), {})[count] = move
    return {key: choose(cell, limit) for key, cell in moves.items()}


def setting_cells(rows, corners, limit=LIMIT):
    """For each kit and corner, the cells whose own moves alone need the corner's chosen count."""
    counts = cell_counts(rows, limit)
    return {key: [name for (kit_name, corner_name, name), cell in counts.items()
                  if (kit_name, corner_name) == key and cell == count] for key, count in corners.items()}


def study(settings, workers, run):
    """The table step count over every cell of the profile at every corner of it."""
    jobs = []
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in settings["cells"]]
        header, records = kit_views(kit, names)
        for corner in profile_corners(settings, kit, run):
            inverter = characterise.setup(kit, corner, header, records[kit.cell("inv_1")], max(STEPS),
                                          characterise.straight_drivers(header))
            reference = characterise.reference(workers, inverter, settings["reference_ramp_load"],
                                               settings["reference_settle_load"])
            for name in names:
                points = points_of(characterise.setup(kit, corner, header, records[name], max(STEPS),
                                                      characterise.drivers_of(reference)), reference)
                jobs += [(kit, corner, header, records[name], reference, steps, points) for steps in STEPS]

    # Every cell, corner and step count on its own thread
    results = guard.each(lambda job: figures(workers, *job), jobs)
    measured = {(job[0].name, job[1].name, job[3].name, job[5]): result for job, result in zip(jobs, results)}

    rows, changes, by_corner = [], {}, {}
    for kit_name, corner_name, name in dict.fromkeys(key[:3] for key in measured):
        for coarse, fine in zip(STEPS, STEPS[1:]):
            move = worst_change(measured[kit_name, corner_name, name, coarse],
                                measured[kit_name, corner_name, name, fine])
            changes[coarse] = max(changes.get(coarse, 0.0), move)
            corner = by_corner.setdefault((kit_name, corner_name), {})
            corner[coarse] = max(corner.get(coarse, 0.0), move)
            rows.append((kit_name, corner_name, name, coarse, move))
    chosen = choose(changes)
    corners = {key: choose(moves) for key, moves in by_corner.items()}
    print(f"convergence: {chosen} steps per window, " + ", ".join(f"{count} at {kit} {corner}" for (kit, corner), count
                                                                 in corners.items()), flush=True)
    return Study(rows, changes, chosen, corners, setting_cells(rows, corners), cell_counts(rows))


# ----------------------------------------------------------------------------
# Monte Carlo step count
# ----------------------------------------------------------------------------

def sample_figures(workers, made, cell, kit_name, profile, steps, subgrid):
    """Delay and transition of every edge and point of the first MC_SAMPLES samples of seed set 1, at
    STEPS per window."""
    plan = montecarlo.plan(workers, made, cell, montecarlo.Stamp(kit_name, profile, 1, MC_SAMPLES, steps, subgrid))
    return montecarlo.cell_samples(workers, made, plan).values


def worst_sample_change(coarse, fine):
    """Largest relative move of any sample's figure from one count to the doubled one, against FLOOR
    below it."""
    if coarse.keys() != fine.keys() or not fine:
        raise ValueError("the two step counts sampled different figures, or none")
    return max(float(np.max(np.abs(coarse[key] - fine[key]) / np.maximum(np.abs(fine[key]), FLOOR))) for key in fine)


def montecarlo_study(settings, workers, run):
    """The count each Monte Carlo cell needs at each of its Monte Carlo corners, from the delays and
    transitions of its samples."""
    jobs = []
    for kit in map(kits.load, settings["kits"]):
        chosen = montecarlo_corners(settings, kit, run)
        header, records = kit_views(kit, sorted({name for _, cells in chosen for name in cells}))
        for corner, names in chosen:
            for name in names:
                cell = characterise.read_cell(run, kit, corner, name)
                jobs += [(kit, corner, header, records[name], cell, steps) for steps in MC_STEPS]

    def one(kit, corner, header, record, cell, steps):
        made = characterise.setup(kit, corner, header, record, steps,
                                  characterise.drivers_of(characterise.read_reference(run, kit, corner)))
        return sample_figures(workers, made, cell, kit.name, settings["name"], steps, settings["mc_subgrid"])

    results = guard.each(lambda job: one(*job), jobs)
    measured = {(job[0].name, job[1].name, job[4].name, job[5]): result for job, result in zip(jobs, results)}

    rows, changes = [], {}
    for kit_name, corner_name, name in dict.fromkeys(key[:3] for key in measured):
        for coarse, fine in zip(MC_STEPS, MC_STEPS[1:]):
            move = worst_sample_change(measured[kit_name, corner_name, name, coarse],
                                       measured[kit_name, corner_name, name, fine])
            changes[coarse] = max(changes.get(coarse, 0.0), move)
            rows.append((kit_name, corner_name, name, coarse, move))
    cells = cell_counts(rows, MC_LIMIT)
    chosen = choose(changes, MC_LIMIT)
    print("convergence: Monte Carlo counts " + ", ".join(f"{count} for {cell} at {kit} {corner}"
                                                         for (kit, corner, cell), count in cells.items()), flush=True)
    return Study(rows, changes, chosen, {}, {}, cells)
