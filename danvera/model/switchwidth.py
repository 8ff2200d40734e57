"""The switch width against r_opt and Cu: the gate drive against the switches' loss.

    python3 -m danvera.model.switchwidth TT_PARAMS SLOW_PARAMS

Each point scales the as-built parameters (danvera.model.design.point) to r_opt, Cu
and a switch width, the switches, final inverters and bit drivers widened together
from the width sized for their unit. At code 63 and the typical corner it sets the
drive power, P_drivers, against the switches' loss,

    P_switch = P_pfets - sum over k = 1..HARMONICS of (|U_k|^2 / (2 RL) + (R1 + R2) |I_k|^2 / 2),

the array's supply power less what the load and the coils take: the switches'
conduction and the plates' switching. The slow corner gives Pout63, eff63, eff32 and
the AM-PM of code 8 against code 63, which the slewing of narrow switches sets.
"""

import math
import sys

from . import params
from .amplifier import code_figures
from .design import BOUNDS, point, read_corners
from .network import ModelError

WIDTHS = (0.5, 0.75, 1.0, 1.25, 1.5)
R_OPTS = (15.0, 20.0, 25.0, 30.0)
CUS_FF = (40, 60, 80)
HARMONICS = 7
AMPM_MAX_DEG = 5.0


def switch_loss_w(figures, values):
    """P_switch of one code's model figures, in W."""
    load = sum(abs(u) ** 2 / (2 * values["rl_ohm"]) for u in figures["harmonics"].values())
    coils = sum((values["r1_ohm"] + values["r2_ohm"]) * abs(i) ** 2 / 2 for i in figures["current"].values())
    return figures["array_w"] - load - coils


def row(tt, slow, r_opt, cu_ff, width):
    typical, slowest = point(tt, slow, r_opt, cu_ff, width)
    at_tt = code_figures(typical, (32, 63), harmonics=tuple(range(1, HARMONICS + 1)))
    at_slow = code_figures(slowest, (8, 32, 63))
    ampm = math.degrees(math.remainder(math.atan2(at_slow[8]["u1"].imag, at_slow[8]["u1"].real)
                                       - math.atan2(at_slow[63]["u1"].imag, at_slow[63]["u1"].real), 2 * math.pi))
    return {
        "r_opt": r_opt, "cu_ff": cu_ff, "width": width,
        "pout63_slow_dbm": 10 * math.log10(at_slow[63]["pout_w"] / 1e-3),
        "ps63_tt_mw": 1e3 * at_tt[63]["supply_w"],
        "eff63_tt_pct": at_tt[63]["eff_pct"],
        "eff63_slow_pct": at_slow[63]["eff_pct"],
        "eff32_slow_pct": at_slow[32]["eff_pct"],
        "ampm8_slow_deg": ampm,
        "drive_tt_mw": typical["driver_mw"],
        "switch_loss_tt_mw": 1e3 * switch_loss_w(at_tt[63], typical),
    }


def misses(figures):
    """Names of the design command's bounds, and of the AM-PM limit, that a row misses."""
    missed = [name for name, (figure, low, high, _) in BOUNDS.items() if not low <= figures[figure] <= high]
    if abs(figures["ampm8_slow_deg"]) > AMPM_MAX_DEG:
        missed.append("ampm")
    return missed


HEADING = ("r_opt    Cu  width  Pout63    Ps63  eff63  eff63  eff32   AM-PM8  drive  switch  bounds\n"
           "  ohm    fF         dBm slow   mW tt   % tt % slow % slow deg slow mW tt   mW tt")


def line(figures):
    return (f"{figures['r_opt']:5.1f} {figures['cu_ff']:5.0f} {figures['width']:6.2f} {figures['pout63_slow_dbm']:8.2f}"
            f" {figures['ps63_tt_mw']:7.1f} {figures['eff63_tt_pct']:6.1f} {figures['eff63_slow_pct']:6.1f}"
            f" {figures['eff32_slow_pct']:6.1f} {figures['ampm8_slow_deg']:8.2f} {figures['drive_tt_mw']:6.1f}"
            f" {figures['switch_loss_tt_mw']:7.2f}  {', '.join(misses(figures)) or 'meets'}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m danvera.model.switchwidth TT_PARAMS SLOW_PARAMS", file=sys.stderr)
        return 2
    try:
        tt, slow = read_corners(argv)
        rows = [row(tt, slow, r_opt, cu_ff, width) for r_opt in R_OPTS for cu_ff in CUS_FF for width in WIDTHS]
    except (params.ParameterError, ModelError) as error:
        print(f"switchwidth: {error}", file=sys.stderr)
        return 2
    print("bounds: " + ", ".join(bound[3] for bound in BOUNDS.values()) + f", AM-PM of code 8 within {AMPM_MAX_DEG:g} deg at the slow corner")
    print(HEADING)
    for figures in rows:
        print(line(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
