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
REPEATS = 5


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
    return chosen.write(data, *chosen.choose(data, limits, space), args.design, made_by, space, limits)


def refine(args):
    """Refine the best points in ngspice; write the best refined point to the design file when one met every margin."""
    made_by = report.commit(".")
    space = model.load_space(args.space)
    limits = exploration.read_limits(args.limits)
    seed = space.seed if args.seed is None else args.seed
    outcomes = refinement.refine(space, limits, args.tables, Path(args.out) / "pareto.npz", points=args.refine_points,
                                 trials=args.trials, seed=seed, folder=Path(args.out) / "refine", jobs=args.jobs)
    command = f"{refinement.COMMAND} --refine-points {args.refine_points} --trials {args.trials} --seed {seed}"
    written = [refinement.report(outcomes, Path(args.doc) / "refine.rst", command, made_by, args.trials, seed)]
    complete = [outcome for outcome in outcomes if outcome.complete]
    if complete:
        best = min(complete, key=lambda outcome: outcome.figures["supply_current"])
        written.append(refinement.write(best, args.design, made_by, args.trials, seed, space.vdd))
    else:
        print("pamkit size: no refined point met every row with its margin, so the design file is left as it is",
              file=sys.stderr)
    return written


def bench(args, out=sys.stdout):
    """Seconds for the exploration at the design corner and at every corner and supply, against ID and gm lookups.

    The lookups of ID and gm are made in one call at as many scattered points of the nfet_01v8_lvt table at
    tt and 27 C as the exploration draws, in the same run, and the least of REPEATS calls is kept. The
    design-corner row sizes every point and evaluates the sized ones at the design corner and the lowest
    supply, without the layout checks, which the exploration leaves to the points that every corner keeps.
    """
    space = model.load_space(args.space)
    points = args.points or space.points
    tables = str(args.tables)
    pairs = exploration.corners_of(space, tables)
    design_corner = pairs[0][0]
    mismatch.coefficients()
    model.equations()

    # id and gm at scattered points of one table
    table = design_corner.tables[model.NMOS]
    grid = table.grid
    rng = np.random.default_rng(space.seed)
    scattered = (rng.choice(grid["l"], points), rng.uniform(grid["vgs"][0], grid["vgs"][-1], points),
                 rng.uniform(grid["vds"][0], grid["vds"][-1], points), rng.uniform(grid["vsb"][0], grid["vsb"][-1], points))
    table.lookup_many(("id", "gm"), *(values[:10] for values in scattered))
    reference = np.inf
    for _ in range(REPEATS):
        start = time.perf_counter()
        table.lookup_many(("id", "gm"), *scattered)
        reference = min(reference, time.perf_counter() - start)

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

    def design_corner_only(drawn):
        with np.errstate(all="ignore"):
            sizes = model.design(space, design_corner, *drawn)
            sizes = sizes.take(np.all(list(model.design_checks(sizes).values()), axis=0))
            _, checks, _ = model.evaluate(space, sizes, design_corner, mismatch.coefficients(), pairs[0][1])
        return int(np.count_nonzero(np.all(list(checks.values()), axis=0)))

    def every_corner(drawn):
        return exploration.run_batch(space, tables, drawn)[1].well_at_source.size

    results = []
    try:
        for label, count, run in (("design corner", 1, design_corner_only), ("every corner", len(pairs), every_corner)):
            rng = np.random.default_rng(space.seed)
            batches = [exploration.draw(space, design_corner, min(exploration.BATCH, points - first), rng)
                       for first in range(0, points, exploration.BATCH)]
            spent[0] = 0.0
            start = time.perf_counter()
            kept = sum(run(drawn) for drawn in batches)
            results.append((label, count, kept, time.perf_counter() - start, spent[0]))
    finally:
        for name, original in timed.items():
            setattr(Table, name, original)
    print(f"{points} lookups of id and gm on {table.describe()} in one call: {reference:.3f} s, the least of {REPEATS}", file=out)
    print(f"{'points':>8} {'corners':>14} {'pairs':>6} {'kept':>7} {'model s':>9} {'lookups s':>10} {'model / lookups':>16} "
          f"{'model / id and gm':>18}", file=out)
    for label, count, kept, total, lookups in results:
        print(f"{points:>8} {label:>14} {count:>6} {kept:>7} {total:>9.1f} {lookups:>10.1f} {total / lookups:>16.2f} "
              f"{total / reference:>18.0f}", file=out)
