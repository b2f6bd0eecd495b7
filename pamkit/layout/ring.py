import klayout.db as db

from pamkit import kit
from pamkit.kit import rule
from pamkit.layout import primitives
from pamkit.layout.array import LICON, LICON_PITCH, MCON, MCON_PITCH, RAIL, TAP_HEIGHT, snap, spread
from pamkit.layout.canvas import LayoutError

TAP = TAP_HEIGHT
CLEARANCE = 600
IMPLANT = rule("implant_diff_enclosure")

# deep n-well option, from the inner edge of the n-well ring outwards
WELL_GAP = 600
DNWELL_INSIDE = 1200
DNWELL_OUTSIDE = 600


def grow(box, by):
    return db.Box(box.left - by, box.bottom - by, box.right + by, box.top + by)


def frame(canvas, layer, hole, width):
    """Four boxes that close a ring of the given width around the hole."""
    outer = grow(hole, width)
    canvas.box(layer, outer.left, outer.bottom, outer.right, hole.bottom)
    canvas.box(layer, outer.left, hole.top, outer.right, outer.top)
    canvas.box(layer, outer.left, hole.bottom, hole.left, hole.top)
    canvas.box(layer, hole.right, hole.bottom, outer.right, hole.top)
    return outer


def cuts(canvas, layer, hole, size, pitch):
    """A row of cuts along the centre line of each side of a tap ring."""
    middle = (TAP - size) // 2
    low, high = hole.bottom - TAP + middle, hole.top + middle
    for x in spread(hole.left - TAP, hole.width() + 2 * TAP, size, pitch, rule("tap_licon_enclosure")):
        for y in (low, high):
            canvas.box(layer, x, y, x + size, y + size)
    left, right = hole.left - TAP + middle, hole.right + middle
    for y in spread(hole.bottom + middle, hole.height() - 2 * middle, size, pitch, pitch - size):
        for x in (left, right):
            canvas.box(layer, x, y, x + size, y + size)


def tap_ring(canvas, hole, tap):
    """A closed tap ring with contacts, local interconnect and metal 1 all round; returns its metal 1 frame."""
    frame(canvas, "tap", hole, TAP)
    frame(canvas, "psdm" if tap == "p" else "nsdm", grow(hole, -IMPLANT), TAP + 2 * IMPLANT)
    cuts(canvas, "licon", hole, LICON, LICON_PITCH)
    cuts(canvas, "mcon", hole, MCON, MCON_PITCH)
    inset = (TAP - RAIL) // 2
    metal_hole = grow(hole, inset)
    for layer in ("li", "met1"):
        frame(canvas, layer, metal_hole, RAIL)
    return metal_hole


def surround(drawn, net, tap="p", deep=False, well=None):
    """Close a guard ring around a drawn cell, with its net as a port.

    With deep, the p-tap ring sits in an isolated p-well: a deep n-well under it and an n-well
    ring with its own n-tap over the deep n-well's edge, on the port well.
    """
    canvas, subckt = drawn.canvas, drawn.subckt
    if tap not in ("p", "n"):
        raise LayoutError(f"a guard ring is of p-tap or n-tap, not {tap}")
    if deep and (tap != "p" or not well):
        raise LayoutError("the deep n-well option needs a p-tap ring and a net for its n-well ring")
    inner = drawn.cell.bbox()
    hole = db.Box(snap(inner.left - CLEARANCE), snap(inner.bottom - CLEARANCE),
                  snap(inner.right + CLEARANCE + kit.GRID - 1), snap(inner.top + CLEARANCE + kit.GRID - 1))
    metal = tap_ring(canvas, hole, tap)
    outer = grow(hole, TAP)
    if tap == "n":
        edge = grow(outer, rule("nwell_ntap_enclosure"))
        canvas.box("nwell", edge.left, edge.bottom, edge.right, edge.top)
    if deep:
        well_hole = grow(outer, WELL_GAP)
        dnwell = grow(well_hole, DNWELL_INSIDE)
        canvas.box("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
        width = DNWELL_INSIDE + DNWELL_OUTSIDE
        frame(canvas, "nwell", well_hole, width)
        tap_hole = grow(well_hole, snap((width - TAP) // 2))
        well_metal = tap_ring(canvas, tap_hole, "n")
        canvas.pin("met1", well, well_metal.left - RAIL, well_metal.bottom - RAIL, well_metal.right + RAIL,
                   well_metal.bottom)
        if well not in subckt.ports:
            subckt.ports.append(well)
    if net not in canvas.pins:
        canvas.pin("met1", net, metal.left - RAIL, metal.bottom - RAIL, metal.right + RAIL, metal.bottom)
    if net not in subckt.ports:
        subckt.ports.append(net)
    return metal


def guarded_row(name, device, length, fingers, deep=False, width=None, ports=("d", "g", "s", "b"), well="w"):
    """A device row in a guard ring on its body net: p-tap for NMOS, n-tap in the n-well for PMOS."""
    polarity = kit.device(device).polarity
    if deep and polarity != "n":
        raise LayoutError("only NMOS rows sit in an isolated p-well")
    drawn = primitives.device_row(name, device, length, fingers, width, ports)
    body = ports[3]
    rails = body_rails(drawn)
    metal = surround(drawn, body, "p" if polarity == "n" else "n", deep, well if deep else None)

    # join the row's tap rails to the ring on metal 1
    for rail in rails:
        drawn.canvas.box("met1", metal.left, rail.bottom, rail.left, rail.top)
        drawn.canvas.box("met1", rail.right, rail.bottom, metal.right, rail.top)
    return drawn


def body_rails(drawn):
    """The metal 1 of the tap rails: the widest metal 1 boxes of the cell."""
    boxes = [shape.box for shape in drawn.cell.shapes(drawn.canvas.index("met1")).each() if shape.is_box()]
    widest = max(box.width() for box in boxes)
    return [box for box in boxes if box.width() == widest]
