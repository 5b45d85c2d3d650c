# -----------------------------------------------------------------------------
# rolv/lef.py : LEF abstracts from the drawn layouts
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re

import klayout.db as db

from rolv import tech
from rolv.library import CELLS
from rolv.sizing import ROOT
from rolv.template import region

METALS = (("li1", "li1"), ("met1", "met1"))     # drawn layer, LEF layer
VIAS = {"mcon": ("li1", "met1"), "licon": ("li1", "poly", "diffusion")}
CLASSES = {"logic": "CORE", "latch": "CORE", "tie": None, "tap": "CORE WELLTAP",
           "fill": "CORE SPACER"}
BODIES = {"VPB": ("nwell", "nwell_text"), "VNB": ("pwell", "pwell_text")}


class LefError(ValueError):
    pass


def kit_layers(kit=tech.KIT):
    """Layer names of the kit's technology LEF."""
    names = set()
    for line in tech.kit_path(*tech.TECH_LEF, kit=kit).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "LAYER":
            names.add(words[1])
    if not names:
        raise tech.KitError(f"kit {kit}: no LAYER in its technology LEF")
    return names


def check_layers(text, known):
    """Every LAYER of an abstract must be one the kit's technology LEF defines."""
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if len(words) == 2 and words[0] == "LAYER" and words[1] not in known:
            raise ValueError(f"layer {words[1]} is not in the kit's technology LEF")
    return text


def _um(value):
    return f"{value * tech.DBU:.3f}"


def _rects(region):
    rects = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            rects.append(piece.bbox())
    return sorted(rects, key=lambda b: (b.bottom, b.left, b.top, b.right))


class Abstract:
    """Nets of a flat cell, traced from li1 and met1 down to poly and diffusion."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.metal = {name: region(layout, cell, name).merged() for name, _ in METALS}
        self.diff = region(layout, cell, "diff").merged()
        poly = region(layout, cell, "poly").merged()
        self.layers = dict(self.metal, poly=poly, diffusion=self.diff - poly)
        self.vias = {name: region(layout, cell, name) for name in VIAS}
        self.box = region(layout, cell, "boundary").bbox()
        if self.box.empty():
            raise ValueError(f"{cell.name}: no boundary on {tech.LAYERS['boundary']}")

    def labels(self, name):
        found = []
        shapes = self.cell.shapes(self.layout.layer(*tech.LAYERS[name]))
        for shape in shapes.each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.trans.disp))
        return found

    def net(self, metal, point):
        """Every conductor of the net whose metal holds the point."""
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        seed = self.metal[metal].interacting(probe)
        if seed.is_empty():
            raise ValueError(f"{self.cell.name}: label at {point} is on no {metal}")
        net = {name: db.Region() for name in self.layers}
        net[metal] = seed
        while True:
            # A via joins only the pieces it overlaps. Diffusion pieces touch
            # their gate poly along an edge, which is no connection.
            vias = {name: db.Region() for name in self.layers}
            for via, joined in VIAS.items():
                reached = db.Region()
                for name in joined:
                    reached += self.vias[via].overlapping(net[name])
                for name in joined:
                    vias[name] += reached
            grown = {name: layer.overlapping(net[name] + vias[name])
                     for name, layer in self.layers.items()}
            if all(grown[name].count() == net[name].count() for name in net):
                return net
            net = grown

    def antenna(self, port, net, direction):
        """Gate area of an input or diffusion area of an output, in um2."""
        if direction == "INPUT":
            keyword, what, shapes = "ANTENNAGATEAREA", "gate", net["poly"] & self.diff
        else:
            keyword, what, shapes = "ANTENNADIFFAREA", "diffusion", net["diffusion"]
        area = round(shapes.area() * tech.DBU ** 2, 6)
        if area <= 0:
            raise ValueError(f"{self.cell.name}: {direction.lower()} {port} reaches no {what}")
        return keyword, area


def pins(abstract):
    """Each labelled port with its metal, in the cell's port order."""
    found = {}
    for name, _ in METALS:
        for text, point in abstract.labels(name + "_text"):
            if text in found:
                raise ValueError(f"{abstract.cell.name}: port {text} labelled twice")
            found[text] = abstract.net(name, point)
    return found


def body_rect(abstract, text_layer, name):
    """The well pin drawn under a body label."""
    for text, point in abstract.labels(text_layer):
        if text == name:
            layer = "nwell_pin" if name == "VPB" else "pwell_pin"
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            piece = region(abstract.layout, abstract.cell, layer).interacting(probe)
            if piece.is_empty():
                raise ValueError(f"{abstract.cell.name}: {name} label has no pin shape")
            return piece.bbox()
    raise ValueError(f"{abstract.cell.name}: no {name} label")


