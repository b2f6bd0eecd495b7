"""Benches of benches/ as standalone decks on the committed netlist of the block."""

from pathlib import Path

from pamkit import benchdeck, spice
from pamkit.benchdeck import BENCHES

ROOT = Path(__file__).parents[1]
__all__ = ["BENCHES", "bench_deck", "figures"]


def bench_deck(bench, process, temperature, vdd, fixture=None):
    netlist = (ROOT / "cells" / "ota.spice").read_text()
    parameters = (ROOT / "cells" / "ota_bench.spice").read_text()
    return benchdeck.bench_deck(bench, process, temperature, vdd, netlist, parameters, fixture)


def figures(folder, name, deck):
    """Every 'name = number' line that ngspice printed."""
    run = spice.Run(name, deck, Path(folder) / name)
    spice.execute(run)
    return benchdeck.printed(run.log.read_text())
