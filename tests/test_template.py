# -----------------------------------------------------------------------------
# tests/test_template.py : template grid, bands and pin access points
# -----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from rolv import tech
from rolv.library import CELLS
from rolv.tech import RULES
from rolv.sizing import ROOT
from rolv.template import region
from tests.conftest import um

SIGNAL = [name for name, cell in CELLS.items() if cell.role in ("logic", "tie", "latch")]
EPS = 1e-6


def on_grid(value, origin, pitch):
    steps = (value - origin) / pitch
    return abs(steps - round(steps)) < EPS


# grid ------------------------------------------------------------------------

def test_row_holds_twelve_tracks():
    assert math.isclose(tech.TRACKS * tech.TRACK, tech.ROW_H)
    assert math.isclose(tech.track_y(0), 0.17)
    assert math.isclose(tech.track_y(tech.TRACKS - 1), 3.91)


def test_ten_tracks_clear_of_the_rails():
    half = tech.RAIL_W / 2
    clear = [k for k in range(tech.TRACKS)
             if half < tech.track_y(k) < tech.ROW_H - half]
    assert len(clear) == tech.SIGNAL_TRACKS == 10
    assert clear == list(range(1, 11))


def test_site_pitch_matches_contacted_poly_pitch():
    pitch = RULES["licon.1"] + 2 * RULES["licon.11"] + RULES["poly.1a"]
    assert pitch <= tech.SITE_W


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_is_whole_sites(cells, name):
    built, top = cells[name]
    box = region(built, top, "boundary").bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert math.isclose(um(box.height()), tech.ROW_H)
    assert on_grid(um(box.width()), 0, tech.SITE_W)


def documented_widths():
    text = (ROOT / "doc" / "template.md").read_text()
    section = text[text.index("## 1. Site"):text.index("## 2.")]
    rows = [line.strip("|").split("|") for line in section.splitlines() if line.startswith("| ")]
    return {cells[0].strip(): (int(cells[1]), float(cells[2])) for cells in rows
            if cells[1].strip().isdigit()}


def test_width_table_lists_every_drawn_cell(cells):
    table = documented_widths()
    assert set(table) == set(CELLS)
    for name, (sites, width) in table.items():
        built, top = cells[name]
        drawn = um(region(built, top, "boundary").bbox().width())
        assert math.isclose(drawn, width) and math.isclose(sites * tech.SITE_W, width), name


# rails and bands --------------------------------------------------------------

def documented_widths():
    text = (ROOT / "doc" / "template.md").read_text()
    section = text[text.index("## 1. Site"):text.index("## 2.")]
    rows = [line.strip("|").split("|") for line in section.splitlines()
            if line.startswith("| ") and line.count("|") == 4 and not line.startswith("| Cell ")]
    return {cells[0].strip(): (int(cells[1]), float(cells[2])) for cells in rows}


def test_template_width_table_matches_the_layout(cells):
    table = documented_widths()
    assert set(table) == set(CELLS)
    for name, (sites, width) in table.items():
        built, top = cells[name]
        drawn = um(region(built, top, "boundary").bbox().width())
        assert math.isclose(drawn, width) and math.isclose(sites * tech.SITE_W, width), name


@pytest.mark.parametrize("name", sorted(CELLS))
def test_rails(cells, name):
    built, top = cells[name]
    width = region(built, top, "boundary").bbox().width()
    half = round(tech.RAIL_W / 2 / tech.DBU)
    height = round(tech.ROW_H / tech.DBU)
    pieces = [p.bbox() for p in region(built, top, "met1").merged().each()]
    rails = {(b.left, b.bottom, b.right, b.top) for b in pieces
             if b.bottom <= 0 <= b.top or b.bottom <= height <= b.top}
    assert rails == {(0, -half, width, half), (0, height - half, width, height + half)}

    # inner met1 keeps half a spacing from the sides, so neighbours' never meet
    margin = round(tech.RULES["m1.2"] / 2 / tech.DBU)
    for box in pieces:
        if (box.left, box.bottom, box.right, box.top) not in rails:
            assert margin <= box.left and box.right <= width - margin


