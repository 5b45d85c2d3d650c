# -----------------------------------------------------------------------------
# tests/test_constraint_bench.py : points, runs and figures of the constraint bench
# -----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from rolv import liberty
from rolv.benches import constraints as cb
from rolv.benches.constraints import ConstraintError, Point
from rolv.library import RECORDS

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.5


def point(kind="hold", rises=False, value=-10e-9, gate=1e-9, data=1e-9, delay=5e-9):
    return Point(kind, rises, gate, data, value, delay)


def read(name="datasheet_dlx.lib"):
    return liberty.read_cells((CASES / name).read_text())["cells"]


# points of the Liberty ---------------------------------------------------------

@pytest.mark.parametrize("value, offset", [(-10e-9, -9.5e-9), (10e-9, 10.5e-9),
                                           (1e-11, 1.2e-11), (-1e-11, -0.8e-11)])
def test_offset_moves_towards_the_passing_side(value, offset):
    assert point(value=value).offset == pytest.approx(offset)


def test_margin_floor_just_either_side():
    # 5% of 40 ps is exactly the 2 ps floor
    assert point(value=40.1e-12).offset == pytest.approx(40.1e-12 * 1.05)
    assert point(value=39.9e-12).offset == pytest.approx(39.9e-12 + 2e-12)


def test_expected_value_of_each_kind():
    assert point("setup", True).expected == 1 and point("setup", False).expected == 0
    assert point("hold", True).expected == 0 and point("hold", False).expected == 1


def test_every_grid_point_of_both_tables_and_edges():
    found = cb.table_points(RECORDS["DLX_1"], read())
    assert len(found) == 2 * 2 * 9
    holds = [p for p in found if p.kind == "hold" and not p.rises]
    assert [p.value for p in holds[:3]] == pytest.approx([-201e-9, -202e-9, -203e-9])
    assert holds[0].gate_slew == pytest.approx(10e-9) and holds[1].data_slew == pytest.approx(20e-9)
    # D falling at 20 ns and the least load
    assert holds[1].delay == pytest.approx(140e-9)


def test_a_cell_missing_from_the_liberty_fails():
    with pytest.raises(ConstraintError, match="no cell"):
        cb.table_points(RECORDS["DLXN_DICE_1"], read())


def test_a_missing_hold_table_fails():
    cells = read()
    constraints = cells["DLX_1"]["pins"]["D"]["constraints"]
    del constraints[("GATE", "hold_falling")]
    with pytest.raises(ConstraintError, match="hold_falling"):
        cb.table_points(RECORDS["DLX_1"], cells)


def test_a_missing_fall_constraint_fails():
    cells = read()
    del cells["DLX_1"]["pins"]["D"]["constraints"][("GATE", "setup_falling")]["fall_constraint"]
    with pytest.raises(ConstraintError, match="fall_constraint"):
        cb.table_points(RECORDS["DLX_1"], cells)


def test_a_missing_data_arc_fails():
    cells = read()
    del cells["DLX_1"]["pins"]["Q"]["arcs"][("D", None)]
    with pytest.raises(ConstraintError, match="D to Q"):
        cb.table_points(RECORDS["DLX_1"], cells)


def test_a_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError):
        read("liberty_garbled_table.lib")


def test_rounding_just_past_an_axis_end_is_moved_onto_it():
    axis = (1.0, 2.0, 4.0)
    assert cb.inside(4.00001, axis) == 4.0 and cb.inside(0.99999, axis) == 1.0
    assert cb.inside(4.001, axis) == 4.001 and cb.inside(3.0, axis) == 3.0


# waveforms ---------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_edges_start_a_lead_into_the_run_in_the_right_order(kind):
    found = point(kind, value=3e-9, gate=0.6e-9, data=1.2e-9)
    (gate_at, _), = cb.edges_of(found)[0]
    (data_at, _), = cb.edges_of(found)[1]
    assert min(gate_at - 0.5e-9, data_at - 1e-9) == pytest.approx(cb.LEAD * 5e-9)
    assert data_at - gate_at == pytest.approx(3.15e-9 if kind == "hold" else -3.15e-9)


