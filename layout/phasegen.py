# Danvera phase generator layout

import math

import gdstk

from devices import *  # noqa: F401,F403 (the kit's rules, layers and device drawing)

# device sizes of the phase generator schematic, um: total width and fingers
S1N, S1P = (1.5, 1), (3.75, 1)          # CT path, first inverter
S2N, S2P = (5.4, 1), (10.0, 2)          # CT inverter
T1N, T1P = (1.5, 1), (3.75, 1)          # CB path, pass gate
T2N, T2P = (3.045, 1), (10.0, 2)        # CB inverter, the duty trim
NAND_N = (6.0, 1)                       # each of the two stacked nfets
NAND_PA, NAND_PB = (8.0, 2), (0.42, 1)  # clock pfet, feedback pfet
U1N, U1P = (2.74, 1), (6.6, 1)          # UP leg, stacked first inverter
U2N, U2P = (1.897, 1), (4.727, 2)
U3N, U3P = (8.8, 4), (19.2, 4)
V0N, V0P = (3.004, 1), (8.091, 1)       # DNB leg, stacked first inverter
V1N, V1P = (2.469, 1), (5.431, 1)
V1BN, V1BP = (2.041, 1), (3.93, 1)
V2N, V2P = (4.56, 2), (9.92, 2)
NFETS = (S1N, S2N, T1N, T2N, NAND_N, U1N, U2N, U3N, V0N, V1N, V1BN, V2N)
PFETS = (S1P, S2P, T1P, T2P, NAND_PA, NAND_PB, U1P, U2P, U3P, V0P, V1P, V1BP, V2P)

# rules used beside those of devices.py, um
POLY_SP = 0.21         # poly.2
POLY_DIFF = 0.075      # poly.4
LI_SP = 0.17           # li.3
M1_SP = 0.14           # m1.2
SPACE = {DIFF: DIFF_SP, POLY: POLY_SP, LI: LI_SP, MET1: M1_SP, MET2: M2_SP}

# rows: nfets hang from YN, pfets stand on YP, and the channel between holds the gate
# bars (level 0 for the nfets, level 4 for the pfets) and five met2 track levels
PAD = CUT / 2 + LI_ENC                 # gate bar half height, contact pad half width
BAR = BAR_GAP + PAD                    # bar centre from its diffusion
LEVEL = TRACK + M2_SP                  # met2 track pitch
WN = max(map(finger, NFETS))
WP = max(map(finger, PFETS))
YN0 = TAP_H / 2 + DIFF_SP + GRID       # nfet row bottom, clear of the substrate tap
YN = YN0 + WN
TN = YN + BAR
TP = TN + 4 * LEVEL
YP = TP + BAR
H = math.ceil((YP + WP + DIFF_SP + TAP_H / 2) * 10 - 1e-6) / 10
RAIL = 0.5             # met1 rails on the block's edges, for the level above
EDGE = 0.5             # devices and taps inside the block's left and right edges

# Track levels. Consecutive nets of a chain sit on different levels, since a track's
# end and the next track's start are one stripe apart.
LEVELS = {"ct1": 0, "cb1": 0, "up1": 0, "dn0": 0, "dn1b": 0,
          "NA": 1,
          "CT": 2, "up2": 2, "dn1": 2, "DNB": 2,
          "NB": 3,
          "CLK": 4, "CB": 4, "UP": 4}

assert YN + NW_NDIFF <= YP - NW_ENC


def level(net):
    return TN + LEVELS[net] * LEVEL


def at(j):
    """Stripe j's centre in a column; -1 and past the last stripe are pads beside it."""
    return SD / 2 + j * FINGER


def nfet(cell, x0, device):
    w = finger(device)
    return fet(cell, x0, YN - w, w, device[1], YN - w, TN + PAD)


def pfet(cell, x0, device):
    w = finger(device)
    return fet(cell, x0, YP, w, device[1], TP - PAD, YP)


