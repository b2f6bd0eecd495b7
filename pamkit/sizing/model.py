import functools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import sympy

from pamkit import kit
from pamkit.layout import primitives
from pamkit.lut import lookup
from pamkit.lut.build import table_path
from pamkit.lut.table import Table, TableError
from pamkit.sizing import mismatch

BOLTZMANN = 1.380649e-23
NOISE_FREQUENCY = 1e6
WORKING_FREQUENCY = 10.0
ITERATIONS = 3
NODE_ITERATIONS = 4
COPY_PASSES = 7
DAMPING = 0.6
SETTLED = 0.003
CENTRE_ROUNDS = 6
DIODE_FINGERS = 16
STACK_LENGTH = 2.0
STACK_GAIN = 0.002
SWEEP = 48
STEERED = 0.9
RANGE_PASSES = 12
STEP = 0.4
SETTLED_ERROR = 1e-3
DOUBLINGS = 30
BISECTIONS = 40
NOISE_ROLES = ("input", "sink", "correction", "source")

NMOS, PMOS, NATIVE = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"

# role: table device, devices of the role in the block, and whether sizing draws its length and gm/ID
ROLES = {
    "input": (PMOS, 2, True),
    "tail": (PMOS, 1, True),
    "sink": (NMOS, 2, True),
    "bottom": (NMOS, 2, True),
    "top": (PMOS, 2, True),
    "source": (PMOS, 2, True),
    "sense": (NATIVE, 4, True),
    "correction": (NMOS, 2, False),
    "sense_tail": (NMOS, 2, False),
    "cmfb_source": (PMOS, 1, False),
    "cmfb_cascode": (PMOS, 1, False),
    "cmfb_diode": (NMOS, 1, False),
    "sink_replica": (NMOS, 1, False),
    "bottom_replica": (NMOS, 1, False),
    "tail_replica": (PMOS, 1, False),
    "source_replica": (PMOS, 1, False),
    "leg_tail": (NMOS, 1, False),
    "leg_source": (NMOS, 1, False),
    "leg_cascode": (NMOS, 1, False),
    "leg_bottom": (PMOS, 1, False),
    "bottom_bias": (NMOS, 1, False),
    "top_bias": (PMOS, 1, False),
    "bottom_decap": (NMOS, 1, False),
}
# roles that carry no current: the gate capacitor that holds the bottom cascodes' gate node VB3
UNBIASED = ("bottom_decap",)
DRAWN = tuple(role for role, (_, _, drawn) in ROLES.items() if drawn)
# devices of matched sets, each drawn in a common-centroid primitive that needs a multiple of four fingers
MATCHED = ("input", "sink", "correction", "source", "sense_tail", "sense")
CENTROID_FINGERS = 4
# roles drawn over the most rows the generator allows: the CMFB source, whose drain is node Y, a low-impedance
# node whose wiring sets a pole near the CMFB loop's crossing
SPREAD = ("cmfb_source",)
# roles whose length alone is drawn: the CMFB's NMOS (correction devices and diode), whose gate
# capacitance sets the CMFB diode node's pole
LENGTH_DRAWN = ("correction",)
SMALL_SIGNAL = ("id", "gm", "gds", "gmb", "cgg", "cdd", "css", "vdsat")


class SizingError(RuntimeError):
    pass


@dataclass
class Space:
    points: int
    seed: int
    gm_id: tuple
    supply_current: tuple
    branch: tuple
    vdd: float
    supplies: tuple
    input_common_mode: tuple
    reference: float
    legs: int
    bias_stacks: int
    leg_ratio: float
    family_leg_ratio: float
    cmfb_ratio: float
    sense_sigma: float
    correction: float
    correction_mirror: int
    bottom_decap: float
    cload: float
    saturation: float
    saturation_check: float
    cm_error: float
    cmfb_gain: float
    area_overhead: float
    margins: dict
    lengths: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)

    @property
    def output_common_mode(self):
        return self.vdd / 2


def narrowed_lengths(entries):
    """The lengths that the design space narrows, each with its written reason."""
    lengths = {}
    for role, entry in entries.items():
        if role not in ROLES:
            raise ValueError(f"lengths.{role} names no role")
        if not isinstance(entry, dict):
            raise ValueError(f"lengths.{role} is no table of values and a reason")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise ValueError(f"lengths.{role} gives no reason")
        lengths[role] = tuple(float(value) for value in entry.get("values", ()))
        if not lengths[role]:
            raise ValueError(f"lengths.{role} holds no length")
    return lengths


# nodes of the small-signal model that carry the layout's wiring: the folding nodes, the outputs, the top
# sources' drains, node Y under the CMFB source and the CMFB diode node with the correction gates
WIRED = ("fold", "output", "top", "y", "cmfb")


def wiring_of(entry):
    """The wiring capacitance (F) on each node of WIRED, and its written source."""
    source = entry.get("source")
    if not isinstance(source, str) or not source.strip():
        raise ValueError("wiring gives no source for its capacitances")
    missing = [node for node in WIRED if node not in entry]
    if missing:
        raise ValueError(f"wiring gives no capacitance for {', '.join(missing)}")
    extra = sorted(set(entry) - set(WIRED) - {"source"})
    if extra:
        raise ValueError(f"wiring names no node {', '.join(extra)}")
    wiring = {node: float(entry[node]) for node in WIRED}
    if any(not 0 <= value < 1e-11 for value in wiring.values()):
        raise ValueError("a wiring capacitance lies outside 0 to 10 pF")
    return wiring


def drawn_range(data, name):
    """A range of the [draw] table: two numbers."""
    values = data["draw"][name]
    if not isinstance(values, list) or len(values) != 2:
        raise ValueError(f"draw.{name} is no range of two values")
    return tuple(float(value) for value in values)


