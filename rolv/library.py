# -----------------------------------------------------------------------------
# rolv/library.py : the cells, their pins and their transistor netlists
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    role: str                       # logic, tie, tap or fill
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)
    # transistor, then drain gate source bulk
    netlist: tuple = ()

    @property
    def supplies(self):
        if self.role == "tap":
            return ("VGND", "VPWR")
        return ("VGND", "VNB", "VPB", "VPWR")

    @property
    def footprint(self):
        """The family's footprint: the name less its drive, so DLX_1 and DLX_DICE_1 differ."""
        return "rolv_" + re.sub(r"_\d+$", "", self.name).lower()

    @property
    def ports(self):
        """Ports in the kit's order: signals and supplies sorted by name."""
        return tuple(sorted(self.inputs + self.outputs + self.supplies))


CELLS = {cell.name: cell for cell in (
    Cell("INV_1", "logic", ("A",), ("Y",), {"Y": "!A"}, (
        ("MN", "Y A VGND VNB"),
        ("MP", "Y A VPWR VPB"),
    )),
    Cell("BUF_2", "logic", ("A",), ("X",), {"X": "A"}, (
        ("MN1", "XB A VGND VNB"),
        ("MP1", "XB A VPWR VPB"),
        ("MN2", "X XB VGND VNB"),
        ("MP2", "X XB VPWR VPB"),
    )),
    Cell("TIEHI", "tie", (), ("HI",), {"HI": "1"}, (
        ("MN", "XLO XLO VGND VNB"),
        ("MP", "HI XLO VPWR VPB"),
    )),
    Cell("TIELO", "tie", (), ("LO",), {"LO": "0"}, (
        ("MP", "XHI XHI VPWR VPB"),
        ("MN", "LO XHI VGND VNB"),
    )),
    Cell("TAP", "tap"),
    Cell("FILL_1", "fill"),
    Cell("FILL_2", "fill"),
    Cell("FILL_4", "fill"),
)}

# Every cell of the plan, drawn or not, in build order.
PLANNED = (
    "INV_1", "BUF_2", "TIEHI", "TIELO", "TAP", "FILL_1", "FILL_2", "FILL_4",
    "MAJ3_1", "MAJ3N1_1", "AOI21_1", "OAI21_1", "FA_1", "XOR2_1",
    "DLX_DICE_1", "DLXN_DICE_1", "DLX_1", "DFF_DICE_1", "AOI21_2", "OAI21_2", "CLKBUF_4",
)
