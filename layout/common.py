"""Layers and the drawing helpers shared by the core's block scripts (sky130A GDS numbers)."""
import math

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


GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def cut_positions(low, high, size, space):
    """Origins of a centred row of cuts that fits between low and high, on the grid."""
    count = max(0, math.floor((high - low - size) / (size + space) + 1e-6) + 1)
    used = count * size + (count - 1) * space
    start = snap(low + (high - low - used) / 2)
    return [snap(start + index * (size + space)) for index in range(count)]


def cut_array(cell, name, x1, y1, x2, y2, size, space, margin=0.0):
    """Centred array of square cuts kept `margin` inside a box, in the cell's own coordinates."""
    Painter(cell, 0.0, 0.0).cuts(name, x1, y1, x2, y2, size, space, margin)


def ring(cell, name, x1, y1, x2, y2, width):
    box(cell, name, x1, y1, x2, y1 + width)
    box(cell, name, x1, y2 - width, x2, y2)
    box(cell, name, x1, y1, x1 + width, y2)
    box(cell, name, x2 - width, y1, x2, y2)


class Painter:
    """Draws in block coordinates: every shape is moved by the block's origin and snapped to the grid."""

    def __init__(self, cell, x0, y0):
        self.cell = cell
        self.x0 = x0
        self.y0 = y0
        self.extent = db.DBox()

    def rect(self, name, x1, y1, x2, y2):
        drawn = box(self.cell, name, snap(self.x0 + x1), snap(self.y0 + y1),
                    snap(self.x0 + x2), snap(self.y0 + y2))
        self.extent += drawn
        return drawn

    def cuts(self, name, x1, y1, x2, y2, size, space, margin=0.0):
        """Centred array of square cuts kept `margin` inside a box; a box with no room for one cut is an error."""
        columns = cut_positions(x1 + margin, x2 - margin, size, space)
        rows = cut_positions(y1 + margin, y2 - margin, size, space)
        if not columns or not rows:
            raise ValueError(f"no room for {name} in {x1}, {y1}, {x2}, {y2}")
        for x in columns:
            for y in rows:
                self.rect(name, x, y, x + size, y + size)

    def ring(self, name, x1, y1, x2, y2, width):
        self.rect(name, x1, y1, x2, y1 + width)
        self.rect(name, x1, y2 - width, x2, y2)
        self.rect(name, x1, y1, x1 + width, y2)
        self.rect(name, x2 - width, y1, x2, y2)
