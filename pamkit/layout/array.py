from dataclasses import dataclass

import klayout.db as db

from pamkit import kit
from pamkit.kit import rule
from pamkit.layout.canvas import Canvas, LayoutError, Pin
from pamkit.netlist import Subckt

SD = kit.SD_LENGTH
LICON = rule("licon_size")
LICON_PITCH = LICON + rule("licon_space")
MCON = rule("mcon_size")
MCON_PITCH = MCON + rule("mcon_space")
VIA = rule("via_size")
VIA2 = rule("via2_size")
STRIP = VIA + 2 * rule("met1_via_enclosure")
TRUNK = 300
# trunks run the length of a row, so they stand well apart: diffusion trunks 0.64 um, and a pair's two
# gate trunks and a row's last gate trunk and the next row's first trunk 1 um, since a least-space run
# the length of a wide pair couples its folding nodes to each other and to the tail. A row of series
# columns keeps the least space throughout, because each column's inner nodes add a trunk and the
# rows would move past the tap distance.
TRUNK_PITCH = TRUNK + 640
STACK_PITCH = TRUNK + rule("met2_space")
GATE_PITCH = TRUNK + 1000
ROW_GAP = 1000
STRAP = 400
STRAP_PITCH = STRAP + rule("met3_space")
PAD_ENCLOSURE = 90
TAP_HEIGHT = LICON + 2 * rule("tap_licon_enclosure")
RAIL = LICON + 2 * rule("li_licon_enclosure_side")
# longest row drawn; the wiring that the sizing model carries was taken from a block whose longest row is 545 um
MOST_ROW_LENGTH = 600_000


def snap(value):
    return value // kit.GRID * kit.GRID


@dataclass
class Row:
    """One finger row: the nets of its diffusions, left to right, and of its gates."""

    diffusions: list
    gates: list

    def __post_init__(self):
        if len(self.diffusions) != len(self.gates) + 1:
            raise LayoutError("a row needs one more diffusion than gates")


@dataclass
class Drawn:
    canvas: Canvas
    subckt: Subckt

    @property
    def cell(self):
        return self.canvas.cell

    @property
    def pins(self):
        return self.canvas.pins


