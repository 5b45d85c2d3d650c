# -----------------------------------------------------------------------------
# tests/test_datasheet.py : cell datasheets and their sources
# -----------------------------------------------------------------------------

import copy
import dataclasses
import json
import pathlib
import shutil

import pytest

from rolv import datasheet, lef, liberty, sizing
from rolv.datasheet import DatasheetError
from rolv.library import CELLS, RECORDS
from rolv.liberty import LibertyError
from rolv.sizing import ROOT, Transistor

CASES = pathlib.Path(__file__).parent / "cases"
SHEETS = ROOT / "doc" / "cells"
# A latch's tables come with its Liberty, which the latch characteriser writes;
# until the committed Liberty holds it, its rows stand in signoff/pending
# (tests/test_library.py) and its datasheet's tables come from a Liberty written
# from the characteriser's results, which make update replaces.
DRAWN = tuple(CELLS)
LATCHES = tuple(name for name, cell in CELLS.items() if cell.sequential)
TT = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25}
SS = {"name": "ss_n40C_0v50", "process": "ss", "vdd": 0.5, "temp": -40}


@pytest.fixture(scope="module")
def sources():
    return datasheet.load(names=DRAWN)


# committed datasheets --------------------------------------------------------

def test_every_drawn_cell_is_in_every_liberty(sources):
    missing = {name for name in CELLS
               if any(name not in cells for cells in sources.libraries.values())}
    assert missing == set()


@pytest.mark.parametrize("name", DRAWN)
def test_committed_datasheet_is_up_to_date(sources, name):
    old, new = datasheet.datasheet(SHEETS / f"{name}.md", sources)
    assert old == new


@pytest.mark.parametrize("name", DRAWN)
def test_datasheet_names_each_run_once_near_the_top(sources, name):
    _, text = datasheet.datasheet(SHEETS / f"{name}.md", sources)
    device_run = sources.currents["run"]
    assert text.count(sources.run) == 1
    assert text.count(device_run) == (1 if CELLS[name].netlist else 0)
    assert text.index(sources.run) < text.index("## 1.")
    assert "with local changes" not in text
    for block, found in datasheet.blocks(name, sources).items():
        if block != "runs":
            assert sources.run not in found and device_run not in found, block


def test_check_names_a_stale_datasheet_and_rewrites_nothing(tmp_path, capsys):
    stale = SHEETS.joinpath("INV_1.md").read_text().replace("| tt, 25 C  |", "| tt, 25 C |", 1)
    (tmp_path / "INV_1.md").write_text(stale)
    shutil.copy(SHEETS / "TAP.md", tmp_path / "TAP.md")
    assert datasheet.main([str(tmp_path), "INV_1", "TAP", "--check"]) == 1
    assert "INV_1.md" in capsys.readouterr().err
    assert (tmp_path / "INV_1.md").read_text() == stale


# markers ---------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("datasheet_missing_marker.md", "lacks the markers of size"),
    ("datasheet_unmatched_marker.md", "matches no begin"),
])
def test_missing_or_unmatched_marker_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(DatasheetError, match=message):
        datasheet.refresh(text, {"pins": "pins", "size": "size"}, pathlib.Path("INV_1.md"))


# Liberty ---------------------------------------------------------------------

def inverter(case):
    cells = liberty.read_cells((CASES / case).read_text())["cells"]
    return datasheet.liberty_cell(cells, "INV_1", "tt_025C_0v50")


def test_made_up_liberty_is_read():
    cell = inverter("datasheet_inv.lib")
    assert cell["pins"]["A"]["capacitance"]["fall"] == pytest.approx(0.00259)
    assert cell["states"] == {"!A": pytest.approx(0.00017), "A": pytest.approx(0.0044)}


@pytest.mark.parametrize("case, error, message", [
    ("datasheet_garbled_value.lib", LibertyError, "not a number"),
    ("datasheet_no_capacitance.lib", LibertyError, "fall_capacitance"),
    ("datasheet_no_leakage.lib", DatasheetError, "every input state"),
])
def test_garbled_or_missing_liberty_figure_fails(case, error, message):
    with pytest.raises(error, match=message):
        inverter(case)


# device currents -------------------------------------------------------------

def test_currents_missing_a_device_fail():
    with pytest.raises(DatasheetError, match="lack tt_025C_0v50 pfet_01v8 "):
        datasheet.device_currents(CASES / "datasheet_currents_no_device.json", [TT])


def test_currents_from_a_run_with_local_changes_fail():
    with pytest.raises(DatasheetError, match="local changes"):
        datasheet.device_currents(CASES / "datasheet_currents_local_changes.json", [TT])


def test_currents_missing_a_corner_fail():
    path = CASES / "datasheet_currents_no_corner.json"
    datasheet.device_currents(path, [TT])
    with pytest.raises(DatasheetError, match="ss_n40C_0v50"):
        datasheet.device_currents(path, [TT, SS])


# p/n ratio -------------------------------------------------------------------

BUFFER = (("MN1", "XB A VGND VNB"), ("MP1", "XB A VPWR VPB"),
          ("MN2", "X XB VGND VNB"), ("MP2", "X XB VPWR VPB"))
SIZES = {"MN1": Transistor("T", "MN1", "nfet", 0.5, 0.15, 1, "test"),
         "MP1": Transistor("T", "MP1", "pfet", 1.0, 0.15, 1, "test"),
         "MN2": Transistor("T", "MN2", "nfet", 0.5, 0.15, 2, "test"),
         "MP2": Transistor("T", "MP2", "pfet", 1.5, 0.15, 2, "test")}


