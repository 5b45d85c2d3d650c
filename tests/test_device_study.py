# -----------------------------------------------------------------------------
# tests/test_device_study.py : device study parsers, pickers and writer
# -----------------------------------------------------------------------------

import copy
import json
import math
import pathlib

import pytest

from rolv import sizing, spice
from rolv.study import chain, device
from rolv.report import ReportError
from rolv.sizing import ROOT
from rolv.study.device import Instance, StudyError
from tests.conftest import remove

CASES = pathlib.Path(__file__).parent / "cases"

OFF = Instance("off", "none", "nfet_01v8_lvt", 0.15)
ON = Instance("on", "none", "nfet_01v8_lvt", 0.15)


class Canned:
    """Stands in for a session, answering every command with one case file."""

    values = spice.Session.values

    def __init__(self, name):
        self.text = (CASES / name).read_text()

    def send(self, *commands):
        return self.text


def reading(drain, source, bulk, gate=0.0):
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk}


# ngspice print output ----------------------------------------------------------

def test_print_output_is_read_with_signs():
    found = device.measure_currents(Canned("device_print_ok.txt"), [OFF])[OFF]
    assert found["drain"] == pytest.approx(5.3592087911e-13)
    assert found["source"] == pytest.approx(5.254208791e-13)
    assert found["bulk"] == pytest.approx(1.05e-14)
    assert device.residual(found) == pytest.approx(0.0, abs=1e-22)


def test_missing_print_value_raises():
    with pytest.raises(spice.SpiceError, match="no value"):
        device.measure_currents(Canned("device_print_missing.txt"), [OFF])


def test_garbled_print_value_raises():
    with pytest.raises(spice.SpiceError, match="nan"):
        device.measure_currents(Canned("device_print_garbled.txt"), [OFF])


def test_on_device_reading_zero_raises():
    with pytest.raises(StudyError, match="not above zero"):
        device.measure_currents(Canned("device_print_dead.txt"), [ON])


def test_value_count_must_match():
    with pytest.raises(StudyError, match="values for"):
        device.sort_currents([OFF], [1e-12, 0.0, -1e-12])


def test_off_device_may_read_zero_but_not_nan():
    assert device.sort_currents([OFF], [1e-14, 0.0, 0.0, -1e-14])[OFF]["source"] == 0.0
    with pytest.raises(StudyError, match="not a number"):
        device.sort_currents([OFF], [1e-14, 0.0, math.nan, -1e-14])


# figures -----------------------------------------------------------------------

@pytest.mark.parametrize("value", [None, "1e-9", True, math.nan, math.inf, [1e-9]])
def test_garbled_figure_raises(value):
    with pytest.raises(StudyError):
        device.figure({"on": value}, "on")


def test_missing_figure_raises():
    with pytest.raises(StudyError, match="no figure on/0.15"):
        device.figure({"on": {"0.18": 1e-9}}, "on", "0.15")


def test_zero_figure_is_not_a_reading():
    with pytest.raises(StudyError, match="not above zero"):
        device.figure({"on": 0.0}, "on")
    assert device.figure({"off": 0.0}, "off", positive=False) == 0.0


# the 1% agreement ----------------------------------------------------------------

@pytest.mark.parametrize("change, verdict", [(0.0099, "meets"), (0.0101, "fails")])
def test_agreement_limit(change, verdict):
    assert device.judge(1e-14 * (1 + change), 1e-14) == verdict
    assert device.judge(1e-14 * (1 - change), 1e-14) == verdict
    assert device.disagreement(1e-14 * (1 + change), 1e-14) == pytest.approx(change)


def test_floor_can_leave_a_comparison_unresolved():
    # no change, but a floor of 0.6% of the reading could hide a 1.2% one
    assert device.judge(1e-16, 1e-16, 0.6e-18) == "unresolved"
    assert device.judge(1e-16, 1e-16, 0.4e-18) == "meets"
    assert device.judge(1.1e-16, 1e-16, 1e-18) == "fails"


