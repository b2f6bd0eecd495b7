"""The model's stretch figures against ngspice: the CMFB linear range and the input noise on the devices of one kept
point at its node voltages, and the noise, slew rate and settling of the schematic of the chosen point."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from pamkit import benchdeck, spice
from pamkit.lut import build
from pamkit.sizing import mismatch, model
from tests.decks import bench_deck
from tests.draws import kept_draw
from tests.test_model_agreement import chosen_sizes

ROOT = Path(__file__).parents[1]
TABLES = Path(os.environ.get("PAMKIT_LUT", ROOT / "build" / "lut"))
SPACE = ROOT / "designs" / "ota-space.toml"

RANGE = 0.03
NOISE = 0.10
SHARE = 0.05
SWEEP_STEP = 0.0005
CASCODES = 0.01
SLEW = 0.15
SETTLING = 0.25
# the time of the differential step, its edge and the transient's step (ns)
STEP_AT, EDGE, TIME_STEP = 5, 0.05, 0.1


@pytest.fixture(scope="module")
def point():
    return first_kept_point()


def first_kept_point():
    """The first kept point of a small fixed draw at tt and 27 C, with its figures, devices and settled nodes."""
    space = model.load_space(SPACE)
    corner = model.Corner(TABLES, "tt", 27)
    kept, figures, device = kept_draw(space, corner, 400, 11)
    assert kept.well_at_source.size, "the small draw kept no point"
    one = kept.take(np.array([0]))
    with np.errstate(all="ignore"):
        current, nodes, place = model.settle(space, one, corner, space.vdd)
    first = {name: value[:1] for name, value in figures.items()}
    return space, one, first, {role: {name: value[:1] for name, value in values.items()} for role, values in device.items()}, \
        current, nodes, place


def devices(role, sizes, drain, gate, source, body, name=None):
    key, length = model.ROLES[role][0], float(sizes.length[role][0])
    return [build.reference_device(key, length, drain, gate, source, body).line(f"{name or role}{number}")
            for number in range(int(sizes.fingers[role][0]))]


def pair_deck(sizes, current, nodes, vcm):
    """One native pair with its tail current held, node Y and vcm held, and the output-side gate swept."""
    lines = build.header_lines("pamkit sizing stretch: one native pair of the CMFB at one design point", "tt", 27)
    lines += [
        f"vdd vdd 0 {float(nodes['vdd']):.6f}",
        f"vy y 0 {float(nodes['cmfb_drain'][0]):.6f}",
        f"vcm vcm 0 {vcm:.6f}",
        f"vout out 0 {vcm:.6f}",
        f"itail common 0 {float(current['sense_tail'][0]):.6e}",
    ]
    lines += devices("sense", sizes, "vdd", "out", "common", "0")
    lines += devices("sense", sizes, "y", "vcm", "common", "0", "sensevcm")
    lines += [".control", f"dc vout {vcm - 0.3:.6f} {vcm + 0.3:.6f} {SWEEP_STEP:g}", "write pair.raw v(out) i(vy) i(vdd)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_cmfb_linear_range_agrees_with_a_dc_sweep_of_one_native_pair(tmp_path, point):
    _, sizes, figures, _, current, nodes, _ = point
    vcm = float(nodes["vdd"]) / 2
    run = spice.Run("pair", pair_deck(sizes, current, nodes, vcm), tmp_path, ("pair.raw",))
    spice.execute(run)
    raw = spice.read_raw(tmp_path / "pair.raw")
    output, tail = raw["v(out)"], float(current["sense_tail"][0])
    vcm_side, output_side = -raw["i(vy)"] / tail, -raw["i(vdd)"] / tail
    assert np.allclose(vcm_side + output_side, 1, atol=1e-6)
    assert np.all(np.diff(vcm_side) < 0)

    # the output at which the vcm side keeps 0.05 of the tail, and the one at which it takes 0.95
    low, high = (1 - model.STEERED) / 2, (1 + model.STEERED) / 2
    rising = np.interp(low, vcm_side[::-1], output[::-1]) - vcm
    falling = vcm - np.interp(high, vcm_side[::-1], output[::-1])
    assert 0.05 < rising < 0.25 and 0.05 < falling < 0.25, (rising, falling)
    simulated = min(rising, falling)
    assert figures["cmfb_range"][0] == pytest.approx(simulated, rel=RANGE), (figures["cmfb_range"][0], rising, falling)


def noise_deck(sizes, device, nodes):
    """One half of the input pair, sink, correction device and top source, each drain held at its node and metered.

    Every gate is held at the model's VGS by a noiseless source, so that only the input device's gate
    moves the metered sum; its noise over the gain from that gate is the half's input-referred noise.
    """
    vdd, fold, tail_node, drain_top = (float(np.ravel(nodes[name])[0]) for name in ("vdd", "fold", "tail_node", "drain_top"))
    gate = {role: float(device[role]["vgs"][0]) for role in model.NOISE_ROLES}
    body = tail_node if bool(sizes.well_at_source[0]) else vdd
    lines = build.header_lines("pamkit sizing stretch: input noise of one half at one design point", "tt", 27)
    lines += [
        f"vdd vdd 0 {vdd:.6f}",
        f"vtail tail 0 {tail_node:.6f}",
        f"vbody well 0 {body:.6f}",
        f"vgin gin 0 {tail_node - gate['input']:.6f} ac 1",
        f"vgsink gsink 0 {gate['sink']:.6f}",
        f"vgcorrection gcorrection 0 {gate['correction']:.6f}",
        f"vgsource gsource 0 {vdd - gate['source']:.6f}",
        f"vdinput dinput 0 {fold:.6f}",
        f"vdsink dsink 0 {fold:.6f}",
        f"vdcorrection dcorrection 0 {fold:.6f}",
        f"vdsource dsource 0 {drain_top:.6f}",
        "bsum sum 0 v = i(vdinput) + i(vdsink) + i(vdcorrection) + i(vdsource)",
    ]
    lines += devices("input", sizes, "dinput", "gin", "tail", "well")
    lines += devices("sink", sizes, "dsink", "gsink", "0", "0")
    lines += devices("correction", sizes, "dcorrection", "gcorrection", "0", "0")
    lines += devices("source", sizes, "dsource", "gsource", "vdd", "vdd")
    lines += [
        ".control",
        "op",
        "let id_input = i(vdinput)",
        "let id_sink = -i(vdsink)",
        "let id_correction = -i(vdcorrection)",
        "let id_source = i(vdsource)",
        "print id_input id_sink id_correction id_source",
        f"noise v(sum) vgin lin 1 {model.NOISE_FREQUENCY:g} {model.NOISE_FREQUENCY:g} 1",
        "setplot noise1",
        "write noise.raw",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_input_noise_and_its_shares_agree_with_a_noise_run(tmp_path, point):
    _, sizes, figures, device, current, nodes, _ = point
    run = spice.Run("noise", noise_deck(sizes, device, nodes), tmp_path, ("noise.raw",))
    spice.execute(run)
    printed = benchdeck.printed(run.log.read_text())
    for role in model.NOISE_ROLES:
        assert printed[f"id_{role}"] == pytest.approx(float(current[role][0]), rel=0.01), role

    raw = spice.read_raw(tmp_path / "noise.raw")
    input_half, output_half = float(np.abs(raw["inoise_spectrum"][0])), float(np.abs(raw["onoise_spectrum"][0]))
    simulated = np.sqrt(2) * input_half
    assert figures["noise"][0] == pytest.approx(simulated, rel=NOISE), (figures["noise"][0], simulated)

    # each role's share from the output noise of its own fingers, every source of a finger summed
    shares = {}
    for role in model.NOISE_ROLES:
        finger = re.compile(rf"onoise\.m\.x{role}\d+\.m[^.]+$", re.IGNORECASE)
        found = [np.abs(values[0]) for name, values in raw.items() if finger.match(name)]
        assert found, f"the noise run gave no contribution of {role}"
        shares[role] = float(np.sum(np.square(found))) / output_half**2
    assert sum(shares.values()) == pytest.approx(1, abs=0.01), shares
    for role in model.NOISE_ROLES:
        assert figures[f"noise_share_{role}"][0] == pytest.approx(shares[role], abs=SHARE), (role, shares)


@pytest.fixture(scope="module")
def chosen():
    """The model's figures at the chosen point of designs/ota.toml, tt, 27 C and 1.14 V, where every check passes."""
    space = model.load_space(SPACE)
    with np.errstate(all="ignore"):
        figures, checks, _ = model.evaluate(space, chosen_sizes(), model.Corner(TABLES, "tt", 27), mismatch.coefficients(),
                                            space.vdd)
    assert all(bool(passed[0]) for passed in checks.values())
    return space, {name: float(value[0]) for name, value in figures.items()}


