# Danvera bit driver layout

from devices import *  # noqa: F401,F403 (the kit's rules, layers and device drawing)

# device sizes of the drivers schematic, um: code stage and its pad (nfet, pfet), then
# each path's NAND nfet, NAND pfet, inverter nfet and inverter pfet
SIZES = {
    5: dict(code=(8.435, 21.09), pad=(0.42, 1.05), up=(28.36, 46.77, 56.72, 141.8), down=(15.49, 25.56, 30.98, 77.44)),
    4: dict(code=(4.365, 10.91), pad=(2.485, 6.215), up=(14.63, 24.15, 29.26, 73.15), down=(8.045, 13.275, 16.09, 40.225)),
    3: dict(code=(2.495, 6.235), pad=(4.355, 10.89), up=(8.14, 13.43, 16.28, 40.7), down=(4.82, 7.95, 9.635, 24.09)),
    2: dict(code=(1.47, 3.67), pad=(5.38, 13.455), up=(4.64, 7.66, 9.28, 23.205), down=(2.99, 4.935, 5.98, 14.95)),
    1: dict(code=(0.95, 2.38), pad=(5.9, 14.75), up=(2.905, 4.795, 5.815, 14.53), down=(2.04, 3.37, 4.085, 10.205)),
    0: dict(code=(0.54, 1.355), pad=(6.31, 15.77), up=(1.65, 2.725, 3.305, 8.26), down=(1.165, 1.92, 2.33, 5.82)),
}
CODE1, LOAD1, CODE4, CODE5 = (0.42, 1.05), (2.1, 5.25), (0.42, 1.05), (1.61, 4.025)
BIN = 7.0              # the kit's widest model bin starts here, nfet and pfet alike


def fingers(width):
    """One finger under 2 BIN, else fingers of BIN or more: each finger stays in the schematic device's bin."""
    return 1 if width < 2 * BIN else int(width / BIN + 1e-6)


def columns(size):
    """A bit's gates left to right: name, nfet and pfet width, gate net, nfet even and odd stripes, pfet odd stripes."""
    return [
        ("code1", *CODE1, "B", "VSS", "code1", "code1"),
        ("load1", *LOAD1, "code1", "VSS", "VSS", "VDD"),
        ("code4", *CODE4, "code1", "VSS", "code4", "code4"),
        ("code5", *CODE5, "code4", "VSS", "code5", "code5"),
        ("pad", *size["pad"], "code5", "VSS", "VSS", "VDD"),
        ("code", *size["code"], "code5", "VSS", "code", "code"),
        ("up_a", size["up"][0], size["up"][1], "UP", "up_stack", "up_nand", "up_nand"),
        ("up_b", size["up"][0], size["up"][1], "code", "VSS", "up_stack", "up_nand"),
        ("pgi", *size["up"][2:], "up_nand", "VSS", "PGI", "PGI"),
        ("down_a", size["down"][0], size["down"][1], "DNB", "down_stack", "down_nand", "down_nand"),
        ("down_b", size["down"][0], size["down"][1], "code", "VSS", "down_stack", "down_nand"),
        ("ngi", *size["down"][2:], "down_nand", "VSS", "NGI", "NGI"),
    ]


# channel slots between the gate bars, met2: the static code nets in slot 1 and the
# switching NAND outputs in slot 2 lie between the UP line over slot 0 and the DNB line
# over slot 3, which are kept apart against their coupling; the outputs take slot 4
SLOT = {"B": 0, "UP": 0, "code1": 1, "code5": 1, "code": 1, "code4": 2, "up_nand": 2,
        "down_nand": 2, "DNB": 3, "PGI": 4, "NGI": 4}
STACKS = ("up_stack", "down_stack")