def test_pwl_crosses_half_at_each_edge_and_peaks_short_when_narrow():
    text = cb.pwl(0, [(1.0, 0.6), (1.2, 0.6)], VDD)
    values = [float(value) for value in text.split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(1.0, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(1.2, times, levels) == pytest.approx(VDD / 2)
    assert max(levels) == pytest.approx(0.6 * VDD) and levels[-1] == 0.0


@pytest.mark.parametrize("edges", [[(2.0, 0.6), (1.0, 0.6)], [(0.1, 0.6)]])
def test_pwl_of_edges_out_of_order_or_before_the_run_fails(edges):
    with pytest.raises(ConstraintError):
        cb.pwl(1, edges, VDD)


def test_forced_times_cover_ramps_and_the_delays_after_them():
    times = cb.forced([(10.0, 0.6), (20.0, 0.06)], 4.0)
    assert times[0] == pytest.approx(9.5) and times[-1] < 20.05 + cb.AFTER * 4.0
    inside = times[(times >= 19.95) & (times < 20.05)]
    assert len(inside) == cb.TICKS
    assert len(cb.forced([(10.0, 0.6)], 4.0, 0.5)) > 1.9 * len(cb.forced([(10.0, 0.6)], 4.0))


@pytest.mark.parametrize("edges, delay, share", [([], 1.0, 1.0), ([(1.0, 0.6)], 0.0, 1.0),
                                                 ([(1.0, 0.6)], 1.0, 0.0)])
def test_forced_times_without_edges_delay_or_share_fail(edges, delay, share):
    with pytest.raises(ConstraintError):
        cb.forced(edges, delay, share)


def test_tick_sources_alternate_and_refuse_too_many():
    found = cb.tick_sources(np.linspace(1.0, 2.0, cb.TICK_CORNERS + 1))
    assert len(found) == cb.TICK_SOURCES
    first = [float(value) for value in found[0].split()]
    assert first[1::2][:4] == [0.0, 0.0, 0.001, 0.0]
    assert found[2] == "0 0 1 0"
    with pytest.raises(ConstraintError):
        cb.tick_sources(np.linspace(1.0, 2.0, cb.TICK_SOURCES * cb.TICK_CORNERS + 1))


# judgement ---------------------------------------------------------------------

def waves(q, *nodes, count=11):
    time = np.linspace(0.0, 1.0, count)
    columns = [np.full(count, level * VDD, dtype=float) for level in (q,) + nodes]
    return np.column_stack([time] + columns)


def test_settled_on_the_expected_rails_is_true():
    assert cb.verdict(waves(1, 0, 1), [1, 0, 1], VDD, 0.5, (0.5, 1.0)) is True


def test_settled_on_other_rails_is_false():
    assert cb.verdict(waves(1, 1, 1), [1, 0, 1], VDD, 0.5, (0.5, 1.0)) is False


def test_a_node_off_its_rails_is_undecided():
    found = waves(1, 0.42, 1)
    assert cb.verdict(found, [1, 0, 1], VDD, 0.5, (0.5, 1.0)) is None


def test_a_node_just_either_side_of_the_level():
    found = waves(1, 0, 1)
    found[-1, 2] = 0.0999 * VDD
    assert cb.verdict(found, [1, 0, 1], VDD, 0.5, (0.5, 1.0)) is True
    found[-1, 2] = 0.1001 * VDD
    assert cb.verdict(found, [1, 0, 1], VDD, 0.5, (0.5, 1.0)) is None


def test_only_the_judged_part_counts():
    found = waves(1, 0, 1)
    found[2, 2] = 0.5 * VDD
    assert cb.verdict(found, [1, 0, 1], VDD, 0.5, (0.5, 1.0)) is True
    assert cb.verdict(found, [1, 0, 1], VDD, 0.1, (0.5, 1.0)) is None


def test_q_off_its_rail_in_the_capture_fails_at_once():
    found = waves(1, 0.42, 1)
    found[3, 1] = 0.5 * VDD
    assert cb.verdict(found, [1, 0, 1], VDD, 0.5, (0.2, 0.4)) is False
    assert cb.verdict(found, [1, 0, 1], VDD, 0.5, (0.4, 0.6)) is None


def test_a_capture_without_samples_fails():
    with pytest.raises(ConstraintError):
        cb.verdict(waves(1, 0, 1), [1, 0, 1], VDD, 0.5, (0.31, 0.39))


def test_waves_that_miss_a_node_or_hold_no_sample_fail():
    with pytest.raises(ConstraintError):
        cb.verdict(waves(1, 0), [1, 0, 1], VDD, 0.5, (0.5, 1.0))
    with pytest.raises(ConstraintError):
        cb.verdict(waves(1, 0, 1), [1, 0, 1], VDD, 2.0, (0.5, 1.0))


def test_glitch_is_the_furthest_move_from_the_rail():
    found = waves(1)
    found[3, 1] = 0.87 * VDD
    found[5, 1] = 0.95 * VDD
    assert cb.glitch(found, 1, VDD) == pytest.approx(0.13)
    assert cb.glitch(found, 0, VDD) == pytest.approx(1.0)


@pytest.mark.parametrize("currents", [[2e-9, 1e-9], [1e-9, 2e-9]])
def test_unit_takes_the_weaker_drive_in_both_orders(currents):
    assert cb.own_unit(1.5e-15, VDD, currents) == pytest.approx(2e-15 * VDD / 1e-9)


@pytest.mark.parametrize("currents", [[], [1e-9, 0.0], [-1e-9, 1e-9]])
def test_unit_without_a_drive_towards_the_rail_fails(currents):
    with pytest.raises(ConstraintError):
        cb.own_unit(1e-15, VDD, currents)


# halving -----------------------------------------------------------------------

class Steps(cb.Runner):
    """A runner whose outcome at each share of the steps is set."""

    def __init__(self, outcomes):
        self.outcomes, self.shares = outcomes, []

    def run(self, gate, data, data_start, expected, delay, share):
        self.shares.append(share)
        return self.outcomes[share]


def test_an_outcome_that_halving_keeps_is_taken_at_the_halved_step():
    runner = Steps({1.0: (True, 0.05), 0.5: (True, 0.06)})
    assert runner.converged([], [], 0, 1, 1.0, steady=True) == (True, True, 0.06, 0.5)
    assert runner.shares == [1.0, 0.5]


def test_a_changed_outcome_is_halved_again():
    runner = Steps({1.0: (True, 0.09), 0.5: (True, 0.12), 0.25: (True, 0.13)})
    assert runner.converged([], [], 0, 1, 1.0, steady=True) == (False, True, 0.13, 0.25)
    assert runner.shares == [1.0, 0.5, 0.25]


def test_an_outcome_that_never_stops_changing_is_unresolved():
    outcomes = {1.0 / 2 ** k: (k % 2 == 0, 0.0) for k in range(cb.HALVINGS + 1)}
    runner = Steps(outcomes)
    assert runner.converged([], [], 0, 1, 1.0)[0] is None
    assert len(runner.shares) == cb.HALVINGS + 1


def test_a_glitch_fails_only_a_steady_run():
    runner = Steps({1.0: (True, 0.2), 0.5: (True, 0.2)})
    assert runner.converged([], [], 0, 1, 1.0)[0] is True
    assert runner.converged([], [], 0, 1, 1.0, steady=True)[0] is False


# figures -----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_largest_hold_move_in_both_orders(order):
    small, large = point(value=-1e-9), point(value=-2e-9)
    results = [(small, True, True, 0.04, 1.0), (large, False, True, 0.16, 0.5),
               (point("setup", value=1e-9), True, True, 1.0, 1.0)][::order]
    found, where = cb.figures(results)
    assert found == {"lost_values": 0, "hold_glitch_pct": pytest.approx(16.0),
                     "unresolved_points": 0}
    assert where == large


def test_figures_count_lost_and_unresolved_points():
    results = [(point(), False, False, 1.0, 1.0), (point("setup"), None, True, 0.0, 0.125),
               (point("setup", value=2e-9), False, False, 0.0, 1.0)]
    found, _ = cb.figures(results)
    assert found["lost_values"] == 2 and found["unresolved_points"] == 1


@pytest.mark.parametrize("results", [[], [(point("setup"), True, True, 0.0, 1.0)]])
def test_figures_without_points_or_holds_fail(results):
    with pytest.raises(ConstraintError):
        cb.figures(results)


# command line ------------------------------------------------------------------

def test_outside_signoff_without_a_corner_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        cb.main(["DLX_1"])


def test_a_cell_that_is_no_latch_fails():
    with pytest.raises(SystemExit, match="not a latch"):
        cb.main(["INV_1", "--corner", "tt_025C_0v50"])


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(ConstraintError, match="no Liberty"):
        cb.measure(RECORDS["DLX_1"], "tt_025C_0v50", VDD, "", "", tmp_path, library=tmp_path)
