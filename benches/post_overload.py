#!/usr/bin/env python3
"""Overload bench: one pixel, bright regions and the whole row overdriven over a 10 nA row."""

import sys

import numpy as np

from surround import NODES, read_raw, vector
from surround.bench import PIN_VOLTAGES, highest_pin, pin_outputs, pin_waveforms, report, run_dir
from surround.dynamic import settling_time
from surround.static import (OperatingPoint, check_currents, containment_pct, uniform_error_pct,
                             worst_point)

LEVELS = (10e-9, 1e-9, 300e-9, 1e-6, 3e-6, 10e-6)   # pixel 8, in overload.sp order
BRIGHT = 8
STEP_END = 10.01e-6                                # end of the 10 uA to 10 nA edge
BAND = 0.1e-9                                      # recovery band around the final outputs
FLOOR = 10e-9                                      # containment is judged on at least this
CLAMP = "i(@n.xdut.xin8.xcl.nsg13_lv_pmos[ids])"    # clamp branch of the schematic pixel
DIODE_A = "i(@n.xdut.xin8.xac.nsg13_lv_nmos[ids])"  # cascode a, which carries diode a
VSN = "v(xdut.vsn)"
SOURCES = tuple(f"i(@ipd{n}[current])" for n in range(1, NODES + 1))

# bright regions and floods, in overload.sp order after the pixel 8 points
REGIONS = {"region4": range(7, 11), "region8": range(5, 13)}
FLOOD = range(1, NODES + 1)
AREAS = (("region4_3u", REGIONS["region4"], 3e-6), ("region4_10u", REGIONS["region4"], 10e-6),
         ("region8_3u", REGIONS["region8"], 3e-6), ("region8_10u", REGIONS["region8"], 10e-6),
         ("flood_1u5", FLOOD, 1.5e-6), ("flood_3u", FLOOD, 3e-6), ("flood_10u", FLOOD, 10e-6))
FLOODS = ("flood_1u5", "flood_3u", "flood_10u")


def meter(plot, name):
    value = vector(plot, name)[-1].real
    if not np.isfinite(value):
        sys.exit(f"{name} is not finite in plot {plot.plotname!r}")
    return float(value)


def operating_point(plot, pixels, level):
    """Outputs and meters of one operating point, after checking its inputs and range."""
    inputs = np.full(NODES, FLOOR)
    inputs[np.asarray(pixels) - 1] = level
    check_currents([meter(plot, name) for name in SOURCES], inputs)
    outputs = pin_outputs(plot)
    if not np.all(np.isfinite(outputs)):
        sys.exit(f"an output is not finite in plot {plot.plotname!r}")
    names = PIN_VOLTAGES + ("v(vdd)", "v(range)", VSN, "i(vmdd)", DIODE_A)
    meters = {name: meter(plot, name) for name in names}
    wide = meters["v(range)"] > 0.5 * meters["v(vdd)"]
    if not wide:
        sys.exit(f"RANGE is low in plot {plot.plotname!r}, expected the wide range")
    return OperatingPoint(outputs=outputs, photocurrent=float(inputs.sum()), wide=wide, meters=meters)


folder = run_dir()
plots = read_raw(folder / "overload.raw")
if len(plots) != len(LEVELS) + len(AREAS) + 1:
    sys.exit(f"overload.raw holds {len(plots)} plots, expected {len(LEVELS) + len(AREAS) + 1}")
points = dict(zip(LEVELS, plots))
area_plots = {name: plot for (name, _, _), plot in zip(AREAS, plots[len(LEVELS):])}
everything, transient = area_plots["flood_10u"], plots[-1]

# check the planned currents of pixel 8
check_currents([meter(plot, "i(vmp8)") for plot in points.values()], LEVELS)
for level, plot in points.items():
    operating_point(plot, [BRIGHT], level)
    print(f"pixel 8 at {level * 1e9:g} nA: pin {meter(plot, 'v(iph8)'):.4f} V, "
          f"VSN {meter(plot, VSN) * 1e3:.2f} mV, clamp {abs(meter(plot, CLAMP)) * 1e9:.4g} nA, "
          f"diode a {meter(plot, DIODE_A) * 1e9:.1f} nA, VDD pin {meter(plot, 'i(vmdd)') * 1e6:.2f} uA",
          flush=True)

# pin of the overdriven pixel against VDD
vdd = meter(points[FLOOR], "v(vdd)")
pins = [meter(points[level], "v(iph8)") for level in (1e-6, 3e-6, 10e-6)]
report("pin_vdd_pct", 100 * max(pins) / vdd)

# shared level VSN
report("vsn_shift_mv", 1e3 * abs(meter(points[10e-6], VSN) - meter(points[FLOOR], VSN)))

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
report("vsn_all_v", meter(everything, VSN))

# show each bright region and flood
bright = {name: operating_point(area_plots[name], pixels, level) for name, pixels, level in AREAS}
for name, point in bright.items():
    pin, node = worst_point({n: point.meters[f"v(iph{n})"] for n in range(1, NODES + 1)})
    largest = point.outputs[np.argmax(np.abs(point.outputs))]
    print(f"{name}: VSN {point.meters[VSN] * 1e3:.2f} mV, highest pin {pin:.4f} V on IPH{node}, "
          f"VDD pin {point.meters['i(vmdd)'] * 1e6:.2f} uA, largest output {largest * 1e9:.2f} nA, "
          f"diode a {point.meters[DIODE_A] * 1e9:.1f} nA", flush=True)
    report(f"{name}_vsn_v", point.meters[VSN])
    report(f"{name}_pin_v", pin)
    report(f"{name}_idd_ua", 1e6 * point.meters["i(vmdd)"])
    report(f"{name}_out_na", 1e9 * largest)

# VSN under the 10 uA regions and flood
dark_vsn = meter(points[FLOOR], VSN)
shift, where = worst_point({name: 1e3 * abs(bright[name].meters[VSN] - dark_vsn)
                            for name in ("region4_10u", "region8_10u", "flood_10u")})
print(f"largest VSN move at {where}")
report("region_vsn_mv", shift)

# every pin over the regions and floods
report("region_pin_pct", 100 * highest_pin(bright.values()) / vdd)

# outputs outside each region, 10 uA against 3 uA
moves = {}
for region, pixels in REGIONS.items():
    outside = [n - 1 for n in range(1, NODES + 1) if n not in pixels]
    moves[region] = containment_pct(bright[f"{region}_3u"].outputs[outside],
                                    bright[f"{region}_10u"].outputs[outside], FLOOR)
    print(f"{region}: outside outputs move by {moves[region]:.4g} %", flush=True)
report("region_containment_pct", worst_point(moves)[0])

# flooded row against the clip current
floods = {}
for name in FLOODS:
    floods[name], node = uniform_error_pct(bright[name].outputs, bright[name].meters[DIODE_A])
    print(f"{name}: largest output on OUT{node}, {floods[name]:.4g} % of the clip current", flush=True)
report("flood_uniform_pct", worst_point(floods)[0])

# recovery after pixel 8 steps back to 10 nA, against the 10 nA operating point
time = vector(transient, "time").real
outputs = pin_waveforms(transient).real
final = pin_outputs(points[FLOOR])
report("recovery_us", settling_time(time, outputs, STEP_END, BAND, final) * 1e6)
