# -----------------------------------------------------------------------------
# tests/test_hd_study.py : hd side-by-side measurements and report
# -----------------------------------------------------------------------------

import copy
import json
import pathlib

import numpy as np
import pytest

from rolv import arcs
from rolv import bench as bn
from rolv import spice
from rolv.study import hd
from rolv.lef import LefError
from rolv.sizing import ROOT
from rolv.study.figures import StudyError
from tests.conftest import remove

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.5
TT, SS, FF = "tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"
CORNERS = {TT: ("tt", 25), SS: ("ss", -40), FF: ("ff", 100)}


def edges(rise, fall, energy=1e-16, end=0.0):
    return {"rise": {"delay": rise, "slew": rise, "energy": energy, "end_error": end},
            "fall": {"delay": fall, "slew": fall, "energy": energy, "end_error": end}}


def logic(rise, fall, leakage=1e-15):
    return {"leakage": {"!A": leakage, "A": leakage}, "current": {"rise": 1e-9, "fall": 1e-9},
            "own_capacitance": 1e-15, "edges": edges(rise, fall)}


GATE_ARCS = ("A when B&!C", "A when !B&C", "B when A&!C", "B when !A&C", "C when A&!B",
             "C when !A&B")


def gate(delay, slowest=None, leakage=1e-15):
    """A majority gate whose arcs all take delay, but for its slowest at twice that."""
    states = [f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if c else '!'}C"
              for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    return {"leakage": {state: leakage for state in states}, "own_capacitance": 1e-15,
            "arcs": {arc: edges(2 * delay if arc == slowest else delay, delay)
                     for arc in GATE_ARCS}}


def and_or(name, delay, leakage=1e-15):
    """A made-up AOI21 or OAI21 whose arcs all take delay, from the cell's own arc names."""
    record = hd.cell(name)
    states = [arcs.when(dict(state)) for state in arcs.states(record.inputs)]
    return {"leakage": {state: leakage for state in states}, "own_capacitance": 1e-15,
            "arcs": {hd.arc_name(arc): edges(delay, delay) for arc in arcs.sensitised(record)}}


def tie(edge, delay, leakage=0.0):
    return {"leakage": {"": leakage}, "current": {edge: 1e-9}, "own_capacitance": 1e-15,
            "edges": {edge: {"delay": delay, "slew": delay, "energy": 1e-17,
                             "end_error": 0.0}}}


LATCHES = (("DLX_DICE_1", "sky130_fd_sc_hd__dlxtp_1"), ("DLXN_DICE_1", "sky130_fd_sc_hd__dlxtn_1"),
           ("DLX_1", "sky130_fd_sc_hd__dlxtp_1"))


def latch_result(name, data=(1e-7, 1e-7), enable=(1e-7, 1e-7), leakage=1e-15, repeat=None):
    """A made-up latch: Q's edges through D and through the enable, and six states."""
    record = hd.cell(name)
    enable_pin, opened = hd.latch.enable_of(record)
    states = [hd.latch_state(record, value, opened) for value in (0, 1)]
    states += [hd.latch_state(record, value, 1 - opened, stored)
               for stored in (0, 1) for value in (0, 1)]
    return {"leakage": {state: leakage for state in states},
            "leakage_repeat": {state: leakage if repeat is None else repeat
                               for state in states[:2]},
            "current": {"rise": 1e-9, "fall": 1e-9}, "own_capacitance": 1e-15,
            "segment": 1e-5, "extensions": 0, "hold": {"0": 0.0, "1": 0.0},
            "data": edges(*data), "enable": edges(*enable)}


