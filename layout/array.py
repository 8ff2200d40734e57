# Danvera switch array layout

import math
import sys

import gdstk

from devices import *  # noqa: F401,F403 (the kit's rules, layers and device drawing)

# device sizes of the array schematic, um: total width and fingers; LVS adds parallel fingers
CAP = 5.33             # unit MIM side, 60 fF in the kit's model
PSW = (22.32, 6)       # pfet switch, six 3.72 um fingers as the schematic draws it
NSW = (5.25, 3)        # nfet switch, three fingers to fit the nfet row
PGP = (10.935, 3)       # PG inverter pfet, three fingers to fit the pfet row
PGN = (3.5, 2)         # PG inverter nfet
NGP = (3.72, 1)        # NG inverter pfet
NGN = (1.53, 1)        # NG inverter nfet

# tile: cap on the left, devices, then half of the bit bus; rows mirror in pairs
TW = 19.0              # tile pitch in x, so that a double column holds ten bus lines
PLATE = CAP + 2 * PLATE_ENC
PX0 = PLATE_SP / 2     # plate's left edge; the mirrored neighbour is PLATE_SP away
CX = PX0 + PLATE / 2   # cap centre
XS = 8.75              # switch column, clear of the BOT via and its tab
XP = XS + PSW[1] * FINGER + SD + DIFF_SP       # PG inverter column
XQ = XP + PGP[1] * FINGER + SD + DIFF_SP       # NG inverter column
NW_X = (XS - NW_ENC, XQ + FINGER + SD + NW_ENC)
XB0 = NW_X[1] + 0.2    # bit bus region starts here
YN0 = TAP_H / 2 + DIFF_SP + 0.005    # nfet row bottom, clear of the substrate tap
YN = YN0 + max(map(finger, (NSW, PGN, NGN)))  # nfet row top
TRACK_PITCH = TRACK + M2_SP
BAR = BAR_GAP + LI_ENC + CUT / 2               # gate bar contact centre, from its diffusion
TN = YN + BAR          # NG track on the nfet gate bar
TM = TN + TRACK_PITCH  # BOT and PGI track
TP = TM + TRACK_PITCH  # PG and NGI track on the pfet gate bar
YP = TP + BAR          # pfet row bottom
PFET_TOP = YP + max(map(finger, (PSW, PGP, NGP))) + TAP_H / 2 + DIFF_SP
H = max(9.0, math.ceil(PFET_TOP * 10 - 1e-6) / 10)  # tile pitch in y: plate 7.2 and 1.8, or the rows
PY0 = (H - PLATE) / 2
RAIL = 0.5             # met1 rails on the tile edges, shared by mirrored rows
RAIL_X0 = PX0 + PLATE + 0.15                   # rails stop short of the plate
BOT_VIA = PX0 + PLATE + 0.35                   # via2 from the plate tab, capm.8 clear
TAB = 0.5              # met3 tabs off a plate
VSS_STRAP = (9.2, 10.4)    # met3 straps, UNRELATED_M3 clear of the capm
VDD_STRAP = (10.8, 12.0)
TOP_W = 2.0            # met4 over each cap: via3 array and the TOP column strip
TOP_BAR = 1.0          # met4 TOP connectors across the array
TOP_EXIT = 12.5        # TOP leaves through a device column of the top ring row, tile x
BUS_W = 0.34           # met3 bit line: via2 plus m3.4 0.065 each side
BUS_EDGE = 0.35        # bus lines and the jog column inside the bus region
BUS_PITCH = 0.74       # least met3 bit line pitch: m3.2 is 0.3, 0.4 cuts the coupling
BUS_PITCH_MAX = 2.0    # lines spread over the bus region up to this pitch
TRUNK_PITCH = 1.2      # met2 trunk: 0.32 lines 0.88 apart, for low coupling
LINE_END = 0.2         # bus line beyond its last via2 centre: m3.4 with margin
SUPPLY_BUS = 2.0       # VSS (met4) and VDD (met3) buses below the trunk
EDGE_GAP = 1.0         # trunk below the ring row, buses below the trunk

