"""Each bench's coarse sweep, ramp or time step against a finer run of the same deck, at tt, 27 C and 1.2 V."""

import math

import pytest

from tests.decks import bench_deck, figures

DC_GAIN_DB = 0.02
UGF = 0.003
PHASE_DEG = 0.2
SUPPLY_CURRENT = 0.001
SETTLING = 0.01
SLEW = 0.02
SWING = 0.002
NOISE = 0.005


def replaced(deck, old, new, count=1):
    assert deck.count(old) == count, old
    return deck.replace(old, new)


@pytest.mark.parametrize("bench", ["loop", "cmloop"])
def test_unity_crossing_against_a_sweep_at_40_points_a_decade(tmp_path, bench):
    deck = bench_deck(bench, "tt", 27, 1.2)
    coarse = figures(tmp_path, "coarse", deck)
    fine = figures(tmp_path, "fine", replaced(deck, "ac dec 3 10 1g\n", "ac dec 40 10 1g\n", 2))
    assert coarse["dc_gain_db"] == pytest.approx(fine["dc_gain_db"], abs=DC_GAIN_DB)
    assert coarse["ugf_mhz"] == pytest.approx(fine["ugf_mhz"], rel=UGF)
    assert coarse["pm_deg"] == pytest.approx(fine["pm_deg"], abs=PHASE_DEG)


def test_supply_current_against_steps_of_0_1_us(tmp_path):
    deck = bench_deck("supply", "tt", 27, 1.2)
    coarse = figures(tmp_path, "coarse", deck)
    fine = figures(tmp_path, "fine", replaced(deck, "option reltol=1e-4\n", "").replace("tran 1u 70u\n", "tran 0.1u 70u\n"))
    assert coarse["idd_ua"] == pytest.approx(fine["idd_ua"], rel=SUPPLY_CURRENT)
    assert coarse["ibias_ua"] == pytest.approx(fine["ibias_ua"], rel=SUPPLY_CURRENT)


def test_settling_against_steps_of_0_25_ns(tmp_path):
    deck = bench_deck("settle", "tt", 27, 1.2)
    coarse = figures(tmp_path, "coarse", deck)
    fine = figures(tmp_path, "fine", replaced(deck, "tran 0.05n 150n 0 1n\n", "tran 0.05n 150n 0 0.25n\n"))
    assert coarse["ts_ns"] == pytest.approx(fine["ts_ns"], rel=SETTLING)
    assert coarse["slew_v_us"] == pytest.approx(fine["slew_v_us"], rel=SLEW)


def test_density_at_1_mhz_against_a_noise_run_there(tmp_path):
    deck = bench_deck("noise", "tt", 27, 1.2)
    single = "noise v(outp,outn) vin lin 1 1meg 1meg\nlet single_nv = 1e9*inoise_spectrum\nprint single_nv\n.endc\n"
    found = figures(tmp_path, "noise", replaced(deck, ".endc\n", single))
    assert found["vn_1mhz_nv"] == pytest.approx(found["single_nv"], rel=NOISE)


def dc_sweep_deck(low, high):
    """The swing deck with a DC sweep of vdm from low to high in 25 mV steps, the high end read as the bench reads it."""
    deck = bench_deck("swing", "tt", 27, 1.2)
    control = deck[deck.index(".control"):]
    swept = (".control\nset num_threads=1\noption reltol=1e-6\n"
             "alter @v.xfix.vfp[acmag]=1\nalter @v.xfix.vfn[acmag]=1\nalter @v.xfix.vfn[acphase]=180\n"
             "ac lin 1 10 10\nlet gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))\n"
             f"dc vdm {low:.3f} {high:.3f} 0.025\n"
             "let vod = v(outp) - v(outn)\nlet gain = db(deriv(vod)/deriv(v(inp) - v(inn)))\n"
             "let short = gain - ac1.gain_db + 6\nmeas dc swept_high find vod when short=0 fall=1\nprint swept_high\n.endc\n.end\n")
    return deck.replace(control, swept)


def test_swing_ramp_against_a_dc_sweep_around_its_end(tmp_path):
    # every point of a DC sweep is solved afresh, so the sweep covers only the 25 mV steps around the end
    ramp = figures(tmp_path, "ramp", bench_deck("swing", "tt", 27, 1.2))
    step = 0.025 * math.floor(ramp["vod_high"] / 0.025)
    swept = figures(tmp_path, "swept", dc_sweep_deck(step - 0.05, step + 0.075))
    assert ramp["vod_high"] == pytest.approx(swept["swept_high"], rel=SWING)
