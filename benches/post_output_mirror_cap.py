#!/usr/bin/env python3
"""Output mirror Dn capacitance at 100 MHz."""

import sys
from pathlib import Path

from surround import read_raw, vector
from surround.bench import report, run_dir
from surround.dynamic import capacitance
from surround.netlist import NetlistError, flat_devices, read_subcircuits, simulated_views

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "output_mirror.spice"
CELL = "output_mirror"
CHANNEL_AREA_CAP = 87.433e-6     # F/m2, the kit's Magic poly area capacitance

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

# find the netlist of the output mirror that the run simulated
cells = folder / "cells.spice"
if not cells.is_file():
    sys.exit(f"{cells} is missing, so the simulated view of {CELL} is unknown")
view = simulated_views(cells.read_text(errors="replace")).get(CELL)
if view is None:
    sys.exit(f"{cells} holds no {CELL}")

# Take the channel area of the gates on Dn off an extracted cell. The kit's
# Magic rules count every channel again as poly area over the well, on top of
# the gate capacitance that the transistor model already carries.
channel = 0.0
if view != "schematic":
    try:
        devices = flat_devices(read_subcircuits(SCHEMATIC.read_text()), CELL)
        area = sum(device.size("w") * device.size("l") for device in devices if device.gate.lower() == "d")
    except (OSError, NetlistError) as error:
        sys.exit(f"cannot read the gates on Dn: {error}")
    if area <= 0:
        sys.exit(f"{SCHEMATIC.name} has no gate on D")
    channel = CHANNEL_AREA_CAP * area * 1e15
    print(f"{CELL} extracted ({view}): {area * 1e12:.2f} um2 of channel on Dn, {channel:.3f} fF taken off")
else:
    print(f"{CELL} schematic: nothing taken off")

report("c_d_ff", c_d)
report("c_d_net_ff", c_d - channel)
