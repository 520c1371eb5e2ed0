#!/usr/bin/env python3
"""Step bench of make bench: one pixel steps from 1 nA to amp at 10 us."""

import json
import os
import sys

import numpy as np

from surround import NODES, read_raw, vector
from surround.bench import pin_waveforms, report, run_dir
from surround.dynamic import level, settling_time

STEP = 10e-6      # edge of the stepped source in explore_step.sp
QUIET = 8e-6      # steady windows before the step and at the end

folder = run_dir()
node = int(float(os.environ.get("SIGNOFF_NODE", "1")))
plots = read_raw(folder / "explore_step.raw")
if len(plots) != 1:
    sys.exit(f"explore_step.raw holds {len(plots)} plots, expected 1")
time = vector(plots[0], "time").real
outputs = pin_waveforms(plots[0]).real

before = level(time, outputs, STEP - QUIET, STEP)
final = level(time, outputs, time[-1] - QUIET, time[-1])
for index in range(NODES):
    print(f"OUT{index + 1}  {before[index] * 1e9:9.4f} nA -> {final[index] * 1e9:9.4f} nA")
tolerance = 0.01 * abs(final[node - 1] - before[node - 1])
report("time_us", settling_time(time, outputs, STEP, tolerance, final) * 1e6)

profile = {"input": "step", "node": node, "outputs": final.tolist(), "before": before.tolist()}
(folder / "profile.json").write_text(json.dumps(profile))
np.savetxt(folder / "step.csv", np.column_stack([time, outputs.T]), delimiter=",",
           header="time_s," + ",".join(f"out{n}_a" for n in range(1, NODES + 1)))
