#!/usr/bin/env python3
"""Edge balance bench."""

from surround.bench import PIN_VOLTAGES, highest_pin, report, run_dir
from surround.static import check_currents, check_ranges, load_points, sum_error_pct

TOTAL_INPUT = 8 * 2e-9 + 8 * 10e-9

# Read the edge in each range
narrow, wide = load_points(run_dir() / "edge.raw", 2, meters=PIN_VOLTAGES)
check_ranges([narrow, wide], [False, True])
check_currents([narrow.photocurrent, wide.photocurrent], [TOTAL_INPUT, TOTAL_INPUT])

# Judge the raw sum, because a zero-input offset is part of the error
for label, point in (("narrow", narrow), ("wide", wide)):
    print(f"{label}: outputs sum to {point.outputs.sum() * 1e9:.4g} nA", flush=True)
    report(f"sum_error_{label}_pct", sum_error_pct(point.outputs, point.photocurrent))

# Report the photodiode pin headroom
report("pin_max_v", highest_pin([narrow, wide]))
