#!/usr/bin/env python3
"""Pin change bench: RANGE, SMOOTH and RAW changed under the edge input, 1.08 V corner."""

import sys

import numpy as np

from surround import NODES, read_raw, vector
from surround.bench import pin_waveforms, report, run_dir
from surround.dynamic import change_settling

EDGE_HEIGHT = 8e-9          # 10 nA against 2 nA
QUIET = 8e-6                # steady window before each next change
CHANGES = (                 # name, time of the change, time of the next one (pin_change.sp)
    ("wide", 20e-6, 80e-6),
    ("narrow", 80e-6, 140e-6),
    ("smooth_on", 140e-6, 200e-6),
    ("smooth_off", 200e-6, 260e-6),
    ("raw_on", 260e-6, 320e-6),
    ("raw_off", 320e-6, 380e-6),
)
CLAMPS = [f"i(@n.xdut.xin{n}.xcl.nsg13_lv_pmos[ids])" for n in range(1, NODES + 1)]

folder = run_dir()
plots = read_raw(folder / "pin_change.raw")
if len(plots) != 1:
    sys.exit(f"pin_change.raw holds {len(plots)} plots, expected 1")
transient = plots[0]
time = vector(transient, "time").real
outputs = pin_waveforms(transient).real

# check that each pin sits where the change plan puts it
vdd = vector(transient, "v(vdd)").real[0]
for pin, high in (("range", (20e-6, 80e-6)), ("smooth", (140e-6, 200e-6)), ("raw", (260e-6, 320e-6))):
    wave = vector(transient, f"v({pin})").real
    inside = (time > high[0] + 1e-6) & (time < high[1] - 1e-6)
    if not (np.all(wave[inside] > 0.9 * vdd) and np.all(wave[~inside & (np.abs(time - high[0]) > 1e-6)
                                                          & (np.abs(time - high[1]) > 1e-6)] < 0.1 * vdd)):
        sys.exit(f"pin {pin.upper()} does not follow the change plan")

# settle every output after each change
tolerance = 0.01 * EDGE_HEIGHT
times = {}
for name, start, stop in CHANGES:
    each = [change_settling(time, output, start, stop, tolerance, QUIET) * 1e6 for output in outputs]
    print(f"{name}, per output, us: " + " ".join(f"{value:.1f}" for value in each))
    times[name] = max(each)
    print(f"{name}: every output within {tolerance * 1e12:.0f} pA after {times[name]:.2f} us", flush=True)
    report(f"{name}_us", times[name])
report("range_settling_us", max(times["wide"], times["narrow"]))
report("mode_settling_us", max(times[name] for name in ("smooth_on", "smooth_off", "raw_on", "raw_off")))

# largest clamp current of any pixel over the whole run
clamps = np.array([vector(transient, name).real for name in CLAMPS])
if not np.all(np.isfinite(clamps)):
    sys.exit("the clamp branch currents are not finite")
peak = np.abs(clamps).max(axis=1)
worst = int(np.argmax(peak))
print(f"largest clamp current {peak[worst] * 1e9:.4g} nA in pixel {worst + 1}")
report("clamp_peak_na", peak[worst] * 1e9)
