# -----------------------------------------------------------------------------
# tests/test_spacing.py : DICE node spacing measured from the layout
# -----------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from rolv import spacing, tech
from rolv.layout import build
from rolv.library import CELLS, Cell
from rolv.sizing import ROOT
from rolv.spacing import SpacingError

CASES = pathlib.Path(__file__).parent / "cases"
DICE = ["DLX_DICE_1", "DLXN_DICE_1"]


# the drawn cells -------------------------------------------------------------

@pytest.mark.parametrize("name", DICE)
def test_dice_cell_keeps_its_pairs_apart(name):
    layout, top = build(name)
    result = spacing.measure(layout, top, CELLS[name])
    assert set(result) == {(a, b, kind) for a, b in spacing.PAIRS for kind in ("n", "p")}
    for (first, second, _), (distance, near, far) in result.items():
        assert distance >= spacing.LIMIT
        assert near.startswith(first) and far.startswith(second)


def test_template_document_gives_the_drawn_distances():
    text = (ROOT / "doc" / "template.md").read_text()
    section = text[text.index("### 10.1"):text.index("### 10.2")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")]
            for line in section.splitlines() if line.startswith("| DL")]
    assert {row[0] for row in rows} == set(DICE)
    for name in DICE:
        result = spacing.measure(*build(name), CELLS[name])
        for row in (row for row in rows if row[0] == name):
            first, second = row[1].split(", ")
            for kind, value in zip(("n", "p"), row[2:4]):
                assert f"{result[first, second, kind][0]:.2f}" == value, (name, row)


@pytest.mark.parametrize("name", DICE)
def test_dice_cell_orders_its_nodes_and_keepers(name):
    spacing.arrangement(*build(name), CELLS[name])


def test_keeper_midpoints_come_from_the_record():
    assert spacing.keeper_midpoints(CELLS["DLX_DICE_1"].netlist, "X3") == {"X3KN", "X3KP"}


def test_collection_set_is_the_node_and_its_midpoints():
    nets = spacing.collection_nets(CELLS["DLX_DICE_1"].netlist, "X1")
    assert nets == {"X1", "X1WP", "X1WN", "X1KP", "X1KN"}


