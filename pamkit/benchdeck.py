"""The project's benches as standalone ngspice decks at one corner, for runs outside signoff."""

import re
from pathlib import Path

from pamkit.lut import build

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def bench_deck(bench, process, temperature, vdd, netlist, fixture=None):
    """The bench with the kit's models, the block's netlist text and the fixture inlined; fixture replaces benches/fixture.sp."""
    fixture = (BENCHES / "fixture.sp").read_text() if fixture is None else fixture
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include $ROOT/benches/fixture.sp", fixture)
    lines = build.header_lines(f"{bench} bench at {process}, {temperature} C, {vdd} V", process, temperature)
    lines += [f".param vdd={vdd}", ".param cload=2p", netlist, body]
    return "\n".join(lines) + "\n"


def printed(log_text):
    """Every 'name = number' line of an ngspice log."""
    return {key: float(value) for key, value in FIGURE.findall(log_text)}
