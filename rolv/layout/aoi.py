# -----------------------------------------------------------------------------
# rolv/layout/aoi.py : AOI21_1 and OAI21_1, the BK pair
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import count

from rolv import devices as dev
from rolv import tech
from rolv.devices import npc_band
from rolv.layout.carry import (BOTTOM, ENCLOSE, HALF, LI, LI_OVER, P_LOW, PAD_ACROSS,
                               PAD_ALONG, li_box, licon_li, m1_run, mcon, pad)
from rolv.template import body_labels, frame

SITES = 5
PC = tech.PC_Y

# The first column sits as far left as the side allows, which leaves the most
# room for longer gates between it and the output pin.
X_FIRST = tech.snap(tech.EDGE_DIFF + ENCLOSE)

CLEAR = tech.snap(LI + tech.RULES["li.3"])          # li1 centre to centre
PAD_LI = HALF + LI_OVER                              # li1 over a pad licon, along x
TRACK_P1 = tech.track_y(6)

# devices on each gate line, left to right, the same in both cells
N_LINE = ("MNA1", "MNA2", "MNB1")
P_LINE = ("MPA1", "MPA2", "MPB1")

# input pin on each gate line, left to right
AOI21_INPUTS = ("A1", "A2", "B1")
OAI21_INPUTS = ("A1", "A2", "B1")


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def place(sizes):
    """Diffusion columns and the left edges of the gate lines between them."""
    return dev.strip_columns(X_FIRST, sizes, N_LINE, P_LINE)


def y_column(columns, sites):
    """x extent of Y's li1 column. It spans the last diffusion column and the
    access column one site in from the right side, so the pin keeps its access
    points at any gate length."""
    x_pin = tech.track_x(sites - 2)
    return tech.snap(min(columns[3], x_pin) - LI / 2), tech.snap(max(columns[3], x_pin) + LI / 2)


def b1_pad(columns, sites):
    """The last line's pad, li.3 right of Y's column."""
    return tech.snap(y_column(columns, sites)[1] - LI / 2 + CLEAR)


def fit(sizes, sites):
    columns, _ = place(sizes)
    short = dev.past_side(columns[3] + ENCLOSE, sites, "the diffusion")
    x_pad = b1_pad(columns, sites)
    limit = tech.snap(sites * tech.SITE_W - tech.EDGE_POLY - PAD_ACROSS)
    if x_pad > limit + 1e-9:
        short.append(("the last line's poly contact", x_pad, limit, "poly.2 / 2 from the side"))
    reach = tech.snap(y_column(columns, sites)[0] + LI / 2 - CLEAR)
    if columns[2] > reach + 1e-9:
        short.append(("the third diffusion column", columns[2], reach, "li.3 from the Y pin"))
    return short


# -----------------------------------------------------------------------------
# Shared drawing
# -----------------------------------------------------------------------------

@dataclass
class Strips:
    columns: list
    lefts: list             # left edges of the gate lines
    gates: list             # centres of the gate lines
    bottom: float           # lower end of the gate lines
    n_stack: dict           # diffusion contacts by column
    p_stack: dict


def strips(canvas, cell, sizes, p_bottom, n_nets, p_nets):
    """Frame, one n and one p strip crossed by the three gate lines, the
    diffusion contacts of every net named, and the straps to the rails."""
    n_span, p_span = dev.strip_spans(cell, sizes, N_LINE, P_LINE, p_bottom)
    dev.hold(cell, sizes, SITES, fit)

    width = frame(canvas, SITES)
    npc_band(canvas, width)
    body_labels(canvas)

    columns, lefts = place(sizes)
    gates, bottom = dev.strip_gates(canvas, sizes, N_LINE, P_LINE, columns, lefts, n_span, p_span)

    n_stack, p_stack = {}, {}
    for k, x in enumerate(columns):
        if n_nets[k]:
            n_stack[k] = dev.diff_contacts(canvas, x, *n_span, "n")
        if p_nets[k]:
            p_stack[k] = dev.diff_contacts(canvas, x, *p_span, "p")
        if n_nets[k] == "VGND":
            dev.strap(canvas, x, n_stack[k], 0.0)
        if p_nets[k] == "VPWR":
            dev.strap(canvas, x, p_stack[k], tech.ROW_H)
    return Strips(columns, lefts, gates, bottom, n_stack, p_stack)


def first_input(canvas, name, drawn):
    """Pad on the first line, with the pin along the poly contact row from the left side."""
    x_pad = drawn.gates[0]
    pad(canvas, x_pad, PC)
    right = max(tech.track_x(1), x_pad) + LI / 2
    canvas.pin("li1", name, (tech.track_x(0) - LI / 2, PC - PAD_ALONG, right, PC + PAD_ALONG),
               (tech.track_x(0), PC))


