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
    return {"run": "`make hd-comparison`, made up", "load": 10e-15, "corners": corners,
            "areas": {"INV_1": 5.6304, "BUF_2": 11.2608, "MAJ3_1": 15.0144, "TIEHI": 5.6304,
                      "TIELO": 5.6304, "sky130_fd_sc_hd__inv_1": 3.7536,
                      "sky130_fd_sc_hd__buf_2": 5.0048, "sky130_fd_sc_hd__conb_1": 3.7536,
                      "sky130_fd_sc_hd__maj3_1": 10.0096, "AOI21_1": 9.384, "OAI21_1": 9.384,
                      "sky130_fd_sc_hd__a21oi_1": 5.0048, "sky130_fd_sc_hd__o21ai_1": 5.0048},
            "hand_wiring": 0.389e-15, "cpu_s": 60.0}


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
    assert "INV_1, BUF_2, MAJ3_1, AOI21_1, OAI21_1, TIEHI and TIELO each beside its nearest hd cell" in text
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
    assert len(found) == 9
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

