# -----------------------------------------------------------------------------
# rolv/liberty.py : Liberty writer and table reader
# -----------------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re

from rolv import spice
from rolv.library import CELLS
from rolv.sizing import ROOT

# units of the written library, as the kit's own
TIME = 1e-9                   # ns
CAPACITANCE = 1e-12           # pF
ENERGY = 1e-12                # pJ, internal power tables
POWER = 1e-9                  # nW, leakage

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Checks on figures
# -----------------------------------------------------------------------------

def figure(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} is not a number: {value!r}")
    return float(value)


def index(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise LibertyError(f"{what} needs at least two points")
    values = [figure(value, what) for value in values]
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise LibertyError(f"{what} is not positive and rising: {values}")
    return values


def table(values, rows, columns, what):
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{what} has {len(values) if isinstance(values, list) else 'no'} "
                           f"rows, not {rows}")
    for row in values:
        if not isinstance(row, list) or len(row) != columns:
            raise LibertyError(f"{what} has a row that is not {columns} long")
    return [[figure(value, what) for value in row] for row in values]


def number(value):
    return f"{value:.6g}"


def quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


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

    def values(self, name, template, index_1, index_2, rows, scale):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1({quoted(v / TIME for v in index_1)});")
        self.line(f"index_2({quoted(v / CAPACITANCE for v in index_2)});")
        body = [quoted(value / scale for value in row) for row in rows]
        self.line("values(" + body[0] + (", \\" if len(body) > 1 else ");"))
        for number_, row in enumerate(body[1:], start=2):
            self.line("       " + row + (", \\" if number_ < len(body) else ");"))
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def header(writer, corner, sizes):
    name = corner["name"]
    vdd = figure(corner["vdd"], "vdd")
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
    writer.attribute("nom_temperature", number(corner["temp"]))
    writer.attribute("nom_voltage", number(vdd))
    writer.attribute("default_operating_conditions", f'"{name}"')
    writer.open(f'operating_conditions ("{name}")')
    writer.attribute("process", "1")
    writer.attribute("temperature", number(corner["temp"]))
    writer.attribute("voltage", number(vdd))
    writer.attribute("tree_type", '"balanced_tree"')
    writer.close()
    for supply, level in (("VPWR", vdd), ("VGND", 0), ("VPB", vdd), ("VNB", 0)):
        writer.line(f'voltage_map ("{supply}", {number(level)});')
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
    if text in ("0", "1"):
        return f'"{text}"'
    return f'"({text})"'


def write_cell(writer, cell, result, area):
    if result["cell"] != cell.name:
        raise LibertyError(f"result for {result['cell']} given for {cell.name}")
    writer.line()
    writer.open(f'cell ("{cell.name}")')
    writer.attribute("area", number(figure(area, f"{cell.name} area")))
    if cell.role in ("tap", "fill"):
        writer.attribute("dont_use", "true")
        writer.attribute("dont_touch", "true")
    leakage = result.get("leakage")
    if not leakage:
        raise LibertyError(f"{cell.name} has no leakage figure")
    powers = [figure(entry["power"], f"{cell.name} leakage") / POWER for entry in leakage]
    writer.attribute("cell_leakage_power", number(sum(powers) / len(powers)))
    if cell.inputs:
        for entry, power in zip(leakage, powers):
            writer.open("leakage_power ()")
            writer.attribute("value", number(power))
            writer.attribute("when", f'"{entry["when"]}"')
            writer.close()
    pg_pins(writer, cell)

    arcs = result.get("arcs", [])
    capacitance = result.get("capacitance", {})
    for pin in cell.inputs:
        if pin not in capacitance:
            raise LibertyError(f"{cell.name} has no capacitance for {pin}")
        rise = figure(capacitance[pin].get("rise_capacitance"), f"{cell.name} {pin} rise capacitance")
        fall = figure(capacitance[pin].get("fall_capacitance"), f"{cell.name} {pin} fall capacitance")
        slews = [max(arc["slews"]) for arc in arcs if arc["related"] == pin]
        writer.open(f'pin ("{pin}")')
        writer.attribute("direction", "input")
        writer.attribute("capacitance", number((rise + fall) / 2 / CAPACITANCE))
        writer.attribute("rise_capacitance", number(rise / CAPACITANCE))
        writer.attribute("fall_capacitance", number(fall / CAPACITANCE))
        if slews:
            writer.attribute("max_transition", number(max(slews) / TIME))
        writer.attribute("related_ground_pin", '"VGND"')
        writer.attribute("related_power_pin", '"VPWR"')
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
            loads = max(arc["loads"][-1] for arc in own)
            writer.attribute("max_capacitance", number(loads / CAPACITANCE))
        for arc in own:
            write_arc(writer, cell, arc)
        writer.close()
    writer.close()


