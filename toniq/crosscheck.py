# ----------------------------------------------------------------------------
# crosscheck.py : second opinion on truth tables using sympy
# ----------------------------------------------------------------------------

from collections.abc import Sequence
from functools import lru_cache
from operator import index

import sympy
from sympy.logic.boolalg import Boolean

# Binding strength of each operator, loosest first
OR_STRENGTH     = 1
AND_STRENGTH    = 2
XOR_STRENGTH    = 3
INVERT_STRENGTH = 4

BINARY = {
    "|": (OR_STRENGTH,  sympy.Or),
    "+": (OR_STRENGTH,  sympy.Or),
    "&": (AND_STRENGTH, sympy.And),
    "*": (AND_STRENGTH, sympy.And),
    "^": (XOR_STRENGTH, sympy.Xor),
}

CONSTANTS = {
    "0":    sympy.false,
    "1":    sympy.true,
    "1'b0": sympy.false,
    "1'b1": sympy.true,
}

NAME_FIRST = set("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ_")
NAME_REST  = NAME_FIRST | set("0123456789[].")
WORD_REST  = NAME_FIRST | set("0123456789")
DIGITS     = set("0123456789")
SYMBOLS    = set("!'^&*|+()")

# Token kinds that close or open an operand, for implied AND
ENDS_OPERAND   = {"operand", "'", ")"}
STARTS_OPERAND = {"operand", "!", "("}


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class CrosscheckError(ValueError):
    pass


def _fail(problem, text, column=None):
    place = "" if column is None else f" at column {column}"
    raise CrosscheckError(f"{problem}{place} in function {text!r}")


# ----------------------------------------------------------------------------
# Scanner
# ----------------------------------------------------------------------------

def _bounds(text):
    start = 0
    stop = len(text)
    while start < stop and text[start].isspace():
        start += 1
    while stop > start and text[stop - 1].isspace():
        stop -= 1
    if stop - start >= 2 and text[start] == '"' and text[stop - 1] == '"':
        start += 1
        stop -= 1
    return start, stop


def _read_constant(text, position, stop):
    # A sized literal such as 1'b1 is read whole. Without this the quote
    # would be taken as an inversion and "b1" as a pin name.
    end = position
    while end < stop and text[end] in WORD_REST:
        end += 1
    if end + 1 < stop and text[end] == "'" and text[end + 1] in "bB":
        end += 2
        while end < stop and text[end] in WORD_REST:
            end += 1
    word = text[position:end]
    if word.lower() not in CONSTANTS:
        _fail(f"bad constant {word!r}", text, position)
    return CONSTANTS[word.lower()], end


def _scan(text):
    position, stop = _bounds(text)
    tokens = []
    names = []

    while position < stop:
        character = text[position]

        if character.isspace():
            position += 1
            continue

        if character in NAME_FIRST:
            end = position + 1
            while end < stop and text[end] in NAME_REST:
                end += 1
            name = text[position:end]
            if name not in names:
                names.append(name)
            tokens.append(("operand", sympy.Symbol(name), position))
            position = end
            continue

        if character in DIGITS:
            value, end = _read_constant(text, position, stop)
            tokens.append(("operand", value, position))
            position = end
            continue

        if character in SYMBOLS:
            tokens.append((character, character, position))
            position += 1
            continue

        _fail(f"stray character {character!r}", text, position)

    # Implied AND
    joined = []
    for token in tokens:
        if joined and joined[-1][0] in ENDS_OPERAND and token[0] in STARTS_OPERAND:
            joined.append(("&", "&", token[2]))
        joined.append(token)

    return joined, tuple(names), stop


# ----------------------------------------------------------------------------
# Operator precedence pass
# ----------------------------------------------------------------------------

def _reduce(operators, operands):
    symbol = operators.pop()[0]
    if symbol == "!":
        operands[-1] = sympy.Not(operands[-1])
        return
    right = operands.pop()
    left = operands.pop()
    operands.append(BINARY[symbol][1](left, right))


def _strength(entry):
    symbol = entry[0]
    if symbol == "!":
        return INVERT_STRENGTH
    return BINARY[symbol][0]


@lru_cache(maxsize=4096)
def _parse(text):
    tokens, names, stop = _scan(text)
    if not tokens:
        _fail("no expression", text)

    operands = []
    operators = []
    want_operand = True

    for kind, value, column in tokens:
        if want_operand:
            if kind == "operand":
                operands.append(value)
                want_operand = False
            elif kind in ("!", "("):
                operators.append((kind, column))
            else:
                _fail(f"missing operand before {value!r}", text, column)
            continue

        if kind == "'":
            operands[-1] = sympy.Not(operands[-1])

        elif kind == ")":
            while operators and operators[-1][0] != "(":
                _reduce(operators, operands)
            if not operators:
                _fail("unmatched ')'", text, column)
            operators.pop()

        else:
            strength = BINARY[kind][0]
            while (operators and operators[-1][0] != "("
                   and _strength(operators[-1]) >= strength):
                _reduce(operators, operands)
            operators.append((kind, column))
            want_operand = True

    if want_operand:
        _fail("missing operand at end", text, stop)

    while operators:
        if operators[-1][0] == "(":
            _fail("unclosed '('", text, operators[-1][1])
        _reduce(operators, operands)

    return operands[0], names


