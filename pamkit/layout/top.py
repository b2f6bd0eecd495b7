import klayout.db as db

from pamkit import block, kit
from pamkit.layout import core, wires
from pamkit.layout.array import snap
from pamkit.layout.canvas import Canvas, LayoutError
from pamkit.layout.core import STRAP, STRAPPED, TRACK, TRACK_PITCH, VIA3, WIRE, WIRE_PITCH

# parts from the top down, each centred on the axis
ROWS = ("ota_core", "ota_cmfb", "ota_bias")
# the core's side channels run the whole height of the block, so every other part reaches the core's
# track of a net on a metal 4 bus in the gap above it
SPINE = "ota_core"
BUS_MARGIN = 2000
RAIL = 2000
RAIL_GAP = 2000
EDGE = 1000


class Block:
    """The block from its parts: each part placed in its row, joined to the core's tracks, the ports brought to
    the top edge and vdd and vss on metal 4 rails across it."""

    def __init__(self, parts, ports=block.PORTS):
        self.parts = parts
        self.ports = tuple(ports)
        self.canvas = Canvas("ota")
        self.layout = self.canvas.layout
        self.offsets = {}
        self.currents = {}
        for part in parts.values():
            for net, current in part.currents.items():
                self.currents[net] = self.currents.get(net, 0.0) + current

    def nets_of(self, name):
        return set(self.parts[name].subckt.ports)

    def place(self):
        """The parts in rows from the top, a gap for the buses of each part below the first."""
        y = None
        self.buses = {}
        for name in ROWS:
            part = self.parts[name]
            box = part.canvas.cell.bbox()
            if y is None:
                dy = 0
            else:
                nets = self.bus_nets(name)
                top = y - BUS_MARGIN
                self.buses[name] = {net: snap(top - index * WIRE_PITCH) for index, net in enumerate(nets)}
                dy = snap(top - len(nets) * WIRE_PITCH - BUS_MARGIN - box.top)
            target = self.layout.create_cell(part.canvas.cell.name)
            target.copy_tree(part.canvas.cell)
            self.canvas.cell.insert(db.CellInstArray(target.cell_index(), db.Trans(0, dy)))
            self.offsets[name] = dy
            y = box.bottom + dy

    def bus_nets(self, name):
        """The nets that a part below the core joins on its buses: its ports that the core has, and the block's
        ports that only it has; a differential pair's halves share a bus height."""
        found = []
        for net in self.parts[name].subckt.ports:
            if net in STRAPPED:
                continue
            if net not in self.nets_of(SPINE) and net not in self.ports:
                raise LayoutError(f"{name}: net {net} reaches neither the core nor a port of the block")
            key = min(net, self.parts[name].partner(net))
            if key not in found:
                found.append(key)
        return found

    def route(self):
        """For each part below the core, a metal 4 bus for each of its nets on each side, from its track up to the
        core's track, which runs down to it; a net that the core lacks goes out to a track of the block."""
        spine = self.parts[SPINE]
        outermost = {"left": min(x for (_, side), x in spine.tracks.items() if side == "left"),
                     "right": max(x for (_, side), x in spine.tracks.items() if side == "right")}
        self.own = {}
        lowest = {}
        for name, heights in self.buses.items():
            part = self.parts[name]
            for (net, side), x in sorted(part.tracks.items()):
                if net not in part.subckt.ports:
                    continue
                y = heights[min(net, part.partner(net))]
                top = part.top + self.offsets[name]
                self.metal3(net, x, top - 2 * TRACK, y + WIRE // 2)
                if (net, side) in spine.tracks:
                    target = spine.tracks[(net, side)]
                    lowest[(net, side)] = min(lowest.get((net, side), y), y)
                else:
                    if (net, side) not in self.own:
                        step = len([key for key in self.own if key[1] == side]) + 1
                        self.own[(net, side)] = outermost[side] + (-1 if side == "left" else 1) * step * TRACK_PITCH
                        lowest[(net, side, "own")] = y
                    target = self.own[(net, side)]
                    lowest[(net, side, "own")] = min(lowest[(net, side, "own")], y)
                self.metal4(net, min(x, target), y, max(x, target), WIRE)
                self.via3(net, x, y)
                self.via3(net, target, y)

        # the core's tracks run down to their lowest bus, the block's own tracks up from theirs
        self.spine_top = spine.top + self.offsets[SPINE]
        for key, y in lowest.items():
            net, side = key[0], key[1]
            x = self.own[(net, side)] if len(key) == 3 else spine.tracks[(net, side)]
            self.metal3(net, x, y - WIRE // 2, self.spine_top)

    def block_tracks(self):
        """The core's tracks and the block's own, by net and side."""
        return {**self.parts[SPINE].tracks, **self.own}

    def rails(self):
        """vdd and vss on metal 4 rails above the core, each joined to the core's tracks of its net; every other
        port's track runs on past them to the top edge."""
        spine = self.parts[SPINE]
        tracks = self.block_tracks()
        left = min(tracks.values()) - TRACK
        right = max(tracks.values()) + TRACK
        y = self.spine_top + RAIL_GAP
        self.rail_boxes = {}
        for net in ("vdd", "vss"):
            found = [x for (name, _), x in spine.tracks.items() if name == net]
            if not found:
                raise LayoutError(f"the core has no track of {net}")
            wires.check_width("met4", RAIL, self.currents.get(net, 0.0), net)
            box = self.canvas.box("met4", snap(left), y, snap(right), y + RAIL)
            self.rail_boxes[net] = box
            for x in found:
                self.metal3(net, x, self.spine_top - 2 * TRACK, y + RAIL // 2 + WIRE // 2)
                self.via3(net, x, y + RAIL // 2)
            y += RAIL + RAIL_GAP
        self.edge = y + EDGE

    def pin(self):
        """Each port other than the rails at the top end of its tracks on the top edge, a strapped port at the
        bottom end of its straps on the bottom edge, the rails labelled whole, and each part's nets by their names."""
        tracks = self.block_tracks()
        self.floor = self.canvas.cell.bbox().bottom - EDGE
        strapped = {}
        for name, part in self.parts.items():
            for net, bottom in part.straps.items():
                strapped[net] = strapped.get(net, []) + [bottom + self.offsets[name]]
        for net in self.ports:
            if net in strapped:
                top = min(strapped[net]) + STRAP
                for x in STRAPPED[net]:
                    self.canvas.box("met5", x - STRAP // 2, self.floor, x + STRAP // 2, top)
                    self.canvas.pin("met5", net, x - STRAP // 2, self.floor, x + STRAP // 2, self.floor + STRAP)
                continue
            if net in self.rail_boxes:
                box = self.rail_boxes[net]
                self.canvas.pin("met4", net, box.left, box.bottom, box.right, box.top)
                continue
            found = [(side, x) for (name, side), x in sorted(tracks.items()) if name == net]
            if not found:
                raise LayoutError(f"port {net} reaches no track of the block")
            for _, x in found:
                self.metal3(net, x, self.spine_top - 2 * TRACK, self.edge)
                self.canvas.pin("met3", net, x - TRACK // 2, self.edge - 2 * TRACK, x + TRACK // 2, self.edge)

        # every part's nets named in the top cell too, where the checks of matched sets read them
        layer = self.canvas.index("met3", "label")
        bar = self.canvas.index("met4", "label")
        for name, part in self.parts.items():
            for (net, _), x in sorted(part.tracks.items()):
                self.canvas.cell.shapes(layer).insert(db.Text(net, db.Trans(x, part.top + self.offsets[name] - TRACK)))
            for net, y in sorted(part.bars):
                self.canvas.cell.shapes(bar).insert(db.Text(net, db.Trans(STRAPPED[net][0], y + self.offsets[name])))

    def outline(self):
        """The block's boundary, EDGE outside every shape on the sides, so that no track or rail meets a
        neighbour's edge, and on the top and bottom edges, where the port pins end."""
        box = self.canvas.cell.bbox()
        self.canvas.box("boundary", snap(box.left - EDGE), snap(self.floor),
                        snap(box.right + EDGE + kit.GRID - 1), box.top)

    def metal3(self, net, x, low, high):
        wires.check_width("met3", TRACK, self.currents.get(net, 0.0), net)
        low, high = sorted((low, high))
        self.canvas.box("met3", x - TRACK // 2, snap(low), x + TRACK // 2, snap(high))

    def metal4(self, net, left, y, right, width):
        wires.check_width("met4", width, self.currents.get(net, 0.0), net)
        self.canvas.box("met4", left - width // 2, y - width // 2, right + width // 2, y + width // 2)

    def via3(self, net, x, y):
        if wires.least_cuts("via3", self.currents.get(net, 0.0)) > 1:
            raise LayoutError(f"net {net}: its current needs more than one via3")
        self.canvas.box("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)


def draw(sizes, well_at_source, currents, parts=None):
    """The whole block; parts, when given, are the parts already drawn from the same sizes."""
    parts = parts or {name: core.draw(sizes, well_at_source, currents, name) for name in ROWS}
    whole = Block(parts)
    whole.place()
    whole.route()
    whole.rails()
    whole.pin()
    whole.outline()
    return whole
