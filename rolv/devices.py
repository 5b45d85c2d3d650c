# -----------------------------------------------------------------------------
# rolv/devices.py : transistors, contacts and li1 straps
# -----------------------------------------------------------------------------

import itertools
import math

from rolv import tech
from rolv.tech import RULES, snap

LICON = RULES["licon.1"]
LICON_PITCH = RULES["licon.1"] + RULES["licon.2"]
GATE_TO_LICON = RULES["licon.11"] + LICON / 2


def licon_column(canvas, x, y0, y1):
    """As many licons as fit between y0 and y1, centred; returns the stack's extent."""
    count = int(math.floor((y1 - y0 - LICON) / LICON_PITCH + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no licon fits between y = {y0} and {y1}")
    span = (count - 1) * LICON_PITCH + LICON
    bottom = snap(y0 + (y1 - y0 - span) / 2)
    for k in range(count):
        canvas.square("licon", x, bottom + LICON / 2 + k * LICON_PITCH, LICON)
    return bottom, snap(bottom + span)


def diff_contacts(canvas, x, diff_y0, diff_y1, side):
    """Licons of one source or drain column, kept clear of the poly contact row."""
    enclosure = RULES["licon.5c"]
    y0, y1 = diff_y0 + enclosure, diff_y1 - enclosure
    if side == "n":
        y1 = min(y1, tech.N_LICON_TOP)
    else:
        y0 = max(y0, tech.P_LICON_BOT)
    return licon_column(canvas, x, y0, y1)


def strap(canvas, x, stack, to_y, width=RULES["li.1"]):
    """li1 over a licon stack, run on to y (a rail, or a pin row)."""
    bottom, top = stack
    over = RULES["li.5"]
    y0 = min(bottom - over, to_y)
    y1 = max(top + over, to_y)
    canvas.box("li1", x - width / 2, y0, x + width / 2, y1)
    return y0, y1


def poly_contact(canvas, x, y=tech.PC_Y):
    """Licon on a poly pad, 0.08 beyond the licon in x and 0.05 in y."""
    half = LICON / 2
    pad_x = half + RULES["licon.8a"]
    pad_y = half + RULES["licon.8"]
    canvas.box("poly", x - pad_x, y - pad_y, x + pad_x, y + pad_y)
    canvas.square("licon", x, y, LICON)


def npc_band(canvas, width, y=tech.PC_Y):
    """npc over the whole poly contact row, so that it merges across abutting cells."""
    half = LICON / 2 + RULES["licon.15"]
    canvas.box("npc", 0, y - half, width, y + half)


def pc_li(canvas, x0, x1, y=tech.PC_Y):
    """li1 in the poly contact row, 0.08 over the licons above and below."""
    half = LICON / 2 + RULES["li.5"]
    canvas.box("li1", x0, y - half, x1, y + half)
    return (x0, y - half, x1, y + half)


def gate_extent(diff_y0, diff_y1):
    return diff_y0 - RULES["poly.8"], diff_y1 + RULES["poly.8"]


# -----------------------------------------------------------------------------
# Gate lines
# -----------------------------------------------------------------------------

GRID = 0.005


class PitchError(ValueError):
    pass


def contacted_pitch(length):
    """Diffusion licon column to the next, across one gate line of this length."""
    return snap(RULES["licon.1"] + 2 * RULES["licon.11"] + length)


def half_down(length):
    """Half a length, rounded down to the grid."""
    return snap(math.floor(length / 2 / GRID + 1e-9) * GRID)


def line_centre(left, length):
    """Centre of a gate line on the grid, for its poly pads."""
    return snap(left + half_down(length))


def gate_parts(left, n_length, p_length):
    """x extents of the n and p parts of a gate line that starts at left.

    The line is as long as its longer part, and the shorter part is centred on
    it, half a grid step left where the difference is an odd number of steps.
    """
    length = max(n_length, p_length)
    parts = []
    for part in (n_length, p_length):
        x0 = snap(left + half_down(length - part))
        parts.append((x0, snap(x0 + part)))
    return parts


def strip_spans(cell, sizes, n_line, p_line, p_bottom):
    """n and p diffusion spans of two strips, each holding one finger of one width."""
    n_span = (snap(tech.N_TOP - sizes[n_line[0]].w), tech.N_TOP)
    p_span = (p_bottom, snap(p_bottom + sizes[p_line[0]].w))
    for name in n_line + p_line:
        device = sizes[name]
        span = n_span if device.device == "nfet" else p_span
        if abs((span[1] - span[0]) - device.w) > 1e-9 or device.nf != 1:
            raise ValueError(
                f"{cell}.{name}: the strips hold one finger of {span[1] - span[0]:.2f} um")
    return n_span, p_span


def strip_gates(canvas, sizes, n_line, p_line, columns, lefts, n_span, p_span):
    """Both strips from the first column to the last, and the gate lines across them;
    returns the lines' centres and their lower end."""
    beyond = RULES["licon.5a"] + LICON / 2
    for span in (n_span, p_span):
        canvas.box("diff", columns[0] - beyond, span[0], columns[-1] + beyond, span[1])
    bottom, _ = gate_extent(*n_span)
    _, top = gate_extent(*p_span)
    gates = [gate_line(canvas, x, sizes[n].l, sizes[p].l, bottom, top)
             for x, n, p in zip(lefts, n_line, p_line)]
    return gates, bottom


def strip_columns(first, sizes, n_line, p_line):
    """Diffusion columns of a strip from first, one contacted pitch of each gate line's
    longer part apart, and the left edges of the gate lines between them."""
    columns = [first]
    for n, p in zip(n_line, p_line):
        columns.append(snap(columns[-1] + contacted_pitch(max(sizes[n].l, sizes[p].l))))
    return columns, [snap(x + GATE_TO_LICON) for x in columns[:-1]]


def gate_line(canvas, left, n_length, p_length, y0, y1, split=tech.PC_Y):
    """Poly of a gate line from y0 to y1, the n part below split and the p part above."""
    n_part, p_part = gate_parts(left, n_length, p_length)
    if n_part == p_part:
        canvas.box("poly", n_part[0], y0, n_part[1], y1)
    else:
        canvas.box("poly", n_part[0], y0, n_part[1], split)
        canvas.box("poly", p_part[0], split, p_part[1], y1)
    return line_centre(left, max(n_length, p_length))


# -----------------------------------------------------------------------------
# Fit in the cell
# -----------------------------------------------------------------------------

def past_side(right, sites, what):
    """Shortfall of a diffusion whose right edge comes within difftap.3 / 2 of the side."""
    side = snap(sites * tech.SITE_W - tech.EDGE_DIFF)
    if right > side + 1e-9:
        return [(what, right, side, "difftap.3 / 2 from the side")]
    return []


def hold(cell, sizes, sites, fit):
    """Refuse the lengths that a cell of this many sites cannot hold.

    fit(sizes, sites) lists each shortfall as (what, x, largest x, reason), and
    every shortfall must shrink as the cell widens.
    """
    short = fit(sizes, sites)
    if not short:
        return
    longest = max(t.l for t in sizes.values())
    names = ", ".join(f"{cell}.{t.name}" for t in sizes.values() if t.l == longest)
    need = next(n for n in itertools.count(sites + 1) if not fit(sizes, n))
    what, x, limit, reason = short[0]
    raise PitchError(
        f"{names} at L {longest:g} um does not fit the {sites}-site {cell}: {what} "
        f"reaches x = {x:.3f} um, past {limit:.3f} um ({reason}); "
        f"{cell} would need at least {need} sites")
