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


def swapped_inputs(deck):
    line = "xdut vdd vss inp inn outp outn vcm ibias"
    assert line in deck
    return deck.replace(line, "xdut vdd vss inn inp outp outn vcm ibias")


@pytest.mark.parametrize("bench, withheld", [("loop", "pm_deg"), ("offset", "vos_mv")])
def test_positive_feedback_withholds_the_figure(tmp_path, bench, withheld):
    # with the inputs swapped the unity feedback is positive, and the balanced operating point still solves
    found = printed(tmp_path, bench, swapped_inputs(bench_deck(bench, "tt", 27, 1.2)))
    assert "gain_db" in found or "dc_gain_db" in found
    assert withheld not in found


def test_latched_block_at_the_rails_withholds_the_supply_current(tmp_path):
    found = printed(tmp_path, "supply", swapped_inputs(bench_deck("supply", "ss", -40, 1.14)))
    assert found["dm_worst_mv"] > 20
    assert "idd_ua" not in found


def test_cmfb_of_the_wrong_sense_withholds_its_phase_margin(tmp_path):
    # the natives' drains exchanged: the vcm side on vdd and the output side on node Y
    deck = bench_deck("cmloop", "tt", 27, 1.2)
    for side in ("p", "n"):
        deck = deck.replace(f" vdd out{side} sense{side} vss ota_sense", f" y out{side} sense{side} vss ota_sense", 1)
        deck = deck.replace(f" y vcm sense{side} vss ota_sense", f" vdd vcm sense{side} vss ota_sense", 1)
    assert deck.count(" y out") == 2 and deck.count(" vdd vcm") == 2
    found = printed(tmp_path, "cmloop", deck)
    assert "dc_gain_db" in found
    assert "pm_deg" not in found
