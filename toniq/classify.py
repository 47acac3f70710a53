# ----------------------------------------------------------------------------
# classify.py : function classes and sequential types of cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from functools import lru_cache
from itertools import permutations, product

import numpy as np

from toniq import crosscheck

# Statetable symbols
LEVELS   = {"L": 0, "H": 1}
UNKNOWN  = 2
ANY      = "-"
NO_EDGE  = "N"


class ClassifyError(RuntimeError):
    pass


class Unsupported(ClassifyError):
    """A cell form the classes do not cover; the cell is listed as unclassified with this reason."""


# ----------------------------------------------------------------------------
# Tables as arrays
# ----------------------------------------------------------------------------

def array(mask, width):
    """Truth table mask over width variables as one entry a row."""
    rows = 1 << width
    return np.array([(mask >> row) & 1 for row in range(rows)], dtype=np.int8)


@lru_cache(maxsize=None)
def _index(count, extra, order):
    """Old row of every new row when inputs are placed in the given order; extra variables stay."""
    rows = 1 << (count + extra)
    new = np.arange(rows)
    old = np.zeros(rows, dtype=np.int64)
    for position, source in enumerate(order):
        old |= ((new >> position) & 1) << source
    for position in range(count, count + extra):
        old |= ((new >> position) & 1) << position
    return old


def encode(table):
    """Hex of a two-valued table (row 0 in the lowest bit), or a string of 0, 1 and x."""
    if (table == UNKNOWN).any():
        return "".join("01x"[value] for value in table)
    mask = sum(int(value) << row for row, value in enumerate(table))
    return format(mask, "x")


# ----------------------------------------------------------------------------
# Signatures
# ----------------------------------------------------------------------------

@dataclass
class Signature:
    """What a class compares: fixed tables (core) and output tables (a set), over the inputs and any states."""
    kind: str
    inputs: list
    core: list = field(default_factory=list)      # (label, table)
    outputs: list = field(default_factory=list)   # (pin, table) compared as a set
    forms: dict = field(default_factory=dict)     # sequential outputs: pin to form
    enables: list = field(default_factory=list)   # sequential three_state tables, compared as a set
    words: list = field(default_factory=list)     # fixed words of the key

    def permuted(self, order):
        count = len(self.inputs)
        core = [(label, permute(table, count, order)) for label, table in self.core]
        core += [("three_state", table) for table in sorted((permute(table, count, order) for table in self.enables),
                                                            key=lambda table: table.tobytes())]
        outputs = [(pin, permute(table, count, order)) for pin, table in self.outputs]
        return core, outputs

    def key(self, order):
        core, outputs = self.permuted(order)
        return (tuple((label, table.tobytes()) for label, table in core),
                tuple(sorted(table.tobytes() for _, table in outputs)))


def permute(table, count, order):
    """A table over count inputs and any extra variables, with its inputs placed in the given order."""
    return table[_index(count, width(table) - count, tuple(order))]


def width(table):
    return len(table).bit_length() - 1


def depends(table, position):
    """Whether a table changes with the variable at a position."""
    rows = table.reshape((2,) * width(table), order="F")
    return not np.array_equal(np.take(rows, 0, axis=position), np.take(rows, 1, axis=position))


def canonical(signature):
    """Smallest key over every order of the inputs, and one order that reaches it."""
    best = None
    for order in permutations(range(len(signature.inputs))):
        key = signature.key(order)
        if best is None or key < best[0]:
            best = (key, order)
    return best


def class_key(signature):
    key, order = canonical(signature)
    core, outputs = signature.permuted(order)
    parts = [signature.kind, str(len(signature.inputs))] + list(signature.words)
    parts += [f"{label}={encode(table)}" for label, table in core]
    parts += sorted(encode(table) for _, table in outputs)
    return ":".join(parts)


# ----------------------------------------------------------------------------
# Combinational cells
# ----------------------------------------------------------------------------

