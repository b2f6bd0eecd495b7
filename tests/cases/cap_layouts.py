"""Small MIM layouts for the centroid check's tests, drawn on the fly into a test's folder."""

import klayout.db as db

from pamkit import kit

SIDE = 2000
PITCH = 3000
NETS = {"A": "ta", "B": "tb", "D": "b"}


def units(path, placements, cell_name="top", plate=True):
    """One capm unit a placement (letter, x and y of its lower left corner in nm) on one metal 3 plate.

    Capacitor A has top net ta and B has tb. A dummy (D) has its top plate tied to the plate, net b,
    by a via3 left of its capm. Top nets are named by labels on metal 4, so units of one capacitor
    join by name.
    """
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(cell_name)
    layer = {name: layout.layer(*kit.LAYERS[name]) for name in ("met3", "via3", "met4", "capm")}
    met3_text, met4_text = layout.layer(*kit.LABELS["met3"]), layout.layer(*kit.LABELS["met4"])
    frame = db.Box()
    for letter, x, y in placements:
        cell.shapes(layer["capm"]).insert(db.Box(x, y, x + SIDE, y + SIDE))
        middle = x + SIDE // 2, y + SIDE // 2
        cell.shapes(layer["via3"]).insert(db.Box(middle[0] - 100, middle[1] - 100, middle[0] + 100, middle[1] + 100))
        left = x - 405 if letter == "D" else x + 75
        cell.shapes(layer["met4"]).insert(db.Box(left, y + 75, x + SIDE - 75, y + SIDE - 75))
        if letter == "D":
            cell.shapes(layer["via3"]).insert(db.Box(x - 340, middle[1] - 100, x - 140, middle[1] + 100))
        else:
            cell.shapes(met4_text).insert(db.Text(NETS[letter], db.Trans(*middle)))
        frame += db.Box(x, y, x + SIDE, y + SIDE)
    if plate:
        outline = frame.enlarged(500, 500)
        cell.shapes(layer["met3"]).insert(outline)
        cell.shapes(met3_text).insert(db.Text("b", db.Trans(outline.left + 100, outline.bottom + 100)))
    layout.write(str(path))
    return path


def exchanged(pattern):
    """The pattern with the first unit of capacitor 0 and the first unit of capacitor 1 in its
    bottom row exchanged."""
    rows = [list(row) for row in pattern]
    first, second = rows[0].index(0), rows[0].index(1)
    rows[0][first], rows[0][second] = 1, 0
    return rows
