# -----------------------------------------------------------------------------
# tests/test_output_capacitance.py : the deck of the output-capacitance check
# -----------------------------------------------------------------------------

from rolv import spice
from rolv.study import output_capacitance


def test_deck_takes_models_and_supply_from_the_corner():
    corner = spice.corner("tt_025C_0v50")
    text = output_capacitance.deck(corner)
    lines = text.splitlines()
    assert lines[0].startswith("* output_capacitance.sp")
    assert lines[1].startswith(".lib ") and lines[1].endswith(" tt")
    assert "vdd    vdd    0 0.5" in lines
    assert ".control" not in text and "{vdd}" not in text
    assert [line for line in lines if line.strip() == ".end"] == [".end"]
