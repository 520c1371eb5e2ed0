#!/usr/bin/env python3
"""Overload bench: pixel 8 overdriven over a 10 nA row and stepped back to 10 nA."""

import sys

from surround import NODES, read_raw, vector
from surround.bench import pin_waveforms, report, run_dir
from surround.dynamic import settling_time
from surround.static import (BACKGROUND, CLAMP, DIODE_A, VSN, check_ranges, containment_pct, row_inputs,
                             sweep_points)

BRIGHT = 8
LEVELS = (1e-9, 10e-9, 300e-9, 1e-6, 3e-6, 10e-6)   # pixel 8, each a point of the sweep in overload.sp
STEP_END = 1.01e-6                                 # end of the 10 uA to 10 nA edge
BAND = 0.1e-9                                      # recovery band around the final outputs
SOURCES = tuple("i(vmp8)" if n == BRIGHT else f"i(@ipd{n}[current])" for n in range(1, NODES + 1))
METERS = ("v(iph8)", VSN, "i(vmdd)", DIODE_A, CLAMP)

folder = run_dir()
plots = read_raw(folder / "overload.raw")
names = [plot.plotname.lower() for plot in plots]
if len(plots) != 2 or "dc transfer" not in names[0] or "transient" not in names[1]:
    sys.exit(f"overload.raw holds the plots {names}, expected one DC sweep and one transient")
sweep, transient = plots

# pick the planned points of the sweep
points = sweep_points(sweep, SOURCES, {level: row_inputs([BRIGHT], level) for level in LEVELS}, METERS)
check_ranges(points.values(), [True] * len(points))
for level, point in points.items():
    meters = point.meters
    print(f"pixel 8 at {level * 1e9:g} nA: pin {meters['v(iph8)']:.4f} V, VSN {meters[VSN] * 1e3:.2f} mV, "
          f"clamp {abs(meters[CLAMP]) * 1e9:.4g} nA, diode a {meters[DIODE_A] * 1e9:.1f} nA, "
          f"VDD pin {meters['i(vmdd)'] * 1e6:.2f} uA", flush=True)
row, top = points[BACKGROUND], points[10e-6]

# pin of the overdriven pixel against VDD
pins = [points[level].meters["v(iph8)"] for level in (1e-6, 3e-6, 10e-6)]
report("pin_vdd_pct", 100 * max(pins) / row.meters["v(vdd)"])

# shared level VSN
report("vsn_shift_mv", 1e3 * abs(top.meters[VSN] - row.meters[VSN]))

# other outputs, 10 uA against 3 uA
others = [n for n in range(NODES) if n != BRIGHT - 1]
report("containment_pct", containment_pct(points[3e-6].outputs[others], top.outputs[others], BACKGROUND))

# clamp current at the top of the input range and near dark
report("clamp_300n_pa", 1e12 * abs(points[300e-9].meters[CLAMP]))
report("clamp_1n_pa", 1e12 * abs(points[1e-9].meters[CLAMP]))

# clip level and supply, for the datasheet
report("clip_na", 1e9 * top.meters[DIODE_A])
report("pin_10u_v", top.meters["v(iph8)"])
report("idd_row_ua", 1e6 * row.meters["i(vmdd)"])
report("idd_one_ua", 1e6 * top.meters["i(vmdd)"])

# recovery after pixel 8 steps back to 10 nA, against the 10 nA operating point
time = vector(transient, "time").real
report("recovery_us", settling_time(time, pin_waveforms(transient).real, STEP_END, BAND, row.outputs) * 1e6)
