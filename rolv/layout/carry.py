# -----------------------------------------------------------------------------
# rolv/layout/carry.py : the course's carry gates
# -----------------------------------------------------------------------------

from rolv import devices as dev
from rolv import tech
from rolv.devices import npc_band
from rolv.template import body_labels, frame

LI = tech.RULES["li.1"]
LI_OVER = tech.RULES["li.5"]
ENCLOSE = tech.RULES["licon.5a"] + dev.LICON / 2      # diff edge beyond a licon centre
PC = tech.PC_Y
HALF = dev.LICON / 2

# poly pads on a gate line: narrow across the line, so a pad clears the
# neighbouring lines at the contacted pitch
PAD_ACROSS = HALF + tech.RULES["licon.8"]
PAD_ALONG = HALF + tech.RULES["licon.8a"]

# The p diffusion sits 0.59 um above the band's floor. That opens two li1
# tracks between the poly contact row and the p contacts (y = 1.87 and 2.21),
# which carry A and XB across the cell.
P_LOW = 2.45
TRACK_A = tech.track_y(5)
TRACK_XB = tech.track_y(6)

# pads below the n diffusion, where no gate line reaches
BOTTOM = tech.track_y(0) + 0.17
MCON = tech.RULES["ct.1"]
M1_END = tech.RULES["m1.5"]
M1_SIDE = tech.RULES["m1.4"]


def li_box(canvas, x, y0, y1, half=LI / 2):
    canvas.box("li1", x - half, y0, x + half, y1)


def licon_li(canvas, x, stack):
    """li1 over a diffusion licon, 0.08 beyond it above and below."""
    li_box(canvas, x, stack[0] - LI_OVER, stack[1] + LI_OVER)


def pad(canvas, x, y, across_x=True):
    """Poly pad and licon; across_x makes it narrow in x."""
    if across_x:
        canvas.box("poly", x - PAD_ACROSS, y - PAD_ALONG, x + PAD_ACROSS, y + PAD_ALONG)
    else:
        canvas.box("poly", x - PAD_ALONG, y - PAD_ACROSS, x + PAD_ALONG, y + PAD_ACROSS)
    canvas.square("licon", x, y, dev.LICON)


def mcon(canvas, x, y):
    canvas.square("mcon", x, y, MCON)


def m1_run(canvas, x0, x1, y):
    """Horizontal met1 between two mcon centres."""
    canvas.box("met1", x0 - HALF - M1_END, y - HALF - M1_SIDE,
               x1 + HALF + M1_END, y + HALF + M1_SIDE)


def m1_rise(canvas, x, y0, y1):
    """Vertical met1 between two mcon centres."""
    canvas.box("met1", x - HALF - M1_SIDE, y0 - HALF - M1_END,
               x + HALF + M1_SIDE, y1 + HALF + M1_END)


# -----------------------------------------------------------------------------
# MAJ3_1
# -----------------------------------------------------------------------------

SITES = 8
X_FIRST = 0.55

# devices on each gate line, left to right
N_LINE = ("MNA2", "MNB2", "MNC", "MNB1", "MNA1", "MNX")
P_LINE = ("MPA2", "MPB2", "MPC", "MPB1", "MPA1", "MPX")


def place(sizes):
    """Diffusion columns and the left edges of the gate lines between them."""
    return dev.strip_columns(X_FIRST, sizes, N_LINE, P_LINE)


def centres(sizes, lines):
    return [dev.line_centre(x, max(sizes[n].l, sizes[p].l))
            for x, n, p in zip(lines, N_LINE, P_LINE)]


def inverter_pad(gates):
    """The inverter's pad keeps poly.2 from A's pad on the line to its left.

    Where the two lines lie closer than that, the pad moves right of its own
    line; nothing lies right of it but the output.
    """
    clear = 2 * PAD_ACROSS + tech.RULES["poly.2"]
    return tech.snap(max(gates[5], gates[4] + clear))


def fit(sizes, sites):
    columns, lines = place(sizes)
    short = dev.past_side(columns[-1] + ENCLOSE, sites, "the diffusion")
    x_inv = inverter_pad(centres(sizes, lines))
    limit = tech.snap(tech.track_x(sites - 1) - LI - tech.RULES["li.3"])
    if x_inv > limit + 1e-9:
        short.append(("the inverter's poly contact", x_inv, limit, "li.3 from the X pin"))
    return short


