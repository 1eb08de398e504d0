# Layout drawing primitives

import math

from . import kit

DBU = 0.001
GRID = 0.005

VIAS = kit.VIAS
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-9) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-9) * GRID


def units(value):
    """Grid units of a length in um."""
    return round(value / GRID)


class Canvas:
    """A cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        import klayout.db as db

        self.db = db
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, name, purpose="drawing"):
        key = kit.layer(name, purpose)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*key)
        return self.layers[key]

    def rect(self, name, x1, y1, x2, y2):
        box = self.db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def place(self, child, x, y, rotation=0):
        transform = self.db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.cell.insert(self.db.DCellInstArray(child.cell_index(), transform))
        return child.dbbox().transformed(transform)

    def cuts(self, via, x1, y1, x2, y2):
        """Fill a box with an array of cuts, each inside the box by the rule's enclosure."""
        size, space, below, above = VIAS[via]
        inset = max(below, above)
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * inset + space) / pitch + 1e-9))
        rows = max(1, int((y2 - y1 - 2 * inset + space) / pitch + 1e-9))
        if x2 - x1 < size + 2 * inset - 1e-9 or y2 - y1 < size + 2 * inset - 1e-9:
            raise ValueError(f"{via} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        left = snap_down((x1 + x2 - (columns * pitch - space)) / 2)
        bottom = snap_down((y1 + y2 - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(via, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal from layer bottom to layer top over one box, joined by cuts."""
        low, high = STACK.index(bottom), STACK.index(top)
        for index in range(low, high + 1):
            self.rect(STACK[index], x1, y1, x2, y2)
        for index in range(low, high):
            self.cuts(CUTS[index], x1, y1, x2, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        """Label a net on metal in this cell: drawn shape, pin shape and text."""
        self.rect(metal, x1, y1, x2, y2)
        box = self.db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(metal, "pin")).insert(box)
        text = self.db.DText(net, self.db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(metal, "text")).insert(text)


def new_layout():
    import klayout.db as db

    kit.load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout
