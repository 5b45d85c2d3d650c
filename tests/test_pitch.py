# -----------------------------------------------------------------------------
# tests/test_pitch.py : gate pitch from the drawn L, and its limits
# -----------------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from rolv import devices as dev
from rolv import layout, rules, sizing, tech
from rolv.devices import PitchError
from rolv.layout import aoi, carry, dice, latch, logic
from rolv.template import Canvas, region
from tests.conftest import um
from tests.test_rules import layout_with

DRAW = {
    "INV_1":  logic.inv_1,
    "BUF_2":  logic.buf_2,
    "MAJ3_1": carry.maj3_1,
    "AOI21_1": aoi.aoi21_1,
    "OAI21_1": aoi.oai21_1,
    "DLX_1":  latch.dlx_1,
    "TIEHI":  lambda canvas, sizes: logic.tie(canvas, sizes, 1),
    "TIELO":  lambda canvas, sizes: logic.tie(canvas, sizes, 0),
}

# devices on the gate lines, left to right, in the n and the p band
LINES = {
    "INV_1":  (("MN",), ("MP",)),
    "BUF_2":  (("MN1", "MN2", "MN2"), ("MP1", "MP2", "MP2")),
    "MAJ3_1": (carry.N_LINE, carry.P_LINE),
    "AOI21_1": (aoi.N_LINE, aoi.P_LINE),
    "OAI21_1": (aoi.N_LINE, aoi.P_LINE),
    "DLX_1":  (latch.N_LINE, latch.P_LINE),
    "TIEHI":  (("MN",), ("MP",)),
    "TIELO":  (("MN",), ("MP",)),
}
STEP = 0.005


def sized(cell, **lengths):
    sizes = dict(sizing.load()[cell])
    for name, length in lengths.items():
        sizes[name] = dataclasses.replace(sizes[name], l=length)
    return sizes


def draw(cell, sizes):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell)
    DRAW[cell](Canvas(layout, top), sizes)
    return layout, top


def gate_lengths(layout, top):
    """Drawn L of each gate, left to right, in the n and the p band."""
    gates = (region(layout, top, "poly") & region(layout, top, "diff")).merged()
    boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: b.left)
    middle = round(tech.PC_Y / tech.DBU)
    return (tuple(um(b.width()) for b in boxes if b.top < middle),
            tuple(um(b.width()) for b in boxes if b.bottom > middle))


def short_of_rules(layout, top):
    """The project's rule check, and the spacings that the gate pitch sets."""
    found = [rule for rule, *_ in rules.check(layout, top, areas=False)]
    nm = lambda name: round(tech.RULES[name] / tech.DBU)
    poly, diff = region(layout, top, "poly").merged(), region(layout, top, "diff").merged()
    gate = poly & diff
    diff_licon = region(layout, top, "licon") & diff
    if diff_licon.separation_check(gate, nm("licon.11")).count() or (diff_licon & gate).count():
        found.append("licon.11")
    for rule, name in (("poly.2", "poly"), ("li.3", "li1"), ("m1.2", "met1")):
        if region(layout, top, name).merged().space_check(nm(rule)).count():
            found.append(rule)
    width = region(layout, top, "boundary").bbox().width()
    edge = round(tech.EDGE_DIFF / tech.DBU)
    if diff.bbox().left < edge or diff.bbox().right > width - edge:
        found.append("diffusion side clearance")
    return found


def fits(cell, sizes):
    layout, top = draw(cell, sizes)
    n, p = LINES[cell]
    assert gate_lengths(layout, top) == (tuple(sizes[k].l for k in n),
                                         tuple(sizes[k].l for k in p))
    assert short_of_rules(layout, top) == []


def largest(cell, names):
    """The longest L on the grid that the cell holds for these devices together."""
    length = tech.snap(min(sizing.load()[cell][k].l for k in names))
    while length < 1.0:
        try:
            draw(cell, sized(cell, **{k: tech.snap(length + STEP) for k in names}))
        except PitchError:
            return length
        length = tech.snap(length + STEP)
    pytest.fail(f"{cell} holds {', '.join(names)} at L 1 um")


# the spacings checked here, each just inside and just past its limit ---------

FRAME = [("boundary", 0, 0, 2000, 4080)]
GATE = [("diff", 300, 500, 1500, 920), ("poly", 700, 370, 850, 1050)]