def _combinational(entry):
    inputs = entry["inputs"]
    signature = Signature("comb", inputs)
    signature.outputs = _output_tables(entry, len(inputs))
    return signature


def _output_tables(entry, count):
    """(pin, table) of every output over count variables."""
    found = []
    for pin in entry["outputs"]:
        table = array(_output_record(entry, pin)["mask"], count)

        # Where the driver is off the output is neither level, so the pair is one table of three values
        enable = _enable(entry, pin, count)
        if enable is not None:
            table = np.where(enable == 1, UNKNOWN, table).astype(np.int8)
        found.append((pin, table))
    return found


# ----------------------------------------------------------------------------
# Flip-flops and latches
# ----------------------------------------------------------------------------

# Group tables that give the next stored level
STORED_LEVELS = ("next_state", "next_state_also", "data_in", "data_in_also")

# Group labels that trade places when the two states do
EXCHANGED = {"clear": "preset", "preset": "clear",
             "clear_preset_var1": "clear_preset_var2", "clear_preset_var2": "clear_preset_var1"}


@dataclass
class Stored:
    """Groups and outputs of a sequential cell as arrays, in the orientation the cell is typed in."""
    tables: dict      # group label to table, the second state read as the inverse of the first
    values: dict      # clear_preset_var1 and clear_preset_var2
    functions: dict   # output to function over the inputs and states
    enables: dict     # output to three_state over the inputs and states


def _literal(table, inputs):
    """(pin, polarity) when a table over the inputs is one input or its inverse, else None."""
    count = len(inputs)
    for position, pin in enumerate(inputs):
        column = array(sum(1 << row for row in range(1 << count) if (row >> position) & 1), count)
        if np.array_equal(table, column):
            return pin, 1
        if np.array_equal(table, 1 - column):
            return pin, 0
    return None


def _group_literal(table, inputs):
    """(pin, polarity) when a group table reads no state and is one input or its inverse, else None."""
    count = len(inputs)
    if any(depends(table, position) for position in range(count, width(table))):
        return None
    return _literal(table[: 1 << count], inputs)


def _support_class(table, count):
    """Short name of a table by the inputs it reads: their number, Q if it reads the state, and its class."""
    used = [position for position in range(width(table)) if depends(table, position)]
    inputs = [position for position in used if position < count]
    states = [position for position in used if position >= count]

    # Table over the used variables alone, inputs first
    kept = inputs + states
    rows = table.reshape((2,) * width(table), order="F")
    for axis in sorted(set(range(width(table))) - set(kept), reverse=True):
        rows = np.take(rows, 0, axis=axis)
    reduced = rows.reshape(-1, order="F") if kept else rows.reshape(1)
    best = min((permute(reduced, len(inputs), order).tobytes(), order)
               for order in permutations(range(len(inputs))))
    table = permute(reduced, len(inputs), best[1])
    return f"{len(inputs)}{'Q' if states else ''}_{encode(table)}"


def _form(pin, table, inputs, states):
    """Q or QN: which stored level an output of a sequential cell shows."""
    for position, name in enumerate(inputs):
        if depends(table, position):
            raise Unsupported(f"output {pin} of a sequential cell reads input {name}")

    # First state high (and its complement low), then the reverse
    stored_high = table[1 << len(inputs)]
    stored_low = table[0] if states == 1 else table[1 << (len(inputs) + 1)]
    return {(1, 0): "Q", (0, 1): "QN"}.get((int(stored_high), int(stored_low)), "other")


def consistent(table, count, states):
    """A table over inputs and two complementary states, kept only where the second state is the inverse of the first.

    IQ and !IQN then read alike, so a next_state spelled with either falls in one class.
    """
    if states != 2 or width(table) != count + 2:
        return table
    low = 1 << count
    rows = np.arange(low * 2)
    first = (rows >> count) & 1
    return table[rows + ((1 - first) << (count + 1))]


