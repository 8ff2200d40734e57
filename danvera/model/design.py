"""The design command: r_opt and the unit capacitance Cu against the specification.

    python3 -m danvera.model.design TT_PARAMS SLOW_PARAMS

The two files are the model bench's parameters at the typical corner and at the slow
corner (ss, 1.7 V, 85 C). Each point (r_opt, Cu) is scaled from the as-built point of
each file, with s = Cu / Cu_tt:

    gp, gn, Cb, P_drivers, the switches' coupled charges
                            times s (switches and drivers sized for their unit: a constant time
                            constant; the switches' curves are shares of gp and gn)
    Ctop, P_phasegen        kept
    L1                      w0 L1 - 1 / (w0 (N Cu + Ctop)) kept at the as-built offset (tt), R1 = w0 L1 / Q
    Cm, L2                  matching formulas for r_opt with Q = 10, R2 = w0 L2 / Q
    at the slow corner      Cu and Cm times the slow file's cu_ff and cm_pf over the typical file's

and evaluated by the model at codes 32 and 63 at both corners. The choice is the point
with the highest efficiency at code 32 at the worse corner among those that meet every
bound of BOUNDS.
"""

import math
import sys

from . import params
from .amplifier import code_figures
from .matching import impedance_at_x, matching_cm, matching_l2, omega, tuning_l1, tuning_offset
from .network import ModelError

Q = 10.0
R_OPTS = tuple(10.0 + 2.5 * k for k in range(17))
CUS_FF = tuple(range(30, 121, 10))
EFF32_GOAL_PCT = 15.0
SWITCH_TABLES = tuple(f"{switch}_{name}" for switch in ("p", "n") for name in ("charge_on_fc", "charge_off_fc"))

# name: (figure, lowest, highest, meaning)
BOUNDS = {
    "pout": ("pout63_slow_dbm", 8.0, math.inf, "Pout63 >= 8 dBm at the slow corner"),
    "supply": ("ps63_tt_mw", -math.inf, 50.0, "Ps63 <= 50 mW at typical"),
    "eff63_tt": ("eff63_tt_pct", 25.0, math.inf, "eff63 >= 25 % at typical"),
    "eff63_slow": ("eff63_slow_pct", 25.0, math.inf, "eff63 >= 25 % at the slow corner"),
}


def point(tt, slow, r_opt, cu_ff, width=1.0):
    """The two corners' parameters at (r_opt, Cu), scaled from the files' as-built point,
    with the switches, their final inverters and the bit drivers `width` times as wide
    as sized for their unit (gp, gn, with them the currents of the switches' curves,
    the coupled charges, and the drive power; Cb follows Cu, since the tile's wiring is
    most of it)."""
    f0, units, rl = tt["f0_hz"], tt["units"], tt["rl_ohm"]
    w0 = omega(f0)
    offset = tuning_offset(tt["l1_nh"] * 1e-9, (units * tt["cu_ff"] + tt["ctop_ff"]) * 1e-15, f0)
    l1 = tuning_l1(offset, (units * cu_ff + tt["ctop_ff"]) * 1e-15, f0)
    cm = matching_cm(r_opt, rl, Q, f0)
    l2 = matching_l2(r_opt, rl, Q, f0)
    scale = cu_ff / tt["cu_ff"]
    corners = []
    for values in (tt, slow):
        new = dict(values)
        for key in ("gp_ms", "gn_ms", "driver_mw"):
            new[key] = values[key] * scale * width
        new["cb_ff"] = values["cb_ff"] * scale
        for key in SWITCH_TABLES:
            new[key] = tuple(value * scale * width for value in values[key])
        new["cu_ff"] = cu_ff * values["cu_ff"] / tt["cu_ff"]
        new["cm_pf"] = cm * 1e12 * values["cm_pf"] / tt["cm_pf"]
        new.update(l1_nh=l1 * 1e9, r1_ohm=w0 * l1 / Q, l2_nh=l2 * 1e9, r2_ohm=w0 * l2 / Q)
        corners.append(new)
    return corners


def figures(tt, slow, r_opt, cu_ff):
    """One table row: the bounded figures and the efficiencies at codes 32 and 63."""
    typical, slowest = (code_figures(values, (32, 63)) for values in (tt, slow))
    return {
        "r_opt": r_opt,
        "cu_ff": cu_ff,
        "pout63_slow_dbm": 10 * math.log10(slowest[63]["pout_w"] / 1e-3),
        "ps63_tt_mw": 1e3 * typical[63]["supply_w"],
        "eff63_tt_pct": typical[63]["eff_pct"],
        "eff63_slow_pct": slowest[63]["eff_pct"],
        "eff32_tt_pct": typical[32]["eff_pct"],
        "eff32_slow_pct": slowest[32]["eff_pct"],
    }


