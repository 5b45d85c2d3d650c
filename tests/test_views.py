# -----------------------------------------------------------------------------
# tests/test_views.py : schematics, LEF read back by KLayout, the kit
# -----------------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import pytest

from rolv import lef, schematic, sizing, tech
from rolv.layout import aoi, build
from rolv.library import CELLS
from rolv.sizing import ROOT
from rolv.template import region
from tests.conftest import um


# schematics ------------------------------------------------------------------

def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_inverter_schematic():
    text = schematic.subcircuit(CELLS["INV_1"], sizing.load())
    assert ".subckt INV_1 A VGND VNB VPB VPWR Y" in text
    assert devices(text) == [
        ["XMN", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8_lvt", "w=0.42", "l=0.15"],
        ["XMP", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8", "w=0.42", "l=0.15"],
    ]


def test_fingers_become_parallel_devices():
    text = schematic.subcircuit(CELLS["BUF_2"], sizing.load())
    names = [line[0] for line in devices(text)]
    assert names == ["XMN1", "XMP1", "XMN2_0", "XMN2_1", "XMP2_0", "XMP2_1"]


def test_schematic_refuses_a_table_that_disagrees():
    table = sizing.load()
    table["INV_1"] = {"MN": table["INV_1"]["MN"]}
    with pytest.raises(sizing.SizingError, match="INV_1: sizing table has"):
        schematic.subcircuit(CELLS["INV_1"], table)



def test_mirror_gate_networks_match():
    """The majority gate's p network is its n network with the rails swapped."""
    cell = CELLS["MAJ3_1"]
    swap = {"VGND": "VPWR", "VNB": "VPB", "N1": "P1", "N2": "P2"}
    nets = dict(cell.netlist)
    for name, terminals in cell.netlist:
        if name.startswith("MN") and name != "MNX":
            mirrored = " ".join(swap.get(net, net) for net in terminals.split())
            assert nets["MP" + name[2:]] == mirrored


@pytest.mark.parametrize("name, inputs", [("AOI21_1", aoi.AOI21_INPUTS),
                                           ("OAI21_1", aoi.OAI21_INPUTS)])
def test_each_gate_line_carries_the_input_of_its_devices(name, inputs):
    gates = {device: terminals.split()[1] for device, terminals in CELLS[name].netlist}
    for pin, n, p in zip(inputs, aoi.N_LINE, aoi.P_LINE):
        assert gates[n] == gates[p] == pin


def test_schematic_labels_each_group():
    text = schematic.subcircuit(CELLS["MAJ3_1"], sizing.load())
    lines = text.splitlines()
    for label, first in CELLS["MAJ3_1"].groups:
        at = lines.index(f"* {label}")
        assert lines[at + 1].startswith(f"X{first} ")


def test_group_at_an_unknown_device_fails():
    cell = dataclasses.replace(CELLS["MAJ3_1"], groups=(("output", "MNZ"),))
    with pytest.raises(sizing.SizingError, match="group starts at unknown"):
        schematic.subcircuit(cell, sizing.load())

# net names on the latch's diffusion --------------------------------------------

def test_latch_names_its_inner_nets_on_bare_diffusion(cells):
    built, top = cells["DLX_1"]
    diff = region(built, top, "diff").merged()
    covered = region(built, top, "licon") + region(built, top, "poly")
    texts = {shape.text.string: shape.text.trans.disp
             for shape in top.shapes(built.layer(*tech.LAYERS["diff"])).each() if shape.is_text()}
    assert set(texts) == {"Q1", "Q2", "G", "GB", "Q1WN", "Q1WP", "Q1KN", "Q1KP"}
    for name, point in texts.items():
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        assert diff.interacting(probe).count() == 1, name
        assert covered.interacting(probe).is_empty(), name
        assert (um(point.y) > tech.PC_Y) == name.endswith("P"), name


# LEF read back by KLayout ----------------------------------------------------

@pytest.fixture(scope="session")
def lef_dir(tmp_path_factory, gds_dir):
    folder = tmp_path_factory.mktemp("lef")
    lef.write(gds_dir, folder, list(CELLS))
    return folder


def read_lef(lef_dir, name):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(tech.kit_path(*tech.TECH_LEF)), str(lef_dir / f"{tech.SITE}_site.lef")]
    config.produce_cell_outlines = True
    layout = db.Layout()
    layout.read(str(lef_dir / f"{name}.lef"), options)
    return layout, layout.cell(name)


def shapes_on(layout, cell, name):
    found = db.Region()
    for index in layout.layer_indexes():
        if layout.get_info(index).name == name:
            found.insert(cell.shapes(index))
    return found


def test_site_lef():
    text = lef.site_lef()
    assert re.search(r"SITE rolv12t\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0\.460 BY 4\.080 ;", text)


@pytest.mark.parametrize("name, kind", [("TIEHI", "CORE TIEHIGH"), ("TIELO", "CORE TIELOW"),
                                        ("INV_1", "CORE"), ("DLX_1", "CORE"),
                                        ("TAP", "CORE WELLTAP"), ("FILL_2", "CORE SPACER")])
def test_lef_class(lef_dir, name, kind):
    assert re.search(rf"^  CLASS {kind} ;$", (lef_dir / f"{name}.lef").read_text(), re.M)


def test_lef_note_gives_the_template_bands(lef_dir):
    # doc/template.md, section 4: nwell 1.64 to 4.27 and 0.19 past each side
    text = (lef_dir / "INV_1.lef").read_text()
    assert "nwell from y = 1.640 to 4.270 um and 0.19 um" in text
    assert "nsdm below and psdm above y = 1.730 um" in text
    assert "lvtn from y = 0 to 1.560 um" in text


@pytest.mark.parametrize("name", ["TIEHI", "TIELO", "INV_1"])
def test_built_lef_equals_the_committed_one(lef_dir, name):
    assert (lef_dir / f"{name}.lef").read_text() == (ROOT / "lef" / f"{name}.lef").read_text()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_lef_reads_back(cells, lef_dir, name):
    layout, macro = read_lef(lef_dir, name)
    assert macro is not None
    built, top = cells[name]

    outline = shapes_on(layout, macro, "OUTLINE").bbox()
    boundary = region(built, top, "boundary").bbox()
    assert (um(outline.width()), um(outline.height())) == (um(boundary.width()), um(boundary.height()))
    text = (lef_dir / f"{name}.lef").read_text()
    assert re.search(rf"^\s+SITE {tech.SITE} ;$", text, re.M)

    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).name.endswith(".LABEL"):
            labels |= {s.text.string for s in macro.shapes(index).each()}
    assert labels == set(CELLS[name].ports)

    # pins and obstructions together cover exactly the drawn metal
    for metal in ("li1", "met1"):
        covered = shapes_on(layout, macro, f"{metal}.PIN") + shapes_on(layout, macro, f"{metal}.OBS")
        assert (covered.merged() ^ region(built, top, metal).merged()).is_empty(), metal