def figures():
    """A whole run, made up: ROLV twice as fast as hd everywhere, hd inv_1 at ss by hand."""
    corners = {}
    for name, (process, temp) in CORNERS.items():
        hd_rise = 5.37e-3 if name == SS else 2e-6
        corners[name] = {
            "name": name, "process": process, "vdd": VDD, "temp": temp,
            "slews": [1e-6, 2e-7, 1.5e-7, 1.4e-7], "cpu_s": 1.0,
            "cells": {
                "INV_1": {"Y": logic(hd_rise / 2, 1e-7)},
                "sky130_fd_sc_hd__inv_1": {"Y": logic(hd_rise, 2e-7)},
                "BUF_2": {"X": logic(1e-7, 1e-7)},
                "sky130_fd_sc_hd__buf_2": {"X": logic(2e-7, 2e-7)},
                "MAJ3_1": {"X": gate(1e-7, "B when A&!C")},
                "sky130_fd_sc_hd__maj3_1": {"X": gate(2e-7, "C when !A&B")},
                "AOI21_1": {"Y": and_or("AOI21_1", 1e-7)},
                "sky130_fd_sc_hd__a21oi_1": {"Y": and_or("sky130_fd_sc_hd__a21oi_1", 2e-7)},
                "OAI21_1": {"Y": and_or("OAI21_1", 1e-7)},
                "sky130_fd_sc_hd__o21ai_1": {"Y": and_or("sky130_fd_sc_hd__o21ai_1", 2e-7)},
                "TIEHI": {"HI": tie("rise", 1e-7)},
                "TIELO": {"LO": tie("fall", 1e-7)},
                "sky130_fd_sc_hd__conb_1": {"HI": tie("rise", 4e-14), "LO": tie("fall", 4e-14)},
            }}
    for entry in corners.values():
        for ours, kit in LATCHES:
            entry["cells"][ours] = {"Q": latch_result(ours, enable=(1e-7, 1.5e-7))}
            entry["cells"][kit] = {"Q": latch_result(kit, data=(2e-7, 2e-7), enable=(3e-7, 2e-7))}
    return {"run": "`make hd-comparison`, made up", "load": 10e-15, "corners": corners,
            "areas": {"INV_1": 5.6304, "BUF_2": 11.2608, "MAJ3_1": 15.0144, "TIEHI": 5.6304,
                      "TIELO": 5.6304, "sky130_fd_sc_hd__inv_1": 3.7536,
                      "sky130_fd_sc_hd__buf_2": 5.0048, "sky130_fd_sc_hd__conb_1": 3.7536,
                      "sky130_fd_sc_hd__maj3_1": 10.0096, "AOI21_1": 9.384, "OAI21_1": 9.384,
                      "sky130_fd_sc_hd__a21oi_1": 5.0048, "sky130_fd_sc_hd__o21ai_1": 5.0048,
                      "DLX_DICE_1": 30.0, "DLXN_DICE_1": 30.0, "DLX_1": 15.0,
                      "sky130_fd_sc_hd__dlxtp_1": 10.0, "sky130_fd_sc_hd__dlxtn_1": 10.0},
            "hand_wiring": 0.389e-15, "cpu_s": 60.0, "latch_cpu_s": 120.0}


CURRENTS = {"run": "`make device-study`, made up",
            "corners": {SS: {"pfet_01v8_hvt": {"0.15": {"on": 561e-15}}}}}


def rows(text, *first):
    """The cells of every table row whose leading cells are first."""
    found = []
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if cells[:len(first)] == list(first):
                found.append(cells)
    return found


# comparison --------------------------------------------------------------------

def test_ratio_is_rolv_over_hd_in_both_orders():
    assert hd.compare(2.0, 1.0, "delay") == 2.0
    assert hd.compare(1.0, 2.0, "delay") == 0.5


@pytest.mark.parametrize("ours, kit", [(None, 1.0), (1.0, None), ("1 ns", 1.0), (1.0, 0.0)])
def test_ratio_of_a_missing_or_garbled_figure_fails(ours, kit):
    with pytest.raises(StudyError):
        hd.compare(ours, kit, "delay")


def test_slower_edge_is_picked_in_both_orders():
    assert hd.slower(edges(2.0, 1.0)) == ("rise", 2.0)
    assert hd.slower(edges(1.0, 2.0)) == ("fall", 2.0)


def test_slower_edge_of_nothing_or_a_garbled_delay_fails():
    with pytest.raises(StudyError):
        hd.slower({})
    broken = edges(1.0, 2.0)
    broken["fall"]["delay"] = "2 s"
    with pytest.raises(StudyError):
        hd.slower(broken)


def test_cycle_energy_takes_the_load_charge_once():
    assert hd.cycle_energy(edges(1, 1, energy=1e-16), 10e-15, VDD) == \
        pytest.approx(2e-16 + 10e-15 * VDD ** 2)


def test_recovery_energy_takes_the_load_charge_on_a_rise_only():
    rise = {"rise": {"energy": 1e-17}}
    fall = {"fall": {"energy": 1e-17}}
    assert hd.recovery_energy(rise, 10e-15, VDD) == pytest.approx(1e-17 + 2.5e-15)
    assert hd.recovery_energy(fall, 10e-15, VDD) == pytest.approx(1e-17)


