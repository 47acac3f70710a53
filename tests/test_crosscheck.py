# ----------------------------------------------------------------------------
# test_crosscheck.py : tests of the sympy truth-table crosscheck
# ----------------------------------------------------------------------------

import pytest
import sympy

from toniq.crosscheck import CrosscheckError, check, expression, table


def rule_table(inputs, rule):
    mask = 0
    for row in range(1 << len(inputs)):
        levels = [(row >> position) & 1 for position in range(len(inputs))]
        mask |= (rule(*levels) & 1) << row
    return mask


# ----------------------------------------------------------------------------
# Operators and precedence
# ----------------------------------------------------------------------------

CASES = [
    ("A^B&C",          "ABC", lambda a, b, c: (a ^ b) & c),
    ("A|B&C",          "ABC", lambda a, b, c: a | (b & c)),
    ("A B+C",          "ABC", lambda a, b, c: (a & b) | c),
    ("(A+B)C",         "ABC", lambda a, b, c: (a | b) & c),
    ("A !B",           "AB",  lambda a, b: a & (1 - b)),
    ("A'B",            "AB",  lambda a, b: (1 - a) & b),
    ("(A&B)'",         "AB",  lambda a, b: 1 - (a & b)),
    ("!A'",            "A",   lambda a: a),
    ("A''",            "A",   lambda a: a),
    ("A&1'b1",         "A",   lambda a: a),
    ("A|1'B0",         "A",   lambda a: a),
    ("B^1",            "AB",  lambda a, b: 1 - b),
    ('"A\t|\t!B"',     "AB",  lambda a, b: a | (1 - b)),
    (' " A ^ B " ',    "AB",  lambda a, b: a ^ b),
]


@pytest.mark.parametrize("text, inputs, rule", CASES)
def test_operator_table(text, inputs, rule):
    assert table(text, list(inputs)) == rule_table(inputs, rule)


def test_juxtaposition_is_and():
    assert expression("A B") == expression("A&B") == expression("A*B")
    assert {table(text, "AB") for text in ("A B", "A&B", "A*B")} == {0b1000}


def test_internal_node_names():
    # Names such as E, I and S are plain symbols here, not sympy constants
    assert expression("IQN & E | S") == sympy.Or(
        sympy.And(sympy.Symbol("IQN"), sympy.Symbol("E")), sympy.Symbol("S"))


# ----------------------------------------------------------------------------
# Garbled strings and names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A$B", "", "&A", "2&A", "A^"])
def test_garbled(text):
    with pytest.raises(CrosscheckError) as caught:
        expression(text)
    assert repr(text) in str(caught.value)


def test_unknown_name():
    # Sympy folds Q^Q to false, so the second string only fails when names
    # are taken from the text rather than from the reduced expression.
    for text in ("A&Q", "A|Q^Q"):
        with pytest.raises(CrosscheckError, match="'Q'"):
            table(text, ["A", "B"])


def test_repeated_input():
    with pytest.raises(CrosscheckError, match="repeated"):
        table("A", ["A", "A"])


# ----------------------------------------------------------------------------
# Mask comparison
# ----------------------------------------------------------------------------

NAND3 = rule_table("ABC", lambda a, b, c: 1 - (a & b & c))


def test_check_accepts_right_mask():
    check("!(A&B&C)", "ABC", NAND3, "nand3_1/Y")


@pytest.mark.parametrize("row, vector, given, wanted", [
    (7, "A=1 B=1 C=1", 1, 0),
    (2, "A=0 B=1 C=0", 0, 1),
])
def test_check_flipped_row(row, vector, given, wanted):
    with pytest.raises(CrosscheckError) as caught:
        check("!(A&B&C)", "ABC", NAND3 ^ (1 << row), "nand3_1/Y")
    message = str(caught.value)
    assert "nand3_1/Y" in message
    assert vector in message
    assert f"table has {given}, sympy has {wanted}" in message


def test_check_bit_above_table():
    with pytest.raises(CrosscheckError, match="nand3_1/Y"):
        check("!(A&B&C)", "ABC", NAND3 | (1 << 8), "nand3_1/Y")
