# -----------------------------------------------------------------------------
# rolv/layout/latch.py : DLX_1, the unhardened D latch
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import count

from rolv import devices as dev
from rolv import tech
from rolv.devices import npc_band
from rolv.layout.carry import (ENCLOSE, HALF, LI, PAD_ACROSS, PAD_ALONG, li_box, licon_li,
                               m1_rise, m1_run, mcon, pad)
from rolv.template import body_labels, frame

SITES = 13
PC = tech.PC_Y

POLY_GAP = tech.RULES["poly.2"]
CLEAR = tech.snap(LI + tech.RULES["li.3"])              # li1 centre to centre
PAD_PITCH = tech.snap(2 * PAD_ACROSS + POLY_GAP)        # pad centre to pad centre
PAD_TO_LINE = tech.snap(PAD_ACROSS + POLY_GAP)          # pad centre to a line's edge
M1_PITCH = tech.snap(dev.LICON + 2 * tech.RULES["m1.4"] + tech.RULES["m1.2"])
BREAK = tech.snap(2 * ENCLOSE + tech.RULES["difftap.3"])
GAP = dev.GATE_TO_LICON

# met1 tracks: Q1 just clear of the VGND rail, GB above the p strip
TRACK_Q1 = tech.snap(tech.RAIL_W / 2 + tech.RULES["m1.2"] + HALF + tech.RULES["m1.4"])
TRACK_GB = tech.track_y(8)
D_TOP = tech.track_y(7) + LI / 2

# devices on each gate line, left to right
N_LINE = ("MNGB", "MNG", "MNW", "MNWE", "MNKE", "MNK", "MNS", "MNQ")
P_LINE = ("MPGB", "MPG", "MPW", "MPWE", "MPKE", "MPK", "MPS", "MPQ")

# the two enable lines, each with G on one device and GB on the other
WRITE, KEEP = 3, 4


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

@dataclass
class Place:
    lefts: list             # left edges of the gate lines
    columns: dict           # diffusion columns by net
    pads: dict              # x of each poly contact
    x_d: float              # D pin column
    x_q: float              # Q pin column


def lengths(sizes):
    return [max(sizes[n].l, sizes[p].l) for n, p in zip(N_LINE, P_LINE)]


def centre(left, length):
    return dev.line_centre(left, length)


def first_access(x):
    return next(tech.track_x(k) for k in count() if tech.track_x(k) >= x - 1e-9)


def place(sizes):
    """Columns, gate lines and poly contacts, each as far left as its rules allow."""
    snap = tech.snap
    length = lengths(sizes)
    lefts, cols, pads = [0.0] * 8, {}, {}

    # enable inverter from GATE, its contact as far right as GB's column allows
    cols["R0"] = snap(tech.EDGE_DIFF + ENCLOSE)
    lefts[0] = snap(cols["R0"] + GAP)
    cols["GB"] = snap(lefts[0] + length[0] + GAP)
    pads["GATE"] = snap(cols["GB"] - CLEAR)

    # G inverter, then the write stack from the shared R1 column
    cols["G"] = snap(cols["GB"] + BREAK)
    lefts[1] = snap(cols["G"] + GAP)
    pads["GB"] = snap(cols["G"] + CLEAR)
    cols["R1"] = snap(lefts[1] + length[1] + GAP)
    lefts[2] = snap(max(cols["R1"] + GAP, pads["GB"] + PAD_TO_LINE))
    pads["D"] = snap(max(centre(lefts[2], length[2]), pads["GB"] + PAD_PITCH,
                         lefts[1] + length[1] + PAD_TO_LINE))
    x_d = first_access(cols["R1"] + CLEAR)

    # write enable: both its contacts clear of D's contact, line and pin column
    write = max(pads["D"] + PAD_PITCH, x_d + CLEAR, snap(lefts[2] + length[2] + PAD_TO_LINE))
    lefts[WRITE] = snap(max(write - dev.half_down(length[WRITE]), pads["D"] + PAD_TO_LINE,
                            lefts[2] + length[2] + POLY_GAP))
    pads["write"] = centre(lefts[WRITE], length[WRITE])

    # Q1 between the enable lines, one met1 pitch from the GB rises on both
    cols["Q1"] = snap(max(lefts[WRITE] + length[WRITE] + GAP, pads["write"] + M1_PITCH))
    keep = max(cols["Q1"] + M1_PITCH, pads["write"] + 2 * CLEAR)
    lefts[KEEP] = snap(max(keep - dev.half_down(length[KEEP]), cols["Q1"] + GAP))
    pads["keep"] = centre(lefts[KEEP], length[KEEP])

    # Q2 line, its contact right of the keeper enable's
    keep_right = lefts[KEEP] + length[KEEP]
    lefts[5] = snap(max(pads["keep"] + PAD_TO_LINE, keep_right + POLY_GAP))
    pads["Q2"] = snap(max(centre(lefts[5], length[5]), pads["keep"] + PAD_PITCH,
                          keep_right + PAD_TO_LINE))
    cols["R2"] = snap(lefts[5] + length[5] + GAP)

    # storage and output inverters sharing R3
    cols["Q2"] = snap(cols["R2"] + BREAK)
    lefts[6] = snap(cols["Q2"] + GAP)
    pads["Q1"] = snap(cols["Q2"] + CLEAR)
    cols["R3"] = snap(lefts[6] + length[6] + GAP)
    lefts[7] = snap(max(cols["R3"] + GAP, pads["Q1"] + PAD_TO_LINE))
    cols["Q"] = snap(lefts[7] + length[7] + GAP)
    x_q = first_access(cols["Q"])
    return Place(lefts, cols, pads, x_d, x_q)


