#!/usr/bin/env python3
"""Input range bench."""

from surround.bench import PIN_VOLTAGES, highest_pin, report, run_dir
from surround.static import RANGE_AMPLITUDES, flatness_pct, impulse_space_constant, range_sweeps

AMPLITUDES = list(RANGE_AMPLITUDES)
MAIN = 7
RANGES = ("narrow", "wide")

# Read both sweeps and pick the planned points
points = range_sweeps(run_dir() / "range.raw", PIN_VOLTAGES)
runs = 1 + len(AMPLITUDES)
sweeps = {label: points[index * runs:(index + 1) * runs] for index, label in enumerate(RANGES)}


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