def bar(cell, y, x0, first, last, contacts, metal):
    """Poly bar over fingers first to last of the fet at x0, its contacts on an li strap."""
    xs = [x0 + at(j) for j in contacts]
    left = min(x0 + SD + first * FINGER, min(xs) - PAD)
    right = max(x0 + SD + last * FINGER + L, max(xs) + PAD)
    box(cell, POLY, left, y - PAD, right, y + PAD)
    box(cell, LI, min(xs) - PAD, y - PAD, max(xs) + PAD, y + PAD)
    for j, x in zip(contacts, xs):
        poly_contact(cell, x, y, metal=j in metal)


def to_rail(cell, stripes, js, rail):
    for j in js:
        x, y0, y1 = stripes[j]
        stripe(cell, x, min(y0, rail), max(y1, rail))


def through(cell, ns, ps, j):
    """Drain stripe j across the channel, nfet to pfet."""
    stripe(cell, ns[j][0], ns[j][1], ps[j][2])


def inverter(lib, name, n, p):
    """Gate riser at stripe 0, drains at the odd stripes, joined across the channel."""
    cell = lib.new_cell(name)
    ns, ps = nfet(cell, 0, n), pfet(cell, 0, p)
    drains = list(range(1, n[1] + 1, 2))
    assert drains == list(range(1, p[1] + 1, 2))
    bar(cell, TN, 0, 0, n[1] - 1, range(0, n[1] + 1, 2), metal=(0,))
    bar(cell, TP, 0, 0, p[1] - 1, range(0, p[1] + 1, 2), metal=(0,))
    stripe(cell, at(0), TN, TP)
    to_rail(cell, ns, range(0, n[1] + 1, 2), 0.0)
    to_rail(cell, ps, range(0, p[1] + 1, 2), H)
    for j in drains:
        through(cell, ns, ps, j)
    return cell, {"in": [at(0)], "out": [at(j) for j in drains]}


def first_stage(lib, name, n, p, pass_gate):
    """Splitter's first stage: one finger each, the nfet gate's pad left of the
    diffusion and the pfet gate's pad right of it, so that the pass gate can tie its
    gates to the far rails straight through the rows."""
    cell = lib.new_cell(name)
    ns, ps = nfet(cell, 0, n), pfet(cell, 0, p)
    bar(cell, TN, 0, 0, 0, [-1], metal=(-1,))
    bar(cell, TP, 0, 0, 0, [2], metal=(2,))
    through(cell, ns, ps, 1)
    if pass_gate:
        # nfet gate to VDD, pfet gate to VSS, CLK through stripe 0
        stripe(cell, at(-1), TN, H)
        stripe(cell, at(2), 0.0, TP)
        through(cell, ns, ps, 0)
        return cell, {"clk": [at(0)], "out": [at(1)]}
    stripe(cell, at(-1), TN, TP)
    to_rail(cell, ns, [0], 0.0)
    to_rail(cell, ps, [0], H)
    return cell, {"in": [at(-1), at(2)], "out": [at(1)]}


def leg_first(lib, name, n, p):
    """Leg's first inverter: two nfets in series under one pfet, gate riser between
    them, output on stripe 0."""
    cell = lib.new_cell(name)
    ns, ps = nfet(cell, 0, (2 * n[0], 2)), pfet(cell, 0, p)
    bar(cell, TN, 0, 0, 1, [1], metal=(1,))
    bar(cell, TP, 0, 0, 0, [1], metal=(1,))
    stripe(cell, at(1), TN, TP)
    through(cell, ns, ps, 0)
    to_rail(cell, ns, [2], 0.0)
    to_rail(cell, ps, [1], H)
    return cell, {"in": [at(1)], "out": [at(0)]}


def nand(lib):
    """NAND2: nfets out|fb|stack|clk|VSS on one diffusion; feedback pfet on stripes 0
    and 1, clock pfet on 3 to 5 with the output in the middle."""
    cell = lib.new_cell("nand")
    ns = nfet(cell, 0, (2 * NAND_N[0], 2))
    pb = pfet(cell, 0, NAND_PB)
    pa = pfet(cell, 3 * FINGER, NAND_PA)

    # gate bars: feedback to pads left of the diffusions, clock to stripe 2
    bar(cell, TN, 0, 0, 0, [-1], metal=(-1,))
    bar(cell, TN, 0, 1, 1, [2], metal=(2,))
    bar(cell, TP, 0, 0, 0, [-1], metal=(-1,))
    bar(cell, TP, 3 * FINGER, 0, 1, [-1], metal=(-1,))

    # risers: feedback at -1, clock at 2, output at 0 and 4
    for j in (-1, 2):
        stripe(cell, at(j), TN, TP)
    stripe(cell, at(0), ns[0][1], pb[0][2])
    stripe(cell, at(4), TN, pa[1][2])
    to_rail(cell, ns, [2], 0.0)
    to_rail(cell, pb, [1], H)
    to_rail(cell, pa, [0, 2], H)
    return cell, {"clk": [at(2)], "fb": [at(-1)], "out": [at(0), at(4)]}


