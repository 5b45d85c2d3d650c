# -----------------------------------------------------------------------------
# rolv/latch.py : latch benches, delay tables and constraints
# -----------------------------------------------------------------------------

import time as clock
from dataclasses import dataclass

import numpy as np

from rolv import arcs
from rolv import characterise as ch
from rolv import spice
from rolv.bench import (DELAY_LEVEL, EDGE_STEPS, EXTENSIONS, LOAD_MIN, RAIL, RAMP_PIECES,
                        SETTLE, SLEW_HIGH, SLEW_LOW, STEPS, Bench, BenchError, measure_edge,
                        measure_timing, rail_errors)
from rolv.library import storage, storage_nodes

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

SLEWS = 5                     # delay table slews, before any split
LOADS = 5                     # delay table loads, before any split
CONSTRAINT_GRID = 3           # GATE slews by D slews of each constraint table
MARCH = 16                    # equal steps from the passing end of every constraint search
HALVINGS = 4                  # bisection steps inside the step that first fails
SPAN = 0.75                   # setup and hold reach, in D to Q delays plus both ramps
PULSE_SPAN = 2.5              # pulse width reach, in the same
PRESET = 2                    # own CV/I of each phase that sets the stored value
COMB = 200                    # fine steps forced at the end of a gate arc's timing run
MEDIUM = 150                  # time points from its opening edge to those
COARSE_STEPS = 300            # least time points of the whole run
COMB_SOURCES = 6              # sources that only carry those time points
COMB_CORNERS = 250            # corners of each
LEAKAGE_SETTLE = 1e6          # own CV/I from the last move to a held state's leakage
CAPTURE = 6                   # own CV/I from the later edge to the end of a constraint run
SETTLE_BOUND = 96             # the same, for a run whose nodes were still off their rails
CONSTRAINT_STEPS = 100        # least time points of a constraint run
FINE = 4                      # forced steps across a ramp, or a D to Q delay, near the edges
AFTER = 2                     # D to Q delays after the last edge that keep those steps
STEP_HALVINGS = 3             # halvings of a constraint run's steps, until the outcome holds
LEVEL = 0.1                   # Q and the storage nodes are judged within 10% of a rail
# A kept Q must stay within LEVEL of its rail throughout. Sign-off allows half its
# swing, but near the hold boundary its coarser run moved DLX_DICE_1's Q 78% where
# this bench saw 31%, so the stricter bar keeps the figure clear of that edge.
GLITCH = LEVEL


# ngspice drops a longer command line without a word
LINE = 7000


class LatchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class LatchArc:
    pin: str
    related: str
    sense: str
    timing_type: str
    when: str = None

    def output_rises(self, rises):
        """rises: the data edge, or for the gate arc the value being written."""
        return rises


def latch_arcs(cell):
    """D to Q while transparent, and the opening edge of the gate to Q."""
    held = storage(cell)
    edge = "rising_edge" if held.open else "falling_edge"
    return [LatchArc(held.output, held.data, "positive_unate", "combinational"),
            LatchArc(held.output, held.gate, "non_unate", edge)]


def leakage_states(cell):
    """Transparent states with Q equal to D, then every held value under either D."""
    held = storage(cell)
    found = [{held.data: d, held.gate: held.open, held.output: d} for d in (0, 1)]
    found += [{held.data: d, held.gate: 1 - held.open, held.output: q}
              for q in (0, 1) for d in (0, 1)]
    return found


def when(state, order):
    return arcs.when({pin: state[pin] for pin in order})


# -----------------------------------------------------------------------------
# Input waveforms
# -----------------------------------------------------------------------------

