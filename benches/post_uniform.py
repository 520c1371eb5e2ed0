#!/usr/bin/env python3
"""Uniform field bench: every output against the common input, wide range."""

from surround.bench import report, run_dir
from surround.ladder import NODES
from surround.static import check_currents, check_ranges, load_points, uniform_error_pct

AMPLITUDES = {"1n": 1e-9, "10n": 10e-9, "100n": 100e-9, "300n": 300e-9}

# Read the four fields
points = load_points(run_dir() / "uniform.raw", len(AMPLITUDES))
check_ranges(points, [True] * len(AMPLITUDES))
check_currents([point.photocurrent for point in points], [NODES * amplitude for amplitude in AMPLITUDES.values()])

# Report the largest output as a share of the input
for (label, amplitude), point in zip(AMPLITUDES.items(), points):
    error, node = uniform_error_pct(point.outputs, amplitude)
    print(f"{label}: outputs {' '.join(f'{value * 1e12:.1f}' for value in point.outputs)} pA, largest OUT{node}")
    report(f"error_{label}_pct", error)
