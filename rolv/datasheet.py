# -----------------------------------------------------------------------------
# rolv/datasheet.py : generated tables of the cell datasheets
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

from rolv import (arcs, characterise, latch, layout, lef, liberty, report, sizing, spacing,
                  spice, writes)
from rolv.library import CELLS, DICE_NODES
from rolv.sizing import DEVICE_MODELS, ROOT
from rolv.bench import LEAKAGE_FLOOR, SLEW_PASSES
from rolv.report import corner_label, si, significant, table
from rolv.study import chain
from rolv.study.figures import load_json

LENGTHS = (0.15, 0.18, 0.25, 0.35)

# the two lengths of the library's sizing rule
SIZING_LENGTHS = (0.15, 0.18)

# half a unit in the sixth figure, as rolv.liberty writes an area
AREA_FIGURES = 5e-6

FANOUT = chain.FANOUT
UNIT_LOAD = ("INV_1", "A")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
PG_TYPES = {"primary_power": "power", "primary_ground": "ground",
            "nwell": "n-well bias", "pwell": "p-well bias"}

MARKER = re.compile(r"<!-- (begin|end) ([a-z]+) -->")


class DatasheetError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Number formats
# -----------------------------------------------------------------------------

def finite(value, what):
    return report.finite(value, what, DatasheetError)


def fixed(value, scale):
    value = finite(value, "figure") / scale
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.2e}"
    return significant(value)


# Liberty units are ns, pF, pJ and nW.
def time_text(nanoseconds):
    return si(nanoseconds * liberty.TIME, "s")


def load_text(picofarads):
    return f"{femtofarads(picofarads)} fF"


def femtofarads(picofarads):
    return fixed(picofarads * liberty.CAPACITANCE, 1e-15)


def femtojoules(picojoules):
    return fixed(picojoules * liberty.ENERGY, 1e-15)


def power_text(nanowatts):
    watts = finite(nanowatts, "leakage") * liberty.POWER
    if watts == 0:
        return "0 W"
    if abs(watts) < LEAKAGE_FLOOR:
        return f"< {si(LEAKAGE_FLOOR, 'W')}"
    return si(watts, "W")


def energy_text(joules, bound=False):
    value = fixed(joules, 1e-15)
    return f"< {value}" if bound else value


def length_text(value):
    return f"{round(value, 4):g}"


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def device_currents(path, corners):
    """Device currents per um, checked for every corner, device and length used."""
    data = load_json(path, "device currents", DatasheetError)
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} holds no device currents")
    spice.from_commit(data.get("run"), f"the device currents of {path}", DatasheetError)
    for corner in corners:
        for model in DEVICE_MODELS.values():
            resolved_floor(data, corner["name"], model)
            for length in LENGTHS:
                for kind in ("on", "off_source"):
                    current(data, corner["name"], model, length, kind)
    return data


def resolved_floor(data, corner, model):
    """The least current the device study resolves for a device at a corner."""
    shown = finite(data.get("shown"), "device currents, shown floors")
    entry = data.get("corners", {}).get(corner, {})
    if not isinstance(entry, dict) or model not in entry.get("floor", {}):
        raise DatasheetError(f"device currents lack the floor of {model} at {corner}")
    value = finite(entry["floor"][model], f"{corner} {model} floor")
    if value <= 0 or shown <= 0:
        raise DatasheetError(f"{corner} {model} floor is not above zero")
    return shown * value


def off_text(value, bound):
    return si(value, "A") if value >= bound else f"< {si(bound, 'A')}"


def current(data, corner, model, length, kind="on"):
    """One current per um of width; a missing or garbled entry raises."""
    entry = data.get("corners", {})
    for step in (corner, model, length_text(length), kind):
        if not isinstance(entry, dict) or step not in entry:
            raise DatasheetError(f"device currents lack {corner} {model} L {length:g} {kind}")
        entry = entry[step]
    value = finite(entry, f"{corner} {model} L {length:g} {kind}")
    if value <= 0:
        raise DatasheetError(f"{corner} {model} L {length:g} {kind} is not above zero")
    return value


@dataclass
class Sources:
    corners: list
    libraries: dict           # corner name -> cell name -> read_cells entry
    run: str
    currents: dict
    sizes: dict
    site: tuple
    frames: dict              # cell name -> (width, height)
    spacing: dict = None      # DICE cell name -> rolv.spacing.measure result
    writes: dict = None       # the latch write study


def load(root=ROOT, names=None, folder=None):
    """The sources of the datasheets; folder holds the Liberty files and their run
    note, the committed lib/ unless given."""
    corners = spice.corners()
    folder = folder or root / "lib"
    libraries = {}
    for corner in corners:
        path = folder / f"rolv_{corner['name']}.lib"
        try:
            found = liberty.read_cells(path.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"no Liberty {path}") from None
        if found["name"] != f"rolv_{corner['name']}":
            raise DatasheetError(f"{path} holds library {found['name']}")
        libraries[corner["name"]] = found["cells"]
    names = names or list(CELLS)
    return Sources(
        corners=corners,
        libraries=libraries,
        run=characterise.run_of(folder / "run.txt"),
        currents=device_currents(root / "doc" / "device-currents.json", corners),
        sizes=sizing.load(root / "cells" / "sizing.toml"),
        site=lef.file_size(root / "lef" / "rolv12t_site.lef"),
        frames={name: lef.file_size(root / "lef" / f"{name}.lef") for name in names},
        spacing={name: node_spacing(name) for name in names if dice(name)},
        writes=(write_study(root / "doc" / "latch-writes.json")
                if any(CELLS[name].role == "latch" for name in names) else None))


# -----------------------------------------------------------------------------
# Liberty checks
# -----------------------------------------------------------------------------

def liberty_cell(cells, name, corner):
    """One cell of one corner's Liberty, held against the library's pins and arcs."""
    cell = CELLS[name]
    if name not in cells:
        raise DatasheetError(f"{corner} Liberty has no cell {name}")
    found = cells[name]
    where = f"{name} at {corner}"

    expected = {pin: "input" for pin in cell.inputs} | {pin: "output" for pin in cell.outputs}
    directions = {pin: entry["direction"] for pin, entry in found["pins"].items()}
    if directions != expected:
        raise DatasheetError(f"{where} has pins {directions}, not {expected}")
    for pin in cell.outputs:
        if f'"{found["pins"][pin]["function"]}"' != liberty.function(cell.function[pin]):
            raise DatasheetError(f"{where} {pin} has function {found['pins'][pin]['function']}")

    states = set(leakage_states(cell))
    if set(found["states"]) != states:
        raise DatasheetError(f"{where} has leakage for {sorted(found['states'])}, "
                             f"not for every input state {sorted(states)}")

    expected_arcs = set(cell_arcs(cell))
    written = {(pin, related, when) for pin, entry in found["pins"].items()
               for related, when in entry["arcs"]}
    if written != expected_arcs:
        raise DatasheetError(f"{where} has arcs {sorted(written, key=str)}, "
                             f"not {sorted(expected_arcs, key=str)}")
    for pin, related, when in sorted(expected_arcs, key=str):
        tables = found["pins"][pin]["arcs"][(related, when)]
        missing = set(liberty.TABLES + liberty.POWERS) - set(tables)
        if missing:
            raise DatasheetError(f"{where} {related}->{pin} lacks {', '.join(sorted(missing))}")
    if cell.role == "latch":
        latch_groups(found, cell, where)
    return found


