"""The output network's design formulas: L2 and Cm that present r_opt + j0 at X.

X is the node between L1 and L2. L2, with its series loss R2 = w0 L2 / Q, runs from X
to RFOUT, where Cm and the load RL sit to ground, so X sees

    Z_X = j w L2 + R2 + 1 / (1/RL + j w Cm).

Setting Z_X = r_opt + j0 at w0 gives ("A Mathematical Model for Time-Domain Analysis
and for Parametric Optimization of a Class of Switched Capacitor RF Power Amplifiers",
Zarkos et al., section IV.C)

    Cm = [1 + sqrt(1 + 4 Q^2 r_opt (RL - r_opt) / RL^2)] / (2 Q r_opt w0)
    L2 = Q r_opt RL Cm / (Q + w0 RL Cm)

L1 tunes the array in series, at a chosen reactance offset from resonance with it:

    w0 L1 - 1 / (w0 C_array) = offset.
"""

import math

from .network import ModelError


def omega(f0):
    return 2 * math.pi * f0


def matching_cm(r_opt, rl, q, f0):
    """Cm in F that, with L2 of quality factor q, presents r_opt at X."""
    if min(r_opt, rl, q, f0) <= 0:
        raise ModelError(f"r_opt {r_opt:g} ohm, RL {rl:g} ohm, Q {q:g} and f0 {f0:g} Hz must be positive")
    root = 1 + 4 * q**2 * r_opt * (rl - r_opt) / rl**2
    if root < 0:
        raise ModelError(f"no L2 of Q {q:g} and Cm present {r_opt:g} ohm from {rl:g} ohm")
    w0 = omega(f0)
    return (1 + math.sqrt(root)) / (2 * q * r_opt * w0)


def matching_l2(r_opt, rl, q, f0):
    """L2 in H that goes with matching_cm."""
    w0 = omega(f0)
    cm = matching_cm(r_opt, rl, q, f0)
    return q * r_opt * rl * cm / (q + w0 * rl * cm)


def impedance_at_x(f, l2, r2, cm, rl):
    """Z_X = j w L2 + R2 + 1 / (1/RL + j w Cm), in ohm."""
    w = omega(f)
    return 1j * w * l2 + r2 + 1 / (1 / rl + 1j * w * cm)


def tuning_l1(offset, c_array, f0):
    """L1 in H with w0 L1 - 1 / (w0 C_array) = offset (ohm; negative below resonance)."""
    w0 = omega(f0)
    l1 = (offset + 1 / (w0 * c_array)) / w0
    if l1 <= 0:
        raise ModelError(f"an offset of {offset:g} ohm leaves no positive L1 for {c_array:g} F")
    return l1


def tuning_offset(l1, c_array, f0):
    """w0 L1 - 1 / (w0 C_array), in ohm."""
    w0 = omega(f0)
    return w0 * l1 - 1 / (w0 * c_array)
