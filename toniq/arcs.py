# ----------------------------------------------------------------------------
# arcs.py : combinational timing arcs from truth tables
# ----------------------------------------------------------------------------

from collections.abc import Sequence
from dataclasses import dataclass
from itertools import product

from toniq import function

SENSES       = ("positive_unate", "negative_unate", "non_unate")
STATE_SENSES = ("positive_unate", "negative_unate")


# ----------------------------------------------------------------------------
# Arc record
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    output:       str
    related:      str
    sense:        str
    timing_type:  str = "combinational"
    side_states:  tuple[tuple[tuple[str, int], ...], ...] = ((),)
    # Per side state sense, one entry for each of side_states
    state_senses: tuple[str, ...] = ()

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ValueError(f"arc {self.related}->{self.output}: bad sense {self.sense!r}")
        if not self.side_states:
            raise ValueError(f"arc {self.related}->{self.output}: no side state")

        # A unate arc follows its input the same way in every side state, so
        # the per state senses can be derived. A non_unate arc must list them.
        senses = self.state_senses
        if not senses:
            if self.sense == "non_unate":
                raise ValueError(f"arc {self.related}->{self.output}: "
                                 "non_unate arc needs state_senses")
            senses = (self.sense,) * len(self.side_states)
            object.__setattr__(self, "state_senses", senses)

        if len(senses) != len(self.side_states):
            raise ValueError(f"arc {self.related}->{self.output}: {len(senses)} state "
                             f"senses for {len(self.side_states)} side states")
        for sense in senses:
            if sense not in STATE_SENSES:
                raise ValueError(f"arc {self.related}->{self.output}: "
                                 f"bad state sense {sense!r}")

    def state_sense(self, state) -> str:
        state = tuple(tuple(pair) for pair in state)
        if state not in self.side_states:
            raise KeyError(f"arc {self.related}->{self.output} has no side state {state}")
        return self.state_senses[self.side_states.index(state)]


# ----------------------------------------------------------------------------
# Arc extraction
# ----------------------------------------------------------------------------

def combinational_arcs(inputs: Sequence[str], output: str, table: int) -> list[Arc]:
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise ValueError(f"repeated input in {inputs}")
    rows = 1 << len(inputs)
    if not isinstance(table, int) or not 0 <= table < (1 << rows):
        raise ValueError(f"truth table {table!r} does not fit {len(inputs)} inputs")

    position = {name: index for index, name in enumerate(inputs)}
    arcs = []
    for related in inputs:
        others = sorted(name for name in inputs if name != related)
        states = []
        senses = []

        # Boolean difference per side state
        for levels in product((0, 1), repeat=len(others)):
            row = 0
            for name, level in zip(others, levels):
                row |= level << position[name]
            low = (table >> row) & 1
            high = (table >> (row | 1 << position[related])) & 1
            if low == high:
                continue
            states.append(tuple(zip(others, levels)))
            senses.append("positive_unate" if high else "negative_unate")

        if not states:
            continue

        if all(sense == "positive_unate" for sense in senses):
            sense = "positive_unate"
        elif all(sense == "negative_unate" for sense in senses):
            sense = "negative_unate"
        else:
            sense = "non_unate"
        arcs.append(Arc(output, related, sense, "combinational",
                        tuple(states), tuple(senses)))
    return arcs


def function_arcs(inputs: Sequence[str], output: str, text: str, cell=None) -> list[Arc]:
    """The arcs of an output from its Liberty function."""
    table = function.truth_table(function.parse(text, pins=inputs, cell=cell), inputs)
    return combinational_arcs(inputs, output, table)


# ----------------------------------------------------------------------------
# Condition strings
# ----------------------------------------------------------------------------

def _levels(state):
    for pin, level in state:
        if level not in (0, 1):
            raise ValueError(f"pin {pin} has level {level!r}, expected 0 or 1")
        yield pin, int(level)


def when(state) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in _levels(state))


def sdf_cond(state) -> str:
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in _levels(state))


# ----------------------------------------------------------------------------
# Stored conditions
# ----------------------------------------------------------------------------

def respelled(text, states):
    """The state of STATES that the condition TEXT holds in alone, however it is written, or None."""
    pins = sorted({pin for state in states for pin, _ in state})
    try:
        tree = function.parse(text, pins=pins, attribute="when")
    except (function.FunctionError, TypeError):
        return None
    rows = [levels for levels in product((0, 1), repeat=len(pins))
            if function.evaluate(tree, dict(zip(pins, levels)))]
    if len(rows) != 1:
        return None
    state = tuple(zip(pins, rows[0]))
    return state if state in states else None


def named_state(text, states):
    """The state of STATES whose when() is exactly TEXT.

    The Monte Carlo stage and the reports match states by their when string, so the same state
    written in another order or form is refused with the form it must take.
    """
    written = {when(state): state for state in states}
    if text in written:
        return written[text]
    meant = respelled(text, states)
    if meant is not None:
        raise ValueError(f"when {text!r} must be written {when(meant)!r}, the canonical form of that side state")
    raise ValueError(f"when {text!r} names none of the side states {', '.join(map(repr, written))}")
