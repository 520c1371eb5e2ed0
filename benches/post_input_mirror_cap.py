#!/usr/bin/env python3
"""Input mirror gate line capacitance at 100 MHz."""

import sys

from surround import read_raw, vector
from surround.bench import counted_channel_ff, report, run_dir
from surround.dynamic import capacitance

CELL = "input_mirror"

folder = run_dir()
plots = read_raw(folder / "input_mirror_cap.raw")
if len(plots) != 2:
    sys.exit(f"input_mirror_cap.raw holds {len(plots)} plots, expected 2")
operating_point, probe = plots

# show the operating point
names = {"IN": "v(in)", "G": "v(xdut.g)", "FD": "v(xdut.fd)", "VSN": "v(vsn)", "VDD": "v(vdd)"}
levels = {label: vector(operating_point, name)[0].real for label, name in names.items()}
print("operating point, V:", " ".join(f"{label} {value:.4f}" for label, value in levels.items()))

# Refuse a pixel out of its normal state, because its gate line load is not the one signed off.
if not levels["VSN"] < levels["G"] < levels["IN"] < levels["VDD"]:
    sys.exit("the pixel is not in its normal state: expected VSN < G < IN < VDD")

# read the probe as a capacitance
frequency = vector(probe, "frequency").real
c_gate = capacitance(frequency, vector(probe, "v(xdut.g)"))[0] * 1e15

# Take the channel area of the gates on G off an extracted cell
channel = counted_channel_ff(folder, CELL, "G")

report("c_gate_ff", c_gate)
report("c_gate_net_ff", c_gate - channel)
