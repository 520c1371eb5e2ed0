# Input mirror layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layout import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, box, label_pins,
                        new_cell, square)  # noqa: E402

GDS = "build/gds/input_mirror.gds"


# A PCell's source and drain strips are 0.16 um of Metal1, the first centred
# 0.15 um into the active and the next one a gate length plus 0.38 um on.
STRIP = 0.15
GATE_START = 0.34
CONTACT_TO_GATE = 0.38

# mirror segment: nmos w=24u l=0.13u ng=4, fingers every 0.51 um, 6 um of active
SEGMENT = {"model": "sg13_lv_nmos", "w": "24u", "l": "0.13u", "ng": "4"}
SEGMENT_FINGERS = 4
SEGMENT_HEIGHT = 6.0
FINGER = 0.51
OUTER = (0, 2, 4)
INNER = (1, 3)

# array geometry, um
SEGMENT_PITCH = 3.0
ROW_PITCH = 7.25
STRAP = (-0.50, -0.20)            # outer strap band, below each row's active
GATE_BAND = (6.18, 6.48)          # poly band above each row's active
GATE_LINE = (6.20, 6.46)          # its Metal1 line
TRACKS = {"A": 1.2, "B": 3.0, "C": 4.8, "K": 3.0}
ORDER = "ABCCBA"                  # positions 1 to 6, the same in every row, which reads the same both ways
STACK_ROWS = 8
K_ROW = STACK_ROWS
K_POSITIONS = (2, 3, 4, 5, 6)
LEFT_TIE = -1.0
RIGHT_TIE = 24.3
G_JOINER = 22.17
VSN_DROP = 21.4

# cascodes below positions 4 to 6
CASCODE = {"model": "sg13_lv_nmos", "w": "8u", "l": "0.5u", "ng": "1"}
CASCODE_TOP = -0.9
CASCODES = {"CC": 12.0, "CS": 13.6, "BC": 15.0, "AC": 18.0}

# horizontal Metal2 lines of the cascode band
IN_LINE = -4.0
N_LINE = -2.5
OUT_LINE = -5.0
DK_LINE = -6.0

# bias bus at the bottom, one Metal2 line each
BUS = ["VDD", "VSS", "VCN", "VCNC", "CSTR", "ENB", "VSN", "VFN", "VPB", "VCP", "PREB"]
BUS_TOP = -10.2
BUS_PITCH = 0.6
BUS_LEFT = -1.6
BUS_RIGHT = 47.0



def bus_y(net):
    return BUS_TOP - BUS_PITCH * BUS.index(net)


def row_y(row):
    return row * ROW_PITCH


def position_x(position):
    return position * SEGMENT_PITCH


# start the cell, stopping early when the kit is missing
layout, top, draw = new_cell("input_mirror", "draw_input_mirror")
pins = []



# make each device variant once, one PCell call at a time
variants = {}


def place(kind, params, x, y):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            sys.exit(f"draw_input_mirror: the SG13_dev {kind} PCell failed at {params}")
        variants[key] = cell.cell_index()
    top.insert(db.DCellInstArray(variants[key], db.DTrans(x, y)))


def mos(kind, w, l, x, y):
    """A one-finger device; returns the centres of its left and right strips."""
    place(kind, {"model": f"sg13_lv_{kind}", "w": w, "l": l, "ng": "1"}, x, y)
    length = float(l.rstrip("u"))
    return x + STRIP, x + STRIP + length + CONTACT_TO_GATE


def strip(x, y1, y2):
    draw(METAL1, box(x - 0.08, y1, x + 0.08, y2))


def via1(x, y):
    draw(METAL1, box(x - 0.105, y - 0.145, x + 0.105, y + 0.145))
    draw(VIA1, square(x, y, 0.19))


def via_stack(x, y):
    """Metal1 to Metal3 at one place."""
    via1(x, y)
    draw(METAL2, box(x - 0.30, y - 0.15, x + 0.30, y + 0.15))
    draw(VIA2, square(x, y, 0.19))


def metal2_line(x1, x2, y):
    draw(METAL2, box(x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15))


