# -----------------------------------------------------------------------------
# rolv/spacing.py : DICE storage node spacing from a drawn GDS
# -----------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import klayout.db as db

from rolv import tech
from rolv.library import CELLS, DICE_NODES
from rolv.report import table

LIMIT = 1.5                                     # um, edge to edge
PAIRS = (("X1", "X3"), ("X2", "X4"))
SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")
TYPES = ("n", "p")


class SpacingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Collection sets from the record
# -----------------------------------------------------------------------------

def collection_nets(netlist, node):
    """The node and the midpoint of every stack that ends on it: each net that
    a channel joins to the node, other than a supply or another node."""
    nets = {node}
    for name, terminals in netlist:
        words = terminals.split()
        if len(words) != 4:
            raise SpacingError(f"{name}: expected drain gate source bulk, got {terminals!r}")
        drain, _, source, _ = words
        for here, there in ((drain, source), (source, drain)):
            if here == node and there not in SUPPLIES and there not in DICE_NODES:
                nets.add(there)
    return nets


# -----------------------------------------------------------------------------
# Source and drain regions of a drawn cell
# -----------------------------------------------------------------------------

def inside(polygon):
    """A point inside a polygon: the centre of its first trapezoid."""
    piece = next(iter(polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)))
    return piece.bbox().center()


