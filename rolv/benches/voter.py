# -----------------------------------------------------------------------------
# rolv/benches/voter.py : MAJ3_1 upset figures of the voter_upset bench
# -----------------------------------------------------------------------------

import dataclasses
import itertools
import math
import os
import pathlib
import sys

import numpy as np

WAVES = "voter_upset_waves.txt"
PHASES = "voter_upset_phases.txt"
WAVE_COLUMNS = ("time", "v(a)", "v(b)", "v(c)", "v(x)")
PHASE_COLUMNS = ("start", "end", "level_a", "level_b", "level_c", "supply")
PINS = ("a", "b", "c")

RAIL = 0.10                   # settled: this share of VDD from the rail at a phase's end
LEVEL_TOLERANCE = 1e-6        # a scheduled level is 0 or 1 within this
TIME_TOLERANCE = 1e-6         # share of a phase by which rounded times may differ


class VoterError(RuntimeError):
    pass


def pin_names(pins):
    return " and ".join(pin.upper() for pin in pins)


@dataclasses.dataclass(frozen=True)
class Phase:
    index: int
    start: float
    end: float
    levels: tuple

    @property
    def majority(self):
        return int(sum(self.levels) >= 2)

    @property
    def agreed(self):
        return len(set(self.levels)) == 1


@dataclasses.dataclass(frozen=True)
class Upset:
    pins: tuple
    value: int
    phase: Phase
    restore: Phase

    def __str__(self):
        return f"{pin_names(self.pins)} upset from {self.value}"


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def read_table(path, columns):
    """Named columns of a wrdata file with its vector names on the first line."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise VoterError(f"{path.name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise VoterError(f"{path.name} can't be read: {error}") from None
    if not lines:
        raise VoterError(f"{path.name} is empty")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise VoterError(f"{path.name} has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise VoterError(f"{path.name} holds no values")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise VoterError(f"{path.name} line {number} holds {len(words)} values, "
                             f"not {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise VoterError(f"{path.name} line {number} is garbled: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, row)):
            raise VoterError(f"{path.name} line {number} holds a value that is not finite")
        rows.append(row)

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def schedule(table):
    """The phases and VDD from the deck's phase file."""
    supply = table["supply"]
    vdd = float(supply[0])
    if vdd <= 0 or np.any(np.abs(supply - vdd) > 1e-9 * vdd):
        levels = ", ".join(f"{level:g}" for level in sorted(set(supply))[:3])
        raise VoterError(f"the phase file gives no single positive supply: {levels} V")

    phases = []
    for index, (start, end, *levels) in enumerate(zip(
            table["start"], table["end"], *(table[f"level_{pin}"] for pin in PINS))):
        if not end > start:
            raise VoterError(f"phase {index} ends at {end:g} s, not after its start {start:g} s")
        if phases and abs(start - phases[-1].end) > TIME_TOLERANCE * (end - start):
            raise VoterError(f"phase {index} starts at {start:g} s, not where phase "
                             f"{index - 1} ends")
        rounded = []
        for pin, level in zip(PINS, levels):
            if min(abs(level), abs(level - 1)) > LEVEL_TOLERANCE:
                raise VoterError(f"phase {index} sets {pin.upper()} to {level:g}, not 0 or 1")
            rounded.append(round(level))
        phases.append(Phase(index, float(start), float(end), tuple(rounded)))
    return phases, vdd


def upsets(phases):
    """Each upset of agreeing inputs with the phase that restores them."""
    found = []
    for before, phase, after in zip([None, *phases], phases, [*phases[1:], None]):
        if phase.agreed:
            continue
        if before is None or not before.agreed:
            raise VoterError(f"phase {phase.index} upsets inputs that did not agree before it")
        value = before.levels[0]
        if after is None or after.levels != before.levels:
            raise VoterError(f"phase {phase.index} is not restored in the phase after it")
        pins = tuple(pin for pin, level in zip(PINS, phase.levels) if level != value)
        found.append(Upset(pins, value, phase, after))

    wanted = {(pins, value) for size in (1, 2)
              for pins in itertools.combinations(PINS, size) for value in (0, 1)}
    seen = [(upset.pins, upset.value) for upset in found]
    if len(seen) != len(set(seen)):
        raise VoterError("the schedule repeats an upset")
    if set(seen) != wanted:
        left = [f"{pin_names(pins)} upset from {value}"
                for pins, value in sorted(wanted - set(seen))]
        raise VoterError(f"the schedule leaves out {', '.join(left)}")
    return found


