# -----------------------------------------------------------------------------
# tests/test_voter_bench.py : figures and refusals of the voter_upset post script
# -----------------------------------------------------------------------------

import pathlib
import re
import shutil

import numpy as np
import pytest

from rolv.benches import voter
from rolv.benches.voter import VoterError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.5
PHASE = 200e-6


def case(waves="voter_waves.txt", phases="voter_phases.txt"):
    table = voter.read_table(CASES / phases, voter.PHASE_COLUMNS)
    schedule, vdd = voter.schedule(table)
    return voter.read_table(CASES / waves, voter.WAVE_COLUMNS), schedule, vdd


def set_x(waves, phase, share, level):
    """Puts X at level, as a share of VDD, at the case's point share of the way into a phase."""
    index = np.flatnonzero(np.isclose(waves["time"], (phase + share) * PHASE, rtol=0, atol=1e-12))
    assert len(index) == 1
    waves["v(x)"][index[0]] = level * VDD


def folder(tmp_path, waves="voter_waves.txt", phases="voter_phases.txt"):
    for name, target in ((waves, voter.WAVES), (phases, voter.PHASES)):
        if name:
            shutil.copy(CASES / name, tmp_path / target)
    return tmp_path


# clean run -------------------------------------------------------------------

def test_clean_case_gives_every_figure():
    assert voter.figures(*case()) == {
        "wrong_outputs": 0, "double_upsets_followed": 6, "glitch_pct": 0.0}


def test_schedule_reads_phases_and_supply():
    _, phases, vdd = case()
    assert vdd == VDD
    assert len(phases) == 26
    assert phases[7].levels == (1, 1, 0) and phases[7].majority == 1
    assert phases[20].levels == (0, 0, 1) and phases[20].majority == 0


# settled outputs -------------------------------------------------------------

# phase 1 upsets A from 0, phase 16 restores B to 1
@pytest.mark.parametrize("phase, level, wrong", [
    (1, 0.099, 0), (1, 0.101, 1),
    (16, 1 - 0.099, 0), (16, 1 - 0.101, 1),
])
def test_settled_output_off_its_rail(phase, level, wrong):
    waves, phases, vdd = case()
    set_x(waves, phase, 1.0, level)
    assert voter.figures(waves, phases, vdd)["wrong_outputs"] == wrong


def test_output_that_misses_a_double_upset_is_no_wrong_output():
    waves, phases, vdd = case()
    set_x(waves, 7, 1.0, 0.0)
    result = voter.figures(waves, phases, vdd)
    assert result["wrong_outputs"] == 0
    assert result["double_upsets_followed"] == 5


# double upsets ---------------------------------------------------------------

# phase 7 upsets A and B from 0, phase 20 upsets them from 1
@pytest.mark.parametrize("phase, level, followed", [
    (7, 1 - 0.099, 6), (7, 1 - 0.101, 5),
    (20, 0.099, 6), (20, 0.101, 5),
])
def test_double_upset_followed_or_not(phase, level, followed):
    waves, phases, vdd = case()
    set_x(waves, phase, 1.0, level)
    assert voter.figures(waves, phases, vdd)["double_upsets_followed"] == followed


# glitches --------------------------------------------------------------------

# phase 3 upsets B from 0, phase 17 restores B to 1
@pytest.mark.parametrize("phase, level, glitch", [
    (3, 0.099, 9.9), (3, 0.101, 10.1),
    (17, 1 - 0.099, 9.9), (17, 1 - 0.101, 10.1),
])
def test_glitch_near_a_level(phase, level, glitch):
    waves, phases, vdd = case()
    set_x(waves, phase, 0.5, level)
    assert voter.figures(waves, phases, vdd)["glitch_pct"] == pytest.approx(glitch)


# phase 0 writes the inputs, phase 7 upsets two and phase 8 restores them
@pytest.mark.parametrize("phase", [0, 7, 8])
def test_glitch_outside_a_single_upset_is_not_counted(phase):
    waves, phases, vdd = case()
    set_x(waves, phase, 0.5, 0.3)
    assert voter.figures(waves, phases, vdd)["glitch_pct"] == 0.0


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_largest_glitch_is_taken(first, second):
    waves, phases, vdd = case()
    set_x(waves, 1, 0.5, first)
    set_x(waves, 15, 0.5, 1 - second)
    assert voter.figures(waves, phases, vdd)["glitch_pct"] == pytest.approx(5.0)