# check the tile against the rules it was drawn to
assert H - PLATE >= PLATE_SP and YN + NW_NDIFF <= YP - NW_ENC
assert VSS_STRAP[0] - (PX0 + PLATE_ENC + CAP) >= UNRELATED_M3 and (TAB - VIA3) / 2 >= M3_VIA3


def frame(cell):
    """Rails, taps, supply straps and their vias, on both tile edges."""
    for y, implant in ((0.0, PSDM), (H, NSDM)):
        box(cell, MET1, RAIL_X0, y - RAIL / 2, TW, y + RAIL / 2)
        x1 = TW if y == 0.0 else XQ + FINGER + SD
        box(cell, TAP, XS, y - TAP_H / 2, x1, y + TAP_H / 2)
        box(cell, implant, XS - IMP, y - TAP_H / 2 - IMP, x1 + (0 if y == 0.0 else IMP), y + TAP_H / 2 + IMP)
        cuts(cell, LICON, CUT, LICON_SP, XS + TAP_END, y - CUT / 2, x1 - TAP_END, y + CUT / 2)
        box(cell, LI, XS + TAP_END - LI_ENC, y - TAP_H / 2, x1 if y == 0.0 else x1 - TAP_END + LI_ENC, y + TAP_H / 2)
        cuts(cell, MCON, CUT, MCON_SP, XS + TAP_END, y - CUT / 2, x1 - TAP_END, y + CUT / 2)
    box(cell, NWELL, NW_X[0], H - TAP_H / 2 - NW_ENC, NW_X[1], H + TAP_H / 2 + NW_ENC)
    for (x0, x1), y in ((VSS_STRAP, 0.0), (VDD_STRAP, H)):
        box(cell, MET3, x0, -RAIL / 2, x1, H + RAIL / 2)
        box(cell, MET2, x0, y - RAIL / 2, x1, y + RAIL / 2)
        cuts(cell, VIA1L, VIA1, VIA1_SP, x0 + VIA_IN, y - RAIL / 2 + VIA_IN, x1 - VIA_IN, y + RAIL / 2 - VIA_IN)
        cuts(cell, VIA2L, VIA2, VIA2_SP, x0 + VIA_IN, y - VIA2 / 2, x1 - VIA_IN, y + VIA2 / 2)


def mim(cell, tie):
    """Capm on its plate, a via3 array under a met4 strip; tie joins both plates (a dummy)."""
    box(cell, MET3, PX0, PY0, PX0 + PLATE, PY0 + PLATE)
    box(cell, CAPM, PX0 + PLATE_ENC, PY0 + PLATE_ENC, PX0 + PLATE_ENC + CAP, PY0 + PLATE_ENC + CAP)
    inner = PLATE_ENC + CAPM_VIA3
    cuts(cell, VIA3L, VIA3, VIA3_SP, CX - TOP_W / 2 + M4_VIA3, PY0 + inner, CX + TOP_W / 2 - M4_VIA3, PY0 + PLATE - inner)
    box(cell, MET4, CX - TOP_W / 2, PY0 + inner - M4_VIA3, CX + TOP_W / 2, PY0 + PLATE - inner + M4_VIA3)
    if tie == "strap":
        # bottom plate to the VSS strap, top plate to the plate through via3 beside the capm
        box(cell, MET3, PX0 + PLATE, (H - TAB) / 2, VSS_STRAP[1], (H + TAB) / 2)
        xv = PX0 + PLATE + TIE
        box(cell, VIA3L, xv, (H - VIA3) / 2, xv + VIA3, (H + VIA3) / 2)
        box(cell, MET4, CX, (H - TAB) / 2, xv + VIA3 + M4_VIA3 + GRID * 4, (H + TAB) / 2)
    elif tie == "gap":
        # ring column: the merged plate strip carries via3 in the gap above
        yv = PY0 + PLATE + TIE + 0.1
        box(cell, VIA3L, CX - VIA3 / 2, yv, CX + VIA3 / 2, yv + VIA3)
        box(cell, MET4, CX - TAB, PY0 + PLATE - 1.0, CX + TAB, yv + VIA3 + M4_VIA3 + GRID * 4)