def metal3_line(x, y1, y2):
    draw(METAL3, box(x - 0.15, y1 - 0.15, x + 0.15, y2 + 0.15))


def to_bus(x, y, net, metal=METAL1):
    """Run from (x, y) straight down to a bus line, on Metal1 or Metal3."""
    if metal == METAL1:
        draw(METAL1, box(x - 0.13, bus_y(net), x + 0.13, y))
        via1(x, bus_y(net))
    else:
        metal3_line(x, bus_y(net), y)
        draw(VIA2, square(x, bus_y(net), 0.19))


def gate_contact(center, edge, side, width=0.13):
    """Poly pad and contact past one end of a finger; side is +1 above, -1 below.

    Returns the centre of a Metal1 pad large enough for a via.
    """
    near, far = edge + side * 0.18, edge + side * 0.48
    half = max(width, 0.30) / 2
    draw(GATPOLY, box(center - half, near, center + half, far))
    draw(CONT, square(center, edge + side * 0.33, 0.16))
    draw(METAL1, box(center - 0.13, edge + side * 0.20, center + 0.13, edge + side * 0.60))
    return center, edge + side * 0.40


def segment(position, row):
    """An active segment with its gate band on top and its outer strips on a strap."""
    x, y = position_x(position), row_y(row)
    place("nmos", SEGMENT, x, y)
    draw(GATPOLY, box(x + 0.25, y + GATE_BAND[0], x + 2.09, y + GATE_BAND[1]))
    for finger in range(SEGMENT_FINGERS):
        draw(CONT, square(x + GATE_START + 0.065 + finger * FINGER, y + 6.33, 0.16))
    for j in OUTER:
        strip(x + STRIP + j * FINGER, y + STRAP[0], y)
    draw(METAL1, box(x + 0.07, y + STRAP[0], x + 2.27, y + STRAP[1]))


def inner_track(left, right, row, height):
    """Join the inner strips of two segments of one row on a Metal2 track."""
    y = row_y(row) + height
    xs = [position_x(p) + STRIP + j * FINGER for p in (left, right) for j in INNER]
    for x in xs:
        via1(x, y)
    metal2_line(min(xs), max(xs), y)


def strap_stack(position, row):
    x = position_x(position) + 1.17
    y = row_y(row) + sum(STRAP) / 2
    via_stack(x, y)
    return x, y


def dummy(position, row, tie_x):
    """A segment with every terminal on VSS, its gate contacted below, tied across to a tie column."""
    x, y = position_x(position), row_y(row)
    place("nmos", SEGMENT, x, y)
    draw(GATPOLY, box(x + 0.25, y - 0.48, x + 2.09, y - 0.18))
    for finger in range(SEGMENT_FINGERS):
        draw(CONT, square(x + GATE_START + 0.065 + finger * FINGER, y - 0.33, 0.16))
    draw(METAL1, box(x + 0.07, y - 0.46, x + 2.27, y))
    draw(METAL1, box(tie_x, y - 0.46, x + 1.17, y - 0.20))


def gate_line(first, row):
    y = row_y(row)
    draw(METAL1, box(position_x(first) + 0.20, y + GATE_LINE[0], G_JOINER + 0.15, y + GATE_LINE[1]))
    draw(VIA1, square(G_JOINER, y + 6.33, 0.19))


def substrate_tie(x, y1, y2):
    draw(ACTIV, box(x - 0.3, y1, x + 0.3, y2))
    draw(PSD, box(x - 0.45, y1 - 0.15, x + 0.45, y2 + 0.15))
    draw(METAL1, box(x - 0.13, y1, x + 0.13, y2))
    y = y1 + 0.3
    while y < y2 - 0.2:
        draw(CONT, square(x, y, 0.16))
        y += 1.0


