#!/usr/bin/env python3
"""Dark pixel bench: node 8 steps from zero in a dark row, wide range."""

import sys

from surround import read_raw, vector
from surround.bench import pin_outputs, pin_waveforms, report, run_dir
from surround.dynamic import check_steady, level, settling_time

STEP = 500e-6     # edge of IPD8 in dark_pixel.sp
QUIET = 8e-6      # steady windows before the step and at the end
STEPPED = 8
STEPS = (("1n", "1 nA"), ("10n", "10 nA"))

folder = run_dir()
plots = read_raw(folder / "dark_pixel.raw")
if len(plots) != 1 + len(STEPS):
    sys.exit(f"dark_pixel.raw holds {len(plots)} plots, expected {1 + len(STEPS)}")
dark, *transients = plots

# show the dark row
idle = pin_outputs(dark)
print("dark outputs, pA:", " ".join(f"{x * 1e12:.2f}" for x in idle))
print(f"dark IPH8 at {vector(dark, 'v(iph8)')[-1].real:.4f} V", flush=True)

for (label, height), transient in zip(STEPS, transients):
    time = vector(transient, "time").real
    output = pin_waveforms(transient)[STEPPED - 1].real
    end = time[-1]

    # set the band from the final OUT8
    before = level(time, output, STEP - QUIET, STEP)
    final = level(time, output, end - QUIET, end)
    tolerance = 0.01 * abs(final)
    print(f"{height} step: OUT{STEPPED} moves from {before * 1e12:.2f} pA to {final * 1e9:.4f} nA, "
          f"band {tolerance * 1e12:.2f} pA, IPH8 ends at {vector(transient, 'v(iph8)')[-1].real:.4f} V",
          flush=True)

    # check both ends are steady
    check_steady(time, output, STEP - QUIET, STEP, tolerance / 2)
    check_steady(time, output, end - QUIET, end, tolerance / 2)

    report(f"time_{label}_us", settling_time(time, output, STEP, tolerance, [final]) * 1e6)
