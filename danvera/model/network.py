"""Kirchhoff's equations of the series-tuned switched-capacitor array.

n of the N units are selected and switch between VDD and VSS; the other N - n are
held at VSS by their nfets. Each unit is Cu from its bottom plate to TOP, with Cb
from the bottom plate to VSS (the MIM's bottom plate and the switches' drains). TOP
has Ctop to VSS. L1 with R1 and L2 with R2 carry one current I in series from TOP to
RFOUT, where Cm and the load RL sit; no capacitance sits between the coils at X.

With the state x = [Va, Vg, V, I, u] (selected plates, unselected plates, TOP, coil
current, RFOUT), between two switch events:

    selected, per unit:    (Cb + Cu) dVa/dt - Cu dV/dt = ap gp (VDD - Va) - an gn Va
    unselected, per unit:  (Cb + Cu) dVg/dt - Cu dV/dt = -gn Vg
    TOP:                   -n Cu dVa/dt - (N - n) Cu dVg/dt + (N Cu + Ctop) dV/dt = -I
    coils:                 (L1 + L2) dI/dt = V - (R1 + R2) I - u
    output:                Cm du/dt = I - u / RL

gp and gn are a unit's on-conductances and ap, an in [0, 1] the share of them that
conducts (0 open, 1 fully on, between them on an edge). Written as M dx/dt = A x + b.
This is the paper's network with L1 moved from shunt to series: its L1 from TOP to
ground and its separate L2 current become the one series current I.

An empty group has no state: Va is dropped at n = 0 and Vg at n = N. Without any
parasitic (Cb = Ctop = 0) M is singular: TOP then has no capacitance of its own, and
the equation along M's null space is a constraint (the coil current equals the
switches' current), solved for the common-mode voltage at each instant.
"""

from dataclasses import dataclass

import numpy as np

STATES = ("Va", "Vg", "V", "I", "u")


class ModelError(ValueError):
    """A network that the equations cannot describe, with the reason."""


@dataclass(frozen=True)
class Circuit:
    """Element values in SI units; conductances and capacitances of one unit."""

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


def equations(circuit, n, ap, an):
    """M, A, b and the names of the states kept, for n selected units with the
    selected switches conducting the shares ap (pfet) and an (nfet)."""
    c = circuit
    N = c.units
    if not 0 <= n <= N:
        raise ModelError(f"code {n} is outside 0 to {N}")
    L = c.l1 + c.l2
    R = c.r1 + c.r2
    if L <= 0 or c.cm <= 0 or c.rl <= 0 or c.cu <= 0:
        raise ModelError("L1 + L2, Cm, RL and Cu must be positive")
    M = np.zeros((5, 5))
    A = np.zeros((5, 5))
    b = np.zeros(5)
    va, vg, v, i, u = range(5)
    # selected plates, per unit
    M[va, va] = c.cb + c.cu
    M[va, v] = -c.cu
    A[va, va] = -(ap * c.gp + an * c.gn)
    b[va] = ap * c.gp * c.vdd
    # unselected plates, per unit, held by their nfets
    M[vg, vg] = c.cb + c.cu
    M[vg, v] = -c.cu
    A[vg, vg] = -c.gn
    # TOP
    M[v, va] = -n * c.cu
    M[v, vg] = -(N - n) * c.cu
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
    keep = [k for k in range(5) if not (k == va and n == 0) and not (k == vg and n == N)]
    names = tuple(STATES[k] for k in keep)
    return M[np.ix_(keep, keep)], A[np.ix_(keep, keep)], b[keep], names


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
        raise ModelError("the coil current has no conducting path: no parasitic capacitance at TOP or the plates, and every switch open")
    K = np.linalg.solve(A22, np.column_stack([A21, b2]))
    K21, k2 = K[:, :rank], K[:, rank]
    F = (A11 - A12 @ K21) / s[:rank, None]
    g = (b1 - A12 @ k2) / s[:rank]
    C = V1 - V2 @ K21
    d = -V2 @ k2
    return F, g, C, d