def devices(cell):
    """Switch pair and final inverters, their channel routes and bus stubs."""
    pbar = (TP - CUT / 2 - LI_ENC, TP + CUT / 2 + LI_ENC)   # pfet gate bars, below the pfets
    nbar = (TN - CUT / 2 - LI_ENC, TN + CUT / 2 + LI_ENC)   # nfet gate bars, above the nfets
    ps = fet(cell, XS, YP, finger(PSW), PSW[1], pbar[0], YP)
    ns = fet(cell, XS, YN - finger(NSW), finger(NSW), NSW[1], YN, nbar[1])
    pg = fet(cell, XP, YP, finger(PGP), PGP[1], pbar[0], YP)
    pn = fet(cell, XP, YN - finger(PGN), finger(PGN), PGN[1], YN, nbar[1])
    qp = fet(cell, XQ, YP, finger(NGP), NGP[1], pbar[0], YP)
    qn = fet(cell, XQ, YN - finger(NGN), finger(NGN), NGN[1], YN, nbar[1])
    x = lambda stripes, j: stripes[j][0]

    # wells and implants
    box(cell, NWELL, NW_X[0], YP - NW_ENC, NW_X[1], H + TAP_H / 2 + NW_ENC)
    box(cell, PSDM, XS - IMP, YP - IMP, XQ + FINGER + SD + IMP, YP + max(map(finger, (PSW, PGP, NGP))) + IMP)
    box(cell, NSDM, XS - IMP, YN - max(map(finger, (NSW, PGN, NGN))) - IMP, XQ + FINGER + SD + IMP, YN + IMP)

    # gate bars with li straps, from the first contact to the last contact or gate
    bars = ((ps, XS, PSW, pbar, 6), (ns, XS, NSW, nbar, 2), (pg, XP, PGP, pbar, 2),
            (pn, XP, PGN, nbar, 2), (qp, XQ, NGP, pbar, 0), (qn, XQ, NGN, nbar, 0))
    for stripes, x0, (_, fingers), (y0, y1), last in bars:
        left, right = x(stripes, 0) - CUT / 2 - LI_ENC, x(stripes, last) + CUT / 2 + LI_ENC
        box(cell, POLY, left, y0, max(right, x0 + SD + (fingers - 1) * FINGER + L), y1)
        box(cell, LI, left, y0, right, y1)
    for j in (0, 2, 4, 6):
        poly_contact(cell, x(ps, j), TP, metal=j in (2, 4))
    for j in (0, 2):
        poly_contact(cell, x(ns, j), TN)
        poly_contact(cell, x(pg, j), TP, metal=j == 2)
        poly_contact(cell, x(pn, j), TN, metal=j == 2)
    poly_contact(cell, x(qp, 0), TP)
    poly_contact(cell, x(qn, 0), TN)
    for y, last in ((TP, x(qp, 0)), (TN, x(qn, 0))):
        box(cell, NPC, x(ps, 0) - CUT / 2 - NPC_ENC, y - CUT / 2 - NPC_ENC, last + CUT / 2 + NPC_ENC, y + CUT / 2 + NPC_ENC)

    # sources to the rails
    for stripes, rail in ((ps, H), (pg, H), (qp, H), (ns, 0.0), (pn, 0.0), (qn, 0.0)):
        for j in range(0, len(stripes), 2):
            xs, y0, y1 = stripes[j]
            stripe(cell, xs, min(y0, rail), max(y1, rail))

    # drains through the channel: BOT, PG, NG
    for j in (1, 3):
        stripe(cell, x(ps, j), ns[j][1], ps[j][2])
        via1(cell, x(ps, j), TM)
    stripe(cell, x(ps, 5), TM - TRACK / 2, ps[5][2])
    via1(cell, x(ps, 5), TM)
    stripe(cell, x(pg, 1), pn[1][1], pg[1][2])
    via1(cell, x(pg, 1), TP)
    stripe(cell, x(pg, 3), TP - TRACK / 2, pg[3][2])
    via1(cell, x(pg, 3), TP)
    stripe(cell, x(qp, 1), qn[1][1], qp[1][2])
    via1(cell, x(qp, 1), TN)

    # gate links: PG and NG to the switches, PGI and NGI from the bus
    for j in (2, 4):
        via1(cell, x(ps, j), TP)
    for j in (0, 2):
        via1(cell, x(ns, j), TN)
    for xl, yv in ((x(pg, 2), TM), (x(qp, 0), TP)):
        box(cell, MET1, xl - VIA1_PAD[0] / 2, TN - TRACK / 2, xl + VIA1_PAD[0] / 2, TP + TRACK / 2)
        via1(cell, xl, yv)

    # channel tracks in met2
    xb = BOT_VIA
    half = VIA1_PAD[0] / 2
    tracks = ((TM, xb, x(ps, 5) + half), (TP, x(ps, 2) - half, x(pg, 3) + half),
              (TN, x(ns, 0) - half, x(qp, 1) + half), (TM, x(pg, 2) - half, XB0), (TP, x(qp, 0) - half, XB0))
    for y, x0, x1 in tracks:
        box(cell, MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)

    # BOT: plate tab, via2 down to the BOT track
    box(cell, MET3, PX0 + PLATE - TAB / 5, TM - TAB / 2, xb + VIA2 / 2 + 0.15, TM + TAB / 2)
    via2(cell, xb, TM)


