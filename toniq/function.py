# ----------------------------------------------------------------------------
# function.py : Liberty function strings and truth tables
# ----------------------------------------------------------------------------

import re
from collections.abc import Collection, Mapping, Sequence

# Precedence, loosest first. Syntax follows the Liberty Reference Manual,
# section "function" of the pin group.
OR_LEVEL   = 1
AND_LEVEL  = 2
XOR_LEVEL  = 3
ATOM_LEVEL = 4

TOKEN_PATTERN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<const>1'[bB][01]|[0-9][A-Za-z0-9_]*)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_\[\].]*)"
    r"|(?P<op>[!'^&*|+()])"
)

OPERAND_STARTS = {"name", "const", "(", "!"}


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class FunctionError(ValueError):
    def __init__(self, message, text, column, cell=None, attribute=None):
        super().__init__(message)
        self.message   = message
        self.text      = text
        self.column    = column
        self.cell      = cell
        self.attribute = attribute

    def __str__(self):
        where = []
        if self.cell is not None:
            where.append(f"cell {self.cell}")
        if self.attribute is not None:
            where.append(f"attribute {self.attribute}")
        if self.column is not None:
            where.append(f"column {self.column}")
        prefix = ", ".join(where)
        body = f"{self.message} in '{self.text}'"
        return f"{prefix}: {body}" if prefix else body


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

def _strip_quotes(text):
    # Blank the quotes instead of slicing them off, so that columns still
    # point into the string the caller holds.
    stripped = text.strip()
    if len(stripped) >= 2 and stripped[0] == '"' and stripped[-1] == '"':
        first = text.index('"')
        last = text.rindex('"')
        text = text[:first] + " " + text[first + 1:last] + " " + text[last + 1:]
    return text


def _tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if match is None:
            raise FunctionError(f"stray character {text[position]!r}",
                                text, position)
        kind = match.lastgroup
        value = match.group()
        if kind == "const":
            if value in ("0", "1"):
                value = int(value)
            elif value.lower() in ("1'b0", "1'b1"):
                value = int(value[-1])
            else:
                raise FunctionError(f"bad constant {value!r}", text, position)
            tokens.append(("const", value, position))
        elif kind == "name":
            tokens.append(("name", value, position))
        elif kind == "op":
            tokens.append((value, value, position))
        position = match.end()

    tokens.append(("end", None, len(text)))
    return tokens


# ----------------------------------------------------------------------------
# Tree builders
# ----------------------------------------------------------------------------

