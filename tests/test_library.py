# -----------------------------------------------------------------------------
# tests/test_library.py : the sign-off cell list against the plan's cells
# -----------------------------------------------------------------------------

import tomllib

from rolv import layout
from rolv.library import CELLS, PLANNED
from rolv.sizing import ROOT


def signoff_cells():
    with open(ROOT / "signoff" / "rolv.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def test_signoff_lists_every_planned_cell():
    assert signoff_cells() == list(PLANNED)


def test_planned_cells_are_unique():
    assert len(set(PLANNED)) == len(PLANNED)


def test_drawn_cells_are_planned():
    assert set(layout.CELLS) <= set(PLANNED)
    assert set(CELLS) <= set(PLANNED)
