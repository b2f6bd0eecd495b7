from dataclasses import dataclass

import klayout.db as db

from pamkit import kit


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """Where a net can be reached from outside a cell: a layer, a box and the side it faces."""

    net: str
    layer: str
    box: db.Box
    side: str

    def moved(self, trans):
        """The pin in the coordinates of a parent that places the cell with trans, facing where trans turns it."""
        outward = trans * db.Vector(-1 if self.side == "left" else 1, 0)
        if outward.x == 0:
            raise LayoutError(f"pin {self.net} would face up or down; a cell is placed turned by 0 or 180 deg only")
        return Pin(self.net, self.layer, self.box.transformed(trans), "left" if outward.x < 0 else "right")


class Canvas:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(name)
        self.pins = {}
        self.terminals = []

    def index(self, layer, kind="drawing"):
        table = {"drawing": kit.LAYERS, "label": kit.LABELS, "pin": kit.PINS}[kind]
        number, datatype = table[layer]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        values = (x1, y1, x2, y2)
        if any(not isinstance(value, int) or value % kit.GRID for value in values):
            raise LayoutError(f"{layer} box {values} is off the {kit.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{layer} box {values} is empty")
        shape = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def pin(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.index(layer, "pin")).insert(db.Box(x1, y1, x2, y2))
        x, y = (x1 + x2) // 2 // kit.GRID * kit.GRID, (y1 + y2) // 2 // kit.GRID * kit.GRID
        self.cell.shapes(self.index(layer, "label")).insert(db.Text(net, db.Trans(x, y)))
        self.pins.setdefault(net, []).append((layer, db.Box(x1, y1, x2, y2)))

    def bbox(self, *layers):
        region = db.Region()
        for layer in layers:
            region.insert(self.cell.begin_shapes_rec(self.index(layer)))
        return region.bbox()

    def write(self, path):
        self.layout.write(str(path))
