"""AM-PM and INL against the dead time, from the model.

    python3 -m danvera.model.deadtime PARAMS

While both switches of a selected unit are open its bottom plate floats, and how far
the tank current slews it depends on the code. With the corner's parameters, the gate
ramps set to zero, the switches ideal (a linear conductance with no saturation and no
gate coupling) and the pfet and nfet given the same conductance (their mean), the only
source of AM-PM and INL left is the dead time: at 0 ps the selected and unselected
plates see the same source impedance, the network is one linear circuit driven by
n / N of a square wave, and both are zero. Each row gives the same dead time on both
edges, with the pull-up and pull-down shortened equally.
"""

import dataclasses
import sys

from . import params
from .amplifier import summary
from .network import IDEAL, ModelError
from .steady import steady_state

DEAD_TIMES_PS = (0, 10, 20, 30, 40, 60, 80, 100, 120)


def sweep(values, dead_times_ps=DEAD_TIMES_PS, codes=tuple(range(64))):
    """Rows of (dead time in ps, worst INL in LSB, worst AM-PM in deg from code 8)."""
    net = params.circuit(values)
    mean = 0.5 * (net.gp + net.gn)
    net = dataclasses.replace(net, gp=mean, gn=mean, switch_p=IDEAL, switch_n=IDEAL)
    period = 1.0 / values["f0_hz"]
    rows = []
    for dead_ps in dead_times_ps:
        dead = dead_ps * params.PS
        timing = params.Timing(period, period / 2 - dead, dead, dead)
        per_code = {n: {"u1": steady_state(net, timing, n).phasor("u")} for n in codes}
        over = summary(per_code)
        rows.append((dead_ps, over["inl64_lsb"], over["ampm64_deg"]))
    return rows


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m danvera.model.deadtime PARAMS", file=sys.stderr)
        return 2
    try:
        values = params.read(argv[0])
        rows = sweep(values)
    except (params.ParameterError, ModelError) as error:
        print(f"deadtime: {error}", file=sys.stderr)
        return 2
    print("dead time, both edges (ps) | INL, codes 0 to 63 (LSB) | AM-PM, codes 8 to 63 (deg)")
    for dead_ps, inl, ampm in rows:
        print(f"{dead_ps:>10g} | {inl:>8.3f} | {ampm:>8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
