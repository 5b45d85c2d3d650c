# -----------------------------------------------------------------------------
# rolv/layout/__init__.py : PCell library ROLV and the GDS writer
# -----------------------------------------------------------------------------

import argparse
import pathlib

import klayout.db as db

from rolv import library, sizing, tech
from rolv.layout import aoi, carry, dice, latch, logic, physical
from rolv.template import Canvas

LIBRARY = "ROLV"

# KLayout turns an exception in produce_impl into a printed message and an
# empty cell, so each refusal is kept here for build() to raise.
REFUSED = {}


class Drawing(db.PCellDeclarationHelper):
    def produce_impl(self):
        try:
            self.draw()
        except Exception as error:
            REFUSED[self.display_text_impl()] = error
            raise


class Gate(Drawing):
    """The logic cells, each from its sizing entries."""

    DRAW = {"INV_1": logic.inv_1, "BUF_2": logic.buf_2, "MAJ3_1": carry.maj3_1,
            "AOI21_1": aoi.aoi21_1, "OAI21_1": aoi.oai21_1}

    def __init__(self):
        super().__init__()
        self.param("name", self.TypeString, "cell", default="INV_1",
                   choices=[(name, name) for name in self.DRAW])

    def display_text_impl(self):
        return self.name

    def draw(self):
        self.DRAW[self.name](Canvas(self.layout, self.cell), sizing.load()[self.name])


class Latch(Drawing):
    DRAW = {"DLX_1": latch.dlx_1}

    def __init__(self):
        super().__init__()
        self.param("name", self.TypeString, "cell", default="DLX_1",
                   choices=[(name, name) for name in self.DRAW])

    def display_text_impl(self):
        return self.name

    def draw(self):
        self.DRAW[self.name](Canvas(self.layout, self.cell), sizing.load()[self.name])


class Tie(Drawing):
    def __init__(self):
        super().__init__()
        self.param("level", self.TypeInt, "tied level", default=1, choices=[("0", 0), ("1", 1)])

    def display_text_impl(self):
        return "TIEHI" if self.level else "TIELO"

    def draw(self):
        name = self.display_text_impl()
        logic.tie(Canvas(self.layout, self.cell), sizing.load()[name], self.level)


class Dice(Drawing):
    """The DICE latches; inverted picks GATE_N, whose first inverter drives Gn."""

    NAMES = ("DLX_DICE_1", "DLXN_DICE_1")

    def __init__(self):
        super().__init__()
        self.param("inverted", self.TypeBoolean, "clock low to write", default=False)

    def display_text_impl(self):
        return self.NAMES[1] if self.inverted else self.NAMES[0]

    def draw(self):
        name = self.display_text_impl()
        dice.dice(Canvas(self.layout, self.cell), sizing.load()[name], self.inverted)


class Tap(Drawing):
    def display_text_impl(self):
        return "TAP"

    def draw(self):
        physical.tap(Canvas(self.layout, self.cell))


class Fill(Drawing):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "width in sites", default=1)

    def display_text_impl(self):
        return f"FILL_{self.sites}"

    def draw(self):
        physical.fill(Canvas(self.layout, self.cell), sites=self.sites)


def pcell_of(cell):
    """The PCell that draws a record, with its parameters."""
    if cell.role == "logic" and cell.name in Gate.DRAW:
        return "Gate", {"name": cell.name}
    if cell.role == "latch" and cell.name in Latch.DRAW:
        return "Latch", {"name": cell.name}
    if cell.role == "tie":
        return "Tie", {"level": int(cell.function[cell.outputs[0]])}
    if cell.role == "latch" and cell.name in Dice.NAMES:
        return "Dice", {"inverted": not library.storage(cell).open}
    if cell.role == "tap":
        return "Tap", {}
    if cell.role == "fill":
        return "Fill", {"sites": library.drive(cell.name)}
    raise ValueError(f"{cell.name}: no PCell draws a {cell.role} cell of that name")


# cell name: PCell and its parameters, for every drawn record
CELLS = {name: pcell_of(cell) for name, cell in library.CELLS.items()}


def register():
    existing = db.Library.library_by_name(LIBRARY)
    if existing is not None:
        return existing
    library = db.Library()
    library.description = "ROLV 0.5 V cells on the rolv12t site"
    for pcell in (Gate, Latch, Dice, Tie, Tap, Fill):
        library.layout().register_pcell(pcell.__name__, pcell())
    library.register(LIBRARY)
    return library


def build(name):
    """A layout holding the cell, flattened, under its own name."""
    register()
    pcell, params = CELLS[name]
    layout = db.Layout()
    layout.dbu = tech.DBU
    REFUSED.pop(name, None)
    variant = layout.create_cell(pcell, LIBRARY, params)
    if name in REFUSED:
        raise REFUSED.pop(name)
    if variant.bbox().empty():
        raise ValueError(f"{name}: the PCell drew nothing")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description="write the cells' GDS")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        layout, _ = build(name)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(args.out / f"{name}.gds"), options)


if __name__ == "__main__":
    main()