def load_space(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        space = Space(
            points=int(data["draw"]["points"]),
            seed=int(data["draw"]["seed"]),
            gm_id=drawn_range(data, "gm_id"),
            supply_current=drawn_range(data, "supply_current"),
            branch=drawn_range(data, "branch"),
            vdd=float(data["supply"]["vdd"]),
            supplies=tuple(float(value) for value in data["supply"]["supplies"]),
            input_common_mode=drawn_range(data, "input_common_mode"),
            reference=float(data["bias"]["reference"]),
            legs=int(data["bias"]["legs"]),
            bias_stacks=int(data["bias"]["bias_stacks"]),
            leg_ratio=float(data["bias"]["leg_ratio"]),
            family_leg_ratio=float(data["bias"]["family_leg_ratio"]),
            cmfb_ratio=float(data["bias"]["cmfb_ratio"]),
            sense_sigma=float(data["bias"]["sense_sigma"]),
            correction=float(data["bias"]["correction"]),
            correction_mirror=int(data["bias"]["correction_mirror"]),
            bottom_decap=float(data["bias"]["bottom_decap"]),
            cload=float(data["load"]["cload"]),
            saturation=float(data["rules"]["saturation"]),
            saturation_check=float(data["rules"]["saturation_check"]),
            cm_error=float(data["rules"]["cm_error"]),
            cmfb_gain=float(data["rules"]["cmfb_gain"]),
            area_overhead=float(data["rules"]["area_overhead"]),
            margins={name: float(value) for name, value in data["margins"].items()},
            lengths=narrowed_lengths(data.get("lengths", {})),
            wiring=wiring_of(data["wiring"]),
        )
    except FileNotFoundError:
        raise SizingError(f"{path}: no such design space file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a readable design space ({type(error).__name__}: {error})") from None
    low, high = space.branch
    if not 0 < low <= high <= 1:
        raise SizingError(f"{path}: branch = [{low:g}, {high:g}] is no range of fractions of the input current in (0, 1]")
    low, high = space.input_common_mode
    if not 0 <= low <= high < space.vdd:
        raise SizingError(f"{path}: input_common_mode = [{low:g}, {high:g}] is no range of voltages from 0 V to below "
                          f"the lowest supply, {space.vdd:g} V")
    return space


class Corner:
    """The three device tables of one process corner and temperature."""

    def __init__(self, root, process, temperature):
        self.process, self.temperature = process, temperature
        self.name = f"{process}_{temperature}"
        try:
            self.tables = {key: Table.load(table_path(root, key, process, temperature)) for key in (NMOS, PMOS, NATIVE)}
        except TableError as error:
            raise SizingError(str(error)) from None

    def vgs(self, key, length, jd, vds, vsb):
        return self.tables[key].vgs(length, vds, vsb, jd=jd, outside="nan")

    def vgs_by_efficiency(self, key, length, gm_id, vds, vsb):
        return self.tables[key].vgs(length, vds, vsb, gm_id=gm_id, outside="nan")

    def values(self, key, names, length, vgs, vds, vsb):
        return self.tables[key].lookup_many(names, length, vgs, vds, vsb, outside="nan")

    def noise(self, key, name, length, vgs, vds):
        """gamma or kf, linear along VGS and VDS on the noise sub-grid; VDS is held within its knots."""
        table = self.tables[key]
        knots = table.noise_vds
        drain = np.clip(vds, knots[0], knots[-1])
        shape, (length, gate, drain) = lookup.points(length, vgs, drain)
        row = lookup.length_rows(table.grid["l"], length)
        cells = [lookup.locate(table.grid["vgs"], gate, "vgs", "nan"), lookup.locate(knots, drain, "vds", "nan")]
        zero = np.zeros(row.shape, dtype=int)
        flat = lookup.Cell(zero, zero, np.zeros(row.shape), np.ones(row.shape), np.zeros(row.shape, dtype=bool))
        result = lookup.trilinear(table[name][..., None], row, cells + [flat])
        return np.where(cells[0].beyond | cells[1].beyond, np.nan, result).reshape(shape)


@functools.lru_cache(maxsize=1)
def equations():
    """The half circuit of the folded cascode, solved by SymPy and turned into NumPy functions.

    Nodes: F (folding node: drains of the input, the sink and the correction device, source of the
    bottom cascode), P (source of the top cascode, drain of the top source) and OUT. A current i_f
    enters F and i_p enters P. Returns two functions of (gds1, gds2, gm3, gmb3, gds3, gm4, gmb4,
    gds4, gds5, c_f, c_out, c_p) that give the coefficients, lowest power of s first, of the
    numerator and the denominator of OUT over i_f and of OUT over i_p.
    """
    s = sympy.Symbol("s")
    g1, g2, gm3, gb3, g3, gm4, gb4, g4, g5, cf, co, cp = sympy.symbols("g1 g2 gm3 gb3 g3 gm4 gb4 g4 g5 cf co cp")
    vf, vo, vp, i_f, i_p = sympy.symbols("vf vo vp i_f i_p")
    bottom = -(gm3 + gb3) * vf + g3 * (vo - vf)
    top = (gm4 + gb4) * vp + g4 * (vp - vo)
    nodes = [
        i_f + bottom - (g1 + g2 + s * cf) * vf,
        -bottom + top - s * co * vo,
        i_p - top - (g5 + s * cp) * vp,
    ]
    output = sympy.solve(nodes, [vf, vo, vp], dict=True)[0][vo]
    arguments = (g1, g2, gm3, gb3, g3, gm4, gb4, g4, g5, cf, co, cp)
    functions = []
    for source in ({i_f: 1, i_p: 0}, {i_f: 0, i_p: 1}):
        numerator, denominator = sympy.fraction(sympy.together(output.subs(source)))
        parts = [sympy.Poly(sympy.expand(part), s).all_coeffs()[::-1] for part in (numerator, denominator)]
        functions.append(sympy.lambdify(arguments, parts, "numpy"))
    return tuple(functions)


def response(coefficients, omega):
    """A rational function of s = j omega from its coefficients, lowest power first, each an array over points."""
    numerator, denominator = coefficients
    s = 1j * omega
    shape = np.shape(omega)

    def horner(terms):
        total = np.zeros(shape, dtype=complex)
        for term in reversed(terms):
            term = np.asarray(term, dtype=float)
            total = total * s + (term[..., None] if term.ndim and len(shape) > term.ndim else term)
        return total

    return horner(numerator) / horner(denominator)


def crossing(loop, start):
    """Unity crossing (rad/s) and phase margin (deg) of loop(omega), from a first guess start.

    Newton's method on ln |T| against ln omega finds the crossing. The phase is unwrapped along a
    sweep from four decades below the crossing, where T is taken as real and positive.
    """
    omega = np.array(start, dtype=float)
    for _ in range(30):
        magnitude = np.abs(loop(omega))
        slope = (np.log(np.abs(loop(omega * 1.01))) - np.log(magnitude)) / np.log(1.01)
        with np.errstate(divide="ignore", invalid="ignore"):
            step = np.clip(-np.log(magnitude) / slope, -2.0, 2.0)
        step = np.where(np.isfinite(step) & (slope < 0), step, np.nan)
        omega = omega * np.exp(step)
        if np.all(~np.isfinite(step) | (np.abs(step) < 1e-9)):
            break
    sweep = omega[..., None] * np.logspace(-4, 0, SWEEP)
    phase = np.unwrap(np.angle(loop(sweep)), axis=-1)[..., -1]
    return omega, 180.0 + np.degrees(phase)


@dataclass
class Sizes:
    """Lengths (um), fingers and currents (A) of every role, one entry a design point."""

    length: dict
    fingers: dict
    current: dict
    well_at_source: np.ndarray
    input_common_mode: np.ndarray
    drawn_gm_id: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)

    def stacked(self, role):
        return self.series.get(role, 1)

    def width(self, role):
        """Width of the device's table length; a stack of n fingers in series counts as 1/n of their width."""
        return self.fingers[role] * kit.device(ROLES[role][0]).finger_width * 1e-9 / self.stacked(role)

    def density(self, role):
        return self.current[role] / self.width(role)

    def take(self, chosen):
        pick = lambda table: {role: values[chosen] for role, values in table.items()}
        return Sizes(pick(self.length), pick(self.fingers), pick(self.current), self.well_at_source[chosen],
                     self.input_common_mode[chosen], pick(self.drawn_gm_id), pick(self.series), pick(self.checks))


def whole_fingers(width, key):
    return np.maximum(1, np.rint(width / (kit.device(key).finger_width * 1e-9)))


def centroid_fingers(fingers):
    """Fingers rounded up to the next multiple that a common-centroid primitive can share."""
    return CENTROID_FINGERS * np.maximum(1, np.ceil(np.asarray(fingers) / CENTROID_FINGERS - 1e-9))