# rows: nfets hang from YN, pfets stand on YP, every finger within its row
ROW_N = max(c[1] / fingers(c[1]) for size in SIZES.values() for c in columns(size))
ROW_P = max(c[2] / fingers(c[2]) for size in SIZES.values() for c in columns(size))
YN0 = TAP_H / 2 + DIFF_SP + 0.005    # tallest nfet's bottom, clear of the substrate tap
YN = snap(YN0 + ROW_N)
TRACK_PITCH = TRACK + M2_SP
BAR = BAR_GAP + LI_ENC + CUT / 2     # gate bar contact centre, from its diffusion
TN = YN + BAR                        # nfet gate bars, slot 0
TP = TN + 4 * TRACK_PITCH            # pfet gate bars, slot 4
YP = TP + BAR
H = snap(YP + ROW_P + DIFF_SP + TAP_H / 2 + 0.005)   # VDD rail, the n-tap clear of the tallest pfet
RAIL = 0.5             # met1 rails on both edges
LINE_W = 0.34          # met3 UP and DNB lines: via2 plus m3.4 0.065 each side
EDGE = 0.6             # cell edge to the first and last diffusion
BIT_GAP = 1.0          # between bits, past the least diffusion spacing

# check the rows against the rules they were drawn to
assert YN + NW_NDIFF <= YP - NW_ENC and SLOT["DNB"] - SLOT["UP"] >= 2


def slot(net):
    return TN + SLOT[net] * TRACK_PITCH


def gate_contacts(cell, stripes, x0, count, y):
    """Gate bar with li strap and a licon at every even stripe; met1 at the first, where the gate link starts."""
    last = len(stripes) - 1 if (len(stripes) - 1) % 2 == 0 else len(stripes) - 2
    left, right = stripes[0][0] - CUT / 2 - LI_ENC, stripes[last][0] + CUT / 2 + LI_ENC
    y0, y1 = y - CUT / 2 - LI_ENC, y + CUT / 2 + LI_ENC
    box(cell, POLY, left, y0, max(right, x0 + SD + (count - 1) * FINGER + L), y1)
    box(cell, LI, left, y0, right, y1)
    for j in range(0, last + 1, 2):
        poly_contact(cell, stripes[j][0], y, metal=j == 0)


def join(tracks, k, net, x, y):
    """Note a via1 of bit k's net at x, on the met2 track at y."""
    tracks.setdefault((k, net), (y, []))[1].append(x)


def bit(cell, x0, k, tracks):
    """One bit's twelve gates from x0; notes its met2 tracks and returns its right edge."""
    x = x0
    for name, wn, wp, gate, n_even, n_odd, p_odd in columns(SIZES[k]):
        nf_n, nf_p = fingers(wn), fingers(wp)
        fn, fp = wn / nf_n, wp / nf_p
        assert abs(fn - snap(fn)) < 1e-6 and abs(fp - snap(fp)) < 1e-6, f"bit {k} {name}: finger off the grid"
        ns = fet(cell, x, YN - fn, snap(fn), nf_n, YN, TN + CUT / 2 + LI_ENC)
        ps = fet(cell, x, YP, snap(fp), nf_p, TP - CUT / 2 - LI_ENC, YP)
        gate_contacts(cell, ns, x, nf_n, TN)
        gate_contacts(cell, ps, x, nf_p, TP)

        # gate link and the gate net's drop into it
        xg = ns[0][0]
        stripe(cell, xg, TN, TP)
        if gate == "B":
            via1(cell, xg, TN)
            box(cell, MET2, xg - TRACK / 2, -RAIL / 2, xg + TRACK / 2, TN + TRACK / 2)
            label(cell, MET2, f"B{k}", xg, -RAIL / 2 + 0.1)
        elif gate in ("UP", "DNB"):
            via1(cell, xg, slot(gate))
            via2(cell, xg, slot(gate))
        else:
            via1(cell, xg, slot(gate))
            join(tracks, k, gate, xg, slot(gate))

        # nfet stripes: rails, the stack node over the row, or up into the channel
        for j, (xs, y0, y1) in enumerate(ns):
            net = n_odd if j % 2 else n_even
            if net == "VSS":
                stripe(cell, xs, 0.0, y1)
            elif net in STACKS:
                via1(cell, xs, snap(YN - fn / 2))
                join(tracks, k, net, xs, snap(YN - fn / 2))
            else:
                top = ps[j][2] if j < len(ps) and j % 2 and p_odd == net else slot(net) + TRACK / 2
                stripe(cell, xs, y0, top)
                via1(cell, xs, slot(net))
                join(tracks, k, net, xs, slot(net))

        # pfet stripes: rail, or down into the channel where no nfet stripe came up
        for j, (xs, y0, y1) in enumerate(ps):
            net = p_odd if j % 2 else "VDD"
            if net == "VDD":
                stripe(cell, xs, y0, H)
            elif not (j < len(ns) and n_odd == net):
                stripe(cell, xs, slot(net) - TRACK / 2, y1)
                via1(cell, xs, slot(net))
                join(tracks, k, net, xs, slot(net))

        # output up over the pfet row to the top edge, from the first drain
        if name in ("pgi", "ngi"):
            xo = ps[1][0]
            box(cell, MET2, xo - TRACK / 2, slot(p_odd) - TRACK / 2, xo + TRACK / 2, H + RAIL / 2)
            label(cell, MET2, f"{p_odd}{k}", xo, H + RAIL / 2 - 0.1)
        x += SD + max(nf_n, nf_p) * FINGER + DIFF_SP
    return x - DIFF_SP


