# -----------------------------------------------------------------------------
# tests/test_latch.py : latch records, waveforms, bisection and judgement
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from rolv import characterise as ch
from rolv import latch as lt
from rolv.bench import BenchError
from rolv.latch import LatchError
from rolv.library import RECORDS, Cell, LibraryError, Storage

VDD = 0.5


# records ---------------------------------------------------------------------

def test_storage_of_both_gate_senses():
    assert lt.storage(RECORDS["DLX_1"]) == Storage("GATE", 1, "D", "Q")
    held = lt.storage(RECORDS["DLXN_DICE_1"])
    assert held == Storage("GATE_N", 0, "D", "Q")
    assert (held.enable, held.opening, held.closing) == ("!GATE_N", "fall", "rise")


@pytest.mark.parametrize("storage", [
    ("flop", "GATE", "D"), ("latch", "GATE & D", "D"), ("latch", "CLK", "D"),
    ("latch", "D", "D"), ("latch", "GATE"),
])
def test_garbled_storage_fails(storage):
    cell = Cell("DLX_X", "latch", ("D", "GATE"), ("Q",), {"Q": "IQ"}, storage=storage)
    with pytest.raises(LibraryError):
        lt.storage(cell)


def test_arcs_are_transparent_and_opening():
    data, gate = lt.latch_arcs(RECORDS["DLX_DICE_1"])
    assert (data.related, data.sense, data.timing_type) == ("D", "positive_unate",
                                                            "combinational")
    assert (gate.related, gate.sense, gate.timing_type) == ("GATE", "non_unate", "rising_edge")
    assert lt.latch_arcs(RECORDS["DLXN_DICE_1"])[1].timing_type == "falling_edge"
    assert gate.output_rises(True) and not gate.output_rises(False)


def test_leakage_states_keep_q_equal_to_d_while_transparent():
    states = lt.leakage_states(RECORDS["DLXN_DICE_1"])
    assert len(states) == 6
    keys = {lt.when(state, ("D", "GATE_N", "Q")) for state in states}
    assert len(keys) == 6 and "D&!GATE_N&Q" in keys and "D&!GATE_N&!Q" not in keys
    assert "D&GATE_N&!Q" in keys


# waveforms -------------------------------------------------------------------