def _join(kind, left, right):
    # AND and OR chains are kept flat, XOR stays binary and left-nested
    if kind == "xor":
        return ("xor", (left, right))
    operands = []
    for operand in (left, right):
        if operand[0] == kind:
            operands.extend(operand[1])
        else:
            operands.append(operand)
    return (kind, tuple(operands))


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class _Parser:
    def __init__(self, text, pins):
        self.text = text
        self.pins = pins
        self.tokens = _tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def advance(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def fail(self, message, column):
        raise FunctionError(message, self.text, column)

    def parse(self):
        if self.peek()[0] == "end":
            self.fail("empty expression", self.peek()[2])
        node = self.parse_or()
        kind, value, column = self.peek()
        if kind == ")":
            self.fail("unmatched ')'", column)
        if kind != "end":
            self.fail(f"unexpected {value!r}", column)
        return node

    def parse_or(self):
        node = self.parse_and()
        while self.peek()[0] in ("|", "+"):
            self.advance()
            node = _join("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            kind = self.peek()[0]
            if kind in ("&", "*"):
                self.advance()
            elif kind not in OPERAND_STARTS:
                return node
            node = _join("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_unary()
        while self.peek()[0] == "^":
            self.advance()
            node = _join("xor", node, self.parse_unary())
        return node

    def parse_unary(self):
        if self.peek()[0] == "!":
            self.advance()
            return ("not", self.parse_unary())
        node = self.parse_primary()
        while self.peek()[0] == "'":
            self.advance()
            node = ("not", node)
        return node

    def parse_primary(self):
        kind, value, column = self.advance()

        if kind == "const":
            return ("const", value)

        if kind == "name":
            if self.pins is not None and value not in self.pins:
                self.fail(f"unknown pin {value!r}", column)
            return ("var", value)

        if kind == "(":
            node = self.parse_or()
            if self.peek()[0] != ")":
                closing = self.peek()
                if closing[0] == "end":
                    self.fail("unclosed '('", column)
                self.fail(f"unexpected {closing[1]!r}", closing[2])
            self.advance()
            return node

        # Missing operand
        if kind == "end":
            previous = self.tokens[self.index - 2][1] if self.index > 1 else None
            self.fail(f"missing operand after {previous!r}", column)
        self.fail(f"unexpected {value!r}", column)


def parse(text: str, pins: Collection[str] | None = None, cell=None,
          attribute="function"):
    if not isinstance(text, str):
        raise TypeError(f"function text must be a string, not {type(text).__name__}")
    text = _strip_quotes(text)
    try:
        return _Parser(text, pins).parse()
    except FunctionError as error:
        error.cell = cell
        error.attribute = attribute
        raise


# ----------------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------------

def names(node) -> list[str]:
    found = []

    def walk(item):
        kind = item[0]
        if kind == "var":
            if item[1] not in found:
                found.append(item[1])
        elif kind == "not":
            walk(item[1])
        elif kind in ("and", "or", "xor"):
            for operand in item[1]:
                walk(operand)
        elif kind != "const":
            raise ValueError(f"unknown node kind {kind!r}")

    walk(node)
    return found


def evaluate(node, values: Mapping[str, int]) -> int:
    kind = node[0]
    if kind == "const":
        return node[1]
    if kind == "var":
        value = values[node[1]]
        if value not in (0, 1):
            raise ValueError(f"pin {node[1]} has level {value!r}, expected 0 or 1")
        return int(value)
    if kind == "not":
        return 1 - evaluate(node[1], values)
    if kind == "and":
        return int(all(evaluate(operand, values) for operand in node[1]))
    if kind == "or":
        return int(any(evaluate(operand, values) for operand in node[1]))
    if kind == "xor":
        result = 0
        for operand in node[1]:
            result ^= evaluate(operand, values)
        return result
    raise ValueError(f"unknown node kind {kind!r}")


def truth_table(node, inputs: Sequence[str]) -> int:
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise ValueError(f"repeated input in {inputs}")

    # Column masks
    rows = 1 << len(inputs)
    full = (1 << rows) - 1
    columns = {}
    for position, name in enumerate(inputs):
        columns[name] = sum(1 << row for row in range(rows) if (row >> position) & 1)

    for name in names(node):
        if name not in columns:
            text = to_liberty(node)
            raise FunctionError(f"pin {name!r} is not an input of {inputs}",
                                text, _column_of(text, name))

    def mask(item):
        kind = item[0]
        if kind == "const":
            return full if item[1] else 0
        if kind == "var":
            return columns[item[1]]
        if kind == "not":
            return full ^ mask(item[1])
        if kind == "and":
            result = full
            for operand in item[1]:
                result &= mask(operand)
            return result
        if kind == "or":
            result = 0
            for operand in item[1]:
                result |= mask(operand)
            return result
        if kind == "xor":
            result = 0
            for operand in item[1]:
                result ^= mask(operand)
            return result
        raise ValueError(f"unknown node kind {kind!r}")

    return mask(node)


def _column_of(text, name):
    for kind, value, column in _tokenize(text):
        if kind == "name" and value == name:
            return column
    return None


# ----------------------------------------------------------------------------
# Printer
# ----------------------------------------------------------------------------

def _level(node):
    return {"or": OR_LEVEL, "and": AND_LEVEL, "xor": XOR_LEVEL}.get(node[0], ATOM_LEVEL)


def _wrap(node, minimum):
    text = to_liberty(node)
    return f"({text})" if _level(node) < minimum else text


def to_liberty(node) -> str:
    kind = node[0]
    if kind == "const":
        if node[1] not in (0, 1):
            raise ValueError(f"constant {node[1]!r} is not 0 or 1")
        return str(node[1])
    if kind == "var":
        return node[1]
    if kind == "not":
        return "!" + _wrap(node[1], ATOM_LEVEL)
    if kind == "and":
        return "&".join(_wrap(operand, AND_LEVEL) for operand in node[1])
    if kind == "or":
        return "|".join(_wrap(operand, OR_LEVEL) for operand in node[1])
    if kind == "xor":
        # The right operand of a nested XOR is bracketed to keep the tree shape
        left, right = node[1]
        return _wrap(left, XOR_LEVEL) + "^" + _wrap(right, ATOM_LEVEL)
    raise ValueError(f"unknown node kind {kind!r}")