def design(space, corner, length, gm_id, supply_current, well_at_source, branch, input_common_mode):
    """Fingers and currents of every role from the drawn lengths, gm/ID, supply current, branch fraction and input common mode.

    Each cascode branch carries branch times the current of one input device, and each sink the
    input current plus its branch's, less the correction device's part. Node voltages are set at
    the design corner and the lowest supply, with the input common mode drawn for that supply: each
    current source gets VDSAT plus the saturation margin and the cascodes take the rest. A point
    whose tail is left less than its VDSAT plus the margin fails the check "tail headroom". Mirrors
    are sized from their reference replicas, so a mirrored current is the reference current times a
    ratio of whole fingers.
    """
    vdd, vcm, vicm, margin = space.vdd, space.output_common_mode, input_common_mode, space.saturation
    reference, ratio, part, mirror = space.reference, space.cmfb_ratio, space.correction, space.correction_mirror
    count = supply_current.size
    bias = 1 + space.leg_ratio * (space.legs - 2) + 2 * space.family_leg_ratio
    target = (supply_current - bias * reference) / (2 + 2 * branch + 2 * ratio + part * (1 + branch) / mirror)
    target = np.where(target > 0, target, np.nan)

    def efficiency(role, vds, vsb):
        return corner.vgs_by_efficiency(ROLES[role][0], length[role], gm_id[role], vds, vsb)

    def saturation(role, vgs, vds, vsb):
        return corner.values(ROLES[role][0], ("vdsat",), length[role], vgs, vds, vsb)["vdsat"]

    def density(role, vgs, vds, vsb):
        return corner.values(ROLES[role][0], ("id",), length[role], vgs, vds, vsb)["id"]

    # node voltages at the design corner
    fold, drain_top, tail_node = np.full(count, 0.2), np.full(count, vdd - 0.2), np.full(count, vdd - 0.3)
    sense_source = np.full(count, vcm - 0.1)
    for _ in range(ITERATIONS):
        sink_vgs = efficiency("sink", fold, 0.0)
        fold = saturation("sink", sink_vgs, fold, 0.0) + margin
        source_vgs = efficiency("source", vdd - drain_top, 0.0)
        drain_top = vdd - (saturation("source", source_vgs, vdd - drain_top, 0.0) + margin)
        input_body = np.where(well_at_source, 0.0, vdd - tail_node)
        input_vgs = efficiency("input", tail_node - fold, input_body)
        tail_node = vicm + input_vgs
        sense_vgs = efficiency("sense", drain_top - sense_source, sense_source)
        sense_source = vcm - sense_vgs
    bias = {
        "input": (input_vgs, tail_node - fold, input_body),
        "tail": (None, vdd - tail_node, 0.0),
        "sink": (sink_vgs, fold, 0.0),
        "bottom": (None, vcm - fold, fold),
        "top": (None, drain_top - vcm, vdd - drain_top),
        "source": (source_vgs, vdd - drain_top, 0.0),
        "sense": (sense_vgs, drain_top - sense_source, sense_source),
    }
    densities, gates = {}, {}
    for role, (vgs, vds, vsb) in bias.items():
        gates[role] = efficiency(role, vds, vsb) if vgs is None else vgs
        densities[role] = density(role, gates[role], vds, vsb)
    headroom = vdd - tail_node >= saturation("tail", gates["tail"], vdd - tail_node, 0.0) + margin

    # mirror families from the reference replicas; a mirrored current is a ratio of whole fingers
    fingers, current = {}, {}
    finger_width = {key: kit.device(key).finger_width * 1e-9 for key in (NMOS, PMOS, NATIVE)}
    fingers["sink_replica"] = whole_fingers(reference / densities["sink"], NMOS)
    unit = {"sink": reference / fingers["sink_replica"]}
    for leg, share in (("leg_tail", space.family_leg_ratio), ("leg_source", space.family_leg_ratio),
                       ("leg_cascode", space.leg_ratio)):
        fingers[leg] = np.maximum(1, np.rint(share * fingers["sink_replica"]))
        current[leg] = unit["sink"] * fingers[leg]
    for replica, parent, leg in (("tail_replica", "tail", "leg_tail"), ("source_replica", "source", "leg_source")):
        fingers[replica] = whole_fingers(current[leg] / densities[parent], PMOS)
        current[replica] = current[leg]
        unit[parent] = current[leg] / fingers[replica]
    fingers["leg_bottom"] = np.maximum(1, np.rint(space.leg_ratio * reference / unit["tail"]))
    current["leg_bottom"] = unit["tail"] * fingers["leg_bottom"]

    def mirrored(role, family, wanted):
        fingers[role] = np.maximum(1, np.rint(wanted / unit[family]))
        if role in MATCHED:
            fingers[role] = centroid_fingers(fingers[role])
        current[role] = unit[family] * fingers[role]

    mirrored("tail", "tail", 2 * target)
    mirrored("sink", "sink", (1 - part) * (1 + branch) * target)
    mirrored("sense_tail", "sink", ratio * target)
    mirrored("source", "source", branch * target)
    current["input"] = current["tail"] / 2
    current["bottom"] = current["top"] = current["source"]
    current["sense"] = current["sense_tail"] / 2

    # the CMFB diode and the correction devices, which carry what the sinks leave to them, at the sinks'
    # current per square
    wanted = current["input"] + current["source"] - current["sink"]
    wanted = np.where(wanted > 0, wanted, np.nan)
    fingers["cmfb_diode"] = whole_fingers(wanted / mirror / densities["sink"] * length["correction"] / length["sink"], NMOS)
    fingers["correction"] = centroid_fingers(mirror * fingers["cmfb_diode"])
    current["correction"] = wanted
    current["cmfb_diode"] = wanted / mirror
    mirrored("cmfb_source", "source", current["sense_tail"] + current["cmfb_diode"])
    for role in ("input", "bottom", "top", "sense"):
        fingers[role] = whole_fingers(current[role] / densities[role], ROLES[role][0])
    fingers["input"] = centroid_fingers(fingers["input"])

    # the natives' own offset is the CMFB's, so each gets the area of sense_sigma at least
    area = (matching()[NATIVE] / space.sense_sigma) ** 2
    fingers["sense"] = np.maximum(fingers["sense"], np.ceil(area / (finger_width[NATIVE] * 1e6 * length["sense"]) - 1e-9))
    fingers["sense"] = centroid_fingers(fingers["sense"])
    top_density = current["top"] / (fingers["top"] * finger_width[PMOS])
    fingers["cmfb_cascode"] = whole_fingers(current["cmfb_diode"] / top_density, PMOS)
    current["cmfb_cascode"] = current["cmfb_diode"]
    bottom_density = current["bottom"] / (fingers["bottom"] * finger_width[NMOS])
    fingers["bottom_replica"] = whole_fingers(reference / bottom_density, NMOS)
    for role in ("sink_replica", "bottom_replica"):
        current[role] = np.full(count, reference)
    current["bottom_bias"] = current["leg_bottom"]
    current["top_bias"] = current["leg_cascode"]
    current["bottom_decap"] = np.zeros(count)

    lengths = dict(length)
    for role, parent in (("cmfb_diode", "correction"), ("sense_tail", "sink"), ("cmfb_source", "source"), ("cmfb_cascode", "top"),
                         ("sink_replica", "sink"), ("bottom_replica", "bottom"),
                         ("tail_replica", "tail"), ("source_replica", "source"), ("leg_tail", "sink"),
                         ("leg_source", "sink"), ("leg_cascode", "sink"), ("leg_bottom", "tail")):
        lengths[role] = length[parent]

    # cascode gate generators: diodes whose length and fingers come nearest to the wanted gate voltage
    # at the current that their legs copy with the cascode gates held at the wanted voltages
    sizes = Sizes(lengths, fingers, current, well_at_source, input_common_mode, dict(gm_id),
                  checks={"tail headroom": headroom})
    bottom_vgs = corner.vgs(NMOS, length["bottom"], sizes.density("bottom"), vcm - fold, fold)
    top_vgs = corner.vgs(PMOS, length["top"], sizes.density("top"), drain_top - vcm, vdd - drain_top)
    wanted_gates = {"bottom_bias": fold + bottom_vgs, "top_bias": vdd - drain_top + top_vgs}
    nodes, place = operating_point(space, sizes, corner, vdd, current, wanted_gates)
    copied = copied_currents(space, sizes, corner, nodes, place, current)
    for role, key, leg in (("bottom_bias", NMOS, "leg_bottom"), ("top_bias", PMOS, "leg_cascode")):
        lengths[role], fingers[role], sizes.series[role] = diode_for(corner, key, wanted_gates[role], copied[leg],
                                                                     space.bias_stacks)
    lengths["bottom_decap"], fingers["bottom_decap"] = decap(space.bottom_decap, corner, wanted_gates["bottom_bias"])
    centre(space, sizes, corner, {"tail": 2 * target, "sink": (1 - part) * (1 + branch) * target,
                                  "sense_tail": ratio * target, "source": branch * target})
    return sizes


