"""Layers and small drawing helpers shared by the core's block scripts (sky130A GDS numbers)."""
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "poly_res": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16),
    "boundary": (235, 4),
}


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    """Rectangle in um on a named layer."""
    index = layer(cell.layout(), name)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, db.DTrans(x, y)))