def _exchange(table, count):
    """A table over the inputs and two states, read with the two states trading places."""
    if width(table) != count + 2:
        return table
    return permute(table, count + 2, tuple(range(count)) + (count + 1, count))


def _relabel(mapping):
    """Clear and preset (or their two values) trade labels, each label keeping its place in the order."""
    found = {}
    for label, value in mapping.items():
        partner = EXCHANGED.get(label, label)
        if partner in mapping:
            found[label] = mapping[partner]
        else:
            found[partner] = value
    return found


def _stored(entry):
    state = entry["state"]
    inputs = entry["inputs"]
    count = len(inputs)
    states = len(state["states"])
    tables = {label: array(record["mask"], len(record["variables"])) for label, record in state["tables"].items()}
    values = dict(state["clear_preset"])
    functions = {}
    enables = {}
    for pin in entry["outputs"]:
        record = entry["tables"].get(f"{pin}.function")
        if record is None:
            raise ClassifyError(f"cell {entry['cell']}: output {pin} of a sequential cell has no function")
        functions[pin] = array(record["mask"], count + states)
        enable = _enable(entry, pin, count + states)
        if enable is not None:
            enables[pin] = enable

    # A group that stores the inverse of one input (ff (IQN, IQ) with next_state "!D") is read with its two
    # states exchanged, so it types like the same cell stored as IQ. Clear then drives the new first state
    # high, and is typed as a preset.
    primary = "next_state" if state["kind"] == "ff" else "data_in"
    found = _group_literal(consistent(tables[primary], count, states), inputs)
    if found is not None and found[1] == 0:
        if states != 2:
            raise ClassifyError(f"cell {entry['cell']}: {state['kind']} group ({', '.join(state['states'])}) "
                                f"stores !{found[0]} and needs two state variables to be turned over")
        tables = {label: (1 - _exchange(table, count)).astype(np.int8) if label in STORED_LEVELS
                  else _exchange(table, count) for label, table in tables.items()}
        tables = _relabel(tables)
        values = _relabel(values)
        functions = {pin: _exchange(table, count) for pin, table in functions.items()}
        enables = {pin: _exchange(table, count) for pin, table in enables.items()}

    tables = {label: consistent(table, count, states) for label, table in tables.items()}
    return Stored(tables, values, functions, enables)


def _enable(entry, pin, count):
    record = entry["tables"].get(f"{pin}.three_state")
    return None if record is None else array(record["mask"], count)


def _sequential(entry):
    state = entry["state"]
    inputs = entry["inputs"]
    states = len(state["states"])
    stored = _stored(entry)
    signature = Signature(state["kind"], inputs)
    signature.core = list(stored.tables.items())

    # Preset and clear at once are only defined where both exist
    if "clear" in stored.tables and "preset" in stored.tables:
        signature.words = [f"{name}={value}" for name, value in sorted(stored.values.items())]
    signature.forms = {pin: _form(pin, table, inputs, states) for pin, table in stored.functions.items()}

    # Enables of three-state outputs, compared as a set
    for pin, enable in stored.enables.items():
        for position in range(len(inputs), width(enable)):
            if depends(enable, position):
                raise Unsupported(f"three_state of {pin} reads the stored state")
        signature.enables.append(enable[: 1 << len(inputs)])
    return signature


def type_name(entry):
    """A readable name built from the groups, such as DFF_POS_D_CLEAR_LOW."""
    state = entry["state"]
    inputs = entry["inputs"]
    stored = _stored(entry)
    tables = stored.tables

    def word(label, high, low):
        table = tables[label]
        found = _group_literal(table, inputs)
        if found is None:
            return f"{label.upper()}_{_support_class(table, len(inputs))}"
        return high if found[1] else low

    if state["kind"] == "ff":
        parts = ["DFF", word("clocked_on", "POS", "NEG"), word("next_state", "D", "DN")]
    else:
        parts = ["LATCH", word("enable", "HIGH", "LOW"), word("data_in", "D", "DN")]
    for label in ("clear", "preset"):
        if label in tables:
            parts.append(word(label, f"{label.upper()}_HIGH", f"{label.upper()}_LOW"))
    parts += [word(label, label.upper(), f"{label.upper()}_INVERTED")
              for label in tables if label.endswith("_also")]
    values = stored.values
    if values and "clear" in tables and "preset" in tables:
        parts.append("VAR_" + "".join(values.get(name, "-") for name in ("clear_preset_var1", "clear_preset_var2")))
    return "_".join(parts)