def extent(cell):
    """x extent of each layer."""
    spans = {}
    for polygon in cell.get_polygons():
        layer = (polygon.layer, polygon.datatype)
        (x0, _), (x1, _) = polygon.bounding_box()
        lo, hi = spans.get(layer, (x0, x1))
        spans[layer] = (min(lo, x0), max(hi, x1))
    return spans


def clearance(left, right):
    """Least offset of the right column's origin from the left one's."""
    need = 0.0
    for layer, space in SPACE.items():
        if layer in left and layer in right:
            need = max(need, left[layer][1] + space - right[layer][0])
    for a, b in ((POLY, DIFF), (DIFF, POLY)):
        if a in left and b in right:
            need = max(need, left[a][1] + POLY_DIFF - right[b][0])
    return need


def place(columns, pitch, nand_width):
    """Columns left to right at their least clearance. The two splitter paths and the
    two NANDs repeat at one pitch, and each NAND's diffusion is as far from the next
    one's on both sides, so that both NANDs have the same neighbours."""
    xs, previous = {}, None
    for name, cell, _, _ in columns:
        spans = extent(cell)
        if previous is None:
            x = EDGE - spans[POLY][0]
        else:
            x = xs[previous[0]] + clearance(previous[1], spans)
        for first, second in (("s1", "t1"), ("nand_a", "nand_b")):
            if name == second:
                x = max(x, xs[first] + pitch)
        if name in ("nand_a", "u1"):
            x = max(x, xs[previous[0]] + previous[1][DIFF][1] + pitch - nand_width)
        xs[name] = snap(x)
        previous = (name, spans)
    return xs


def frame(cell, width):
    """Rails, substrate and well taps, wells and implants over the rows."""
    for y, implant in ((0.0, PSDM), (H, NSDM)):
        box(cell, MET1, 0.0, y - RAIL / 2, width, y + RAIL / 2)
        box(cell, TAP, EDGE, y - TAP_H / 2, width - EDGE, y + TAP_H / 2)
        box(cell, implant, EDGE - IMP, y - TAP_H / 2 - IMP, width - EDGE + IMP, y + TAP_H / 2 + IMP)
        cuts(cell, LICON, CUT, LICON_SP, EDGE + TAP_END, y - CUT / 2, width - EDGE - TAP_END, y + CUT / 2)
        box(cell, LI, EDGE + TAP_END - LI_ENC, y - TAP_H / 2, width - EDGE - TAP_END + LI_ENC, y + TAP_H / 2)
        cuts(cell, MCON, CUT, MCON_SP, EDGE + TAP_END, y - CUT / 2, width - EDGE - TAP_END, y + CUT / 2)
    box(cell, NWELL, EDGE - NW_ENC, YP - NW_ENC, width - EDGE + NW_ENC, H + TAP_H / 2 + NW_ENC)
    box(cell, PSDM, EDGE - IMP, YP - IMP, width - EDGE + IMP, YP + WP + IMP)
    box(cell, NSDM, EDGE - IMP, YN - WN - IMP, width - EDGE + IMP, YN + IMP)
    for y in (TN, TP):
        box(cell, NPC, EDGE - NPC_ENC, y - CUT / 2 - NPC_ENC, width - EDGE + NPC_ENC, y + CUT / 2 + NPC_ENC)


