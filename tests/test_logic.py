# ------------------------------------------------------------------------------
# test_logic.py : function parser tests
# ------------------------------------------------------------------------------

import itertools

import pytest

from cotune import logic
from cotune.logic import LogicError


def table(text, inputs):
    tree = logic.parse(text)
    return [logic.evaluate(tree, dict(zip(inputs, levels)))
            for levels in itertools.product((0, 1), repeat=len(inputs))]


# ------------------------------------------------------------------------------
# Truth tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, inputs, expected", [
    ("!A", "A", [1, 0]),
    ("A ^ B", "AB", [0, 1, 1, 0]),
    ("!(A ^ B)", "AB", [1, 0, 0, 1]),
    ("A & !B", "AB", [0, 0, 1, 0]),
    ("(A&!B) | (!A&B)", "AB", [0, 1, 1, 0]),
    ("(!A&!B) | (A&B)", "AB", [1, 0, 0, 1]),
    ("A ^ B ^ C", "ABC", [0, 1, 1, 0, 1, 0, 0, 1]),
    ("1", "", [1]),
    ("0", "", [0]),
])
def test_truth_tables(text, inputs, expected):
    assert table(text, inputs) == expected


# ! binds tighter than ^, ^ tighter than &, & tighter than |.
def test_precedence():
    assert table("!A & B", "AB") == [0, 1, 0, 0]
    assert table("A | B & C", "ABC") == [0, 0, 0, 1, 1, 1, 1, 1]
    assert table("A & B ^ C", "ABC") == [0, 0, 0, 0, 0, 1, 1, 0]


def test_cell_table_lines():
    found = logic.functions(["GT = A & !B", "EQ = !(A ^ B)"])
    assert list(found) == ["GT", "EQ"]
    assert logic.names(found["GT"]) == {"A", "B"}


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "A &", "(A", "A B", "A + B", "A)", None, "!"])
def test_garbled_functions_fail(text):
    with pytest.raises(LogicError):
        logic.parse(text)


@pytest.mark.parametrize("lines", [["Y !A"], ["Y = !A", "Y = A"], ["2Y = A"]])
def test_garbled_lines_fail(lines):
    with pytest.raises(LogicError):
        logic.functions(lines)


def test_missing_level_fails():
    with pytest.raises(LogicError, match="no level for B"):
        logic.evaluate(logic.parse("A ^ B"), {"A": 1})
