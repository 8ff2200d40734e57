"""Kirchhoff's equations of the series-tuned switched-capacitor array.

The selected units form groups, each switching between VDD and VSS on its own
schedule (one group a code bit, 2^k units, each bit with its own gate timing); the
N - n unselected units are held at VSS by their nfets. Each unit is Cu from its
bottom plate to TOP, with Cb from the bottom plate to VSS (the MIM's bottom plate and
the switches' drains). TOP has Ctop to VSS. L1 with R1 and L2 with R2 carry one
current I in series from TOP to RFOUT, where Cm and the load RL sit; no capacitance
sits between the coils at X.

With the state x = [V_1 .. V_m, Vg, V, I, u] (the m selected groups' plates, the
unselected plates, TOP, coil current, RFOUT), between two switch events:

    selected group k, per unit:  (Cb + Cu) dV_k/dt - Cu dV/dt = ip_k - in_k + j_k
    unselected, per unit:        (Cb + Cu) dVg/dt - Cu dV/dt = -gn Vg
    TOP:     -Cu sum_k n_k dV_k/dt - (N - n) Cu dVg/dt + (N Cu + Ctop) dV/dt = -I
    coils:   (L1 + L2) dI/dt = V - (R1 + R2) I - u
    output:  Cm du/dt = I - u / RL

n_k is group k's units and n their sum. A switch's current follows its static curve,
straight pieces between the voltages of BREAKS that bend from its conductance into
saturation: the pfet of group k delivers into its plate, and the nfet takes from it,

    ip_k = gp' (VDD - V_k) + cp,    in_k = gn' V_k + cn

on the piece of the curve that holds the voltage across it (gp', gn' its slope, cp,
cn its offset; the first piece is the conductance, share a of a unit's full gp or
gn), the curve set by the gate's progress over its edge (a Switch table from the
switch's own sweeps). j_k is the current by which the
group's moving gates couple charge into each of its plates through the switches'
gate-drain capacitance (overlap and channel), set by the gates' progress too. The
unselected nfets are fully on and stay linear: they carry only TOP's swing through
their plates (letting them saturate too moved AM-PM by 0.02 deg at most, at tt), and
they keep a path for the coil current without parasitics. On each interval a switch
is on one piece of its curve, so the network is linear there, written as
M dx/dt = A x + b. This is the paper's network with L1 moved from shunt to series:
its L1 from TOP to ground and its separate L2 current become the one series current I.

An empty group has no state: no selected group at n = 0 and no Vg at n = N. Without
any parasitic (Cb = Ctop = 0) M is singular: TOP then has no capacitance of its own,
and the equation along M's null space is a constraint (the coil current equals the
switches' current), solved for the common-mode voltage at each instant.
"""

from dataclasses import dataclass

import numpy as np

BREAKS = (0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.8)
FIRST = (0, 1)


class ModelError(ValueError):
    """A network that the equations cannot describe, with the reason."""


