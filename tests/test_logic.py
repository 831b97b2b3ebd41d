import pytest

from snapccs.logic import Expression, FunctionError, arc_states, condition, sensitizing_states, state_label
from snapccs.model import Arc, Cell, Pin

MUX = "(A0&!S) | (A1&S)"
A21OI = "(!A1&!B1) | (!A2&!B1)"


@pytest.mark.parametrize("function, related, sense, states", [
    (MUX, "A0", "positive_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
    (MUX, "A1", "positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
    (MUX, "S", "positive_unate", [{"A0": 0, "A1": 1}]),
    (MUX, "S", "negative_unate", [{"A0": 1, "A1": 0}]),
    (A21OI, "A1", "negative_unate", [{"A2": 1, "B1": 0}]),
    (A21OI, "A2", "negative_unate", [{"A1": 1, "B1": 0}]),
    (A21OI, "B1", "negative_unate", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
])
def test_sensitizing_states_of_the_two_cells_with_side_inputs(function, related, sense, states):
    inputs = ["A0", "A1", "S"] if function == MUX else ["A1", "A2", "B1"]
    assert sensitizing_states(function, inputs, related, sense) == states


def test_one_input_cells_have_one_empty_state_and_the_wrong_sense_none():
    assert sensitizing_states("(A)", ["A"], "A", "positive_unate") == [{}]
    assert sensitizing_states("!A", ["A"], "A", "negative_unate") == [{}]
    assert sensitizing_states("(A)", ["A"], "A", "negative_unate") == []


def test_when_narrows_the_states():
    assert sensitizing_states(A21OI, ["A1", "A2", "B1"], "B1", "negative_unate", when="!A1") == \
        [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}]


def test_when_naming_the_related_pin_must_hold_on_both_of_its_levels():
    assert sensitizing_states(MUX, ["A0", "A1", "S"], "A0", "positive_unate", when="A0 | A1") == [{"A1": 1, "S": 0}]


@pytest.mark.parametrize("text, values, expected", [
    ("A B + C", {"A": 1, "B": 1, "C": 0}, True),
    ("A B + C", {"A": 1, "B": 0, "C": 0}, False),
    ("A' * B", {"A": 0, "B": 1}, True),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("!(A | B)", {"A": 0, "B": 0}, True),
    ("A & 1", {"A": 1}, True),
])
def test_expression_operators(text, values, expected):
    assert Expression(text)(values) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A | )"])
def test_garbled_expression_fails(text):
    with pytest.raises(FunctionError):
        Expression(text)


def test_unknown_pin_and_unbuilt_sense_fail():
    with pytest.raises(FunctionError, match="C not among the inputs"):
        sensitizing_states("A & C", ["A", "B"], "A", "positive_unate")
    with pytest.raises(FunctionError, match="non_unate"):
        sensitizing_states("A ^ B", ["A", "B"], "A", "non_unate")
    with pytest.raises(FunctionError, match="not an input"):
        sensitizing_states("A", ["A"], "B", "positive_unate")


def test_state_label():
    assert state_label({"A1": 1, "A2": 0}) == "A1=1 A2=0"
    assert state_label({}) == "none"


def test_condition_in_the_kit_style():
    assert condition({"A1": 0, "S": 0}) == "!A1&!S"
    assert condition({"A0": 1, "S": 1}) == "A0&S"
    with pytest.raises(FunctionError, match="no side state"):
        condition({})


def test_each_condition_holds_in_its_own_state_only():
    states = sensitizing_states("(!((A1&A2)|B1))", ["A1", "A2", "B1"], "B1", "negative_unate")
    assert [condition(state) for state in states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    for state in states:
        assert [Expression(condition(other))(state) for other in states] == [other == state for other in states]


def made_cell(function, inputs=("A1", "A2", "B1"), output="Y"):
    pins = [Pin(name, "input") for name in inputs] + [Pin(output, "output", function)]
    return Cell(name="made_1", area=1.0, footprint=None, pg_pins=[], pins=pins, arcs=[])


def made_arc(related, sense, pin="Y", when=None):
    return Arc(related, pin, sense, "combinational", [0.01], [0.001], when)


def test_arc_states_of_a21oi_b1_in_binary_order():
    assert arc_states(made_cell(A21OI), made_arc("B1", "negative_unate")) == \
        [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


def test_arc_states_take_the_when_and_the_kit_order_of_the_inputs():
    cell = made_cell(A21OI, inputs=("B1", "A2", "A1"))
    assert arc_states(cell, made_arc("B1", "negative_unate", when="!A1")) == \
        [{"A2": 0, "A1": 0}, {"A2": 1, "A1": 0}]


def test_arc_states_refuse_an_arc_no_state_sensitizes():
    with pytest.raises(FunctionError, match=r"made_1/B1->Y/positive_unate: no side state sensitizes the arc"):
        arc_states(made_cell(A21OI), made_arc("B1", "positive_unate"))


def test_arc_states_refuse_an_output_without_function():
    with pytest.raises(FunctionError, match=r"made_1/B1->Y/negative_unate: output pin Y has no function"):
        arc_states(made_cell(None), made_arc("B1", "negative_unate"))


def test_arc_states_name_the_arc_on_a_garbled_function():
    with pytest.raises(FunctionError, match=r"made_1/B1->Y/negative_unate: .*C not among the inputs"):
        arc_states(made_cell("B1 & C"), made_arc("B1", "negative_unate"))
