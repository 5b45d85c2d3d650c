# -----------------------------------------------------------------------------
# tests/test_characterise.py : grids, pickers, bisection and the run note
# -----------------------------------------------------------------------------

import json

import pytest

from rolv import arcs
from rolv import characterise as ch
from rolv.characterise import CharacterisationError
from rolv.library import CELLS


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


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_and_largest_in_both_orders(order):
    assert ch.fastest([3e-9, 1e-9][::order]) == 1e-9
    assert ch.largest([2.4e-15, 2.6e-15][::order]) == 2.6e-15


def test_fastest_or_largest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        ch.fastest([])
    with pytest.raises(CharacterisationError):
        ch.largest([])


# tables from a bench without ngspice -------------------------------------------

class Linear:
    """Stands in for a bench whose delay and slew are linear in input slew and load."""

    def __init__(self, name, own_c=1.2e-15, vdd=0.5):
        self.cell, self.own_c, self.vdd = CELLS[name], own_c, vdd
        self.slews = []

    def drive_current(self, arc, output_rises, input_value):
        return 2e-6 if output_rises else 3e-6

    def edge(self, arc, input_rises, slew, load, leakages, currents, rail=None):
        self.slews.append(slew)
        return {"delay": 1e-9 + 0.5 * slew + 400 * load, "slew": 2e-9 + 0.3 * slew + 900 * load,
                "energy": 1e-16, "charge": 1e-15}


def test_probe_slew_is_the_fastest_cv_over_i_with_own_capacitance():
    bench = Linear("INV_1")
    found = ch.tables(bench, arcs.sensitised(bench.cell), {})
    probe = (ch.LOAD_MIN + bench.own_c) * bench.vdd / 3e-6
    assert bench.slews[:4] == pytest.approx([probe] * 4)
    fastest = 2e-9 + 0.3 * probe + 900 * ch.LOAD_MIN
    assert found["arcs"][0]["slews"][0] == pytest.approx(fastest / 2)


# dispatch ---------------------------------------------------------------------

def test_one_cell_gets_its_own_session_and_several_share_one(monkeypatch, tmp_path):
    calls = []

    def timed(cell, entry, folder, netlist=None):
        calls.append(("timed", cell.name))
        return {"cell": cell.name, "cpu_s": 1.0, "runs": 2}

    def static(cells, entry, folder):
        calls.append(("static", [cell.name for cell in cells]))
        return [{"cell": cell.name, "cpu_s": 0.5, "runs": 1} for cell in cells]

    monkeypatch.setattr(ch, "characterise", timed)
    monkeypatch.setattr(ch, "static_group", static)
    entry = {"name": "tt_025C_0v50"}
    ch.task((["INV_1"], entry, str(tmp_path)))
    ch.task((["TIEHI", "TIELO"], entry, str(tmp_path)))
    assert calls == [("timed", "INV_1"), ("static", ["TIEHI", "TIELO"])]
    written = json.loads((tmp_path / "INV_1.tt_025C_0v50.json").read_text())
    assert written["runs"] == 2


# run note ---------------------------------------------------------------------

def test_committed_run_note_names_one_run():
    assert ch.run_of(ch.ROOT / "lib" / "run.txt").startswith("`make lib`, ")


@pytest.mark.parametrize("name", ["run_note_two_runs.txt", "run_note_garbled.txt",
                                  "run_note_missing.txt", "run_note_local_changes.txt"])
def test_run_note_without_one_run_fails(name):
    with pytest.raises(CharacterisationError):
        ch.run_of(ch.ROOT / "tests" / "cases" / name)
