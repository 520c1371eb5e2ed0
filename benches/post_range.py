#!/usr/bin/env python3
"""Input range bench."""

import sys

from surround import NODES, read_raw
from surround.bench import PIN_VOLTAGES, highest_pin, report, run_dir
from surround.static import check_ranges, flatness_pct, impulse_space_constant, row_inputs, sweep_points

AMPLITUDES = [1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 300e-9]
MAIN = 7
RANGES = ("narrow", "wide")
SOURCES = tuple(f"i(@ipd{n}[current])" for n in range(1, NODES + 1))

# Read both sweeps and pick the planned points
plots = read_raw(run_dir() / "range.raw")
if len(plots) != len(RANGES) or any("dc transfer" not in plot.plotname.lower() for plot in plots):
    sys.exit(f"range.raw holds the plots {[plot.plotname for plot in plots]}, expected one DC sweep per range")
planned = {amplitude: row_inputs([1], amplitude, background=0.0) for amplitude in [0.0] + AMPLITUDES}
sweeps = {}
for label, plot in zip(RANGES, plots):
    found = sweep_points(plot, SOURCES, planned, PIN_VOLTAGES)
    sweeps[label] = [found[amplitude] for amplitude in planned]
    check_ranges(sweeps[label], [label == "wide"] * len(planned))
points = sweeps["narrow"] + sweeps["wide"]


def fit_sweep(label, first, last):
    zero, pulses = sweeps[label][0], sweeps[label][1:]
    found = []
    for amplitude, pulse in zip(AMPLITUDES[first:last], pulses[first:last]):
        lam = impulse_space_constant(zero.outputs, pulse.outputs, amplitude)
        print(f"{label} {amplitude * 1e9:g} nA: lambda {lam:.4f} nodes", flush=True)
        found.append(lam)
    return found


# Report 1 to 100 nA first, so a failed 300 nA fit leaves those figures standing
lambdas = {label: fit_sweep(label, 0, MAIN) for label in RANGES}
for label in RANGES:
    report(f"flat_{label}_pct", flatness_pct(AMPLITUDES[:MAIN], lambdas[label]))

# Add 300 nA for the stretch rows
for label in RANGES:
    lambdas[label] += fit_sweep(label, MAIN, len(AMPLITUDES))
    report(f"flat_{label}_300n_pct", flatness_pct(AMPLITUDES, lambdas[label]))

# Report the photodiode pin headroom of the whole sweep
report("pin_max_v", highest_pin(points))