def unit_cell(lib):
    unit = lib.new_cell("unit_tile")
    frame(unit)
    devices(unit)
    mim(unit, tie=None)
    return unit


def build_cells(lib):
    unit = unit_cell(lib)
    spare = lib.new_cell("unit_spare")
    frame(spare)
    mim(spare, tie="strap")
    ring = lib.new_cell("ring_dummy")
    mim(ring, tie="strap")
    side = lib.new_cell("side_dummy")
    mim(side, tie="gap")
    return unit, spare, ring, side


def unit_top(lib):
    """One tile as its own top cell, for the first DRC and LVS."""
    unit = unit_cell(lib)
    top = lib.new_cell("unit")
    top.add(gdstk.Reference(unit))
    label(top, MET1, "VSS", XS, 0.0)
    label(top, MET1, "VDD", XS, H)
    label(top, MET2, "PGI", XB0 - 0.1, TM)
    label(top, MET2, "NGI", XB0 - 0.1, TP)
    label(top, MET4, "TOP", CX, H / 2)
    return top


# bit of each grid position, row 0 at the bottom: B5 checkerboard, the rest point-symmetric
# about the centre, B0 beside it and the spare (-1) opposite
BITS = [
    [5, 4, 5, 3, 5, 3, 5, 4],
    [4, 5, 3, 5, 3, 5, 4, 5],
    [5, 4, 5, 1, 5, 2, 5, 4],
    [4, 5, 2, 5, 0, 5, 4, 5],
    [5, 4, 5, -1, 5, 2, 5, 4],
    [4, 5, 2, 5, 1, 5, 4, 5],
    [5, 4, 5, 3, 5, 3, 5, 4],
    [4, 5, 3, 5, 3, 5, 4, 5],
]


