# -----------------------------------------------------------------------------
# tests/test_liberty.py : Liberty writer, reader and specify blocks
# -----------------------------------------------------------------------------

import copy
import pathlib

import pytest

from rolv import liberty, verilog
from rolv.liberty import LibertyError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent
CORNER = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25}
SLEWS = [1e-9, 2e-9, 4e-9]
LOADS = [1e-15, 2e-15]


def grid(base):
    return [[base * (1 + row + 0.1 * column) for column in range(2)] for row in range(3)]


def inverter():
    arc = {"pin": "Y", "related": "A", "sense": "negative_unate", "when": None,
           "slews": list(SLEWS), "loads": list(LOADS),
           "cell_rise": grid(50e-9), "cell_fall": grid(40e-9),
           "rise_transition": grid(30e-9), "fall_transition": grid(20e-9),
           "rise_power": grid(6e-16), "fall_power": grid(-5e-17)}
    return {"cell": "INV_1", "corner": CORNER,
            "leakage": [{"when": "!A", "power": 1.7e-13}, {"when": "A", "power": 4.4e-12}],
            "capacitance": {"A": {"rise_capacitance": 2.58e-15, "fall_capacitance": 2.59e-15}},
            "arcs": [arc]}


def tie():
    return {"cell": "TIEHI", "corner": CORNER, "leakage": [{"when": "", "power": 3e-18}]}


def write(*results):
    return liberty.library(CORNER, list(results), {"INV_1": 5.6304, "TIEHI": 5.6304})


# writer ----------------------------------------------------------------------

def test_library_has_the_kits_conventions():
    text = write(inverter(), tie())
    for line in ('time_unit : "1ns";', 'leakage_power_unit : "1nW";',
                 'capacitive_load_unit (1, "pf");', 'voltage_map ("VPWR", 0.5);',
                 'voltage_map ("VNB", 0);', 'operating_conditions ("tt_025C_0v50")',
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 'pg_pin ("VPB")', 'function : "(!A)";', 'function : "1";'):
        assert line in text, line


def test_units_are_ns_pf_pj_nw():
    tables = liberty.read_tables(write(inverter()))
    rise = tables[("INV_1", "Y", "A", None, "cell_rise")]
    power = tables[("INV_1", "Y", "A", None, "rise_power")]
    assert rise[0][0] == pytest.approx(50.0)
    assert power[0][0] == pytest.approx(6e-4)
    text = write(inverter())
    assert "rise_capacitance : 0.00258;" in text
    assert "value : 0.0044;" in text


@pytest.mark.parametrize("table", liberty.TABLES + liberty.POWERS)
def test_missing_table_fails(table):
    result = inverter()
    del result["arcs"][0][table]
    with pytest.raises(LibertyError):
        write(result)


@pytest.mark.parametrize("garble", [
    lambda arc: arc["cell_rise"].pop(),                       # a row short
    lambda arc: arc["cell_fall"][1].pop(),                    # a column short
    lambda arc: arc["rise_transition"][0].__setitem__(0, float("nan")),
    lambda arc: arc["fall_power"][2].__setitem__(1, "0.1"),
    lambda arc: arc["slews"].reverse(),
    lambda arc: arc["loads"].__setitem__(0, 0.0),
    lambda arc: arc.__setitem__("sense", "non_unate"),
])
def test_garbled_table_fails(garble):
    result = inverter()
    garble(result["arcs"][0])
    with pytest.raises(LibertyError):
        write(result)


def test_missing_leakage_or_capacitance_fails():
    result = inverter()
    result["leakage"] = []
    with pytest.raises(LibertyError):
        write(result)
    result = inverter()
    del result["capacitance"]["A"]["fall_capacitance"]
    with pytest.raises(LibertyError):
        write(result)


def test_arc_missing_for_an_output_fails():
    result = inverter()
    result["arcs"] = []
    with pytest.raises(LibertyError):
        write(result)


def test_result_of_another_corner_fails():
    result = copy.deepcopy(inverter())
    result["corner"] = dict(CORNER, name="ss_n40C_0v50")
    with pytest.raises(LibertyError):
        write(result)


# reader ----------------------------------------------------------------------

def test_reader_returns_what_the_writer_wrote():
    tables = liberty.read_tables(write(inverter()))
    assert set(kind for *_, kind in tables) == set(liberty.TABLES + liberty.POWERS)
    assert tables[("INV_1", "Y", "A", None, "cell_fall")][2][1] == pytest.approx(40 * 3.1)


@pytest.mark.parametrize("case, reason", [("liberty_garbled_table.lib", "not a number: ' four'"),
                                          ("liberty_unread_line.lib", "unread scale")])
def test_reader_refuses_a_garbled_table(case, reason):
    with pytest.raises(LibertyError, match=reason):
        liberty.read_tables((CASES / case).read_text())


# specify ---------------------------------------------------------------------

def test_specify_takes_the_mid_grid_delays():
    tables = liberty.read_tables(write(inverter()))
    delays = verilog.paths(tables, "INV_1")
    assert delays == {("A", "Y", None): (pytest.approx(50 * 2.1), pytest.approx(40 * 2.1))}
    lines = verilog.block(delays, "lib/rolv_tt_025C_0v50.lib")
    assert "        (A => Y) = (105.000, 84.000);" in lines


def test_specify_needs_both_edges():
    tables = liberty.read_tables(write(inverter()))
    del tables[("INV_1", "Y", "A", None, "cell_fall")]
    with pytest.raises(LibertyError):
        verilog.paths(tables, "INV_1")


def test_specify_conditions():
    assert verilog.condition("A1&!B1") == "A1 & ~B1"
    with pytest.raises(LibertyError):
        verilog.condition("A1|B1")


