#!/usr/bin/env python3
"""Settling bench: node 8 steps from 1 nA to 10 nA, wide range."""

import sys

from surround import NODES, read_raw, vector
from surround.bench import pin_waveforms, report, run_dir
from surround.dynamic import capacitance, check_steady, level, settling_time

STEP = 10e-6      # edge of IPD8 in settling.sp
QUIET = 8e-6      # steady windows before the step and at the end
STEPPED = 8

folder = run_dir()
plots = read_raw(folder / "settling.raw")
if len(plots) != 4:
    sys.exit(f"settling.raw holds {len(plots)} plots, expected 4")
transient, *probes = plots

# band from the stepped pixel
time = vector(transient, "time")
outputs = pin_waveforms(transient)
end = time[-1]
before = level(time, outputs, STEP - QUIET, STEP)
final = level(time, outputs, end - QUIET, end)
change = final[STEPPED - 1] - before[STEPPED - 1]
tolerance = 0.01 * abs(change)
print(f"OUT{STEPPED} moves from {before[STEPPED - 1] * 1e9:.4f} nA to "
      f"{final[STEPPED - 1] * 1e9:.4f} nA, band {tolerance * 1e12:.1f} pA")

# check both ends are steady
check_steady(time, outputs, STEP - QUIET, STEP, tolerance / 2)
check_steady(time, outputs, end - QUIET, end, tolerance / 2)

# settle each output, then all together
each = [settling_time(time, outputs[n], STEP, tolerance, final[n]) for n in range(NODES)]
print("per output, us:", " ".join(f"{x * 1e6:.2f}" for x in each))
report("time_us", settling_time(time, outputs, STEP, tolerance, final) * 1e6)

# node capacitances
for name, plot, node in zip(("c_input_ff", "c_node_ff", "c_drain_ff"), probes,
                            ("v(iph8)", "v(xdut.n8)", "v(xdut.d8)")):
    frequency = vector(plot, "frequency").real
    report(name, capacitance(frequency, vector(plot, node))[0] * 1e15)