def test_leakage_under_the_floor_gives_no_ratio():
    just_above = {"leakage": {"": hd.LEAKAGE_FLOOR * 1.01}}
    just_below = {"leakage": {"": hd.LEAKAGE_FLOOR * 0.99}}
    assert hd.mean_leakage(just_above) == pytest.approx(hd.LEAKAGE_FLOOR * 1.01)
    assert hd.mean_leakage(just_below) is None
    assert hd.leakage_ratio(None, 1e-15) is None
    assert hd.leakage_ratio(2e-15, 1e-15) == pytest.approx(2.0)
    assert hd.leakage_ratio(1e-15, 2e-15) == pytest.approx(0.5)


@pytest.mark.parametrize("measured", [{}, {"leakage": {}}, {"leakage": {"A": "low"}}])
def test_missing_or_garbled_leakage_fails(measured):
    with pytest.raises(StudyError):
        hd.mean_leakage(measured)


def test_settle_verdict_at_its_limit():
    assert hd.settles({"end_error": hd.SETTLED - 0.001})
    assert not hd.settles({"end_error": hd.SETTLED + 0.001})
    with pytest.raises(StudyError):
        hd.settles({})


def test_next_slew_is_the_mean_of_both_edges():
    assert hd.next_slew({"rise": {"slew": 3.0}, "fall": {"slew": 1.0}}) == 2.0
    with pytest.raises(StudyError):
        hd.next_slew({"rise": {"slew": 3.0}})


# gates -----------------------------------------------------------------------------

MAJ3 = hd.PAIRS[2]


def test_a_gate_is_measured_arc_by_arc_and_a_one_input_cell_is_not():
    assert MAJ3.ours == "MAJ3_1" and MAJ3.several_arcs
    assert [pair.ours for pair in hd.PAIRS if pair.several_arcs] == ["MAJ3_1", "AOI21_1",
                                                                     "OAI21_1"]
    assert not any(pair.several_arcs for pair in hd.PAIRS if pair.ours in ("INV_1", "BUF_2"))


def test_arc_names_pair_by_input_and_side_state():
    names = [hd.arc_name(arc) for arc in arcs.sensitised(hd.cell("MAJ3_1"))]
    assert sorted(names) == sorted(GATE_ARCS)
    assert names == [hd.arc_name(arc) for arc in arcs.sensitised(hd.cell(MAJ3.kit))]
    assert [hd.arc_name(arc) for arc in arcs.sensitised(hd.cell("INV_1"))] == ["A"]


def test_slowest_arc_is_picked_in_both_orders():
    assert hd.slowest({"A": edges(2.0, 1.0), "B": edges(1.0, 3.0)})[0] == "B"
    assert hd.slowest({"A": edges(1.0, 3.0), "B": edges(2.0, 1.0)})[0] == "A"
    # the arc is picked by its slower edge, never by its rise alone
    assert hd.slowest({"A": edges(2.0, 1.0), "B": edges(1.5, 1.5)})[0] == "A"
    assert hd.slowest({"A": edges(1.5, 1.5), "B": edges(2.0, 1.0)})[0] == "B"


def test_slowest_arc_of_nothing_fails():
    with pytest.raises(StudyError):
        hd.slowest({})


def test_transition_energy_is_the_mean_over_every_arc_and_edge():
    found = {"A": edges(1.0, 1.0, energy=1e-16), "B": edges(1.0, 1.0, energy=3e-16)}
    # each arc: two edges of internal energy, the load charged once
    expected = (2e-16 + 6e-16 + 2 * 10e-15 * VDD ** 2) / 4
    assert hd.transition_energy(found, 10e-15, VDD) == pytest.approx(expected)


@pytest.mark.parametrize("path", [
    ("arcs",),
    ("arcs", "B when A&!C", "fall"),
    ("arcs", "C when !A&B", "rise", "delay"),
    ("arcs", "A when B&!C", "fall", "slew"),
    ("arcs", "A when !B&C", "rise", "energy"),
    ("arcs", "A when !B&C", "rise", "end_error"),
])
def test_gate_with_an_arc_or_edge_missing_fails(path):
    measured = remove(gate(1e-7), path)
    with pytest.raises(StudyError):
        hd.arc_figures(measured)