def slew_ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def wave(start, edges, vdd, step, pieces=RAMP_PIECES):
    """PWL corners of an input from level start through edges (50% time, slew), each
    toggling the level. A ramp shorter than pieces steps is drawn in pieces.

    An edge that begins before the last one has ended turns that pair into a
    triangle with the same 50% crossings, so a pulse narrower than its ramps
    never reaches the other rail.
    """
    level = start
    corners = [(0.0, vdd * level)]
    shape = []
    for middle, slew in edges:
        ramp = slew_ramp(slew)
        shape.append((middle - ramp / 2, middle + ramp / 2, ramp))
    for k, (begin, end, ramp) in enumerate(shape):
        if begin < 0 or (k and begin <= shape[k - 1][0]):
            raise BenchError(f"an edge at {begin:g} s begins before the one before it")
        new = 1 - level
        stop_at = end
        if k + 1 < len(shape) and shape[k + 1][0] < end:
            # the peak where the two ramps meet
            following = shape[k + 1]
            slope, back = 1 / ramp, 1 / following[2]
            stop_at = (begin * slope + following[1] * back) / (slope + back)
        count = pieces if ramp < pieces * step else 1
        for j in range(count + 1):
            t = begin + ramp * j / count
            if t > stop_at + 1e-9 * ramp:
                break
            if t <= corners[-1][0] + 1e-6 * ramp:
                continue
            corners.append((t, vdd * (level + (new - level) * j / count)))
        if stop_at < end:
            share = (stop_at - begin) / ramp
            corners.append((stop_at, vdd * (level + (new - level) * share)))
        level = new
    if len(corners) == 1:
        corners.append((1.0, vdd * level))
    return corners


def pwl(corners):
    return " ".join(f"{t:.8e} {v:.6g}" for t, v in corners)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

