#!/usr/bin/env python3
"""Array node capacitance: interior node N8 and the VR line at 100 MHz."""

import sys

from surround import read_raw, vector
from surround.bench import report, run_dir
from surround.dynamic import capacitance

folder = run_dir()
plots = read_raw(folder / "array_node_cap.raw")
if len(plots) != 3:
    sys.exit(f"array_node_cap.raw holds {len(plots)} plots, expected 3")
operating_point, node_probe, line_probe = plots

# show the bias levels
levels = {name: vector(operating_point, f"v({name})")[0].real
          for name in ("n8", "vg", "vr", "vrw", "vs")}
print("operating point, V:", " ".join(f"{name.upper()} {value:.4f}"
                                      for name, value in levels.items()))

# read each probe as a capacitance
for name, plot, node in (("c_node_ff", node_probe, "v(n8)"), ("c_vr_ff", line_probe, "v(vr)")):
    frequency = vector(plot, "frequency").real
    report(name, capacitance(frequency, vector(plot, node))[0] * 1e15)
