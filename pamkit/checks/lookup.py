import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pamkit import kit
from pamkit.lut.build import table_path
from pamkit.lut.table import Table, TableError

ID_LIMIT = 1e-3
KEY = ("device", "corner", "temperature", "l", "vgs", "vds", "vsb")
COLUMNS = KEY + ("id", "gm", "gds", "gmb")


class CheckError(RuntimeError):
    pass


@dataclass
class Point:
    line: int
    key: tuple
    device: str
    corner: str
    temperature: int
    values: dict

    def describe(self):
        device, corner, temperature, length, vgs, vds, vsb = self.key
        return f"{device} {corner} {temperature} C, l {length} um, vgs {vgs} V, vds {vds} V, vsb {vsb} V (line {self.line})"


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such points file")
    lines = path.read_text().splitlines()
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if not rows:
        raise CheckError(f"{path}: no header and no points")
    header = [name.strip() for name in rows[0][1].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise CheckError(f"{path}: the header lacks {', '.join(missing)}")
    points = []
    for number, line in rows[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = dict(zip(header, (field.strip() for field in fields)))
        if row["device"] not in kit.DEVICES:
            raise CheckError(f"{path}:{number}: unknown device {row['device']!r}")
        if row["corner"] not in kit.CORNERS:
            raise CheckError(f"{path}:{number}: unknown corner {row['corner']!r}")
        try:
            temperature = int(row["temperature"])
            values = {name: float(row[name]) for name in header if name not in KEY[:3]}
        except ValueError:
            raise CheckError(f"{path}:{number}: a value is not a number") from None
        if not all(np.isfinite(value) for value in values.values()) or values["id"] <= 0:
            raise CheckError(f"{path}:{number}: a value is not finite, or id is not positive")
        key = tuple(row[name] for name in KEY)
        points.append(Point(number, key, row["device"], row["corner"], temperature, values))
    if not points:
        raise CheckError(f"{path}: a header but no points")
    return points


def read_misses(path, points):
    """Listed misses, one a line as the first seven fields of the point's row; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such list of misses")
    known = {point.key: point for point in points}
    listed = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        key = tuple(field.strip() for field in text.split(","))
        if key not in known:
            raise CheckError(f"{path}:{number}: {text!r} is not a point of the points file")
        listed.add(key)
    return listed


def evaluate(points, tables):
    """Errors of every lookup at every point: relative for id, gm, gds and gmb, in volts for VGS."""
    errors = {name: np.full(len(points), np.nan) for name in ("id", "gm", "gds", "gmb", "vgs_jd", "vgs_gm_id")}
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.device, point.corner, point.temperature), []).append(index)
    for (device, corner, temperature), members in groups.items():
        path = table_path(tables, device, corner, temperature)
        try:
            table = Table.load(path)
        except TableError as error:
            raise CheckError(str(error)) from None
        found = {name: np.array([points[index].values[name] for index in members]) for name in COLUMNS[3:]}
        place = (found["l"], found["vgs"], found["vds"], found["vsb"])
        try:
            for name in ("id", "gm", "gds", "gmb"):
                errors[name][members] = table.lookup(name, *place, outside="nan") / found[name] - 1
            bias = (found["l"], found["vds"], found["vsb"])
            errors["vgs_jd"][members] = table.vgs(*bias, jd=found["id"], outside="nan") - found["vgs"]
            errors["vgs_gm_id"][members] = table.vgs(*bias, gm_id=found["gm"] / found["id"], outside="nan") - found["vgs"]
        except ValueError as error:
            raise CheckError(f"{path}: {error}") from None
    return errors


def largest(errors):
    """Index of the largest magnitude among the finite errors, or None when none is finite."""
    finite = np.flatnonzero(np.isfinite(errors))
    if finite.size == 0:
        return None
    return int(finite[np.argmax(np.abs(errors[finite]))])


def report(points, errors, listed, out):
    misses = [index for index in range(len(points)) if not abs(errors["id"][index]) <= ID_LIMIT]
    unlisted = [index for index in misses if points[index].key not in listed]
    for index in misses:
        state = "listed miss" if points[index].key in listed else "miss"
        print(f"lookup: {state}: id error {errors['id'][index] * 100:.4f} % at {points[index].describe()}", file=out)
    for key in sorted(listed - {points[index].key for index in misses}):
        print(f"lookup: listed miss now within the limit: {','.join(key)}", file=out)
    for name, unit, scale in (("id", "%", 100), ("gm", "%", 100), ("gds", "%", 100), ("gmb", "%", 100),
                              ("vgs_jd", "mV", 1000), ("vgs_gm_id", "mV", 1000)):
        index = largest(errors[name])
        outside = int(np.count_nonzero(np.isnan(errors[name])))
        if index is None:
            print(f"lookup: largest {name} error: none, {outside} points outside", file=out)
            continue
        print(f"lookup: largest {name} error {errors[name][index] * scale:.4f} {unit} at {points[index].describe()}, "
              f"{outside} points outside", file=out)
    index = largest(errors["id"])
    worst = "none" if index is None else f"{abs(errors['id'][index]) * 100:.4f} %"
    if unlisted:
        print(f"lookup: fail: {len(unlisted)} of {len(points)} points have an id error past {ID_LIMIT * 100:g} % "
              f"and are not listed (largest {worst})", file=out)
        return 1
    print(f"lookup: pass: {len(points)} points, largest id error {worst}, limit {ID_LIMIT * 100:g} %, "
          f"{len(misses)} listed misses", file=out)
    return 0


def main(tables, points_path, misses_path, out=sys.stdout):
    try:
        points = read_points(points_path)
        listed = read_misses(misses_path, points)
        errors = evaluate(points, tables)
    except CheckError as error:
        print(f"lookup: error: {error}", file=out)
        return 2
    return report(points, errors, listed, out)
