#!/usr/bin/env python3
"""Bias ratio sweep bench."""

from surround.bench import report, run_dir
from surround.static import (check_currents, check_ranges, expected_alpha,
                             impulse_space_constant, load_points, worst_tracking_pct)

RATIOS = [1.0, 0.5, 0.70711, 1.41421, 2.0]
AMPLITUDE = 10e-9
BIAS = 0.5e-6
IBG, IBR = "i(@ibg[current])", "i(@ibr[current])"
RUNS = 2 * len(RATIOS)

# Read a zero run and an impulse at each ratio, in each range
points = load_points(run_dir() / "ratio_sweep.raw", 2 * RUNS, [IBG, IBR])
check_ranges(points, [False] * RUNS + [True] * RUNS)
check_currents([point.meters[IBG] for point in points], [BIAS] * 2 * RUNS)
check_currents([point.meters[IBR] / point.meters[IBG] for point in points],
               [ratio for ratio in 2 * RATIOS for _ in range(2)])
check_currents([point.photocurrent for point in points], [0.0, AMPLITUDE] * RUNS)

# Fit each impulse and set it against the ladder at the expected alpha
lambdas, alphas = [], []
for zero, pulse in zip(points[0::2], points[1::2]):
    ratio = pulse.meters[IBR] / pulse.meters[IBG]
    alpha = expected_alpha(ratio, pulse.wide)
    lam = impulse_space_constant(zero.outputs, pulse.outputs, AMPLITUDE)
    label = "wide" if pulse.wide else "narrow"
    print(f"{label} IBR/IBG {ratio:.3f}: expected alpha {alpha:.3f}, lambda {lam:.4f} nodes",
          flush=True)
    lambdas.append(lam)
    alphas.append(alpha)

report("tracking_error_pct", worst_tracking_pct(lambdas, alphas))
