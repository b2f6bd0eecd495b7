import functools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import sympy

from pamkit import kit
from pamkit.lut import lookup
from pamkit.lut.build import table_path
from pamkit.lut.table import Table, TableError

BOLTZMANN = 1.380649e-23
NOISE_FREQUENCY = 1e6
ITERATIONS = 3
STACK_LENGTH = 2.0
SWEEP = 48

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
}
DRAWN = tuple(role for role, (_, _, drawn) in ROLES.items() if drawn)
SMALL_SIGNAL = ("id", "gm", "gds", "gmb", "cgg", "cdd", "css", "vdsat")


class SizingError(RuntimeError):
    pass


@dataclass
class Space:
    points: int
    seed: int
    gm_id: tuple
    supply_current: tuple
    vdd: float
    input_common_mode: float
    reference: float
    legs: int
    bias_stacks: int
    leg_ratio: float
    cmfb_ratio: float
    correction: float
    correction_mirror: int
    cload: float
    saturation: float
    saturation_check: float
    cm_error: float
    area_overhead: float
    margins: dict
    lengths: dict = field(default_factory=dict)

    @property
    def output_common_mode(self):
        return self.vdd / 2


def load_space(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        return Space(
            points=int(data["draw"]["points"]),
            seed=int(data["draw"]["seed"]),
            gm_id=tuple(float(value) for value in data["draw"]["gm_id"]),
            supply_current=tuple(float(value) for value in data["draw"]["supply_current"]),
            vdd=float(data["supply"]["vdd"]),
            input_common_mode=float(data["supply"]["input_common_mode"]),
            reference=float(data["bias"]["reference"]),
            legs=int(data["bias"]["legs"]),
            bias_stacks=int(data["bias"]["bias_stacks"]),
            leg_ratio=float(data["bias"]["leg_ratio"]),
            cmfb_ratio=float(data["bias"]["cmfb_ratio"]),
            correction=float(data["bias"]["correction"]),
            correction_mirror=int(data["bias"]["correction_mirror"]),
            cload=float(data["load"]["cload"]),
            saturation=float(data["rules"]["saturation"]),
            saturation_check=float(data["rules"]["saturation_check"]),
            cm_error=float(data["rules"]["cm_error"]),
            area_overhead=float(data["rules"]["area_overhead"]),
            margins={name: float(value) for name, value in data["margins"].items()},
            lengths={role: tuple(float(value) for value in values) for role, values in data.get("lengths", {}).items()},
        )
    except FileNotFoundError:
        raise SizingError(f"{path}: no such design space file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a readable design space ({type(error).__name__}: {error})") from None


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
    drawn_gm_id: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)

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
                     pick(self.drawn_gm_id), pick(self.series))


def whole_fingers(width, key):
    return np.maximum(1, np.rint(width / (kit.device(key).finger_width * 1e-9)))


