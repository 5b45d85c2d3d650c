# -----------------------------------------------------------------------------
# rolv/study/write.py : write and hold of the latches' storage nodes
# -----------------------------------------------------------------------------
"""Runs the latch write study and writes its figures and report."""

import argparse
import json
import pathlib
import sys

import numpy as np

from rolv import bench, report, spice
from rolv.bench import EXTENSIONS, Bench
from rolv.library import RECORDS, STORAGE_NODES
from rolv.report import corner_label, table
from rolv.sizing import ROOT
from rolv.study import latch
from rolv.study.figures import StudyError, checked, figure, load_json, lookup, si

RUN = ROOT / "build" / "study" / "write"
FIGURES = ROOT / "doc" / "latch-writes.json"
DOC = ROOT / "doc" / "latch-writes.md"
SOURCE = "rolv/study/write.py"
CURRENTS = ROOT / "doc" / "device-currents.json"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

LOAD = 10e-15          # F on Q, as in the hd study
RAMP = 0.1             # input ramp, in CV/I of Q, steep beside every write
SEGMENT = 12           # time from one event to the next, in CV/I of Q
STEPS = 500            # least time points in a segment
WRITTEN = 0.10         # a node is written within this share of VDD of its new rail
HOLD_TOGGLES = 3       # D edges while a stored value is held, one segment apart

# the storage nodes of each latch and their levels once D = 1 is written
NODES = STORAGE_NODES

# DLX_1 writing 0 through D at ss: D falls, Q1 rises through MPW and MPWE, two
# pfet_01v8 in series, and Q2 falls through MNS. Q2 reaches its band only once
# MPS is off, with Q1 near its rail, so Q1 is counted over its whole swing into
# the band and Q2 as C x (VDD/2) / I. Swings are shares of VDD.
HAND = {"corner": "ss_n40C_0v50", "cell": "DLX_1", "value": 0, "path": "data",
        "stages": (
            {"node": "Q1", "device": "pfet_01v8", "length": "0.15", "width_um": 0.42,
             "series": 2, "drains_um": 0.42 * 4, "gates_um": 0.42 * 4, "swing": 1 - WRITTEN},
            {"node": "Q2", "device": "nfet_01v8_lvt", "length": "0.18", "width_um": 0.42,
             "series": 1, "drains_um": 0.42 * 2, "gates_um": 0.42 * 2, "swing": 0.5},
        )}

# A hand figure off by a factor of 2 falls outside these bounds on simulated / hand.
HAND_BOUNDS = (0.67, 1.5)


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def storage_nodes(netlist, name):
    """The storage nodes of a latch, each checked to be a net of its netlist."""
    if name not in NODES:
        raise StudyError(f"{name} has no storage nodes listed")
    try:
        text = pathlib.Path(netlist).read_text()
    except FileNotFoundError:
        raise StudyError(f"no netlist {netlist}: run make extract") from None
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCc":
            nets.update(field.upper() for field in fields[1:5 if fields[0][0] in "Xx" else 3])
    missing = [node for node in NODES[name] if node.upper() not in nets]
    if missing:
        raise StudyError(f"{netlist} has no storage node {', '.join(missing)}")
    return NODES[name]


def level_of(node_levels, node, value):
    """The rail of a node, as 0 or 1, once value is written."""
    return node_levels[node] if value else 1 - node_levels[node]


def settle_time(time, values, target, vdd, what):
    """When values last come within WRITTEN of target x VDD, by linear interpolation."""
    error = np.abs(values / vdd - target)
    if error[-1] > WRITTEN:
        raise StudyError(f"{what} never settles: it ends {error[-1]:.1%} of VDD off its rail")
    outside = np.nonzero(error > WRITTEN)[0]
    if not len(outside):
        return float(time[0])
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    return float(time[index] + (e0 - WRITTEN) * (time[index + 1] - time[index]) / (e0 - e1))


def last_settled(times):
    """The node that settles last, as (node, time)."""
    if not times:
        raise StudyError("no storage node to pick the last from")
    node = max(times, key=lambda name: times[name])
    return node, times[node]


def strays(rows, node_levels, value, vdd):
    """The node that strays furthest from its held rail, as (node, share of VDD)."""
    found = {node: float(np.max(np.abs(rows[:, 1 + index] / vdd
                                       - level_of(node_levels, node, value))))
             for index, node in enumerate(node_levels)}
    node = max(found, key=lambda name: found[name])
    return node, found[node]