def sweep(tt, slow, r_opts=None, cus_ff=None):
    """Rows over the grid of r_opt and Cu (R_OPTS and CUS_FF unless given)."""
    r_opts = R_OPTS if r_opts is None else r_opts
    cus_ff = CUS_FF if cus_ff is None else cus_ff
    return [figures(*point(tt, slow, r_opt, cu_ff), r_opt, cu_ff) for r_opt in r_opts for cu_ff in cus_ff]


def misses(row):
    """Names of the bounds that a row misses."""
    return [name for name, (figure, low, high, _) in BOUNDS.items() if not low <= row[figure] <= high]


def worse_eff32(row):
    return min(row["eff32_tt_pct"], row["eff32_slow_pct"])


def choose(rows):
    """The row with the highest code-32 efficiency at the worse corner among those that
    meet every bound, or None."""
    meeting = [row for row in rows if not misses(row)]
    return max(meeting, key=worse_eff32) if meeting else None


def as_built(tt, slow):
    """The files' own row, with r_opt as the real part of the impedance at X (tt)."""
    z = impedance_at_x(tt["f0_hz"], tt["l2_nh"] * 1e-9, tt["r2_ohm"], tt["cm_pf"] * 1e-12, tt["rl_ohm"])
    return figures(tt, slow, z.real, tt["cu_ff"])


def line(row, label=""):
    return (f"{row['r_opt']:6.1f} {row['cu_ff']:5.0f} {row['pout63_slow_dbm']:8.2f} {row['ps63_tt_mw']:7.1f}"
            f" {row['eff63_tt_pct']:6.1f} {row['eff63_slow_pct']:6.1f} {row['eff32_tt_pct']:6.1f}"
            f" {row['eff32_slow_pct']:6.1f}  {label or ', '.join(misses(row)) or 'meets'}")


def reason(chosen, rows, built):
    """A sentence: why this point, and what stops the points with a higher eff32."""
    better = [row for row in rows if worse_eff32(row) > worse_eff32(chosen)]
    missed = {name: sum(name in misses(row) for row in better) for name in BOUNDS}
    limits = ", ".join(f"{BOUNDS[name][3]} ({count})" for name, count in missed.items() if count)
    goal = "met" if worse_eff32(chosen) >= EFF32_GOAL_PCT else "missed"
    return (f"Choice: r_opt {chosen['r_opt']:g} ohm, Cu {chosen['cu_ff']:g} fF. Of the"
            f" {sum(not misses(row) for row in rows)} points that meet every bound it has the highest efficiency"
            f" at code 32 at the worse corner, {worse_eff32(chosen):.1f} % (goal {EFF32_GOAL_PCT:g} %: {goal};"
            f" as built {worse_eff32(built):.1f} %); "
            + (f"the {len(better)} point(s) with a higher one miss {limits}." if better else "no point has a higher one."))


HEADING = ("r_opt    Cu  Pout63    Ps63  eff63  eff63  eff32  eff32  bounds\n"
           "  ohm    fF dBm slow   mW tt   % tt % slow   % tt % slow")


def read_corners(paths):
    """The typical and slow parameter files, which must be one design at two corners."""
    tt, slow = (params.read(path) for path in paths)
    for key in ("f0_hz", "units", "rl_ohm"):
        if tt[key] != slow[key]:
            raise ModelError(f"{paths[0]} and {paths[1]} differ in {key}: not one design at two corners")
    return tt, slow


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m danvera.model.design TT_PARAMS SLOW_PARAMS", file=sys.stderr)
        return 2
    try:
        tt, slow = read_corners(argv)
        rows = sweep(tt, slow)
        built = as_built(tt, slow)
    except (params.ParameterError, ModelError) as error:
        print(f"design: {error}", file=sys.stderr)
        return 2
    print("bounds: " + ", ".join(bound[3] for bound in BOUNDS.values()))
    print(HEADING)
    for row in rows:
        print(line(row))
    print(line(built, "as built (" + (", ".join(misses(built)) or "meets") + ")"))
    chosen = choose(rows)
    if chosen is None:
        print("design: no point meets every bound: " + ", ".join(b[3] for b in BOUNDS.values()), file=sys.stderr)
        return 1
    print(line(chosen, "chosen"))
    print(reason(chosen, rows, built))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
