#!/usr/bin/env python3
"""Output mirror Dn capacitance at 100 MHz."""

import sys

from surround import read_raw, vector
from surround.bench import counted_channel_ff, report, run_dir
from surround.dynamic import capacitance

CELL = "output_mirror"

folder = run_dir()
plots = read_raw(folder / "output_mirror_cap.raw")
if len(plots) != 2:
    sys.exit(f"output_mirror_cap.raw holds {len(plots)} plots, expected 2")
operating_point, probe = plots

# show the bias levels
levels = {name: vector(operating_point, f"v({name})")[0].real for name in ("d", "vcpo", "pstrb")}
print("operating point, V:", " ".join(f"{name.upper()} {value:.4f}" for name, value in levels.items()))

# read the probe as a capacitance
frequency = vector(probe, "frequency").real
c_d = capacitance(frequency, vector(probe, "v(d)"))[0] * 1e15

# Take the channel area of the gates on D off an extracted cell
channel = counted_channel_ff(folder, CELL, "D")

report("c_d_ff", c_d)
report("c_d_net_ff", c_d - channel)
