"""The offset bench's reading against a hand calculation: an offset put in series with one input, no mismatch."""

import pytest

from tests.decks import BENCHES, bench_deck, figures as printed


def offset_deck(delta, side):
    """The offset bench at tt, 27 C and 1.2 V with delta (V) added to the feedback source of one side."""
    fixture = (BENCHES / "fixture.sp").read_text()
    line = f"vf{side} {'inn outp' if side == 'p' else 'inp outn'} dc {{shift}}"
    assert line in fixture
    return bench_deck("offset", "tt", 27, 1.2, fixture.replace(line, line.replace("{shift}", f"{{shift+{delta}}}")))


def figures(tmp_path, name, delta, side):
    return printed(tmp_path, name, offset_deck(delta, side))


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_offset_bench_reads_a_known_offset(tmp_path, side, sign):
    # with inn held delta above outp the amplifier needs vos = delta; on the other side, -delta
    # the block without mismatch is symmetric, so its own offset is the reading with no delta
    rest = figures(tmp_path, "none", 0.0, side)["vos_mv"]
    found = figures(tmp_path, f"with_{side}", 0.003, side)
    assert abs(rest) < 0.05
    assert found["gain_db"] >= 50
    assert found["vos_mv"] - rest == pytest.approx(sign * 3.0, abs=0.03)
