"""The diffusor ladder: vertical currents Iv from the photocurrents I.

Kirchhoff at node n, segment k joining nodes k and k+1 with gain alpha_k:

    I_n = Iv_n + alpha_{n-1} (Iv_n - Iv_{n-1}) + alpha_n (Iv_n - Iv_{n+1})

where the end nodes have one neighbour only.  Output pin n carries
OUT_n = I_n - Iv_n, positive when the pin sinks current from the load.

On an infinite ladder an impulse decays by r per node, with
r + 1/r = 2 + 1/alpha, and the space constant is lambda = -1/ln r.
"""

import numpy as np

NODES = 16


def decay_ratio(alpha):
    """Per-node decay r < 1 of the infinite ladder: r + 1/r = 2 + 1/alpha."""
    alpha = _positive(alpha, "alpha")
    b = 2.0 + 1.0 / alpha
    # r = (b - sqrt(b^2 - 4)) / 2, written without cancellation for large alpha
    return 2.0 / (b + np.sqrt((4.0 + 1.0 / alpha) / alpha))


def space_constant(alpha):
    """Space constant in nodes: lambda = -1 / ln r."""
    return -1.0 / np.log(decay_ratio(alpha))


def alpha_for_space_constant(lam):
    """Inverse of space_constant: r = exp(-1/lambda), alpha = r / (1 - r)^2."""
    r = np.exp(-1.0 / _positive(lam, "space constant"))
    return r / (1.0 - r) ** 2


def segment_alphas(alpha, nodes=NODES):
    """The nodes-1 segment gains from a scalar or a per-segment alpha."""
    a = np.asarray(alpha, dtype=float)
    a = np.full(nodes - 1, float(a)) if a.ndim == 0 else a
    if a.shape != (nodes - 1,):
        raise ValueError(f"alpha must be a scalar or {nodes - 1} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)) or np.any(a < 0):
        raise ValueError("alpha must be finite and not negative")
    return a


def ladder_matrix(alpha, nodes=NODES):
    """Matrix G with I = G @ Iv: identity plus the weighted chain Laplacian."""
    a = segment_alphas(alpha, nodes)
    diagonal = 1.0 + np.r_[a, 0.0] + np.r_[0.0, a]
    return np.diag(diagonal) - np.diag(a, 1) - np.diag(a, -1)


def solve(inputs, alpha):
    """Vertical currents Iv for the photocurrents `inputs` (one per node)."""
    i = np.asarray(inputs, dtype=float)
    if i.ndim != 1 or i.size < 2:
        raise ValueError("inputs must be a 1-D array of at least two nodes")
    return np.linalg.solve(ladder_matrix(alpha, i.size), i)


def outputs(inputs, alpha):
    """Output pin currents OUT_n = I_n - Iv_n."""
    return np.asarray(inputs, dtype=float) - solve(inputs, alpha)


def _positive(x, what):
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)) or np.any(x <= 0):
        raise ValueError(f"{what} must be finite and positive")
    return x if x.ndim else float(x)