def cell_arcs(cell):
    """(pin, related, when) of every arc the Liberty must hold for a record."""
    if cell.role == "latch":
        return [(arc.pin, arc.related, arc.when) for arc in latch.latch_arcs(cell)]
    return [(arc.pin, arc.related, arc.when) for arc in arcs.sensitised(cell)]


def leakage_states(cell):
    """The Liberty's leakage conditions of a record, in the characteriser's order. A
    latch's states name the stored value as Q."""
    if cell.role == "latch":
        order = cell.inputs + cell.outputs
        return [latch.when(state, order) for state in latch.leakage_states(cell)]
    if not cell.inputs:
        return []
    return [arcs.when(state) for state in arcs.states(cell.inputs)]


def constraint_kinds(cell):
    """The setup and hold timing types of a latch, both against its closing edge."""
    held = latch.storage(cell)
    return {kind: f"{kind}_{'falling' if held.open else 'rising'}" for kind in ("setup", "hold")}


def pulse_phase(cell):
    return "high" if latch.storage(cell).open else "low"


def latch_groups(found, cell, where):
    """The latch group, the clock, the pulse width and the setup and hold tables."""
    held = latch.storage(cell)
    if found["latch"] != {"enable": held.enable, "data_in": held.data}:
        raise DatasheetError(f"{where} has latch group {found['latch']}, not enable "
                             f"{held.enable} and data_in {held.data}")
    gate = found["pins"][held.gate]
    if not gate["clock"]:
        raise DatasheetError(f"{where} {held.gate} is not marked as a clock")
    phase = pulse_phase(cell)
    if phase not in gate["min_pulse_width"]:
        raise DatasheetError(f"{where} {held.gate} has no min_pulse_width_{phase}")
    constraints = found["pins"][held.data]["constraints"]
    expected = {(held.gate, kind) for kind in constraint_kinds(cell).values()}
    if set(constraints) != expected:
        raise DatasheetError(f"{where} {held.data} has constraints {sorted(constraints)}, "
                             f"not {sorted(expected)}")
    for key in sorted(expected):
        missing = [kind for kind in liberty.CONSTRAINTS if kind not in constraints[key]]
        if missing:
            raise DatasheetError(f"{where} {key[1]} lacks {', '.join(missing)}")
        grid = constraints[key][liberty.CONSTRAINTS[0]]
        for kind, table_ in constraints[key].items():
            if (table_.index_1, table_.index_2) != (grid.index_1, grid.index_2):
                raise DatasheetError(f"{where} {key[1]} {kind} has a grid of its own")


def middle_index(axis):
    if len(axis) % 2 == 0:
        raise DatasheetError(f"an index of {len(axis)} points has no middle")
    return len(axis) // 2


# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

def transistors(name, sizes):
    netlist = CELLS[name].netlist
    own = sizes.get(name, {})
    names = [device for device, _ in netlist]
    if set(names) != set(own):
        raise DatasheetError(f"{name} netlist has {sorted(names)}, sizing table {sorted(own)}")
    return [(own[device], terminals.split()) for device, terminals in netlist]


def drivers(netlist):
    """Devices whose drain or source is on each net other than a supply."""
    nets = {}
    for device, terminals in netlist:
        drain, _, source, _ = terminals.split()
        for net in dict.fromkeys((drain, source)):
            if net not in SUPPLIES:
                nets.setdefault(net, []).append(device)
    return nets


def gates(netlist):
    return {name: terminals.split()[1] for name, terminals in netlist}


def stage_outputs(netlist, outputs):
    """Nets that drive a gate or leave the cell, in netlist order. Other nets lie inside stacks."""
    inputs = set(gates(netlist).values())
    return [net for net in drivers(netlist) if net in inputs or net in outputs]


def strength(devices, sizes, currents, corner):
    """Sum of W x nf x on current per um over the devices."""
    return sum(sizes[device].w * sizes[device].nf
               * current(currents, corner, DEVICE_MODELS[sizes[device].device], sizes[device].l)
               for device in devices)


def paths(netlist, sizes, net, device, rail, stops=()):
    """Every chain of one device type from the rail to the net through channels, rail first."""
    found = []

    def walk(node, chain, seen):
        for name, terminals in netlist:
            drain, _, source, _ = terminals.split()
            if name in chain or sizes[name].device != device or node not in (drain, source):
                continue
            other = source if node == drain else drain
            if other == rail:
                found.append((name, *chain))
            elif other not in seen and other not in SUPPLIES and other not in stops:
                walk(other, (name, *chain), seen | {other})

    walk(net, (), {net})
    return found


def path_current(path, sizes, currents, corner):
    """Series estimate of a chain: 1 / sum of 1 / I over its devices."""
    return 1 / sum(1 / strength([device], sizes, currents, corner) for device in path)


def weakest(found, sizes, currents, corner):
    """The chain of least current and that current, the first of equals."""
    if not found:
        raise DatasheetError("no path to pick the weakest from")
    rated = [(path, path_current(path, sizes, currents, corner)) for path in found]
    return min(rated, key=lambda item: item[1])


def pulls(netlist, sizes, outputs):
    """(net, pull-up paths, pull-down paths) for every stage output."""
    nets = stage_outputs(netlist, outputs)
    found = []
    for net in nets:
        stops = [other for other in nets if other != net]
        found.append((net, paths(netlist, sizes, net, "pfet", "VPWR", stops),
                      paths(netlist, sizes, net, "nfet", "VGND", stops)))
    return found


def stage_inputs(netlist, ups, downs):
    """Gate nets of the devices on a stage's paths, in netlist order."""
    on_paths = {device for path in ups + downs for device in path}
    gate = gates(netlist)
    return list(dict.fromkeys(gate[name] for name, _ in netlist if name in on_paths))


def stages(netlist, sizes, currents, corners, outputs):
    """(net, input, corner, pull-up, pull-down, I_p, I_n) for every stage output pulled both
    ways and every input of that stage, from the weakest paths through the input's devices."""
    gate = gates(netlist)
    rows = []
    for net, ups, downs in pulls(netlist, sizes, outputs):
        if not ups or not downs:
            continue
        for pin in stage_inputs(netlist, ups, downs):
            through = [[path for path in found if any(gate[device] == pin for device in path)]
                       for found in (ups, downs)]
            for corner in corners:
                up, up_current = weakest(through[0], sizes, currents, corner)
                down, down_current = weakest(through[1], sizes, currents, corner)
                rows.append((net, pin, corner, up, down, up_current, down_current))
    return rows


def single(netlist, sizes, currents, corners, outputs):
    """(net, corner, path, current) for every stage output pulled one way only."""
    rows = []
    for net, ups, downs in pulls(netlist, sizes, outputs):
        if bool(ups) == bool(downs):
            continue
        for corner in corners:
            rows.append((net, corner, *weakest(ups or downs, sizes, currents, corner)))
    return rows