def test_gate_with_a_garbled_edge_fails():
    measured = gate(1e-7)
    measured["arcs"]["B when !A&C"]["fall"]["delay"] = "slow"
    with pytest.raises(StudyError):
        hd.arc_figures(measured)
    with pytest.raises(StudyError):
        hd.arc_figures({"arcs": {}})


def test_arcs_that_pair_up_give_both_tables():
    ours, kit = hd.paired_arcs(gate(1e-7), gate(2e-7), "MAJ3_1")
    assert set(ours) == set(kit) == set(GATE_ARCS)


@pytest.mark.parametrize("side", ["ours", "kit"])
def test_arcs_that_do_not_pair_up_fail(side):
    ours, kit = gate(1e-7), gate(2e-7)
    short = ours if side == "ours" else kit
    del short["arcs"]["C when !A&B"]
    with pytest.raises(StudyError, match="do not pair up"):
        hd.paired_arcs(ours, kit, "MAJ3_1")


def test_arcs_named_apart_do_not_pair_up():
    ours, kit = gate(1e-7), gate(2e-7)
    kit["arcs"]["C when B&!A"] = kit["arcs"].pop("C when !A&B")
    with pytest.raises(StudyError, match="ROLV only C when !A&B; hd only C when B&!A"):
        hd.paired_arcs(ours, kit, "MAJ3_1")


def test_arc_missing_from_both_cells_fails():
    run = figures()
    for name in ("MAJ3_1", "sky130_fd_sc_hd__maj3_1"):
        del run["corners"][TT]["cells"][name]["X"]["arcs"]["B when !A&C"]
    with pytest.raises(StudyError, match="its function gives"):
        hd.document(run, CURRENTS)


def test_report_with_a_kit_arc_missing_fails():
    run = figures()
    del run["corners"][FF]["cells"]["sky130_fd_sc_hd__maj3_1"]["X"]["arcs"]["A when B&!C"]
    with pytest.raises(StudyError, match="do not pair up"):
        hd.document(run, CURRENTS)


def test_gate_ratios_take_each_cell_slowest_arc():
    ratios = hd.pair_ratios(figures(), TT, MAJ3)
    assert ratios["arcs"] == ("B when A&!C", "C when !A&B")
    assert ratios["delay"] == pytest.approx(2e-7 / 4e-7)
    assert ratios["leakage"] == pytest.approx(1.0)
    assert ratios["area"] == pytest.approx(1.5)


def test_gate_finding_gives_each_corner_ratio():
    run = figures()
    text = hd.gate_finding(run, MAJ3)
    ratios = [hd.pair_ratios(run, name, MAJ3) for name in run["corners"]]
    speeds = ", ".join(f"{1 / ratio['delay']:.3g}" for ratio in ratios[:-1])
    assert text.startswith(f"MAJ3_1's slowest arc is {speeds} and "
                           f"{1 / ratios[-1]['delay']:.3g} times faster than hd maj3_1's")


class GateBench:
    """Stands in for a bench: every input state leaks 1 fW, every edge takes 100 ns."""

    def __init__(self):
        self.cell, self.vdd, self.own_c = hd.cell("MAJ3_1"), VDD, 1e-15
        self.timed, self.start_error = [], 0.0

    def leakage(self, state):
        return 1e-15

    def drive_current(self, arc, output_rises, input_value):
        return 1e-9

    def edge(self, arc, input_rises, slew, load, leakages, currents, rail):
        self.timed.append((hd.arc_name(arc), input_rises))
        return {"delay": 1e-7, "slew": 1e-7, "energy": 1e-16, "end_error": 0.0,
                "start_error": self.start_error}


def test_gate_times_every_arc_on_both_edges():
    testbench = GateBench()
    result = hd.logic_edges(testbench, 1e-7)
    assert sorted(result["arcs"]) == sorted(GATE_ARCS)
    assert sorted(testbench.timed) == sorted((arc, rises) for arc in GATE_ARCS
                                             for rises in (True, False))
    assert all(set(edges) == {"rise", "fall"} for edges in result["arcs"].values())
    assert len(result["leakage"]) == 8
    assert result["leakage"]["A&B&C"] == pytest.approx(1e-15)


