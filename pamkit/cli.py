import argparse
import os
import sys

from pamkit import kit


def block_design(path):
    """True for a design file of the block (its devices under [role]), false for one of test cells or none."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            return "role" in tomllib.load(handle)
    except OSError:
        return False


def readable(path):
    """The reason a design file cannot be read as TOML, or None."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            tomllib.load(handle)
    except OSError as error:
        return f"{path}: no such design file ({error.strerror})"
    except tomllib.TOMLDecodeError as error:
        return f"{path}: not a readable design file ({error})"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pamkit")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw the cells of a design file into GDS")
    layout.add_argument("--design", default="designs/cells.toml")
    layout.add_argument("--out", default="build/gds")
    layout.add_argument("cells", nargs="*")

    netlist = commands.add_parser("netlist", help="write the netlists of a design file's cells")
    netlist.add_argument("--design", default="designs/cells.toml")
    netlist.add_argument("--out", default="cells")
    netlist.add_argument("cells", nargs="*")

    check = commands.add_parser("check", help="the project's own checks")
    checks = check.add_subparsers(dest="check", required=True)
    centroid = checks.add_parser("centroid", help="common centroid of the matched devices in a cell")
    centroid.add_argument("gds")
    centroid.add_argument("cell")
    centroid.add_argument("--design", help="a block design file, whose part's pairs are the matched sets")
    symmetry = checks.add_parser("symmetry", help="the two halves of a cell as mirror images about its vertical axis")
    symmetry.add_argument("gds")
    symmetry.add_argument("cell")
    symmetry.add_argument("--pair", action="append", metavar="NET:NET",
                          help="a differential net pair, by default each of the core's, or of the CMFB's")
    ring = checks.add_parser("ring", help="every MOS gate of a cell inside a closed guard ring of its tap type")
    ring.add_argument("gds")
    ring.add_argument("cell")
    ring.add_argument("--within", help="only the gates of these subcells, with commas between them; "
                      "a part of the block takes the cells of its guarded roles")
    accuracy = checks.add_parser("lookup", help="table lookups against the ngspice operating points of tests/cases")
    accuracy.add_argument("--tables", default="build/lut")
    accuracy.add_argument("--points", default="tests/cases/lookup_points.csv")
    accuracy.add_argument("--misses", default="tests/cases/lookup_misses.txt")

    lut = commands.add_parser("lut", help="device lookup tables")
    tables = lut.add_subparsers(dest="lut", required=True)
    build = tables.add_parser("build", help="sweep the devices in ngspice and write the tables")
    build.add_argument("--out", default="build/lut")
    build.add_argument("--devices", nargs="+", help="device names, by default all three")
    build.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    build.add_argument("--temperatures", nargs="+", type=int, default=list(kit.TEMPERATURES))
    build.add_argument("--no-fine", dest="fine", action="store_false", help="leave out the 5 mV tables")
    build.add_argument("--jobs", type=int, help="ngspice runs at once, by default one a core")
    study = tables.add_parser("study", help="compare the lookups on the 50 mV tables with the 5 mV tables")
    study.add_argument("--tables", default="build/lut")
    study.add_argument("--out", default="doc")
    bench = tables.add_parser("bench", help="print the time of the lookups as ratios")
    bench.add_argument("--tables", default="build/lut")

    size = commands.add_parser("size", help="explore the design space of the OTA with the half-circuit model")
    size.add_argument("--explore", action="store_true", help="draw the design space and write the Pareto set")
    size.add_argument("--bench", action="store_true", help="print the time of the model against the time of its lookups")
    size.add_argument("--choose", action="store_true",
                      help="write the point of the Pareto set with the greatest least part of its margins to --design")
    size.add_argument("--design", default="designs/ota.toml")
    size.add_argument("--refine", action="store_true",
                      help="resize the best points of the Pareto set with ngspice and write the best to --design")
    size.add_argument("--refine-points", type=int, default=2, help="points of the Pareto set to refine")
    size.add_argument("--trials", type=int, default=24, help="Optuna trials for each point")
    size.add_argument("--seed", type=int, help="seed of the refinement's sampler, by default the design space's")
    size.add_argument("--points", type=int, help="points to draw, by default those of the design space file")
    size.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                      help="worker processes for the batches, by default one a core; the result does not depend on it")
    size.add_argument("--space", default="designs/ota-space.toml")
    size.add_argument("--limits", default="signoff/ota.limits.toml")
    size.add_argument("--tables", default="build/lut")
    size.add_argument("--out", default="build/sizing")
    size.add_argument("--doc", default="doc", help="where sizing.rst and its plots go")

    args = parser.parse_args(argv)
    if args.command in ("layout", "netlist"):
        reason = readable(args.design)
        if reason:
            print(f"pamkit {args.command}: {reason}", file=sys.stderr)
            return 1
    if args.command == "netlist" and block_design(args.design):
        from pamkit import block

        try:
            print(block.write(args.design, os.path.join(args.out, "ota.spice")))
            for cell in block.PARTS:
                print(block.write(args.design, os.path.join(args.out, f"{cell}.spice"), cell))
            print(block.write_bench(args.design, os.path.join(args.out, "ota_bench.spice")))
        except block.BlockError as error:
            print(f"pamkit netlist: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "layout" and block_design(args.design):
        from pamkit import block
        from pamkit.layout import core, top
        from pamkit.layout.canvas import LayoutError

        try:
            sizes, well_at_source = block.load(args.design)
            currents = block.load_currents(args.design)
            drawn = {cell: core.draw(sizes, well_at_source, currents, cell) for cell in block.PARTS}
            whole = top.draw(sizes, well_at_source, currents, drawn)
        except (block.BlockError, LayoutError) as error:
            print(f"pamkit layout: {error}", file=sys.stderr)
            return 1
        os.makedirs(args.out, exist_ok=True)
        for name, canvas in [(name, part.canvas) for name, part in drawn.items()] + [("ota", whole.canvas)]:
            target = os.path.join(args.out, f"{name}.gds")
            canvas.write(target)
            print(target)
        return 0
    if args.command in ("layout", "netlist"):
        from pamkit.layout import cells
        from pamkit.layout.canvas import LayoutError

        folders = {"gds_folder": args.out} if args.command == "layout" else {"netlist_folder": args.out}
        try:
            written = cells.build(args.design, only=args.cells, **folders)
        except (ValueError, LayoutError, kit.KitError) as error:
            print(f"pamkit {args.command}: {args.design}: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(path)
        return 0
    if args.command == "check" and args.check == "centroid":
        from pamkit import block
        from pamkit.checks import centroid as module

        sets = None
        if args.design:
            try:
                sets = block.matched_sets(*block.load(args.design), args.cell)
            except block.BlockError as error:
                print(f"centroid: error: {error}")
                return 2
        return module.main(args.gds, args.cell, sets=sets)
    if args.command == "check" and args.check == "symmetry":
        from pamkit.checks import symmetry as module
        from pamkit.layout import core

        pairs = [tuple(text.split(":")) for text in args.pair] if args.pair else \
            list(core.CMFB_DIFFERENTIAL if args.cell == "ota_cmfb" else core.DIFFERENTIAL)
        return module.main(args.gds, args.cell, pairs)
    if args.command == "check" and args.check == "ring":
        from pamkit.checks import ring as module
        from pamkit.layout import core, top

        within = args.within.split(",") if args.within else None
        if within is None:
            parts = top.ROWS if args.cell == "ota" else [args.cell]
            within = [f"ota_{role}" for part in parts if part in core.GUARDED for role in core.GUARDED[part][0]] or None
        return module.main(args.gds, args.cell, within=within)
    if args.command == "check" and args.check == "lookup":
        from pamkit.checks import lookup as module

        return module.main(args.tables, args.points, args.misses)
    if args.command == "lut" and args.lut == "build":
        from pamkit.lut import build as builder
        from pamkit.lut.table import TableError
        from pamkit.spice import SpiceError

        try:
            written = builder.build(args.out, args.devices, args.corners, args.temperatures, args.fine, args.jobs)
        except (kit.KitError, SpiceError, TableError) as error:
            print(f"pamkit lut build: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(path)
        return 0
    if args.command == "lut" and args.lut in ("study", "bench"):
        from pamkit.lut import study
        from pamkit.report import ReportError

        try:
            if args.lut == "bench":
                study.bench(args.tables)
                return 0
            for path in study.study(args.tables, args.out):
                print(path)
        except ReportError as error:
            print(f"pamkit lut {args.lut}: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "size":
        from pamkit.sizing import run

        try:
            if args.bench:
                run.bench(args)
            elif args.explore:
                for path in run.explore(args):
                    print(path)
            elif args.choose:
                print(run.choose(args))
            elif args.refine:
                for path in run.refine(args):
                    print(path)
            else:
                print("pamkit size: give --explore, --choose, --refine or --bench", file=sys.stderr)
                return 2
        except run.ERRORS as error:
            print(f"pamkit size: {error}", file=sys.stderr)
            return 1
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