@dataclass(frozen=True)
class Switch:
    """A switch over its gate's travel, as a table against the gate's progress u: 0 at
    the threshold and 1 at full conductance of the linear conductance that the timing
    ramps (extrapolated from 20 % and 80 %), from the gate's off rail (first point,
    u <= 0) to its on rail (last point). At each point: the switch's static curve,
    the current at each drain-source voltage of BREAKS as a share of the full
    conductance's there (curve[b][i] at BREAKS[b] and progress[i]), and the charge in
    C coupled into the plate as the gate moves from its off rail to the point, with the
    drain at the far rail (charge_on, for the turn-on edge) and at the near rail
    (charge_off, for the turn-off edge, which runs it backwards). Between the points
    each is interpolated linearly; the curve runs straight between its breaks, from 0
    at 0 V, and on past the last break with its last piece's slope. The IDEAL switch is
    a conductance linear in u over the ramp."""

    progress: tuple = (0.0, 1.0)
    curve: tuple = ((0.0, 1.0),) * len(BREAKS)
    charge_on: tuple = (0.0, 0.0)
    charge_off: tuple = (0.0, 0.0)

    def __post_init__(self):
        columns = (self.progress, *self.curve, self.charge_on, self.charge_off)
        if len(self.curve) != len(BREAKS):
            raise ModelError(f"a switch table's curve has {len(self.curve)} breaks, not {len(BREAKS)}")
        if len({len(column) for column in columns}) != 1 or len(self.progress) < 2:
            raise ModelError("a switch table needs columns of one length, 2 points or more")
        if any(b <= a for a, b in zip(self.progress, self.progress[1:])):
            raise ModelError(f"a switch table's progress {self.progress} does not rise")
        if self.progress[0] > 0 or self.progress[-1] <= 0:
            raise ModelError(f"a switch table's progress runs from {self.progress[0]:g} to {self.progress[-1]:g}, not across the threshold")
        if any(not 0 <= share <= 2 for column in self.curve for share in column):
            raise ModelError("a switch table's curve holds a share outside 0 to 2")

    @property
    def travel(self):
        return self.progress[0], self.progress[-1]

    @property
    def linear(self):
        """True when the curve is one straight line at every point: no saturation."""
        return all(column == self.curve[0] for column in self.curve)

    def at(self, u):
        """The curve's shares at each break at progress u."""
        return tuple(float(np.interp(u, self.progress, column)) for column in self.curve)

    def charge(self, u, turning_on):
        """Charge coupled into the plate since the off rail at progress u."""
        return float(np.interp(u, self.progress, self.charge_on if turning_on else self.charge_off))


IDEAL = Switch()


@dataclass(frozen=True)
class Circuit:
    """Element values in SI units; conductances and capacitances of one unit, and each
    switch's table over its gate's edge (IDEAL: a conductance linear over the ramp,
    with no saturation and no coupling)."""

    vdd: float
    cu: float
    cb: float
    ctop: float
    gp: float
    gn: float
    l1: float
    r1: float
    l2: float
    r2: float
    cm: float
    rl: float
    units: int = 63
    switch_p: Switch = IDEAL
    switch_n: Switch = IDEAL

    @property
    def saturates(self):
        return not (self.switch_p.linear and self.switch_n.linear)


def segment(voltage):
    """The piece of a switch's curve that holds a voltage across it: (index, sign), 0
    up to the first break (where the sign does not matter, given as 1), then one a
    break, the last beyond the last break."""
    size = abs(voltage)
    index = int(np.searchsorted(BREAKS, size, side="left")) if size > BREAKS[0] else 0
    return (index, 1) if index == 0 else (index, 1 if voltage > 0 else -1)


def bounds(piece):
    """The signed voltages between which a piece of the curve holds."""
    index, sign = piece
    if index == 0:
        return -BREAKS[0], BREAKS[0]
    low, high = BREAKS[index - 1], BREAKS[index] if index < len(BREAKS) else np.inf
    return (low, high) if sign > 0 else (-high, -low)


def law(shares, conductance, piece):
    """(g, c) of one piece of the curve, its current g v + c across voltage v, for the
    shares at the breaks of a switch of full conductance `conductance`: the line
    through the piece's two breaks (the last one's beyond the last break)."""
    index, sign = piece
    volts = (0.0,) + BREAKS
    amps = (0.0,) + tuple(share * conductance * brk for share, brk in zip(shares, BREAKS))
    first = min(index, len(BREAKS) - 1)
    slope = (amps[first + 1] - amps[first]) / (volts[first + 1] - volts[first])
    return slope, sign * (amps[first] - slope * volts[first])


@dataclass(frozen=True)
class Group:
    """Selected units switching together on one interval: their count, each switch's
    piece of its curve as a conductance and an offset current (the pfet's current into
    the plate gp (VDD - V) + cp, the nfet's out of it gn V + cn), and the current that
    their gates couple into each plate."""

    units: int
    gp: float
    cp: float
    gn: float
    cn: float
    injection: float = 0.0


def state_names(groups, circuit):
    """The states kept, with the selected groups named V1, V2, ...; no Vg when every unit
    is selected."""
    n = sum(group.units for group in groups)
    names = [f"V{index + 1}" for index in range(len(groups))]
    if n < circuit.units:
        names.append("Vg")
    return tuple(names + ["V", "I", "u"])


