# -----------------------------------------------------------------------------
# rolv/characterise.py : delay, slew, energy and leakage tables
# -----------------------------------------------------------------------------

import argparse
import itertools
import json
import math
import pathlib
import re
import time
from dataclasses import dataclass

import numpy as np

from rolv import spice
from rolv.library import CELLS
from rolv.sizing import ROOT

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

GRID = 7                      # points on each table axis
STEPS = 500                   # least time points in an edge's window
SETTLE = 12                   # edge window, in CV/I of the arc at its load
EXTENSIONS = 6                # doublings of a window that ends before its output settles
LOAD_MIN = 0.5e-15            # F
LOAD_MAX = 32e-15             # F, for drive 1
DEVICE_C = 1e-15              # F per um of device width, for the cell's own CV/I
SLEW_LOW = 0.2                # thresholds, as shares of VDD
SLEW_HIGH = 0.8
MIDDLE = 0.5
RAIL = 0.02                   # an output settles within 2% of its rail
SLEW_PASSES = 3               # INV_1's output slew fed back to its input, for a reference slew

# Supply currents read through 0.5 V sources at an operating point carry about
# 1e-17 A of rounding, so a leakage under this is a bound, never a figure.
LEAKAGE_FLOOR = 1e-17         # W
INTERPOLATION = (0.05, 2e-12) # interpolation error allowed: share, or seconds
CHECK_CELLS = (0, GRID // 2 - 1, GRID - 2)

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char"


class CharacterisationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Functions and arcs
# -----------------------------------------------------------------------------

TOKENS = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def evaluate(function, values):
    """A Liberty function (! & | ^ and parentheses) at 0/1 values of its pins."""
    position, python = 0, []
    text = function.strip()
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            raise CharacterisationError(f"cannot read function {function!r}")
        name, constant, operator = match.groups()
        if name is not None:
            if name not in values:
                raise CharacterisationError(f"function {function!r} uses unknown pin {name}")
            python.append(str(int(values[name])))
        elif constant is not None:
            python.append(constant)
        else:
            python.append("~" if operator == "!" else operator)
        position = match.end()
    try:
        return eval(" ".join(python), {"__builtins__": {}}) & 1
    except SyntaxError:
        raise CharacterisationError(f"cannot read function {function!r}") from None


def states(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    """A side state as a Liberty condition, pins in order."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def key(state):
    return tuple(sorted(state.items()))


@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    sense: str                # positive_unate or negative_unate
    side: tuple = ()          # (pin, value) pairs of the other inputs
    conditional: bool = False

    @property
    def when(self):
        return when(dict(self.side)) if self.conditional else None

    def inputs(self, related_value):
        values = dict(self.side)
        values[self.related] = related_value
        return values

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


def arcs(cell):
    """Every sensitised arc of a cell; side states become when arcs where there are several."""
    found = []
    for pin in cell.outputs:
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            sensitised = []
            for side in states(others):
                low = evaluate(cell.function[pin], dict(side, **{related: 0}))
                high = evaluate(cell.function[pin], dict(side, **{related: 1}))
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    sensitised.append((tuple(side.items()), sense))
            conditional = len(sensitised) > 1
            found += [Arc(pin, related, sense, side, conditional) for side, sense in sensitised]
    return found


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------

def crossing(time, values, level, rising, after=0.0):
    """First time after `after` that values cross level in the given sense."""
    above = values >= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and not above[index] and above[index - 1]:
            break
    else:
        raise CharacterisationError(
            f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def integral(time, values):
    return float(np.trapezoid(values, time))


def rail_errors(output, vdd, rises):
    """How far an edge's output starts and ends from its rails, as shares of VDD."""
    start = abs(output[0] / vdd - (0.0 if rises else 1.0))
    end = abs(output[-1] / vdd - (1.0 if rises else 0.0))
    return float(start), float(end)


def measure_edge(waves, vdd, ramp_start, ramp_time, rises, load, leak_before, leak_after,
                 rail=RAIL):
    """Delay, slew, internal energy and input charge of one edge.

    waves columns: time, input, output, supply currents (VPWR, VPB), input source current.
    With rail None the rails are reported, not judged.
    """
    time, input_wave, output = waves[:, 0], waves[:, 1], waves[:, 2]
    supply = -(waves[:, 3] + waves[:, 4])
    source = -waves[:, 5]
    start_error, end_error = rail_errors(output, vdd, rises)
    if rail is not None and start_error > rail:
        raise CharacterisationError(f"output starts {start_error:.3f} VDD off its rail")
    if rail is not None and end_error > rail:
        raise CharacterisationError(
            f"output ends {end_error:.3f} VDD off its rail, more than {rail:.0%}: "
            f"window too short")

    input_middle = ramp_start + MIDDLE * ramp_time
    output_middle = crossing(time, output, MIDDLE * vdd, rises)
    first, second = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
    t_first = crossing(time, output, first * vdd, rises)
    t_second = crossing(time, output, second * vdd, rises, after=t_first)

    window = time[-1] - time[0]
    leakage = leak_before * (output_middle - time[0]) + leak_after * (time[-1] - output_middle)
    energy = vdd * integral(time, supply) - leakage - (load * vdd ** 2 if rises else 0.0)
    charge = integral(time, source)
    return {
        "delay": output_middle - input_middle,
        "slew": t_second - t_first,
        "energy": energy,
        "charge": charge,
        "window": window,
        "points": len(time),
        "start_error": start_error,
        "end_error": end_error,
    }


# -----------------------------------------------------------------------------
# Grids and interpolation
# -----------------------------------------------------------------------------

def geometric(low, high, count=GRID):
    if not (0 < low < high):
        raise CharacterisationError(f"grid from {low:g} to {high:g} is empty")
    return [float(value) for value in np.geomspace(low, high, count)]


def interpolate(index_1, index_2, table, x, y):
    """Bilinear lookup inside a table, as STA does between grid points."""
    index_1, index_2, table = np.asarray(index_1), np.asarray(index_2), np.asarray(table)
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CharacterisationError(f"({x:g}, {y:g}) lies outside the table")
    i = min(max(np.searchsorted(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(np.searchsorted(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
                 + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def interpolation_error(simulated, interpolated):
    return abs(interpolated - simulated)


def within(simulated, interpolated, limits=INTERPOLATION):
    share, absolute = limits
    error = interpolation_error(simulated, interpolated)
    return error <= absolute or error <= share * abs(simulated)


def worst(checks):
    """The check with the largest error relative to its simulated value."""
    if not checks:
        raise CharacterisationError("no interpolation check to judge")
    return max(checks, key=lambda check: check["error"] / max(abs(check["simulated"]), 1e-30))


def fastest(times):
    times = list(times)
    if not times:
        raise CharacterisationError("no time to pick the fastest from")
    return min(times)


def largest(values):
    values = list(values)
    if not values:
        raise CharacterisationError("no value to pick the largest from")
    return max(values)


def slew_range(slews):
    """Input slew grid ends from the cell's own output slews."""
    if not slews:
        raise CharacterisationError("no output slew to set the grid from")
    return min(slews) / 2, max(slews)


def bisect(passes, low, high, steps):
    """Boundary between a passing low and a failing high after exactly steps halvings."""
    if steps < 1:
        raise CharacterisationError("a bisection needs at least one step")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


def drive(name):
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 1


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

def subcircuit(path, name):
    """Port order and own capacitance (wiring plus device widths) of an extracted cell."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacterisationError(f"no extracted netlist {path}: run make extract") from None
    ports, wiring, width = None, 0.0, 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
        elif fields[0][0] in "Cc":
            wiring += spice.number(fields[3])
        elif fields[0][0] in "Xx":
            found = [spice.number(field[2:]) for field in fields if field.startswith("w=")]
            if len(found) != 1:
                raise CharacterisationError(f"{path}: device without one width: {line}")
            width += found[0] * 1e-6
    if ports is None:
        raise CharacterisationError(f"{path} has no subcircuit {name}")
    return ports, wiring + DEVICE_C * width / 1e-6


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def supply_lines(ports, vdd, node, source):
    """A source on each supply port; node and source are name prefixes."""
    return [f"{source}{port.lower()} {node}{port.lower()} 0 {vdd if level == 'vdd' else 0}"
            for port, level in SUPPLIES.items() if port in ports]


def read_leakage(session, cell, state, vdd, source, node=""):
    """Power from VPWR and VPB at the operating point, each output checked at its rail."""
    present = [port for port in ("VPWR", "VPB") if port in cell.supplies]
    power = -vdd * sum(session.values(*(f"i({source}{port.lower()})" for port in present)))
    if cell.outputs:
        levels = session.values(*(f"v({node}{pin.lower()})" for pin in cell.outputs))
        for pin, level in zip(cell.outputs, levels):
            if abs(level / vdd - evaluate(cell.function[pin], state)) > RAIL:
                raise CharacterisationError(
                    f"{cell.name} {pin} sits at {level:.4f} V with {when(state) or 'no input'}")
    return power


class Bench:
    """One cell at one corner in one ngspice session."""

    def __init__(self, cell, entry, folder, netlist=None):
        self.cell, self.corner = cell, entry
        self.vdd = float(entry["vdd"])
        self.netlist = netlist or EXTRACTED / f"{cell.name}.spice"
        self.ports, self.own_c = subcircuit(self.netlist, cell.name)
        self.session = spice.Session(folder)
        self.session.load(self.deck())
        self.runs = 0

    def close(self):
        self.session.close()

    def deck(self):
        lines = [f"* {self.cell.name} at {self.corner['name']}",
                 spice.header(self.corner),
                 f".include {self.netlist}"]
        dut = {port: port.lower() for port in self.ports}
        probe = {port: f"p_{port.lower()}" for port in self.ports}
        lines.append(f"xdut {' '.join(dut[port] for port in self.ports)} {self.cell.name}")
        lines.append(f"xprobe {' '.join(probe[port] for port in self.ports)} {self.cell.name}")
        lines += supply_lines(self.ports, self.vdd, "", "vs_")
        lines += supply_lines(self.ports, self.vdd, "p_", "vp_")
        for pin in self.cell.inputs:
            lines.append(f"vi_{pin.lower()} {dut[pin]} 0 pwl(0 0 1 0)")
            lines.append(f"vq_{pin.lower()} {probe[pin]} 0 0")
        for pin in self.cell.outputs:
            lines.append(f"cl_{pin.lower()} {dut[pin]} 0 {LOAD_MIN:g}")
            lines.append(f"vo_{pin.lower()} {probe[pin]} 0 {self.vdd / 2:g}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def supply_vectors(self):
        missing = {"VPWR", "VPB"} - set(self.ports)
        if missing:
            raise CharacterisationError(f"{self.cell.name} has no {', '.join(sorted(missing))}")
        return ["i(vs_vpwr)", "i(vs_vpb)"]

    # static figures ----------------------------------------------------------

    def set_inputs(self, values, probe=False):
        commands = []
        for pin, value in values.items():
            level = self.vdd if value else 0.0
            if probe:
                commands.append(f"alter vq_{pin.lower()} = {level:g}")
            else:
                commands.append(f"alter @vi_{pin.lower()}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        if commands:
            self.session.send(*commands)

    def leakage(self, state):
        """Power drawn from VPWR and VPB with the inputs held at state."""
        self.set_inputs(state)
        self.session.analyse("op")
        self.runs += 1
        return read_leakage(self.session, self.cell, state, self.vdd, "vs_")

    def drive_current(self, arc, output_rises, input_value):
        """Current the output gives at VDD/2 with the arc's final inputs, for CV/I."""
        self.set_inputs(arc.inputs(input_value), probe=True)
        self.session.analyse("op")
        self.runs += 1
        (current,) = self.session.values(f"i(vo_{arc.pin.lower()})")
        # a rising output pushes current into the probe's source
        current = current if output_rises else -current
        if current <= 0:
            raise CharacterisationError(
                f"{self.cell.name} {arc.pin} gives {current:g} A towards its new rail")
        return current

    # one edge ------------------------------------------------------------------

    def edge(self, arc, input_rises, slew, load, leakages, currents, rail=RAIL):
        output_rises = arc.output_rises(input_rises)
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        start_value, end_value = (0.0, self.vdd) if input_rises else (self.vdd, 0.0)
        window = ramp + SETTLE * (load + self.own_c) * self.vdd / currents[(arc, input_rises)]

        side = dict(arc.side)
        self.set_inputs(side)
        pin = arc.related.lower()
        self.session.send(
            f"alter @vi_{pin}[pwl] = [ 0 {start_value:g} {ramp:.6e} {end_value:g} ]",
            f"alter cl_{arc.pin.lower()} = {load:.6e}")

        # The output's own CV/I misses a slow first stage (hd buf_2 at ss), so a window
        # that ends before the output settles is doubled, step and all, a fixed number
        # of times.
        for extension in range(EXTENSIONS + 1):
            step = window / (2 * STEPS)
            self.session.analyse(f"tran {step:.6e} {window:.6e} 0 {2 * step:.6e}")
            self.runs += 1
            waves = self.session.waves(f"v({pin})", f"v({arc.pin.lower()})",
                                       *self.supply_vectors(), f"i(vi_{pin})")
            if rail_errors(waves[:, 2], self.vdd, output_rises)[1] <= RAIL:
                break
            if extension < EXTENSIONS:
                window *= 2
        before = leakages[key(arc.inputs(int(not input_rises)))]
        after = leakages[key(arc.inputs(int(input_rises)))]
        try:
            result = measure_edge(waves, self.vdd, 0.0, ramp, output_rises, load, before, after,
                                  rail)
        except CharacterisationError as error:
            raise CharacterisationError(
                f"{self.cell.name} {arc.related}->{arc.pin} "
                f"{'rise' if input_rises else 'fall'} at slew {slew:g} s, load {load:g} F, "
                f"{self.corner['name']}: {error}") from None
        if result["points"] < STEPS:
            raise CharacterisationError(f"{result['points']} time points, fewer than {STEPS}")
        result["extensions"] = extension
        return result


# -----------------------------------------------------------------------------
# One cell at one corner
# -----------------------------------------------------------------------------

def static_group(cells, entry, folder):
    """Leakage of cells without arcs, all in one session."""
    started = spice.cpu_seconds()
    wall = time.time()
    vdd = float(entry["vdd"])
    lines = [f"* cells without arcs at {entry['name']}", spice.header(entry)]
    ports = {}
    for cell in cells:
        netlist = EXTRACTED / f"{cell.name}.spice"
        ports[cell.name], _ = subcircuit(netlist, cell.name)
        lines.append(f".include {netlist}")
    for cell in cells:
        prefix = cell.name.lower()
        nodes = [f"{prefix}_{port.lower()}" for port in ports[cell.name]]
        lines.append(f"x{prefix} {' '.join(nodes)} {cell.name}")
        lines += supply_lines(ports[cell.name], vdd, f"{prefix}_", f"vs_{prefix}_")
        for port in ports[cell.name]:
            if port in cell.outputs:
                lines.append(f"cl_{prefix}_{port.lower()} {prefix}_{port.lower()} 0 {LOAD_MIN:g}")
            elif port not in SUPPLIES:
                raise CharacterisationError(f"{cell.name} port {port} is neither supply nor output")
    lines.append(".end")
    results = []
    with spice.Session(folder) as session:
        session.load("\n".join(lines) + "\n")
        session.analyse("op")
        for cell in cells:
            prefix = cell.name.lower()
            power = read_leakage(session, cell, {}, vdd, f"vs_{prefix}_", f"{prefix}_")
            results.append({"cell": cell.name, "corner": entry,
                            "leakage": [{"when": "", "power": power}], "runs": 0})
    results[0]["runs"] = 1
    used = spice.cpu_seconds() - started
    for result in results:
        result["cpu_s"] = used / len(results)
        result["wall_s"] = (time.time() - wall) / len(results)
    return results


def characterise(cell, entry, folder, netlist=None):
    started = spice.cpu_seconds()
    wall = time.time()
    bench = Bench(cell, entry, folder, netlist)
    try:
        result = {"cell": cell.name, "corner": entry, "own_capacitance": bench.own_c}
        leakages = {key(state): bench.leakage(state) for state in states(cell.inputs)}
        result["leakage"] = [{"when": when(dict(state)), "power": value}
                             for state, value in leakages.items()]
        cell_arcs = arcs(cell)
        if cell_arcs:
            result.update(tables(bench, cell_arcs, leakages))
            outside = [check for check in result["checks"] if not check["within"]]
            if outside:
                check = worst(outside)
                raise CharacterisationError(
                    f"{cell.name} at {entry['name']}: {len(outside)} points between the grid "
                    f"miss the tables by more than {INTERPOLATION[0]:.0%}, worst {check}")
        result["runs"] = bench.runs
    finally:
        bench.close()
    result["cpu_s"] = spice.cpu_seconds() - started
    result["wall_s"] = time.time() - wall
    return result


def tables(bench, cell_arcs, leakages):
    loads = geometric(LOAD_MIN, LOAD_MAX * drive(bench.cell.name))
    currents = {}
    for arc in cell_arcs:
        for input_rises in (True, False):
            currents[(arc, input_rises)] = bench.drive_current(
                arc, arc.output_rises(input_rises), int(input_rises))

    # slew range from the cell's own outputs at the smallest and largest load
    probe_slew = fastest((LOAD_MIN + bench.own_c) * bench.vdd / current
                         for current in currents.values())
    slews_out = []
    for arc in cell_arcs:
        for input_rises in (True, False):
            for load in (loads[0], loads[-1]):
                slews_out.append(bench.edge(arc, input_rises, probe_slew, load,
                                            leakages, currents)["slew"])
    slews = geometric(*slew_range(slews_out))

    found, checks, charges = [], [], {}
    for arc in cell_arcs:
        entry = {"pin": arc.pin, "related": arc.related, "sense": arc.sense,
                 "when": arc.when, "slews": slews, "loads": loads}
        for input_rises in (True, False):
            edge = "rise" if arc.output_rises(input_rises) else "fall"
            grid = [[bench.edge(arc, input_rises, slew, load, leakages, currents)
                     for load in loads] for slew in slews]
            entry[f"cell_{edge}"] = [[point["delay"] for point in row] for row in grid]
            entry[f"{edge}_transition"] = [[point["slew"] for point in row] for row in grid]
            entry[f"{edge}_power"] = [[point["energy"] for point in row] for row in grid]
            middle = grid[GRID // 2][GRID // 2]
            charges.setdefault((arc.related, "rise" if input_rises else "fall"), []).append(
                abs(middle["charge"]) / bench.vdd)

            for k in CHECK_CELLS:
                slew = math.sqrt(slews[k] * slews[k + 1])
                load = math.sqrt(loads[k] * loads[k + 1])
                point = bench.edge(arc, input_rises, slew, load, leakages, currents)
                for table, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                    interpolated = interpolate(slews, loads, entry[table], slew, load)
                    checks.append({
                        "arc": f"{arc.related}->{arc.pin}" + (f" when {arc.when}" if arc.when else ""),
                        "table": table, "slew": slew, "load": load,
                        "simulated": point[key], "interpolated": interpolated,
                        "error": interpolation_error(point[key], interpolated),
                        "within": within(point[key], interpolated)})
        found.append(entry)

    capacitance = {}
    for (pin, edge), values in charges.items():
        capacitance.setdefault(pin, {})[f"{edge}_capacitance"] = largest(values)
    return {"arcs": found, "capacitance": capacitance, "checks": checks}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

RUN_NOTE = """\
# lib/run.txt : the run that characterised the Liberty files beside it
# Generated by rolv.characterise and copied by make update; do not edit.
{run}
"""


def run_of(path):
    """The run named in a run note; a note without one raises."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharacterisationError(f"no run note {path}") from None
    runs = [line for line in lines if line.strip() and not line.startswith("#")]
    if len(runs) != 1 or not runs[0].startswith("`make "):
        raise CharacterisationError(f"{path} names {len(runs)} runs, not one")
    return runs[0].strip()


def task(job):
    names, entry, out = job
    if len(names) == 1:
        results = [characterise(CELLS[names[0]], entry, RUNS / names[0] / entry["name"])]
    else:
        results = static_group([CELLS[name] for name in names], entry,
                               RUNS / "static" / entry["name"])
    for result in results:
        path = pathlib.Path(out) / f"{result['cell']}.{entry['name']}.json"
        path.write_text(json.dumps(result, indent=1))
    checks = [check for result in results for check in result.get("checks", [])]
    share = None
    if checks:
        check = worst(checks)
        share = check["error"] / abs(check["simulated"])
    return names, entry["name"], sum(result["cpu_s"] for result in results), \
        sum(result["runs"] for result in results), share


def main():
    parser = argparse.ArgumentParser(description="Characterises cells at every corner.")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "run.txt").write_text(RUN_NOTE.format(run=spice.run_name("lib")))
    # cells without arcs share one session per corner
    timed = [[name] for name in args.cells if arcs(CELLS[name])]
    static_cells = [name for name in args.cells if not arcs(CELLS[name])]
    groups = timed + ([static_cells] if static_cells else [])
    jobs = [(names, entry, str(args.out)) for names in groups for entry in spice.corners()]
    total = 0.0
    for names, corner, cpu, runs, share in spice.run_all(task, jobs):
        between = "" if share is None else f", worst error between grid points {share:.1%}"
        print(f"characterised {' '.join(names)} at {corner}: {runs} runs, "
              f"{cpu:.1f} CPU s{between}")
        total += cpu
    print(f"characterisation: {len(jobs)} sessions, {total / 60:.2f} CPU min")


if __name__ == "__main__":
    main()
