# ------------------------------------------------------------------------------
# pdk.py    SG13G2 layers, grid and drawing rules
# ------------------------------------------------------------------------------
"""Layers, grid and the design rules that the generators use.

Every rule cites the IHP SG13G2 Open Source Layout Rules (Rev. 0.4) by section
and rule name, and every current limit the SG13G2 Process Specification
(Rev. 1.2), section 2.15. Lengths are integers in database units of 1 nm.
"""

import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU_UM = 0.001


def kit_klayout_path():
    """The kit's KLayout folder, which KLAYOUT_PATH must name for SG13_dev."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / KIT / "libs.tech" / "klayout"


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# (GDS layer, datatype). Text labels use datatype 25, pins datatype 2.

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "Substrate": (40, 0),
    "MIM":       (36, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "PolyRes":   (128, 0),
    "Vmim":      (129, 0),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


def layer(name):
    return LAYERS[name]


def pin_layer(metal):
    return (LAYERS[metal][0], PIN_DATATYPE)


def text_layer(metal):
    return (LAYERS[metal][0], TEXT_DATATYPE)


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# Layout Rules, section 3.1: every feature lies on a 5 nm grid.

GRID = 5


def snap_up(value):
    return -(-math.ceil(value) // GRID) * GRID


def snap_down(value):
    return int(value) // GRID * GRID


def on_grid(value):
    return int(value) % GRID == 0


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# name: (value in nm, section of the Layout Rules, what it bounds)

RULES = {
    "Act.a":   (150, "5.5",  "Activ width"),
    "Act.b":   (210, "5.5",  "Activ space"),
    "Gat.a":   (130, "5.8",  "GatPoly width"),
    "Gat.b":   (180, "5.8",  "GatPoly space"),
    "Gat.c":   (180, "5.8",  "GatPoly extension over Activ"),
    "Gat.d":   (70,  "5.8",  "GatPoly space to Activ"),
    "pSD.a":   (310, "5.10", "pSD width"),
    "pSD.c1":  (30,  "5.10", "pSD enclosure of P+Activ in PWell"),
    "pSD.d":   (180, "5.10", "pSD space to unrelated N+Activ in PWell"),
    "pSD.j":   (300, "5.10", "pSD space to NFET gate"),
    "Cnt.a":   (160, "5.14", "Cont width"),
    "Cnt.b":   (180, "5.14", "Cont space"),
    "Cnt.c":   (70,  "5.14", "Activ enclosure of Cont"),
    "Cnt.d":   (70,  "5.14", "GatPoly enclosure of Cont"),
    "Cnt.e":   (140, "5.14", "Cont on GatPoly space to Activ"),
    "M1.a":    (160, "5.16", "Metal1 width"),
    "M1.b":    (180, "5.16", "Metal1 space"),
    "M1.c1":   (50,  "5.16", "Metal1 endcap enclosure of Cont"),
    "M1.e":    (220, "5.16", "Metal1 space, one line over 0.3 um wide"),
    "Mn.a":    (200, "5.17", "Metal2 to Metal5 width"),
    "Mn.b":    (210, "5.17", "Metal2 to Metal5 space"),
    "Mn.e":    (240, "5.17", "Metal2 to Metal5 space, one line over 0.39 um wide"),
    "V1.a":    (190, "5.19", "Via1 width"),
    "V1.b":    (220, "5.19", "Via1 space"),
    "V1.b1":   (290, "5.19", "Via1 space in an array over 3 by 3"),
    "Vn.a":    (190, "5.20", "Via2 to Via4 width"),
    "Vn.b":    (220, "5.20", "Via2 to Via4 space"),
    "Vn.b1":   (290, "5.20", "Via2 to Via4 space in an array over 3 by 3"),
    "V.c1":    (50,  "5.19", "Metal endcap enclosure of a via, below and above"),
    "TV1.a":   (420,  "5.21", "TopVia1 width"),
    "TV1.b":   (420,  "5.21", "TopVia1 space"),
    "TV1.c":   (100,  "5.21", "Metal5 enclosure of TopVia1"),
    "TV1.d":   (420,  "5.21", "TopMetal1 enclosure of TopVia1"),
    "TM1.a":   (1640, "5.22", "TopMetal1 width"),
    "TM1.b":   (1640, "5.22", "TopMetal1 space"),
    "TV2.a":   (900,  "5.24", "TopVia2 width"),
    "TV2.b":   (1060, "5.24", "TopVia2 space"),
    "TV2.c":   (500,  "5.24", "TopMetal1 enclosure of TopVia2"),
    "TV2.d":   (500,  "5.24", "TopMetal2 enclosure of TopVia2"),
    "TM2.a":   (2000, "5.25", "TopMetal2 width"),
    "TM2.b":   (2000, "5.25", "TopMetal2 space"),
    "TM2.bR":  (5000, "5.25", "TopMetal2 space, one line over 2.5 um wide and a parallel run over 50 um"),
    "MIM.a":   (1140, "6.11", "MIM width"),
    "MIM.b":   (600,  "6.11", "MIM space"),
    "MIM.c":   (600,  "6.11", "Metal5 enclosure of MIM"),
    "MIM.d":   (360,  "6.11", "MIM enclosure of TopVia1"),
    "NW.a":    (620, "5.1",  "NWell width"),
    "NW.b":    (620, "5.1",  "NWell space or notch, same net"),
    "NW.e":    (240, "5.1",  "NWell enclosure of an NWell tie"),
    "LU.b":    (20000, "7.2", "N+Activ in PWell to a pSD tie, at most"),
}


def rule(name):
    return RULES[name][0]


# Every via here is enclosed by the endcap value on all four sides, which meets
# both the side and the endcap rules of both metals at once.
VIA_SIZE = rule("V1.a")
VIA_SPACE = rule("V1.b")
VIA_ENCLOSURE = rule("V.c1")
CONTACT_SIZE = rule("Cnt.a")
CONTACT_SPACE = rule("Cnt.b")


# ------------------------------------------------------------------------------
# Current limits
# ------------------------------------------------------------------------------
# Process Specification, section 2.15, 11 years at 105 C. A line at or under
# the narrow width carries a fixed current, a wider one a current per um.

CURRENT_LIMITS = {
    "Metal1": {"narrow_um": 0.36, "narrow_ma": 0.36, "ma_per_um": 1.0},
    "Metal2": {"narrow_um": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal3": {"narrow_um": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal4": {"narrow_um": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal5": {"narrow_um": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
}
CONTACT_MA = 0.3
VIA_MA = 0.4


def line_current_ma(metal, width_nm):
    """Largest DC current of a line of this width."""
    limit = CURRENT_LIMITS[metal]
    width_um = width_nm * DBU_UM
    if width_um <= limit["narrow_um"]:
        return limit["narrow_ma"]
    return limit["ma_per_um"] * width_um


def width_for_current(metals, current_ma, minimum_nm):
    """Width of a bus stacked on these metals (over 0.3 um each) for a current."""
    per_um = sum(CURRENT_LIMITS[metal]["ma_per_um"] for metal in metals)
    return max(minimum_nm, snap_up(current_ma / per_um / DBU_UM))
