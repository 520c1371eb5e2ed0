#!/usr/bin/env python3
"""Superposition bench."""

from surround.bench import report, run_dir
from surround.static import check_currents, check_ranges, load_points, superposition_error_pct

RANGES = ("narrow", "wide")
NODE_7, NODE_10 = "i(@ipd7[current])", "i(@ipd10[current])"
PLAN = [(0.0, 0.0), (10e-9, 0.0), (0.0, 10e-9), (10e-9, 10e-9)]

# Read zero, node 7, node 10 and both, in each range
points = load_points(run_dir() / "superposition.raw", 4 * len(RANGES), [NODE_7, NODE_10])
check_ranges(points, [False] * 4 + [True] * 4)
for index, point in enumerate(points):
    check_currents([point.meters[NODE_7], point.meters[NODE_10]], PLAN[index % 4])

# Compare both against the sum of the singles, each over its zero run
for index, label in enumerate(RANGES):
    zero, node_7, node_10, both = (point.outputs for point in points[4 * index:4 * index + 4])
    error = superposition_error_pct(both - zero, node_7 - zero, node_10 - zero)
    report(f"error_{label}_pct", error)
