#!/usr/bin/env python3
"""Startup bench: EN rises with the edge input applied, wide range."""

from surround import NODES, last_plot, vector
from surround.bench import pin_waveforms, report, run_dir
from surround.dynamic import check_steady, crossing_time, level, settling_time

EDGE = 10e-9 - 2e-9     # input edge height in startup.sp
QUIET = 50e-6           # steady window at the end

folder = run_dir()
transient = last_plot(folder / "startup.raw", "transient")
time = vector(transient, "time")
enable = vector(transient, "v(en)")
outputs = pin_waveforms(transient)

# band around the final outputs
tolerance = 0.01 * EDGE
end = time[-1]
final = level(time, outputs, end - QUIET, end)
check_steady(time, outputs, end - QUIET, end, tolerance / 2)
print("final outputs, nA:", " ".join(f"{x * 1e9:.3f}" for x in final))

# time from the enable edge
start = crossing_time(time, enable, 0.5 * (enable[0] + enable[-1]))
each = [settling_time(time, outputs[n], start, tolerance, final[n]) for n in range(NODES)]
print(f"EN crosses half swing at {start * 1e6:.4f} us")
print("per output, us:", " ".join(f"{x * 1e6:.1f}" for x in each))
report("time_us", settling_time(time, outputs, start, tolerance, final) * 1e6)
