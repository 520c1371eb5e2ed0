# Diffusor array layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layout import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, PSD, VIA1, VIA2, box, label_pins,
                        new_cell, render, square)  # noqa: E402

GDS = "build/gds/diffusor_array.gds"
PNG = "doc/diffusor_array_layout.png"
NODES = 16


# nmos PCell at w=1u l=10u: fingers repeat every 10.38 um along x, each
# source and drain strip is 0.16 um of Metal1 centred 0.15 um into its gap
FINGER = 10.38
STRIP = 0.15
GATE_START = 0.34
GATE_LENGTH = 10.0

# tile geometry, um
PITCH = 116.0
ROW_PITCH = 2.70
RAIL = 0.24
FAR_GAP = 0.50          # rail to active on the side without gate contacts
PAD = (0.10, 0.36)      # gate contact band, out from the active edge
POLY_TAB = 0.38
STRAP = 0.30
TIE_OFFSET = 0.50       # tie centre to the outer rail centre

# Rows from the bottom, each between rails row and row + 1: group, fingers and
# the side of its gate contacts. Neighbouring rows share a rail, so the six
# lateral rows need seven rails, and rail 6 serves the vertical's lower device.
ROWS = [("L", 9, "top"), ("W", 11, "bottom"), ("W", 11, "top"), ("W", 11, "bottom"),
        ("W", 11, "top"), ("W", 11, "bottom"), ("V", 5, "top"), ("K", 10, "bottom"),
        ("K", 10, "top")]
RAILS = ["N", "B", "N", "B", "N", "B", "N", "X", "D", "X"]   # B is the next node
LATERALS = 6
GATE_NET = {"L": "VR", "W": "VRW", "V": "VG", "K": "VG"}

# strap positions, in tile coordinates
NODE_STRAP = -0.76
X_STRAP = 106.5
DRAIN_STRAP = 108.5
JOINERS = {"VG": -3.0, "VR": -3.8, "VRW": -4.6}



def rail_y(rail):
    return rail * ROW_PITCH


def active_y(row):
    """Bottom edge of a row's active."""
    if ROWS[row][2] == "top":
        return rail_y(row) + RAIL / 2 + FAR_GAP
    return rail_y(row + 1) - RAIL / 2 - FAR_GAP - 1.0


def contact_band(row, low, high):
    """A band on the contact side of a row, low to high um out from the active."""
    bottom = active_y(row)
    if ROWS[row][2] == "top":
        return bottom + 1.0 + low, bottom + 1.0 + high
    return bottom - high, bottom - low


# start the cell, stopping early when the kit is missing
layout, top, draw = new_cell("diffusor_array", "draw_array")



# make one nmos variant per finger count, one PCell call at a time
devices = {}
for fingers in sorted({row[1] for row in ROWS}):
    cell = layout.create_cell("nmos", "SG13_dev", {
        "model": "sg13_lv_nmos", "w": f"{fingers}u", "l": "10u", "ng": str(fingers)})
    if cell is None:
        sys.exit(f"draw_array: the SG13_dev nmos PCell failed at ng={fingers}")
    devices[fingers] = cell.cell_index()
print(f"draw_array: nmos PCells made with {sorted(devices)} fingers")


def draw_row(x0, row, dummy):
    """Place one multi-finger row, contact its gates and run its strips to rails.

    Even strips go to the upper rail and odd strips to the lower one. A dummy
    row ties its gates and every strip to the rail on its contact side.
    Returns the strip positions that land on each rail.
    """
    _, fingers, side = ROWS[row]
    y0 = active_y(row)
    top.insert(db.DCellInstArray(devices[fingers], db.DTrans(x0, y0)))
    pad_low, pad_high = contact_band(row, *PAD)
    pad_middle = (pad_low + pad_high) / 2
    tab_low, tab_high = contact_band(row, 0.0, POLY_TAB)

    # The gate tabs are kept short, because every um of gate metal beside the
    # node rails adds to the node capacitance.
    for j in range(fingers):
        center = x0 + j * FINGER + GATE_START + GATE_LENGTH / 2
        draw(GATPOLY, box(center - 0.45, tab_low, center + 0.45, tab_high))
        draw(CONT, square(center - 0.2, pad_middle, 0.16))
        if not dummy:
            draw(METAL1, box(center - 0.45, pad_low, center + 0.45, pad_high))
            draw(VIA1, square(center + 0.2, pad_middle, 0.19))
            low, high = sorted((pad_middle, y0 + 0.5))
            draw(METAL2, box(center + 0.05, low - 0.15, center + 0.35, high + 0.15))
            draw(VIA2, square(center + 0.2, y0 + 0.5, 0.19))
    if dummy:
        draw(METAL1, box(x0, pad_low, x0 + fingers * FINGER + 2 * STRIP, pad_high))

    # run each strip out to its rail, through a via where the rail is a node's
    landings = {}
    contact_rail = row + 1 if side == "top" else row
    for j in range(fingers + 1):
        if dummy:
            rail = contact_rail
        else:
            rail = row + 1 if j % 2 == 0 else row
        edge = y0 + 1.0 if rail == row + 1 else y0
        x = x0 + j * FINGER + STRIP
        draw(METAL1, box(x - 0.08, edge, x + 0.08, rail_y(rail)))
        if not dummy and rail <= LATERALS:
            draw(METAL1, square(x, rail_y(rail), 0.29))
            draw(VIA1, square(x, rail_y(rail), 0.19))
        landings.setdefault(rail, []).append(x)
    return landings


