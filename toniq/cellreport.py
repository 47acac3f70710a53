# ----------------------------------------------------------------------------
# cellreport.py : side states of the characterised cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from toniq import arcs as arcs_module
from toniq import function
from toniq.liberty.model import EDGES
from toniq.runs import StageError

PS = 1e-12
FF = 1e-15


class CellReportError(StageError):
    """A stored cell that the report cannot take, named with its corner."""


# ----------------------------------------------------------------------------
# Arcs at the middle point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    name:  str
    sense: str
    delay: dict             # output edge to delay at the middle point (s)


@dataclass(frozen=True)
class Arc:
    cell:   str
    name:   str
    points: dict            # output edge to (slew, load) of the middle point
    states: tuple

    def delays(self, edge):
        return [state.delay[edge] for state in self.states]

    def slowest(self, edge):
        """Position of the state that the default group takes at the middle point, the first on a tie."""
        delays = self.delays(edge)
        return delays.index(max(delays))

    def spread(self, edge):
        """Largest less smallest state delay over the largest, or None where the largest is not positive."""
        delays = self.delays(edge)
        largest = max(delays)
        return (largest - min(delays)) / largest if largest > 0 else None


def cell_arcs(cell, corner):
    """Every arc of a stored cell with each side state's delay at the middle point of both output edges."""
    where = f"{cell.name} at {corner}"
    found = []
    for pin in cell.pins:
        if pin.direction != "output":
            continue

        # Only a constant output can arrive without groups, because the cell model checks arcs against the function
        if not pin.timing:
            raise CellReportError(f"{where}: output {pin.name} has no timing groups")
        table = function.truth_table(function.parse(pin.function, pins=cell.inputs, cell=cell.name), cell.inputs)
        expected = {arc.related: arc for arc in arcs_module.combinational_arcs(cell.inputs, pin.name, table)}

        for (related, _), groups in pin.arcs().items():
            default = next(group for group in groups if group.when is None)
            stated = [group for group in groups if group.when is not None]
            if stated:
                states = tuple(State(group.when, group.timing_sense,
                                     {edge: group.delay(edge).middle() for edge in EDGES}) for group in stated)
            else:
                states = (State(arcs_module.when(expected[related].side_states[0]) or "none", default.timing_sense,
                                {edge: default.delay(edge).middle() for edge in EDGES}),)
            found.append(Arc(cell.name, f"{related}->{pin.name}",
                             {edge: default.delay(edge).middle_point() for edge in EDGES}, states))
    if not found:
        raise CellReportError(f"{where}: no timing groups")
    return found


# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitance:
    cell:    str
    pin:     str
    states:  int
    written: str
    rise:    float
    fall:    float
    spread:  float