def decap(capacitance, corner, gate):
    """Length and whole fingers of an NMOS gate capacitor of at least capacitance (F) from a gate node at gate (V) to vss.

    VB3, the bottom cascodes' gate, comes from one diode stack at the leg current, so its impedance is
    tens of kOhm, and the cascodes' gate capacitance carries the folding nodes' common mode onto it. The
    capacitor holds it near the crossing of the CMFB loop, where the model takes every bias as held.
    The capacitor takes the tables' longest length, and its gate capacitance at VDS of 50 mV, the
    tables' least.
    """
    length = max(kit.device(NMOS).lengths)
    count = np.shape(gate)[0]
    finger = kit.device(NMOS).finger_width * 1e-9
    cgg = corner.values(NMOS, ("cgg",), length, gate, np.full(count, 0.05), np.zeros(count))["cgg"] * finger
    return np.full(count, length), np.maximum(1, np.ceil(capacitance / cgg - 1e-9))


def centre(space, sizes, corner, targets):
    """Trim whole fingers at the design corner and the middle supply so that the copied currents meet their targets.

    The tail, sink, sense-tail and top-source mirrors are trimmed first. The CMFB source is then given
    the sense tails' current plus what the diode carries, less the natives' output-conductance lift,
    and the ratio of CMFB-diode to correction fingers (within a factor of 2 of correction_mirror) is
    chosen so that the diode carries just that: the native pairs then sit at vcm. Of the ratios that
    come as near, the one with the fewest fingers is taken, since the gates of the diode and the
    correction devices load the CMFB diode node.
    """
    vdd = sum(space.supplies) / 2
    fingers, mirror = sizes.fingers, space.correction_mirror
    current = dict(sizes.current)
    for step in range(CENTRE_ROUNDS):
        nodes, place = operating_point(space, sizes, corner, vdd, current)
        current = copied_currents(space, sizes, corner, nodes, place, current)
        if step < 2:
            for role, wanted in targets.items():
                trimmed = np.maximum(1, np.rint(wanted * fingers[role] / current[role]))
                if role in MATCHED:
                    step = CENTROID_FINGERS
                    trimmed = step * np.maximum(1, np.rint(wanted * fingers[role] / current[role] / step))
                current[role] = current[role] * trimmed / fingers[role]
                fingers[role] = trimmed
            continue
        sense_vds, sense_vsb = place["sense"]
        gate = corner.vgs(NATIVE, sizes.length["sense"], current["sense"] / sizes.width("sense"), sense_vds, sense_vsb)
        sense = corner.values(NATIVE, ("gds",), sizes.length["sense"], gate, sense_vds, sense_vsb)
        lift = sense["gds"] * sizes.width("sense") * (vdd - nodes["cmfb_drain"])
        unit = current["cmfb_source"] / fingers["cmfb_source"]
        fingers["cmfb_source"] = np.maximum(1, np.rint((current["sense_tail"] - lift + current["cmfb_diode"]) / unit))
        current["cmfb_source"] = fingers["cmfb_source"] * unit
        diode = current["cmfb_source"] - current["sense_tail"] + lift
        # diode current per unit of the finger ratio, nearly constant over the small trims made here
        per_ratio = current["cmfb_diode"] * fingers["correction"] / fingers["cmfb_diode"]
        wanted_ratio = positive(diode) / per_ratio
        # the correction devices share the sinks' drain voltage, so they run at no higher a current per
        # square (the inversion level, which sets VDSAT)
        square = current["sink"] * sizes.length["sink"] / fingers["sink"]
        fewest = np.ceil(current["correction"] * sizes.length["correction"] / square - 1e-9)
        best, best_error = (fingers["cmfb_diode"], fingers["correction"]), np.full(wanted_ratio.shape, np.inf)
        for count in range(1, DIODE_FINGERS + 1):
            partner = CENTROID_FINGERS * np.maximum(1, np.rint(count / wanted_ratio / CENTROID_FINGERS))
            error = np.abs(count / partner / wanted_ratio - 1)
            usable = (partner >= fewest) & (partner >= count * mirror / 2) & (partner <= count * mirror * 2)
            better = usable & (error < best_error - 0.002)
            best = tuple(np.where(better, new, old) for new, old in zip((count, partner), best))
            best_error = np.where(better, error, best_error)
        current["cmfb_diode"] = current["cmfb_diode"] * best[0] / fingers["cmfb_diode"] * fingers["correction"] / best[1]
        current["cmfb_cascode"] = current["cmfb_diode"]
        fingers["cmfb_diode"], fingers["correction"] = best
        top_density = current["top"] / sizes.width("top")
        fingers["cmfb_cascode"] = whole_fingers(positive(diode) / top_density, PMOS)
    sizes.current.update(current)


@functools.lru_cache(maxsize=1)
def matching():
    return mismatch.coefficients()


def design_checks(sizes):
    """Roles that the design corner could size (a gm/ID or a node outside the tables leaves no fingers), and the tail's headroom."""
    checks = {f"{role} sized": np.isfinite(sizes.fingers[role]) & np.isfinite(sizes.current[role]) for role in ROLES}
    checks.update(sizes.checks)
    return checks


def layout_checks(sizes):
    """Roles whose device the layout generators draw with its fingers, a common-centroid pair for a matched set.

    The generators' own checks are slow on the largest devices, so these run on the points that every
    corner keeps, last.
    """
    checks = {}
    for role in ROLES:
        sized = np.isfinite(sizes.fingers[role]) & np.isfinite(sizes.current[role])
        checks[f"{role} fits the layout"] = layout_fits(role, sizes, sized)
    return checks


def layout_fits(role, sizes, sized):
    """True where the generator that draws the role's device in the block accepts its fingers."""
    count = sizes.well_at_source.size
    length = np.broadcast_to(sizes.length[role], (count,))
    series = np.broadcast_to(sizes.stacked(role), (count,))
    fingers = np.where(sized, sizes.fingers[role], 1)
    found = np.zeros(count, dtype=bool)
    combos, where = np.unique(np.stack([length, fingers, series]), axis=1, return_inverse=True)
    for index, (value, number, stack) in enumerate(combos.T):
        found[where.ravel() == index] = primitives.fits(ROLES[role][0], float(value), int(number), int(stack),
                                                        role in MATCHED, role in SPREAD)
    return found & sized


