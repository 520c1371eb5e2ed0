#!/usr/bin/env python3
"""Startup bench: EN rises with the edge input applied, wide range."""

from surround import last_plot, vector
from surround.bench import pin_waveforms, report, run_dir
from surround.dynamic import startup_settling

EDGE = 10e-9 - 2e-9     # input edge height in startup.sp
QUIET = 50e-6           # steady window at the end

folder = run_dir()
transient = last_plot(folder / "startup.raw", "transient")

# settling within 1% of the edge after EN rises
startup = startup_settling(vector(transient, "time"), vector(transient, "v(en)"), pin_waveforms(transient),
                           0.01 * EDGE, QUIET)
print("final outputs, nA:", " ".join(f"{x * 1e9:.3f}" for x in startup.final))
print(f"EN crosses half swing at {startup.enable * 1e6:.4f} us")
print("per output, us:", " ".join(f"{x * 1e6:.1f}" for x in startup.each))
report("time_us", startup.settled * 1e6)