def maj3_1(canvas, sizes):
    """Mirror carry gate and output inverter on one n and one p strip.

    Both strips hold the same nets in the same order, so each gate line serves
    one n and one p device:

        N2  A  G  B  N2  C  XB  B  M  A  G  XB  X      (G: VGND below, VPWR above)

    The duplicated N2 (P2) and the n-to-p link of XB run in met1, the inputs
    in li1. B's pads lie below the n diffusion, where the gate lines end.
    """
    n_span, p_span = dev.strip_spans("MAJ3_1", sizes, N_LINE, P_LINE, P_LOW)
    dev.hold("MAJ3_1", sizes, SITES, fit)

    width = frame(canvas, SITES)
    npc_band(canvas, width)
    body_labels(canvas)

    columns, lines = place(sizes)
    gates, bottom = dev.strip_gates(canvas, sizes, N_LINE, P_LINE, columns, lines, n_span, p_span)

    # diffusion contacts, every column but M
    n_stack, p_stack = {}, {}
    for k, x in enumerate(columns):
        if k == 4:
            continue
        n_stack[k] = dev.diff_contacts(canvas, x, *n_span, "n")
        p_stack[k] = dev.diff_contacts(canvas, x, *p_span, "p")
    n_mid = tech.snap(sum(n_stack[0]) / 2)
    p_mid = tech.snap(sum(p_stack[0]) / 2)

    # rails at columns 1 and 5
    for k in (1, 5):
        dev.strap(canvas, columns[k], n_stack[k], 0.0)
        dev.strap(canvas, columns[k], p_stack[k], tech.ROW_H)

    # N2 and P2: columns 0 and 2, in met1 over the contacts
    for k in (0, 2):
        for stack, y in ((n_stack[k], n_mid), (p_stack[k], p_mid)):
            licon_li(canvas, columns[k], stack)
            mcon(canvas, columns[k], y)
    m1_run(canvas, columns[0], columns[2], n_mid)
    m1_run(canvas, columns[0], columns[2], p_mid)

    # XB: n contact up to the p contact in met1, then the li1 track to the inverter
    xb = columns[3]
    licon_li(canvas, xb, n_stack[3])
    mcon(canvas, xb, n_mid)
    mcon(canvas, xb, p_mid)
    m1_rise(canvas, xb, n_mid, p_mid)
    li_box(canvas, xb, TRACK_XB - LI / 2, p_stack[3][1] + LI_OVER)

    # the inverter's pad
    x_inv = inverter_pad(gates)
    pad(canvas, x_inv, PC)
    li_box(canvas, x_inv, PC - PAD_ALONG, TRACK_XB + LI / 2)
    canvas.box("li1", xb - LI / 2, TRACK_XB - LI / 2, x_inv + LI / 2, TRACK_XB + LI / 2)

    # X: both contacts out to a column on the access grid
    x_pin = tech.track_x(SITES - 1)
    licon_li(canvas, columns[6], n_stack[6])
    licon_li(canvas, columns[6], p_stack[6])
    for stack in (n_stack[6], p_stack[6]):
        canvas.box("li1", columns[6] - LI / 2, stack[0] - LI_OVER, x_pin + LI / 2, stack[1] + LI_OVER)
    canvas.pin("li1", "X", (x_pin - LI / 2, n_stack[6][0] - LI_OVER,
                            x_pin + LI / 2, p_stack[6][1] + LI_OVER),
               (x_pin, tech.track_y(4)))

    # A: pads on lines 1 and 5, joined on the track above the pad row
    for x in (gates[0], gates[4]):
        pad(canvas, x, PC)
        li_box(canvas, x, PC - PAD_ALONG, TRACK_A + LI / 2)
    canvas.pin("li1", "A", (gates[0] - LI / 2, TRACK_A - LI / 2, gates[4] + LI / 2, TRACK_A + LI / 2),
               (tech.track_x(2), TRACK_A))

    # C: pad on line 3, with a strip along the pad row for its access points
    pad(canvas, gates[2], PC)
    spacing = tech.RULES["li.3"]
    canvas.pin("li1", "C", (gates[0] + LI / 2 + spacing, PC - HALF,
                            gates[4] - LI / 2 - spacing, PC + HALF),
               (tech.track_x(3), PC))

    # B: pads below lines 2 and 4, each line carried down at its n device's
    # L; line 2's pad sits under the N2 column, clear of the VGND strap
    y = BOTTOM
    for k, x_pad in ((1, columns[2]), (3, gates[3])):
        x_line = gates[k]
        n_part, _ = dev.gate_parts(lines[k], sizes[N_LINE[k]].l, sizes[P_LINE[k]].l)
        canvas.box("poly", n_part[0], y, n_part[1], bottom)
        pad(canvas, x_pad, y, across_x=False)
        if x_pad != x_line:
            canvas.box("poly", min(x_line, x_pad), y - HALF - tech.RULES["licon.8"],
                       max(x_line, x_pad), y + HALF + tech.RULES["licon.8"])
    npc = HALF + tech.RULES["licon.15"]
    canvas.box("npc", columns[2] - npc, y - npc, gates[3] + npc, y + npc)
    canvas.pin("li1", "B", (columns[2] - HALF - LI_OVER, y - HALF,
                            gates[3] + HALF + LI_OVER, tech.track_y(1) + HALF),
               (tech.track_x(3), tech.track_y(1)))
