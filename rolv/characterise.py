# -----------------------------------------------------------------------------
# rolv/characterise.py : delay, slew, energy and leakage tables
# -----------------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import time

import numpy as np

from rolv import arcs, spice
from rolv.bench import (EXTRACTED, LOAD_MIN, SUPPLIES, Bench, read_extracted, read_leakage,
                        supply_lines)
from rolv.library import CELLS
from rolv.sizing import ROOT

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

GRID = 7                      # points on each table axis
LOAD_MAX = 32e-15             # F, for drive 1
INTERPOLATION = (0.05, 2e-12) # interpolation error allowed: share, or seconds
CHECK_POINTS = (0, GRID // 2 - 1, GRID - 2)

RUNS = ROOT / "build" / "char"


class CharacterisationError(RuntimeError):
    pass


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
        ports[cell.name], _ = read_extracted(netlist, cell.name)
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
        leakages = {arcs.state_key(state): bench.leakage(state)
                    for state in arcs.states(cell.inputs)}
        result["leakage"] = [{"when": arcs.when(dict(state)), "power": value}
                             for state, value in leakages.items()]
        cell_arcs = arcs.sensitised(cell)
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

            for k in CHECK_POINTS:
                slew = math.sqrt(slews[k] * slews[k + 1])
                load = math.sqrt(loads[k] * loads[k + 1])
                point = bench.edge(arc, input_rises, slew, load, leakages, currents)
                for table, quantity in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                    interpolated = interpolate(slews, loads, entry[table], slew, load)
                    checks.append({
                        "arc": f"{arc.related}->{arc.pin}" + (f" when {arc.when}" if arc.when else ""),
                        "table": table, "slew": slew, "load": load,
                        "simulated": point[quantity], "interpolated": interpolated,
                        "error": interpolation_error(point[quantity], interpolated),
                        "within": within(point[quantity], interpolated)})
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
    return spice.from_commit(runs[0].strip(), f"the Liberty files of {path}",
                             CharacterisationError)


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
    parser.add_argument("--committed", action="store_true",
                        help="the tables will be committed, so the tree must be clean")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    run = spice.run_name("lib", committed=args.committed)
    (args.out / "run.txt").write_text(RUN_NOTE.format(run=run))
    # cells without arcs share one session per corner
    timed = [[name] for name in args.cells if arcs.sensitised(CELLS[name])]
    static_cells = [name for name in args.cells if not arcs.sensitised(CELLS[name])]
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