# -----------------------------------------------------------------------------
# Generated blocks
# -----------------------------------------------------------------------------

def runs_block(name, sources):
    if CELLS[name].netlist:
        return (f"Every Liberty figure below comes from the run {sources.run}, and every "
                f"device current from the run {sources.currents['run']} of the ROLV device "
                "study.")
    return f"Every Liberty figure below comes from the run {sources.run}."


def pins_block(name, sources):
    cell = CELLS[name]
    first = sources.libraries[sources.corners[0]["name"]][name]
    clocked = cell.role == "latch"
    rows = []
    for pin in cell.inputs + cell.outputs:
        # a bare | would split the Markdown cell
        function = cell.function.get(pin, "n/a").replace("|", "\\|")
        entry = first["pins"][pin]
        rows.append([pin, entry["direction"]] + (["yes" if entry["clock"] else "no"]
                                                 if clocked else []) + [function])
    for pin, kind in first["supplies"].items():
        if kind not in PG_TYPES:
            raise DatasheetError(f"{name} supply {pin} has type {kind}")
        rows.append([pin, PG_TYPES[kind]] + (["n/a"] if clocked else []) + ["n/a"])
    if clocked:
        group = first["latch"]
        out = [f"The pins of {name}, with their direction, clock attribute and function in "
               "the Liberty, are as follows. The Liberty's latch group stores "
               f"{group['data_in']} in IQ while its enable {group['enable']} is true.", "",
               table(["Pin", "Direction", "Clock", "Function"], rows,
                     ["l", "l", "l", "l"]), ""]
    else:
        out = [f"The pins of {name}, with their direction and function in the Liberty, are "
               "as follows.", "",
               table(["Pin", "Direction", "Function"], rows, ["l", "l", "l"]), ""]

    if not cell.inputs:
        out.append(f"{name} has no input pin, so the Liberty gives no pin capacitance.")
        return "\n".join(out)
    rows = []
    for corner in sources.corners:
        cells = sources.libraries[corner["name"]]
        for pin in cell.inputs:
            capacitance = cells[name]["pins"][pin]["capacitance"]
            rows.append([corner_label(corner), pin, femtofarads(capacitance["rise"]),
                         femtofarads(capacitance["fall"])])
    out += ["The input capacitance of each pin at each corner, for a rising and a falling "
            "input, is as follows.", "",
            table(["Corner", "Pin", "Rise (fF)", "Fall (fF)"], rows, ["l", "l", "r", "r"])]
    return "\n".join(out)


def size_block(name, sources):
    width, height = sources.frames[name]
    site_width, site_height = sources.site
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6 or abs(height - site_height) > 1e-6:
        raise DatasheetError(f"{name} is {width} x {height} um, not whole rolv12t sites")
    area = width * height
    # Liberty areas carry six significant figures, so one over 100 um2 keeps three decimals
    tolerance = max(1e-4, AREA_FIGURES * area)
    for corner, cells in sources.libraries.items():
        if abs(cells[name]["area"] - area) > tolerance:
            raise DatasheetError(f"{name} area is {cells[name]['area']} um2 in the {corner} "
                                 f"Liberty and {area:.4f} um2 in its LEF")
    return "\n".join([
        f"The size of {name} is taken from its LEF abstract, on the {site_width:.2f} x "
        f"{site_height:.2f} um rolv12t site.", "",
        table(["Width (um)", "Height (um)", "Sites", "Area (um2)"],
              [[f"{width:.2f}", f"{height:.2f}", str(round(sites)), f"{area:.4f}"]],
              ["r", "r", "r", "r"])])


def transistors_block(name, sources):
    rows = []
    for size, terminals in transistors(name, sources.sizes):
        rows.append([size.name, f"`{size.model}`", " ".join(terminals), length_text(size.w),
                     str(size.nf), length_text(size.w * size.nf), length_text(size.l), size.why])
    return "\n".join([
        f"The transistors of {name} are listed below from the sizing table, with their "
        "drain, gate, source and bulk nets.", "",
        table(["Device", "Model", "Nets (d g s b)", "W per finger (um)", "Fingers",
               "Total W (um)", "L (um)", "Reason"],
              rows, ["l", "l", "l", "r", "r", "r", "r", "l"])])


SERIES = ("A path of several devices in series is taken to carry 1 / (1 / I_1 + 1 / I_2 + "
          "...), an estimate from the currents of each device at full bias.")


def ratio_block(name, sources):
    cell = CELLS[name]
    netlist, sizes = cell.netlist, sources.sizes[name]
    labels = {corner["name"]: corner_label(corner) for corner in sources.corners}
    names = [corner["name"] for corner in sources.corners]
    out = []
    balanced = stages(netlist, sizes, sources.currents, names, cell.outputs)
    if balanced:
        rows = [[net, pin, labels[corner], ", ".join(up), ", ".join(down), si(up_current, "A"),
                 si(down_current, "A"), significant(up_current / down_current)]
                for net, pin, corner, up, down, up_current, down_current in balanced]
        if all(len(up) == len(down) == 1 for _, _, _, up, down, _, _ in balanced):
            lead = ("Each stage output balances the on current of its pull-up against that of "
                    "its pull-down. The currents below are W x nf times the on current per um "
                    "at the device's L.")
        else:
            lead = ("Each stage output balances, for each of its inputs, the weakest pull-up "
                    "path against the weakest pull-down path through that input's devices, "
                    "each path named by its devices from the rail to the net. A device "
                    "carries W x nf times the on current per um at its L. " + SERIES)
        out += [lead, "",
                table(["Net", "Input", "Corner", "Pull-up", "Pull-down", "I_p", "I_n",
                       "I_p / I_n"], rows, ["l", "l", "l", "l", "l", "r", "r", "r"])]
    alone = single(netlist, sizes, sources.currents, names, cell.outputs)
    if alone:
        rows = [[net, labels[corner], ", ".join(path), si(value, "A")]
                for net, corner, path, value in alone]
        if out:
            out.append("")
        lead = ("The nets driven by one device type are held by the on current below, "
                "W x nf times the on current per um at the device's L.")
        if any(len(path) > 1 for _, _, path, _ in alone):
            lead += " " + SERIES
        out += [lead, "",
                table(["Net", "Corner", "Device", "On current"], rows, ["l", "l", "l", "r"])]
    return "\n".join(out)


def other_length(length):
    """The other of the library's two lengths."""
    if length not in SIZING_LENGTHS:
        raise DatasheetError(f"L = {length:g} um is neither of the library's lengths")
    return SIZING_LENGTHS[1 - SIZING_LENGTHS.index(length)]


