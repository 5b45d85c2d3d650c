# -----------------------------------------------------------------------------
# rolv/study/device.py : on and off currents of the SKY130 devices
# -----------------------------------------------------------------------------
"""Runs the device study and writes its datasheet and figures."""

import argparse
import json
import pathlib
from dataclasses import dataclass

import numpy as np

from rolv import bench, sizing, spice, tech
from rolv.report import corner_label, table
from rolv.sizing import ROOT
from rolv.study import chain
from rolv.study.figures import StudyError, checked, figure, load_json, lookup, ratio, si

RUN = ROOT / "build" / "study" / "device"
FIGURES = RUN / "figures.json"
CURRENTS = ROOT / "doc" / "device-currents.json"
SOURCE = "rolv/study/device.py"

WIDTH = 1.0
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)

# the comparison gmin, a thousand times below the locked one
LOW_FACTOR = 1e-3
AGREEMENT = 0.01

# Off currents come close to the solver's rounding, so each device gets a
# numerical floor (its largest KCL residual), and a figure within SHOWN floors
# of zero is written only as a bound.
SHOWN = 10.0

# ngspice prints ten significant digits
PRINTED_DIGITS = 1e-10

# The bulk current of every off device must move by the change in gmin x VDD
# when gmin is changed. This is how the study knows the option took effect.
SHUNT_TOLERANCE = 0.1

# discharge cross-check
STEP_CAPACITANCE = 1e-9
STEP_DROP = 2e-3
STEP_WINDOW = 4.0
STEP_POINTS = 400
STEP_TOLERANCE = 0.05
STEP_DEVICE = "nfet_01v8_lvt"
STEP_LENGTH = 0.15

# With the kit's default of zero junction area, BSIM4 falls back on a fixed
# junction saturation current instead of the drawn one.
DRAIN_LENGTH = tech.DRAIN_LENGTH
JUNCTIONS = {"none": "", "drawn": spice.junctions(WIDTH)}


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    tag: str
    role: str
    library: str


DEVICES = {
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "n", "nlvt", "pull-down", "ROLV"),
    "pfet_01v8":     Device("sky130_fd_pr__pfet_01v8",     "p", "p",    "pull-up",   "ROLV"),
    "nfet_01v8":     Device("sky130_fd_pr__nfet_01v8",     "n", "n",    "pull-down", "hd"),
    "pfet_01v8_hvt": Device("sky130_fd_pr__pfet_01v8_hvt", "p", "phvt", "pull-up",   "hd"),
}

# The process table the library was planned with, W = 1 um: DC operating points
# on sky130.lib.spice at gmin 1e-15. The hd pull-up is taken at L = 0.15, as in
# the kit's inv_1. The off figure is the drain current with the kit's default
# junctions, the way that table was made.
PLAN_FIGURES = (
    ("lvt nfet L 0.15",      "on",  "nfet_01v8_lvt", 0.15),
    ("lvt nfet L 0.35",      "on",  "nfet_01v8_lvt", 0.35),
    ("pfet L 0.15",          "on",  "pfet_01v8",     0.15),
    ("pfet L 0.35",          "on",  "pfet_01v8",     0.35),
    ("lvt nfet off, L 0.35", "off", "nfet_01v8_lvt", 0.35),
    ("hvt pfet L 0.15",      "on",  "pfet_01v8_hvt", 0.15),
)
PLAN = {
    "tt_025C_0v50": (139e-9,  282e-9,  47e-9,   0.22e-9,  0.40e-12,  1.8e-9),
    "ss_n40C_0v50": (2.9e-9,  24e-9,   0.41e-9, 0.47e-12, 0.011e-12, 0.58e-12),
    "ff_100C_0v50": (1.77e-6, 1.46e-6, 1.93e-6, 13e-9,    46e-12,    287e-9),
}

# the planning estimate of the pull-up trade at tt, L 0.15 against L 0.25
PLAN_TRADE = {"corner": "tt_025C_0v50", "device": "pfet_01v8",
              "short": 0.15, "long": 0.25, "ratio_gain": 200.0, "on_fall": 26.0}

TERMINALS = ("drain", "gate", "source", "bulk")

# Ammeter signs that make drain and source current positive in the channel's
# direction, and bulk current positive as reverse junction leakage. Then
# drain + gate = source + bulk.
SIGNS = {"drain": 1.0, "gate": 1.0, "source": -1.0, "bulk": -1.0}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    bench: str
    junction: str
    device: str
    length: float

    @property
    def name(self):
        tag = DEVICES[self.device].tag
        return f"{self.bench}_{self.junction}_{tag}_l{round(self.length * 100)}"

    def ammeter(self, terminal):
        return f"v{terminal[0]}_{self.name}"


def instances():
    for device in DEVICES:
        for length in LENGTHS:
            yield Instance("on", "none", device, length)
            for junction in JUNCTIONS:
                yield Instance("off", junction, device, length)


def length_key(length):
    return f"{length:g}"