def write_plan(cell, segment, ramp):
    """The events of one run, with the writes and holds they give.

    The latch starts closed on whatever its operating point holds, so its first
    write, of 0, is through D and no figure relies on that point.
    """
    data = latch.data_of(cell)
    enable, opened = latch.enable_of(cell)
    closed = 1 - opened
    sequence = latch.Sequence({data: 0, enable: closed}, segment, ramp)
    writes, holds = {}, {}
    first = sequence.add(enable, opened)
    for stored in (0, 1):
        sequence.add(enable, closed)
        toggles = [sequence.add(data, (stored + 1 + count) % 2) for count in range(HOLD_TOGGLES)]
        holds[stored] = (toggles[0], toggles[-1] + 1)
        writes[(1 - stored, "enable")] = sequence.add(enable, opened)
    for value in (1, 0):
        writes[(value, "data")] = sequence.add(data, value)
    return sequence, first, writes, holds


def write_run(testbench, sequence, node_levels):
    commands = [f"alter @vi_{pin.lower()}[pwl] = [ {sequence.pwl(pin, testbench.vdd)} ]"
                for pin in testbench.cell.inputs]
    testbench.session.send(*commands)
    step = sequence.segment / STEPS
    testbench.session.analyse(f"tran {step / 2:.6e} {sequence.stop:.6e} 0 {step:.6e}")
    testbench.runs += 1
    return testbench.session.waves(*(f"v(xdut.{node.lower()})" for node in node_levels))


def written(waves, sequence, index, node_levels, value, vdd, what):
    """Each node's settle time after event index, and the last one from the event's 50%."""
    rows = latch.window(waves, sequence.time(index), sequence.time(index + 1))
    times = {node: settle_time(rows[:, 0], rows[:, 1 + column],
                               level_of(node_levels, node, value), vdd, f"{what} {node}")
             for column, node in enumerate(node_levels)}
    node, time = last_settled(times)
    return {"time": time - sequence.middle(index), "node": node,
            "nodes": {name: found - sequence.middle(index) for name, found in times.items()}}


def cell_writes(testbench, node_levels):
    """Every write and hold of one latch at one corner.

    A segment too short for a write is doubled, step and all, a fixed number of
    times before the write is called unsettled.
    """
    vdd = testbench.vdd
    arc = latch.data_arc(testbench.cell)
    currents = {"rise": testbench.drive_current(arc, True, 1),
                "fall": testbench.drive_current(arc, False, 0)}
    testbench.session.send(f"alter cl_{testbench.cell.outputs[0].lower()} = {LOAD:.6e}")
    tau = (LOAD + testbench.own_c) * vdd / min(currents.values())
    where = f"{testbench.cell.name} at {testbench.corner['name']}"
    segment = SEGMENT * tau
    for extension in range(EXTENSIONS + 1):
        sequence, first, writes, holds = write_plan(testbench.cell, segment, RAMP * tau)
        waves = write_run(testbench, sequence, node_levels)
        try:
            written(waves, sequence, first, node_levels, 0, vdd, f"{where}, first write")
            found = {f"{value} {path}": written(waves, sequence, index, node_levels, value, vdd,
                                                f"{where}, write of {value} through {path}")
                     for (value, path), index in writes.items()}
            break
        except StudyError:
            if extension == EXTENSIONS:
                raise
            segment *= 2
    held = {}
    for stored, (start, stop) in holds.items():
        rows = latch.window(waves, sequence.time(start), sequence.time(stop))
        node, share = strays(rows, node_levels, stored, vdd)
        held[str(stored)] = {"node": node, "stray": share,
                             "window_cv_i": (sequence.time(stop) - sequence.time(start)) / tau,
                             "holds": share <= WRITTEN}
    return {"cv_i": tau, "current": currents, "own_capacitance": testbench.own_c,
            "segment_cv_i": segment / tau, "extensions": extension, "writes": found,
            "holds": held}


def task(job):
    name, entry, netlists = job
    netlist = pathlib.Path(netlists) / f"{name}.spice"
    node_levels = storage_nodes(netlist, name)
    started = spice.cpu_seconds()
    testbench = Bench(RECORDS[name], entry, RUN / name / entry["name"], netlist)
    try:
        result = cell_writes(testbench, node_levels)
    finally:
        testbench.close()
    return {"cell": name, "corner": entry["name"], "result": result,
            "cpu_s": spice.cpu_seconds() - started}


def node_capacitance(netlist, node):
    """Extracted wiring on a net, the capacitors from it to any other net."""
    total, found = 0.0, False
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and node.upper() in (field.upper()
                                                               for field in fields[1:3]):
            total += spice.parse_number(fields[3])
            found = True
    if not found:
        raise StudyError(f"{netlist} has no wiring on {node}")
    return total