class LatchBench(Bench):
    """One latch at one corner: state is set through the latch itself, never by .ic."""

    def __init__(self, cell, entry, folder, netlist=None):
        self.held = storage(cell)
        self.forced = False

        # KLU, as sign-off's leakage runs use. At ss_n40C_0v50 the default solver
        # leaves the VPB current of DLX_DICE_1 cancelling all but 1% of VPWR's
        # 1e-15 A, which made some of its held states' leakage negative.
        super().__init__(cell, entry, folder, netlist, options="klu")
        self.unit = None
        self.share = 1.0
        self.unsettled = 0
        self.unsteady = 0

    def deck(self):
        text = super().deck()
        combs = "".join(f"vi_comb{k} comb{k} 0 pwl(0 0 1 0)\n" for k in range(COMB_SOURCES))
        return text.replace("\n.end\n", "\n" + combs + ".end\n")

    def combs(self, times):
        """Comb sources with a corner at each time, flat where there are none. The
        corners alternate by 1 mV on a node of their own, so each is a breakpoint."""
        times = [float(time) for time in times]
        if len(times) > COMB_SOURCES * COMB_CORNERS:
            raise BenchError(f"{len(times)} forced time points, more than the comb sources "
                             f"carry ({COMB_SOURCES * COMB_CORNERS})")
        found = {}
        for k in range(COMB_SOURCES):
            part = times[k * COMB_CORNERS:(k + 1) * COMB_CORNERS]
            corners = [(time, 1e-3 * (j % 2)) for j, time in
                       enumerate(part) if time > 0]
            found[f"COMB{k}"] = [(0.0, 0.0)] + corners if corners else [(0.0, 0.0), (1.0, 0.0)]
        return found

    def run(self, waves, stop, step, vectors):
        forced = any(pin.startswith("COMB") for pin in waves)
        if self.forced and not forced:
            waves = dict(waves, **self.combs([]))
        self.forced = forced
        commands = [f"alter @vi_{pin.lower()}[pwl] = [ {pwl(corners)} ]"
                    for pin, corners in waves.items()]
        longest = max(len(command) for command in commands)
        if longest > LINE:
            raise BenchError(f"a source of {longest} characters is longer than the "
                             f"simulator reads in one line ({LINE})")
        self.session.send(*commands)
        self.session.analyse(f"tran {step / 2:.6e} {stop:.6e} 0 {step:.6e}")
        self.runs += 1
        return self.session.waves(*vectors)

    def load(self, value):
        self.session.send(f"alter cl_{self.held.output.lower()} = {value:.6e}")

    # static figures ----------------------------------------------------------

    def drive_current(self, arc, output_rises, input_value):
        """Output current at VDD/2 while transparent with D at the new value."""
        held = self.held
        return self.forced_current(held.output, {held.gate: held.open,
                                                 held.data: int(output_rises)}, output_rises)

    def preset(self, old, new, slew):
        """Waves that store old while transparent, close the gate at slew, move D to new,
        and the time at which the gate may open again."""
        held = self.held
        ramp = slew_ramp(slew)
        fast = slew_ramp(self.fastest)
        close = ramp / 2
        data = close + ramp / 2 + PRESET * self.unit + fast / 2
        ready = data + fast / 2 + PRESET * self.unit
        gate = [(close, slew)]
        moves = [(data, self.fastest)] if new != old else []
        return gate, moves, ready

    def state_leakage(self, state):
        """Supply power at the end of a run that stores Q and then sets D and the gate."""
        held = self.held
        vdd = self.vdd
        self.load(LOAD_MIN)
        if state[held.gate] == held.open:
            if state[held.output] != state[held.data]:
                raise LatchError(f"{self.cell.name} cannot show {state} while transparent")
            self.set_inputs({held.gate: held.open, held.data: state[held.data]})
            self.session.analyse("op")
            self.runs += 1
            present = ["vs_vpwr", "vs_vpb"]
            power = -vdd * sum(self.session.values(*(f"i({name})" for name in present)))
            (level,) = self.session.values(f"v({held.output.lower()})")
        else:
            gate, moves, ready = self.preset(state[held.output], state[held.data],
                                             self.fastest)
            # Subthreshold tails at ss_n40C_0v50 leave a held latch drawing 20 times its
            # leakage 16 units after the last move, so the run ends far later, where
            # the simulator's own step control has grown its steps to match.
            stop = ready + LEAKAGE_SETTLE * self.unit
            step = stop / STEPS
            waves = self.run({held.gate: wave(held.open, gate, vdd, step),
                              held.data: wave(state[held.output], moves, vdd, step)},
                             stop, step, [f"v({held.output.lower()})"] + self.supply_vectors())
            level = waves[-1, 1]

            # The trapezoidal rule leaves the supply current ringing from step to step
            # about its settled value, so the last two points are averaged.
            power = -vdd * float(np.mean(waves[-2:, 2] + waves[-2:, 3]))
        if abs(level / vdd - state[held.output]) > RAIL:
            raise BenchError(f"{self.cell.name} {held.output} sits at {level:.4f} V with "
                             f"{when(state, self.order)}")
        return power

    @property
    def order(self):
        return (self.held.data, self.held.gate, self.held.output)

    # one edge ------------------------------------------------------------------

    def edge(self, arc, rises, slew, load, leakages, currents, rail=RAIL):
        """Energy, charge and rails from the whole window, delay and slew from a timing run."""
        ramp = slew_ramp(slew)
        window = ramp + SETTLE * (load + self.own_c) * self.vdd / currents[(arc, rises)]
        for extension in range(EXTENSIONS + 1):
            waves, start = self.transient(arc, rises, slew, load, window, window / STEPS)
            tail = waves[waves[:, 0] >= start - 1e-9 * window]
            if rail_errors(tail[:, 2], self.vdd, rises)[1] <= RAIL:
                break
            if extension < EXTENSIONS:
                window *= 2
        before, after = self.edge_leakages(arc, rises, leakages)
        shifted = tail.copy()
        shifted[:, 0] -= start
        try:
            result = measure_edge(shifted, self.vdd, 0.0, ramp, rises, load, before, after,
                                  rail)
        except BenchError as error:
            raise BenchError(f"{self.where(arc, rises, slew, load)}: {error}") from None
        if result["points"] < STEPS // 2:
            raise BenchError(f"{result['points']} time points in the edge, fewer than "
                             f"{STEPS // 2}")
        result["extensions"] = extension
        if arc.timing_type != "combinational":
            early = waves[waves[:, 0] <= start + 1e-9 * window]
            result["close_charge"] = ch_integral(early[:, 0], -early[:, 5])
        step = result["slew"] / EDGE_STEPS
        result.update(self.timing(arc, rises, slew, load, step,
                                  result.pop("end") + result["slew"]))
        return result

    def edge_leakages(self, arc, rises, leakages):
        held = self.held
        new = int(rises)
        after = {held.data: new, held.gate: held.open, held.output: new}
        if arc.timing_type == "combinational":
            before = {held.data: 1 - new, held.gate: held.open, held.output: 1 - new}
        else:
            before = {held.data: new, held.gate: 1 - held.open, held.output: 1 - new}
        return leakages[when(before, self.order)], leakages[when(after, self.order)]

    def transient(self, arc, rises, slew, load, stop, step, supplies=True, pieces=RAMP_PIECES,
                  fine=False):
        """One measured edge; the waves and the time its input ramp begins."""
        held = self.held
        self.load(load)
        ramp = slew_ramp(slew)
        old, new = 1 - int(rises), int(rises)
        if arc.timing_type == "combinational":
            start = 0.0
            waves = {held.gate: wave(held.open, [], self.vdd, step),
                     held.data: wave(old, [(ramp / 2, slew)], self.vdd, step, pieces)}
        else:
            gate, moves, start = self.preset(old, new, slew)
            gate.append((start + ramp / 2, slew))
            end = start + stop
            waves = {held.gate: wave(held.open, gate, self.vdd, step, pieces),
                     held.data: wave(old, moves, self.vdd, step)}
            if fine:
                # A run limit of the output's step would spend most of the run on the
                # preset, so the steps are forced by corners of the comb sources instead:
                # COMB of the output's step at the end of the run, which hold the output
                # edge, and MEDIUM more from the opening edge to there.
                share = pieces / RAMP_PIECES
                begin = max(start, end - int(COMB * share) * step)
                times = np.concatenate((np.linspace(start, begin, int(MEDIUM * share),
                                                    endpoint=False),
                                        np.arange(begin, end, step)))
                waves.update(self.combs(times))
                step = max(step, end / (COARSE_STEPS * share))
        pin = arc.related.lower()
        vectors = [f"v({pin})", f"v({held.output.lower()})"]
        if supplies:
            vectors += self.supply_vectors() + [f"i(vi_{pin})"]
        return self.run(waves, start + stop, step, vectors), start

    def timing(self, arc, rises, slew, load, step, stop, pieces=RAMP_PIECES):
        """Delay and slew alone, from a run to stop past the edge with the step at most step."""
        ramp = slew_ramp(slew)
        waves, start = self.transient(arc, rises, slew, load, stop, step, supplies=False,
                                      pieces=pieces, fine=True)
        tail = waves[waves[:, 0] >= start - 1e-9 * stop]
        try:
            found = measure_timing(tail[:, 0] - start, tail[:, 2], self.vdd,
                                   DELAY_LEVEL * ramp, rises)
        except BenchError as error:
            raise BenchError(f"{self.where(arc, rises, slew, load)}, timing run: "
                             f"{error}") from None
        return {"delay": found["delay"], "slew": found["slew"], "step": step, "stop": stop,
                "timing_points": len(tail)}

    # constraints ---------------------------------------------------------------

    def outcome(self, waves, expected, latest, stop, steady=False):
        """Whether the run from the later edge at latest to stop stored expected.

        False when Q lies off expected's rail in the last half of CAPTURE after the
        later edge, or a steady Q ever moves past GLITCH. Otherwise True once Q and
        every storage node lie on the rails of expected over the last half of CAPTURE
        before stop, False once they all lie on rails but not those, and None while
        any of them is still between the rails.

        waves columns: time, Q, then the storage nodes in the order of storage_nodes.
        """
        levels = [expected] + [level if expected else 1 - level
                               for level in storage_nodes(self.cell).values()]
        if waves.shape[1] != len(levels) + 1:
            raise BenchError(f"{waves.shape[1] - 1} waves for Q and "
                             f"{len(levels) - 1} storage nodes")
        if steady and not judge(waves[:, 1], expected, self.vdd, GLITCH):
            return False
        time, half = waves[:, 0], CAPTURE * self.unit / 2
        captured = (time >= latest + half) & (time <= latest + 2 * half * (1 + 1e-9))
        if not judge(waves[captured, 1], expected, self.vdd):
            return False
        judged = waves[time >= stop - half]
        columns = [judged[:, k + 1] for k in range(len(levels))]
        if all(judge(column, level, self.vdd) for column, level in zip(columns, levels)):
            return True
        if all(judge(column, 0, self.vdd) or judge(column, 1, self.vdd) for column in columns):
            return False
        return None

    def setup_run(self, data_rises, gate_slew, data_slew, offset):
        """D moves offset before the closing edge; passes if the new value is stored."""
        reach = self.reach(gate_slew, data_slew)
        data_at = reach + (slew_ramp(gate_slew) + slew_ramp(data_slew)) / 2
        gate_at = data_at + offset
        return self.constraint_run(data_rises, [(gate_at, gate_slew)], [(data_at, data_slew)],
                                   int(data_rises))

    def hold_run(self, data_rises, gate_slew, data_slew, offset):
        """D moves offset after the closing edge; passes if the old value is kept."""
        reach = self.reach(gate_slew, data_slew)
        gate_at = reach + (slew_ramp(gate_slew) + slew_ramp(data_slew)) / 2
        data_at = gate_at + offset
        return self.constraint_run(data_rises, [(gate_at, gate_slew)], [(data_at, data_slew)],
                                   1 - int(data_rises), steady=True)

    def constraint_run(self, data_rises, gate, data, expected, steady=False):
        return self.settled(self.held.open, gate, 1 - int(data_rises), data, expected, steady)

    def pulse_run(self, value, slew, width):
        """A gate pulse of width at 50% writes value over the other stored value."""
        gate, moves, ready = self.preset(1 - value, value, self.fastest)
        opening = ready + slew_ramp(slew) / 2
        pulse = [(opening, slew), (opening + width, slew)]
        return self.settled(self.held.open, gate + pulse, 1 - value, moves, value, near=pulse)

    def settled(self, gate_start, gate, data_start, data, expected, steady=False, near=None):
        """Runs to CAPTURE after the last edge, and again to SETTLE_BOUND if Q holds
        expected there but a storage node is still off its rails; a run that never
        settles fails. Steps are forced near the edges of near, every edge unless given."""
        held = self.held
        self.load(LOAD_MIN)
        nodes = [f"v(xdut.{node.lower()})" for node in storage_nodes(self.cell)]
        latest = last_end(gate + data)
        combs = self.combs(forced_times(near or gate + data, self.data_delay, self.share))
        for length in (CAPTURE, SETTLE_BOUND):
            stop = latest + length * self.unit
            step = stop / CONSTRAINT_STEPS * self.share
            waves = self.run({held.gate: wave(gate_start, gate, self.vdd, step, 1),
                              held.data: wave(data_start, data, self.vdd, step, 1), **combs},
                             stop, step, [f"v({held.output.lower()})"] + nodes)
            found = self.outcome(waves, expected, latest, stop, steady)
            if found is not None:
                return found
            self.unsettled += 1
        return False

    def reach(self, gate_slew, data_slew, span=SPAN):
        return span * (self.data_delay + slew_ramp(gate_slew) + slew_ramp(data_slew))


