"""Refinement of the best points of the Pareto set with ngspice in the loop.

Optuna resizes the fingers of eight groups of roles of each point (KNOBS and CHOICES), with a seeded sampler and a
budget counted in trials, the first of which is the point as it was sized. Every trial writes the
block's netlist, runs the loop, cmloop and supply benches at the corners where the model found the
point weakest in each row, at both supplies, and takes the offset, the common-mode error and the CMFB loop
gain from the model at their own worst corners. A trial that misses the margin of any row, or whose bench gives no figure, is
pruned; the others are scored by their supply current.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna

from pamkit import benchdeck, block, spice
from pamkit.report import table_rows
from pamkit.sizing import choose, mismatch, model

COMMAND = "pamkit size --refine"
# knob: the roles whose fingers it scales together, and its range. None of them moves the balance of
# currents at the folding nodes but the tail, which the correction devices absorb: the CMFB knob scales the
# correction devices with the CMFB diode and its cascode, so their ratio and the diode's current hold
KNOBS = {
    "input": (("input",), (0.75, 1.3)),
    "cascodes": (("bottom", "top"), (0.75, 1.3)),
    "sense": (("sense",), (0.75, 1.3)),
    "cmfb": (("correction", "cmfb_diode", "cmfb_cascode"), (0.75, 1.3)),
    "tail": (("tail",), (0.95, 1.08)),
    # more current into the VB3 diode raises VB3, and fewer fingers in the VB4 diode lower VB4: both move
    # headroom from the cascodes to the sinks and top sources, whose output resistance sets the gain when hot
    "vb3": (("leg_bottom",), (0.8, 2.0)),
    "vb4": (("top_bias",), (0.3, 1.0)),
    # the branch current: the top sources scale by the knob, and the sinks and correction devices by the
    # change of the current they fold, so that the correction device keeps its part of it
    "branch": (("source", "sink", "correction"), (0.6, 1.4)),
}
# knobs that take one of a few scales, so that a leg of a few fingers keeps a whole count: the legs into
# the tail and source replicas with their replicas, so that the mirrored currents hold, for less bias
# current and more mismatch of the copies, which the model's common-mode spread weighs
CHOICES = {
    "legs": (("leg_tail", "tail_replica", "leg_source", "source_replica"), (0.5, 0.75, 1.0)),
}
# rows measured by a bench: the bench and the figure it prints
BENCHED = {"dc_gain": ("loop", "dc_gain_db"), "ugf": ("loop", "ugf_mhz"), "pm": ("loop", "pm_deg"),
           "cmfb_pm": ("cmloop", "pm_deg"), "supply_current": ("supply", "idd_ua")}
# rows taken from the model: the offset (three sigma, mV), the common-mode error (mV) and the CMFB loop gain (dB)
MODELLED = ("offset", "cm_error", "cmfb_gain")
MODEL_FIGURES = {"offset": lambda figures: 3e3 * figures["offset_sigma"][0],
                 "cm_error": lambda figures: 1e3 * figures["cm_error"][0],
                 "cmfb_gain": lambda figures: figures["cmfb_gain"][0]}
# mirrors whose current follows their fingers; the model settles every other current from these
MIRRORED = ("tail", "sink", "source", "leg_tail", "leg_source", "tail_replica", "source_replica")
# the report of a pruned trial with a row that gave no figure
MISSING = 1e6


class RefineError(RuntimeError):
    pass


@dataclass
class Point:
    """One point of the Pareto set: (length, fingers, series) and the model's current of every role."""

    index: int
    sizes: dict
    current: dict
    well_at_source: bool
    input_common_mode: float
    weak: dict
    from_set: str = "the Pareto set"


@dataclass
class Outcome:
    """The best trial of one point; complete is false when no trial met every row with its margin."""

    point: Point
    complete: bool
    sizes: dict = None
    current: dict = None
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    parts: dict = field(default_factory=dict)
    trials: int = 0