def currents(pfet, nfet):
    return {"corners": {"tt": {"pfet_01v8": {"0.15": {"on": pfet}},
                               "nfet_01v8_lvt": {"0.15": {"on": nfet}}}}}


@pytest.mark.parametrize("pfet, nfet, first, second", [
    (2e-9, 8e-9, 0.5, 0.75),         # (1 x 2) / (0.5 x 8), (3 x 2) / (1 x 8)
    (8e-9, 2e-9, 8.0, 12.0),
])
def test_stage_ratio_is_p_over_n(pfet, nfet, first, second):
    rows = datasheet.stages(BUFFER, SIZES, currents(pfet, nfet), ["tt"], ("X",))
    ratios = {net: up / down for net, _, _, _, _, up, down in rows}
    assert ratios == {"XB": pytest.approx(first), "X": pytest.approx(second)}
    assert [(pin, up, down) for _, pin, _, up, down, _, _ in rows] == [
        ("A", ("MP1",), ("MN1",)), ("XB", ("MP2",), ("MN2",))]


def test_net_driven_by_one_type_gives_its_current():
    tie = (("MN", "XLO XLO VGND VNB"), ("MP", "HI XLO VPWR VPB"))
    sizes = {"MN": SIZES["MN1"], "MP": SIZES["MP1"]}
    rows = datasheet.single(tie, sizes, currents(2e-9, 8e-9), ["tt"], ("HI",))
    assert datasheet.stages(tie, sizes, currents(2e-9, 8e-9), ["tt"], ("HI",)) == []
    assert {net: value for net, _, _, value in rows} == {
        "XLO": pytest.approx(4e-9), "HI": pytest.approx(2e-9)}


# paths -----------------------------------------------------------------------

NAND = (("MN1", "N1 A VGND VNB"), ("MN2", "Y B N1 VNB"),
        ("MP1", "Y A VPWR VPB"), ("MP2", "Y B VPWR VPB"))


def made_up_sizes(netlist, widths):
    return {name: Transistor("T", name, "nfet" if name.startswith("MN") else "pfet",
                             widths.get(name, 0.5), 0.15, 1, "test")
            for name, _ in netlist}


def test_series_stack_is_one_path_of_the_series_current():
    sizes = made_up_sizes(NAND, {"MN1": 0.5, "MN2": 1.0})
    found = datasheet.paths(NAND, sizes, "Y", "nfet", "VGND")
    assert found == [("MN1", "MN2")]
    assert datasheet.stage_outputs(NAND, ("Y",)) == ["Y"]
    # 4 nA and 8 nA in series
    value = datasheet.path_current(found[0], sizes, currents(2e-9, 8e-9), "tt")
    assert value == pytest.approx(1 / (1 / 4e-9 + 1 / 8e-9))


@pytest.mark.parametrize("first, second, weaker", [(0.5, 1.0, "MP1"), (1.0, 0.5, "MP2")])
def test_weakest_of_parallel_paths(first, second, weaker):
    sizes = made_up_sizes(NAND, {"MP1": first, "MP2": second})
    found = datasheet.paths(NAND, sizes, "Y", "pfet", "VPWR")
    assert found == [("MP1",), ("MP2",)]
    path, value = datasheet.weakest(found, sizes, currents(2e-9, 8e-9), "tt")
    assert path == (weaker,)
    assert value == pytest.approx(1e-9)


@pytest.mark.parametrize("first, second, weaker", [(0.5, 1.0, "MNA2"), (1.0, 0.5, "MNB2")])
def test_weakest_path_through_the_mirror_gate(first, second, weaker):
    netlist = CELLS["MAJ3_1"].netlist
    sizes = made_up_sizes(netlist, {"MNA1": 2.0, "MNB1": 2.0, "MNC": 0.5,
                                    "MNA2": first, "MNB2": second})
    found = datasheet.paths(netlist, sizes, "XB", "nfet", "VGND", ["X"])
    assert sorted(found) == [("MNA1", "MNB1"), ("MNA2", "MNC"), ("MNB2", "MNC")]
    path, value = datasheet.weakest(found, sizes, currents(2e-9, 8e-9), "tt")
    assert path == (weaker, "MNC")
    assert value == pytest.approx(2e-9)
    assert datasheet.stage_outputs(netlist, ("X",)) == ["XB", "X"]
    assert datasheet.single(netlist, sizes, currents(2e-9, 8e-9), ["tt"], ("X",)) == []


@pytest.mark.parametrize("first, second, weaker", [(0.5, 1.0, "MPA1"), (1.0, 0.5, "MPA2")])
def test_each_input_takes_the_weakest_path_through_its_devices(first, second, weaker):
    netlist = RECORDS["AOI21_1"].netlist
    sizes = made_up_sizes(netlist, {"MPA1": first, "MPA2": second, "MPB1": 1.0,
                                    "MNA1": 1.0, "MNA2": 1.0, "MNB1": 0.25})
    rows = datasheet.stages(netlist, sizes, currents(2e-9, 8e-9), ["tt"], ("Y",))
    found = {pin: (up, down, up_current, down_current)
             for _, pin, _, up, down, up_current, down_current in rows}
    assert list(found) == ["A1", "A2", "B1"]
    assert found["A1"][:2] == (("MPA1", "MPB1"), ("MNA1", "MNA2"))
    assert found["A2"][:2] == (("MPA2", "MPB1"), ("MNA1", "MNA2"))
    # B1 rises through the weaker of the two A pfets, and falls through MNB1 alone
    assert found["B1"][:2] == ((weaker, "MPB1"), ("MNB1",))
    assert found["B1"][2] == pytest.approx(1 / (1 / 1e-9 + 1 / 2e-9))
    assert found["B1"][3] == pytest.approx(2e-9)