# refused inputs --------------------------------------------------------------

@pytest.mark.parametrize("waves, phases, reason", [
    (None, "voter_phases.txt", "voter_upset_waves.txt is missing"),
    ("voter_waves.txt", None, "voter_upset_phases.txt is missing"),
    ("voter_waves_no_x.txt", "voter_phases.txt", "no column v(x)"),
    ("voter_waves.txt", "voter_phases_no_supply.txt", "no column supply"),
    ("voter_waves_garbled.txt", "voter_phases.txt", "line 12 is garbled"),
    ("voter_waves_short_row.txt", "voter_phases.txt", "line 80 holds 3 values"),
    ("voter_waves_nan.txt", "voter_phases.txt", "line 31 holds a value that is not finite"),
    ("voter_waves.txt", "voter_phases_swapped.txt", "A ends phase 1"),
])
def test_unusable_run_fails(tmp_path, waves, phases, reason):
    with pytest.raises(VoterError, match=re.escape(reason)):
        voter.measure(folder(tmp_path, waves, phases))


def test_empty_file_fails(tmp_path):
    (tmp_path / voter.PHASES).write_text("")
    folder(tmp_path, phases=None)
    with pytest.raises(VoterError, match="is empty"):
        voter.measure(tmp_path)


def edited_schedule(phase, column, value):
    table = voter.read_table(CASES / "voter_phases.txt", voter.PHASE_COLUMNS)
    table[column][phase] = value
    return table


@pytest.mark.parametrize("phase, column, value, reason", [
    (4, "level_b", 0.5, "sets B to 0.5"),
    (4, "start", 0.9e-3, "not where phase 3 ends"),
    (4, "end", 0.8e-3, "not after its start"),
    (6, "supply", 0.45, "no single positive supply"),
])
def test_garbled_schedule_fails(phase, column, value, reason):
    with pytest.raises(VoterError, match=reason):
        voter.schedule(edited_schedule(phase, column, value))


@pytest.mark.parametrize("phase, levels, reason", [
    (2, (1, 0, 0), "phase 1 is not restored"),
    (11, (0, 0, 0), "leaves out B and C upset from 0"),
    (11, (1, 1, 0), "repeats an upset"),
    (0, (1, 0, 0), "phase 0 upsets inputs that did not agree"),
])
def test_schedule_without_every_upset_fails(phase, levels, reason):
    table = voter.read_table(CASES / "voter_phases.txt", voter.PHASE_COLUMNS)
    for pin, level in zip(voter.PINS, levels):
        table[f"level_{pin}"][phase] = level
    phases, vdd = voter.schedule(table)
    waves, _, _ = case()
    with pytest.raises(VoterError, match=reason):
        voter.figures(waves, phases, vdd)


def test_waveform_shorter_than_the_schedule_fails():
    waves, phases, vdd = case()
    kept = waves["time"] <= 25 * PHASE
    waves = {name: values[kept] for name, values in waves.items()}
    with pytest.raises(VoterError, match="the waveform spans"):
        voter.figures(waves, phases, vdd)


def test_waveform_whose_time_turns_back_fails():
    waves, phases, vdd = case()
    waves["time"][5] = waves["time"][3]
    with pytest.raises(VoterError, match="does not increase"):
        voter.figures(waves, phases, vdd)


# printed figures -------------------------------------------------------------

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder(tmp_path)))
    assert voter.main() == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["wrong_outputs = 0", "double_upsets_followed = 6", "glitch_pct = 0"]


@pytest.mark.parametrize("waves", [None, "voter_waves_garbled.txt"])
def test_main_prints_no_figure_when_it_fails(tmp_path, monkeypatch, capsys, waves):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder(tmp_path, waves=waves)))
    with pytest.raises(SystemExit) as stop:
        voter.main()
    assert stop.value.code not in (0, None)
    assert str(stop.value.code).startswith("voter_upset: ")
    assert "=" not in capsys.readouterr().out


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        voter.main()