def own_unit(own_c, vdd, currents):
    """The cell's own CV/I at the least load, with the weaker of its drive currents."""
    currents = list(currents)
    if not currents or min(currents) <= 0:
        raise LatchError(f"no drive current to set the unit from: {currents}")
    return (LOAD_MIN + own_c) * vdd / min(currents)


def last_end(edges):
    """When the last of the edges (50% time, slew) reaches its rail."""
    if not edges:
        raise LatchError("no edge to end a run after")
    return max(at + slew_ramp(slew) / 2 for at, slew in edges)


def forced_times(edges, delay, share=1.0):
    """Time points forced near the edges (50% time, slew): FINE to each ramp, or to a
    D to Q delay where that is shorter, and FINE to each delay from the first ramp to
    AFTER delays past the last one; share scales every spacing."""
    if not edges or not delay > 0 or not share > 0:
        raise LatchError(f"no forced steps for edges {edges} and delay {delay}")
    spans = [(at - slew_ramp(slew) / 2, at + slew_ramp(slew) / 2) for at, slew in edges]
    first, last = min(begin for begin, _ in spans), last_end(edges) + AFTER * delay
    times = [np.arange(first, last, delay * share / FINE)]
    for begin, end in spans:
        times.append(np.arange(begin, end, min(end - begin, delay) * share / FINE))
    times = np.unique(np.concatenate(times))
    # a corner this close to the one before it only shortens a step
    return times[np.concatenate(([True], np.diff(times) > 1e-3 * delay * share / FINE))]