def test_output_pin_is_its_own_net(lef_dir):
    text = (lef_dir / "BUF_2.lef").read_text()
    pin = text[text.index("PIN X"):text.index("END X")]
    assert "RECT 1.895" in pin and "RECT 0.945" not in pin
    assert "OBS" in text


# antenna areas ---------------------------------------------------------------

def antennas(text):
    """Antenna statements of each PIN, as (keyword, value) pairs."""
    found = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        found[pin] = [(keyword, float(value)) for keyword, value
                      in re.findall(r"^    (ANTENNA\w+) (\S+) ;$", body, re.M)]
    return found


def macro_text(built, top, name):
    return "\n".join(lef.macro(built, top, CELLS[name])) + "\n"


def test_inverter_areas_by_hand(cells):
    table = sizing.load()["INV_1"]
    found = antennas(macro_text(*cells["INV_1"], "INV_1"))

    # both channels are W by L under the one gate
    gate = (table["MN"].w + table["MP"].w) * table["MN"].l
    assert found["A"] == [("ANTENNAGATEAREA", pytest.approx(gate, abs=1e-6))]
    assert gate == pytest.approx(0.126)

    # drain from the gate's right edge to the diffusion's right edge
    x_source, x_drain, licon, licon_to_gate, gate_offset = 0.60, 1.03, 0.17, 0.055, 0.075
    diff_enclosure = 0.04
    x_gate = x_source + licon_to_gate + licon / 2 + gate_offset       # 0.815
    gate_right = x_gate + table["MN"].l / 2                           # 0.890
    diff_right = x_drain + diff_enclosure + licon / 2                 # 1.155
    drain = (table["MN"].w + table["MP"].w) * (diff_right - gate_right)
    assert found["Y"] == [("ANTENNADIFFAREA", pytest.approx(drain, abs=1e-6))]
    assert drain == pytest.approx(0.84 * 0.265)


def test_gate_area_reads_back_from_the_lef(lef_dir):
    text = (lef_dir / "INV_1.lef").read_text()
    pin = text[text.index("  PIN A\n"):text.index("  END A\n")]
    found = re.findall(r"^    ANTENNAGATEAREA (\S+) ;$", pin, re.M)
    assert found == ["0.126000"]
    assert re.search(r"USE SIGNAL ;\n    ANTENNAGATEAREA 0\.126000 ;\n    PORT\n", pin)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_one_antenna_statement_per_signal_pin(lef_dir, name):
    spec = CELLS[name]
    found = antennas((lef_dir / f"{name}.lef").read_text())
    assert set(found) == set(spec.ports)
    for pin, statements in found.items():
        if pin in spec.inputs:
            assert [keyword for keyword, _ in statements] == ["ANTENNAGATEAREA"], pin
        elif pin in spec.outputs:
            assert [keyword for keyword, _ in statements] == ["ANTENNADIFFAREA"], pin
        else:
            assert statements == [], pin
        assert all(value > 0 for _, value in statements), pin


