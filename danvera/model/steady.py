"""The switch schedule over a carrier period and the network's periodic steady state.

Each group of selected units has its own schedule, from the instant its pfets start
to conduct (its start): pull-up, both open (dead time up to down), pull-down, both
open (dead time down to up). A negative dead time is an overlap, in which both
conduct. Each gate moves linearly over its edge, and its progress u is 0 at the
switch's threshold and 1 at full conductance of the linear ramp (the ramp is the time
between them), running on from its off rail to its on rail as the switch's table
says (an IDEAL switch travels from 0 to 1, a conductance linear over the ramp). The
table gives the switch's static curve and the coupled charge at each progress. The
period is cut at every edge's steps into intervals on which each group has one curve
per switch, taken at the interval's middle, and one coupled current, the charge
coupled over the interval by its length; where the curves bend no interval is longer
than SATURATING_STEP. Steps of EDGE_STEP and SATURATING_STEP read the model's INL and
AM-PM within 0.0007 LSB and 0.007 deg of steps a quarter as long (tt parameters).

On each interval the network is linear on each switch's piece, dz/dt = F z + g, and
with y = [z; 1]

    y(t0 + s) = expm(Ab s) y(t0),    Ab = [[F, g], [0, 0]].

Each switch's piece of its curve is set by its voltage at the interval's start. Where
the voltage leaves that piece (passes a break of the curve) the interval is cut at the
crossing, found by linear interpolation of the voltage between the interval's ends,
and the switch goes on with the next piece there. With the pieces of a trace
fixed, one period maps z0 to Phi z0 + gamma, and

    z0 = (I - Phi)^-1 gamma

is the periodic steady state of that piecewise-linear network. A network whose
curves bend is traced again from each z0 until z0 holds still (the pieces move with
it); straight curves need one trace. The harmonic k of any state over the period is

    X_k = 2/T sum over pieces of exp(-j k w t0) [integral from 0 to s of expm((Ab - j k w) r) dr] y(t0),

with the integral as the upper right block of expm([[Ab - j k w, I], [0, 0]] s)
(Van Loan). The supply charge is the same integral at k = 0 of the pfets' current,
n (gp' (VDD - V_k) + cp) on each piece of their curve.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .network import FIRST, IDEAL, ModelError, Group, bounds, equations, explicit, law, segment

RAMP_STEPS = 4
EDGE_STEP = 5e-12
SATURATING_STEP = 10e-12
SPLITS_PER_INTERVAL = 8  # a group
ITERATIONS = 60
TOLERANCE = 1e-9


@dataclass(frozen=True)
class Timing:
    """Switch timing of one group of selected units in seconds.

    start: the pfets' turn-on in the period; up: pfets conducting, threshold to
    threshold; dead_ud: from the pfets' turn-off to the nfets' turn-on; dead_du: from
    the nfets' turn-off to the pfets' turn-on (negative: an overlap). The pull-down
    lasts what remains of the period. Each ramp is the time from the threshold to
    full conductance on that edge."""

    period: float
    up: float
    dead_ud: float
    dead_du: float
    ramp_p_on: float = 0.0
    ramp_p_off: float = 0.0
    ramp_n_on: float = 0.0
    ramp_n_off: float = 0.0
    start: float = 0.0

    @property
    def down(self):
        return self.period - self.up - self.dead_ud - self.dead_du

    @classmethod
    def ideal(cls, period):
        """Instantaneous switches at a 50 % duty cycle, no dead time (D = 1)."""
        return cls(period, period / 2, 0.0, 0.0)

    def edges(self):
        """(start, stop, ramp on, ramp off) of the pfets' and of the nfets' conduction."""
        p_on, p_off = self.start, self.start + self.up
        n_on = p_off + self.dead_ud
        return ((p_on, p_off, self.ramp_p_on, self.ramp_p_off),
                (n_on, n_on + self.down, self.ramp_n_on, self.ramp_n_off))

    def check(self):
        if self.up <= 0 or self.down <= 0:
            raise ModelError(f"switch timing leaves no pull-up or no pull-down: up {self.up:.4g} s, down {self.down:.4g} s")
        for name in ("ramp_p_on", "ramp_p_off", "ramp_n_on", "ramp_n_off"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} is negative")


def progress(t, on, off, ramp_on, ramp_off, travel, period):
    """A gate's progress at t and whether it is turning its switch on, for conduction
    from `on` to `off` (threshold crossings; off may pass the period's end): rising at
    1 / ramp_on through 0 at `on`, falling at 1 / ramp_off through 0 at `off`, held
    within the travel (low, high) between its rails. An instant edge jumps."""
    low, high = travel
    begin = on + low * ramp_on
    t = begin + (t - begin) % period
    rise = (t - on) / ramp_on if ramp_on > 0 else (math.inf if t >= on else -math.inf)
    fall = (off - t) / ramp_off if ramp_off > 0 else (math.inf if t < off else -math.inf)
    return min(max(min(rise, fall), low), high), rise < fall


def code_groups(timing, n, units):
    """The selected groups at code n as (units, Timing): one group of n units for one
    Timing, or, for one Timing a bit (bit k holding 2^k units), one group a set bit."""
    if not 0 <= n <= units:
        raise ModelError(f"code {n} is outside 0 to {units}")
    if isinstance(timing, Timing):
        return [(n, timing)] if n else []
    timings = tuple(timing)
    if 2 ** len(timings) - 1 != units:
        raise ModelError(f"{len(timings)} bit timings do not make {units} units")
    return [(2 ** bit, timings[bit]) for bit in range(len(timings)) if n >> bit & 1]


def edge_times(timing, switches, steps):
    """The instants that cut each gate's edges: equal steps of its travel, RAMP_STEPS of
    them for an IDEAL switch, else as many as keep each within EDGE_STEP."""
    times = []
    for (on, off, ramp_on, ramp_off), switch in zip(timing.edges(), switches):
        low, high = switch.travel
        for at, ramp, sign in ((on, ramp_on, 1), (off, ramp_off, -1)):
            count = steps if switch is IDEAL else max(steps, math.ceil((high - low) * ramp / EDGE_STEP))
            times += [at + sign * ramp * (low + (high - low) * k / count) for k in range(count + 1)]
    return times


def schedule(timings, steps=RAMP_STEPS, longest=None, switches=(IDEAL, IDEAL)):
    """Intervals (start, length, groups) over one period, in order from t = 0, each
    timing's group as (shares_p, shares_n, injection): the switches' curves (pfet,
    nfet) and the current that the gates couple into a plate; no interval longer than
    longest if given."""
    if isinstance(timings, Timing):
        timings = [timings]
    if not timings:
        raise ModelError("no timing to schedule")
    T = timings[0].period
    edges = {0.0, T}
    for timing in timings:
        timing.check()
        if timing.period != T:
            raise ModelError("the groups' timings have different periods")
        for (on, off, ramp_on, ramp_off), switch in zip(timing.edges(), switches):
            low, high = switch.travel
            if (off - low * ramp_off) - (on + low * ramp_on) >= T:
                raise ModelError("a gate's edges overlap the next period's")
        edges.update(t % T for t in edge_times(timing, switches, steps))
    times = sorted(edges)
    if longest:
        # whole steps of `longest` and one remainder, so that equal intervals share their maps
        cut = []
        for t0, t1 in zip(times[:-1], times[1:]):
            t = t0
            while t1 - t > longest * (1 + 1e-9):
                cut.append(t)
                t += longest
            cut.append(t)
        times = cut + [T]
    result = []
    for t0, t1 in zip(times[:-1], times[1:]):
        if t1 - t0 <= T * 1e-12:
            continue
        groups = []
        for timing in timings:
            group = []
            injection = 0.0
            for (on, off, ramp_on, ramp_off), switch in zip(timing.edges(), switches):
                u, turning_on = progress(0.5 * (t0 + t1), on, off, ramp_on, ramp_off, switch.travel, T)
                group.append(switch.at(u))
                if switch is not IDEAL:
                    first, _ = progress(t0, on, off, ramp_on, ramp_off, switch.travel, T)
                    last, _ = progress(t1, on, off, ramp_on, ramp_off, switch.travel, T)
                    injection += (switch.charge(last, turning_on) - switch.charge(first, turning_on)) / (t1 - t0)
            groups.append((group[0], group[1], injection))
        result.append((t0, t1 - t0, tuple(groups)))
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


class Network:
    """One code's network: its groups, the linear system of each interval's groups and
    pieces of the switches' curves, and the trace of a period from a start state. A key
    holds a group's (shares_p, shares_n, injection, piece_p, piece_n) for every group."""

    def __init__(self, circuit, units, intervals):
        self.circuit = circuit
        self.units = units
        self.intervals = intervals
        self.systems = {}
        self.maps = {}
        self.bending = (not circuit.switch_p.linear, not circuit.switch_n.linear)

    def laws(self, group):
        """(gp, cp, gn, cn) of one group's key."""
        shares_p, shares_n, _, piece_p, piece_n = group
        return (*law(shares_p, self.circuit.gp, piece_p), *law(shares_n, self.circuit.gn, piece_n))

    def system(self, key):
        """(Ab, out, names) for a key, out giving the physical state x = out y."""
        if key not in self.systems:
            groups = [Group(units, *self.laws(group), group[2]) for units, group in zip(self.units, key)]
            M, A, b, names = equations(self.circuit, groups)
            F, g, C, d = explicit(M, A, b)
            self.systems[key] = (augmented(F, g), np.column_stack([C, d]), names)
        return self.systems[key]

    def step(self, key, length):
        if (key, length) not in self.maps:
            self.maps[key, length] = expm(self.system(key)[0] * length)
        return self.maps[key, length]

    def voltages(self, x, k):
        """The voltages across group k's pfet and nfet at the physical state x."""
        return self.circuit.vdd - x[k], x[k]

    def decide(self, groups, x):
        """The key of the interval's groups with each switch on the piece of its curve
        that holds its voltage at x (a straight curve keeps its first piece)."""
        key = []
        for k, (shares_p, shares_n, current) in enumerate(groups):
            pieces = [segment(voltage) if bends else FIRST for voltage, bends in zip(self.voltages(x, k), self.bending)]
            key.append((shares_p, shares_n, current, *pieces))
        return tuple(key)

    def crossing(self, key, x0, x1):
        """The earliest fraction of an interval at which a switch's voltage leaves its
        piece of the curve, with the indices of the switches that leave there (within
        1e-9 of it) and the voltage each leaves through, or None."""
        found = []
        for k, group in enumerate(key):
            for which, (v0, v1) in enumerate(zip(self.voltages(x0, k), self.voltages(x1, k))):
                if not self.bending[which]:
                    continue
                low, high = bounds(group[3 + which])
                edge = high if v1 > high else low if v1 < low else None
                if edge is None:
                    continue
                theta = (edge - v0) / (v1 - v0) if v1 != v0 else 0.0
                found.append((min(max(theta, 0.0), 1.0), 2 * k + which, edge + (1e-9 if v1 > high else -1e-9)))
        if not found:
            return None
        first = min(theta for theta, _, _ in found)
        return first, [(index, beyond) for theta, index, beyond in found if theta <= first + 1e-9]

    def flip(self, key, leaving):
        """key with each leaving switch on the piece beyond the voltage it left through."""
        groups = [list(group) for group in key]
        for index, beyond in leaving:
            k, which = divmod(index, 2)
            groups[k][3 + which] = segment(beyond)
        return tuple(tuple(group) for group in groups)

    def trace(self, y, saturating=True):
        """Pieces (start, length, key, map) of one period from y = [z0; 1]."""
        pieces = []
        for t0, length, groups in self.intervals:
            first = tuple((*group, FIRST, FIRST) for group in groups)
            key = self.decide(groups, self.system(first)[1] @ y) if saturating else first
            t, remaining, splits = t0, length, 0
            while True:
                step = self.step(key, length) if remaining == length else expm(self.system(key)[0] * remaining)
                end = step @ y
                found = None
                if saturating and splits < SPLITS_PER_INTERVAL * len(key):
                    out = self.system(key)[1]
                    found = self.crossing(key, out @ y, out @ end)
                if found is None:
                    pieces.append((t, remaining, key, step))
                    y = end
                    break
                theta, leaving = found
                part = remaining * theta
                if part > 1e-6 * length:
                    step = expm(self.system(key)[0] * part)
                    pieces.append((t, part, key, step))
                    y = step @ y
                    t, remaining = t + part, remaining - part
                key = self.flip(key, leaving)
                splits += 1
        return pieces


def fixed_point(pieces, size):
    period_map = np.eye(size)
    for _, _, _, step in pieces:
        period_map = step @ period_map
    m = size - 1
    Phi, gamma = period_map[:m, :m], period_map[:m, m]
    return np.linalg.solve(np.eye(m) - Phi, gamma)


def steady_state(circuit, timing, n, harmonics=(1,), steps=RAMP_STEPS):
    """Periodic steady state at n selected units: the complex amplitudes of every
    state at the given harmonics of the carrier, and the power that the pfets draw
    from VDD. timing is one Timing for all selected units, or one a bit. n = 0 has no
    selected group and draws nothing."""
    groups = code_groups(timing, n, circuit.units)
    timings = [t for _, t in groups] or ([timing] if isinstance(timing, Timing) else list(timing)[:1])
    T = timings[0].period
    omega = 2 * np.pi / T
    switches = (circuit.switch_p, circuit.switch_n)
    intervals = schedule(timings, steps, SATURATING_STEP if circuit.saturates else None, switches)
    if not groups:
        intervals = [(t0, length, ()) for t0, length, _ in intervals]
    network = Network(circuit, [units for units, _ in groups], intervals)
    Ab, out, names = network.system(tuple((*group, FIRST, FIRST) for group in intervals[0][2]))
    size = Ab.shape[0]
    scale = np.array([circuit.vdd / circuit.rl if name == "I" else circuit.vdd for name in names])

    def physical(z):
        return out @ np.append(z, 1.0)

    try:
        pieces = network.trace(np.append(np.zeros(size - 1), 1.0), saturating=False)
        z0 = fixed_point(pieces, size)
        if circuit.saturates:
            for _ in range(ITERATIONS):
                pieces = network.trace(np.append(z0, 1.0))
                z1 = fixed_point(pieces, size)
                moved = np.max(np.abs(physical(z1) - physical(z0)) / scale)
                z0 = z1
                if moved < TOLERANCE:
                    break
            else:
                raise ModelError(f"code {n}: the saturating switches' steady state did not settle in {ITERATIONS} traces (last change {moved:.3g} of full scale)")
            pieces = network.trace(np.append(z0, 1.0))
    except np.linalg.LinAlgError:
        raise ModelError(f"code {n}: the network has no periodic steady state") from None

    result = Operating(code=n, names=names)
    starts = []
    y = np.append(z0, 1.0)
    for piece in pieces:
        starts.append(y)
        y = piece[3] @ y
    integrals = {}

    def moment(key, length, k):
        if (key, length, k) not in integrals:
            integrals[key, length, k] = integral(network.system(key)[0], length, k * omega)
        return integrals[key, length, k]

    for k in harmonics:
        total = np.zeros(len(names), dtype=complex)
        for (t0, length, key, _), y0 in zip(pieces, starts):
            total += np.exp(-1j * k * omega * t0) * (network.system(key)[1] @ moment(key, length, k) @ y0)
        result.harmonics[k] = total * 2.0 / T
    if groups:
        charge = 0.0
        for (t0, length, key, _), y0 in zip(pieces, starts):
            mean = None
            for index, group in enumerate(key):
                gp, cp, _, _ = network.laws(group)
                if gp == 0 and cp == 0:
                    continue
                if mean is None:
                    mean = (network.system(key)[1] @ moment(key, length, 0) @ y0).real
                charge += network.units[index] * (gp * (circuit.vdd * length - mean[index]) + cp * length)
        result.supply_w = circuit.vdd * charge / T
    return result