def test_specify_block_closes_the_model():
    from rolv.library import CELLS
    lines = verilog.block({("A", "Y", None): (1.0, 2.0)}, "lib/rolv_tt_025C_0v50.lib")
    text = verilog.model(CELLS["INV_1"], lines)
    assert text.count("    specify\n") == 1
    assert text.index("assign Y = ~A;") < text.index("(A => Y) = (1.000, 2.000);") \
        < text.index("endmodule")


# limits taken over arcs ------------------------------------------------------

def two_arcs(order):
    from rolv.library import Cell
    cell = Cell("NAND_TEST", "logic", ("A", "B"), ("Y",), {"Y": "!(A&B)"})
    first = inverter()["arcs"][0]
    second = copy.deepcopy(first)
    first.update(related="A", pin="Y")
    second.update(related="B", pin="Y", slews=[s * 2 for s in SLEWS],
                  loads=[c * 4 for c in LOADS],
                  fall_transition=[[value * 3 for value in row] for row in first["fall_transition"]])
    result = {"cell": cell.name, "corner": CORNER,
              "leakage": [{"when": "", "power": 1e-12}],
              "capacitance": {pin: {"rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
                              for pin in "AB"},
              "arcs": [first, second][::order]}
    writer = liberty.Writer()
    liberty.write_cell(writer, cell, result, 1.0, liberty.limits([result]))
    return writer.text()


@pytest.mark.parametrize("order", [1, -1])
def test_output_limit_is_the_largest_load_in_both_orders(order):
    text = two_arcs(order)
    assert "max_capacitance : 0.008;" in text


@pytest.mark.parametrize("order", [1, -1])
def test_input_limit_is_its_own_arcs_slowest_slew_in_both_orders(order):
    text = two_arcs(order)
    pin_a = text[text.index('pin ("A")'):text.index('pin ("B")')]
    pin_b = text[text.index('pin ("B")'):text.index('pin ("Y")')]
    assert "max_transition : 4;" in pin_a
    assert "max_transition : 8;" in pin_b


@pytest.mark.parametrize("order", [1, -1])
def test_output_slew_limit_is_the_slowest_table_value_in_both_orders(order):
    text = two_arcs(order)
    pin_y = text[text.index('pin ("Y")'):]
    # the second arc's fall transitions are three times the first's 20 to 62 ns
    assert "max_transition : 186;" in pin_y


def arc_with_tops(slew, load):
    arc = copy.deepcopy(inverter()["arcs"][0])
    arc.update(slews=[slew / 4, slew / 2, slew], loads=[load / 2, load])
    return {"arcs": [arc]}


@pytest.mark.parametrize("order", [1, -1])
def test_library_limits_are_the_least_grid_tops_in_both_orders(order):
    results = [arc_with_tops(4e-9, 2e-15), arc_with_tops(8e-9, 1e-15)][::order]
    assert liberty.limits(results) == liberty.Limits(transition=4e-9, load=1e-15)


def test_library_without_arcs_has_no_limits():
    with pytest.raises(LibertyError, match="no characterised arc"):
        liberty.limits([tie()])


def test_header_tie_outputs_and_power_groups_carry_the_limits():
    text = write(inverter(), tie())
    assert "default_max_transition : 4;" in text
    pin_hi = text[text.index('pin ("HI")'):]
    assert "max_capacitance : 0.002;" in pin_hi and "max_transition : 4;" in pin_hi
    for group in ("leakage_power ()", "internal_power ()"):
        start = text.index(group)
        assert 'related_pg_pin : "VPWR";' in text[start:text.index("}", start)]


def test_footprints_are_written_and_read_back():
    cells = liberty.read_cells(write(inverter(), tie()))["cells"]
    assert cells["INV_1"]["footprint"] == "rolv_inv"
    assert cells["TIEHI"]["footprint"] == "rolv_tiehi"
    assert cells["INV_1"]["pins"]["Y"]["max_capacitance"] == pytest.approx(0.002)


def test_garbled_output_limit_fails():
    text = write(inverter()).replace("max_capacitance : 0.002;", "max_capacitance : 2fF;")
    with pytest.raises(LibertyError, match="max_capacitance"):
        liberty.read_cells(text)


def test_footprint_is_the_family_and_keeps_hardened_apart():
    from rolv.library import Cell
    plain, hardened = Cell("DLX_1", "logic"), Cell("DLX_DICE_1", "logic")
    assert plain.footprint == "rolv_dlx" and hardened.footprint == "rolv_dlx_dice"
    assert Cell("FILL_1", "fill").footprint == Cell("FILL_4", "fill").footprint


@pytest.mark.parametrize("corner", ["tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"])
def test_committed_library_gives_every_output_its_limits(corner):
    found = liberty.read_cells((ROOT / "lib" / f"rolv_{corner}.lib").read_text())
    for name, cell in found["cells"].items():
        for pin, entry in cell["pins"].items():
            if entry["direction"] == "output":
                assert entry["max_transition"] > 0 and entry["max_capacitance"] > 0, (name, pin)


def test_committed_library_never_lets_a_footprint_unharden_a_cell():
    from rolv.library import CELLS
    found = liberty.read_cells((ROOT / "lib" / "rolv_tt_025C_0v50.lib").read_text())["cells"]
    families = {}
    for name, cell in found.items():
        assert cell["footprint"] == CELLS[name].footprint
        families.setdefault(cell["footprint"], []).append(CELLS[name])
    for members in families.values():
        assert len({"DICE" in cell.name for cell in members}) == 1
        assert len({(cell.inputs, cell.outputs, tuple(cell.function.items()))
                    for cell in members}) == 1