def diode_for(corner, key, wanted, current, stacks):
    """Length, whole fingers and series stack of a diode whose VGS at the current comes nearest to wanted.

    A stack of n fingers in series, gates joined, is taken as one device of 1/n of the width at
    the table length, which holds for the long lengths that stacks are used at (2 um and up).
    """
    table = corner.tables[key]
    finger = kit.device(key).finger_width * 1e-9
    # a point with no solution keeps a table length and no fingers, so its lookups give NaN
    best = [np.full(wanted.shape, table.grid["l"][0]), np.full(wanted.shape, np.nan), np.ones(wanted.shape)]
    best_error = np.full(wanted.shape, np.inf)
    every = np.arange(wanted.size)
    for stack in range(1, stacks + 1):
        # a longer stack must gain at least STACK_GAIN to be worth its area, so a point already nearer
        # than that is not tried with one
        gain = STACK_GAIN if stack > 1 else 0.0
        tried = every if stack == 1 else every[~(best_error < gain)]
        if not tried.size:
            break
        for length in table.grid["l"]:
            if stack > 1 and length < STACK_LENGTH:
                continue
            goal, flow = wanted[tried], current[tried]
            density = table.lookup("id", length, goal, goal, 0.0, outside="nan")
            fingers = whole_fingers(stack * flow / density, key)
            vgs = diode_vgs(corner, key, np.full(goal.shape, length), stack * flow / (fingers * finger), goal)
            error = np.abs(vgs - goal)
            better = error < best_error[tried] - gain
            chosen = tried[better]
            for place, value in enumerate((length, fingers[better], stack)):
                best[place][chosen] = value
            best_error[chosen] = error[better]
    return best


def diode_vgs(corner, key, length, density, start):
    vgs = np.array(start, dtype=float)
    for _ in range(ITERATIONS):
        vgs = corner.vgs(key, length, density, vgs, 0.0)
    return vgs


def input_common_mode(space, sizes, vdd):
    """The input common mode of each point at a supply: the benches' series sources hold it a fixed step below vcm = vdd / 2."""
    return sizes.input_common_mode + (vdd - space.vdd) / 2


def operating_point(space, sizes, corner, vdd, current, diodes=None):
    """Gate and node voltages of the block with the given current in every role.

    Returns the nodes of the half circuit and the drain and body voltage of every role. Each VGS comes
    from the JD lookup at the role's own VDS and VSB. diodes, when given, holds the gate-source
    voltages of bottom_bias and top_bias in place of their diodes, for sizing them.
    """
    vcm, vicm = vdd / 2, input_common_mode(space, sizes, vdd)
    count = sizes.well_at_source.size

    # each node and each lookup is held inside the tables' VDS range while the nodes settle, so a device
    # with no room ends on the edge of the range and fails its saturation check instead of leaving the tables
    floor = corner.tables[NMOS].grid["vds"][0]

    def vgs(role, vds, vsb):
        density = current[role] / sizes.width(role)
        return corner.vgs(ROLES[role][0], sizes.length[role], density, np.maximum(vds, floor), np.maximum(vsb, 0.0))

    def diode(role):
        return diode_vgs(corner, ROLES[role][0], sizes.length[role], current[role] / sizes.width(role), np.full(count, 0.6))

    diodes = {role: diode(role) for role in ("bottom_bias", "top_bias")} if diodes is None else diodes
    bottom_gate, top_gate = diodes["bottom_bias"], vdd - diodes["top_bias"]
    fold = np.clip(bottom_gate - 0.45, floor, vcm - floor)
    drain_top = np.clip(top_gate + 0.45, vcm + floor, vdd - floor)
    tail_node, replica_drain = np.full(count, vicm + 0.5), np.full(count, 0.2)
    tail_gate, source_gate = vdd - diode("tail_replica"), vdd - diode("source_replica")
    sense_source = np.full(count, vcm - 0.1)
    cmfb_drain = drain_top
    for _ in range(NODE_ITERATIONS):
        fold = hold(bottom_gate - vgs("bottom", vcm - fold, fold), fold, floor, vcm - floor)
        drain_top = hold(top_gate + vgs("top", drain_top - vcm, vdd - drain_top), drain_top, vcm + floor, vdd - floor)
        input_body = np.where(sizes.well_at_source, 0.0, vdd - tail_node)
        tail_node = hold(vicm + vgs("input", tail_node - fold, input_body), tail_node, fold + floor, vdd - floor)

        replica_gate = vgs("sink_replica", replica_drain, 0.0)
        replica_drain = hold(bottom_gate - vgs("bottom_replica", replica_gate - replica_drain, replica_drain),
                             replica_drain, floor, replica_gate - floor)
        # a native at 0.5 um has a negative VGS, so its source may sit above vcm, up to its own drain
        sense_source = hold(vcm - vgs("sense", cmfb_drain - sense_source, sense_source), sense_source, floor,
                            cmfb_drain - floor)
        correction_gate = vgs("correction", fold, 0.0)
        cmfb_drain = hold(top_gate + vgs("cmfb_cascode", cmfb_drain - correction_gate, vdd - cmfb_drain),
                          cmfb_drain, correction_gate + floor, vdd - floor)
    input_body = np.where(sizes.well_at_source, 0.0, vdd - tail_node)
    place = {
        "bottom_bias": (bottom_gate, 0.0),
        "top_bias": (vdd - top_gate, 0.0),
        "tail_replica": (vdd - tail_gate, 0.0),
        "source_replica": (vdd - source_gate, 0.0),
        "sink_replica": (replica_drain, 0.0),
        "bottom_replica": (replica_gate - replica_drain, replica_drain),
        "leg_tail": (tail_gate, 0.0),
        "leg_source": (source_gate, 0.0),
        "leg_cascode": (top_gate, 0.0),
        "leg_bottom": (vdd - bottom_gate, 0.0),
        "sink": (fold, 0.0),
        "correction": (fold, 0.0),
        "bottom": (vcm - fold, fold),
        "source": (vdd - drain_top, 0.0),
        "top": (drain_top - vcm, vdd - drain_top),
        "input": (tail_node - fold, input_body),
        "tail": (vdd - tail_node, 0.0),
        "sense_tail": (sense_source, 0.0),
        "sense": (cmfb_drain - sense_source, sense_source),
        "cmfb_source": (vdd - cmfb_drain, 0.0),
        "cmfb_cascode": (cmfb_drain - correction_gate, vdd - cmfb_drain),
        "cmfb_diode": (correction_gate, 0.0),
    }
    place = {role: (np.broadcast_to(vds, (count,)).astype(float), np.broadcast_to(vsb, (count,)).astype(float))
             for role, (vds, vsb) in place.items()}
    nodes = dict(vdd=vdd, fold=fold, drain_top=drain_top, tail_node=tail_node, cmfb_drain=cmfb_drain,
                 correction_gate=correction_gate, sink_gate=replica_gate)
    return nodes, place


def hold(found, previous, low, high):
    """A node's new value inside [low, high]; where its lookup left the tables, the previous value."""
    return np.clip(np.where(np.isfinite(found), found, previous), low, high)


