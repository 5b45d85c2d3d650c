# -----------------------------------------------------------------------------
# rolv/rules.py : periphery rules that the kit's decks leave out
# -----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

from rolv import tech
from rolv.library import CELLS
from rolv.template import region

SPACINGS = (
    # rule, what, layer, other layer, spacing in um; overlap is a violation too
    ("licon.9", "poly licon to psdm", "poly_licon", "psdm", tech.RULES["licon.9"]),
    ("npc.4", "npc to gate", "npc", "gate", tech.RULES["npc.4"]),
    ("nsd.7", "nsdm to p+ diff or tap", "nsdm", "p_active", tech.RULES["nsd.7"]),
    ("psd.7", "psdm to n+ diff or tap", "psdm", "n_active", tech.RULES["nsd.7"]),
)
AREAS = (
    ("nsd.10a", "nsdm area", "nsdm", tech.RULES["nsd.10a"]),
    ("psd.10b", "psdm area", "psdm", tech.RULES["psd.10b"]),
)


def layers(layout, cell):
    """Drawn and derived layers of a flat cell, as merged regions."""
    found = {name: region(layout, cell, name).merged() for name in ("diff", "tap", "poly", "licon", "nsdm", "psdm", "npc")}
    active = found["diff"] + found["tap"]
    found["poly_licon"] = found["licon"] & found["poly"]
    found["gate"] = found["poly"] & found["diff"]
    found["p_active"] = active & found["psdm"]
    found["n_active"] = active & found["nsdm"]
    return found


def _at(box):
    return f"({box.center().x * tech.DBU:.3f}, {box.center().y * tech.DBU:.3f})"


def check(layout, cell, areas=True):
    """Violations as (rule, what, count, first place)."""
    found = layers(layout, cell)
    errors = []
    for rule, what, first, second, spacing in SPACINGS:
        distance = round(spacing / tech.DBU)
        pairs = found[first].separation_check(found[second], distance)
        overlap = found[first] & found[second]
        count = pairs.count() + overlap.count()
        if count:
            first_shape = next(iter(pairs.each() if pairs.count() else overlap.each()))
            errors.append((rule, what, count, _at(first_shape.bbox())))
    if areas:
        for rule, what, name, minimum in AREAS:
            limit = minimum / tech.DBU ** 2
            small = [p for p in found[name].each() if p.area() < limit - 1e-6]
            if small:
                errors.append((rule, what, len(small), _at(small[0].bbox())))
    return errors


def read(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable layout ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    return layout, cell


def rows(folder, names):
    """Two rows sharing VPWR, every cell between TAPs, the upper row reversed and flipped."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("ROWS")
    index = {}
    for name in set(names) | {"TAP"}:
        # keep the source layout referenced until its cell has been copied
        source, cell = read(pathlib.Path(folder) / f"{name}.gds", name)
        target = layout.create_cell(name)
        target.copy_tree(cell)
        index[name] = target.cell_index()

    height = round(tech.ROW_H / tech.DBU)
    for order, flip in ((list(names), False), (list(reversed(names)), True)):
        x = 0
        for name in [n for cell in order for n in ("TAP", cell)] + ["TAP"]:
            width = layout.cell(index[name]).bbox_per_layer(
                layout.layer(*tech.LAYERS["boundary"])).width()
            trans = db.Trans(db.Trans.M0, x, 2 * height) if flip else db.Trans(x, 0)
            top.insert(db.CellInstArray(index[name], trans))
            x += width
    top.flatten(True)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description="periphery rules the kit's decks leave out")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    names = args.cells or list(CELLS)
    try:
        results = []
        for name in names:
            layout, cell = read(args.gds / f"{name}.gds", name)
            results.append((name, check(layout, cell, areas=False)))
        layout, top = rows(args.gds, [n for n in names if n != "TAP"])
        results.append(("rows", check(layout, top)))
    except (OSError, ValueError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    failing = []
    for name, errors in results:
        for rule, what, count, place in errors:
            print(f"{name}: {rule} {what}: {count}, the first at {place}")
            if rule not in failing:
                failing.append(rule)
    if failing:
        print(f"rules: {len(results)} layouts, FAIL in {', '.join(failing)}")
        return 1
    checked = ", ".join(rule for rule, *_ in SPACINGS + AREAS)
    print(f"rules: {len(results)} layouts, clean in {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
