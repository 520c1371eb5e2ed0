"""Fit the space constant of a measured impulse profile.

The caller passes inputs and outputs with the zero-input run already
subtracted.  The vertical currents are Iv = inputs - outputs.  The fit finds
the scalar alpha whose finite 16-node ladder, driven by the same inputs and
scaled by a free factor s, best matches ln Iv on the usable nodes:

    minimise  sum_n w_n (ln Iv_n - ln s - ln model_n(alpha))^2 / sum_n w_n
    usable    Iv_n >= 2 % of the peak,   weight w_n = Iv_n / peak

For a given alpha the best ln s is the weighted mean of ln Iv - ln model,
so only alpha is searched, on a log scale between ALPHA_MIN and ALPHA_MAX.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from .ladder import NODES, solve, space_constant

USABLE_FRACTION = 0.02
MIN_USABLE_NODES = 4
ALPHA_MIN, ALPHA_MAX = 0.01, 1000.0


class FitError(ValueError):
    """The profile cannot give a trustworthy space constant."""


@dataclass
class FitResult:
    alpha: float            # block-level lateral gain of the fitted ladder
    space_constant: float   # lambda = -1/ln r of that alpha, in nodes
    nodes_used: list        # 1-based nodes with Iv >= 2 % of the peak
    residual_rms: float     # weighted rms of ln(Iv / fitted), about a fraction
    scale: float = 1.0      # fitted factor s on the ladder solution


def fit_space_constant(outputs, inputs, driven):
    """Fit alpha and lambda to a profile driven at the 1-based node `driven`."""
    out, inp = checked_nodes(outputs, "outputs"), checked_nodes(inputs, "inputs")
    if isinstance(driven, bool) or not isinstance(driven, (int, np.integer)) \
            or not 1 <= driven <= NODES:
        raise FitError(f"driven must be a node number 1..{NODES}, got {driven!r}")
    d = driven - 1
    iv = inp - out
    if inp[d] <= 0:
        raise FitError(f"no positive input at the driven node {driven}")
    if out[d] <= 0:
        raise FitError(f"output at the driven node {driven} is {out[d]:.3g}, "
                       "not positive: wrong sign")
    others = np.delete(iv, d)
    if iv[d] <= 0 or np.any(others >= iv[d]):
        raise FitError(f"peak of Iv is at node {int(np.argmax(iv)) + 1}, "
                       f"not uniquely at the driven node {driven}")
    peak = iv[d]
    used = iv >= USABLE_FRACTION * peak
    if used.sum() < MIN_USABLE_NODES:
        raise FitError(f"only {used.sum()} nodes have Iv >= "
                       f"{USABLE_FRACTION:.0%} of the peak, need {MIN_USABLE_NODES}")

    y, w = np.log(iv[used]), iv[used] / peak

    def misfit(log_alpha):
        model = solve(inp, np.exp(log_alpha))[used]
        if np.any(model <= 0):
            return np.inf, 0.0
        r = y - np.log(model)
        log_s = np.sum(w * r) / np.sum(w)
        return np.sum(w * (r - log_s) ** 2) / np.sum(w), log_s

    # Coarse scan first so a bounded search cannot stop in a far local minimum.
    grid = np.linspace(np.log(ALPHA_MIN), np.log(ALPHA_MAX), 141)
    best = int(np.argmin([misfit(g)[0] for g in grid]))
    if best in (0, grid.size - 1):
        raise FitError(f"fit ran into the alpha search bound "
                       f"({ALPHA_MIN:g}..{ALPHA_MAX:g}), got {np.exp(grid[best]):g}")
    found = minimize_scalar(lambda g: misfit(g)[0], method="bounded",
                            bounds=(grid[best - 1], grid[best + 1]),
                            options={"xatol": 1e-10})
    cost, log_s = misfit(found.x)
    alpha = float(np.exp(found.x))
    return FitResult(alpha=alpha, space_constant=float(space_constant(alpha)),
                     nodes_used=[int(n) + 1 for n in np.flatnonzero(used)],
                     residual_rms=float(np.sqrt(cost)), scale=float(np.exp(log_s)))


def fitted_profile(inputs, fit):
    """The fitted ladder's Iv on all nodes: scale * solve(inputs, alpha)."""
    return fit.scale * solve(inputs, fit.alpha)


def tracking_error(measured_lambda, alpha):
    """Percent departure |measured - expected| / expected, expected = lambda(alpha)."""
    expected = space_constant(alpha)
    return float(100.0 * abs(measured_lambda - expected) / expected)


def checked_nodes(x, what, error=None):
    error = error or FitError
    x = np.asarray(x, dtype=float)
    if x.shape != (NODES,):
        raise error(f"{what} must have {NODES} values, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise error(f"{what} contains nan or inf")
    return x
