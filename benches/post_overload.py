#!/usr/bin/env python3
"""Overload bench: one pixel overdriven over a 10 nA row."""

import sys

import numpy as np

from surround import NODES, read_raw, vector
from surround.bench import pin_outputs, pin_waveforms, report, run_dir
from surround.dynamic import settling_time
from surround.static import check_currents, containment_pct

LEVELS = (10e-9, 1e-9, 300e-9, 1e-6, 3e-6, 10e-6)   # pixel 8, in overload.sp order
BRIGHT = 8
STEP_END = 10.01e-6                                # end of the 10 uA to 10 nA edge
BAND = 0.1e-9                                      # recovery band around the final outputs
FLOOR = 10e-9                                      # containment is judged on at least this
CLAMP = "i(@n.xdut.xin8.xcl.nsg13_lv_pmos[ids])"    # clamp branch of the schematic pixel
DIODE_A = "i(@n.xdut.xin8.xac.nsg13_lv_nmos[ids])"  # cascode a, which carries diode a


def meter(plot, name):
    value = vector(plot, name)[-1].real
    if not np.isfinite(value):
        sys.exit(f"{name} is not finite in plot {plot.plotname!r}")
    return float(value)


folder = run_dir()
plots = read_raw(folder / "overload.raw")
if len(plots) != len(LEVELS) + 2:
    sys.exit(f"overload.raw holds {len(plots)} plots, expected {len(LEVELS) + 2}")
points = dict(zip(LEVELS, plots))
everything, transient = plots[len(LEVELS)], plots[-1]

# check the planned currents of pixel 8
check_currents([meter(plot, "i(vmp8)") for plot in points.values()], LEVELS)
for level, plot in points.items():
    print(f"pixel 8 at {level * 1e9:g} nA: pin {meter(plot, 'v(iph8)'):.4f} V, "
          f"VSN {meter(plot, 'v(xdut.vsn)') * 1e3:.2f} mV, clamp {abs(meter(plot, CLAMP)) * 1e9:.4g} nA, "
          f"diode a {meter(plot, DIODE_A) * 1e9:.1f} nA, VDD pin {meter(plot, 'i(vmdd)') * 1e6:.2f} uA",
          flush=True)

# pin of the overdriven pixel against VDD
vdd = meter(points[FLOOR], "v(vdd)")
pins = [meter(points[level], "v(iph8)") for level in (1e-6, 3e-6, 10e-6)]
report("pin_vdd_pct", 100 * max(pins) / vdd)

# shared level VSN
report("vsn_shift_mv", 1e3 * abs(meter(points[10e-6], "v(xdut.vsn)") - meter(points[FLOOR], "v(xdut.vsn)")))

# other outputs, 10 uA against 3 uA
others = [n for n in range(NODES) if n != BRIGHT - 1]
at_3u, at_10u = pin_outputs(points[3e-6])[others], pin_outputs(points[10e-6])[others]
report("containment_pct", containment_pct(at_3u, at_10u, FLOOR))

# clamp current at the top of the input range and near dark
report("clamp_300n_pa", 1e12 * abs(meter(points[300e-9], CLAMP)))
report("clamp_1n_pa", 1e12 * abs(meter(points[1e-9], CLAMP)))

# clip level and supply, for the datasheet
report("clip_na", 1e9 * meter(points[10e-6], DIODE_A))
report("pin_10u_v", meter(points[10e-6], "v(iph8)"))
report("idd_row_ua", 1e6 * meter(points[FLOOR], "i(vmdd)"))
report("idd_one_ua", 1e6 * meter(points[10e-6], "i(vmdd)"))
report("idd_all_ua", 1e6 * meter(everything, "i(vmdd)"))
report("pin_all_v", max(meter(everything, f"v(iph{n})") for n in (1, 8, 16)))
report("vsn_all_v", meter(everything, "v(xdut.vsn)"))

# recovery after pixel 8 steps back to 10 nA, against the 10 nA operating point
time = vector(transient, "time").real
outputs = pin_waveforms(transient).real
final = pin_outputs(points[FLOOR])
report("recovery_us", settling_time(time, outputs, STEP_END, BAND, final) * 1e6)