def check_waves(waves, phases, vdd):
    """The waveform spans the schedule and its inputs reach the scheduled levels."""
    time = waves["time"]
    if np.any(np.diff(time) <= 0):
        raise VoterError("the waveform's time does not increase")
    slack = TIME_TOLERANCE * min(phase.end - phase.start for phase in phases)
    if time[0] > phases[0].start + slack or time[-1] < phases[-1].end - slack:
        raise VoterError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the schedule's "
                         f"{phases[0].start:g} to {phases[-1].end:g} s")
    for phase in phases:
        inside = (time > phase.start) & (time <= phase.end + slack)
        if np.count_nonzero(inside) < 2:
            raise VoterError(f"the waveform holds under two points in phase {phase.index}")
        for pin, level in zip(PINS, phase.levels):
            reached = at(waves, f"v({pin})", phase.end)
            if abs(reached - level * vdd) > RAIL * vdd:
                raise VoterError(f"{pin.upper()} ends phase {phase.index} at {reached:.4g} V, "
                                 f"not at its scheduled {level}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def at(waves, column, time):
    return float(np.interp(time, waves["time"], waves[column]))


def excursion(waves, start, end, rail):
    """Largest distance of X from a rail over a window, its ends interpolated."""
    time = waves["time"]
    inside = (time > start) & (time < end)
    values = [*waves["v(x)"][inside], at(waves, "v(x)", start), at(waves, "v(x)", end)]
    return max(abs(value - rail) for value in values)


def figures(waves, phases, vdd, notes=None):
    """wrong_outputs, double_upsets_followed and glitch_pct of a checked run."""
    notes = [] if notes is None else notes
    found = upsets(phases)
    check_waves(waves, phases, vdd)
    doubles = [upset for upset in found if len(upset.pins) == 2]
    singles = [upset for upset in found if len(upset.pins) == 1]
    double_phases = {upset.phase.index for upset in doubles}

    # settled outputs
    wrong = 0
    for phase in phases:
        if phase.index in double_phases:
            continue
        output = at(waves, "v(x)", phase.end)
        if abs(output - phase.majority * vdd) > RAIL * vdd:
            wrong += 1
            notes.append(f"phase {phase.index}: X ends at {output:.4g} V, not at the majority "
                         f"{phase.majority}")

    followed = 0
    for upset in doubles:
        output = at(waves, "v(x)", upset.phase.end)
        if abs(output - upset.phase.majority * vdd) <= RAIL * vdd:
            followed += 1
        else:
            notes.append(f"phase {upset.phase.index}: X ends at {output:.4g} V after {upset}, "
                         f"so it does not follow")

    # glitches
    worst, where = -1.0, None
    for upset in singles:
        size = excursion(waves, upset.phase.start, upset.restore.end, upset.value * vdd)
        if size > worst:
            worst, where = size, upset
    notes.append(f"largest excursion of X is {worst:.4g} V, with {where}")

    return {"wrong_outputs": wrong, "double_upsets_followed": followed,
            "glitch_pct": 100 * worst / vdd}


def measure(folder, notes=None):
    folder = pathlib.Path(folder)
    phases, vdd = schedule(read_table(folder / PHASES, PHASE_COLUMNS))
    waves = read_table(folder / WAVES, WAVE_COLUMNS)
    return figures(waves, phases, vdd, notes)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("voter_upset: SIGNOFF_DIR is not set")
    notes = []
    try:
        result = measure(folder, notes)
    except VoterError as error:
        sys.exit(f"voter_upset: {error}")
    for note in notes:
        print(note)
    print(f"wrong_outputs = {result['wrong_outputs']}")
    print(f"double_upsets_followed = {result['double_upsets_followed']}")
    print(f"glitch_pct = {result['glitch_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
