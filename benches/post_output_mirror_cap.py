#!/usr/bin/env python3
"""Output mirror Dn capacitance at 100 MHz."""

import sys
from pathlib import Path

from surround import read_raw, vector
from surround.bench import report, run_dir
from surround.dynamic import capacitance
from surround.netlist import NetlistError, counted_channel

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "output_mirror.spice"
CELL = "output_mirror"

folder = run_dir()
plots = read_raw(folder / "output_mirror_cap.raw")
if len(plots) != 2:
    sys.exit(f"output_mirror_cap.raw holds {len(plots)} plots, expected 2")
operating_point, probe = plots

# show the bias levels
levels = {name: vector(operating_point, f"v({name})")[0].real for name in ("d", "vcpo", "pstrb")}
print("operating point, V:", " ".join(f"{name.upper()} {value:.4f}" for name, value in levels.items()))

# read the probe as a capacitance
frequency = vector(probe, "frequency").real
c_d = capacitance(frequency, vector(probe, "v(d)"))[0] * 1e15

# Take the channel area of the gates on Dn off an extracted cell
cells = folder / "cells.spice"
if not cells.is_file():
    sys.exit(f"{cells} is missing, so the simulated view of {CELL} is unknown")
try:
    view, area, channel = counted_channel(cells.read_text(errors="replace"), SCHEMATIC.read_text(), CELL, "D")
except (OSError, NetlistError) as error:
    sys.exit(f"cannot read the gates on Dn: {error}")
print(f"{CELL} {view}: {area * 1e12:.2f} um2 of channel on Dn, {channel:.3f} fF taken off")

report("c_d_ff", c_d)
report("c_d_net_ff", c_d - channel)
