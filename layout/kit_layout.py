# Kit layers and drawing steps of the draw scripts

import sys

import klayout.db as db

# kit layers (layer, datatype), as in the kit's layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def new_cell(name, script):
    """A layout in the kit's technology with one top cell, and a function that draws on it.

    Stops the script when the kit's PCell library is not loaded.
    """
    if db.Library.library_by_name("SG13_dev") is None or not db.Technology.has_technology("sg13g2"):
        sys.exit(f"{script}: the IHP SG13G2 PCell library SG13_dev is not loaded; "
                 "run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers = {}

    def draw(layer, shape):
        if layer not in layers:
            layers[layer] = layout.layer(*layer)
        top.shapes(layers[layer]).insert(shape)

    return layout, top, draw


def label_pins(draw, pins):
    """Pin shapes and their texts in the top cell, each on its own metal."""
    for name, metal, shape in pins:
        draw(PIN[metal], shape)
        draw(TEXT[metal], db.DText(name, db.DTrans(shape.center().x, shape.center().y)))


def render(gds, png, region, width):
    """A picture of a region of a GDS in the kit's colours, width pixels wide."""
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2", False)
    view.load_layer_props(db.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(png, width, round(width * region.height() / region.width()), 0, 0, 0, region, False)