def fit(sizes, sites):
    """The diffusion at the side is the one limit. Any Q column that it allows
    lies left of the last site centre, which Q's pin column can then reach."""
    drawn = place(sizes)
    return dev.past_side(drawn.columns["Q"] + ENCLOSE, sites, "the diffusion")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def contact_column(canvas, x, n_span, p_span):
    return dev.diff_contacts(canvas, x, *n_span, "n"), dev.diff_contacts(canvas, x, *p_span, "p")


def link(canvas, x, n_stack, p_stack, top=None):
    """li1 from the n contacts to the p contacts, or on up to top."""
    over = tech.RULES["li.5"]
    li_box(canvas, x, n_stack[0] - over, max(p_stack[1] + over, top or 0.0))


def pad_on(canvas, x_pad, x_line, y):
    """Poly contact at x_pad, with a bar back to its line where the two differ."""
    pad(canvas, x_pad, y)
    if x_pad != x_line:
        canvas.box("poly", x_line, y - PAD_ALONG, x_pad, y + PAD_ALONG)


def m1_up(canvas, x, y0, y1):
    """met1 up from a track at y0, which it does not pass, to an mcon at y1."""
    side = HALF + tech.RULES["m1.4"]
    canvas.box("met1", x - side, y0, x + side, y1 + HALF + tech.RULES["m1.5"])


def pad_li(canvas, x, y):
    li_box(canvas, x, y - PAD_ALONG, y + PAD_ALONG)


def row_li(canvas, x0, x1, y):
    """li1 along a contact row between two pad centres. In the lower row it is
    no taller than a licon, to keep li.3 from the n contacts below."""
    half = HALF if y < PC else PAD_ALONG
    x0, x1 = sorted((x0, x1))
    canvas.box("li1", x0 - LI / 2, y - half, x1 + LI / 2, y + half)


