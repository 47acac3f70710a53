# ----------------------------------------------------------------------------
# model.py : typed cell model between characterisation and Liberty
# ----------------------------------------------------------------------------

import math
import re
from collections.abc import Sequence
from dataclasses import dataclass, field

import numpy as np

from toniq import arcs, function
from toniq.tables import bilinear

EDGES        = ("rise", "fall")
SENSES       = ("positive_unate", "negative_unate", "non_unate")
STATE_SENSES = ("positive_unate", "negative_unate")
TIMING_TYPES = ("combinational",)
DIRECTIONS   = ("input", "output")
UNRESOLVED   = re.compile(r": error ([0-9.eE+-]+) x tolerance\b")


class ModelError(ValueError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(value):
    return _number(value) and value > 0


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def middle_index(axis):
    """Position of an axis's middle point, its geometric centre (the square root of its first and last
    index), which is the fourth of seven geometric start points and stays a table point whatever
    refinement adds. An axis that does not hold its centre takes the point nearest it in log, the lower
    one on a tie."""
    values = [float(value) for value in axis]
    if not values or any(not value > 0 for value in values):
        raise ModelError(f"axis {values} has no geometric centre, a value is not above zero")
    logs = [math.log(value) for value in values]
    centre = 0.5 * (logs[0] + logs[-1])
    span = (logs[-1] - logs[0]) or 1.0
    return min(range(len(values)), key=lambda position: (round(abs(logs[position] - centre) / span, 9), position))


def middle(axis):
    return float(axis[middle_index(axis)])


@dataclass(frozen=True)
class Table:
    """An NLDM table: index_1 is input_net_transition (s), index_2 total_output_net_capacitance (F)."""
    index_1: tuple
    index_2: tuple
    values:  tuple
    positive: bool = field(default=False, compare=False)

    def __post_init__(self):
        for name in ("index_1", "index_2"):
            axis = getattr(self, name)
            if (not isinstance(axis, (list, tuple)) or len(axis) < 2 or not all(map(_positive, axis))
                    or not all(low < high for low, high in zip(axis, axis[1:]))):
                raise ModelError(f"{name} is not two or more rising positive numbers")
            object.__setattr__(self, name, tuple(float(value) for value in axis))
        shape = (len(self.index_1), len(self.index_2))
        rows = self.values
        if (not isinstance(rows, (list, tuple, np.ndarray)) or len(rows) != shape[0]
                or not all(isinstance(row, (list, tuple, np.ndarray)) and len(row) == shape[1] for row in rows)):
            raise ModelError(f"values are not {shape[0]} x {shape[1]}")
        flat = [value.item() if isinstance(value, np.generic) else value for row in rows for value in row]
        if not all(map(_number, flat)):
            raise ModelError(f"values are not {shape[0]} x {shape[1]} finite numbers")
        if self.positive and not all(value > 0 for value in flat):
            raise ModelError(f"values are not {shape[0]} x {shape[1]} positive numbers")
        object.__setattr__(self, "values", tuple(tuple(float(value) for value in row) for row in rows))

    @property
    def array(self):
        return np.array(self.values)

    def at(self, slew, load):
        return bilinear(self.index_1, self.index_2, self.values, slew, load)

    def middle_point(self):
        """The index values at the middle point of both axes."""
        return middle(self.index_1), middle(self.index_2)

    def middle(self):
        """The entry at the middle point."""
        return self.values[middle_index(self.index_1)][middle_index(self.index_2)]


# ----------------------------------------------------------------------------
# Timing groups
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TimingGroup:
    """One Liberty timing group; when is None for the default group of an arc."""
    related_pin:     str
    timing_type:     str
    timing_sense:    str
    cell_rise:       Table
    rise_transition: Table
    cell_fall:       Table
    fall_transition: Table
    when:            str | None = None
    sdf_cond:        str | None = None

    def __post_init__(self):
        where = f"timing group from {self.related_pin!r}"
        if not isinstance(self.related_pin, str) or not self.related_pin:
            raise ModelError(f"{where}: no related_pin")
        if self.timing_type not in TIMING_TYPES:
            raise ModelError(f"{where}: timing_type {self.timing_type!r} is not one of {', '.join(TIMING_TYPES)}")
        if self.timing_sense not in SENSES:
            raise ModelError(f"{where}: timing_sense {self.timing_sense!r} is not one of {', '.join(SENSES)}")
        if (self.when is None) != (self.sdf_cond is None):
            raise ModelError(f"{where}: when and sdf_cond must come together")
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if not isinstance(getattr(self, name), Table):
                raise ModelError(f"{where}: {name} is not a table")
        for edge in EDGES:
            delay, transition = self.delay(edge), self.transition(edge)
            if (delay.index_1, delay.index_2) != (transition.index_1, transition.index_2):
                raise ModelError(f"{where}: cell_{edge} and {edge}_transition have different axes")

    def delay(self, edge):
        return getattr(self, f"cell_{edge}")

    def transition(self, edge):
        return getattr(self, f"{edge}_transition")


def when_state(when, pins, cell=None):
    """The side state a when string names: one level for each pin in it, which must be the cell's."""
    try:
        tree = function.parse(when, pins=pins, cell=cell)
    except function.FunctionError as error:
        raise ModelError(f"when {when!r} does not parse ({error})") from None
    named = function.names(tree)
    rows = [vector for vector in range(1 << len(named))
            if function.evaluate(tree, {pin: (vector >> index) & 1 for index, pin in enumerate(named)})]
    if len(rows) != 1:
        raise ModelError(f"when {when!r} holds in {len(rows)} states of {', '.join(named)}, not in one")
    return tuple((pin, (rows[0] >> index) & 1) for index, pin in enumerate(named))


def check_conditions(cell, pin):
    """Every when of an output in the form arcs.when gives, with the sdf_cond of that state; returns the
    output's arcs by related pin.

    The Monte Carlo stage matches states by the when string, so a state written in another order is
    refused in a stored record and before a library is written.
    """
    found = {arc.related: arc for arc in arcs.function_arcs(cell.inputs, pin.name, pin.function, cell.name)}
    for group in pin.timing:
        if group.when is None:
            continue
        where = f"{cell.name}: output {pin.name}: timing group from {group.related_pin}"
        try:
            state = arcs.named_state(group.when, found[group.related_pin].side_states)
        except ValueError as error:
            raise ModelError(f"{where}: {error}") from None
        if group.sdf_cond != arcs.sdf_cond(state):
            raise ModelError(f"{where}: sdf_cond {group.sdf_cond!r} of when {group.when!r} must be "
                             f"{arcs.sdf_cond(state)!r}")
    return found


def default_group(groups: Sequence[TimingGroup], sense: str) -> tuple[TimingGroup, dict]:
    """The default group of an arc: for each output edge and entry, the slowest state's delay with that
    state's transition, and for each edge the index of that state at every entry.

    A non_unate arc takes the slowest state whichever input edge causes its output edge, because
    each state group's tables are already by output edge.
    """
    if not groups:
        raise ModelError("no side state groups to take the slowest of")
    first = groups[0]
    for group in groups[1:]:
        if (group.related_pin, group.timing_type) != (first.related_pin, first.timing_type):
            raise ModelError(f"groups from {first.related_pin} and {group.related_pin} are not one arc")
    tables, chosen = {}, {}
    for edge in EDGES:
        axes = {(group.delay(edge).index_1, group.delay(edge).index_2) for group in groups}
        if len(axes) != 1:
            raise ModelError(f"arc from {first.related_pin}: the side states' {edge} tables have different axes")
        delays = np.stack([group.delay(edge).array for group in groups])
        transitions = np.stack([group.transition(edge).array for group in groups])
        index = np.argmax(delays, axis=0)
        index_1, index_2 = next(iter(axes))
        tables[f"cell_{edge}"] = Table(index_1, index_2, np.take_along_axis(delays, index[None], axis=0)[0])
        tables[f"{edge}_transition"] = Table(index_1, index_2,
                                             np.take_along_axis(transitions, index[None], axis=0)[0], positive=True)
        chosen[edge] = index
    return TimingGroup(first.related_pin, first.timing_type, sense, **tables), chosen


@dataclass(frozen=True)
class SideState:
    """One side state of an arc as measured: the levels of the other inputs, its sense and its tables."""
    levels: tuple
    sense:  str
    tables: dict            # cell_rise, rise_transition, cell_fall and fall_transition


def arc_groups(related_pin, timing_type, sense, states: Sequence[SideState]) -> list[TimingGroup]:
    """The groups of one arc: the default group over every state, then one for each side state with its own
    sense, when and sdf_cond. The default comes first because ABC's Liberty reader takes an arc's sense from
    its first group. An arc with one side state gets one group without when, because its function allows
    no other state."""
    if not states:
        raise ModelError(f"arc from {related_pin}: no side state")
    if len(states) == 1:
        return [TimingGroup(related_pin, timing_type, states[0].sense, **states[0].tables)]
    groups = [TimingGroup(related_pin, timing_type, state.sense, when=arcs.when(state.levels),
                          sdf_cond=arcs.sdf_cond(state.levels), **state.tables) for state in states]
    return [default_group(groups, sense)[0]] + groups


# ----------------------------------------------------------------------------
# Pins and cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StateCapacitance:
    """An input's charge over swing in one side state of one arc, rising and falling (F)."""
    when: str | None
    rise: float
    fall: float

    def __post_init__(self):
        if not (_positive(self.rise) and _positive(self.fall)):
            raise ModelError(f"capacitance in state {self.when!r} is not a positive rise and fall")

    @property
    def mean(self):
        return 0.5 * (self.rise + self.fall)


def largest_capacitance(states: Sequence[StateCapacitance]) -> StateCapacitance:
    """The state whose mean of rise and fall is largest; rise and fall are both taken from it."""
    if not states:
        raise ModelError("no side state capacitance to choose from")
    return max(states, key=lambda state: state.mean)


@dataclass(frozen=True)
class Pin:
    name:             str
    direction:        str
    function:         str | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    states:           tuple = ()
    timing:           tuple = ()

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ModelError(f"pin {self.name}: direction {self.direction!r} is not input or output")
        if self.direction == "input":
            if not (_positive(self.rise_capacitance) and _positive(self.fall_capacitance)):
                raise ModelError(f"input {self.name} has no positive rise and fall capacitance")
            if not self.states or not all(isinstance(state, StateCapacitance) for state in self.states):
                raise ModelError(f"input {self.name} has no capacitance measured in a side state")
            if self.function is not None or self.timing:
                raise ModelError(f"input {self.name} has a function or timing groups")
        else:
            if not isinstance(self.function, str) or not self.function:
                raise ModelError(f"output {self.name} has no function")
            if not all(isinstance(group, TimingGroup) for group in self.timing):
                raise ModelError(f"output {self.name}: a timing group is not one")

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)

    def spread(self):
        """Largest less smallest state mean, over the largest, or 0 for one state."""
        means = [state.mean for state in self.states]
        return (max(means) - min(means)) / max(means) if means else 0.0

    def arcs(self):
        """Timing groups by related pin and type, in the order first written."""
        found = {}
        for group in self.timing:
            found.setdefault((group.related_pin, group.timing_type), []).append(group)
        return found