def cell_capacitances(cell, corner):
    """Every input of a stored cell with the state it is written with and the spread over its states."""
    found = []
    for pin in cell.pins:
        if pin.direction != "input":
            continue
        largest = max(state.mean for state in pin.states)
        written = [state for state in pin.states if state.mean == largest
                   and (state.rise, state.fall) == (pin.rise_capacitance, pin.fall_capacitance)]
        if not written:
            raise CellReportError(f"{cell.name} at {corner}: input {pin.name} is written with "
                                  f"{pin.rise_capacitance / FF:.3f} and {pin.fall_capacitance / FF:.3f} fF, not with "
                                  "the state of the largest mean")
        found.append(Capacitance(cell.name, pin.name, len(pin.states), written[0].when or "none",
                                 pin.rise_capacitance, pin.fall_capacitance, pin.spread()))
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _table_lines(head, rows):
    lines = ["| " + " | ".join(head) + " |", "| " + " | ".join("---" for _ in head) + " |"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return lines


def _ps(value):
    return f"{value / PS:.1f}"


def _point(point):
    slew, load = point
    return f"{slew / PS:.1f} ps, {load / FF:.2f} fF"


def _percent(value):
    return "n/a" if value is None else f"{100 * value:.1f}"


def _mark(arc, edge, position):
    return "yes" if arc.slowest(edge) == position else "no"


def report(kits, run, commit):
    """reports/cells.md from the stored cells, given as (kit, [(corner, [cell])]) in profile order."""
    found = [(kit, [(corner, [(cell_arcs(cell, corner), cell_capacitances(cell, corner)) for cell in cells])
                    for corner, cells in corners]) for kit, corners in kits]
    lines = [
        "<!-- ----------------------------------------------------------------------------",
        "     cells.md : side states of the characterised cells",
        "     ---------------------------------------------------------------------------- -->",
        "",
        "# Characterised cells",
        "",
        f"Generated by `toniq liberty --report` in run {run}, at commit {commit}.",
        "",
        "## 1. Method",
        "",
        "Every cell of the profile was read from the record that the characterise stage stored for each kit and "
        "corner (build/char/KIT/CORNER/CELL.json). An arc carries one timing group for each side state of the "
        "other inputs and a default group, which holds the slowest state's delay at every entry. An arc with one "
        "side state carries a single group without when, and its state is taken from the cell's function. "
        "Delays are read at the middle point of each table, the geometric centre of both the slew and the load "
        "axis (the square root of the first and last index, a table point of every axis the project builds). The "
        "states of one arc edge share their axes, so they are compared at "
        "the same point, but refinement gives each arc edge its own axes. The slowest state of an edge is the "
        "one that the default group holds at that point, the first in stored order on a tie. The spread of an "
        "edge is the largest less the smallest state delay, over the largest, and is not given (n/a) where the "
        "largest delay is not positive. Each input is written with the rise and fall capacitance of the state "
        "whose mean of the two is largest, and its spread is formed from the state means in the same way.",
        "",
        "## 2. Arcs and side states",
    ]

    # Arcs and side states
    section = 0
    for kit, corners in found:
        for corner, cells in corners:
            section += 1
            lines += ["", f"### 2.{section} {kit} at {corner}", "",
                      f"Every side state of every arc of {kit} at {corner} is listed in the following table, with the "
                      "middle point of each output edge and the delay there.", ""]
            rows = [[arc.cell, arc.name, state.name, state.sense, _point(arc.points["rise"]), _ps(state.delay["rise"]),
                     _mark(arc, "rise", position), _point(arc.points["fall"]), _ps(state.delay["fall"]),
                     _mark(arc, "fall", position)]
                    for arc_list, _ in cells for arc in arc_list
                    for position, state in enumerate(arc.states)]
            lines += _table_lines(["Cell", "Arc", "Side state", "Sense", "Rise point", "Rise (ps)", "Slowest rise",
                                   "Fall point", "Fall (ps)", "Slowest fall"], rows)

    # Spread between side states
    lines += ["", "## 3. Spread between side states"]
    for number, (kit, corners) in enumerate(found, 1):
        lines += ["", f"### 3.{number} {kit}", ""]
        shared = [(corner, arc) for corner, cells in corners for arc_list, _ in cells
                  for arc in arc_list if len(arc.states) > 1]
        if not shared:
            lines.append(f"No arc of {kit} has more than one side state.")
            continue
        spreads = [(arc.spread(edge), corner, arc, edge) for corner, arc in shared for edge in EDGES
                   if arc.spread(edge) is not None]
        if spreads:
            spread, corner, arc, edge = max(spreads, key=lambda item: item[0])
            lines.append(f"The largest spread of {kit} is {_percent(spread)} %, on the {edge} edge of {arc.cell} "
                         f"{arc.name} at {corner}.")
        else:
            lines.append(f"No spread of {kit} is defined, because no arc has a positive largest delay.")
        lines += ["", f"Every arc of {kit} with more than one side state is listed in the following table, by "
                  "corner.", ""]
        lines += _table_lines(["Corner", "Cell", "Arc", "States", "Slowest rise", "Slowest fall", "Rise spread (%)",
                               "Fall spread (%)"],
                              [[corner, arc.cell, arc.name, len(arc.states), arc.states[arc.slowest("rise")].name,
                                arc.states[arc.slowest("fall")].name, _percent(arc.spread("rise")),
                                _percent(arc.spread("fall"))] for corner, arc in shared])

    # Input capacitance over side states
    lines += ["", "## 4. Input capacitance over side states"]
    section = 0
    for kit, corners in found:
        for corner, cells in corners:
            section += 1
            lines += ["", f"### 4.{section} {kit} at {corner}", "",
                      f"The input capacitance of every cell of {kit} at {corner} is listed in the following table, "
                      "with the state it is written with.", ""]
            lines += _table_lines(["Cell", "Pin", "States", "Written state", "Rise (fF)", "Fall (fF)", "Spread (%)"],
                                  [[item.cell, item.pin, item.states, item.written, f"{item.rise / FF:.3f}",
                                    f"{item.fall / FF:.3f}", _percent(item.spread)]
                                   for _, capacitances in cells for item in capacitances])
    return "\n".join(lines) + "\n"
