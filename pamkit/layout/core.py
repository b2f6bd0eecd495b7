import klayout.db as db

from pamkit import block, kit
from pamkit.kit import rule
from pamkit.layout import ring, wires
from pamkit.layout.array import snap
from pamkit.layout.canvas import Canvas, LayoutError, Pin

VIA = rule("via_size")
VIA2 = rule("via2_size")
VIA3 = rule("via3_size")
VIA4 = rule("via4_size")
RISER = 400
RISER_PITCH = RISER + rule("met3_space") + 100
WIRE = 400
WIRE_PITCH = WIRE + rule("met4_space")
TRACK = 400
TRACK_PITCH = TRACK + rule("met3_space") + 100
BAND_GAP = 3000
HALF_GAP = 2000
CHANNEL_GAP = 2000
RING_CLEARANCE = 1000
# an n-tap ring stands in an n-well frame of its own, a well space clear of the wells inside, because
# a well shared with the devices is one resistive sheet that extraction couples across every body
WELL_CLEARANCE = 2000
# the frame reaches this far inside the ring's tap, so that it keeps the well's least width
RING_WELL_INSIDE = snap(rule("nwell_width") - ring.TAP - rule("nwell_ntap_enclosure") + kit.GRID - 1)
EDGE = 1000
# the CMFB loop's two ports leave their devices on metal 5 straps to the block's bottom edge: a
# track to the top edge would put hundreds of fF on the CMFB diode node, whose pole then nears the
# loop's crossing. cmfb_in runs on the axis and cmfb_out on either side of it
STRAP = rule("met5_width")
STRAP_PITCH = STRAP + rule("met5_space")
STRAPPED = {"cmfb_in": (0,), "cmfb_out": (-STRAP_PITCH, STRAP_PITCH)}
PAD = VIA4 + 2 * rule("met4_via4_enclosure")
STRAP_LENGTH = 3000

# bands from the top down: the PMOS input stage, sources and cascodes, then the NMOS cascodes and sinks
FLOORPLAN = ("tail", "input", "source", "top", "bottom", "sink", "correction")
# differential nets: the first of each pair is routed in the left channel, the second in the right
DIFFERENTIAL = (("outp", "outn"), ("ptopp", "ptopn"), ("foldp", "foldn"), ("inp", "inn"))
# the CMFB: its PMOS source and cascode, then the native pairs in a p-tap ring, their tails and the diode
CMFB_FLOORPLAN = ("cmfb_source", "cmfb_cascode", "sense", "sense_tail", "cmfb_diode")
CMFB_DIFFERENTIAL = (("outp", "outn"), ("sensep", "sensen"))
# the bias: the PMOS replicas, diodes and leg, then the NMOS replicas, legs, diode stack and VB3's capacitor
BIAS_FLOORPLAN = ("tail_replica", "source_replica", "top_bias", "leg_bottom", "sink_replica", "bottom_replica",
                  "leg_tail", "leg_source", "leg_cascode", "bottom_bias", "bottom_decap")


def net_currents(devices, currents):
    """The most that any wire of a net can carry (A): the sum of the currents of every drain and source on it."""
    found = {}
    for role, drawn, nets, _ in devices:
        ports = dict(zip(drawn.subckt.ports, nets))
        if len(nets) == 6:
            terminals = (ports["d1"], ports["d2"], ports["s"], ports["s"])
        else:
            terminals = (ports["d"], ports["s"])
        for net in terminals:
            found[net] = found.get(net, 0.0) + currents[role]
    return found


def partner(net, differential=DIFFERENTIAL):
    for first, second in differential:
        if net in (first, second):
            return second if net == first else first
    return net


def side_of(net, differential=DIFFERENTIAL):
    for left, right in differential:
        if net == left:
            return ("left",)
        if net == right:
            return ("right",)
    return ("left", "right")