def test_no_wire_extension_statement(lef_dir):
    for path in sorted(lef_dir.glob("*.lef")):
        assert "NOWIREEXTENSIONATPIN" not in path.read_text(), path.name


def inverter_without(layer, drop):
    """A fresh INV_1 with the boxes of one layer that drop() selects erased."""
    built, top = build("INV_1")
    shapes = top.shapes(built.layer(*tech.LAYERS[layer]))
    kept = [shape.box for shape in shapes.each() if not drop(shape.box)]
    assert len(kept) < shapes.size()
    shapes.clear()
    for box in kept:
        shapes.insert(box)
    return built, top


def at_dbu(value):
    return int(round(value / tech.DBU))


def test_input_reaching_no_gate_fails():
    built, top = inverter_without("licon", lambda box: box.center().y == at_dbu(tech.PC_Y))
    with pytest.raises(ValueError, match="INV_1: input A reaches no gate"):
        lef.macro(built, top, CELLS["INV_1"])


def test_output_reaching_no_diffusion_fails():
    built, top = inverter_without("licon", lambda box: box.center().x == at_dbu(1.03))
    with pytest.raises(ValueError, match="INV_1: output Y reaches no diffusion"):
        lef.macro(built, top, CELLS["INV_1"])


def test_one_device_left_still_counts():
    built, top = inverter_without("diff", lambda box: box.top <= at_dbu(tech.N_TOP))
    found = antennas(macro_text(built, top, "INV_1"))
    assert found["A"] == [("ANTENNAGATEAREA", pytest.approx(0.42 * 0.15, abs=1e-6))]
    assert found["Y"] == [("ANTENNADIFFAREA", pytest.approx(0.42 * 0.265, abs=1e-6))]


# refused inputs --------------------------------------------------------------

def test_unknown_layer_is_refused():
    known = lef.kit_layers()
    lef.check_layers("      LAYER met1 ;\n", known)
    with pytest.raises(ValueError, match="met9 is not in the kit's technology LEF"):
        lef.check_layers("      LAYER met9 ;\n", known)


def test_wrong_kit_is_refused():
    with pytest.raises(tech.KitError, match="kit nokit is not installed"):
        lef.kit_layers(kit="nokit")
    with pytest.raises(tech.KitError, match="has no"):
        tech.kit_path("libs.ref", "no_such_library", kit=tech.KIT)


def cell_with(labels, boundary=True):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("INV_1")
    li1 = layout.layer(*tech.LAYERS["li1"])
    text = layout.layer(*tech.LAYERS["li1_text"])
    if boundary:
        top.shapes(layout.layer(*tech.LAYERS["boundary"])).insert(db.Box(0, 0, 1380, 4080))
    top.shapes(li1).insert(db.Box(100, 1000, 300, 2000))
    for name, x, y in labels:
        top.shapes(text).insert(db.Text(name, db.Trans(x, y)))
    return layout, top


def test_label_on_no_metal_fails():
    layout, top = cell_with([("A", 200, 1500), ("Y", 900, 1500)])
    with pytest.raises(ValueError, match="label at 900,1500 is on no li1"):
        lef.macro(layout, top, CELLS["INV_1"])


def test_port_labelled_twice_fails():
    layout, top = cell_with([("A", 200, 1500), ("A", 200, 1800)])
    with pytest.raises(ValueError, match="port A labelled twice"):
        lef.macro(layout, top, CELLS["INV_1"])


def test_missing_port_fails():
    layout, top = cell_with([("A", 200, 1500)])
    with pytest.raises(ValueError, match="labelled ports"):
        lef.macro(layout, top, CELLS["INV_1"])


def test_missing_boundary_fails():
    layout, top = cell_with([("A", 200, 1500)], boundary=False)
    with pytest.raises(ValueError, match="no boundary"):
        lef.macro(layout, top, CELLS["INV_1"])


def test_area_comes_from_the_lef(tmp_path):
    (tmp_path / "INV_1.lef").write_text("MACRO INV_1\n  SIZE 1.38 BY 4.08 ;\nEND INV_1\n")
    (tmp_path / "BUF_2.lef").write_text("MACRO BUF_2\nEND BUF_2\n")
    (tmp_path / "TIEHI.lef").write_text("MACRO TIEHI\n  SIZE 1.38 BY four ;\nEND TIEHI\n")
    assert lef.area("INV_1", tmp_path) == pytest.approx(5.6304)
    for name in ("BUF_2", "TIEHI", "TIELO"):
        with pytest.raises(lef.LefError):
            lef.area(name, tmp_path)
