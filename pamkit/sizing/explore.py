import concurrent.futures
import functools
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pamkit import kit
from pamkit.report import table_rows
from pamkit.sizing import mismatch, model

DESIGN_CORNER = ("tt", 27)
# points sized and evaluated together; every corner after the first sees only a few per cent of them, and a larger
# batch spreads the fixed cost of each call over more points
BATCH = 100000
FRACTIONS = (0.0, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0)
# corners evaluated first, the one that rejects the most points of the design corner's survivors first: in a
# draw of 8000 points (seed 1) ff_125_1.14 alone kept 8 % of them, and these four together 4.8 %; the other
# corners follow in the order of corners_of, and the figures are kept in that order
FIRST_CORNERS = ("ff_125_1.14", "ss_-40_1.14", "ss_125_1.14", "ff_125_1.26")
LOADED = {}

# figure: how the worst corner is picked, and the scale to its unit
FIGURES = {
    "dc_gain": ("least", 1.0),
    "ugf": ("least", 1e-6),
    "pm": ("least", 1.0),
    "cmfb_pm": ("least", 1.0),
    "supply_current": ("greatest", 1e6),
    "offset": ("greatest", 1e3),
    "cm_error": ("farthest", 1e3),
    "cm_spread": ("greatest", 1e3),
    "cmfb_gain": ("least", 1.0),
    "swing": ("least", 1.0),
    "noise": ("greatest", 1e9),
    "area": ("greatest", 1.0),
    "cmfb_ugf": ("least", 1e-6),
    "fold_pole": ("least", 1e-6),
    "noise_share_input": ("least", 100.0),
    "noise_share_sink": ("greatest", 100.0),
    "noise_share_correction": ("greatest", 100.0),
    "noise_share_source": ("greatest", 100.0),
    "cmfb_range": ("least", 1e3),
    "allowed_swing": ("least", 1.0),
    "slew_rate": ("least", 1e-6),
    "settling": ("greatest", 1e9),
}
UNITS = {"dc_gain": "dB", "ugf": "MHz", "pm": "deg", "cmfb_pm": "deg", "supply_current": "uA", "offset": "mV",
         "cm_error": "mV", "cm_spread": "mV", "cmfb_gain": "dB", "swing": "V", "noise": "nV/rtHz", "area": "um2", "cmfb_ugf": "MHz", "fold_pole": "MHz",
         "noise_share_input": "%", "noise_share_sink": "%", "noise_share_correction": "%", "noise_share_source": "%",
         "cmfb_range": "mV", "allowed_swing": "V", "slew_rate": "V/us", "settling": "ns"}
BINDING = ("dc_gain", "ugf", "pm", "cmfb_pm", "supply_current", "offset")
# the figures of the stretch rows, which bound nothing, with the noise shares and the CMFB range behind them
STRETCH = ("swing", "cmfb_range", "allowed_swing", "noise", "noise_share_input", "noise_share_sink",
           "noise_share_correction", "noise_share_source", "slew_rate", "settling", "area")
# the figures that the margins rank: the binding rows and the working-state rules
RANKED = BINDING + ("cm_error", "cmfb_gain")
# stretch rows of the specification with a figure of the model: the row and the model's figure
STRETCH_ROWS = {"swing": "allowed_swing", "noise": "noise", "settling": "settling", "area": "area"}


class ExploreError(RuntimeError):
    pass


@dataclass
class Limits:
    """The binding rows of the specification, in the units of FIGURES, and the stretch rows that the model has a figure for.

    stretch maps each such row to its model figure, "min" or "max", and its limit.
    """

    minimum: dict
    maximum: dict
    stretch: dict = None


