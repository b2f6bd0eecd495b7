"""The benches' rules against planted faults, and the offset bench's reading against a hand calculation, without mismatch."""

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


PROBE = "iprobe 0 cmfb_in dc 0 ac 0\n"


def planted(deck, old, new):
    assert old in deck
    return deck.replace(old, new, 1)


def closed_break(deck):
    """The offset deck as before the CMFB probe, with cmfb_out and cmfb_in joined at the block and the probe moved onto an ideal loop of 40 dB."""
    # the nodesets leave the standin's nodes, which KLU cannot give a diagonal entry
    deck = planted(deck, "vcm ibias cmfb_out cmfb_in ota", "vcm ibias cmfb cmfb ota")
    deck = planted(deck, " v(cmfb_out)=0.5 v(cmfb_in)=0.5\n", "\n")
    return planted(deck, PROBE, PROBE + "estandin cmfb_out 0 cmfb_in 0 -100\n.nodeset v(cmfb)=0.5\n")


def loaded_break(deck, ohms):
    # chold holds cmfb_in at its own operating point, so rload lowers the CMFB gain and moves nothing at DC
    return planted(deck, PROBE, PROBE + f"rload cmfb_in hold {ohms}\nchold hold 0 1\n")


def shifted_reference(deck, volts):
    # the CMFB compares the outputs with vcm + volts, and cm_error_mv is still read against vcm
    deck = planted(deck, "xdut vdd vss inp inn outp outn vcm ibias", "xdut vdd vss inp inn outp outn reference ibias")
    return planted(deck, PROBE, PROBE + f"vshift reference vcm dc {volts}\n")


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_offset_bench_reads_a_known_offset(tmp_path, side, sign):
    # with inn held delta above outp the amplifier needs vos = delta; on the other side, -delta
    # the block without mismatch is symmetric, so its own offset is the reading with no delta
    rest = figures(tmp_path, "none", 0.0, side)["vos_mv"]
    found = figures(tmp_path, f"with_{side}", 0.003, side)
    assert abs(rest) < 0.05
    assert found["gain_db"] >= 50
    assert found["vos_mv"] - rest == pytest.approx(sign * 3.0, abs=0.03)

    # the CMFB probe leaves the reading alone
    closed = printed(tmp_path, f"closed_{side}", closed_break(offset_deck(0.003, side)))
    assert closed["cmfb_gain_db"] == pytest.approx(40, abs=0.01)
    assert found["vos_mv"] == pytest.approx(closed["vos_mv"], abs=1e-4)


# a listed miss (design review, case 91): the offset bench reads the CMFB loop by its voltage injection alone,
# exact where cmfb_in drives only gates as in the block, and a resistive load at cmfb_in reads high
@pytest.mark.xfail(reason="the offset bench's CMFB probe is a voltage injection alone, which a load at cmfb_in "
                          "reads high", strict=False)
# the loads put the CMFB gain of the chosen point at 19.2 and 21.2 dB in the cmrr bench
@pytest.mark.parametrize("ohms, reported", [("1.8k", False), ("2.4k", True)])
def test_cmfb_gain_under_20_db_withholds_the_offset(tmp_path, ohms, reported):
    found = printed(tmp_path, f"load_{ohms}", loaded_break(bench_deck("offset", "tt", 27, 1.2), ohms))
    assert abs(found["cmfb_gain_db"] - 20) < 1.5
    assert (found["cmfb_gain_db"] >= 20) == reported
    assert abs(found["cm_error_mv"]) < 20
    assert found["gain_db"] >= 50
    assert ("vos_mv" in found) == reported


def test_common_mode_error_withholds_nothing(tmp_path):
    found = printed(tmp_path, "shifted", shifted_reference(bench_deck("offset", "tt", 27, 1.2), 0.03))
    assert found["cm_error_mv"] > 20
    assert found["cmfb_gain_db"] >= 20
    assert found["gain_db"] >= 50
    assert abs(found["vos_mv"]) < 0.05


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


# at the point of e9fa19e the swapped block rests at its balance: the bench's 1 us steps turn the fast growth of
# the output difference into a ring at the step rate, 0.13 mV at 70 us; with steps of 20 ns it latches and
# the figure is withheld
@pytest.mark.xfail(reason="the supply bench's 1 us time steps hide the latch of a block with positive feedback, "
                          "which then rests at its balance and has its supply current read", strict=False)
def test_latched_block_at_the_rails_withholds_the_supply_current(tmp_path):
    found = printed(tmp_path, "supply", swapped_inputs(bench_deck("supply", "ss", -40, 1.14)))
    assert found["dm_worst_mv"] > 20
    assert "idd_ua" not in found


@pytest.mark.parametrize("bench, gain, withheld", [("cmloop", "dc_gain_db", "pm_deg"), ("cmheld", "dc_gain_db", "pm_deg"),
                                                ("offset", "cmfb_gain_db", "vos_mv")])
def test_cmfb_of_the_wrong_sense_withholds_the_figure(tmp_path, bench, gain, withheld):
    # the natives' drains exchanged: the vcm side on vdd and the output side on node Y
    # the loop then rests at its balance with over 20 dB at 180 deg, so the sense check alone withholds
    # each native pair is one common-centroid instance (d1 d2 g1 g2 s b) when its devices have a multiple of four
    # fingers, and two single devices (d g s b) otherwise
    deck = bench_deck(bench, "tt", 27, 1.2)
    exchanged = 0
    for side in ("p", "n"):
        pair = f" vdd y out{side} vcm sense{side} vss ota_sense\n"
        if pair in deck:
            deck = deck.replace(pair, f" y vdd out{side} vcm sense{side} vss ota_sense\n", 1)
            exchanged += 1
            continue
        single = (f" vdd out{side} sense{side} vss ota_sense", f" y vcm sense{side} vss ota_sense")
        if all(part in deck for part in single):
            deck = deck.replace(single[0], f" y out{side} sense{side} vss ota_sense", 1)
            deck = deck.replace(single[1], f" vdd vcm sense{side} vss ota_sense", 1)
            exchanged += 1
    assert exchanged == 2
    found = printed(tmp_path, bench, deck)
    assert found[gain] >= 20
    assert abs(found["cm_error_mv"]) < 20
    assert withheld not in found
