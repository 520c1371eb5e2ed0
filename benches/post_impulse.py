#!/usr/bin/env python3
"""Impulse bench: fit lambda_narrow and lambda_wide."""

import json

from surround import fit_space_constant
from surround.bench import impulse_inputs, load_runs, report, run_dir

AMPLITUDE = 10e-9
folder = run_dir()
zero_narrow, pulse_narrow, zero_wide, pulse_wide = load_runs(folder / "impulse.raw", 4)
inputs = impulse_inputs(1, AMPLITUDE)

profiles = {}
for label, zero, pulse in (("narrow", zero_narrow, pulse_narrow), ("wide", zero_wide, pulse_wide)):
    outputs = pulse - zero
    fit = fit_space_constant(outputs, inputs, driven=1)
    print(f"{label}: alpha {fit.alpha:.3f}, nodes {fit.nodes_used}, rms {fit.residual_rms:.3f}")
    report(f"lambda_{label}", fit.space_constant)
    profiles[label] = {"inputs": inputs.tolist(), "outputs": outputs.tolist(), "driven": 1}

(folder / "profiles.json").write_text(json.dumps(profiles))