@dataclass(frozen=True)
class Refinement:
    """Grid cells of one arc edge left above the refinement rule, with their error."""
    related_pin: str
    output:      str
    edge:        str
    unresolved:  tuple = ()

    def __post_init__(self):
        if self.edge not in EDGES:
            raise ModelError(f"refinement of {self.related_pin}->{self.output}: edge {self.edge!r}")
        for entry in self.unresolved:
            if not isinstance(entry, str) or not UNRESOLVED.search(entry):
                raise ModelError(f"refinement of {self.related_pin}->{self.output} {self.edge}: unresolved "
                                 f"entry {entry!r} gives no error")

    def ratios(self):
        return [float(UNRESOLVED.search(entry)[1]) for entry in self.unresolved]


@dataclass(frozen=True)
class Cell:
    name:             str
    corner:           str
    capacitance_slew: float
    pins:             tuple
    refinement:       tuple = ()

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ModelError("cell has no name")
        if not _positive(self.capacitance_slew):
            raise ModelError(f"{self.name}: capacitance_slew is {self.capacitance_slew!r}, not a positive number")
        names = [pin.name for pin in self.pins]
        if len(set(names)) != len(names):
            raise ModelError(f"{self.name}: a pin is named twice in {names}")
        inputs = self.inputs
        for pin in self.pins:
            if pin.direction != "output":
                continue
            try:
                tree = function.parse(pin.function, pins=inputs, cell=self.name)
            except function.FunctionError as error:
                raise ModelError(f"{self.name}: output {pin.name} function {pin.function!r} does not parse "
                                 f"({error})") from None
            for group in pin.timing:
                if group.related_pin not in inputs:
                    raise ModelError(f"{self.name}: output {pin.name} has a timing group from "
                                     f"{group.related_pin}, which is not an input")
            expected = {arc.related: arc for arc in arcs.combinational_arcs(inputs, pin.name,
                                                                            function.truth_table(tree, inputs))}
            stored = pin.arcs()
            for related, arc in expected.items():
                if (related, arc.timing_type) not in stored:
                    raise ModelError(f"{self.name}: no timing group from {related} to {pin.name}, which its "
                                     f"function {pin.function!r} depends on")
            for (related, _), groups in stored.items():
                if related not in expected:
                    raise ModelError(f"{self.name}: arc {related}->{pin.name} is stored, but the function "
                                     f"{pin.function!r} does not depend on {related}")
                self._check_arc(f"{self.name}: arc {related}->{pin.name}", expected[related], groups, inputs)
        for pin in self.pins:
            if pin.direction == "input":
                for state in pin.states:
                    if state.when is not None:
                        when_state(state.when, [name for name in inputs if name != pin.name], self.name)

    def _check_arc(self, where, arc, groups, inputs):
        """The groups of one arc against its function: every side state once with its own sense, and a
        default group equal to the slowest state entry by entry."""
        defaults = [group for group in groups if group.when is None]
        stated = [group for group in groups if group.when is not None]
        if len(defaults) != 1:
            raise ModelError(f"{where} has {len(defaults)} groups without when, not one")
        default = defaults[0]
        if len(arc.side_states) == 1:
            if stated:
                raise ModelError(f"{where} has one side state in its function but groups with when")
            if default.timing_sense != arc.state_senses[0]:
                raise ModelError(f"{where} is {default.timing_sense}, but its function makes it {arc.sense}")
            return
        others = [name for name in inputs if name != arc.related]
        found = {}
        for group in stated:
            state = tuple(sorted(when_state(group.when, others, self.name)))
            if state not in arc.side_states:
                raise ModelError(f"{where}: when {group.when!r} is not a state in which the output follows "
                                 f"{arc.related}")
            if state in found:
                raise ModelError(f"{where}: side state {group.when!r} has two groups")
            if group.timing_sense != arc.state_sense(state):
                raise ModelError(f"{where}: state {group.when!r} is {group.timing_sense}, but its function makes "
                                 f"it {arc.state_sense(state)}")
            found[state] = group
        missing = [arcs.when(state) for state in arc.side_states if state not in found]
        if missing:
            raise ModelError(f"{where} has no group for side state {', '.join(missing)}")
        try:
            slowest, _ = default_group([found[state] for state in arc.side_states], arc.sense)
        except ModelError as error:
            raise ModelError(f"{where}: {error}") from None
        if default != slowest:
            raise ModelError(f"{where}: the default group is not the slowest side state entry by entry with that "
                             f"state's transition, as a {arc.sense} group")

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


