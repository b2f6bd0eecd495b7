import math
from dataclasses import dataclass, field

from pamkit import kit
from pamkit.kit import rule
from pamkit.layout.array import Drawn, spread
from pamkit.layout.canvas import Canvas, LayoutError
from pamkit.netlist import Subckt

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# tt values of the model in libs.ref: camimc and cpmimc of rescap/res_typical__cap_typical__lin.spice,
# and the widening of w and l by m3_dw (-0.025 um) and tol_m3 (0 at tt)
AREA_CAPACITANCE = 2.00e-15
PERIMETER_CAPACITANCE = 0.19e-15
WIDENING = -0.025

VIA3 = rule("via3_size")
VIA3_PITCH = VIA3 + rule("via3_space")
CAPM_VIA3 = rule("capm_via3_enclosure")
MET4_VIA3 = rule("met4_via3_enclosure")
PATCH_INSET = CAPM_VIA3 - MET4_VIA3
TRACK = 500
SPINE = 500
SPINE_PITCH = SPINE + rule("met3_space")
WIDE = rule("met4_wide_space")

# stubs stay under 3 um wide, so that only the plates count as wide metal 4
STUB = 1000

# a dummy's top plate reaches past its capm onto a row of via3 down to the bottom plate
TIE_VIA = rule("capm_via3_space")
TIE_REACH = TIE_VIA + VIA3 + MET4_VIA3
PLATE_MARGIN = TIE_VIA + VIA3 + rule("met3_via3_enclosure_adjacent")


@dataclass
class CapDrawn(Drawn):
    pattern: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)


def gap(tracks):
    """Space between the capm of two rows with a channel of tracks between them."""
    if not tracks:
        return rule("capm_space")
    return 2 * WIDE + tracks * TRACK + (tracks - 1) * rule("met4_space") - 2 * PATCH_INSET


def unit_capacitance(width, length):
    """Capacitance (F) of one unit of width and length in nm at tt, from the model's coefficients."""
    wide, long = width / 1000 + WIDENING, length / 1000 + WIDENING
    return AREA_CAPACITANCE * wide * long + PERIMETER_CAPACITANCE * 2 * (wide + long)


def default_columns(total):
    return next(count for count in range(math.isqrt(total - 1) + 1, total + 1) if total % count == 0)


