import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from pamkit import kit
from pamkit.checks.centroid import TEXTS, connect_stack, extract, flatten, plate_vias
from pamkit.checks.gds import CheckError, read

# centroid against its mirror in nm, gate area and wiring as fractions
TOLERANCE = kit.GRID
AREA = 0.001
WIRING = 0.02

ROUTING = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]


@dataclass
class Match:
    first: object
    second: object
    offset: float = 0.0
    mismatch: float = 0.0

    @property
    def shared(self):
        return self.second is self.first

    @property
    def unlabelled(self):
        return any(net.startswith("$") for net in (self.first.gate,) + tuple(self.first.diffusions))

    @property
    def label(self):
        if self.second is None or self.shared:
            return f"{self.first.kind} {self.first.label}"
        return f"{self.first.kind} {self.first.label} and {self.second.label}"

    def assess(self, tolerance, area):
        """The worst figure over its limit and a sentence naming it."""
        if self.second is None:
            return math.inf, f"{self.label} has no mirror"
        place = "the axis" if self.shared else "its mirror"
        by_offset = self.offset / tolerance
        by_area = self.mismatch / area
        if by_offset >= by_area:
            return by_offset, f"{self.label} centroid {self.offset:.1f} nm off {place} (tolerance {tolerance} nm)"
        return by_area, f"{self.label} gate areas {self.mismatch * 100:.3f} % apart (tolerance {area * 100:.3f} %)"

    def describe(self, dbu):
        first = self.first
        if self.second is None or self.shared:
            x, y = first.centroid
            text = (f"{first.kind} {first.label}: {_fingers(first)}, {first.area * dbu * dbu:.3f} um2, "
                    f"centroid ({x * dbu:.4f}, {y * dbu:.4f}) um")
            if self.unlabelled:
                text += ", nets without labels"
            if self.second is None:
                return f"{text}, no mirror"
            return f"{text}, shared, {self.offset:.1f} nm off the axis"
        second = self.second
        return (f"{first.kind} {first.label} and {second.label}: {_fingers(first)} and {_fingers(second)}, "
                f"{first.area * dbu * dbu:.3f} and {second.area * dbu * dbu:.3f} um2 "
                f"({self.mismatch * 100:.3f} % apart), centroid {self.offset:.1f} nm off its mirror")


def _fingers(group):
    unit = "unit" if group.kind == "mim" else "finger"
    return f"{group.fingers} {unit}" + ("" if group.fingers == 1 else "s")


@dataclass
class Wiring:
    first: str
    second: str
    areas: tuple
    layers: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"nets {self.first} and {self.second}"

    @property
    def xor(self):
        return sum(self.layers.values())

    @property
    def ratio(self):
        # over the smaller net, so the order of the pair does not matter
        return self.xor / min(self.areas)

    def assess(self, limit):
        text = f"{self.label} differ by {self.ratio * 100:.3f} % of their area (tolerance {limit * 100:.3f} %)"
        return self.ratio / limit, text

    def describe(self, dbu):
        scale = dbu * dbu
        text = (f"{self.label}: {self.areas[0] * scale:.3f} and {self.areas[1] * scale:.3f} um2, "
                f"{self.xor * scale:.4f} um2 apart ({self.ratio * 100:.3f} %)")
        if self.xor:
            layer = max(self.layers, key=self.layers.get)
            text += f", most on {layer}"
        return text


def _exchange(pairs):
    exchange = {}
    for pair in pairs:
        names = not isinstance(pair, str) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
        if not names or pair[0] == pair[1]:
            raise CheckError(f"net pair {pair!r} is not two different net names")
        for net in pair:
            if net in exchange:
                raise CheckError(f"net {net} is in more than one pair")
        exchange[pair[0]], exchange[pair[1]] = pair[1], pair[0]
    if not exchange:
        raise CheckError("no net pairs given")
    return exchange


def _name(name, exchange=None):
    # a net with several labels is named by all of them, joined by commas
    parts = name.split(",")
    if exchange:
        parts = [exchange.get(part, part) for part in parts]
    return ",".join(sorted(parts))


def _key(group, exchange=None):
    diffusions = tuple(sorted(_name(net, exchange) for net in group.diffusions))
    return group.kind, _name(group.gate, exchange), diffusions


def default_axis(layout, cell):
    """The centre of the cell's bounding box in nm, on the grid."""
    box = cell.bbox()
    centre = (box.left + box.right) / 2 * layout.dbu * 1000
    return kit.GRID * math.floor(centre / kit.GRID + 0.5)


def match(groups, pairs, axis, dbu):
    """Every group beside its mirror, each pair once, the axis in nm."""
    exchange = _exchange(pairs)
    scale = dbu * 1000
    centre = axis / scale
    found = {_key(group): group for group in groups}
    matches = []
    done = set()
    for key, group in found.items():
        if key in done:
            continue
        done.add(key)
        mirror_key = _key(group, exchange)
        mirror = found.get(mirror_key)
        if mirror is None:
            matches.append(Match(group, None))
            continue
        done.add(mirror_key)
        x, y = group.centroid
        if mirror is group:
            matches.append(Match(group, group, abs(x - centre) * scale))
            continue
        if mirror.centroid[0] < x:
            group, mirror = mirror, group
            x, y = group.centroid
        mirror_x, mirror_y = mirror.centroid
        offset = math.hypot(2 * centre - x - mirror_x, y - mirror_y) * scale
        mismatch = abs(group.area - mirror.area) / min(group.area, mirror.area)
        matches.append(Match(group, mirror, offset, mismatch))
    return matches


