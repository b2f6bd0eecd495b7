"""Gates, tap rings and wells for the guard-ring rule's tests, drawn on the fly into a test's folder.

Every figure is in nm. A gate is LENGTH wide and WIDTH high with its lower left corner at the
point given. HOLE is the inner edge of the standard ring around a gate at the origin, so that
gate lies 1.5 um from the ring's sides and 1 um from its bottom and top.
"""

import klayout.db as db

from pamkit import kit

LENGTH = 500
WIDTH = 1000
RING = 300
IMPLANT = 125
HOLE = (-1500, -1000, 2000, 2000)
DEEP = (-4000, -3500, 4500, 4500)
N_HOLE = (-3500, -3000, 4000, 4000)
TOOTH = (800, 1400, 2100, 1700)


def annulus(outer, hole):
    return db.Region(db.Box(*outer)) - db.Region(db.Box(*hole))


def grown(box, by):
    x1, y1, x2, y2 = box
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def moved(box, dx, dy=0):
    x1, y1, x2, y2 = box
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


class Sketch:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer, cell=None):
        return (cell or self.cell).shapes(self.layout.layer(*kit.LAYERS[layer]))

    def box(self, layer, box, cell=None):
        self.shapes(layer, cell).insert(db.Box(*box))

    def region(self, layer, region, cell=None):
        self.shapes(layer, cell).insert(region)

    def gate(self, x, y, kind="nmos", cell=None):
        """Diffusion, poly and implant of one finger."""
        diff = (x - 600, y, x + LENGTH + 600, y + WIDTH)
        self.box("diff", diff, cell)
        self.box("poly", (x, y - 130, x + LENGTH, y + WIDTH + 130), cell)
        self.box("nsdm" if kind == "nmos" else "psdm", grown(diff, IMPLANT), cell)

    def ring(self, kind, hole, width=RING, gap=0, implant=None, well=False):
        """A p-tap or n-tap ring of four overlapping boxes around hole, with a gap in its bottom side if asked.

        The implant is drawn unbroken over the gap, by default the one of the ring's kind, and none
        when implant is empty. well draws an n-well annulus under the ring.
        """
        x1, y1, x2, y2 = hole
        outer = grown(hole, width)
        left, bottom, right, top = outer
        middle = (x1 + x2) // 2 // kit.GRID * kit.GRID
        sides = [(left, y2, right, top), (left, bottom, x1, top), (x2, bottom, right, top)]
        if gap:
            sides += [(left, bottom, middle, y1), (middle + gap, bottom, right, y1)]
        else:
            sides.append((left, bottom, right, y1))
        for side in sides:
            self.box("tap", side)
        if implant is None:
            implant = "psdm" if kind == "p-tap" else "nsdm"
        if implant:
            self.region(implant, annulus(grown(outer, IMPLANT), grown(hole, -IMPLANT)))
        if well:
            self.region("nwell", annulus(grown(outer, 180), grown(hole, -180)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def ringed(path, gates=((0, 0),), kind="nmos", tap=None, hole=HOLE, **options):
    """Gates of one kind inside one ring, and the n-well over both for PMOS."""
    sketch = Sketch()
    for x, y in gates:
        sketch.gate(x, y, kind)
    tap = tap or ("p-tap" if kind == "nmos" else "n-tap")
    sketch.ring(tap, hole, **options)
    if kind == "pmos" and tap == "n-tap":
        sketch.box("nwell", grown(hole, RING + 500))
    elif kind == "pmos":
        for x, y in gates:
            sketch.box("nwell", (x - 780, y - 180, x + LENGTH + 780, y + WIDTH + 180))
    return sketch.write(path)


def isolated(path, n_ring=True, nwell=True, notch=0, gap=0):
    """NMOS gate in deep n-well: p-tap ring, n-tap ring in an n-well annulus across the deep n-well edge.

    notch pulls the annulus's outer edge 0.1 um inside the deep n-well's right edge over that height,
    and gap opens the n-tap ring.
    """
    sketch = Sketch()
    sketch.gate(0, 0)
    sketch.ring("p-tap", HOLE)
    sketch.box("dnwell", DEEP)
    if n_ring:
        sketch.ring("n-tap", N_HOLE, gap=gap)
    if nwell:
        outer = grown(DEEP, kit.rule("nwell_dnwell_enclosure"))
        well = annulus(outer, grown(DEEP, -kit.rule("dnwell_nwell_enclosure")))
        if notch:
            well -= db.Region(db.Box(DEEP[2] - 100, 0, outer[2], notch))
        sketch.region("nwell", well)
    return sketch.write(path)


def notched(path):
    """The standard ring with a tap tooth from its right side, whose corner is nearest the gate."""
    sketch = Sketch()
    sketch.gate(0, 0)
    sketch.ring("p-tap", HOLE)
    sketch.box("tap", TOOTH)
    sketch.box("psdm", grown(TOOTH, IMPLANT))
    return sketch.write(path)


def kissing(path):
    """A p-tap ring whose bottom and right sides meet only at a corner."""
    sketch = Sketch()
    sketch.gate(0, 0)
    x1, y1, x2, y2 = HOLE
    left, bottom, right, top = grown(HOLE, RING)
    for side in [(left, y2, right, top), (left, bottom, x1, top), (left, bottom, x2, y1), (x2, y1, right, top)]:
        sketch.box("tap", side)
    sketch.region("psdm", annulus(grown(HOLE, RING + IMPLANT), grown(HOLE, -IMPLANT)))
    return sketch.write(path)


def keyhole(path):
    """A p-tap ring drawn as one polygon with a hole, which GDS stores with a cut line."""
    sketch = Sketch()
    sketch.gate(0, 0)
    polygon = db.Polygon(db.Box(*grown(HOLE, RING)))
    polygon.insert_hole(db.Box(*HOLE))
    sketch.shapes("tap").insert(polygon)
    sketch.region("psdm", annulus(grown(HOLE, RING + IMPLANT), grown(HOLE, -IMPLANT)))
    return sketch.write(path)


def hierarchy(path, placements):
    """The standard ring in the top cell and a finger cell placed at each point."""
    sketch = Sketch()
    finger = sketch.layout.create_cell("finger")
    sketch.gate(0, 0, cell=finger)
    for x, y in placements:
        sketch.cell.insert(db.CellInstArray(finger.cell_index(), db.Trans(x, y)))
    sketch.ring("p-tap", HOLE)
    return sketch.write(path)


def mixed(path):
    """The standard p-tap ring with nsdm instead of psdm over its right side."""
    sketch = Sketch()
    sketch.gate(0, 0)
    sketch.ring("p-tap", HOLE, implant="")
    outer = grown(HOLE, RING + IMPLANT)
    implant = annulus(outer, grown(HOLE, -IMPLANT))
    side = db.Region(db.Box(HOLE[2] - IMPLANT, outer[1], outer[2], outer[3]))
    sketch.region("psdm", implant - side)
    sketch.region("nsdm", implant & side)
    return sketch.write(path)