def expression(text: str) -> Boolean:
    if not isinstance(text, str):
        raise CrosscheckError(f"function must be a string, not {type(text).__name__}")
    return _parse(text)[0]


# ----------------------------------------------------------------------------
# Truth tables
# ----------------------------------------------------------------------------

@lru_cache(maxsize=4096)
def _table(text, inputs):
    formula, names = _parse(text)

    if len(set(inputs)) != len(inputs):
        _fail(f"repeated input in {list(inputs)}", text)
    for name in names:
        if name not in inputs:
            _fail(f"name {name!r} is not one of the inputs {list(inputs)}", text)

    symbols = [sympy.Symbol(name) for name in inputs]
    mask = 0
    for row in range(1 << len(inputs)):
        levels = {symbol: sympy.true if (row >> position) & 1 else sympy.false
                  for position, symbol in enumerate(symbols)}
        result = formula.xreplace(levels)
        if result is sympy.true:
            mask |= 1 << row
        elif result is not sympy.false:
            _fail(f"row {row} did not reduce to a constant ({result})", text)
    return mask


def table(text: str, inputs: Sequence[str]) -> int:
    if not isinstance(text, str):
        raise CrosscheckError(f"function must be a string, not {type(text).__name__}")
    inputs = tuple(inputs)
    for name in inputs:
        if not isinstance(name, str):
            _fail(f"input {name!r} is not a string", text)
    return _table(text, inputs)


def _vector(inputs, row):
    if not inputs:
        return "the only row (no inputs)"
    return " ".join(f"{name}={(row >> position) & 1}"
                    for position, name in enumerate(inputs))


def check(text: str, inputs: Sequence[str], mask: int, where: str) -> None:
    inputs = tuple(inputs)
    try:
        expected = table(text, inputs)
        mask = index(mask)
    except TypeError:
        raise CrosscheckError(f"{where}: table for {text!r} is {mask!r}, not an integer") from None
    except CrosscheckError as error:
        raise CrosscheckError(f"{where}: {error}") from None
    if mask == expected:
        return

    rows = 1 << len(inputs)
    for row in range(rows):
        given = (mask >> row) & 1
        wanted = (expected >> row) & 1
        if given != wanted:
            raise CrosscheckError(
                f"{where}: table 0x{mask:x} for {text!r} differs from sympy at "
                f"{_vector(inputs, row)}: table has {given}, sympy has {wanted}")

    raise CrosscheckError(
        f"{where}: table 0x{mask:x} for {text!r} has bits outside its "
        f"{rows} rows (sympy gives 0x{expected:x})")


# ----------------------------------------------------------------------------
# Statetables
# ----------------------------------------------------------------------------

def statetable(rows: str, columns: Sequence[str], nodes: Sequence[str], inputs: Sequence[str]) -> list[str]:
    """Next value of each node ('0', '1' or 'x') for every row over the inputs and then the nodes, by sympy.

    Each node's high and low conditions are built as sums of the rows' products, so no
    row is expanded the way the project's own reader does it.
    """
    variables = list(inputs) + list(nodes)
    symbols = {name: sympy.Symbol(name) for name in variables}
    levels = {"L": lambda symbol: sympy.Not(symbol), "H": lambda symbol: symbol}
    high = [[] for _ in nodes]
    low = [[] for _ in nodes]
    for row in rows.split(","):
        given, stored, following = (field.split() for field in row.split(":"))
        terms = [levels[symbol](symbols[name]) for name, symbol in zip(columns, given) if symbol != "-"]
        terms += [levels[symbol](symbols[name]) for name, symbol in zip(nodes, stored) if symbol != "-"]
        condition = sympy.And(*terms)
        for position, symbol in enumerate(following):
            node = symbols[nodes[position]]
            if symbol == "H":
                high[position].append(condition)
            elif symbol == "L":
                low[position].append(condition)
            elif symbol == "N":
                high[position].append(sympy.And(condition, node))
                low[position].append(sympy.And(condition, sympy.Not(node)))

    found = []
    for position in range(len(nodes)):
        rise, fall = sympy.Or(*high[position]), sympy.Or(*low[position])
        values = []
        for row in range(1 << len(variables)):
            assignment = {symbols[name]: sympy.true if (row >> bit) & 1 else sympy.false
                          for bit, name in enumerate(variables)}
            up, down = rise.xreplace(assignment), fall.xreplace(assignment)
            if up is sympy.true and down is sympy.true:
                raise CrosscheckError(f"statetable {rows!r} gives node {nodes[position]} both levels at row {row}")
            values.append("1" if up is sympy.true else "0" if down is sympy.true else "x")
        found.append("".join(values))
    return found