@pytest.mark.parametrize("start_error, fails", [(bn.RAIL * 0.99, False), (bn.RAIL * 1.01, True)])
def test_edge_that_starts_off_its_rail_fails(start_error, fails):
    testbench = GateBench()
    testbench.start_error = start_error
    if fails:
        with pytest.raises(StudyError, match="off its rail"):
            hd.logic_edges(testbench, 1e-7)
    else:
        hd.logic_edges(testbench, 1e-7)


def test_report_of_the_made_up_run():
    run = figures()
    text = hd.document(run, CURRENTS)
    assert ("INV_1, BUF_2, MAJ3_1, AOI21_1, OAI21_1, TIEHI, TIELO, DLX_DICE_1, DLXN_DICE_1 and "
            "DLX_1 each beside its nearest hd cell") in text
    assert hd.pair_ratios(run, TT, hd.PAIRS[0])["delay"] == pytest.approx(0.5)
    assert "2, 2 and 2 times faster than hd inv_1's at tt, ss and ff" in text
    assert rows(text, "tt, 25 C", "MAJ3_1", "B when A&!C") == [
        ["tt, 25 C", "MAJ3_1", "B when A&!C", "200 ns", "100 ns", "200 ns", "100 ns",
         "1.35 fJ", "1.00 fW", "yes (0.00%)"]]
    assert rows(text, "tt, 25 C", "hd maj3_1", "C when !A&B")[0][3:5] == ["400 ns", "200 ns"]
    assert rows(text, "tt, 25 C", "MAJ3_1", "hd maj3_1")[0][3] == "0.500"


@pytest.mark.parametrize("path", [
    ("run",),
    ("corners", SS, "cells", "BUF_2"),
    ("corners", TT, "cells", "sky130_fd_sc_hd__conb_1", "LO"),
    ("corners", FF, "cells", "INV_1", "Y", "edges", "fall", "delay"),
    ("corners", FF, "cells", "INV_1", "Y", "leakage"),
    ("corners", TT, "cells", "sky130_fd_sc_hd__maj3_1"),
    ("corners", SS, "cells", "MAJ3_1", "X", "leakage"),
    ("corners", FF, "cells", "sky130_fd_sc_hd__maj3_1", "X", "arcs", "B when !A&C", "rise"),
    ("areas", "MAJ3_1"),
    ("areas", "TIELO"),
    ("hand_wiring",),
])
def test_report_with_a_figure_missing_fails(path):
    run = remove(figures(), path)
    with pytest.raises(StudyError):
        hd.document(run, CURRENTS)


def test_report_with_a_garbled_figure_fails():
    run = figures()
    run["corners"][TT]["cells"]["BUF_2"]["X"]["edges"]["rise"]["delay"] = "fast"
    with pytest.raises(StudyError):
        hd.document(run, CURRENTS)


def test_report_with_currents_missing_fails():
    with pytest.raises(StudyError):
        hd.document(figures(), {"run": "x", "corners": {}})


def test_unreadable_currents_file_fails(tmp_path):
    garbled = tmp_path / "currents.json"
    garbled.write_text("{ on: 1 ")
    with pytest.raises(StudyError):
        hd.load_currents(garbled)
    with pytest.raises(StudyError):
        hd.load_currents(tmp_path / "missing.json")


# run labels ----------------------------------------------------------------------

def intros(text):
    """The paragraph that introduces each table."""
    paragraphs = text.split("\n\n")
    return [before for before, after in zip(paragraphs, paragraphs[1:]) if after.startswith("|")]


def test_report_names_each_run_once_near_the_top():
    run = figures()
    text = hd.document(run, CURRENTS)
    for label in (run["run"], CURRENTS["run"]):
        assert text.count(label) == 1
        assert text.index(label) < text.index("## 1.")
    assert "1.0 CPU minutes" in text
    found = intros(text)
    assert len(found) == 12
    assert [intro for intro in found if "`make " in intro] == []
    assert "step 1" not in text.replace("-", " ")


def test_report_refuses_currents_that_name_no_run():
    with pytest.raises(StudyError, match="name no run"):
        hd.document(figures(), {key: value for key, value in CURRENTS.items() if key != "run"})


