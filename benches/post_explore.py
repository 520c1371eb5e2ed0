#!/usr/bin/env python3
"""Operating-point bench of make bench: outputs, and lambda for an impulse."""

import json
import os

import numpy as np

from surround import FitError, fit_space_constant
from surround.bench import impulse_inputs, load_runs, report, run_dir
from surround.ladder import NODES

INPUTS = {"0": "impulse", "1": "edge", "2": "uniform"}

folder = run_dir()
kind = INPUTS[str(int(float(os.environ.get("SIGNOFF_INPUT", "0"))))]
node = int(float(os.environ.get("SIGNOFF_NODE", "1")))
amplitude = float(os.environ.get("SIGNOFF_AMP", "1e-8"))
zero, driven = load_runs(folder / "explore.raw", 2)

if kind == "impulse":
    inputs = impulse_inputs(node, amplitude)
elif kind == "edge":
    inputs = np.where(np.arange(1, NODES + 1) <= 8, 2e-9, 10e-9)
else:
    inputs = np.full(NODES, amplitude)

# the zero run takes out the dark offset of an impulse; edge and uniform runs keep it
outputs = driven - zero if kind == "impulse" else driven
for index in range(NODES):
    print(f"OUT{index + 1}  {outputs[index] * 1e9:9.4f} nA")

profile = {"input": kind, "node": node, "inputs": inputs.tolist(), "outputs": outputs.tolist()}
if kind == "impulse":
    try:
        fit = fit_space_constant(outputs, inputs, driven=node)
        report("lambda", fit.space_constant)
        report("alpha", fit.alpha)
        profile.update(alpha=fit.alpha, space_constant=fit.space_constant)
    except FitError as error:
        print(f"no fit: {error}")
report("sum_na", outputs.sum() * 1e9)
(folder / "profile.json").write_text(json.dumps(profile))