class Assembly:
    """A cell of the block drawn from its primitives: place, route and pin, in that order.

    devices are (role, drawn primitive, nets, place) with place centre, left or right; floorplan orders the
    roles' bands from the top; guarded names the roles inside one guard ring, its tap type and its net's role.
    """

    def __init__(self, subckt, devices, currents, floorplan, differential=(), guarded=None):
        self.canvas = Canvas(subckt.name)
        self.layout = self.canvas.layout
        self.devices = devices
        self.subckt = subckt
        self.currents = net_currents(self.devices, currents)
        self.floorplan = floorplan
        self.differential = tuple(differential)
        self.guarded = guarded
        self.cells = {}
        self.pins = []
        self.tracks = {}
        self.bars = {}
        self.straps = {}

    def side_of(self, net):
        return side_of(net, self.differential)

    def partner(self, net):
        return partner(net, self.differential)

    def cell(self, drawn):
        name = drawn.cell.name
        if name not in self.cells:
            target = self.layout.create_cell(name)
            target.copy_tree(drawn.cell)
            self.cells[name] = target
        return self.cells[name]

    def place(self):
        """Every band below the one before, pairs and single devices centred on the axis, halves mirrored about it."""
        top = 0
        self.boxes = {}
        for role in self.floorplan:
            band = [device for device in self.devices if device[0] == role]
            if not band:
                raise LayoutError(f"{self.subckt.name} has no {role}")
            if role != self.floorplan[0]:
                top -= self.ring_room(role, after=False)
            height = max(device[1].cell.bbox().height() for device in band)
            bottom = top - height
            for _, drawn, nets, place in band:
                box = drawn.cell.bbox()
                y = bottom - box.bottom
                if place == "centre":
                    trans = db.Trans(snap(-(box.left + box.right) // 2), y)
                elif place == "left":
                    trans = db.Trans(-HALF_GAP // 2 - box.right, y)
                else:
                    trans = db.Trans(db.Trans.M90, HALF_GAP // 2 + box.right, y)
                self.canvas.cell.insert(db.CellInstArray(self.cell(drawn).cell_index(), trans))
                ports = dict(zip(drawn.subckt.ports, nets))
                for pin in drawn.canvas.terminals:
                    moved = pin.moved(trans)
                    self.pins.append((ports[pin.net], moved, role, place))
                self.boxes[role] = self.boxes.get(role, db.Box()) + box.transformed(trans)
            top = bottom - BAND_GAP - self.ring_room(role, after=True)
        if self.guarded:
            self.guard(*self.guarded)

    def clearance(self):
        return WELL_CLEARANCE if self.guarded and self.guarded[1] == "n" else RING_CLEARANCE

    def ring_room(self, role, after):
        """The gap beyond BAND_GAP that an n-tap ring's frame needs beside a band at the edge of the guarded group,
        for the well space to the band next to it; a p-tap ring fits in the band gap."""
        if not self.guarded or self.guarded[1] != "n":
            return 0
        roles = [name for name in self.floorplan if name in self.guarded[0]]
        if role != (roles[-1] if after else roles[0]):
            return 0
        frame = WELL_CLEARANCE + ring.TAP + rule("nwell_ntap_enclosure") + rule("nwell_space")
        return snap(max(0, frame - BAND_GAP) + kit.GRID - 1)

    def guard(self, roles, tap, owner):
        """A guard ring around the roles' bands on the body net of the owner role; an n-tap ring in a frame of
        n-well, apart from the wells inside."""
        inside = db.Box()
        for role in roles:
            inside += self.boxes[role]
        clearance = self.clearance()
        hole = db.Box(snap(inside.left - clearance), snap(inside.bottom - clearance),
                      snap(inside.right + clearance + kit.GRID - 1), snap(inside.top + clearance + kit.GRID - 1))
        metal = ring.tap_ring(self.canvas, hole, tap)
        outer = ring.grow(hole, ring.TAP)
        if tap == "n":
            ring.frame(self.canvas, "nwell", ring.grow(hole, -RING_WELL_INSIDE),
                       ring.TAP + RING_WELL_INSIDE + rule("nwell_ntap_enclosure"))
        body = [nets for role, _, nets, _ in self.devices if role == owner][0][-1]
        for side in ("left", "right"):
            x = metal.left - ring.RAIL if side == "left" else metal.right
            box = db.Box(x, metal.bottom, x + ring.RAIL, metal.top)
            self.pins.append((body, Pin(body, "met1", box, side), "ring", "centre"))
        self.boxes["ring"] = ring.grow(outer, 0)

    def route(self):
        """Each pin up to metal 4 on a riser, and metal 4 out to its net's track in the channel of its side."""
        groups = {}
        for net, pin, role, place in self.pins:
            # a half is reached from its own channel only, so nothing is routed across the axis
            if pin.side not in self.side_of(net) or place not in ("centre", pin.side):
                continue
            groups.setdefault((role, place), {}).setdefault(pin.side, []).append((net, pin, self.boxes[role]))
        wires = []
        for sides in groups.values():
            wires += self.risers_of(sides)

        # the channels lie outside every cell, the ring and every riser
        everything = self.canvas.cell.bbox()
        for _, pin, _, _ in self.pins:
            everything += pin.box
        self.channel = {"left": everything.left - CHANNEL_GAP, "right": everything.right + CHANNEL_GAP}
        inner = sorted({wire[0] for wire in wires} - set(self.subckt.ports))
        nets = [net for net in list(self.subckt.ports) + inner if net not in STRAPPED]
        # the first port takes the outermost track, so that the ports read in their order from each edge inwards
        for side in ("left", "right"):
            present = [net for net in nets if side in self.side_of(net)]
            for index, net in enumerate(reversed(present)):
                x = self.channel[side] - index * TRACK_PITCH if side == "left" else self.channel[side] + index * TRACK_PITCH
                self.tracks[(net, side)] = x
        spans = {}
        for net, side, x, y in wires:
            if net in STRAPPED:
                self.bars.setdefault((net, y), []).append(x)
                continue
            track = self.tracks[(net, side)]
            self.wire(net, min(x, track), y, max(x, track))
            self.via3(net, track, y)
            spans.setdefault((net, side), []).append(y)
        self.join_halves(spans)
        self.top = max(max(ys) for ys in spans.values()) + EDGE
        for (net, side), ys in spans.items():
            x = self.tracks[(net, side)]
            self.fits(net, "met3", TRACK)
            self.canvas.box("met3", x - TRACK // 2, min(ys) - WIRE, x + TRACK // 2, self.top)
        self.strap()

    def strap(self):
        """Each strapped net's risers joined by a metal 4 bar in the gap below their band, and the bars by metal 5
        straps that run down to the part's bottom."""
        for (net, y), xs in sorted(self.bars.items()):
            centres = STRAPPED[net]
            left, right = min(xs + [x - PAD // 2 for x in centres]), max(xs + [x + PAD // 2 for x in centres])
            self.wire(net, left, y, right)
            for x in centres:
                self.canvas.box("met4", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                self.cut(net, "via4", x, y, VIA4)
        bottom = self.canvas.cell.bbox().bottom
        reach = VIA4 // 2 + rule("met5_via4_enclosure")
        for net in sorted({net for net, _ in self.bars}):
            ys = [y for name, y in self.bars if name == net]
            top = max(ys) + reach
            # a strap is never shorter than the metal 5 minimum area needs
            bottom = min(bottom, min(ys) - reach, snap(top - STRAP_LENGTH))
            self.fits(net, "met5", STRAP)
            for x in STRAPPED[net]:
                self.canvas.box("met5", x - STRAP // 2, bottom, x + STRAP // 2, top)
            self.straps[net] = bottom

    def plans(self, found, side):
        """Where each pin rises: its x, and the lowest and highest y of its metal 4, which stays within the pin's
        own band so that a riser never reaches beside a wider cell above or below."""
        outward = -1 if side == "left" else 1
        plans = []
        trunks = sorted((item for item in found if item[1].layer != "met3"), key=lambda item: item[1].box.center().y)
        for offset, (net, pin, band) in enumerate(trunks):
            box = pin.box
            end = box.left if side == "left" else box.right
            x = snap(end + outward * (1000 + offset * RISER_PITCH))
            plans.append((net, pin, x, band.bottom + WIRE, band.top - WIRE))
        for net, pin, _ in found:
            if pin.layer == "met3":
                x = snap(pin.box.center().x)
                plans.append((net, pin, x, pin.box.bottom + WIRE // 2 + 100, pin.box.top - WIRE // 2 - 100))
        return sorted(plans, key=lambda plan: (plan[3], plan[4], plan[0]))

    def risers_of(self, sides):
        """A y for each pin's metal 4, a wire pitch from the others of its cell and side. A pin and its mirror
        partner on the other side (the other net of a differential pair, or the same net) share the y."""
        plans = {side: self.plans(found, side) for side, found in sides.items()}
        wires = []
        for side in plans:
            for plan in [plan for plan in plans[side] if plan[0] in STRAPPED]:
                plans[side].remove(plan)
                net, pin, x, _, _ = plan
                band = sides[side][0][2]
                y = snap(band.bottom - BAND_GAP // 2)
                if pin.layer == "met3":
                    self.fits(net, "met3", pin.box.width())
                    self.canvas.box("met3", pin.box.left, y - WIRE // 2, pin.box.right, pin.box.top)
                    self.via3(net, x, y)
                else:
                    self.riser(net, pin, x, y, side)
                wires.append((net, side, x, y))
        partners = []
        for plan in plans.get("left", []):
            match = [other for other in plans.get("right", []) if other[0] == self.partner(plan[0])
                     and other[1].layer == plan[1].layer and other not in [pair[1] for pair in partners]]
            partners.append((plan, match[0] if match else None))
        for plan in plans.get("right", []):
            if plan not in [pair[1] for pair in partners]:
                partners.append((None, plan))

        chosen = {"left": [], "right": []}
        for left, right in partners:
            ranges = [plan for plan in (left, right) if plan]
            low, high = max(plan[3] for plan in ranges), min(plan[4] for plan in ranges)
            taken = chosen["left"] * bool(left) + chosen["right"] * bool(right)
            y = snap(max([low] + [previous + WIRE_PITCH for previous in taken]) + kit.GRID - 1)
            for side, plan in (("left", left), ("right", right)):
                if not plan:
                    continue
                net, pin, x, _, _ = plan
                if y > high:
                    raise LayoutError(f"no room for the metal 4 of {net} on the {side} of its cell")
                chosen[side].append(y)
                self.riser(net, pin, x, y, side)
                wires.append((net, side, x, y))
        return wires

    def riser(self, net, pin, x, y, side):
        """From the pin's layer up to a via3 at (x, y)."""
        box = pin.box
        if pin.layer == "met3":
            self.fits(net, "met3", box.width())
            self.via3(net, x, y)
            return
        centre = snap(box.center().y)
        end = box.left if side == "left" else box.right
        low, high = sorted((end, x))
        if pin.layer == "met1":
            self.fits(net, "met1", RISER)
            self.canvas.box("met1", low - RISER // 2, centre - RISER // 2, high + RISER // 2, centre + RISER // 2)
            self.cut(net, "via", x, centre, VIA)
            self.canvas.box("met2", x - RISER // 2, centre - RISER // 2, x + RISER // 2, centre + RISER // 2)
        else:
            self.fits(net, "met2", box.height())
            self.canvas.box("met2", low - RISER // 2, box.bottom, high + RISER // 2, box.top)
        self.cut(net, "via2", x, centre, VIA2)
        low, high = sorted((centre, y))
        # a riser is never shorter than the metal 3 minimum area needs
        high = max(high, low + 300)
        self.fits(net, "met3", RISER)
        self.canvas.box("met3", x - RISER // 2, low - RISER // 2, x + RISER // 2, high + RISER // 2)
        self.via3(net, x, y)

    def fits(self, net, layer, width):
        """Refuse a wire narrower than its net's current needs."""
        wires.check_width(layer, width, self.currents.get(net, 0.0), net)

    def cut(self, net, layer, x, y, size):
        """One cut, refused where its net's current needs more."""
        current = self.currents.get(net, 0.0)
        if wires.least_cuts(layer, current) > 1:
            raise LayoutError(f"net {net}: {current * 1e3:.3g} mA needs more than one {layer}")
        self.canvas.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via3(self, net, x, y):
        self.cut(net, "via3", x, y, VIA3)

    def wire(self, net, left, y, right):
        self.fits(net, "met4", WIRE)
        self.canvas.box("met4", left - WIRE // 2, y - WIRE // 2, right + WIRE // 2, y + WIRE // 2)

    def join_halves(self, spans):
        """A metal 4 bus above every cell for each net with a track in both channels."""
        y = max(self.canvas.cell.bbox().top, max(max(ys) for ys in spans.values())) + 2 * WIRE_PITCH
        for net in sorted({net for net, _ in spans}):
            if ("left" in self.side_of(net) and "right" in self.side_of(net) and (net, "left") in spans
                    and (net, "right") in spans):
                left, right = self.tracks[(net, "left")], self.tracks[(net, "right")]
                self.wire(net, left, y, right)
                self.via3(net, left, y)
                self.via3(net, right, y)
                spans[(net, "left")].append(y)
                spans[(net, "right")].append(y)
                y += WIRE_PITCH

    def pin(self):
        """Each port on the top end of its tracks or the bottom end of its straps, and each net's name on its tracks
        and bars."""
        for net, bottom in sorted(self.straps.items()):
            for x in STRAPPED[net]:
                self.canvas.pin("met5", net, x - STRAP // 2, bottom, x + STRAP // 2, bottom + STRAP)
        label = self.canvas.index("met4", "label")
        for net, y in sorted(self.bars):
            self.canvas.cell.shapes(label).insert(db.Text(net, db.Trans(STRAPPED[net][0], y)))
        for (net, side), x in sorted(self.tracks.items()):
            box = (x - TRACK // 2, self.top - 2 * TRACK, x + TRACK // 2, self.top)
            if net in self.subckt.ports:
                self.canvas.pin("met3", net, *box)
            else:
                self.canvas.cell.shapes(self.canvas.index("met3", "label")).insert(db.Text(net, db.Trans(x, self.top - TRACK)))
        missing = [net for net in self.subckt.ports
                   if not any(net == found for found, _ in self.tracks) and net not in self.straps]
        if missing:
            raise LayoutError(f"ports drawn nowhere: {', '.join(missing)}")


# the roles of each part inside one guard ring, its tap and the role whose body net the ring takes
GUARDED = {"ota_core": (("tail", "input"), "n", "input"), "ota_cmfb": (("sense",), "p", "sense")}


def draw(sizes, well_at_source, currents, cell="ota_core"):
    """One part of the block. The core has its input stage in an n-tap ring on the input pair's body net, the CMFB
    its native pairs in a p-tap ring."""
    if cell == "ota_core":
        subckt = block.core(sizes, well_at_source)[-1]
        part = Assembly(subckt, block.core_devices(sizes, well_at_source), currents, FLOORPLAN, DIFFERENTIAL,
                        GUARDED[cell])
    elif cell == "ota_cmfb":
        part = Assembly(block.cmfb(sizes)[-1], block.cmfb_devices(sizes), currents, CMFB_FLOORPLAN, CMFB_DIFFERENTIAL,
                        GUARDED[cell])
    elif cell == "ota_bias":
        part = Assembly(block.bias(sizes)[-1], block.bias_devices(sizes), currents, BIAS_FLOORPLAN)
    else:
        raise LayoutError(f"no part {cell} of the block")
    part.place()
    part.route()
    part.pin()
    return part