def block_deck(space, fixture, control):
    """The loop bench's circuit on the committed schematic with another fixture and control block."""
    deck = bench_deck("loop", "tt", 27, space.vdd, fixture)
    return deck[:deck.index("\n.control")] + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def roles_of_instances():
    """The role of each primitive instance of the block, by the primitive it places, named by its part's instance
    and its own, joined by a dot."""
    text = (ROOT / "cells" / "ota.spice").read_text()

    def instances(name):
        body = text[text.index(f".subckt {name} "):]
        body = body[:body.index(".ends")]
        return [(line.split()[0].lower(), line.split()[-1]) for line in body.splitlines()[1:] if line.strip()]

    roles = {}
    for instance, cell in instances("ota"):
        for inner, part in instances(cell):
            roles[f"{instance}.{inner}"] = part.removeprefix("ota_")
    return roles


def test_block_noise_in_unity_feedback_agrees_and_the_cascodes_add_little(tmp_path, chosen):
    space, figures = chosen
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    # ngspice has no noise analysis under the KLU solver of the bench decks
    control = ["option sparse", "op", "alter @v.xfix.vfp[acmag]=1",
               f"noise v(outp,outn) v.xfix.vfp lin 1 {model.NOISE_FREQUENCY:g} {model.NOISE_FREQUENCY:g} 1",
               "setplot noise1", "write noise.raw"]
    run = spice.Run("noise", block_deck(space, fixture, control), tmp_path, ("noise.raw",))
    spice.execute(run)
    raw = spice.read_raw(tmp_path / "noise.raw")
    simulated, output = float(np.abs(raw["inoise_spectrum"][0])), float(np.abs(raw["onoise_spectrum"][0]))
    assert figures["noise"] == pytest.approx(simulated, rel=NOISE), (figures["noise"], simulated)

    # shares by role from the output noise of every finger, each finger's sources summed
    roles, shares = roles_of_instances(), {}
    finger = re.compile(r"onoise\.m\.xdut\.((?:xi\d+\.)?xi\d+)\.[^.]+\.m[^.]+$", re.IGNORECASE)
    for name, values in raw.items():
        found = finger.match(name)
        if found:
            role = roles[found.group(1).lower()]
            shares[role] = shares.get(role, 0.0) + float(np.abs(values[0])) ** 2 / output**2
    assert sum(shares.values()) == pytest.approx(1, abs=0.01), shares
    for role in model.NOISE_ROLES:
        assert figures[f"noise_share_{role}"] == pytest.approx(shares[role], abs=SHARE), (role, shares)
    assert shares["bottom"] + shares["top"] < CASCODES, shares


