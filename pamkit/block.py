"""The folded-cascode OTA as a netlist of the project's primitives, from the chosen point in designs/ota.toml.

Every device is one primitive subcircuit named ota_ROLE, drawn by the same generator call as its layout,
with the fingers of the sizing. A matched pair with a shared source is a common-centroid pair where
each device has a multiple of 4 fingers, which the pair primitive needs; otherwise each of its devices
is a row of single fingers. Every other device is a row of single fingers, and a series stack is a row
of columns of fingers in series. The block holds no ideal element.
"""

import tomllib
from pathlib import Path

from pamkit.layout import primitives
from pamkit.netlist import Instance, Subckt
from pamkit.sizing import model

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "cmfb_out", "cmfb_in")
CORE_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "cmfb_in", "vbp", "vbs", "vb3", "vb4")
CMFB_PORTS = ("vdd", "vss", "outp", "outn", "vcm", "ibias", "cmfb_out", "vbs", "vb4")
BIAS_PORTS = ("vdd", "vss", "ibias", "vbp", "vbs", "vb3", "vb4")

# pairs with a shared source: role, nets of (d1, d2, g1, g2, s, b); a PMOS body is vdd unless the input well sits at its source
PAIRS = (
    ("input", ("foldn", "foldp", "inp", "inn", "tail", "vdd")),
    ("sink", ("foldp", "foldn", "ibias", "ibias", "vss", "vss")),
    ("correction", ("foldp", "foldn", "cmfb_in", "cmfb_in", "vss", "vss")),
    ("source", ("ptopp", "ptopn", "vbs", "vbs", "vdd", "vdd")),
    ("sense_tail", ("sensep", "sensen", "ibias", "ibias", "vss", "vss")),
)
# the native pairs: the output-side drain on vdd, the vcm-side drain on node Y
NATIVE_PAIRS = (
    ("sense_p", ("vdd", "y", "outp", "vcm", "sensep", "vss")),
    ("sense_n", ("vdd", "y", "outn", "vcm", "sensen", "vss")),
)
# single devices: instance name, role, nets of (d, g, s, b)
SINGLES = (
    ("tail", "tail", ("tail", "vbp", "vdd", "vdd")),
    ("bottom_p", "bottom", ("outp", "vb3", "foldp", "vss")),
    ("bottom_n", "bottom", ("outn", "vb3", "foldn", "vss")),
    ("top_p", "top", ("outp", "vb4", "ptopp", "vdd")),
    ("top_n", "top", ("outn", "vb4", "ptopn", "vdd")),
    ("cmfb_source", "cmfb_source", ("y", "vbs", "vdd", "vdd")),
    ("cmfb_cascode", "cmfb_cascode", ("cmfb_out", "vb4", "y", "vdd")),
    ("cmfb_diode", "cmfb_diode", ("cmfb_out", "cmfb_out", "vss", "vss")),
    ("sink_replica", "sink_replica", ("replica", "ibias", "vss", "vss")),
    ("bottom_replica", "bottom_replica", ("ibias", "vb3", "replica", "vss")),
    ("leg_tail", "leg_tail", ("vbp", "ibias", "vss", "vss")),
    ("tail_replica", "tail_replica", ("vbp", "vbp", "vdd", "vdd")),
    ("leg_source", "leg_source", ("vbs", "ibias", "vss", "vss")),
    ("source_replica", "source_replica", ("vbs", "vbs", "vdd", "vdd")),
    ("leg_cascode", "leg_cascode", ("vb4", "ibias", "vss", "vss")),
    ("top_bias", "top_bias", ("vb4", "vb4", "vdd", "vdd")),
    ("leg_bottom", "leg_bottom", ("vb3", "vbp", "vdd", "vdd")),
    ("bottom_bias", "bottom_bias", ("vb3", "vb3", "vss", "vss")),
    ("bottom_decap", "bottom_decap", ("vss", "vb3", "vss", "vss")),
)


# single devices of the core and of the CMFB; the rest are the bias
CORE_SINGLES = ("tail", "bottom", "top")
CMFB_SINGLES = ("cmfb_source", "cmfb_cascode", "cmfb_diode")