def ch_integral(time, values):
    return float(np.trapezoid(values, time))


def judge(output, expected, vdd, level=LEVEL):
    """Whether every sample of output lies within level of expected's rail."""
    if len(output) == 0:
        raise BenchError("no sample to judge the stored value by")
    return bool(np.all(np.abs(np.asarray(output) / vdd - expected) <= level))


def boundary(passes, passing, failing, steps=HALVINGS, march=MARCH, start=0):
    """The last passing value, walking in equal steps from the passing end, and the
    interval that bisection then leaves inside the step that first failed. The walk
    begins start steps in, at a value that must pass.

    Near the boundary a slow write can resolve either way, and DLX_DICE_1's setup at
    ss_n40C_0v50 passed with D 7 us after the closing edge and failed from 4 us
    after it to 11 us before it. A bisection from the middle of the search can stop
    in such an island, so the search walks down from the passing end and keeps the
    failure nearest it.
    """
    step = (failing - passing) / march
    previous = passing + start * step
    if not passes(previous):
        raise LatchError(f"no boundary between {previous:g} and {failing:g}: the passing "
                         f"end fails")
    for k in range(start + 1, march + 1):
        point = passing + k * step
        if not passes(point):
            low, high = ch.bisect(lambda share: passes(previous + share * (point - previous)),
                                  0.0, 1.0, steps)
            return previous + low * (point - previous), previous + high * (point - previous)
        previous = point
    raise LatchError(f"no boundary between {passing:g} and {failing:g}: every try passed")


