# -----------------------------------------------------------------------------
# rolv/liberty.py : Liberty writer and table reader
# -----------------------------------------------------------------------------

import argparse
import json
import pathlib
import re
from dataclasses import dataclass, field

from rolv import lef, spice
from rolv.report import finite
from rolv.library import RECORDS, LibraryError, storage

# units of the written library, as the kit's own
TIME = 1e-9                   # ns
CAPACITANCE = 1e-12           # pF
ENERGY = 1e-12                # pJ, internal power tables
POWER = 1e-9                  # nW, leakage

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
# the senses each kind of arc may have
SENSES = {"combinational": ("positive_unate", "negative_unate"),
          "rising_edge": ("non_unate",), "falling_edge": ("non_unate",)}
LATCH = '"IQ","IQ_N"'


class LibertyError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Checks on figures
# -----------------------------------------------------------------------------

def checked_figure(value, what):
    return finite(value, what, LibertyError)


def index(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{what} needs at least two points")
    values = [checked_figure(value, what) for value in values]
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise LibertyError(f"{what} is not positive and rising: {values}")
    return values


def checked_table(values, rows, columns, what):
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{what} has {len(values) if isinstance(values, list) else 'no'} "
                           f"rows, not {rows}")
    for row in values:
        if not isinstance(row, list) or len(row) != columns:
            raise LibertyError(f"{what} has a row that is not {columns} long")
    return [[checked_figure(value, what) for value in row] for row in values]


def numeral(value):
    return f"{value:.6g}"


def quoted(values):
    return '"' + ", ".join(numeral(value) for value in values) + '"'


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def values(self, name, template, index_1, index_2, rows, scale, second=CAPACITANCE):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1({quoted(v / TIME for v in index_1)});")
        self.line(f"index_2({quoted(v / second for v in index_2)});")
        body = [quoted(value / scale for value in row) for row in rows]
        self.line("values(" + body[0] + (", \\" if len(body) > 1 else ");"))
        for position, row in enumerate(body[1:], start=2):
            self.line("       " + row + (", \\" if position < len(body) else ");"))
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def header(writer, corner, sizes, limits, constraint_sizes=()):
    name = corner["name"]
    vdd = checked_figure(corner["vdd"], "vdd")
    writer.open(f'library ("rolv_{name}")')
    for attribute, value in (
            ("technology", None), ("delay_model", '"table_lookup"'),
            ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
            ("current_unit", '"1mA"'), ("leakage_power_unit", '"1nW"'),
            ("pulling_resistance_unit", '"1kohm"')):
        if attribute == "technology":
            writer.line('technology ("cmos");')
        else:
            writer.attribute(attribute, value)
    writer.line('capacitive_load_unit (1, "pf");')
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", numeral(corner["temp"]))
    writer.attribute("nom_voltage", numeral(vdd))
    writer.attribute("default_operating_conditions", f'"{name}"')
    writer.open(f'operating_conditions ("{name}")')
    writer.attribute("process", "1")
    writer.attribute("temperature", numeral(corner["temp"]))
    writer.attribute("voltage", numeral(vdd))
    writer.attribute("tree_type", '"balanced_tree"')
    writer.close()
    for supply, level in (("VPWR", vdd), ("VGND", 0), ("VPB", vdd), ("VNB", 0)):
        writer.line(f'voltage_map ("{supply}", {numeral(level)});')
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", "50")
        writer.attribute(f"output_threshold_pct_{edge}", "50")
        writer.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        writer.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    writer.attribute("slew_derate_from_library", "1")
    writer.attribute("default_cell_leakage_power", "0")
    writer.attribute("default_input_pin_cap", "0")
    writer.attribute("default_output_pin_cap", "0")
    writer.attribute("default_inout_pin_cap", "0")
    writer.attribute("default_fanout_load", "1")
    writer.attribute("default_max_transition", numeral(limits.transition / TIME))
    templates = (("lu_table_template", "delay", "input_net_transition"),
                 ("power_lut_template", "energy", "input_transition_time"))
    for rows, columns in sorted(sizes):
        for group, name, variable in templates:
            writer.open(f'{group} ("{name}_{rows}x{columns}")')
            writer.attribute("variable_1", variable)
            writer.attribute("variable_2", "total_output_net_capacitance")
            writer.line(f"index_1({quoted(range(1, rows + 1))});")
            writer.line(f"index_2({quoted(range(1, columns + 1))});")
            writer.close()
    for rows, columns in sorted(constraint_sizes):
        writer.open(f'lu_table_template ("constraint_{rows}x{columns}")')
        writer.attribute("variable_1", "related_pin_transition")
        writer.attribute("variable_2", "constrained_pin_transition")
        writer.line(f"index_1({quoted(range(1, rows + 1))});")
        writer.line(f"index_2({quoted(range(1, columns + 1))});")
        writer.close()


