# ----------------------------------------------------------------------------
# test_function.py : tests of Liberty function parsing
# ----------------------------------------------------------------------------

from itertools import product

import pytest

from toniq.function import FunctionError, evaluate, names, parse, to_liberty, truth_table


def expected_table(inputs, rule):
    mask = 0
    for row in range(1 << len(inputs)):
        levels = [(row >> position) & 1 for position in range(len(inputs))]
        mask |= (rule(*levels) & 1) << row
    return mask


# ----------------------------------------------------------------------------
# Operators and precedence
# ----------------------------------------------------------------------------

CASES = [
    ("!A",     "A",   lambda a: 1 - a),
    ("A'",     "A",   lambda a: 1 - a),
    ("A^B",    "AB",  lambda a, b: a ^ b),
    ("A&B",    "AB",  lambda a, b: a & b),
    ("A*B",    "AB",  lambda a, b: a & b),
    ("A B",    "AB",  lambda a, b: a & b),
    ("A|B",    "AB",  lambda a, b: a | b),
    ("A+B",    "AB",  lambda a, b: a | b),
    ("!A&B",   "AB",  lambda a, b: (1 - a) & b),
    ("!(A&B)", "AB",  lambda a, b: 1 - (a & b)),
    ("A|B&C",  "ABC", lambda a, b, c: a | (b & c)),
    ("A^B&C",  "ABC", lambda a, b, c: (a ^ b) & c),
    ("A B+C",  "ABC", lambda a, b, c: (a & b) | c),
    ("(A+B)C", "ABC", lambda a, b, c: (a | b) & c),
    ("A !B",   "AB",  lambda a, b: a & (1 - b)),
    ("A'B",    "AB",  lambda a, b: (1 - a) & b),
    ("A&1",    "A",   lambda a: a),
    ("A|0",    "A",   lambda a: a),
    ("A^1'b1", "A",   lambda a: 1 - a),
]


@pytest.mark.parametrize("text, inputs, rule", CASES)
def test_operator_table(text, inputs, rule):
    assert truth_table(parse(text), list(inputs)) == expected_table(inputs, rule)


def test_juxtaposition_is_and():
    tables = {truth_table(parse(text), ["A", "B"]) for text in ("A&B", "A B", "A*B")}
    assert tables == {0b1000}


def test_quotes_and_whitespace():
    node = parse(' "!( A1 &\tA2 )" ')
    assert names(node) == ["A1", "A2"]
    assert truth_table(node, ["A1", "A2"]) == 0b0111


def test_evaluate_needs_every_pin():
    node = parse("A&B")
    assert evaluate(node, {"A": 1, "B": 1}) == 1
    with pytest.raises(KeyError):
        evaluate(node, {"A": 1})


def test_table_needs_every_pin():
    with pytest.raises(FunctionError):
        truth_table(parse("A&B"), ["A"])


# ----------------------------------------------------------------------------
# Garbled strings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, column", [
    ("A&",   2),
    ("(A|B", 0),
    ("A|B)", 3),
    ("A$B",  1),
    ("",     0),
    ("&A",   0),
    ("A^",   2),
    ("2&A",  0),
])
def test_garbled_column(text, column):
    with pytest.raises(FunctionError) as caught:
        parse(text)
    assert caught.value.column == column


def test_unknown_pin():
    with pytest.raises(FunctionError) as caught:
        parse("A&Q", pins=["A", "B"])
    assert caught.value.column == 2
    assert parse("A&B", pins=["A", "B"]) == ("and", (("var", "A"), ("var", "B")))


def test_error_names_cell_and_attribute():
    with pytest.raises(FunctionError) as caught:
        parse("!(A&)", cell="sky130_fd_sc_hd__nand2_1")
    assert str(caught.value) == ("cell sky130_fd_sc_hd__nand2_1, attribute function, "
                                 "column 4: unexpected ')' in '!(A&)'")


# ----------------------------------------------------------------------------
# Printer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "!(A&B)",
    "(A1&A2)|B1",
    "(A^B)&C",
    "A^(B&C)",
    "A^(B^C)",
    "!(A|B)&!C",
    "(A0&!S)|(A1&S)",
    "!(!A^B')",
])
def test_round_trip(text):
    node = parse(text)
    inputs = names(node)
    printed = to_liberty(node)
    assert truth_table(parse(printed), inputs) == truth_table(node, inputs)


def test_minimal_parentheses():
    assert to_liberty(parse("(A1&A2)|B1")) == "A1&A2|B1"
    assert to_liberty(parse("(A|B)&C")) == "(A|B)&C"
    assert to_liberty(parse("!(A&B)")) == "!(A&B)"


def test_every_row_matches_evaluate():
    node = parse("(A0&!S)|(A1&S)")
    inputs = ["A0", "A1", "S"]
    table = truth_table(node, inputs)
    for levels in product((0, 1), repeat=3):
        row = sum(level << position for position, level in enumerate(levels))
        assert (table >> row) & 1 == evaluate(node, dict(zip(inputs, levels)))