# ----------------------------------------------------------------------------
# Statetable cells
# ----------------------------------------------------------------------------

def expand_statetable(statetable, inputs, cell):
    """Next value of every internal node for every input vector and stored value (x where unset)."""
    columns = statetable["inputs"]
    nodes = statetable["internal"]
    width = len(inputs) + len(nodes)
    tables = [np.full(1 << width, -1, dtype=np.int8) for _ in nodes]

    for number, row in enumerate(statetable["table"].split(","), 1):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or [len(field) for field in fields] != [len(columns), len(nodes), len(nodes)]:
            raise ClassifyError(f"cell {cell}: statetable row {number} '{row.strip()}' does not fit "
                                f"{len(columns)} inputs and {len(nodes)} nodes")
        given, stored, following = fields
        for symbol in given + stored:
            if symbol not in LEVELS and symbol != ANY:
                raise ClassifyError(f"cell {cell}: statetable row {number} uses {symbol!r}, "
                                    f"which only L, H and - may be here")
        for symbol in following:
            if symbol not in LEVELS and symbol not in (NO_EDGE, "X", ANY):
                raise ClassifyError(f"cell {cell}: statetable row {number} gives next value {symbol!r}")

        # Every row and stored value the line covers; inputs the table leaves out are free
        free = [inputs.index(name) for name, symbol in zip(columns, given) if symbol == ANY]
        free += [position for position, name in enumerate(inputs) if name not in columns]
        free += [len(inputs) + position for position, symbol in enumerate(stored) if symbol == ANY]
        fixed = 0
        for name, symbol in zip(columns, given):
            if symbol != ANY:
                fixed |= LEVELS[symbol] << inputs.index(name)
        for position, symbol in enumerate(stored):
            if symbol != ANY:
                fixed |= LEVELS[symbol] << (len(inputs) + position)
        for levels in product((0, 1), repeat=len(free)):
            vector = fixed | sum(level << bit for level, bit in zip(levels, free))
            for position, symbol in enumerate(following):
                if symbol in LEVELS:
                    value = LEVELS[symbol]
                elif symbol == NO_EDGE:
                    value = (vector >> (len(inputs) + position)) & 1
                else:
                    value = UNKNOWN
                previous = tables[position][vector]
                if previous not in (-1, value):
                    raise ClassifyError(f"cell {cell}: statetable row {number} contradicts an earlier row")
                tables[position][vector] = value

    # A vector that no row covers is unknown
    for table in tables:
        table[table == -1] = UNKNOWN
    return tables


def _statetable(entry):
    inputs = entry["inputs"]
    statetable = entry["statetable"]
    nodes = statetable["internal"]
    signature = Signature("statetable", inputs)
    tables = expand_statetable(statetable, inputs, entry["cell"])

    # Second evaluation of the rows by sympy
    try:
        expected = crosscheck.statetable(statetable["table"], statetable["inputs"], nodes, inputs)
    except crosscheck.CrosscheckError as error:
        raise ClassifyError(f"cell {entry['cell']}: {error}") from None
    for position, table in enumerate(tables):
        made = "".join("01x"[value] for value in table)
        if made != expected[position]:
            raise ClassifyError(f"cell {entry['cell']}: statetable of node {nodes[position]} reads {made}, "
                                f"sympy gives {expected[position]}")
        signature.core.append((f"next{position}", table))
    signature.outputs = _output_tables(entry, len(inputs) + len(nodes))
    return signature


