# -----------------------------------------------------------------------------
# tests/test_library.py : the cell records and the lists taken from them
# -----------------------------------------------------------------------------

import dataclasses
import tomllib

import pytest

from rolv import arcs, layout, library, verilog
from rolv.layout import Dice, Gate, Latch
from rolv.library import CELLS, RECORDS, Cell, LibraryError
from rolv.sizing import ROOT
from rolv.study import hd


def signoff_cells():
    with open(ROOT / "signoff" / "rolv.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


# sign-off list against the records -------------------------------------------

def test_signoff_lists_exactly_the_records():
    assert library.differences(signoff_cells()) == ([], [])


def test_a_cell_left_out_of_signoff_is_found():
    listed = [name for name in signoff_cells() if name != "OAI21_1"]
    assert library.differences(listed) == (["OAI21_1"], [])


def test_a_listed_cell_without_a_record_is_found():
    assert library.differences(signoff_cells() + ["NAND2_1"]) == ([], ["NAND2_1"])


def test_a_cell_listed_twice_fails():
    with pytest.raises(LibraryError, match="INV_1"):
        library.differences(signoff_cells() + ["INV_1"])


# records ---------------------------------------------------------------------

@pytest.mark.parametrize("name", RECORDS)
def test_record_is_complete(name):
    cell = RECORDS[name]
    assert cell.role in library.ROLES
    assert cell.description and cell.hd
    assert all(kit.startswith(library.KIT_PREFIX) for kit in cell.hd)
    assert set(cell.function) == set(cell.outputs)
    assert cell.family == library.drive_less(cell.name)
    if cell.drawn and cell.role != "fill" and cell.role != "tap":
        assert cell.netlist
    if cell.sequential:
        kind, enable, data = cell.storage
        assert kind == cell.role and data in cell.inputs
        assert enable.lstrip("!") in cell.inputs
    else:
        assert not cell.storage
        for pin in cell.outputs:
            arcs.evaluate(cell.function[pin], dict.fromkeys(cell.inputs, 0))


def test_hardened_and_plain_cells_never_share_a_family():
    families = {}
    for cell in RECORDS.values():
        families.setdefault(cell.footprint, set()).add("DICE" in cell.name)
    assert all(len(kinds) == 1 for kinds in families.values())


def test_drawn_cells_are_the_drawn_records():
    assert list(CELLS) == [name for name, cell in RECORDS.items() if cell.drawn]


@pytest.mark.parametrize("name, drive", [("FILL_4", 4), ("CLKBUF_4", 4), ("DLX_DICE_1", 1)])
def test_drive(name, drive):
    assert library.drive(name) == drive


def test_a_name_without_a_drive_fails():
    with pytest.raises(LibraryError):
        library.drive("TAP")


# lists taken from the records --------------------------------------------------

def test_layout_draws_exactly_the_drawn_records():
    assert list(layout.CELLS) == list(CELLS)
    assert set(Gate.DRAW) == {name for name, cell in CELLS.items() if cell.role == "logic"}
    latches = {name for name, cell in CELLS.items() if cell.role == "latch"}
    assert set(Latch.DRAW) | set(Dice.NAMES) == latches
    assert not set(Latch.DRAW) & set(Dice.NAMES)


def test_layout_refuses_a_record_it_cannot_draw():
    with pytest.raises(ValueError, match="XOR2_1"):
        layout.pcell_of(RECORDS["XOR2_1"])


def test_hd_pairs_put_logic_before_ties_and_know_every_kit_cell():
    pairs = library.hd_pairs()
    assert [ours for ours, _, _ in pairs] == ["INV_1", "BUF_2", "MAJ3_1", "AOI21_1", "OAI21_1", "TIEHI",
                                             "TIELO", "DLX_DICE_1", "DLXN_DICE_1", "DLX_1"]
    assert {kit for _, kit, _ in pairs} <= set(hd.KIT)
    assert [pair.ours for pair in hd.PAIRS] == [ours for ours, _, _ in pairs]


def test_hd_pairs_need_one_nearest_cell():
    cells = {"MAJ3N1_1": RECORDS["MAJ3N1_1"]}
    with pytest.raises(LibraryError, match="MAJ3N1_1"):
        library.hd_pairs(cells)


def test_makefile_keeps_no_cell_list():
    text = (ROOT / "Makefile").read_text()
    assert "rolv.library drawn" in text
    for name in RECORDS:
        assert name not in text, name


# README ------------------------------------------------------------------------

def test_readme_cell_table_is_up_to_date():
    text = (ROOT / "README.md").read_text()
    assert library.with_table(text) == text


def test_readme_table_gives_every_record_its_pins():
    table = library.readme_table()
    for cell in RECORDS.values():
        row = next(line for line in table.splitlines() if line.startswith(f"| `{cell.name}` "))
        assert " ".join(cell.inputs or ("none",)) in row
        assert " ".join(cell.outputs or ("none",)) in row


@pytest.mark.parametrize("text", ["no markers", f"{library.END}\n{library.BEGIN}\n",
                                  f"{library.BEGIN}\n{library.BEGIN}\n{library.END}\n"])
def test_readme_without_its_markers_fails(text):
    with pytest.raises(LibraryError):
        library.with_table(text)


def test_latch_function_text():
    assert library.function_text(RECORDS["DLXN_DICE_1"]) == "Q = D while GATE_N = 0"
    assert library.function_text(RECORDS["DFF_DICE_1"]) == "Q = D at the rising CLK edge"


# Verilog models ----------------------------------------------------------------

@pytest.mark.parametrize("function, verilog_text", [
    ("!A", "~A"), ("A", "A"), ("1", "1'b1"), ("0", "1'b0"),
    ("(A&B) | (A&C) | (B&C)", "(A & B) | (A & C) | (B & C)"),
    ("!((A1|A2) & B1)", "~((A1 | A2) & B1)"), ("A^B^CIN", "A ^ B ^ CIN")])
def test_function_in_verilog(function, verilog_text):
    pins = ("A", "B", "C", "A1", "A2", "B1", "CIN")
    assert verilog.expression(function, pins) == verilog_text


@pytest.mark.parametrize("function", ["A+B", "A&D", "A@B"])
def test_function_that_verilog_cannot_take_fails(function):
    with pytest.raises(verilog.VerilogError):
        verilog.expression(function, ("A", "B"))


@pytest.mark.parametrize("name", [name for name, cell in RECORDS.items() if not cell.sequential])
def test_verilog_expression_agrees_with_the_function(name):
    cell = RECORDS[name]
    for pin in cell.outputs:
        text = verilog.expression(cell.function[pin], cell.inputs)
        for state in arcs.states(cell.inputs):
            python = text.replace("1'b", "")
            for input_pin in sorted(cell.inputs, key=len, reverse=True):
                python = python.replace(input_pin, str(state[input_pin]))
            assert eval(python) & 1 == arcs.evaluate(cell.function[pin], state), (pin, state)


@pytest.mark.parametrize("name", [name for name, cell in CELLS.items() if not cell.sequential])
def test_committed_model_body_is_generated_from_the_record(name):
    committed = (ROOT / "verilog" / f"{name}.v").read_text()
    lines = committed.splitlines()
    specify = []
    if verilog.BEGIN in lines:
        specify = lines[lines.index(verilog.BEGIN):lines.index(verilog.END) + 1]
    assert verilog.model(CELLS[name], specify) == committed


def test_flop_model_is_refused():
    with pytest.raises(verilog.VerilogError, match="DFF_DICE_1"):
        verilog.model(RECORDS["DFF_DICE_1"])


@pytest.mark.parametrize("name", [name for name, cell in CELLS.items() if cell.sequential])
def test_drawn_latch_has_its_views_or_waits_in_pending(name):
    """The model and datasheet tests above leave out sequential cells, whose views
    come with their characterisation; until they are committed, signoff/pending
    must hold the cell's logic and liberty rows. The arcs check reads the Liberty
    that make lib has just built, so it needs no row for a missing view."""
    views = [ROOT / "verilog" / f"{name}.v", ROOT / "doc" / "cells" / f"{name}.md"]
    if all(path.exists() for path in views):
        return
    keys = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for check in ("logic", "liberty"):
        assert f"rolv:{check}:{name}/*" in keys, check


def test_tap_model_has_only_its_rails():
    text = verilog.model(Cell("TAP", "tap", description="tap"))
    assert "inout  wire VPWR,\n    inout  wire VGND\n`endif\n);" in text


def test_hd_pairs_put_latches_last_once_drawn():
    cells = {name: dataclasses.replace(RECORDS[name], drawn=True)
             for name in ("DLX_DICE_1", "TIEHI", "DLXN_DICE_1", "INV_1", "DLX_1")}
    pairs = library.hd_pairs(cells)
    assert [ours for ours, _, _ in pairs] == ["INV_1", "TIEHI", "DLX_DICE_1", "DLXN_DICE_1",
                                             "DLX_1"]
    assert pairs[2:] == [("DLX_DICE_1", "sky130_fd_sc_hd__dlxtp_1", "Q"),
                         ("DLXN_DICE_1", "sky130_fd_sc_hd__dlxtn_1", "Q"),
                         ("DLX_1", "sky130_fd_sc_hd__dlxtp_1", "Q")]
    assert library.hd_cells(cells) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1",
                                        "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlxtn_1"]
    assert {kit for _, kit, _ in pairs} <= set(hd.KIT)


