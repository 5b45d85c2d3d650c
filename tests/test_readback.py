# -----------------------------------------------------------------------------
# tests/test_readback.py : read-back verdicts on captured tool output
# -----------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

from rolv import readback
from rolv.readback import Message, Report

CASES = pathlib.Path(__file__).parent / "cases" / "readback"
REPO = pathlib.Path(__file__).parent.parent

# paths as the captured runs were given them, from a copy of the views
KIT = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_COPY = "kit/sky130_fd_sc_hd__nom.tlef"
LEFS = ["lef/rolv12t_site.lef", "lef/INV_1.lef"]
TYPICAL = "lib/rolv_tt_025C_0v50.lib"
LIBS = [TYPICAL, "lib/rolv_ss_n40C_0v50.lib", "lib/rolv_ff_100C_0v50.lib"]


def case(name):
    return (CASES / f"{name}.txt").read_text()


def judged(text, tool, expected, returncode=0):
    grammar = "openroad" if tool == "baseline" else tool
    return readback.judge(tool, readback.parse(grammar, text), expected, returncode)


def openroad(name, kit=KIT, baseline="openroad_baseline"):
    run = judged(case(name), "openroad", [kit] + LEFS + [TYPICAL])
    return readback.against_kit(run, judged(case(baseline), "baseline", [kit]))


# -----------------------------------------------------------------------------
# Clean reads
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("report", [
    lambda: openroad("openroad_clean"),
    lambda: judged(case("sta_clean"), "sta", LIBS),
    lambda: judged(case("yosys_clean"), "yosys", LIBS),
    lambda: judged(case("openroad_baseline"), "baseline", [KIT]),
], ids=["openroad", "sta", "yosys", "baseline"])
def test_clean_output_passes(report):
    report = report()
    assert report.clean
    assert report.read == len(report.expected)


def test_clean_verdict_counts_the_project_files():
    reports = [openroad("openroad_clean"), judged(case("sta_clean"), "sta", LIBS),
               judged(case("yosys_clean"), "yosys", LIBS)]
    lines, clean = readback.verdict(reports, 12)
    assert clean
    assert [line.split(":")[0] for line in lines] == ["openroad", "sta", "yosys", "readback"]
    assert lines[-1] == "readback: 12 files, clean"


# -----------------------------------------------------------------------------
# Warnings
# -----------------------------------------------------------------------------

def test_lef_warning_fails_with_file_and_line():
    report = openroad("openroad_warning")
    assert not report.clean and not report.faults
    assert [entry.where for entry in report.warnings] == ["lef/rolv12t_site.lef line 7",
                                                          "lef/INV_1.lef line 11"]
    assert "LEFPARS-2008" in report.warnings[0].text
    lines, clean = readback.verdict([report], 3)
    assert not clean
    assert lines[0].startswith("openroad: lef/rolv12t_site.lef line 7: [WARNING ODB-0220]")
    assert lines[-1] == "readback: FAIL, 2 problems in openroad"


def test_liberty_warning_fails_with_file_and_line():
    report = judged(case("sta_warning"), "sta", ["lib/unknown_template.lib"])
    assert not report.clean
    assert [entry.where for entry in report.warnings] == ["lib/unknown_template.lib line 103",
                                                          "lib/unknown_template.lib line 99"]


def test_yosys_warning_fails():
    # Yosys gave no warning for any faulty Liberty tried, only errors, so the
    # warning is put into a clean capture.
    text = case("yosys_clean").replace("Imported 8 cell types",
                                       "Warning: made up for this test\nImported 8 cell types", 1)
    report = judged(text, "yosys", LIBS)
    assert not report.clean
    assert report.warnings == [Message("warning", "Warning: made up for this test", TYPICAL)]


# -----------------------------------------------------------------------------
# The kit's own warnings
# -----------------------------------------------------------------------------

def test_kit_warning_is_reported_but_passes():
    report = openroad("openroad_kit_warning", KIT_COPY, "openroad_kit_baseline")
    assert report.clean
    assert [entry.where for entry in report.kit] == [f"{KIT_COPY} line 18"]
    lines, clean = readback.verdict([report], 3)
    assert clean
    assert lines[0].endswith("(the kit's own)")
    assert lines[-1] == "readback: 3 files, clean"


def test_kit_warning_fails_when_the_kit_alone_reads_clean():
    run = judged(case("openroad_kit_warning"), "openroad", [KIT_COPY] + LEFS + [TYPICAL])
    report = readback.against_kit(run, judged(case("openroad_baseline"), "baseline", [KIT]))
    assert not report.clean
    assert len(report.warnings) == 1 and not report.kit


def test_kit_warning_the_run_lacks_passes():
    run = judged(case("openroad_clean"), "openroad", [KIT] + LEFS + [TYPICAL])
    baseline = judged(case("openroad_kit_baseline"), "baseline", [KIT_COPY])
    report = readback.against_kit(run, baseline)
    assert report.clean and not report.kit


@pytest.mark.parametrize("in_run, in_kit, project, kit", [(2, 1, 1, 1), (1, 2, 0, 1)])
def test_kit_warnings_are_counted(in_run, in_kit, project, kit):
    entry = Message("warning", "[WARNING ODB-0220] same text", KIT_COPY, 18)
    run = Report("openroad", [KIT_COPY], 1, warnings=[entry] * in_run)
    report = readback.against_kit(run, Report("baseline", [KIT_COPY], 1, warnings=[entry] * in_kit))
    assert (len(report.warnings), len(report.kit)) == (project, kit)