def _connect(layout, cell):
    """Nets of the routing layers, joined through contacts, cuts and MIM plates as centroid.py joins them."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ["diff", "poly", "licon", "capm"] + ROUTING:
        layers[name] = l2n.make_polygon_layer(layout.layer(*kit.LAYERS[name]), name)
    texts = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}_text") for name, spec in TEXTS.items()}
    plate_contact = plate_vias(l2n, layers, layers["capm"])

    diffusions = layers["diff"] - layers["poly"]
    l2n.register(diffusions, "sd")
    l2n.connect(diffusions)
    l2n.connect(diffusions, layers["licon"])
    l2n.connect(texts["diff"], diffusions)
    connect_stack(l2n, layers, texts, layers["capm"], plate_contact)
    l2n.extract_netlist()

    routing = {name: [layers[name]] for name in ROUTING}
    routing["via3"].append(plate_contact)
    return l2n, routing


def wiring(path, cell_name, pairs, axis, whole=False):
    """The drawn routing of every net pair, one net mirrored onto the other, the axis in nm; with whole, the
    subcells' wiring of each net as well as the cell's own."""
    _exchange(pairs)
    layout, cell = read(path, cell_name)

    # only the cell's own routing is compared: a common-centroid subcell draws its two devices' wiring by
    # rows, not mirrored, and the centroid check judges it
    own = {name: db.Region(cell.shapes(layout.layer(*kit.LAYERS[name]))) for name in ROUTING}
    flatten(layout, cell)
    try:
        l2n, routing = _connect(layout, cell)
    except RuntimeError as error:
        raise CheckError(f"{path}: extraction failed ({str(error).splitlines()[0]})") from None
    circuit = l2n.netlist().circuit_by_name(cell_name)
    nets = list(circuit.each_net()) if circuit else []

    def shapes(label):
        found = [net for net in nets if label in net.name.split(",")] if nets else []
        if not found:
            raise CheckError(f"{path}: net {label} has no label in cell {cell_name}")
        drawn = {}
        for name, regions in routing.items():
            region = db.Region()
            for net in found:
                for layer in regions:
                    region += l2n.shapes_of_net(net, layer, True)
            drawn[name] = region.merged() if whole else region.merged() & own[name]
        if all(region.is_empty() for region in drawn.values()):
            raise CheckError(f"{path}: net {label} has no shapes on {ROUTING[0]} to {ROUTING[-1]}")
        return {net.cluster_id for net in found}, drawn

    mirror = db.Trans(db.Trans.M90, db.Vector(round(2 * axis / (layout.dbu * 1000)), 0))
    results = []
    for first, second in pairs:
        (first_nets, first_shapes), (second_nets, second_shapes) = shapes(first), shapes(second)
        if first_nets & second_nets:
            raise CheckError(f"{path}: nets {first} and {second} are joined")
        result = Wiring(first, second, (sum(region.area() for region in first_shapes.values()),
                                        sum(region.area() for region in second_shapes.values())))
        for name in ROUTING:
            result.layers[name] = (first_shapes[name].transformed(mirror) ^ second_shapes[name]).area()
        results.append(result)
    return results, layout.dbu


def check(path, cell_name, pairs, axis=None, tolerance=TOLERANCE, area=AREA, limit=WIRING):
    """Verdict, the worst (figure over its limit, sentence), the device matches, the wiring and the axis in nm."""
    _exchange(pairs)
    layout, cell = read(path, cell_name)
    if axis is None:
        axis = default_axis(layout, cell)
    groups, dbu = extract(path, cell_name)
    matches = match(groups, pairs, axis, dbu)
    wirings, _ = wiring(path, cell_name, pairs, axis)

    findings = [item.assess(tolerance, area) for item in matches] + [item.assess(limit) for item in wirings]
    worst = max(findings, key=lambda finding: finding[0])
    passed = all(item.second is not None and item.offset <= tolerance and item.mismatch <= area for item in matches)
    passed = passed and all(item.ratio <= limit for item in wirings)
    return passed, worst, matches, wirings, axis, dbu


def main(path, cell_name, pairs, axis=None, out=sys.stdout):
    try:
        passed, worst, matches, wirings, axis, dbu = check(path, cell_name, pairs, axis)
    except CheckError as error:
        print(f"symmetry: error: {error}", file=out)
        return 2
    for item in matches + wirings:
        print(item.describe(dbu), file=out)
    verdict = "pass" if passed else "fail"
    print(f"symmetry: {verdict}: {cell_name} about x = {axis:g} nm, worst: {worst[1]}", file=out)
    return 0 if passed else 1
