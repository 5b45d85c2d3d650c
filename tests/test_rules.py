# -----------------------------------------------------------------------------
# tests/test_rules.py : the periphery rules the kit's decks leave out
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from rolv import rules, tech
from rolv.library import CELLS


def layout_with(shapes):
    """A flat cell from (layer, x0, y0, x1, y1) in nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("T")
    for name, *box in shapes:
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(*box))
    return layout, top


def found(shapes, areas=False):
    return {rule for rule, *_ in rules.check(*layout_with(shapes), areas=areas)}


# each spacing just inside and just past its limit ----------------------------

POLY_LICON = [("poly", 0, 0, 330, 270), ("licon", 80, 50, 250, 220)]


@pytest.mark.parametrize("gap, flagged", [(110, False), (105, True), (-5, True)])
def test_licon_9(gap, flagged):
    shapes = POLY_LICON + [("psdm", 0, 220 + gap, 1000, 1000)]
    assert ("licon.9" in found(shapes)) is flagged


@pytest.mark.parametrize("gap, flagged", [(90, False), (85, True)])
def test_npc_4(gap, flagged):
    gate = [("diff", 0, 0, 600, 420), ("poly", 200, -130, 350, 550)]
    shapes = gate + [("npc", 0, 420 + gap, 600, 420 + gap + 270)]
    assert ("npc.4" in found(shapes)) is flagged


@pytest.mark.parametrize("gap, flagged", [(130, False), (125, True)])
def test_implant_spacing_to_other_type(gap, flagged):
    shapes = [("diff", 0, 1000, 600, 1420), ("psdm", -125, 875, 725, 1545),
              ("nsdm", -125, 0, 725, 1000 - gap)]
    assert ("nsd.7" in found(shapes)) is flagged
    mirrored = [("diff", 0, 1000, 600, 1420), ("nsdm", -125, 875, 725, 1545),
                ("psdm", -125, 0, 725, 1000 - gap)]
    assert ("psd.7" in found(mirrored)) is flagged


@pytest.mark.parametrize("layer, rule, height, flagged", [
    ("nsdm", "nsd.10a", 698, False), ("nsdm", "nsd.10a", 695, True),
    ("psdm", "psd.10b", 672, False), ("psdm", "psd.10b", 670, True),
])
def test_implant_area(layer, rule, height, flagged):
    # 0.38 um wide: 0.698 um gives 0.2652 um2, 0.672 um gives 0.2554 um2
    assert (rule in found([(layer, 0, 0, 380, height)], areas=True)) is flagged


def test_lone_cells_skip_the_area_rules():
    assert found([("nsdm", 0, 0, 380, 380)], areas=False) == set()


# the drawn cells -------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_cell_is_clean(cells, name):
    assert rules.check(*cells[name], areas=False) == []


def test_rows_of_drawn_cells_are_clean(gds_dir):
    names = [name for name in CELLS if name != "TAP"]
    layout, top = rules.rows(gds_dir, names)
    assert rules.check(layout, top) == []
    assert top.bbox().height() == 2 * round(tech.ROW_H / tech.DBU) + round(2 * tech.RAIL_W / 2 / tech.DBU)


# inputs ----------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such layout"):
        rules.read(tmp_path / "INV_1.gds", "INV_1")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "INV_1.gds"
    path.write_bytes(b"this is not a layout")
    with pytest.raises(ValueError, match="unreadable layout"):
        rules.read(path, "INV_1")


def test_layout_without_the_cell_fails(gds_dir):
    with pytest.raises(ValueError, match="no cell BUF_2"):
        rules.read(gds_dir / "INV_1.gds", "BUF_2")


def test_command_fails_on_a_missing_cell(gds_dir, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["rules", str(gds_dir), "INV_1", "NOCELL"])
    assert rules.main() == 2
    assert "no such layout" in capsys.readouterr().err


def test_command_names_only_the_failing_rules(gds_dir, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["rules", str(gds_dir), "INV_1"])
    monkeypatch.setattr(rules, "check",
                        lambda layout, cell, areas=True: [("npc.4", "spacing", 1, "(0, 0)")])
    assert rules.main() == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rules: 2 layouts, FAIL in npc.4"


def test_command_lists_every_rule_when_clean(gds_dir, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["rules", str(gds_dir), "INV_1"])
    assert rules.main() == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("rules: 2 layouts, clean in ") and "npc.4" in last