def length_block(name, sources):
    """Each transistor's on and off current at its L, and at the other pitch length."""
    # devices of one model, W, nf and L carry the same currents
    alike = {}
    for size, _ in transistors(name, sources.sizes):
        alike.setdefault((size.device, size.w, size.nf, size.l), []).append(size)
    rows = []
    for group in alike.values():
        size = group[0]
        model = DEVICE_MODELS[size.device]
        other = other_length(size.l)
        width = size.w * size.nf
        for corner in sources.corners:
            bound = resolved_floor(sources.currents, corner["name"], model)
            found = {}
            for length in (size.l, other):
                found[length] = (current(sources.currents, corner["name"], model, length),
                                 current(sources.currents, corner["name"], model, length,
                                         "off_source"))
            (on, off), (on_other, off_other) = found[size.l], found[other]
            shown = off >= bound and off_other >= bound
            rows.append([", ".join(each.name for each in group), corner_label(corner),
                         length_text(size.l),
                         si(on * width, "A"), off_text(off * width, bound * width),
                         length_text(other), significant(on_other / on),
                         significant(off_other / off) if shown else "n/a"])
    lead = ("Each transistor's on and off current at its drawn L, W x nf times the current "
            "per um, is set below against the other of the library's two lengths. The "
            "last two columns divide the other length's current by the drawn one's. An off "
            f"current within {finite(sources.currents['shown'], 'shown floors'):g} numerical "
            "floors of zero is given only as a bound, as in the device study, and its ratio is "
            "not given.")
    if any(len(group) > 1 for group in alike.values()):
        lead += " Devices of the same model, W, fingers and L share a row."
    return "\n".join([
        lead, "",
        table(["Device", "Corner", "L (um)", "On", "Off, source", "Other L (um)",
               "On there", "Off there"], rows, ["l", "l", "r", "r", "r", "r", "r", "r"])])


def arc_label(pin, related, when, edge=None):
    if edge:
        return f"{related} {edge} to {pin}"
    return f"{related} to {pin}" + (f" when {when}" if when else "")


def several(name):
    return len(cell_arcs(CELLS[name])) > 1


def opening_edges(name):
    """The gate of a latch and the edge that opens it, as arc labels name it."""
    cell = CELLS[name]
    if cell.role != "latch":
        return {}
    held = latch.storage(cell)
    return {held.gate: "rising" if held.open else "falling"}


def arc_tables(name, sources, corner):
    """(label, tables) of every arc at one corner. The tables of an arc share one grid,
    and a split grid keeps the middle point of the others. A latch's two arcs have grids
    of their own, each taken at its own middle."""
    found = sources.libraries[corner["name"]][name]
    edges = opening_edges(name)
    listed, middle = [], None
    for pin, entry in found["pins"].items():
        for (related, when), tables in sorted(entry["arcs"].items(), key=str):
            label = arc_label(pin, related, when, edges.get(related))
            missing = [kind for kind in liberty.TABLES + liberty.POWERS if kind not in tables]
            if missing:
                raise DatasheetError(f"{name} {label} at {corner['name']} lacks "
                                     f"{', '.join(missing)}")
            grid = tables["cell_rise"]
            for kind, table_ in tables.items():
                if (table_.index_1, table_.index_2) != (grid.index_1, grid.index_2):
                    raise DatasheetError(
                        f"{name} {label} {kind} at {corner['name']} has a grid of its own")
            centre = (grid.index_1[middle_index(grid.index_1)],
                      grid.index_2[middle_index(grid.index_2)])
            if middle is None or edges:
                middle = centre
            elif centre != middle:
                raise DatasheetError(f"{name} {label} at {corner['name']} has its middle at "
                                     f"{centre}, not at {middle} as the other arcs")
            listed.append((label, tables))
    if not listed:
        raise DatasheetError(f"{name} at {corner['name']} has no arc")
    return listed


def points(name, sources, corner):
    """Middle slew of every arc, at the first, middle and last load of a lone arc, or at
    the middle load where there are several."""
    for label, tables in arc_tables(name, sources, corner):
        grid = tables["cell_rise"]
        middle = middle_index(grid.index_2)
        loads = (middle,) if several(name) else (0, middle, len(grid.index_2) - 1)
        yield label, tables, middle_index(grid.index_1), loads


def slowest(measured):
    """The (label, rise, fall) of the greatest slower delay, the first of equals."""
    if not measured:
        raise DatasheetError("no arc to pick the slowest from")
    return max(measured, key=lambda arc: max(arc[1], arc[2]))


def timing_block(name, sources):
    rows = []
    for corner in sources.corners:
        for arc, tables, slew, loads in points(name, sources, corner):
            grid = tables["cell_rise"]
            for load in loads:
                rows.append([corner_label(corner), arc, time_text(grid.index_1[slew]),
                             load_text(grid.index_2[load])]
                            + [time_text(tables[kind].values[slew][load])
                               for kind in ("cell_rise", "cell_fall", "rise_transition",
                                            "fall_transition")])
    if CELLS[name].role == "latch":
        (gate, edge), = opening_edges(name).items()
        lead = ("The delays and output transitions of both arcs at the middle input slew and "
                "the middle load of each arc's own grid at each corner are as follows. D to Q "
                f"is timed while the latch is transparent, and the {edge} edge of {gate} "
                "opens it with Q rising for D = 1 and falling for D = 0. Rise and fall name "
                "the edge of the output.")
    elif several(name):
        lead = ("The delays and output transitions of every arc at the middle input slew and "
                "the middle load of each corner's grid are as follows. Rise and fall name the "
                "edge of the output.")
    else:
        lead = ("The delays and output transitions at the middle input slew of each corner's "
                "grid and at its first, middle and last load are as follows. Rise and fall "
                "name the edge of the output.")
    return "\n".join([
        lead, "",
        table(["Corner", "Arc", "Input slew", "Load", "Rise delay", "Fall delay",
               "Rise transition", "Fall transition"],
              rows, ["l", "l", "r", "r", "r", "r", "r", "r"])])


def energy_block(name, sources):
    rows = []
    for corner in sources.corners:
        for arc, tables, slew, loads in points(name, sources, corner):
            grid = tables["rise_power"]
            for load in loads:
                rows.append([corner_label(corner), arc, time_text(grid.index_1[slew]),
                             load_text(grid.index_2[load]),
                             femtojoules(tables["rise_power"].values[slew][load]),
                             femtojoules(tables["fall_power"].values[slew][load])])
    return "\n".join([
        "The internal energy per output edge at the same points is as follows.", "",
        table(["Corner", "Arc", "Input slew", "Load", "Rise energy (fJ)", "Fall energy (fJ)"],
              rows, ["l", "l", "r", "r", "r", "r"])])


def leakage_block(name, sources):
    cell = CELLS[name]
    if cell.role == "latch":
        return latch_leakage_block(name, sources)
    rows = []
    for corner in sources.corners:
        found = sources.libraries[corner["name"]][name]
        label = corner_label(corner)
        if cell.inputs:
            for condition in leakage_states(cell):
                rows.append([label, condition, power_text(found["states"][condition])])
            rows.append([label, "mean", power_text(found["leakage"])])
        else:
            rows.append([label, power_text(found["leakage"])])
    if cell.inputs:
        return "\n".join([
            "The leakage power for every input state at each corner, and its mean (the "
            "cell_leakage_power of the Liberty), is as follows.", "",
            table(["Corner", "Input state", "Leakage"], rows, ["l", "l", "r"])])
    return "\n".join([
        f"The leakage power of {name} at each corner is as follows.", "",
        table(["Corner", "Leakage"], rows, ["l", "r"])])


