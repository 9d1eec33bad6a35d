# ------------------------------------------------------------------------------
# test_functions.py    Liberty function parser and evaluator
# ------------------------------------------------------------------------------

import pytest

from spl.functions import FunctionError, evaluate, parse_function, to_verilog, when_text


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0),      # XOR binds first
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A B + C", {"A": 1, "B": 1, "C": 0}, 1),
    ("(A * !B) + (A' * B)", {"A": 0, "B": 1}, 1),
    ("1", {}, 1),
])
def test_functions_follow_liberty_precedence(text, values, expected):
    assert evaluate(parse_function(text), values) == expected


def test_verilog_form_keeps_liberty_precedence():
    assert to_verilog(parse_function("A & B ^ C")) == "(A & (B ^ C))"
    assert to_verilog(parse_function("!A")) == "~A"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A # B", ""])
def test_broken_function_fails(text):
    with pytest.raises(FunctionError):
        parse_function(text)


def test_when_text_of_a_state():
    assert when_text({"A": 1, "B": 0}) == "A & !B"
    assert when_text({}) == ""


def test_unknown_pin_fails():
    with pytest.raises(FunctionError, match="B"):
        evaluate(parse_function("A & B"), {"A": 1})
