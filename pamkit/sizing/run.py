import sys
import time
from pathlib import Path

import numpy as np

from pamkit import report
from pamkit.lut.table import Table
from pamkit.sizing import explore as exploration
from pamkit.sizing import choose as chosen
from pamkit.sizing import mismatch, model
from pamkit.sizing import refine as refinement
from pamkit.spice import SpiceError

ERRORS = (model.SizingError, exploration.ExploreError, mismatch.MismatchError, report.ReportError, chosen.ChooseError,
          refinement.RefineError, SpiceError)
COMMAND = "pamkit size --explore"


def explore(args):
    made_by = report.commit(".")
    space = model.load_space(args.space)
    limits = exploration.read_limits(args.limits)
    result = exploration.explore(space, args.tables, limits, points=args.points, jobs=args.jobs)
    command = COMMAND + (f" --points {args.points}" if args.points else "")
    written = [exploration.save(result, Path(args.out) / "pareto.npz")]
    written += exploration.plot(result, Path(args.doc) / "sizing")
    written.append(exploration.report(result, space, Path(args.doc) / "sizing.rst", command, made_by, "sizing"))
    return written


def choose(args):
    """Write the chosen point of build/sizing/pareto.npz to the design file."""
    made_by = report.commit(".")
    space = model.load_space(args.space)
    limits = exploration.read_limits(args.limits)
    data = chosen.load(Path(args.out) / "pareto.npz")
    return chosen.write(data, *chosen.choose(data, limits, space), args.design, made_by)


def refine(args):
    """Refine the best points in ngspice; write the best refined point to the design file when one met every margin."""
    made_by = report.commit(".")
    space = model.load_space(args.space)
    limits = exploration.read_limits(args.limits)
    outcomes = refinement.refine(space, limits, args.tables, Path(args.out) / "pareto.npz", points=args.refine_points,
                                 trials=args.trials, seed=space.seed, folder=Path(args.out) / "refine", jobs=args.jobs)
    command = f"{refinement.COMMAND} --refine-points {args.refine_points} --trials {args.trials}"
    written = [refinement.report(outcomes, Path(args.doc) / "refine.rst", command, made_by, args.trials, space.seed)]
    complete = [outcome for outcome in outcomes if outcome.complete]
    if complete:
        best = min(complete, key=lambda outcome: outcome.figures["supply_current"])
        written.append(refinement.write(best, args.design, made_by, args.trials, space.seed))
    else:
        print("pamkit size: no refined point met every row with its margin, so the design file is left as it is",
              file=sys.stderr)
    return written


def bench(args, out=sys.stdout):
    """Seconds for the model at one corner and at nine, each against the seconds its lookups took."""
    space = model.load_space(args.space)
    points = args.points or space.points
    corners = [model.Corner(args.tables, process, temperature) for process in ("tt", "ss", "ff") for temperature in (27, -40, 125)]
    coefficients = mismatch.coefficients()
    model.equations()
    spent = [0.0]
    timed = {}
    for name in ("lookup_many", "vgs"):
        original = getattr(Table, name)

        def wrapper(*arguments, original=original, **keywords):
            start = time.perf_counter()
            try:
                return original(*arguments, **keywords)
            finally:
                spent[0] += time.perf_counter() - start

        timed[name] = original
        setattr(Table, name, wrapper)
    try:
        rng = np.random.default_rng(space.seed)
        results = []
        for label, chosen in (("one corner", corners[:1]), ("nine corners", corners)):
            spent[0] = 0.0
            start = time.perf_counter()
            for first in range(0, points, exploration.BATCH):
                count = min(exploration.BATCH, points - first)
                with np.errstate(all="ignore"):
                    sizes = model.design(space, corners[0], *exploration.draw(space, corners[0], count, rng))
                    for corner in chosen:
                        model.evaluate(space, sizes, corner, coefficients)
            results.append((label, time.perf_counter() - start, spent[0]))
    finally:
        for name, original in timed.items():
            setattr(Table, name, original)
    print(f"{'points':>8} {'corners':>13} {'model s':>9} {'lookups s':>10} {'model / lookups':>16}", file=out)
    for label, total, lookups in results:
        print(f"{points:>8} {label:>13} {total:>9.1f} {lookups:>10.1f} {total / lookups:>16.2f}", file=out)