def read_limits(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
    except FileNotFoundError:
        raise ExploreError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ExploreError(f"{path}: not a readable limits file ({error})") from None
    found = {row.get("name"): row for row in rows if not row.get("stretch")}
    missing = [name for name in BINDING if name not in found]
    if missing:
        raise ExploreError(f"{path}: no binding row {', '.join(missing)}")
    stretch = {}
    for row in rows:
        if row.get("stretch") and row.get("name") in STRETCH_ROWS:
            sides = [side for side in ("min", "max") if side in row]
            if len(sides) != 1:
                raise ExploreError(f"{path}: stretch row {row['name']} has no single min or max")
            stretch[row["name"]] = (STRETCH_ROWS[row["name"]], sides[0], float(row[sides[0]]))
    missing = [name for name in STRETCH_ROWS if name not in stretch]
    if missing:
        raise ExploreError(f"{path}: no stretch row {', '.join(missing)}")
    minimum, maximum = {}, {}
    for name in BINDING:
        row = found[name]
        if name == "offset":
            maximum[name] = max(abs(float(row["min"])), abs(float(row["max"])))
        elif "min" in row:
            minimum[name] = float(row["min"])
        else:
            maximum[name] = float(row["max"])
    return Limits(minimum, maximum, stretch)


def worst(values, sense):
    """The worst value over corners (axis 0) and the corner it came from, NaN where any corner has none.

    least and greatest pick the smallest and the largest, farthest the largest magnitude, sign kept.
    """
    values = np.asarray(values, dtype=float)
    key = {"least": values, "greatest": -values, "farthest": -np.abs(values)}[sense]
    missing = np.any(~np.isfinite(values), axis=0)
    corner = np.argmin(np.where(np.isfinite(key), key, np.inf), axis=0)
    picked = np.take_along_axis(values, corner[None], axis=0)[0]
    return np.where(missing, np.nan, picked), corner


def draw(space, corner, count, rng):
    length, gm_id = {}, {}
    for role in model.DRAWN + model.LENGTH_DRAWN:
        key = model.ROLES[role][0]
        lengths = corner.tables[key].grid["l"]
        chosen = np.array(space.lengths.get(role, lengths), dtype=float)
        strange = [value for value in chosen if not np.any(np.isclose(lengths, value, rtol=0, atol=1e-6))]
        if strange or role not in model.ROLES:
            raise ExploreError(f"lengths of {role}: {strange} are not lengths of the {key} tables")
        length[role] = rng.choice(chosen, count)
        if role in model.DRAWN:
            gm_id[role] = rng.uniform(space.gm_id[0], space.gm_id[1], count)
    low, high = np.log(space.supply_current[0]), np.log(space.supply_current[1])
    current = np.exp(rng.uniform(low, high, count))
    well_at_source = rng.random(count) < 0.5
    branch = rng.uniform(space.branch[0], space.branch[1], count)
    input_common_mode = rng.uniform(space.input_common_mode[0], space.input_common_mode[1], count)
    return length, gm_id, current, well_at_source, branch, input_common_mode


def corner_figures(figures):
    """The figures in the units of FIGURES, with the offset as three sigma."""
    found = {name: figures[name] * scale for name, (_, scale) in FIGURES.items() if name != "offset"}
    found["offset"] = 3 * figures["offset_sigma"] * FIGURES["offset"][1]
    return found


def room(worst_figures, limits, space):
    """How far each binding row's worst figure, and each working-state rule, is past its limit, in the unit of its margin.

    dc_gain, pm and cmfb_pm in their own units, ugf, supply_current and offset as fractions of the limit
    (offset by its magnitude), the common-mode error without mismatch in V and the CMFB loop gain in dB.
    """
    found = {}
    for name in BINDING:
        value = np.asarray(worst_figures[name], dtype=float)
        if name in limits.minimum:
            floor = limits.minimum[name]
            found[name] = value / floor - 1 if name == "ugf" else value - floor
        else:
            ceiling = limits.maximum[name]
            found[name] = 1 - (np.abs(value) if name == "offset" else value) / ceiling
    found["cm_error"] = space.cm_error - np.abs(np.asarray(worst_figures["cm_error"], dtype=float)) / 1e3
    found["cmfb_gain"] = np.asarray(worst_figures["cmfb_gain"], dtype=float) - space.cmfb_gain
    return found


def meets(worst_figures, limits, margins, space):
    """Rows met with the margins: a boolean array for each binding row and each working-state rule."""
    return {name: past >= margins[name] for name, past in room(worst_figures, limits, space).items()}


def pareto(objectives):
    """Indices of the points that no other point beats in every objective; each column is to be made small."""
    objectives = np.asarray(objectives, dtype=float)
    order = np.lexsort(objectives.T[::-1])
    kept = []
    for index in order:
        point = objectives[index]
        if not any(np.all(objectives[other] <= point) and np.any(objectives[other] < point) for other in kept):
            kept.append(index)
    return np.array(sorted(kept), dtype=int)


@dataclass
class Result:
    drawn: int
    rejected: dict
    corners: list
    sizes: model.Sizes
    figures: dict
    worst_corner: dict
    met: dict
    front: np.ndarray
    seconds: float
    at_limit: dict = None
    limit_front: np.ndarray = None
    by_fraction: dict = None


def explore(space, tables, limits, points=None, seed=None, log=sys.stderr, jobs=1, batch=BATCH):
    """Draw the design space, keep the points that every corner can bias, and take their worst figures.

    Every batch is drawn first, in order, so the points and the result do not depend on jobs, the
    number of worker processes that size and evaluate the batches.
    """
    start = time.perf_counter()
    points = space.points if points is None else points
    rng = np.random.default_rng(space.seed if seed is None else seed)
    design_corner = model.Corner(tables, *DESIGN_CORNER)
    batches = [draw(space, design_corner, min(batch, points - first), rng) for first in range(0, points, batch)]
    names = [corner_name(corner, vdd) for corner, vdd in corners_of(space, tables)]
    rejected, kept_sizes, kept_figures = {}, [], []
    work = functools.partial(run_batch, space, str(tables))
    if jobs > 1 and len(batches) > 1:
        pool = concurrent.futures.ProcessPoolExecutor(max_workers=jobs)
        results = pool.map(work, batches)
    else:
        pool, results = None, map(work, batches)
    try:
        done = 0
        for found, sizes, figures, count in results:
            for name, failed in found.items():
                rejected[name] = rejected.get(name, 0) + failed
            kept_sizes.append(sizes)
            kept_figures.append(figures)
            done += count
            print(f"size: {done} of {points} drawn, {sum(len(s.well_at_source) for s in kept_sizes)} kept", file=log, flush=True)
    finally:
        if pool:
            pool.shutdown()

    sizes = join_sizes(kept_sizes)
    stacked = {name: np.concatenate([figures[name] for figures in kept_figures], axis=1) for name in FIGURES}
    worst_figures, worst_corner = {}, {}
    for name, (sense, _) in FIGURES.items():
        worst_figures[name], worst_corner[name] = worst(stacked[name], sense)
    met = meets(worst_figures, limits, space.margins, space)
    at_limit = meets(worst_figures, limits, {name: 0.0 for name in space.margins}, space)
    return Result(points, rejected, names, sizes, worst_figures, worst_corner, met,
                  front_of(met, worst_figures), time.perf_counter() - start, at_limit, front_of(at_limit, worst_figures),
                  meeting_by_fraction(worst_figures, limits, space))


def meeting_by_fraction(worst_figures, limits, space, fractions=FRACTIONS):
    """Points that meet every row with each fraction of every margin of the design space, the fraction first."""
    found = {}
    for fraction in fractions:
        met = meets(worst_figures, limits, {name: fraction * value for name, value in space.margins.items()}, space)
        found[fraction] = int(np.count_nonzero(np.all(list(met.values()), axis=0))) if worst_figures["pm"].size else 0
    return found


def corners_of(space, tables):
    """Every corner table at every supply of the design space, the design corner at the lowest supply first.

    The tables are loaded once in each process.
    """
    key = (str(tables), space.supplies, space.vdd)
    if key not in LOADED:
        found = [model.Corner(tables, process, temperature) for process in kit.CORNERS for temperature in kit.TEMPERATURES]
        pairs = [(corner, vdd) for corner in found for vdd in space.supplies]
        pairs.sort(key=lambda pair: ((pair[0].process, pair[0].temperature) != DESIGN_CORNER, pair[1] != space.vdd))
        LOADED.clear()
        LOADED[key] = tuple(pairs)
    return LOADED[key]


def run_batch(space, tables, drawn):
    """Size one batch at the design corner, evaluate it at every corner, and keep the points that all can bias."""
    length, gm_id, current, well, branch, input_common_mode = drawn
    corners = corners_of(space, tables)
    coefficients = mismatch.coefficients()
    count = current.size
    rejected = {}

    def reject(stage, checks, alive):
        for name, passed in checks.items():
            failed = alive & ~passed
            if np.any(failed):
                rejected[f"{stage}: {name}"] = rejected.get(f"{stage}: {name}", 0) + int(np.count_nonzero(failed))
            alive = alive & passed
        return alive

    with np.errstate(all="ignore"):
        sizes = model.design(space, corners[0][0], length, gm_id, current, well, branch, input_common_mode)
        alive = reject("design", model.design_checks(sizes), np.ones(count, dtype=bool))
        sizes = sizes.take(alive)

        # the other corners see only the points that the design corner keeps, and at each corner the
        # figures are taken only where every device is in saturation
        per_corner = {}
        for place in evaluation_order(corners):
            corner, vdd = corners[place]
            bias = model.operate(space, sizes, corner, vdd)
            alive = reject(corner_name(corner, vdd), model.saturation_checks(space, bias),
                           np.ones(sizes.well_at_source.size, dtype=bool))
            per_corner = {key: {name: values[alive] for name, values in found.items()} for key, found in per_corner.items()}
            sizes, bias = sizes.take(alive), bias.take(alive)
            figures, checks, _ = model.evaluate(space, sizes, corner, coefficients, vdd, bias)
            alive = reject(corner_name(corner, vdd), checks, np.ones(sizes.well_at_source.size, dtype=bool))
            per_corner = {key: {name: values[alive] for name, values in found.items()} for key, found in per_corner.items()}
            per_corner[place] = {name: values[alive] for name, values in corner_figures(figures).items()}
            sizes = sizes.take(alive)

        alive = reject("layout", model.layout_checks(sizes), np.ones(sizes.well_at_source.size, dtype=bool))
        per_corner = {key: {name: values[alive] for name, values in found.items()} for key, found in per_corner.items()}
        sizes = sizes.take(alive)
    return rejected, sizes, {name: np.array([per_corner[place][name] for place in range(len(corners))]) for name in FIGURES}, count


def evaluation_order(corners):
    """Places in corners_of at which run_batch evaluates: FIRST_CORNERS that exist, in their order, then the rest."""
    names = [corner_name(corner, vdd) for corner, vdd in corners]
    first = [names.index(name) for name in FIRST_CORNERS if name in names]
    return first + [place for place in range(len(names)) if place not in first]


def corner_name(corner, vdd):
    return f"{corner.name}_{vdd:g}"


def front_of(met, figures):
    """The Pareto set over supply current, offset, area and phase margin of the points that meet every row."""
    every = np.all([met[name] for name in met], axis=0) if figures["pm"].size else np.zeros(0, dtype=bool)
    chosen = np.flatnonzero(every)
    if not chosen.size:
        return chosen
    objectives = np.column_stack([figures["supply_current"][chosen], figures["offset"][chosen], figures["area"][chosen],
                                  -figures["pm"][chosen]])
    return chosen[pareto(objectives)]


def join_sizes(parts):
    def join(name):
        return {role: np.concatenate([getattr(part, name)[role] for part in parts]) for role in getattr(parts[0], name)}

    series = {role: np.concatenate([np.broadcast_to(part.stacked(role), part.well_at_source.shape) for part in parts])
              for role in parts[0].series}
    return model.Sizes(join("length"), join("fingers"), join("current"),
                       np.concatenate([part.well_at_source for part in parts]),
                       np.concatenate([part.input_common_mode for part in parts]), join("drawn_gm_id"), series, join("checks"))


def save(result, path):
    """The Pareto set with the sizes of every role and the worst figure of each row with its corner."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {"drawn": np.array(result.drawn), "corners": np.array(result.corners)}

    # the Pareto set with the margins, and the one at the limits of the rows, prefixed limit_
    for prefix, front in (("", result.front), ("limit_", result.limit_front)):
        for role in model.ROLES:
            arrays[f"{prefix}length_{role}"] = result.sizes.length[role][front]
            arrays[f"{prefix}fingers_{role}"] = result.sizes.fingers[role][front]
            arrays[f"{prefix}current_{role}"] = result.sizes.current[role][front]
            arrays[f"{prefix}series_{role}"] = np.broadcast_to(result.sizes.stacked(role), result.sizes.well_at_source.shape)[front]
        for role in model.DRAWN:
            arrays[f"{prefix}gm_id_{role}"] = result.sizes.drawn_gm_id[role][front]
        arrays[f"{prefix}well_at_source"] = result.sizes.well_at_source[front]
        arrays[f"{prefix}input_common_mode"] = result.sizes.input_common_mode[front]
        for name in FIGURES:
            arrays[f"{prefix}worst_{name}"] = result.figures[name][front]
            arrays[f"{prefix}corner_{name}"] = result.worst_corner[name][front]
    temporary = path.with_name(path.name + ".part")
    with open(temporary, "wb") as handle:
        np.savez(handle, **arrays)
    temporary.replace(path)
    return path


def categories(result):
    """A label for each kept point: every row met with margin, or the first binding row it misses."""
    labels = np.full(result.sizes.well_at_source.size, "every binding row with margin", dtype=object)
    for name in ("cmfb_gain", "cm_error") + BINDING[::-1]:
        labels = np.where(result.met[name], labels, f"{name} short")
    return labels


def plot(result, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    labels = categories(result)
    ugf = result.figures["ugf"]
    written = []
    for name, ylabel, values in (("gain", "worst DC gain (dB)", result.figures["dc_gain"]),
                                 ("current", "worst supply current (uA)", result.figures["supply_current"])):
        figure, axis = pyplot.subplots(figsize=(6.5, 4.2))
        for label in sorted(set(labels), key=lambda text: text != "every binding row with margin"):
            chosen = labels == label
            axis.scatter(ugf[chosen], values[chosen], s=4, label=f"{label} ({np.count_nonzero(chosen)})")
        axis.scatter(ugf[result.front], values[result.front], s=30, facecolors="none", edgecolors="black", label="Pareto set")
        axis.set(xlabel="worst unity-gain frequency (MHz)", ylabel=ylabel)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, markerscale=2)
        figure.tight_layout()
        path = folder / f"{name}_against_ugf.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written


def report(result, space, path, command, made_by, figures_folder):
    kept = result.sizes.well_at_source.size
    lines = [
        "Sizing",
        "======",
        "",
        f".. This page and its plots are written by ``{command}`` (pamkit/sizing/explore.py); edit the generator, not the page.",
        "",
        "The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the "
        "design space in designs/ota-space.toml. Each cascode branch carries a drawn fraction of the current of one input "
        f"device, from {space.branch[0]:g} to {space.branch[1]:g}. Each point is sized and centred at tt and 27 C and then evaluated on all "
        f"nine corner tables at {' and '.join(f'{vdd:g}' for vdd in space.supplies)} V with its widths held, every device "
        "at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2. The input "
        f"common mode is drawn from {space.input_common_mode[0]:g} to {space.input_common_mode[1]:g} V at {space.vdd:g} V, "
        "and a point whose tail it leaves less than VDSAT plus the saturation margin at the design corner is rejected "
        "(``design: tail headroom``). The benches hold it by a series source from each output to the opposite input, "
        "so it rises by half of any rise of the supply. A point's figure is its worst over the corners and supplies.",
        "",
        f"Every number on this page was made by ``{command}`` at commit {made_by}. It drew {result.drawn} points in "
        f"{result.seconds:.0f} s and kept {kept} that every corner could bias.",
        "",
        "Rejections",
        "----------",
        "",
        "A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in "
        f"the order in which they are evaluated ({', '.join(f'``{name}``' for name in FIRST_CORNERS)} first, as those that "
        "reject the most, then the rest), and last where a layout generator would refuse one of its devices.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    rows = [["check", "points"]] + [[f"``{name}``", str(count)] for name, count in sorted(result.rejected.items(), key=lambda item: -item[1])]
    lines += table_rows(rows[:26])
    if len(rows) > 26:
        rest = sum(count for _, count in sorted(result.rejected.items(), key=lambda item: -item[1])[25:])
        lines += [f"   * - {len(rows) - 26} other checks", f"     - {rest}"]
    lines += ["", "Rows met", "--------", "",
              "Points among the kept ones whose worst figure meets each row, with the margin of the design space and at the "
              "row's limit. The row cm_error holds the output common-mode error without mismatch, whose margin is taken off the "
              "20 mV at which the benches at rest withhold a figure, and the row cmfb_gain the CMFB loop gain at 10 Hz, whose "
              "margin is over the 20 dB that tells a working sample under mismatch. The common-mode error plus three sigma of "
              "its mismatch (``cm_spread``) is given with the sets and bounds nothing.", "",
              ".. list-table::", "   :header-rows: 1", ""]
    lines += table_rows([["row", "margin", "with the margin", "at the limit"]] + [
        [f"``{name}``", f"{space.margins[name]:g}", str(int(np.count_nonzero(result.met[name]))), str(int(np.count_nonzero(result.at_limit[name])))]
        for name in result.met])
    every = {label: int(np.count_nonzero(np.all(list(met.values()), axis=0))) if kept else 0
             for label, met in (("margin", result.met), ("limit", result.at_limit))}
    lines += ["", f"Points that meet every row: {every['margin']} with the margin, {every['limit']} at the limit.", ""]
    at_limit = np.all(list(result.at_limit.values()), axis=0) if kept else np.zeros(0, dtype=bool)
    if np.any(at_limit):
        lines += ["Of the points that meet every row at its limit, these miss the margin of each row:", "",
                  ".. list-table::", "   :header-rows: 1", ""]
        lines += table_rows([["row", "points short of the margin"]] + [
            [f"``{name}``", str(int(np.count_nonzero(at_limit & ~result.met[name])))] for name in result.met])
        lines += [""]
    if result.by_fraction:
        lines += ["Points that meet every row with a part of each margin:", "",
                  ".. list-table::", "   :header-rows: 1", ""]
        lines += table_rows([["part of each margin", "points"]] + [[f"{fraction:g}", str(count)]
                                                                    for fraction, count in result.by_fraction.items()])
        lines += [""]
    lines += ["Pareto sets", "-----------", "",
              "The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply "
              "current, offset, area and phase margin together. The same set is also taken over the points that meet every row "
              "at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the "
              "second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner. "
              "The second table of each set holds the figures of the stretch rows, which reject no point: the swing that the "
              "headroom and the CMFB's linear range allow, the input noise at 1 MHz with each pair's share of it (the input "
              "pair's least share and the others' greatest), the differential slew rate and the settling time to 0.1 % of a "
              "0.4 V differential step (doc/model.rst).", ""]
    for title, front in (("with the margins", result.front), ("at the limits", result.limit_front)):
        lines += [f"Set {title}: {front.size} {'point' if front.size == 1 else 'points'}.", ""]
        if not front.size:
            continue
        for names in (("supply_current", "offset", "area", "pm", "ugf", "dc_gain", "cmfb_pm", "cm_error", "cmfb_gain", "cm_spread"),
                      STRETCH):
            lines += [".. list-table::", "   :header-rows: 1", ""]
            body = [[str(number)] + [f"{result.figures[name][index]:.3g} (``{result.corners[result.worst_corner[name][index]]}``)"
                                     for name in names]
                    for number, index in enumerate(front[:12], start=1)]
            lines += table_rows([["point"] + [f"``{name}`` ({UNITS[name]})" for name in names]] + body) + [""]
    lines += ["", "Design charts", "-------------", "",
              "Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by "
              "the first binding row it misses.", ""]
    for name in ("gain", "current"):
        lines += [f".. figure:: {figures_folder}/{name}_against_ugf.png", ""]
    lines += ["Schematic", "---------", "",
              "``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to "
              "designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner "
              "and the run that made it, is on doc/block.rst, section Results.", ""]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
