"""The offset bench's reading against a hand calculation: an offset put in series with one input, no mismatch."""

import re
from pathlib import Path

import pytest

from pamkit import spice
from pamkit.lut import build

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def offset_deck(delta, side):
    """The offset bench at tt, 27 C and 1.2 V with delta (V) added to the feedback source of one side."""
    fixture = (BENCHES / "fixture.sp").read_text()
    line = f"vf{side} {'inn outp' if side == 'p' else 'inp outn'} dc {{shift}}"
    assert line in fixture
    fixture = fixture.replace(line, line.replace("{shift}", f"{{shift+{delta}}}"))
    bench = (BENCHES / "offset.sp").read_text()
    bench = bench.split("\n", 1)[1].replace(".include $ROOT/benches/fixture.sp", fixture)
    lines = build.header_lines("offset bench with a known offset", "tt", 27)
    lines += [".param vdd=1.2", ".param cload=2p", (ROOT / "cells" / "ota.spice").read_text(), bench]
    return "\n".join(lines) + "\n"


def figures(tmp_path, name, delta, side):
    run = spice.Run(name, offset_deck(delta, side), tmp_path / name)
    spice.execute(run)
    return {key: float(value) for key, value in FIGURE.findall(run.log.read_text())}


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_offset_bench_reads_a_known_offset(tmp_path, side, sign):
    # with inn held delta above outp the amplifier needs vos = delta; on the other side, -delta
    # the block without mismatch is symmetric, so its own offset is the reading with no delta
    rest = figures(tmp_path, "none", 0.0, side)["vos_mv"]
    found = figures(tmp_path, f"with_{side}", 0.003, side)
    assert abs(rest) < 0.05
    assert found["gain_db"] >= 50
    assert found["vos_mv"] - rest == pytest.approx(sign * 3.0, abs=0.03)