def test_kit_alone_failing_fails():
    run = judged(case("openroad_clean"), "openroad", [KIT] + LEFS + [TYPICAL])
    baseline = judged(case("openroad_crash"), "baseline", [KIT], returncode=-11)
    report = readback.against_kit(run, baseline)
    assert not report.clean
    assert all(text.startswith("kit alone: ") for _, text in report.faults)


# -----------------------------------------------------------------------------
# Runs that fail
# -----------------------------------------------------------------------------

def test_crash_fails():
    expected = [KIT] + LEFS + ["lib/unknown_pin.lib"]
    report = judged(case("openroad_crash"), "openroad", expected, returncode=-11)
    texts = [text for _, text in report.faults]
    assert "killed by signal 11" in texts
    assert "Signal 11 received" in texts
    assert "the script stopped before its end" in texts
    assert len(report.warnings) == 2


@pytest.mark.parametrize("name, tool", [("sta_truncated", "sta"), ("yosys_truncated", "yosys")])
def test_liberty_error_fails(name, tool):
    report = judged(case(name), tool, ["lib/truncated.lib"], returncode=1)
    assert ("", "exit status 1") in report.faults
    assert "lib/truncated.lib line 219" in [where for where, _ in report.faults]
    assert ("", "the script stopped before its end") in report.faults


def test_nonzero_exit_fails_on_clean_output():
    report = judged(case("sta_clean"), "sta", LIBS, returncode=1)
    assert report.faults == [("", "exit status 1")]


@pytest.mark.parametrize("tool, expected", [("openroad", [KIT] + LEFS + [TYPICAL]),
                                            ("sta", LIBS), ("yosys", LIBS)])
def test_empty_output_fails(tool, expected):
    report = judged("", tool, expected)
    texts = [text for _, text in report.faults]
    assert report.read == 0
    assert texts.count("never read") == len(expected)
    assert "the script stopped before its end" in texts


def test_cut_output_fails():
    text = case("openroad_clean")
    report = judged(text[: len(text) // 2], "openroad", [KIT] + LEFS + [TYPICAL])
    assert report.read < 4
    assert ("", "the script stopped before its end") in report.faults


def test_foreign_output_fails():
    report = judged(case("yosys_clean"), "openroad", LIBS)
    assert any(text.startswith("output line 2 not understood: -- Running command")
               for _, text in report.faults)
    assert report.read == 0


def test_yosys_without_cells_fails():
    text = case("yosys_clean").replace("Imported 8", "Imported 0", 1)
    report = judged(text, "yosys", LIBS)
    assert report.faults == [(TYPICAL, "no cells imported")]


@pytest.mark.parametrize("expected, fault", [
    (list(reversed(LIBS)), "files read out of order or more than once"),
    (LIBS[:2], "read but not asked for"),
    (LIBS + ["lib/rolv_nokit.lib"], "never read"),
])
def test_files_must_be_read_as_asked(expected, fault):
    report = judged(case("sta_clean"), "sta", expected)
    assert fault in [text for _, text in report.faults]


# -----------------------------------------------------------------------------
# Tools, files and limits
# -----------------------------------------------------------------------------

def test_missing_tool_fails():
    argv = readback.command("sta", "rolv-no-such-program", "readback.tcl")
    report = readback.read_back("sta", argv, "sta", LIBS)
    assert not report.clean
    assert "rolv-no-such-program cannot be run" in report.faults[0][1]


@pytest.mark.parametrize("lines, overflow", [(3, None), (4, 3)])
def test_output_line_limit(lines, overflow):
    run = readback.capture([sys.executable, "-c", f"print('x\\n' * {lines}, end='')"], limit=3)
    assert run.overflow == overflow
    report = readback.judge("sta", readback.parse("sta", run.output), [], run.returncode,
                            run.overflow)
    stopped = ("", "more than 3 lines of output, so the run was stopped")
    assert (stopped in report.faults) == (overflow is not None)


def views(tmp_path, leave_out=None, empty=None):
    for folder in ("lef", "lib"):
        shutil.copytree(REPO / folder, tmp_path / folder)
    if leave_out:
        (tmp_path / leave_out).unlink()
    if empty:
        (tmp_path / empty).write_text("")
    return ["--lef", str(tmp_path / "lef"), "--lib", str(tmp_path / "lib")]


@pytest.mark.parametrize("leave_out, empty", [
    ("lib/rolv_ss_n40C_0v50.lib", None),
    ("lef/rolv12t_site.lef", None),
    ("lef/TAP.lef", None),
    (None, "lef/BUF_2.lef"),
])
def test_missing_file_fails(tmp_path, capsys, leave_out, empty):
    assert readback.main(views(tmp_path, leave_out, empty)) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].endswith(f"{pathlib.Path(leave_out or empty).name}: missing or empty")
    assert out[-1] == "readback: FAIL, 1 files missing or empty"


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert readback.main(views(tmp_path)) == 1
    assert capsys.readouterr().out.startswith("readback: FAIL, kit sky130A is not installed")