def test_net_without_a_path_has_no_weakest():
    with pytest.raises(DatasheetError, match="no path"):
        datasheet.weakest([], SIZES, currents(2e-9, 8e-9), "tt")


# several arcs ----------------------------------------------------------------

@pytest.mark.parametrize("measured", [
    [("late fall", 1.0, 3.0), ("late rise", 2.9, 1.0)],
    [("late rise", 2.9, 1.0), ("late fall", 1.0, 3.0)],
])
def test_slowest_arc_by_its_slower_delay(measured):
    assert datasheet.slowest(measured)[0] == "late fall"


@pytest.mark.parametrize("measured", [
    [("rise", 3.0, 1.0), ("sum", 2.5, 2.5)],
    [("sum", 2.5, 2.5), ("rise", 3.0, 1.0)],
])
def test_slowest_arc_is_not_the_greatest_sum(measured):
    assert datasheet.slowest(measured)[0] == "rise"


def test_slowest_of_no_arc_fails():
    with pytest.raises(DatasheetError, match="no arc"):
        datasheet.slowest([])


def majority():
    cells = liberty.read_cells((CASES / "datasheet_inv_settling.lib").read_text())["cells"]
    cells |= liberty.read_cells((CASES / "datasheet_maj3.lib").read_text())["cells"]
    return cells


def test_made_up_majority_gate_is_read():
    cells = majority()
    datasheet.liberty_cell(cells, "MAJ3_1", TT["name"])
    timing = datasheet.timing_block("MAJ3_1", made_up(cells))
    assert len([line for line in timing.splitlines() if line.startswith("| tt")]) == 6


def split(table, extra):
    """The table with points added to its slew index, each row a copy of the first."""
    index_1 = tuple(sorted(table.index_1 + tuple(extra)))
    return liberty.Table(index_1, table.index_2, tuple(table.values[0] for _ in index_1))


def with_tables(cells, change):
    cells = copy.deepcopy(cells)
    (related, when), tables = sorted(cells["MAJ3_1"]["pins"]["X"]["arcs"].items(), key=str)[0]
    cells["MAJ3_1"]["pins"]["X"]["arcs"][(related, when)] = change(tables)
    return cells


def test_an_arc_split_in_pairs_about_the_middle_keeps_its_place():
    def pair(tables):
        index = tables["cell_rise"].index_1
        extra = ((index[0] + index[1]) / 2, (index[-2] + index[-1]) / 2)
        return {kind: split(table, extra) for kind, table in tables.items()}
    timing = datasheet.timing_block("MAJ3_1", made_up(with_tables(majority(), pair)))
    assert len([line for line in timing.splitlines() if line.startswith("| tt")]) == 6


def test_an_arc_whose_middle_moved_or_whose_tables_differ_fails():
    def lopsided(tables):
        index = tables["cell_rise"].index_1
        extra = ((index[0] + index[1]) / 2, (3 * index[0] + index[1]) / 4)
        return {kind: split(table, extra) for kind, table in tables.items()}

    def one_apart(tables):
        index = tables["cell_rise"].index_1
        extra = ((index[0] + index[1]) / 2, (index[-2] + index[-1]) / 2)
        return dict(tables, cell_fall=split(tables["cell_fall"], extra))
    with pytest.raises(DatasheetError, match="middle"):
        datasheet.timing_block("MAJ3_1", made_up(with_tables(majority(), lopsided)))
    with pytest.raises(DatasheetError, match="grid of its own"):
        datasheet.timing_block("MAJ3_1", made_up(with_tables(majority(), one_apart)))


def test_summary_gives_the_slowest_arc_and_the_mean_energy():
    text = datasheet.summary_block("MAJ3_1", made_up(majority()))
    (row,) = [line for line in text.splitlines() if line.startswith("| tt")]
    cells = [cell.strip() for cell in row.split("|")]
    # rise energies 0.2 to 1.2 fJ by arc, every fall 0.6 fJ
    assert cells[2:7] == ["B to X when A&!C", "20.0 ns", "4.00 fF", "150 ns", "60.0 ns"]
    assert cells[7] == "1.30"


def test_operation_gives_the_slowest_arc_and_the_mean_energy():
    cells = majority()
    sources = made_up(cells)
    load = 3 * max(cells["INV_1"]["pins"]["A"]["capacitance"].values())
    text = datasheet.operation_block("MAJ3_1", sources)
    (row,) = [line for line in text.splitlines() if line.startswith("| tt")]
    found = [cell.strip() for cell in row.split("|")]
    cycle = 1.3e-15 + load * 1e-12 * 0.25
    assert found[2] == "B to X when A&!C"
    assert found[5].startswith("rise ")
    assert found[6] == datasheet.energy_text(cycle)


@pytest.mark.parametrize("arc", [("A", "B&!C"), ("C", "!A&B")])
def test_missing_arc_fails(arc):
    cells = majority()
    del cells["MAJ3_1"]["pins"]["X"]["arcs"][arc]
    with pytest.raises(DatasheetError, match="has arcs"):
        datasheet.liberty_cell(cells, "MAJ3_1", TT["name"])


