#!/usr/bin/env python3
"""Stability bench: phase margin of the input mirror's active-diode loop."""

import sys

import numpy as np

from surround import read_raw, vector
from surround.bench import report, run_dir
from surround.dynamic import loop_gain, phase_margin

ROWS = ("uniform row", "dark row")          # order of the loops in stability.sp
CURRENTS = (1, 3, 10, 20, 50, 100, 300)       # nA
OVERLOAD = (1000, 3000, 10000)                # nA, one pixel in a dark row, above the clip

folder = run_dir()
plots = read_raw(folder / "stability.raw")
cases = [(row, current) for row in ROWS for current in CURRENTS]
cases += [("dark row, clamp", current) for current in OVERLOAD]
if len(plots) != 2 * len(cases):
    sys.exit(f"stability.raw holds {len(plots)} plots, expected {2 * len(cases)}")

# pair the voltage and current injections
margins, peaks = [], []
for (row, current), voltage_run, current_run in zip(cases, plots[0::2], plots[1::2]):
    frequency = vector(voltage_run, "frequency").real
    probe = vector(current_run, "i(vprobe)")
    gain = loop_gain(vector(voltage_run, "v(in)"), vector(voltage_run, "v(fg)"),
                     1 + probe, -probe)

    # With the follower starved, the loop through the clamp stays below unity
    # at every frequency, so it is judged by its gain margin.
    if row.endswith("clamp"):
        peak = float(np.max(np.abs(gain)))
        peaks.append(peak)
        print(f"{current:5d} nA, {row}: loop gain at most {peak:.3f}, "
              f"gain margin {-20 * np.log10(peak):.1f} dB", flush=True)
        continue
    margin = phase_margin(frequency, gain)
    print(f"{current:5d} nA, {row}: loop gain {abs(gain[0]):.0f} at {frequency[0]:.0f} Hz, "
          f"margin {margin.degrees:.1f} deg at {margin.frequency / 1e3:.1f} kHz", flush=True)
    margins.append(margin.degrees)

report("phase_margin_deg", min(margins))
report("clamp_gain_margin_db", -20 * np.log10(max(peaks)))