def test_wave_crosses_half_at_each_edge():
    corners = lt.wave(0, [(1.0, 0.6), (3.0, 0.6)], VDD, 1e-3, pieces=1)
    times, levels = zip(*corners)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert np.interp(1.0, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(3.0, times, levels) == pytest.approx(VDD / 2)
    assert levels[-1] == 0.0 and max(levels) == VDD


def test_narrow_pulse_is_a_triangle_with_the_same_crossings():
    corners = lt.wave(0, [(1.0, 0.6), (1.2, 0.6)], VDD, 1e-3, pieces=1)
    times, levels = zip(*corners)
    assert max(levels) == pytest.approx(VDD * 0.6)
    assert np.interp(1.0, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(1.2, times, levels) == pytest.approx(VDD / 2)


def test_short_ramp_is_drawn_in_pieces():
    corners = lt.wave(1, [(1.0, 0.6)], VDD, 1.0 / lt.RAMP_PIECES * 1.01)
    assert len(corners) == lt.RAMP_PIECES + 2
    corners = lt.wave(1, [(1.0, 0.6)], VDD, 1.0 / lt.RAMP_PIECES * 0.99)
    assert len(corners) == 3


def test_flat_wave_has_two_corners():
    assert lt.wave(1, [], VDD, 1e-9) == [(0.0, VDD), (1.0, VDD)]


@pytest.mark.parametrize("edges", [[(2.0, 0.6), (1.0, 0.6)], [(0.1, 0.6)]])
def test_edges_out_of_order_or_before_zero_fail(edges):
    with pytest.raises(BenchError):
        lt.wave(0, edges, VDD, 1e-3)


def comb_bench():
    bench = object.__new__(lt.LatchBench)
    bench.vdd, bench.forced = VDD, False
    return bench


def test_comb_sources_carry_every_time_and_alternate():
    times = np.linspace(1.0, 2.0, lt.COMB_CORNERS + 3)
    found = comb_bench().combs(times)
    assert len(found) == lt.COMB_SOURCES
    carried = [t for corners in found.values() for t, _ in corners[1:] if len(corners) > 2]
    assert carried == pytest.approx(list(times))
    levels = [v for _, v in found["COMB0"][1:]]
    assert levels[:3] == [0.0, 1e-3, 0.0]
    assert found["COMB2"] == [(0.0, 0.0), (1.0, 0.0)]


def test_more_times_than_the_comb_sources_carry_fail():
    with pytest.raises(BenchError):
        comb_bench().combs(np.linspace(1.0, 2.0, lt.COMB_SOURCES * lt.COMB_CORNERS + 1))


class Quiet:
    def __init__(self):
        self.sent = []

    def send(self, *commands):
        self.sent += commands


def test_source_longer_than_a_command_line_fails():
    bench = comb_bench()
    bench.session = Quiet()
    many = [(k * 1e-9, 0.0) for k in range(lt.LINE // 10)]
    with pytest.raises(BenchError, match="longer than"):
        bench.run({"GATE": many}, 1e-6, 1e-9, ["v(q)"])
    assert bench.session.sent == []


# judgement and bisection -----------------------------------------------------

def test_judge_just_inside_and_just_past_the_level():
    assert lt.judge(np.array([VDD * 0.9001, VDD]), 1, VDD)
    assert not lt.judge(np.array([VDD * 0.8999, VDD]), 1, VDD)
    assert lt.judge(np.array([VDD * 0.0999]), 0, VDD)
    assert not lt.judge(np.array([VDD * 0.1001]), 0, VDD)


def test_judge_without_samples_fails():
    with pytest.raises(BenchError):
        lt.judge(np.array([]), 1, VDD)


class Counted:
    def __init__(self, threshold, passes_above=True):
        self.threshold, self.above, self.calls = threshold, passes_above, []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.threshold if self.above else value <= self.threshold


@pytest.mark.parametrize("passing, failing, above, walk", [(10.0, -10.0, True, 7),
                                                           (-10.0, 10.0, False, 10)])
def test_boundary_takes_its_count_and_keeps_the_passing_end(passing, failing, above, walk):
    judge = Counted(1.3, above)
    found, other = lt.boundary(judge, passing, failing, 4, 16)
    # the passing end, the walk to the first failing step (1.25 or 2.5), then 4 halvings
    assert len(judge.calls) == 1 + walk + 4
    assert abs(found - other) == pytest.approx(20.0 / 16 / 2 ** 4)
    assert judge(found) and not judge(other)
    assert abs(found - 1.3) <= 20.0 / 16 / 2 ** 4


def test_boundary_just_past_the_threshold():
    # the walk's first step lands on 0: a threshold just below passes it, just above fails it
    assert lt.boundary(Counted(-1e-12), 1.0, -1.0, 1, 2) == (0.0, -0.5)
    assert lt.boundary(Counted(1e-12), 1.0, -1.0, 1, 2) == (0.5, 0.0)


class Window:
    """Passes above high, and inside a window below a band of failures."""

    def __init__(self, window, high):
        self.window, self.high, self.calls = window, high, []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.high or self.window[0] <= value < self.window[1]


@pytest.mark.parametrize("window", [(-0.1, 0.3), (-7.3, -7.0)])
def test_a_passing_island_below_the_failures_is_never_the_boundary(window):
    judge = Window(window, 2.4)
    found, other = lt.boundary(judge, 10.0, -10.0, 4, 16)
    assert found >= 2.4 > other
    assert found - 2.4 <= 20.0 / 16 / 2 ** 4


def test_a_failing_band_narrower_than_a_step_is_not_seen():
    # steps of 1.25 from 10 pass at 2.5 and 1.25, over the band from 1.5 to 2.4
    judge = Window((1.0, 1.5), 2.4)
    found, _ = lt.boundary(judge, 10.0, -10.0, 4, 16)
    assert 1.0 <= found < 1.5 or found >= 2.4


def test_a_failing_passing_end_fails():
    with pytest.raises(LatchError, match="passing end fails"):
        lt.boundary(Counted(20.0), 10.0, -10.0, 4, 16)


@pytest.mark.parametrize("threshold", [-20.0])
def test_boundary_outside_the_search_fails(threshold):
    with pytest.raises(LatchError, match="every try passed"):
        lt.boundary(Counted(threshold), 10.0, -10.0, 5)


# constraints -----------------------------------------------------------------

class Thresholds:
    """A latch whose setup, hold and pulse width are set figures."""

    def __init__(self, widths):
        self.held = Storage("GATE", 1, "D", "Q")
        self.widths = widths
        self.data_delay = 1.0

    def reach(self, gate_slew, data_slew, span=lt.SPAN):
        return 10.0 * span / lt.SPAN

    def setup_run(self, rises, gate_slew, data_slew, offset):
        return offset >= (0.5 if rises else 0.7)

    def hold_run(self, rises, gate_slew, data_slew, offset):
        return offset >= (-0.25 if rises else -0.4)

    def pulse_run(self, value, slew, width):
        return width >= self.widths[value] * slew


@pytest.mark.parametrize("widths", [{0: 2.0, 1: 3.0}, {0: 3.0, 1: 2.0}])
def test_constraints_take_the_widest_pulse_in_both_orders(widths):
    arc = {"slews": [1.0, 2.0, 3.0], "loads": [1.0, 2.0],
           "cell_rise": [[1.0, 1.0]] * 3, "cell_fall": [[1.0, 1.0]] * 3}
    found = lt.constraints(Thresholds(widths), arc, [1.0, 1.5, 2.0])
    step = 20.0 / lt.MARCH / 2 ** lt.HALVINGS
    assert found["closing"] == "fall" and found["related"] == "GATE"
    assert np.array(found["setup_rise"]) == pytest.approx(np.full((3, 3), 0.5), abs=step)
    assert np.array(found["hold_fall"]) == pytest.approx(np.full((3, 3), -0.4), abs=step)
    assert all(0.5 <= value <= 0.5 + step for row in found["setup_rise"] for value in row)
    reach = 10.0 * lt.PULSE_SPAN / lt.SPAN
    assert found["pulse_width"] == pytest.approx(3.0 * 2.0, abs=reach / lt.MARCH / 2 ** lt.HALVINGS)
    assert all(entry["bracket"] <= reach / lt.MARCH / 2 ** lt.HALVINGS * 1.0001
               for entry in found["pulse_widths"])
    assert len(found["pulse_widths"]) == 6


# characterise ----------------------------------------------------------------

def test_latches_are_timed_cells():
    assert ch.timed(RECORDS["DLX_1"]) and ch.timed(RECORDS["INV_1"])
    assert not ch.timed(RECORDS["TIEHI"])


# verilog body ----------------------------------------------------------------

def test_latch_body_follows_the_enable_expression():
    from rolv import verilog
    assert "    always @* if (GATE) IQ = D;" in verilog.latch_body(RECORDS["DLX_DICE_1"])
    assert "    always @* if (~GATE_N) IQ = D;" in verilog.latch_body(RECORDS["DLXN_DICE_1"])


@pytest.mark.parametrize("storage", [("flop", "GATE", "D"), ("latch", "GATE", "E"),
                                     ("latch", "GATE & ", "D")])
def test_latch_body_of_a_garbled_storage_fails(storage):
    from rolv import verilog
    cell = Cell("DLX_X", "latch", ("D", "GATE"), ("Q",), {"Q": "IQ"}, storage=storage)
    with pytest.raises(verilog.VerilogError):
        verilog.latch_body(cell)


# plain scan ------------------------------------------------------------------

def test_scan_edge_is_the_least_value_from_which_all_pass():
    from rolv.study import latch_scan
    passes = {-2.0: False, -1.0: True, 0.0: False, 1.0: True, 2.0: True}
    assert latch_scan.edge_of(passes) == 1.0
    assert latch_scan.edge_of({4.0: True, 3.0: True, 2.0: False, 1.0: True}) == 3.0


@pytest.mark.parametrize("passes", [{1.0: True, 2.0: True}, {1.0: False, 2.0: False},
                                    {1.0: True, 2.0: False}])
def test_scan_without_a_boundary_fails(passes):
    from rolv.study import latch_scan
    with pytest.raises(latch_scan.ScanError):
        latch_scan.edge_of(passes)


def test_scan_counts_unresolved_runs_as_failing():
    from rolv.study import latch_scan
    outcomes = {0.0: False, 1.0: None, 2.0: True, 3.0: True}
    assert latch_scan.scanned(outcomes.get, list(outcomes), "x") == (2.0, 1)
    outcomes = {0.0: False, 1.0: True, 2.0: True}
    assert latch_scan.scanned(outcomes.get, list(outcomes), "x") == (1.0, 0)


def test_scan_pulse_opens_after_d_has_moved():
    from rolv.study import latch_scan
    gate, data = latch_scan.pulse(0.6, 2.0, 3.0)
    assert gate[0][0] == pytest.approx(0.5) and data[0][0] == pytest.approx(5.5)
    assert gate[2][0] - gate[1][0] == pytest.approx(3.0)
    assert gate[1][0] - data[0][0] == pytest.approx(1.0 + 4.0)


def stored_bench(name="DLX_1"):
    bench = object.__new__(lt.LatchBench)
    bench.vdd, bench.unit, bench.cell = VDD, 1.0, RECORDS[name]
    return bench


def latch_waves(q, q1=None, q2=None, count=201):
    """Q, Q1 and Q2 of DLX_1 over 2 CAPTURE, each a level or an array of shares of VDD;
    the nodes follow Q unless given."""
    time = np.linspace(0.0, 2 * lt.CAPTURE, count)
    columns = []
    for level, share in ((q, 1), (q1, 0), (q2, 1)):
        if level is None:
            level = q if share else 1 - q
        columns.append(np.broadcast_to(np.asarray(level, dtype=float) * VDD, time.shape))
    return np.column_stack([time] + columns)


def test_settled_on_the_expected_rails_passes():
    bench = stored_bench()
    assert bench.outcome(latch_waves(1), 1, lt.CAPTURE, 2 * lt.CAPTURE) is True
    assert bench.outcome(latch_waves(0), 0, lt.CAPTURE, 2 * lt.CAPTURE) is True


def test_settled_on_the_other_value_fails():
    assert stored_bench().outcome(latch_waves(0), 1, lt.CAPTURE, 2 * lt.CAPTURE) is False


def test_q_on_its_rail_with_a_node_off_its_rails_is_undecided():
    # the DICE half-written state: Q still kept while one node sits between the rails
    assert stored_bench().outcome(latch_waves(1, q1=0.42), 1, lt.CAPTURE,
                                  2 * lt.CAPTURE) is None


def test_a_node_on_the_wrong_rail_fails_even_with_q_right():
    assert stored_bench().outcome(latch_waves(1, q2=0.0), 1, lt.CAPTURE,
                                  2 * lt.CAPTURE) is False


def test_a_node_just_either_side_of_the_level():
    bench = stored_bench()
    assert bench.outcome(latch_waves(1, q1=0.0999), 1, lt.CAPTURE, 2 * lt.CAPTURE) is True
    assert bench.outcome(latch_waves(1, q1=0.1001), 1, lt.CAPTURE, 2 * lt.CAPTURE) is None


def test_a_dice_latch_is_judged_on_its_four_nodes():
    time = np.linspace(0.0, 2 * lt.CAPTURE, 11)
    levels = [1, 0, 1, 0, 1]
    waves = np.column_stack([time] + [np.full(11, level * VDD) for level in levels])
    bench = stored_bench("DLX_DICE_1")
    assert bench.outcome(waves, 1, lt.CAPTURE, 2 * lt.CAPTURE) is True
    waves[:, 4] = 0.4 * VDD
    assert bench.outcome(waves, 1, lt.CAPTURE, 2 * lt.CAPTURE) is None


def test_q_must_hold_the_value_in_the_capture_after_the_later_edge():
    # a run made again to the bound: Q late to its rail fails, a late node only waits
    time = np.linspace(0.0, 2 * lt.CAPTURE, 201)
    bench = stored_bench()
    late = np.where(time < lt.CAPTURE * 0.75, 0.0, 1.0)
    waves = latch_waves(late, q1=1 - late, q2=late)
    assert bench.outcome(waves, 1, 0.0, 2 * lt.CAPTURE) is False
    assert bench.outcome(waves, 1, lt.CAPTURE * 0.25, 2 * lt.CAPTURE) is True
    node = np.where(time < 1.4 * lt.CAPTURE, 0.5, 0.0)
    assert bench.outcome(latch_waves(1, q1=node), 1, 0.0, 2 * lt.CAPTURE) is True
    assert bench.outcome(latch_waves(1, q1=node), 1, 0.0, 1.5 * lt.CAPTURE) is None


def test_waves_without_every_node_fail():
    with pytest.raises(BenchError):
        stored_bench("DLX_DICE_1").outcome(latch_waves(1), 1, lt.CAPTURE, 2 * lt.CAPTURE)


def test_a_kept_value_that_glitches_past_the_level_fails():
    q = np.full(201, 1.0)
    q[50] = 0.9001
    bench = stored_bench()
    assert bench.outcome(latch_waves(q, q1=0.0, q2=1.0), 1, lt.CAPTURE, 2 * lt.CAPTURE,
                         steady=True)
    q[50] = 0.8999
    waves = latch_waves(q, q1=0.0, q2=1.0)
    assert bench.outcome(waves, 1, lt.CAPTURE, 2 * lt.CAPTURE, steady=True) is False
    assert bench.outcome(waves, 1, lt.CAPTURE, 2 * lt.CAPTURE) is True


def test_stored_value_is_judged_over_the_last_half_of_the_capture():
    time = np.linspace(0.0, 2 * lt.CAPTURE, 201)
    bench = stored_bench()
    late = np.where(time < 1.5 * lt.CAPTURE - 0.01, 0.0, 1.0)
    assert bench.outcome(latch_waves(late, q1=1 - late, q2=late), 1, lt.CAPTURE,
                         2 * lt.CAPTURE) is True
    later = np.where(time < 1.5 * lt.CAPTURE + 0.5, 0.0, 1.0)
    # Q late into the capture fails at once, where a late node alone would wait
    assert bench.outcome(latch_waves(later, q1=1 - later, q2=later), 1, lt.CAPTURE,
                         2 * lt.CAPTURE) is False
    assert bench.outcome(latch_waves(1, q1=1 - later, q2=later), 1, lt.CAPTURE,
                         2 * lt.CAPTURE) is None


# forced steps ----------------------------------------------------------------

def test_forced_times_cover_each_ramp_and_the_delays_after_the_last():
    times = lt.forced_times([(10.0, 0.6), (20.0, 0.06)], 4.0)
    assert times[0] == pytest.approx(9.5) and times[-1] < 20.05 + lt.AFTER * 4.0
    assert np.count_nonzero((times >= 19.95) & (times < 20.05)) == lt.FINE
    assert np.all(np.diff(times) <= 4.0 / lt.FINE + 1e-12)


def test_forced_times_halve_with_their_share():
    edges = [(10.0, 0.6)]
    assert len(lt.forced_times(edges, 4.0, 0.5)) > 1.9 * len(lt.forced_times(edges, 4.0))


@pytest.mark.parametrize("edges, delay, share", [([], 1.0, 1.0), ([(1.0, 0.6)], 0.0, 1.0),
                                                 ([(1.0, 0.6)], 1.0, 0.0)])
def test_forced_times_without_edges_delay_or_share_fail(edges, delay, share):
    with pytest.raises(LatchError):
        lt.forced_times(edges, delay, share)


# searches checked by halving -------------------------------------------------

class Shared:
    """A bench whose runs pass above a threshold set for each share of the steps."""

    def __init__(self, thresholds):
        self.thresholds, self.share, self.unsteady, self.calls = thresholds, 1.0, 0, []
        self.cell, self.corner = RECORDS["DLX_1"], {"name": "tt_025C_0v50"}

    def __call__(self, value):
        self.calls.append((self.share, value))
        return value >= self.thresholds[self.share]


def test_a_search_that_halving_keeps_is_taken_at_its_steps():
    bench = Shared({1.0: 1.3, 0.5: 1.31})
    found, other, share = lt.search(bench, bench, 10.0, -10.0)
    assert share == 1.0 and bench.unsteady == 0 and bench.share == 1.0
    assert bench(found) and not bench(other)
    assert [value for share, value in bench.calls if share == 0.5] == [found, other]


@pytest.mark.parametrize("thresholds", [{1.0: 1.2, 0.5: 1.3, 0.25: 1.3},
                                        {1.0: 1.4, 0.5: 1.3, 0.25: 1.3}])
def test_a_search_whose_ends_halving_changes_is_made_again_in_both_senses(thresholds):
    bench = Shared(thresholds)
    found, other, share = lt.search(bench, bench, 10.0, -10.0)
    assert share == 0.5 and bench.unsteady == 1
    assert found >= 1.3 > other


def test_boundary_walks_on_from_a_later_step():
    judge = Counted(1.3)
    found, other = lt.boundary(judge, 10.0, -10.0, 4, 16, start=6)
    # the start (2.5), one step to 1.25, then 4 halvings
    assert judge.calls[:2] == [2.5, 1.25] and len(judge.calls) == 6
    assert found >= 1.3 > other


def test_boundary_from_a_later_step_that_fails_fails():
    with pytest.raises(LatchError, match="passing end fails"):
        lt.boundary(Counted(3.0), 10.0, -10.0, 4, 16, start=6)


@pytest.mark.parametrize("passing, failing, found, step", [(10.0, -10.0, 1.26, 6),
                                                           (10.0, -10.0, 2.5, 6),
                                                           (-10.0, 10.0, -1.26, 6),
                                                           (0.0, 8.0, 7.9, 15)])
def test_walked_names_the_step_before_the_interval(passing, failing, found, step):
    assert lt.walked(found, passing, failing, 16) == step


def test_a_search_made_again_walks_on_from_its_last_passing_step():
    bench = Shared({1.0: 1.3, 0.5: 1.2, 0.25: 1.2})
    found, other, share = lt.search(bench, bench, 10.0, -10.0)
    assert share == 0.5 and found >= 1.2 > other
    again = [value for share, value in bench.calls if share == 0.5][2:]
    # from 2.5, the last passing step at the first steps, on to 0 and 4 halvings
    assert again[:3] == [2.5, 1.25, 0.0] and len(again) == 7


def test_a_search_made_again_walks_from_the_passing_end_when_its_step_fails():
    bench = Shared({1.0: 1.2, 0.5: 3.0, 0.25: 3.0})
    found, other, share = lt.search(bench, bench, 10.0, -10.0)
    assert share == 0.5 and found >= 3.0 > other
    again = [value for share, value in bench.calls if share == 0.5][2:]
    assert again[:2] == [1.25, 10.0]


def test_a_search_that_never_stops_changing_fails():
    bench = Shared({1.0 / 2 ** k: 1.0 + 0.2 * (k % 2) for k in range(lt.STEP_HALVINGS + 2)})
    with pytest.raises(ch.CharacterisationError, match="halving"):
        lt.search(bench, bench, 10.0, -10.0)
    assert bench.share == 1.0


# units and run ends ------------------------------------------------------------

@pytest.mark.parametrize("currents", [[2e-9, 1e-9], [1e-9, 2e-9]])
def test_unit_takes_the_weaker_current_in_both_orders(currents):
    assert lt.own_unit(1.5e-15, VDD, currents) == pytest.approx(
        (lt.LOAD_MIN + 1.5e-15) * VDD / 1e-9)


@pytest.mark.parametrize("currents", [[], [1e-9, 0.0]])
def test_unit_without_a_drive_current_fails(currents):
    with pytest.raises(LatchError):
        lt.own_unit(1e-15, VDD, currents)


@pytest.mark.parametrize("edges", [[(1.0, 0.6), (2.0, 1.2)], [(2.0, 1.2), (1.0, 0.6)]])
def test_run_ends_after_the_later_edge_in_both_orders(edges):
    assert lt.last_end(edges) == pytest.approx(3.0)


def test_run_without_edges_fails():
    with pytest.raises(LatchError):
        lt.last_end([])


# runs until settled ------------------------------------------------------------

class Settling(lt.LatchBench):
    """A DLX_1 bench whose runs settle only once they last `settles` units."""

    def __init__(self, settles):
        self.vdd, self.unit, self.cell = VDD, 1.0, RECORDS["DLX_1"]
        self.held, self.share, self.data_delay = lt.storage(self.cell), 1.0, 0.5
        self.unsettled, self.settles, self.stops, self.forced = 0, settles, [], False
        self.session = Quiet()

    def run(self, waves, stop, step, vectors):
        assert vectors == ["v(q)", "v(xdut.q1)", "v(xdut.q2)"]
        self.stops.append(stop)
        time = np.linspace(0.0, stop, 201)
        middle = 0.5 if stop < self.settles else 0.0
        return np.column_stack([time, np.full(201, VDD), np.full(201, middle * VDD),
                                np.full(201, VDD)])


def test_a_run_off_its_rails_is_run_again_to_the_bound():
    bench = Settling(settles=50.0)
    assert bench.settled(1, [(2.0, 0.6)], 0, [(1.0, 0.6)], 1) is True
    assert bench.stops == pytest.approx([2.5 + lt.CAPTURE, 2.5 + lt.SETTLE_BOUND])
    assert bench.unsettled == 1


def test_a_run_settled_at_once_is_not_run_again():
    bench = Settling(settles=0.0)
    assert bench.settled(1, [(2.0, 0.6)], 0, [(1.0, 0.6)], 1) is True
    assert len(bench.stops) == 1 and bench.unsettled == 0


def test_a_run_that_never_settles_fails():
    bench = Settling(settles=1e9)
    assert bench.settled(1, [(2.0, 0.6)], 0, [(1.0, 0.6)], 1) is False
    assert len(bench.stops) == 2 and bench.unsettled == 2
