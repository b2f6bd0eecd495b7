import sys
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy as np

from pamkit import kit, spice
from pamkit.lut.table import QUANTITIES, Table
from pamkit.netlist import Mos

BOLTZMANN = 1.380649e-23
NOISE_VDS = (0.2, 0.6, 1.0)

# one slice a device for the 5 mV table: length, VDS and VSB, each on the coarse grid
FINE = {
    "nfet_01v8_lvt": (1.0, 0.6, 0.0),
    "pfet_01v8_lvt": (1.0, 0.6, 0.0),
    "nfet_03v3_nvt": (0.6, 0.6, 0.0),
}
FINE_STEP = 0.005

# operating-point values saved for every device; caps are completed with overlap and junction terms
DC_VALUES = (
    "id gm gds gmbs gbd vth vdsat vgs vds "
    "cgg cgs cgd cgb cdd cdb css csb capbd capbs cgso cgdo cgbo"
).split()
NOISE_VALUES = "id gm gds gmbs gbd vgs vds".split()


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 6)


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: Sweep
    vds: Sweep
    vsb: Sweep

    def vectors(self):
        return {
            "l": np.array(self.lengths, dtype=float),
            "vgs": self.vgs.values(),
            "vds": self.vds.values(),
            "vsb": self.vsb.values(),
        }


def coarse_grid(key):
    device = kit.device(key)
    start = -0.6 if device.thick else 0.0
    return Grid(device.lengths, Sweep(start, 1.3, 0.05), Sweep(0.05, 1.3, 0.05), Sweep(0.0, 1.0, 0.1))


def fine_grid(key):
    length, vds, vsb = FINE[key]
    coarse = coarse_grid(key)
    return Grid((length,), Sweep(coarse.vgs.start, coarse.vgs.stop, FINE_STEP), Sweep(vds, vds, 1), Sweep(vsb, vsb, 1))


def corner_name(process, temperature):
    return f"{process}_{temperature}"


def table_path(root, key, process, temperature, fine=False):
    suffix = "_fine" if fine else ""
    return Path(root) / key / f"{corner_name(process, temperature)}{suffix}.npz"


def reference_device(key, length, drain, gate, source, body):
    """One finger of the drawn width with the diffusion of an inner finger, as the layout draws it."""
    device = kit.device(key)
    area, perimeter = kit.inner_finger_diffusion(device.finger_width)
    return Mos(drain, gate, source, body, device.name, kit.to_nm(length), device.finger_width, area, perimeter)


def instance(key, number):
    return f"@m.x{number}.m{kit.device(key).name}"


def header_lines(title, process, temperature):
    return [
        f"* {title}",
        f".lib {kit.model_library()} {process}",
        f".option temp={temperature}",
    ]


def save_lines(names, per_line=12):
    return [f"save {' '.join(names[start:start + per_line])}" for start in range(0, len(names), per_line)]


def sign(key):
    return 1.0 if kit.device(key).polarity == "n" else -1.0


