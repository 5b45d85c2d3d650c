# -----------------------------------------------------------------------------
# rolv/benches/constraints.py : latch setup and hold, simulated past the Liberty
# -----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from rolv import liberty, spice
from rolv.bench import read_extracted
from rolv.characterise import interpolate
from rolv.library import RECORDS, storage, storage_nodes
from rolv.sizing import ROOT

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

DECK = ROOT / "benches" / "latch_runs.sp"
LIBRARY = ROOT / "lib"
MARGIN = 0.05                 # share of each table value, towards its passing side
FLOOR = 2e-12                 # s, the least such margin
LEVEL = 0.10                  # settled: Q and every storage node this share of VDD from a rail
GLITCH = LEVEL                # a kept Q never moves further than this
LEAD = 2                      # D to Q delays before the earlier ramp begins
TAIL = 6                      # own CV/I from the later ramp's end to the end of a run
BOUND = 16                    # TAIL times this: the run of a latch still off its rails
LOAD = 0.5e-15                # F on Q, which the own CV/I adds to the cell's own
FORCE = 1.0                   # ohm, Q to VDD/2 while the drive current is read
POINTS = 200                  # least time points of a run
TICKS = 8                     # forced time points across each ramp and each D to Q delay
AFTER = 2                     # D to Q delays after the later ramp that keep them
TICK_SOURCES = 4              # sources that only carry forced time points
TICK_CORNERS = 250            # corners of each
HALVINGS = 3                  # halvings of every step until the outcome stops changing

KINDS = ("setup", "hold")
EDGES = (("rise", True), ("fall", False))


class ConstraintError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Points of the Liberty
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    kind: str                 # setup or hold
    rises: bool               # D's edge
    gate_slew: float          # s
    data_slew: float          # s
    value: float              # s, the table's figure
    delay: float              # s, D to Q at the data slew and the least load

    @property
    def offset(self):
        """The table value moved by MARGIN towards the side where the latch must work."""
        return self.value + max(MARGIN * abs(self.value), FLOOR)

    @property
    def expected(self):
        return expected_value(self.kind, self.rises)

    def __str__(self):
        return (f"{self.kind} with D {'rising' if self.rises else 'falling'}, gate slew "
                f"{self.gate_slew * 1e9:.4g} ns, D slew {self.data_slew * 1e9:.4g} ns, table "
                f"{self.value * 1e9:.4g} ns, run at {self.offset * 1e9:.4g} ns")


def expected_value(kind, rises):
    """Q once settled: the new value after a setup, the kept one after a hold."""
    return int(rises) if kind == "setup" else 1 - int(rises)


def table_points(cell, cells):
    """Every grid point of the setup and hold tables of one cell of a read Liberty."""
    held = storage(cell)
    if cell.name not in cells:
        raise ConstraintError(f"the Liberty has no cell {cell.name}")
    pins = cells[cell.name]["pins"]
    constraints = pins.get(held.data, {}).get("constraints", {})
    data_arc = pins.get(held.output, {}).get("arcs", {}).get((held.data, None))
    if data_arc is None:
        raise ConstraintError(f"{cell.name} has no {held.data} to {held.output} arc")
    found = []
    for kind in KINDS:
        key = (held.gate, f"{kind}_{'falling' if held.open else 'rising'}")
        if key not in constraints:
            raise ConstraintError(f"{cell.name} has no {key[1]} against {held.gate}")
        for edge, rises in EDGES:
            table = constraints[key].get(f"{edge}_constraint")
            if table is None:
                raise ConstraintError(f"{cell.name} {key[1]} has no {edge}_constraint")
            delays = data_arc[f"cell_{edge}"]
            for i, gate_slew in enumerate(table.index_1):
                for j, data_slew in enumerate(table.index_2):
                    delay = interpolate(delays.index_1, delays.index_2, delays.values,
                                        inside(data_slew, delays.index_1),
                                        delays.index_2[0])
                    found.append(Point(kind, rises, gate_slew * 1e-9, data_slew * 1e-9,
                                       table.values[i][j] * 1e-9, delay * 1e-9))
    return found


def inside(value, axis, rounding=1e-5):
    """value, moved onto the ends of axis where the Liberty's rounding left it just past."""
    low, high = axis[0], axis[-1]
    if low * (1 - rounding) <= value < low:
        return low
    if high < value <= high * (1 + rounding):
        return high
    return value


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def ramp(slew):
    return slew / 0.6