def dlx_1(canvas, sizes):
    """D latch, transparent while GATE = 1, on one n and one p strip in three pieces.

        n strip   VGND GATE GB | G GB VGND D Q1WN G  Q1 GB Q1KN Q2 VGND | Q2 Q1 VGND Q1 Q
        p strip   VPWR GATE GB | G GB VPWR D Q1WP GB Q1 G  Q1KP Q2 VPWR | Q2 Q1 VPWR Q1 Q

    The write and the feedback stack share the Q1 column, so the line left
    of it carries G on its nfet and GB on its pfet, and the line right of it
    the reverse. Each of the two is cut between its contacts. G runs in li1
    along the lower row and crosses to the upper row over the Q1 column, GB
    runs in met1 above the p strip, and Q1 joins its contacts and the storage
    inverter in met1 below. The storage and output inverters' lines are
    joined above the p strip and contacted once.
    """
    # The n diffusion sits on the floor of its band, not under its top. That
    # opens a lower poly contact row, so each enable line is contacted twice at
    # the same x, for its nfet below and its pfet in the usual row.
    n_span, p_span = dev.strip_spans("DLX_1", sizes, N_LINE, P_LINE, tech.P_BOT)
    n_span = (tech.N_BOT, tech.snap(tech.N_BOT + n_span[1] - n_span[0]))
    low = tech.snap(n_span[1] + tech.RULES["licon.14"] + HALF)
    if low + PAD_ALONG + POLY_GAP > PC - PAD_ALONG + 1e-9:
        raise ValueError(f"DLX_1: an n strip {n_span[1] - n_span[0]:.3f} um wide leaves no "
                         f"room for the lower poly contact row")
    dev.hold("DLX_1", sizes, SITES, fit)

    width = frame(canvas, SITES)
    npc_band(canvas, width)
    body_labels(canvas)

    drawn = place(sizes)
    lefts, cols, pads = drawn.lefts, drawn.columns, drawn.pads
    bottom, _ = dev.gate_extent(*n_span)
    _, top = dev.gate_extent(*p_span)

    # diffusion, in three pieces
    for first, last in (("R0", "GB"), ("G", "R2"), ("Q2", "Q")):
        for span in (n_span, p_span):
            canvas.box("diff", cols[first] - ENCLOSE, span[0], cols[last] + ENCLOSE, span[1])

    # gate lines; the enable lines stop between their two contacts
    centres = []
    for k, (n, p) in enumerate(zip(N_LINE, P_LINE)):
        n_l, p_l = sizes[n].l, sizes[p].l
        if k in (WRITE, KEEP):
            n_part, p_part = dev.gate_parts(lefts[k], n_l, p_l)
            canvas.box("poly", n_part[0], bottom, n_part[1], low + PAD_ALONG)
            canvas.box("poly", p_part[0], PC - PAD_ALONG, p_part[1], top)
            centres.append(centre(lefts[k], max(n_l, p_l)))
        else:
            centres.append(dev.gate_line(canvas, lefts[k], n_l, p_l, bottom, top))

    # the storage and output inverters' lines joined above the p strip
    bar = tech.snap(top + tech.RULES["poly.1a"])
    _, left_part = dev.gate_parts(lefts[6], sizes["MNS"].l, sizes["MPS"].l)
    _, right_part = dev.gate_parts(lefts[7], sizes["MNQ"].l, sizes["MPQ"].l)
    canvas.box("poly", left_part[0], top, right_part[1], bar)

    # contacts, rails and the links of the drain columns
    stacks = {net: contact_column(canvas, x, n_span, p_span) for net, x in cols.items()}
    for net in ("R0", "R1", "R2", "R3"):
        n_stack, p_stack = stacks[net]
        dev.strap(canvas, cols[net], n_stack, 0.0)
        dev.strap(canvas, cols[net], p_stack, tech.ROW_H)
    for net in ("G", "Q2", "Q"):
        link(canvas, cols[net], *stacks[net])
    for stack in stacks["Q1"]:
        licon_li(canvas, cols["Q1"], stack)
    link(canvas, cols["GB"], *stacks["GB"], top=TRACK_GB + HALF + tech.RULES["li.5"])

    # poly contacts: the upper row at y = 1.53, the lower row under it
    pad_on(canvas, pads["GATE"], centres[0], PC)
    pad_on(canvas, pads["GB"], centres[1], PC)
    pad_on(canvas, pads["D"], centres[2], PC)
    pad_on(canvas, pads["Q2"], centres[5], PC)
    pad_on(canvas, pads["Q1"], centres[6], PC)
    for k, name in ((WRITE, "write"), (KEEP, "keep")):
        pad_on(canvas, pads[name], centres[k], low)
        pad_on(canvas, pads[name], centres[k], PC)
    npc = HALF + tech.RULES["licon.15"]
    canvas.box("npc", pads["write"] - npc, low - npc, pads["keep"] + npc, PC)

    # GATE: from the left side down to track 3
    canvas.pin("li1", "GATE", (tech.track_x(0) - LI / 2, tech.track_y(3) - LI / 2,
                               pads["GATE"] + LI / 2, PC + PAD_ALONG),
               (tech.track_x(0), PC))

    # G: the lower row from its column to the write enable, over the Q1 column
    # to the keeper enable's upper contact
    x_turn = cols["Q1"]
    row_li(canvas, cols["G"], x_turn, low)
    li_box(canvas, x_turn, low - HALF, PC + PAD_ALONG)
    row_li(canvas, x_turn, pads["keep"], PC)

    # GB: met1 above the p strip, down to the G inverter, to the write enable's
    # upper and the keeper enable's lower contact
    pad_li(canvas, pads["GB"], PC)
    pad_li(canvas, pads["write"], PC)
    pad_li(canvas, pads["keep"], low)
    mcon(canvas, cols["GB"], TRACK_GB)
    m1_run(canvas, cols["GB"], pads["keep"], TRACK_GB)
    for x, y in ((pads["GB"], PC), (pads["write"], PC), (pads["keep"], low)):
        mcon(canvas, x, y)
        m1_rise(canvas, x, y, TRACK_GB)

    # Q1: met1 from the n contact to the p contact and along to the storage inverter
    n_mid = tech.snap(sum(stacks["Q1"][0]) / 2)
    p_mid = tech.snap(sum(stacks["Q1"][1]) / 2)
    y_q1 = max(n_mid, TRACK_Q1)
    pad_li(canvas, pads["Q1"], PC)
    for x, y in ((cols["Q1"], y_q1), (cols["Q1"], p_mid), (pads["Q1"], PC)):
        mcon(canvas, x, y)
    m1_run(canvas, cols["Q1"], pads["Q1"], y_q1)
    for x, y in ((cols["Q1"], p_mid), (pads["Q1"], PC)):
        m1_up(canvas, x, y_q1, y)

    # Q2: along the upper row from its line's contact to its column
    row_li(canvas, pads["Q2"], cols["Q2"], PC)

    # D: its contact on to a pin column that rises to track 7
    row_li(canvas, pads["D"], drawn.x_d, PC)
    canvas.pin("li1", "D", (drawn.x_d - LI / 2, PC - PAD_ALONG, drawn.x_d + LI / 2, D_TOP),
               (drawn.x_d, tech.track_y(5)))

    # Q: the output column, widened to the access column
    n_stack, p_stack = stacks["Q"]
    over = tech.RULES["li.5"]
    canvas.pin("li1", "Q", (cols["Q"] - LI / 2, n_stack[0] - over, drawn.x_q + LI / 2,
                            p_stack[1] + over),
               (drawn.x_q, PC))

    # storage nodes and stack midpoints, named for Magic's extraction
    labels(canvas, cols, lefts, sizes, n_span, p_span)


def labels(canvas, cols, lefts, sizes, n_span, p_span):
    """Net names on the diffusion, where the stack midpoints have no contact
    to carry a label on li1.

    The texts go on the diffusion's drawing layer. Magic's GDS input reads
    diff.label (65/6) as free text and attaches it only to p diffusion, so an
    n midpoint labelled there would come out as a separate, empty node.
    """
    length = lengths(sizes)
    n_y = tech.snap(n_span[0] + tech.RULES["licon.5c"] / 2)
    p_y = tech.snap(p_span[1] - tech.RULES["licon.5c"] / 2)
    for net in ("Q1", "Q2", "G", "GB"):
        canvas.label("diff", net, cols[net], n_y)
    for k, (n_net, p_net) in ((2, ("Q1WN", "Q1WP")), (4, ("Q1KN", "Q1KP"))):
        x = tech.snap((lefts[k] + length[k] + lefts[k + 1]) / 2)
        canvas.label("diff", n_net, x, n_y)
        canvas.label("diff", p_net, x, p_y)
