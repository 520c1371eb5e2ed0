#!/usr/bin/env python3
"""Dark start-up bench: EN rises with nodes 1 to 8 dark, wide range."""

import sys

import numpy as np

from surround import last_plot, vector
from surround.bench import PIN_VOLTAGES, pin_waveforms, report, run_dir
from surround.dynamic import drift, startup_settling

BAND = 80e-12       # settling band around the final outputs
QUIET = 50e-6       # steady window at the end
PIN_DRIFT = 1e-3    # largest move of a photodiode pin over the steady window, in volts

folder = run_dir()
transient = last_plot(folder / "startup_dark.raw", "transient")
time = vector(transient, "time").real
pins = np.array([vector(transient, name).real for name in PIN_VOLTAGES])

# check the pins have stopped
# A dark pin starts at VSS and charges on the dark-level current alone. The
# outputs stay flat until it reaches the input diode, hundreds of microseconds
# later at ss_cold, so steady outputs alone do not show a settled row.
end = time[-1]
print("pins at the end, V:", " ".join(f"{x:.4f}" for x in pins[:, -1]), flush=True)
moved = drift(time, pins, end - QUIET, end)
worst = int(np.argmax(moved))
if moved[worst] > PIN_DRIFT:
    sys.exit(f"IPH{worst + 1} still moves by {moved[worst] * 1e3:.1f} mV over the last {QUIET * 1e6:g} us, "
             f"more than {PIN_DRIFT * 1e3:g} mV, so the row has not settled by the end of the run")

# settling within the band after EN rises
startup = startup_settling(time, vector(transient, "v(en)").real, pin_waveforms(transient).real, BAND, QUIET)
print("final outputs, nA:", " ".join(f"{x * 1e9:.3f}" for x in startup.final), flush=True)
print(f"EN crosses half swing at {startup.enable * 1e6:.4f} us")
print("per output, us:", " ".join(f"{x * 1e6:.1f}" for x in startup.each), flush=True)
report("time_us", startup.settled * 1e6)