def second_input(canvas, name, sizes, drawn, n_nets, right):
    """Pad below the n strip on the second line, with the pin along track 1
    as far as right.

    The pin starts li.3 clear of the VGND strap left of the line, and the pad
    moves right of the line where that strap would crowd it.
    """
    x_line = drawn.gates[1]
    strap = max(x for x, net in zip(drawn.columns, n_nets) if net == "VGND" and x < x_line)
    left = tech.snap(strap + CLEAR - LI / 2)
    x_pad = tech.snap(max(x_line, left + PAD_LI))
    y = BOTTOM

    n_part, _ = dev.gate_parts(drawn.lefts[1], sizes[N_LINE[1]].l, sizes[P_LINE[1]].l)
    canvas.box("poly", n_part[0], y, n_part[1], drawn.bottom)
    pad(canvas, x_pad, y, across_x=False)
    if x_pad != x_line:
        bar = HALF + tech.RULES["licon.8"]
        canvas.box("poly", x_line, y - bar, x_pad, y + bar)
    npc = HALF + tech.RULES["licon.15"]
    canvas.box("npc", x_pad - npc, y - npc, x_pad + npc, y + npc)

    x_label = next(tech.track_x(k) for k in count() if tech.track_x(k) >= left)
    canvas.pin("li1", name, (left, y - HALF, max(right, x_pad + PAD_LI), tech.track_y(1) + HALF),
               (x_label, tech.track_y(1)))


def third_input(canvas, name, drawn):
    """Pad right of Y's column, joined to the last line by a poly bar under
    that column, with the pin out to the last access column from track 3 to 5."""
    x_pad = b1_pad(drawn.columns, SITES)
    bar = HALF + tech.RULES["licon.8"]
    canvas.box("poly", drawn.gates[2], PC - bar, x_pad, PC + bar)
    pad(canvas, x_pad, PC)
    x_pin = tech.track_x(SITES - 1)
    box = (x_pad - LI / 2, tech.track_y(3) - LI / 2, x_pin + LI / 2, tech.track_y(5) + LI / 2)
    canvas.pin("li1", name, box, (x_pin, PC))


def output_row(canvas, drawn, y0, y1):
    """Y from the third column along the poly contact row into Y's column,
    which runs from y0 to y1 and is the pin."""
    x0, x1 = y_column(drawn.columns, SITES)
    canvas.box("li1", drawn.columns[2] - LI / 2, PC - LI / 2, x1, PC + LI / 2)
    canvas.pin("li1", "Y", (x0, y0, x1, y1), (tech.track_x(SITES - 2), PC))


# -----------------------------------------------------------------------------
# AOI21_1
# -----------------------------------------------------------------------------

AOI21_N = ("VGND", None, "Y", "VGND")
AOI21_P = ("P1", "VPWR", "P1", "Y")


def aoi21_1(canvas, sizes):
    """A1 and A2 in series, or B1, wired in li1 alone.

        n strip   VGND  A1  N1    A2  Y   B1  VGND
        p strip   P1    A1  VPWR  A2  P1  B1  Y

    The p strip is raised as in MAJ3_1, so P1 passes below the VPWR contact
    on track 6. Y leaves the n strip on the poly contact row, under which B1's
    line runs out to its pad.
    """
    a1, a2, b1 = AOI21_INPUTS
    drawn = strips(canvas, "AOI21_1", sizes, P_LOW, AOI21_N, AOI21_P)
    columns, n_stack, p_stack = drawn.columns, drawn.n_stack, drawn.p_stack

    # P1
    for k in (0, 2):
        li_box(canvas, columns[k], TRACK_P1 - LI / 2, p_stack[k][1] + LI_OVER)
    canvas.box("li1", columns[0] - LI / 2, TRACK_P1 - LI / 2, columns[2] + LI / 2, TRACK_P1 + LI / 2)

    # Y
    li_box(canvas, columns[2], n_stack[2][0] - LI_OVER, PC + LI / 2)
    licon_li(canvas, columns[3], p_stack[3])
    output_row(canvas, drawn, PC - LI / 2, p_stack[3][1] + LI_OVER)

    # inputs
    first_input(canvas, a1, drawn)
    second_input(canvas, a2, sizes, drawn, AOI21_N, tech.snap(columns[3] - CLEAR + LI / 2))
    third_input(canvas, b1, drawn)


# -----------------------------------------------------------------------------
# OAI21_1
# -----------------------------------------------------------------------------

OAI21_N = ("N1", "VGND", "N1", "Y")
OAI21_P = ("VPWR", None, "Y", "VPWR")


def oai21_1(canvas, sizes):
    """A1 or A2, in series with B1.

        n strip   N1    A1  VGND  A2  N1  B1  Y
        p strip   VPWR  A1  P1    A2  Y   B1  VPWR

    N1 crosses the VGND column in met1. An li1 crossing would have to take the
    poly contact row over both A lines, and five sites leave no other place for
    their pads. Y leaves the p strip on that row, under which B1's line runs
    out to its pad.
    """
    a1, a2, b1 = OAI21_INPUTS
    drawn = strips(canvas, "OAI21_1", sizes, tech.P_BOT, OAI21_N, OAI21_P)
    columns, n_stack, p_stack = drawn.columns, drawn.n_stack, drawn.p_stack

    # N1
    n_mid = tech.snap(sum(n_stack[0]) / 2)
    for k in (0, 2):
        licon_li(canvas, columns[k], n_stack[k])
        mcon(canvas, columns[k], n_mid)
    m1_run(canvas, columns[0], columns[2], n_mid)

    # Y
    li_box(canvas, columns[2], PC - LI / 2, p_stack[2][1] + LI_OVER)
    licon_li(canvas, columns[3], n_stack[3])
    output_row(canvas, drawn, n_stack[3][0] - LI_OVER, PC + LI / 2)

    # inputs
    first_input(canvas, a1, drawn)
    second_input(canvas, a2, sizes, drawn, OAI21_N, tech.track_x(SITES - 1) + LI / 2)
    third_input(canvas, b1, drawn)