# storage nodes -----------------------------------------------------------------

def node_levels(cell):
    """Levels while Q = 1, worked out from the netlist: a node written through a
    clocked inverter from D is low, from D inverted high, and the output of an
    inverter from a storage node takes the other level."""
    from rolv import writes
    found = writes.devices(cell)
    data = library.storage(cell).data
    inverted = {output for output, source in writes.inverters(found).items() if source == data}
    levels = {}
    for node in writes.written_nodes(found, {data} | inverted):
        stacks = [writes.stack_to(found, node, device) for device in found
                  if device.touches(node)]
        sources = {stack.far.gate for stack in stacks if stack and stack.far.gate in
                   {data} | inverted}
        assert len(sources) == 1, (cell.name, node, sources)
        levels[node] = 0 if sources == {data} else 1
    for output, source in writes.inverters(found).items():
        if source in levels and output not in levels and output != "Q":
            levels[output] = 1 - levels[source]
    return levels


@pytest.mark.parametrize("name", ["DLX_DICE_1", "DLXN_DICE_1", "DLX_1"])
def test_storage_node_levels_follow_the_netlist(name):
    cell = RECORDS[name]
    assert library.storage_nodes(cell) == node_levels(cell)
    # Q is driven from a node that is low while Q = 1
    from rolv import writes
    assert library.storage_nodes(cell)[writes.inverters(writes.devices(cell))["Q"]] == 0


def test_a_latch_without_listed_nodes_or_with_a_missing_net_fails(monkeypatch):
    with pytest.raises(LibraryError):
        library.storage_nodes(RECORDS["INV_1"])
    monkeypatch.setitem(library.STORAGE_NODES, "DLX_1", {"Q1": 0, "Q3": 1})
    with pytest.raises(LibraryError, match="Q3"):
        library.storage_nodes(RECORDS["DLX_1"])