def design(space, corner, length, gm_id, supply_current, well_at_source):
    """Fingers and currents of every role from the drawn lengths, gm/ID and supply current.

    Node voltages are set at the design corner: each current source gets VDSAT plus the
    saturation margin and the cascodes take the rest. Mirrors are sized from their reference
    replicas, so a mirrored current is the reference current times a ratio of whole fingers.
    """
    vdd, vcm, vicm, margin = space.vdd, space.output_common_mode, space.input_common_mode, space.saturation
    reference, ratio, part, mirror = space.reference, space.cmfb_ratio, space.correction, space.correction_mirror
    count = supply_current.size
    target = (supply_current - (1 + space.leg_ratio * space.legs) * reference) / (4 + 2 * ratio + 2 * part / mirror)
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
    densities = {}
    for role, (vgs, vds, vsb) in bias.items():
        densities[role] = density(role, efficiency(role, vds, vsb) if vgs is None else vgs, vds, vsb)

    # mirror families from the reference replicas; a mirrored current is a ratio of whole fingers
    fingers, current = {}, {}
    finger_width = {key: kit.device(key).finger_width * 1e-9 for key in (NMOS, PMOS, NATIVE)}
    fingers["sink_replica"] = whole_fingers(reference / densities["sink"], NMOS)
    unit = {"sink": reference / fingers["sink_replica"]}
    for leg in ("leg_tail", "leg_source", "leg_cascode"):
        fingers[leg] = np.maximum(1, np.rint(space.leg_ratio * fingers["sink_replica"]))
        current[leg] = unit["sink"] * fingers[leg]
    for replica, parent, leg in (("tail_replica", "tail", "leg_tail"), ("source_replica", "source", "leg_source")):
        fingers[replica] = whole_fingers(current[leg] / densities[parent], PMOS)
        current[replica] = current[leg]
        unit[parent] = current[leg] / fingers[replica]
    fingers["leg_bottom"] = np.maximum(1, np.rint(space.leg_ratio * reference / unit["tail"]))
    current["leg_bottom"] = unit["tail"] * fingers["leg_bottom"]

    def mirrored(role, family, wanted):
        fingers[role] = np.maximum(1, np.rint(wanted / unit[family]))
        current[role] = unit[family] * fingers[role]

    mirrored("tail", "tail", 2 * target)
    mirrored("sink", "sink", (1 - part) * 2 * target)
    mirrored("sense_tail", "sink", ratio * target)
    mirrored("source", "source", target)
    current["input"] = current["tail"] / 2
    current["bottom"] = current["top"] = current["source"]
    current["sense"] = current["sense_tail"] / 2

    # the CMFB diode and the correction devices, which carry what the sinks leave to them
    wanted = current["input"] + current["source"] - current["sink"]
    wanted = np.where(wanted > 0, wanted, np.nan)
    fingers["cmfb_diode"] = whole_fingers(wanted / mirror / densities["sink"], NMOS)
    fingers["correction"] = mirror * fingers["cmfb_diode"]
    current["correction"] = wanted
    current["cmfb_diode"] = wanted / mirror
    mirrored("cmfb_source", "source", current["sense_tail"] + current["cmfb_diode"])
    for role in ("input", "bottom", "top", "sense"):
        fingers[role] = whole_fingers(current[role] / densities[role], ROLES[role][0])
    top_density = current["top"] / (fingers["top"] * finger_width[PMOS])
    fingers["cmfb_cascode"] = whole_fingers(current["cmfb_diode"] / top_density, PMOS)
    current["cmfb_cascode"] = current["cmfb_diode"]
    bottom_density = current["bottom"] / (fingers["bottom"] * finger_width[NMOS])
    fingers["bottom_replica"] = whole_fingers(reference / bottom_density, NMOS)
    for role in ("sink_replica", "bottom_replica"):
        current[role] = np.full(count, reference)
    current["bottom_bias"] = current["leg_bottom"]
    current["top_bias"] = current["leg_cascode"]

    lengths = dict(length)
    for role, parent in (("correction", "sink"), ("sense_tail", "sink"), ("cmfb_source", "source"), ("cmfb_cascode", "top"),
                         ("cmfb_diode", "sink"), ("sink_replica", "sink"), ("bottom_replica", "bottom"),
                         ("tail_replica", "tail"), ("source_replica", "source"), ("leg_tail", "sink"),
                         ("leg_source", "sink"), ("leg_cascode", "sink"), ("leg_bottom", "tail")):
        lengths[role] = length[parent]

    # cascode gate generators: diodes whose length and fingers come nearest to the wanted gate voltage
    sizes = Sizes(lengths, fingers, current, well_at_source, dict(gm_id))
    bottom_vgs = corner.vgs(NMOS, length["bottom"], sizes.density("bottom"), vcm - fold, fold)
    top_vgs = corner.vgs(PMOS, length["top"], sizes.density("top"), drain_top - vcm, vdd - drain_top)
    for role, key, wanted_gate in (("bottom_bias", NMOS, fold + bottom_vgs), ("top_bias", PMOS, vdd - drain_top + top_vgs)):
        lengths[role], fingers[role], sizes.series[role] = diode_for(corner, key, wanted_gate, current[role], space.bias_stacks)
    return sizes


