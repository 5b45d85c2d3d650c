# -----------------------------------------------------------------------------
# rolv/characterise.py : delay, slew, energy and leakage tables
# -----------------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import time

import numpy as np

from rolv import arcs, latch, library, spice
from rolv.bench import (EXTRACTED, LOAD_MIN, RAMP_PIECES, SUPPLIES, Bench, read_extracted,
                        read_leakage, supply_lines)
from rolv.library import RECORDS
from rolv.sizing import ROOT

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

GRID = 9                      # points on each table axis
SLEW_SPACING = 0.65           # power on each slew's log position, below 1 for closer slow slews
LOAD_MAX = 32e-15             # F, for drive 1
INTERPOLATION = (0.05, 2e-12) # interpolation error allowed: share, or seconds
REFINE = {"delay": 0.02, "slew": 0.03}   # a checked square past this splits its arc's grid
REFINEMENTS = 2               # rounds of splitting an arc's grid
BENT_SQUARES = 3              # squares checked in each delay and slew table
HALVING = 0.001               # share that halving the timing step may move a delay or slew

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


def spaced(low, high, count=GRID, power=SLEW_SPACING):
    """Points from low to high, point k at log position (k / (count - 1)) ** power."""
    if not (0 < low < high) or count < 2 or not power > 0:
        raise CharacterisationError(
            f"no {count} points from {low:g} to {high:g} at power {power:g}")
    return [float(low * (high / low) ** ((k / (count - 1)) ** power)) for k in range(count)]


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


def axis(values, what):
    values = [float(value) for value in values]
    if len(values) < 3 or not all(math.isfinite(value) for value in values) \
            or any(b <= a for a, b in zip(values, values[1:])):
        raise CharacterisationError(f"{what} is not three or more rising points: {values}")
    return values


def bends(index_1, index_2, table):
    """How far each grid point lies off the straight line through its two neighbours, as a
    share of its value, along index_1 and along index_2; NaN at the ends of an axis."""
    index_1, index_2 = axis(index_1, "index_1"), axis(index_2, "index_2")
    if not isinstance(table, (list, tuple)) or len(table) != len(index_1) \
            or any(not isinstance(row, (list, tuple)) or len(row) != len(index_2)
                   for row in table):
        raise CharacterisationError(f"table is not {len(index_1)} x {len(index_2)}")
    values = np.array(table, dtype=float)
    if not np.all(np.isfinite(values)):
        raise CharacterisationError("table holds a value that is not finite")

    found = []
    for along, points in ((values, index_1), (values.T, index_2)):
        bend = np.full(along.shape, np.nan)
        for k in range(1, len(points) - 1):
            share = (points[k] - points[k - 1]) / (points[k + 1] - points[k - 1])
            line = along[k - 1] + share * (along[k + 1] - along[k - 1])
            bend[k] = np.abs(along[k] - line) / np.maximum(np.abs(along[k]), 1e-30)
        found.append(bend)
    return found[0], found[1].T


def bent_squares(index_1, index_2, table, count):
    """The count grid squares (i, j) that bend most, most bent first.

    A square's bend is the mean bend of its corners along index_1 plus that along
    index_2, so the square between two bent points ranks above its neighbours.
    """
    along_1, along_2 = bends(index_1, index_2, table)
    squares = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            bend = (np.nanmean(along_1[i:i + 2, j:j + 2])
                    + np.nanmean(along_2[i:i + 2, j:j + 2]))
            squares.append((float(bend), i, j))
    if not 1 <= count <= len(squares):
        raise CharacterisationError(f"cannot pick {count} of {len(squares)} squares")
    squares.sort(key=lambda square: (-square[0], square[1], square[2]))
    return [(i, j) for _, i, j in squares[:count]]


def split_axis(index_1, index_2, tables, square):
    """0 where the tables bend more along index_1 over a square, else 1."""
    along = [0.0, 0.0]
    i, j = square
    for table in tables:
        bend_1, bend_2 = bends(index_1, index_2, table)
        along[0] += float(np.nan_to_num(np.nanmean(bend_1[i:i + 2, j:j + 2])))
        along[1] += float(np.nan_to_num(np.nanmean(bend_2[i:i + 2, j:j + 2])))
    return 0 if along[0] >= along[1] else 1


