# -----------------------------------------------------------------------------
# rolv/library.py : one record per cell of the library
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass, field

from rolv.report import table

class LibraryError(ValueError):
    pass


ROLES = ("logic", "tie", "tap", "fill", "latch", "flop")
KIT_PREFIX = "sky130_fd_sc_hd__"


@dataclass(frozen=True)
class Cell:
    name: str
    role: str                       # one of ROLES
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)
    # transistor, then drain gate source bulk
    netlist: tuple = ()
    # schematic group labels: (label, first transistor of the group)
    groups: tuple = ()
    description: str = ""
    family: str = ""
    hd: tuple = ()                  # nearest kit cells, full names
    drawn: bool = False
    # sequential cells: (kind, enable or clock expression, data pin)
    storage: tuple = ()

    @property
    def supplies(self):
        if self.role == "tap":
            return ("VGND", "VPWR")
        return ("VGND", "VNB", "VPB", "VPWR")

    @property
    def footprint(self):
        """The family's footprint, so DLX_1 and DLX_DICE_1 differ."""
        return "rolv_" + (self.family or drive_less(self.name))

    @property
    def ports(self):
        """Ports in the kit's order: signals and supplies sorted by name."""
        return tuple(sorted(self.inputs + self.outputs + self.supplies))

    @property
    def sequential(self):
        return self.role in ("latch", "flop")


@dataclass(frozen=True)
class Storage:
    """A latch record's storage: its gate, the gate level that opens it, data and output."""
    gate: str
    open: int
    data: str
    output: str

    @property
    def enable(self):
        return self.gate if self.open else f"!{self.gate}"

    @property
    def opening(self):
        return "rise" if self.open else "fall"

    @property
    def closing(self):
        return "fall" if self.open else "rise"


def storage(cell):
    """The storage of a latch record, checked against its pins."""
    if len(cell.storage) != 3 or cell.storage[0] != "latch":
        raise LibraryError(f"{cell.name} has no latch storage: {cell.storage!r}")
    _, enable, data = cell.storage
    match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", enable)
    if not match:
        raise LibraryError(f"{cell.name} enable {enable!r} is not a pin or its inverse")
    gate = match.group(2)
    if gate == data or {gate, data} != set(cell.inputs) or len(cell.outputs) != 1:
        raise LibraryError(f"{cell.name} needs one gate, one data input and one output")
    return Storage(gate, 0 if match.group(1) else 1, data, cell.outputs[0])


def drive_less(name):
    """The family of a cell name: the name less its drive, in lower case."""
    return re.sub(r"_\d+$", "", name).lower()


def drive(name):
    """The drive of a cell name, its last number (FILL_4: 4)."""
    match = re.search(r"_(\d+)$", name)
    if not match:
        raise LibraryError(f"{name} has no drive in its name")
    return int(match.group(1))


def kit(*names):
    return tuple(KIT_PREFIX + name for name in names)



# -----------------------------------------------------------------------------
# Latch netlists
# -----------------------------------------------------------------------------

DICE_NODES = ("X1", "X2", "X3", "X4")

# the storage nodes of each latch and their levels while it stores Q = 1
STORAGE_NODES = {
    "DLX_DICE_1": {"X1": 0, "X2": 1, "X3": 0, "X4": 1},
    "DLXN_DICE_1": {"X1": 0, "X2": 1, "X3": 0, "X4": 1},
    "DLX_1": {"Q1": 0, "Q2": 1},
}


def storage_nodes(cell):
    """A latch's storage nodes and their levels while Q = 1."""
    if cell.name not in STORAGE_NODES:
        raise LibraryError(f"{cell.name} has no storage nodes listed")
    nets = {net for _, nodes in cell.netlist for net in nodes.split()}
    missing = [node for node in STORAGE_NODES[cell.name] if node not in nets]
    if missing:
        raise LibraryError(f"{cell.name} has no net {', '.join(missing)}")
    return STORAGE_NODES[cell.name]


def enable_pair(node, clock, inverted):
    """Two inverters from the clock pin to the enables Gn and GBn of one node.

    GATE gives GBn first and Gn from it; GATE_N gives Gn first.
    """
    g, gb = f"G{node}", f"GB{node}"
    first, second = (g, gb) if inverted else (gb, g)
    return (
        (f"MN{first}", f"{first} {clock} VGND VNB"),
        (f"MP{first}", f"{first} {clock} VPWR VPB"),
        (f"MN{second}", f"{second} {first} VGND VNB"),
        (f"MP{second}", f"{second} {first} VPWR VPB"),
    )


