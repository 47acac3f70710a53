# ----------------------------------------------------------------------------
# convergence.py : time-step study that sets steps per window
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from toniq import arcs as arcs_module
from toniq import characterise, files, montecarlo
from toniq import kit as kits
from toniq.kit import ROOT
from toniq.layout import kit_views, profile_corners, table_path
from toniq.liberty import model

STEPS = (125, 250, 500, 1000, 2000, 4000)
CELLS = ("inv_1", "inv_8", "nand4_1")
LIMIT = 0.005
FLOOR = 20e-12
REPORT = ROOT / "reports" / "convergence.md"

# Monte Carlo study
MC_STEPS   = (62, 125, 250, 500, 1000)
MC_SAMPLES = 10
MC_LIMIT   = 0.01
MC_SECTION = "## 4. Monte Carlo"


def points_of(made, reference):
    """First, middle and last point of the cell's start axes along the diagonal, and the largest slew
    into the smallest load, where the input ramp outlasts the output's own time the most."""
    slews, loads = characterise.axes(made, reference)
    points = [(float(slews[index]), float(loads[index])) for index in (0, len(slews) // 2, len(slews) - 1)]
    return points + [(float(slews[-1]), float(loads[0]))]


def figures(workers, kit, corner, header, record, reference, steps, points):
    """Every delay and transition of a cell at POINTS with STEPS per window, keyed by arc, edge and point."""
    made = characterise.setup(kit, corner, header, record, steps)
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


def study(settings, workers, run):
    jobs = []
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in CELLS]
        header, records = kit_views(kit, names)
        for corner in profile_corners(settings, kit, run):
            inverter = characterise.setup(kit, corner, header, records[kit.cell("inv_1")], max(STEPS))
            reference = characterise.reference(workers, inverter, settings["reference_ramp_load"],
                                               settings["reference_settle_load"])
            for name in names:
                points = points_of(characterise.setup(kit, corner, header, records[name], max(STEPS)), reference)
                jobs += [(kit, corner, header, records[name], reference, steps, points) for steps in STEPS]

    # Every cell, corner and step count on its own thread
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: figures(workers, *job), jobs))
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
    write_report(settings, run.name, rows, changes, chosen, corners)
    print(f"convergence: {chosen} steps per window, " + ", ".join(f"{count} at {kit} {corner}" for (kit, corner), count
                                                                 in corners.items()), flush=True)
    return chosen


def write_report(settings, run, rows, changes, chosen, corners):
    from toniq.runs import commit
    kept = section_of(REPORT.read_text()) if REPORT.is_file() else ""
    lines = [
        "<!-- ----------------------------------------------------------------------------",
        "     convergence.md : time-step convergence of the arc runs",
        "     ---------------------------------------------------------------------------- -->",
        "",
        "# Time-step convergence",
        "",
        f"Generated by `toniq convergence --profile {settings['name']}` in run {run}, at commit {commit()}.",
        "",
        "## 1. Method",
        "",
        "Each combinational run bounds its time step at the output's share of the window (the window less the "
        "input ramp) divided by a step count. Delay and transition of every arc and edge of "
        f"{', '.join(CELLS[:-1])} and {CELLS[-1]} were measured at four points of each cell's start grid (first, "
        "middle and last slew and load along the diagonal, and the largest slew into the smallest load, where the "
        "ramp outlasts the output's own time the most) at every corner of the profile, with the step count "
        f"doubled from {STEPS[0]} to {STEPS[-1]}. Windows were sized as in a characterisation run: the corners of "
        "the cell's points ran first in windows set by the corner's reference inverter, and every point then ran "
        "in a window sized from a plane fitted to them.",
        "",
        f"The chosen count is the smallest one whose figures, and those of every larger count, move less than "
        f"{LIMIT:.1%} when the count is doubled. A figure below {FLOOR * 1e12:.0f} ps is measured against "
        f"{FLOOR * 1e12:.0f} ps, so the least move that counts is {LIMIT * FLOOR * 1e12:.1f} ps, a twentieth of the "
        "2 ps bound of the arcs check.",
        "",
        "## 2. Result",
        "",
        "The largest relative move of any figure when the count is doubled is listed in the following table, "
        "over both kits, every cell, arc, edge, point and corner.",
        "",
        "| Steps per window | Largest move when doubled |",
        "| --- | --- |",
    ]
    lines += [f"| {count} | {100 * move:.3f} % |" for count, move in sorted(changes.items())]
    lines += ["", f"Chosen: {chosen} steps per window.", "",
              "The same rule over the cells of one kit and corner alone gives the counts below, which a profile "
              "may set for that corner (corner_steps). A corner that the study did not run takes the count "
              "above.", ""]
    lines += [f"Chosen for {kit} at {corner}: {count} steps per window." for (kit, corner), count in corners.items()]
    lines += ["",
              "## 3. Detail", "", "The largest move of each cell and corner is listed in the following table.", "",
              "| Kit | Corner | Cell | Steps | Largest move when doubled |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {kit} | {corner} | {cell} | {count} | {100 * move:.3f} % |"
              for kit, corner, cell, count, move in rows]
    files.write_text(REPORT, "\n".join(lines) + "\n" + (f"\n{kept}" if kept else ""))


# ----------------------------------------------------------------------------
# Monte Carlo step count
# ----------------------------------------------------------------------------

