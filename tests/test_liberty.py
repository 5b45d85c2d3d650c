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



# latches -----------------------------------------------------------------------

def latch(name="DLX_1", gate="GATE"):
    data = {"pin": "Q", "related": "D", "sense": "positive_unate", "when": None,
            "timing_type": "combinational", "slews": list(SLEWS), "loads": list(LOADS),
            "cell_rise": grid(50e-9), "cell_fall": grid(40e-9),
            "rise_transition": grid(30e-9), "fall_transition": grid(20e-9),
            "rise_power": grid(6e-16), "fall_power": grid(5e-16)}
    opening = dict(data, related=gate, sense="non_unate",
                   timing_type="rising_edge" if gate == "GATE" else "falling_edge",
                   cell_rise=grid(60e-9), cell_fall=grid(70e-9))
    slews = [1e-9, 2e-9, 4e-9]
    table = [[1e-9 * (row - column) for column in range(3)] for row in range(3)]
    constraints = {"related": gate, "gate_slews": slews, "data_slews": slews,
                   "setup_rise": table, "setup_fall": table,
                   "hold_rise": [[-value for value in row] for row in table],
                   "hold_fall": table, "pulse_width": 8e-9}
    states = ["!D&G&!Q", "D&G&Q", "!D&!G&!Q", "D&!G&!Q", "!D&!G&Q", "D&!G&Q"]
    return {"cell": name, "corner": CORNER,
            "leakage": [{"when": state.replace("G", gate), "power": 3e-12} for state in states],
            "capacitance": {pin: {"rise_capacitance": 7e-16, "fall_capacitance": 7.1e-16}
                            for pin in ("D", gate)},
            "arcs": [data, opening], "constraints": constraints}


def write_latch(*results):
    return liberty.library(CORNER, list(results), {"DLX_1": 20.0, "DLXN_DICE_1": 40.0})


def test_latch_groups_are_written_and_read_back():
    text = write_latch(latch(), latch("DLXN_DICE_1", "GATE_N"))
    assert 'latch ("IQ","IQ_N") {' in text and 'function : "IQ";' in text
    cells = liberty.read_cells(text)["cells"]
    plain, inverted = cells["DLX_1"], cells["DLXN_DICE_1"]
    assert plain["latch"] == {"enable": "GATE", "data_in": "D"}
    assert inverted["latch"] == {"enable": "!GATE_N", "data_in": "D"}
    assert plain["pins"]["GATE"]["clock"] and not plain["pins"]["D"]["clock"]
    assert plain["pins"]["GATE"]["min_pulse_width"] == {"high": pytest.approx(8.0)}
    assert inverted["pins"]["GATE_N"]["min_pulse_width"] == {"low": pytest.approx(8.0)}
    assert set(plain["pins"]["D"]["constraints"]) == {("GATE", "setup_falling"),
                                                     ("GATE", "hold_falling")}
    assert set(inverted["pins"]["D"]["constraints"]) == {("GATE_N", "setup_rising"),
                                                        ("GATE_N", "hold_rising")}
    hold = plain["pins"]["D"]["constraints"][("GATE", "hold_falling")]["rise_constraint"]
    assert hold.values[2][0] == pytest.approx(-2.0) and hold.index_1[2] == pytest.approx(4.0)
    assert set(plain["pins"]["Q"]["arcs"]) == {("D", None), ("GATE", None)}
    assert plain["footprint"] == "rolv_dlx" and inverted["footprint"] == "rolv_dlxn_dice"
    assert "constraint_3x3" in text and "related_pin_transition" in text


@pytest.mark.parametrize("garble", [
    lambda result: result.pop("constraints"),
    lambda result: result["constraints"].pop("hold_fall"),
    lambda result: result["constraints"].__setitem__("related", "D"),
    lambda result: result["constraints"]["setup_rise"][1].pop(),
    lambda result: result["constraints"].__setitem__("pulse_width", 0.0),
    lambda result: result["constraints"].__setitem__("pulse_width", "wide"),
    lambda result: result["arcs"][1].__setitem__("sense", "positive_unate"),
    lambda result: result["arcs"][1].__setitem__("timing_type", "clear"),
])
def test_garbled_latch_result_fails(garble):
    result = latch()
    garble(result)
    with pytest.raises(LibertyError):
        write_latch(result)