def equations(circuit, groups):
    """M, A, b and the names of the states, for the selected groups (Group)."""
    c = circuit
    N = c.units
    n = sum(group.units for group in groups)
    if not 0 <= n <= N or any(group.units <= 0 for group in groups):
        raise ModelError(f"groups of {[group.units for group in groups]} units do not fit {N}")
    L = c.l1 + c.l2
    R = c.r1 + c.r2
    if L <= 0 or c.cm <= 0 or c.rl <= 0 or c.cu <= 0:
        raise ModelError("L1 + L2, Cm, RL and Cu must be positive")
    names = state_names(groups, c)
    size = len(names)
    M = np.zeros((size, size))
    A = np.zeros((size, size))
    b = np.zeros(size)
    v, i, u = size - 3, size - 2, size - 1
    # selected plates, per unit of each group
    for k, group in enumerate(groups):
        M[k, k] = c.cb + c.cu
        M[k, v] = -c.cu
        A[k, k] = -(group.gp + group.gn)
        b[k] = group.gp * c.vdd + group.cp - group.cn + group.injection
        M[v, k] = -group.units * c.cu
    # unselected plates, per unit, held by their nfets
    if n < N:
        g = len(groups)
        M[g, g] = c.cb + c.cu
        M[g, v] = -c.cu
        A[g, g] = -c.gn
        M[v, g] = -(N - n) * c.cu
    # TOP
    M[v, v] = N * c.cu + c.ctop
    A[v, i] = -1.0
    # coils in series
    M[i, i] = L
    A[i, v] = 1.0
    A[i, i] = -R
    A[i, u] = -1.0
    # output node
    M[u, u] = c.cm
    A[u, i] = 1.0
    A[u, u] = -1.0 / c.rl
    return M, A, b, names


def coordinates(M, tolerance=1e-7):
    """M = U diag(s) V^T with the rank: the singular values above the tolerance (M's
    rows scaled to 1) give the states z1 = V1^T x, the rest the constrained
    coordinates z2 = V2^T x."""
    U, s, Vt = np.linalg.svd(M)
    rank = int(np.sum(s > tolerance))
    return U, s, Vt.T, rank


def explicit(M, A, b, tolerance=1e-7):
    """dz/dt = F z + g and x = C z + d for the descriptor system M dx/dt = A x + b.

    A regular M gives z = x. A singular M (a node without capacitance) keeps the
    rank-many coordinates z = V1^T x as states and solves the remaining equations,
    U2^T (A x + b) = 0, for the constrained coordinates V2^T x; that needs a
    conducting path for them, else the network has no solution."""
    size = M.shape[0]
    # Each row in its own units (farads, henries): scale every equation by its largest
    # coefficient, so that a parasitic counts as none only against its own row.
    scale = 1.0 / np.abs(M).max(axis=1)
    M, A, b = M * scale[:, None], A * scale[:, None], b * scale
    if np.linalg.matrix_rank(M, tol=tolerance) == size:
        F = np.linalg.solve(M, A)
        g = np.linalg.solve(M, b)
        return F, g, np.eye(size), np.zeros(size)
    U, s, V, rank = coordinates(M, tolerance)
    U1, U2 = U[:, :rank], U[:, rank:]
    V1, V2 = V[:, :rank], V[:, rank:]
    A11, A12 = U1.T @ A @ V1, U1.T @ A @ V2
    A21, A22 = U2.T @ A @ V1, U2.T @ A @ V2
    b1, b2 = U1.T @ b, U2.T @ b
    if np.linalg.matrix_rank(A22) < A22.shape[0]:
        raise ModelError("the coil current has no conducting path: no parasitic capacitance at TOP or the plates, and every switch open or saturated")
    K = np.linalg.solve(A22, np.column_stack([A21, b2]))
    K21, k2 = K[:, :rank], K[:, rank]
    F = (A11 - A12 @ K21) / s[:rank, None]
    g = (b1 - A12 @ k2) / s[:rank]
    C = V1 - V2 @ K21
    d = -V2 @ k2
    return F, g, C, d