def copied_currents(space, sizes, corner, nodes, place, current):
    """The current of every role when each mirror copies its family's gate voltage at its own VDS.

    The NMOS family copies the sink replica at the reference current; the legs feed the PMOS replica
    diodes and the cascode bias diodes, and the tail and source families copy those replicas. The
    branch currents follow: each input device carries half the tail, the cascodes the source's
    current, the correction devices what the input device and the top source bring to the folding
    node less what the sink takes, and the CMFB diode its current at the correction gate voltage.
    """
    def copy(role, gate):
        vds, vsb = place[role]
        return corner.values(ROLES[role][0], ("id",), sizes.length[role], gate, vds, vsb)["id"] * sizes.width(role)

    found = {role: np.array(current[role], dtype=float) for role in ROLES}
    sink_gate = nodes["sink_gate"]
    for role in ("leg_tail", "leg_source", "leg_cascode", "sink", "sense_tail"):
        found[role] = copy(role, sink_gate)
    for replica, leg, members in (("tail_replica", "leg_tail", ("tail", "leg_bottom")),
                                  ("source_replica", "leg_source", ("source", "cmfb_source"))):
        found[replica] = found[leg]
        gate = diode_vgs(corner, PMOS, sizes.length[replica], found[leg] / sizes.width(replica), place[replica][0])
        for role in members:
            found[role] = copy(role, gate)
    found["top_bias"], found["bottom_bias"] = found["leg_cascode"], found["leg_bottom"]
    found["sink_replica"] = found["bottom_replica"] = np.full(sizes.well_at_source.shape, space.reference)
    found["input"] = found["tail"] / 2
    found["bottom"] = found["top"] = found["source"]
    found["correction"] = found["input"] + found["source"] - found["sink"]
    found["sense"] = found["sense_tail"] / 2
    fold = place["correction"][0]
    gate = corner.vgs(NMOS, sizes.length["correction"], positive(found["correction"]) / sizes.width("correction"), fold, 0.0)
    found["cmfb_diode"] = found["cmfb_cascode"] = copy_diode(corner, sizes, gate)
    return found


def positive(values):
    return np.where(values > 0, values, np.nan)


def copy_diode(corner, sizes, gate):
    return corner.values(NMOS, ("id",), sizes.length["cmfb_diode"], gate, gate, 0.0)["id"] * sizes.width("cmfb_diode")


def settle(space, sizes, corner, vdd, passes=None):
    """Currents and voltages where the mirrors' copies and the node voltages agree, from the sizing's currents.

    Each pass moves the currents DAMPING of the way to their copies: a tail or a top source near the
    edge of saturation copies a current that swings with its own drain voltage, and the undamped
    passes alternate about the answer.
    """
    current = dict(sizes.current)
    for _ in range(COPY_PASSES if passes is None else passes):
        nodes, place = operating_point(space, sizes, corner, vdd, current)
        copied = copied_currents(space, sizes, corner, nodes, place, current)
        current = {role: DAMPING * copied[role] + (1 - DAMPING) * current[role] for role in copied}
    nodes, place = operating_point(space, sizes, corner, vdd, current)
    return current, nodes, place


def settled(space, sizes, corner, current, nodes, place):
    """True where one more pass of the copies moves no main current by more than SETTLED."""
    again = copied_currents(space, sizes, corner, nodes, place, current)
    moved = np.zeros(sizes.well_at_source.shape)
    for role in ("tail", "source", "sink", "cmfb_source", "sense_tail", "correction", "cmfb_diode"):
        moved = np.fmax(moved, np.abs(again[role] / current[role] - 1))
    return moved <= SETTLED


@dataclass
class Bias:
    """Settled currents and nodes of the design points at one corner and supply, with every device's VGS and VDSAT."""

    current: dict
    nodes: dict
    place: dict
    gate: dict
    vdsat: dict

    def take(self, chosen):
        pick = lambda values: values[chosen] if np.ndim(values) else values
        return Bias({role: pick(values) for role, values in self.current.items()},
                    {name: pick(values) for name, values in self.nodes.items()},
                    {role: tuple(pick(values) for values in pair) for role, pair in self.place.items()},
                    {role: pick(values) for role, values in self.gate.items()},
                    {role: pick(values) for role, values in self.vdsat.items()})


def operate(space, sizes, corner, vdd=None):
    """The bias of every design point at one corner and supply, which the saturation checks need and nothing more."""
    vdd = space.vdd if vdd is None else vdd
    current, nodes, place = settle(space, sizes, corner, vdd)
    gate, vdsat = {}, {}
    for role, (vds, vsb) in place.items():
        key = ROLES[role][0]
        density = current[role] / sizes.width(role)
        gate[role] = nodes["correction_gate"] if role == "cmfb_diode" else corner.vgs(key, sizes.length[role], density, vds, vsb)
        vdsat[role] = corner.values(key, ("vdsat",), sizes.length[role], gate[role], vds, vsb)["vdsat"]
    return Bias(current, nodes, place, gate, vdsat)


def saturation_checks(space, bias):
    return {f"{role} saturation": vds >= bias.vdsat[role] + space.saturation_check for role, (vds, _) in bias.place.items()}


def evaluate(space, sizes, corner, mismatch, vdd=None, bias=None):
    """Node voltages, checks and figures of every design point at one corner and supply, with the widths of the sizing.

    Every device carries the current that its mirror copies at this corner (settle), and the
    small-signal figures, the CMFB balance and the supply current all use those currents. bias,
    when given, is the result of operate for the same points, corner and supply.
    """
    vdd = space.vdd if vdd is None else vdd
    vcm = vdd / 2
    count = sizes.well_at_source.size
    bias = operate(space, sizes, corner, vdd) if bias is None else bias
    current, nodes, place = bias.current, bias.nodes, bias.place
    device, checks = {}, saturation_checks(space, bias)
    names = tuple(name for name in SMALL_SIGNAL if name != "vdsat")
    for role, (vds, vsb) in place.items():
        key = ROLES[role][0]
        gate = bias.gate[role]
        values = corner.values(key, names, sizes.length[role], gate, vds, vsb)
        width = sizes.width(role)
        for name in ("id", "gm", "gds", "gmb", "cgg", "cdd", "css"):
            values[name] = values[name] * width
        values.update(vdsat=bias.vdsat[role], vgs=gate, vds=vds, vsb=vsb)
        device[role] = values

    checks["mirror copies settle"] = settled(space, sizes, corner, current, nodes, place)
    figures = small_signal(space, sizes, device)
    balance(space, current, device, nodes, figures, checks)
    figures["offset_sigma"] = offset_sigma(sizes, device, mismatch)
    figures["cm_sigma"] = common_mode_sigma(sizes, device, current, mismatch)
    figures["cm_spread"] = np.abs(figures["cm_error"]) + 3 * figures["cm_sigma"]
    checks["cmfb common mode"] = np.abs(figures["cm_error"]) <= space.cm_error
    checks["cmfb loop gain"] = figures["cmfb_gain"] >= space.cmfb_gain
    powers = noise_powers(sizes, device, corner)
    total = sum(powers.values())
    figures["noise"] = np.sqrt(total)
    for role, power in powers.items():
        figures[f"noise_share_{role}"] = power / total
    fold, drain_top = nodes["fold"], nodes["drain_top"]
    figures["swing"] = 4 * np.minimum(drain_top - device["top"]["vdsat"] - vcm, vcm - fold - device["bottom"]["vdsat"])
    figures["cmfb_range"] = cmfb_range(sizes, corner, current, nodes, place["sense"][1], vcm)
    figures["allowed_swing"] = np.minimum(figures["swing"], 4 * figures["cmfb_range"])
    figures.update(step_response(current, figures))
    figures["area"] = area(space, sizes)
    for name in ("fold", "tail_node", "drain_top", "cmfb_drain"):
        figures[name] = nodes[name]
    # a lookup out of range that no saturation check has caught, and a loop without a unity crossing
    lookups = np.ones(count, dtype=bool)
    for values in device.values():
        for name in ("id", "gm", "gds", "vdsat"):
            lookups &= np.isfinite(values[name])
    checks["lookup in range"] = lookups
    checks["loops cross unity"] = np.isfinite(figures["ugf"]) & np.isfinite(figures["cmfb_ugf"])
    return figures, checks, device