@pytest.mark.parametrize("old, new, reason", [
    ('        latch ("IQ","IQ_N") {\n            enable : "GATE";\n'
     '            data_in : "D";\n        }\n', "", "no latch group"),
    ('enable : "GATE";', "", "no enable"),
    ('enable : "GATE";', 'enable : "CLK";', "names pins"),
    ('latch ("IQ","IQ_N")', 'latch ("IQ")', "not of IQ"),
    ("clock : true;", "", "not a clock"),
    ("min_pulse_width_high : 8;", "", "no pulse width"),
    ("min_pulse_width_high : 8;", "min_pulse_width_high : -8;", "not positive"),
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "no hold_falling"),
    ("timing_type : setup_falling;", "timing_type : recovery_falling;", "not a setup"),
    ('fall_constraint ("constraint_3x3")', 'fall_power ("constraint_3x3")', "unread"),
    ("timing_type : rising_edge;", "timing_type : rising;", "rising"),
])
def test_reader_refuses_a_garbled_or_missing_latch_group(old, new, reason):
    text = write_latch(latch())
    assert old in text
    with pytest.raises(LibertyError, match=reason):
        liberty.read_cells(text.replace(old, new, 1))


def test_reader_refuses_a_constraint_table_with_a_word():
    text = write_latch(latch())
    start = text.index('rise_constraint ("constraint_3x3")')
    values = text.index("values(", start)
    garbled = text[:values] + 'values("1, x, 3", \\' + text[text.index("\n", values):]
    with pytest.raises(LibertyError):
        liberty.read_cells(garbled)


def test_latch_specify_takes_the_middle_of_every_table():
    from rolv.library import RECORDS
    found = liberty.read_cells(write_latch(latch()))["cells"]["DLX_1"]
    lines = verilog.latch_block(found, RECORDS["DLX_1"], "lib/rolv_tt_025C_0v50.lib")
    assert "        (D => Q) = (105.000, 84.000);" in lines
    assert "        (posedge GATE => (Q +: D)) = (126.000, 147.000);" in lines
    assert "        $setuphold (negedge GATE, posedge D, 0.000, -0.000);" in lines
    assert "        $setuphold (negedge GATE, negedge D, 0.000, 0.000);" in lines
    assert "        $width (posedge GATE, 8.000);" in lines
    text = verilog.model(RECORDS["DLX_1"], lines)
    assert "    always @* if (GATE) IQ = D;" in text and "    assign Q = IQ;" in text


def test_inverted_latch_specify_uses_the_other_edges():
    from rolv.library import RECORDS
    found = liberty.read_cells(write_latch(latch("DLXN_DICE_1", "GATE_N")))["cells"]
    lines = verilog.latch_block(found["DLXN_DICE_1"], RECORDS["DLXN_DICE_1"], "lib/x.lib")
    assert any(line.startswith("        (negedge GATE_N => (Q +: D))") for line in lines)
    assert any(line.startswith("        $setuphold (posedge GATE_N, posedge D,")
               for line in lines)
    assert "        $width (negedge GATE_N, 8.000);" in lines
    assert "always @* if (~GATE_N) IQ = D;" in verilog.model(RECORDS["DLXN_DICE_1"], lines)


def test_latch_missing_from_the_liberty_gets_no_specify_block():
    from rolv.library import RECORDS
    assert verilog.latch_block(None, RECORDS["DLX_1"], "lib/x.lib") == []


@pytest.mark.parametrize("remove", [
    lambda found: found.__setitem__("latch", None),
    lambda found: found["pins"]["Q"]["arcs"].pop(("GATE", None)),
    lambda found: found["pins"]["D"]["constraints"].pop(("GATE", "hold_falling")),
    lambda found: found["pins"]["GATE"]["min_pulse_width"].clear(),
])
def test_latch_specify_without_a_table_fails(remove):
    from rolv.library import RECORDS
    found = liberty.read_cells(write_latch(latch()))["cells"]["DLX_1"]
    remove(found)
    with pytest.raises(LibertyError):
        verilog.latch_block(found, RECORDS["DLX_1"], "lib/x.lib")