def design_checks(sizes):
    """Roles that the design corner could size: a gm/ID or a node outside the tables leaves no fingers."""
    return {f"{role} sized": np.isfinite(sizes.fingers[role]) & np.isfinite(sizes.current[role]) for role in ROLES}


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
    for stack in range(1, stacks + 1):
        for length in table.grid["l"]:
            if stack > 1 and length < STACK_LENGTH:
                continue
            density = table.lookup("id", length, wanted, wanted, 0.0, outside="nan")
            fingers = whole_fingers(stack * current / density, key)
            vgs = diode_vgs(corner, key, np.full(wanted.shape, length), stack * current / (fingers * finger), wanted)
            error = np.abs(vgs - wanted)

            # a longer stack must gain at least 2 mV to be worth its area
            better = error < best_error - (0.002 if stack > 1 else 0.0)
            for place, value in enumerate((length, fingers, stack)):
                best[place] = np.where(better, value, best[place])
            best_error = np.where(better, error, best_error)
    return best


def diode_vgs(corner, key, length, density, start):
    vgs = np.array(start, dtype=float)
    for _ in range(ITERATIONS):
        vgs = corner.vgs(key, length, density, vgs, 0.0)
    return vgs


def evaluate(space, sizes, corner, mismatch):
    """Node voltages, checks and figures of every design point at one corner, with the widths of the sizing.

    The small-signal figures use the currents of the sizing; the CMFB balance and the supply current
    use the mirrors' currents copied at this corner (mirrored_currents).
    """
    vdd, vcm, vicm = space.vdd, space.output_common_mode, space.input_common_mode
    count = sizes.well_at_source.size

    def vgs(role, vds, vsb, density=None):
        density = sizes.density(role) if density is None else density
        return corner.vgs(ROLES[role][0], sizes.length[role], density, vds, vsb)

    def diode(role):
        return diode_vgs(corner, ROLES[role][0], sizes.length[role], sizes.density(role), np.full(count, 0.6))

    # gate voltages of the bias and the nodes of the half circuit
    bottom_gate = diode("bottom_bias")
    top_gate = vdd - diode("top_bias")
    tail_gate = vdd - diode("tail_replica")
    source_gate = vdd - diode("source_replica")
    fold, drain_top, tail_node = bottom_gate - 0.45, top_gate + 0.45, np.full(count, vicm + 0.5)
    replica_drain, sense_source, cmfb_drain = np.full(count, 0.2), np.full(count, vcm - 0.1), top_gate + 0.45
    for _ in range(ITERATIONS):
        fold = bottom_gate - vgs("bottom", vcm - fold, fold)
        drain_top = top_gate + vgs("top", drain_top - vcm, vdd - drain_top)
        input_body = np.where(sizes.well_at_source, 0.0, vdd - tail_node)
        tail_node = vicm + vgs("input", tail_node - fold, input_body)
        replica_gate = vgs("sink_replica", replica_drain, 0.0)
        replica_drain = bottom_gate - vgs("bottom_replica", replica_gate - replica_drain, replica_drain)
        sense_source = vcm - vgs("sense", cmfb_drain - sense_source, sense_source)

    # the correction devices carry what the sinks leave; the CMFB diode sits at their gate voltage
    correction_gate = vgs("correction", fold, 0.0)
    for _ in range(ITERATIONS):
        cmfb_drain = top_gate + vgs("cmfb_cascode", cmfb_drain - correction_gate, vdd - cmfb_drain)
    input_body = np.where(sizes.well_at_source, 0.0, vdd - tail_node)

    # drain and body voltage of every role; gate voltages come from the JD lookup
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
    device, checks = {}, {}
    for role, (vds, vsb) in place.items():
        key = ROLES[role][0]
        vds = np.broadcast_to(vds, (count,)).astype(float)
        gate = correction_gate if role == "cmfb_diode" else vgs(role, vds, vsb)
        values = corner.values(key, SMALL_SIGNAL, sizes.length[role], gate, vds, vsb)
        width = sizes.width(role)
        for name in ("id", "gm", "gds", "gmb", "cgg", "cdd", "css"):
            values[name] = values[name] * width
        values.update(vgs=gate, vds=vds, vsb=np.broadcast_to(vsb, (count,)))
        device[role] = values
        checks[f"{role} saturation"] = vds >= values["vdsat"] + space.saturation_check

    figures = small_signal(space, sizes, device)
    copied = mirrored_currents(sizes, corner, device)
    balance(space, sizes, corner, device, copied, fold, cmfb_drain, figures, checks)
    figures["offset_sigma"] = offset_sigma(sizes, device, mismatch)
    figures["noise"] = input_noise(sizes, device, corner)
    figures["swing"] = 4 * np.minimum(drain_top - device["top"]["vdsat"] - vcm, vcm - fold - device["bottom"]["vdsat"])
    figures["area"] = area(space, sizes)
    figures["fold"], figures["tail_node"], figures["drain_top"], figures["cmfb_drain"] = fold, tail_node, drain_top, cmfb_drain
    # a lookup out of range that no saturation check has caught, and a loop without a unity crossing
    lookups = np.ones(count, dtype=bool)
    for values in device.values():
        for name in ("id", "gm", "gds", "vdsat"):
            lookups &= np.isfinite(values[name])
    checks["lookup in range"] = lookups
    checks["loops cross unity"] = np.isfinite(figures["ugf"]) & np.isfinite(figures["cmfb_ugf"])
    return figures, checks, device