def pg_pins(writer, cell):
    kinds = {"VGND": ("primary_ground", "VNB"), "VNB": ("pwell", None),
             "VPB": ("nwell", None), "VPWR": ("primary_power", "VPB")}
    for supply in cell.supplies:
        kind, bias = kinds[supply]
        writer.open(f'pg_pin ("{supply}")')
        writer.attribute("pg_type", f'"{kind}"')
        if bias and bias in cell.supplies:
            writer.attribute("related_bias_pin", f'"{bias}"')
        elif not bias:
            writer.attribute("physical_connection", '"device_layer"')
        writer.attribute("voltage_name", f'"{supply}"')
        writer.close()


def function(text):
    """The library's function strings, in Liberty's form."""
    if text in ("0", "1", "IQ"):
        return f'"{text}"'
    return f'"({text})"'


# -----------------------------------------------------------------------------
# Latch groups
# -----------------------------------------------------------------------------

def gate_of(cell):
    """The gate pin of a latch record and whether it opens the latch high."""
    try:
        held = storage(cell)
    except LibraryError as error:
        raise LibertyError(f"{error}, which has no Liberty writer") from None
    return held.gate, bool(held.open)


def closing_edge(cell):
    _, high = gate_of(cell)
    return "falling" if high else "rising"


def constraint_groups(writer, cell, found):
    """Setup and hold of the data pin against the closing edge of the gate."""
    gate, _ = gate_of(cell)
    what = f"{cell.name} constraints"
    if not isinstance(found, dict) or found.get("related") != gate:
        raise LibertyError(f"{what} are missing or not against {gate}")
    gate_slews = index(found.get("gate_slews"), f"{what} gate slews")
    data_slews = index(found.get("data_slews"), f"{what} data slews")
    size = f"{len(gate_slews)}x{len(data_slews)}"
    for kind in ("setup", "hold"):
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{gate}"')
        writer.attribute("timing_type", f"{kind}_{closing_edge(cell)}")
        for edge in ("rise", "fall"):
            rows = checked_table(found.get(f"{kind}_{edge}"), len(gate_slews), len(data_slews),
                                 f"{what} {kind} {edge}")
            writer.values(f"{edge}_constraint", f"constraint_{size}", gate_slews, data_slews,
                          rows, TIME, second=TIME)
        writer.close()


def pulse_width(cell, found):
    """The pulse width attribute of the gate and its figure in ns."""
    _, high = gate_of(cell)
    width = checked_figure((found or {}).get("pulse_width"), f"{cell.name} pulse width")
    if width <= 0:
        raise LibertyError(f"{cell.name} pulse width {width:g} s is not positive")
    return f"min_pulse_width_{'high' if high else 'low'}", width / TIME