def test_zero_reading_never_meets():
    assert device.judge(0.0, 0.0, 1e-19) == "unresolved"
    assert device.judge(0.0, 0.0) == "unresolved"
    with pytest.raises(StudyError):
        device.disagreement(1e-15, 0.0)


@pytest.mark.parametrize("verdicts, result", [
    (["meets", "fails", "unresolved"], "fails"),
    (["unresolved", "fails"], "fails"),
    (["meets", "unresolved"], "unresolved"),
    (["unresolved", "meets"], "unresolved"),
    (["meets", "meets"], "meets"),
])
def test_overall_verdict(verdicts, result):
    assert device.overall(verdicts) == result


def test_overall_verdict_refuses_nothing_and_unknown():
    with pytest.raises(StudyError):
        device.overall([])
    with pytest.raises(StudyError):
        device.overall(["meets", "passes"])


def off_lengths(first, second):
    """Two lengths whose drain currents move by the given shares of gmin."""
    return {
        "0.15": {"drain": {"locked": 1e-14 * (1 + first), "low": 1e-14},
                 "source": {"locked": 1e-14, "low": 1e-14}},
        "0.35": {"drain": {"locked": 1e-14 * (1 + second), "low": 1e-14},
                 "source": {"locked": 1e-14, "low": 1e-14}},
    }


@pytest.mark.parametrize("first, second, worst", [(0.02, 0.05, "0.35"), (0.05, 0.02, "0.15")])
def test_worst_disagreement_in_both_orders(first, second, worst):
    found = device.agreement(off_lengths(first, second), "drain", 0.0)
    assert found["length"] == worst
    assert found["disagreement"] == pytest.approx(max(first, second))
    assert found["verdict"] == "fails"


def test_agreement_skips_readings_near_the_floor():
    off = off_lengths(0.0, 0.0)
    off["0.35"]["source"] = {"locked": 3e-19, "low": 1e-19}
    found = device.agreement(off, "source", 1e-19)
    assert found["length"] == "0.15"
    assert found["lengths"]["0.35"] == {"change": None, "verdict": "unresolved"}
    assert found["verdict"] == "unresolved"


# pickers -------------------------------------------------------------------------

@pytest.mark.parametrize("mapping, best", [
    ({"0.15": 1e-9, "0.35": 3e-9}, ("0.35", 3e-9)),
    ({"0.35": 3e-9, "0.15": 1e-9}, ("0.35", 3e-9)),
    ({"0.15": 2e-9, "0.35": 2e-9}, ("0.15", 2e-9)),
])
def test_greatest(mapping, best):
    assert device.greatest(mapping) == best


def test_greatest_refuses_empty_and_garbled():
    with pytest.raises(StudyError):
        device.greatest({})
    with pytest.raises(StudyError):
        device.greatest({"0.15": "3e-9"})


def test_numerical_floor():
    entries = [reading(1e-14, 9.9e-15, 1e-16), reading(2e-14, 1.99e-14, 1.03e-16)]
    assert device.numerical_floor(entries) == pytest.approx(3e-18)
    exact = [reading(1e-14, 9.9e-15, 1e-16)]
    assert device.numerical_floor(exact) == pytest.approx(1e-24, rel=1e-3)
    with pytest.raises(StudyError):
        device.numerical_floor([])


def test_shunt_check():
    gmins = (1e-15, 1e-18)
    share = (gmins[0] - gmins[1]) * 0.5
    locked = {OFF: reading(0, 0, 1e-14 + share)}
    low = {OFF: reading(0, 0, 1e-14)}
    assert device.shunt_error(locked, low, 0.5, gmins) == pytest.approx(0.0, abs=1e-9)
    assert device.check_shunt(0.099, "tt") == 0.099
    with pytest.raises(StudyError, match="did not take effect"):
        device.check_shunt(0.101, "tt")
    with pytest.raises(StudyError, match="did not take effect"):
        device.check_shunt(device.shunt_error(locked, locked, 0.5, gmins), "tt")