def frame(cell, x0, x1):
    """Rails with their taps, wells and implants along the whole cell."""
    for y, implant in ((0.0, PSDM), (H, NSDM)):
        box(cell, MET1, x0, y - RAIL / 2, x1, y + RAIL / 2)
        box(cell, TAP, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
        box(cell, implant, x0 - IMP, y - TAP_H / 2 - IMP, x1 + IMP, y + TAP_H / 2 + IMP)
        cuts(cell, LICON, CUT, LICON_SP, x0 + TAP_END, y - CUT / 2, x1 - TAP_END, y + CUT / 2)
        box(cell, LI, x0 + TAP_END - LI_ENC, y - TAP_H / 2, x1 - TAP_END + LI_ENC, y + TAP_H / 2)
        cuts(cell, MCON, CUT, MCON_SP, x0 + TAP_END, y - CUT / 2, x1 - TAP_END, y + CUT / 2)
    box(cell, NWELL, x0 - NW_ENC, YP - NW_ENC, x1 + NW_ENC, H + TAP_H / 2 + NW_ENC)
    box(cell, NSDM, x0, YN - ROW_N - IMP, x1, YN + IMP)
    box(cell, PSDM, x0, YP - IMP, x1, YP + ROW_P + IMP)
    for y in (TN, TP):
        box(cell, NPC, x0, y - CUT / 2 - NPC_ENC, x1, y + CUT / 2 + NPC_ENC)
    label(cell, MET1, "VSS", x0 + 0.3, 0.0)
    label(cell, MET1, "VDD", x0 + 0.3, H)


def drivers_top(lib):
    top = lib.new_cell("drivers")
    tracks = {}

    # bits left to right in the order of the array's trunk, PGI5 and NGI5 first
    x = EDGE
    for k in (5, 4, 3, 2, 1, 0):
        x = bit(top, x, k, tracks) + BIT_GAP
    x1 = x - BIT_GAP + EDGE

    # channel tracks, and each NAND's stack node over the nfet row
    half = VIA1_PAD[0] / 2
    for y, xs in tracks.values():
        box(top, MET2, min(xs) - half, y - TRACK / 2, max(xs) + half, y + TRACK / 2)

    # UP and DNB straight along the whole cell
    for net in ("UP", "DNB"):
        box(top, MET3, 0.0, slot(net) - LINE_W / 2, x1, slot(net) + LINE_W / 2)
        label(top, MET3, net, 0.2, slot(net))
    frame(top, 0.0, x1)
    return top


if __name__ == "__main__":
    write_top(drivers_top)
