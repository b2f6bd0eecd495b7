import sys
from dataclasses import dataclass

import klayout.db as db

from pamkit import kit
from pamkit.checks.gds import CheckError, read

LAYERS = ["diff", "poly", "tap", "nsdm", "psdm", "nwell", "dnwell"]
TAPS = {"nmos": "p-tap", "pmos": "n-tap"}


@dataclass
class Ring:
    polygon: db.Polygon
    holes: list
    region: db.Region


@dataclass
class Gate:
    polygon: db.Polygon
    kind: str = ""
    deep: bool = False
    distance: float = None
    miss: str = ""

    def describe(self, dbu):
        box = self.polygon.bbox()
        corners = ", ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
        return f"{self.kind or 'mos'} gate ({corners}) um: {self.miss}"


def _regions(layout, cell):
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*kit.LAYERS[name])
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def _rings(taps):
    # corners that only touch must not close a ring, so merge with minimum coherence
    taps.min_coherence = True
    rings = []
    for polygon in taps.each_merged():
        holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
        if holes:
            rings.append(Ring(polygon, holes, db.Region(polygon)))
    return rings


def _covers(outer, inner):
    return (inner - outer).is_empty()


def _clearance(gate, hole):
    """Least distance between the edges of a gate and of the hole around it, in database units."""
    pairs = [(hole, gate), (gate, hole)]
    return min(edge.euclidian_distance(point)
               for edges, points in pairs for edge in edges.each_edge() for point in points.each_point_hull())


def _enclosing(gate, rings):
    """(distance, ring) for every ring with the gate inside one of its holes."""
    region = db.Region(gate)
    return [(_clearance(gate, hole), ring)
            for ring in rings for hole in ring.holes if _covers(db.Region(hole), region)]


def _classify(gate, regions):
    region = db.Region(gate)
    inside = _covers(regions["nwell"], region)
    outside = (region & regions["nwell"]).is_empty()
    if _covers(regions["nsdm"], region) and outside:
        return "nmos", ""
    if _covers(regions["psdm"], region) and inside:
        return "pmos", ""
    implant = " and ".join(name for name in ("nsdm", "psdm") if _covers(regions[name], region))
    well = "inside n-well" if inside else "outside n-well" if outside else "across the n-well edge"
    if implant:
        return "", f"{implant} gate {well} is neither NMOS nor PMOS"
    return "", f"gate {well} without a covering implant is neither NMOS nor PMOS"


def _isolated(gate, rings, regions, dbu):
    """Distance to the p-tap ring of an NMOS gate in deep n-well, or the reason it has none."""
    dnwell = regions["dnwell"].interacting(db.Region(gate))
    around = _enclosing(gate, rings["p-tap"])
    if not around:
        return None, "not inside a closed p-tap ring"
    within = [(distance, ring) for distance, ring in around if _covers(dnwell, ring.region)]
    if not within:
        return None, "its p-tap ring does not lie inside the deep n-well"

    # the n-tap ring's own n-well must cover the deep n-well's whole edge
    edge = dnwell.edges()
    distances, reason = [], "its p-tap ring is not inside a closed n-tap ring"
    for distance, ring in within:
        for outer in rings["n-tap"]:
            if not any(_covers(db.Region(hole), ring.region) for hole in outer.holes):
                continue
            uncovered = edge.outside_part(regions["nwell"].interacting(outer.region)).length()
            if uncovered:
                reason = (f"the n-well of its n-tap ring leaves {uncovered * dbu:.3f} um "
                          f"of the deep n-well edge uncovered")
            else:
                distances.append(distance)
    return (min(distances), "") if distances else (None, reason)


def _within(layout, cell, names, path):
    """The gates (diff and poly) that the named subcells draw, in the cell's coordinates."""
    indexes = []
    for name in names:
        found = layout.cell(name)
        if found is None or found.cell_index() not in cell.called_cells():
            raise CheckError(f"{path}: no subcell {name} in {cell.name}")
        indexes.append(found.cell_index())
    drawn = {}
    for name in ("diff", "poly"):
        shapes = cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))
        shapes.unselect_all_cells()
        shapes.select_cells(indexes)
        drawn[name] = db.Region(shapes)
    return drawn["diff"] & drawn["poly"]


def check(path, cell_name, within=None):
    """Every gate of the cell, or only those of the subcells named in within, against the rings of the whole cell."""
    layout, cell = read(path, cell_name)
    regions = _regions(layout, cell)
    judged = _within(layout, cell, within, path) if within else regions["diff"] & regions["poly"]
    gates = [Gate(polygon) for polygon in judged.each_merged()]
    if not gates:
        raise CheckError(f"{path}: no MOS gate (diff and poly) in the cell")
    rings = {"p-tap": _rings((regions["tap"] & regions["psdm"]) - regions["nwell"]),
             "n-tap": _rings(regions["tap"] & regions["nsdm"] & regions["nwell"])}

    for gate in gates:
        gate.kind, gate.miss = _classify(gate.polygon, regions)
        if not gate.kind:
            continue
        region = db.Region(gate.polygon)
        inside = _covers(regions["dnwell"], region)
        if gate.kind == "nmos" and not inside and not (region & regions["dnwell"]).is_empty():
            gate.miss = "lies across the deep n-well edge"
            continue

        gate.deep = gate.kind == "nmos" and inside
        if gate.deep:
            gate.distance, gate.miss = _isolated(gate.polygon, rings, regions, layout.dbu)
            continue
        tap = TAPS[gate.kind]
        around = _enclosing(gate.polygon, rings[tap])
        if around:
            gate.distance = min(distance for distance, _ in around)
        else:
            gate.miss = f"not inside a closed {tap} ring"
    return gates, layout.dbu


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}{'es' if word.endswith('s') else 's'}"


def main(path, cell_name, out=sys.stdout, within=None):
    try:
        gates, dbu = check(path, cell_name, within)
    except CheckError as error:
        print(f"ring: error: {cell_name}: {error}", file=out)
        return 2

    missed = [gate for gate in gates if gate.miss]
    for gate in missed:
        print(gate.describe(dbu), file=out)
    distances = [gate.distance for gate in gates if gate.distance is not None]
    least = f"least distance to a ring's inner edge {min(distances) * dbu:.3f} um" if distances else ""
    if missed:
        least = f"{least} among the gates that pass" if least else "no gate passes"
        print(f"ring: fail: {cell_name}: {_count(len(missed), 'miss')} in {_count(len(gates), 'gate')}, {least}",
              file=out)
        return 1
    print(f"ring: pass: {cell_name}: {_count(len(gates), 'gate')}, each inside a closed ring of its tap type, {least}",
          file=out)
    return 0
