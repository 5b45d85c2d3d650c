# -----------------------------------------------------------------------------
# rolv/study/latch.py : input sequences for the latch studies
# -----------------------------------------------------------------------------

import numpy as np

from rolv import arcs
from rolv.library import LibraryError, storage
from rolv.study.figures import StudyError


def held(cell):
    try:
        return storage(cell)
    except LibraryError as error:
        raise StudyError(f"{cell.name} is not a latch: {error}") from None


def enable_of(cell):
    """A latch's enable pin and the level that opens it (GATE_N: 0)."""
    found = held(cell)
    return found.gate, found.open


def data_of(cell):
    return held(cell).data


def data_arc(cell):
    """Q from D with the latch open, for the output's own drive current."""
    pin, level = enable_of(cell)
    (output,) = cell.outputs
    return arcs.Arc(output, data_of(cell), "positive_unate", ((pin, level),))


class Sequence:
    """Input events a segment apart, each a ramp of the same length.

    Event k starts at lead + k x segment, so every event and every segment end
    is a breakpoint of the sources and a time point of the run.
    """

    def __init__(self, start, segment, ramp):
        if segment <= 2 * ramp:
            raise StudyError(f"segment of {segment:g} s holds no settled part after a "
                             f"{ramp:g} s ramp")
        self.start, self.segment, self.ramp = dict(start), segment, ramp
        self.lead = ramp
        self.events = []

    def add(self, pin, level):
        if pin not in self.start:
            raise StudyError(f"no source on {pin}")
        self.events.append((pin, level))
        return len(self.events) - 1

    def time(self, index):
        return self.lead + index * self.segment

    def middle(self, index):
        """When event index's ramp passes 50%."""
        return self.time(index) + self.ramp / 2

    @property
    def stop(self):
        return self.time(len(self.events))

    def level(self, pin, index):
        """The level of pin once event index has happened."""
        level = self.start[pin]
        for name, new in self.events[:index + 1]:
            if name == pin:
                level = new
        return level

    def pwl(self, pin, vdd):
        level = self.start[pin]
        points = [(0.0, level)]
        for index, (name, new) in enumerate(self.events):
            if name != pin or new == level:
                continue
            points += [(self.time(index), level), (self.time(index) + self.ramp, new)]
            level = new
        return " ".join(f"{time:.9e} {value * vdd:g}" for time, value in points)


def window(waves, start, stop):
    """The rows of waves from start to stop, both ends included."""
    time = waves[:, 0]
    tolerance = 1e-9 * (stop - start)
    rows = (time >= start - tolerance) & (time <= stop + tolerance)
    if np.count_nonzero(rows) < 2:
        raise StudyError(f"no time points between {start:g} and {stop:g} s")
    return waves[rows]
