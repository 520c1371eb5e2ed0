#!/usr/bin/env python3
"""Fit the profile of a make bench run and plot it."""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surround import FitError, fit_space_constant, plot_profile  # noqa: E402


def find_run(name):
    runs = ROOT / "runs"
    if not name:
        sys.exit("make fit: name a run, for example RUN=last")
    if name == "last":
        folders = sorted(p for p in runs.glob("*") if p.is_dir()) if runs.is_dir() else []
        if not folders:
            sys.exit("make fit: there is no run under runs/ yet; start one with make bench")
        return folders[-1]
    folder = Path(name) if Path(name).is_dir() else runs / name
    if not folder.is_dir():
        sys.exit(f"make fit: no run folder {name}")
    return folder


def main():
    folder = find_run(sys.argv[1] if len(sys.argv) > 1 else "")
    profiles = sorted(folder.glob("signoff/**/profile.json"))
    if len(profiles) != 1:
        sys.exit(f"make fit: {folder.name} holds {len(profiles)} profiles, expected one")
    profile = json.loads(profiles[0].read_text())
    if profile["input"] != "impulse":
        sys.exit(f"make fit: {folder.name} is a {profile['input']} run; the fit needs an impulse")

    inputs, outputs = np.array(profile["inputs"]), np.array(profile["outputs"])
    try:
        fit = fit_space_constant(outputs, inputs, driven=profile["node"])
    except FitError as error:
        sys.exit(f"make fit: {error}")
    print(f"run {folder.name}")
    print(f"lambda {fit.space_constant:.3f} nodes, alpha {fit.alpha:.3f}, nodes used {fit.nodes_used}")
    picture = plot_profile(outputs, inputs, fit, folder / "profile.png", f"{folder.name} (schematic)")
    print(f"wrote {Path(picture).relative_to(ROOT)}")


if __name__ == "__main__":
    main()
