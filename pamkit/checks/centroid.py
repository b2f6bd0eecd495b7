import sys
from dataclasses import dataclass, field

import klayout.db as db

from pamkit import kit
from pamkit.checks.gds import CheckError, read

TOLERANCE = kit.GRID

CONDUCTORS = ["poly", "li", "met1", "met2", "met3", "met4"]
CUTS = [("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2"),
        ("met2", "via2", "met3"), ("met3", "via3", "met4")]
TEXTS = {"diff": (65, 6), "poly": (66, 5), "li": (67, 5), "met1": (68, 5),
         "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


@dataclass
class Group:
    kind: str
    gate: str
    diffusions: tuple
    fingers: int = 0
    area: int = 0
    moment_x: float = 0.0
    moment_y: float = 0.0
    names: list = field(default_factory=list)

    def add(self, region):
        for polygon in region.each_merged():
            area = polygon.area()
            box = polygon.bbox()
            if polygon.is_box():
                x, y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
            else:
                x, y = _polygon_centroid(polygon)
            self.area += area
            self.moment_x += area * x
            self.moment_y += area * y
        self.fingers += 1

    @property
    def label(self):
        return f"{self.gate}/{'/'.join(self.diffusions)}"

    @property
    def centroid(self):
        return self.moment_x / self.area, self.moment_y / self.area

    def describe(self, dbu):
        x, y = self.centroid
        if self.kind == "mim":
            return (f"mim top {self.gate} bottom {self.diffusions[0]}: {self.fingers} units, "
                    f"{self.area * dbu * dbu:.3f} um2, centroid ({x * dbu:.4f}, {y * dbu:.4f}) um")
        return (f"{self.kind} gate {self.gate} diffusions {','.join(self.diffusions)}: "
                f"{self.fingers} fingers, {self.area * dbu * dbu:.3f} um2, "
                f"centroid ({x * dbu:.4f}, {y * dbu:.4f}) um")


def _polygon_centroid(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    twice_area = moment_x = moment_y = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        twice_area += cross
        moment_x += (x1 + x2) * cross
        moment_y += (y1 + y2) * cross
    return moment_x / (3 * twice_area), moment_y / (3 * twice_area)


def flatten(layout, cell):
    """The cell flattened in memory, named by its own labels only, since its subcells' labels name their own ports."""
    if cell.is_leaf():
        return
    for index in cell.called_cells():
        for spec in TEXTS.values():
            layout.cell(index).shapes(layout.layer(*spec)).clear()
    cell.flatten(True)


def plate_vias(l2n, layers, capm):
    """The via3 over a capm, which join the top plate to metal 4 and not metal 3; layers keeps the others."""
    contact = layers["via3"] & capm
    layers["via3"] = layers["via3"] - capm
    l2n.register(contact, "via3_capm")
    l2n.register(layers["via3"], "via3_met3")
    return contact


def connect_stack(l2n, layers, texts, capm, plate_contact):
    """Poly up to metal 4 through every contact and cut, the MIM plates, and the labels of each conductor."""
    l2n.connect(layers["poly"])
    l2n.connect(layers["poly"], layers["licon"])
    l2n.connect(layers["licon"], layers["li"])
    for lower, cut, upper in CUTS[1:]:
        l2n.connect(layers[lower])
        l2n.connect(layers[cut])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(capm)
    l2n.connect(plate_contact)
    l2n.connect(capm, plate_contact)
    l2n.connect(plate_contact, layers["met4"])
    l2n.connect(texts["poly"], layers["poly"])
    for name in CONDUCTORS[1:]:
        l2n.connect(texts[name], layers[name])


def extract(path, cell_name):
    """Groups of MOS fingers that share a gate and a pair of diffusion nets, and groups of MIM units
    that share a top and a bottom net, dummies left out."""
    layout, cell = read(path, cell_name)
    flatten(layout, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ["diff", "poly", "nsdm", "psdm", "licon"] + CONDUCTORS[1:] + [cut for _, cut, _ in CUTS[1:]]:
        number, datatype = kit.LAYERS[name]
        layers[name] = l2n.make_polygon_layer(layout.layer(number, datatype), name)
    texts = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}_text") for name, spec in TEXTS.items()}

    capm = l2n.make_polygon_layer(layout.layer(*kit.LAYERS["capm"]), "capm")
    plate_contact = plate_vias(l2n, layers, capm)

    diff, poly = layers["diff"], layers["poly"]
    gate = diff & poly
    sd = diff - poly
    kinds = {"nmos": (gate & layers["nsdm"], sd & layers["nsdm"]), "pmos": (gate & layers["psdm"], sd & layers["psdm"])}
    for kind, (gates, diffusions) in kinds.items():
        l2n.register(gates, f"{kind}_gate")
        l2n.register(diffusions, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()),
                            {"SD": diffusions, "G": gates, "P": poly})
        l2n.connect(diffusions)
        l2n.connect(diffusions, layers["licon"])

    connect_stack(l2n, layers, texts, capm, plate_contact)
    for kind, (_, diffusions) in kinds.items():
        l2n.connect(texts["diff"], diffusions)
    try:
        l2n.extract_netlist()
    except RuntimeError as error:
        raise CheckError(f"{path}: extraction failed ({str(error).splitlines()[0]})") from None

    groups = _plate_groups(l2n, layout, cell, capm, layers["met3"], path)
    circuit = l2n.netlist().circuit_by_name(cell_name)
    if circuit is None and not groups:
        raise CheckError(f"{path}: cell {cell_name} holds no devices")
    for device in circuit.each_device() if circuit else ():
        nets = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            nets[terminal] = net.expanded_name() if net else f"open{device.id()}{terminal}"
        if nets["S"] == nets["G"] == nets["D"]:
            continue
        kind = device.device_class().name.lower()
        key = (kind, nets["G"], tuple(sorted((nets["S"], nets["D"]))))
        group = groups.setdefault(key, Group(kind, nets["G"], key[2]))
        gate_net = device.net_for_terminal("G")
        region = _terminal_region(l2n, device, gate_net)
        group.add(region)
    return list(groups.values()), layout.dbu


def _plate_groups(l2n, layout, cell, capm, met3, path):
    """MIM units by their top net (the capm's) and bottom net (the metal 3 under it)."""
    groups = {}
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["capm"])))
    for polygon in drawn.each_merged():
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        top, bottom = l2n.probe_net(capm, inside), l2n.probe_net(met3, inside)
        if bottom is None:
            raise CheckError(f"{path}: capm at ({inside.x * layout.dbu:.3f}, {inside.y * layout.dbu:.3f}) um "
                             "lies over no metal 3")
        top, bottom = top.expanded_name(), bottom.expanded_name()
        if top == bottom:
            continue
        key = ("mim", top, (bottom,))
        groups.setdefault(key, Group("mim", top, (bottom,))).add(db.Region(polygon))
    return groups