def clocked_stacks(node, data, pull_up, pull_down, g, gb, tag):
    """The write of a node from data, and its keeper from pull_up and pull_down.

    Each stack has its enable next to the node, so the keeper is cut off while
    the write inverter drives the node.
    """
    return (
        (f"MPW{tag}", f"{node}WP {data} VPWR VPB"),
        (f"MPWE{tag}", f"{node} {gb} {node}WP VPB"),
        (f"MNW{tag}", f"{node}WN {data} VGND VNB"),
        (f"MNWE{tag}", f"{node} {g} {node}WN VNB"),
        (f"MPK{tag}", f"{node}KP {pull_up} VPWR VPB"),
        (f"MPKE{tag}", f"{node} {g} {node}KP VPB"),
        (f"MNK{tag}", f"{node}KN {pull_down} VGND VNB"),
        (f"MNKE{tag}", f"{node} {gb} {node}KN VNB"),
    )


def dice_netlist(clock, inverted):
    """Four nodes, each pulled up under its left neighbour and down under its
    right one, each written from D (X1, X3) or DB (X2, X4) through its own
    enable pair; Q is X1 inverted."""
    devices = (
        ("MND", "DB D VGND VNB"),
        ("MPD", "DB D VPWR VPB"),
    )
    for k, node in enumerate(DICE_NODES, start=1):
        devices += enable_pair(k, clock, inverted)
    for k, node in enumerate(DICE_NODES, start=1):
        left, right = DICE_NODES[k - 2], DICE_NODES[k % 4]
        data = "D" if k % 2 else "DB"
        devices += clocked_stacks(node, data, left, right, f"G{k}", f"GB{k}", k)
    return devices + (
        ("MNQ", "Q X1 VGND VNB"),
        ("MPQ", "Q X1 VPWR VPB"),
    )


DICE_GROUPS = (
    ("data inverter", "MND"),
    ("enable pairs, one for each node", "MNGB1"),
    ("X1: write from D, keeper under X4 and X2", "MPW1"),
    ("X2: write from DB, keeper under X1 and X3", "MPW2"),
    ("X3: write from D, keeper under X2 and X4", "MPW3"),
    ("X4: write from DB, keeper under X3 and X1", "MPW4"),
    ("output inverter", "MNQ"),
)

DLX_NETLIST = (
    ("MNGB", "GB GATE VGND VNB"),
    ("MPGB", "GB GATE VPWR VPB"),
    ("MNG", "G GB VGND VNB"),
    ("MPG", "G GB VPWR VPB"),
    ("MPW", "Q1WP D VPWR VPB"),
    ("MPWE", "Q1 GB Q1WP VPB"),
    ("MNW", "Q1WN D VGND VNB"),
    ("MNWE", "Q1 G Q1WN VNB"),
    ("MNS", "Q2 Q1 VGND VNB"),
    ("MPS", "Q2 Q1 VPWR VPB"),
    ("MPK", "Q1KP Q2 VPWR VPB"),
    ("MPKE", "Q1 G Q1KP VPB"),
    ("MNK", "Q1KN Q2 VGND VNB"),
    ("MNKE", "Q1 GB Q1KN VNB"),
    ("MNQ", "Q Q1 VGND VNB"),
    ("MPQ", "Q Q1 VPWR VPB"),
)

DLX_GROUPS = (
    ("enable pair", "MNGB"),
    ("write of Q1 from D", "MPW"),
    ("storage inverter", "MNS"),
    ("clocked feedback into Q1", "MPK"),
    ("output inverter", "MNQ"),
)


# -----------------------------------------------------------------------------
# Records, in build order
# -----------------------------------------------------------------------------

MAJORITY = "(A&B) | (A&C) | (B&C)"