def corner_of(name):
    """'ss_125_1.14' as ('ss', 125, 1.14)."""
    try:
        process, temperature, vdd = name.split("_")
        return process, int(temperature), float(vdd)
    except ValueError:
        raise RefineError(f"{name}: not a corner name of the exploration") from None


def points_of(data, limits, space, count):
    """The count points of the Pareto set (the one with the margins, else the one at the limits) with the greatest least part of their margins."""
    prefix, _, order, _ = choose.ranking(data, limits, space)
    named = "the Pareto set with the margins" if not prefix else "the Pareto set at the limits"
    corners = [str(name) for name in data["corners"]]
    found = []
    for index in order[:count]:
        sizes = {role: (float(data[f"{prefix}length_{role}"][index]), int(data[f"{prefix}fingers_{role}"][index]),
                        int(data[f"{prefix}series_{role}"][index])) for role in model.ROLES}
        current = {role: float(data[f"{prefix}current_{role}"][index]) for role in model.ROLES}
        weak = {name: corners[int(data[f"{prefix}corner_{name}"][index])] for name in list(BENCHED) + list(MODELLED)}
        found.append(Point(int(index), sizes, current, bool(data[f"{prefix}well_at_source"][index]),
                           float(choose.input_common_mode(data, prefix)[index]), weak, named))
    return found


def resized(point, scales):
    """Sizes and starting currents with the fingers of each knob's roles scaled and rounded to whole fingers,
    those of a matched set to a multiple of four."""
    sizes, current = dict(point.sizes), dict(point.current)
    for knob, scale in scales.items():
        for role in {**KNOBS, **CHOICES}[knob][0]:
            length, fingers, series = sizes[role]
            factor = scale
            if knob == "branch" and role != "source":
                folded = point.current["input"] + point.current["source"]
                factor = (point.current["input"] + scale * point.current["source"]) / folded
            step = model.CENTROID_FINGERS if role in model.MATCHED else 1
            new = step * max(1, int(round(fingers * factor / step)))
            sizes[role] = (length, new, series)
            if role in MIRRORED:
                current[role] = current[role] * new / fingers
    return sizes, current


def model_sizes(sizes, current, well_at_source, input_common_mode):
    column = lambda pick: {role: np.array([pick(role)]) for role in model.ROLES}
    return model.Sizes(column(lambda role: sizes[role][0]), column(lambda role: float(sizes[role][1])),
                       column(lambda role: current[role]), np.array([well_at_source]), np.array([input_common_mode]), {},
                       column(lambda role: sizes[role][2]))


def modelled(space, tables, sizes, current, well_at_source, input_common_mode, weak):
    """The model's offset (3 sigma, mV), common-mode error (mV) and CMFB loop gain (dB), each at its worst corner of the exploration."""
    found = {}
    built = model_sizes(sizes, current, well_at_source, input_common_mode)
    for name in MODELLED:
        process, temperature, vdd = corner_of(weak[name])
        with np.errstate(all="ignore"):
            figures, checks, _ = model.evaluate(space, built, model.Corner(tables, process, temperature),
                                                mismatch.coefficients(), vdd)
        value = MODEL_FIGURES[name](figures)
        found[name] = float(value) if all(bool(passed[0]) for passed in checks.values()) else float("nan")
    return found