def _terminal_region(l2n, device, gate_net):
    for reference in gate_net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == device.device_class().terminal_id("G"):
            shapes = l2n.shapes_of_terminal(reference, db.ICplxTrans())
            region = db.Region()
            for part in shapes.values():
                region += part
            drawn = device.parameter("W") * device.parameter("L")
            found = region.area() * l2n.internal_layout().dbu ** 2
            if region.is_empty() or abs(found - drawn) > 1e-6 * max(drawn, 1e-6):
                raise CheckError(f"device {device.expanded_name()}: gate shape of {found:.4f} um2 for W L {drawn:.4f} um2")
            return region
    raise CheckError(f"device {device.expanded_name()} is not on its gate net")


def compare(groups, tolerance=TOLERANCE):
    """The largest distance between two group centroids and the pair that has it, in database units."""
    if len(groups) < 2:
        raise CheckError(f"{len(groups)} matched device found, so no centroids to compare")
    worst = (-1.0, None, None)
    for index, first in enumerate(groups):
        for second in groups[index + 1:]:
            (x1, y1), (x2, y2) = first.centroid, second.centroid
            distance = ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5
            if distance > worst[0]:
                worst = (distance, first, second)
    return worst


def check(path, cell_name, tolerance=TOLERANCE, sets=None):
    """MOS groups are compared among themselves and MIM groups among themselves, or the groups of each
    matched set, each set given by the labels of its groups (gate/diffusion/diffusion)."""
    groups, dbu = extract(path, cell_name)
    families = {}
    for group in groups:
        families.setdefault(group.kind == "mim", []).append(group)
    if sets:
        named = {group.label: group for group in groups}
        families = {}
        for index, labels in enumerate(sets):
            missing = [label for label in labels if label not in named]
            if missing:
                raise CheckError(f"{path}: no devices {', '.join(missing)} in {cell_name}")
            families[index] = [named[label] for label in labels]
    matched = [family for family in families.values() if len(family) > 1]
    if not matched:
        compare(max(families.values(), key=len, default=[]), tolerance)
    distance, first, second = max((compare(family, tolerance) for family in matched), key=lambda worst: worst[0])
    return distance * dbu * 1000 <= tolerance, distance * dbu, first, second, groups, dbu


def main(path, cell_name, out=sys.stdout, sets=None):
    try:
        passed, distance, first, second, groups, dbu = check(path, cell_name, sets=sets)
    except CheckError as error:
        print(f"centroid: error: {error}", file=out)
        return 2
    for group in groups:
        print(group.describe(dbu), file=out)
    verdict = "pass" if passed else "fail"
    print(f"centroid: {verdict}: {cell_name} centroids lie {distance * 1000:.1f} nm apart at most "
          f"({first.label} and {second.label}), tolerance {TOLERANCE} nm", file=out)
    return 0 if passed else 1