def instance_lines(item):
    """One device with a 0 V ammeter on each terminal."""
    # Every source and bulk sits at 0 V, the pfet's drain and gate below it.
    # At 0.5 V the rounding of node voltages across the model's inner
    # resistances leaves some 1e-17 A in the pfet's bulk current.
    device = DEVICES[item.device]
    drain = "vdd" if device.polarity == "n" else "vss"
    gate = drain if item.bench == "on" else "0"
    rails = {"drain": drain, "gate": gate, "source": "0", "bulk": "0"}
    nodes = {terminal: f"{terminal[0]}_{item.name}" for terminal in TERMINALS}
    lines = []
    for terminal in TERMINALS:
        rail, node = rails[terminal], nodes[terminal]
        if device.polarity == "p":
            rail, node = node, rail
        lines.append(f"{item.ammeter(terminal)} {rail} {node} 0")
    extra = JUNCTIONS[item.junction]
    lines.append(f"x_{item.name} {' '.join(nodes[terminal] for terminal in TERMINALS)} "
                 f"{device.model} w={WIDTH:g} l={item.length:g}" + (f" {extra}" if extra else ""))
    return lines


def deck(entry, header=None):
    header = spice.header(entry) if header is None else header
    lines = [f"* ROLV device study, {entry['name']}", header, "",
             "vsupply vdd 0 {vdd}", "vnegative vss 0 {-vdd}", ""]
    for kind in ("on", "off"):
        lines.append(f"* {kind} bench")
        for item in instances():
            if item.bench == kind:
                lines += instance_lines(item)
        lines.append("")
    lines += [
        "* discharge of a precharged capacitor",
        f"c_step d_step 0 {STEP_CAPACITANCE:.6g}",
        f".ic v(d_step)={entry['vdd']:.6g}",
        f"x_step d_step vdd 0 0 {DEVICES[STEP_DEVICE].model} w={WIDTH:g} l={STEP_LENGTH:g}",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Reading figures
# -----------------------------------------------------------------------------

def measure_currents(session, items):
    expressions = [f"i({item.ammeter(terminal)})" for item in items for terminal in TERMINALS]
    return sort_currents(items, session.values(*expressions))


def sort_currents(items, values):
    """Signed terminal currents per instance; an on device must conduct."""
    if len(values) != len(items) * len(TERMINALS):
        raise StudyError(f"{len(values)} values for {len(items)} instances")
    found = {}
    values = iter(values)
    for item in items:
        entry = {}
        for terminal in TERMINALS:
            what = f"{item.name} {terminal}"
            entry[terminal] = SIGNS[terminal] * checked(next(values), what, False)
        checked(entry["drain"], f"{item.name} drain", item.bench == "on")
        found[item] = entry
    return found


def residual(entry):
    return entry["drain"] + entry["gate"] - entry["source"] - entry["bulk"]


def numerical_floor(entries):
    """Numerical floor of a set of readings: the worst KCL residual, or print precision."""
    entries = list(entries)
    if not entries:
        raise StudyError("no readings for a floor")
    worst = max(abs(residual(entry)) for entry in entries)
    largest = max(abs(value) for entry in entries for value in entry.values())
    return max(worst, PRINTED_DIGITS * largest)


def shunt_error(locked, low, vdd, gmins):
    """Worst departure of each bulk current's change from the change in gmin x VDD."""
    expected = (gmins[0] - gmins[1]) * vdd
    if not locked:
        raise StudyError("no off devices to check gmin on")
    return max(abs((entry["bulk"] - low[item]["bulk"]) / expected - 1.0)
               for item, entry in locked.items())


def check_shunt(error, name):
    if checked(error, "gmin shunt error", False) > SHUNT_TOLERANCE:
        raise StudyError(f"{name}: the gmin change did not take effect "
                         f"(bulk currents off by {error:.1%})")
    return error


def same(first, second, what, tolerance=1e-9):
    for item, entry in first.items():
        for terminal, value in entry.items():
            other = second[item][terminal]
            if abs(other - value) > tolerance * max(abs(value), abs(other)):
                raise StudyError(f"{what}: {item.name} {terminal} {value!r} then {other!r}")


def crossing(time, volts, level):
    """First time the falling node reaches level, interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if len(time) < 2 or len(time) != len(volts):
        raise StudyError("no waveform to cross")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise StudyError("waveform holds a value that is not finite")
    if volts[0] <= level:
        raise StudyError(f"waveform starts at {volts[0]:g} V, not above {level:g} V")
    try:
        return bench.crossing(time, volts, level, rising=False)
    except bench.BenchError:
        raise StudyError(f"waveform never reaches {level:g} V (lowest {volts.min():g} V)") \
            from None


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def discharge(session, entry, on_current):
    """Current of the step device as C dV/dt over the first STEP_DROP."""
    # The window is four times what the operating point predicts, so a transient
    # current down to a quarter of it still crosses and is compared.
    window = STEP_WINDOW * STEP_CAPACITANCE * STEP_DROP / on_current
    step = window / STEP_POINTS
    session.analyse(f"tran {step:.6g} {window:.6g} 0 {step:.6g}")
    wave = session.waves("v(d_step)", name="step.txt")
    start = wave[0, 1]
    if abs(start - entry["vdd"]) > 1e-6:
        raise StudyError(f"{entry['name']}: the capacitor starts at {start:g} V, "
                         f"not {entry['vdd']:g} V")
    time = crossing(wave[:, 0], wave[:, 1], start - STEP_DROP)
    return {"op": on_current, "transient": STEP_CAPACITANCE * STEP_DROP / time,
            "drop": STEP_DROP, "time": time, "points": int(len(wave))}


def low_gmin():
    return spice.gmin() * LOW_FACTOR


def measure(entry):
    """One corner in one ngspice session: both gmin values, then the discharge."""
    gmins = (spice.gmin(), low_gmin())
    items = list(instances())
    off = [item for item in items if item.bench == "off"]
    start = spice.cpu_seconds()
    with spice.Session(RUN / entry["name"]) as session:
        session.load(deck(entry))
        session.analyse("op")
        locked = measure_currents(session, items)
        session.analyse(f"option gmin={gmins[1]!r}", "op")
        low = measure_currents(session, items)
        session.analyse(f"option gmin={gmins[0]!r}", "op")
        same(locked, measure_currents(session, items), f"{entry['name']} with gmin restored")
        shunt = check_shunt(shunt_error({item: locked[item] for item in off}, low,
                                        entry["vdd"], gmins), entry["name"])
        step = discharge(session, entry,
                         locked[Instance("on", "none", STEP_DEVICE, STEP_LENGTH)]["drain"])
    cpu = spice.cpu_seconds() - start

    def pick(kind, junction, device):
        return [item for item in items
                if (item.bench, item.junction, item.device) == (kind, junction, device)]

    return {
        **entry,
        "on": {device: {length_key(item.length): locked[item]["drain"]
                        for item in pick("on", "none", device)} for device in DEVICES},
        "off": {junction: {device: {length_key(item.length): {
                    terminal: {"locked": locked[item][terminal], "low": low[item][terminal]}
                    for terminal in TERMINALS}
                for item in pick("off", junction, device)} for device in DEVICES}
            for junction in JUNCTIONS},
        "floor": {device: numerical_floor([readings[item] for readings in (locked, low)
                                 for item in off if item.device == device])
                  for device in DEVICES},
        "shunt_error": shunt,
        "step": step,
        "cpu_s": cpu,
    }


def cell_lengths(sizes):
    """The lengths at which the sizing table draws each device."""
    models = {device.model: name for name, device in DEVICES.items()}
    found = {}
    for transistors in sizes.values():
        for transistor in transistors.values():
            if transistor.model not in models:
                raise StudyError(f"{transistor.cell}.{transistor.name}: {transistor.model} "
                                 f"is not in the study")
            found.setdefault(models[transistor.model], set()).add(length_key(transistor.l))
    return {device: sorted(values, key=float) for device, values in found.items()}


def run(jobs=None, committed=False):
    name = spice.run_name("device-study", committed=committed)
    corners = spice.corners()
    start = spice.cpu_seconds()
    results = {entry["name"]: entry for entry in spice.run_all(measure, corners, jobs)}
    split = spice.cpu_seconds()
    chains = chain.run(results, jobs)
    end = spice.cpu_seconds()
    return {
        "run": name,
        "gmin": {"locked": spice.gmin(), "low": low_gmin()},
        "width_um": WIDTH,
        "lengths_um": list(LENGTHS),
        "cell_lengths": cell_lengths(sizing.load()),
        "cpu_s": end - start,
        "device_cpu_s": split - start,
        "chain_cpu_s": end - split,
        "corners": results,
        "chain": chains,
    }


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def disagreement(locked, low):
    locked = checked(locked, "off current at the locked gmin", False)
    low = checked(low, "off current at the comparison gmin")
    return abs(locked - low) / low


def judge(locked, low, noise=0.0, limit=AGREEMENT):
    """'meets', 'fails' or 'unresolved', allowing each reading an error of noise."""
    locked = checked(locked, "off current at the locked gmin", False)
    low = checked(low, "off current at the comparison gmin", False)
    noise = checked(noise, "numerical floor", False)
    gap = abs(locked - low)
    if low - noise > 0 and (gap + 2 * noise) / (low - noise) <= limit:
        return "meets"
    if low + noise > 0 and (gap - 2 * noise) / (low + noise) > limit:
        return "fails"
    return "unresolved"


def shown(value, noise):
    """True when a reading stands SHOWN floors clear of zero."""
    return checked(value, "reading", False) > 0 and value >= SHOWN * noise


def step_agrees(ratio, tolerance=STEP_TOLERANCE):
    return abs(checked(ratio, "cross-check ratio") - 1.0) <= tolerance


def greatest(mapping):
    """(key, value) of the largest value; a tie goes to the first."""
    if not mapping:
        raise StudyError("nothing to pick from")
    best = None
    for name, value in mapping.items():
        value = checked(value, str(name), False)
        if best is None or value > best[1]:
            best = (name, value)
    return best


def overall(verdicts):
    verdicts = list(verdicts)
    if not verdicts:
        raise StudyError("no verdicts")
    unknown = set(verdicts) - {"meets", "fails", "unresolved"}
    if unknown:
        raise StudyError(f"unknown verdicts {sorted(unknown)}")
    for verdict in ("fails", "unresolved"):
        if verdict in verdicts:
            return verdict
    return "meets"


def agreement(off, terminal, noise):
    """Each length's gmin change and verdict, the worst change and the overall verdict."""
    per_length = {}
    for length, entry in off.items():
        locked = figure(entry, terminal, "locked", positive=False)
        low = figure(entry, terminal, "low", positive=False)
        per_length[length] = {
            "change": disagreement(locked, low) if shown(low, noise) else None,
            "verdict": judge(locked, low, noise)}
    changes = {length: found["change"] for length, found in per_length.items()
               if found["change"] is not None}
    worst = greatest(changes) if changes else (None, None)
    return {"length": worst[0], "disagreement": worst[1], "lengths": per_length,
            "verdict": overall(found["verdict"] for found in per_length.values())}


def channel_off(corner, device, length):
    """Source-terminal off current at the locked gmin, or None near the floor."""
    value = figure(corner, "off", "none", device, length, "source", "locked", positive=False)
    return value if shown(value, figure(corner, "floor", device)) else None


def summary(figures):
    """Figures derived from the readings, for the document and for datasheets."""
    corners = figures.get("corners")
    if not corners:
        raise StudyError("no corners in the figures")
    result = {"agreement": {}, "on_off": {}, "strongest": {}, "plan": {}, "step": {}}
    for name, corner in corners.items():
        result["agreement"][name] = {}
        for junction in JUNCTIONS:
            result["agreement"][name][junction] = {}
            for device in DEVICES:
                off = corner.get("off", {}).get(junction, {}).get(device)
                if not off or set(off) != {length_key(length) for length in LENGTHS}:
                    raise StudyError(f"off currents missing for {name} {junction} {device}")
                noise = figure(corner, "floor", device)
                result["agreement"][name][junction][device] = {
                    terminal: agreement(off, terminal, noise) for terminal in ("drain", "source")}
        result["on_off"][name] = {}
        for device in DEVICES:
            result["on_off"][name][device] = {}
            for length in map(length_key, LENGTHS):
                leak = channel_off(corner, device, length)
                on = figure(corner, "on", device, length)
                result["on_off"][name][device][length] = None if leak is None else on / leak
        result["strongest"][name] = {
            device: greatest({length_key(length): figure(corner, "on", device, length_key(length))
                              for length in LENGTHS})[0] for device in DEVICES}
        ratio = figure(corner, "step", "transient") / figure(corner, "step", "op")
        result["step"][name] = {"ratio": ratio, "agrees": step_agrees(ratio)}
        if name not in PLAN:
            raise StudyError(f"the planning table has no corner {name}")
        result["plan"][name] = {}
        for (label, kind, device, length), planned in zip(PLAN_FIGURES, PLAN[name]):
            if kind == "on":
                found = figure(corner, "on", device, length_key(length))
            else:
                found = figure(corner, "off", "none", device, length_key(length), "drain", "locked")
            result["plan"][name][label] = {"plan": planned, "run": found, "ratio": found / planned}
    result["trade"] = trade(corners, result["on_off"])
    result["unmet"] = unmet(figures, result)
    result["chain"] = chain_summary(figures)
    return result


def chain_summary(figures):
    if "chain" not in figures:
        raise StudyError("the figures hold no fan-out-3 chain")
    return chain.summary(figures["chain"], figures["corners"])


def trade(corners, on_off):
    """The pull-up's on/off gain and on-current fall from the short L to the long."""
    plan = PLAN_TRADE
    corner = corners.get(plan["corner"])
    if corner is None:
        raise StudyError(f"no corner {plan['corner']} for the pull-up trade")
    device, short, long = plan["device"], length_key(plan["short"]), length_key(plan["long"])
    ratios = on_off[plan["corner"]][device]
    if ratios[short] is None or ratios[long] is None:
        raise StudyError("the pull-up's off current is near the floor at the trade's lengths")
    drain = [figure(corner, "on", device, length)
             / figure(corner, "off", "none", device, length, "drain", "locked")
             for length in (short, long)]
    return {"ratio_gain": ratios[long] / ratios[short],
            "drain_ratio_gain": drain[1] / drain[0],
            "on_fall": figure(corner, "on", device, short) / figure(corner, "on", device, long)}


def unmet(figures, derived):
    """Every gmin comparison that does not meet AGREEMENT, marked where a cell depends on it."""
    drawn = figures.get("cell_lengths")
    if not drawn:
        raise StudyError("the figures give no cell lengths")
    rows = []
    for name in figures["corners"]:
        for junction in JUNCTIONS:
            for device in DEVICES:
                for terminal in ("drain", "source"):
                    found = derived["agreement"][name][junction][device][terminal]
                    for length, entry in found["lengths"].items():
                        if entry["verdict"] != "meets":
                            rows.append({"corner": name, "junction": junction, "device": device,
                                         "terminal": terminal, "length": length,
                                         "change": entry["change"], "verdict": entry["verdict"],
                                         "cells": length in drawn.get(device, ())})
    return rows


# -----------------------------------------------------------------------------
# Formatting
# -----------------------------------------------------------------------------

def percent(value):
    return f"{checked(value, 'percentage', False) * 100:.2f}%"


def reading(value, noise):
    return si(value) if shown(value, noise) else f"< {si(SHOWN * noise)}"


JUNCTION_NAMES = {"none": "default", "drawn": "drawn"}


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def document(figures, derived=None):
    derived = summary(figures) if derived is None else derived
    run = figures.get("run")
    if not run:
        raise StudyError("the figures name no run")
    corners = figures["corners"]
    locked = figure(figures, "gmin", "locked")
    low = figure(figures, "gmin", "low")
    cpu = figure(figures, "cpu_s")
    vdd = common_vdd(corners)
    columns = [f"`{name}`" for name in DEVICES]
    out = []

    def say(*paragraphs):
        for paragraph in paragraphs:
            out.extend([paragraph, ""])

    out.extend([
        "<!-- " + "-" * 75,
        "     doc/device-study.md : SKY130 device currents at 0.5 V",
        "-" * 76 + " -->",
        f"<!-- Generated by `make device-study` from {SOURCE}; do not edit. -->",
        "",
    ])
    say("# ROLV device study")
    names = ", ".join(f"`{name}`" for name in corners)
    say(f"ROLV pulls down with `nfet_01v8_lvt` and up with `pfet_01v8`, where the kit's hd "
        f"cells use `nfet_01v8` and `pfet_01v8_hvt`. This study measures all four at {vdd:g} V, "
        f"one W = {WIDTH:g} um device for each channel length, at the three corners of the "
        f"locked specification ({names}), and section 6 sets inverters of those devices in "
        f"a fan-out-3 chain. Every figure is taken on the kit's `sky130.lib.spice` with "
        f"gmin = {locked:g} as locked, unless the comparison value of {low:g} is named. "
        f"Every figure below comes from the run {run}, which took {cpu:.1f} CPU seconds in "
        f"all, {figure(figures, 'chain_cpu_s'):.1f} of them in the chain.")

    # 1 -----------------------------------------------------------------------
    say("## 1. Bench")
    say("The devices are listed below.")
    say(table(["Device", "Library", "Role"],
              [[f"`{device.model}`", device.library, device.role]
               for device in DEVICES.values()], ["l", "l", "l"]))
    say("Each corner is one ngspice session holding every device at once. The source and "
        "bulk of every device are at 0 V, and a pfet's drain and gate are taken below them, "
        f"because rounding near {vdd:g} V leaves about 1e-17 A of error in a pfet's bulk current. "
        f"An on device has |Vgs| = |Vds| = {vdd:g} V, and an off device has Vgs = 0 and "
        f"|Vds| = {vdd:g} V. Every terminal has its own 0 V source, so the drain-terminal and "
        "source-terminal currents are measured apart. The kit's subcircuits default to zero "
        "junction area, and every device is simulated that way except in section 3.3 "
        f"(ad = as = {DRAIN_LENGTH:g} W, as Magic extracts the template's drains).",
        f"Within each session gmin was changed with `option gmin`. To confirm that the "
        f"change took effect, the bulk current of every off device must move by "
        f"({locked:g} - {low:g}) x {vdd:g} V to within {SHUNT_TOLERANCE:.0%}. Each device also "
        f"has a numerical floor, the largest KCL residual (drain + gate - source - bulk) of "
        f"its off readings at that corner. A reading below {SHOWN:g} floors is given only "
        f"as a bound, and a gmin comparison is judged only where the floor cannot change "
        f"the verdict. The floors, the gmin shunt error and the CPU time of each corner are "
        f"as follows.")
    rows = [[corner_label(corner)]
            + [f"{figure(corner, 'floor', device):.2e} A" for device in DEVICES]
            + [percent(figure(corner, "shunt_error", positive=False)),
               f"{figure(corner, 'cpu_s', positive=False):.1f}"]
            for corner in corners.values()]
    say(table(["Corner"] + [f"Floor, {column}" for column in columns]
              + ["gmin shunt error", "CPU (s)"], rows))

    # 2 -----------------------------------------------------------------------
    say("## 2. On current")
    say(f"The drain currents per um of width at |Vgs| = |Vds| = {vdd:g} V are as follows.")
    rows = [[corner_label(corner), f"{length:g}"]
            + [si(figure(corner, "on", device, length_key(length))) for device in DEVICES]
            for corner in corners.values() for length in LENGTHS]
    say(table(["Corner", "L (um)"] + columns, rows))
    say("The length (um) at which each device carries the most current is given below.")
    say(table(["Corner"] + columns,
              [[corner_label(corners[name])] + [derived["strongest"][name][device]
                                                for device in DEVICES] for name in corners]))

    say("### 2.1 Cross-check")
    say(f"The `{STEP_DEVICE}` on current at L = {STEP_LENGTH:g} was simulated a second way. "
        f"The same device, its gate at {vdd:g} V, discharges a {si(STEP_CAPACITANCE, 'F')} "
        f"capacitor precharged to {vdd:g} V, and its current is taken as C dV/dt over the first "
        f"{STEP_DROP * 1e3:g} mV. The two must agree within {STEP_TOLERANCE:.0%}, which a "
        f"factor of 2 cannot. The two currents per um compare as follows.")
    rows = []
    for name, corner in corners.items():
        found = derived["step"][name]
        rows.append([corner_label(corner), si(figure(corner, "step", "op")),
                     si(figure(corner, "step", "transient")), f"{found['ratio']:.4f}",
                     "agrees" if found["agrees"] else "disagrees"])
    say(table(["Corner", "Operating point", "C dV/dt", "Ratio", "Verdict"], rows))

    # 3 -----------------------------------------------------------------------
    say("## 3. Off current")
    say(f"ngspice places gmin across every junction. In an off device only the drain "
        f"junction is biased, so gmin adds gmin x {vdd:g} V to the drain terminal and nothing "
        f"to the source terminal. The design review (finding R3) requires the off currents "
        f"at gmin = {locked:g} and {low:g} to agree within {AGREEMENT:.0%}. Each change is "
        f"taken against the {low:g} reading.")
    say("### 3.1 Readings")
    for device in DEVICES:
        say(f"The off currents per um of `{device}` with the kit's default junctions, at "
            f"both gmin values, are as follows.")
        rows = []
        for corner in corners.values():
            noise = figure(corner, "floor", device)
            for length in LENGTHS:
                entry = corner["off"]["none"][device][length_key(length)]
                cells = [corner_label(corner), f"{length:g}"]
                for terminal in ("drain", "source"):
                    values = [figure(entry, terminal, gmin, positive=False)
                              for gmin in ("locked", "low")]
                    change = (percent(disagreement(*values)) if shown(values[1], noise)
                              else "n/a")
                    cells += [reading(values[0], noise), reading(values[1], noise), change]
                rows.append(cells)
        say(table(["Corner", "L (um)", f"Drain, {locked:g}", f"Drain, {low:g}", "Change",
                   f"Source, {locked:g}", f"Source, {low:g}", "Change"], rows))
    say("With zero junction area, BSIM4 gives each junction a fixed saturation current. "
        f"It draws about 10 fA at {vdd:g} V at every temperature and sets the drain off current "
        "wherever the channel leaks less.")

    say("### 3.2 Agreement between the two gmin values")
    say("The worst change over the six lengths with the kit's default junctions, and the "
        "verdict for all six, are as follows.")
    say(agreement_table(corners, derived, "none"), counts(corners, derived, "none"),
        plainly(corners, derived, locked, vdd))

    say("### 3.3 Drawn junctions")
    say("The off bench was repeated with the junctions that Magic extracts from the "
        "template. The worst change and the verdicts are as follows.")
    say(agreement_table(corners, derived, "drawn"), counts(corners, derived, "drawn"))
    say("The off currents per um at L = 0.15 with drawn junctions, at both gmin values, are "
        "as follows.")
    rows = []
    for corner in corners.values():
        for device in DEVICES:
            noise = figure(corner, "floor", device)
            entry = corner["off"]["drawn"][device]["0.15"]
            rows.append([corner_label(corner), f"`{device}`"]
                        + [reading(figure(entry, terminal, gmin, positive=False), noise)
                           for terminal in ("drain", "source") for gmin in ("locked", "low")])
    say(table(["Corner", "Device", f"Drain, {locked:g}", f"Drain, {low:g}",
               f"Source, {locked:g}", f"Source, {low:g}"], rows, ["l", "l", "r", "r", "r", "r"]))

    # 4 -----------------------------------------------------------------------
    say("## 4. On/off ratio")
    say(f"The on/off ratio is taken against the source-terminal off current, which holds "
        f"neither gmin nor junction leakage. It is not given where that current is within "
        f"{SHOWN:g} floors of zero. The on/off ratios at each corner and length are as "
        f"follows.")
    rows = [[corner_label(corners[name]), f"{length:g}"]
            + [ratio(value) if value is not None else "n/a"
               for value in (derived["on_off"][name][device][length_key(length)] for device in DEVICES)]
            for name in corners for length in LENGTHS]
    say(table(["Corner", "L (um)"] + columns, rows))
    plan, found = PLAN_TRADE, derived["trade"]
    say(f"The library was planned with the estimate that the `{plan['device']}` on/off "
        f"ratio at {corner_label(corners[plan['corner']])} grows about "
        f"{plan['ratio_gain']:g} times from L = {plan['short']:g} to L = {plan['long']:g} "
        f"while its on current falls about {plan['on_fall']:g} times. This study finds "
        f"a growth of {ratio(found['ratio_gain'])} times and a fall of "
        f"{ratio(found['on_fall'])} times, {ratio(found['ratio_gain'] / plan['ratio_gain'])} "
        f"and {ratio(found['on_fall'] / plan['on_fall'])} of the estimates. Against the "
        f"drain off current with default junctions the growth is only "
        f"{ratio(found['drain_ratio_gain'])} times, because the fixed junction current of "
        f"section 3.1 then sets the off current at L = {plan['long']:g}.")

    # 5 -----------------------------------------------------------------------
    say("## 5. Comparison with the planning table")
    say(f"The library was planned with the process table below, DC operating points on "
        f"the kit's `sky130.lib.spice` at gmin = 1e-15, which is set against the currents "
        f"of this study. Its off figure is compared with the drain current "
        f"with default junctions at gmin = {locked:g}, and its hvt pfet is taken at L = 0.15.")
    rows = [[corner_label(corners[name]), label, si(entry["plan"]), si(entry["run"]),
             ratio(entry["ratio"])]
            for name in corners for label, entry in derived["plan"][name].items()]
    say(table(["Corner", "Figure", "Planning table", "Run", "Run/table"], rows,
              ["l", "l", "r", "r", "r"]))

    # 6 -----------------------------------------------------------------------
    out.extend(chain.section(lookup(figures, "chain"), derived["chain"], 6))

    # 7 -----------------------------------------------------------------------
    say("## 7. Unmet figures")
    say(*unmet_text(figures, derived, locked))
    return "\n".join(out).rstrip("\n") + "\n"


def common_vdd(corners):
    supplies = {figure(corner, "vdd") for corner in corners.values()}
    if len(supplies) != 1:
        raise StudyError(f"the corners differ in supply: {sorted(supplies)}")
    return supplies.pop()


def agreement_table(corners, derived, junction):
    rows = []
    for name, corner in corners.items():
        for device in DEVICES:
            cells = [corner_label(corner), f"`{device}`"]
            for terminal in ("drain", "source"):
                found = derived["agreement"][name][junction][device][terminal]
                if found["disagreement"] is None:
                    cells += ["n/a", "n/a"]
                else:
                    cells += [percent(found["disagreement"]), found["length"]]
                cells.append(found["verdict"])
            rows.append(cells)
    return table(["Corner", "Device", "Drain change", "at L", "Drain verdict",
                  "Source change", "at L", "Source verdict"], rows,
                 ["l", "l", "r", "r", "l", "r", "r", "l"])


def counts(corners, derived, junction):
    total = len(corners) * len(DEVICES)
    text = []
    for terminal in ("drain", "source"):
        tally = {verdict: 0 for verdict in ("meets", "fails", "unresolved")}
        for name in corners:
            for device in DEVICES:
                tally[derived["agreement"][name][junction][device][terminal]["verdict"]] += 1
        text.append(f"The {terminal} off current meets {AGREEMENT:.0%} at every length for "
                    f"{tally['meets']} of the {total} devices and corners, and fails it at some "
                    f"length for {tally['fails']}.")
        if tally["unresolved"]:
            text.append(f"For {tally['unresolved']} more, no length fails but some reading "
                        f"lies too close to the floor to be judged.")
    return " ".join(text)


def plainly(corners, derived, locked, vdd):
    """Which of the two terminal currents meets the agreement, in words."""
    failed = {terminal: sum(derived["agreement"][name][junction][device][terminal]["verdict"]
                            == "fails" for name in corners for junction in JUNCTIONS
                            for device in DEVICES)
              for terminal in ("drain", "source")}
    text = []
    if failed["source"]:
        cases = "case" if failed["source"] == 1 else "cases"
        text.append(f"The source-terminal off current fails {AGREEMENT:.0%} in "
                    f"{failed['source']} {cases}, listed in section 7.")
    else:
        text.append(f"The source-terminal off current meets {AGREEMENT:.0%} wherever it can be "
                    f"judged, because gmin adds nothing to it.")
    if failed["drain"]:
        cases = "case" if failed["drain"] == 1 else "cases"
        text.append(f"The drain-terminal off current carries gmin x {vdd:g} V = "
                    f"{si(locked * vdd)}, so it can meet {AGREEMENT:.0%} only where the device "
                    f"leaks more than {si(locked * vdd / AGREEMENT)}, and it fails in "
                    f"{failed['drain']} {cases}.")
    else:
        text.append(f"The drain-terminal off current meets {AGREEMENT:.0%} too.")
    return " ".join(text)


def unmet_text(figures, derived, locked):
    rows = derived["unmet"]
    corners = figures["corners"]
    drawn = figures["cell_lengths"]
    paragraphs = []
    cell_rows = [row for row in rows if row["cells"]]
    where = " and ".join(f"`{device}` at L = {', '.join(values)}"
                         for device, values in drawn.items())
    failing = [row for row in cell_rows if row["verdict"] == "fails"]
    if failing:
        paragraphs.append(
            f"The cells draw {where}. At those lengths the locked gmin of {locked:g} does not "
            f"meet the {AGREEMENT:.0%} agreement that the design review (finding R3) requires "
            f"in the cases below, so the cells' off currents at these corners rest partly on "
            f"gmin. Each is an unmet figure of this study.")
    elif cell_rows:
        paragraphs.append(
            f"The cells draw {where}. At those lengths no comparison fails the "
            f"{AGREEMENT:.0%} agreement that the design review (finding R3) requires, but in "
            f"the cases below a reading lies too close to the device's numerical floor for the "
            f"agreement to be shown, so each stays an unmet figure.")
    if cell_rows:
        paragraphs.append(table(
            ["Device", "L (um)", "Corner", "Junctions", "Current", "Change", "Verdict"],
            [[f"`{row['device']}`", row["length"], corner_label(corners[row["corner"]]),
              JUNCTION_NAMES[row["junction"]], row["terminal"],
              percent(row["change"]) if row["change"] is not None else "n/a", row["verdict"]]
             for row in cell_rows], ["l", "r", "l", "l", "l", "r", "l"]))
    else:
        paragraphs.append(f"The cells draw {where}. At those lengths every off current meets "
                          f"the {AGREEMENT:.0%} agreement.")
    grouped = {}
    for row in rows:
        if row["cells"]:
            continue
        group = (row["device"], row["corner"], row["junction"], row["terminal"], row["verdict"])
        grouped.setdefault(group, []).append(row["length"])
    if grouped:
        paragraphs.append("The other comparisons that are not met, at lengths or with "
                          "devices the cells do not use, are listed below.")
        paragraphs.append(table(
            ["Device", "Corner", "Junctions", "Current", "Verdict", "L (um)"],
            [[f"`{device}`", corner_label(corners[name]), JUNCTION_NAMES[junction], terminal,
              verdict, ", ".join(values)]
             for (device, name, junction, terminal, verdict), values in grouped.items()],
            ["l", "l", "l", "l", "l", "l"]))
    failed = [name for name in corners if not derived["step"][name]["agrees"]]
    if failed:
        paragraphs.append(f"The cross-check disagrees by more than {STEP_TOLERANCE:.0%} at "
                          f"{', '.join(corner_label(corners[name]) for name in failed)}.")
    else:
        paragraphs.append(f"The cross-check of section 2.1 agrees within {STEP_TOLERANCE:.0%} "
                          f"at every corner.")
    return paragraphs


def currents(figures):
    """On and off currents per um at the locked gmin, the part that datasheets cite."""
    found = {}
    for name, entry in figures["corners"].items():
        off = entry["off"]["none"]
        found[name] = {device: {
            length: {"on": entry["on"][device][length],
                     "off_drain": off[device][length]["drain"]["locked"],
                     "off_source": off[device][length]["source"]["locked"]}
            for length in entry["on"][device]} for device in DEVICES}
        found[name]["floor"] = {device: entry["floor"][device] for device in DEVICES}
    return {
        "shown": SHOWN,
        "generated": f"by `make device-study` from {SOURCE}; do not edit",
        "run": figures["run"],
        "width_um": figures["width_um"],
        "gmin": figures["gmin"]["locked"],
        "corners": found,
    }


def read_figures(path):
    """The figures of an earlier run; what was derived from them is worked out again."""
    figures = load_json(path, "figures")
    if not isinstance(figures, dict):
        raise StudyError(f"{path} holds no figures")
    figures.pop("derived", None)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("doc", type=pathlib.Path)
    parser.add_argument("--json", type=pathlib.Path, default=FIGURES)
    parser.add_argument("--currents", type=pathlib.Path, default=CURRENTS)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--figures", type=pathlib.Path,
                        help="write the document from earlier figures instead of running; "
                             "the figures and currents files are left alone")
    args = parser.parse_args(argv)

    if args.figures:
        figures = read_figures(args.figures)
        if spice.committed_output(args.doc):
            spice.from_commit(figures.get("run"), f"the figures of {args.figures}", StudyError)
    else:
        figures = run(args.jobs, committed=spice.committed_output(args.doc, args.currents))
    derived = summary(figures)
    text = document(figures, derived)
    chain.require_hand(derived["chain"])

    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    if args.figures:
        print(f"device study: {args.doc} from {args.figures}")
        return
    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps({**figures, "derived": derived}, indent=1) + "\n")
    args.currents.write_text(json.dumps(currents(figures), indent=1) + "\n")
    print(f"device study: {figures['cpu_s']:.1f} CPU s, {args.doc}, {args.json}, {args.currents}")


if __name__ == "__main__":
    main()