def balance(space, current, device, nodes, figures, checks):
    """Where the CMFB settles with the mirrors' own currents, and the supply current that follows.

    The rest of the CMFB source's current after the diode is the vcm-side share of the native pairs,
    and the pairs leave the outputs where that share is met. The output-side native drains sit on
    vdd, above node Y, so their output conductance adds to the error.
    """
    wanted = current["correction"]
    surplus = current["cmfb_source"] - current["cmfb_diode"]
    sense = device["sense"]
    lift = sense["gds"] * (nodes["vdd"] - nodes["cmfb_drain"])
    figures["cm_error"] = (current["sense_tail"] - surplus - lift) / sense["gm"]
    figures["correction"] = wanted
    checks["cmfb correction in range"] = (wanted > 0) & (surplus > 0) & (surplus < 2 * current["sense_tail"])
    legs = current["leg_tail"] + current["leg_source"] + current["leg_cascode"] + current["leg_bottom"]
    output_side = 2 * current["sense_tail"] - surplus
    # the reference twice: ibias into the block, and the diode of the mirror that makes it, as the supply bench draws it
    figures["supply_current"] = (current["tail"] + 2 * current["source"] + current["cmfb_source"] + output_side + legs
                                 + 2 * space.reference)


def common_mode_sigma(sizes, device, current, mismatch):
    """Sigma (V) of the output common mode from the threshold mismatch of the devices that set it.

    The error is (sense tail - CMFB source + CMFB diode - lift) / gm of one native device, and the
    diode carries gm(diode) / gm(correction) of any change of the correction current, which is the
    input device's half of the tail plus the top source less the sink on each side. A device of one
    side moves the common mode by 1/sqrt(2) of what a device shared by both would. A replica or leg
    moves every member of its family, and the source family feeds both the top sources and the CMFB
    source. The sink replica moves the NMOS family and, through the legs, both PMOS families.
    """
    gm = {role: device[role]["gm"] for role in device}
    gm_sense = gm["sense"]
    def sigma(role):
        key = ROLES[role][0]
        return mismatch[key] / np.sqrt(sizes.fingers[role] * kit.device(key).finger_width / 1000 * sizes.length[role])

    # the diode's share of a change of the correction current is taken at the shared gate, since the
    # correction devices sit near their knee; a change of the diode's current also moves node Y
    # through the CMFB cascode, and with it the CMFB source's current and the natives' lift
    cascode = device["cmfb_cascode"]
    lift = device["cmfb_source"]["gds"] + device["sense"]["gds"]
    through = 1 + lift / (cascode["gm"] + cascode["gmb"])
    k = gm["cmfb_diode"] / gm["correction"] * through
    tail_leg = current["tail"] / 2 * gm["leg_tail"] / current["leg_tail"]
    source_leg = (k * current["source"] - current["cmfb_source"]) * gm["leg_source"] / current["leg_source"]
    terms = [
        (gm["sense_tail"] / np.sqrt(2), sigma("sense_tail")),
        (gm["cmfb_source"], sigma("cmfb_source")),
        (lift, sigma("cmfb_cascode")),
        (through * gm["cmfb_diode"], sigma("cmfb_diode")),
        (through * gm["cmfb_diode"] / np.sqrt(2), sigma("correction")),
        (k / 2 * gm["tail"], sigma("tail")),
        (k / 2 * gm["tail"], sigma("tail_replica")),
        (k * tail_leg, sigma("leg_tail")),
        (k * gm["source"] / np.sqrt(2), sigma("source")),
        (k * gm["source"] - gm["cmfb_source"], sigma("source_replica")),
        (source_leg, sigma("leg_source")),
        (k * gm["sink"] / np.sqrt(2), sigma("sink")),
        (gm["sense_tail"] - k * gm["sink"] + k * tail_leg + source_leg, sigma("sink_replica")),
    ]
    total = sigma("sense") ** 2 * np.ones(gm_sense.shape)
    for weight, spread in terms:
        total = total + (weight / gm_sense * spread) ** 2
    return np.sqrt(total)


def small_signal(space, sizes, device):
    to_fold, to_top = equations()
    one, sink, bottom, top, source = (device[role] for role in ("input", "sink", "bottom", "top", "source"))
    sense, correction = device["sense"], device["correction"]
    wire = space.wiring
    c_out = space.cload + wire["output"] + bottom["cdd"] + top["cdd"] + one["cgg"] + sense["cgg"]
    c_fold = wire["fold"] + one["cdd"] + sink["cdd"] + correction["cdd"] + bottom["css"]
    c_top = wire["top"] + source["cdd"] + top["css"]
    network = (one["gds"], sink["gds"] + correction["gds"], bottom["gm"], bottom["gmb"], bottom["gds"], top["gm"],
               top["gmb"], top["gds"], source["gds"], c_fold, c_out, c_top)
    fold = to_fold(*network)

    def column(value, omega):
        return np.asarray(value)[..., None] if np.ndim(omega) > np.ndim(value) and np.ndim(value) else value

    def differential(omega):
        return column(one["gm"], omega) * response(fold, omega)

    # the CMFB loop, broken at the gates of the correction devices
    cmfb_source, cascode, diode = (device[role] for role in ("cmfb_source", "cmfb_cascode", "cmfb_diode"))
    c_drain = wire["y"] + cmfb_source["cdd"] + cascode["css"] + 2 * sense["cdd"]
    c_gate = wire["cmfb"] + diode["cgg"] + diode["cdd"] + cascode["cdd"] + 2 * correction["cgg"]
    cascode_gm = cascode["gm"] + cascode["gmb"]

    # the CMFB loop with the inputs held, as by sources: each output carries its load without the input gates
    held = to_fold(*network[:10], c_out - one["cgg"], c_top)

    def common(omega):
        value = lambda array: column(array, omega)
        passed = value(cascode_gm) / (value(cascode_gm + cmfb_source["gds"]) + 1j * omega * value(c_drain))
        gate = value(correction["gm"]) / (value(diode["gm"] + diode["gds"]) + 1j * omega * value(c_gate))
        return value(sense["gm"]) * passed * gate * response(held, omega)

    figures = {"dc_gain": 20 * np.log10(np.abs(differential(np.zeros(c_out.shape))))}
    ugf, pm = crossing(differential, one["gm"] / c_out)
    figures.update(ugf=ugf / (2 * np.pi), pm=pm)
    cm_start = sense["gm"] * correction["gm"] / (diode["gm"] + diode["gds"]) / (c_out - one["cgg"])
    cm_ugf, cm_pm = crossing(common, cm_start)
    figures.update(cmfb_ugf=cm_ugf / (2 * np.pi), cmfb_pm=cm_pm)
    figures["cmfb_dc_gain"] = 20 * np.log10(np.abs(common(np.zeros(c_out.shape))))
    # the loop as the offset bench reads it, in the fixture's unity feedback: the inputs follow the outputs' common
    # mode, the tail's source node follows the inputs, and the tail's output conductance takes half of its change
    # of current from each folding node, a second loop beside the CMFB's through the same transimpedance
    working = np.full(c_out.shape, 2 * np.pi * WORKING_FREQUENCY)
    inputs = device["tail"]["gds"] / 2 * response(fold, working)
    figures["cmfb_gain"] = 20 * np.log10(np.abs(common(working) / (1 + inputs)))
    figures["fold_pole"] = (bottom["gm"] + bottom["gmb"]) / c_fold / (2 * np.pi)
    figures["c_out"] = c_out
    return figures


