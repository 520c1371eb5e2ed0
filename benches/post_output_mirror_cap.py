#!/usr/bin/env python3
"""Output mirror Dn capacitance at 100 MHz."""

import sys

from surround import read_raw, vector
from surround.bench import report, run_dir
from surround.dynamic import capacitance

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
report("c_d_ff", capacitance(frequency, vector(probe, "v(d)"))[0] * 1e15)
