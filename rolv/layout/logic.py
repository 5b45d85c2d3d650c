# -----------------------------------------------------------------------------
# rolv/layout/logic.py : INV_1, BUF_2, TIEHI and TIELO
# -----------------------------------------------------------------------------

from rolv import devices as dev
from rolv import tech
from rolv.template import body_labels, frame
from rolv.devices import npc_band, pc_li

LI = tech.RULES["li.1"]
ENCLOSE = tech.RULES["licon.5a"] + dev.LICON / 2      # diff edge beyond a licon centre
PC = tech.PC_Y

# Columns shared by the one-stage cells. The drain lies one contacted pitch
# right of the source, at x = 1.03 for L 0.15, and its li1 is widened to the
# right so that it covers the access points on x = 1.15. At L 0.15 the poly
# contact sits 0.34 left of the drain, the least that keeps the input's li1
# clear of the drain column, so a longer L only moves the drain away from it.
X_SOURCE = 0.60
X_PC = 0.69
X_OUT = tech.track_x(2)
ONE_STAGE_SITES = 3


def stage_columns(n, p, x_source=X_SOURCE):
    """Left edge of the gate line and the drain column of one stage."""
    line = max(n.l, p.l)
    return tech.snap(x_source + dev.GATE_TO_LICON), tech.snap(x_source + dev.contacted_pitch(line))


def n_diff(w):
    return tech.snap(tech.N_TOP - w), tech.N_TOP


def p_diff(w):
    return tech.P_BOT, tech.snap(tech.P_BOT + w)


def column_li(canvas, x, y0, y1, right=None):
    """Vertical li1 of a drain column, optionally widened to the right."""
    x1 = right if right is not None else x + LI / 2
    box = (x - LI / 2, y0, x1, y1)
    canvas.box("li1", *box)
    return box


def stage(canvas, x_source, n, p, n_span, p_span):
    """One complementary stage: diffusions, gate poly and the source straps."""
    x_gate, x_drain = stage_columns(n, p, x_source)
    canvas.box("diff", x_source - ENCLOSE, n_span[0], x_drain + ENCLOSE, n_span[1])
    canvas.box("diff", x_source - ENCLOSE, p_span[0], x_drain + ENCLOSE, p_span[1])
    bottom, _ = dev.gate_extent(*n_span)
    _, top = dev.gate_extent(*p_span)
    dev.gate_line(canvas, x_gate, n.l, p.l, bottom, top)

    source_n = dev.diff_contacts(canvas, x_source, *n_span, "n")
    source_p = dev.diff_contacts(canvas, x_source, *p_span, "p")
    dev.strap(canvas, x_source, source_n, 0.0)
    dev.strap(canvas, x_source, source_p, tech.ROW_H)
    drain_n = dev.diff_contacts(canvas, x_drain, *n_span, "n")
    drain_p = dev.diff_contacts(canvas, x_drain, *p_span, "p")
    return x_drain, drain_n, drain_p


def one_stage_fit(sizes, sites):
    _, x_drain = stage_columns(sizes["MN"], sizes["MP"])
    return dev.past_side(x_drain + ENCLOSE, sites, "the drain diffusion")


def input_pin(canvas, name, x_pc):
    """Input on the poly contact row, covering the access points at x = 0.23 and 0.69."""
    dev.poly_contact(canvas, x_pc)
    box = (tech.track_x(0) - LI / 2, PC - dev.LICON / 2 - tech.RULES["li.5"],
           x_pc + dev.LICON / 2, PC + dev.LICON / 2 + tech.RULES["li.5"])
    canvas.pin("li1", name, box, (tech.track_x(0), PC))


# -----------------------------------------------------------------------------
# INV_1
# -----------------------------------------------------------------------------

def inv_1(canvas, sizes):
    mn, mp = sizes["MN"], sizes["MP"]
    dev.hold("INV_1", sizes, ONE_STAGE_SITES, one_stage_fit)
    width = frame(canvas, ONE_STAGE_SITES)
    npc_band(canvas, width)
    body_labels(canvas)

    x_drain, drain_n, drain_p = stage(canvas, X_SOURCE, mn, mp, n_diff(mn.w), p_diff(mp.w))
    input_pin(canvas, "A", X_PC)

    over = tech.RULES["li.5"]
    box = (x_drain - LI / 2, drain_n[0] - over, X_OUT + LI / 2, drain_p[1] + over)
    canvas.pin("li1", "Y", box, (X_OUT, PC))


# -----------------------------------------------------------------------------
# BUF_2
# -----------------------------------------------------------------------------

BUF_2_SITES = 6


