"""The amplifier's figures from its parameters, at any code.

    Pout(n) = |U1(n)|^2 / (2 RL)
    Ps(n)   = P_pfets(n) + P_phasegen + P_drivers(63) x n / 63
    eff(n)  = Pout(n) / Ps(n)

The supply reaches the amplifier through the fixture's resistance Rs, as in the
whole-amplifier benches, so the plates switch to VDD (1 - Rs Ps(n) / VDD^2) less the
droop of the code's mean current: U1 scales with it and Ps with its square (0.15 %
at code 63, tt, where the network is linear to first order in it).

U1 is the fundamental at RFOUT and P_pfets the power that the selected pfets draw
from VDD, both from the periodic steady state with each selected bit's units as a
group on that bit's switch timing at the code. The bit drivers' power is taken as
proportional to the selected weight: each bit's driver is sized for its units, and
an unselected bit's gates hold still. INL is against the line through codes 0 and
63, AM-PM against code 63, as the transistor benches measure them.
"""

import math

from .. import measure
from .params import bit_timings, circuit
from .steady import steady_state

CODES = tuple(range(64))


def code_figures(values, codes=CODES, harmonics=(1,)):
    """Per code: complex amplitude at RFOUT, output and supply power in W, efficiency
    in %, and the harmonics asked for (complex, at RFOUT and of the coil current)."""
    net = circuit(values)
    full = net.units
    result = {}
    for n in codes:
        state = steady_state(net, bit_timings(values, n), n, harmonics=tuple(sorted(set(harmonics) | {1})))
        blocks = 1e-3 * (values["phasegen_mw"] + values["driver_mw"] * n / full)
        droop = 1 - values["supply_ohm"] * (state.supply_w + blocks) / net.vdd ** 2
        u1 = state.phasor("u") * droop
        pout = abs(u1) ** 2 / (2 * net.rl)
        array = state.supply_w * droop ** 2
        supply = array + blocks
        result[n] = {
            "u1": u1,
            "pout_w": pout,
            "supply_w": supply,
            "array_w": array,
            "eff_pct": 100.0 * pout / supply if pout > 0 else 0.0,
            "harmonics": {k: state.phasor("u", k) * droop for k in harmonics},
            "current": {k: state.phasor("I", k) * droop for k in harmonics},
        }
    return result


def summary(per_code):
    """Figures over all codes: INL and AM-PM worst cases, with the code that gives them."""
    amplitudes = {n: abs(figures["u1"]) for n, figures in per_code.items()}
    phases = {n: math.degrees(math.atan2(f["u1"].imag, f["u1"].real)) for n, f in per_code.items()}
    codes = [n for n in per_code if 0 < n < 63]
    inl = measure.inl_lsb(amplitudes, codes)
    ampm = measure.ampm_degrees(phases, [n for n in codes if n >= 8])
    worst_inl = max(inl, key=lambda n: abs(inl[n]))
    worst_ampm = max(ampm, key=lambda n: abs(ampm[n]))
    return {
        "inl64_lsb": abs(inl[worst_inl]),
        "inl64_code": worst_inl,
        "ampm64_deg": abs(ampm[worst_ampm]),
        "ampm64_code": worst_ampm,
        "inl": inl,
        "ampm": ampm,
    }