def section_of(text):
    """The Monte Carlo section of a convergence report, to its end, or nothing."""
    found = text.find(MC_SECTION)
    return text[found:] if found >= 0 else ""


def study_corners(settings, kit, run):
    """The nominal-supply corner at 27 C and the slowest corner, the lowest supply at the lowest temperature."""
    found = profile_corners(settings, kit, run)
    nominal = [corner for corner in found if corner.supply == kit.nominal_supply and corner.temperature == 27]
    if not nominal:
        raise ValueError(f"profile {settings['name']} has no nominal-supply corner at 27 C for {kit.name}")
    slowest = min(found, key=lambda corner: (corner.supply, corner.temperature))
    return [slowest, nominal[0]]


def sample_delays(workers, made, cell, kit_name, steps, subgrid):
    """Delay of every edge and point of the first MC_SAMPLES samples of seed set 1, at STEPS per window."""
    plan = montecarlo.plan(made, cell, kit_name, 1, MC_SAMPLES, steps, subgrid)
    found = montecarlo.cell_samples(workers, made, plan)
    return {column: values for column, values in found.values.items() if column.endswith("/delay")}


def worst_sample_change(coarse, fine):
    """Largest relative move of any sample's delay from one count to the doubled one, against FLOOR
    below it."""
    if coarse.keys() != fine.keys() or not fine:
        raise ValueError("the two step counts sampled different figures, or none")
    return max(float(np.max(np.abs(coarse[key] - fine[key]) / np.maximum(np.abs(fine[key]), FLOOR))) for key in fine)


def montecarlo_study(settings, workers, run):
    """The Monte Carlo step count, from sample delays at the slowest corner and the nominal one."""
    jobs = []
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in CELLS]
        header, records = kit_views(kit, names)
        for corner in study_corners(settings, kit, run):
            for name in names:
                cell = model.from_json(run.read_json(table_path(kit, corner, name), "run toniq characterise first",
                                                     model.check, characterise.SHAPING))
                jobs += [(kit, corner, header, records[name], cell, steps) for steps in MC_STEPS]

    def one(kit, corner, header, record, cell, steps):
        made = characterise.setup(kit, corner, header, record, steps)
        return sample_delays(workers, made, cell, kit.name, steps, settings["mc_subgrid"])

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: one(*job), jobs))
    measured = {(job[0].name, job[1].name, job[4].name, job[5]): result for job, result in zip(jobs, results)}

    rows, changes = [], {}
    for kit_name, corner_name, name in dict.fromkeys(key[:3] for key in measured):
        for coarse, fine in zip(MC_STEPS, MC_STEPS[1:]):
            move = worst_sample_change(measured[kit_name, corner_name, name, coarse],
                                       measured[kit_name, corner_name, name, fine])
            changes[coarse] = max(changes.get(coarse, 0.0), move)
            rows.append((kit_name, corner_name, name, coarse, move))
    chosen = choose(changes, MC_LIMIT)
    write_montecarlo_section(settings, run.name, rows, changes, chosen)
    print(f"convergence: {chosen} steps per window for Monte Carlo", flush=True)
    return chosen


def write_montecarlo_section(settings, run, rows, changes, chosen):
    """Replace the report's Monte Carlo section, keeping the table study above it."""
    from toniq.runs import commit
    text = REPORT.read_text() if REPORT.is_file() else ""
    found = text.find(MC_SECTION)
    head = (text[:found] if found >= 0 else text).rstrip("\n")
    lines = [
        MC_SECTION,
        "",
        f"Generated by `toniq convergence --montecarlo --profile {settings['name']}` in run {run}, at commit "
        f"{commit()}.",
        "",
        "A Monte Carlo sample bounds its time step in the same way, with the window sized from the nominal "
        f"table at the point. The delays of the first {MC_SAMPLES} samples of seed set 1 of "
        f"{', '.join(CELLS[:-1])} and {CELLS[-1]} were measured at every Monte Carlo point of every arc edge "
        "(the slowest side state, the profile's subgrid and both unseen points), at the slowest corner of the "
        f"profile and at the nominal supply at 27 C, with the step count doubled from {MC_STEPS[0]} to "
        f"{MC_STEPS[-1]}. The chosen count is the smallest one whose sample delays, and those of every larger "
        f"count, move less than {MC_LIMIT:.0%} when the count is doubled, each sample against itself (the same "
        f"seed draws the same devices). A delay below {FLOOR * 1e12:.0f} ps is measured against "
        f"{FLOOR * 1e12:.0f} ps. The sampling spread of 10 to 50 % dwarfs a 1 % step error, and the median "
        "offset and unseen-point checks keep their own bounds.",
        "",
        "The largest move of any sample's delay when the count is doubled is listed in the following table.",
        "",
        "| Steps per window | Largest move when doubled |",
        "| --- | --- |",
    ]
    lines += [f"| {count} | {100 * move:.3f} % |" for count, move in sorted(changes.items())]
    lines += ["", f"Chosen: {chosen} steps per window for Monte Carlo.", "",
              "The largest move of each cell and corner is listed in the following table.", "",
              "| Kit | Corner | Cell | Steps | Largest move when doubled |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {kit} | {corner} | {cell} | {count} | {100 * move:.3f} % |"
              for kit, corner, cell, count, move in rows]
    files.write_text(REPORT, (head + "\n\n" if head else "") + "\n".join(lines) + "\n")
