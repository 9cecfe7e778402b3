import pytest

from arden.timing.logic import LogicError, evaluate, parse, side_states, unateness, verilog


@pytest.mark.parametrize("function,values,expected", [
    ("!A", {"A": 0}, True),
    ("!(A&B)", {"A": 1, "B": 1}, False),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("!A^B", {"A": 0, "B": 1}, False),
    ("(A|B)&!C", {"A": 1, "B": 0, "C": 0}, True),
])
def test_precedence(function, values, expected):
    assert evaluate(parse(function), values) is expected


def test_nand_side_states():
    states = side_states("!(A&B)", "A", ["A", "B"])
    assert states == [({"B": 1}, "negative_unate")]


def test_xor_is_non_unate():
    states = side_states("A^B", "A", ["A", "B"])
    assert unateness([sense for _, sense in states]) == "non_unate"


def test_pin_that_never_moves_the_output_fails():
    with pytest.raises(LogicError):
        unateness([])


@pytest.mark.parametrize("function", ["A&", "(A", "A)", "A # B", "", "&A"])
def test_garbled_function_fails(function):
    with pytest.raises(LogicError):
        parse(function)


def test_unknown_pin_fails():
    with pytest.raises(LogicError, match="no value for B"):
        evaluate(parse("A&B"), {"A": 1})


def test_verilog_form():
    assert verilog(parse("!(A&B)")) == "~(A & B)"