def test_figures_with_local_changes_make_no_committed_report(tmp_path, monkeypatch):
    run = figures()
    run["run"] += ", commit 1234567 with local changes"
    source = tmp_path / "figures.json"
    source.write_text(json.dumps(run))
    doc = tmp_path / "hd.md"
    monkeypatch.setattr(hd, "load_currents", lambda: CURRENTS)
    hd.main([str(doc), "--figures", str(source)])
    assert doc.read_text() == hd.document(run, CURRENTS)
    doc.unlink()
    monkeypatch.setattr(spice, "committed_output", lambda *paths: True)
    with pytest.raises(StudyError, match="local changes"):
        hd.main([str(doc), "--figures", str(source)])
    assert not doc.exists()


def test_currents_with_local_changes_make_no_committed_report(tmp_path, monkeypatch):
    source = tmp_path / "figures.json"
    source.write_text(json.dumps(figures()))
    currents = dict(CURRENTS, run=CURRENTS["run"] + ", commit 1234567 with local changes")
    monkeypatch.setattr(hd, "load_currents", lambda: currents)
    monkeypatch.setattr(spice, "committed_output", lambda *paths: True)
    with pytest.raises(StudyError, match="device currents"):
        hd.main([str(tmp_path / "hd.md"), "--figures", str(source)])


class Stop(Exception):
    pass


@pytest.mark.parametrize("doc, committed", [("build/doc/hd-comparison.md", False),
                                            ("doc/hd-comparison.md", True)])
def test_run_must_be_committed_when_the_report_is(monkeypatch, doc, committed):
    asked = []

    def run_name(target, committed=False):
        asked.append((target, committed))
        raise Stop

    # the study stops at its run label, before it simulates or writes anything
    monkeypatch.setattr(spice, "run_name", run_name)
    monkeypatch.setattr(hd, "load_currents", lambda: CURRENTS)
    with pytest.raises(Stop):
        hd.main([str(ROOT / doc)])
    assert asked == [("hd-comparison", committed)]


def test_json_that_is_missing_or_garbled_fails(tmp_path):
    from rolv.study.figures import load_json
    path = tmp_path / "figures.json"
    with pytest.raises(StudyError, match="no figures"):
        load_json(path, "figures")
    path.write_text('{"run": ')
    with pytest.raises(StudyError, match="figures.json"):
        load_json(path, "figures")
    path.write_text('{"run": "x"}')
    assert load_json(path, "figures") == {"run": "x"}



# latches ---------------------------------------------------------------------------

LATCH_PAIRS = tuple(hd.Pair(*pair) for pair in (
    ("DLX_DICE_1", "sky130_fd_sc_hd__dlxtp_1", "Q"),
    ("DLXN_DICE_1", "sky130_fd_sc_hd__dlxtn_1", "Q"),
    ("DLX_1", "sky130_fd_sc_hd__dlxtp_1", "Q")))


def test_latch_pairs_are_neither_gates_nor_ties():
    assert hd.PAIRS[-3:] == LATCH_PAIRS
    for pair in LATCH_PAIRS:
        assert pair.latch and not pair.tie and not pair.several_arcs
    assert not any(pair.latch for pair in hd.PAIRS if pair.ours in ("INV_1", "TIEHI"))


def test_latest_latch_edge_is_picked_in_both_orders():
    assert hd.latch_slowest({"data": edges(2.0, 1.0), "enable": edges(1.0, 3.0)}) == \
        ("enable", "fall", 3.0)
    assert hd.latch_slowest({"data": edges(1.0, 3.0), "enable": edges(2.0, 1.0)}) == \
        ("data", "fall", 3.0)
    with pytest.raises(StudyError):
        hd.latch_slowest({})


@pytest.mark.parametrize("path", [("data",), ("enable", "rise"), ("data", "fall", "delay"),
                                  ("enable", "fall", "slew"), ("data", "rise", "energy"),
                                  ("enable", "rise", "end_error")])
def test_latch_with_an_edge_missing_fails(path):
    with pytest.raises(StudyError):
        hd.latch_figures(remove(latch_result("DLX_1"), path))


def test_latch_with_a_garbled_edge_fails():
    measured = latch_result("DLX_1")
    measured["enable"]["rise"]["delay"] = "slow"
    with pytest.raises(StudyError):
        hd.latch_figures(measured)


def test_latch_leakage_is_the_mean_over_six_states_with_both_stored_values():
    measured = latch_result("DLXN_DICE_1")
    assert len(measured["leakage"]) == 6
    assert {"D&GATE_N&IQ", "!D&GATE_N&!IQ", "D&!GATE_N"} <= set(measured["leakage"])
    measured["leakage"]["D&GATE_N&IQ"] = 7e-15
    assert hd.latch_mean_leakage(measured) == pytest.approx(12e-15 / 6)


