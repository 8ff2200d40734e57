"""The switch schedule over one carrier period and the network's periodic steady state.

Phases, from the instant the selected pfets start to conduct (t = 0): pull-up, both
open (dead time up to down), pull-down, both open (dead time down to up). A negative
dead time is an overlap, in which both conduct. Each switch's conductance ramps
linearly over its gate edge, from zero at its threshold to full at the rail (a
linear gate edge and a conductance linear in overdrive); a ramp is cut into equal
steps of constant conductance.

On each step the network is linear, dz/dt = F z + g, and with y = [z; 1]

    y(t0 + s) = expm(Ab s) y(t0),    Ab = [[F, g], [0, 0]],

so one period maps z0 to Phi z0 + gamma, and the periodic steady state is
z0 = (I - Phi)^-1 gamma. The harmonic k of any state over the period is

    X_k = 2/T sum over steps of exp(-j k w t0) [integral from 0 to s of expm((Ab - j k w) r) dr] y(t0),

with the integral as the upper right block of expm([[Ab - j k w, I], [0, 0]] s)
(Van Loan). The supply charge is the same integral at k = 0 of the pfets' current,
n ap gp (VDD - Va).
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .network import ModelError, equations, explicit

RAMP_STEPS = 4


@dataclass(frozen=True)
class Timing:
    """Switch timing of the selected units in seconds, from the pfets' turn-on.

    up: pfets conducting, threshold to threshold; dead_ud: from the pfets' turn-off
    to the nfets' turn-on; dead_du: from the nfets' turn-off to the pfets' turn-on
    (negative: an overlap). The pull-down lasts what remains of the period. Each
    ramp is the time from the threshold to full conductance on that edge."""

    period: float
    up: float
    dead_ud: float
    dead_du: float
    ramp_p_on: float = 0.0
    ramp_p_off: float = 0.0
    ramp_n_on: float = 0.0
    ramp_n_off: float = 0.0

    @property
    def down(self):
        return self.period - self.up - self.dead_ud - self.dead_du

    @classmethod
    def ideal(cls, period):
        """Instantaneous switches at a 50 % duty cycle, no dead time (D = 1)."""
        return cls(period, period / 2, 0.0, 0.0)


def conduction(t, start, stop, ramp_on, ramp_off, period):
    """Share of full conductance at t of a switch that conducts from start to stop
    (stop may pass the period's end), ramping over ramp_on and ramp_off."""
    t = (t - start) % period
    length = stop - start
    if t >= length:
        return 0.0
    share = 1.0
    if ramp_on > 0:
        share = min(share, t / ramp_on)
    if ramp_off > 0:
        share = min(share, (length - t) / ramp_off)
    return max(0.0, min(1.0, share))


def schedule(timing, steps=RAMP_STEPS):
    """Steps (start, length, ap, an) over one period, in order from t = 0."""
    T = timing.period
    p_on, p_off = 0.0, timing.up
    n_on = timing.up + timing.dead_ud
    n_off = n_on + timing.down
    if timing.up <= 0 or timing.down <= 0:
        raise ModelError(f"switch timing leaves no pull-up or no pull-down: up {timing.up:.4g} s, down {timing.down:.4g} s")
    for name in ("ramp_p_on", "ramp_p_off", "ramp_n_on", "ramp_n_off"):
        if getattr(timing, name) < 0:
            raise ModelError(f"{name} is negative")
    edges = {0.0, T}
    for start, stop, ramp_on, ramp_off in (
        (p_on, p_off, timing.ramp_p_on, timing.ramp_p_off),
        (n_on, n_off, timing.ramp_n_on, timing.ramp_n_off),
    ):
        for k in range(steps + 1):
            edges.add((start + ramp_on * k / steps) % T)
            edges.add((stop - ramp_off * k / steps) % T)
    times = sorted(edges)
    result = []
    for t0, t1 in zip(times[:-1], times[1:]):
        if t1 - t0 <= T * 1e-12:
            continue
        middle = 0.5 * (t0 + t1)
        ap = conduction(middle, p_on, p_off, timing.ramp_p_on, timing.ramp_p_off, T)
        an = conduction(middle, n_on, n_off, timing.ramp_n_on, timing.ramp_n_off, T)
        result.append((t0, t1 - t0, ap, an))
    return result


def augmented(F, g):
    m = F.shape[0]
    Ab = np.zeros((m + 1, m + 1))
    Ab[:m, :m] = F
    Ab[:m, m] = g
    return Ab


def integral(Ab, length, omega):
    """Integral over [0, length] of expm((Ab - j omega) r) dr, by Van Loan's block."""
    m = Ab.shape[0]
    big = np.zeros((2 * m, 2 * m), dtype=complex)
    big[:m, :m] = Ab - 1j * omega * np.eye(m)
    big[:m, m:] = np.eye(m)
    return expm(big * length)[:m, m:]


@dataclass
class Operating:
    """The periodic steady state at one code: harmonics of the states and the supply."""

    code: int
    names: tuple
    harmonics: dict = field(default_factory=dict)
    supply_w: float = 0.0

    def phasor(self, state, k=1):
        return self.harmonics[k][self.names.index(state)]


def steady_state(circuit, timing, n, harmonics=(1,), steps=RAMP_STEPS):
    """Periodic steady state at n selected units: the complex amplitudes of every
    state at the given harmonics of the carrier, and the power that the pfets draw
    from VDD. n = 0 has no selected group and draws nothing."""
    T = timing.period
    omega = 2 * np.pi / T
    segments = []
    for t0, length, ap, an in schedule(timing, steps):
        M, A, b, names = equations(circuit, n, ap, an)
        F, g, C, d = explicit(M, A, b)
        segments.append((t0, length, ap, augmented(F, g), np.column_stack([C, d])))
    size = segments[0][3].shape[0]
    # one period: y(T) = P y(0)
    period_map = np.eye(size)
    maps = []
    for t0, length, ap, Ab, out in segments:
        step = expm(Ab * length)
        maps.append(step)
        period_map = step @ period_map
    m = size - 1
    Phi, gamma = period_map[:m, :m], period_map[:m, m]
    try:
        z0 = np.linalg.solve(np.eye(m) - Phi, gamma)
    except np.linalg.LinAlgError:
        raise ModelError(f"code {n}: the network has no periodic steady state") from None
    result = Operating(code=n, names=names)
    starts = []
    y = np.append(z0, 1.0)
    for step in maps:
        starts.append(y)
        y = step @ y
    for k in harmonics:
        total = np.zeros(len(names), dtype=complex)
        for (t0, length, ap, Ab, out), y0 in zip(segments, starts):
            total += np.exp(-1j * k * omega * t0) * (out @ integral(Ab, length, k * omega) @ y0)
        result.harmonics[k] = total * 2.0 / T
    if n:
        va = names.index("Va")
        charge = 0.0
        for (t0, length, ap, Ab, out), y0 in zip(segments, starts):
            if ap:
                mean_va = (out @ integral(Ab, length, 0.0) @ y0)[va].real
                charge += n * ap * circuit.gp * (circuit.vdd * length - mean_va)
        result.supply_w = circuit.vdd * charge / T
    return result