@pytest.mark.parametrize("gap, flagged", [(55, False), (50, True), (-5, True)])
def test_licon_11_check(gap, flagged):
    licon = [("licon", 850 + gap, 600, 1020 + gap, 770)]
    assert ("licon.11" in short_of_rules(*layout_with(FRAME + GATE + licon))) is flagged


@pytest.mark.parametrize("rule, layer", [("poly.2", "poly"), ("li.3", "li1"), ("m1.2", "met1")])
@pytest.mark.parametrize("short", [0, 5])
def test_space_checks(rule, layer, short):
    gap = round(tech.RULES[rule] / tech.DBU) - short
    boxes = [(layer, 300, 2000, 600, 2500), (layer, 600 + gap, 2000, 900 + gap, 2500)]
    assert (rule in short_of_rules(*layout_with(FRAME + boxes))) is (short > 0)


@pytest.mark.parametrize("right, flagged", [(1865, False), (1870, True)])
def test_side_check(right, flagged):
    shapes = FRAME + [("diff", 135, 500, right, 920)]
    assert ("diffusion side clearance" in short_of_rules(*layout_with(shapes))) is flagged


# contacted pitch ------------------------------------------------------------

@pytest.mark.parametrize("length, pitch", [(0.15, 0.43), (0.18, 0.46)])
def test_contacted_pitch(length, pitch):
    assert dev.contacted_pitch(length) == pitch


def test_table_draws_the_pitch_of_l_015():
    columns, lines = carry.place(sizing.load()["MAJ3_1"])
    assert columns == [tech.snap(0.55 + 0.43 * k) for k in range(7)]
    assert lines == [tech.snap(x + 0.14) for x in columns[:-1]]


@pytest.mark.parametrize("cell", sorted(DRAW))
def test_table_cells_fit(cell):
    fits(cell, sizing.load()[cell])


# one device at L 0.18 ----------------------------------------------------------

@pytest.mark.parametrize("cell, name", [
    ("MAJ3_1", "MPA1"), ("MAJ3_1", "MNB2"), ("INV_1", "MP"), ("INV_1", "MN"),
    ("BUF_2", "MP2"), ("BUF_2", "MN1"), ("TIEHI", "MN"), ("TIELO", "MP"),
    ("AOI21_1", "MNA2"), ("AOI21_1", "MPB1"), ("OAI21_1", "MPA1"), ("OAI21_1", "MNB1"),
    ("DLX_1", "MNGB"), ("DLX_1", "MPW"), ("DLX_1", "MNWE"), ("DLX_1", "MPQ"),
])
def test_one_device_at_l_018_fits(cell, name):
    fits(cell, sized(cell, **{name: 0.18}))


@pytest.mark.parametrize("n_length, p_length", [(0.18, 0.15), (0.15, 0.18)])
def test_shared_line_takes_the_longer_l(n_length, p_length):
    sizes = sized("MAJ3_1", MNA1=n_length, MPA1=p_length)
    columns, _ = carry.place(sizes)
    assert tech.snap(columns[5] - columns[4]) == 0.46
    assert tech.snap(columns[4] - columns[3]) == 0.43
    fits("MAJ3_1", sizes)


def test_odd_difference_stays_on_the_grid():
    fits("INV_1", sized("INV_1", MP=0.185))
    fits("MAJ3_1", sized("MAJ3_1", MPB1=0.205))


# largest L ----------------------------------------------------------------------

GROUPS = [
    ("INV_1", ("MN",)), ("INV_1", ("MP",)), ("INV_1", ("MN", "MP")),
    ("TIEHI", ("MN", "MP")), ("TIELO", ("MN", "MP")),
    ("BUF_2", ("MN1",)), ("BUF_2", ("MP2",)), ("BUF_2", ("MN1", "MP1", "MN2", "MP2")),
    ("MAJ3_1", ("MPA1",)), ("MAJ3_1", ("MNB2",)), ("MAJ3_1", ("MNX", "MPX")),
    ("MAJ3_1", carry.N_LINE + carry.P_LINE),
    ("AOI21_1", ("MNA1",)), ("AOI21_1", ("MPA2",)), ("AOI21_1", ("MPB1",)),
    ("AOI21_1", aoi.N_LINE + aoi.P_LINE),
    ("OAI21_1", ("MPA1",)), ("OAI21_1", ("MNA2",)), ("OAI21_1", ("MNB1",)),
    ("OAI21_1", aoi.N_LINE + aoi.P_LINE),
    ("DLX_1", ("MNGB",)), ("DLX_1", ("MPG",)), ("DLX_1", ("MNW",)), ("DLX_1", ("MPWE",)),
    ("DLX_1", ("MNKE",)), ("DLX_1", ("MPK",)), ("DLX_1", ("MNS",)), ("DLX_1", ("MPQ",)),
    ("DLX_1", ("MNWE", "MPWE", "MNKE", "MPKE")),
    ("DLX_1", latch.N_LINE + latch.P_LINE),
]