def run(jobs=None, committed=False, netlists=bench.EXTRACTED):
    name = spice.run_name("write-study", committed=committed)
    corners = spice.corners()
    start = spice.cpu_seconds()
    results = spice.run_all(task, [(cell, entry, str(netlists)) for cell in NODES
                                   for entry in corners], jobs)
    cells = {entry["name"]: {} for entry in corners}
    for item in results:
        cells[item["corner"]][item["cell"]] = dict(item["result"], cpu_s=item["cpu_s"])
    netlist = pathlib.Path(netlists) / f"{HAND['cell']}.spice"
    return {
        "generated": f"by `make write-study` from {SOURCE}; do not edit",
        "run": name,
        "load": LOAD,
        "written": WRITTEN,
        "corners": {entry["name"]: {**entry, "cells": cells[entry["name"]]} for entry in corners},
        "hand_wiring": {stage["node"]: node_capacitance(netlist, stage["node"])
                        for stage in HAND["stages"]},
        "cpu_s": spice.cpu_seconds() - start,
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def hand_check(figures, currents):
    """The hand figure of one write beside the simulated one."""
    corner = HAND["corner"]
    vdd = figure(figures, "corners", corner, "vdd")
    stages = []
    for stage in HAND["stages"]:
        on = figure(currents, "corners", corner, stage["device"], stage["length"], "on")
        current = on * stage["width_um"] / stage["series"]
        capacitance = (figure(figures, "hand_wiring", stage["node"])
                       + bench.DEVICE_C * (stage["drains_um"] + stage["gates_um"]))
        stages.append({"current": current, "capacitance": capacitance, "on_per_um": on,
                       "time": capacitance * stage["swing"] * vdd / current})
    hand = sum(stage["time"] for stage in stages)
    simulated = figure(figures, "corners", corner, "cells", HAND["cell"], "writes",
                       f"{HAND['value']} {HAND['path']}", "time")
    share = simulated / hand
    return {"stages": stages, "hand": hand, "simulated": simulated, "ratio": share,
            "agrees": HAND_BOUNDS[0] <= share <= HAND_BOUNDS[1]}


def failed_holds(figures):
    """Every stored value that strayed, as sentences; none when every one held."""
    found = []
    for corner, entry in lookup(figures, "corners").items():
        for name in NODES:
            for stored in ("0", "1"):
                held = lookup(entry, "cells", name, "holds", stored)
                if checked(held.get("stray"), "stray", positive=False) > WRITTEN:
                    found.append(f"{name} at {corner} lost a stored {stored} "
                                 f"({held['node']} strayed {held['stray']:.1%} of VDD)")
    return found


def document(figures, currents):
    run = figures.get("run")
    if not run:
        raise StudyError("the figures name no run")
    if not currents.get("run"):
        raise StudyError("the device currents name no run")
    corners = lookup(figures, "corners")
    hand = hand_check(figures, currents)
    out = []

    def say(*paragraphs):
        for paragraph in paragraphs:
            out.extend([paragraph, ""])

    out += ["<!-- ---------------------------------------------------------------------------",
            "     doc/latch-writes.md : write and hold of the latches' storage nodes",
            "---------------------------------------------------------------------------- -->",
            f"<!-- Generated by `make write-study` from {SOURCE}; do not edit. -->", "",
            "# Latch writes at 0.5 V", ""]
    say("DLX_DICE_1 and DLXN_DICE_1 store a value on four nodes (X1 = X3 = !D, X2 = X4 = D) "
        "and DLX_1 on two (Q1 = !D, Q2 = D). This study writes each latch through D on its "
        "extracted netlist at the three corners of the locked specification, and reports "
        "how long every storage node takes to reach its new rail and whether the stored "
        "value holds while D moves with the latch closed. Every figure comes from the run "
        f"{run}, which took {figure(figures, 'cpu_s') / 60:.1f} CPU minutes, except the "
        "device currents of the hand check (section 4), which come from the run "
        f"{currents['run']} of the device study. The figures are in `doc/latch-writes.json`.")

    say("## 1. Bench")
    say(f"Q carries {si(figures['load'], 'F')}. Every time is a count of the latch's own "
        "CV/I at that corner, (C_load + C_cell) x VDD / I with I the lesser of Q's rise and "
        "fall current at VDD/2 with the latch open. The latch starts closed at its operating "
        "point, whatever that holds (a DICE latch can sit at its metastable point), and is "
        "first written with 0 through D, with no figure taken. It then closes, holds the 0 "
        f"while D toggles {HOLD_TOGGLES} times and opens onto the 1, closes, holds the 1 "
        f"while D toggles {HOLD_TOGGLES} times and opens onto the 0, and with the latch open "
        f"D rises and falls. Each event is a ramp of {RAMP} CV/I, {SEGMENT} CV/I from the "
        f"next, with at least {STEPS} time points between them. A segment too short for a "
        f"write is doubled, at most {EXTENSIONS} times, and a write that still does not "
        "settle fails the run.")
    say(f"A node is written once it stays within {WRITTEN:.0%} of VDD of its new rail. A "
        "write time runs from the 50% point of the enable's opening edge, with D already "
        "changed, or of D's edge with the latch open, to the last storage node written. A "
        f"stored value holds when no storage node strays more than {WRITTEN:.0%} of VDD from "
        "its rail over the whole hold.")

    say("## 2. Write times")
    rows = []
    for name, entry in corners.items():
        for cell in NODES:
            found = lookup(entry, "cells", cell)
            writes = lookup(found, "writes")
            row = [corner_label(entry), cell, si(figure(found, "cv_i"), "s")]
            for key in ("0 enable", "1 enable", "0 data", "1 data"):
                write = lookup(writes, key)
                row.append(f"{si(figure(write, 'time'), 's')} ({lookup(write, 'node')})")
            rows.append(row)
    say("The write times of each latch, with the storage node written last, are as follows.",
        table(["Corner", "Cell", "CV/I", "0, enable", "1, enable", "0, D", "1, D"], rows,
              ["l", "l", "r", "r", "r", "r", "r"]))

    say("## 3. Holds")
    rows = []
    for name, entry in corners.items():
        for cell in NODES:
            found = lookup(entry, "cells", cell)
            row = [corner_label(entry), cell]
            for stored in ("0", "1"):
                held = lookup(found, "holds", stored)
                stray = checked(held.get("stray"), "stray", positive=False)
                row.append(f"{'yes' if stray <= WRITTEN else 'no'} ({stray:.2%}, "
                           f"{lookup(held, 'node')})")
            row.append(f"{figure(found, 'holds', '0', 'window_cv_i'):.0f}")
            rows.append(row)
    say("Whether each stored value held, with the furthest stray and its node, and the "
        "length of each hold in CV/I are as follows.",
        table(["Corner", "Cell", "Holds 0", "Holds 1", "Hold (CV/I)"], rows,
              ["l", "l", "l", "l", "r"]))
    lost = failed_holds(figures)
    say("Every stored value held." if not lost else "Not every stored value held: "
        + "; ".join(lost) + ".")

    say("## 4. Hand check")
    first, second = hand["stages"]
    say(f"The write of {HAND['value']} into {HAND['cell']} through D at "
        f"{corner_label(corners[HAND['corner']])} is checked against C x dV / I summed over "
        "its two stages. Q2 falls through a strong device but reaches its band only once MPS "
        "is off, with Q1 near its rail, so Q1 is counted over its whole swing into the band "
        f"(dV = {1 - WRITTEN:.1f} VDD) and Q2 over half its swing (dV = VDD/2). Q1 rises "
        "through MPW and MPWE, two `pfet_01v8` of W 0.42 um "
        f"at L 0.15 in series, taken as half of one device's {si(first['on_per_um'])} per um "
        "at |Vgs| = |Vds| = 0.5 V (device study, section 2). Q2 falls through MNS, one "
        f"`nfet_01v8_lvt` of W 0.42 um at L 0.18 with {si(second['on_per_um'])} per um. Each "
        "node holds its extracted wiring and about 1 fF per um of the drains and gates on "
        f"it, {si(first['capacitance'], 'F')} on Q1 and {si(second['capacitance'], 'F')} on "
        f"Q2. The hand figure is {si(first['time'], 's')} + {si(second['time'], 's')} = "
        f"{si(hand['hand'], 's')}.")
    verdict = "inside" if hand["agrees"] else "outside"
    say(f"The simulation gives {si(hand['simulated'], 's')}, {hand['ratio']:.2f} times the "
        f"hand figure, {verdict} the bounds of {HAND_BOUNDS[0]} to {HAND_BOUNDS[1]} that a "
        "factor of 2 would leave.")
    return "\n".join(out).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", type=pathlib.Path, default=DOC)
    parser.add_argument("--json", type=pathlib.Path, default=FIGURES)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--netlists", type=pathlib.Path, default=bench.EXTRACTED)
    parser.add_argument("--figures", type=pathlib.Path,
                        help="write the report from earlier figures instead of running")
    args = parser.parse_args(argv)

    committed = spice.committed_output(args.doc, args.json)
    currents = load_json(CURRENTS, "device currents (make device-study writes them)")
    if committed:
        spice.from_commit(currents.get("run"), "the device currents", StudyError)
    if args.figures:
        figures = load_json(args.figures, "figures")
        if committed:
            spice.from_commit(figures.get("run"), f"the figures of {args.figures}", StudyError)
    else:
        figures = run(args.jobs, committed=committed, netlists=args.netlists)
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(figures, indent=1) + "\n")
    text = document(figures, currents)
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    print(f"latch writes: {figures['cpu_s']:.1f} CPU s, {args.doc}")
    hand = hand_check(figures, currents)
    problems = failed_holds(figures)
    if not hand["agrees"]:
        problems.append(f"hand check: simulated / hand = {hand['ratio']:.2f}, outside "
                        f"{HAND_BOUNDS[0]} to {HAND_BOUNDS[1]}")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