def test_restored_readings_must_repeat():
    first = {OFF: reading(1e-14, 1e-14, 0.0)}
    device.same(first, copy.deepcopy(first), "restored")
    with pytest.raises(StudyError):
        device.same(first, {OFF: reading(1.0001e-14, 1e-14, 0.0)}, "restored")


# cross-check ---------------------------------------------------------------------

@pytest.mark.parametrize("ratio, agrees", [
    (1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False), (0.5, False)])
def test_cross_check_tolerance(ratio, agrees):
    assert device.step_agrees(ratio) is agrees


def test_crossing_interpolates():
    time = [0.0, 1.0, 2.0, 3.0]
    volts = [0.5, 0.499, 0.498, 0.497]
    assert device.crossing(time, volts, 0.4975) == pytest.approx(2.5)


@pytest.mark.parametrize("volts, message", [
    ([0.5, 0.4995, 0.499], "never reaches"),
    ([0.49, 0.48, 0.47], "starts at"),
    ([0.5, math.nan, 0.49], "not finite"),
])
def test_crossing_refuses(volts, message):
    with pytest.raises(StudyError, match=message):
        device.crossing([0.0, 1.0, 2.0], volts, 0.498)


# formatting ----------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (1.39e-7, "139 nA"), (1.85e-6, "1.85 uA"), (4.5e-16, "450 aA"), (1.0e-14, "10.0 fA"),
    (9.996e-10, "1.00 nA"), (2.2e-10, "220 pA"), (1e-9, "1.00 nF")])
def test_si(value, text):
    unit = "F" if text.endswith("F") else "A"
    assert device.si(value, unit) == text


@pytest.mark.parametrize("value", [0.0, -1e-9, math.nan, None])
def test_si_refuses(value):
    with pytest.raises(StudyError):
        device.si(value)


@pytest.mark.parametrize("value, text", [(202.4, "202"), (0.998, "0.998"), (25.93, "25.9"),
                                         (2.65e5, "2.65e5"), (1.0e-3, "1.00e-3")])
def test_ratio(value, text):
    assert device.ratio(value) == text


def test_readings_near_the_floor_are_bounds():
    assert device.reading(1e-16, 1e-18) == "100 aA"
    assert device.reading(9e-18, 1e-18) == "< 10.0 aA"
    assert device.reading(-2e-19, 1e-18) == "< 10.0 aA"


def test_table_columns():
    text = device.table(["Corner", "Value"], [["tt", "1.00 nA"], ["ss", "2 pA"]])
    lines = text.splitlines()
    assert lines[1] == "| ------ | ------: |"
    assert lines[3] == "| ss     |    2 pA |"
    assert len({len(line) for line in lines}) == 1
    with pytest.raises(ReportError):
        device.table(["Corner", "Value"], [["tt"]])


# bench deck ----------------------------------------------------------------------

def test_deck_reads_gmin_only_from_the_header():
    entry = {"name": "tt_025C_0v50", "process": "tt", "vdd": 0.5, "temp": 25}
    text = device.deck(entry, header="HEADER")
    assert text.splitlines()[0] == "* ROLV device study, tt_025C_0v50"
    assert "gmin" not in text
    count = len(device.DEVICES) * len(device.LENGTHS) * (1 + len(device.JUNCTIONS))
    assert text.count(" sky130_fd_pr__") == count + 1


def test_ammeters_point_along_the_channel():
    nfet = device.instance_lines(Instance("on", "none", "nfet_01v8_lvt", 0.15))
    pfet = device.instance_lines(Instance("on", "none", "pfet_01v8", 0.15))
    assert nfet[0] == "vd_on_none_nlvt_l15 vdd d_on_none_nlvt_l15 0"
    assert pfet[0] == "vd_on_none_p_l15 d_on_none_p_l15 vss 0"
    assert pfet[2] == "vs_on_none_p_l15 s_on_none_p_l15 0 0"
    assert pfet[4].endswith("sky130_fd_pr__pfet_01v8 w=1 l=0.15")


class Stray:
    cell, name, model, l = "X", "M", "sky130_fd_pr__nfet_03v3_nvt", 0.5


