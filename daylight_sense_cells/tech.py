"""SG13G2 layers and layout rules."""

import math

# Layout database unit in microns
DBU = 0.001

# Manufacturing grid in microns
GRID = 0.005

# GDS layer and datatype of each drawing layer the primitives use
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 0),
}

# Guard-ring marker. The kit's layer map leaves layer 250 unused, and neither
# the DRC deck nor the extractors read it, so the ring-closure check can find
# each ring by it without changing what is signed off.
RING_MARKER = (250, 0)

# Datatypes of the ring marker, one per ring kind
RING_KIND_DATATYPE = {"substrate": 0, "nwell": 1}

RULES = {
    # NWell
    "NW.a": 0.62,    # min NWell width
    "NW.b": 0.62,    # min NWell space (same net)
    "NW.c1": 0.62,   # min NWell enclosure of P+Activ inside ThickGateOx
    "NW.d1": 0.62,   # min NWell space to N+Activ inside ThickGateOx
    "NW.e1": 0.62,   # min NWell enclosure of NWell tie in N+Activ inside ThickGateOx
    "NW.f1": 0.62,   # min NWell space to substrate tie in P+Activ inside ThickGateOx
    # Activ
    "Act.a": 0.15,   # min Activ width
    "Act.b": 0.21,   # min Activ space
    "Act.d": 0.122,  # min Activ area (um2)
    # ThickGateOx
    "TGO.a": 0.27,   # min ThickGateOx extension over Activ
    "TGO.c": 0.34,   # min ThickGateOx extension over GatPoly over Activ
    "TGO.f": 0.86,   # min ThickGateOx width
    # GatPoly
    "Gat.a3": 0.45,  # min channel length of the 3.3 V NFET
    "Gat.a4": 0.40,  # min channel length of the 3.3 V PFET
    "Gat.b": 0.18,   # min GatPoly space
    "Gat.b1": 0.25,  # min space between unrelated 3.3 V gates over Activ
    "Gat.c": 0.18,   # min GatPoly extension over Activ (end cap)
    "Gat.d": 0.07,   # min GatPoly space to Activ
    # pSD
    "pSD.a": 0.31,   # min pSD width
    "pSD.b": 0.31,   # min pSD space
    "pSD.c": 0.18,   # min pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # min pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # min pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # min pSD space to N+Activ in NWell
    "pSD.i1": 0.40,  # min pSD enclosure of a PFET gate inside ThickGateOx
    "pSD.j1": 0.40,  # min pSD space to an NFET gate inside ThickGateOx
    "pSD.k": 0.25,   # min pSD area (um2)
    # Cont
    "Cnt.a": 0.16,   # Cont width
    "Cnt.b": 0.18,   # min Cont space
    "Cnt.c": 0.07,   # min Activ enclosure of Cont
    "Cnt.d": 0.07,   # min GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # min space of Cont on GatPoly to Activ
    "Cnt.f": 0.11,   # min space of Cont on Activ to GatPoly
    "Cnt.g1": 0.09,  # min pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,  # min pSD overlap of Cont on pSD-Activ
    # Metal1
    "M1.a": 0.16,    # min Metal1 width
    "M1.b": 0.18,    # min Metal1 space
    "M1.c1": 0.05,   # min Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # min Metal1 area (um2)
    "M1.e": 0.22,    # min Metal1 space beside a line wider than 0.3 um over 1 um
    # Via1 and Metal2
    "V1.a": 0.19,    # Via1 width
    "V1.b": 0.22,    # min Via1 space
    "V1.c": 0.01,    # min Metal1 enclosure of Via1
    "V1.c1": 0.05,   # min Metal1 endcap enclosure of Via1
    "M2.a": 0.20,    # min Metal2 width
    "M2.b": 0.21,    # min Metal2 space
    "M2.c1": 0.05,   # min Metal2 endcap enclosure of Via1
    "V2.a": 0.19,    # Via2 width
    "V2.b": 0.22,    # min Via2 space
    "V2.c": 0.005,   # min Metal2 enclosure of Via2
    "M3.a": 0.20,    # min Metal3 width
    "M3.b": 0.21,    # min Metal3 space
    "M3.c1": 0.05,   # min Metal3 endcap enclosure of Via2
    "V2.b1": 0.29,   # min Via2 space in an array of more than 3 rows and 3 columns
    "V3.a": 0.19,    # Via3 width
    "V3.b": 0.22,    # min Via3 space
    "V3.b1": 0.29,   # min Via3 space in an array of more than 3 rows and 3 columns
    "M4.a": 0.20,    # min Metal4 width
    "M4.b": 0.21,    # min Metal4 space
    "V4.a": 0.19,    # Via4 width
    "V4.b": 0.22,    # min Via4 space
    "V4.b1": 0.29,   # min Via4 space in an array of more than 3 rows and 3 columns
    "M5.a": 0.20,    # min Metal5 width
    "M5.b": 0.21,    # min Metal5 space
    "TV1.b": 0.42,   # min TopVia1 space
    "TV1.c": 0.10,   # min Metal5 enclosure of TopVia1
    "TM1.a": 1.64,   # min TopMetal1 width
    "TM1.b": 1.64,   # min TopMetal1 space
    "M4.f": 0.60,    # min Metal4 space beside a line wider than 10 um over 10 um
    "Slt.c": 30.0,   # max metal width without a slit
    # Passive devices
    "Rhi.a":   0.50,    # min GatPoly width of rhigh
    "Rhi.c":   0.18,    # min pSD and nSD enclosure of GatPoly
    "Rhi.d":   0.20,    # min and max SalBlock space to Cont
    "Rhi.e":   0.18,    # min EXTBlock enclosure of GatPoly
    "Sal.c":   0.20,    # min SalBlock extension over GatPoly
    "EXTB.c":  0.31,    # min EXTBlock space to pSD
    "MIM.a":   1.14,    # min MIM width
    "MIM.b":   0.60,    # min MIM space
    "MIM.c":   0.60,    # min Metal5 enclosure of MIM
    "MIM.d":   0.36,    # min MIM enclosure of TopVia1 (Vmim)
    "MIM.f":   1.30,    # min MIM area per device (um2)
    "MIM.g":   5625.0,  # max MIM area per device (um2)
    "TV1.a":   0.42,    # TopVia1 width
    "TV1.d":   0.42,    # min TopMetal1 enclosure of TopVia1
    # Latch-up
    "LU.a": 20.0,    # max distance from P+Activ in NWell to an NWell tie
    "LU.b": 20.0,    # max distance from N+Activ in PWell to a substrate tie
}

# Device limits of the kit's 3.3 V MOS models, in microns
MOS_LIMITS = {
    "nmos": {"model": "sg13_hv_nmos", "min_w": 0.30, "min_l": RULES["Gat.a3"], "max_w": 10.0},
    "pmos": {"model": "sg13_hv_pmos", "min_w": 0.30, "min_l": RULES["Gat.a4"], "max_w": 10.0},
}


def rule(name):
    """Value of a layout rule in microns, by its name in SG13G2 Layout Rules."""
    return RULES[name]


def snap(value, grid=GRID):
    """Round a length in microns to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid=GRID):
    """Round a length in microns down to the manufacturing grid."""
    steps = value / grid
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * grid, 6)
    return round(math.floor(steps) * grid, 6)


def snap_up(value, grid=GRID):
    """Round a length in microns up to the manufacturing grid."""
    steps = value / grid
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * grid, 6)
    return round((int(steps) + 1) * grid, 6)