class BlockError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        roles = data["role"]
        well_at_source = bool(data["point"]["well_at_source"])
        sizes = {role: (float(roles[role]["length"]), int(roles[role]["fingers"]), int(roles[role]["series"]))
                 for role in model.ROLES}
    except FileNotFoundError:
        raise BlockError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: not a readable block design ({type(error).__name__}: {error})") from None
    for role, (_, fingers, series) in sizes.items():
        if fingers < 1 or series < 1:
            raise BlockError(f"{path}: {role} has {fingers} fingers in columns of {series}")
    return sizes, well_at_source


def load_currents(path):
    """The current (A) of one device of every role, from the design file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            roles = tomllib.load(handle)["role"]
        currents = {role: float(roles[role]["current"]) for role in model.ROLES}
    except FileNotFoundError:
        raise BlockError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: no current of every role ({type(error).__name__}: {error})") from None
    if any(not current > 0 for role, current in currents.items() if role not in model.UNBIASED):
        raise BlockError(f"{path}: a role's current is not positive")
    if any(currents[role] != 0 for role in model.UNBIASED):
        raise BlockError(f"{path}: a capacitor role ({', '.join(model.UNBIASED)}) carries current")
    return currents


def matched_sets(sizes, well_at_source, cell="ota_core"):
    """The labels (gate/diffusion/diffusion) of the two devices of every common-centroid pair of a part, or of the
    core's and the CMFB's together for the block."""
    if cell not in ("ota_core", "ota_cmfb", "ota"):
        raise BlockError(f"{cell} is neither the block nor a part of it with matched sets (ota_core, ota_cmfb)")
    if cell == "ota":
        return matched_sets(sizes, well_at_source, "ota_core") + matched_sets(sizes, well_at_source, "ota_cmfb")
    devices = core_devices(sizes, well_at_source) if cell == "ota_core" else cmfb_devices(sizes)
    sets = []
    for role, drawn, nets, place in devices:
        if len(nets) != 6:
            continue
        drain_a, drain_b, gate_a, gate_b, source, _ = nets
        sets.append([f"{gate}/{'/'.join(sorted((drain, source)))}" for drain, gate in ((drain_a, gate_a), (drain_b, gate_b))])
    return sets


def load_bench(path):
    """The input common mode of the chosen point and the supply at which it holds, from its design file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)["point"]
        input_common_mode, supply = float(point["input_common_mode"]), float(point["supply"])
    except FileNotFoundError:
        raise BlockError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: no input common mode of the chosen point ({type(error).__name__}: {error})") from None
    if not 0 <= input_common_mode < supply:
        raise BlockError(f"{path}: input_common_mode = {input_common_mode:g} V is not from 0 V to below the supply, {supply:g} V")
    return input_common_mode, supply


def bench_parameters(input_common_mode, supply, generator):
    """The parameter file that every bench includes: the fixture's shift from each output to the opposite input.

    The benches hold the output common mode at vdd/2, so the input common mode is vdd/2 + shift and
    rises by half of any rise of the supply.
    """
    shift = input_common_mode - supply / 2
    return "\n".join([
        f"* ota_bench: parameters of the benches from the chosen point, written by {generator}, do not edit",
        f"* The input common mode is vdd/2 + shift: {input_common_mode:.4g} V at {supply:g} V.",
        f".param shift={shift:.6g}",
    ]) + "\n"


def write_bench(design, path):
    input_common_mode, supply = load_bench(design)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bench_parameters(input_common_mode, supply, f"pamkit netlist from {Path(design).as_posix()}"))
    return path


def primitive(role, sizes, pair=False):
    """The drawn primitive of a role: a common-centroid pair of both devices, or one device of single fingers."""
    length, fingers, series = sizes[role]
    key = model.ROLES[role][0]
    if pair:
        return primitives.pair(f"ota_{role}", key, length, fingers)
    return primitives.columns(f"ota_{role}", key, length, fingers, series, spread=role in model.SPREAD)