UNRESOLVED = "unresolved"


def state_text(nanowatts):
    """A latch state's leakage. A held state is read from a ringing supply current, so
    a reading under the floor, negative ones included, resolves nothing."""
    if finite(nanowatts, "leakage") * liberty.POWER < LEAKAGE_FLOOR:
        return UNRESOLVED
    return power_text(nanowatts)


def latch_leakage(found, cell):
    """The mean leakage of a latch in nW, or None when a state is unresolved."""
    if any(state_text(found["states"][condition]) == UNRESOLVED
           for condition in leakage_states(cell)):
        return None
    return found["leakage"]


def latch_leakage_block(name, sources):
    cell = CELLS[name]
    held = latch.storage(cell)
    order = cell.inputs + cell.outputs
    rows = []
    for corner in sources.corners:
        found = sources.libraries[corner["name"]][name]
        label = corner_label(corner)
        for state in latch.leakage_states(cell):
            condition = latch.when(state, order)
            phase = "transparent" if state[held.gate] == held.open else "holding"
            rows.append([label, condition, phase, state_text(found["states"][condition])])
        mean = latch_leakage(found, cell)
        rows.append([label, "mean", "", UNRESOLVED if mean is None else power_text(mean)])
    return "\n".join([
        f"The leakage power at each corner is given below for the states of the Liberty, "
        f"in which {held.output} names the stored value, and for their mean (the "
        f"cell_leakage_power of the Liberty). A state that reads under {si(LEAKAGE_FLOOR, 'W')}, "
        "or below zero, is not resolved by its operating point and no figure is given for it "
        "or for the mean.", "",
        table(["Corner", "State", "Latch", "Leakage"], rows, ["l", "l", "l", "r"])])


def unit_load(sources, corner):
    """The load of FANOUT unit inputs at one corner, in pF."""
    cell, pin = UNIT_LOAD
    found = sources.libraries[corner].get(cell)
    if found is None or pin not in found["pins"]:
        raise DatasheetError(f"the {corner} Liberty has no {cell} {pin} for the fan-out load")
    capacitance = found["pins"][pin]["capacitance"]
    return FANOUT * max(capacitance["rise"], capacitance["fall"])


def unit_slew(sources, corner):
    """The slew INV_1 gives into FANOUT of its own inputs when driven by itself, in ns."""
    cell, pin = UNIT_LOAD
    load = unit_load(sources, corner)
    tables = sources.libraries[corner][cell]["pins"]
    timed = [entry for entry in tables.values() if entry["arcs"]]
    if len(timed) != 1 or len(timed[0]["arcs"]) != 1:
        raise DatasheetError(f"{cell} at {corner} must have exactly one arc")
    (found,) = timed[0]["arcs"].values()
    grid = found["rise_transition"]
    slew = grid.index_1[middle_index(grid.index_1)]
    try:
        for _ in range(SLEW_PASSES):
            slew = sum(characterise.interpolate(grid.index_1, grid.index_2, found[kind].values,
                                                slew, load)
                       for kind in ("rise_transition", "fall_transition")) / 2
    except characterise.CharacterisationError as error:
        raise DatasheetError(f"{cell}'s own slew at {corner} leaves its table: {error}") from None
    return slew


def operation_block(name, sources):
    """Energy of one operation at the planning clock, beside the delay."""
    cell = CELLS[name]
    period = si(chain.PERIOD, "s")
    rows = []
    if not cell_arcs(cell):
        for corner in sources.corners:
            watts = sources.libraries[corner["name"]][name]["leakage"] * liberty.POWER
            bound = watts != 0 and abs(watts) < LEAKAGE_FLOOR
            energy = (LEAKAGE_FLOOR if bound else watts) * chain.PERIOD
            rows.append([corner_label(corner), power_text(watts / liberty.POWER),
                         energy_text(energy, bound)])
        return "\n".join([
            f"{name} never switches, so its energy per operation at the planning clock of "
            f"{chain.CLOCK / 1e3:g} kHz is its leakage over one period of {period}.", "",
            table(["Corner", "Leakage", "Energy per op (fJ)"], rows, ["l", "r", "r"])])

    for corner in sources.corners:
        found = sources.libraries[corner["name"]][name]
        watts = found["leakage"] * liberty.POWER
        load = unit_load(sources, corner["name"])
        slew = unit_slew(sources, corner["name"])
        measured, cycles = [], []
        for arc, tables, _, _ in points(name, sources, corner):
            grid = tables["cell_rise"]
            at = {kind: characterise.interpolate(grid.index_1, grid.index_2,
                                                 tables[kind].values, slew, load)
                  for kind in ("cell_rise", "cell_fall", "rise_power", "fall_power")}
            measured.append((arc, at["cell_rise"] * liberty.TIME, at["cell_fall"] * liberty.TIME))
            cycles.append((at["rise_power"] + at["fall_power"]) * liberty.ENERGY
                          + load * liberty.CAPACITANCE * corner["vdd"] ** 2)
        arc, rise, fall = slowest(measured)
        edge, delay = ("rise", rise) if rise >= fall else ("fall", fall)
        cycle = sum(cycles) / len(cycles)
        energy = chain.operation_energy(cycle, max(watts, 0.0))
        rows.append([corner_label(corner), arc, time_text(slew), load_text(load),
                     f"{edge} {si(delay, 's')}", energy_text(cycle),
                     power_text(found["leakage"]), energy_text(energy),
                     f"{max(watts, 0.0) * chain.PERIOD / energy:.0%}"])
    unit, pin = UNIT_LOAD
    lead = (f"The energy of one operation at the planning clock of {chain.CLOCK / 1e3:g} kHz "
            f"is {chain.ACTIVITY:g} times the energy of one rise and one fall of the output, its "
            f"load charged, plus the leakage over one period of {period}. Each corner's load is "
            f"{FANOUT} {unit} {pin} inputs, and its input slew is the one {unit} gives into that "
            f"load when driven by its own output slew, found in {SLEW_PASSES} passes. The slower "
            "delay is taken at the same point.")
    heading = "Arc"
    if several(name):
        count = len(cell_arcs(cell))
        lead += (f" Each corner gives the slowest of the {count} arcs there, the one whose "
                 "slower delay is the greatest, and the energy of one rise and one fall is the "
                 f"mean over the {count} arcs.")
        heading = "Slowest arc"
    return "\n".join([
        lead, "",
        table(["Corner", heading, "Input slew", "Load", "Slower delay", "Energy per cycle (fJ)",
               "Leakage", "Energy per op (fJ)", "Leakage share"],
              rows, ["l", "l", "r", "r", "r", "r", "r", "r", "r"])])