# draw the eight stack rows
# Each stack snakes up the rows. Row 0 takes it from its drain strap on the
# right half to the left half, row 1 takes it back, and so on, and the straps
# of one half join a row to the next on Metal3. The last row ends on VSN on the right.
for row in range(STACK_ROWS):
    for position in range(1, 7):
        segment(position, row)
    dummy(0, row, LEFT_TIE)
    dummy(7, row, RIGHT_TIE)
    gate_line(1, row)
    for stack in "ABC":
        left, right = [p + 1 for p, s in enumerate(ORDER) if s == stack]
        inner_track(left, right, row, TRACKS[stack])
    up_half = (1, 2, 3) if row % 2 == 0 else (4, 5, 6)
    if row < STACK_ROWS - 1:
        for position in up_half:
            x, y = strap_stack(position, row)
            _, y_next = strap_stack(position, row + 1)
            metal3_line(x, y, y_next)
print(f"draw_input_mirror: {STACK_ROWS} stack rows of {ORDER} between dummies")

# join the last row's right half to VSN and drop VSN to the bus
vsn_y = row_y(STACK_ROWS - 1) + sum(STRAP) / 2
draw(METAL1, box(position_x(4) + 0.07, row_y(STACK_ROWS - 1) + STRAP[0],
                 position_x(6) + 2.27, row_y(STACK_ROWS - 1) + STRAP[1]))
vsn_x, _ = strap_stack(6, STACK_ROWS - 1)
draw(METAL2, box(vsn_x - 0.30, vsn_y - 0.15, VSN_DROP + 0.15, vsn_y + 0.15))
draw(VIA2, square(VSN_DROP, vsn_y, 0.19))
to_bus(VSN_DROP, vsn_y, "VSN", METAL3)

# draw the follower sink row: K1 is the diode, K5 sits on VSN
for position in K_POSITIONS:
    segment(position, K_ROW)
dummy(1, K_ROW, LEFT_TIE)
dummy(7, K_ROW, RIGHT_TIE)
gate_line(K_POSITIONS[0], K_ROW)
k_y = row_y(K_ROW)
for j in INNER:
    strip(position_x(K_POSITIONS[0]) + STRIP + j * FINGER, k_y + SEGMENT_HEIGHT, k_y + GATE_LINE[0] + 0.1)
for first, second in ((K_POSITIONS[0], K_POSITIONS[1]), (K_POSITIONS[2], K_POSITIONS[3])):
    draw(METAL1, box(position_x(first) + 0.07, k_y + STRAP[0], position_x(second) + 2.27, k_y + STRAP[1]))
inner_track(K_POSITIONS[1], K_POSITIONS[2], K_ROW, TRACKS["K"])
inner_track(K_POSITIONS[3], K_POSITIONS[4], K_ROW, TRACKS["K"])
_, k_strap_y = strap_stack(K_POSITIONS[4], K_ROW)
metal3_line(vsn_x, vsn_y, k_strap_y)

# join every row's gate line on the Metal2 joiner above the right dummies
g_bottom = 3.5
draw(METAL2, box(G_JOINER - 0.15, g_bottom - 0.15, G_JOINER + 0.15, row_y(K_ROW) + 6.33 + 0.15))

# draw the substrate ties down both sides
tie_top = row_y(K_ROW) + GATE_LINE[1]
for x in (LEFT_TIE, RIGHT_TIE):
    substrate_tie(x, -9.5, tie_top)
    draw(METAL1, box(x - 0.13, bus_y("VSS"), x + 0.13, -9.5))
    via1(x, bus_y("VSS"))

# place the cascodes, sources up to the row 0 straps and gates down to the bus
gates = {"AC": "VCN", "BC": "VCN", "CC": "VCNC", "CS": "CSTR"}
cascode_bottom = CASCODE_TOP - 8.0
drains = {}
for name, x in CASCODES.items():
    place("nmos", CASCODE, x, cascode_bottom)
    source, drain = x + STRIP, x + STRIP + 0.5 + CONTACT_TO_GATE
    strip(source, CASCODE_TOP, STRAP[0] + 0.01)
    drains[name] = drain
    pad = gate_contact(x + GATE_START + 0.25, cascode_bottom, -1, 0.5)
    to_bus(pad[0], pad[1], gates[name])
strip(drains["CS"], bus_y("VDD"), cascode_bottom)
via1(drains["CS"], bus_y("VDD"))

