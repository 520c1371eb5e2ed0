# Output mirror layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layout import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, box, label_pins, new_cell, square  # noqa: E402

GDS = "build/gds/output_mirror.gds"


# pmos PCell at w=1.6u l=12.5u: strips repeat every 12.88 um along x, each
# 0.16 um of Metal1 centred 0.15 um into its end of the active
FINGER = 12.88
STRIP = 0.15
GATE_START = 0.34
GATE_LENGTH = 12.5
PAIR_WIDTH = 1.6
SEGMENT = 2 * FINGER + 2 * STRIP     # active of two fingers

# placement, um
GAP = 0.5                  # between the three pair segments
PAIR_Y = 1.3               # bottom of the pair's active
RAIL = 0.26
BRIDGE = (0.07, 0.2)       # gate bridges, above the pair's active
PAD = (0.13, 0.43)         # poly under the diode contacts
TIE_GAP = 3.0              # pair's active to the n-well tie
UPPER_Y = PAIR_Y + PAIR_WIDTH + 1.5   # bottom of the cascode and the steering device
CASCODE_X = 1.5            # cascode active's right end, past the pair's middle strip
STEER_GAP = 0.5            # steering active to cascode active



# start the cell, stopping early when the kit is missing
layout, top, draw = new_cell("output_mirror", "draw_output_mirror")



def make(name, **params):
    cell = layout.create_cell("pmos", "SG13_dev", {"model": "sg13_lv_pmos", **params})
    if cell is None:
        sys.exit(f"draw_output_mirror: the SG13_dev pmos PCell failed for {name} ({params})")
    return cell


def insert(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))


# make the PCell variants, one call at a time
finger = make("pair finger", w="1.6u", l="12.5u", ng="1")
copy = make("XPC", w="3.2u", l="12.5u", ng="2")
cascode = make("XPCC", w="3u", l="0.5u", ng="1")
steer = make("XPS", w="0.3u", l="2u", ng="1")
print("draw_output_mirror: pmos PCells made for the pair, XPCC and XPS")

# Place the pair as dummy XP | XPC XPC | XP dummy. Each XP finger shares its
# source strip with a dummy, and its drain faces a gap, because a drain on Dn
# next to a VDD or pc strip cannot share the diffusion.
left = GAP
middle = left + SEGMENT + GAP
right = middle + SEGMENT + GAP
insert(finger, left, PAIR_Y)
insert(finger, left + FINGER, PAIR_Y)
insert(copy, middle, PAIR_Y)
insert(finger, right, PAIR_Y)
insert(finger, right + FINGER, PAIR_Y)
pair_end = right + SEGMENT
pair_top = PAIR_Y + PAIR_WIDTH


def strip_x(segment, index):
    return segment + index * FINGER + STRIP


def gate_span(segment, index):
    start = segment + index * FINGER + GATE_START
    return start, start + GATE_LENGTH


drain_left = strip_x(left, 2)
drain_right = strip_x(right, 0)
center = strip_x(middle, 1)
vdd_strips = [strip_x(left, 0), strip_x(left, 1), strip_x(middle, 0), strip_x(middle, 2),
              strip_x(right, 1), strip_x(right, 2)]

# Bridge the four gates on Dn with minimum-width poly close to the gate ends.
# Every um2 of poly on Dn adds 87 aF in the extraction, so only the diode
# contacts get a full pad.
gates = [gate_span(left, 1), gate_span(middle, 0), gate_span(middle, 1), gate_span(right, 0)]
for (_, end), (start, _) in zip(gates, gates[1:]):
    draw(GATPOLY, box(end - 0.2, pair_top + BRIDGE[0], start + 0.2, pair_top + BRIDGE[1]))

# The diode joins gate and drain on the spot: each XP drain strip runs up over
# a poly contact on the bridge, so Dn needs no wire of its own.
pad_low, pad_high = pair_top + PAD[0], pair_top + PAD[1]
contact_y = (pad_low + pad_high) / 2
for x in (drain_left, drain_right):
    draw(GATPOLY, box(x - 0.15, pad_low, x + 0.15, pad_high))
    draw(CONT, square(x, contact_y, 0.16))
    draw(METAL1, box(x - 0.08, pair_top, x + 0.08, contact_y + 0.13))