def phasegen_top(lib):
    # Matching. The phases' duty is CT's and CB's falls apart, less a NAND fall each,
    # and the non-overlap is one NAND fall (design notes, Phase generator latch), so a
    # difference between the two NANDs, the two splitter paths or the legs' first
    # stages moves both figures as mismatch does. The NAND is one cell placed twice in
    # one orientation, with the same diffusion gap on both sides, and NA and NB run on
    # tracks of one span. The CT and CB paths are the same footprints (the pass gate in
    # the first inverter's) at the NANDs' pitch, so CT and CB are equally long. Both
    # legs' first stages are one drawing at their two sizes, each beside the same kind
    # of stage. Each leg runs in one piece, so that no inner net of one leg couples to
    # the other's. Every finger is as wide as the schematic's: the kit's models are
    # binned by finger width, and narrower fingers moved the duty by 3.6 ps at ff_cold.
    columns = [
        ("s1", *first_stage(lib, "ct_first", S1N, S1P, pass_gate=False), {"in": "CLK", "out": "ct1"}),
        ("s2", *inverter(lib, "ct_inverter", S2N, S2P), {"in": "ct1", "out": "CT"}),
        ("t1", *first_stage(lib, "cb_pass", T1N, T1P, pass_gate=True), {"clk": "CLK", "out": "cb1"}),
        ("t2", *inverter(lib, "cb_inverter", T2N, T2P), {"in": "cb1", "out": "CB"}),
    ]
    gate, roles = nand(lib)
    columns += [("nand_a", gate, roles, {"clk": "CT", "fb": "NB", "out": "NA"}),
                ("nand_b", gate, roles, {"clk": "CB", "fb": "NA", "out": "NB"})]
    columns += [
        ("u1", *leg_first(lib, "up_first", U1N, U1P), {"in": "NA", "out": "up1"}),
        ("u2", *inverter(lib, "up_second", U2N, U2P), {"in": "up1", "out": "up2"}),
        ("u3", *inverter(lib, "up_last", U3N, U3P), {"in": "up2", "out": "UP"}),
        ("v0", *leg_first(lib, "dnb_first", V0N, V0P), {"in": "NB", "out": "dn0"}),
        ("v1", *inverter(lib, "dnb_second", V1N, V1P), {"in": "dn0", "out": "dn1"}),
        ("v1b", *inverter(lib, "dnb_third", V1BN, V1BP), {"in": "dn1", "out": "dn1b"}),
        ("v2", *inverter(lib, "dnb_last", V2N, V2P), {"in": "dn1b", "out": "DNB"}),
    ]

    # the splitter paths' pitch equals the NANDs' pitch, so CT and CB are equally long
    nand_width = extent(gate)[DIFF][1]
    natural = place(columns, 0.0, nand_width)
    pitch = max(natural["t1"] - natural["s1"], natural["nand_b"] - natural["nand_a"])
    xs = place(columns, pitch, nand_width)
    last = columns[-1]
    width = snap(xs[last[0]] + extent(last[1])[POLY][1] + EDGE)

    top = lib.new_cell("phasegen")
    frame(top, width)
    taps = {}
    for name, cell, roles, nets in columns:
        top.add(gdstk.Reference(cell, origin=(xs[name], 0.0)))
        for role, net in nets.items():
            for x in roles[role]:
                via1(top, xs[name] + x, level(net))
                taps.setdefault(net, []).append(xs[name] + x)

    # NA and NB on tracks of one span, NAND A's left pad to the DNB leg's gate
    span = (xs["nand_a"] + at(-1), xs["v0"] + at(1))
    reach = {"NA": span, "NB": span, "CLK": (0.0, max(taps["CLK"])),
             "UP": (min(taps["UP"]), width), "DNB": (min(taps["DNB"]), width)}
    half = TRACK / 2
    for net, xs_net in taps.items():
        x0, x1 = reach.get(net, (min(xs_net), max(xs_net)))
        box(top, MET2, max(0.0, x0 - half), level(net) - TRACK / 2, min(width, x1 + half), level(net) + TRACK / 2)

    # ports, in the schematic's order
    label(top, MET1, "VDD", width / 2, H)
    label(top, MET1, "VSS", width / 2, 0.0)
    label(top, MET2, "CLK", 0.1, level("CLK"))
    label(top, MET2, "UP", width - 0.1, level("UP"))
    label(top, MET2, "DNB", width - 0.1, level("DNB"))
    return top


if __name__ == "__main__":
    write_top(phasegen_top)
