"""Corner crossings of the block's schematic, outside CI: the loop, cmloop, cmheld and supply benches at sf and fs.

The specification's corners are tt, ss and ff, each at -40, 27 and 125 C and at 1.14 and 1.26 V, and signoff
judges those. This script runs the four benches on cells/ota.spice with its bench parameters
(cells/ota_bench.spice) at the skewed process corners sf and fs, at the same temperatures and supplies, one
ngspice run a core, and prints each bench's figures at each point with the worst of each binding row. A run
that prints no figure is listed as such and counts as a miss.

With --processes tt ss ff and --input-common-mode V it runs the specification's own points at another input
common mode (V at 1.14 V) in place of the chosen point's, which finds the range over which the rows hold.

    python benches/crossings.py [--out build/crossings] [--processes sf fs] [--input-common-mode V]
"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pamkit import benchdeck, block, spice

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = ("sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.14, 1.26)
# the binding rows that these benches measure
ROWS = ("dc_gain", "ugf", "pm", "cmfb_pm", "cmfb_pm_held", "supply_current")
BENCHES = ("loop", "cmloop", "cmheld", "supply")


def limits():
    """Each row's bench, figure, side and limit, read from the specification."""
    with open(ROOT / "signoff" / "ota.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    found = {}
    for name in ROWS:
        bench, figure = rows[name]["figure"].split(".")
        side = "min" if "min" in rows[name] else "max"
        found[name] = (bench, figure, side, float(rows[name][side]))
    return found


def runs(folder, processes=PROCESSES, input_common_mode=None):
    netlist = (ROOT / "cells" / "ota.spice").read_text()
    if input_common_mode is None:
        parameters = (ROOT / "cells" / "ota_bench.spice").read_text()
    else:
        parameters = block.bench_parameters(input_common_mode, min(SUPPLIES), "benches/crossings.py")
    found = {}
    for bench in BENCHES:
        for process in processes:
            for temperature in TEMPERATURES:
                for vdd in SUPPLIES:
                    key = (bench, process, temperature, vdd)
                    deck = benchdeck.bench_deck(bench, process, temperature, vdd, netlist, parameters)
                    found[key] = spice.Run(bench, deck, Path(folder) / f"{bench}_{process}_{temperature}_{vdd:g}")
    return found


def judge(printed, rows):
    """Each row's state from the figures of every run: held, the run with the worst figure, that figure, and the
    count of runs of its bench without the figure. A run without the figure fails the row."""
    found = {}
    for row, (bench, figure, side, limit) in rows.items():
        values = {key: figures.get(figure) for key, figures in printed.items() if key[0] == bench}
        missing = sum(value is None for value in values.values())
        present = {key: value for key, value in values.items() if value is not None}
        worst = (min if side == "min" else max)(present, key=present.get) if present else None
        value = present[worst] if worst else None
        held = bool(values) and not missing and (value >= limit if side == "min" else value <= limit)
        found[row] = (held, worst, value, missing)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES))
    parser.add_argument("--input-common-mode", type=float, help="V at 1.14 V, in place of the chosen point's")
    args = parser.parse_args(argv)
    planned = runs(args.out, args.processes, args.input_common_mode)
    printed = {}

    def one(key):
        try:
            spice.execute(planned[key])
            printed[key] = benchdeck.printed(planned[key].log.read_text())
        except spice.SpiceError as error:
            print(f"crossings: {key}: {error}", file=sys.stderr)
            printed[key] = {}

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        list(pool.map(one, planned))
    status = 0
    for bench in BENCHES:
        for key in sorted(key for key in printed if key[0] == bench):
            figures = " ".join(f"{name}={value:.5g}" for name, value in sorted(printed[key].items()))
            print(f"{bench} {key[1]} {key[2]} C {key[3]:g} V: {figures or 'no figure'}")
    for row, (held, worst, value, missing) in judge(printed, limits()).items():
        where = f"{value:.5g} at {worst[1]}, {worst[2]} C, {worst[3]:g} V" if worst else "no figure"
        print(f"row {row}: {'met' if held else 'MISSED'}, worst {where}; {missing} runs without the figure")
        status |= not held
    return status


if __name__ == "__main__":
    sys.exit(main())
