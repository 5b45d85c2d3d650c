# -----------------------------------------------------------------------------
# tests/test_writes.py : write and keeper rules of the latch netlists
# -----------------------------------------------------------------------------

import dataclasses

import pytest

from rolv import writes
from rolv.library import DLX_NETLIST, RECORDS

LATCHES = [name for name, cell in RECORDS.items() if cell.role == "latch"]


def changed(name, edits):
    """The record with some devices' nodes replaced, added (new name) or removed (None)."""
    cell = RECORDS[name]
    netlist = [(device, edits.get(device, nodes)) for device, nodes in cell.netlist]
    netlist = [(device, nodes) for device, nodes in netlist if nodes is not None]
    netlist += [(device, nodes) for device, nodes in edits.items()
                if device not in dict(cell.netlist)]
    return dataclasses.replace(cell, netlist=tuple(netlist))


@pytest.mark.parametrize("name", LATCHES)
def test_every_latch_writes_without_a_fight(name):
    assert writes.faults(RECORDS[name]) == []


def test_transmission_gate_write_is_found():
    cell = changed("DLX_1", {
        "MPW": None, "MPWE": None, "MNW": None, "MNWE": None,
        "MNT": "Q1 G D VNB", "MPT": "Q1 GB D VPB",
    })
    found = writes.faults(cell)
    assert any("data net D on its source or drain" in text for text in found)


def test_lone_pass_device_is_found():
    cell = changed("DLX_1", {"MPW": None, "MPWE": None, "MNWE": "Q1 G Q1WN VNB",
                             "MNW": "Q1WN G D VNB"})
    assert any("data net D" in text for text in writes.faults(cell))


def test_keeper_without_cut_off_is_found():
    cell = changed("DLX_1", {"MPKE": "Q1 VGND Q1KP VPB"})
    assert any("not cut off" in text for text in writes.faults(cell))


def test_keeper_with_its_enable_on_the_rail_is_found():
    cell = changed("DLX_1", {"MPK": "Q1KP G VPWR VPB", "MPKE": "Q1 Q2 Q1KP VPB"})
    found = writes.faults(cell)
    assert any("not cut off" in text or "rail side" in text for text in found)


def test_enable_shared_by_two_nodes_is_found():
    cell = changed("DLX_DICE_1", {"MNWE2": "X2 G1 X2WN VNB", "MPKE2": "X2 G1 X2KP VPB"})
    assert any("G1 serves X1 and X2" in text for text in writes.faults(cell))


def test_enable_from_a_shared_inverter_is_found():
    cell = changed("DLX_DICE_1", {"MNG2": "G2 GB1 VGND VNB", "MPG2": "G2 GB1 VPWR VPB"})
    assert any("X2: enables" in text for text in writes.faults(cell))


def test_missing_stack_is_found():
    cell = changed("DLX_1", {"MNK": None, "MNKE": None})
    assert any("one write and one keeper stack" in text for text in writes.faults(cell))


def test_garbled_device_fails():
    cell = changed("DLX_1", {"MNQ": "Q Q1 VGND"})
    with pytest.raises(writes.WriteError, match="cannot read"):
        writes.faults(cell)


def test_no_written_node_is_found():
    cell = dataclasses.replace(RECORDS["DLX_1"], netlist=DLX_NETLIST[:4])
    assert "no node is written from the data" in writes.faults(cell)


def test_command_line(capsys):
    assert writes.main(["DLX_DICE_1", "DLXN_DICE_1", "DLX_1"]) == 0
    assert writes.main([]) == 0
    broken = changed("DLX_1", {"MPKE": "Q1 VGND Q1KP VPB"})
    assert writes.main(["DLX_1"], {"DLX_1": broken}) == 1
    assert "DLX_1: Q1: the keeper is not cut off" in capsys.readouterr().err
    with pytest.raises(writes.WriteError, match="not a latch"):
        writes.main(["INV_1"])
