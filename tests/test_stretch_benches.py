"""The noise, cmrr, settle and swing benches against hand calculations and second simulations, at tt, 27 C and 1.2 V."""

import re

import numpy as np
import pytest

from pamkit.sizing import mismatch, model
from tests.decks import BENCHES, bench_deck, figures
from tests.test_benches import loaded_break
from tests.test_model_agreement import TABLES, ROOT, chosen_sizes, schematic_space

NOISE = 0.15
SLEW = 0.2
SETTLING = 0.25
SWING = 0.25
SWING_DB = 0.5
SHIFT_MV = 3.0
CMRR_DB = 0.5
# first finger of the input device on the inp side
FINGER = "XM2 s g1 d1 b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 "


@pytest.fixture(scope="module")
def typical():
    space = schematic_space()
    with np.errstate(all="ignore"):
        found, _, device = model.evaluate(space, chosen_sizes(), model.Corner(TABLES, "tt", 27), mismatch.coefficients(), 1.2)
    return {name: float(np.ravel(value)[0]) for name, value in found.items()}, device


@pytest.fixture(scope="module")
def swing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    found = figures(folder, "swing", bench_deck("swing", "tt", 27, 1.2))
    found["cm_shift_mv"] = [float(value) for value in re.findall(r"^cm_shift_mv = (\S+)$", (folder / "swing" / "swing.log").read_text(), re.M)]
    return found


def shifted_reference(deck, volts):
    # the CMFB compares the outputs with vcm + volts, and cm_error_mv is still read against vcm
    line = "xdut vdd vss inp inn outp outn vcm ibias"
    assert deck.count(line) == 1
    return deck.replace(line, f"vshift reference vcm dc {volts}\n" + line.replace("vcm", "reference"))


def test_noise_density_against_the_model(tmp_path, typical):
    # the model sums 4kT gamma gm and the flicker term of each device of the input pair, sinks,
    # correction devices and top sources, referred to the input by gm of the input device
    found, device = typical
    measured = figures(tmp_path, "noise", bench_deck("noise", "tt", 27, 1.2))
    thermal = 2 * 4 * model.BOLTZMANN * 300.15 / device["input"]["gm"][0]
    assert measured["vn_1mhz_nv"] * 1e-9 > np.sqrt(thermal)
    assert measured["vn_1mhz_nv"] * 1e-9 == pytest.approx(found["noise"], rel=NOISE)
    assert measured["vn_total_uv"] > 0


@pytest.mark.xfail(reason="at 8cbb9ba the model's settling reads 37.6 ns against the bench's 29.3 ns, 28 % long; its bound of "
                          "the ringing at 73 deg of margin is late", strict=False)
def test_slew_rate_and_settling_against_the_currents_and_the_model(tmp_path, typical):
    # the falling output sinks half the tail; the rising one is fed by the lesser of half the tail
    # and its top source, since its bottom cascode turns off; each output carries c_out
    found, device = typical
    half = device["tail"]["id"][0] / 2
    hand = (half + min(half, device["source"]["id"][0])) / found["c_out"]
    measured = figures(tmp_path, "settle", bench_deck("settle", "tt", 27, 1.2))
    assert measured["slew_v_us"] * 1e6 == pytest.approx(hand, rel=SLEW)
    assert found["slew_rate"] == pytest.approx(hand, rel=1e-9)
    assert found["settling"] * 1e9 == pytest.approx(measured["ts_ns"], rel=SETTLING)


def test_small_step_settles_within_the_closed_loop_time_constants(tmp_path):
    # a 40 mV step stays linear; one pole would take ln(1000) closed-loop time constants, the second
    # pole at 67 deg of margin shortens that, and about a third of the step reaches the outputs at once
    # through the input gates, so the reading lies between half and all of it
    loop = figures(tmp_path, "loop", bench_deck("loop", "tt", 27, 1.2))
    deck = bench_deck("settle", "tt", 27, 1.2)
    assert deck.count("let step = 0.4\n") == 1
    small = figures(tmp_path, "small", deck.replace("let step = 0.4\n", "let step = 0.04\n"))
    single_pole = np.log(1000) / (2 * np.pi * loop["ugf_mhz"] * 1e6) * 1e9
    assert 0.5 * single_pole <= small["ts_ns"] <= single_pole


def edge_deck(level):
    """The swing deck held at one differential drive, with the gain and the output common mode of a 10 Hz injection printed there."""
    deck = bench_deck("swing", "tt", 27, 1.2)
    control = deck[deck.index(".control"):]
    held = (".control\nset num_threads=1\nalter vdm dc = {level}\nop\n"
            "let cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))\nprint cm_mv\n"
            "alter @v.xfix.vfp[acmag]=1\nalter @v.xfix.vfn[acmag]=1\nalter @v.xfix.vfn[acphase]=180\n"
            "ac lin 1 10 10\nlet edge_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))\nprint edge_db\n.endc\n.end\n")
    return deck.replace(control, held.format(level=level))


