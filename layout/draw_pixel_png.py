# Pixel pair picture

import os
import sys

import klayout.db as db
import pya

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
view = pya.LayoutView()
view.load_layout(PAIR_GDS, "sg13g2", False)
view.load_layer_props(db.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
region = pair.dbbox().enlarged(0.5, 0.5)
view.save_image_with_options(PNG, WIDTH, round(WIDTH * region.height() / region.width()), 0, 0, 0, region, False)
print(f"draw_pixel_png: wrote {PNG}, {region.width():.1f} um by {region.height():.1f} um")
