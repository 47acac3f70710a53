# ----------------------------------------------------------------------------
# convergence.py : time-step study that sets steps per window
# ----------------------------------------------------------------------------

import datetime
import json

import numpy as np

from toniq import arcs as arcs_module
from toniq import characterise, corners, grid
from toniq import kit as kits
from toniq.kit import ROOT

STEPS = (125, 250, 500, 1000, 2000, 4000)
CELLS = ("inv_1", "nand4_1")
LIMIT = 0.005
REPORT = ROOT / "reports" / "convergence.md"


def points_of(made, reference):
    """First, middle and last point of the cell's start axes, paired along the diagonal."""
    slews, loads = characterise.axes(made, reference)
    return [(float(slews[index]), float(loads[index])) for index in (0, len(slews) // 2, len(slews) - 1)]


def figures(workers, kit, corner, header, record, reference, steps, points):
    """Every delay and transition of a cell at POINTS with STEPS per window, keyed by arc, edge and point."""
    made = characterise.setup(kit, corner, header, record, steps)
    found = {}
    for output in made.outputs:
        for arc in arcs_module.combinational_arcs(made.inputs, output, made.tables[output]):
            for edge_name in characterise.EDGES:
                edge = characterise.Edge(made, arc, edge_name, reference=reference["reference_time"],
                                         reference_load=reference["c1"])
                for position, values in enumerate(edge.measure(workers, points)):
                    for index, value in enumerate(values):
                        kind = "delay" if index % 2 == 0 else "transition"
                        found[(arc.related, output, edge_name, position, index // 2, kind)] = value
    return found


def worst_change(coarse, fine):
    """Largest relative move of any figure from one step count to the doubled one."""
    if coarse.keys() != fine.keys():
        raise ValueError("the two step counts measured different figures")
    moves = [abs(coarse[key] - fine[key]) / abs(fine[key]) for key in fine]
    return max(moves) if moves else float("nan")


def choose(changes, limit=LIMIT):
    """The smallest step count whose move to the doubled count, and every later one, is below LIMIT."""
    counts = sorted(changes)
    if not counts:
        raise ValueError("no step count was studied")
    for position, count in enumerate(counts):
        if all(changes[later] < limit for later in counts[position:]):
            return count
    raise ValueError(f"no step count up to {counts[-1]} moves less than {limit:.1%} when doubled")


def study(settings, workers):
    from toniq.cli import kit_views
    rows, changes = [], {}
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in CELLS]
        header, records = kit_views(kit, names)
        for supply in (kit.nominal_supply, kit.study_supply):
            corner = corners.Corner(settings["process"], supply, 27)
            inverter = characterise.setup(kit, corner, header, records[kit.cell("inv_1")], max(STEPS))
            reference = characterise.reference(workers, inverter, settings["reference_settle"],
                                               settings["reference_ramp"])
            for name in names:
                made = characterise.setup(kit, corner, header, records[name], max(STEPS))
                points = points_of(made, reference)
                measured = {steps: figures(workers, kit, corner, header, records[name], reference, steps, points)
                            for steps in STEPS}
                for coarse, fine in zip(STEPS, STEPS[1:]):
                    move = worst_change(measured[coarse], measured[fine])
                    changes[coarse] = max(changes.get(coarse, 0.0), move)
                    rows.append((kit.name, corner.name, kit.short(name), coarse, move))
    chosen = choose(changes)
    write_report(settings, rows, changes, chosen)
    print(f"convergence: {chosen} steps per window", flush=True)
    return chosen


def write_report(settings, rows, changes, chosen):
    from toniq.cli import commit
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    lines = [
        "# Time-step convergence",
        "",
        f"Run: `toniq convergence --profile {settings['name']}`, convergence-{stamp}, at commit {commit()[:12]}.",
        "",
        "## 1. Method",
        "",
        "Each combinational run bounds its time step at the window length divided by a step count. Delay and "
        "transition of every arc and edge of inv_1 and nand4_1 were measured at three points of each cell's "
        "start grid (first, middle and last slew and load) at each kit's nominal supply and at a reduced supply "
        f"near its threshold, all at 27 C, with the step count doubled from {STEPS[0]} to {STEPS[-1]}. The window "
        "of every run came from the corner's reference inverter, so only the step count changed between runs.",
        "",
        f"The chosen count is the smallest one whose figures, and those of every larger count, move less than "
        f"{LIMIT:.1%} when the count is doubled.",
        "",
        "## 2. Result",
        "",
        "The largest relative move of any figure when the count is doubled is listed in the following table, "
        "over both kits, both cells, every arc, edge, point and both supplies.",
        "",
        "| Steps per window | Largest move when doubled |",
        "| --- | --- |",
    ]
    lines += [f"| {count} | {100 * move:.3f} % |" for count, move in sorted(changes.items())]
    lines += ["", f"Chosen: {chosen} steps per window.", "",
              "## 3. Detail", "", "The largest move of each cell and corner is listed in the following table.", "",
              "| Kit | Corner | Cell | Steps | Largest move when doubled |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {kit} | {corner} | {cell} | {count} | {100 * move:.3f} % |" for kit, corner, cell, count, move in rows]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
