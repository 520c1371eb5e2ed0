#!/usr/bin/env python3
"""Regions bench: bright regions and the whole row flooded over a 10 nA row."""

import sys

import numpy as np

from surround import NODES, read_raw
from surround.bench import PIN_VOLTAGES, highest_pin, report, run_dir
from surround.static import (BACKGROUND, DIODE_A, VSN, check_ranges, containment_pct, row_inputs, sweep_points,
                             uniform_error_pct, worst_point)

SOURCES = tuple(f"i(@bpd{n}[i])" for n in range(1, NODES + 1))
METERS = PIN_VOLTAGES + (VSN, "i(vmdd)", DIODE_A)
REGIONS = {"region4": range(7, 11), "region8": range(5, 13)}
FLOOD = range(1, NODES + 1)
AREAS = {"region4_3u": (REGIONS["region4"], 3e-6), "region4_10u": (REGIONS["region4"], 10e-6),
         "region8_3u": (REGIONS["region8"], 3e-6), "region8_10u": (REGIONS["region8"], 10e-6),
         "flood_1u5": (FLOOD, 1.5e-6), "flood_3u": (FLOOD, 3e-6), "flood_10u": (FLOOD, 10e-6)}
FLOODS = ("flood_1u5", "flood_3u", "flood_10u")

folder = run_dir()
plots = read_raw(folder / "regions.raw")
if len(plots) != 1 or "dc transfer" not in plots[0].plotname.lower():
    sys.exit(f"regions.raw holds the plots {[plot.plotname for plot in plots]}, expected one DC sweep")

# pick the planned points of the sweep
planned = {"row": row_inputs([], BACKGROUND)}
planned.update({name: row_inputs(pixels, level) for name, (pixels, level) in AREAS.items()})
points = sweep_points(plots[0], SOURCES, planned, METERS)
check_ranges(points.values(), [True] * len(points))
row = points.pop("row")
vdd = row.meters["v(vdd)"]

# show each bright region and flood
for name, point in points.items():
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
shift, where = worst_point({name: 1e3 * abs(points[name].meters[VSN] - row.meters[VSN])
                            for name in ("region4_10u", "region8_10u", "flood_10u")})
print(f"largest VSN move at {where}")
report("region_vsn_mv", shift)

# every pin over the regions and floods
report("region_pin_pct", 100 * highest_pin(points.values()) / vdd)

# outputs outside each region, 10 uA against 3 uA
moves = {}
for region, pixels in REGIONS.items():
    outside = [n - 1 for n in range(1, NODES + 1) if n not in pixels]
    moves[region] = containment_pct(points[f"{region}_3u"].outputs[outside],
                                    points[f"{region}_10u"].outputs[outside], BACKGROUND)
    print(f"{region}: outside outputs move by {moves[region]:.4g} %", flush=True)
report("region_containment_pct", worst_point(moves)[0])

# flooded row against the clip current
floods = {}
for name in FLOODS:
    floods[name], node = uniform_error_pct(points[name].outputs, points[name].meters[DIODE_A])
    print(f"{name}: largest output on OUT{node}, {floods[name]:.4g} % of the clip current", flush=True)
report("flood_uniform_pct", worst_point(floods)[0])
