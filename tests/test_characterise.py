# -----------------------------------------------------------------------------
# tests/test_characterise.py : arcs, measurements and pickers
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from rolv import characterise as ch
from rolv.characterise import CharacterisationError
from rolv.library import CELLS, Cell

VDD = 0.5

AOI21 = Cell("AOI21_TEST", "logic", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2)|B1)"})
XOR2 = Cell("XOR2_TEST", "logic", ("A", "B"), ("X",), {"X": "A^B"})


# functions -------------------------------------------------------------------

@pytest.mark.parametrize("function, values, expected", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A", {"A": 1}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!A&B", {"A": 1, "B": 1}, 0),
])
def test_evaluate(function, values, expected):
    assert ch.evaluate(function, values) == expected


@pytest.mark.parametrize("function", ["A +", "A && B", "A;B", "(A", "import os"])
def test_garbled_function_fails(function):
    with pytest.raises(CharacterisationError):
        ch.evaluate(function, {"A": 1, "B": 0, "import": 0, "os": 0})


def test_unknown_pin_fails():
    with pytest.raises(CharacterisationError):
        ch.evaluate("A&C", {"A": 1})


# arcs ------------------------------------------------------------------------

def test_inverter_and_buffer_have_one_arc_without_when():
    (inverter,) = ch.arcs(CELLS["INV_1"])
    (buffer,) = ch.arcs(CELLS["BUF_2"])
    assert (inverter.sense, inverter.when) == ("negative_unate", None)
    assert (buffer.sense, buffer.when) == ("positive_unate", None)


def test_cells_without_inputs_have_no_arc():
    for name in ("TIEHI", "TIELO", "TAP", "FILL_1"):
        assert ch.arcs(CELLS[name]) == []


def test_every_sensitising_side_state_is_its_own_when_arc():
    found = {(arc.related, arc.when) for arc in ch.arcs(AOI21)}
    assert found == {
        ("A1", None), ("A2", None),
        ("B1", "!A1&!A2"), ("B1", "!A1&A2"), ("B1", "A1&!A2"),
    }
    assert {arc.sense for arc in ch.arcs(AOI21)} == {"negative_unate"}


def test_xor_side_states_set_the_sense():
    senses = {(arc.related, arc.when): arc.sense for arc in ch.arcs(XOR2)}
    assert senses[("A", "!B")] == "positive_unate"
    assert senses[("A", "B")] == "negative_unate"


def test_output_edge_follows_the_sense():
    (inverter,) = ch.arcs(CELLS["INV_1"])
    assert inverter.output_rises(False) and not inverter.output_rises(True)


# crossings -------------------------------------------------------------------

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.4])
    assert ch.crossing(time, values, 0.3, rising=True) == pytest.approx(1.5)


def test_crossing_takes_the_first_in_its_sense():
    time = np.arange(6.0)
    values = np.array([0.0, 0.5, 0.0, 0.5, 0.5, 0.0])
    assert ch.crossing(time, values, 0.25, rising=True) == pytest.approx(0.5)
    assert ch.crossing(time, values, 0.25, rising=False) == pytest.approx(1.5)
    assert ch.crossing(time, values, 0.25, rising=True, after=2.0) == pytest.approx(2.5)


def test_missing_crossing_fails():
    time = np.arange(3.0)
    with pytest.raises(CharacterisationError):
        ch.crossing(time, np.array([0.0, 0.1, 0.2]), 0.25, rising=True)


# one edge --------------------------------------------------------------------

def edge(end=1.0, start=0.0, supply=1e-9, source=-1e-9, count=1001):
    """A rising output, ramp from 0 to 1 s, as the bench's columns."""
    time = np.linspace(0.0, 10.0, count)
    output = VDD * np.clip(start + (end - start) * (time - 2.0) / 4.0, min(start, end),
                           max(start, end))
    input_wave = VDD * np.clip(1 - time, 0, 1)
    return np.column_stack([time, input_wave, output,
                            np.full(count, -supply), np.zeros(count), np.full(count, source)])