RECORDS = {cell.name: cell for cell in (
    Cell("INV_1", "logic", ("A",), ("Y",), {"Y": "!A"}, (
        ("MN", "Y A VGND VNB"),
        ("MP", "Y A VPWR VPB"),
    ), description="inverter", family="inv", hd=kit("inv_1"), drawn=True),

    Cell("BUF_2", "logic", ("A",), ("X",), {"X": "A"}, (
        ("MN1", "XB A VGND VNB"),
        ("MP1", "XB A VPWR VPB"),
        ("MN2", "X XB VGND VNB"),
        ("MP2", "X XB VPWR VPB"),
    ), description="buffer, drive 2", family="buf", hd=kit("buf_2"), drawn=True),

    Cell("TIEHI", "tie", (), ("HI",), {"HI": "1"}, (
        ("MN", "XLO XLO VGND VNB"),
        ("MP", "HI XLO VPWR VPB"),
    ), description="constant 1 through a pull-up", family="tiehi", hd=kit("conb_1"),
        drawn=True),

    Cell("TIELO", "tie", (), ("LO",), {"LO": "0"}, (
        ("MP", "XHI XHI VPWR VPB"),
        ("MN", "LO XHI VGND VNB"),
    ), description="constant 0 through a pull-down", family="tielo", hd=kit("conb_1"),
        drawn=True),

    Cell("TAP", "tap", description="well and substrate tap", family="tap",
         hd=kit("tapvpwrvgnd_1"), drawn=True),
    Cell("FILL_1", "fill", description="filler, 1 site", family="fill", hd=kit("fill_1"),
         drawn=True),
    Cell("FILL_2", "fill", description="filler, 2 sites", family="fill", hd=kit("fill_2"),
         drawn=True),
    Cell("FILL_4", "fill", description="filler, 4 sites", family="fill", hd=kit("fill_4"),
         drawn=True),

    # The course's mirror carry gate: the pull-down and pull-up networks are
    # the same series pair and the same parallel pair followed by C.
    Cell("MAJ3_1", "logic", ("A", "B", "C"), ("X",), {"X": MAJORITY}, (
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
    ), description="three-input majority, drive 1", family="maj3", hd=kit("maj3_1"),
        drawn=True),

    Cell("MAJ3N1_1", "logic", ("A", "B", "C"), ("X",), {"X": "(A&!B) | (A&C) | (!B&C)"},
         description="majority with B inverted, drive 1", family="maj3n1",
         hd=kit("maj3_1", "inv_1")),
    # The two halves of adder8's BK pair, each one complex gate. The series
    # pair of one type meets the parallel pair of the other.
    Cell("AOI21_1", "logic", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2) | B1)"}, (
        ("MNA1", "N1 A1 VGND VNB"),
        ("MNA2", "Y A2 N1 VNB"),
        ("MNB1", "Y B1 VGND VNB"),
        ("MPA1", "P1 A1 VPWR VPB"),
        ("MPA2", "P1 A2 VPWR VPB"),
        ("MPB1", "Y B1 P1 VPB"),
    ), (
        ("A1 and A2 in series, or B1", "MNA1"),
        ("A1 or A2, in series with B1", "MPA1"),
    ), description="and-or-invert, 2-1 inputs, drive 1", family="aoi21", hd=kit("a21oi_1"),
        drawn=True),
    Cell("OAI21_1", "logic", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1|A2) & B1)"}, (
        ("MNA1", "N1 A1 VGND VNB"),
        ("MNA2", "N1 A2 VGND VNB"),
        ("MNB1", "Y B1 N1 VNB"),
        ("MPA1", "P1 A1 VPWR VPB"),
        ("MPA2", "Y A2 P1 VPB"),
        ("MPB1", "Y B1 VPWR VPB"),
    ), (
        ("A1 or A2, in series with B1", "MNA1"),
        ("A1 and A2 in series, or B1", "MPA1"),
    ), description="or-and-invert, 2-1 inputs, drive 1", family="oai21", hd=kit("o21ai_1"),
        drawn=True),
    Cell("FA_1", "logic", ("A", "B", "CIN"), ("COUT", "SUM"),
         {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "A^B^CIN"},
         description="mirror full adder, drive 1", family="fa", hd=kit("fa_1")),
    Cell("XOR2_1", "logic", ("A", "B"), ("X",), {"X": "A^B"},
         description="two-input exclusive or, drive 1", family="xor2", hd=kit("xor2_1")),

    Cell("DLX_DICE_1", "latch", ("D", "GATE"), ("Q",), {"Q": "IQ"},
         dice_netlist("GATE", inverted=False), DICE_GROUPS,
         description="DICE D latch, transparent while GATE is high", family="dlx_dice",
         hd=kit("dlxtp_1"), storage=("latch", "GATE", "D"), drawn=True),
    Cell("DLXN_DICE_1", "latch", ("D", "GATE_N"), ("Q",), {"Q": "IQ"},
         dice_netlist("GATE_N", inverted=True),
         (("data inverter", "MND"), ("enable pairs, one for each node", "MNG1"))
         + DICE_GROUPS[2:],
         description="DICE D latch, transparent while GATE_N is low", family="dlxn_dice",
         hd=kit("dlxtn_1"), storage=("latch", "!GATE_N", "D"), drawn=True),
    Cell("DLX_1", "latch", ("D", "GATE"), ("Q",), {"Q": "IQ"}, DLX_NETLIST, DLX_GROUPS,
         description="unhardened D latch, transparent while GATE is high", family="dlx",
         hd=kit("dlxtp_1"), drawn=True, storage=("latch", "GATE", "D")),

    Cell("DFF_DICE_1", "flop", ("CLK", "D"), ("Q",), {"Q": "IQ"},
         description="DICE D flip-flop on the rising CLK edge", family="dff_dice",
         hd=kit("dfxtp_1"), storage=("flop", "CLK", "D")),
    Cell("AOI21_2", "logic", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2) | B1)"},
         description="and-or-invert, 2-1 inputs, drive 2", family="aoi21", hd=kit("a21oi_2")),
    Cell("OAI21_2", "logic", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1|A2) & B1)"},
         description="or-and-invert, 2-1 inputs, drive 2", family="oai21", hd=kit("o21ai_2")),
    Cell("CLKBUF_4", "logic", ("A",), ("X",), {"X": "A"},
         description="clock buffer, drive 4", family="clkbuf", hd=kit("clkbuf_4")),
)}

