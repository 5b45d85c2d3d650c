# -----------------------------------------------------------------------------
# tests/test_write_study.py : latch write and hold measurements and report
# -----------------------------------------------------------------------------

import json
import pathlib

import numpy as np
import pytest

from rolv import spice
from rolv.library import RECORDS
from rolv.study import write
from rolv.study.figures import StudyError
from rolv.sizing import ROOT
from tests.conftest import remove

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.5
TT, SS, FF = "tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"
CORNERS = {TT: ("tt", 25), SS: ("ss", -40), FF: ("ff", 100)}
WRITES = ("0 enable", "1 enable", "0 data", "1 data")


# storage nodes -------------------------------------------------------------------

def test_storage_nodes_are_found_in_the_netlist():
    assert write.storage_nodes(CASES / "write_dlx.spice", "DLX_1") == {"Q1": 0, "Q2": 1}


def test_a_missing_storage_node_fails():
    with pytest.raises(StudyError, match="no storage node Q2"):
        write.storage_nodes(CASES / "write_dlx_no_q2.spice", "DLX_1")
    with pytest.raises(StudyError, match="no netlist"):
        write.storage_nodes(CASES / "missing.spice", "DLX_1")
    with pytest.raises(StudyError, match="no storage nodes"):
        write.storage_nodes(CASES / "write_dlx.spice", "INV_1")


def test_node_levels_follow_the_written_value():
    levels = write.NODES["DLX_DICE_1"]
    assert [write.level_of(levels, node, 1) for node in levels] == [0, 1, 0, 1]
    assert [write.level_of(levels, node, 0) for node in levels] == [1, 0, 1, 0]


def test_node_wiring_sums_every_capacitor_on_it():
    assert write.node_capacitance(CASES / "write_dlx.spice", "Q1") == pytest.approx(0.75e-15)
    with pytest.raises(StudyError, match="no wiring on Q1WP"):
        write.node_capacitance(CASES / "write_dlx.spice", "Q1WP")


# settling ------------------------------------------------------------------------

def test_settle_time_is_the_last_entry_into_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # rises into the band, leaves it and comes back between 3 and 4
    values = np.array([0.0, 0.48, 0.40, 0.30, 0.50])
    assert write.settle_time(time, values, 1, VDD, "X1") == pytest.approx(3.75)


@pytest.mark.parametrize("end, settles", [(1 - write.WRITTEN * 0.99, True),
                                          (1 - write.WRITTEN * 1.01, False)])
def test_a_node_that_ends_outside_the_band_never_settles(end, settles):
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.3, end * VDD])
    if settles:
        assert write.settle_time(time, values, 1, VDD, "X2") > 1.0
    else:
        with pytest.raises(StudyError, match="X2 never settles"):
            write.settle_time(time, values, 1, VDD, "X2")


def test_a_node_inside_the_band_throughout_settles_at_the_start():
    time = np.array([2.0, 3.0])
    assert write.settle_time(time, np.array([0.01, 0.0]), 0, VDD, "Q1") == 2.0


def test_last_settled_node_is_picked_in_both_orders():
    assert write.last_settled({"X1": 2.0, "X2": 5.0}) == ("X2", 5.0)
    assert write.last_settled({"X1": 5.0, "X2": 2.0}) == ("X1", 5.0)
    with pytest.raises(StudyError):
        write.last_settled({})


def test_furthest_stray_is_picked_in_both_orders():
    levels = {"Q1": 1, "Q2": 0}
    rows = np.array([[0.0, 0.5, 0.0], [1.0, 0.45, 0.01], [2.0, 0.5, 0.0]])
    assert write.strays(rows, levels, 1, VDD) == ("Q1", pytest.approx(0.1))
    rows[:, [1, 2]] = rows[:, [2, 1]]
    assert write.strays(rows, {"Q1": 0, "Q2": 1}, 1, VDD) == ("Q2", pytest.approx(0.1))


def test_written_times_run_from_the_event_middle():
    sequence = write.latch.Sequence({"D": 0, "GATE": 0}, 10.0, 2.0)
    sequence.add("GATE", 1)
    levels = {"Q1": 0, "Q2": 1}
    waves = np.array([[2.0, 0.5, 0.0], [4.0, 0.5, 0.0], [6.0, 0.0, 0.2], [8.0, 0.0, 0.5],
                      [12.0, 0.0, 0.5]])
    found = write.written(waves, sequence, 0, levels, 1, VDD, "DLX_1")
    assert found["node"] == "Q2"
    assert found["time"] == pytest.approx(6.0 + 0.5 / 0.6 * 2.0 - 3.0)
    never = waves.copy()
    never[-1, 2] = 0.3
    with pytest.raises(StudyError, match="never settles"):
        write.written(never, sequence, 0, levels, 1, VDD, "DLX_1")