def paired(role, sizes):
    return sizes[role][1] % 4 == 0


def drawer(sizes):
    """primitive() for each role once, so that every instance of a role places the same cell."""
    made = {}

    def drawn(role, pair):
        if role not in made:
            made[role] = primitive(role, sizes, pair)
        return made[role]

    return drawn


def core_devices(sizes, well_at_source):
    """The core's devices as (role, drawn primitive, nets, place); place is centre for a device or pair on the
    axis, and left or right for one of two single devices mirrored about it."""
    devices, drawn = [], drawer(sizes)
    for role, nets in PAIRS[:4]:
        nets = nets[:5] + ("tail",) if role == "input" and well_at_source else nets
        if not paired(role, sizes):
            raise BlockError(f"{role} has {sizes[role][1]} fingers a device; the core draws each matched set as a "
                             "common-centroid pair, which needs a multiple of 4")
        devices.append((role, drawn(role, True), nets, "centre"))
    for name, role, nets in SINGLES:
        if role in CORE_SINGLES:
            place = "left" if name.endswith("_p") else "right" if name.endswith("_n") else "centre"
            devices.append((role, drawn(role, False), nets, place))
    return devices


def cmfb_devices(sizes):
    """The CMFB's devices, as core_devices gives the core's: the native pairs mirrored about the axis, the rest on it."""
    devices, drawn = [], drawer(sizes)
    for role in ("sense", "sense_tail"):
        if not paired(role, sizes):
            raise BlockError(f"{role} has {sizes[role][1]} fingers a device; the CMFB draws each matched set as a "
                             "common-centroid pair, which needs a multiple of 4")
    for name, nets in NATIVE_PAIRS:
        devices.append(("sense", drawn("sense", True), nets, "left" if name.endswith("_p") else "right"))
    devices.append(("sense_tail", drawn("sense_tail", True), PAIRS[4][1], "centre"))
    for _, role, nets in SINGLES:
        if role in CMFB_SINGLES:
            devices.append((role, drawn(role, False), nets, "centre"))
    return devices


def bias_devices(sizes):
    """The bias's devices, each a row of single fingers on the axis."""
    return [(role, primitive(role, sizes), nets, "centre") for _, role, nets in SINGLES
            if role not in CORE_SINGLES + CMFB_SINGLES]


def part(name, ports, devices):
    """The primitives' subcircuits of one part of the block and the part's own."""
    parts, top = [], Subckt(name, list(ports))
    for _, drawn, nets, _ in devices:
        if drawn.subckt not in parts:
            parts.append(drawn.subckt)
        top.elements.append(Instance(drawn.subckt.name, list(nets)))
    return parts + [top]


def core(sizes, well_at_source):
    """The primitives' subcircuits of the core and the core's own."""
    return part("ota_core", CORE_PORTS, core_devices(sizes, well_at_source))


def cmfb(sizes):
    return part("ota_cmfb", CMFB_PORTS, cmfb_devices(sizes))


def bias(sizes):
    return part("ota_bias", BIAS_PORTS, bias_devices(sizes))


def block(sizes, well_at_source):
    """The parts' subcircuits and the block's own, in the order they are written."""
    parts, top = [], Subckt("ota", list(PORTS))
    for written in (core(sizes, well_at_source), cmfb(sizes), bias(sizes)):
        parts += [subckt for subckt in written if subckt.name not in [known.name for known in parts]]
        top.elements.append(Instance(written[-1].name, list(written[-1].ports)))
    return parts + [top]


PARTS = {"ota_core": lambda sizes, well_at_source: core(sizes, well_at_source),
         "ota_cmfb": lambda sizes, well_at_source: cmfb(sizes),
         "ota_bias": lambda sizes, well_at_source: bias(sizes)}


def write(design, path, cell="ota"):
    sizes, well_at_source = load(design)
    generator = f"pamkit netlist from {Path(design).as_posix()}"
    parts = block(sizes, well_at_source) if cell == "ota" else PARTS[cell](sizes, well_at_source)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(part.text(generator) for part in parts))
    return path