def draw_tile(index, kind):
    """kind is "node", "last" (dummy laterals) or "dummy" (every row a dummy)."""
    x0 = index * PITCH
    landings = {}
    for row in range(len(ROWS)):
        dummy = kind == "dummy" or (kind == "last" and row < LATERALS)
        for rail, xs in draw_row(x0, row, dummy).items():
            landings.setdefault(rail, []).extend(xs)

    # Node rails are on Metal2, which couples less to the substrate and to the
    # gate ends than Metal1 and took about 17 fF off each node. The series-node
    # and drain rails stay on Metal1 under their straps, and dummy rails run to
    # a VSS bar.
    straps = {"N": x0 + NODE_STRAP, "B": x0 + PITCH + NODE_STRAP,
              "X": x0 + X_STRAP, "D": x0 + DRAIN_STRAP}
    for rail, xs in landings.items():
        y = rail_y(rail)
        dummy = kind == "dummy" or (kind == "last" and rail < LATERALS)
        if dummy:
            x = straps["N"] if index == 0 else straps["B"]
        else:
            x = straps[RAILS[rail]]
        span = box(min(xs + [x]) - 0.15, y - RAIL / 2, max(xs + [x]) + 0.15, y + RAIL / 2)
        if dummy:
            draw(METAL1, span)
        elif rail <= LATERALS:
            draw(METAL2, span)
        else:
            draw(METAL1, span)
            draw(VIA1, square(x, y, 0.19))


# draw the tiles: a dummy at each end, the last node with dummy laterals
kinds = {0: "dummy", NODES: "last", NODES + 1: "dummy"}
for index in range(NODES + 2):
    draw_tile(index, kinds.get(index, "node"))
print(f"draw_array: {NODES + 2} tiles drawn at a {PITCH} um pitch")

# draw the substrate ties as plain layers, below and above the rows
left = JOINERS["VRW"] - 1.0
right = (NODES + 2) * PITCH + 0.5
bottom_tie = rail_y(0) - TIE_OFFSET
top_tie = rail_y(len(RAILS) - 1) + TIE_OFFSET
for y in (bottom_tie, top_tie):
    draw(ACTIV, box(left, y - 0.3, right, y + 0.3))
    draw(PSD, box(left - 0.2, y - 0.45, right + 0.2, y + 0.45))
    draw(METAL1, box(left, y - 0.13, right, y + 0.13))
    x = left + 0.5
    while x < right - 0.3:
        draw(CONT, square(x, y, 0.16))
        x += 2.0

# tie the dummy rails to VSS at the outer side of each dummy tile and after the last node
for x, high in ((NODE_STRAP, top_tie),
                ((NODES + 1) * PITCH + NODE_STRAP, rail_y(LATERALS - 1)),
                ((NODES + 2) * PITCH + NODE_STRAP, top_tie)):
    draw(METAL1, box(x - STRAP / 2, bottom_tie, x + STRAP / 2, high + RAIL / 2))

# run the node straps down past the bottom tie to their pins
edge_low = bottom_tie - 1.0
edge_high = top_tie + 1.0
pins = []
for n in range(1, NODES + 1):
    x = n * PITCH + NODE_STRAP
    draw(METAL2, box(x - STRAP / 2, edge_low, x + STRAP / 2, rail_y(LATERALS) + 0.2))
    pins.append((f"N{n}", METAL2, box(x - STRAP / 2, edge_low, x + STRAP / 2, edge_low + 0.6)))

# join the two series-node rails, and run the drain straps up to their pins
low_x, high_x = [rail for rail, net in enumerate(RAILS) if net == "X"]
drain = RAILS.index("D")
for n in range(1, NODES + 1):
    x = n * PITCH + X_STRAP
    draw(METAL2, box(x - STRAP / 2, rail_y(low_x) - 0.2, x + STRAP / 2, rail_y(high_x) + 0.2))
    x = n * PITCH + DRAIN_STRAP
    draw(METAL2, box(x - STRAP / 2, rail_y(drain) - 0.2, x + STRAP / 2, edge_high))
    pins.append((f"D{n}", METAL2, box(x - STRAP / 2, edge_high - 0.6, x + STRAP / 2, edge_high)))

# run a Metal3 gate bus over each row, joined per net on Metal2 at the left end
spans = {}
for row, (group, fingers, _) in enumerate(ROWS):
    net = GATE_NET[group]
    last = NODES - 1 if row < LATERALS else NODES
    y = active_y(row) + 0.5
    draw(METAL3, box(JOINERS[net] - STRAP / 2, y - 0.15, last * PITCH + fingers * FINGER, y + 0.15))
    draw(VIA2, square(JOINERS[net], y, 0.19))
    spans.setdefault(net, []).append(y)
for net, x in JOINERS.items():
    joiner = box(x - STRAP / 2, min(spans[net]) - 0.25, x + STRAP / 2, max(spans[net]) + 0.25)
    draw(METAL2, joiner)
    pins.append((net, METAL2, joiner))

# label the pins in the top cell
pins.append(("VSS", METAL1, box(left, bottom_tie - 0.13, left + 2.0, bottom_tie + 0.13)))
label_pins(draw, pins)

# write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print(f"draw_array: wrote {GDS}, {size.width():.2f} um by {size.height():.2f} um")

# render the left end (joiners, dummy tile, node 1) for the documents
region = db.DBox(left - 0.5, edge_low - 0.5, 2 * PITCH + 8.0, edge_high + 0.5)
render(GDS, PNG, region, 2000)
print(f"draw_array: wrote {PNG}")