@pytest.mark.parametrize("kind", ["cell_fall", "rise_power"])
def test_missing_table_fails(kind):
    cells = majority()
    del cells["MAJ3_1"]["pins"]["X"]["arcs"][("B", "A&!C")][kind]
    with pytest.raises(DatasheetError, match=f"lacks {kind}"):
        datasheet.liberty_cell(cells, "MAJ3_1", TT["name"])
    with pytest.raises(DatasheetError, match=f"B to X when A&!C at tt_025C_0v50 lacks {kind}"):
        datasheet.summary_block("MAJ3_1", made_up(cells))


def test_function_with_an_or_keeps_its_table_cell():
    cells = majority()
    text = datasheet.pins_block("MAJ3_1", made_up(cells))
    assert "| X    | output      | (A&B) \\| (A&C) \\| (B&C) |" in text


# units -----------------------------------------------------------------------

def test_liberty_units_are_printed_right():
    assert datasheet.time_text(57.9392) == "57.9 ns"
    assert datasheet.time_text(6789.4) == "6.79 us"
    assert datasheet.femtojoules(0.000628488) == "0.628"
    assert datasheet.load_text(0.0005) == "0.500 fF"
    assert datasheet.power_text(3.31332e-07) == "331 aW"


def test_currents_missing_a_floor_fail():
    with pytest.raises(DatasheetError, match="floor of pfet_01v8 at tt_025C_0v50"):
        datasheet.device_currents(CASES / "datasheet_currents_no_floor.json", [TT])


def test_off_current_within_the_floor_is_a_bound():
    assert datasheet.off_text(3e-18, 2.93e-18) == "3.00 aA"
    assert datasheet.off_text(2.9e-18, 2.93e-18) == "< 2.93 aA"


# energy per operation ----------------------------------------------------------

def made_up(cells):
    return datasheet.Sources(corners=[TT], libraries={TT["name"]: cells}, run="`make lib`, test",
                             currents=None, sizes=None, site=None, frames=None)


def test_leakage_under_the_floor_is_a_bound():
    assert datasheet.power_text(0.0) == "0 W"
    assert datasheet.power_text(5e-9) == "< 10.0 aW"
    assert datasheet.power_text(-1.7e-9) == "< 10.0 aW"
    assert datasheet.power_text(1.01e-8) == "10.1 aW"


def test_tiny_energies_keep_three_figures():
    assert datasheet.energy_text(4.56e-16) == "0.456"
    assert datasheet.energy_text(9.21e-22) == "9.21e-07"
    assert datasheet.energy_text(2.44e-21, bound=True) == "< 2.44e-06"


@pytest.mark.parametrize("drawn, other", [(0.15, 0.18), (0.18, 0.15)])
def test_other_pitch_length(drawn, other):
    assert datasheet.other_length(drawn) == other


@pytest.mark.parametrize("length", [0.35, 0.185])
def test_length_outside_the_sizing_rule_is_refused(length):
    with pytest.raises(DatasheetError, match="library's lengths"):
        datasheet.other_length(length)


def test_operation_energy_of_the_made_up_inverter():
    cells = liberty.read_cells((CASES / "datasheet_inv_settling.lib").read_text())["cells"]
    sources = made_up(cells)
    found = cells["INV_1"]
    load = 3 * max(found["pins"]["A"]["capacitance"].values())
    slew = datasheet.unit_slew(sources, TT["name"])
    (tables,) = found["pins"]["Y"]["arcs"].values()
    grid = tables["cell_rise"]

    def at(kind):
        return datasheet.characterise.interpolate(grid.index_1, grid.index_2,
                                                  tables[kind].values, slew, load)

    cycle = (at("rise_power") + at("fall_power")) * 1e-12 + load * 1e-12 * 0.25
    energy = 0.25 * cycle + found["leakage"] * 1e-9 / 4096
    text = datasheet.operation_block("INV_1", sources)
    row = [line for line in text.splitlines() if line.startswith("| tt")][0]
    cells = [cell.strip() for cell in row.split("|")]
    assert cells[6] == datasheet.energy_text(cycle)
    assert cells[8] == datasheet.energy_text(energy)


def test_unit_slew_leaving_its_table_fails():
    cells = liberty.read_cells((CASES / "datasheet_inv.lib").read_text())["cells"]
    with pytest.raises(DatasheetError, match="leaves its table"):
        datasheet.unit_slew(made_up(cells), TT["name"])


def test_operation_needs_the_unit_load():
    cells = liberty.read_cells((CASES / "datasheet_inv.lib").read_text())["cells"]
    cells["BUF_X"] = cells.pop("INV_1")
    with pytest.raises(DatasheetError, match="fan-out load"):
        datasheet.unit_load(made_up(cells), TT["name"])


def test_operation_of_a_cell_without_devices_is_its_leakage():
    cells = {"TAP": {"leakage": 0.0, "pins": {}, "states": {}}}
    text = datasheet.operation_block("TAP", made_up(cells))
    assert "| tt, 25 C |     0 W |                  0 |" in text


# latches ---------------------------------------------------------------------

def made_up_latch():
    cells = liberty.read_cells((CASES / "datasheet_inv_settling.lib").read_text())["cells"]
    cells |= liberty.read_cells((CASES / "datasheet_dlx.lib").read_text())["cells"]
    return cells