# sequence ------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["DLX_DICE_1", "DLXN_DICE_1"])
def test_plan_writes_both_values_both_ways_and_holds_with_d_toggling(name):
    record = RECORDS[name]
    enable, opened = write.latch.enable_of(record)
    sequence, first, writes, holds = write.write_plan(record, 10.0, 1.0)
    assert sequence.start == {"D": 0, enable: 1 - opened}
    assert sequence.events[first] == (enable, opened)
    assert sorted(writes) == [(0, "data"), (0, "enable"), (1, "data"), (1, "enable")]
    for (value, path), index in writes.items():
        pin = enable if path == "enable" else "D"
        assert sequence.events[index] == (pin, opened if path == "enable" else value)
        assert sequence.level("D", index) == value
    for stored, (start, stop) in holds.items():
        events = sequence.events[start:stop]
        assert {pin for pin, _ in events} == {"D"}
        assert {level for _, level in events} == {0, 1}
        assert sequence.level(enable, start) == 1 - opened
        # the value held is the one written before the latch closed
        assert sequence.level("D", start - 2) == stored


# report --------------------------------------------------------------------------

def cell_figures(name, time=1e-6, stray=0.001):
    return {"cv_i": 1e-7, "current": {"rise": 1e-9, "fall": 1e-9}, "own_capacitance": 1e-15,
            "segment_cv_i": 12.0, "extensions": 0,
            "writes": {key: {"time": time, "node": next(iter(write.NODES[name])),
                             "nodes": {}} for key in WRITES},
            "holds": {stored: {"node": "X1", "stray": stray, "window_cv_i": 36.0,
                               "holds": stray <= write.WRITTEN} for stored in ("0", "1")},
            "cpu_s": 1.0}


CURRENTS = {"run": "`make device-study`, made up",
            "corners": {SS: {"pfet_01v8": {"0.15": {"on": 405e-12}},
                             "nfet_01v8_lvt": {"0.18": {"on": 4.01e-9}}}}}


def hand_time():
    """The hand figure of the made-up wiring, worked out apart from the study."""
    q1 = (0.5e-15 + 1e-15 * 0.42 * 8) * 0.45 / (405e-12 * 0.42 / 2)
    q2 = (0.2e-15 + 1e-15 * 0.42 * 4) * 0.25 / (4.01e-9 * 0.42)
    return q1 + q2


def figures(hand_ratio=1.0):
    corners = {}
    for name, (process, temp) in CORNERS.items():
        corners[name] = {"name": name, "process": process, "vdd": VDD, "temp": temp,
                         "cells": {cell: cell_figures(cell) for cell in write.NODES}}
    corners[SS]["cells"]["DLX_1"]["writes"]["0 data"]["time"] = hand_ratio * hand_time()
    return {"generated": "made up", "run": "`make write-study`, made up", "load": 10e-15,
            "written": 0.1, "corners": corners, "hand_wiring": {"Q1": 0.5e-15, "Q2": 0.2e-15},
            "cpu_s": 120.0}


def test_hand_check_is_the_sum_of_both_stages():
    hand = write.hand_check(figures(), CURRENTS)
    assert hand["hand"] == pytest.approx(hand_time())
    assert hand["ratio"] == pytest.approx(1.0) and hand["agrees"]


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_hand_check_catches_a_factor_of_two_either_way(ratio):
    assert not write.hand_check(figures(ratio), CURRENTS)["agrees"]


@pytest.mark.parametrize("ratio, agrees", [(write.HAND_BOUNDS[1] * 0.99, True),
                                           (write.HAND_BOUNDS[1] * 1.01, False),
                                           (write.HAND_BOUNDS[0] * 1.01, True),
                                           (write.HAND_BOUNDS[0] * 0.99, False)])
def test_hand_check_just_inside_and_past_its_bounds(ratio, agrees):
    assert write.hand_check(figures(ratio), CURRENTS)["agrees"] == agrees


def rows(text, *first):
    found = []
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if cells[:len(first)] == list(first):
                found.append(cells)
    return found