# run IN and N to the right, and end OUT in a short stub
via1(drains["AC"], IN_LINE)
via1(drains["BC"], N_LINE)
via1(drains["CC"], OUT_LINE)
metal2_line(10.0, drains["CC"], OUT_LINE)
pins.append(("OUT", METAL2, box(9.85, OUT_LINE - 0.15, 10.45, OUT_LINE + 0.15)))

# place the ENB switches in one row, gates on one line
small_y = -8.0
small = {}
for name, x in (("PD3", 25.6), ("PD2", 26.9), ("PD1", 28.2), ("DKO", 29.5), ("NO", 30.8)):
    small[name] = mos("nmos", "0.3u", "0.13u", x, small_y)
    gate_contact(x + GATE_START + 0.065, small_y, -1)
small["FDO"] = mos("nmos", "0.3u", "0.5u", 32.1, small_y)
gate_contact(32.1 + GATE_START + 0.25, small_y, -1, 0.5)
draw(METAL1, box(25.75, small_y - 0.46, 33.0, small_y - 0.20))
to_bus(25.6 + GATE_START + 0.065, small_y - 0.46, "ENB")

# chain the power-down sink from the tie to the pin
top_y = small_y + 0.3
draw(METAL1, box(RIGHT_TIE, small_y, small["PD3"][0] + 0.08, top_y))
draw(METAL1, box(small["PD3"][1] - 0.08, small_y, small["PD2"][0] + 0.08, top_y))
draw(METAL1, box(small["PD2"][1] - 0.08, small_y, small["PD1"][0] + 0.08, top_y))
for x, y in ((small["PD1"][1], IN_LINE), (small["DKO"][0], IN_LINE), (small["DKO"][1], DK_LINE),
             (small["NO"][0], N_LINE), (small["NO"][1], IN_LINE)):
    strip(x, top_y, y)
    via1(x, y)

# place the floor sink and the follower on a gate line stub
fl_left, fl_right = mos("nmos", "3u", "1u", 27.0, 2.0)
draw(METAL1, box(RIGHT_TIE, 4.5, fl_left + 0.08, 4.8))
via1(fl_right, g_bottom)
pad = gate_contact(27.0 + GATE_START + 0.5, 2.0, -1, 1.0)
via_stack(*pad)
to_bus(pad[0], pad[1], "VFN", METAL3)

mf_x, mf_y = 30.97, 1.0
mf_source, mf_drain = mos("nmos", "16u", "0.75u", mf_x, mf_y)
via1(mf_source, g_bottom)
metal2_line(G_JOINER, mf_source, g_bottom)
fg = gate_contact(mf_x + GATE_START + 0.375, mf_y + 16.0, 1, 0.75)
draw(METAL1, box(fg[0] - 0.30, mf_y + 16.20, fg[0] + 0.30, mf_y + 16.46))
pins.append(("FG", METAL1, box(fg[0] - 0.30, mf_y + 16.20, fg[0] + 0.30, mf_y + 16.46)))

# run FD from the follower and the off switch to the clamp's gate line
fd_y = (-2.80, -2.54)
strip(mf_drain, top_y, mf_y)

# place the clamp in the n-well, the pin on its inner strips and VSS on its outer strips
cl_x, cl_y = 35.5, -8.0
place("pmos", {"model": "sg13_lv_pmos", "w": "60u", "l": "0.13u", "ng": "12"}, cl_x, cl_y)
draw(GATPOLY, box(cl_x + 0.25, cl_y + 5.18, cl_x + 6.17, cl_y + 5.48))
for finger in range(12):
    draw(CONT, square(cl_x + GATE_START + 0.065 + finger * FINGER, cl_y + 5.33, 0.16))
draw(METAL1, box(mf_drain - 0.08, fd_y[0], cl_x + 6.2, fd_y[1]))
cl_strips = [cl_x + STRIP + j * FINGER for j in range(13)]
for x in cl_strips[0::2]:
    strip(x, cl_y - 0.5, cl_y)