# ----------------------------------------------------------------------------
# Stored form
# ----------------------------------------------------------------------------

def _table_json(table):
    return {"index_1": list(table.index_1), "index_2": list(table.index_2), "values": [list(row) for row in table.values]}


def to_json(cell: Cell) -> dict:
    pins = []
    for pin in cell.pins:
        item = {"name": pin.name, "direction": pin.direction}
        if pin.direction == "input":
            item.update(rise_capacitance=pin.rise_capacitance, fall_capacitance=pin.fall_capacitance,
                        states=[{"when": state.when, "rise": state.rise, "fall": state.fall} for state in pin.states])
        else:
            item.update(function=pin.function, timing=[
                {"related_pin": group.related_pin, "timing_type": group.timing_type,
                 "timing_sense": group.timing_sense, "when": group.when, "sdf_cond": group.sdf_cond,
                 **{name: _table_json(getattr(group, name))
                    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
                for group in pin.timing])
        pins.append(item)
    return {"cell": cell.name, "corner": cell.corner, "capacitance_slew": cell.capacitance_slew, "pins": pins,
            "refinement": [{"related_pin": item.related_pin, "output": item.output, "edge": item.edge,
                            "unresolved": list(item.unresolved)} for item in cell.refinement]}


def _table(data, positive):
    if not isinstance(data, dict):
        raise ModelError("a table is not a mapping")
    return Table(data.get("index_1"), data.get("index_2"), data.get("values"), positive=positive)


def from_json(data) -> Cell:
    """A stored cell; whatever is missing or garbled raises ModelError naming it."""
    if not isinstance(data, dict):
        raise ModelError("not a cell record")
    name = data.get("cell")
    try:
        pins = []
        for item in data.get("pins") or []:
            if not isinstance(item, dict):
                raise ModelError("a pin is not a mapping")
            where = f"pin {item.get('name')}"
            try:
                if item.get("direction") == "input":
                    states = tuple(StateCapacitance(state.get("when"), state.get("rise"), state.get("fall"))
                                   for state in item.get("states") or [] if isinstance(state, dict))
                    if len(states) != len(item.get("states") or []):
                        raise ModelError("a side state capacitance is not a mapping")
                    pins.append(Pin(item.get("name"), "input", rise_capacitance=item.get("rise_capacitance"),
                                    fall_capacitance=item.get("fall_capacitance"), states=states))
                else:
                    groups = []
                    for group in item.get("timing") or []:
                        if not isinstance(group, dict):
                            raise ModelError("a timing group is not a mapping")
                        tables = {}
                        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                            try:
                                tables[table] = _table(group.get(table), positive=table.endswith("transition"))
                            except ModelError as error:
                                raise ModelError(f"timing group from {group.get('related_pin')} "
                                                 f"when {group.get('when')}: {table}: {error}") from None
                        groups.append(TimingGroup(group.get("related_pin"), group.get("timing_type"),
                                                  group.get("timing_sense"), when=group.get("when"),
                                                  sdf_cond=group.get("sdf_cond"), **tables))
                    pins.append(Pin(item.get("name"), item.get("direction"), function=item.get("function"),
                                    timing=tuple(groups)))
            except ModelError as error:
                raise ModelError(f"{where}: {error}") from None
        if not pins:
            raise ModelError("no pins")
        refinement = tuple(Refinement(item.get("related_pin"), item.get("output"), item.get("edge"),
                                      tuple(item.get("unresolved") or ())) for item in data.get("refinement") or []
                           if isinstance(item, dict))
        if len(refinement) != len(data.get("refinement") or []):
            raise ModelError("a refinement entry is not a mapping")
        return Cell(name, data.get("corner"), data.get("capacitance_slew"), tuple(pins), refinement)
    except (ModelError, TypeError, AttributeError) as error:
        text = str(error)
        raise ModelError(text if name and text.startswith(f"{name}: ") else f"{name or 'cell'}: {text}") from None


def check(data):
    """The stored form as a run reads it: a cell that from_json takes."""
    from_json(data)
