"""The project's benches as standalone ngspice decks at one corner, for runs outside signoff."""

import re
from pathlib import Path

from pamkit.lut import build

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
INCLUDE = re.compile(r"^\.include \$ROOT/benches/(\w+)\.sp$", re.M)


PARAMETERS = ".include $ROOT/cells/ota_bench.spice"


class BenchError(RuntimeError):
    pass


def bench_deck(bench, process, temperature, vdd, netlist, parameters, fixture=None):
    """The bench with the kit's models, the block's netlist text, its bench parameters and the fixture inlined.

    parameters is the text of the point's bench parameter file (block.bench_parameters), which takes the
    place of the bench's include of cells/ota_bench.spice; fixture replaces benches/fixture.sp, and every
    other include of benches/ is inlined from its file, with the includes of that file in turn.
    """
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    if body.count(PARAMETERS) != 1:
        raise BenchError(f"benches/{bench}.sp does not include the bench parameters once ({PARAMETERS})")
    body = body.replace(PARAMETERS, parameters.rstrip("\n"))

    def inlined(match):
        if match[1] == "fixture" and fixture is not None:
            return fixture.rstrip("\n")
        path = BENCHES / f"{match[1]}.sp"
        if not path.is_file():
            raise BenchError(f"benches/{bench}.sp includes benches/{match[1]}.sp, which is missing")
        # a part may include a part of its own, as the CMFB probe includes the crossing
        return INCLUDE.sub(inlined, path.read_text().rstrip("\n"))

    body = INCLUDE.sub(inlined, body)
    lines = build.header_lines(f"{bench} bench at {process}, {temperature} C, {vdd} V", process, temperature)
    lines += [".options klu", f".param vdd={vdd}", ".param cload=2p", netlist, body]
    return "\n".join(lines) + "\n"


def printed(log_text):
    """Every 'name = number' line of an ngspice log."""
    return {key: float(value) for key, value in FIGURE.findall(log_text)}