def mirrored_currents(sizes, corner, device):
    """Currents of the mirrors at their own drain voltages, from the gate voltage of each family's replica.

    The small-signal figures keep the currents of the sizing; these currents set the CMFB's balance
    and the supply current, where the errors of the mirrors add up.
    """
    def copy(role, gate):
        values = device[role]
        found = corner.values(ROLES[role][0], ("id",), sizes.length[role], gate, values["vds"], values["vsb"])["id"]
        return found * sizes.width(role)

    sink_gate = device["sink_replica"]["vgs"]
    current = {leg: copy(leg, sink_gate) for leg in ("leg_tail", "leg_source", "leg_cascode")}
    tail_gate = diode_vgs(corner, PMOS, sizes.length["tail_replica"], current["leg_tail"] / sizes.width("tail_replica"),
                          device["tail_replica"]["vgs"])
    source_gate = diode_vgs(corner, PMOS, sizes.length["source_replica"],
                            current["leg_source"] / sizes.width("source_replica"), device["source_replica"]["vgs"])
    current.update(
        sink=copy("sink", sink_gate),
        sense_tail=copy("sense_tail", sink_gate),
        tail=copy("tail", tail_gate),
        leg_bottom=copy("leg_bottom", tail_gate),
        source=copy("source", source_gate),
        cmfb_source=copy("cmfb_source", source_gate),
    )
    return current


def balance(space, sizes, corner, device, current, fold, cmfb_drain, figures, checks):
    """Where the CMFB settles with the mirrors' own currents, and the supply current that follows.

    The correction devices must carry what the input device and the top source bring to the folding
    node less what the sink takes. The CMFB diode then carries its current at their gate voltage, the
    rest of the CMFB source's current is the vcm-side share of the native pairs, and the pairs leave
    the outputs where that share is met. The output-side native drains sit on vdd, above node Y, so
    their output conductance adds to the error.
    """
    wanted = current["tail"] / 2 + current["source"] - current["sink"]
    gate = corner.vgs(NMOS, sizes.length["correction"], np.where(wanted > 0, wanted, np.nan) / sizes.width("correction"), fold, 0.0)
    diode = corner.values(NMOS, ("id",), sizes.length["cmfb_diode"], gate, gate, 0.0)["id"] * sizes.width("cmfb_diode")
    surplus = current["cmfb_source"] - diode
    sense = device["sense"]
    lift = sense["gds"] * (space.vdd - cmfb_drain)
    figures["cm_error"] = (current["sense_tail"] - surplus - lift) / sense["gm"]
    figures["correction"] = wanted
    checks["cmfb correction in range"] = (wanted > 0) & (surplus > 0) & (surplus < 2 * current["sense_tail"])
    checks["cmfb common mode"] = np.abs(figures["cm_error"]) <= space.cm_error
    legs = current["leg_tail"] + current["leg_source"] + current["leg_cascode"] + current["leg_bottom"]
    output_side = 2 * current["sense_tail"] - surplus
    figures["supply_current"] = (current["tail"] + 2 * current["source"] + current["cmfb_source"] + output_side + legs
                                 + space.reference)