def edges_of(point):
    return placed(point.kind, point.offset, point.gate_slew, point.data_slew, point.delay)


def placed(kind, offset, gate_slew, data_slew, delay):
    """The closing edge of the gate and D's edge, each as [(50% time, slew)], D offset
    after the gate for a hold and before it for a setup, the earlier ramp beginning LEAD
    delays into the run."""
    gate_at, data_at = 0.0, offset if kind == "hold" else -offset
    begin = min(gate_at - ramp(gate_slew) / 2, data_at - ramp(data_slew) / 2)
    shift = LEAD * delay - begin
    return [(gate_at + shift, gate_slew)], [(data_at + shift, data_slew)]


def pwl(level, edges, vdd):
    """PWL text from level through each (50% time, slew) edge in turn. Two edges closer
    than a ramp meet at a peak short of the rail, with the same 50% crossings."""
    middles = [middle for middle, _ in edges]
    if any(b <= a for a, b in zip(middles, middles[1:])) \
            or any(middle - ramp(slew) / 2 < 0 for middle, slew in edges):
        raise ConstraintError(f"edges {edges} are out of order or begin before the run")
    points = [(0.0, level)]
    for k, (middle, slew) in enumerate(edges):
        new = 1 - level
        begin, end = middle - ramp(slew) / 2, middle + ramp(slew) / 2
        if begin > points[-1][0]:
            points.append((begin, level))
        if k + 1 < len(edges) and edges[k + 1][0] - ramp(edges[k + 1][1]) / 2 < end:
            following, other = edges[k + 1]
            up, down = 1 / ramp(slew), 1 / ramp(other)
            start = following - ramp(other) / 2
            meet = (begin * up + start * down + 1) / (up + down)
            share = (meet - begin) * up
            points.append((meet, level + (new - level) * share))
        else:
            points.append((end, new))
        level = new
    return " ".join(f"{time:.9e} {vdd * value:.6g}" for time, value in points)


def forced(edges, delay, share=1.0):
    """Times forced near the edges: TICKS across each ramp, or across a delay where that
    is shorter, and TICKS a delay from the earlier ramp to AFTER delays past the later
    one. share scales every spacing."""
    if not edges or not delay > 0 or not share > 0:
        raise ConstraintError(f"no forced times for edges {edges} and delay {delay:g}")
    spans = [(middle - ramp(slew) / 2, middle + ramp(slew) / 2) for middle, slew in edges]
    first = min(begin for begin, _ in spans)
    last = max(end for _, end in spans) + AFTER * delay
    times = [np.arange(first, last, delay * share / TICKS)]
    times += [np.arange(begin, end, min(end - begin, delay) * share / TICKS)
              for begin, end in spans]
    times = np.unique(np.concatenate(times))
    # a time this close to the one before it would only shorten a step
    return times[np.concatenate(([True], np.diff(times) > 1e-6 * delay * share / TICKS))]


