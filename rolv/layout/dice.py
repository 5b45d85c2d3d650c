# -----------------------------------------------------------------------------
# rolv/layout/dice.py : DLX_DICE_1 and DLXN_DICE_1
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

from rolv import devices as dev
from rolv import tech
from rolv.devices import npc_band
from rolv.template import body_labels, frame
from rolv.tech import snap

LI = tech.RULES["li.1"]
LI_OVER = tech.RULES["li.5"]
HALF = dev.LICON / 2
ENCLOSE = tech.RULES["licon.5a"] + HALF          # diff edge beyond a licon centre
PC = tech.PC_Y

# met1 over an mcon: 0.06 beyond it along the wire, 0.03 across
M1_ALONG = HALF + tech.RULES["m1.5"]
M1_ACROSS = HALF + tech.RULES["m1.4"]
M1_HALF = tech.RULES["m1.1"] / 2

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# The n diffusion sits 0.195 below the top of its band. A split gate line then
# ends its n part 0.21 below the p part's pad on the poly contact row, and the
# n part is contacted below the n diffusion (poly licons must keep licon.9 from
# psdm, so no pad can go above the poly contact row).
N_TOP = 1.055
PAD_LOW = 0.34
PAD_N_TOP = snap(N_TOP + tech.RULES["poly.8"])

# The li1 run that crosses under a storage node's met1 jumper
T3 = (1.10, 1.27)

# met1 lanes on the track grid
LANE = {k: tech.track_y(k) for k in range(1, 11)}

# -----------------------------------------------------------------------------
# Placement (offsets in um)
# -----------------------------------------------------------------------------

# Storage strip, from the keeper rail towards the write rail. The columns lie
# further apart than the contacted pitch, because the li1 of every pad, node
# and riser must keep li.3 from its neighbours, and the poly contact row pads
# of neighbouring lines poly.2 from each other.
STRIP = {"a": 0.42, "b": 0.96, "X": 1.38, "c": 1.80, "d": 2.34, "R": 2.68}

# enable pair, from the output next to the strip away from it
PAIR = {"o2": 0.0, "i2": 0.34, "R": 0.68, "i1": 1.02, "o1": 1.36}
VIA_GAP = 0.52            # pair output to the via column
VIA_RAIL = 0.34           # via column to the keeper rail
DIFF_GAP = snap(2 * ENCLOSE + tech.RULES["difftap.3"])

# Q and DB inverters: Qout | Qline | rail | Dline | DBout, with Dline stretched
# onto an access column and DBout 0.48 from it, so that the mcons of D and DB
# on track 6 keep m1.2 from each other
QD_PITCH = 0.34
QD_SPAN = 1.02
QD_DB = 0.48

# mcons moved off their column to keep m1.2 from a neighbouring track's mcon
GB_SHIFT = 0.15           # GBn on the keeper-enable line, towards the keeper
G_SHIFT = 0.03            # Gn on the keeper-enable pad, away from the jumper
PAIR_SHIFT = 0.1          # Gn at the pair, and DLXN_DICE_1's inner link

# A label of a contacted column sits on its diffusion, clear of the licon, so
# Magic attaches it to the diffusion rather than to the contact.
LABEL_IN = 0.03

# Blocks left to right: each node's strip with its enable pair on the keeper
# side (+1: keeper rail on the left), and the Q and DB inverters. The write
# stacks of X1 and X2 face those of X3 and X4, and the first pair comes first.
ORDER = ((1, 1), (2, 1), "QD", (3, -1), (4, -1))


@dataclass
class Strip:
    node: int
    s: int                      # +1: keeper rail on the left
    x: dict                     # a b X c d R (keeper rail R0)


@dataclass
class Pair:
    node: int
    x: dict                     # o1 i1 R i2 o2
    via: float


@dataclass
class Plan:
    strips: dict = field(default_factory=dict)
    pairs: dict = field(default_factory=dict)
    qd: dict = field(default_factory=dict)
    width: float = 0.0


