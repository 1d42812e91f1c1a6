"""SG13G2 layers, grid and the drawing rules the generators use."""

import math

KIT = "ihp-sg13g2"

DBU = 0.001     # um, the kit's database unit
GRID = 0.005    # um, manufacturing grid

# LAYERS (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
TEXT = (63, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
NORCX = (148, 0)

# nofill layers the kit's inductor PCells draw over their marker
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23),
          (126, 23), (134, 23)]

# RULES, um, named as in the SG13G2 Layout Rules
RULES = {
    "Act.a": 0.15,      # Activ width
    "Act.b": 0.21,      # Activ space
    "Act.e": 0.15,      # Activ enclosed area, um2
    "Cnt.a": 0.16,      # Cont width, exact
    "Cnt.b": 0.18,      # Cont space
    "Cnt.b1": 0.20,     # Cont space in arrays over 4 by 4
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "M1.a": 0.16,       # Metal1 width
    "M1.b": 0.18,       # Metal1 space
    "M1.c1": 0.05,      # Metal1 endcap enclosure of Cont
    "M1.e": 0.22,       # Metal1 space next to a line wider than 0.3 um
    "M1.f": 0.60,       # Metal1 space next to a line wider than 10 um
    "pSD.c": 0.18,      # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,     # pSD enclosure of P+Activ in PWell
    "pSD.b": 0.31,      # pSD space
    "pSD.l": 0.25,      # pSD enclosed area, um2
    "NW.b": 0.62,       # NWell space
    "NW.e": 0.24,       # NWell enclosure of an NWell tie
    "LU.d": 6.00,       # NWell tie Activ beyond Cont
    "LU.d1": 6.00,      # substrate tie Activ beyond Cont
    "TM1.a": 1.64,      # TopMetal1 width
    "TM1.b": 1.64,      # TopMetal1 space
    "TV2.a": 0.90,      # TopVia2 width, exact
    "TV2.b": 1.06,      # TopVia2 space
    "TV2.c": 0.50,      # TopMetal1 enclosure of TopVia2
    "TV2.d": 0.50,      # TopMetal2 enclosure of TopVia2
    "TM2.a": 2.00,      # TopMetal2 width
    "TM2.b": 2.00,      # TopMetal2 space
    "Slt.c": 30.0,      # widest metal without a slit
    "MIM.a": 1.14,      # MIM width
    "MIM.c": 0.60,      # Metal5 enclosure of MIM
    "MIM.f": 1.30,      # MIM area per device, um2
    "MIM.g": 5625.0,    # largest MIM area per device, um2
    "Mn.e": 0.24,       # Metal(n) space next to a line wider than 0.39 um
    "TV1.a": 0.42,      # TopVia1 width, exact
    "TV1.b": 0.42,      # TopVia1 space
    "TV1.c": 0.10,      # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,      # TopMetal1 enclosure of TopVia1
    "Gat.a": 0.13,      # GatPoly width
    "Gat.c": 0.18,      # GatPoly extension over Activ
    "Cnt.d": 0.07,      # GatPoly enclosure of Cont
    "Cnt.e": 0.14,      # Cont on GatPoly space to Activ
    "V1.a": 0.19,       # Via1 width, exact
    "V1.b": 0.22,       # Via1 space
    "V1.b1": 0.29,      # Via1 space in arrays
    "V1.c1": 0.05,      # Metal1 endcap enclosure of Via1
    "Vn.c": 0.005,      # Metal(n) enclosure of Via(n)
    "Vn.c1": 0.05,      # Metal(n) endcap enclosure of Via(n)
    "Mn.a": 0.20,       # Metal(n) width
    "Rppd.a": 0.50,     # GatPoly width of the resistor
    "Rppd.e": 0.50,     # SalBlock length
    "Sal.b": 0.42,      # SalBlock space
}

# PROCESS FIGURES (SG13G2 Process Specification)
TM2_SHEET_OHM = 0.011       # TopMetal2 sheet resistance, Ohm/sq
TM1_SHEET_OHM = 0.018       # TopMetal1 sheet resistance, Ohm/sq
TM1_TC1 = 3.7e-3            # TopMetal1 temperature coefficient, 1/K
TM2_TC1 = 3.8e-3            # TopMetal2 temperature coefficient, 1/K
TM2_OXIDE_UM = 11.23        # oxide from substrate to the bottom of TopMetal2
TM2_THICKNESS_UM = 3.0      # TTM2
# Oxide under TopMetal1: TSTI, TILD0, TMET1, four pairs of TILDn and TMETn, and TILDTM1.
# TTM1 and TILTM2 on top of it give the 11.23 um under TopMetal2.
TM1_OXIDE_UM = 0.40 + 0.64 + 0.42 + 4 * (0.54 + 0.49) + 0.85
OXIDE_EPS_R = 3.9
EPS0 = 8.8541878128e-12     # F/m


def require_kit(name):
    if name != KIT:
        raise ValueError(f"kit {name!r} is not supported, caplib draws for {KIT} only")
    return name


def grid_units(value):
    """Nearest whole number of grid steps."""
    return int(round(value / GRID))


def grid_um(units):
    return round(units * GRID, 6)


def number(owner, what, value):
    """A finite real number, or a ValueError that names the parameter."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{owner} {what} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{owner} {what} must be finite, not {value!r}")
    return float(value)


def topvia2_side(size):
    """TopVia2 squares along one side of a full array in a size by size pad, in um (TV2.a to TV2.d)."""
    pitch = RULES["TV2.a"] + RULES["TV2.b"]
    enclosure = max(RULES["TV2.c"], RULES["TV2.d"])
    return max(0, int((size - 2 * enclosure + RULES["TV2.b"]) // pitch + 1e-9))


def to_grid(value):
    """Nearest grid point, in um."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