def rows_of(text):
    return [[cell.strip() for cell in line.split("|")[1:-1]]
            for line in text.splitlines() if line.startswith("| tt")]


def test_made_up_latch_is_read_with_the_stored_value_in_its_states():
    found = datasheet.liberty_cell(made_up_latch(), "DLX_1", TT["name"])
    assert set(found["states"]) == {"!D&GATE&!Q", "D&GATE&Q", "!D&!GATE&!Q", "D&!GATE&!Q",
                                    "!D&!GATE&Q", "D&!GATE&Q"}
    text = datasheet.leakage_block("DLX_1", made_up(made_up_latch()))
    assert rows_of(text)[2] == ["tt, 25 C", "!D&!GATE&!Q", "holding", "4.00 pW"]
    assert rows_of(text)[-1] == ["tt, 25 C", "mean", "", "4.50 pW"]


def test_latch_pins_mark_the_gate_as_the_clock():
    text = datasheet.pins_block("DLX_1", made_up(made_up_latch()))
    assert "| GATE | input       | yes   | n/a      |" in text
    assert "| D    | input       | no    | n/a      |" in text
    assert "| Q    | output      | no    | IQ       |" in text
    assert "stores D in IQ while its enable GATE is true" in text


@pytest.mark.parametrize("old, reason", [
    ("timing_type : setup_falling;", "no setup_falling"),
    ("timing_type : hold_falling;", "no hold_falling"),
    ("min_pulse_width_high : 300;", "no pulse width"),
])
def test_latch_liberty_without_its_setup_hold_or_pulse_group_fails(old, reason):
    text = (CASES / "datasheet_dlx.lib").read_text()
    assert old in text
    if old.startswith("timing_type"):
        # the whole group goes, from its opening line to its closing brace
        start = text.rindex("timing () {", 0, text.index(old))
        end = text.index("\n            }\n", text.index("fall_constraint", start)) + 14
        garbled = text[:start] + text[end:]
    else:
        garbled = text.replace(old, "")
    with pytest.raises(LibertyError, match=reason):
        liberty.read_cells(garbled)


@pytest.mark.parametrize("garble, message", [
    (lambda cell: cell["pins"]["D"]["constraints"].pop(("GATE", "setup_falling")),
     "has constraints"),
    (lambda cell: cell["pins"]["D"]["constraints"].pop(("GATE", "hold_falling")),
     "has constraints"),
    (lambda cell: cell["pins"]["D"]["constraints"][("GATE", "hold_falling")]
     .pop("fall_constraint"), "hold_falling lacks fall_constraint"),
    (lambda cell: cell["pins"]["GATE"]["min_pulse_width"].clear(), "min_pulse_width_high"),
    (lambda cell: cell["pins"]["GATE"].__setitem__("clock", False), "not marked as a clock"),
    (lambda cell: cell.__setitem__("latch", {"enable": "!GATE", "data_in": "D"}),
     "latch group"),
    (lambda cell: cell["states"].pop("D&!GATE&Q"), "every input state"),
    (lambda cell: cell["pins"]["Q"]["arcs"].pop(("GATE", None)), "has arcs"),
])
def test_latch_missing_a_group_or_a_table_fails(garble, message):
    cells = made_up_latch()
    garble(cells["DLX_1"])
    with pytest.raises(DatasheetError, match=message):
        datasheet.liberty_cell(cells, "DLX_1", TT["name"])


def test_latch_timing_takes_each_arc_at_its_own_middle():
    text = datasheet.timing_block("DLX_1", made_up(made_up_latch()))
    # 100 ns + 0.5 x slew + 10 ns per fF, and 150 ns for the opening edge
    assert [row[1:6] for row in rows_of(text)] == [
        ["D to Q", "20.0 ns", "4.00 fF", "150 ns", "160 ns"],
        ["GATE rising to Q", "30.0 ns", "5.00 fF", "215 ns", "185 ns"]]


def test_latch_constraints_at_the_middle_of_their_grid():
    text = datasheet.constraints_block("DLX_1", made_up(made_up_latch()))
    assert rows_of(text) == [["tt, 25 C", "20.0 ns", "20.0 ns", "12.0 ns", "112 ns",
                              "-12.0 ns", "-212 ns", "300 ns"]]
    assert "falling edge of GATE" in text and "min_pulse_width_high" in text


def test_latch_constraints_without_a_hold_group_fail():
    cells = made_up_latch()
    del cells["DLX_1"]["pins"]["D"]["constraints"][("GATE", "hold_falling")]
    with pytest.raises(DatasheetError, match="no hold_falling"):
        datasheet.constraints_block("DLX_1", made_up(cells))


def swapped_arcs(cells):
    """The cell with the tables of its two arcs exchanged."""
    cells = copy.deepcopy(cells)
    found = cells["DLX_1"]["pins"]["Q"]["arcs"]
    found[("D", None)], found[("GATE", None)] = found[("GATE", None)], found[("D", None)]
    return cells


@pytest.mark.parametrize("swap, slower", [(False, "GATE rising to Q"), (True, "D to Q")])
def test_latch_summary_gives_the_slower_arc_at_its_own_middle(swap, slower):
    cells = swapped_arcs(made_up_latch()) if swap else made_up_latch()
    (row,) = rows_of(datasheet.summary_block("DLX_1", made_up(cells)))
    assert row[1:6] == [slower, "30.0 ns", "5.00 fF", "215 ns", "185 ns"]
    # 0.8 + 1.0 fJ and 1.25 + 1.45 fJ at the two middles
    assert row[6] == "2.25"


