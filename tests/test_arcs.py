# -----------------------------------------------------------------------------
# tests/test_arcs.py : cell functions and their timing arcs
# -----------------------------------------------------------------------------

import pytest

from rolv import arcs
from rolv.arcs import ArcError
from rolv.library import CELLS, Cell

AOI21 = Cell("AOI21_TEST", "logic", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2)|B1)"})
XOR2 = Cell("XOR2_TEST", "logic", ("A", "B"), ("X",), {"X": "A^B"})


# functions -------------------------------------------------------------------

@pytest.mark.parametrize("function, values, expected", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A", {"A": 1}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!A&B", {"A": 1, "B": 1}, 0),
])
def test_evaluate(function, values, expected):
    assert arcs.evaluate(function, values) == expected


@pytest.mark.parametrize("function", ["A +", "A && B", "A;B", "(A", "import os"])
def test_garbled_function_fails(function):
    with pytest.raises(ArcError):
        arcs.evaluate(function, {"A": 1, "B": 0, "import": 0, "os": 0})


def test_unknown_pin_fails():
    with pytest.raises(ArcError):
        arcs.evaluate("A&C", {"A": 1})


# arcs ------------------------------------------------------------------------

def test_inverter_and_buffer_have_one_arc_without_when():
    (inverter,) = arcs.sensitised(CELLS["INV_1"])
    (buffer,) = arcs.sensitised(CELLS["BUF_2"])
    assert (inverter.sense, inverter.when) == ("negative_unate", None)
    assert (buffer.sense, buffer.when) == ("positive_unate", None)


def test_cells_without_inputs_have_no_arc():
    for name in ("TIEHI", "TIELO", "TAP", "FILL_1"):
        assert arcs.sensitised(CELLS[name]) == []


def test_every_sensitising_side_state_is_its_own_when_arc():
    found = {(arc.related, arc.when) for arc in arcs.sensitised(AOI21)}
    assert found == {
        ("A1", None), ("A2", None),
        ("B1", "!A1&!A2"), ("B1", "!A1&A2"), ("B1", "A1&!A2"),
    }
    assert {arc.sense for arc in arcs.sensitised(AOI21)} == {"negative_unate"}


def test_xor_side_states_set_the_sense():
    senses = {(arc.related, arc.when): arc.sense for arc in arcs.sensitised(XOR2)}
    assert senses[("A", "!B")] == "positive_unate"
    assert senses[("A", "B")] == "negative_unate"


def test_output_edge_follows_the_sense():
    (inverter,) = arcs.sensitised(CELLS["INV_1"])
    assert inverter.output_rises(False) and not inverter.output_rises(True)
