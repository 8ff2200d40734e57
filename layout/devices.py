# Danvera layout: the kit's rules, layers and device drawing, shared by the block scripts

import sys

import gdstk

# SkyWater periphery and MIM rules used, um
GRID = 0.005           # x.1b manufacturing grid
SD = 0.29              # source/drain: licon.1 0.17 plus licon.11 0.055 each side, rounded up
L = 0.15               # every gate, the kit's shortest 1.8 V length
FINGER = L + SD        # finger pitch


def finger(device):
    """Width of one finger, on the grid."""
    return round(int(device[0] / device[1] / GRID + 1e-6) * GRID, 4)


POLY_END = 0.13        # poly.8 gate end cap
DIFF_SP = 0.27         # difftap.3
NW_ENC = 0.18          # difftap.8, difftap.10: nwell over pdiff and ntap
NW_NDIFF = 0.34        # difftap.9
IMP = 0.125            # nsd.5a, psd.5a: implant over diffusion
CUT = 0.17             # licon.1, ct.1: licon and mcon
LICON_SP = 0.17        # licon.2
MCON_SP = 0.19         # ct.2
CUT_IN = 0.06          # licon.5c: diffusion around a licon, also the inset along a stripe
LI_ENC = 0.08          # li.5, licon.8a: li and poly around a licon on two adjacent edges
BAR_GAP = 0.2          # licon.14: poly licon 0.19 from diffusion, rounded up
NPC_ENC = 0.1          # licon.9: npc around a poly licon
M1_W = 0.23            # mcon plus ct.4/m1.4 0.03 each side
M1_ENC = 0.06          # m1.5
M2_SP = 0.14           # m2.2
VIA1 = 0.15            # via.1a
VIA1_SP = 0.17         # via.2
VIA1_PAD = (0.26, 0.32)  # via.4a 0.055 across, via.5a/m2.5 0.085 along
VIA2 = 0.2             # via2.1a
VIA2_SP = 0.2          # via2.2
VIA2_M2 = 0.085        # via2.4a
VIA3 = 0.2             # via3.1
VIA3_SP = 0.2          # via3.2
M3_VIA3 = 0.09         # via3.5
M4_VIA3 = 0.065        # m4.3
CAPM_VIA3 = 0.14       # capm.4
PLATE_ENC = 0.14       # capm.3: metal 3 around capm
PLATE_SP = 1.3         # capm.2b 1.2 between bottom plates, with margin
UNRELATED_M3 = 1.34    # Magic's capm.11: capm to any other metal 3
TAP_H = 0.33           # tap strip: licon plus li.5 0.08 each side
TAP_END = 0.12         # licon.7
VIA_IN = 0.1           # via arrays inside rails and straps: via.4a, via2.4a with margin
TIE = 0.2              # dummy via3 ties beyond the plate edge: capm.5 0.14 from capm
TRACK = 0.32           # met2 track width, a via1 or via2 landing

# GDS layers of the kit
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1L, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2L, MET3, VIA3L, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a box with as many square cuts as fit, centred; returns their span in y."""
    nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)
    return sy, sy + ny * size + (ny - 1) * space


def via1(cell, x, y):
    box(cell, VIA1L, x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    box(cell, MET1, x - VIA1_PAD[0] / 2, y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2, y + VIA1_PAD[1] / 2)


def via2(cell, x, y):
    box(cell, VIA2L, x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    box(cell, MET2, x - VIA2 / 2 - VIA2_M2, y - TRACK / 2, x + VIA2 / 2 + VIA2_M2, y + TRACK / 2)


def poly_contact(cell, x, y, metal=True):
    """licon on a gate bar with its li pad, and mcon up to a met1 pad."""
    box(cell, LICON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box(cell, LI, x - CUT / 2 - LI_ENC, y - CUT / 2 - LI_ENC, x + CUT / 2 + LI_ENC, y + CUT / 2 + LI_ENC)
    if metal:
        box(cell, MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        box(cell, MET1, x - VIA1_PAD[0] / 2, y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2, y + VIA1_PAD[1] / 2)


def fet(cell, x0, y0, width, fingers, gate_y0, gate_y1):
    """Diffusion, gates and contacted stripes; returns each stripe's (x, met1 bottom, met1 top)."""
    box(cell, DIFF, x0, y0, x0 + fingers * FINGER + SD, y0 + width)
    for i in range(fingers):
        xg = x0 + SD + i * FINGER
        box(cell, POLY, xg, min(gate_y0, y0 - POLY_END), xg + L, max(gate_y1, y0 + width + POLY_END))
    stripes = []
    for j in range(fingers + 1):
        x = x0 + SD / 2 + j * FINGER
        ly0, ly1 = cuts(cell, LICON, CUT, LICON_SP, x - CUT / 2, y0 + CUT_IN, x + CUT / 2, y0 + width - CUT_IN)
        box(cell, LI, x - CUT / 2, ly0 - LI_ENC, x + CUT / 2, ly1 + LI_ENC)
        my0, my1 = cuts(cell, MCON, CUT, MCON_SP, x - CUT / 2, ly0 - LI_ENC, x + CUT / 2, ly1 + LI_ENC)
        box(cell, MET1, x - M1_W / 2, my0 - M1_ENC, x + M1_W / 2, my1 + M1_ENC)
        stripes.append((x, my0 - M1_ENC, my1 + M1_ENC))
    return stripes


def stripe(cell, x, y0, y1):
    box(cell, MET1, x - M1_W / 2, y0, x + M1_W / 2, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def write_top(build_top):
    """A block script's main: its top cell, built into a new library, to the GDS named
    by the first argument."""
    out = sys.argv[1]
    lib = gdstk.Library("danvera", unit=1e-6, precision=1e-9)
    top = build_top(lib)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: cell {top.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
