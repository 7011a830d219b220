"""Shapes, contact rows and labels on klayout.db, in integer nanometres."""

import klayout.db as kdb

from sunlay.tech import sky130
from sunlay.tech.sky130 import rule


def new_layout():
    layout = kdb.Layout()
    layout.dbu = sky130.DBU_UM
    return layout


def layer(layout, name):
    number, datatype = sky130.LAYERS[name]
    return layout.layer(number, datatype)


def on_grid(value):
    if value % sky130.GRID:
        raise ValueError(f"grid: {value} nm is off the {sky130.GRID} nm grid")
    return value


def snap_down(value):
    return value - value % sky130.GRID


class Cell:
    """A klayout.db cell with helpers that keep every shape on the grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def rect(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            on_grid(value)
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"shape: empty {name} box {x1},{y1},{x2},{y2}")
        self.cell.shapes(layer(self.layout, name)).insert(kdb.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, text, x, y, name="met1.label"):
        on_grid(x)
        on_grid(y)
        self.cell.shapes(layer(self.layout, name)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def place(self, other, dx=0, dy=0, mirror=False):
        """Place another cell, mirrored about the x axis first if asked."""
        trans = kdb.Trans(kdb.Trans.M0, dx, dy) if mirror else kdb.Trans(dx, dy)
        self.cell.insert(kdb.CellInstArray(other.cell.cell_index(), trans))

    def bbox(self, *names):
        if not names:
            box = self.cell.bbox()
        else:
            box = kdb.Box()
            for name in names:
                box += self.cell.bbox(layer(self.layout, name))
        return (box.left, box.bottom, box.right, box.top)

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(layer(self.layout, name)))


def contact_row(length, size, space, margin):
    """Offsets of the lower edges of as many contacts as fit in a span of the given
    length with the given end margin, centred on the span and on the grid."""
    room = length - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = snap_down(margin + (room - used) // 2)
    return [start + k * (size + space) for k in range(count)]


def cut(cell, name, x, y):
    size = rule("licon.1") if name == "licon1" else rule("ct.1")
    cell.rect(name, x, y, x + size, y + size)
