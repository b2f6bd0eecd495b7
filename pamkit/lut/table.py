import json
import zipfile
from pathlib import Path

import numpy as np

from pamkit.lut import lookup

FORMAT = 2
AXES = ("l", "vgs", "vds", "vsb")
QUANTITIES = (
    "id",
    "gm",
    "gds",
    "gmb",
    "cgg",
    "cgs",
    "cgd",
    "cgb",
    "cdd",
    "css",
    "cdb",
    "csb",
    "vth",
    "vdsat",
)
NOISE = ("gamma", "kf")
INVERSE = ("gm_id", "ln_jd")
HEADER = (
    "format",
    "device",
    "corner",
    "temperature",
    "finger_width",
    "kit",
    "model_library",
    "ngspice",
    "settings",
    "noise",
)


class TableError(ValueError):
    pass


class Table:
    """One device at one process corner and temperature, on a grid of L, VGS, VDS and VSB.

    Arrays are indexed [l, vgs, vds, vsb], per metre of width except vth and vdsat. Voltages of a
    PMOS device are magnitudes. gamma and kf, when the table has noise, are indexed [l, vgs, noise_vds]
    at VSB = 0. The VGS tables in inverse are indexed [l, gm_id or ln_jd, vds, vsb, 4].
    """

    def __init__(self, header, grid, data, noise_vds=None, path=None, inverse=None):
        self.header = dict(header)
        self.grid = {axis: np.asarray(grid[axis], dtype=float) for axis in AXES}
        self.data = {name: np.asarray(values, dtype=float) for name, values in data.items()}
        self.noise_vds = None if noise_vds is None else np.asarray(noise_vds, dtype=float)
        self.path = path
        self.cache = {}
        self.inverse = inverse if inverse is not None else lookup.inverse_tables(self)

    def __getitem__(self, name):
        return self.data[name]

    @property
    def shape(self):
        return tuple(len(self.grid[axis]) for axis in AXES)

    def index(self, axis, value):
        """Position of a value that lies on the grid of an axis; anything else raises."""
        knots = self.noise_vds if axis == "noise_vds" else self.grid[axis]
        found = np.flatnonzero(np.isclose(knots, value, rtol=0, atol=1e-9))
        if found.size != 1:
            raise TableError(f"{self.describe()}: {axis} = {value} is not on the grid")
        return int(found[0])

    def derived(self, name, make):
        if name not in self.cache:
            self.cache[name] = make(self)
        return self.cache[name]

    def lookup(self, quantity, l, vgs, vds, vsb, method="hermite", outside="raise"):
        """A quantity at scattered points; by default ln ID by Hermite interpolation with stored slopes."""
        return lookup.lookup(self, quantity, l, vgs, vds, vsb, method, outside)

    def lookup_many(self, quantities, l, vgs, vds, vsb, method="hermite", outside="raise"):
        """A dictionary of several quantities at the same points."""
        return lookup.lookup_many(self, quantities, l, vgs, vds, vsb, method, outside)

    def vgs(self, l, vds, vsb, gm_id=None, jd=None, outside="raise"):
        """VGS that gives a gm/ID in S/A or a current density JD in A/m."""
        return lookup.vgs(self, l, vds, vsb, gm_id, jd, outside)

    def describe(self):
        header = self.header
        return f"{self.path or 'table'} ({header['device']}, {header['corner']}, {header['temperature']} C)"

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {axis: self.grid[axis] for axis in AXES}
        arrays.update(self.data)
        if self.noise_vds is not None:
            arrays["noise_vds"] = self.noise_vds
        # single precision keeps 0.1 uV in VGS and halves the size of the VGS tables
        for kind, (axis, values) in self.inverse.items():
            arrays[f"{kind}_axis"] = axis
            arrays[f"vgs_by_{kind}"] = values.astype(np.float32)
        header = dict(self.header, format=FORMAT, noise=self.noise_vds is not None)
        check(header, arrays, path)
        temporary = path.with_name(path.name + ".part")
        with open(temporary, "wb") as handle:
            np.savez(handle, header=np.array(json.dumps(header, sort_keys=True)), **arrays)
        temporary.replace(path)
        self.path = path
        return path

    @classmethod
    def load(cls, path):
        """Read a table file; a missing, garbled, incomplete or non-finite file raises TableError."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table file")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in archive.files}
        except (zipfile.BadZipFile, OSError, ValueError, EOFError, KeyError) as error:
            raise TableError(f"{path}: not a readable table file ({error})") from None
        if "header" not in arrays:
            raise TableError(f"{path}: the file has no header")
        try:
            header = json.loads(str(arrays.pop("header")))
        except (json.JSONDecodeError, TypeError) as error:
            raise TableError(f"{path}: the header is not readable ({error})") from None
        check(header, arrays, path)
        grid = {axis: arrays[axis] for axis in AXES}
        data = {name: arrays[name] for name in QUANTITIES + (NOISE if header["noise"] else ())}
        inverse = {kind: (arrays[f"{kind}_axis"], arrays[f"vgs_by_{kind}"].astype(float)) for kind in INVERSE}
        return cls(header, grid, data, arrays.get("noise_vds") if header["noise"] else None, path, inverse)


def check(header, arrays, path):
    if not isinstance(header, dict):
        raise TableError(f"{path}: the header is not a table of values")
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise TableError(f"{path}: the header lacks {', '.join(missing)}")
    if header["format"] != FORMAT:
        raise TableError(f"{path}: format {header['format']} where {FORMAT} is read")
    for name, values in arrays.items():
        if not np.issubdtype(np.asarray(values).dtype, np.number):
            raise TableError(f"{path}: {name} holds {np.asarray(values).dtype} where numbers were expected")
    for axis in AXES + (("noise_vds",) if header["noise"] else ()):
        if axis not in arrays:
            raise TableError(f"{path}: the grid has no {axis} axis")
        knots = arrays[axis]
        if knots.ndim != 1 or knots.size == 0:
            raise TableError(f"{path}: the {axis} axis is not a list of values")
        if not np.all(np.isfinite(knots)) or np.any(np.diff(knots) <= 0):
            raise TableError(f"{path}: the {axis} axis does not rise strictly")
    shape = tuple(arrays[axis].size for axis in AXES)
    expected = {name: shape for name in QUANTITIES}
    if header["noise"]:
        expected.update({name: (shape[0], shape[1], arrays["noise_vds"].size) for name in NOISE})
    for name, wanted in expected.items():
        if name not in arrays:
            raise TableError(f"{path}: {name} is missing")
        values = arrays[name]
        if values.shape != wanted:
            raise TableError(f"{path}: {name} has shape {values.shape} where {wanted} was expected")
        bad = np.count_nonzero(~np.isfinite(values))
        if bad:
            raise TableError(f"{path}: {name} holds {bad} NaN or infinite values on the grid")
    if np.any(arrays["id"] <= 0):
        raise TableError(f"{path}: id is not positive everywhere, so ln id has no value there")
    check_inverse(arrays, shape, path)


def check_inverse(arrays, shape, path):
    """The VGS tables may hold NaN where no VGS gives the value, but never inf, and each needs a solution."""
    for kind in INVERSE:
        axis, name = f"{kind}_axis", f"vgs_by_{kind}"
        for wanted in (axis, name):
            if wanted not in arrays:
                raise TableError(f"{path}: {wanted} is missing")
        knots = arrays[axis]
        if knots.ndim != 1 or knots.size < 2 or not np.all(np.isfinite(knots)) or np.any(np.diff(knots) <= 0):
            raise TableError(f"{path}: the {axis} axis does not rise strictly")
        values = arrays[name]
        wanted = (shape[0], knots.size, shape[2], shape[3], 4)
        if values.shape != wanted:
            raise TableError(f"{path}: {name} has shape {values.shape} where {wanted} was expected")
        if np.any(np.isinf(values)):
            raise TableError(f"{path}: {name} holds infinite values")
        solved = np.isfinite(values)
        if not np.any(solved) or np.any(solved != solved[..., :1]):
            raise TableError(f"{path}: {name} has no solution or a solution without all its slopes")
