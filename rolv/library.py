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
    # schematic group labels: (label, first transistor of the group)
    groups: tuple = ()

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
    # The course's mirror carry gate: the pull-down and pull-up networks are
    # the same series pair and the same parallel pair followed by C.
    Cell("MAJ3_1", "logic", ("A", "B", "C"), ("X",), {"X": "(A&B) | (A&C) | (B&C)"}, (
        ("MNA1", "N1 A VGND VNB"),
        ("MNB1", "XB B N1 VNB"),
        ("MPA1", "P1 A VPWR VPB"),
        ("MPB1", "XB B P1 VPB"),
        ("MNA2", "N2 A VGND VNB"),
        ("MNB2", "N2 B VGND VNB"),
        ("MNC", "XB C N2 VNB"),
        ("MPA2", "P2 A VPWR VPB"),
        ("MPB2", "P2 B VPWR VPB"),
        ("MPC", "XB C P2 VPB"),
        ("MNX", "X XB VGND VNB"),
        ("MPX", "X XB VPWR VPB"),
    ), (
        ("A and B in series, n then p", "MNA1"),
        ("A or B, in series with C, n then p", "MNA2"),
        ("output inverter", "MNX"),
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