def simulated(sizes, well_at_source, parameters, weak, folder, jobs=None, supplies=None):
    """Each benched row's worst figure over the weak corners of the rows of its bench, with that corner.

    parameters is the text of the point's bench parameter file. Each weak corner is run at every one of
    supplies as well as its own, because the benches' worst supply at a corner need not be the model's.
    A row is NaN where any run of its bench gave no figure. One ngspice run a core.
    """
    netlist = "".join(part.text("pamkit size --refine") for part in block.block(sizes, well_at_source))
    wanted = {}
    for name, (bench, _) in BENCHED.items():
        process, temperature, vdd = corner_of(weak[name])
        for supply in sorted({vdd, *(supplies or ())}):
            wanted.setdefault((bench, f"{process}_{temperature}_{supply:g}"), []).append(name)
    runs = {}
    for bench, corner in wanted:
        process, temperature, vdd = corner_of(corner)
        deck = benchdeck.bench_deck(bench, process, temperature, vdd, netlist, parameters)
        runs[(bench, corner)] = spice.Run(bench, deck, Path(folder) / f"{bench}_{corner}")
    printed = {}

    def one(key):
        try:
            spice.execute(runs[key])
            printed[key] = benchdeck.printed(runs[key].log.read_text())
        except spice.SpiceError:
            printed[key] = {}

    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        list(pool.map(one, runs))
    # each row's worst over every corner its bench ran at, NaN where any run gave no figure
    found, where = {}, {}
    for name, (bench, figure) in BENCHED.items():
        values = {key[1]: printed[key].get(figure, float("nan")) for key in runs if key[0] == bench}
        pick = max if name == "supply_current" else min
        where[name] = pick(values, key=values.get)
        found[name] = float("nan") if any(np.isnan(list(values.values()))) else values[where[name]]
    return found, where


def refine_point(point, space, limits, tables, trials, seed, folder, log, jobs=None):
    """Optuna over the knobs of one point; the best trial that met every row with its margin, or the nearest miss."""
    sampler = optuna.samplers.TPESampler(seed=seed)
    parameters = block.bench_parameters(point.input_common_mode, space.vdd, COMMAND)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    kept = {}

    def objective(trial):
        scales = {knob: trial.suggest_float(knob, *bounds) for knob, (_, bounds) in KNOBS.items()}
        scales.update({knob: trial.suggest_categorical(knob, values) for knob, (_, values) in CHOICES.items()})
        sizes, current = resized(point, scales)
        figures, where = simulated(sizes, point.well_at_source, parameters, point.weak,
                                   Path(folder) / f"trial_{trial.number}", jobs, space.supplies)
        figures.update(modelled(space, tables, sizes, current, point.well_at_source, point.input_common_mode, point.weak))
        where.update({name: point.weak[name] for name in MODELLED})
        worst = {name: np.array([value]) for name, value in figures.items()}
        parts = {name: float(value[0]) for name, value in
                 choose.parts_of_margins(worst, limits, space.margins, space).items()}
        least = min((value if np.isfinite(value) else -np.inf) for value in parts.values())
        kept[trial.number] = (sizes, current, figures, parts, least, where)
        if least < 1:
            # the sampler ranks pruned trials by their last report, so a miss nearer every margin guides it
            trial.report(-least if np.isfinite(least) else MISSING, 0)
            raise optuna.TrialPruned()
        return figures["supply_current"]

    def progress(study, trial):
        done = [number for number, entry in kept.items() if entry[4] >= 1]
        best = f"best so far {min(kept[number][2]['supply_current'] for number in done):.1f} uA" if done else "none met every row yet"
        print(f"refine: point {point.index}, trial {trial.number + 1} of {trials}, {best}", file=log, flush=True)

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # the first trial is the point as the exploration sized it
    study.enqueue_trial({knob: 1.0 for knob in list(KNOBS) + list(CHOICES)})
    study.optimize(objective, n_trials=trials, callbacks=[progress])
    met = [number for number, entry in kept.items() if entry[4] >= 1]
    if met:
        number = min(met, key=lambda number: kept[number][2]["supply_current"])
    else:
        number = max(kept, key=lambda number: kept[number][4])
    sizes, current, figures, parts, _, where = kept[number]
    return Outcome(point, bool(met), sizes, current, figures, where, parts, trials)


def refine(space, limits, tables, pareto, points=2, trials=32, seed=20261225, folder="build/sizing/refine",
           log=sys.stderr, jobs=None):
    data = choose.load(pareto)
    return [refine_point(point, space, limits, tables, trials, seed + number, Path(folder) / f"point_{point.index}", log, jobs)
            for number, point in enumerate(points_of(data, limits, space, points))]