def regions(layout, cell):
    """Every source or drain region (diff less poly) as (net, type, boxes), each
    net named by the labels that connectivity through licon, li1, mcon and met1
    brings to it."""
    def index(name):
        return layout.layer(*tech.LAYERS[name])

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_polygon_layer(index(name), name)
             for name in ("diff", "poly", "licon", "li1", "mcon", "met1", "psdm", "nsdm")}
    # Magic names a bare diffusion from a text on its drawing layer (65/20), so
    # the midpoints' labels are read there.
    text = {name: l2n.make_text_layer(index(layer_name), name)
            for name, layer_name in (("diff_text", "diff"), ("li1_text", "li1_text"),
                                     ("met1_text", "met1_text"))}
    sd = layer["diff"] - layer["poly"]
    l2n.register(sd, "sd")
    chain = (sd, layer["licon"], layer["li1"], layer["mcon"], layer["met1"])
    for conductor in chain:
        l2n.connect(conductor)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(sd, text["diff_text"])
    l2n.connect(layer["li1"], text["li1_text"])
    l2n.connect(layer["met1"], text["met1_text"])
    l2n.extract_netlist()

    found = []
    for polygon in sd.each():
        point = inside(polygon)
        where = f"({point.x * tech.DBU:.3f}, {point.y * tech.DBU:.3f})"
        net = l2n.probe_net(sd, point)
        name = net.name if net is not None else ""
        if not name:
            raise SpacingError(f"{cell.name}: the source or drain at {where} has no labelled net")
        if "," in name:
            raise SpacingError(f"{cell.name}: the source or drain at {where} is labelled {name}")
        piece = db.Region(polygon)
        p_type = not (piece & layer["psdm"]).is_empty()
        n_type = not (piece & layer["nsdm"]).is_empty()
        if p_type == n_type:
            raise SpacingError(f"{cell.name}: the source or drain at {where} lies in "
                               f"{'both implants' if p_type else 'no implant'}")
        boxes = [trapezoid.bbox() for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        found.append((name, "p" if p_type else "n", boxes))
    if not found:
        raise SpacingError(f"{cell.name}: no source or drain region")
    return found


# -----------------------------------------------------------------------------
# Distances
# -----------------------------------------------------------------------------

def box_distance(first, second):
    """Edge-to-edge distance of two boxes in um, 0 where they touch or overlap."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy) * tech.DBU


def least(pairs):
    """The closest of (distance, first, second) candidates."""
    pairs = list(pairs)
    if not pairs:
        raise SpacingError("no pair of regions to measure")
    return min(pairs, key=lambda pair: pair[0])


def collection_sets(found, record, cell_name):
    """{(node, type): [(net, box)]} of every node's collection set."""
    nets = {name for name, _, _ in found}
    sets = {}
    for node in DICE_NODES:
        members = collection_nets(record.netlist, node)
        missing = sorted(members - nets)
        if missing:
            raise SpacingError(f"{cell_name}: no source or drain region is labelled "
                               f"{', '.join(missing)}")
        for kind in TYPES:
            sets[node, kind] = [(name, box) for name, k, boxes in found
                                if name in members and k == kind for box in boxes]
            if not sets[node, kind]:
                raise SpacingError(f"{cell_name}: {node} has no {kind} source or drain")
    return sets


def nearest(first, second):
    """The closest pair of boxes of two lists of (net, box)."""
    return least((box_distance(a, b), name_a, name_b)
                 for name_a, a in first for name_b, b in second)


def measure(layout, cell, record, limit=LIMIT):
    """Edge-to-edge distance of the collection sets of X1 and X3 and of X2 and
    X4, for each type, as {(first, second, type): (um, first net, second net)}.
    Raises below the limit or where a node, midpoint or label is missing."""
    sets = collection_sets(regions(layout, cell), record, cell.name)
    result = {}
    for first, second in PAIRS:
        for kind in TYPES:
            distance, near, far = nearest(sets[first, kind], sets[second, kind])
            result[first, second, kind] = (round(distance, 6), near, far)

    short = [(key, value) for key, value in result.items() if value[0] < limit - 1e-9]
    if short:
        (first, second, kind), (distance, near, far) = min(short, key=lambda item: item[1][0])
        raise SpacingError(
            f"{cell.name}: {kind} collection sets of {first} and {second} are {distance:.3f} um "
            f"apart ({near} to {far}), under the {limit} um limit")
    return result


# -----------------------------------------------------------------------------
# Placement of the nodes and their keepers
# -----------------------------------------------------------------------------

def keeper_midpoints(netlist, node):
    """Midpoints of the node's keeper stacks: those whose rail device is gated by
    another storage node."""
    found = set()
    for midpoint in collection_nets(netlist, node) - {node}:
        for _, terminals in netlist:
            drain, gate, source, _ = terminals.split()
            if midpoint in (drain, source) and node not in (drain, source) and gate in DICE_NODES:
                found.add(midpoint)
    return found


def arrangement(layout, cell, record):
    """Check that the nodes' drains lie in the order X1, X2, X3, X4 along both
    rows, and that every keeper midpoint lies farther from the partner's set
    than the node's own drain."""
    found = regions(layout, cell)
    sets = collection_sets(found, record, cell.name)
    for kind in TYPES:
        centres = []
        for node in DICE_NODES:
            boxes = [box for name, box in sets[node, kind] if name == node]
            if not boxes:
                raise SpacingError(f"{cell.name}: no {kind} drain is labelled {node}")
            centres.append(sum(box.center().x for box in boxes) / len(boxes))
        order = [node for _, node in sorted(zip(centres, DICE_NODES))]
        if order not in (list(DICE_NODES), list(reversed(DICE_NODES))):
            raise SpacingError(f"{cell.name}: the {kind} drains lie in the order "
                               f"{', '.join(order)}, not X1 to X4")

    partners = dict(PAIRS)
    partners.update({second: first for first, second in PAIRS})
    for node in DICE_NODES:
        keepers = keeper_midpoints(record.netlist, node)
        if not keepers:
            raise SpacingError(f"{cell.name}: {node} has no keeper stack in the record")
        for kind in TYPES:
            partner = sets[partners[node], kind]
            drain = [(name, box) for name, box in sets[node, kind] if name == node]
            reach, _, _ = nearest(drain, partner)
            for name, box in sets[node, kind]:
                if name in keepers:
                    distance, _, _ = nearest([(name, box)], partner)
                    if distance <= reach + 1e-9:
                        raise SpacingError(
                            f"{cell.name}: keeper midpoint {name} is {distance:.3f} um from "
                            f"{partners[node]}'s set, no farther than {node}'s drain "
                            f"({reach:.3f} um)")


def read_gds(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpacingError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise SpacingError(f"{path}: no cell {name}")
    if name not in CELLS:
        raise SpacingError(f"{name} is no drawn cell of the library")
    return layout, cell, CELLS[name]


def measure_gds(path, name):
    return measure(*read_gds(path, name))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DICE node spacing of drawn cells")
    parser.add_argument("gds", type=pathlib.Path, help="folder of CELL.gds")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    rows = []
    try:
        for name in args.cells:
            drawn = read_gds(args.gds / f"{name}.gds", name)
            arrangement(*drawn)
            for (first, second, kind), (distance, near, far) in measure(*drawn).items():
                rows.append([name, f"{first}, {second}", kind, f"{distance:.3f}", f"{near} to {far}"])
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    print(table(["Cell", "Nodes", "Type", "Distance (um)", "Closest regions"], rows,
                ["l", "l", "l", "r", "l"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