@pytest.mark.parametrize("cell, names", GROUPS)
def test_largest_l_fits_and_the_next_is_refused(cell, names):
    limit = largest(cell, names)
    assert limit >= 0.18
    fits(cell, sized(cell, **{k: limit for k in names}))

    past = tech.snap(limit + STEP)
    layout = db.Layout()
    top = layout.create_cell(cell)
    with pytest.raises(PitchError, match=rf"{cell}\.{names[0]}\b.* at L {past:g} um .*"
                                         r"would need at least \d+ sites"):
        DRAW[cell](Canvas(layout, top), sized(cell, **{k: past for k in names}))
    assert top.is_empty()


def test_one_stage_limit_is_the_drain_at_the_side():
    side = 3 * tech.SITE_W - tech.EDGE_DIFF - logic.ENCLOSE
    assert largest("INV_1", ("MN",)) == tech.snap(side - logic.X_SOURCE - dev.contacted_pitch(0))


def test_carry_limit_is_the_inverter_pad_or_the_side():
    with pytest.raises(PitchError, match="inverter's poly contact.*li.3 from the X pin"):
        draw("MAJ3_1", sized("MAJ3_1", MPA1=tech.snap(largest("MAJ3_1", ("MPA1",)) + STEP)))
    side = tech.snap(carry.SITES * tech.SITE_W - tech.EDGE_DIFF)
    with pytest.raises(PitchError, match=f"the diffusion reaches .* past {side:.3f} um"):
        draw("MAJ3_1", sized("MAJ3_1", MPX=tech.snap(largest("MAJ3_1", ("MPX",)) + STEP)))


@pytest.mark.parametrize("cell", ["AOI21_1", "OAI21_1"])
def test_bk_pair_limit_is_the_y_pin_or_the_last_pad(cell):
    with pytest.raises(PitchError, match="third diffusion column.*li.3 from the Y pin"):
        draw(cell, sized(cell, MNA1=tech.snap(largest(cell, ("MNA1",)) + STEP)))
    with pytest.raises(PitchError, match="last line's poly contact.*poly.2 / 2 from the side"):
        draw(cell, sized(cell, MPB1=tech.snap(largest(cell, ("MPB1",)) + STEP)))


def test_latch_enable_inverters_are_held_by_the_d_pin_column():
    # D's pin column sits on the first access column clear of R1's straps,
    # so one more step on the G inverter moves it and all right of it a site
    limit = largest("DLX_1", ("MNG",))
    assert latch.place(sized("DLX_1", MNG=limit)).x_d == tech.track_x(4)
    past = sized("DLX_1", MNG=tech.snap(limit + STEP))
    assert latch.place(past).x_d == tech.track_x(5)
    side = tech.snap(latch.SITES * tech.SITE_W - tech.EDGE_DIFF)
    with pytest.raises(PitchError, match=f"the diffusion reaches .* past {side:.3f} um"):
        draw("DLX_1", past)


def test_latch_lower_contact_row_needs_a_narrow_n_strip():
    widths = lambda w: {name: dataclasses.replace(sizing.load()["DLX_1"][name], w=w)
                        for name in latch.N_LINE}
    fits("DLX_1", dict(sized("DLX_1"), **widths(0.435)))
    with pytest.raises(ValueError, match="no room for the lower poly contact row"):
        draw("DLX_1", dict(sized("DLX_1"), **widths(0.44)))


def test_latch_enable_line_takes_the_longer_l():
    fits("DLX_1", sized("DLX_1", MNWE=0.18, MPKE=0.15))
    fits("DLX_1", sized("DLX_1", MPWE=0.18, MNKE=0.15))