def test_command_prints_each_pair(tmp_path, capsys):
    layout, _ = build("DLX_DICE_1")
    layout.write(str(tmp_path / "DLX_DICE_1.gds"))
    assert spacing.main([str(tmp_path), "DLX_DICE_1"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if "DLX_DICE_1" in line]
    assert len(rows) == 4


# planted layouts -------------------------------------------------------------

def planted(tmp_path, patch):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("rolv", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=copy, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    out = tmp_path / "gds"
    subprocess.run([sys.executable, "-m", "rolv.layout", str(out), "DLX_DICE_1"], cwd=copy,
                   env=env, check=True)
    return out / "DLX_DICE_1.gds"


def test_x3_beside_x1_is_refused(tmp_path):
    gds = planted(tmp_path, "spacing_x3_beside_x1.patch")
    with pytest.raises(SpacingError, match=r"sets of X1 and X3 are 0\.830 um apart"):
        spacing.measure_gds(gds, "DLX_DICE_1")
    with pytest.raises(SpacingError, match="order X1, X3, X2, X4"):
        spacing.arrangement(*spacing.read_gds(gds, "DLX_DICE_1"))


def test_x1_midpoint_near_x3_is_refused(tmp_path):
    gds = planted(tmp_path, "spacing_x1_midpoint_near_x3.patch")
    with pytest.raises(SpacingError, match=r"X1 and X3 are 1\.350 um apart \(X1WN to X3WN\)"):
        spacing.measure_gds(gds, "DLX_DICE_1")


# made-up layouts -------------------------------------------------------------

NODES = ("X1", "X2", "X3", "X4")


def made_up(boxes, labels=True):
    """A cell of labelled n and p regions: boxes maps a net to (type, x0, x1) in um,
    each 0.42 tall in its own band, nsdm below y = 2 and psdm above."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("MADE_UP")

    def layer(name):
        return layout.layer(*tech.LAYERS[name])

    def um(value):
        return round(value / tech.DBU)

    cell.shapes(layer("nsdm")).insert(db.Box(um(-5), 0, um(50), um(2)))
    cell.shapes(layer("psdm")).insert(db.Box(um(-5), um(2), um(50), um(4)))
    for net, pieces in boxes.items():
        for kind, x0, x1 in pieces:
            y = 0.5 if kind == "n" else 3.0
            cell.shapes(layer("diff")).insert(db.Box(um(x0), um(y), um(x1), um(y + 0.42)))
            if labels:
                text = db.Text(net, db.Trans(um((x0 + x1) / 2), um(y + 0.21)))
                cell.shapes(layer("diff")).insert(text)
    return layout, cell


def record(netlist=()):
    return Cell("MADE_UP", "latch", netlist=netlist)


def nodes_apart(gap_13, gap_24=3.0):
    """X1 and X3 gap_13 apart, X2 and X4 gap_24 apart, in both types."""
    return {
        "X1": [("n", 0, 1), ("p", 0, 1)],
        "X3": [("n", 1 + gap_13, 2 + gap_13), ("p", 1 + gap_13, 2 + gap_13)],
        "X2": [("n", 20, 21), ("p", 20, 21)],
        "X4": [("n", 21 + gap_24, 22 + gap_24), ("p", 21 + gap_24, 22 + gap_24)],
    }


def test_distance_at_the_limit_passes():
    result = spacing.measure(*made_up(nodes_apart(1.5)), record())
    assert result["X1", "X3", "n"][0] == pytest.approx(1.5)
    assert result["X2", "X4", "p"][0] == pytest.approx(3.0)


def test_distance_just_under_the_limit_fails():
    with pytest.raises(SpacingError, match="X1 and X3 are 1.495 um apart"):
        spacing.measure(*made_up(nodes_apart(1.495)), record())


def test_second_pair_just_under_the_limit_fails():
    with pytest.raises(SpacingError, match="X2 and X4 are 1.495 um apart"):
        spacing.measure(*made_up(nodes_apart(3.0, 1.495)), record())


def test_midpoint_counts_in_the_set():
    boxes = nodes_apart(3.0)
    boxes["X1WN"] = [("n", 2.5, 2.8)]
    netlist = (("MNWE1", "X1 G1 X1WN VNB"), ("MNW1", "X1WN D VGND VNB"))
    with pytest.raises(SpacingError, match=r"1.200 um apart \(X1WN to X3\)"):
        spacing.measure(*made_up(boxes), record(netlist))


def test_diagonal_distance_is_euclidean():
    first = db.Box(0, 0, 1000, 1000)
    second = db.Box(1300, 1400, 2000, 2000)
    assert spacing.box_distance(first, second) == pytest.approx(0.5)
    assert spacing.box_distance(second, first) == pytest.approx(0.5)
    assert spacing.box_distance(first, db.Box(500, 500, 800, 800)) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_closest_in_either_order(order):
    pairs = [(2.0, "X1", "X3"), (1.6, "X1WN", "X3WN")][::order]
    assert spacing.least(pairs) == (1.6, "X1WN", "X3WN")


def test_least_of_nothing_fails():
    with pytest.raises(SpacingError):
        spacing.least([])


# made-up arrangements: nodes 4 um apart, each with one keeper midpoint 0.5 um
# to one side of its drain

KEEPERS = tuple(
    device for k, node in enumerate(NODES, start=1) for device in (
        (f"MKE{k}", f"{node} GB{k} {node}KN VNB"),
        (f"MK{k}", f"{node}KN {NODES[k % 4]} VGND VNB"),
    ))


def arranged(order=NODES, inward=()):
    """Drains in this order along x; a node in inward has its keeper midpoint on
    the side towards its partner."""
    boxes = {}
    for k, node in enumerate(order):
        x = 4.0 * k
        side = 1 if (node in inward) == (k < 2) else -1
        boxes[node] = [("n", x, x + 1), ("p", x, x + 1)]
        keeper = x + 1.5 if side > 0 else x - 1.0
        boxes[f"{node}KN"] = [("n", keeper, keeper + 0.5)]
    return made_up(boxes)


def test_arranged_nodes_pass_in_either_direction():
    spacing.arrangement(*arranged(), record(KEEPERS))
    spacing.arrangement(*arranged(tuple(reversed(NODES))), record(KEEPERS))


def test_nodes_out_of_order_fail():
    with pytest.raises(SpacingError, match="order X1, X3, X2, X4"):
        spacing.arrangement(*arranged(("X1", "X3", "X2", "X4")), record(KEEPERS))


@pytest.mark.parametrize("node", NODES)
def test_keeper_midpoint_towards_the_partner_fails(node):
    with pytest.raises(SpacingError, match=f"keeper midpoint {node}KN"):
        spacing.arrangement(*arranged(inward=(node,)), record(KEEPERS))


def test_node_without_keeper_stack_fails():
    with pytest.raises(SpacingError, match="no keeper stack"):
        spacing.arrangement(*arranged(), record())


# missing and garbled inputs ----------------------------------------------------

def test_unlabelled_region_fails():
    boxes = nodes_apart(3.0)
    layout, cell = made_up(boxes)
    cell.shapes(layout.layer(*tech.LAYERS["diff"])).insert(db.Box(40000, 500, 41000, 920))
    with pytest.raises(SpacingError, match="no labelled net"):
        spacing.measure(layout, cell, record())


def test_missing_node_fails():
    boxes = nodes_apart(3.0)
    del boxes["X4"]
    with pytest.raises(SpacingError, match="labelled X4"):
        spacing.measure(*made_up(boxes), record())


def test_missing_midpoint_label_fails():
    netlist = (("MNWE1", "X1 G1 X1WN VNB"),)
    with pytest.raises(SpacingError, match="labelled X1WN"):
        spacing.measure(*made_up(nodes_apart(3.0)), record(netlist))


def test_node_without_one_type_fails():
    boxes = nodes_apart(3.0)
    boxes["X2"] = [("n", 20, 21)]
    with pytest.raises(SpacingError, match="X2 has no p"):
        spacing.measure(*made_up(boxes), record())


def test_two_names_on_one_region_fail():
    layout, cell = made_up(nodes_apart(3.0))
    cell.shapes(layout.layer(*tech.LAYERS["diff"])).insert(db.Text("X9", db.Trans(500, 700)))
    with pytest.raises(SpacingError, match="is labelled X1,X9"):
        spacing.measure(layout, cell, record())


def test_garbled_netlist_fails():
    with pytest.raises(SpacingError, match="drain gate source bulk"):
        spacing.collection_nets((("MN", "X1 G1"),), "X1")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SpacingError, match="no layout"):
        spacing.measure_gds(tmp_path / "DLX_DICE_1.gds", "DLX_DICE_1")
    with pytest.raises(SpacingError):
        spacing.measure_gds(CASES / "spacing_garbled_layout.txt", "DLX_DICE_1")
    layout, _ = build("INV_1")
    layout.write(str(tmp_path / "INV_1.gds"))
    with pytest.raises(SpacingError, match="no cell DLX_DICE_1"):
        spacing.measure_gds(tmp_path / "INV_1.gds", "DLX_DICE_1")
    with pytest.raises(SpacingError, match="labelled X1"):
        spacing.measure_gds(tmp_path / "INV_1.gds", "INV_1")


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert spacing.main([str(tmp_path), "DLX_DICE_1"]) == 1
    assert "no layout" in capsys.readouterr().err