def spread(start, length, size, pitch, margin):
    """Positions of the lower edges of as many cuts as fit in a span, centred."""
    count = (length - 2 * margin - size) // pitch + 1
    if count < 1:
        raise LayoutError(f"no cut of {size} nm fits in {length} nm")
    used = (count - 1) * pitch + size
    first = start + snap((length - used) // 2)
    return [first + index * pitch for index in range(count)]


class FingerArray:
    """Rows of fingers of one device type with metal 2 trunks, metal 3 straps and body taps."""

    def __init__(self, name, device, length, rows, ports, body, width=None, mirror=None):
        self.device = kit.device(device)
        self.length = kit.to_nm(length)
        self.width = kit.to_nm(width) if width else self.device.finger_width
        if self.length < self.device.min_length:
            raise LayoutError(f"{self.device.name} needs L of at least {self.device.min_length} nm")
        if self.width < rule("fet_width"):
            raise LayoutError(f"finger width {self.width} nm is under {kit.RULES['fet_width'].name}")
        self.rows = rows
        self.body = body
        self.canvas = Canvas(name)
        self.subckt = Subckt(name, list(ports))
        self.pitch = self.length + SD
        self.trunks = {}
        # nets whose straps trade places on the right side, so that a pair's two sides are mirror images
        self.mirror = mirror or {}

    def geometry(self):
        width = self.width
        licons = spread(0, width, LICON, LICON_PITCH, 60)
        li_bottom = licons[0] - rule("li_licon_enclosure_side")
        li_top = licons[-1] + LICON + rule("li_licon_enclosure_side")
        mcons = spread(li_bottom, li_top - li_bottom, MCON, MCON_PITCH, 0)
        pad_bottom = li_top + rule("li_space")
        gate_licon = pad_bottom + PAD_ENCLOSURE
        pad_top = gate_licon + LICON + PAD_ENCLOSURE
        if gate_licon - width < rule("poly_licon_diff_space"):
            raise LayoutError("poly contact too close to the diffusion")
        return dict(licons=licons, li_bottom=li_bottom, li_top=li_top, mcons=mcons,
                    pad_bottom=pad_bottom, gate_licon=gate_licon, pad_top=pad_top)

    def plan(self):
        """Rows placed between the tap rails: the geometry, each row with its trunk centres, and the rails.

        Raises LayoutError where the generator cannot draw the rows, before anything is drawn.
        """
        geometry = self.geometry()
        length = (max(len(row.diffusions) for row in self.rows) + 1) * self.pitch + SD
        if length > MOST_ROW_LENGTH:
            raise LayoutError(f"a row of {length / 1000:.1f} um is longer than {MOST_ROW_LENGTH / 1000:g} um")
        y = 0
        placed = []
        rail_bottom = y
        y += TAP_HEIGHT + 600
        for row in self.rows:
            sd_nets = list(dict.fromkeys(row.diffusions))
            gate_nets = list(dict.fromkeys(row.gates))
            # a pair's source trunk runs between its two drains' trunks
            if len(sd_nets) == 3:
                sd_nets = [sd_nets[1], sd_nets[0], sd_nets[2]]
            sd_pitch = TRUNK_PITCH if len(sd_nets) <= 3 else STACK_PITCH
            sd_centres = {}
            for index, net in enumerate(reversed(sd_nets)):
                sd_centres[net] = y + TRUNK // 2 + index * sd_pitch
            y += len(sd_nets) * sd_pitch + 200
            row_y = y
            gate_base = row_y + geometry["pad_top"] + 100
            if sd_pitch == STACK_PITCH:
                pitch, gap = STACK_PITCH, 400 + STACK_PITCH - TRUNK
            else:
                pitch, gap = (GATE_PITCH if len(gate_nets) > 1 else TRUNK_PITCH), ROW_GAP
            gate_centres = {net: gate_base + TRUNK // 2 + index * pitch for index, net in enumerate(gate_nets)}
            y = gate_base + (len(gate_nets) - 1) * pitch + TRUNK + gap
            placed.append((row, row_y, sd_centres, gate_centres))
        rail_top = y + 200
        self.check_tap_distance(placed, rail_bottom + TAP_HEIGHT, rail_top)
        return geometry, placed, rail_bottom, rail_top

    def build(self):
        geometry, placed, rail_bottom, rail_top = self.plan()
        columns = max(len(row.diffusions) for row in self.rows) + 2
        row_length = (columns - 1) * self.pitch + SD

        self.straps = self.strap_plan(placed)
        left_edge = -len(self.straps) * STRAP_PITCH - 400
        right_edge = row_length + len(self.straps) * STRAP_PITCH + 400
        most = max(len(row.gates) for row in self.rows)
        for row, row_y, sd_centres, gate_centres in placed:
            # a shorter row is centred under the others, so that the device's centroid stays in the middle
            shift = snap((most - len(row.gates)) * self.pitch // 2)
            self.finger_row(row, row_y, geometry, sd_centres, gate_centres, shift)
            for net, centre in list(sd_centres.items()) + list(gate_centres.items()):
                self.trunk(net, centre, left_edge, right_edge)
        self.tap_rail(rail_bottom, left_edge, right_edge)
        self.tap_rail(rail_top, left_edge, right_edge)
        self.draw_straps(row_length)
        self.wells_and_markers(placed, row_length, rail_bottom, rail_top, left_edge, right_edge)
        self.label_ports()
        self.record_terminals(left_edge, right_edge)
        return Drawn(self.canvas, self.subckt)

    def record_terminals(self, left, right):
        """A strap on each side for a net drawn in several rows, else each end of its one trunk."""
        for net in self.subckt.ports:
            if net in self.straps:
                for box, side in zip(self.strap_boxes[net], ("left", "right")):
                    self.canvas.terminals.append(Pin(net, "met3", db.Box(*box), side))
                continue
            for centre in self.trunks[net]:
                box = db.Box(left, centre - TRUNK // 2, right, centre + TRUNK // 2)
                for side in ("left", "right"):
                    self.canvas.terminals.append(Pin(net, "met2", box, side))

    def check_tap_distance(self, placed, low_tap, high_tap):
        limit = rule("latchup_tap_distance")
        for _, row_y, _, _ in placed:
            middle = min(max((low_tap + high_tap) // 2, row_y), row_y + self.width)
            for y in (row_y, middle, row_y + self.width):
                if min(y - low_tap, high_tap - y) > limit:
                    raise LayoutError(f"diffusion at y = {y} nm lies over {limit} nm from a tap "
                                      f"({kit.RULES['latchup_tap_distance'].name}); draw fewer rows")

    def strap_plan(self, placed):
        counts = {}
        for _, _, sd_centres, gate_centres in placed:
            for net in list(sd_centres) + list(gate_centres):
                counts[net] = counts.get(net, 0) + 1
        counts[self.body] = counts.get(self.body, 0) + 2
        return [net for net in sorted(counts) if counts[net] > 1]

    def finger_row(self, row, y0, geometry, sd_centres, gate_centres, shift=0):
        def draw(layer, x1, y1, x2, y2):
            self.canvas.box(layer, x1 + shift, y1, x2 + shift, y2)

        length, width, pitch = self.length, self.width, self.pitch
        diffusions = [row.diffusions[0]] + list(row.diffusions) + [row.diffusions[-1]]
        gates = [row.diffusions[0]] + list(row.gates) + [row.diffusions[-1]]
        count = len(gates)
        total = count * pitch + SD
        draw("diff", 0, y0, total, y0 + width)
        area, perimeter = kit.inner_finger_diffusion(width)

        for index, net in enumerate(diffusions):
            centre = SD // 2 + index * pitch
            for bottom in geometry["licons"]:
                draw("licon", centre - LICON // 2, y0 + bottom, centre + LICON // 2, y0 + bottom + LICON)
            draw("li", centre - LICON // 2, y0 + geometry["li_bottom"], centre + LICON // 2, y0 + geometry["li_top"])
            for bottom in geometry["mcons"]:
                draw("mcon", centre - MCON // 2, y0 + bottom, centre + MCON // 2, y0 + bottom + MCON)
            top = y0 + geometry["mcons"][-1] + MCON + rule("met1_mcon_enclosure_side")
            via_y = sd_centres[net]
            draw("met1", centre - STRIP // 2, via_y - VIA // 2 - rule("met1_via_enclosure_side"), centre + STRIP // 2, top)
            draw("via", centre - VIA // 2, via_y - VIA // 2, centre + VIA // 2, via_y + VIA // 2)

        licon_y = y0 + geometry["gate_licon"]
        for index, net in enumerate(gates):
            left = SD + index * pitch
            centre = left + length // 2
            centre = snap(centre)
            draw("poly", left, y0 - rule("poly_past_diff"), left + length, licon_y + LICON + rule("poly_licon_enclosure_side"))
            draw("licon", centre - LICON // 2, licon_y, centre + LICON // 2, licon_y + LICON)
            draw("li", centre - LICON // 2, y0 + geometry["pad_bottom"], centre + LICON // 2, y0 + geometry["pad_top"])
            dummy = index in (0, count - 1)
            if dummy:
                outer = SD // 2 + (0 if index == 0 else count) * pitch
                draw("li", outer - LICON // 2, y0 + geometry["li_top"] - LICON, outer + LICON // 2, y0 + geometry["pad_top"])
                low, high = sorted((outer, centre))
                draw("li", low - LICON // 2, y0 + geometry["pad_bottom"], high + LICON // 2, y0 + geometry["pad_top"])
            else:
                draw("mcon", centre - MCON // 2, licon_y, centre + MCON // 2, licon_y + MCON)
                via_y = gate_centres[net]
                draw("met1", centre - STRIP // 2, licon_y - rule("met1_mcon_enclosure_side"),
                     centre + STRIP // 2, via_y + VIA // 2 + rule("met1_via_enclosure_side"))
                draw("via", centre - VIA // 2, via_y - VIA // 2, centre + VIA // 2, via_y + VIA // 2)
            self.subckt.mos(drain=diffusions[index], gate=net, source=diffusions[index + 1], body=self.body,
                            model=self.device.name, length=length, width=width, area=area, perimeter=perimeter)

        first = SD + length // 2 - LICON // 2 - rule("npc_poly_licon_enclosure")
        last = SD + (count - 1) * pitch + length // 2 + LICON // 2 + rule("npc_poly_licon_enclosure")
        draw("npc", snap(first), licon_y - rule("npc_poly_licon_enclosure"),
             snap(last + kit.GRID - 1), licon_y + LICON + rule("npc_poly_licon_enclosure"))

    def trunk(self, net, centre, left, right):
        self.canvas.box("met2", left, centre - TRUNK // 2, right, centre + TRUNK // 2)
        self.trunks.setdefault(net, []).append(centre)

    def tap_rail(self, bottom, left, right):
        draw = self.canvas.box
        tap_bottom, tap_top = bottom, bottom + TAP_HEIGHT
        draw("tap", left, tap_bottom, right, tap_top)
        centre = (tap_bottom + tap_top) // 2
        centre = snap(centre)
        for x in spread(left, right - left, LICON, LICON_PITCH, rule("tap_licon_enclosure")):
            draw("licon", x, centre - LICON // 2, x + LICON, centre + LICON // 2)
        draw("li", left, centre - RAIL // 2, right, centre + RAIL // 2)
        for x in spread(left, right - left, MCON, MCON_PITCH, 100):
            draw("mcon", x, centre - MCON // 2, x + MCON, centre + MCON // 2)
        draw("met1", left, centre - RAIL // 2, right, centre + RAIL // 2)
        self.trunks.setdefault(self.body, []).append(centre)

    def strap_x(self, index, side, row_length):
        offset = 400 + index * STRAP_PITCH + STRAP // 2
        return -offset if side == "left" else row_length + offset

    def draw_straps(self, row_length):
        draw = self.canvas.box
        self.strap_boxes = {}
        for index, net in enumerate(self.straps):
            centres = sorted(self.trunks[net])
            for side in ("left", "right"):
                place = self.straps.index(self.mirror.get(net, net)) if side == "right" else index
                x = snap(self.strap_x(place, side, row_length))
                reach = VIA2 // 2 + (STRAP - VIA2) // 2
                box = (x - STRAP // 2, centres[0] - reach, x + STRAP // 2, centres[-1] + reach)
                draw("met3", *box)
                self.strap_boxes.setdefault(net, []).append(box)
                for y in centres:
                    draw("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
                    if net == self.body:
                        draw("met2", x - STRAP // 2, y - TRUNK // 2, x + STRAP // 2, y + TRUNK // 2)
                        draw("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def wells_and_markers(self, placed, row_length, rail_bottom, rail_top, left, right):
        draw = self.canvas.box
        device = self.device
        total = max(len(row.gates) + 2 for row, *_ in placed) * self.pitch + SD
        low = placed[0][1]
        high = placed[-1][1] + self.width
        implant = rule("implant_diff_enclosure")
        for row, row_y, *_ in placed:
            draw(device.implant, -implant, row_y - implant, total + implant, row_y + self.width + implant)
        tap_implant = "nsdm" if device.polarity == "p" else "psdm"
        for bottom in (rail_bottom, rail_top):
            draw(tap_implant, left - implant, bottom - implant, right + implant, bottom + TAP_HEIGHT + implant)
        margin = rule("lvtn_gate_enclosure")
        for marker in device.markers:
            if marker in ("lvtn", "lvid"):
                draw(marker, -margin, low - margin, total + margin, high + margin)
        if device.thick:
            edge = rule("hvi_diff_enclosure")
            draw("hvi", left - edge, rail_bottom - edge, right + edge, rail_top + TAP_HEIGHT + edge)
        if device.polarity == "p":
            edge = rule("nwell_ntap_enclosure")
            draw("nwell", left - edge, rail_bottom - edge, right + edge, rail_top + TAP_HEIGHT + edge)

    def label_ports(self):
        for net in self.subckt.ports:
            if net in self.straps:
                self.canvas.pin("met3", net, *self.strap_boxes[net][0])
            elif net in self.trunks:
                centre = self.trunks[net][0]
                self.canvas.pin("met2", net, 0, centre - TRUNK // 2, 2000, centre + TRUNK // 2)
            else:
                raise LayoutError(f"port {net} is drawn nowhere")
