"""A thin drawing layer over gdstk: rectangles in um on the kit's grid."""

import math

import gdstk

from . import tech
from .tech import snap


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def as_list(self):
        return [self.x0, self.y0, self.x1, self.y1]


class Drawing:
    """One cell being drawn."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.extent = None

    def rect(self, layer, box):
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                      layer=layer[0], datatype=layer[1]))
        self.extent = box if self.extent is None else self.extent.union(box)
        return box

    def copy_shapes(self, other, dx, dy, mirror=False):
        """Copy the polygons of another drawing, mirrored in x if asked, then moved by dx and dy.

        Its labels stay behind.
        """
        dx, dy = snap(dx), snap(dy)
        for polygon in other.cell.polygons:
            moved = polygon.copy()
            if mirror:
                moved.mirror((0, 0), (0, 1))
            moved.translate(dx, dy)
            self.cell.add(moved)
        moved_extent = place(other.extent, dx, dy, mirror)
        self.extent = moved_extent if self.extent is None else self.extent.union(moved_extent)
        return moved_extent

    def label(self, layer, text, x, y):
        label_layer = tech.LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)),
                                  layer=label_layer[0], texttype=label_layer[1]))

    def cuts(self, layer, box, size, space, margin):
        """Fill box, less margin on each side, with a centred array of square cuts."""
        pitch = size + space
        # one grid step of slack, because centring snaps the array
        inner_w = box.width - 2 * (margin + tech.GRID)
        inner_h = box.height - 2 * (margin + tech.GRID)
        nx = int(math.floor((inner_w - size) / pitch + 1e-9)) + 1
        ny = int(math.floor((inner_h - size) / pitch + 1e-9)) + 1
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {size} um cut in {box.as_list()}")
        span_x = (nx - 1) * pitch + size
        span_y = (ny - 1) * pitch + size
        x_start = snap(box.cx - span_x / 2)
        y_start = snap(box.cy - span_y / 2)
        placed = []
        for i in range(nx):
            for j in range(ny):
                x = x_start + i * pitch
                y = y_start + j * pitch
                placed.append(self.rect(layer, Box(x, y, x + size, y + size)))
        return placed


def place(box, dx, dy, mirror=False):
    """Where a box of a copied drawing lands."""
    if mirror:
        return Box(dx - box.x1, box.y0 + dy, dx - box.x0, box.y1 + dy)
    return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)


def write_gds(drawings, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for drawing in drawings:
        library.add(drawing.cell)
    library.write_gds(str(path))