def with_sources(fixture, value):
    """The fixture with each series source given value(sign), where sign is the way it moves for a positive step."""
    for source, nodes, sign in (("vfp", "inn outp", -1), ("vfn", "inp outn", 1)):
        line = f"{source} {nodes} dc {{shift}} ac 0"
        assert line in fixture
        fixture = fixture.replace(line, f"{source} {nodes} {value(sign)}")
    return fixture


# a listed miss (design review, case 53): part of the step reaches the outputs at once through the input gates, and the
# quarter-to-half window starts inside that jump, so the transient's rate depends on the point; at the point of e9fa19e
# it reads 18.20 V/us against the model's 18.68 V/us and passes. The settle bench reads the steepest slope from 1 ns
# after the step (tests/test_stretch_benches.py)
@pytest.mark.xfail(reason="the transient's window starts inside the jump that reaches the outputs through the input gates",
                   strict=False)
def test_slew_rate_and_settling_agree_with_a_transient_of_the_block(tmp_path, chosen):
    """A 0.4 V differential step in unity feedback: each series source of the fixture moves by 0.2 V."""
    space, figures = chosen
    fixture, half = (ROOT / "benches" / "fixture.sp").read_text(), model.STEP / 2

    # the final differential output from the operating point with the sources already stepped
    final = spice.Run("final", block_deck(space, with_sources(fixture, lambda sign: f"dc {{shift{sign * half:+g}}}"),
                                          ["op", "let vod_final = v(outp) - v(outn)", "print vod_final"]), tmp_path / "final")
    spice.execute(final)
    settled = benchdeck.printed(final.log.read_text())["vod_final"]
    assert settled == pytest.approx(model.STEP, rel=0.01)

    stop = 125
    control = [f"tran {TIME_STEP:g}n {stop}n 0 {TIME_STEP:g}n", "write tran.raw v(outp) v(outn)"]
    step = with_sources(fixture, lambda sign: f"pwl(0 {{shift}} {STEP_AT}n {{shift}} {STEP_AT + EDGE:g}n {{shift{sign * half:+g}}})")
    run = spice.Run("step", block_deck(space, step, control), tmp_path / "step", ("tran.raw",))
    spice.execute(run)
    raw = spice.read_raw(tmp_path / "step" / "tran.raw")
    time, output = raw["time"] * 1e9, raw["v(outp)"] - raw["v(outn)"]
    after = time > STEP_AT + 1

    # the slew rate between a quarter and a half of the step, inside the slewing part of the model
    rising = after & (time <= time[after][np.argmax(output[after] >= 0.6 * model.STEP)])
    assert np.all(np.diff(output[rising]) > 0)
    crossings = np.interp([model.STEP / 4, model.STEP / 2], output[rising], time[rising])
    slew = model.STEP / 4 / (crossings[1] - crossings[0]) * 1e9
    assert figures["slew_rate"] == pytest.approx(slew, rel=SLEW), (figures["slew_rate"], slew)

    outside = np.flatnonzero((time > STEP_AT) & (np.abs(output - settled) > model.SETTLED_ERROR * model.STEP))
    assert time[outside[-1]] < stop - 20, "the transient ends before the output has settled"
    simulated = (time[outside[-1]] - STEP_AT) * 1e-9
    assert figures["settling"] == pytest.approx(simulated, rel=SETTLING), (figures["settling"], simulated)
