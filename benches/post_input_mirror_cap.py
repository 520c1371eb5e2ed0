#!/usr/bin/env python3
"""Input mirror gate line capacitance at 100 MHz."""

import sys
from pathlib import Path

from surround import read_raw, vector
from surround.bench import report, run_dir
from surround.dynamic import capacitance
from surround.netlist import NetlistError, counted_channel

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "input_mirror.spice"
CELL = "input_mirror"

folder = run_dir()
plots = read_raw(folder / "input_mirror_cap.raw")
if len(plots) != 2:
    sys.exit(f"input_mirror_cap.raw holds {len(plots)} plots, expected 2")
operating_point, probe = plots

# show the operating point
names = {"IN": "v(in)", "G": "v(xdut.g)", "FD": "v(xdut.fd)", "VSN": "v(vsn)", "VDD": "v(vdd)"}
levels = {label: vector(operating_point, name)[0].real for label, name in names.items()}
print("operating point, V:", " ".join(f"{label} {value:.4f}" for label, value in levels.items()))

# Refuse a pixel out of its normal state, because its gate line load is not the one signed off.
if not levels["VSN"] < levels["G"] < levels["IN"] < levels["VDD"]:
    sys.exit("the pixel is not in its normal state: expected VSN < G < IN < VDD")

# read the probe as a capacitance
frequency = vector(probe, "frequency").real
c_gate = capacitance(frequency, vector(probe, "v(xdut.g)"))[0] * 1e15

# Take the channel area of the gates on G off an extracted cell
cells = folder / "cells.spice"
if not cells.is_file():
    sys.exit(f"{cells} is missing, so the simulated view of {CELL} is unknown")
try:
    view, area, channel = counted_channel(cells.read_text(errors="replace"), SCHEMATIC.read_text(), CELL, "G")
except (OSError, NetlistError) as error:
    sys.exit(f"cannot read the gates on G: {error}")
print(f"{CELL} {view}: {area * 1e12:.2f} um2 of channel on G, {channel:.3f} fF taken off")

report("c_gate_ff", c_gate)
report("c_gate_net_ff", c_gate - channel)