# the drawn cells, which every view and check is made for
CELLS = {name: cell for name, cell in RECORDS.items() if cell.drawn}


# -----------------------------------------------------------------------------
# Lists taken from the records
# -----------------------------------------------------------------------------

def differences(listed, records=RECORDS):
    """Cells a list leaves out of the records, and names it holds that no record has."""
    listed = list(listed)
    doubled = sorted({name for name in listed if listed.count(name) > 1})
    if doubled:
        raise LibraryError(f"listed twice: {' '.join(doubled)}")
    missing = [name for name in records if name not in listed]
    unknown = [name for name in listed if name not in records]
    return missing, unknown


def hd_pairs(cells=CELLS):
    """(cell, kit cell, pin) of the hd study: every drawn logic, tie and latch cell
    beside its one nearest hd cell, in that order of roles."""
    pairs = []
    for role in ("logic", "tie", "latch"):
        for cell in cells.values():
            if cell.role != role:
                continue
            if len(cell.hd) != 1:
                raise LibraryError(f"{cell.name} has {len(cell.hd)} nearest hd cells, not one")
            pairs += [(cell.name, cell.hd[0], pin) for pin in cell.outputs]
    return pairs


def hd_cells(cells=CELLS):
    found = []
    for _, kit_cell, _ in hd_pairs(cells):
        if kit_cell not in found:
            found.append(kit_cell)
    return found


def function_text(cell):
    """A record's function as a reader writes it."""
    if cell.sequential:
        kind, enable, data = cell.storage
        (output,) = cell.outputs
        if kind == "latch":
            level = "0" if enable.startswith("!") else "1"
            return f"{output} = {data} while {enable.lstrip('!')} = {level}"
        return f"{output} = {data} at the rising {enable} edge"
    return ", ".join(f"{pin} = {cell.function[pin]}" for pin in cell.outputs) or "none"


def nearest_text(cell):
    return " with ".join(name.removeprefix(KIT_PREFIX) for name in cell.hd) or "none"


def readme_table(records=RECORDS):
    """The README's table of cells, in build order."""
    rows = [[f"`{cell.name}`", " ".join(cell.inputs) or "none", " ".join(cell.outputs) or "none",
             function_text(cell).replace("|", "\\|"), cell.description, nearest_text(cell),
             "yes" if cell.drawn else "no"]
            for cell in records.values()]
    return table(["Cell", "Inputs", "Outputs", "Function", "Description", "Nearest hd cell",
                  "Drawn"], rows, ["l"] * 7)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

README = pathlib.Path(__file__).resolve().parent.parent / "README.md"
BEGIN = "<!-- begin cells: generated by python3 -m rolv.library readme -->"
END = "<!-- end cells -->"


def with_table(text, records=RECORDS):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise LibraryError("the README needs one begin cells and one end cells marker, in order")
    start = text.index(BEGIN) + len(BEGIN)
    return text[:start] + "\n" + readme_table(records) + "\n" + text[text.index(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lists taken from the cell records.")
    parser.add_argument("list", choices=("drawn", "hd", "readme"))
    parser.add_argument("--check", action="store_true", help="readme: fail if out of date")
    args = parser.parse_args(argv)
    if args.list == "drawn":
        print(" ".join(CELLS))
    elif args.list == "hd":
        print(" ".join(hd_cells()))
    else:
        old = README.read_text()
        new = with_table(old)
        if args.check:
            if new != old:
                print(f"{README} has a stale cell table: run python3 -m rolv.library readme",
                      file=sys.stderr)
                return 1
        else:
            README.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