def place(row, col):
    """Reference arguments for a tile, and a function mapping tile points to array points."""
    x0 = (col // 2) * 2 * TW
    mirror_x, mirror_y = col % 2 == 1, row % 2 == 1
    ox = x0 + 2 * TW if mirror_x else x0
    oy = (row + 1) * H if mirror_y else row * H
    rotation = math.pi if mirror_x else 0.0
    reflect = mirror_x != mirror_y

    def point(x, y):
        return (ox - x if mirror_x else ox + x, oy - y if mirror_y else oy + y)
    return dict(origin=(ox, oy), rotation=rotation, x_reflection=reflect), point


def array_top(lib):
    unit, spare, ring, side = build_cells(lib)
    top = lib.new_cell("array")
    rows, cols = len(BITS), len(BITS[0])
    width = cols * TW
    reach = {}    # (double column, bit) -> tiles

    # tiles, each unit's inner nets named as in the schematic so that benches can probe them
    count = {}
    for row in range(rows):
        for col in range(cols):
            args, point = place(row, col)
            bit = BITS[row][col]
            top.add(gdstk.Reference(spare if bit < 0 else unit, **args))
            if bit >= 0:
                reach.setdefault((col // 2, bit), []).append((row, col))
                name = f"xb{bit}_{count.setdefault(bit, 0)}"
                count[bit] += 1
                for net, (x, y) in (("BOT", (BOT_VIA, TM)), ("PG", (XP + SD / 2 + FINGER, TP)), ("NG", (XQ + SD / 2 + FINGER, TN))):
                    label(top, MET2, f"{name}_{net}", *point(x, y))

    # ring of dummies: rows below and above at every cap, a merged column at each side
    for col in range(cols):
        for row in (-1, rows):
            args, _ = place(row, col)
            top.add(gdstk.Reference(ring, **args))
    for x_cell in (-PLATE_SP / 2 - PLATE - PX0, width + PLATE_SP / 2 - PX0):
        for row in range(-1, rows + 1):
            top.add(gdstk.Reference(side, origin=(x_cell, row * H)))
        box(top, MET3, x_cell + PX0, -H + PY0, x_cell + PX0 + PLATE, (rows + 1) * H - 0.3)

    # supply straps through the ring rows and the trunk to the buses
    trunk_y = [-H - EDGE_GAP - i * TRUNK_PITCH for i in range(12)]
    vss_bus = (trunk_y[-1] - EDGE_GAP - TRACK / 2, trunk_y[-1] - EDGE_GAP - TRACK / 2 - SUPPLY_BUS)
    vdd_bus = (vss_bus[1] - EDGE_GAP, vss_bus[1] - EDGE_GAP - SUPPLY_BUS)
    for col in range(cols):
        _, point = place(0, col)
        for (x0, x1), y_end in ((VSS_STRAP, vss_bus[1]), (VDD_STRAP, vdd_bus[1])):
            (ax0, _), (ax1, _) = point(x0, 0), point(x1, 0)
            box(top, MET3, ax0, y_end, ax1, 0.0)
            if y_end == vss_bus[1]:
                box(top, MET3, ax0, rows * H, ax1, (rows + 0.5) * H + 0.5)
                cuts(top, VIA3L, VIA3, VIA3_SP, min(ax0, ax1) + VIA_IN, vss_bus[1] + VIA_IN, max(ax0, ax1) - VIA_IN, vss_bus[0] - VIA_IN)
    left, right = -PLATE_SP / 2 - PLATE, width + PLATE_SP / 2 + PLATE
    box(top, MET4, left, vss_bus[1], right, vss_bus[0])
    box(top, MET3, left + SUPPLY_BUS, vdd_bus[1], right - SUPPLY_BUS, vdd_bus[0])
    for x0 in (left, width + PLATE_SP / 2):
        box(top, MET3, x0, vss_bus[1], x0 + PLATE, -H + PY0)
        cuts(top, VIA3L, VIA3, VIA3_SP, x0 + VIA_IN, vss_bus[1] + VIA_IN, x0 + PLATE - VIA_IN, vss_bus[0] - VIA_IN)
    label(top, MET4, "VSS", left + SUPPLY_BUS / 2, (vss_bus[0] + vss_bus[1]) / 2)
    label(top, MET3, "VDD", left + SUPPLY_BUS * 1.5, (vdd_bus[0] + vdd_bus[1]) / 2)

    # TOP: met4 strip down each cap column, two connectors, an exit through the top ring row
    for col in range(cols):
        pieces, start = [], None
        for row in range(rows):
            _, point = place(row, col)
            y0 = point(0, PY0 + PLATE_ENC + CAPM_VIA3 - M4_VIA3)[1]
            y1 = point(0, PY0 + PLATE - PLATE_ENC - CAPM_VIA3 + M4_VIA3)[1]
            if BITS[row][col] < 0:
                pieces.append((start, row * H + TOP_BAR / 2))
                start = None
            elif start is None:
                start = min(y0, y1)
        pieces.append((start, rows * H + TOP_BAR / 2))
        xc = place(0, col)[1](CX, 0)[0]
        for y0, y1 in pieces:
            box(top, MET4, xc - TOP_W / 2, y0, xc + TOP_W / 2, y1)
    x_first, x_last = place(0, 0)[1](CX - TOP_W / 2, 0)[0], place(0, cols - 1)[1](CX - TOP_W / 2, 0)[0]
    for y in (rows // 2 * H, rows * H):
        box(top, MET4, x_first, y - TOP_BAR / 2, x_last, y + TOP_BAR / 2)
    exit_x = place(rows, cols // 2 - 1)[1](TOP_EXIT, 0)[0]
    box(top, MET4, exit_x - TOP_W / 2, rows * H, exit_x + TOP_W / 2, (rows + 1) * H - 0.3)
    label(top, MET4, "TOP", exit_x, (rows + 1) * H - 1.0)

    # bit bus: met3 lines per double column, jumpers from each tile, trunk below the ring
    order = [(5, "PGI"), (5, "NGI"), (4, "PGI"), (4, "NGI"), (3, "PGI"), (3, "NGI"),
             (2, "PGI"), (2, "NGI"), (1, "PGI"), (1, "NGI"), (0, "PGI"), (0, "NGI")]
    trunk_x = {}
    for pair in range(cols // 2):
        bits = sorted({bit for (p, bit) in reach if p == pair}, reverse=True)
        lines = [(bit, name) for bit in bits for name in ("PGI", "NGI")]
        x_jog = pair * 2 * TW + 2 * TW - XB0 - BUS_EDGE
        x_first = pair * 2 * TW + XB0 + BUS_EDGE
        x_room = x_jog - VIA2 / 2 - VIA2_M2 - M2_SP - TRACK / 2
        pitch = min(BUS_PITCH_MAX, (x_room - x_first) / max(1, len(lines) - 1))
        assert pitch >= BUS_PITCH, "bus too wide for the tile"
        x_bus = {line: snap(x_first + i * pitch) for i, line in enumerate(lines)}
        span = {}
        for bit in bits:
            for row, col in reach[(pair, bit)]:
                _, point = place(row, col)
                for name, y_tile, y_jog in (("PGI", TM, TN), ("NGI", TP, TP + TRACK_PITCH)):
                    xl = x_bus[(bit, name)]
                    x_edge, y = point(XB0, y_tile)
                    if col % 2 == 0:
                        box(top, MET2, x_edge, y - TRACK / 2, xl + VIA2 / 2 + VIA2_M2, y + TRACK / 2)
                    else:
                        y2 = point(XB0, y_jog)[1]
                        box(top, MET2, x_jog - TRACK / 2, y - TRACK / 2, x_edge, y + TRACK / 2)
                        box(top, MET2, x_jog - TRACK / 2, min(y, y2) - TRACK / 2, x_jog + TRACK / 2, max(y, y2) + TRACK / 2)
                        box(top, MET2, xl - VIA2 / 2 - VIA2_M2, y2 - TRACK / 2, x_jog, y2 + TRACK / 2)
                        y = y2
                    via2(top, xl, y)
                    span.setdefault((bit, name), []).append(y)
        for (bit, name), ys in span.items():
            xl = x_bus[(bit, name)]
            yt = trunk_y[order.index((bit, name))]
            box(top, MET3, xl - BUS_W / 2, yt - LINE_END, xl + BUS_W / 2, max(ys) + LINE_END)
            via2(top, xl, yt)
            trunk_x.setdefault((bit, name), []).append(xl)
    for (bit, name), xs in trunk_x.items():
        y = trunk_y[order.index((bit, name))]
        box(top, MET2, min(xs) - VIA2 / 2 - VIA2_M2, y - TRACK / 2, max(xs) + VIA2 / 2 + VIA2_M2, y + TRACK / 2)
        label(top, MET2, f"{name}{bit}", min(xs), y)
    return top


def main():
    out = sys.argv[1]
    lib = gdstk.Library("danvera", unit=1e-6, precision=1e-9)
    top = unit_top(lib) if "--unit" in sys.argv[2:] else array_top(lib)
    lib.write_gds(out)
    print(f"wrote {out}: cell {top.name}")


if __name__ == "__main__":
    main()