# Place the VDD rail on an n-well tie 3 um below the pair. With the rail 0.5 um
# from the 50 um of gate ends on Dn, its fringe put about 1 fF more on Dn.
tie_high = PAIR_Y - TIE_GAP
tie_low = tie_high - 0.36
rail_y = (tie_low + tie_high) / 2
draw(ACTIV, box(left, tie_low, pair_end, tie_high))
draw(METAL1, box(left, rail_y - RAIL / 2, pair_end, rail_y + RAIL / 2))
x = left + 0.4
while x < pair_end - 0.2:
    draw(CONT, square(x, rail_y, 0.16))
    x += 1.0

# run the source strips down to the rail
for x in vdd_strips:
    draw(METAL1, box(x - 0.08, rail_y, x + 0.08, PAIR_Y))

# tie each dummy gate to the rail through a contact below the active
for start, end in (gate_span(left, 0), gate_span(right, 1)):
    x = (start + end) / 2
    draw(GATPOLY, box(x - 0.3, PAIR_Y - 0.47, x + 0.3, PAIR_Y))
    draw(CONT, square(x, PAIR_Y - 0.32, 0.16))
    draw(METAL1, box(x - 0.3, rail_y, x + 0.3, PAIR_Y - 0.19))

# Place XPCC turned by 90 degrees above the pair's middle strip, so that its
# source strip lies along the bottom and its drain strip (OUT) along the top.
cascode_right = center + CASCODE_X
cascode_left = cascode_right - 3.0
insert(cascode, cascode_right, UPPER_Y, rotation=1)
draw(METAL1, box(center - 0.08, pair_top, center + 0.08, UPPER_Y + 0.23))
gate_y = UPPER_Y + 0.59
draw(GATPOLY, box(cascode_right, gate_y - 0.25, cascode_right + 0.53, gate_y + 0.25))
draw(CONT, square(cascode_right + 0.38, gate_y, 0.16))
vcpo_pad = box(cascode_right + 0.3, gate_y - 0.13, cascode_right + 0.8, gate_y + 0.13)
draw(METAL1, vcpo_pad)

# place XPS to the left of XPCC and join its source to pc
steer_x = cascode_left - STEER_GAP - 2.68
insert(steer, steer_x, UPPER_Y)
draw(METAL1, box(steer_x + 2.45, UPPER_Y + 0.07, cascode_left + 0.2, UPPER_Y + 0.23))
steer_gate = steer_x + 1.34
draw(GATPOLY, box(steer_gate - 0.34, UPPER_Y + 0.3, steer_gate + 0.34, UPPER_Y + 0.67))
draw(CONT, square(steer_gate, UPPER_Y + 0.52, 0.16))
pstrb_pad = box(steer_gate - 0.34, UPPER_Y + 0.39, steer_gate + 0.34, UPPER_Y + 0.65)
draw(METAL1, pstrb_pad)

# Cover every PMOS with one pSD and one n-well, because the PCells' own
# shapes leave gaps below the layer spacings.
upper_top = UPPER_Y + 1.18
draw(PSD, box(left - 0.18, PAIR_Y - 0.3, pair_end + 0.18, upper_top + 0.18))
well_top = upper_top + 0.36
draw(NWELL, box(0, tie_low - 0.3, pair_end + GAP, well_top))

# VSS rail on a substrate tie above the well
substrate_low = well_top + 0.4
substrate_high = substrate_low + 0.36
vss_y = (substrate_low + substrate_high) / 2
draw(ACTIV, box(left, substrate_low, pair_end, substrate_high))
draw(PSD, box(left - 0.2, substrate_low - 0.15, pair_end + 0.2, substrate_high + 0.15))
draw(METAL1, box(left, vss_y - RAIL / 2, pair_end, vss_y + RAIL / 2))
x = left + 0.4
while x < pair_end - 0.2:
    draw(CONT, square(x, vss_y, 0.16))
    x += 1.0

# run the XPS drain up to VSS
draw(METAL1, box(steer_x + 0.07, UPPER_Y, steer_x + 0.23, vss_y))

# label the pins in the top cell
pins = [
    ("D", box(drain_left - 0.08, pair_top, drain_left + 0.08, contact_y + 0.13)),
    ("OUT", box(cascode_left + 0.5, UPPER_Y + 0.95, cascode_right - 0.5, UPPER_Y + 1.11)),
    ("VCPO", vcpo_pad),
    ("PSTRB", pstrb_pad),
    ("VDD", box(left, rail_y - RAIL / 2, left + 2.0, rail_y + RAIL / 2)),
    ("VSS", box(left, vss_y - RAIL / 2, left + 2.0, vss_y + RAIL / 2)),
]
label_pins(draw, [(name, METAL1, shape) for name, shape in pins])

# write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print(f"draw_output_mirror: wrote {GDS}, {size.width():.2f} um by {size.height():.2f} um")
