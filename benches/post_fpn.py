#!/usr/bin/env python3
"""Output fixed pattern bench."""

from surround.bench import report, run_dir
from surround.ladder import NODES
from surround.static import check_currents, check_ranges, load_points, spread_pct

LEVEL = 10e-9

# Read the uniform input in each range
narrow, wide = load_points(run_dir() / "fpn.raw", 2)
check_ranges([narrow, wide], [False, True])
check_currents([narrow.photocurrent, wide.photocurrent], [NODES * LEVEL] * 2)

# Spread of the raw outputs around their mean
for label, point in (("narrow", narrow), ("wide", wide)):
    print(f"{label}: outputs from {point.outputs.min() * 1e9:.4g} nA "
          f"to {point.outputs.max() * 1e9:.4g} nA", flush=True)
    report(f"sigma_{label}_pct", spread_pct(point.outputs, LEVEL))