def write_arc(writer, cell, arc):
    what = f"{cell.name} {arc.get('related')}->{arc.get('pin')}"
    slews = index(arc.get("slews"), f"{what} slews")
    loads = index(arc.get("loads"), f"{what} loads")
    if arc.get("sense") not in ("positive_unate", "negative_unate"):
        raise LibertyError(f"{what} has sense {arc.get('sense')!r}")
    size = f"{len(slews)}x{len(loads)}"
    writer.open("timing ()")
    writer.attribute("related_pin", f'"{arc["related"]}"')
    writer.attribute("timing_sense", arc["sense"])
    writer.attribute("timing_type", "combinational")
    if arc.get("when"):
        writer.attribute("when", f'"{arc["when"]}"')
        writer.attribute("sdf_cond", f'"{arc["when"]}"')
    for name in TABLES:
        rows = table(arc.get(name), len(slews), len(loads), f"{what} {name}")
        writer.values(name, f"delay_{size}", slews, loads, rows, TIME)
    writer.close()
    writer.open("internal_power ()")
    writer.attribute("related_pin", f'"{arc["related"]}"')
    if arc.get("when"):
        writer.attribute("when", f'"{arc["when"]}"')
    for name in POWERS:
        rows = table(arc.get(name), len(slews), len(loads), f"{what} {name}")
        writer.values(name, f"energy_{size}", slews, loads, rows, ENERGY)
    writer.close()


def area(name, lef_dir=ROOT / "lef"):
    """Cell area from the committed LEF's SIZE."""
    path = lef_dir / f"{name}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"no LEF {path}") from None
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def library(corner, results, areas, generator="rolv.liberty"):
    """One corner's Liberty text from the characterisation results, in cell order."""
    sizes = set()
    for result in results:
        for arc in result.get("arcs", []):
            sizes.add((len(arc["slews"]), len(arc["loads"])))
    writer = Writer()
    writer.line(f"/* rolv_{corner['name']}.lib : ROLV cells at {corner['process']}, "
                f"{number(corner['temp'])} C, {number(corner['vdd'])} V */")
    writer.line(f"/* Generated by {generator} from ngspice runs on the extracted netlists; "
                "do not edit. */")
    header(writer, corner, sizes)
    for result in results:
        if result.get("corner", {}).get("name") != corner["name"]:
            raise LibertyError(f"{result.get('cell')} result is not for {corner['name']}")
        cell = CELLS[result["cell"]]
        write_cell(writer, cell, result, areas[cell.name])
    writer.close()
    return writer.text()


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_tables(text):
    """Every timing table of a Liberty text: (cell, pin, related, when, table) -> rows."""
    found = {}
    cell = pin = related = condition = None
    stack = []
    lines = iter(text.splitlines())
    for line in lines:
        stripped = line.strip()
        group = re.match(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{', stripped)
        if group:
            kind, name = group.groups()
            stack.append(kind)
            if kind == "cell":
                cell = name
            elif kind == "pin":
                pin = name
            elif kind in ("timing", "internal_power"):
                related = condition = None
            elif kind in TABLES + POWERS:
                rows = []
                for inner in lines:
                    inner = inner.strip()
                    if inner.startswith("values("):
                        body = inner
                        while not body.rstrip().endswith(");"):
                            body += next(lines).strip()
                        try:
                            rows = [[float(value) for value in row.split(",")]
                                    for row in re.findall(r'"([^"]*)"', body)]
                        except ValueError:
                            raise LibertyError(f"unreadable values in {kind} of {cell} {pin}") \
                                from None
                    elif inner.startswith("index_"):
                        continue
                    elif inner == "}":
                        break
                    else:
                        raise LibertyError(f"unread line in {kind} of {cell} {pin}: {inner}")
                stack.pop()
                if related is None or not rows:
                    raise LibertyError(f"{kind} of {cell} {pin} lacks its related pin or values")
                found[(cell, pin, related, condition, kind)] = rows
            continue
        attribute = re.match(r'(\w+)\s*:\s*"?([^";]*)"?\s*;', stripped)
        if attribute and stack and stack[-1] in ("timing", "internal_power"):
            if attribute.group(1) == "related_pin":
                related = attribute.group(2)
            elif attribute.group(1) == "when":
                condition = attribute.group(2)
        if stripped == "}" and stack:
            stack.pop()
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
    areas = {name: area(name) for name in args.cells}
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