def interval_bends(index_1, index_2, tables, which):
    """Bend of each interval of one axis: the mean bend of its two ends along that axis,
    over the other axis and every table."""
    points = index_1 if which == 0 else index_2
    score = np.zeros(len(points) - 1)
    for table in tables:
        bend = bends(index_1, index_2, table)[which]
        rows = bend if which == 0 else bend.T
        ends = np.array([row[np.isfinite(row)].mean() if np.isfinite(row).any() else 0.0
                         for row in rows])
        score += (ends[:-1] + ends[1:]) / 2
    return score


def paired(points, chosen, score):
    """The chosen intervals of an axis, with the most bent ones on the other side of its
    middle point added until each side has as many, so the middle stays the middle."""
    if len(points) % 2 == 0 or len(score) != len(points) - 1:
        raise CharacterisationError(f"{len(points)} points have no middle to split about")
    chosen = set(chosen)
    if not chosen <= set(range(len(points) - 1)):
        raise CharacterisationError(f"intervals {sorted(chosen)} lie outside {len(points)} points")
    middle = len(points) // 2
    while True:
        below = [k for k in chosen if k < middle]
        above = [k for k in chosen if k >= middle]
        if len(below) == len(above):
            return sorted(chosen)
        side = range(middle) if len(below) < len(above) else range(middle, len(points) - 1)
        chosen.add(max((k for k in side if k not in chosen), key=lambda k: (score[k], -k)))


def split(points, intervals):
    """The axis with the geometric centre of each interval added."""
    centres = [math.sqrt(points[k] * points[k + 1]) for k in intervals]
    return sorted(points + centres)


def centre(index_1, index_2, square):
    i, j = square
    return math.sqrt(index_1[i] * index_1[i + 1]), math.sqrt(index_2[j] * index_2[j + 1])


def interpolation_error(simulated, interpolated):
    return abs(interpolated - simulated)


def needs_split(simulated, interpolated, quantity):
    """A miss past REFINE for its quantity and past the absolute floor splits the grid."""
    error = interpolation_error(simulated, interpolated)
    return error > REFINE[quantity] * abs(simulated) and error > INTERPOLATION[1]


def within(simulated, interpolated, limits=INTERPOLATION):
    share, absolute = limits
    error = interpolation_error(simulated, interpolated)
    return error <= absolute or error <= share * abs(simulated)


def worst(checks):
    """The check with the largest error relative to its simulated value."""
    if not checks:
        raise CharacterisationError("no interpolation check to judge")
    return max(checks, key=share)


def share(check):
    return check["error"] / max(abs(check["simulated"]), 1e-30)


def moved(before, after):
    """How far after lies from before, as a share of after."""
    return abs(after - before) / max(abs(after), 1e-30)


def halving_points(points):
    """The grid point whose ramp spans the fewest timing steps, and the one whose timing
    run has the most, so the ramp and the wait before the output moves are each at their
    coarsest."""
    if len(points) < 2:
        raise CharacterisationError("halving needs two grid points to pick from")
    sharpest = min(points, key=lambda point: point["slew"] / point["result"]["step"])
    longest = max((point for point in points if point is not sharpest),
                  key=lambda point: point["result"]["stop"] / point["result"]["step"])
    return [sharpest, longest]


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
            for point in result["halving"]:
                if max(point["delay_move"], point["slew_move"]) > HALVING:
                    raise CharacterisationError(
                        f"{cell.name} at {entry['name']}: halving the timing step moves "
                        f"delay {point['delay_move']:.3%} and slew {point['slew_move']:.3%}, "
                        f"more than {HALVING:.1%}, at {point}")
        result["runs"] = bench.runs
    finally:
        bench.close()
    result["cpu_s"] = spice.cpu_seconds() - started
    result["wall_s"] = time.time() - wall
    return result