def walked(found, passing, failing, march=MARCH):
    """The walk's last passing step before an interval found by boundary()."""
    return int(np.floor((found - passing) / ((failing - passing) / march) + 1e-9))


def search(bench, passes, passing, failing, halvings=STEP_HALVINGS):
    """boundary() at the bench's steps, checked by running both ends of its last interval
    again at half of them. Where that changes an outcome the search is made again at
    the halved steps, at most halvings times, walking on from its last passing step
    where that still passes and from the passing end where it does not.

    Returns the passing and failing ends and the share of the steps they were found at.
    """
    share, start = 1.0, 0
    try:
        for _ in range(halvings + 1):
            bench.share = share
            try:
                found = boundary(passes, passing, failing, start=start)
            except LatchError:
                if not start:
                    raise
                found = boundary(passes, passing, failing)
            bench.share = share / 2
            kept, lost = passes(found[0]), not passes(found[1])
            if kept and lost:
                return found[0], found[1], share
            bench.unsteady += 1
            share, start = share / 2, walked(found[0], passing, failing)
    finally:
        bench.share = 1.0
    raise ch.CharacterisationError(
        f"{bench.cell.name} at {bench.corner['name']}: halving the steps of a constraint run "
        f"still changes its outcome at {found[0]:g} or {found[1]:g} s after {halvings} halvings")


# -----------------------------------------------------------------------------
# One latch at one corner
# -----------------------------------------------------------------------------