def dc_deck(key, process, temperature, grid):
    """All lengths and body voltages in one circuit under one nested sweep, VGS inside VDS."""
    polarity = sign(key)
    vectors = grid.vectors()
    lines = header_lines(f"pamkit lut: dc sweep of {key} at {process}, {temperature} C", process, temperature)
    lines += [f"vg g 0 {polarity * grid.vgs.start:g}", f"vd d 0 {polarity * grid.vds.start:g}"]
    lines += [f"vb{column} b{column} 0 {-polarity * vsb:g}" for column, vsb in enumerate(vectors["vsb"])]
    saves = ["v(g)", "v(d)"]
    for number, (length, column) in enumerate(devices(grid), start=1):
        lines.append(f"vm{number} d d{number} 0")
        lines.append(reference_device(key, length, f"d{number}", "g", "0", f"b{column}").line(str(number)))
        saves.append(f"i(vm{number})")
        saves += [f"{instance(key, number)}[{value}]" for value in DC_VALUES]
    lines.append(".control")
    lines += save_lines(saves)
    lines.append(f"dc vg {sweep(grid.vgs, polarity)} vd {sweep(grid.vds, polarity)}")
    lines += ["write dc.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(axis, polarity):
    return f"{polarity * axis.start:g} {polarity * axis.stop:g} {polarity * axis.step:g}"


def noise_deck(key, process, temperature, grid):
    """Every point of the noise sub-grid as its own device; one .noise run gives each device's share."""
    polarity = sign(key)
    vectors = grid.vectors()
    lines = header_lines(f"pamkit lut: noise of {key} at {process}, {temperature} C", process, temperature)
    # the first gate source is the noise input, which ngspice needs and the factors never read
    lines += [f"vg{row} g{row} 0 {polarity * vgs:g}" + " ac 1" * (row == 0) for row, vgs in enumerate(vectors["vgs"])]
    lines += [f"vd{column} d{column} 0 {polarity * vds:g}" for column, vds in enumerate(NOISE_VDS)]
    saves, currents = [], []
    for number, (length, row, column) in enumerate(noise_points(grid), start=1):
        lines.append(f"vm{number} d{column} n{number} 0")
        lines.append(reference_device(key, length, f"n{number}", f"g{row}", "0", "0").line(str(number)))
        saves.append(f"i(vm{number})")
        saves += [f"{instance(key, number)}[{value}]" for value in NOISE_VALUES]
        currents.append(f"i(vm{number})")
    lines.append("bsum sum 0 v = " + currents[0])
    lines += [f"+ + {' + '.join(currents[start:start + 10])}" for start in range(1, len(currents), 10)]
    lines.append(".control")
    lines += save_lines(saves)
    lines += ["op", "write op.raw", "delete all", "set sqrnoise", "noise v(sum) vg0 lin 1 1 1 1", "setplot noise1"]
    lines += ["write noise.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def devices(grid):
    return [(length, column) for length in grid.lengths for column in range(len(grid.vsb.values()))]


def noise_points(grid):
    rows = range(len(grid.vgs.values()))
    return [(length, row, column) for length in grid.lengths for row in rows for column in range(len(NOISE_VDS))]


def terminal(values, vgs, vds):
    """Conductances at the terminals from the channel's own and the drops across the source and drain resistances.

    The kit's models place nrs and nrd squares of diffusion outside the channel, so the operating-point
    gm, gds and gmbs belong to the inner nodes. With the drops Rs ID and (Rs + Rd) ID read from the inner
    voltages, each channel conductance is divided by 1 + (gm + gmbs) Rs + gds (Rs + Rd). ngspice gives
    the inner voltages and the channel current of a PMOS device as magnitudes, as the table does.
    """
    source_drop = vgs - values["vgs"]
    both_drops = vds - values["vds"]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = 1 + ((values["gm"] + values["gmbs"]) * source_drop + values["gds"] * both_drops) / values["id"]
    ratio = np.where(np.isfinite(ratio), ratio, 1.0)
    return {
        "gm": values["gm"] / ratio,
        "gds": values["gds"] / ratio + values["gbd"],
        "gmb": values["gmbs"] / ratio - values["gbd"],
    }


def capacitances(values):
    return {
        "cgg": values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"],
        "cgs": -values["cgs"] + values["cgso"],
        "cgd": -values["cgd"] + values["cgdo"],
        "cgb": -values["cgb"] + values["cgbo"],
        "cdd": values["cdd"] + values["cgdo"] + values["capbd"],
        "css": values["css"] + values["cgso"] + values["capbs"],
        "cdb": -values["cdb"] + values["capbd"],
        "csb": -values["csb"] + values["capbs"],
    }


def read_dc(raw, key, grid):
    polarity = sign(key)
    vectors = grid.vectors()
    shape = (len(vectors["vds"]), len(vectors["vgs"]))
    vgs, vds = np.meshgrid(vectors["vgs"], vectors["vds"])

    def vector(name):
        if name not in raw:
            raise spice.SpiceError(f"{name} is missing from the dc sweep")
        values = raw[name]
        if values.size != shape[0] * shape[1]:
            raise spice.SpiceError(f"{name} has {values.size} points where {shape[0] * shape[1]} were swept")
        return values.reshape(shape)

    for name, wanted in (("v(g)", vgs), ("v(d)", vds)):
        if np.max(np.abs(polarity * vector(name) - wanted)) > 1e-9:
            raise spice.SpiceError(f"{name} of the dc sweep is off the table's grid")

    width = kit.device(key).finger_width * 1e-9
    size = (len(grid.lengths), len(vectors["vgs"]), len(vectors["vds"]), len(vectors["vsb"]))
    data = {name: np.empty(size) for name in QUANTITIES}
    for number, (length, column) in enumerate(devices(grid), start=1):
        row = grid.lengths.index(length)
        values = {value: vector(f"{instance(key, number)}[{value}]") for value in DC_VALUES}
        found = {"id": polarity * vector(f"i(vm{number})")}
        found.update(terminal(values, vgs, vds))
        found.update(capacitances(values))
        found["vth"] = values["vth"]
        found["vdsat"] = values["vdsat"]
        for name, array in found.items():
            scale = 1.0 if name in ("vth", "vdsat") else 1.0 / width
            data[name][row, :, :, column] = array.T * scale
    return data


def read_noise(op, noise, key, grid, temperature):
    vectors = grid.vectors()
    width = kit.device(key).finger_width * 1e-9
    size = (len(grid.lengths), len(vectors["vgs"]), len(NOISE_VDS))
    gamma, flicker = np.empty(size), np.empty(size)
    thermal = 4 * BOLTZMANN * (temperature + 273.15)

    # the white part is summed from its own sources, because at 1 Hz it is lost in the total
    white_sums = {}
    for vector, values in noise.items():
        owner, _, source = vector.rpartition(".")
        if source != "1overf":
            white_sums[owner] = white_sums.get(owner, 0.0) + values[0]

    for number, (length, row, column) in enumerate(noise_points(grid), start=1):
        name = f"onoise.{instance(key, number)[1:]}"
        try:
            values = {value: op[f"{instance(key, number)}[{value}]"][0] for value in NOISE_VALUES}
            flicker_1hz, white = noise[f"{name}.1overf"][0], white_sums[name]
        except KeyError as error:
            raise spice.SpiceError(f"{error.args[0]} is missing from the noise run") from None
        gm = terminal(values, vectors["vgs"][row], NOISE_VDS[column])["gm"]
        place = (grid.lengths.index(length), row, column)
        gamma[place] = white / (thermal * gm)
        flicker[place] = flicker_1hz * width / gm**2
    return {"gamma": gamma, "kf": flicker}


@dataclass
class Job:
    key: str
    process: str
    temperature: int
    fine: bool
    folder: Path
    runs: list


def plan(key, process, temperature, root, fine=False):
    grid = fine_grid(key) if fine else coarse_grid(key)
    folder = Path(root) / "runs" / key / (corner_name(process, temperature) + ("_fine" if fine else ""))
    runs = [spice.Run("dc", dc_deck(key, process, temperature, grid), folder / "dc", ("dc.raw",))]
    if not fine:
        deck = noise_deck(key, process, temperature, grid)
        runs.append(spice.Run("noise", deck, folder / "noise", ("op.raw", "noise.raw")))
    return Job(key, process, temperature, fine, folder, runs)


def assemble(job, version):
    grid = fine_grid(job.key) if job.fine else coarse_grid(job.key)
    dc = job.runs[0]
    try:
        data = read_dc(spice.read_raw(Path(dc.folder) / "dc.raw"), job.key, grid)
        noise_vds = None
        if not job.fine:
            run = job.runs[1]
            op = spice.read_raw(Path(run.folder) / "op.raw")
            noise = spice.read_raw(Path(run.folder) / "noise.raw")
            data.update(read_noise(op, noise, job.key, grid, job.temperature))
            noise_vds = np.array(NOISE_VDS)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{job.folder}: {error}") from None
    device = kit.device(job.key)
    area, perimeter = kit.inner_finger_diffusion(device.finger_width)
    header = {
        "device": device.name,
        "corner": job.process,
        "temperature": job.temperature,
        "finger_width": device.finger_width / 1000,
        "kit": str(kit.kit_path()),
        "model_library": str(kit.model_library()),
        "ngspice": version,
        "settings": {
            "builder": "pamkit lut build",
            "fine": job.fine,
            "vgs": astuple(grid.vgs),
            "vds": astuple(grid.vds),
            "vsb": astuple(grid.vsb),
            "ad_um2": area / 1e6,
            "pd_um": perimeter / 1000,
            "nf": 1,
            "nrd_nrs": "kit default",
            "options": "ngspice defaults, temp set",
        },
    }
    return Table(header, grid.vectors(), data, noise_vds)


def build(root, keys=None, processes=kit.CORNERS, temperatures=kit.TEMPERATURES, fine=True, jobs=None, log=sys.stderr):
    """Build every table asked for into root; the run folders stay in root/runs without their raw files."""
    keys = list(keys or kit.DEVICES)
    for key in keys:
        kit.device(key)
    version = spice.version()
    planned = [plan(key, process, temperature, root) for key in keys for process in processes for temperature in temperatures]
    if fine:
        planned += [plan(key, "tt", 27, root, fine=True) for key in keys]
    runs = [run for job in planned for run in job.runs]
    done = []

    def progress(run):
        done.append(run)
        print(f"lut: {len(done)}/{len(runs)} {Path(run.folder).relative_to(root)}", file=log, flush=True)

    spice.execute_all(runs, jobs=jobs, progress=progress)
    written = []
    for job in planned:
        table = assemble(job, version)
        written.append(table.save(table_path(root, job.key, job.process, job.temperature, job.fine)))
        for run in job.runs:
            for name in run.results:
                (Path(run.folder) / name).unlink(missing_ok=True)
    return written