def buf_2_columns(sizes):
    """Input stage drain, then the output stage's sources, output and gate line edges."""
    mn1, mp1, mn2, mp2 = (sizes[k] for k in ("MN1", "MP1", "MN2", "MP2"))
    _, x_drain = stage_columns(mn1, mp1)
    pitch = dev.contacted_pitch(max(mn2.l, mp2.l))
    left = tech.snap(x_drain + ENCLOSE + tech.RULES["difftap.3"] + ENCLOSE)
    x_out = tech.snap(left + pitch)
    sources = (left, tech.snap(x_out + pitch))
    lines = (tech.snap(left + dev.GATE_TO_LICON), tech.snap(x_out + dev.GATE_TO_LICON))
    return x_drain, sources, x_out, lines


def buf_2_fit(sizes, sites):
    _, sources, _, _ = buf_2_columns(sizes)
    return dev.past_side(sources[1] + ENCLOSE, sites, "the output diffusion")


def buf_2(canvas, sizes):
    """An input stage beside a two-finger output stage, on separate diffusions.

    The output stage's gates are joined by a poly bar across the poly contact
    row, so the output column crosses the bar in li1 and XB needs no metal.
    """
    mn1, mp1, mn2, mp2 = (sizes[k] for k in ("MN1", "MP1", "MN2", "MP2"))
    dev.hold("BUF_2", sizes, BUF_2_SITES, buf_2_fit)
    width = frame(canvas, BUF_2_SITES)
    npc_band(canvas, width)
    body_labels(canvas)

    # input stage
    x_drain, drain_n, drain_p = stage(canvas, X_SOURCE, mn1, mp1, n_diff(mn1.w), p_diff(mp1.w))
    input_pin(canvas, "A", X_PC)

    # output stage, two fingers sharing the output column
    _, sources, x_out, lines = buf_2_columns(sizes)
    n_span, p_span = n_diff(mn2.w), p_diff(mp2.w)
    canvas.box("diff", sources[0] - ENCLOSE, n_span[0], sources[1] + ENCLOSE, n_span[1])
    canvas.box("diff", sources[0] - ENCLOSE, p_span[0], sources[1] + ENCLOSE, p_span[1])
    bottom, _ = dev.gate_extent(*n_span)
    _, top = dev.gate_extent(*p_span)
    gates = [dev.gate_line(canvas, x, mn2.l, mp2.l, bottom, top) for x in lines]
    for x in sources:
        dev.strap(canvas, x, dev.diff_contacts(canvas, x, *n_span, "n"), 0.0)
        dev.strap(canvas, x, dev.diff_contacts(canvas, x, *p_span, "p"), tech.ROW_H)
    out_n = dev.diff_contacts(canvas, x_out, *n_span, "n")
    out_p = dev.diff_contacts(canvas, x_out, *p_span, "p")

    # poly bar and the XB contact left of the first output gate
    half_pad = dev.LICON / 2 + tech.RULES["licon.8"]
    canvas.box("poly", gates[0], PC - half_pad, gates[1], PC + half_pad)
    dev.poly_contact(canvas, sources[0], PC)

    # XB: input stage drain column, on to the bar's contact
    over = tech.RULES["li.5"]
    column_li(canvas, x_drain, drain_n[0] - over, drain_p[1] + over)
    pc_li(canvas, x_drain - LI / 2, sources[0] + dev.LICON / 2)

    x_pin = tech.track_x(4)
    box = (x_out - LI / 2, out_n[0] - over, x_pin + LI / 2, out_p[1] + over)
    canvas.pin("li1", "X", box, (x_pin, PC))


# -----------------------------------------------------------------------------
# TIEHI and TIELO
# -----------------------------------------------------------------------------

def tie(canvas, sizes, level):
    """A diode-connected device holds the other device's gate, which drives the pin.

    TIEHI: the nfet's drain and gate pull the pfet gate to VGND, and the pfet
    drives HI. TIELO is the mirror image.
    """
    mn, mp = sizes["MN"], sizes["MP"]
    dev.hold("TIEHI" if level == 1 else "TIELO", sizes, ONE_STAGE_SITES, one_stage_fit)
    width = frame(canvas, ONE_STAGE_SITES)
    npc_band(canvas, width)
    body_labels(canvas)

    x_drain, drain_n, drain_p = stage(canvas, X_SOURCE, mn, mp, n_diff(mn.w), p_diff(mp.w))
    dev.poly_contact(canvas, X_PC)
    over = tech.RULES["li.5"]
    row = pc_li(canvas, X_PC - dev.LICON / 2, x_drain + LI / 2)

    if level == 1:
        column_li(canvas, x_drain, drain_n[0] - over, row[3])
        top = max(drain_p[1] + over, tech.track_y(7) + LI / 2)
        box = (x_drain - LI / 2, drain_p[0] - over, X_OUT + LI / 2, top)
        canvas.pin("li1", "HI", box, (X_OUT, tech.track_y(6)))
    else:
        column_li(canvas, x_drain, row[1], drain_p[1] + over)
        bottom = min(drain_n[0] - over, tech.track_y(1) - LI / 2)
        box = (x_drain - LI / 2, bottom, X_OUT + LI / 2, drain_n[1] + over)
        canvas.pin("li1", "LO", box, (X_OUT, tech.track_y(2)))