def characterise(cell, entry, folder, netlist=None):
    started = spice.cpu_seconds()
    wall = clock.time()
    bench = LatchBench(cell, entry, folder, netlist)
    held = bench.held
    try:
        result = {"cell": cell.name, "corner": entry, "own_capacitance": bench.own_c}
        cell_arcs = latch_arcs(cell)
        currents = {(arc, rises): bench.drive_current(arc, rises, int(rises))
                    for arc in cell_arcs for rises in (True, False)}
        bench.unit = own_unit(bench.own_c, bench.vdd, currents.values())
        bench.fastest = bench.unit

        leakages = {when(state, bench.order): bench.state_leakage(state)
                    for state in leakage_states(cell)}
        result["leakage"] = [{"when": key, "power": value} for key, value in leakages.items()]

        # slew range from the output at the smallest and largest load
        loads = ch.geometric(LOAD_MIN, ch.LOAD_MAX * ch.library.drive(cell.name), LOADS)
        slews_out = [bench.edge(arc, rises, bench.unit, load, leakages, currents)["slew"]
                     for arc in cell_arcs for rises in (True, False)
                     for load in (loads[0], loads[-1])]
        slews = ch.spaced(*ch.slew_range(slews_out), SLEWS)
        bench.fastest = slews[0]

        found, checks, points, charges = [], [], [], {}
        for arc in cell_arcs:
            arc_entry, arc_checks, grid = ch.arc_tables(bench, arc, slews, loads, leakages,
                                                        currents)
            arc_entry["timing_type"] = arc.timing_type
            found.append(arc_entry)
            checks += arc_checks
            for rises, rows in grid.items():
                middle = rows[len(arc_entry["slews"]) // 2][len(arc_entry["loads"]) // 2]
                if arc.timing_type == "combinational":
                    edge = "rise" if rises else "fall"
                    charges.setdefault((arc.related, edge), []).append(abs(middle["charge"]))
                else:
                    charges.setdefault((arc.related, held.opening), []).append(
                        abs(middle["charge"]))
                    charges.setdefault((arc.related, held.closing), []).append(
                        abs(middle["close_charge"]))
                points += [{"arc": arc, "input_rises": rises, "slew": slew, "load": load,
                            "result": rows[i][j]}
                           for i, slew in enumerate(arc_entry["slews"])
                           for j, load in enumerate(arc_entry["loads"])]
        result.update({"arcs": found, "checks": checks,
                       "halving": halving(bench, points)})
        result["capacitance"] = {}
        for (pin, edge), values in charges.items():
            result["capacitance"].setdefault(pin, {})[f"{edge}_capacitance"] = \
                ch.largest(values) / bench.vdd

        outside = [check for check in checks if not check["within"]]
        if outside:
            raise ch.CharacterisationError(
                f"{cell.name} at {entry['name']}: {len(outside)} points between the grid "
                f"miss the tables by more than {ch.INTERPOLATION[0]:.0%}, worst "
                f"{ch.worst(outside)}")
        for point in result["halving"]:
            if max(point["delay_move"], point["slew_move"]) > ch.HALVING:
                raise ch.CharacterisationError(
                    f"{cell.name} at {entry['name']}: halving the timing step moves delay "
                    f"{point['delay_move']:.3%} and slew {point['slew_move']:.3%} at {point}")

        result["constraints"] = constraints(bench, found[0], slews)
        result["constraints"]["unsettled"] = bench.unsettled
        result["constraints"]["unsteady"] = bench.unsteady
        result["runs"] = bench.runs
    finally:
        bench.close()
    result["cpu_s"] = spice.cpu_seconds() - started
    result["wall_s"] = clock.time() - wall
    return result


def halving(bench, points):
    found = []
    for point in ch.halving_points(points):
        arc, result = point["arc"], point["result"]
        half = bench.timing(arc, point["input_rises"], point["slew"], point["load"],
                            result["step"] / 2, result["stop"], pieces=2 * RAMP_PIECES)
        found.append({
            "arc": ch.label(arc), "edge": "rise" if point["input_rises"] else "fall",
            "slew": point["slew"], "load": point["load"], "step": result["step"],
            "delay_move": ch.moved(result["delay"], half["delay"]),
            "slew_move": ch.moved(result["slew"], half["slew"])})
    return found


def constraints(bench, data_arc, slews):
    """Setup and hold tables against the closing edge and the gate's pulse width."""
    held = bench.held
    grid = ch.spaced(slews[0], slews[-1], CONSTRAINT_GRID)
    found = {"related": held.gate, "closing": held.closing, "gate_slews": grid,
             "data_slews": grid, "march": MARCH, "halvings": HALVINGS}
    shares = []
    for kind, run in (("setup", bench.setup_run), ("hold", bench.hold_run)):
        for edge, rises in (("rise", True), ("fall", False)):
            rows, brackets = [], []
            for gate_slew in grid:
                row, bracket = [], []
                for data_slew in grid:
                    bench.data_delay = ch.interpolate(
                        data_arc["slews"], data_arc["loads"], data_arc[f"cell_{edge}"],
                        data_slew, data_arc["loads"][0])
                    reach = bench.reach(gate_slew, data_slew)
                    passing, failing, share = search(
                        bench, lambda offset: run(rises, gate_slew, data_slew, offset),
                        reach, -reach)
                    row.append(passing)
                    bracket.append(abs(passing - failing))
                    shares.append(share)
                rows.append(row)
                brackets.append(bracket)
            found[f"{kind}_{edge}"] = rows
            found[f"{kind}_{edge}_bracket"] = brackets

    # pulse width at every gate slew, the widest of both values
    widths = []
    for slew in grid:
        for value in (0, 1):
            bench.data_delay = ch.interpolate(
                data_arc["slews"], data_arc["loads"],
                data_arc["cell_rise" if value else "cell_fall"], slew, data_arc["loads"][0])
            passing, failing, share = search(
                bench, lambda width: bench.pulse_run(value, slew, width),
                bench.reach(slew, slew, PULSE_SPAN), 0.0)
            widths.append({"slew": slew, "value": value, "width": passing,
                           "bracket": passing - failing, "share": share})
    found["pulse_widths"] = widths
    found["finest_share"] = min(shares + [width["share"] for width in widths])
    found["pulse_width"] = ch.largest(width["width"] for width in widths)
    return found


def middle(found):
    """Setup and hold at the middle of their tables, and the pulse width."""
    centre = len(found["gate_slews"]) // 2, len(found["data_slews"]) // 2
    figures = {f"{kind} {edge}": found[f"{kind}_{edge}"][centre[0]][centre[1]]
               for kind in ("setup", "hold") for edge in ("rise", "fall")}
    figures["pulse width"] = found["pulse_width"]
    return figures