# the refusal names the longest device ---------------------------------------------

@pytest.mark.parametrize("cell, first, second", [
    ("INV_1", "MN", "MP"), ("INV_1", "MP", "MN"),
    ("BUF_2", "MN2", "MN1"), ("BUF_2", "MN1", "MN2"),
    ("MAJ3_1", "MPA1", "MNA1"), ("MAJ3_1", "MNA1", "MPA1"),
    ("AOI21_1", "MPB1", "MNA2"), ("OAI21_1", "MNA1", "MPB1"),
    ("DLX_1", "MPK", "MNQ"), ("DLX_1", "MNQ", "MPK"),
])
def test_refusal_names_the_longer_device(cell, first, second):
    with pytest.raises(PitchError) as error:
        draw(cell, sized(cell, **{first: 0.5, second: 0.495}))
    assert error.value.args[0].startswith(f"{cell}.{first} at L 0.5 um does not fit")


def test_refusal_names_every_device_of_the_longest_l():
    with pytest.raises(PitchError, match=r"^INV_1\.MN, INV_1\.MP at L 0.3 um .* 4 sites$"):
        draw("INV_1", sized("INV_1", MN=0.3, MP=0.3))


# inputs -------------------------------------------------------------------------

def test_missing_device_fails():
    sizes = sized("INV_1")
    del sizes["MP"]
    with pytest.raises(KeyError):
        draw("INV_1", sizes)


def test_garbled_length_fails():
    with pytest.raises(TypeError):
        draw("MAJ3_1", sized("MAJ3_1", MPA1="0.18"))


# the GDS writer ------------------------------------------------------------------

@pytest.fixture
def refreshed_library():
    yield
    layout.register().refresh()


def test_build_raises_the_refusal_instead_of_an_empty_cell(monkeypatch, refreshed_library):
    # KLayout prints a PCell's exception and draws an empty cell, which would
    # otherwise pass the GDS writer
    table = dict(sizing.load(), INV_1=sized("INV_1", MP=0.25))
    monkeypatch.setattr(sizing, "load", lambda: table)
    layout.register().refresh()
    with pytest.raises(PitchError, match="INV_1.MP"):
        layout.build("INV_1")


# DICE latches ------------------------------------------------------------------

STRIP_LINES = ("MNK", "MPK", "MNKE", "MPKE", "MNWE", "MPWE", "MNW", "MPW")


def dice_sized(strip=None, pair=None, **lengths):
    """DLX_DICE_1's sizes, with every strip line or every inverter line at one L."""
    sizes = dict(sizing.load()["DLX_DICE_1"])
    for name, device in sizes.items():
        on_strip = name.rstrip("1234") in STRIP_LINES
        length = lengths.get(name, strip if on_strip else pair)
        if length is not None:
            sizes[name] = dataclasses.replace(device, l=length)
    return sizes


def draw_dice(sizes):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("DLX_DICE_1")
    dice.dice(Canvas(layout, top), sizes)
    return layout, top


# Past 0.33 a strip line is wider than its poly contact row pad, which then
# no longer sets poly.2 to the line across the midpoint.
@pytest.mark.parametrize("lengths", [
    {"strip": 0.33}, {"MNK3": 0.33}, {"MPW2": 0.33}, {"pair": 0.40}, {"MPQ": 0.40},
])
def test_dice_holds_its_longest_lines(lengths):
    assert short_of_rules(*draw_dice(dice_sized(**lengths))) == []


@pytest.mark.parametrize("lengths, rule", [
    ({"strip": 0.335}, "poly.2"),
    ({"MNK3": 0.335}, "poly.2"),
    ({"MPW2": 0.335}, "poly.2"),
    ({"pair": 0.405}, "licon.11"),
    ({"MPQ": 0.405}, "licon.11"),
])
def test_dice_refuses_a_line_just_too_long(lengths, rule):
    with pytest.raises(PitchError, match=rule):
        draw_dice(dice_sized(**lengths))


def test_dice_refuses_a_second_finger():
    sizes = dice_sized()
    sizes["MNQ"] = dataclasses.replace(sizes["MNQ"], nf=2)
    with pytest.raises(PitchError, match="MNQ: the strips hold one finger"):
        draw_dice(sizes)