def _output_record(entry, pin):
    """The table that gives an output's level: its function, state function or internal node."""
    tables = entry["tables"]
    if entry["statetable"] is None:
        return tables.get(f"{pin}.function")
    for attribute in ("state_function", "function", "internal_node"):
        if f"{pin}.{attribute}" in tables:
            return tables[f"{pin}.{attribute}"]
    return None


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def why_unclassified(entry):
    """The reason a cell has no class, or None."""
    if not entry["outputs"]:
        return "no output pin"
    for pin in entry["outputs"]:
        if _output_record(entry, pin) is None:
            if entry["statetable"] is None and f"{pin}.state_function" in entry["tables"]:
                return f"output {pin} has a state_function but the cell has no statetable"
            return f"output {pin} has no function"
    if entry["statetable"] is None and entry["internal"]:
        return f"internal pin {entry['internal'][0]} outside a statetable"
    return None


def signature(entry):
    if entry["state"] is not None:
        return _sequential(entry)
    if entry["statetable"] is not None:
        return _statetable(entry)
    return _combinational(entry)


def classify(entry):
    """Kind, class key, sequential type and output form of one inventory record."""
    return classify_with_signature(entry)[0]


def classify_with_signature(entry):
    """The class result and the signature it came from (None for a cell without a class)."""
    reason = why_unclassified(entry)
    try:
        made = None if reason else signature(entry)
    except Unsupported as error:
        reason = str(error)
    if reason is not None:
        return {"kind": "none", "class": None, "type": None, "form": None, "reason": reason}, None
    result = {"kind": made.kind, "class": class_key(made), "type": None, "form": None, "reason": None}
    if made.kind in ("ff", "latch"):
        result["type"] = type_name(entry)
        result["form"] = "+".join(sorted(made.forms.values()))
    elif made.kind == "statetable":
        gating = entry["flags"].get("clock_gating_integrated_cell")
        result["type"] = "STATETABLE" + (f"_{gating.upper()}" if gating else "")
    return result, made


# ----------------------------------------------------------------------------
# Pin correspondence
# ----------------------------------------------------------------------------

def pin_map(cell, twin):
    """Cell pin to twin pin under which every table agrees, preferring equal names; None if none does."""
    if len(cell.inputs) != len(twin.inputs) or cell.kind != twin.kind or cell.words != twin.words:
        return None
    core, _ = cell.permuted(tuple(range(len(cell.inputs))))
    target_core = [(label, table.tobytes()) for label, table in core]
    best = None
    for order in permutations(range(len(twin.inputs))):
        core, outputs = twin.permuted(order)
        if [(label, table.tobytes()) for label, table in core] != target_core:
            continue
        mapping = {name: twin.inputs[source] for name, source in zip(cell.inputs, order)}

        # Outputs: equal tables for combinational and statetable cells, equal forms for the rest
        if cell.forms:
            mapped = _match_outputs(cell.forms, twin.forms)
        else:
            mapped = _match_outputs({pin: table.tobytes() for pin, table in cell.outputs},
                                    {pin: table.tobytes() for pin, table in outputs})
        if mapped is None:
            continue
        mapping.update(mapped)

        # Permutations come in order from the identity, so the first of equal scores is kept
        score = sum(name == other for name, other in mapping.items())
        if best is None or score > best[0]:
            best = (score, mapping)
    return None if best is None else best[1]


def _match_outputs(cell_outputs, twin_outputs):
    """Each cell output to a distinct twin output of the same value, same names first."""
    mapping = {}
    free = dict(twin_outputs)
    for pin, value in sorted(cell_outputs.items(), key=lambda item: item[0] not in twin_outputs):
        if pin in free and free[pin] == value:
            mapping[pin] = pin
        else:
            choices = sorted(other for other, found in free.items() if found == value)
            if not choices:
                return None
            mapping[pin] = choices[0]
        del free[mapping[pin]]
    return mapping