def test_report_of_the_made_up_run():
    run = figures()
    text = write.document(run, CURRENTS)
    assert text.count(run["run"]) == 1 and text.count(CURRENTS["run"]) == 1
    assert text.index(run["run"]) < text.index("## 1.")
    assert "2.0 CPU minutes" in text
    assert rows(text, "tt, 25 C", "DLX_1") == [
        ["tt, 25 C", "DLX_1", "100 ns", "1.00 us (Q1)", "1.00 us (Q1)", "1.00 us (Q1)",
         "1.00 us (Q1)"], ["tt, 25 C", "DLX_1", "yes (0.10%, X1)", "yes (0.10%, X1)", "36"]]
    assert "Every stored value held." in text
    assert "1.00 times the hand figure, inside the bounds" in text


def test_report_names_a_value_that_was_lost():
    run = figures()
    run["corners"][FF]["cells"]["DLXN_DICE_1"]["holds"]["1"]["stray"] = 0.3
    text = write.document(run, CURRENTS)
    assert "DLXN_DICE_1 at ff_100C_0v50 lost a stored 1 (X1 strayed 30.0% of VDD)" in text
    assert rows(text, "ff, 100 C", "DLXN_DICE_1", "yes (0.10%, X1)") == [
        ["ff, 100 C", "DLXN_DICE_1", "yes (0.10%, X1)", "no (30.00%, X1)", "36"]]


@pytest.mark.parametrize("path", [
    ("run",),
    ("corners", SS, "cells", "DLX_1"),
    ("corners", TT, "cells", "DLX_DICE_1", "writes", "1 data"),
    ("corners", FF, "cells", "DLXN_DICE_1", "writes", "0 enable", "time"),
    ("corners", TT, "cells", "DLX_1", "holds", "0"),
    ("corners", SS, "cells", "DLX_1", "holds", "1", "stray"),
    ("corners", FF, "cells", "DLX_1", "cv_i"),
    ("hand_wiring", "Q2"),
    ("cpu_s",),
])
def test_report_with_a_figure_missing_fails(path):
    with pytest.raises(StudyError):
        write.document(remove(figures(), path), CURRENTS)


def test_report_with_a_garbled_figure_fails():
    run = figures()
    run["corners"][TT]["cells"]["DLX_1"]["writes"]["1 enable"]["time"] = "quick"
    with pytest.raises(StudyError):
        write.document(run, CURRENTS)
    with pytest.raises(StudyError):
        write.document(figures(), {"run": "x", "corners": {}})


def test_main_fails_on_a_lost_value_or_a_hand_check_outside(tmp_path, capsys):
    run = figures()
    source = tmp_path / "figures.json"
    source.write_text(json.dumps(run))
    doc = tmp_path / "writes.md"
    arguments = ["--doc", str(doc), "--json", str(tmp_path / "out.json"),
                 "--figures", str(source)]
    assert write.main(arguments) == 0
    assert doc.read_text() == write.document(run, write.load_json(write.CURRENTS, "currents"))
    run["corners"][TT]["cells"]["DLX_1"]["holds"]["0"]["stray"] = 0.2
    source.write_text(json.dumps(run))
    assert write.main(arguments) == 1
    assert "lost a stored 0" in capsys.readouterr().err


def test_figures_with_local_changes_make_no_committed_report(tmp_path, monkeypatch):
    run = figures()
    run["run"] += ", commit 1234567 with local changes"
    source = tmp_path / "figures.json"
    source.write_text(json.dumps(run))
    monkeypatch.setattr(spice, "committed_output", lambda *paths: True)
    with pytest.raises(StudyError, match="local changes"):
        write.main(["--doc", str(tmp_path / "w.md"), "--figures", str(source)])
    assert not (tmp_path / "w.md").exists()


class Stop(Exception):
    pass


@pytest.mark.parametrize("doc, committed", [("build/doc/latch-writes.md", False),
                                            ("doc/latch-writes.md", True)])
def test_run_must_be_committed_when_its_figures_are(monkeypatch, doc, committed):
    asked = []

    def run_name(target, committed=False):
        asked.append((target, committed))
        raise Stop

    monkeypatch.setattr(spice, "run_name", run_name)
    with pytest.raises(Stop):
        write.main(["--doc", str(ROOT / doc), "--json", str(ROOT / "build" / "w.json")])
    assert asked == [("write-study", committed)]