def write(outcome, path, made_by, trials, seed, supply):
    """designs/ota.toml from a refined point, with the figures that ngspice and the model gave for it."""
    point = outcome.point
    lines = [
        f"# written by {COMMAND} at commit {made_by}, do not edit",
        f"# Point {point.index} of {point.from_set}, resized by Optuna ({trials} trials, seed {seed})",
        "# with ngspice on its schematic at the corners where the model found it weakest, each at both supplies.",
        "# Lengths in um; currents in A as the model starts them at tt and 27 C. fingers counts the parallel",
        "# columns of each device, and series the fingers in series in each column.",
        "",
        "[point]",
        'set = "refined"',
        f"index = {point.index}",
        f"well_at_source = {'true' if point.well_at_source else 'false'}",
        f"input_common_mode = {point.input_common_mode:.4g}",
        f"supply = {supply:g}",
        "",
        "# part of each margin by which the figure is past the row's limit",
        "[parts]",
    ]
    lines += [f"{name} = {value:.3f}" for name, value in outcome.parts.items()]
    lines += ["", "# each row's worst figure over the corners where the model found the point weakest, and its corner:",
              "# ngspice for the benched rows, the model for the offset (3 sigma), the common-mode error and the CMFB",
              "# loop gain", "[figures]"]
    for name, value in outcome.figures.items():
        source = "ngspice" if name in BENCHED else "model"
        lines.append(f'{name} = {{value = {value:.6g}, corner = "{outcome.corners[name]}", by = "{source}"}}')
    for role in model.ROLES:
        length, fingers, series = outcome.sizes[role]
        lines += ["", f"[role.{role}]", f"length = {length:g}", f"fingers = {fingers}", f"series = {series}",
                  f"current = {outcome.current[role]:.6g}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def report(outcomes, path, command, made_by, trials, seed):
    """doc/refine.rst: the best trial of each refined point with each row's figure, corner and part of its margin."""
    lines = [
        "Refinement",
        "==========",
        "",
        f".. This page is written by ``{command}`` (pamkit/sizing/refine.py); edit the generator, not the page.",
        "",
        f"Every number on this page was made by ``{command}`` at commit {made_by}: Optuna's TPE sampler (seed {seed} and "
        f"the point's place after it) ran {trials} trials on each point, with ngspice on the schematic for the rows of "
        "the loop, cmloop and supply benches at the corners where the model found the point weakest in the rows of each "
        "bench, each at both supplies (each row's worst over them is shown), and the model for the offset (3 sigma), the "
        "common-mode error and the CMFB loop gain. A part of 1 meets the row with the margin of "
        "designs/ota-space.toml, 0 at its limit. A trial short of any margin is pruned.",
        "",
    ]
    for outcome in outcomes:
        point = outcome.point
        state = ("met every row with its margin; the one with the least supply current is shown" if outcome.complete
                 else "none met every row with its margin; the trial with the greatest least part is shown")
        lines += [f"Point {point.index}", "-" * len(f"Point {point.index}"), "", f"Of {outcome.trials} trials {state}.", "",
                  ".. list-table::", "   :header-rows: 1", ""]
        rows = [["row", "figure", "corner", "by", "part of the margin"]]
        for name, value in outcome.figures.items():
            part = outcome.parts[name]
            rows.append([f"``{name}``", f"{value:.4g}", f"``{outcome.corners[name]}``",
                         "ngspice" if name in BENCHED else "model", f"{part:.2f}"])
        lines += table_rows(rows) + [""]
        scaled = [f"{role} {point.sizes[role][1]} to {outcome.sizes[role][1]}" for role in model.ROLES
                  if outcome.sizes[role][1] != point.sizes[role][1]]
        lines += [f"Fingers changed: {', '.join(scaled) if scaled else 'none'}.", ""]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