def summary_block(name, sources):
    rows = []
    for corner in sources.corners:
        leakage = sources.libraries[corner["name"]][name]["leakage"]
        measured, energies, at = [], [], {}
        for arc, tables, slew, loads in points(name, sources, corner):
            load = loads[len(loads) // 2]
            measured.append((arc, tables["cell_rise"].values[slew][load],
                             tables["cell_fall"].values[slew][load]))
            energies.append(tables["rise_power"].values[slew][load]
                            + tables["fall_power"].values[slew][load])
            at[arc] = (tables["cell_rise"].index_1[slew], tables["cell_rise"].index_2[load])
        arc, rise, fall = slowest(measured)
        if CELLS[name].role == "latch":
            mean = latch_leakage(sources.libraries[corner["name"]][name], CELLS[name])
            leakage_text = UNRESOLVED if mean is None else power_text(mean)
        else:
            leakage_text = power_text(leakage)
        rows.append([corner_label(corner), arc, time_text(at[arc][0]), load_text(at[arc][1]),
                     time_text(rise), time_text(fall),
                     femtojoules(sum(energies) / len(energies)), leakage_text])
    count = len(cell_arcs(CELLS[name]))
    if CELLS[name].role == "latch":
        lead = ("Delay, energy and leakage are set side by side below for the middle of each "
                f"arc's grid. Each corner gives the slower of the {count} arcs there, the one "
                "whose slower delay is the greater, at its own middle point. The energy is "
                f"that of one rise and one fall of the output, the mean over the {count} arcs, "
                "and the leakage is the mean over the states of the leakage table, unresolved "
                "where a state is.")
        heading = "Slower arc"
    elif several(name):
        lead = ("Delay, energy and leakage are set side by side below for the middle of each "
                f"grid. Each corner gives the slowest of the {count} arcs there, the one whose "
                "slower delay is the greatest. The energy is that of one rise and one fall of "
                f"the output, the mean over the {count} arcs, and the leakage is the mean over "
                "the input states.")
        heading = "Slowest arc"
    else:
        lead = ("Delay, energy and leakage are set side by side below for the middle of each "
                "grid. The energy is that of one rise and one fall of the output, and the "
                "leakage is the mean over the input states.")
        heading = "Arc"
    return "\n".join([
        lead, "",
        table(["Corner", heading, "Input slew", "Load", "Rise delay", "Fall delay",
               "Energy, rise + fall (fJ)", "Leakage"],
              rows, ["l", "l", "r", "r", "r", "r", "r", "r"])])


# -----------------------------------------------------------------------------
# Latch blocks
# -----------------------------------------------------------------------------

def latch_stacks(cell):
    """(node, stack, pull-up, pull-down) for the write and the keeper of every written
    node, each path as its devices from the rail to the node."""
    found = writes.devices(cell)
    data = writes.data_nets(cell, found)
    nodes = sorted(writes.written_nodes(found, data))
    if not nodes:
        raise DatasheetError(f"{cell.name} has no node written from {cell.storage[2]}")
    rows = []
    for node in nodes:
        stacks = [writes.stack_to(found, node, device) for device in found
                  if device.touches(node)]
        if None in stacks:
            raise DatasheetError(f"{cell.name} {node} is reached by a device outside a "
                                 "two-device stack")
        for role in ("write", "keeper"):
            own = [stack for stack in stacks if (stack.far.gate in data) == (role == "write")]
            ups = [stack for stack in own if stack.kind == "p"]
            downs = [stack for stack in own if stack.kind == "n"]
            if len(ups) != 1 or len(downs) != 1:
                raise DatasheetError(f"{cell.name} {node} needs one {role} stack of each type")
            up, down = ups[0], downs[0]
            inputs = list(dict.fromkeys((up.far.gate, down.far.gate)))
            label = f"{role} from {' and '.join(inputs)}"
            rows.append((node, label, (up.far.name, up.near.name),
                         (down.far.name, down.near.name)))
    return rows


def latch_inverters(cell):
    """(output, input, pfet, nfet) of every plain inverter of a latch, in netlist order."""
    found = writes.devices(cell)
    rows = []
    for output, source in writes.inverters(found).items():
        pair = {}
        for device in found:
            rail = "VPWR" if device.kind == "p" else "VGND"
            if device.gate == source and device.touches(output) and device.other(output) == rail:
                pair[device.kind] = device.name
        rows.append((output, source, pair["p"], pair["n"]))
    return rows


def latch_stages(cell):
    """The stacks and inverters of a latch, which must hold every device between them."""
    stacks, inverters = latch_stacks(cell), latch_inverters(cell)
    covered = {device for _, _, up, down in stacks for device in up + down}
    covered |= {device for _, _, up, down in inverters for device in (up, down)}
    left = [device for device, _ in cell.netlist if device not in covered]
    if left:
        raise DatasheetError(f"{cell.name} devices {', '.join(left)} are neither in a stack "
                             "of a written node nor in an inverter")
    return stacks, inverters


def latch_ratio_block(name, sources):
    sizes = sources.sizes[name]
    labels = {corner["name"]: corner_label(corner) for corner in sources.corners}
    stacks, inverters = latch_stages(CELLS[name])

    rows = []
    for node, label, up, down in stacks:
        for corner in labels:
            up_current = path_current(up, sizes, sources.currents, corner)
            down_current = path_current(down, sizes, sources.currents, corner)
            rows.append([node, label, labels[corner], ", ".join(up), ", ".join(down),
                         si(up_current, "A"), si(down_current, "A"),
                         significant(up_current / down_current)])
    out = ["Each storage node is driven by a clocked inverter from the data while the latch "
           "is transparent and by a clocked keeper while it holds, and the enables cut off "
           "the one that is not in use. The pull-up and pull-down of each stack are named "
           "by their devices from the rail to the node, and a device carries W x nf times "
           "the on current per um at its L. " + SERIES, "",
           table(["Node", "Stack", "Corner", "Pull-up", "Pull-down", "I_p", "I_n",
                  "I_p / I_n"], rows, ["l", "l", "l", "l", "l", "r", "r", "r"])]

    # inverters of the same sizes share a row
    alike = {}
    for output, _, up, down in inverters:
        key = tuple((sizes[device].device, sizes[device].w, sizes[device].nf, sizes[device].l)
                    for device in (up, down))
        alike.setdefault(key, []).append((output, up, down))
    rows = []
    for group in alike.values():
        _, up, down = group[0]
        for corner in labels:
            up_current = strength([up], sizes, sources.currents, corner)
            down_current = strength([down], sizes, sources.currents, corner)
            rows.append([", ".join(output for output, _, _ in group), labels[corner],
                         si(up_current, "A"), si(down_current, "A"),
                         significant(up_current / down_current)])
    lead = ("The plain inverters balance the on current of their pfet against that of their "
            "nfet below, W x nf times the on current per um at the device's L.")
    if any(len(group) > 1 for group in alike.values()):
        lead += " Inverters of the same sizes share a row, named by their outputs."
    out += ["", lead, "",
            table(["Outputs", "Corner", "I_p", "I_n", "I_p / I_n"], rows,
                  ["l", "l", "r", "r", "r"])]
    return "\n".join(out)


def constraint_point(constraints, key):
    """The middle of a constraint table's grid and the rise and fall figures there."""
    tables = constraints[key]
    grid = tables["rise_constraint"]
    gate, data = middle_index(grid.index_1), middle_index(grid.index_2)
    return ((grid.index_1[gate], grid.index_2[data]),
            tables["rise_constraint"].values[gate][data],
            tables["fall_constraint"].values[gate][data])


def constraints_block(name, sources):
    cell = CELLS[name]
    held = latch.storage(cell)
    kinds = constraint_kinds(cell)
    phase = pulse_phase(cell)
    rows = []
    for corner in sources.corners:
        found = sources.libraries[corner["name"]][name]
        where = f"{name} at {corner['name']}"
        constraints = found["pins"][held.data]["constraints"]
        figures, point = [], None
        for kind in ("setup", "hold"):
            key = (held.gate, kinds[kind])
            if key not in constraints:
                raise DatasheetError(f"{where} has no {kinds[kind]} against {held.gate}")
            centre, rise, fall = constraint_point(constraints, key)
            if point is not None and centre != point:
                raise DatasheetError(f"{where} has setup and hold grids of different middles")
            point = centre
            figures += [time_text(rise), time_text(fall)]
        width = found["pins"][held.gate]["min_pulse_width"].get(phase)
        if width is None:
            raise DatasheetError(f"{where} {held.gate} has no min_pulse_width_{phase}")
        rows.append([corner_label(corner), time_text(point[0]), time_text(point[1]),
                     *figures, time_text(width)])
    closing = kinds["setup"].split("_")[1]
    return "\n".join([
        f"Setup and hold of {held.data} against the {closing} edge of {held.gate}, which "
        f"closes the latch, are given below at the middle {held.gate} slew and the middle "
        f"{held.data} slew of each corner's constraint grid, for a rising and a falling "
        f"{held.data}. The minimum pulse width is the Liberty's single "
        f"min_pulse_width_{phase} of {held.gate}, the open phase.", "",
        table(["Corner", f"{held.gate} slew", f"{held.data} slew", "Setup, rise",
               "Setup, fall", "Hold, rise", "Hold, fall", "Pulse width"],
              rows, ["l", "r", "r", "r", "r", "r", "r", "r"])])


def latch_operation_block(name, sources):
    """Energy of one clock of a latch: the gate pin charged once, the data's activity
    through the output, and a period's leakage."""
    held = latch.storage(CELLS[name])
    period = si(chain.PERIOD, "s")
    rows = []
    for corner in sources.corners:
        found = sources.libraries[corner["name"]][name]
        mean = latch_leakage(found, CELLS[name])
        watts = 0.0 if mean is None else max(mean * liberty.POWER, 0.0)
        load = unit_load(sources, corner["name"])
        slew = unit_slew(sources, corner["name"])
        measured, cycles = [], []
        for arc, tables, _, _ in points(name, sources, corner):
            grid = tables["cell_rise"]
            try:
                at = {kind: characterise.interpolate(grid.index_1, grid.index_2,
                                                     tables[kind].values, slew, load)
                      for kind in ("cell_rise", "cell_fall", "rise_power", "fall_power")}
            except characterise.CharacterisationError as error:
                raise DatasheetError(f"{name} {arc} at {corner['name']}: {error}") from None
            measured.append((arc, at["cell_rise"] * liberty.TIME, at["cell_fall"] * liberty.TIME))
            cycles.append((at["rise_power"] + at["fall_power"]) * liberty.ENERGY
                          + load * liberty.CAPACITANCE * corner["vdd"] ** 2)
        arc, rise, fall = slowest(measured)
        edge, delay = ("rise", rise) if rise >= fall else ("fall", fall)
        capacitance = found["pins"][held.gate]["capacitance"]
        enable = ((capacitance["rise"] + capacitance["fall"]) / 2 * liberty.CAPACITANCE
                  * corner["vdd"] ** 2)
        cycle = sum(cycles) / len(cycles)
        energy = enable + chain.operation_energy(cycle, watts)
        if mean is None:
            leakage_cells = [UNRESOLVED, f"> {energy_text(energy)}", UNRESOLVED]
        else:
            leakage_cells = [power_text(mean), energy_text(energy),
                             f"{watts * chain.PERIOD / energy:.0%}"]
        rows.append([corner_label(corner), arc, time_text(slew), load_text(load),
                     f"{edge} {si(delay, 's')}", energy_text(enable), energy_text(cycle),
                     *leakage_cells])
    unit, pin = UNIT_LOAD
    count = len(cell_arcs(CELLS[name]))
    lead = (f"The energy of one operation at the planning clock of {chain.CLOCK / 1e3:g} kHz "
            f"is taken as one rise and one fall of {held.gate}, {chain.ACTIVITY:g} times one "
            "rise and one fall of the output with its load charged, and the leakage over one "
            f"period of {period}. The enable term is the charge of the {held.gate} pin, its "
            "mean capacitance times VDD squared. The output's energy is the mean over the "
            f"{count} arcs, each taken at the corner's load of {FANOUT} {unit} {pin} inputs "
            f"and at the input slew that {unit} gives into that load when driven by its own "
            f"output slew, found in {SLEW_PASSES} passes. The slower delay is that of the "
            "slower arc at the same point. Where the leakage is unresolved, the energy per "
            "operation is bounded below by the enable and output terms alone.")
    return "\n".join([
        lead, "",
        table(["Corner", "Slower arc", "Input slew", "Load", "Slower delay", "Enable (fJ)",
               "Output cycle (fJ)", "Leakage", "Energy per op (fJ)", "Leakage share"],
              rows, ["l", "l", "r", "r", "r", "r", "r", "r", "r", "r"])])


# study keys and column heads of the four writes of each value
WRITE_CASES = (("0 enable", "0 on opening"), ("1 enable", "1 on opening"),
               ("0 data", "0 from D"), ("1 data", "1 from D"))


def write_study(path):
    """The committed latch write study, which must name a run of a clean commit."""
    data = load_json(path, "latch write study", DatasheetError)
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise DatasheetError(f"{path} holds no latch write study")
    spice.from_commit(data.get("run"), f"the write study of {path}", DatasheetError)
    return data


def study_entry(study, corner, name):
    entry = study["corners"].get(corner)
    found = entry.get("cells", {}).get(name) if isinstance(entry, dict) else None
    if not isinstance(found, dict):
        raise DatasheetError(f"the write study has no {name} at {corner}")
    return found


def writes_block(name, sources):
    study = sources.writes
    if not study:
        raise DatasheetError(f"no write study for {name}")
    band = finite(study.get("written"), "write study band")
    rows = []
    for corner in sources.corners:
        where = f"{name} at {corner['name']}"
        entry = study_entry(study, corner["name"], name)
        cells = []
        for key, _ in WRITE_CASES:
            write = (entry.get("writes") or {}).get(key)
            if not isinstance(write, dict) or not write.get("node"):
                raise DatasheetError(f"the write study has no {key} write of {where}")
            cells.append(f"{si(finite(write.get('time'), f'{where} {key} write'), 's')} "
                         f"({write['node']})")
        for stored in ("0", "1"):
            held = (entry.get("holds") or {}).get(stored)
            if not isinstance(held, dict) or not isinstance(held.get("holds"), bool) \
                    or not held.get("node"):
                raise DatasheetError(f"the write study has no hold of {stored} in {where}")
            stray = finite(held.get("stray"), f"{where} stray")
            cells.append(f"{'yes' if held['holds'] else 'no'} ({stray:.2%}, {held['node']})")
        rows.append([corner_label(corner), si(finite(entry.get("cv_i"), f"{where} CV/I"), "s"),
                     *cells])
    load = si(finite(study.get("load"), "write study load"), "F")
    return "\n".join([
        f"The write study of the run {study['run']} writes {name} through D on its "
        f"extracted netlist with {load} on Q, and times are set beside the latch's own CV/I. "
        "A write runs from the 50% point of the opening edge with D already changed, or of "
        f"D's edge with the latch open, until the last storage node stays within {band:.0%} "
        "of VDD of its new rail, and that node is named. A stored value holds when no "
        f"storage node strays by more than {band:.0%} of VDD while D moves with the latch "
        "closed, and the furthest stray is given with its node.", "",
        table(["Corner", "CV/I", *(label for _, label in WRITE_CASES), "Holds 0", "Holds 1"],
              rows, ["l", "r", "r", "r", "r", "r", "l", "l"])])


def dice(name):
    """A DICE latch: a latch record holding the four storage nodes."""
    cell = CELLS[name]
    nets = {net for _, terminals in cell.netlist for net in terminals.split()}
    return cell.role == "latch" and set(DICE_NODES) <= nets


def node_spacing(name, drawn=None):
    """Same-type distances of the DICE node pairs on a layout, built in memory unless
    drawn (layout, top cell) is given."""
    try:
        built, top = drawn or layout.build(name)
        spacing.arrangement(built, top, CELLS[name])
        return spacing.measure(built, top, CELLS[name])
    except ValueError as error:
        raise DatasheetError(f"{name} node spacing: {error}") from None


def least_type(found):
    """The (type, distance, near, far) of the closer type of one node pair, the first of
    equals."""
    if not found:
        raise DatasheetError("no distance to pick the least from")
    return min(found, key=lambda entry: entry[1])


def spacing_block(name, sources):
    measured = (sources.spacing or {}).get(name)
    if not measured:
        raise DatasheetError(f"no node spacing of {name}")
    rows = []
    for first, second in spacing.PAIRS:
        found = []
        for kind in spacing.TYPES:
            if (first, second, kind) not in measured:
                raise DatasheetError(f"{name} node spacing lacks the {kind} sets of {first} "
                                     f"and {second}")
            found.append((kind, *measured[first, second, kind]))
        kind, distance, near, far = least_type(found)
        rows.append([f"{first}, {second}",
                     *(f"{finite(entry[1], 'spacing'):.3f}" for entry in found),
                     f"{distance:.3f}", f"{spacing.LIMIT:g}", f"{near} to {far} ({kind})"])
    return "\n".join([
        f"The same-type collection sets of X1 and X3, and of X2 and X4, are measured edge "
        f"to edge by rolv.spacing on the layout of {name} built in memory by rolv.layout. "
        "A node's collection set holds its source and drain regions and the midpoints of "
        "its four stacks. The least distance of each pair is set against the limit below, "
        "with the closest regions.", "",
        table(["Nodes", *(f"{kind} diffusion (um)" for kind in spacing.TYPES), "Least (um)",
               "Limit (um)", "Closest regions"], rows, ["l", "r", "r", "r", "r", "l"])])


def blocks(name, sources):
    """Every generated block of one datasheet, by marker name."""
    cell = CELLS[name]
    for corner in sources.corners:
        liberty_cell(sources.libraries[corner["name"]], name, corner["name"])
    timed = bool(cell_arcs(cell))
    found = {"runs": runs_block(name, sources), "pins": pins_block(name, sources),
             "size": size_block(name, sources)}
    if cell.netlist:
        found["transistors"] = transistors_block(name, sources)
        found["ratio"] = (latch_ratio_block if cell.role == "latch" else ratio_block)(
            name, sources)
        found["length"] = length_block(name, sources)
    if timed:
        found["timing"] = timing_block(name, sources)
    if cell.role == "latch":
        found["constraints"] = constraints_block(name, sources)
        found["writes"] = writes_block(name, sources)
    if timed:
        found["energy"] = energy_block(name, sources)
    found["leakage"] = leakage_block(name, sources)
    if timed:
        found["summary"] = summary_block(name, sources)
    if cell.role == "latch":
        found["operation"] = latch_operation_block(name, sources)
    else:
        found["operation"] = operation_block(name, sources)
    if dice(name):
        found["spacing"] = spacing_block(name, sources)
    return found


# -----------------------------------------------------------------------------
# Datasheet text
# -----------------------------------------------------------------------------

def banner(name):
    return "\n".join([
        "<!-- " + "-" * 75,
        f"     doc/cells/{name}.md : {name} datasheet",
        "-" * 76 + " -->",
        "<!-- Tables between begin and end markers are generated by rolv.datasheet "
        "(make datasheets). The text around them is written by hand. -->",
    ]) + "\n"


def refresh(text, found, where):
    """The text with every marked block replaced; the prose is left as it is."""
    if not text.startswith(banner(where.stem)):
        raise DatasheetError(f"{where} does not begin with its banner")
    lines = text.splitlines()
    out, seen, open_ = [], set(), None
    for number, line in enumerate(lines, start=1):
        marker = MARKER.fullmatch(line.strip())
        if not marker and re.search(r"<!--\s*(begin|end)\b", line):
            raise DatasheetError(f"{where}:{number}: cannot read marker {line.strip()!r}")
        if marker:
            kind, block = marker.groups()
            if kind == "begin":
                if open_:
                    raise DatasheetError(f"{where}:{number}: {block} begins inside {open_}")
                if block not in found:
                    raise DatasheetError(f"{where}:{number}: no table is generated for {block}")
                if block in seen:
                    raise DatasheetError(f"{where}:{number}: {block} appears twice")
                out += [line, *found[block].splitlines()]
                open_ = block
                seen.add(block)
            else:
                if block != open_:
                    raise DatasheetError(f"{where}:{number}: end of {block} matches no begin")
                out.append(line)
                open_ = None
            continue
        if open_ is None:
            out.append(line)
    if open_:
        raise DatasheetError(f"{where}: {open_} never ends")
    missing = [block for block in found if block not in seen]
    if missing:
        raise DatasheetError(f"{where} lacks the markers of {', '.join(missing)}")
    return "\n".join(out) + "\n"


def datasheet(path, sources):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no datasheet {path}: its prose is written by hand") from None
    return text, refresh(text, blocks(path.stem, sources), path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Refreshes the tables of cell datasheets.")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--check", action="store_true",
                        help="rewrite nothing; fail naming every datasheet that differs")
    parser.add_argument("--lib", type=pathlib.Path,
                        help="folder of the Liberty files and their run.txt (default: lib)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells {', '.join(unknown)}")

    sources = load(names=args.cells, folder=args.lib)
    stale = []
    for name in args.cells:
        path = args.folder / f"{name}.md"
        old, new = datasheet(path, sources)
        if old == new:
            continue
        if args.check:
            stale.append(str(path))
        else:
            path.write_text(new)
            print(f"wrote {path}")
    for path in stale:
        print(f"{path} differs from its generated tables", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