def offset_sigma(sizes, device, mismatch):
    """Input-referred offset sigma (V) of the input pair, the sinks, the correction devices and the top sources."""
    gm1 = device["input"]["gm"]
    total = np.zeros(gm1.shape)
    for role in ("input", "sink", "correction", "source"):
        key = ROLES[role][0]
        area = sizes.width(role) * 1e6 * sizes.length[role]
        pair = mismatch[key] * np.sqrt(2.0 / area)
        total += (device[role]["gm"] / gm1 * pair) ** 2
    return np.sqrt(total)


def noise_powers(sizes, device, corner):
    """Input-referred noise power at 1 MHz (V2/Hz) of each role's pair, both halves.

    The cascodes are left out: the impedance of the node below each one degenerates its source, so
    its channel noise reaches the output divided by about gm times that impedance.
    """
    thermal = 4 * BOLTZMANN * (corner.temperature + 273.15)
    gm1 = device["input"]["gm"]
    powers = {}
    for role in NOISE_ROLES:
        key, values = ROLES[role][0], device[role]
        gamma = corner.noise(key, "gamma", sizes.length[role], values["vgs"], values["vds"])
        flicker = corner.noise(key, "kf", sizes.length[role], values["vgs"], values["vds"])
        current_noise = thermal * gamma * values["gm"] + flicker * values["gm"] ** 2 / (sizes.width(role) * NOISE_FREQUENCY)
        powers[role] = 2 * current_noise / gm1**2
    return powers


def input_noise(sizes, device, corner):
    """Input-referred noise density at 1 MHz (V/sqrt(Hz)) of both halves from the input, sink, correction and top source."""
    return np.sqrt(sum(noise_powers(sizes, device, corner).values()))


def cmfb_range(sizes, corner, current, nodes, source, vcm):
    """Output excursion from vcm (V, single-ended) at which one native pair steers STEERED of its tail.

    The output-side device then carries (1 + STEERED) / 2 of the tail current and the vcm-side device
    the rest, or the other way round when the output falls. The common source follows from the
    vcm-side device, whose gate is on vcm and drain on node Y, at its VSB; the output-side device,
    drain on vdd, gives the output's gate voltage. Node Y and the tail current are held, because
    the vcm-side currents of the two pairs sum to the same total when the outputs move apart. The
    smaller excursion of the two directions is returned.

    A vcm-side device whose source rises to node Y is held on the edge of the tables' VDS range, as
    the node voltages are, so that it gives a figure and no NaN.
    """
    key, length, width = NATIVE, sizes.length["sense"], sizes.width("sense")
    tail, drain, vdd = current["sense_tail"], nodes["cmfb_drain"], nodes["vdd"]
    floor = corner.tables[key].grid["vds"][0]
    found = []
    for share in ((1 + STEERED) / 2, (1 - STEERED) / 2):
        common = np.array(source, dtype=float)
        for _ in range(RANGE_PASSES):
            common = vcm - corner.vgs(key, length, (1 - share) * tail / width, np.maximum(drain - common, floor), common)
        gate = common + corner.vgs(key, length, share * tail / width, vdd - common, common)
        found.append(np.abs(gate - vcm))
    return np.minimum(*found)


def step_response(current, figures):
    """Differential slew rate (V/s) and settling time (s) to SETTLED_ERROR of a STEP differential step in unity feedback.

    Once one input device takes the whole tail, the other side's output falls with half the tail, since
    its sink draws the input current and the branch current and its top source gives back the branch
    current. The rising side's output rises with the lesser of half the tail and the top source's current,
    since its bottom cascode turns off when the branch current is the smaller. The differential output
    moves with the sum, however the CMFB shares it between the outputs. Slewing ends at the error where
    the linear rate, 2 pi ugf times the error, meets the slew rate, and the error then decays as the
    closed loop of decay_time.
    """
    half = current["tail"] / 2
    slew = (half + np.minimum(half, current["source"])) / figures["c_out"]
    crossing = 2 * np.pi * figures["ugf"]
    edge = np.minimum(slew / crossing, STEP)
    linear = decay_time(crossing, figures["pm"], SETTLED_ERROR * STEP / edge)
    return {"slew_rate": slew, "settling": (STEP - edge) / slew + linear}


def decay_time(crossing, margin, target):
    """Time (s) for an error that starts at 1 and falls at the rate crossing (rad/s) to fall to target.

    The loop is taken as omega_u / (s (1 + s / omega_2)) with the model's crossing and phase margin,
    so omega_2 = crossing tan(margin) and omega_u omega_2 = crossing**2 / cos(margin). In unity
    feedback the error is exp(-sigma t) (cosh(beta t) + (sigma - crossing) sinh(beta t) / beta) with
    sigma = omega_2 / 2 and beta**2 = sigma**2 - omega_u omega_2. Complex poles are bounded by
    exp(-sigma t) (1 + |sigma - crossing| min(t, 1 / |beta|)), which stays finite as the poles meet.
    Either form falls past target once, and bisection finds where. A margin of 90 deg or more is
    taken as one pole at the crossing.
    """
    one_pole = ~(margin < 90)
    phi = np.radians(np.where(one_pole, 45.0, margin))
    sigma = np.where(one_pole, crossing, crossing * np.tan(phi) / 2)
    product = np.where(one_pole, crossing**2, crossing**2 / np.cos(phi))
    square = sigma**2 - product
    real = square >= 0
    beta = np.sqrt(np.abs(square))
    gain = np.abs(sigma - crossing)
    slowest = np.where(real, product / (sigma + beta), sigma)

    def bound(time):
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            slow, fast = np.exp(-slowest * time), np.exp(-(sigma + beta) * time)
            small = beta * time < 1e-3
            hyperbolic = np.where(small, time * np.exp(-sigma * time) * (1 + (beta * time) ** 2 / 6), (slow - fast) / (2 * beta))
            settled = (slow + fast) / 2 + gain * hyperbolic
            ringing = np.exp(-sigma * time) * (1 + gain * np.minimum(time, 1 / beta))
        return np.where(real, settled, ringing)

    with np.errstate(divide="ignore", invalid="ignore"):
        high = np.maximum(-np.log(target), 0.0) / slowest
    for _ in range(DOUBLINGS):
        short = bound(high) > target
        if not np.any(short):
            break
        high = np.where(short, 2 * high, high)
    low = np.zeros(np.shape(high))
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = bound(middle) > target
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return high



def area(space, sizes):
    """Finger rows with a dummy at each end, times the overhead of the design space, in um2."""
    total = 0.0
    for role, (key, count, _) in ROLES.items():
        pitch = sizes.length[role] + kit.SD_LENGTH / 1000
        total = total + count * (sizes.fingers[role] + 2) * sizes.stacked(role) * pitch * kit.device(key).finger_width / 1000
    return space.area_overhead * total