def write_cell(writer, cell, result, area, limits):
    if result["cell"] != cell.name:
        raise LibertyError(f"result for {result['cell']} given for {cell.name}")
    writer.line()
    writer.open(f'cell ("{cell.name}")')
    writer.attribute("area", numeral(checked_figure(area, f"{cell.name} area")))
    writer.attribute("cell_footprint", f'"{cell.footprint}"')
    if cell.role in ("tap", "fill"):
        writer.attribute("dont_use", "true")
        writer.attribute("dont_touch", "true")
    leakage = result.get("leakage")
    if not leakage:
        raise LibertyError(f"{cell.name} has no leakage figure")
    powers = [checked_figure(entry["power"], f"{cell.name} leakage") / POWER for entry in leakage]
    writer.attribute("cell_leakage_power", numeral(sum(powers) / len(powers)))
    if cell.inputs:
        for entry, power in zip(leakage, powers):
            writer.open("leakage_power ()")
            writer.attribute("value", numeral(power))
            writer.attribute("when", f'"{entry["when"]}"')
            writer.attribute("related_pg_pin", '"VPWR"')
            writer.close()
    if cell.role == "latch":
        held = storage(cell)
        writer.open(f"latch ({LATCH})")
        writer.attribute("enable", f'"{held.enable}"')
        writer.attribute("data_in", f'"{held.data}"')
        writer.close()
    pg_pins(writer, cell)

    arcs = result.get("arcs", [])
    capacitance = result.get("capacitance", {})
    for pin in cell.inputs:
        if pin not in capacitance:
            raise LibertyError(f"{cell.name} has no capacitance for {pin}")
        rise, fall = (checked_figure(capacitance[pin].get(f"{edge}_capacitance"),
                                     f"{cell.name} {pin} {edge} capacitance")
                      for edge in ("rise", "fall"))
        slews = [max(arc["slews"]) for arc in arcs if arc["related"] == pin]
        writer.open(f'pin ("{pin}")')
        if cell.role == "latch" and pin == gate_of(cell)[0]:
            writer.attribute("clock", "true")
        writer.attribute("direction", "input")
        writer.attribute("capacitance", numeral((rise + fall) / 2 / CAPACITANCE))
        writer.attribute("rise_capacitance", numeral(rise / CAPACITANCE))
        writer.attribute("fall_capacitance", numeral(fall / CAPACITANCE))
        if slews:
            writer.attribute("max_transition", numeral(max(slews) / TIME))
        writer.attribute("related_ground_pin", '"VGND"')
        writer.attribute("related_power_pin", '"VPWR"')
        if cell.role == "latch" and pin == gate_of(cell)[0]:
            name, width = pulse_width(cell, result.get("constraints"))
            writer.attribute(name, numeral(width))
        if cell.role == "latch" and pin == storage(cell).data:
            constraint_groups(writer, cell, result.get("constraints"))
        writer.close()

    for pin in cell.outputs:
        writer.open(f'pin ("{pin}")')
        writer.attribute("direction", "output")
        writer.attribute("function", function(cell.function[pin]))
        writer.attribute("related_ground_pin", '"VGND"')
        writer.attribute("related_power_pin", '"VPWR"')
        own = [arc for arc in arcs if arc["pin"] == pin]
        if cell.inputs and not own:
            raise LibertyError(f"{cell.name} has no arc to {pin}")
        if own:
            load = max(arc["loads"][-1] for arc in own)
            transition = max(checked_figure(value, f"{cell.name} {pin} transition")
                             for arc in own for table in ("rise_transition", "fall_transition")
                             for row in arc.get(table, []) for value in row)
        else:
            load, transition = limits.load, limits.transition
        writer.attribute("max_capacitance", numeral(load / CAPACITANCE))
        writer.attribute("max_transition", numeral(transition / TIME))
        for arc in own:
            write_arc(writer, cell, arc)
        writer.close()
    writer.close()


def write_arc(writer, cell, arc):
    what = f"{cell.name} {arc.get('related')}->{arc.get('pin')}"
    slews = index(arc.get("slews"), f"{what} slews")
    loads = index(arc.get("loads"), f"{what} loads")
    kind = arc.get("timing_type", "combinational")
    if arc.get("sense") not in SENSES.get(kind, ()):
        raise LibertyError(f"{what} is a {kind!r} arc with sense {arc.get('sense')!r}")
    size = f"{len(slews)}x{len(loads)}"
    writer.open("timing ()")
    writer.attribute("related_pin", f'"{arc["related"]}"')
    writer.attribute("timing_sense", arc["sense"])
    writer.attribute("timing_type", kind)
    if arc.get("when"):
        writer.attribute("when", f'"{arc["when"]}"')
        writer.attribute("sdf_cond", f'"{arc["when"]}"')
    for name in TABLES:
        rows = checked_table(arc.get(name), len(slews), len(loads), f"{what} {name}")
        writer.values(name, f"delay_{size}", slews, loads, rows, TIME)
    writer.close()
    writer.open("internal_power ()")
    writer.attribute("related_pin", f'"{arc["related"]}"')
    writer.attribute("related_pg_pin", '"VPWR"')
    if arc.get("when"):
        writer.attribute("when", f'"{arc["when"]}"')
    for name in POWERS:
        rows = checked_table(arc.get(name), len(slews), len(loads), f"{what} {name}")
        writer.values(name, f"energy_{size}", slews, loads, rows, ENERGY)
    writer.close()