def on_grid_after(x, minimum):
    """The first access column at or beyond x + minimum."""
    k = 0
    while tech.track_x(k) < x + minimum - 1e-9:
        k += 1
    return tech.track_x(k)


def plan(inverted):
    """Every column of the cell, left to right.

        P1  S1  P2  S2  QD  S3  P3  S4  P4

    Each node's enable pair sits on its keeper side, with a via column
    between them that brings the keeper's n gate down to track 3.
    """
    out = Plan()
    clock = "i2" if inverted else "i1"

    def pair(node, x_o2, s):
        x = {name: snap(x_o2 - s * offset) for name, offset in PAIR.items()}
        return Pair(node, x, snap(x_o2 + s * VIA_GAP))

    def strip(node, x_rail, s):
        x = {name: snap(x_rail + s * offset) for name, offset in STRIP.items()}
        x["R0"] = x_rail
        return Strip(node, s, x)

    # the clock pin is the first pair's clock line, on an access column
    first = snap(tech.EDGE_DIFF + ENCLOSE)
    clock_offset = PAIR["o1"] - PAIR[clock]
    edge = snap(on_grid_after(first, clock_offset) - clock_offset)

    for block in ORDER:
        if block == "QD":
            # Q and D on access columns
            x_q = on_grid_after(edge, 0)
            x_d = on_grid_after(x_q, QD_SPAN)
            stretch = snap((x_d - x_q - QD_PITCH) / 2)
            out.qd = {"Qout": x_q, "Qline": snap(x_q + QD_PITCH),
                      "R": snap(x_q + QD_PITCH + stretch), "Dline": x_d,
                      "DBout": snap(x_d + QD_DB)}
            edge = snap(out.qd["DBout"] + DIFF_GAP)
            continue
        node, s = block
        if s > 0:
            p = pair(node, snap(edge + PAIR["o1"]), s)
            keeper = snap(p.via + VIA_RAIL)
            out.strips[node] = strip(node, keeper, s)
            edge = snap(out.strips[node].x["R"] + DIFF_GAP)
        else:
            keeper = snap(edge + STRIP["R"])
            out.strips[node] = strip(node, keeper, s)
            p = pair(node, snap(keeper + VIA_RAIL + VIA_GAP), s)
            edge = snap(p.x["o1"] + DIFF_GAP)
        out.pairs[node] = p

    last = max(max(p.x.values()) for p in out.pairs.values())
    right = snap(max(last, max(st.x["R"] for st in out.strips.values())) + ENCLOSE + tech.EDGE_DIFF)
    sites = int(-(-round(right / tech.SITE_W * 1000) // 1000))
    out.width = snap(sites * tech.SITE_W)
    return out


# -----------------------------------------------------------------------------
# Lengths the columns hold
# -----------------------------------------------------------------------------

GATE_TO_LICON = tech.RULES["licon.11"] + HALF
PAD_HALF = HALF + tech.RULES["licon.8a"]

# a line's neighbour on each side: (offset, "contact" or "line")
STRIP_SIDES = {
    "a": ((STRIP["a"], "contact"), (STRIP["b"] - STRIP["a"], "b")),
    "b": ((STRIP["b"] - STRIP["a"], "a"), (STRIP["X"] - STRIP["b"], "contact")),
    "c": ((STRIP["c"] - STRIP["X"], "contact"), (STRIP["d"] - STRIP["c"], "d")),
    "d": ((STRIP["d"] - STRIP["c"], "c"), (STRIP["R"] - STRIP["d"], "contact")),
}


def shortfalls(cell, sizes):
    """Each gate line whose drawn L breaks licon.11 or poly.2 at the fixed columns,
    as (devices, L, rule)."""
    short = []

    def longest(names):
        return max(sizes[name].l for name in names)

    for node in (1, 2, 3, 4):
        lines = strip_devices(node)
        for name, sides in STRIP_SIDES.items():
            length = longest(lines[name])
            for offset, other in sides:
                if other == "contact":
                    room, rule = offset - length / 2 - GATE_TO_LICON, "licon.11"
                else:
                    # the poly contact row pads are wider than a short line
                    near = max(length / 2, PAD_HALF)
                    far = max(longest(lines[other]) / 2, PAD_HALF)
                    room, rule = offset - near - far - tech.RULES["poly.2"], "poly.2"
                if room < -1e-9:
                    short.append((lines[name], length, rule))
    for names in [pair_devices(node, False)[k] for node in (1, 2, 3, 4) for k in (0, 1)] + \
            [("MNQ", "MPQ"), ("MND", "MPD")]:
        length = longest(names)
        if min(PAIR["i2"], QD_PITCH) - length / 2 - GATE_TO_LICON < -1e-9:
            short.append((names, length, "licon.11"))
    return short


def hold(cell, sizes):
    """Refuse lengths that the fixed columns cannot hold, and any device that is
    not one finger of the strip's width."""
    n_w, p_w = sizes["MND"].w, sizes["MPD"].w
    for device in sizes.values():
        width = n_w if device.device == "nfet" else p_w
        if device.nf != 1 or abs(device.w - width) > 1e-9:
            raise dev.PitchError(f"{cell}.{device.name}: the strips hold one finger of "
                                 f"{width:.2f} um")
    short = shortfalls(cell, sizes)
    if short:
        names, length, rule = short[0]
        raise dev.PitchError(f"{cell}.{'/'.join(names)} at L {length:g} um does not fit the "
                             f"fixed columns of {cell} ({rule})")


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Pen:
    def __init__(self, canvas, sizes):
        self.canvas = canvas
        self.sizes = sizes
        n, p = sizes["MND"], sizes["MPD"]
        self.n_span = (snap(N_TOP - n.w), N_TOP)
        self.p_span = (tech.P_BOT, snap(tech.P_BOT + p.w))

    # li1
    def li(self, x0, y0, x1, y1):
        self.canvas.box("li1", x0, y0, x1, y1)

    def li_v(self, x, y0, y1, half=LI / 2):
        self.li(x - half, y0, x + half, y1)

    def li_h(self, x0, x1, y, half=LI / 2):
        self.li(x0, y - half, x1, y + half)

    # met1
    def via(self, x, y):
        self.canvas.square("mcon", x, y, dev.LICON)
        self.canvas.box("met1", x - M1_ALONG, y - M1_ACROSS, x + M1_ALONG, y + M1_ACROSS)

    def m1_h(self, x0, x1, y):
        x0, x1 = sorted((x0, x1))
        self.canvas.box("met1", x0, y - M1_HALF, x1, y + M1_HALF)

    def m1_v(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        self.canvas.box("met1", x - M1_HALF, y0, x + M1_HALF, y1)

    def lane(self, x0, x1, y):
        """met1 on a track between two mcons."""
        self.via(x0, y)
        self.via(x1, y)
        self.m1_h(x0, x1, y)

    # devices
    def diffusion(self, x0, x1):
        for span in (self.n_span, self.p_span):
            self.canvas.box("diff", x0 - ENCLOSE, span[0], x1 + ENCLOSE, span[1])

    def column(self, x):
        """Licons of a diffusion column; returns the n and p stacks."""
        return (dev.diff_contacts(self.canvas, x, *self.n_span, "n"),
                dev.diff_contacts(self.canvas, x, *self.p_span, "p"))

    def rail(self, x):
        """A shared source column strapped to both rails."""
        n, p = self.column(x)
        self.li(x - HALF - LI_OVER, n[0], x + HALF + LI_OVER, n[1])
        self.li_v(x, 0.0, n[1])
        self.li_v(x, p[0] - LI_OVER, tech.ROW_H)

    def output(self, x, low=None, high=None):
        """A drain column joined from n to p in li1, run on to low and high if given."""
        n, p = self.column(x)
        bottom = n[0] - LI_OVER if low is None else low
        top = p[1] + LI_OVER if high is None else max(high, p[1] + LI_OVER)
        self.li_v(x, bottom, top)
        return bottom, top

    def parts(self, x, n_name, p_name):
        n_l, p_l = self.sizes[n_name].l, self.sizes[p_name].l
        left = snap(x - dev.half_down(max(n_l, p_l)))
        return dev.gate_parts(left, n_l, p_l)

    def full_line(self, x, n_name, p_name):
        """One gate for an n and a p device, padded on the poly contact row."""
        (n0, n1), (p0, p1) = self.parts(x, n_name, p_name)
        bottom, _ = dev.gate_extent(*self.n_span)
        _, top = dev.gate_extent(*self.p_span)
        self.canvas.box("poly", n0, bottom, n1, PC)
        self.canvas.box("poly", p0, PC, p1, top)
        self.pc_pad(x)

    def split_line(self, x, n_name, p_name):
        """n part padded below the n diffusion, p part on the poly contact row."""
        (n0, n1), (p0, p1) = self.parts(x, n_name, p_name)
        _, top = dev.gate_extent(*self.p_span)
        self.canvas.box("poly", n0, PAD_LOW, n1, PAD_N_TOP)
        self.low_pad(x)
        self.canvas.box("poly", p0, PC, p1, top)
        self.pc_pad(x)

    def pc_pad(self, x):
        along = HALF + tech.RULES["licon.8"]
        self.canvas.box("poly", x - PAD_HALF, PC - along, x + PAD_HALF, PC + along)
        self.canvas.square("licon", x, PC, dev.LICON)

    def low_pad(self, x):
        across = HALF + tech.RULES["licon.8"]
        along = HALF + tech.RULES["licon.8a"]
        self.canvas.box("poly", x - across, PAD_LOW - along, x + across, PAD_LOW + along)
        self.canvas.square("licon", x, PAD_LOW, dev.LICON)

    # li1 over pads
    def pc_li_wide(self, x):
        """li1 0.08 past the pad licon in x."""
        self.li(x - HALF - LI_OVER, PC - HALF, x + HALF + LI_OVER, PC + HALF)

    def pc_li_tall(self, x):
        self.li(x - HALF, PC - HALF - LI_OVER, x + HALF, PC + HALF + LI_OVER)

    def low_li(self, x):
        self.li(x - HALF - LI_OVER, PAD_LOW - HALF, x + HALF + LI_OVER, PAD_LOW + HALF)

    def label(self, text, x, y):
        self.canvas.label("diff", text, x, y)


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

def strip_devices(node):
    """n and p device of each line of node's strip, keeper rail first."""
    return {
        "a": (f"MNK{node}", f"MPK{node}"),
        "b": (f"MNKE{node}", f"MPKE{node}"),
        "c": (f"MNWE{node}", f"MPWE{node}"),
        "d": (f"MNW{node}", f"MPW{node}"),
    }


def draw_strip(pen, strip):
    """rail | keeper | KN KP | keeper enable | Xn | write enable | WN WP | write | rail

    Line b holds the keeper enables (n GBn, p Gn) and line c the write enables
    (n Gn, p GBn). GBn joins the n part of b to the p part of c along T3, under
    the node's met1 jumper. Gn leaves both of its pads on met1 towards the pair.
    """
    x, s, node = strip.x, strip.s, strip.node
    lines = strip_devices(node)
    pen.diffusion(min(x["R0"], x["R"]), max(x["R0"], x["R"]))
    for name in ("a", "b", "c"):
        pen.split_line(x[name], *lines[name])
    pen.full_line(x["d"], *lines["d"])
    pen.rail(x["R0"])
    pen.rail(x["R"])

    # node: n contact, met1 jumper over T3, li1 on to the p contact
    n, p = pen.column(x["X"])
    xn = x["X"]
    pen.li(xn - HALF - LI_OVER, n[0], xn + HALF + LI_OVER, n[1])
    y_low, y_high = snap(sum(n) / 2), PC
    pen.canvas.square("mcon", xn, y_low, dev.LICON)
    pen.canvas.square("mcon", xn, y_high, dev.LICON)
    pen.canvas.box("met1", xn - M1_ALONG, y_low - M1_ACROSS, xn + M1_ALONG, y_high + M1_ACROSS)
    pen.li_v(xn, y_high - HALF, p[1] + LI_OVER)
    pen.label(f"X{node}", xn, pen.n_span[0] + LABEL_IN)
    pen.label(f"X{node}", xn, pen.p_span[1] - LABEL_IN)

    # GBn: n part of b, T3, p part of c
    xb, xc = x["b"], x["c"]
    pen.low_li(xb)
    pen.li_v(xb, PAD_LOW, T3[1])
    pen.li_h(min(xb, xc) - LI / 2, max(xb, xc) + LI / 2, sum(T3) / 2, (T3[1] - T3[0]) / 2)
    pen.pc_li_wide(xc)
    pen.li_v(xc, T3[0], PC)
    bulge = snap(xb - s * GB_SHIFT)
    pen.li(min(bulge, xb) - LI / 2, LANE[2] - HALF, max(bulge, xb) + LI / 2, LANE[2] + HALF)

    # Gn: p part of b, n part of c
    pen.pc_li_wide(xb)
    pen.low_li(xc)
    pen.li_v(xc, PAD_LOW, LANE[1] + HALF)

    # keeper: n part down to track 3, p part up to its lane
    xa = x["a"]
    pen.low_li(xa)
    pen.li_v(xa, PAD_LOW, LANE[3] + HALF)
    pen.pc_li_wide(xa)

    # midpoints
    n_mid = snap(sum(pen.n_span) / 2)
    p_mid = snap(sum(pen.p_span) / 2)
    for (left, right), kind in (((xa, xb), "K"), ((xc, x["d"]), "W")):
        middle = snap((left + right) / 2)
        pen.label(f"X{node}{kind}N", middle, n_mid)
        pen.label(f"X{node}{kind}P", middle, p_mid)
    return {
        "G_pad": snap(xb - s * G_SHIFT),    # on lane 4
        "G_low": xc,                        # on lane 1
        "GB": bulge,                        # on lane 2
    }


def pair_devices(node, inverted):
    """Devices on i1 and i2; i1 carries the clock unless inverted."""
    gb = (f"MNGB{node}", f"MPGB{node}")
    g = (f"MNG{node}", f"MPG{node}")
    return (g, gb) if inverted else (gb, g)


def draw_pair(pen, pair, s, inverted):
    """o1 | i1 | rail | i2 | o2, with o2 next to the strip.

    o1 drives GBn and o2 drives Gn in both cells. DLX_DICE_1 clocks i1
    (GATE to GBn, then GBn to Gn on i2); DLXN_DICE_1 clocks i2 (GATE_N to Gn,
    then Gn to GBn on i1). The inner link runs on lane 3.
    """
    x, node = pair.x, pair.node
    on_i1, on_i2 = pair_devices(node, inverted)
    pen.diffusion(min(x["o1"], x["o2"]), max(x["o1"], x["o2"]))
    pen.full_line(x["i1"], *on_i1)
    pen.full_line(x["i2"], *on_i2)
    pen.rail(x["R"])
    pen.output(x["o1"])
    pen.output(x["o2"], low=LANE[1] - HALF)
    pen.label(f"GB{node}", x["o1"], pen.n_span[0] + LABEL_IN)
    pen.label(f"G{node}", x["o2"], pen.n_span[0] + LABEL_IN)

    # Gn reaches o2 on lanes 1 and 4, GBn reaches o1 on lane 2
    bulge = snap(x["o2"] + s * PAIR_SHIFT)
    pen.li(min(x["o2"], bulge) - LI / 2, PC - HALF, max(x["o2"], bulge) + LI / 2, PC + HALF)

    clock, fed = ("i2", "i1") if inverted else ("i1", "i2")
    driver = "o2" if inverted else "o1"

    # inner link on lane 3
    pen.pc_li_tall(x[fed])
    pen.li_v(x[fed], LANE[3] - HALF, PC)
    fed_via = snap(x[fed] + (s * PAIR_SHIFT if inverted else 0))
    if fed_via != x[fed]:
        pen.li(min(x[fed], fed_via) - LI / 2, LANE[3] - HALF, max(x[fed], fed_via) + LI / 2,
               LANE[3] + HALF)
    # The driver's end has no mcon of its own: two mcons 0.34 apart on one
    # column break ct.2, so the link joins the driver's other lane in met1.
    pen.via(fed_via, LANE[3])
    pen.m1_h(x[driver], fed_via, LANE[3])

    # clock riser to lane 5
    pen.pc_li_tall(x[clock])
    pen.li_v(x[clock], PC, LANE[5] + HALF)
    return {"clock": x[clock], "G": x["o2"], "G_pad": bulge, "GB": x["o1"]}


def draw_qd(pen, qd):
    """Q = !X1 and DB = !D: Qout | Qline | rail | Dline | DBout."""
    pen.diffusion(qd["Qout"], qd["DBout"])
    pen.full_line(qd["Qline"], "MNQ", "MPQ")
    pen.full_line(qd["Dline"], "MND", "MPD")
    pen.rail(qd["R"])
    q_span = pen.output(qd["Qout"])
    pen.output(qd["DBout"], high=LANE[6] + HALF)
    pen.label("DB", qd["DBout"], pen.n_span[0] + LABEL_IN)
    pen.pc_li_tall(qd["Qline"])
    pen.li_v(qd["Qline"], PC, LANE[10] + HALF)
    pen.pc_li_tall(qd["Dline"])
    return q_span


# -----------------------------------------------------------------------------
# The cell
# -----------------------------------------------------------------------------

def dice(canvas, sizes, inverted=False):
    """DICE latch on the sites of plan(); inverted draws DLXN_DICE_1."""
    cell = "DLXN_DICE_1" if inverted else "DLX_DICE_1"
    hold(cell, sizes)
    layout = plan(inverted)
    clock = "GATE_N" if inverted else "GATE"
    width = frame(canvas, round(layout.width / tech.SITE_W))
    npc_band(canvas, width)
    body_labels(canvas)
    pen = Pen(canvas, sizes)

    pins = {}
    for node in (1, 2, 3, 4):
        pins[("strip", node)] = draw_strip(pen, layout.strips[node])
        pins[("pair", node)] = draw_pair(pen, layout.pairs[node], layout.strips[node].s, inverted)
    q_span = draw_qd(pen, layout.qd)

    # npc around the bottom pads of each strip
    npc = HALF + tech.RULES["licon.15"]
    for strip in layout.strips.values():
        xs = [strip.x[name] for name in ("a", "b", "c")]
        canvas.box("npc", min(xs) - npc, PAD_LOW - npc, max(xs) + npc, PAD_LOW + npc)

    # enables, each from its pair to its strip
    for node in (1, 2, 3, 4):
        strip, pair = pins[("strip", node)], pins[("pair", node)]
        pen.lane(pair["G"], strip["G_low"], LANE[1])
        pen.lane(pair["GB"], strip["GB"], LANE[2])
        pen.lane(pair["G_pad"], strip["G_pad"], LANE[4])
        # the link of lane 3 meets the driver's mcon on lane 2 (GBn) or 4 (Gn)
        if not inverted:
            x = pair["GB"]
            pen.canvas.box("met1", x - M1_ALONG, LANE[2] - M1_ACROSS, x + M1_ALONG, LANE[3] + M1_HALF)
        else:
            x0, x1 = sorted((pair["G"], pair["G_pad"]))
            pen.canvas.box("met1", x0 - M1_HALF, LANE[3] - M1_HALF, x1 + M1_HALF, LANE[4])

    # keeper n gates: track 3 to the via column, then up to the node's lane
    x_lane = {1: LANE[10], 2: LANE[8], 3: LANE[7], 4: LANE[9]}
    for node in (1, 2, 3, 4):
        strip = layout.strips[node]
        via = layout.pairs[node].via
        fed = node % 4 + 1
        pen.lane(strip.x["a"], via, LANE[3])
        pen.li_v(via, LANE[3] - HALF, x_lane[fed] + HALF)
        pen.via(via, x_lane[fed])

    # keeper p gates: up from the pad to the left neighbour's lane
    for node in (1, 2, 3, 4):
        strip = layout.strips[node]
        fed = (node - 2) % 4 + 1
        pen.li_v(strip.x["a"], PC, x_lane[fed] + HALF)
        pen.via(strip.x["a"], x_lane[fed])

    # node risers
    for node in (1, 2, 3, 4):
        xn = layout.strips[node].x["X"]
        pen.li_v(xn, PC, x_lane[node] + HALF)
        pen.via(xn, x_lane[node])

    # node lanes, from the leftmost to the rightmost point of each net
    ends = {k: [] for k in (1, 2, 3, 4)}
    for node in (1, 2, 3, 4):
        ends[node].append(layout.strips[node].x["X"])
        ends[node % 4 + 1].append(layout.pairs[node].via)
        ends[(node - 2) % 4 + 1].append(layout.strips[node].x["a"])
    ends[1].append(layout.qd["Qline"])
    pen.via(layout.qd["Qline"], x_lane[1])
    for node, xs in ends.items():
        pen.m1_h(min(xs), max(xs), x_lane[node])

    # clock on lane 5
    clocks = [pins[("pair", node)]["clock"] for node in (1, 2, 3, 4)]
    for x in clocks:
        pen.via(x, LANE[5])
    pen.m1_h(min(clocks), max(clocks), LANE[5])

    # D: first strip's write line up to lane 6, along to Dline, then lane 4
    # to the third strip's write line
    d1, d3 = layout.strips[1].x["d"], layout.strips[3].x["d"]
    qd = layout.qd
    pen.pc_li_wide(d1)
    pen.li_v(d1, PC, LANE[6] + HALF)
    pen.li_v(qd["Dline"], PC, LANE[6] + HALF)
    pen.lane(d1, qd["Dline"], LANE[6])
    pen.pc_li_wide(d3)
    pen.lane(qd["Dline"], d3, LANE[4])

    # DB: second strip's write line down to lane 3 and along to DBout, then
    # lane 6 on to the fourth strip's write line
    d2, d4 = layout.strips[2].x["d"], layout.strips[4].x["d"]
    pen.pc_li_tall(d2)
    pen.li_v(d2, LANE[3] - HALF, PC)
    pen.lane(d2, qd["DBout"], LANE[3])
    pen.pc_li_wide(d4)
    pen.li_v(d4, PC, LANE[6] + HALF)
    pen.lane(qd["DBout"], d4, LANE[6])

    # pins
    x_clock = pins[("pair", 1)]["clock"]
    canvas.pin("li1", clock, (x_clock - LI / 2, PC - HALF - LI_OVER, x_clock + LI / 2,
                              LANE[5] + HALF), (x_clock, PC))
    x_d = qd["Dline"]
    canvas.pin("li1", "D", (x_d - LI / 2, PC - HALF - LI_OVER, x_d + LI / 2, LANE[6] + HALF),
               (x_d, PC))
    x_q = qd["Qout"]
    canvas.pin("li1", "Q", (x_q - LI / 2, q_span[0], x_q + LI / 2, q_span[1]), (x_q, PC))
