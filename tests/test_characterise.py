# -----------------------------------------------------------------------------
# tests/test_characterise.py : grids, pickers, bisection and the run note
# -----------------------------------------------------------------------------

import json
import math

import numpy as np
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
    with pytest.raises(CharacterisationError):
        ch.spaced(low, high)


def test_slew_grid_closes_up_towards_the_slow_end():
    grid = ch.spaced(1e-9, 100e-9)
    assert len(grid) == ch.GRID
    assert grid[0] == pytest.approx(1e-9) and grid[-1] == pytest.approx(100e-9)
    ratios = [b / a for a, b in zip(grid, grid[1:])]
    assert all(b < a for a, b in zip(ratios, ratios[1:]))
    assert grid[ch.GRID // 2] == pytest.approx(1e-9 * 100 ** (0.5 ** ch.SLEW_SPACING))
    assert ch.spaced(1e-9, 100e-9, power=1.0) == pytest.approx(ch.geometric(1e-9, 100e-9))


@pytest.mark.parametrize("count, power", [(1, 0.65), (9, 0.0)])
def test_slew_grid_without_points_or_spread_fails(count, power):
    with pytest.raises(CharacterisationError):
        ch.spaced(1e-9, 100e-9, count, power)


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


# squares where a table bends -----------------------------------------------------

AXIS = [1.0, 2.0, 4.0, 8.0]


def plane():
    return [[1.0 + 0.5 * x + 0.25 * y for y in AXIS] for x in AXIS]


def test_a_plane_has_no_bend():
    along_1, along_2 = ch.bends(AXIS, AXIS, plane())
    assert np.all(np.isnan(along_1[[0, -1], :])) and np.all(np.isnan(along_2[:, [0, -1]]))
    assert np.nanmax(along_1) == pytest.approx(0.0, abs=1e-12)
    assert np.nanmax(along_2) == pytest.approx(0.0, abs=1e-12)


def test_bend_is_the_share_off_the_line_through_the_neighbours():
    table = plane()
    table[1][2] *= 1.1
    along_1, along_2 = ch.bends(AXIS, AXIS, table)
    assert along_1[1][2] == pytest.approx(0.1 / 1.1)
    assert along_2[1][2] == pytest.approx(0.1 / 1.1)
    assert along_1[2][2] > 0 and along_1[2][1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_the_more_bent_square_comes_first_in_both_orders(order):
    wide = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    table = [[1.0 + 0.5 * x + 0.25 * y for y in wide] for x in wide]
    near, far = (1.05, 1.2)[::order]
    table[1][1] *= near
    table[4][4] *= far
    (picked,) = ch.bent_squares(wide, wide, table, 1)
    assert (min(picked) >= 3) == (far > near)
    assert (max(picked) <= 1) == (near > far)


def test_square_between_two_bent_points_ranks_first():
    table = plane()
    table[1][1] *= 1.1
    table[2][1] *= 1.1
    assert ch.bent_squares(AXIS, AXIS, table, 2)[0] in ((1, 0), (1, 1))


@pytest.mark.parametrize("garble", ["ragged", "nan", "small", "falling", "rows"])
def test_garbled_table_fails(garble):
    index_1, index_2, table = list(AXIS), list(AXIS), plane()
    if garble == "ragged":
        table[2] = table[2][:-1]
    elif garble == "nan":
        table[1][1] = float("nan")
    elif garble == "small":
        index_1, table = AXIS[:2], table[:2]
    elif garble == "falling":
        index_2 = [1.0, 4.0, 2.0, 8.0]
    else:
        table = table[:-1]
    with pytest.raises(CharacterisationError):
        ch.bent_squares(index_1, index_2, table, 1)


@pytest.mark.parametrize("count", [0, 10])
def test_square_count_outside_the_table_fails(count):
    with pytest.raises(CharacterisationError):
        ch.bent_squares(AXIS, AXIS, plane(), count)


def test_square_centre_is_geometric():
    assert ch.centre(AXIS, [3.0, 12.0], (1, 0)) == pytest.approx((2 ** 1.5, 6.0))


# halving the timing step -------------------------------------------------------

def point(slew, stop, step=1.0):
    return {"slew": slew, "result": {"stop": stop, "step": step}}


@pytest.mark.parametrize("order", [1, -1])
def test_halving_takes_the_sharpest_ramp_and_the_longest_run_in_both_orders(order):
    sharp, long, plain = point(2.0, 10.0, 4.0), point(9.0, 500.0), point(8.0, 20.0)
    points = [sharp, long, plain][::order]
    assert ch.halving_points(points) == [sharp, long]


def test_halving_takes_the_longest_run_besides_the_sharpest_ramp():
    sharp, other = point(1.0, 900.0), point(9.0, 20.0)
    assert ch.halving_points([sharp, other]) == [sharp, other]


def test_halving_without_two_points_fails():
    with pytest.raises(CharacterisationError):
        ch.halving_points([point(1.0, 2.0)])


class Quiet:
    """Stands in for the bench of a one-input cell: leakage only."""

    own_c, runs = 1e-15, 0

    def __init__(self, *args):
        pass

    def leakage(self, state):
        return 1e-12

    def close(self):
        pass


def moved_by(monkeypatch, move):
    checks = [{"arc": "A->Y", "edge": "rise", "table": table, "square": [0, 0], "slew": 1e-9,
               "load": 1e-15, "simulated": 1.0, "interpolated": 1.0, "error": 0.0,
               "within": True} for table in ("cell_rise", "rise_transition")]
    halving = [{"arc": "A->Y", "edge": "rise", "slew": 1e-9, "load": 1e-15, "step": 1e-12,
                "delay_move": 0.0, "slew_move": move}]
    monkeypatch.setattr(ch, "Bench", Quiet)
    monkeypatch.setattr(ch, "tables", lambda *args: {"arcs": [], "capacitance": {},
                                                     "checks": checks, "halving": halving})
    return ch.characterise(CELLS["INV_1"], {"name": "tt_025C_0v50"}, None)


def test_halving_just_past_its_limit_fails(monkeypatch):
    assert moved_by(monkeypatch, ch.HALVING * 0.99)["halving"][0]["slew_move"] < ch.HALVING
    with pytest.raises(CharacterisationError, match="halving"):
        moved_by(monkeypatch, ch.HALVING * 1.01)


def test_summary_takes_the_worst_square_of_each_table_in_both_orders():
    def made(table, share):
        return {"arc": "A->Y", "edge": "rise", "table": table, "square": [1, 2], "slew": 1e-9,
                "load": 1e-15, "simulated": 1.0, "interpolated": 1.0 + share, "error": share,
                "within": True}
    for order in (1, -1):
        checks = [made("cell_rise", 0.01), made("cell_rise", 0.02),
                  made("rise_transition", 0.03), made("rise_transition", 0.005)][::order]
        halving = [{"delay_move": 0.0002, "slew_move": 0.0001},
                   {"delay_move": 0.0001, "slew_move": 0.0004}][::order]
        found = ch.summary({"cell": "INV_1", "corner": {"name": "tt"}, "checks": checks,
                            "halving": halving})
        assert found["delay"]["share"] == pytest.approx(0.02)
        assert found["slew"]["share"] == pytest.approx(0.03)
        assert found["halving"]["delay_move"] == 0.0002
        assert found["halving"]["slew_move"] == 0.0004
        assert found["squares"] == 2


def test_summary_without_checks_or_halving_fails():
    with pytest.raises(CharacterisationError):
        ch.summary({"cell": "INV_1", "corner": {"name": "tt"}, "checks": [], "halving": []})
    checks = [{"table": table, "simulated": 1.0, "error": 0.0, "arc": "A->Y", "edge": "rise",
               "square": [0, 0], "slew": 1.0, "load": 1.0, "interpolated": 1.0}
              for table in ("cell_rise", "rise_transition")]
    with pytest.raises(CharacterisationError):
        ch.summary({"cell": "INV_1", "corner": {"name": "tt"}, "checks": checks, "halving": []})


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
        self.slews, self.timed = [], []

    def drive_current(self, arc, output_rises, input_value):
        return 2e-6 if output_rises else 3e-6

    def timing(self, arc, input_rises, slew, load, step, stop, pieces=None):
        self.timed.append((slew, load, step, stop, pieces))
        return {"delay": 1e-9 + 0.5 * slew + 400 * load, "slew": 2e-9 + 0.3 * slew + 900 * load}

    def edge(self, arc, input_rises, slew, load, leakages, currents, rail=None):
        self.slews.append(slew)
        found = self.timing(arc, input_rises, slew, load, None, None)
        self.timed.pop()
        return dict(found, energy=1e-16, charge=1e-15, step=found["slew"] / 80,
                    stop=3 * found["slew"] + slew)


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


# refinement ---------------------------------------------------------------------

class Bump(Linear):
    """A bench whose output slew has a narrow bump along the input slew, which a 9-point
    axis misses between its points."""

    def __init__(self, name, height, width):
        super().__init__(name)
        self.height, self.width, self.corner = height, width, {"name": "tt_025C_0v50"}

    def timing(self, arc, input_rises, slew, load, step, stop, pieces=None):
        self.timed.append((slew, load, step, stop, pieces))
        base = 2e-9 + 900 * load
        bump = 1 + self.height * math.exp(-(math.log(slew / 1.5e-9) / self.width) ** 2)
        return {"delay": 1e-9 + 0.5 * slew + 400 * load, "slew": base * bump}


def test_a_smooth_table_keeps_its_grid():
    bench = Linear("INV_1")
    found = ch.tables(bench, arcs.sensitised(bench.cell), {})
    assert len(found["arcs"][0]["slews"]) == len(found["arcs"][0]["loads"]) == ch.GRID
    assert not any(check["refine"] for check in found["checks"])


@pytest.mark.parametrize("height, width, count", [(0.2, 0.05, 11), (0.3, 0.03, 13)])
def test_a_bent_table_is_split_in_pairs_about_its_middle(height, width, count):
    found = ch.tables(Bump("INV_1", height, width), arcs.sensitised(CELLS["INV_1"]), {})
    arc = found["arcs"][0]
    base = ch.spaced(arc["slews"][0], arc["slews"][-1])
    assert len(arc["slews"]) == count and len(arc["loads"]) == ch.GRID
    assert all(any(value == pytest.approx(point) for value in arc["slews"]) for point in base)
    assert arc["slews"][count // 2] == pytest.approx(base[ch.GRID // 2])
    assert len(arc["cell_rise"]) == len(arc["fall_transition"]) == count
    assert not any(check["refine"] for check in found["checks"])


def test_a_bump_too_narrow_to_split_in_its_count_fails():
    with pytest.raises(CharacterisationError, match="after 2 splits"):
        ch.tables(Bump("INV_1", 1.0, 0.02), arcs.sensitised(CELLS["INV_1"]), {})


@pytest.mark.parametrize("order", [1, -1])
def test_pairing_adds_the_most_bent_interval_on_the_short_side(order):
    points = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    score = [0.1, 0.5, 0.2, 0.0, 0.3, 0.4]
    assert ch.paired(points, [0], score) == [0, 5]
    assert ch.paired(points, [4], score) == [1, 4]
    assert ch.paired(points, [4, 0][::order], score) == [0, 4]
    assert ch.paired(points, [0, 1][::order], score) == [0, 1, 4, 5]


@pytest.mark.parametrize("points, chosen, score", [
    ([1.0, 2.0, 3.0, 4.0], [0], [0.0] * 3),           # no middle point
    ([1.0, 2.0, 3.0], [2], [0.0] * 2),                # no such interval
    ([1.0, 2.0, 3.0], [0], [0.0] * 3),                # a score too many
])
def test_pairing_a_garbled_axis_fails(points, chosen, score):
    with pytest.raises(CharacterisationError):
        ch.paired(points, chosen, score)


def test_split_adds_geometric_centres():
    assert ch.split([1.0, 4.0, 16.0], [0, 1]) == pytest.approx([1.0, 2.0, 4.0, 8.0, 16.0])


def test_split_axis_follows_the_larger_bend_in_both_orders():
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    bent_along_slews = [[1.0, 1.0, 1.0], [3.0, 3.0, 3.0], [1.0, 1.0, 1.0]]
    bent_along_loads = [list(row) for row in zip(*bent_along_slews)]
    assert ch.split_axis(slews, loads, [bent_along_slews], (0, 0)) == 0
    assert ch.split_axis(slews, loads, [bent_along_loads], (0, 0)) == 1


@pytest.mark.parametrize("quantity, bar", [("delay", 0.02), ("slew", 0.03)])
def test_split_just_past_each_bar(quantity, bar):
    simulated = 1e-6
    assert not ch.needs_split(simulated, simulated * (1 + bar * 0.99), quantity)
    assert ch.needs_split(simulated, simulated * (1 + bar * 1.01), quantity)
    assert ch.needs_split(simulated, simulated * (1 - bar * 1.01), quantity)


def test_a_miss_under_the_absolute_floor_never_splits():
    assert not ch.needs_split(10e-12, 11.9e-12, "delay")
    assert ch.needs_split(10e-12, 12.1e-12, "delay")