def macro(layout, cell, spec):
    abstract = Abstract(layout, cell)
    ports = pins(abstract)
    expected = set(spec.inputs + spec.outputs) | {"VGND", "VPWR"}
    if set(ports) != expected:
        raise ValueError(f"{cell.name}: labelled ports {sorted(ports)}, expected {sorted(expected)}")

    box = abstract.box
    kind = CLASSES[spec.role] or ("CORE TIEHIGH" if spec.outputs == ("HI",) else "CORE TIELOW")
    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {kind} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.SITE} ;",
    ]

    used = {name: db.Region() for name, _ in METALS}
    for port in spec.ports:
        if port in BODIES:
            well, text_layer = BODIES[port]
            rect = body_rect(abstract, text_layer, port)
            use = "POWER" if port == "VPB" else "GROUND"
            lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;",
                      "    PORT", f"      LAYER {well} ;",
                      f"        RECT {_um(rect.left)} {_um(rect.bottom)} {_um(rect.right)} {_um(rect.top)} ;",
                      "    END", f"  END {port}"]
            continue
        net = ports[port]
        if port in ("VGND", "VPWR"):
            direction, use = "INOUT", ("GROUND" if port == "VGND" else "POWER")
        elif port in spec.inputs:
            direction, use = "INPUT", "SIGNAL"
        else:
            direction, use = "OUTPUT", "SIGNAL"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use == "SIGNAL":
            keyword, area = abstract.antenna(port, net, direction)
            lines.append(f"    {keyword} {area:.6f} ;")
        else:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name, lef_layer in METALS:
            if net[name].is_empty():
                continue
            used[name] += net[name]
            lines.append(f"      LAYER {lef_layer} ;")
            for rect in _rects(net[name]):
                lines.append(f"        RECT {_um(rect.left)} {_um(rect.bottom)} "
                             f"{_um(rect.right)} {_um(rect.top)} ;")
        lines += ["    END", f"  END {port}"]

    obstruction = []
    for name, lef_layer in METALS:
        rest = abstract.metal[name] - used[name]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {lef_layer} ;")
        for rect in _rects(rest):
            obstruction.append(f"      RECT {_um(rect.left)} {_um(rect.bottom)} "
                               f"{_um(rect.right)} {_um(rect.top)} ;")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {cell.name}")
    return lines


def header(title):
    return [
        "# " + "-" * 77,
        f"# {title}",
        "# " + "-" * 77,
        "# Generated by rolv.lef from the drawn layout; do not edit.",
        "",
        "VERSION 5.7 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "",
    ]


def site_lef():
    lines = header(f"lef/{tech.SITE}_site.lef : the {tech.SITE} site") + [
        f"SITE {tech.SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {tech.SITE_W:.3f} BY {tech.ROW_H:.3f} ;",
        f"END {tech.SITE}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


NOTES = [
    "# Rows abut flipped. Every cell draws the same bands, so they merge across",
    "# abutting cells and rows: nwell from y = {nwell:.3f} to {top:.3f} um and {over:.2f} um",
    "# past each side, nsdm below and psdm above y = {implant:.3f} um (swapped in TAP),",
    "# lvtn from y = 0 to {lvtn:.3f} um, and npc over the poly contact row at y = {pc:.3f} um.",
]


def cell_lef(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    notes = [line.format(nwell=tech.NWELL_Y, top=tech.ROW_H + tech.NWELL_OVER,
                         over=tech.NWELL_OVER, implant=tech.IMPLANT_Y,
                         lvtn=tech.LVTN_Y, pc=tech.PC_Y) for line in NOTES]
    lines = header(f"lef/{name}.lef : {name} abstract")[:4] + notes + \
        header("")[4:] + macro(layout, cell, CELLS[name]) + ["", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds, out, names):
    """The site LEF and one abstract per cell, each layer checked against the kit."""
    known = kit_layers()
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{tech.SITE}_site.lef").write_text(site_lef())
    for name in names:
        text = check_layers(cell_lef(gds / f"{name}.gds", name), known)
        (out / f"{name}.lef").write_text(text)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def size(text, where):
    """Width and height of the one SIZE statement of a LEF macro."""
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise LefError(f"{where} has {len(found)} SIZE statements, not one")
    try:
        width, height = (float(value) for value in found[0])
    except ValueError:
        raise LefError(f"{where} has an unreadable SIZE {found[0]}") from None
    return width, height


def file_size(path):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise LefError(f"no LEF {path}") from None
    return size(text, path)


def area(name, lef_dir=ROOT / "lef"):
    """Cell area from the committed LEF's SIZE."""
    width, height = file_size(lef_dir / f"{name}.lef")
    return round(width * height, 6)


def main():
    parser = argparse.ArgumentParser(description="write LEF abstracts from GDS")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    write(args.gds, args.out, args.cells or list(CELLS))


if __name__ == "__main__":
    main()