@dataclass(frozen=True)
class Limits:
    transition: float         # s
    load: float               # F


def limits(results):
    """The library's default slew limit and the tie outputs' limits.

    Both are the least top of the characterised grids, so a pin held to them
    stays inside every table of the library.
    """
    timed = [arc for result in results for arc in result.get("arcs", [])]
    if not timed:
        raise LibertyError("no characterised arc to set the library's limits from")
    what = "grid top"
    return Limits(transition=min(checked_figure(max(arc["slews"]), what) for arc in timed),
                  load=min(checked_figure(arc["loads"][-1], what) for arc in timed))


def library(corner, results, areas, generator="rolv.liberty"):
    """One corner's Liberty text from the characterisation results, in cell order."""
    sizes, constraint_sizes = set(), set()
    for result in results:
        for arc in result.get("arcs", []):
            sizes.add((len(arc["slews"]), len(arc["loads"])))
        found = result.get("constraints")
        if isinstance(found, dict):
            constraint_sizes.add((len(found.get("gate_slews") or ()),
                                  len(found.get("data_slews") or ())))
    bounds = limits(results)
    writer = Writer()
    writer.line(f"/* rolv_{corner['name']}.lib : ROLV cells at {corner['process']}, "
                f"{numeral(corner['temp'])} C, {numeral(corner['vdd'])} V */")
    writer.line(f"/* Generated by {generator} from ngspice runs on the extracted netlists; "
                "do not edit. */")
    header(writer, corner, sizes, bounds, constraint_sizes)
    for result in results:
        if result.get("corner", {}).get("name") != corner["name"]:
            raise LibertyError(f"{result.get('cell')} result is not for {corner['name']}")
        cell = RECORDS[result["cell"]]
        write_cell(writer, cell, result, areas[cell.name], bounds)
    writer.close()
    return writer.text()


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Cell reader
# -----------------------------------------------------------------------------

UNITS = {"time_unit": '"1ns"', "leakage_power_unit": '"1nW"',
         "capacitive_load_unit": '1, "pf"'}