def test_cell_lengths():
    found = device.cell_lengths(sizing.load())
    assert set(found) == {"nfet_01v8_lvt", "pfet_01v8"}
    assert all(length in map(device.length_key, device.LENGTHS)
               for lengths in found.values() for length in lengths)
    with pytest.raises(StudyError, match="not in the study"):
        device.cell_lengths({"X": {"M": Stray()}})


# summary and document ------------------------------------------------------------

def synthetic():
    """A complete set of figures with plausible, unequal values."""
    corners = {}
    for index, entry in enumerate(spice.corners(spice.specification())):
        scale = 10.0 ** index
        on, off = {}, {}
        for name in device.DEVICES:
            on[name] = {device.length_key(length): scale * 1e-7 / (1 + length)
                        for length in device.LENGTHS}
        for junction in device.JUNCTIONS:
            off[junction] = {}
            for name in device.DEVICES:
                off[junction][name] = {}
                for position, length in enumerate(device.LENGTHS):
                    leak = scale * 1e-13 / (1 + position)
                    off[junction][name][device.length_key(length)] = {
                        "drain": {"locked": leak + 5e-16, "low": leak + 5e-19},
                        "gate": {"locked": 0.0, "low": 0.0},
                        "source": {"locked": leak, "low": leak},
                        "bulk": {"locked": 5e-16, "low": 5e-19}}
        corners[entry["name"]] = {
            **entry, "on": on, "off": off,
            "floor": {name: 1e-19 for name in device.DEVICES},
            "shunt_error": 0.001, "cpu_s": 4.0,
            "step": {"op": 1e-7, "transient": 0.998e-7, "drop": 2e-3, "time": 1.0,
                     "points": 400}}
    return {"run": "`make device-study`, test", "gmin": {"locked": 1e-15, "low": 1e-18},
            "cell_lengths": {"nfet_01v8_lvt": ["0.15"], "pfet_01v8": ["0.15"]},
            "cpu_s": 12.0, "chain_cpu_s": 8.0, "corners": corners,
            "chain": synthetic_chain(corners)}


def synthetic_chain(corners):
    """Every chain variant with delays and leakage that its hand checks accept."""
    items = chain.variants()
    found = {}
    for name, corner in corners.items():
        variants = {}
        for item in items:
            up, down = chain.on_currents(item, corner)
            delay = chain.hand_delay(item, up, down, corner["vdd"])
            off = corner["off"]["none"]["pfet_01v8"][device.length_key(item.lp)]["source"]["locked"]
            variants[item.name] = {
                "rise": {"delay": delay, "slew": delay}, "fall": {"delay": delay / 2,
                                                                  "slew": delay},
                "switching": 1e-15,
                "leakage": {"low": 1e-14, "high": corner["vdd"] * item.wp * off}}
        found[name] = {**corner, "variants": variants}
    return {"variants": [{"name": item.name, "widths": item.widths, "wn": item.wn,
                          "wp": item.wp, "ln": item.ln, "lp": item.lp} for item in items],
            "corners": found}


def test_document_from_complete_figures():
    figures = synthetic()
    text = device.document(figures)
    assert text.splitlines()[3].startswith("<!-- Generated by `make device-study`")
    assert "## 6. Fan-out-3 chain" in text
    assert "## 7. Unmet figures" in text
    derived = device.summary(figures)
    assert derived["step"]["tt_025C_0v50"]["agrees"]
    # every drain reading carries 0.5 fA over at most 100 fA, so some must fail
    assert any(row["terminal"] == "drain" and row["verdict"] == "fails"
               for row in derived["unmet"])
    assert not any(row["terminal"] == "source" for row in derived["unmet"])


@pytest.mark.parametrize("path", [
    ("corners", "tt_025C_0v50", "on", "pfet_01v8", "0.25"),
    ("corners", "ss_n40C_0v50", "off", "drawn", "nfet_01v8", "0.5"),
    ("corners", "ff_100C_0v50", "step", "transient"),
    ("corners", "tt_025C_0v50", "floor", "pfet_01v8"),
    ("gmin", "low"),
    ("run",),
    ("cell_lengths",),
    ("chain",),
    ("chain_cpu_s",),
])
def test_document_refuses_a_missing_figure(path):
    figures = remove(synthetic(), path)
    with pytest.raises(StudyError):
        device.document(figures)