def tables(bench, cell_arcs, leakages):
    loads = geometric(LOAD_MIN, LOAD_MAX * library.drive(bench.cell.name))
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
    slews = spaced(*slew_range(slews_out))

    found, checks, charges, points = [], [], {}, []
    for arc in cell_arcs:
        entry, arc_checks, grid = arc_tables(bench, arc, slews, loads, leakages, currents)
        found.append(entry)
        checks += arc_checks
        for input_rises, rows in grid.items():
            middle = rows[len(entry["slews"]) // 2][len(entry["loads"]) // 2]
            charges.setdefault((arc.related, "rise" if input_rises else "fall"), []).append(
                abs(middle["charge"]) / bench.vdd)
            points += [{"arc": arc, "input_rises": input_rises, "slew": slew, "load": load,
                        "result": rows[i][j]}
                       for i, slew in enumerate(entry["slews"])
                       for j, load in enumerate(entry["loads"])]

    # the timing step halved at two grid points
    halving = []
    for point in halving_points(points):
        arc, result = point["arc"], point["result"]
        half = bench.timing(arc, point["input_rises"], point["slew"], point["load"],
                            result["step"] / 2, result["stop"], pieces=2 * RAMP_PIECES)
        edge = "rise" if arc.output_rises(point["input_rises"]) else "fall"
        halving.append({
            "arc": label(arc), "edge": edge, "slew": point["slew"], "load": point["load"],
            "step": result["step"],
            "delay_move": moved(result["delay"], half["delay"]),
            "slew_move": moved(result["slew"], half["slew"])})

    capacitance = {}
    for (pin, edge), values in charges.items():
        capacitance.setdefault(pin, {})[f"{edge}_capacitance"] = largest(values)
    return {"arcs": found, "capacitance": capacitance, "checks": checks, "halving": halving}


def arc_tables(bench, arc, slews, loads, leakages, currents):
    """One arc's tables on its own grid, split where a checked square misses by more than
    REFINE, at most REFINEMENTS times. Both edges of the arc share the grid."""
    axes = [list(slews), list(loads)]
    simulated = {}

    def point(input_rises, slew, load):
        key = (input_rises, slew, load)
        if key not in simulated:
            simulated[key] = bench.edge(arc, input_rises, slew, load, leakages, currents)
        return simulated[key]

    for refinement in range(REFINEMENTS + 1):
        entry = {"pin": arc.pin, "related": arc.related, "sense": arc.sense,
                 "when": arc.when, "slews": list(axes[0]), "loads": list(axes[1])}
        grid, checks = {}, []
        for input_rises in (True, False):
            edge = "rise" if arc.output_rises(input_rises) else "fall"
            rows = [[point(input_rises, slew, load) for load in axes[1]] for slew in axes[0]]
            grid[input_rises] = rows
            entry[f"cell_{edge}"] = [[result["delay"] for result in row] for row in rows]
            entry[f"{edge}_transition"] = [[result["slew"] for result in row] for row in rows]
            entry[f"{edge}_power"] = [[result["energy"] for result in row] for row in rows]

            # the squares where the delay and slew tables bend most
            squares = []
            for table in (f"cell_{edge}", f"{edge}_transition"):
                squares += [square for square in bent_squares(axes[0], axes[1], entry[table],
                                                              BENT_SQUARES)
                            if square not in squares]
            for square in squares:
                slew, load = centre(axes[0], axes[1], square)
                result = point(input_rises, slew, load)
                for table, quantity in ((f"cell_{edge}", "delay"),
                                        (f"{edge}_transition", "slew")):
                    interpolated = interpolate(axes[0], axes[1], entry[table], slew, load)
                    checks.append({
                        "arc": label(arc), "edge": edge, "table": table, "square": list(square),
                        "slew": slew, "load": load,
                        "simulated": result[quantity], "interpolated": interpolated,
                        "error": interpolation_error(result[quantity], interpolated),
                        "within": within(result[quantity], interpolated),
                        "refine": needs_split(result[quantity], interpolated, quantity)})

        over = [check for check in checks if check["refine"]]
        if not over:
            return entry, checks, grid
        if refinement == REFINEMENTS:
            check = worst(over)
            raise CharacterisationError(
                f"{bench.cell.name} {label(arc)} at {bench.corner['name']}: a square still "
                f"misses its table by {share(check):.2%} after {REFINEMENTS} splits: {check}")

        # split each failing square across the axis it bends along, in pairs about the middle
        edge_tables = {edge: [entry[f"cell_{edge}"], entry[f"{edge}_transition"]]
                       for edge in ("rise", "fall")}
        chosen = ([], [])
        for check in over:
            tables = edge_tables[check["edge"]]
            which = split_axis(axes[0], axes[1], tables, check["square"])
            chosen[which].append(check["square"][which])
        every_table = edge_tables["rise"] + edge_tables["fall"]
        for which in (0, 1):
            if chosen[which]:
                score = interval_bends(axes[0], axes[1], every_table, which)
                axes[which] = split(axes[which], paired(axes[which], chosen[which], score))


def label(arc):
    return f"{arc.related}->{arc.pin}" + (f" when {arc.when}" if arc.when else "")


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


def summary(result):
    """The worst delay and slew squares and the halved steps of one cell at one corner."""
    checks = result["checks"]
    found = {"cell": result["cell"], "corner": result["corner"]["name"],
             "squares": len(checks) // 2}
    for quantity, kind in (("delay", "cell_"), ("slew", "_transition")):
        check = worst([check for check in checks if kind in check["table"]])
        found[quantity] = {key: check[key] for key in ("arc", "edge", "square", "slew", "load",
                                                         "simulated", "interpolated")}
        found[quantity]["share"] = share(check)
    halving = result["halving"]
    if not halving:
        raise CharacterisationError(f"{result['cell']} has no halved step")
    found["halving"] = {"delay_move": max(point["delay_move"] for point in halving),
                        "slew_move": max(point["slew_move"] for point in halving),
                        "points": halving}
    if "constraints" in result:
        found["constraints"] = latch.middle(result["constraints"])
        found["constraint_steps"] = {key: result["constraints"][key]
                                     for key in ("unsettled", "unsteady", "finest_share")}
    return found


def timed(cell):
    return cell.role == "latch" or bool(arcs.sensitised(cell))


def task(job):
    names, entry, out = job
    if len(names) == 1:
        cell = RECORDS[names[0]]
        measure = latch.characterise if cell.role == "latch" else characterise
        results = [measure(cell, entry, RUNS / names[0] / entry["name"])]
    else:
        results = static_group([RECORDS[name] for name in names], entry,
                               RUNS / "static" / entry["name"])
    for result in results:
        path = pathlib.Path(out) / f"{result['cell']}.{entry['name']}.json"
        path.write_text(json.dumps(result, indent=1))
    summaries = [summary(result) for result in results if "checks" in result]
    return names, entry["name"], sum(result["cpu_s"] for result in results), \
        sum(result["runs"] for result in results), summaries


def square_line(quantity, found):
    check = found[quantity]
    return (f"  worst {quantity} square: {check['arc']} {check['edge']}, "
            f"slew {check['slew']:.3g} s, load {check['load']:.3g} F, "
            f"{check['share']:.2%} of {check['simulated']:.4g}")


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
    checks = args.out / "checks.json"
    checks.unlink(missing_ok=True)

    # cells without arcs share one session per corner
    unknown = [name for name in args.cells if name not in RECORDS]
    if unknown:
        raise CharacterisationError(f"no record for {' '.join(unknown)}")
    single = [[name] for name in args.cells if timed(RECORDS[name])]
    static_cells = [name for name in args.cells if not timed(RECORDS[name])]
    groups = single + ([static_cells] if static_cells else [])
    jobs = [(names, entry, str(args.out)) for names in groups for entry in spice.corners()]
    total, found = 0.0, []
    for names, corner, cpu, runs, summaries in spice.run_all(task, jobs):
        print(f"characterised {' '.join(names)} at {corner}: {runs} runs, {cpu:.1f} CPU s")
        for one in summaries:
            print(f"  {one['squares']} squares checked")
            print(square_line("delay", one))
            print(square_line("slew", one))
            halving = one["halving"]
            print(f"  halving the timing step moves delay {halving['delay_move']:.3%}, "
                  f"slew {halving['slew_move']:.3%}")
            if "constraints" in one:
                print("  middle point: " + ", ".join(
                    f"{name} {value * 1e9:.4g} ns" for name, value in one["constraints"].items()))
                steps = one["constraint_steps"]
                print(f"  constraint runs rerun to settle: {steps['unsettled']}, searches "
                      f"whose halving changed an outcome: {steps['unsteady']}, finest steps "
                      f"{steps['finest_share']:g} of the first")
        found += summaries
        total += cpu
    checks.write_text(json.dumps({"run": run, "cells": found}, indent=1) + "\n")
    print(f"characterisation: {len(jobs)} sessions, {total / 60:.2f} CPU min")


if __name__ == "__main__":
    main()