def test_edge_measures_delay_slew_energy_and_charge():
    result = ch.measure_edge(edge(), VDD, 0.0, 1.0, True, 1e-15, 0.0, 0.0)
    assert result["delay"] == pytest.approx(4.0 - 0.5, rel=1e-6)
    assert result["slew"] == pytest.approx(0.6 * 4.0, rel=1e-6)
    assert result["energy"] == pytest.approx(VDD * 1e-9 * 10.0 - 1e-15 * VDD ** 2, rel=1e-6)
    assert result["charge"] == pytest.approx(1e-9 * 10.0, rel=1e-6)


def test_leakage_is_taken_from_the_energy():
    plain = ch.measure_edge(edge(), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)
    leaky = ch.measure_edge(edge(), VDD, 0.0, 1.0, True, 0.0, 1e-12, 3e-12)
    # output crosses mid-rail at 4 s in a 10 s window
    assert plain["energy"] - leaky["energy"] == pytest.approx(1e-12 * 4 + 3e-12 * 6, rel=1e-6)


def test_output_just_short_of_its_rail_fails():
    ch.measure_edge(edge(end=1 - ch.RAIL + 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)
    with pytest.raises(CharacterisationError, match="window too short"):
        ch.measure_edge(edge(end=1 - ch.RAIL - 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)


def test_output_starting_off_its_rail_fails():
    ch.measure_edge(edge(start=ch.RAIL - 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)
    with pytest.raises(CharacterisationError, match="starts"):
        ch.measure_edge(edge(start=ch.RAIL + 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)


# grids and pickers -----------------------------------------------------------

def test_geometric_grid():
    grid = ch.geometric(0.5e-15, 32e-15)
    assert len(grid) == ch.GRID
    assert grid[0] == pytest.approx(0.5e-15) and grid[-1] == pytest.approx(32e-15)
    assert grid[1] / grid[0] == pytest.approx(grid[-1] / grid[-2])


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (2.0, 1.0), (1.0, 1.0)])
def test_empty_grid_fails(low, high):
    with pytest.raises(CharacterisationError):
        ch.geometric(low, high)


@pytest.mark.parametrize("slews", [[1e-9, 8e-9], [8e-9, 1e-9]])
def test_slew_range_in_both_orders(slews):
    assert ch.slew_range(slews) == (0.5e-9, 8e-9)


def test_slew_range_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        ch.slew_range([])


def test_interpolation_between_grid_points():
    table = [[1.0, 3.0], [5.0, 7.0]]
    assert ch.interpolate([1, 2], [10, 20], table, 1.5, 15) == pytest.approx(4.0)
    assert ch.interpolate([1, 2], [10, 20], table, 2, 10) == pytest.approx(5.0)
    with pytest.raises(CharacterisationError):
        ch.interpolate([1, 2], [10, 20], table, 2.5, 15)


def test_interpolation_limit_just_past_each_bound():
    assert ch.within(1.0, 1.0499)
    assert not ch.within(1.0, 1.0501)
    # below 40 ps the 2 ps floor decides
    assert ch.within(10e-12, 11.99e-12)
    assert not ch.within(10e-12, 12.01e-12)


def check(simulated, error):
    return {"simulated": simulated, "error": error}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_in_both_orders(order):
    checks = [check(1.0, 0.01), check(2.0, 0.06)][::order]
    assert ch.worst(checks) == check(2.0, 0.06)


def test_worst_of_no_checks_fails():
    with pytest.raises(CharacterisationError):
        ch.worst([])


# bisection -------------------------------------------------------------------

def test_bisection_stops_at_its_count():
    calls = []

    def passes(value):
        calls.append(value)
        return value < 0.3

    low, high = ch.bisect(passes, 0.0, 1.0, 6)
    assert len(calls) == 6
    assert low < 0.3 <= high
    assert high - low == pytest.approx(1 / 64)


def test_bisection_without_steps_fails():
    with pytest.raises(CharacterisationError):
        ch.bisect(lambda value: True, 0.0, 1.0, 0)


# extracted netlists ----------------------------------------------------------

def test_subcircuit_reads_ports_and_own_capacitance(tmp_path):
    path = tmp_path / "INV_1.spice"
    path.write_text(
        ".subckt INV_1 A VGND VNB VPB VPWR Y\n"
        "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
        "Cw0 A Y 1e-15\n.ends INV_1\n")
    ports, own = ch.subcircuit(path, "INV_1")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert own == pytest.approx(1e-15 + 3 * ch.DEVICE_C)


def test_subcircuit_with_garbled_device_fails(tmp_path):
    path = tmp_path / "INV_1.spice"
    path.write_text(".subckt INV_1 A Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(CharacterisationError):
        ch.subcircuit(path, "INV_1")


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        ch.subcircuit(tmp_path / "none.spice", "INV_1")
    path = tmp_path / "other.spice"
    path.write_text(".subckt BUF_2 A X\n.ends\n")
    with pytest.raises(CharacterisationError):
        ch.subcircuit(path, "INV_1")


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_and_largest_in_both_orders(order):
    assert ch.fastest([3e-9, 1e-9][::order]) == 1e-9
    assert ch.largest([2.4e-15, 2.6e-15][::order]) == 2.6e-15


def test_fastest_or_largest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        ch.fastest([])
    with pytest.raises(CharacterisationError):
        ch.largest([])


# run note ---------------------------------------------------------------------

def test_committed_run_note_names_one_run():
    assert ch.run_of(ch.ROOT / "lib" / "run.txt").startswith("`make lib`, ")


@pytest.mark.parametrize("name", ["run_note_two_runs.txt", "run_note_garbled.txt",
                                  "run_note_missing.txt"])
def test_run_note_without_one_run_fails(name):
    with pytest.raises(CharacterisationError):
        ch.run_of(ch.ROOT / "tests" / "cases" / name)


# window extension -----------------------------------------------------------------

class Settling:
    """Stands in for a session whose output settles only in windows of `needed` or more."""

    def __init__(self, needed):
        self.needed, self.windows = needed, []

    def send(self, *commands):
        return ""

    def analyse(self, command):
        self.windows.append(float(command.split()[2]))

    def waves(self, *vectors):
        window = self.windows[-1]
        time = np.linspace(0.0, window, 1001)
        share = min(1.0, window / self.needed)
        output = VDD * np.clip(share * time / window * 1.25, 0.0, share)
        return np.column_stack([time, np.zeros_like(time), output, np.zeros_like(time),
                                np.zeros_like(time), np.zeros_like(time)])


def settling_bench(needed):
    bench = object.__new__(ch.Bench)
    bench.cell, bench.corner, bench.vdd = CELLS["INV_1"], {"name": "tt"}, VDD
    bench.own_c, bench.runs, bench.session = 0.0, 0, Settling(needed)
    bench.ports = CELLS["INV_1"].ports
    return bench


def window_edge(bench, rail=ch.RAIL):
    arc = ch.arcs(bench.cell)[0]
    currents = {(arc, True): 1e-9, (arc, False): 1e-9}
    leakages = {ch.key(state): 0.0 for state in ch.states(bench.cell.inputs)}
    return bench.edge(arc, False, 1e-9, 1e-15, leakages, currents, rail=rail)


def test_a_window_that_ends_before_the_output_settles_is_doubled():
    first = 1e-9 / 0.6 + ch.SETTLE * 1e-15 * VDD / 1e-9
    bench = settling_bench(3.5 * first)
    result = window_edge(bench)
    assert result["extensions"] == 2
    assert bench.session.windows == pytest.approx([first, 2 * first, 4 * first])


def test_window_doubling_stops_at_its_count():
    first = 1e-9 / 0.6 + ch.SETTLE * 1e-15 * VDD / 1e-9
    last = first * 2 ** ch.EXTENSIONS
    assert window_edge(settling_bench(last * 0.99))["extensions"] == ch.EXTENSIONS
    bench = settling_bench(last * 1.05)
    with pytest.raises(CharacterisationError, match="window too short"):
        window_edge(bench)
    assert len(bench.session.windows) == ch.EXTENSIONS + 1
    reported = window_edge(settling_bench(last * 1.05), rail=None)
    assert reported["extensions"] == ch.EXTENSIONS and reported["end_error"] > ch.RAIL