draw(METAL1, box(cl_strips[0] - 0.08, cl_y - 0.5, cl_strips[-1] + 0.08, cl_y - 0.2))
draw(METAL1, box(small["FDO"][1] - 0.08, small_y, cl_strips[0] + 0.08, top_y))
to_bus(38.0, cl_y - 0.5, "VSS")
for x in cl_strips[1::2]:
    via1(x, IN_LINE)

# place the current limit above the clamp
lm_x, lm_y = 35.5, -1.8
lm_drain, lm_source = mos("pmos", "0.9u", "2u", lm_x, lm_y)
strip(lm_drain, fd_y[0], lm_y)
pad = gate_contact(lm_x + GATE_START + 1.0, lm_y + 0.9, 1, 2.0)
via_stack(*pad)
to_bus(pad[0], pad[1], "VCP", METAL3)

# place the precharge device, VDD on the left and the pin on the right
pr_x, pr_y = 35.5, 0.5
pr_source, pr_drain = mos("pmos", "0.3u", "10u", pr_x, pr_y)
pad = gate_contact(41.0, pr_y + 0.3, 1, 0.30)
via_stack(*pad)
to_bus(pad[0], pad[1], "PREB", METAL3)

# place the dark-level pair, gates joined by a poly bridge, dk on the left
dk_x = 36.1
dk2_left, dk2_right = mos("pmos", "0.3u", "6.5u", dk_x, 2.0)
dk1_left, dk1_right = mos("pmos", "0.3u", "6.5u", dk_x, 3.5)
draw(GATPOLY, box(39.2, 2.3, 39.8, 3.5))
draw(CONT, square(39.5, 2.9, 0.16))
draw(METAL1, box(39.37, 2.70, 39.63, 3.10))
via_stack(39.5, 2.9)
to_bus(39.5, 2.9, "VPB", METAL3)
strip(dk2_left, 2.0, 3.8)
via_stack(dk2_left, 2.9)
metal3_line(dk2_left, DK_LINE, 2.9)
draw(VIA2, square(dk2_left, DK_LINE, 0.19))
metal2_line(small["DKO"][1], dk2_left, DK_LINE)

# join the pin: cascode a, the clamp, the switches, precharge and dark level
in_x = pr_drain
strip(in_x, IN_LINE, 2.3)
via1(in_x, IN_LINE)
draw(METAL1, box(dk2_right - 0.08, 2.0, in_x + 0.08, 2.3))
metal2_line(drains["AC"], in_x, IN_LINE)
pins.append(("IN", METAL2, box(43.0, IN_LINE - 0.15, 43.6, IN_LINE + 0.15)))

# join the diffusor node: cascode b and the EN-low tie
metal2_line(drains["BC"], small["NO"][0], N_LINE)
pins.append(("N", METAL2, box(26.0, N_LINE - 0.15, 26.6, N_LINE + 0.15)))

# draw the n-well and its tie to VDD along the top
tap_y = (4.6, 5.1)
draw(NWELL, box(34.9, cl_y - 0.4, 46.8, tap_y[1] + 0.3))
draw(ACTIV, box(35.5, tap_y[0], 46.3, tap_y[1]))
draw(METAL1, box(35.5, tap_y[0] + 0.12, 46.3, tap_y[1] - 0.12))
x = 35.8
while x < 46.1:
    draw(CONT, square(x, sum(tap_y) / 2, 0.16))
    x += 1.0
for x, y in ((pr_source, pr_y + 0.3), (lm_source, lm_y + 0.9), (dk1_right, 3.8)):
    strip(x, y, tap_y[0] + 0.2)
via_stack(45.0, sum(tap_y) / 2)
to_bus(45.0, sum(tap_y) / 2, "VDD", METAL3)

# draw the bias bus, each line labelled at its left end
for net in BUS:
    y = bus_y(net)
    draw(METAL2, box(BUS_LEFT, y - 0.15, BUS_RIGHT, y + 0.15))
    pins.append((net, METAL2, box(BUS_LEFT, y - 0.15, BUS_LEFT + 0.6, y + 0.15)))

# label the pins in the top cell
label_pins(draw, pins)

# write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print(f"draw_input_mirror: wrote {GDS}, {size.width():.2f} um by {size.height():.2f} um")