def tick_sources(times):
    """PWL text of each tick source, with a corner at each time, 1 mV apart in turn."""
    times = [float(time) for time in times if time > 0]
    if len(times) > TICK_SOURCES * TICK_CORNERS:
        raise ConstraintError(f"{len(times)} forced times, more than the tick sources carry "
                              f"({TICK_SOURCES * TICK_CORNERS})")
    found = []
    for k in range(TICK_SOURCES):
        part = times[k * TICK_CORNERS:(k + 1) * TICK_CORNERS]
        corners = ["0 0"] + [f"{time:.9e} {1e-3 * (j % 2):g}" for j, time in enumerate(part)]
        found.append(" ".join(corners if part else ["0 0 1 0"]))
    return found


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def within(values, level, vdd):
    """Whether every sample lies within LEVEL of level's rail."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ConstraintError("no sample to judge")
    return bool(np.all(np.abs(values / vdd - level) <= LEVEL))


def verdict(waves, levels, vdd, judged_from, captured):
    """False when Q (column 1) lies off its level's rail anywhere in captured, a (start,
    end) pair. Otherwise True once every column lies on its level's rail from
    judged_from on, False once they all lie on rails but not those, and None while any
    lies between the rails.

    waves columns: time, Q, then the storage nodes; levels: one for each of these.
    """
    if waves.ndim != 2 or waves.shape[1] != len(levels) + 1:
        raise ConstraintError(f"waves of {waves.shape} for {len(levels)} levels")
    time = waves[:, 0]
    start, end = captured
    if not within(waves[(time >= start) & (time <= end * (1 + 1e-9)), 1], levels[0], vdd):
        return False
    judged = waves[time >= judged_from]
    columns = [judged[:, k + 1] for k in range(len(levels))]
    if all(within(column, level, vdd) for column, level in zip(columns, levels)):
        return True
    if all(within(column, 0, vdd) or within(column, 1, vdd) for column in columns):
        return False
    return None


def glitch(waves, level, vdd):
    """The furthest Q (column 1) lies from level's rail, as a share of VDD."""
    if len(waves) == 0:
        raise ConstraintError("no sample to judge")
    return float(np.max(np.abs(waves[:, 1] / vdd - level)))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def deck(cell, header, netlist, vdd):
    """The bench deck around one latch: header lines, its netlist, the sources."""
    ports = read_extracted(pathlib.Path(netlist), cell.name)[0]
    held = storage(cell)
    nets = {held.gate: "gate", held.data: "d", held.output: "q"}
    instance = "xdut " + " ".join(nets.get(port, port.lower()) for port in ports) + \
        f" {cell.name}"
    try:
        text = DECK.read_text()
    except FileNotFoundError:
        raise ConstraintError(f"no deck {DECK}") from None
    text = text.replace("{vdd}", f"{vdd:g}").replace("{open}", f"{vdd * held.open:g}") \
        .replace("{half}", f"{vdd / 2:g}").replace("{load}", f"{LOAD:g}")
    title, body = text.split("\n", 1)
    return "\n".join((title, header, f".include {netlist}", instance, body))


def own_unit(capacitance, vdd, currents):
    """(LOAD + C_cell) VDD / I with the weaker of Q's drive currents."""
    if not currents or min(currents) <= 0:
        raise ConstraintError(f"Q gives no current towards a rail: {currents}")
    return (LOAD + capacitance) * vdd / min(currents)


class Runner:
    """One latch at one corner: a run from the open gate's operating point, one gate
    edge and one D edge, until Q and the storage nodes have settled."""

    def __init__(self, cell, vdd, header, netlist, folder):
        self.cell, self.vdd = cell, vdd
        self.held = storage(cell)
        self.nodes = storage_nodes(cell)
        self.session = spice.Session(folder)
        self.session.load(deck(cell, header, netlist, vdd))
        self.runs = 0
        self.unit = own_unit(read_extracted(pathlib.Path(netlist), cell.name)[1], vdd,
                             [self.drive(value) for value in (0, 1)])

    def drive(self, value):
        """The current that Q gives towards value's rail while forced to VDD/2, with the
        latch open and D at value."""
        level = f"{self.vdd * self.held.open:g}"
        data = f"{self.vdd * value:g}"
        self.session.send(f"alter @vgate[pwl] = [ 0 {level} 1 {level} ]",
                          f"alter @vdata[pwl] = [ 0 {data} 1 {data} ]",
                          f"alter rforce = {FORCE:g}")
        try:
            self.session.analyse("op")
            (current,) = self.session.values("i(vforce)")
        finally:
            self.session.send("alter rforce = 1e30")
        return current if value else -current

    def close(self):
        self.session.close()

    def levels(self, expected):
        return [expected] + [level if expected else 1 - level for level in self.nodes.values()]

    def run(self, gate, data, data_start, expected, delay, share):
        """(stored, glitch) at one share of the steps, for lists of gate and D edges:
        whether Q holds expected over the last half of TAIL after the later ramp and Q
        and the storage nodes then settle on expected's rails, False also for a run
        still off them after BOUND times TAIL, and how far Q moves from expected's
        rail, as a share of VDD."""
        latest = max(middle + ramp(slew) / 2 for middle, slew in gate + data)
        ticks = tick_sources(forced(gate + data, delay, share))
        commands = [f"alter @vgate[pwl] = [ {pwl(self.held.open, gate, self.vdd)} ]",
                    f"alter @vdata[pwl] = [ {pwl(data_start, data, self.vdd)} ]"]
        commands += [f"alter @vtick{k}[pwl] = [ {text} ]" for k, text in enumerate(ticks)]
        self.session.send(*commands)
        vectors = ["v(q)"] + [f"v(xdut.{node.lower()})" for node in self.nodes]
        half = TAIL * self.unit / 2
        for tail in (TAIL, TAIL * BOUND):
            stop = latest + tail * self.unit
            step = stop / POINTS * share
            self.session.analyse(f"tran {step / 2:.6e} {stop:.6e} 0 {step:.6e}")
            self.runs += 1
            waves = self.session.waves(*vectors)
            stored = verdict(waves, self.levels(expected), self.vdd, stop - half,
                             (latest + half, latest + 2 * half))
            if stored is not None:
                break
        return bool(stored), glitch(waves, expected, self.vdd)

    def converged(self, gate, data, data_start, expected, delay, steady=False):
        """(works, stored, glitch, share) of the run at its steps and at half of them,
        halved again while whether it works changes; works is None when that never
        stops changing. A steady run works only if Q never moves past GLITCH."""
        found = []
        share = 1.0
        for _ in range(HALVINGS + 1):
            stored, moved = self.run(gate, data, data_start, expected, delay, share)
            works = stored and (not steady or moved <= GLITCH)
            found.append((works, stored, moved, share))
            if len(found) > 1 and found[-2][0] == works:
                return found[-1]
            share /= 2
        return (None,) + found[-1][1:]

    def point(self, point):
        gate, data = edges_of(point)
        return self.converged(gate, data, 1 - int(point.rises), point.expected, point.delay,
                              steady=point.kind == "hold")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(results):
    """results: (point, works, stored, glitch, share). A point that lost its value is
    one that missed the expected value, in Q's capture or once settled; one whose
    outcome never stopped changing with the steps is unresolved."""
    if not results:
        raise ConstraintError("no constraint point was run")
    lost = [point for point, _, stored, _, _ in results if not stored]
    unresolved = [point for point, works, _, _, _ in results if works is None]
    holds = [(moved, point) for point, _, _, moved, _ in results if point.kind == "hold"]
    if not holds:
        raise ConstraintError("no hold point was run")
    worst, where = max(holds, key=lambda pair: pair[0])
    return {"lost_values": len(lost), "hold_glitch_pct": 100 * worst,
            "unresolved_points": len(unresolved)}, where