def common_centroid(units, columns):
    """Rows of capacitor indices, bottom row first, each unit opposite a unit of its own capacitor."""
    if len(units) < 2:
        raise LayoutError("a capacitor array needs two or more capacitors")
    if any(count < 2 or count % 2 for count in units):
        raise LayoutError(f"units {list(units)}: every capacitor needs an even number of units, "
                          "so that each unit has a partner opposite the centre")
    total = sum(units)
    if columns < 1 or total % columns:
        raise LayoutError(f"{total} units do not fill rows of {columns}")
    rows = total // columns

    # boustrophedon order through the lower half, and the first half of a middle row
    slots = []
    for row in range((rows + 1) // 2):
        order = list(range(columns)) if row % 2 == 0 else list(range(columns - 1, -1, -1))
        if rows % 2 and row == rows // 2:
            order = order[: columns // 2]
        slots += [(row, column) for column in order]

    # two capacitors alternate, more are placed in blocks so that a row holds two at most
    halves = [count // 2 for count in units]
    if len(units) == 2:
        sequence, placed = [], 0
        for index in range(len(slots)):
            wanted = ((index + 1) * halves[0] + len(slots) // 2) // len(slots)
            sequence.append(0 if wanted > placed else 1)
            placed = wanted
    else:
        sequence = [index for index, half in enumerate(halves) for _ in range(half)]

    grid = [[None] * columns for _ in range(rows)]
    for (row, column), index in zip(slots, sequence):
        grid[row][column] = index
        grid[rows - 1 - row][columns - 1 - column] = index
    return grid


def routes(pattern):
    """The capacitor reached below and above each row: metal 4 serves at most two capacitors a row."""
    below, above, previous = [], [], None
    for number, row in enumerate(pattern):
        found = list(dict.fromkeys(row))
        if len(found) > 2:
            raise LayoutError(f"row {number} holds units of {len(found)} capacitors, but metal 4 reaches "
                              "only two from one row (draw more columns)")
        if len(found) == 1:
            down, up = (found[0], None) if previous == found[0] else (None, found[0])
        elif previous in found:
            down, up = previous, found[1 - found.index(previous)]
        else:
            down, up = found
        below.append(down)
        above.append(up)
        previous = up
    return below, above


class CapArray:
    """Unit MIM capacitors on one metal 3 plate, a ring of dummies, top plates on metal 4 tracks."""

    def __init__(self, name, width, length, tops, bottom):
        self.width = kit.to_nm(width)
        self.length = kit.to_nm(length)
        minimum = rule("capm_width")
        for side, value in (("width", self.width), ("length", self.length)):
            if value < minimum:
                raise LayoutError(f"unit {side} {value} nm is under {minimum} nm ({kit.RULES['capm_width'].name})")
        self.tops = list(tops)
        self.bottom = bottom
        self.canvas = Canvas(name)
        self.subckt = Subckt(name, self.tops + [bottom])
        self.tracks = {}

    def build(self, pattern):
        if {index for row in pattern for index in row} - set(range(len(self.tops))):
            raise LayoutError("the pattern names a capacitor with no top net")
        below, above = routes(pattern)
        rows, columns = len(pattern), len(pattern[0])
        draw = self.canvas.box

        # one channel under each row of units and one over the top row, lower track first
        channels = []
        for index in range(rows + 1):
            lower = above[index - 1] if index > 0 else None
            upper = below[index] if index < rows else None
            held = [capacitor for capacitor in dict.fromkeys((lower, upper)) if capacitor is not None]
            channels.append([(capacitor, "both") for capacitor in held])

        # Every capacitor must get the same length of track over the plate, because each track adds
        # to its capacitor. A capacitor with fewer tracks gets half tracks, from the left spines in the
        # bottom channel and from the right spines in the top channel, beside the dummy rows.
        held = [capacitor for channel in channels for capacitor, _ in channel]
        served = [held.count(capacitor) for capacitor in range(len(self.tops))]
        for capacitor, count in enumerate(served):
            for _ in range(max(served) - count):
                channels[0].insert(0, (capacitor, "left"))
                channels[-1].append((capacitor, "right"))

        bottoms = [0]
        for channel in channels:
            bottoms.append(bottoms[-1] + self.length + gap(len(channel)))
        lefts = [column * (self.width + rule("capm_space")) for column in range(columns + 2)]
        right, top = lefts[-1] + self.width, bottoms[-1] + self.length

        draw("met3", -PLATE_MARGIN, -PLATE_MARGIN, right + PLATE_MARGIN, top + PLATE_MARGIN)

        # tracks of each channel, lower first
        for index, channel in enumerate(channels):
            base = bottoms[index] + self.length - PATCH_INSET + WIDE
            for offset, (capacitor, reach) in enumerate(channel):
                y = base + offset * (TRACK + rule("met4_space"))
                self.tracks.setdefault(capacitor, []).append((index, y, reach))

        for row in range(rows + 2):
            for column in range(columns + 2):
                x, y = lefts[column], bottoms[row]
                inner = 0 < row <= rows and 0 < column <= columns
                if inner:
                    index = pattern[row - 1][column - 1]
                    self.unit(x, y)
                    self.attach(x, y, row, index, below[row - 1], above[row - 1])
                    self.subckt.capacitor(top=self.tops[index], bottom=self.bottom, model=MODEL,
                                          width=self.width, length=self.length)
                else:
                    side = "left" if column == 0 else "right" if column == columns + 1 else \
                        "down" if row == 0 else "up"
                    self.unit(x, y, side)
                    self.subckt.capacitor(top=self.bottom, bottom=self.bottom, model=MODEL,
                                          width=self.width, length=self.length)

        self.spines(right)
        capacitance = unit_capacitance(self.width, self.length)
        counts = [sum(row.count(index) for row in pattern) for index in range(len(self.tops))]
        return CapDrawn(self.canvas, self.subckt, pattern=[list(row) for row in pattern],
                        capacitance={net: count * capacitance for net, count in zip(self.tops, counts)})

    def unit(self, x, y, tie=None):
        draw = self.canvas.box
        width, length = self.width, self.length
        draw("capm", x, y, x + width, y + length)
        for via_x in spread(x, width, VIA3, VIA3_PITCH, CAPM_VIA3):
            for via_y in spread(y, length, VIA3, VIA3_PITCH, CAPM_VIA3):
                draw("via3", via_x, via_y, via_x + VIA3, via_y + VIA3)
        patch = [x + PATCH_INSET, y + PATCH_INSET, x + width - PATCH_INSET, y + length - PATCH_INSET]
        if tie is None:
            draw("met4", *patch)
            return

        # the dummy's top plate is tied to the bottom plate beside it
        if tie in ("left", "right"):
            near = x - TIE_VIA - VIA3 if tie == "left" else x + width + TIE_VIA
            patch[0 if tie == "left" else 2] = x - TIE_REACH if tie == "left" else x + width + TIE_REACH
            places = [(near, via_y) for via_y in spread(patch[1], patch[3] - patch[1], VIA3, VIA3_PITCH, MET4_VIA3)]
        else:
            near = y - TIE_VIA - VIA3 if tie == "down" else y + length + TIE_VIA
            patch[1 if tie == "down" else 3] = y - TIE_REACH if tie == "down" else y + length + TIE_REACH
            places = [(via_x, near) for via_x in spread(patch[0], patch[2] - patch[0], VIA3, VIA3_PITCH, MET4_VIA3)]
        draw("met4", *patch)
        for via_x, via_y in places:
            draw("via3", via_x, via_y, via_x + VIA3, via_y + VIA3)

    def attach(self, x, y, row, index, down, up):
        """A metal 4 stub from the unit's plate to the track of its capacitor below or above the row."""
        stub = min(STUB, self.width - 2 * PATCH_INSET)
        left = x + (self.width - stub) // 2 // kit.GRID * kit.GRID
        net = self.tops[index]
        channel = row - 1 if index == down else row
        found = [y_track for number, y_track, reach in self.tracks.get(index, [])
                 if number == channel and reach == "both"]
        if index not in (down, up) or not found:
            raise LayoutError(f"unit of {net} in row {row - 1} finds no track")
        if channel == row - 1:
            self.canvas.box("met4", left, found[0], left + stub, y + PATCH_INSET)
        else:
            self.canvas.box("met4", left, y + self.length - PATCH_INSET, left + stub, found[0] + TRACK)

    def spines(self, right):
        """Each top net's tracks end on a metal 3 spine outside the plate at both sides.

        The spines are ordered outwards by capacitor on the left and the other way round on the
        right, so that every full track has the same length.
        """
        draw = self.canvas.box
        space = rule("capm_unrelated_met3_space")
        count = len(self.tops)
        for index, net in enumerate(self.tops):
            tracks = self.tracks.get(index, [])
            if not any(reach == "both" for *_, reach in tracks):
                raise LayoutError(f"capacitor {net} has no units")
            outer_left = -space - index * SPINE_PITCH - SPINE
            outer_right = right + space + (count - 1 - index) * SPINE_PITCH + SPINE
            half = (outer_right - outer_left) // 2 // kit.GRID * kit.GRID
            spans = {"both": (outer_left, outer_right), "left": (outer_left, outer_left + half),
                     "right": (outer_right - half, outer_right)}
            for _, y, reach in tracks:
                draw("met4", spans[reach][0], y, spans[reach][1], y + TRACK)
            for side, spine_left in (("left", outer_left), ("right", outer_right - SPINE)):
                ends = [y for _, y, reach in tracks if reach in ("both", side)]
                draw("met3", spine_left, min(ends), spine_left + SPINE, max(ends) + TRACK)
                for y in ends:
                    via_x, via_y = spine_left + (SPINE - VIA3) // 2, y + (TRACK - VIA3) // 2
                    draw("via3", via_x, via_y, via_x + VIA3, via_y + VIA3)
            low = min(y for _, y, reach in tracks if reach == "both")
            self.canvas.pin("met4", net, outer_left, low, outer_left + SPINE, low + TRACK)
        self.canvas.pin("met3", self.bottom, -PLATE_MARGIN, -PLATE_MARGIN, 1000 - PLATE_MARGIN, 0)


def cap_array(name, units, width, length, columns=None, tops=None, bottoms=None):
    """Common-centroid MIM capacitors of equal units with a ring of dummy units and a shared bottom plate."""
    units = list(units)
    tops = list(tops) if tops else [f"t{index + 1}" for index in range(len(units))]
    bottoms = list(bottoms) if bottoms else ["b"] * len(units)
    if len(tops) != len(units) or len(bottoms) != len(units):
        raise LayoutError(f"{len(units)} capacitors need as many top and bottom nets")
    if len(set(tops)) != len(tops) or set(tops) & set(bottoms):
        raise LayoutError("every capacitor needs a top net of its own, apart from the bottom net")
    if len(set(bottoms)) > 1:
        raise LayoutError(f"bottom nets {bottoms}: the capacitors of one array share one metal 3 plate, "
                          "so they need one bottom net")
    pattern = common_centroid(units, columns or default_columns(sum(units)))
    return CapArray(name, width, length, tops, bottoms[0]).build(pattern)
