# Pixel pair picture

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layout import render  # noqa: E402

CELLS = ("output_mirror", "input_mirror")
PAIR_GDS = "build/gds/pixel_pair.gds"
PNG = "doc/pixel_layout.png"
GAP = 2.0
WIDTH = 900

# read both drawn cells into one layout
layout = db.Layout()
for cell in CELLS:
    path = f"build/gds/{cell}.gds"
    if not os.path.isfile(path):
        sys.exit(f"draw_pixel_png: {path} is missing; run make gds first")
    layout.read(path)

# stack the output mirror above the input mirror, left edges aligned
pair = layout.create_cell("pixel_pair")
lower = layout.cell("input_mirror")
upper = layout.cell("output_mirror")
low_box, up_box = lower.dbbox(), upper.dbbox()
pair.insert(db.DCellInstArray(lower.cell_index(), db.DTrans(-low_box.left, -low_box.bottom)))
pair.insert(db.DCellInstArray(upper.cell_index(),
                              db.DTrans(-up_box.left, low_box.height() + GAP - up_box.bottom)))
layout.write(PAIR_GDS)

# render the pair for the documents
region = pair.dbbox().enlarged(0.5, 0.5)
render(PAIR_GDS, PNG, region, WIDTH)
print(f"draw_pixel_png: wrote {PNG}, {region.width():.1f} um by {region.height():.1f} um")
