# -----------------------------------------------------------------------------
# rolv/tech.py : SKY130 layers, rule values and the 12-track template
# -----------------------------------------------------------------------------
"""Every length is in um. Rule names are those of the SKY130 periphery rules."""

import os
import pathlib

KIT = "sky130A"
DBU = 0.001

# -----------------------------------------------------------------------------
# Layers (GDS number, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "nwell_pin":  (64, 16),
    "nwell_text": (64, 5),
    "pwell_pin":  (122, 16),
    "pwell_text": (64, 59),
    "diff":       (65, 20),
    "diff_text":  (65, 6),     # diff.label in the kit, DIFFTXT in Magic
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li1":        (67, 20),
    "li1_pin":    (67, 16),
    "li1_text":   (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_pin":   (68, 16),
    "met1_text":  (68, 5),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "lvtn":       (125, 44),
    "boundary":   (235, 4),
}

# -----------------------------------------------------------------------------
# Rule values
# -----------------------------------------------------------------------------

RULES = {
    "difftap.1":  0.15,    # diff or tap width
    "difftap.2":  0.42,    # width of diff that forms a transistor
    "difftap.3":  0.27,    # diff or tap spacing
    "difftap.8":  0.18,    # nwell enclosure of p+ diff
    "difftap.9":  0.34,    # n+ diff spacing to nwell
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "nwell.1":    0.84,    # nwell width
    "nwell.2a":   1.27,    # nwell spacing
    "poly.1a":    0.15,    # poly width
    "poly.2":     0.21,    # poly spacing
    "poly.4":     0.075,   # poly spacing to diff
    "poly.7":     0.25,    # diff extension beyond gate
    "poly.8":     0.13,    # poly extension beyond diff (end cap)
    "licon.1":    0.17,    # licon size
    "licon.2":    0.17,    # licon spacing
    "licon.5a":   0.04,    # diff enclosure of licon
    "licon.5c":   0.06,    # diff enclosure of licon on one pair of sides
    "licon.7":    0.12,    # tap enclosure of licon on one pair of sides
    "licon.8":    0.05,    # poly enclosure of licon
    "licon.8a":   0.08,    # poly enclosure of licon on one pair of sides
    "licon.9":    0.11,    # poly licon spacing to psdm
    "licon.11":   0.055,   # diff licon spacing to gate
    "licon.14":   0.19,    # poly licon spacing to diff
    "licon.15":   0.10,    # npc enclosure of poly licon
    "li.1":       0.17,    # li1 width
    "li.3":       0.17,    # li1 spacing
    "li.5":       0.08,    # li1 enclosure of licon on one pair of sides
    "li.6":       0.0561,  # li1 area
    "ct.1":       0.17,    # mcon size
    "ct.2":       0.19,    # mcon spacing
    "m1.1":       0.14,    # met1 width
    "m1.2":       0.14,    # met1 spacing
    "m1.4":       0.03,    # met1 enclosure of mcon
    "m1.5":       0.06,    # met1 enclosure of mcon on one pair of sides
    "nsd.1":      0.38,    # nsdm or psdm width
    "nsd.2":      0.38,    # nsdm or psdm spacing
    "nsd.5a":     0.125,   # nsdm enclosure of n+ diff
    "psd.5a":     0.125,   # psdm enclosure of p+ diff
    "nsd.7":      0.13,    # nsdm or psdm spacing to diff or tap of the other type
    "nsd.10a":    0.265,   # nsdm area
    "psd.10b":    0.255,   # psdm area
    "tap.area":   0.0701,  # n+ or p+ tap area, as Magic's deck checks it
    "npc.1":      0.27,    # npc width
    "npc.2":      0.27,    # npc spacing
    "npc.4":      0.09,    # npc spacing to gate
    "licon.13":   0.09,    # npc spacing to diff or tap licon
    "lvtn.1a":    0.38,    # lvtn width
    "lvtn.2":     0.38,    # lvtn spacing
    "lvtn.3a":    0.18,    # lvtn spacing to a gate without lvtn
    "lvtn.4b":    0.18,    # lvtn enclosure of gate
    "LU.2":       15.0,    # diffusion to its nearest tap
    "LU.3":       15.0,    # diffusion to its nearest well tap
}

# models: sky130_fd_pr continuous models, bins of nfet_01v8_lvt and pfet_01v8
MODEL_LIMITS = {
    "nfet_01v8_lvt": {"w": (0.42, 100.0), "l": (0.15, 20.0)},
    "pfet_01v8":     {"w": (0.42, 100.0), "l": (0.15, 20.0)},
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------

SITE = "rolv12t"
SITE_W = 0.46
ROW_H = 4.08
TRACK = 0.34
TRACK_Y0 = 0.17
TRACK_X0 = 0.23
TRACKS = 12
SIGNAL_TRACKS = 10            # the first and the last lie under the rails

RAIL_W = 0.48                 # met1, centred on y = 0 and y = ROW_H
LI_RAIL_W = 0.17              # li1 beneath the met1 rail

NWELL_Y = 1.64                # nwell from here to the top edge plus overhang
NWELL_OVER = 0.19             # nwell beyond the top and side edges
IMPLANT_Y = 1.73              # nsdm below, psdm above: licon.9 from the poly contacts
LVTN_Y = 1.56                 # lvtn band from y = 0 up to here
PC_Y = 1.53                   # centre of the poly contact row

N_BOT = 0.28                  # n diffusion band
N_TOP = 1.25
P_BOT = 1.86                  # p diffusion band
P_TOP = 3.80

EDGE_DIFF = RULES["difftap.3"] / 2
EDGE_POLY = RULES["poly.2"] / 2
EDGE_LI = RULES["li.3"] / 2

# Magic extracts each source and drain 0.265 um long (INV_1: ad = 0.265 W)
DRAIN_LENGTH = 0.265

# diffusion licons stay clear of li1 in the poly contact row
N_LICON_TOP = 1.115
P_LICON_BOT = 1.945


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def track_x(k):
    return snap(TRACK_X0 + k * SITE_W)


def track_y(k):
    return snap(TRACK_Y0 + k * TRACK)


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

TECH_LEF = ("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


class KitError(RuntimeError):
    pass


def kit_path(*parts, kit=KIT):
    """A file of the kit under $PDK_ROOT; a missing kit or file is an error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    base = pathlib.Path(root) / kit
    if not base.is_dir():
        raise KitError(f"kit {kit} is not installed under {root}")
    path = base.joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit {kit} has no {'/'.join(parts)}")
    return path
