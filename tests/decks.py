"""Benches of benches/ as standalone ngspice decks: the kit's models, the block's netlist and the fixture inlined."""

import re
from pathlib import Path

from pamkit import spice
from pamkit.lut import build

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def bench_deck(bench, process, temperature, vdd, fixture=None):
    """The deck of a bench at one corner; fixture, when given, is the fixture's text in place of benches/fixture.sp."""
    fixture = (BENCHES / "fixture.sp").read_text() if fixture is None else fixture
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include $ROOT/benches/fixture.sp", fixture)
    lines = build.header_lines(f"{bench} bench at {process}, {temperature} C, {vdd} V", process, temperature)
    lines += [f".param vdd={vdd}", ".param cload=2p", (ROOT / "cells" / "ota.spice").read_text(), body]
    return "\n".join(lines) + "\n"


def figures(folder, name, deck):
    """Every 'name = number' line that ngspice printed."""
    run = spice.Run(name, deck, Path(folder) / name)
    spice.execute(run)
    return {key: float(value) for key, value in FIGURE.findall(run.log.read_text())}
