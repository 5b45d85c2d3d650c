# -----------------------------------------------------------------------------
# tests/test_sizing.py : the sizing table and its limits
# -----------------------------------------------------------------------------

import pathlib

import pytest

from rolv import sizing
from rolv.library import CELLS, RECORDS

CASES = pathlib.Path(__file__).parent / "cases"

GOOD = {"device": "nfet", "w": 0.64, "l": 0.15, "nf": 1, "why": "a reason"}


def entry(**change):
    value = dict(GOOD)
    value.update(change)
    return value


# committed table -------------------------------------------------------------

def test_every_transistor_is_sized():
    table = sizing.load()
    for cell in CELLS.values():
        named = {name for name, _ in cell.netlist}
        assert set(table.get(cell.name, {})) == named, cell.name


def test_every_record_with_a_netlist_is_sized():
    table = sizing.load()
    for cell in RECORDS.values():
        if cell.netlist:
            assert set(table.get(cell.name, {})) == {name for name, _ in cell.netlist}, cell.name


def test_pull_downs_are_lvt_and_pull_ups_plain():
    for devices in sizing.load().values():
        for device in devices.values():
            expected = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8"}
            assert device.model == expected[device.device]


# limits, each tried just inside and just past --------------------------------

@pytest.mark.parametrize("device, key, inside, outside", [
    ("nfet", "w", 0.42, 0.415),
    ("pfet", "w", 0.42, 0.415),
    ("nfet", "l", 0.15, 0.145),
    ("pfet", "l", 0.15, 0.145),
    ("nfet", "l", 20.0, 20.005),
    ("pfet", "l", 20.0, 20.005),
])
def test_model_limits(device, key, inside, outside):
    sizing.check("X", "M", entry(device=device, **{key: inside}))
    with pytest.raises(sizing.SizingError, match=rf"X\.M: {key} = {outside} um lies outside"):
        sizing.check("X", "M", entry(device=device, **{key: outside}))


@pytest.mark.parametrize("device, band", [("nfet", 0.97), ("pfet", 1.94)])
def test_band_limit(device, band):
    assert sizing.BAND[device] == band
    sizing.check("X", "M", entry(device=device, w=band))
    with pytest.raises(sizing.SizingError, match=f"wider than the template's {device} band"):
        sizing.check("X", "M", entry(device=device, w=round(band + 0.005, 3)))


def test_off_grid_size_is_refused():
    with pytest.raises(sizing.SizingError, match="off the 5 nm grid"):
        sizing.check("X", "M", entry(w=0.642))


@pytest.mark.parametrize("change, message", [
    ({"device": "pfet_hvt"}, "device must be nfet or pfet"),
    ({"w": "0.64"}, "w must be a number"),
    ({"l": True}, "l must be a number"),
    ({"nf": 0}, "nf must be a whole number"),
    ({"nf": 1.5}, "nf must be a whole number"),
    ({"why": "  "}, "why must give the reason"),
    ({"m": 2}, "unknown key m"),
])
def test_bad_entry_is_refused(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check("X", "M", entry(**change))


# files -----------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="sizing table not found"):
        sizing.load(tmp_path / "sizing.toml")


def test_garbled_table_fails():
    with pytest.raises(sizing.SizingError, match="sizing_garbled.toml"):
        sizing.load(CASES / "sizing_garbled.toml")


def test_entry_without_reason_fails():
    with pytest.raises(sizing.SizingError, match="INV_1.MN: missing why"):
        sizing.load(CASES / "sizing_no_reason.toml")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("# nothing\n")
    with pytest.raises(sizing.SizingError, match="no cells"):
        sizing.load(path)


# cells that take another's sizes ---------------------------------------------

LIKE = """
[A.MN]
device = "nfet"
w      = 0.42
l      = 0.15
nf     = 1
why    = "a reason"
"""


def test_like_takes_the_other_cells_sizes(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text('[B]\nlike = "A"\n' + LIKE)
    table = sizing.load(path)
    assert table["B"]["MN"].w == 0.42 and table["B"]["MN"].cell == "B"


@pytest.mark.parametrize("text, message", [
    ('[B]\nlike = "C"\n', "no sizes of its own"),
    ('[B]\nlike = "A"\nMN = 1\n', "holds nothing else"),
    ('[C]\nlike = "A"\n[B]\nlike = "C"\n', "no sizes of its own"),
])
def test_bad_like_is_refused(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text + LIKE)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)
