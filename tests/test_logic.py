# -----------------------------------------------------------------------------
# test_logic.py
# Liberty expressions, side states and when strings
# -----------------------------------------------------------------------------
import itertools
import re

import pytest

from wearout.logic import LogicError, SideState, parse, side_states, when, when_allows

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"

# -- Cells of the shipped tt_025C_1v80 Liberty ---------------------------------

# Output functions and input orders as written in the kit Liberty.
CELLS = {
    "inv_1":    (("A",),              {"Y": "(!A)"}),
    "a21oi_1":  (("A1", "A2", "B1"),  {"Y": "(!A1&!B1) | (!A2&!B1)"}),
    "mux2i_1":  (("A0", "A1", "S"),   {"Y": "(!A0&!S) | (!A1&S)"}),
    "xnor2_1":  (("A", "B"),          {"Y": "(!A&!B) | (A&B)"}),
    "fa_1":     (("A", "B", "CIN"),   {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
                                       "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}),
    "nand3b_4": (("A_N", "B", "C"),   {"Y": "(A_N) | (!B) | (!C)"}),
    "clkinv_8": (("A",),              {"Y": "(!A)"}),
    "nand2_1":  (("A", "B"),          {"Y": "(!A) | (!B)"}),
    "nor2_1":   (("A", "B"),          {"Y": "(!A&!B)"}),
    "buf_1":    (("A",),              {"X": "(A)"}),
}

REQUEST_CELLS = ("inv_1", "a21oi_1", "mux2i_1", "xnor2_1", "fa_1", "nand3b_4", "clkinv_8")

# Shipped timing groups and the side levels worked out from each function by
# hand. A non-unate arc is shipped as two groups of opposite sense.
GROUPS = [
    ("inv_1",    "Y",    "A",   NEGATIVE, [()]),
    ("a21oi_1",  "Y",    "A1",  NEGATIVE, [(("A2", 1), ("B1", 0))]),
    ("a21oi_1",  "Y",    "A2",  NEGATIVE, [(("A1", 1), ("B1", 0))]),
    ("a21oi_1",  "Y",    "B1",  NEGATIVE, [(("A1", 0), ("A2", 0)),
                                           (("A1", 0), ("A2", 1)),
                                           (("A1", 1), ("A2", 0))]),
    ("mux2i_1",  "Y",    "A0",  NEGATIVE, [(("A1", 0), ("S", 0)),
                                           (("A1", 1), ("S", 0))]),
    ("mux2i_1",  "Y",    "A1",  NEGATIVE, [(("A0", 0), ("S", 1)),
                                           (("A0", 1), ("S", 1))]),
    ("mux2i_1",  "Y",    "S",   NEGATIVE, [(("A0", 0), ("A1", 1))]),
    ("mux2i_1",  "Y",    "S",   POSITIVE, [(("A0", 1), ("A1", 0))]),
    ("xnor2_1",  "Y",    "A",   NEGATIVE, [(("B", 0),)]),
    ("xnor2_1",  "Y",    "A",   POSITIVE, [(("B", 1),)]),
    ("xnor2_1",  "Y",    "B",   NEGATIVE, [(("A", 0),)]),
    ("xnor2_1",  "Y",    "B",   POSITIVE, [(("A", 1),)]),
    ("fa_1",     "COUT", "A",   POSITIVE, [(("B", 0), ("CIN", 1)),
                                           (("B", 1), ("CIN", 0))]),
    ("fa_1",     "COUT", "B",   POSITIVE, [(("A", 0), ("CIN", 1)),
                                           (("A", 1), ("CIN", 0))]),
    ("fa_1",     "COUT", "CIN", POSITIVE, [(("A", 0), ("B", 1)),
                                           (("A", 1), ("B", 0))]),
    ("fa_1",     "SUM",  "A",   POSITIVE, [(("B", 0), ("CIN", 0)),
                                           (("B", 1), ("CIN", 1))]),
    ("fa_1",     "SUM",  "A",   NEGATIVE, [(("B", 0), ("CIN", 1)),
                                           (("B", 1), ("CIN", 0))]),
    ("fa_1",     "SUM",  "B",   POSITIVE, [(("A", 0), ("CIN", 0)),
                                           (("A", 1), ("CIN", 1))]),
    ("fa_1",     "SUM",  "B",   NEGATIVE, [(("A", 0), ("CIN", 1)),
                                           (("A", 1), ("CIN", 0))]),
    ("fa_1",     "SUM",  "CIN", POSITIVE, [(("A", 0), ("B", 0)),
                                           (("A", 1), ("B", 1))]),
    ("fa_1",     "SUM",  "CIN", NEGATIVE, [(("A", 0), ("B", 1)),
                                           (("A", 1), ("B", 0))]),
    ("nand3b_4", "Y",    "A_N", POSITIVE, [(("B", 1), ("C", 1))]),
    ("nand3b_4", "Y",    "B",   NEGATIVE, [(("A_N", 0), ("C", 1))]),
    ("nand3b_4", "Y",    "C",   NEGATIVE, [(("A_N", 0), ("B", 1))]),
    ("clkinv_8", "Y",    "A",   NEGATIVE, [()]),
    ("nand2_1",  "Y",    "A",   NEGATIVE, [(("B", 1),)]),
    ("nand2_1",  "Y",    "B",   NEGATIVE, [(("A", 1),)]),
    ("nor2_1",   "Y",    "A",   NEGATIVE, [(("B", 0),)]),
    ("nor2_1",   "Y",    "B",   NEGATIVE, [(("A", 0),)]),
    ("buf_1",    "X",    "A",   POSITIVE, [()]),
]

# Side states per request cell, counted by hand from the groups above.
REQUEST_STATES = {
    "inv_1":    1,
    "a21oi_1":  5,
    "mux2i_1":  6,
    "xnor2_1":  4,
    "fa_1":     18,
    "nand3b_4": 3,
    "clkinv_8": 1,
}


def arc_states(cell, output, related_pin, sense):
    inputs, functions = CELLS[cell]
    return side_states(functions[output], related_pin, sense, inputs)


def table(text, names):
    """Truth table as a string of 0 and 1, first name the most significant bit."""
    expression = parse(text)
    rows = itertools.product((False, True), repeat=len(names))
    return "".join(str(int(expression.evaluate(dict(zip(names, row))))) for row in rows)


# -- Parser --------------------------------------------------------------------

# Columns count A B C (or A B) from all 0 to all 1.
TABLES = [
    ("A+B C",      "ABC", "00011111"),
    ("A|(B&C)",    "ABC", "00011111"),
    ("A&B|C",      "ABC", "01010111"),
    ("A^B&C",      "ABC", "00010100"),
    ("A^B C",      "ABC", "00010100"),
    ("A B^C",      "ABC", "00000110"),
    ("A^(B&C)",    "ABC", "00011110"),
    ("A+B*C'",     "ABC", "00101111"),
    ("!A^B",       "AB",  "1001"),
    ("!A&B",       "AB",  "0100"),
    ("!(A&B)",     "AB",  "1110"),
    ("A'B",        "AB",  "0100"),
    ("(A+B)'",     "AB",  "1000"),
    ("A''",        "A",   "01"),
    ("!!A",        "A",   "01"),
    ("A ^ B ^ C",  "ABC", "01101001"),
    ("A&1",        "A",   "01"),
    ("A|0",        "A",   "01"),
    ("A&0",        "A",   "00"),
    ("A+1",        "A",   "11"),
]


@pytest.mark.parametrize("text, names, expected", TABLES)
def test_truth_table(text, names, expected):
    assert table(text, names) == expected


def test_shipped_functions_match_hand_tables():
    assert table("(!A1&!B1) | (!A2&!B1)", ("A1", "A2", "B1")) == "10101000"
    assert table("(!A0&!S) | (!A1&S)", ("A0", "A1", "S")) == "11100100"
    assert table("(A_N) | (!B) | (!C)", ("A_N", "B", "C")) == "11101111"
    assert table(CELLS["fa_1"][1]["SUM"], ("A", "B", "CIN")) == "01101001"
    assert table(CELLS["fa_1"][1]["COUT"], ("A", "B", "CIN")) == "00010111"


def test_variables_sorted_once():
    assert parse("(!A2&!B1) | (!A1&!B1)").variables() == ("A1", "A2", "B1")
    assert parse("(A_N) | (!B) | (!C)").variables() == ("A_N", "B", "C")
    assert parse("1 & 0").variables() == ()


def test_missing_variable_raises():
    with pytest.raises(LogicError, match="B"):
        parse("A&B").evaluate({"A": False})


@pytest.mark.parametrize("text", ["(A&B", "A&", "A#B", "", "   ", "A&B)", "A)B", "()", "&A", "A|+B", "A!", "A^", "2"])
def test_garbled_raises(text):
    with pytest.raises(LogicError, match=re.escape(f"Liberty expression {text!r}")):
        parse(text)


# -- Side states ---------------------------------------------------------------


@pytest.mark.parametrize("cell, output, related_pin, sense, expected", GROUPS,
                         ids=[f"{cell}-{output}-{pin}-{sense[:3]}" for cell, output, pin, sense, _ in GROUPS])
def test_group_states(cell, output, related_pin, sense, expected):
    assert arc_states(cell, output, related_pin, sense) == [SideState(levels, sense) for levels in expected]


def test_request_cells_total():
    groups = [group for group in GROUPS if group[0] in REQUEST_CELLS]
    counts = {cell: sum(len(arc_states(*group[:4])) for group in groups if group[0] == cell)
              for cell in REQUEST_CELLS}
    assert len(groups) == 25
    assert counts == REQUEST_STATES
    assert sum(counts.values()) == 38


def test_a21oi_hand_states():
    assert arc_states("a21oi_1", "Y", "A1", NEGATIVE) == [SideState((("A2", 1), ("B1", 0)), NEGATIVE)]
    states = arc_states("a21oi_1", "Y", "B1", NEGATIVE)
    assert [tuple(level for _, level in state.levels) for state in states] == [(0, 0), (0, 1), (1, 0)]


def test_non_unate_keeps_both_senses():
    assert arc_states("xnor2_1", "Y", "A", "non_unate") == [
        SideState((("B", 0),), NEGATIVE),
        SideState((("B", 1),), POSITIVE),
    ]
    assert arc_states("fa_1", "SUM", "CIN", "non_unate") == [
        SideState((("A", 0), ("B", 0)), POSITIVE),
        SideState((("A", 0), ("B", 1)), NEGATIVE),
        SideState((("A", 1), ("B", 0)), NEGATIVE),
        SideState((("A", 1), ("B", 1)), POSITIVE),
    ]


def test_unused_input_doubles_states():
    assert side_states("!A", "A", NEGATIVE, ("A", "B")) == [
        SideState((("B", 0),), NEGATIVE),
        SideState((("B", 1),), NEGATIVE),
    ]


@pytest.mark.parametrize("function, related_pin, sense, inputs, message", [
    ("(A&B",       "A", NEGATIVE,      ("A", "B"), "unbalanced"),
    ("A&",         "A", NEGATIVE,      ("A", "B"), "operand missing"),
    ("A#B",        "A", NEGATIVE,      ("A", "B"), "unknown character"),
    ("",           "A", NEGATIVE,      ("A",),     "empty"),
    ("!A&!B",      "A", NEGATIVE,      ("A",),     "names B, not an input"),
    ("!A",         "B", NEGATIVE,      ("A",),     "related pin B"),
    ("!A",         "A", "non_unated",  ("A",),     "timing sense"),
    ("!A",         "A", "rising_edge", ("A",),     "timing sense"),
    ("A&!A|B",     "A", "non_unate",   ("A", "B"), "no side state"),
    ("(!A)",       "A", POSITIVE,      ("A",),     "no side state"),
    ("!A&!B",      "A", NEGATIVE,      ("A", "A"), "twice"),
])
def test_side_states_refused(function, related_pin, sense, inputs, message):
    with pytest.raises(LogicError, match=message):
        side_states(function, related_pin, sense, inputs)


# -- When strings --------------------------------------------------------------


def test_when_strings():
    states = arc_states("a21oi_1", "Y", "B1", NEGATIVE)
    assert [when(state) for state in states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert when(arc_states("nand3b_4", "Y", "A_N", POSITIVE)[0]) == "B&C"


def test_when_round_trip():
    for cell, output, related_pin, sense, _ in GROUPS:
        for state in arc_states(cell, output, related_pin, sense):
            if state.levels:
                assert when_allows(when(state), state)


def test_when_without_side_inputs_raises():
    with pytest.raises(LogicError, match="no side inputs"):
        when(arc_states("inv_1", "Y", "A", NEGATIVE)[0])


def test_when_allows():
    state = SideState((("A1", 0), ("A2", 1)), NEGATIVE)
    assert when_allows("!A1&A2", state)
    assert when_allows("A2", state)
    assert when_allows("A1 + A2", state)
    assert not when_allows("A1&A2", state)
    assert not when_allows("A1'&A2'", state)
    with pytest.raises(LogicError, match="B1"):
        when_allows("!A1&B1", state)
