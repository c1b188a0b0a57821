"""The input pair's GDS from the real generator, and edits that plant faults in a copy."""

from pathlib import Path

import klayout.db as db

from rockbed.layout import tech
from rockbed.layout.cells import draw_pair
from rockbed.layout.draw import write_gds
from rockbed.layout.primitives import RING_WIDTH


def build_pair(folder, sizing):
    """The generator's pair cell from the sizing, written into folder; its GDS and its record."""
    drawing, info = draw_pair(sizing["pair"])
    path = Path(folder) / f"{info['cell']}.gds"
    write_gds([drawing], path)
    info["gds"] = str(path)
    return path, info


def fingers(path):
    """The gates (poly over diff) of a GDS as DBoxes in um, left to right."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*tech.POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*tech.DIFF)))
    gates = [gate.bbox().to_dtype(layout.dbu) for gate in (poly & diff).merged().each()]
    return sorted(gates, key=lambda box: (box.left, box.bottom))


def islands(path):
    """The diffusion islands of a GDS as DBoxes in um, left to right."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*tech.DIFF))).merged()
    return sorted((piece.bbox().to_dtype(layout.dbu) for piece in diff.each()), key=lambda box: box.left)


def ring_frame(info, net):
    """Inner and outer edge of the tap of the ring on net, as DBoxes in um."""
    x0, y0, x1, y1 = info["rings"][net]
    inner = db.DBox(x0, y0, x1, y1)
    return inner, inner.enlarged(RING_WIDTH, RING_WIDTH)


class Gds:
    """A flat cell read from a GDS, edited in um and written to a new path."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def boxes(self, layer, within, clear_of=None):
        """The shapes of layer that lie inside the DBox within and, if given, not inside clear_of."""
        # half a database unit of slack, because the boxes here are in floating-point um
        slack = self.layout.dbu / 2
        within = within.enlarged(slack, slack)
        clear_of = clear_of.enlarged(slack, slack) if clear_of else None
        return [shape for shape in self.shapes(layer).each()
                if shape.dbbox().inside(within) and not (clear_of and shape.dbbox().inside(clear_of))]

    def remove(self, layer, within, clear_of=None):
        found = self.boxes(layer, within, clear_of)
        for shape in found:
            self.shapes(layer).erase(shape)
        return len(found)

    def cut(self, layer, *boxes):
        """Clear each DBox out of layer."""
        region = db.Region(self.shapes(layer))
        for box in boxes:
            region -= db.Region(box.to_itype(self.layout.dbu))
        self.shapes(layer).clear()
        self.shapes(layer).insert(region)

    def add(self, layer, box):
        self.shapes(layer).insert(box)

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)