@pytest.mark.parametrize("ending", ["&IQ", "&!IQ"])
def test_latch_leakage_without_one_stored_value_fails(ending):
    measured = latch_result("DLX_1")
    for state in [state for state in measured["leakage"] if state.endswith(ending)]:
        del measured["leakage"][state]
    with pytest.raises(StudyError, match="both stored values"):
        hd.latch_mean_leakage(measured)


@pytest.mark.parametrize("share, resolved", [(hd.LEAKAGE_AGREEMENT * 0.99, True),
                                             (hd.LEAKAGE_AGREEMENT * 1.01, False)])
def test_latch_leakage_repeats_must_agree(share, resolved):
    # the repeat above and below the first reading, so neither order passes unseen
    for repeat in (1e-15 / (1 - share), 1e-15 * (1 - share)):
        measured = latch_result("DLX_1", repeat=repeat)
        assert (hd.latch_mean_leakage(measured) is not None) == resolved


@pytest.mark.parametrize("lowest, resolved", [(hd.LEAKAGE_FLOOR * 1.01, True),
                                              (hd.LEAKAGE_FLOOR * 0.99, False),
                                              (-1e-17, False)])
def test_latch_leakage_with_a_state_under_the_floor_is_unresolved(lowest, resolved):
    measured = latch_result("DLX_DICE_1")
    measured["leakage"]["D&!GATE&IQ"] = lowest
    assert (hd.latch_mean_leakage(measured) is not None) == resolved


@pytest.mark.parametrize("repeats", [None, {}, {"D&GATE": "low"}, {"D&GATE&Q": 1e-15}])
def test_latch_leakage_with_a_missing_or_garbled_repeat_fails(repeats):
    measured = latch_result("DLX_1")
    if repeats is None:
        del measured["leakage_repeat"]
    else:
        measured["leakage_repeat"] = repeats
    with pytest.raises(StudyError):
        hd.latch_mean_leakage(measured)


def test_latch_plan_moves_q_four_times_and_samples_six_states():
    record = hd.cell("DLXN_DICE_1")
    sequence, states, found, holds = hd.latch_plan(record, 10.0, 1.0)
    assert [sequence.events[index] for index in found.values()] == [
        ("D", 1), ("D", 0), ("GATE_N", 0), ("GATE_N", 0)]
    assert list(found) == [("data", "rise"), ("data", "fall"), ("enable", "rise"),
                           ("enable", "fall")]
    assert len(states) == 6 and len(set(states.values())) == 6
    # each edge starts and ends in a sampled state, with the stored value it should
    assert hd.state_after(sequence, states, found[("enable", "rise")] - 1, record) == \
        "D&GATE_N&!IQ"
    assert hd.state_after(sequence, states, found[("enable", "fall")] - 1, record) == \
        "!D&GATE_N&IQ"
    assert hd.state_after(sequence, states, -1, record) == "!D&!GATE_N"
    for stored, (close, toggle) in holds.items():
        assert sequence.events[close] == ("GATE_N", 1)
        assert sequence.events[toggle] == ("D", 1 - stored)


def test_state_without_a_sample_fails():
    record = hd.cell("DLX_1")
    sequence, states, found, _ = hd.latch_plan(record, 10.0, 1.0)
    del states["D&!GATE&!IQ"]
    with pytest.raises(StudyError, match="no leakage sample"):
        hd.state_after(sequence, states, found[("enable", "rise")] - 1, record)


def test_sequence_sources_ramp_at_each_event():
    sequence = hd.latch.Sequence({"D": 0, "GATE": 1}, 10.0, 1.0)
    sequence.add("D", 1)
    sequence.add("GATE", 0)
    sequence.add("D", 0)
    assert sequence.pwl("D", 0.5) == ("0.000000000e+00 0 1.000000000e+00 0 2.000000000e+00 "
                                      "0.5 2.100000000e+01 0.5 2.200000000e+01 0")
    assert sequence.stop == 31.0
    assert sequence.middle(1) == 11.5
    assert sequence.level("GATE", 0) == 1 and sequence.level("GATE", 1) == 0
    with pytest.raises(StudyError):
        sequence.add("CLK", 1)
    with pytest.raises(StudyError):
        hd.latch.Sequence({"D": 0}, 2.0, 1.0)