@pytest.mark.parametrize("end, index", [("vod_high", 1), ("vod_low", 0)])
def test_swing_ends_against_a_second_simulation(tmp_path, swing, end, index):
    # each end of the range, held as an operating point, lies 6 dB below the gain at rest by an injection,
    # and its common mode is the shift that the sweep printed for it, the low end's first
    held = figures(tmp_path, end, edge_deck(swing[end]))
    assert swing["gain_db"] - held["edge_db"] == pytest.approx(6, abs=SWING_DB)
    assert held["cm_mv"] - swing["cm_error_mv"] == pytest.approx(swing["cm_shift_mv"][index], abs=SHIFT_MV)
    assert swing["vod_low"] < 0 < swing["vod_high"]
    assert swing["vpp_diff"] == pytest.approx(swing["vod_high"] - swing["vod_low"], abs=1e-6)


# a listed miss (design review, case 55): the model's swing is four times the CMFB's linear range at 90 % steering
@pytest.mark.xfail(reason="model swing 0.38 V against 0.60 V from the swing bench at tt, 27 C, at 8cbb9ba", strict=False)
def test_model_swing_against_the_bench(swing, typical):
    found, _ = typical
    assert found["allowed_swing"] == pytest.approx(swing["vpp_diff"], rel=SWING)


def opened(fixture):
    # the loads stay and the feedback is a 10^12 H choke, so at 10 Hz each input sees only its injection
    for side, output in (("p", "outp"), ("n", "outn")):
        line = f"vf{side} {'inn' if side == 'p' else 'inp'} {output} dc {{shift}} ac 0"
        assert line in fixture
        fixture = fixture.replace(line, line.replace(output, f"fed{side}") + f"\nlf{side} {output} fed{side} 1e12\ncf{side} fed{side} 0 1")
    return fixture


def test_cmrr_of_a_planted_mismatch_against_the_open_loop(tmp_path):
    # one finger of one input device is 3 um wide in place of 2 um; with the loop opened at 10 Hz the
    # ratio of the differential to the common-mode-to-differential gain is read straight from the outputs
    nominal = figures(tmp_path, "nominal", bench_deck("cmrr", "tt", 27, 1.2))
    closed = bench_deck("cmrr", "tt", 27, 1.2)
    assert closed.count(FINGER) == 1
    planted = figures(tmp_path, "planted", closed.replace(FINGER, FINGER.replace("W=2 ", "W=3 ")))
    deck = bench_deck("cmrr", "tt", 27, 1.2, opened((BENCHES / "fixture.sp").read_text()))
    deck = deck.replace(FINGER, FINGER.replace("W=2 ", "W=3 ")).replace(
        "print gain_db\n", "print gain_db\nlet open_dm = mag(ac1.vod)/mag(ac1.vid)\nlet open_cm = mag(vod)/mag(vic)\nprint open_dm open_cm\n")
    open_loop = figures(tmp_path, "open", deck)
    hand = 20 * np.log10(open_loop["open_dm"] / open_loop["open_cm"])
    assert nominal["cmrr_db"] > planted["cmrr_db"] + 40
    assert planted["cmrr_db"] == pytest.approx(hand, abs=CMRR_DB)


# the loads put the CMFB gain of the chosen point at 19.2 and 21.2 dB
@pytest.mark.parametrize("ohms, reported", [("1.8k", False), ("2.4k", True)])
def test_cmfb_gain_under_20_db_withholds_the_cmrr(tmp_path, ohms, reported):
    found = figures(tmp_path, f"load_{ohms}", loaded_break(bench_deck("cmrr", "tt", 27, 1.2), ohms))
    assert abs(found["cmfb_gain_db"] - 20) < 1.5
    assert (found["cmfb_gain_db"] >= 20) == reported
    assert ("cmrr_db" in found) == reported


@pytest.mark.parametrize("bench, figure, kept", [("noise", "vn_1mhz_nv", "vn_total_uv"), ("settle", "ts_ns", "slew_v_us"),
                                                 ("swing", "vpp_diff", "gain_db")])
def test_common_mode_off_at_rest_withholds_the_figure(tmp_path, bench, figure, kept):
    # the CMFB compares the outputs with vcm + 30 mV, and cm_error_mv is still read against vcm
    found = figures(tmp_path, bench, shifted_reference(bench_deck(bench, "tt", 27, 1.2), 0.03))
    assert found["cm_error_mv"] > 20
    assert kept in found
    assert figure not in found
