# -----------------------------------------------------------------------------
# tests/test_spice.py : specification, numbers and waveform files
# -----------------------------------------------------------------------------

import pathlib

import pytest

from rolv import spice
from rolv.spice import SpiceError
from rolv.sizing import ROOT

CASES = pathlib.Path(__file__).parent / "cases"


def test_gmin_is_read_from_the_locked_specification():
    assert spice.gmin() == 1e-18


@pytest.mark.parametrize("case", ["spec_two_gmin.toml", "spec_no_gmin.toml"])
def test_gmin_missing_or_twice_fails(case):
    with pytest.raises(SpiceError):
        spice.gmin(spice.specification(CASES / case))


def test_corners_of_the_specification():
    names = [corner["name"] for corner in spice.corners()]
    assert names == ["tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"]
    assert spice.corner("ss_n40C_0v50") == {"name": "ss_n40C_0v50", "process": "ss",
                                            "vdd": 0.5, "temp": -40}


def test_corner_without_temperature_or_unknown_fails():
    with pytest.raises(SpiceError):
        spice.corners(spice.specification(CASES / "spec_no_gmin.toml"))
    with pytest.raises(SpiceError):
        spice.corner("nokit_tt")


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.specification(tmp_path / "none.toml")


@pytest.mark.parametrize("text, value", [
    ("1e-15", 1e-15), ("2.5f", 2.5e-15), ("3meg", 3e6), ("-4.2e-03", -4.2e-3),
    ("10pF", 10e-12), (".5u", 0.5e-6),
])
def test_numbers(text, value):
    assert spice.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "nan", "-", "e5"])
def test_unparsed_number_fails(text):
    with pytest.raises(SpiceError):
        spice.parse_number(text)


def test_waves_are_read_by_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0.5\n1e-9 0.1 1e-9 0.4\n")
    waves = spice.read_waves(path, 2)
    assert waves.shape == (2, 3)
    assert waves[1].tolist() == [1e-9, 0.1, 0.4]


@pytest.mark.parametrize("case", ["spice_waves_short_row.txt", "spice_waves_nan.txt"])
def test_garbled_waves_fail(case):
    with pytest.raises(SpiceError):
        spice.read_waves(CASES / case, 2)


def test_missing_waves_or_wrong_count_fail(tmp_path):
    with pytest.raises(SpiceError):
        spice.read_waves(tmp_path / "none.txt", 1)
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0.5\n1e-9 0.1 1e-9 0.4\n")
    with pytest.raises(SpiceError):
        spice.read_waves(path, 3)


def test_workers_follow_the_cap(monkeypatch):
    monkeypatch.setenv("ROLV_JOBS", "1")
    assert spice.workers() == 1
    monkeypatch.delenv("ROLV_JOBS")
    assert spice.workers(limit=1) == 1
    assert spice.workers() == len(spice.os.sched_getaffinity(0))


# print output ----------------------------------------------------------------

PRINTED = "ngspice 3 -> print v(y)\nv(y) = 4.999999e-01\ni(vs_vpwr) = -6.03e-16\n"


def test_printed_values_are_read_by_name():
    assert spice.parse_values(PRINTED, ["v(y)", "i(vs_vpwr)"]) == [0.4999999, -6.03e-16]


@pytest.mark.parametrize("output", [
    "ngspice 3 -> print v(y)\n",                  # nothing printed
    "v(y) = \n",                                  # no number
    "v(y) = four\n",                              # not a number
    "v(a) = 0.5\n",                               # another vector
    "v(y) = 5.0e-01V\n",                          # a unit, which print never writes
    "v(y) = nan\n",
])
def test_missing_or_unread_printed_value_fails(output):
    with pytest.raises(SpiceError):
        spice.parse_values(output, ["v(y)"])


# run names --------------------------------------------------------------------

def test_committed_outputs_lie_outside_build():
    assert spice.committed_output(ROOT / "doc" / "device-study.md")
    assert not spice.committed_output(ROOT / "build" / "doc" / "hd-comparison.md")
    assert not spice.committed_output("/tmp/hd-comparison.md")
    assert spice.committed_output("/tmp/figures.json", ROOT / "doc" / "device-currents.json")


@pytest.mark.parametrize("changes, committed, ending", [
    ([], True, "commit"),
    ([], False, "commit"),
    (["cells/sizing.toml"], False, "with local changes"),
])
def test_run_name_labels_its_source(monkeypatch, changes, committed, ending):
    monkeypatch.setattr(spice, "local_changes", lambda: changes)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    name = spice.run_name("lib", committed=committed)
    assert name.startswith("`make lib`, ") and ", ngspice-45, commit " in name
    assert name.endswith(ending) or ending == "commit" and "local" not in name


def test_committed_run_refuses_local_changes(monkeypatch):
    monkeypatch.setattr(spice, "local_changes", lambda: ["cells/sizing.toml"])
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    with pytest.raises(spice.SpiceError, match="cells/sizing.toml"):
        spice.run_name("device-study", committed=True)


def test_committed_run_refuses_sources_outside_git(monkeypatch):
    monkeypatch.setattr(spice, "local_changes", lambda: None)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    assert spice.run_name("lib").endswith("sources outside git")
    with pytest.raises(spice.SpiceError, match="git commit"):
        spice.run_name("lib", committed=True)



@pytest.mark.parametrize("run", [None, "", "`make lib`, 2026-12-20 00:16 UTC, ngspice-45, "
                                           "commit 2146c9e with local changes"])
def test_a_committed_output_cites_only_a_commit(run):
    with pytest.raises(SpiceError):
        spice.from_commit(run, "the figures")
    good = "`make lib`, 2026-12-20 00:16 UTC, ngspice-45, commit 2146c9e"
    assert spice.from_commit(good, "the figures") == good