def test_window_without_points_fails():
    waves = np.array([[0.0, 1.0], [1.0, 1.0], [2.0, 1.0]])
    assert len(hd.latch.window(waves, 0.5, 2.0)) == 2
    with pytest.raises(StudyError):
        hd.latch.window(waves, 1.2, 1.8)


def test_held_latch_strays_are_measured_from_the_stored_rail():
    sequence = hd.latch.Sequence({"D": 0}, 10.0, 1.0)
    sequence.add("D", 1)
    waves = np.zeros((4, 4))
    waves[:, 0] = [0.0, 1.0, 6.0, 11.0]
    waves[:, 3] = [0.5, 0.45, 0.49, 0.5]
    assert hd.held(waves, sequence, (0,), 1, VDD) == pytest.approx(0.1)
    assert hd.held(waves, sequence, (0,), 0, VDD) == pytest.approx(1.0)


def test_nodesets_go_on_gate_nodes_only():
    nodes = hd.gate_nodes(CASES / "latch_stack.spice", "STACKY")
    assert nodes == ["GB", "Q1"]
    with pytest.raises(bn.BenchError):
        hd.gate_nodes(CASES / "latch_stack.spice", "nokit_latch")


def test_a_latch_is_not_a_latch_without_its_storage():
    record = hd.cell("INV_1")
    with pytest.raises(StudyError, match="not a latch"):
        hd.latch.enable_of(record)


def test_latch_ratios_take_each_cell_latest_edge():
    run = figures()
    pair = LATCH_PAIRS[0]
    ratios = hd.pair_ratios(run, TT, pair)
    assert ratios["edges"] == (("enable", "fall"), ("enable", "rise"))
    assert ratios["delay"] == pytest.approx(1.5e-7 / 3e-7)
    assert ratios["area"] == pytest.approx(3.0)
    assert ratios["leakage"] == pytest.approx(1.0)


def test_latch_ratio_gives_no_leakage_where_a_repeat_disagrees():
    run = figures()
    run["corners"][SS]["cells"]["sky130_fd_sc_hd__dlxtp_1"]["Q"] = latch_result(
        "sky130_fd_sc_hd__dlxtp_1", repeat=5e-15)
    assert hd.pair_ratios(run, SS, LATCH_PAIRS[0])["leakage"] is None
    assert hd.pair_ratios(run, TT, LATCH_PAIRS[0])["leakage"] == pytest.approx(1.0)


def test_report_with_latches():
    run = figures()
    text = hd.document(run, CURRENTS)
    assert "TIELO, DLX_DICE_1, DLXN_DICE_1 and DLX_1 each beside" in text
    assert "## 6. Latches" in text and "## 7. Area" in text and "## 8. Hand check" in text
    assert "hand check (section 8)" in text
    assert "The latch runs took 2.0 of the study's CPU minutes." in text
    assert rows(text, "tt, 25 C", "DLX_DICE_1", "hd dlxtp_1")[0][3] == "0.500"
    assert rows(text, "ss, -40 C", "hd dlxtn_1")[0][2:] == [
        "200 ns", "200 ns", "300 ns", "200 ns", "1.35 fJ", "1.00 fW", "yes (0.00%)"]
    assert "DLX_1's latest edge is 2, 2 and 2 times faster than hd dlxtp_1's" in text
    assert len(intros(text)) == 12


@pytest.mark.parametrize("path", [
    ("corners", TT, "cells", "DLX_1"),
    ("corners", SS, "cells", "sky130_fd_sc_hd__dlxtn_1", "Q", "enable"),
    ("corners", FF, "cells", "DLX_DICE_1", "Q", "leakage_repeat"),
    ("areas", "DLXN_DICE_1"),
    ("latch_cpu_s",),
])
def test_report_with_a_latch_figure_missing_fails(path):
    run = remove(figures(), path)
    with pytest.raises(StudyError):
        hd.document(run, CURRENTS)


def test_report_names_a_doubled_latch_run():
    run = figures()
    run["corners"][SS]["cells"]["sky130_fd_sc_hd__dlxtn_1"]["Q"]["extensions"] = 2
    assert "every segment of hd dlxtn_1 at ss, -40 C (2 times)" in hd.document(run, CURRENTS)