@pytest.mark.parametrize("swap, slower", [(False, "GATE rising to Q"), (True, "D to Q")])
def test_latch_operation_counts_the_enable_the_data_and_the_leakage(swap, slower):
    cells = swapped_arcs(made_up_latch()) if swap else made_up_latch()
    sources = made_up(cells)
    load = datasheet.unit_load(sources, TT["name"])
    slew = datasheet.unit_slew(sources, TT["name"])
    cycles = []
    for tables in cells["DLX_1"]["pins"]["Q"]["arcs"].values():
        grid = tables["cell_rise"]
        cycles.append(sum(datasheet.characterise.interpolate(
            grid.index_1, grid.index_2, tables[kind].values, slew, load)
            for kind in ("rise_power", "fall_power")) * 1e-12 + load * 1e-12 * 0.25)
    cycle = sum(cycles) / 2
    enable = (0.75 + 0.77) / 2 * 1e-15 * 0.25
    energy = enable + 0.25 * cycle + 4.5e-12 / 4096
    (row,) = rows_of(datasheet.latch_operation_block("DLX_1", sources))
    assert row[1] == slower and row[4].startswith("rise ")
    assert row[5:7] == [datasheet.energy_text(enable), datasheet.energy_text(cycle)]
    assert row[8] == datasheet.energy_text(energy)


def test_latch_operation_outside_an_arc_grid_fails():
    cells = made_up_latch()
    cells["INV_1"]["pins"]["A"]["capacitance"] = {"rise": 0.01, "fall": 0.01}
    with pytest.raises(DatasheetError, match="outside the table|leaves its table"):
        datasheet.latch_operation_block("DLX_1", made_up(cells))


# latch stages ------------------------------------------------------------------

def test_plain_latch_has_a_write_a_keeper_and_four_inverters():
    stacks, inverters = datasheet.latch_stages(CELLS["DLX_1"])
    assert stacks == [("Q1", "write from D", ("MPW", "MPWE"), ("MNW", "MNWE")),
                      ("Q1", "keeper from Q2", ("MPK", "MPKE"), ("MNK", "MNKE"))]
    assert [(output, source) for output, source, _, _ in inverters] == [
        ("GB", "GATE"), ("G", "GB"), ("Q2", "Q1"), ("Q", "Q1")]


@pytest.mark.parametrize("name", ["DLX_DICE_1", "DLXN_DICE_1"])
def test_dice_nodes_are_written_from_d_or_db_and_kept_by_their_neighbours(name):
    stacks, inverters = datasheet.latch_stages(CELLS[name])
    assert [(node, label) for node, label, _, _ in stacks] == [
        ("X1", "write from D"), ("X1", "keeper from X4 and X2"),
        ("X2", "write from DB"), ("X2", "keeper from X1 and X3"),
        ("X3", "write from D"), ("X3", "keeper from X2 and X4"),
        ("X4", "write from DB"), ("X4", "keeper from X3 and X1")]
    assert stacks[1][2:] == (("MPK1", "MPKE1"), ("MNK1", "MNKE1"))
    assert len(inverters) == 10


def test_latch_device_outside_every_stage_fails():
    cell = CELLS["DLX_1"]
    extra = dataclasses.replace(cell, netlist=cell.netlist + (("MNX", "Q2 Q VGND VNB"),))
    with pytest.raises(DatasheetError, match="MNX"):
        datasheet.latch_stages(extra)


def test_latch_node_without_its_keeper_pull_down_fails():
    cell = CELLS["DLX_1"]
    cut = dataclasses.replace(cell, netlist=tuple(device for device in cell.netlist
                                                  if device[0] not in ("MNK", "MNKE")))
    with pytest.raises(DatasheetError, match="Q1 needs one keeper stack of each type"):
        datasheet.latch_stages(cut)


# node spacing ------------------------------------------------------------------

@pytest.mark.parametrize("found, kind", [
    ([("n", 2.0, "X1WN", "X3WN"), ("p", 1.9, "X1WP", "X3WP")], "p"),
    ([("p", 1.9, "X1WP", "X3WP"), ("n", 2.0, "X1WN", "X3WN")], "p"),
    ([("n", 1.6, "X1WN", "X3WN"), ("p", 1.7, "X1WP", "X3WP")], "n"),
    ([("p", 1.7, "X1WP", "X3WP"), ("n", 1.6, "X1WN", "X3WN")], "n"),
])
def test_least_type_of_a_node_pair(found, kind):
    assert datasheet.least_type(found)[0] == kind


def spaced(measured):
    return datasheet.Sources(corners=[TT], libraries={}, run="", currents=None, sizes=None,
                             site=None, frames=None, spacing=measured)


MEASURED = {("X1", "X3", "n"): (2.0, "X1WN", "X3WN"), ("X1", "X3", "p"): (1.9, "X1WP", "X3WP"),
            ("X2", "X4", "n"): (1.6, "X2KN", "X4WN"), ("X2", "X4", "p"): (1.7, "X2WP", "X4WP")}