# attributes read in each group; any other raises, so nothing is skipped unseen
KNOWN = {
    "cell": {"area", "cell_footprint", "cell_leakage_power", "dont_use", "dont_touch"},
    "leakage_power": {"value", "when", "related_pg_pin"},
    "pg_pin": {"pg_type", "related_bias_pin", "voltage_name", "physical_connection"},
    "pin": {"direction", "function", "capacitance", "rise_capacitance", "fall_capacitance",
            "max_transition", "max_capacitance", "related_ground_pin", "related_power_pin",
            "clock", "min_pulse_width_high", "min_pulse_width_low"},
    "latch": {"enable", "data_in"},
    "timing": {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond"},
    "internal_power": {"related_pin", "when", "related_pg_pin"},
}
TABLE_KEYS = ("index_1", "index_2", "values")


@dataclass
class Group:
    kind: str
    name: str
    line: int
    attributes: list = field(default_factory=list)     # (name, value, line)
    groups: list = field(default_factory=list)

    def where(self):
        return f"{self.kind} ({self.name}) at line {self.line}"

    def values(self, name):
        return [value for key, value, _ in self.attributes if key == name]

    def one(self, name, required=True):
        found = self.values(name)
        if len(found) > 1:
            raise LibertyError(f"{self.where()} has {len(found)} {name} attributes")
        if not found:
            if required:
                raise LibertyError(f"{self.where()} has no {name}")
            return None
        return found[0]

    def inner(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Table:
    index_1: tuple            # input slew, ns
    index_2: tuple            # load, pF
    values: tuple             # rows along index_1


def unquoted(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def parse(text):
    """Liberty text as a tree of groups; a line of any other shape raises."""
    root = Group("file", "", 0)
    stack = [root]
    lines = text.splitlines()
    line_number = 0
    while line_number < len(lines):
        line = lines[line_number].strip()
        line_number += 1
        start = line_number
        if not line:
            continue

        # comments
        if line.startswith("/*"):
            while "*/" not in line:
                if line_number >= len(lines):
                    raise LibertyError(f"comment from line {start} never ends")
                line = lines[line_number]
                line_number += 1
            if not line.rstrip().endswith("*/"):
                raise LibertyError(f"line {line_number}: text after a comment")
            continue

        # continued lines
        while line.endswith("\\"):
            if line_number >= len(lines):
                raise LibertyError(f"line {start} continues past the end")
            line = line[:-1].rstrip() + " " + lines[line_number].strip()
            line_number += 1

        opened = re.fullmatch(r"(\w+)\s*\(([^()]*)\)\s*\{", line)
        simple = re.fullmatch(r"(\w+)\s*:\s*([^;]+?)\s*;", line)
        complex_ = re.fullmatch(r"(\w+)\s*\((.*)\)\s*;", line)
        if opened:
            group = Group(opened.group(1), unquoted(opened.group(2)), start)
            stack[-1].groups.append(group)
            stack.append(group)
        elif line == "}":
            if len(stack) == 1:
                raise LibertyError(f"line {start}: a brace closes no group")
            stack.pop()
        elif simple:
            stack[-1].attributes.append((simple.group(1), simple.group(2), start))
        elif complex_:
            stack[-1].attributes.append((complex_.group(1), complex_.group(2).strip(), start))
        else:
            raise LibertyError(f"line {start}: cannot read {line!r}")
    if len(stack) > 1:
        raise LibertyError(f"{stack[-1].where()} is never closed")
    return root


def read_number(text, what):
    try:
        value = float(unquoted(text))
    except (TypeError, ValueError):
        raise LibertyError(f"{what} is not a number: {text!r}") from None
    return finite(value, what, LibertyError)


def read_list(text, what):
    return [read_number(value, what) for value in unquoted(text).split(",")]


def read_table(group, what):
    what = f"{what} {group.kind}"
    unknown = {key for key, _, _ in group.attributes} - set(TABLE_KEYS)
    if unknown or group.groups:
        raise LibertyError(f"unread {', '.join(sorted(unknown)) or 'group'} in {what}")
    index_1 = read_list(group.one("index_1"), f"{what} index_1")
    index_2 = read_list(group.one("index_2"), f"{what} index_2")
    rows = re.findall(r'"([^"]*)"', group.one("values"))
    values = [read_list(row, f"{what} values") for row in rows]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{what} is not {len(index_1)} x {len(index_2)}")
    for axis, name in ((index_1, "index_1"), (index_2, "index_2")):
        if len(axis) < 2 or axis[0] <= 0 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise LibertyError(f"{what} {name} is not positive and rising: {axis}")
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in values))


def check_known(group, what):
    unknown = {key for key, _, _ in group.attributes} - KNOWN[group.kind]
    if unknown:
        raise LibertyError(f"unread {', '.join(sorted(unknown))} in {what}")


def read_arcs(pin, what):
    """Timing and energy tables of one output pin, by (related pin, when)."""
    arcs = {}
    for group in pin.groups:
        if group.kind not in ("timing", "internal_power"):
            raise LibertyError(f"unread group {group.where()} in {what}")
        check_known(group, what)
        related = unquoted(group.one("related_pin"))
        condition = group.one("when", required=False)
        condition = unquoted(condition) if condition is not None else None
        if group.kind == "timing":
            kind = group.one("timing_type", required=False) or "combinational"
            sense = group.one("timing_sense", required=False)
            if kind not in SENSES or (sense is not None and sense not in SENSES[kind]):
                raise LibertyError(f"{what} has a {kind} {sense} arc from {related}")
        kinds = TABLES if group.kind == "timing" else POWERS
        tables = arcs.setdefault((related, condition), {})
        for inner in group.groups:
            if inner.kind not in kinds:
                raise LibertyError(f"unread group {inner.where()} in {what}")
            if inner.kind in tables:
                raise LibertyError(f"{what} has two {inner.kind} tables for {related}")
            tables[inner.kind] = read_table(inner, f"{what} {related}")
        missing = set(kinds) - set(tables)
        if missing:
            raise LibertyError(f"{what} {group.kind} for {related} lacks "
                               f"{', '.join(sorted(missing))}")
    return arcs


def read_constraints(pin, what):
    """Setup and hold tables of one input pin, by (related pin, timing type)."""
    found = {}
    for group in pin.groups:
        if group.kind != "timing":
            raise LibertyError(f"unread group {group.where()} in {what}")
        check_known(group, what)
        related = unquoted(group.one("related_pin"))
        kind = group.one("timing_type")
        if not re.fullmatch(r"(setup|hold)_(rising|falling)", kind) \
                or group.one("when", required=False) is not None:
            raise LibertyError(f"{what} has a {kind} timing group, not a setup or hold")
        if (related, kind) in found:
            raise LibertyError(f"{what} has two {kind} groups against {related}")
        tables = found[(related, kind)] = {}
        for inner in group.groups:
            if inner.kind not in CONSTRAINTS or inner.kind in tables:
                raise LibertyError(f"unread or repeated group {inner.where()} in {what}")
            tables[inner.kind] = read_table(inner, f"{what} {kind}")
        missing = set(CONSTRAINTS) - set(tables)
        if missing:
            raise LibertyError(f"{what} {kind} lacks {', '.join(sorted(missing))}")
    return found


def check_latch(name, cell):
    """A latch group names its pins, and they carry the constraints it needs."""
    latch = cell["latch"]
    functions = [pin["function"] for pin in cell["pins"].values() if pin["function"]]
    if latch is None:
        if any(re.search(r"\bIQ\b", text) for text in functions):
            raise LibertyError(f"{name} has an output of IQ but no latch group")
        return
    match = re.fullmatch(r"(!?)(\w+)", latch["enable"])
    data = latch["data_in"]
    if not match or match.group(2) not in cell["pins"] or data not in cell["pins"]:
        raise LibertyError(f"{name} latch names pins it does not have: {latch}")
    gate = cell["pins"][match.group(2)]
    high = not match.group(1)
    if not gate["clock"]:
        raise LibertyError(f"{name} gate {match.group(2)} is not a clock")
    if gate["min_pulse_width"].get("high" if high else "low") is None:
        raise LibertyError(f"{name} gate {match.group(2)} has no pulse width for its "
                           f"{'high' if high else 'low'} phase")
    edge = "falling" if high else "rising"
    for kind in ("setup", "hold"):
        if (match.group(2), f"{kind}_{edge}") not in cell["pins"][data]["constraints"]:
            raise LibertyError(f"{name} {data} has no {kind}_{edge} against {match.group(2)}")
    if "IQ" not in functions:
        raise LibertyError(f"{name} has a latch group but no output of IQ")


def read_cell(group):
    name = group.name
    check_known(group, f"cell {name}")
    footprint = group.one("cell_footprint", required=False)
    cell = {"area": read_number(group.one("area"), f"{name} area"),
            "leakage": read_number(group.one("cell_leakage_power"), f"{name} leakage"),
            "footprint": unquoted(footprint) if footprint is not None else None,
            "states": {}, "supplies": {}, "pins": {}, "latch": None}
    for inner in group.groups:
        what = f"{name} {inner.kind} {inner.name}".rstrip()
        if inner.kind == "latch":
            check_known(inner, what)
            if cell["latch"] is not None or inner.name.replace(" ", "").replace('"', "") != "IQ,IQ_N":
                raise LibertyError(f"{name} has a second latch group or one not of IQ, IQ_N")
            if inner.groups:
                raise LibertyError(f"unread group in {what}")
            cell["latch"] = {"enable": unquoted(inner.one("enable")),
                             "data_in": unquoted(inner.one("data_in"))}
        elif inner.kind == "leakage_power":
            check_known(inner, what)
            condition = unquoted(inner.one("when"))
            if condition in cell["states"]:
                raise LibertyError(f"{name} has two leakage figures when {condition}")
            cell["states"][condition] = read_number(inner.one("value"), f"{what} {condition}")
        elif inner.kind == "pg_pin":
            check_known(inner, what)
            cell["supplies"][inner.name] = unquoted(inner.one("pg_type"))
        elif inner.kind == "pin":
            check_known(inner, what)
            clock = inner.one("clock", required=False)
            if clock not in (None, "true", "false"):
                raise LibertyError(f"{what} has clock {clock!r}")
            pin = {"direction": inner.one("direction"), "function": None,
                   "capacitance": None, "arcs": {}, "constraints": {},
                   "clock": clock == "true", "min_pulse_width": {}}
            for phase in ("high", "low"):
                found = inner.one(f"min_pulse_width_{phase}", required=False)
                if found is not None:
                    width = read_number(found, f"{what} min_pulse_width_{phase}")
                    if width <= 0:
                        raise LibertyError(f"{what} min_pulse_width_{phase} is not positive")
                    pin["min_pulse_width"][phase] = width
            for limit in ("max_transition", "max_capacitance"):
                found = inner.one(limit, required=False)
                pin[limit] = None if found is None else read_number(found, f"{what} {limit}")
            if pin["direction"] not in ("input", "output"):
                raise LibertyError(f"{what} has direction {pin['direction']!r}")
            if pin["direction"] == "input":
                pin["constraints"] = read_constraints(inner, what)
                pin["capacitance"] = {
                    edge: read_number(inner.one(f"{edge}_capacitance"),
                                      f"{what} {edge} capacitance")
                    for edge in ("rise", "fall")}
            else:
                pin["function"] = unquoted(inner.one("function"))
                pin["arcs"] = read_arcs(inner, what)
            cell["pins"][inner.name] = pin
        else:
            raise LibertyError(f"unread group {inner.where()} in cell {name}")
    check_latch(name, cell)
    return cell


def read_cells(text):
    """Every cell of a Liberty text, in the file's units (ns, pF, pJ, nW).

    A pin's arcs map (related pin, when) to its tables by kind.
    """
    root = parse(text)
    libraries = root.inner("library")
    if len(libraries) != 1 or root.attributes or len(root.groups) != 1:
        raise LibertyError("a Liberty text must hold exactly one library")
    library_ = libraries[0]
    for unit, expected in UNITS.items():
        found = library_.one(unit)
        if found != expected:
            raise LibertyError(f"{unit} is {found}, not {expected}")
    cells = {}
    for group in library_.inner("cell"):
        if group.name in cells:
            raise LibertyError(f"cell {group.name} appears twice")
        cells[group.name] = read_cell(group)
    if not cells:
        raise LibertyError(f"library {library_.name} holds no cell")
    return {"name": library_.name, "cells": cells}


def read_tables(text):
    """Every timing and energy table of a Liberty text: (cell, pin, related, when, kind) -> rows."""
    found = {}
    for cell, entry in read_cells(text)["cells"].items():
        for pin, found_pin in entry["pins"].items():
            for (related, condition), tables in found_pin["arcs"].items():
                for kind, table_ in tables.items():
                    found[(cell, pin, related, condition, kind)] = [list(row)
                                                                    for row in table_.values]
    return found


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Writes one Liberty file per corner.")
    parser.add_argument("results", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    areas = {name: lef.area(name) for name in args.cells}
    for corner in spice.corners():
        results = []
        for name in args.cells:
            path = args.results / f"{name}.{corner['name']}.json"
            try:
                results.append(json.loads(path.read_text()))
            except FileNotFoundError:
                raise LibertyError(f"no characterisation result {path}") from None
        text = library(corner, results, areas)
        path = args.out / f"rolv_{corner['name']}.lib"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
