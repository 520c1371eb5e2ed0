#!/usr/bin/env python3
"""Output mode bench: smoothed space constant, mode gains and the off copy's leakage."""

import numpy as np

from surround.bench import SimulationLogError, fallback_points, impulse_inputs, report, run_dir
from surround.fit import FitError
from surround.ladder import NODES
from surround.modes import gain_error_pct, off_copy_pa, smooth_space_constant
from surround.static import check_currents, check_ranges, load_points

IMPULSE = 10e-9
LEVELS = {"1n": 1e-9, "10n": 10e-9, "100n": 100e-9}
CASCODE_C = [f"i(@n.xdut.xin{n}.xcc.nsg13_lv_nmos[ide])" for n in range(1, NODES + 1)]
CASCODE_P = [f"i(@n.xdut.xout{n}.xpcc.nsg13_lv_pmos[ide])" for n in range(1, NODES + 1)]
MODES = ("v(smooth)", "v(raw)", "v(vdd)")

# Read the twelve operating points
# A point without a DC solution voids only the figures that use it.
folder = run_dir(check=False)
try:
    fallen = fallback_points(folder / "run.log")
except SimulationLogError as error:
    raise SystemExit(str(error))
points = load_points(folder / "modes.raw", 12, meters=[*CASCODE_C, *CASCODE_P, *MODES])
narrow_dark, narrow_pulse, wide_dark, wide_pulse, *rest = points
smooth_levels, raw_dark, raw_levels, both = rest[:3], rest[3], rest[4:7], rest[7]
check_ranges(points, [False, False] + [True] * 10)
check_currents([point.photocurrent for point in points],
               [0, IMPULSE, 0, IMPULSE] + [NODES * level for level in LEVELS.values()]
               + [0] + [NODES * level for level in LEVELS.values()] + [NODES * 10e-9])


def mode_of(point):
    half = 0.5 * point.meters["v(vdd)"]
    return (point.meters["v(smooth)"] > half, point.meters["v(raw)"] > half)


def solved(indices, what):
    """True when every point a figure uses has a DC solution; says so otherwise."""
    lost = sorted(set(indices) & fallen)
    if lost:
        print(f"{what}: not reported, point(s) {', '.join(str(k + 1) for k in lost)} found no DC solution "
              "and fell back to a short transient")
    return not lost


expected = [(True, False)] * 7 + [(False, True)] * 4 + [(True, True)]
found = [mode_of(point) for point in points]
if found != expected:
    raise SystemExit(f"mode pins ran as {found}, expected {expected}")
SMOOTH_POINTS, RAW_POINTS, BOTH_POINT = [2, 4, 5, 6], [7, 8, 9, 10], 11

# Judge each mode's gain against its all-dark row
for mode, dark, levels, sign, used in (("smooth", wide_dark, smooth_levels, -1, SMOOTH_POINTS),
                                       ("raw", raw_dark, raw_levels, 1, RAW_POINTS)):
    if not solved(used, f"{mode} gains"):
        continue
    print(f"{mode} dark outputs: {' '.join(f'{value * 1e12:.1f}' for value in dark.outputs)} pA")
    report(f"{mode}_dark_na", float(np.max(np.abs(dark.outputs))) * 1e9)
    for (label, level), point in zip(LEVELS.items(), levels):
        error, node = gain_error_pct(point.outputs - dark.outputs, sign * level)
        print(f"{mode} {label}: largest gain error on OUT{node}")
        report(f"{mode}_gain_{label}_pct", error)

# Fit the smoothed impulse in both ranges
# A profile that cannot be fitted leaves its figure unprinted, which signoff
# reports as a row without a value, and the other figures still stand.
inputs = impulse_inputs(1, IMPULSE)
for label, dark, pulse, used in (("narrow", narrow_dark, narrow_pulse, [0, 1]),
                                  ("wide", wide_dark, wide_pulse, [2, 3])):
    if not solved(used, f"smooth {label} space constant"):
        continue
    try:
        fit = smooth_space_constant(dark.outputs, pulse.outputs, inputs)
    except FitError as error:
        print(f"smooth {label}: no space constant, {error}")
        continue
    print(f"smooth {label}: alpha {fit.alpha:.3f}, nodes {fit.nodes_used}, rms {fit.residual_rms:.3f}")
    report(f"smooth_lambda_{label}", fit.space_constant)

# Read the switched-off copy's current into each output
leaks = {}
for mode, chosen, names in (("smooth", range(0, 7), CASCODE_C), ("raw", RAW_POINTS, CASCODE_P)):
    if solved(chosen, f"off copy in {mode.upper()}"):
        leaks[mode], pixel = off_copy_pa([points[k] for k in chosen], names)
        print(f"off copy in {mode.upper()}: {leaks[mode]:.3g} pA on pixel {pixel}")
        report(f"off_copy_{mode}_pa", leaks[mode])
if len(leaks) == 2:
    report("off_copy_pa", max(leaks.values()))

# Read the outputs with both pins high, where neither copy is on OUTn
if solved([BOTH_POINT], "both pins high"):
    off = float(np.max(np.abs(both.outputs))) * 1e12
    print(f"both high, every input at 10 nA: largest output {off:.3g} pA")
    report("both_high_pa", off)