@pytest.mark.parametrize("name", sorted(CELLS))
def test_fixed_well_and_lvtn_edges(cells, name):
    built, top = cells[name]
    width = um(region(built, top, "boundary").bbox().width())
    nwell = region(built, top, "nwell").bbox()
    assert um(nwell.bottom) == tech.NWELL_Y
    assert math.isclose(um(nwell.top), tech.ROW_H + tech.NWELL_OVER)
    assert math.isclose(um(nwell.left), -tech.NWELL_OVER)
    assert math.isclose(um(nwell.right), width + tech.NWELL_OVER)

    # one full-width band, so lvtn merges with the neighbours' (review L1)
    lvtn = region(built, top, "lvtn").merged()
    assert lvtn.count() == 1
    box = lvtn.bbox()
    assert (um(box.left), um(box.bottom), um(box.right), um(box.top)) == \
        (0, 0, width, tech.LVTN_Y)
    assert lvtn.area() == box.area()


@pytest.mark.parametrize("name", SIGNAL + ["FILL_1", "FILL_2", "FILL_4"])
def test_implant_bands(cells, name):
    built, top = cells[name]
    width = region(built, top, "boundary").bbox().width()
    edge = round(tech.IMPLANT_Y / tech.DBU)
    height = round(tech.ROW_H / tech.DBU)
    assert (region(built, top, "nsdm") ^ db.Region(db.Box(0, 0, width, edge))).is_empty()
    assert (region(built, top, "psdm") ^ db.Region(db.Box(0, edge, width, height))).is_empty()


def test_tap_islands_keep_clear_of_band_corners(cells):
    built, top = cells["TAP"]
    width = region(built, top, "boundary").bbox().width()
    gap, edge = RULES["nsd.2"], RULES["nsd.1"]
    ptap = region(built, top, "tap") & region(built, top, "psdm")
    ntap = region(built, top, "tap") & region(built, top, "nsdm")
    assert ptap.count() == 1 and ntap.count() == 1
    for piece in (ptap, ntap):
        assert piece.area() * tech.DBU ** 2 >= RULES["tap.area"] - EPS
    for implant, island in (("psdm", (edge, tech.IMPLANT_Y - gap)),
                            ("nsdm", (tech.IMPLANT_Y + gap, tech.ROW_H - edge))):
        pieces = [p.bbox() for p in region(built, top, implant).merged().each()]
        boxes = {(um(b.bottom), um(b.top)) for b in pieces}
        assert tuple(round(v, 6) for v in island) in boxes
        assert all(b.left == 0 and b.right == width for b in pieces)
    assert (region(built, top, "nsdm") & region(built, top, "psdm")).is_empty()


def test_band_edges_keep_their_rules():
    assert tech.N_BOT - RULES["poly.8"] >= tech.EDGE_POLY - EPS
    assert tech.P_TOP + RULES["poly.8"] <= tech.ROW_H - tech.EDGE_POLY + EPS
    assert tech.NWELL_Y - tech.N_TOP >= RULES["difftap.9"] - EPS
    assert tech.P_BOT - tech.NWELL_Y >= RULES["difftap.8"] - EPS
    assert tech.LVTN_Y - tech.N_TOP >= RULES["lvtn.4b"] - EPS
    assert tech.P_BOT - tech.LVTN_Y >= RULES["lvtn.3a"] - EPS
    half = RULES["licon.1"] / 2
    assert tech.PC_Y - half - tech.N_TOP >= RULES["licon.14"] - EPS
    assert tech.P_BOT - (tech.PC_Y + half) >= RULES["licon.14"] - EPS

    # the implant edge sits between the poly contacts and the p diffusion
    assert tech.IMPLANT_Y - (tech.PC_Y + half) >= RULES["licon.9"] - EPS
    assert tech.P_BOT - tech.IMPLANT_Y >= RULES["psd.5a"] - EPS
    assert tech.P_BOT - tech.IMPLANT_Y >= RULES["nsd.7"] - EPS
    npc = half + RULES["licon.15"]
    assert tech.PC_Y - npc - tech.N_TOP >= RULES["npc.4"] - EPS
    assert tech.P_BOT - (tech.PC_Y + npc) >= RULES["npc.4"] - EPS


# devices inside the template -------------------------------------------------

@pytest.mark.parametrize("name", SIGNAL)
def test_diffusion_within_bands_and_clear_of_sides(cells, name):
    built, top = cells[name]
    width = um(region(built, top, "boundary").bbox().width())
    for polygon in region(built, top, "diff").merged().each():
        box = polygon.bbox()
        low, high = um(box.bottom), um(box.top)
        assert (tech.N_BOT - EPS <= low and high <= tech.N_TOP + EPS) or \
               (tech.P_BOT - EPS <= low and high <= tech.P_TOP + EPS), box
        assert um(box.left) >= tech.EDGE_DIFF - EPS
        assert um(box.right) <= width - tech.EDGE_DIFF + EPS