def small_signal(space, sizes, device):
    to_fold, to_top = equations()
    one, sink, bottom, top, source = (device[role] for role in ("input", "sink", "bottom", "top", "source"))
    sense, correction = device["sense"], device["correction"]
    c_out = space.cload + bottom["cdd"] + top["cdd"] + one["cgg"] + sense["cgg"]
    c_fold = one["cdd"] + sink["cdd"] + correction["cdd"] + bottom["css"]
    c_top = source["cdd"] + top["css"]
    network = (one["gds"], sink["gds"] + correction["gds"], bottom["gm"], bottom["gmb"], bottom["gds"], top["gm"],
               top["gmb"], top["gds"], source["gds"], c_fold, c_out, c_top)
    fold = to_fold(*network)

    def column(value, omega):
        return np.asarray(value)[..., None] if np.ndim(omega) > np.ndim(value) and np.ndim(value) else value

    def differential(omega):
        return column(one["gm"], omega) * response(fold, omega)

    # the CMFB loop, broken at the gates of the correction devices
    cmfb_source, cascode, diode = (device[role] for role in ("cmfb_source", "cmfb_cascode", "cmfb_diode"))
    c_drain = cmfb_source["cdd"] + cascode["css"] + 2 * sense["cdd"]
    c_gate = diode["cgg"] + diode["cdd"] + cascode["cdd"] + 2 * correction["cgg"]
    cascode_gm = cascode["gm"] + cascode["gmb"]

    def common(omega):
        value = lambda array: column(array, omega)
        passed = value(cascode_gm) / (value(cascode_gm + cmfb_source["gds"]) + 1j * omega * value(c_drain))
        gate = value(correction["gm"]) / (value(diode["gm"] + diode["gds"]) + 1j * omega * value(c_gate))
        return value(sense["gm"]) * passed * gate * response(fold, omega)

    figures = {"dc_gain": 20 * np.log10(np.abs(differential(np.zeros(c_out.shape))))}
    ugf, pm = crossing(differential, one["gm"] / c_out)
    figures.update(ugf=ugf / (2 * np.pi), pm=pm)
    cm_start = sense["gm"] * correction["gm"] / (diode["gm"] + diode["gds"]) / c_out
    cm_ugf, cm_pm = crossing(common, cm_start)
    figures.update(cmfb_ugf=cm_ugf / (2 * np.pi), cmfb_pm=cm_pm)
    figures["cmfb_dc_gain"] = 20 * np.log10(np.abs(common(np.zeros(c_out.shape))))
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


def input_noise(sizes, device, corner):
    """Input-referred noise density at 1 MHz (V/sqrt(Hz)) of both halves from the input, sink and top source."""
    thermal = 4 * BOLTZMANN * (corner.temperature + 273.15)
    gm1 = device["input"]["gm"]
    total = np.zeros(gm1.shape)
    for role in ("input", "sink", "correction", "source"):
        key, values = ROLES[role][0], device[role]
        gamma = corner.noise(key, "gamma", sizes.length[role], values["vgs"], values["vds"])
        flicker = corner.noise(key, "kf", sizes.length[role], values["vgs"], values["vds"])
        current_noise = thermal * gamma * values["gm"] + flicker * values["gm"] ** 2 / (sizes.width(role) * NOISE_FREQUENCY)
        total += 2 * current_noise / gm1**2
    return np.sqrt(total)


def area(space, sizes):
    """Finger rows with a dummy at each end, times the overhead of the design space, in um2."""
    total = 0.0
    for role, (key, count, _) in ROLES.items():
        pitch = sizes.length[role] + kit.SD_LENGTH / 1000
        total = total + count * (sizes.fingers[role] + 2) * sizes.stacked(role) * pitch * kit.device(key).finger_width / 1000
    return space.area_overhead * total