def measure(cell, corner, vdd, header, netlist, folder, library=LIBRARY):
    path = pathlib.Path(library) / f"rolv_{corner}.lib"
    try:
        cells = liberty.read_cells(path.read_text())["cells"]
    except FileNotFoundError:
        raise ConstraintError(f"no Liberty {path}") from None
    points = table_points(cell, cells)
    runner = Runner(cell, vdd, header, netlist, folder)
    try:
        results = [(point,) + runner.point(point) for point in points]
    finally:
        runner.close()
    print(f"{cell.name} {corner}: own CV/I {runner.unit * 1e9:.4g} ns")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Setup and hold of a latch, simulated past its committed Liberty.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run outside sign-off, at this corner")
    args = parser.parse_args(argv)
    cell = RECORDS.get(args.cell)
    if cell is None or cell.role != "latch":
        sys.exit(f"constraints: {args.cell} is not a latch")

    if args.corner:
        entry = spice.corner(args.corner)
        corner, vdd, header = entry["name"], float(entry["vdd"]), spice.header(entry)
        netlist = ROOT / "build" / "extracted" / f"{cell.name}.spice"
        folder = ROOT / "build" / "study" / "constraints" / cell.name / corner
    else:
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                     "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            sys.exit(f"constraints: {', '.join(missing)} not set, and no --corner")
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        header = f".include {os.environ['SIGNOFF_HEADER']}"
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ngspice"

    try:
        results = measure(cell, corner, vdd, header, netlist, folder)
        found, where = figures(results)
    except (ConstraintError, spice.SpiceError, liberty.LibertyError) as error:
        sys.exit(f"constraints: {error}")
    for point, works, stored, moved, share in results:
        state = {True: "works", False: "fails", None: "unresolved"}[works]
        ends = "with" if stored else "without"
        print(f"{cell.name} {corner}: {point}: {state}, ends {ends} the "
              f"{'kept' if point.kind == 'hold' else 'new'} value"
              + (f", Q moves {100 * moved:.3g}% of VDD" if point.kind == "hold" else "")
              + f", steps at {share:g} of the first")
    print(f"largest move of a kept Q: {where}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