def test_document_refuses_a_garbled_figure():
    figures = synthetic()
    figures["corners"]["tt_025C_0v50"]["on"]["nfet_01v8_lvt"]["0.15"] = "139n"
    with pytest.raises(StudyError):
        device.document(figures)


def test_document_refuses_an_unplanned_corner():
    figures = synthetic()
    corners = figures["corners"]
    corners["ss_025C_0v50"] = dict(corners.pop("ss_n40C_0v50"), name="ss_025C_0v50")
    with pytest.raises(StudyError, match="no corner ss_025C_0v50"):
        device.summary(figures)


# run label and re-rendering -------------------------------------------------------

def intros(text):
    """The paragraph that introduces each table."""
    paragraphs = text.split("\n\n")
    return [before for before, after in zip(paragraphs, paragraphs[1:]) if after.startswith("|")]


def test_document_names_its_run_once_near_the_top():
    figures = synthetic()
    text = device.document(figures)
    assert text.count(figures["run"]) == 1
    assert text.index(figures["run"]) < text.index("## 1.")
    assert "12.0 CPU seconds" in text
    found = intros(text)
    assert len(found) > 10
    assert [intro for intro in found if figures["run"] in intro] == []


def write_figures(path, figures):
    """The figures file as a run writes it, with what was derived from them."""
    path.write_text(json.dumps({**figures, "derived": device.summary(figures)}, indent=1) + "\n")
    return path


def test_figures_file_gives_the_document_and_writes_nothing_else(tmp_path):
    figures = synthetic()
    source = write_figures(tmp_path / "figures.json", figures)
    doc, spare, currents = (tmp_path / name for name in ("study.md", "spare.json", "c.json"))
    device.main([str(doc), "--figures", str(source), "--json", str(spare),
                 "--currents", str(currents)])
    assert doc.read_text() == device.document(figures)
    assert not spare.exists() and not currents.exists()


@pytest.mark.parametrize("case", ["device_figures_truncated.json",
                                  "device_figures_not_object.json",
                                  "device_figures_absent.json"])
def test_missing_or_garbled_figures_file_fails(tmp_path, case):
    doc = tmp_path / "study.md"
    with pytest.raises(StudyError):
        device.main([str(doc), "--figures", str(CASES / case)])
    assert not doc.exists()


def test_figures_with_local_changes_make_no_committed_document(tmp_path, monkeypatch):
    figures = synthetic()
    figures["run"] += ", commit 1234567 with local changes"
    source = write_figures(tmp_path / "figures.json", figures)
    doc = tmp_path / "study.md"
    device.main([str(doc), "--figures", str(source)])
    assert figures["run"] in doc.read_text()
    doc.unlink()
    monkeypatch.setattr(spice, "committed_output", lambda *paths: True)
    with pytest.raises(StudyError, match="local changes"):
        device.main([str(doc), "--figures", str(source)])
    assert not doc.exists()


class Stop(Exception):
    pass


@pytest.mark.parametrize("doc, currents, committed", [
    ("build/doc/device-study.md", "build/doc/device-currents.json", False),
    ("doc/device-study.md", "build/doc/device-currents.json", True),
    ("build/doc/device-study.md", "doc/device-currents.json", True),
])
def test_run_must_be_committed_when_doc_or_currents_are(monkeypatch, doc, currents, committed):
    asked = []

    def run_name(target, committed=False):
        asked.append((target, committed))
        raise Stop

    # the study stops at its run label, before it simulates or writes anything
    monkeypatch.setattr(spice, "run_name", run_name)
    with pytest.raises(Stop):
        device.main([str(ROOT / doc), "--currents", str(ROOT / currents)])
    assert asked == [("device-study", committed)]