@pytest.mark.parametrize("name", SIGNAL)
def test_poly_and_inner_li1_clear_of_edges(cells, name):
    built, top = cells[name]
    width = um(region(built, top, "boundary").bbox().width())
    box = region(built, top, "poly").bbox()
    assert um(box.left) >= tech.EDGE_POLY - EPS and um(box.right) <= width - tech.EDGE_POLY + EPS
    assert um(box.bottom) >= tech.EDGE_POLY - EPS
    assert um(box.top) <= tech.ROW_H - tech.EDGE_POLY + EPS
    rails = db.Region()
    for y in (0.0, tech.ROW_H):
        half = round(tech.LI_RAIL_W / 2 / tech.DBU)
        rails.insert(db.Box(0, round(y / tech.DBU) - half, round(width / tech.DBU),
                            round(y / tech.DBU) + half))
    inner = region(built, top, "li1") - rails
    for polygon in inner.each():
        assert um(polygon.bbox().left) >= tech.EDGE_LI - EPS
        assert um(polygon.bbox().right) <= width - tech.EDGE_LI + EPS


# pins ------------------------------------------------------------------------

def access_points(box):
    points = []
    k = math.ceil((um(box.left) - tech.TRACK_X0) / tech.SITE_W - EPS)
    while tech.track_x(k) <= um(box.right) + EPS:
        j = math.ceil((um(box.bottom) - tech.TRACK_Y0) / tech.TRACK - EPS)
        while tech.track_y(j) <= um(box.top) + EPS:
            points.append((tech.track_x(k), tech.track_y(j)))
            j += 1
        k += 1
    return points


@pytest.mark.parametrize("name", SIGNAL)
def test_every_pin_covers_two_access_points(cells, name):
    built, top = cells[name]
    pins = region(built, top, "li1_pin")
    signals = set(CELLS[name].inputs + CELLS[name].outputs)
    texts = [s.text for s in top.shapes(built.layer(*tech.LAYERS["li1_text"])).each()]
    assert {t.string for t in texts} == signals
    for text in texts:
        x, y = um(text.trans.disp.x), um(text.trans.disp.y)
        assert on_grid(x, tech.TRACK_X0, tech.SITE_W) and on_grid(y, tech.TRACK_Y0, tech.TRACK)
        probe = db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1))
        shape = pins.interacting(probe)
        assert shape.count() == 1 and shape.area() == shape.bbox().area()
        points = access_points(shape.bbox())
        assert len(points) >= 2, (text.string, points)


def test_access_point_count_just_short_of_two():
    # a pin from x = 0.145 to 0.685 holds one column of access points, not two
    box = db.Box(145, 1445, 685, 1615)
    assert len(access_points(box)) == 1
    assert len(access_points(db.Box(145, 1445, 690, 1615))) == 2


# the pin table of doc/template.md ---------------------------------------------

def documented_pins():
    text = (ROOT / "doc" / "template.md").read_text()
    section = text[text.index("## 7. Pins"):text.index("## 8.")]
    rows = [line.strip("|").split("|") for line in section.splitlines()
            if line.startswith("| ") and not line.startswith("| Cell ")]
    return {(cells[0].strip(), cells[1].strip()): [cell.strip() for cell in cells[2:]]
            for cells in rows}


def test_template_pin_table_lists_every_signal_pin():
    listed = set(documented_pins())
    drawn = {(name, pin) for name in SIGNAL for pin in CELLS[name].inputs + CELLS[name].outputs}
    assert listed == drawn


@pytest.mark.parametrize("name", SIGNAL)
def test_template_pin_table_matches_the_layout(cells, name):
    built, top = cells[name]
    pins = region(built, top, "li1_pin")
    table = documented_pins()
    for text in top.shapes(built.layer(*tech.LAYERS["li1_text"])).each():
        direction, rectangle, label, points = table[(name, text.text.string)]
        probe = db.Region(db.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1, 1))
        box = pins.interacting(probe).bbox()
        drawn = " ".join(f"{um(value):.3f}" for value in (box.left, box.bottom, box.right, box.top))
        assert rectangle == drawn
        assert label == f"{um(text.text.x):.2f}, {um(text.text.y):.2f}"
        assert int(points.split()[0]) == len(access_points(box))
        assert direction == ("input" if text.text.string in CELLS[name].inputs else "output")
