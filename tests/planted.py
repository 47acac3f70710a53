# ----------------------------------------------------------------------------
# planted.py : inv_1 samples of a ci run, and plans planted on them
# ----------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

from toniq import samples
from toniq.liberty import model

CASES = Path(__file__).parent / "cases" / "montecarlo"


def case(kit_name):
    """The stored inv_1 record and samples of a ci run at the kit's sigma-check corner."""
    data = json.loads((CASES / f"{kit_name}.json").read_text())
    plan = samples.plan_from_json(data["plan"])
    return model.from_json(data["record"]), samples.from_csv(data["samples"], plan, f"{kit_name}.json"), data


def reversed_loads(found):
    """The samples a stage would file under a plan with its loads reversed: each point sIl0 placed at the
    largest load and sIl1 at the smallest, so that the check point s0l1 holds the smallest load's delays."""
    def swapped(label):
        if label.startswith("s") and label[-2:] in ("l0", "l1"):
            return label[:-1] + ("1" if label[-1] == "0" else "0")
        return label

    edges = []
    for edge in found.plan.edges:
        points = tuple(dataclasses.replace(edge.point(swapped(point.label)), label=point.label)
                       for point in edge.points)
        edges.append(dataclasses.replace(edge, points=points))
    plan = dataclasses.replace(found.plan, edges=tuple(edges))
    values = {edge.column(point.label, figure): found.figures(edge, swapped(point.label), figure)
              for edge in found.plan.edges for point in edge.points for figure in samples.FIGURES}
    return samples.CellSamples(plan, values)


def rise_as_fall(found):
    """The samples with the rise edge filed as fall and the fall edge as rise, under the same plan."""
    other = {"rise": "fall", "fall": "rise"}
    edges = {edge.edge: edge for edge in found.plan.edges}
    values = {edge.column(point.label, figure): found.figures(edges[other[edge.edge]], point.label, figure)
              for edge in found.plan.edges for point in edge.points for figure in samples.FIGURES}
    return samples.CellSamples(found.plan, values)


PLANTED = {"reversed loads": reversed_loads, "rise filed as fall": rise_as_fall}