def test_spacing_block_gives_the_least_of_each_pair():
    text = datasheet.spacing_block("DLX_DICE_1", spaced({"DLX_DICE_1": MEASURED}))
    rows = [[cell.strip() for cell in line.split("|")[1:-1]]
            for line in text.splitlines() if line.startswith("| X")]
    assert rows == [["X1, X3", "2.000", "1.900", "1.900", "1.5", "X1WP to X3WP (p)"],
                    ["X2, X4", "1.600", "1.700", "1.600", "1.5", "X2KN to X4WN (n)"]]


@pytest.mark.parametrize("measured, message", [
    (None, "no node spacing"),
    ({}, "no node spacing"),
    ({"DLX_DICE_1": {key: value for key, value in MEASURED.items() if key[2] != "p"}},
     "lacks the p sets of X1 and X3"),
])
def test_missing_spacing_fails(measured, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.spacing_block("DLX_DICE_1", spaced(measured))


@pytest.mark.parametrize("name", ["DLX_DICE_1", "DLXN_DICE_1"])
def test_drawn_dice_spacing_is_measured_in_memory(name):
    measured = datasheet.node_spacing(name)
    assert set(measured) == {(first, second, kind) for first, second in (("X1", "X3"),
                                                                         ("X2", "X4"))
                             for kind in ("n", "p")}
    assert all(distance >= 1.5 for distance, _, _ in measured.values())


def test_spacing_of_a_layout_without_node_labels_fails():
    built, top = datasheet.layout.build("DLX_DICE_1")
    layer = built.layer(*datasheet.layout.tech.LAYERS["diff"])
    texts = [shape for shape in top.shapes(layer).each() if shape.is_text()]
    assert texts
    for shape in texts:
        top.shapes(layer).erase(shape)
    with pytest.raises(DatasheetError, match="DLX_DICE_1 node spacing"):
        datasheet.node_spacing("DLX_DICE_1", (built, top))


def test_only_the_dice_latches_get_a_spacing():
    assert [name for name in CELLS if datasheet.dice(name)] == ["DLX_DICE_1", "DLXN_DICE_1"]


# latch datasheets ----------------------------------------------------------------

LATCH_BLOCKS = ["runs", "pins", "size", "transistors", "ratio", "length", "timing",
                "constraints", "writes", "energy", "leakage", "summary", "operation"]


@pytest.mark.parametrize("name", LATCHES)
def test_latch_datasheet_holds_the_markers_of_its_blocks(name):
    text = (SHEETS / f"{name}.md").read_text()
    assert text.startswith(datasheet.banner(name))
    begun = [match.group(2) for match in datasheet.MARKER.finditer(text)
             if match.group(1) == "begin"]
    assert begun == LATCH_BLOCKS + (["spacing"] if datasheet.dice(name) else [])


def test_sources_from_a_folder_without_a_liberty_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no Liberty"):
        datasheet.load(names=["INV_1"], folder=tmp_path)


@pytest.mark.parametrize("written, fits", [
    (101.347, True),          # the LEF's 101.3472 um2 at six figures
    (101.3476, True),
    (101.348, False),         # just past half a unit in the sixth figure
    (101.346, False),
])
def test_large_area_is_held_to_six_figures(written, fits):
    cells = {"DLXN_DICE_1": {"area": written}}
    sources = datasheet.Sources(corners=[TT], libraries={TT["name"]: cells}, run="",
                                currents=None, sizes=None, site=(0.46, 4.08),
                                frames={"DLXN_DICE_1": (24.84, 4.08)})
    if fits:
        assert "101.3472" in datasheet.size_block("DLXN_DICE_1", sources)
    else:
        with pytest.raises(DatasheetError, match="area"):
            datasheet.size_block("DLXN_DICE_1", sources)


def latch_sources():
    """The made-up latches beside the committed sizes, device currents, LEF and layout."""
    cells = made_up_latch()
    frames = {name: lef.file_size(ROOT / "lef" / f"{name}.lef")
              for name in ("DLX_1", "DLX_DICE_1")}
    # the LEF sets the area, so a redrawn width does not stale this case
    for name, (width, height) in frames.items():
        cells[name]["area"] = width * height
    return datasheet.Sources(
        corners=[TT], libraries={TT["name"]: cells}, run="`make lib`, test",
        currents=datasheet.device_currents(ROOT / "doc" / "device-currents.json", [TT]),
        sizes=sizing.load(ROOT / "cells" / "sizing.toml"),
        site=lef.file_size(ROOT / "lef" / "rolv12t_site.lef"), frames=frames,
        spacing={"DLX_DICE_1": datasheet.node_spacing("DLX_DICE_1")},
        writes=datasheet.write_study(CASES / "datasheet_writes.json"))


@pytest.mark.parametrize("name, row", [
    ("DLX_1", "| Q1   | keeper from Q2 "),
    ("DLX_DICE_1", "| X1, X3 | "),
])
def test_latch_datasheet_is_generated_end_to_end(name, row):
    old, new = datasheet.datasheet(SHEETS / f"{name}.md", latch_sources())
    assert new.count("`make lib`, test") == 1
    assert new.count("`make write-study`, test") == 1
    assert row in new and "| tt, 25 C | GATE rising to Q |" in new
    assert prose(new) == prose(old)


def prose(text):
    """The lines outside every generated block, markers included."""
    kept, inside = [], False
    for line in text.splitlines():
        marker = datasheet.MARKER.fullmatch(line.strip())
        if marker:
            inside = marker.group(1) == "begin"
            kept.append(line)
        elif not inside:
            kept.append(line)
    return kept


# write study -------------------------------------------------------------------

def written(change=None):
    study = json.loads((CASES / "datasheet_writes.json").read_text())
    if change:
        change(study)
    return datasheet.Sources(corners=[TT], libraries={}, run="", currents=None, sizes=None,
                             site=None, frames=None, writes=study)


def test_writes_give_each_write_to_its_last_node_and_each_hold():
    text = datasheet.writes_block("DLX_DICE_1", written())
    assert "the run `make write-study`, test writes DLX_DICE_1" in text
    assert rows_of(text) == [["tt, 25 C", "2.50 us", "610 ns (X4)", "600 ns (X4)",
                              "630 ns (X4)", "620 ns (X4)", "yes (4.66%, X3)",
                              "yes (1.63%, X1)"]]


def study_cell(study):
    return study["corners"]["tt_025C_0v50"]["cells"]["DLX_DICE_1"]


@pytest.mark.parametrize("change, message", [
    (lambda study: study["corners"].pop("tt_025C_0v50"), "no DLX_DICE_1 at tt_025C_0v50"),
    (lambda study: study["corners"]["tt_025C_0v50"]["cells"].pop("DLX_DICE_1"),
     "no DLX_DICE_1 at"),
    (lambda study: study_cell(study)["writes"].pop("0 data"), "no 0 data write"),
    (lambda study: study_cell(study)["writes"]["1 enable"].__setitem__("time", "slow"),
     "1 enable write is not a number"),
    (lambda study: study_cell(study)["holds"]["1"].pop("holds"), "no hold of 1"),
    (lambda study: study_cell(study)["holds"]["0"].__setitem__("stray", None), "stray"),
    (lambda study: study.pop("written"), "band"),
])
def test_write_study_missing_or_garbled_fails(change, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.writes_block("DLX_DICE_1", written(change))


def test_write_study_without_a_clean_run_fails(tmp_path):
    study = json.loads((CASES / "datasheet_writes.json").read_text())
    study["run"] = study["run"] + " with local changes"
    path = tmp_path / "writes.json"
    path.write_text(json.dumps(study))
    with pytest.raises(DatasheetError, match="local changes"):
        datasheet.write_study(path)
    with pytest.raises(DatasheetError, match="no latch write study"):
        datasheet.write_study(tmp_path / "none.json")
    path.write_text("[]")
    with pytest.raises(DatasheetError, match="holds no latch write study"):
        datasheet.write_study(path)


def test_committed_write_study_names_a_clean_run_and_every_latch():
    study = datasheet.write_study(ROOT / "doc" / "latch-writes.json")
    for corner in study["corners"]:
        for name in LATCHES:
            assert datasheet.study_entry(study, corner, name)


def block(text, name):
    return text.split(f"<!-- begin {name} -->\n")[1].split(f"<!-- end {name} -->")[0]


@pytest.mark.parametrize("name", LATCHES)
def test_committed_latch_writes_block_is_up_to_date(name):
    study = datasheet.write_study(ROOT / "doc" / "latch-writes.json")
    sources = datasheet.Sources(corners=datasheet.spice.corners(), libraries={}, run="",
                                currents=None, sizes=None, site=None, frames=None,
                                writes=study)
    text = (SHEETS / f"{name}.md").read_text()
    assert block(text, "writes") == datasheet.writes_block(name, sources) + "\n"


# unresolved latch leakage ------------------------------------------------------

@pytest.mark.parametrize("nanowatts, text", [
    (1.0e-8, "10.0 aW"),              # at the floor
    (0.99e-8, "unresolved"),          # just under it
    (-1.0e-7, "unresolved"),
    (3.0e-3, "3.00 pW"),
])
def test_latch_state_under_the_floor_is_unresolved(nanowatts, text):
    assert datasheet.state_text(nanowatts) == text


def with_negative_state():
    cells = made_up_latch()
    cells["DLX_1"]["states"]["D&!GATE&Q"] = -1.0e-7
    return cells


def test_latch_mean_with_an_unresolved_state_is_unresolved():
    sources = made_up(with_negative_state())
    rows = rows_of(datasheet.leakage_block("DLX_1", sources))
    assert rows[5] == ["tt, 25 C", "D&!GATE&Q", "holding", "unresolved"]
    assert rows[6] == ["tt, 25 C", "mean", "", "unresolved"]
    assert rows_of(datasheet.summary_block("DLX_1", sources))[0][-1] == "unresolved"


def switching_energy(cells):
    """The enable and output terms of the made-up latch's energy per operation."""
    sources = made_up(cells)
    load = datasheet.unit_load(sources, TT["name"])
    slew = datasheet.unit_slew(sources, TT["name"])
    cycles = []
    for tables in cells["DLX_1"]["pins"]["Q"]["arcs"].values():
        grid = tables["cell_rise"]
        cycles.append(sum(datasheet.characterise.interpolate(
            grid.index_1, grid.index_2, tables[kind].values, slew, load)
            for kind in ("rise_power", "fall_power")) * 1e-12 + load * 1e-12 * 0.25)
    return (0.75 + 0.77) / 2 * 1e-15 * 0.25 + 0.25 * sum(cycles) / 2


def test_latch_operation_with_unresolved_leakage_is_a_bound():
    cells = with_negative_state()
    (row,) = rows_of(datasheet.latch_operation_block("DLX_1", made_up(cells)))
    assert row[7] == "unresolved" and row[9] == "unresolved"
    assert row[8] == "> " + datasheet.energy_text(switching_energy(cells))
