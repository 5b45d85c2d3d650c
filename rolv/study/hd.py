# -----------------------------------------------------------------------------
# rolv/study/hd.py : ROLV cells beside the kit's hd cells at 0.5 V
# -----------------------------------------------------------------------------
"""Runs the hd side-by-side study and writes its report."""

import argparse
import json
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from rolv import arcs, bench, lef, library, report, spice, tech
from rolv.bench import (DELAY_LEVEL, EXTENSIONS, LEAKAGE_FLOOR, RAIL, SETTLE, SLEW_HIGH,
                        SLEW_LOW, SLEW_PASSES, STEPS, Bench)
from rolv.library import RECORDS, Cell
from rolv.sizing import ROOT
from rolv.report import corner_label, table
from rolv.study import latch
from rolv.study.figures import StudyError, checked, figure, load_json, lookup, ratio, si

RUN = ROOT / "build" / "study" / "hd"
FIGURES = RUN / "figures.json"
SOURCE = "rolv/study/hd.py"
CURRENTS = ROOT / "doc" / "device-currents.json"
EXTRACTED = bench.EXTRACTED
KIT_LEF = ("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

LOAD = 10e-15          # F on every output, the load of design review R11
SETTLED = 0.10         # the report's settle verdict, as a share of VDD
CLAMP = 2e3            # S, holds a tie output at its wrong rail until released

# At ss, -40 C the hd latches leak about 1e-16 W, and a latch's operating point
# started from two sets of levels can differ several times there, since the
# nodes inside its stacks carry less than the current tolerance. Each open state
# is therefore read twice, and a cell whose readings differ by more than this
# share has no leakage figure at that corner.
LEAKAGE_AGREEMENT = 0.10

# Newton from the start, without gmin or source stepping: stepping left hd maj3_1's
# X at 0.18 V in three input states at ss, -40 C, where a transient took it to the
# rail. An operating point that does not converge, or leaves an output off its rail,
# then fails the run.
OPERATING_POINT = "gminsteps=0 srcsteps=0"

# A hand estimate that is off by a factor of 2, or taken on the wrong edge,
# falls outside these bounds on simulated / hand.
HAND_BOUNDS = (0.67, 1.5)

KIT = {cell.name: cell for cell in (
    Cell("sky130_fd_sc_hd__inv_1", "logic", ("A",), ("Y",), {"Y": "!A"}),
    Cell("sky130_fd_sc_hd__buf_2", "logic", ("A",), ("X",), {"X": "A"}),
    Cell("sky130_fd_sc_hd__conb_1", "tie", (), ("HI", "LO"), {"HI": "1", "LO": "0"}),
    Cell("sky130_fd_sc_hd__maj3_1", "logic", ("A", "B", "C"), ("X",),
         {"X": "(A&B) | (A&C) | (B&C)"}),
    Cell("sky130_fd_sc_hd__a21oi_1", "logic", ("A1", "A2", "B1"), ("Y",),
         {"Y": "!((A1&A2) | B1)"}),
    Cell("sky130_fd_sc_hd__o21ai_1", "logic", ("A1", "A2", "B1"), ("Y",),
         {"Y": "!((A1|A2) & B1)"}),
    Cell("sky130_fd_sc_hd__dlxtp_1", "latch", ("D", "GATE"), ("Q",), {"Q": "IQ"},
         storage=("latch", "GATE", "D")),
    Cell("sky130_fd_sc_hd__dlxtn_1", "latch", ("D", "GATE_N"), ("Q",), {"Q": "IQ"},
         storage=("latch", "!GATE_N", "D")),
)}

# a latch's four edges that move Q, by the input that moves it
LATCH_PATHS = ("data", "enable")


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    pin: str

    @property
    def tie(self):
        return cell(self.ours).role == "tie"

    @property
    def latch(self):
        return cell(self.ours).role == "latch"

    @property
    def several_arcs(self):
        return not self.latch and len(arcs.sensitised(cell(self.ours))) > 1


PAIRS = tuple(Pair(*pair) for pair in library.hd_pairs())

# hd inv_1 rising at ss: its pull-up's on current into the load and its own drains
HAND = {"corner": "ss_n40C_0v50", "cell": "sky130_fd_sc_hd__inv_1", "pin": "Y", "edge": "rise",
        "device": "pfet_01v8_hvt", "length": "0.15", "width_um": 1.0, "drain_um": 1.65}


def cell(name):
    return RECORDS[name] if name in RECORDS else KIT[name]


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def edge_name(output_rises):
    return "rise" if output_rises else "fall"


def arc_name(arc):
    """An arc by its input and, for a when arc, the side state (A when B&!C)."""
    return f"{arc.related} when {arc.when}" if arc.when else arc.related


def arc_edges(testbench, arc, slew, leakages, currents):
    edges = {}
    for input_rises in (True, False):
        result = testbench.edge(arc, input_rises, slew, LOAD, leakages, currents, rail=None)
        if result["start_error"] > bench.RAIL:
            raise StudyError(
                f"{testbench.cell.name} {arc_name(arc)} {edge_name(arc.output_rises(input_rises))} "
                f"starts {result['start_error']:.1%} of VDD off its rail")
        edges[edge_name(arc.output_rises(input_rises))] = {
            key: float(value) for key, value in result.items()}
    return edges


def logic_edges(testbench, slew):
    """Leakage, drive and both edges of every arc of a logic cell at one slew, into LOAD.

    A one-input cell keeps its edges under "edges"; a gate keys them by arc name.
    """
    found = arcs.sensitised(testbench.cell)
    if not found:
        raise StudyError(f"{testbench.cell.name} has no sensitised arc")
    leakages = {arcs.state_key(state): testbench.leakage(state)
                for state in arcs.states(testbench.cell.inputs)}
    currents = {(arc, rises): testbench.drive_current(arc, arc.output_rises(rises), int(rises))
                for arc in found for rises in (True, False)}
    result = {"leakage": {arcs.when(dict(state)): power for state, power in leakages.items()},
              "own_capacitance": testbench.own_c}
    if len(found) == 1:
        (arc,) = found
        result["current"] = {edge_name(arc.output_rises(rises)): currents[(arc, rises)]
                             for rises in (True, False)}
        result["edges"] = arc_edges(testbench, arc, slew, leakages, currents)
        return result
    result["current"] = {arc_name(arc): {edge_name(arc.output_rises(rises)):
                                         currents[(arc, rises)] for rises in (True, False)}
                         for arc in found}
    result["arcs"] = {arc_name(arc): arc_edges(testbench, arc, slew, leakages, currents)
                      for arc in found}
    return result


def next_slew(edges):
    """The input slew of the next pass: the mean of the cell's own rise and fall slews."""
    return (figure(edges, "rise", "slew") + figure(edges, "fall", "slew")) / 2


def slew_task(name, entry, folder):
    """INV_1 hands its own slew back to its input, then is measured at the last one."""
    testbench = Bench(cell(name), entry, folder, EXTRACTED / f"{name}.spice",
                      options=OPERATING_POINT)
    try:
        arc = arcs.sensitised(testbench.cell)[0]
        drive = min(testbench.drive_current(arc, arc.output_rises(rises), int(rises))
                    for rises in (True, False))
        slews = [(LOAD + testbench.own_c) * testbench.vdd / drive]
        for _ in range(SLEW_PASSES):
            slews.append(next_slew(logic_edges(testbench, slews[-1])["edges"]))
        result = logic_edges(testbench, slews[-1])
    finally:
        testbench.close()
    return {"slews": slews, "result": result}


def logic_task(name, entry, folder, slew):
    testbench = Bench(cell(name), entry, folder, EXTRACTED / f"{name}.spice",
                      options=OPERATING_POINT)
    try:
        return logic_edges(testbench, slew)
    finally:
        testbench.close()


def tie_deck(tie, ports, entry, netlist, pins):
    vdd = float(entry["vdd"])
    lines = [f"* {tie.name} recovery at {entry['name']}", spice.header(entry),
             f".include {netlist}",
             f"xdut {' '.join(port.lower() for port in ports)} {tie.name}"]
    lines += bench.supply_lines(ports, vdd, "", "vs_")
    for pin in tie.outputs:
        lines.append(f"cl_{pin.lower()} {pin.lower()} 0 {LOAD:g}")
    for pin in pins:
        node = pin.lower()
        wrong = 0.0 if tie.function[pin] == "1" else vdd
        lines += [f"vg_{node} g_{node} 0 pwl(0 0 1 0)",
                  f"vm_{node} {node} c_{node} 0",
                  f"bc_{node} c_{node} 0 i = (v(c_{node}) - {wrong:g}) * v(g_{node}) * {CLAMP:g}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def recovery(waves, vdd, rises, release, load, leakage):
    """Delay, slew and energy of a tie output coming back to its rail after release.

    waves columns: time, output, supply currents (VPWR, VPB).
    """
    time = waves[:, 0]
    idle = np.zeros_like(time)
    # the release stands where a logic cell's input ramp would
    edge = np.column_stack([time, idle, waves[:, 1], waves[:, 2], waves[:, 3], idle])
    result = bench.measure_edge(edge, vdd, release, 0.0, rises, load, leakage, leakage,
                                       rail=None)
    del result["charge"]
    return result


def tie_task(name, entry, folder, pins):
    """Leakage of a tie cell, then each pin held at its wrong rail and released."""
    tie = cell(name)
    netlist = EXTRACTED / f"{name}.spice"
    ports, own_c = bench.read_extracted(netlist, name)
    vdd = float(entry["vdd"])
    results = {}
    with spice.Session(folder) as session:
        session.load(tie_deck(tie, ports, entry, netlist, pins))
        session.analyse("op")
        leakage = bench.read_leakage(session, tie, {}, vdd, "vs_")
        for pin in pins:
            node = pin.lower()
            rises = tie.function[pin] == "1"
            session.send(f"alter @vg_{node}[pwl] = [ 0 1 1 1 ]")
            session.analyse("op")
            (held,) = session.values(f"i(vm_{node})")
            current = abs(held)
            if current <= 0:
                raise StudyError(f"{name} {pin} gives no current against its clamp")
            tau = (LOAD + own_c) * vdd / current
            window = SETTLE * tau
            step = window / (2 * STEPS)
            session.send(f"alter @vg_{node}[pwl] = [ 0 1 {step:.6e} 0 ]")
            session.analyse(f"tran {step:.6e} {window + step:.6e} 0 {2 * step:.6e}")
            waves = session.waves(f"v({node})", "i(vs_vpwr)", "i(vs_vpb)")
            session.send(f"alter @vg_{node}[pwl] = [ 0 0 1 0 ]")
            result = recovery(waves, vdd, rises, step / 2, LOAD, leakage)
            if result["points"] < STEPS:
                raise StudyError(f"{name} {pin}: {result['points']} time points, "
                                 f"fewer than {STEPS}")
            results[pin] = {"leakage": {"": leakage}, "current": {edge_name(rises): current},
                            "own_capacitance": own_c, "edges": {edge_name(rises): result}}
    return results


def latch_state(cell_, data, enable, stored=None):
    """A latch's input state, with its stored value when it is closed (D&!GATE&IQ)."""
    state = arcs.when({pin: value for pin, value in ((latch.data_of(cell_), data),
                                                     (latch.enable_of(cell_)[0], enable))})
    return state if stored is None else f"{state}&{'' if stored else '!'}IQ"


def latch_plan(cell_, segment, ramp):
    """The events of one latch run, with the state after each segment and the edges.

    Q follows D up and down, the latch closes on 0 and holds it while D rises,
    opens on that 1, closes on it and holds it while D falls, then opens on the 0.
    """
    data = latch.data_of(cell_)
    enable, opened = latch.enable_of(cell_)
    closed = 1 - opened
    sequence = latch.Sequence({data: 0, enable: opened}, segment, ramp)
    states, edges, holds = {}, {}, {}

    edges[("data", "rise")] = sequence.add(data, 1)
    states[latch_state(cell_, 1, opened)] = edges[("data", "rise")]
    edges[("data", "fall")] = sequence.add(data, 0)
    states[latch_state(cell_, 0, opened)] = edges[("data", "fall")]

    for stored in (0, 1):
        index = sequence.add(enable, closed)
        states[latch_state(cell_, stored, closed, stored)] = index
        index = sequence.add(data, 1 - stored)
        states[latch_state(cell_, 1 - stored, closed, stored)] = index
        holds[stored] = (index - 1, index)
        edges[("enable", "fall" if stored else "rise")] = sequence.add(enable, opened)
    return sequence, states, edges, holds


def gate_nodes(netlist, name):
    """The nets inside a cell that drive a gate, in order of first use.

    A node inside a series stack floats while both its devices are off, and a
    nodeset there that missed its own level sent DLXN_DICE_1 at ss to its other
    state, so stack nodes are left to Newton.
    """
    ports, _ = bench.read_extracted(netlist, name)
    found = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 4:
            net = fields[2]
            if net not in ports and net not in found:
                found.append(net)
    return found


class LatchBench(Bench):
    """A latch's bench, each gate node with a nodeset whose level is a parameter.

    A closed latch has two operating points, so a held state's operating point
    starts from the levels the transient left and Newton settles on the one held
    there. The nodes between two off devices reach their own level only after
    many CV/I, which is why held leakage is read at an operating point and never
    at the end of a transient segment. `reset` rebuilds the circuit with new
    nodesets at a small part of the cost of loading the deck again.
    """

    def __init__(self, cell_, entry, folder, netlist, options=""):
        self.nodes = gate_nodes(netlist, cell_.name)
        super().__init__(cell_, entry, folder, netlist, options)

    def deck(self):
        lines = super().deck().splitlines()[:-1]
        if self.nodes:
            lines.append(".param " + " ".join(f"ns{index}=0" for index in range(len(self.nodes))))
        lines += [f".nodeset v(xdut.{node.lower()})={{ns{index}}}"
                  for index, node in enumerate(self.nodes)]
        return "\n".join(lines + [".end"]) + "\n"

    def held_leakage(self, state, levels, values, stored):
        """Supply power with the nodes started near values, Q checked at the stored rail."""
        missing = [node for node in self.nodes if node not in values]
        if missing:
            raise StudyError(f"{self.cell.name} {state}: no level for {', '.join(missing)}")
        self.session.send(*(f"alterparam ns{index}={values[node]:.6g}"
                            for index, node in enumerate(self.nodes)), "reset")
        power = open_leakage(self, levels)
        (level,) = self.session.values(f"v({self.cell.outputs[0].lower()})")
        if abs(level / self.vdd - stored) > RAIL:
            raise StudyError(f"{self.cell.name} {state}: Q sits at {level:.4f} V at its "
                             f"operating point")
        return power


def open_leakage(testbench, state):
    """Supply power of an open latch, whose operating point is single."""
    testbench.set_inputs(state)
    testbench.session.analyse("op")
    testbench.runs += 1
    return -testbench.vdd * sum(testbench.session.values(*testbench.supply_vectors()))


def latch_run(testbench, sequence, nodes):
    """The sequence's transient: D, enable, Q, supplies, input sources, then nodes."""
    cell_ = testbench.cell
    data = latch.data_of(cell_).lower()
    enable = latch.enable_of(cell_)[0].lower()
    (output,) = cell_.outputs
    commands = [f"alter @vi_{pin.lower()}[pwl] = [ {sequence.pwl(pin, testbench.vdd)} ]"
                for pin in cell_.inputs]
    testbench.session.send(*commands)
    step = sequence.segment / STEPS
    testbench.session.analyse(f"tran {step / 2:.6e} {sequence.stop:.6e} 0 {step:.6e}")
    testbench.runs += 1
    return testbench.session.waves(f"v({data})", f"v({enable})", f"v({output.lower()})",
                                   "i(vs_vpwr)", "i(vs_vpb)", f"i(vi_{data})", f"i(vi_{enable})",
                                   *(f"v(xdut.{node.lower()})" for node in nodes))


def held(waves, sequence, segments, stored, vdd):
    """How far Q strays from the stored value's rail over the given segments, in VDD."""
    rows = latch.window(waves, sequence.time(segments[0]), sequence.time(segments[-1] + 1))
    return float(np.max(np.abs(rows[:, 3] / vdd - stored)))


def latch_edges(testbench, slew, currents):
    """Both edges of Q through D and through the enable, six leakage states and the holds.

    Every segment is SETTLE times the output's own CV/I, doubled with its step
    while a Q edge ends off its rail or a held Q strays.
    """
    vdd = testbench.vdd
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    segment = ramp + SETTLE * (LOAD + testbench.own_c) * vdd / min(currents.values())
    testbench.session.send(f"alter cl_{testbench.cell.outputs[0].lower()} = {LOAD:.6e}")
    for extension in range(EXTENSIONS + 1):
        sequence, states, edges, holds = latch_plan(testbench.cell, segment, ramp)
        waves = latch_run(testbench, sequence, testbench.nodes)
        ends = [bench.rail_errors(latch.window(waves, sequence.time(index),
                                               sequence.time(index + 1))[:, 3],
                                  vdd, edge == "rise")[1]
                for (_, edge), index in edges.items()]
        strays = {stored: held(waves, sequence, segments, stored, vdd)
                  for stored, segments in holds.items()}
        if max(ends) <= RAIL and max(strays.values()) <= SETTLED:
            break
        if extension < EXTENSIONS:
            segment *= 2
    for stored, stray in strays.items():
        if stray > SETTLED:
            raise StudyError(f"{testbench.cell.name} at {testbench.corner['name']} loses a "
                             f"stored {stored}: Q strays {stray:.1%} of VDD while D moves")

    leakages, repeats = latch_leakage(testbench, waves, sequence, states, edges)
    result = {"leakage": leakages, "leakage_repeat": repeats, "current": dict(currents),
              "own_capacitance": testbench.own_c, "segment": segment, "extensions": extension,
              "hold": {str(stored): stray for stored, stray in strays.items()}}
    for path in LATCH_PATHS:
        result[path] = {}
    # time, input, Q, supplies and the input's own source, as measure_edge reads them
    columns = {"data": [0, 1, 3, 4, 5, 6], "enable": [0, 2, 3, 4, 5, 7]}
    for (path, edge), index in edges.items():
        rises = edge == "rise"
        before = leakages[state_after(sequence, states, index - 1, testbench.cell)]
        after = leakages[state_after(sequence, states, index, testbench.cell)]
        rows = latch.window(waves, sequence.time(index), sequence.time(index + 1))[:, columns[path]]
        measured = bench.measure_edge(rows, vdd, sequence.time(index), ramp, rises, LOAD,
                                      before, after, rail=None)
        if measured["start_error"] > RAIL:
            raise StudyError(f"{testbench.cell.name} {path} {edge} starts "
                             f"{measured['start_error']:.1%} of VDD off its rail")
        if measured["points"] < STEPS:
            raise StudyError(f"{testbench.cell.name} {path} {edge}: {measured['points']} "
                             f"time points, fewer than {STEPS}")
        del measured["charge"]
        result[path][edge] = {key: float(value) for key, value in measured.items()}
    return result


def latch_leakage(testbench, waves, sequence, states, edges):
    """Each state at its operating point, started from the levels the run left there.

    An open state is read again after its enable edge, from other levels, as the
    repeat by which mean_latch_leakage judges whether the operating points agree.
    """
    cell_ = testbench.cell
    data = latch.data_of(cell_)
    pins = (data, latch.enable_of(cell_)[0])

    def reading(state, index):
        levels = {pin: sequence.level(pin, index) for pin in pins}
        end = latch.window(waves, sequence.time(index + 1) - sequence.segment / 10,
                           sequence.time(index + 1))[-1]
        stored = (0 if state.endswith("!IQ") else 1) if state.endswith("IQ") else levels[data]
        return testbench.held_leakage(state, levels, dict(zip(testbench.nodes, end[8:])),
                                      stored)

    found = {state: reading(state, index) for state, index in states.items()}
    repeats = {}
    for (path, _), index in edges.items():
        if path == "enable":
            state = state_after(sequence, states, index, cell_)
            repeats[state] = reading(state, index)
    return found, repeats


def state_after(sequence, states, index, cell_):
    """The state of the latch once event index has settled (index -1: the start)."""
    data = latch.data_of(cell_)
    enable, opened = latch.enable_of(cell_)
    stored = None
    for step, (pin, level) in enumerate(sequence.events[:index + 1]):
        if pin == enable:
            stored = None if level == opened else sequence.level(data, step)
    found = latch_state(cell_, sequence.level(data, index), sequence.level(enable, index),
                        stored)
    if found not in states:
        raise StudyError(f"{cell_.name}: no leakage sample of {found}")
    return found


def latch_task(name, entry, folder, slew):
    testbench = LatchBench(cell(name), entry, folder, EXTRACTED / f"{name}.spice",
                      options=OPERATING_POINT)
    try:
        arc = latch.data_arc(testbench.cell)
        currents = {edge_name(rises): testbench.drive_current(arc, rises, int(rises))
                    for rises in (True, False)}
        return latch_edges(testbench, slew, currents)
    finally:
        testbench.close()


def task(job):
    kind, name, entry, slew, pins = job
    folder = RUN / name / entry["name"]
    started = spice.cpu_seconds()
    if kind == "slew":
        result = slew_task(name, entry, folder)
    elif kind == "logic":
        result = logic_task(name, entry, folder, slew)
    elif kind == "latch":
        result = latch_task(name, entry, folder, slew)
    else:
        result = tie_task(name, entry, folder, pins)
    return {"kind": kind, "cell": name, "corner": entry["name"], "result": result,
            "cpu_s": spice.cpu_seconds() - started}


# -----------------------------------------------------------------------------
# Areas
# -----------------------------------------------------------------------------

def kit_area(name, text):
    """Area of one macro from the kit's LEF text."""
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise StudyError(f"the kit's LEF has no macro {name}")
    width, height = lef.size(macro.group(1), f"macro {name}")
    return round(width * height, 6)


def areas():
    text = tech.kit_path(*KIT_LEF).read_text()
    found = {name: kit_area(name, text) for name in KIT}
    found.update({pair.ours: lef.area(pair.ours) for pair in PAIRS})
    return found


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(jobs=None, committed=False):
    name = spice.run_name("hd-comparison", committed=committed)
    corners = spice.corners()

    # areas first, so a cell without a committed LEF stops the run before it simulates
    found_areas = areas()

    start = spice.cpu_seconds()
    first = spice.run_all(task, [("slew", "INV_1", entry, None, None) for entry in corners],
                          jobs)
    slews = {item["corner"]: item["result"]["slews"] for item in first}
    # the latches and the cells of most arcs first, so none is left to run alone at the end
    latches = sorted({name_ for pair in PAIRS if pair.latch for name_ in (pair.ours, pair.kit)})
    logic = sorted({name_ for pair in PAIRS if not pair.tie and not pair.latch
                    for name_ in (pair.ours, pair.kit)} - {"INV_1"},
                   key=lambda name_: (-len(arcs.sensitised(cell(name_))), name_))
    rest = [("latch", name_, entry, slews[entry["name"]][-1], None)
            for name_ in latches for entry in corners]
    rest += [("logic", name_, entry, slews[entry["name"]][-1], None)
             for name_ in logic for entry in corners]
    for entry in corners:
        rest += [("tie", "TIEHI", entry, None, ("HI",)), ("tie", "TIELO", entry, None, ("LO",)),
                 ("tie", "sky130_fd_sc_hd__conb_1", entry, None, ("HI", "LO"))]
    second = spice.run_all(task, rest, jobs)
    end = spice.cpu_seconds()

    cells = {entry["name"]: {} for entry in corners}
    cpu = {entry["name"]: 0.0 for entry in corners}
    latch_cpu = 0.0
    for item in first + second:
        cpu[item["corner"]] += item["cpu_s"]
        if item["kind"] == "slew":
            cells[item["corner"]]["INV_1"] = {"Y": item["result"]["result"]}
        elif item["kind"] in ("logic", "latch"):
            latch_cpu += item["cpu_s"] if item["kind"] == "latch" else 0.0
            pin = cell(item["cell"]).outputs[0]
            cells[item["corner"]][item["cell"]] = {pin: item["result"]}
        else:
            cells[item["corner"]][item["cell"]] = item["result"]
    return {
        "run": name,
        "load": LOAD,
        "corners": {entry["name"]: {**entry, "slews": slews[entry["name"]],
                                    "cells": cells[entry["name"]], "cpu_s": cpu[entry["name"]]}
                    for entry in corners},
        "areas": found_areas,
        "hand_wiring": wiring_on(EXTRACTED / f"{HAND['cell']}.spice", HAND["pin"]),
        "cpu_s": end - start,
        "latch_cpu_s": latch_cpu,
    }


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def compare(ours, kit, what):
    """ROLV over hd; both must be measured and above zero."""
    return checked(ours, f"ROLV {what}") / checked(kit, f"hd {what}")


def slower(edges):
    """The later of a cell's edges, as (edge, delay)."""
    found = [(name, figure(edges, name, "delay")) for name in ("rise", "fall") if name in edges]
    if not found:
        raise StudyError("no edge to pick the slower from")
    return max(found, key=lambda item: item[1])


def cycle_energy(edges, load, vdd):
    """Supply energy of one rise and one fall, the load's charge included."""
    internal = sum(figure(edges, name, "energy", positive=False) for name in ("rise", "fall"))
    return checked(internal + load * vdd ** 2, "energy of a cycle")


def recovery_energy(edges, load, vdd):
    (name,) = edges
    energy = figure(edges, name, "energy", positive=False)
    return checked(energy + (load * vdd ** 2 if name == "rise" else 0.0), "recovery energy")


def latch_figures(measured):
    """A latch's edges of Q through D and through the enable, each fully measured."""
    found = {}
    for path in LATCH_PATHS:
        for edge in ("rise", "fall"):
            for key in ("delay", "slew"):
                figure(measured, path, edge, key)
            for key in ("energy", "end_error"):
                figure(measured, path, edge, key, positive=False)
        found[path] = measured[path]
    return found


def latch_slowest(found):
    """The latest of a latch's edges, as (path, edge, delay)."""
    if not found:
        raise StudyError("no latch edge to pick the slowest from")
    return max(((path, *slower(edges)) for path, edges in found.items()),
               key=lambda item: item[2])


def latch_mean_leakage(measured):
    """Mean supply power over a latch's states; None where it is not resolved.

    The states must hold both stored values. A state under LEAKAGE_FLOOR, or an
    open state whose repeat misses its first reading by more than
    LEAKAGE_AGREEMENT, leaves the mean unresolved.
    """
    leakage = lookup(measured, "leakage")
    stored = {state.endswith("&IQ") for state in leakage if state.endswith("IQ")}
    if stored != {False, True}:
        raise StudyError("latch leakage does not hold both stored values")
    repeats = lookup(measured, "leakage_repeat")
    if not isinstance(repeats, dict) or not repeats:
        raise StudyError("no repeated leakage reading")
    for state, again in repeats.items():
        first = checked(lookup(leakage, state), f"leakage {state}", positive=False)
        again = checked(again, f"repeated leakage {state}", positive=False)
        if abs(again - first) > LEAKAGE_AGREEMENT * max(abs(first), abs(again)):
            return None
    if min(checked(value, "leakage", positive=False) for value in leakage.values()) \
            < LEAKAGE_FLOOR:
        return None
    return mean_leakage(measured)


def arc_figures(measured):
    """A gate's arcs, each with a delay, slew, energy and end on both edges."""
    found = lookup(measured, "arcs")
    if not isinstance(found, dict) or not found:
        raise StudyError("no arc measured")
    for arc in found:
        for edge in ("rise", "fall"):
            for key in ("delay", "slew"):
                figure(found, arc, edge, key)
            for key in ("energy", "end_error"):
                figure(found, arc, edge, key, positive=False)
    return found


def paired_arcs(ours, kit, what):
    """The arcs of both cells of a pair, which must match one to one."""
    ours, kit = arc_figures(ours), arc_figures(kit)
    if set(ours) != set(kit):
        unpaired = [f"{side} only {', '.join(sorted(names))}" for side, names in
                    (("ROLV", set(ours) - set(kit)), ("hd", set(kit) - set(ours))) if names]
        raise StudyError(f"{what}: arcs do not pair up ({'; '.join(unpaired)})")
    return ours, kit


def covered(found, name):
    """A gate's arcs must be exactly those its function sensitises."""
    expected = {arc_name(arc) for arc in arcs.sensitised(cell(name))}
    if set(found) != expected:
        raise StudyError(f"{label(name)} has arcs {', '.join(sorted(found))}; its function "
                         f"gives {', '.join(sorted(expected))}")
    return found


def slowest(found):
    """The arc whose slower edge is latest, as (arc, edges)."""
    if not found:
        raise StudyError("no arc to pick the slowest from")
    name = max(found, key=lambda arc: slower(found[arc])[1])
    return name, found[name]


def transition_energy(found, load, vdd):
    """Supply energy of one output transition, the load's charge included, over every arc."""
    total = sum(cycle_energy(edges, load, vdd) for edges in found.values())
    return checked(total / (2 * len(found)), "energy per transition")


def mean_leakage(measured):
    """Mean supply power over the input states; None where it lies under the floor."""
    leakage = measured.get("leakage")
    if not leakage:
        raise StudyError("no leakage measured")
    mean = sum(checked(value, "leakage", positive=False)
               for value in leakage.values()) / len(leakage)
    return mean if mean >= LEAKAGE_FLOOR else None


def leakage_text(value):
    return si(value, "W") if value is not None else f"< {si(LEAKAGE_FLOOR, 'W')}"


def leakage_ratio(ours, kit):
    if ours is None or kit is None:
        return None
    return compare(ours, kit, "leakage")


def measured(figures, corner, name, pin):
    return lookup(figures, "corners", corner, "cells", name, pin)


def pair_ratios(figures, corner, pair):
    vdd = float(figures["corners"][corner]["vdd"])
    load = checked(figures.get("load"), "load")
    ours = measured(figures, corner, pair.ours, pair.pin)
    kit = measured(figures, corner, pair.kit, pair.pin)
    leakage = latch_mean_leakage if pair.latch else mean_leakage
    ratios = {"leakage": leakage_ratio(leakage(ours), leakage(kit)),
              "area": compare(figure(figures, "areas", pair.ours),
                              figure(figures, "areas", pair.kit), f"{pair.ours} area")}
    if pair.latch:
        ours_paths, kit_paths = latch_figures(ours), latch_figures(kit)
        ours_path, ours_edge, ours_delay = latch_slowest(ours_paths)
        kit_path, kit_edge, kit_delay = latch_slowest(kit_paths)
        return {
            **ratios,
            "delay": compare(ours_delay, kit_delay, f"{pair.ours} delay"),
            "edges": ((ours_path, ours_edge), (kit_path, kit_edge)),
            "energy": compare(transition_energy(ours_paths, load, vdd),
                              transition_energy(kit_paths, load, vdd), f"{pair.ours} energy"),
        }
    if pair.several_arcs:
        ours_arcs, kit_arcs = paired_arcs(ours, kit, f"{pair.ours} and {label(pair.kit)}")
        covered(ours_arcs, pair.ours)
        (ours_arc, ours_edges), (kit_arc, kit_edges) = slowest(ours_arcs), slowest(kit_arcs)
        ratios["arcs"] = (ours_arc, kit_arc)
        ours_energy = transition_energy(ours_arcs, load, vdd)
        kit_energy = transition_energy(kit_arcs, load, vdd)
    else:
        energy = recovery_energy if pair.tie else cycle_energy
        ours_edges, kit_edges = lookup(ours, "edges"), lookup(kit, "edges")
        ours_energy = energy(ours_edges, load, vdd)
        kit_energy = energy(kit_edges, load, vdd)
    ours_edge, ours_delay = slower(ours_edges)
    kit_edge, kit_delay = slower(kit_edges)
    return {
        **ratios,
        "delay": compare(ours_delay, kit_delay, f"{pair.ours} delay"),
        "edges": (ours_edge, kit_edge),
        "energy": compare(ours_energy, kit_energy, f"{pair.ours} energy"),
    }


def settles(result, limit=SETTLED):
    return checked(result.get("end_error"), "end of edge", positive=False) <= limit


def hand_check(figures, currents):
    """The hd inv_1 rise at ss by C dV / I, beside the simulated delay."""
    corner = HAND["corner"]
    entry = lookup(figures, "corners", corner)
    vdd = float(entry["vdd"])
    on = figure(currents, "corners", corner, HAND["device"], HAND["length"], "on")
    current = on * HAND["width_um"]
    wiring = figure(figures, "hand_wiring")
    capacitance = checked(figures.get("load"), "load") + wiring \
        + bench.DEVICE_C * HAND["drain_um"]
    hand = capacitance * (DELAY_LEVEL * vdd) / current
    simulated = figure(measured(figures, corner, HAND["cell"], HAND["pin"]), "edges",
                       HAND["edge"], "delay")
    share = simulated / hand
    other = figure(measured(figures, corner, HAND["cell"], HAND["pin"]), "edges",
                   "fall" if HAND["edge"] == "rise" else "rise", "delay")
    return {"other": other, "current": current, "on_per_um": on, "wiring": wiring,
            "capacitance": capacitance, "hand": hand, "simulated": simulated, "ratio": share,
            "agrees": HAND_BOUNDS[0] <= share <= HAND_BOUNDS[1]}


def wiring_on(netlist, pin):
    """Extracted wiring capacitance on one net of a cell."""
    text = pathlib.Path(netlist).read_text()
    total, found = 0.0, False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and pin in fields[1:3]:
            total += spice.parse_number(fields[3])
            found = True
    if not found:
        raise StudyError(f"{netlist} has no wiring on {pin}")
    return total


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def signed(value, unit):
    return report.si(checked(value, unit, positive=False), unit)


def verdict(result):
    return f"yes ({result['end_error']:.2%})" if settles(result) \
        else f"no ({result['end_error']:.2%})"


def label(name):
    return f"hd {name.split('__')[1]}" if name in KIT else name


def document(figures, currents):
    run = figures.get("run")
    if not run:
        raise StudyError("the figures name no run")
    device_run = currents.get("run")
    if not device_run:
        raise StudyError("the device currents name no run")
    corners = figures.get("corners")
    if not corners:
        raise StudyError("the figures hold no corner")
    load = checked(figures.get("load"), "load")
    vdd = figure(next(iter(corners.values())), "vdd")
    hand = hand_check(figures, currents)
    if not hand["agrees"]:
        raise StudyError(f"hand check: simulated / hand = {hand['ratio']:.2f}, outside "
                         f"{HAND_BOUNDS[0]} to {HAND_BOUNDS[1]}")
    out = []
    latches = [pair for pair in PAIRS if pair.latch]
    area_section = 7 if latches else 6

    def say(*paragraphs):
        for paragraph in paragraphs:
            out.extend([paragraph, ""])

    out += ["<!-- ---------------------------------------------------------------------------",
            "     doc/hd-comparison.md : ROLV cells beside the kit's hd cells at 0.5 V",
            "---------------------------------------------------------------------------- -->",
            f"<!-- Generated by `make hd-comparison` from {SOURCE}; do not edit. -->", "",
            "# ROLV beside sky130_fd_sc_hd at 0.5 V", ""]
    say("ROLV pulls up through `pfet_01v8` at L 0.15 and down through `nfet_01v8_lvt`, where "
        "the kit's hd cells use `pfet_01v8_hvt` and `nfet_01v8`. This report sets "
        f"{listing(pair.ours for pair in PAIRS)} each beside its nearest hd cell at 0.5 V and "
        "the three corners of the locked specification, so the effect of that choice can be "
        "read in delay, energy, leakage and area. Both sides are simulated on the netlists "
        "that `signoff extract` writes, the hd ones from the kit's own layouts. Every figure "
        f"comes from the run {run}, which took {figure(figures, 'cpu_s') / 60:.1f} CPU "
        f"minutes, except the device current of the hand check (section "
        f"{area_section + 1}), which comes from "
        f"the run {device_run} of the ROLV device study.")

    # bench
    say("## 1. Bench")
    say(f"Every output carries {si(load, 'F')}, the load of design review finding R11. The "
        "input of a logic cell is a linear ramp whose 20-80% slew, at each corner, is the "
        f"output slew that ROLV INV_1 itself gives into that load. It is found by "
        f"{SLEW_PASSES} passes that start from INV_1's CV/I and feed the mean of its rise and "
        "fall slews back to its input, and both cells of a pair see the same ramp.")
    say("Each edge has its own window, a fixed multiple of that cell's own CV/I at that "
        f"corner ({SETTLE} times (C_load + C_cell) x VDD / I, with I the current its output "
        f"gives at VDD/2) and at least {STEPS} time points, so an hd rise of milliseconds is "
        "measured rather than cut off. Delay runs from input to output at 50% of VDD, slew "
        "is 20-80%, and energy is the supply charge times VDD less leakage. A cell settles "
        f"when its output ends within {SETTLED:.0%} of its rail. Leakage is the supply power "
        "at the operating point, averaged over the input states. Every run uses the locked "
        f"gmin of {spice.gmin():g} S, which adds {si(spice.gmin() * vdd, 'A')} per "
        "reverse-biased junction (device study, section 3).")
    say(doubled(figures))
    rows = []
    for name, entry in corners.items():
        if len(entry["slews"]) != SLEW_PASSES + 1:
            raise StudyError(f"{name}: {len(entry['slews'])} slews, not {SLEW_PASSES + 1}")
        rows.append([corner_label(entry)] + [si(value, "s") for value in entry["slews"]])
    say("The slews of each pass at each corner are as follows. The last pass is the input "
        "slew of every logic cell at that corner.",
        table(["Corner", "CV/I"] + [f"Pass {count + 1}" for count in range(SLEW_PASSES)],
              rows))

    say("A tie cell has no input. Its output is held at the wrong rail through a clamp of "
        f"{CLAMP:g} S and released, and its delay is the time it takes to come back through "
        "50% of VDD, as after a disturbance. Its energy is the supply energy of that "
        "recovery, the load's charge included.")

    # summary
    say("## 2. Summary")
    rows = []
    for name, entry in corners.items():
        for pair in PAIRS:
            ratios = pair_ratios(figures, name, pair)
            rows.append([corner_label(entry), pair.ours, label(pair.kit)]
                        + ["n/a" if ratios[key] is None else ratio(ratios[key])
                           for key in ("delay", "energy", "leakage", "area")])
    say("Each ratio below is the ROLV figure over the hd one, so a ratio under 1 favours "
        "ROLV. Delay is that of the slower edge of each cell (of its slowest arc for a gate "
        "of several inputs), energy is that of one rise and one fall (averaged over the arcs "
        "of a gate, one recovery for a tie cell), and leakage is the mean over the input "
        f"states.{latch_summary(latches)} A leakage under {si(LEAKAGE_FLOOR, 'W')} is within the rounding of the "
        "supply current and gives no ratio (n/a). The ratios at each corner are as follows.",
        table(["Corner", "ROLV", "hd", "Delay", "Energy", "Leakage", "Area"], rows,
              ["l", "l", "l", "r", "r", "r", "r"]))
    say(*findings(figures))

    # logic cells
    say("## 3. Inverters and buffers")
    for pair in PAIRS:
        if pair.tie or pair.several_arcs or pair.latch:
            continue
        rows = []
        for name, entry in corners.items():
            for cell_name in (pair.ours, pair.kit):
                result = measured(figures, name, cell_name, pair.pin)
                edges = result["edges"]
                rows.append([corner_label(entry), label(cell_name),
                             si(edges["rise"]["delay"], "s"), si(edges["fall"]["delay"], "s"),
                             si(edges["rise"]["slew"], "s"), si(edges["fall"]["slew"], "s"),
                             signed(edges["rise"]["energy"], "J"),
                             signed(edges["fall"]["energy"], "J"),
                             leakage_text(mean_leakage(result)),
                             verdict(max(edges.values(), key=lambda edge: edge["end_error"]))])
        say(f"The edges, energy and leakage of {pair.ours} and {label(pair.kit)} at "
            f"{pair.pin} are as follows. Energy is internal, the load's C x VDD^2 taken off "
            "the rise, so it can be slightly negative where the input's charge through the "
            "Miller capacitance returns to the supply.",
            table(["Corner", "Cell", "Rise", "Fall", "Rise slew", "Fall slew", "Rise energy",
                   "Fall energy", "Leakage", "Settles"], rows,
                  ["l", "l", "r", "r", "r", "r", "r", "r", "r", "l"]))

    # gates
    say("## 4. Gates of several inputs")
    say("A gate is measured on every sensitised arc, each input switching with each state "
        "of the others that lets it reach the output, at the input slew and load of "
        "section 1. The arcs of both cells of a pair must match by input and side state. "
        "Only the slowest arc of each cell is listed, the one whose slower edge is latest. "
        "Energy is that of one output transition, the load's charge included, averaged over "
        "every arc and both edges.")
    say("A gate's operating points are found by Newton's method alone, without gmin or "
        "source stepping, because stepping left hd maj3_1's output at 0.18 V in three input "
        "states at ss, -40 C, where a transient from that point brought it to its rail. An "
        "operating point whose output lies off its rail fails the run, as does an edge that "
        "starts off its rail.")
    for pair in PAIRS:
        if not pair.several_arcs:
            continue
        rows = []
        for name, entry in corners.items():
            ratios = pair_ratios(figures, name, pair)
            for cell_name, arc in zip((pair.ours, pair.kit), ratios["arcs"]):
                result = measured(figures, name, cell_name, pair.pin)
                found = arc_figures(result)
                edges = found[arc]
                rows.append([corner_label(entry), label(cell_name), arc,
                             si(edges["rise"]["delay"], "s"), si(edges["fall"]["delay"], "s"),
                             si(edges["rise"]["slew"], "s"), si(edges["fall"]["slew"], "s"),
                             si(transition_energy(found, load, float(entry["vdd"])), "J"),
                             leakage_text(mean_leakage(result)),
                             verdict(max((edge for edges in found.values()
                                          for edge in edges.values()),
                                         key=lambda edge: edge["end_error"]))])
        say(f"The slowest arcs, energy and leakage of {pair.ours} and {label(pair.kit)} at "
            f"{pair.pin} are as follows. The settle verdict is that of the worst edge of "
            "every arc.",
            table(["Corner", "Cell", "Slowest arc", "Rise", "Fall", "Rise slew", "Fall slew",
                   "Energy", "Leakage", "Settles"], rows,
                  ["l", "l", "l", "r", "r", "r", "r", "r", "r", "l"]))
        say(gate_finding(figures, pair))

    # tie cells
    say("## 5. Tie cells")
    rows = []
    for name, entry in corners.items():
        for pair in PAIRS:
            if not pair.tie:
                continue
            for cell_name in (pair.ours, pair.kit):
                result = measured(figures, name, cell_name, pair.pin)
                ((edge, recovered),) = result["edges"].items()
                rows.append([corner_label(entry), label(cell_name), pair.pin,
                             si(result["current"][edge], "A"), si(recovered["delay"], "s"),
                             si(recovered["slew"], "s"), signed(recovered["energy"], "J"),
                             leakage_text(mean_leakage(result)), verdict(recovered)])
    resistance = max(float(entry["vdd"]) / measured(figures, name, "sky130_fd_sc_hd__conb_1",
                                                    pin)["current"][edge]
                     for name, entry in corners.items() for pin, edge in (("HI", "rise"),
                                                                            ("LO", "fall")))
    say("The current is what the output gives into the clamp at the wrong rail. hd conb_1 "
        f"ties HI and LO to the rails through poly resistors of at most {resistance:.1f} ohms "
        "(VDD over that current), where ROLV drives each through a transistor. Energy is "
        "internal, without the load's C x VDD^2. The recoveries of each tie output are as "
        "follows.",
        table(["Corner", "Cell", "Pin", "Current", "Recovery", "Slew", "Internal energy",
               "Leakage", "Settles"], rows, ["l", "l", "l", "r", "r", "r", "r", "r", "l"]))

    if latches:
        say("## 6. Latches", *latch_bench_text(figures))
        for pair in latches:
            say(latch_table(figures, pair), gate_finding(figures, pair, "latest edge"))

    # areas
    say(f"## {area_section}. Area")
    rows = [[pair.ours, f"{figures['areas'][pair.ours]:.4f}", label(pair.kit),
             f"{figures['areas'][pair.kit]:.4f}",
             ratio(compare(figures["areas"][pair.ours], figures["areas"][pair.kit], "area"))]
            for pair in PAIRS]
    say("ROLV's row is 4.08 um high on the 12-track rolv12t site and hd's 2.72 um, so a ROLV "
        "cell of the same width is 1.5 times larger. One conb_1 gives both a HI and a LO. "
        "The areas from the committed LEF and from the kit's LEF are as follows (um2).",
        table(["ROLV", "Area", "hd", "Area", "Ratio"], rows, ["l", "r", "l", "r", "r"]))

    # hand check
    say(f"## {area_section + 1}. Hand check")
    say(f"The hd inv_1 rise at ss, -40 C is checked against C x (VDD/2) / I. Its pull-up is "
        f"one `pfet_01v8_hvt` of W {HAND['width_um']:g} um at L {HAND['length']}, which "
        f"carries {si(hand['on_per_um'])} per um at |Vgs| = |Vds| = 0.5 V (device study, "
        f"section 2). The charged node holds the {si(load, 'F')} load, "
        f"{si(hand['wiring'], 'F')} of extracted wiring on Y and about 1 fF per um of its "
        f"{HAND['drain_um']:g} um of drain width, {si(hand['capacitance'], 'F')} in all. The "
        f"hand figure is {si(hand['capacitance'], 'F')} x 0.25 V / {si(hand['current'])} = "
        f"{si(hand['hand'], 's')}.")
    reason = (" The simulation is slower than the hand figure because the pull-up carries "
              "less once |Vds| falls below 0.5 V." if hand["ratio"] > 1 else "")
    say(f"The simulation gives {si(hand['simulated'], 's')}, {hand['ratio']:.2f} times the "
        f"hand figure, inside the bounds of {HAND_BOUNDS[0]} to {HAND_BOUNDS[1]} that a factor "
        f"of 2 would leave. The fall edge would leave them too, being "
        f"{hand['simulated'] / hand['other']:.0f} times faster." + reason)
    return "\n".join(out).rstrip() + "\n"


def doubled(figures):
    """The edges whose window the characteriser's bench doubled, in a sentence."""
    found = []
    for name, entry in figures["corners"].items():
        for cell_name, pins in entry["cells"].items():
            for result in pins.values():
                if cell(cell_name).role == "latch":
                    count = int(result.get("extensions", 0))
                    if count:
                        found.append(f"every segment of {label(cell_name)} at "
                                     f"{corner_label(entry)} ({count} times)")
                    continue
                if len(arcs.sensitised(cell(cell_name))) < 2:
                    arcs_of = {"": lookup(result, "edges")}
                else:
                    arcs_of = arc_figures(result)
                for arc, edges in arcs_of.items():
                    for edge, measured_edge in edges.items():
                        count = int(measured_edge.get("extensions", 0))
                        if count:
                            found.append(f"the {edge} of {label(cell_name)}"
                                         f"{f' {arc}' if arc else ''} at "
                                         f"{corner_label(entry)} ({count} times)")
    rule = (f"An output that still ends more than {bench.RAIL:.0%} off its rail has "
            f"its window and step doubled, at most {bench.EXTENSIONS} times. ")
    if not found:
        return rule + "No edge of this run needed it."
    return rule + f"In this run that was {listing(found)}."


def findings(figures):
    """The inverter pair in plain sentences."""
    inverter = PAIRS[0]
    corners = figures["corners"]
    labels = listing(entry["process"] for entry in corners.values())
    ratios = {name: pair_ratios(figures, name, inverter) for name in corners}
    speed = listing(f"{1 / ratios[name]['delay']:.3g}" for name in corners)
    energy = listing(f"{ratios[name]['energy']:.3g}" for name in corners)
    leakage = listing("n/a" if ratios[name]["leakage"] is None
                      else f"{ratios[name]['leakage']:.3g}" for name in corners)
    slowest = max(corners, key=lambda name: 1 / ratios[name]["delay"])
    kit = measured(figures, slowest, inverter.kit, inverter.pin)["edges"]
    ours = measured(figures, slowest, inverter.ours, inverter.pin)["edges"]
    kit_edge, kit_delay = slower(kit)
    ours_edge, ours_delay = slower(ours)
    return [f"ROLV INV_1's slower edge is {speed} times faster than hd inv_1's at {labels} "
            f"respectively, for {energy} times the energy of a cycle into the same load and "
            f"{leakage} times the leakage. The gap is widest at "
            f"{corner_label(corners[slowest])}, where hd inv_1's {kit_edge} takes "
            f"{si(kit_delay, 's')} and ROLV INV_1's {ours_edge} {si(ours_delay, 's')}."]


def latch_summary(latches):
    if not latches:
        return ""
    return (" A latch's delay is that of the latest of its four edges of Q, through D and "
            "through the enable, its energy the mean of those four, and its leakage the mean "
            "over six states (section 6).")


def latch_bench_text(figures):
    """The latch bench in plain paragraphs."""
    cpu = figure(figures, "latch_cpu_s", positive=False)
    return [
        "A latch is measured in one transient at each corner, a sequence of events one "
        "segment apart. With the latch open, D rises and falls. The latch then closes on 0 "
        "and holds it while D rises, opens onto the 1, closes on it and holds it while D "
        "falls, and opens onto the 0. So Q moves four times, twice through D with the latch "
        "open and twice through the enable with D already changed. Every event is a ramp at "
        "the input slew of section 1 and every segment lasts that ramp plus "
        f"{SETTLE} times the CV/I of Q (the lesser of its rise and fall current with the "
        "latch open, into the load and the cell's own capacitance). Delay runs from the "
        "input's 50% to Q's. While an edge of Q ends more than "
        f"{RAIL:.0%} off its rail, or a held Q strays more than {SETTLED:.0%} of VDD, every "
        f"segment and the step are doubled, at most {EXTENSIONS} times, and a held Q that "
        "still strays fails the run.",
        "Energy is the supply energy of one transition of Q, the load's charge included, "
        "averaged over the four edges. An edge through the enable also switches the enable "
        "buffers, so it costs more than one through D.",
        "Leakage is the mean supply power over six states, open with D at 0 and at 1 and "
        "closed on each stored value with D at either level. A closed latch has two "
        "operating points, so every state's operating point starts from the levels that "
        "the transient left on each node that drives a gate, and Q must sit at the stored "
        "rail. The nodes inside series stacks are left free, since they float and a start "
        "that missed their level sent DLXN_DICE_1 at ss to its other state. Each open state "
        "is read a second time from the levels after its enable edge. Where the two "
        f"readings differ by more than {LEAKAGE_AGREEMENT:.0%}, or a state draws less than "
        f"{si(LEAKAGE_FLOOR, 'W')} (the rounding of section 2), the operating points do not "
        "resolve that cell's leakage at that corner and no figure is given (unresolved).",
        f"The latch runs took {cpu / 60:.1f} of the study's CPU minutes.",
    ]


def latch_leakage_text(result):
    mean = latch_mean_leakage(result)
    return "unresolved" if mean is None else si(mean, "W")


def latch_table(figures, pair):
    """The four edges, energy and leakage of a latch pair at every corner, as a table."""
    load = checked(figures.get("load"), "load")
    rows = []
    for name, entry in figures["corners"].items():
        for cell_name in (pair.ours, pair.kit):
            result = measured(figures, name, cell_name, pair.pin)
            found = latch_figures(result)
            rows.append([corner_label(entry), label(cell_name)]
                        + [si(found[path][edge]["delay"], "s") for path in LATCH_PATHS
                           for edge in ("rise", "fall")]
                        + [si(transition_energy(found, load, float(entry["vdd"])), "J"),
                           latch_leakage_text(result),
                           verdict(max((edge for edges in found.values()
                                        for edge in edges.values()),
                                       key=lambda edge: edge["end_error"]))])
    intro = (f"The delays to Q's rise and fall through D and through the enable, the energy "
             f"and the leakage of {pair.ours} and {label(pair.kit)} are as follows.")
    return intro + "\n\n" + table(
        ["Corner", "Cell", "D, rise", "D, fall", "Enable, rise", "Enable, fall", "Energy",
         "Leakage", "Settles"], rows, ["l", "l", "r", "r", "r", "r", "r", "r", "l"])


def gate_finding(figures, pair, what="slowest arc"):
    """A pair's slowest arcs (a latch's latest edges), energy and leakage in one sentence."""
    corners = figures["corners"]
    labels = listing(entry["process"] for entry in corners.values())
    ratios = [pair_ratios(figures, name, pair) for name in corners]
    speed = listing(f"{1 / ratio['delay']:.3g}" for ratio in ratios)
    energy = listing(f"{ratio['energy']:.3g}" for ratio in ratios)
    leakage = listing("n/a" if ratio["leakage"] is None else f"{ratio['leakage']:.3g}"
                      for ratio in ratios)
    return (f"{pair.ours}'s {what} is {speed} times faster than {label(pair.kit)}'s at "
            f"{labels} respectively, for {energy} times the energy of a transition into the "
            f"same load and {leakage} times the leakage.")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def load_currents(path=CURRENTS):
    return load_json(path, "device currents (make device-study writes them)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("doc", type=pathlib.Path)
    parser.add_argument("--json", type=pathlib.Path, default=FIGURES)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--figures", type=pathlib.Path,
                        help="write the report from earlier figures instead of running")
    args = parser.parse_args(argv)

    # CI writes the report under build/, where a run with local changes may be cited
    committed = spice.committed_output(args.doc)
    currents = load_currents()
    if committed:
        spice.from_commit(currents.get("run"), "the device currents", StudyError)
    if args.figures:
        figures = load_json(args.figures, "figures")
        if committed:
            spice.from_commit(figures.get("run"), f"the figures of {args.figures}", StudyError)
    else:
        figures = run(args.jobs, committed=committed)
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(figures, indent=1) + "\n")
    text = document(figures, currents)
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    print(f"hd comparison: {figures['cpu_s']:.1f} CPU s, {args.doc}")


if __name__ == "__main__":
    main()
