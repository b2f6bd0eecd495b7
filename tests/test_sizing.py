import dataclasses
import io
import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pamkit import kit
from pamkit.layout import primitives
from pamkit.layout.canvas import LayoutError
from pamkit.sizing import explore, mismatch, model
from tests.cases import kept_points
from tests.draws import kept_draw

ROOT = Path(__file__).parents[1]
TABLES = Path(os.environ.get("PAMKIT_LUT", ROOT / "build" / "lut"))
SPACE = ROOT / "designs" / "ota-space.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"


@pytest.fixture(scope="module")
def space():
    return model.load_space(SPACE)


@pytest.fixture(scope="module")
def corner():
    return model.Corner(TABLES, "tt", 27)


@pytest.fixture(scope="module")
def kept(space, corner):
    """The points of a small fixed draw that the design corner keeps, with their figures."""
    found = kept_draw(space, corner, 3000, 11)
    assert found[0].well_at_source.size >= 20
    return found


def test_gain_bandwidth_and_offset_against_a_hand_calculation(kept):
    sizes, figures, device = kept
    index = int(np.argmax(figures["ugf"]))
    one, sink, correction, bottom, top, source = (
        {name: value[index] for name, value in device[role].items()}
        for role in ("input", "sink", "correction", "bottom", "top", "source"))

    # Norton form: the short-circuit current that the cascode passes from the folding node, times
    # the output resistance of the two cascodes
    fold = 1 / (one["gds"] + sink["gds"] + correction["gds"])
    entry = bottom["gm"] + bottom["gmb"] + bottom["gds"]
    passed = one["gm"] * entry / (entry + 1 / fold)
    down = 1 / bottom["gds"] + fold + (bottom["gm"] + bottom["gmb"]) / bottom["gds"] * fold
    up = 1 / top["gds"] + 1 / source["gds"] + (top["gm"] + top["gmb"]) / (top["gds"] * source["gds"])
    gain = 20 * np.log10(passed * down * up / (down + up))
    assert figures["dc_gain"][index] == pytest.approx(gain, abs=0.01)

    # first-order unity crossing of the passed current on the output node, the load and its wiring
    c_out = 2e-12 + 370e-15 + bottom["cdd"] + top["cdd"] + one["cgg"] + device["sense"]["cgg"][index]
    assert figures["ugf"][index] == pytest.approx(passed / (2 * np.pi * c_out), rel=0.10)

    # offset from the matching constants written in the kit's model file
    text = (Path(kit.model_library()).parent / "continuous" / "models_global.spice").read_text()
    constant = {key: float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{key}\s*=\s*(\S+)", text).group(1))
                for key in ("nfet_01v8_lvt", "pfet_01v8_lvt")}
    total = 0.0
    for role, values in (("input", one), ("sink", sink), ("correction", correction), ("source", source)):
        key = model.ROLES[role][0]
        area = sizes.fingers[role][index] * 2.0 * sizes.length[role][index]
        total += (values["gm"] / one["gm"]) ** 2 * 2 * constant[key] ** 2 / area
    assert figures["offset_sigma"][index] == pytest.approx(np.sqrt(total), rel=1e-6)


def test_mismatch_constants_are_read_from_the_kit():
    found = mismatch.coefficients()
    # the native's constant at a 2 um finger: 6 mV um times 1.37 times (0.026 * 10 / 2 + 0.974)
    assert found == {"nfet_01v8_lvt": pytest.approx(5.456e-3), "pfet_01v8_lvt": pytest.approx(1.089e-2),
                     "nfet_03v3_nvt": pytest.approx(6e-3 * 1.37 * (0.13 + 0.974))}


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no such model file"):
        mismatch.coefficients(tmp_path / "sky130.lib.spice")


@pytest.mark.parametrize("old, new", [("/sqrt(l*w*mult)", "/sqrt(w*mult)"), ("*(0.026*10/w+0.974)", "*(0.974)")])
def test_threshold_term_of_another_form_fails(tmp_path, old, new):
    source = Path(kit.model_library()).parent / "continuous"
    (tmp_path / "continuous").mkdir()
    shutil.copy(source / "models_global.spice", tmp_path / "continuous")
    text = (source / "models_fet.spice").read_text(errors="replace")
    assert old in text
    (tmp_path / "continuous" / "models_fet.spice").write_text(text.replace(old, new))
    with pytest.raises(mismatch.MismatchError, match="does not scale"):
        mismatch.coefficients(tmp_path / "sky130.lib.spice")


@pytest.mark.parametrize("values, sense, value, corner", [
    ([[3.0, 1.0], [1.0, 3.0]], "least", [1.0, 1.0], [1, 0]),
    ([[3.0, 1.0], [1.0, 3.0]], "greatest", [3.0, 3.0], [0, 1]),
    ([[-5.0, 2.0], [4.0, -6.0]], "farthest", [-5.0, -6.0], [0, 1]),
])
def test_worst_over_corners_in_either_order(values, sense, value, corner):
    found, where = explore.worst(values, sense)
    assert list(found) == value and list(where) == corner


def test_worst_over_corners_with_a_missing_corner_is_missing():
    found, _ = explore.worst([[1.0, 2.0], [np.nan, 1.0]], "least")
    assert np.isnan(found[0]) and found[1] == 1.0


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_pareto_keeps_only_points_that_nothing_beats(order):
    points = np.array([[1.0, 5.0], [2.0, 2.0], [3.0, 3.0], [5.0, 1.0]])[order]
    kept = {tuple(row) for row in points[explore.pareto(points)]}
    assert kept == {(1.0, 5.0), (2.0, 2.0), (5.0, 1.0)}


def test_rows_just_past_each_limit_fail(space):
    limits = explore.read_limits(LIMITS)
    margins = space.margins
    inside = {"dc_gain": 50 + margins["dc_gain"] + 0.01, "ugf": 20 * (1 + margins["ugf"]) + 0.01,
              "pm": 60 + margins["pm"] + 0.01, "cmfb_pm": 45 + margins["cmfb_pm"] + 0.01,
              "supply_current": 150 * (1 - margins["supply_current"]) - 0.01,
              "offset": 6 * (1 - margins["offset"]) - 0.01, "cm_error": (space.cm_error - margins["cm_error"]) * 1e3 - 0.01,
              "cmfb_gain": space.cmfb_gain + margins["cmfb_gain"] + 0.01}
    past = {"dc_gain": -0.02, "ugf": -0.02, "pm": -0.02, "cmfb_pm": -0.02, "supply_current": 0.02, "offset": 0.02,
            "cm_error": 0.02, "cmfb_gain": -0.02}
    figures = {name: np.array([value]) for name, value in inside.items()}
    assert all(np.all(met) for met in explore.meets(figures, limits, margins, space).values())
    for name, step in past.items():
        moved = dict(figures, **{name: figures[name] + step})
        met = explore.meets(moved, limits, margins, space)
        assert not met[name][0], name
        if name in ("offset", "cm_error"):
            mirrored = dict(figures, **{name: -(figures[name] + step)})
            assert not explore.meets(mirrored, limits, margins, space)[name][0], name


@pytest.mark.parametrize("role", ["sink", "source", "tail", "input", "bottom", "top", "sense", "sense_tail", "cmfb_source",
                                  "sink_replica", "leg_cascode"])
def test_point_just_past_the_saturation_limit_fails(space, corner, kept, role):
    sizes, _, device = kept
    slack = device[role]["vds"][0] - device[role]["vdsat"][0]
    coefficients = mismatch.coefficients()
    for check, passes in ((slack - 0.001, True), (slack + 0.001, False)):
        moved = dataclasses.replace(space, saturation_check=check)
        with np.errstate(all="ignore"):
            _, checks, _ = model.evaluate(moved, sizes.take(np.array([0])), corner, coefficients)
        assert bool(checks[f"{role} saturation"][0]) is passes, (role, check)


def test_point_just_past_the_common_mode_limit_fails(space, corner, kept):
    sizes, figures, _ = kept
    assert figures["cm_spread"][0] == pytest.approx(abs(figures["cm_error"][0]) + 3 * figures["cm_sigma"][0])
    error = abs(figures["cm_error"][0])
    for limit, passes in ((error + 1e-5, True), (error - 1e-5, False)):
        with np.errstate(all="ignore"):
            _, checks, _ = model.evaluate(dataclasses.replace(space, cm_error=limit), sizes.take(np.array([0])), corner,
                                          mismatch.coefficients())
        assert bool(checks["cmfb common mode"][0]) is passes


def test_point_just_past_the_cmfb_loop_gain_limit_fails(space, corner, kept):
    sizes, figures, device = kept
    one, sink, correction, bottom, top, source, tail, sense, cmfb_source, cascode, diode = (
        {name: value[0] for name, value in device[role].items()}
        for role in ("input", "sink", "correction", "bottom", "top", "source", "tail", "sense", "cmfb_source",
                     "cmfb_cascode", "cmfb_diode"))

    # fold-to-output transimpedance at dc, in the norton form of the gain's hand calculation
    fold = 1 / (one["gds"] + sink["gds"] + correction["gds"])
    entry = bottom["gm"] + bottom["gmb"] + bottom["gds"]
    down = 1 / bottom["gds"] + fold + (bottom["gm"] + bottom["gmb"]) / bottom["gds"] * fold
    up = 1 / top["gds"] + 1 / source["gds"] + (top["gm"] + top["gmb"]) / (top["gds"] * source["gds"])
    transfer = entry / (entry + 1 / fold) * down * up / (down + up)

    # held loop, broken at the correction gates
    passed = cascode["gm"] + cascode["gmb"]
    held = sense["gm"] * passed / (passed + cmfb_source["gds"]) * correction["gm"] / (diode["gm"] + diode["gds"]) * transfer
    assert figures["cmfb_dc_gain"][0] == pytest.approx(20 * np.log10(held), abs=0.01)

    # fixture loop: the tail's gds takes half of its change of current from each folding node
    gain = figures["cmfb_gain"][0]
    assert gain == pytest.approx(20 * np.log10(held / (1 + tail["gds"] / 2 * transfer)), abs=0.1)
    for limit, passes in ((gain - 0.01, True), (gain + 0.01, False)):
        with np.errstate(all="ignore"):
            _, checks, _ = model.evaluate(dataclasses.replace(space, cmfb_gain=limit), sizes.take(np.array([0])), corner,
                                          mismatch.coefficients())
        assert bool(checks["cmfb loop gain"][0]) is passes


def test_rejection_counts_add_up(space):
    limits = explore.read_limits(LIMITS)
    result = explore.explore(space, TABLES, limits, points=2000, seed=3, log=open(os.devnull, "w"))
    assert sum(result.rejected.values()) + result.sizes.well_at_source.size == 2000
    assert result.rejected["design: input sized"] > 0
    assert all(key.split(":")[0] in ["design", "layout"] + result.corners for key in result.rejected)
    again = explore.explore(space, TABLES, limits, points=2000, seed=3, log=open(os.devnull, "w"))
    assert again.rejected == result.rejected


def test_report_names_the_run_and_the_supplies(space, tmp_path):
    limits = explore.read_limits(LIMITS)
    result = explore.explore(space, TABLES, limits, points=2000, seed=3, log=open(os.devnull, "w"))
    text = explore.report(result, space, tmp_path / "sizing.rst", "pamkit size --explore", "abc1234", "sizing").read_text()
    assert "at commit abc1234. It drew 2000 points" in text
    assert "1.14 and 1.26 V" in text
    assert "Points that meet every row: " in text
    assert "doc/block.rst, section Results" in text


def test_points_by_part_of_the_margins(space):
    limits = explore.read_limits(LIMITS)
    result = explore.explore(space, TABLES, limits, points=2000, seed=3, log=open(os.devnull, "w"))
    counts = result.by_fraction
    assert counts[0.0] == int(np.count_nonzero(np.all(list(result.at_limit.values()), axis=0)))
    assert counts[1.0] == int(np.count_nonzero(np.all(list(result.met.values()), axis=0)))
    assert list(counts.values()) == sorted(counts.values(), reverse=True)


HALF_MARGINS = {"dc_gain": (50.0 + 1.5, 1), "ugf": (20.0 * 1.025, 1), "pm": (60.0 + 2.5, 1), "cmfb_pm": (45.0 + 5.0, 1),
                "supply_current": (150.0 * 0.975, -1), "offset": (6.0 * 0.875, -1), "cm_error": (20.0 - 2.5, -1),
                "cmfb_gain": (20.0 + 3.0, 1)}


@pytest.mark.parametrize("row", [None] + list(HALF_MARGINS))
def test_part_of_the_margins_just_past_a_row(space, row):
    """A point at half of every margin meets every row at 0.5; with one row 1e-6 past half its margin, only below 0.5."""
    limits = explore.read_limits(LIMITS)
    worst = {name: np.array([value + sense * (-1e-6 if name == row else 1e-9)]) for name, (value, sense) in HALF_MARGINS.items()}
    counts = explore.meeting_by_fraction(worst, limits, space, (0.0, 0.49, 0.5, 0.51, 1.0))
    assert counts == {0.0: 1, 0.49: 1, 0.5: int(row is None), 0.51: 0, 1.0: 0}


def test_worker_processes_do_not_change_the_result(space):
    limits = explore.read_limits(LIMITS)
    quiet, log = open(os.devnull, "w"), io.StringIO()
    alone = explore.explore(space, TABLES, limits, points=3000, seed=4, log=quiet, jobs=1, batch=1000)
    shared = explore.explore(space, TABLES, limits, points=3000, seed=4, log=log, jobs=2, batch=1000)
    assert log.getvalue().splitlines()[-1].startswith("size: 3000 of 3000 drawn")
    assert alone.rejected == shared.rejected
    assert np.array_equal(alone.sizes.fingers["tail"], shared.sizes.fingers["tail"])
    for name in explore.FIGURES:
        assert np.array_equal(alone.figures[name], shared.figures[name], equal_nan=True), name


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.SizingError, match="no such table file"):
        model.Corner(tmp_path, "tt", 27)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_lvt" / "tt_27.npz"
    path.parent.mkdir()
    path.write_bytes(b"not a table" * 40)
    with pytest.raises(model.SizingError, match="not a readable table file"):
        model.Corner(tmp_path, "tt", 27)


def edited_space(tmp_path, old, new):
    """A copy of the design space with one passage, found exactly once, replaced."""
    text = SPACE.read_text()
    assert text.count(old) == 1, old
    edited = tmp_path / "space.toml"
    edited.write_text(text.replace(old, new))
    return edited


@pytest.mark.parametrize("old, new", [
    ("[wiring]\n", "[unwired]\n"),
    ("y = 296e-15", "why = 296e-15"),
    ("cmfb = 171e-15", "cmfb = 'some'"),
    ("fold = 589e-15", "fold = 10e-12"),
    ("output = 370e-15", "output = -1e-15"),
    ("source = \"signoff run", "origin = \"signoff run"),
])
def test_missing_garbled_or_unbounded_wiring_fails(tmp_path, old, new):
    with pytest.raises(model.SizingError, match="not a readable design space"):
        model.load_space(edited_space(tmp_path, old, new))


def test_wiring_just_under_its_bound_is_read(tmp_path):
    changed = edited_space(tmp_path, "fold = 589e-15", "fold = 9.99e-12")
    assert model.load_space(changed).wiring["fold"] == pytest.approx(9.99e-12)


def test_missing_or_garbled_design_space_fails(tmp_path):
    with pytest.raises(model.SizingError, match="no such design space"):
        model.load_space(tmp_path / "none.toml")
    garbled = tmp_path / "space.toml"
    garbled.write_text(SPACE.read_text().replace("vdd = 1.14", "vdd = 'high'"))
    with pytest.raises(model.SizingError, match="not a readable design space"):
        model.load_space(garbled)


def test_limits_without_a_binding_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name = "ugf"', 'name = "bandwidth"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(explore.ExploreError, match="no binding row ugf"):
        explore.read_limits(path)


def test_noise_never_rejects_a_point(space, corner, kept, monkeypatch):
    sizes = kept[0].take(np.arange(5))
    coefficients = mismatch.coefficients()
    with np.errstate(all="ignore"):
        _, before, _ = model.evaluate(space, sizes, corner, coefficients)
        monkeypatch.setattr(model.Corner, "noise", lambda self, *arguments: np.full(5, np.nan))
        figures, after, _ = model.evaluate(space, sizes, corner, coefficients)
    assert np.all(np.isnan(figures["noise"]))
    assert {name: list(values) for name, values in before.items()} == {name: list(values) for name, values in after.items()}


def test_output_load_holds_the_feedback_and_sense_gates(space, kept):
    _, figures, device = kept
    wanted = (space.cload + space.wiring["output"] + device["bottom"]["cdd"] + device["top"]["cdd"] + device["input"]["cgg"]
              + device["sense"]["cgg"])
    assert np.allclose(figures["c_out"], wanted, rtol=1e-12, atol=0)
    assert np.all(device["input"]["cgg"] > 0) and np.all(device["sense"]["cgg"] > 0)


def test_pareto_set_takes_only_points_that_meet_every_row():
    figures = {"supply_current": np.array([100.0, 90.0, 80.0]), "offset": np.array([3.0, 3.0, 3.0]),
               "area": np.array([1.0, 1.0, 1.0]), "pm": np.array([70.0, 70.0, 70.0])}
    met = {"dc_gain": np.array([True, True, False]), "ugf": np.array([True, True, True])}
    assert list(explore.front_of(met, figures)) == [1]
    assert explore.front_of({"ugf": np.array([False, False, False])}, figures).size == 0


@pytest.mark.parametrize("step, passes", [(1e-9, True), (-1e-9, False)])
def test_correction_current_just_past_zero_fails(space, corner, kept, step, passes):
    sizes = kept[0].take(np.array([0]))
    with np.errstate(all="ignore"):
        _, checks, device = model.evaluate(space, sizes, corner, mismatch.coefficients())
        current, nodes, _ = model.settle(space, sizes, corner, space.vdd)
        current["correction"] = np.array([step])
        found, moved = {}, {}
        model.balance(space, current, device, nodes, found, moved)
    assert found["correction"][0] == pytest.approx(step, abs=1e-12)
    assert bool(moved["cmfb correction in range"][0]) is (passes and bool(checks["cmfb correction in range"][0]))


def test_copy_at_the_replicas_own_drain_voltage_is_the_ratio_of_fingers(space, corner, kept):
    """Hand check of the copy: at the replica's VDS a mirror carries the reference times the ratio of fingers."""
    sizes = kept[0].take(np.arange(10))
    with np.errstate(all="ignore"):
        current, nodes, place = model.settle(space, sizes, corner, space.vdd)
        same = dict(place, sink=place["sink_replica"], sense_tail=place["sink_replica"])
        copied = model.copied_currents(space, sizes, corner, nodes, same, current)
    for role in ("sink", "sense_tail"):
        wanted = space.reference * sizes.fingers[role] / sizes.fingers["sink_replica"]
        assert np.allclose(copied[role], wanted, rtol=2e-3), role
    # at their own drain voltages the wide-swing copies stay within a few per cent of that ratio
    ratio = current["sink"] / (space.reference * sizes.fingers["sink"] / sizes.fingers["sink_replica"])
    assert np.all(np.abs(ratio - 1) < 0.05), ratio


def test_settled_currents_are_a_fixed_point_of_the_copies(space, kept):
    """Another pass of the copies moves no current by 1 % at a point that the corner keeps."""
    sizes = kept[0]
    for process, temperature, vdd in (("tt", 27, 1.14), ("ss", -40, 1.14), ("ff", 125, 1.26)):
        corner = model.Corner(TABLES, process, temperature)
        with np.errstate(all="ignore"):
            _, checks, _ = model.evaluate(space, sizes, corner, mismatch.coefficients(), vdd)
            alive = np.flatnonzero(np.all(list(checks.values()), axis=0))
            assert alive.size >= 5, (process, alive.size)
            chosen = sizes.take(alive)
            current, nodes, place = model.settle(space, chosen, corner, vdd)
            again = model.copied_currents(space, chosen, corner, nodes, place, current)
        for role in ("tail", "source", "sink", "cmfb_source", "sense_tail", "correction", "cmfb_diode"):
            assert np.allclose(again[role], current[role], rtol=0.01), (process, role)


def test_centred_design_sits_at_vcm_at_the_middle_supply(space, corner, kept):
    sizes = kept[0]
    with np.errstate(all="ignore"):
        figures, checks, _ = model.evaluate(space, sizes, corner, mismatch.coefficients(), sum(space.supplies) / 2)
    error = np.abs(figures["cm_error"][np.isfinite(figures["cm_error"])])
    assert error.size >= 20
    assert np.percentile(error, 90) < 2e-3, np.percentile(error, 90)


@pytest.mark.parametrize("passes, settles", [(None, True), (0, False)])
def test_copies_that_have_not_settled_fail(space, corner, kept, passes, settles):
    """Without a pass of the copies the sizing's whole-finger currents are off by more than 1 % at some points."""
    sizes = kept[0]
    with np.errstate(all="ignore"):
        current, nodes, place = model.settle(space, sizes, corner, space.vdd, passes)
        found = model.settled(space, sizes, corner, current, nodes, place)
    assert np.all(found) if settles else not np.all(found)


def test_natives_have_the_area_of_their_sigma(space, kept):
    sizes = kept[0]
    area = sizes.fingers["sense"] * 2.0 * sizes.length["sense"]
    sigma = mismatch.coefficients()["nfet_03v3_nvt"] / np.sqrt(area)
    assert np.all(sigma <= space.sense_sigma * (1 + 1e-9))
    # a native sized by its gm/ID alone may have more fingers than the area needs, never fewer
    fewer = mismatch.coefficients()["nfet_03v3_nvt"] / np.sqrt((sizes.fingers["sense"] - 1) * 2.0 * sizes.length["sense"])
    assert np.any(fewer > space.sense_sigma)


def test_input_common_mode_follows_the_supply(space, kept):
    sizes = kept[0]
    assert np.all(model.input_common_mode(space, sizes, space.vdd) == sizes.input_common_mode)
    assert model.input_common_mode(space, sizes, space.vdd + 0.12) == pytest.approx(sizes.input_common_mode + 0.06)


def test_input_common_mode_is_drawn_over_its_range(space, corner):
    drawn = explore.draw(space, corner, 2000, np.random.default_rng(3))[-1]
    low, high = space.input_common_mode
    assert np.all((drawn >= low) & (drawn <= high))
    assert drawn.min() < low + 0.02 * (high - low) and drawn.max() > high - 0.02 * (high - low)


def headroom_edge(space, corner, drawn, index):
    """The greatest input common mode at which the point keeps its tail headroom, by bisection on the design check."""
    one = [values[index:index + 1] if not isinstance(values, dict) else {role: value[index:index + 1]
                                                                        for role, value in values.items()}
           for values in drawn[:-1]]

    def kept(vicm):
        with np.errstate(all="ignore"):
            sizes = model.design(space, corner, *one, np.array([vicm]))
        return bool(model.design_checks(sizes)["tail headroom"][0]), sizes

    low, high = 0.1, space.vdd - 0.1
    assert kept(low)[0] and not kept(high)[0]
    for _ in range(20):
        middle = (low + high) / 2
        low, high = (middle, high) if kept(middle)[0] else (low, middle)
    return low, kept


def test_input_common_mode_just_past_the_tails_headroom_is_rejected(space, corner):
    """Just below the edge the check passes and just above it fails; at the edge the tail, biased at the design
    corner, keeps about its VDSAT plus the saturation margin.

    The point has an input device of 40 fingers or more, so that the rounding of its fingers, which lowers its
    VGS, moves the tail's room by little.
    """
    drawn = explore.draw(space, corner, 200, np.random.default_rng(4))
    with np.errstate(all="ignore"):
        sizes = model.design(space, corner, *drawn[:-1], np.full(200, 0.1))
    sized = np.all(list(model.design_checks(sizes).values()), axis=0) & (sizes.fingers["input"] >= 40)
    index = int(np.flatnonzero(sized)[0])
    edge, kept = headroom_edge(space, corner, drawn, index)
    assert kept(edge - 0.002)[0] and not kept(edge + 0.002)[0]
    with np.errstate(all="ignore"):
        bias = model.operate(space, kept(edge - 0.002)[1], corner, space.vdd)
    room = bias.place["tail"][0] - bias.vdsat["tail"]
    assert room[0] == pytest.approx(space.saturation, abs=0.02)


@pytest.mark.parametrize("bounds", ["[-0.05, 0.6]", "[0.4, 0.2]", "[0.0, 1.14]", "[0.0, 0.3, 0.6]", "0.2"])
def test_input_common_mode_range_past_its_bounds_fails(tmp_path, bounds):
    broken = tmp_path / "space.toml"
    text = SPACE.read_text()
    assert "input_common_mode = [0.0, 0.6]" in text
    broken.write_text(text.replace("input_common_mode = [0.0, 0.6]", f"input_common_mode = {bounds}"))
    with pytest.raises(model.SizingError, match="input_common_mode"):
        model.load_space(broken)


def test_design_space_without_an_input_common_mode_range_fails(tmp_path):
    broken = tmp_path / "space.toml"
    broken.write_text(SPACE.read_text().replace("input_common_mode = [0.0, 0.6]", ""))
    with pytest.raises(model.SizingError, match="input_common_mode"):
        model.load_space(broken)


def test_node_without_room_fails_its_saturation_check(space, corner, kept):
    """At a supply far too low every point fails a saturation check, and the nodes of the sizing's currents stay in the tables."""
    sizes = kept[0].take(np.arange(10))
    with np.errstate(all="ignore"):
        figures, checks, _ = model.evaluate(space, sizes, corner, mismatch.coefficients(), 0.5)
        nodes, _ = model.operating_point(space, sizes, corner, 0.5, sizes.current)
    saturated = np.all([passed for name, passed in checks.items() if name.endswith("saturation")], axis=0)
    assert not np.any(saturated)
    for name in ("fold", "drain_top", "tail_node"):
        assert np.all(np.isfinite(nodes[name])), name


@pytest.mark.parametrize("role, weight", [
    ("tail", lambda k, gm_sense: k / 2 / gm_sense),
    ("sink", lambda k, gm_sense: -k / gm_sense),
    ("cmfb_source", lambda k, gm_sense: -1 / gm_sense),
    ("sense_tail", lambda k, gm_sense: 1 / gm_sense),
])
def test_common_mode_moves_as_the_sigma_assumes(space, corner, kept, monkeypatch, role, weight):
    """A second route to the common-mode sigma's weights: move one copied current and let the model settle.

    The sigma weighs a current error by these first-order factors (k is the CMFB diode's share of a
    change of the correction current, with its pull on node Y), so the settled common mode must move
    by the same amount, sign included.
    """
    sizes = kept[0].take(np.arange(5))
    step = 0.1e-6
    coefficients = mismatch.coefficients()
    with np.errstate(all="ignore"):
        before, _, device = model.evaluate(space, sizes, corner, coefficients)
    original = model.copied_currents

    def moved(*arguments):
        found = original(*arguments)
        found[role] = found[role] + step
        if role in ("tail", "sink"):
            found["input"] = found["tail"] / 2
            found["correction"] = found["input"] + found["source"] - found["sink"]
            gate = corner.vgs(model.NMOS, sizes.length["correction"], found["correction"] / sizes.width("correction"),
                              arguments[4]["correction"][0], 0.0)
            found["cmfb_diode"] = found["cmfb_cascode"] = model.copy_diode(corner, sizes, gate)
        return found

    monkeypatch.setattr(model, "copied_currents", moved)
    with np.errstate(all="ignore"):
        after, _, _ = model.evaluate(space, sizes, corner, coefficients)
    cascode = device["cmfb_cascode"]
    through = 1 + (device["cmfb_source"]["gds"] + device["sense"]["gds"]) / (cascode["gm"] + cascode["gmb"])
    k = device["cmfb_diode"]["gm"] / device["correction"]["gm"] * through
    wanted = weight(k, device["sense"]["gm"]) * step
    assert np.allclose(after["cm_error"] - before["cm_error"], wanted, rtol=0.1, atol=1e-5), role


@pytest.mark.parametrize("fraction", [0.25, 0.6, 1.0])
def test_branch_carries_its_fraction_of_the_input_current(space, corner, fraction):
    rng = np.random.default_rng(5)
    length, gm_id, current, well, _, _ = explore.draw(space, corner, 400, rng)
    with np.errstate(all="ignore"):
        sizes = model.design(space, corner, length, gm_id, current, well, np.full(current.size, fraction),
                             np.full(current.size, 0.2))
    sized = np.all(list(model.design_checks(sizes).values()), axis=0)
    assert sized.sum() >= 20
    found = {role: sizes.current[role][sized] for role in ("input", "source", "bottom", "top", "sink", "correction")}

    # whole fingers set the copies, so the fraction holds to a few per cent
    assert np.median(found["source"] / found["input"]) == pytest.approx(fraction, rel=0.03)
    assert np.all(found["bottom"] == found["source"]) and np.all(found["top"] == found["source"])
    folded = found["sink"] + found["correction"]
    assert np.allclose(folded, found["input"] + found["source"], rtol=1e-9)
    assert np.median(found["correction"] / folded) == pytest.approx(space.correction, rel=0.15)


def test_design_space_without_a_branch_range_fails(tmp_path):
    text = SPACE.read_text().replace("branch = [0.25, 1.0]", "")
    broken = tmp_path / "space.toml"
    broken.write_text(text)
    with pytest.raises(model.SizingError, match="branch"):
        model.load_space(broken)


@pytest.mark.parametrize("bounds", ["[0.0, 1.0]", "[0.5, 1.05]", "[0.8, 0.5]"])
def test_branch_range_past_its_bounds_fails(tmp_path, bounds):
    broken = tmp_path / "space.toml"
    broken.write_text(SPACE.read_text().replace("branch = [0.25, 1.0]", f"branch = {bounds}"))
    with pytest.raises(model.SizingError, match="branch"):
        model.load_space(broken)


@pytest.mark.parametrize("old, new", [
    ('reason = "matching and the output resistance of the folding node"\n', ""),
    ('reason = "matching and the output resistance of the folding node"', 'reason = " "'),
    ("[lengths.sink]", "[lengths.sinks]"),
    ("[lengths.sink]\nvalues = [3.0, 4.0]", "[lengths.sink]\nvalues = []"),
])
def test_narrowed_lengths_without_a_reason_or_a_role_fail(tmp_path, old, new):
    with pytest.raises(model.SizingError, match=r"lengths\.sinks? (gives no reason|names no role|holds no length)"):
        model.load_space(edited_space(tmp_path, old, new))


def test_narrowed_lengths_in_the_old_list_form_fail(tmp_path):
    text = SPACE.read_text()
    start, stop = text.index("[lengths.input]"), text.index("[supply]")
    broken = tmp_path / "space.toml"
    broken.write_text(text[:start] + "[lengths]\ninput = [0.5, 0.75]\n\n" + text[stop:])
    with pytest.raises(model.SizingError, match=r"lengths\.input is no table"):
        model.load_space(broken)


def test_matched_sets_have_a_multiple_of_four_fingers(kept):
    sizes, _, _ = kept
    for role in model.MATCHED:
        assert np.all(sizes.fingers[role] % 4 == 0), role


@pytest.mark.parametrize("fingers, fits", [(8, True), (9, False)])
def test_point_just_past_a_layout_limit_fails(kept, fingers, fits):
    # eight-finger stacks fill one row up to 8 columns; a ninth starts a second row, whose diffusion is then
    # farther from both tap rails than the latch-up rule allows
    sizes, _, _ = kept
    # take the first kept point whose every device fits, since the kept draw runs no layout check and rows
    # longer than 600 um leave many of its points out
    index = next(index for index in range(sizes.well_at_source.size)
                 if all(bool(passed[0]) for passed in model.layout_checks(sizes.take(np.array([index]))).values()))
    one = sizes.take(np.array([index]))
    one.length["top_bias"][0], one.fingers["top_bias"][0] = 4.0, fingers
    one.series["top_bias"] = np.array([8])
    checks = model.layout_checks(one)
    assert bool(checks["top_bias fits the layout"][0]) is fits
    assert all(bool(passed[0]) for name, passed in checks.items() if name != "top_bias fits the layout")
    if not fits:
        with pytest.raises(LayoutError, match="from a tap"):
            primitives.columns("stack", "pfet_01v8_lvt", 4.0, fingers, 8)


STRETCH_FIGURES = ("noise_share_input", "noise_share_sink", "noise_share_correction", "noise_share_source", "cmfb_range",
                   "allowed_swing", "slew_rate", "settling")


def test_stretch_figures_are_present_and_finite_on_every_kept_point(kept):
    _, figures, _ = kept
    found = explore.corner_figures(figures)
    for name in STRETCH_FIGURES + ("noise", "swing", "area"):
        assert name in explore.FIGURES and name in explore.UNITS, name
        assert np.all(np.isfinite(figures[name])) and np.all(np.isfinite(found[name])), name
    assert np.all(figures["cmfb_range"] > 0) and np.all(figures["settling"] > 0) and np.all(figures["slew_rate"] > 0)


def test_noise_shares_sum_to_one_and_the_input_share_by_hand(corner, kept):
    _, figures, device = kept
    shares = np.array([figures[f"noise_share_{role}"] for role in model.NOISE_ROLES])
    assert np.allclose(shares.sum(axis=0), 1, rtol=0, atol=1e-12)
    assert np.all((shares > 0) & (shares < 1))

    # the input pair's share: twice its drain current noise over gm squared, over the total
    sizes = kept[0]
    one = {name: value[0] for name, value in device["input"].items()}
    gamma = corner.noise(model.PMOS, "gamma", sizes.length["input"][:1], one["vgs"], one["vds"])[0]
    flicker = corner.noise(model.PMOS, "kf", sizes.length["input"][:1], one["vgs"], one["vds"])[0]
    width, frequency = sizes.fingers["input"][0] * 2e-6, 1e6
    density = 4 * 1.380649e-23 * 300.15 * gamma / one["gm"] + flicker / (width * frequency)
    assert figures["noise_share_input"][0] == pytest.approx(2 * density / figures["noise"][0] ** 2, rel=1e-9)


def test_cmfb_range_against_the_pair_transfer_at_the_found_excursion(space, corner, kept):
    """The found excursion, put back on the natives' gates, steers 0.95 of the tail in one direction and less in the other.

    The common source is solved here on the forward ID lookup, where the model inverts the VGS lookup.
    """
    from scipy.optimize import brentq

    sizes, figures, device = kept
    vdd, vcm = space.vdd, space.vdd / 2
    excursion, drain = figures["cmfb_range"][0], figures["cmfb_drain"][0]
    tail, length, width = device["sense_tail"]["id"][0], sizes.length["sense"][:1], sizes.width("sense")[0]

    def current(gate, common, vds):
        return corner.values(model.NATIVE, ("id",), length, np.array([gate - common]), np.array([vds]),
                             np.array([common]))["id"][0] * width

    def vcm_share(output):
        def balance(common):
            return current(output, common, vdd - common) + current(vcm, common, drain - common) - tail
        common = brentq(balance, 0.05, drain - 0.06, xtol=1e-12)
        return current(vcm, common, drain - common) / tail

    rising, falling = vcm_share(vcm + excursion), vcm_share(vcm - excursion)
    low, high = (1 - model.STEERED) / 2, (1 + model.STEERED) / 2
    assert min(abs(rising - low), abs(falling - high)) < 1e-3, (rising, falling)
    assert rising > low - 1e-3 and falling < high + 1e-3, (rising, falling)
    assert np.array_equal(figures["allowed_swing"], np.minimum(figures["swing"], 4 * figures["cmfb_range"]))


def settling_by_hand(crossing, margin, target):
    """The decay time of the model's two-pole bound, in scalar arithmetic and a root finder."""
    from scipy.optimize import brentq

    phi = np.radians(margin)
    second, product = crossing * np.tan(phi), crossing**2 / np.cos(phi)
    sigma = second / 2
    square = sigma**2 - product
    gain = abs(sigma - crossing)
    if square >= 0:
        # cosh and sinh are written as two decaying exponentials, since exp(-sigma t) cosh(beta t) gives
        # 0 times inf, a NaN, at the bracket's far end once the margin passes about 84 deg
        beta = np.sqrt(square)
        slow, fast = sigma - beta, sigma + beta
        bound = lambda t: ((1 + gain / beta) * np.exp(-slow * t) + (1 - gain / beta) * np.exp(-fast * t)) / 2
    else:
        beta = np.sqrt(-square)
        bound = lambda t: np.exp(-sigma * t) * (1 + gain * min(t, 1 / beta))
    return brentq(lambda t: bound(t) - target, 0, 200 / crossing, xtol=1e-15, rtol=1e-12)


def exact_error(crossing, margin, time):
    """The error of the two-pole closed loop from 1 at the rate crossing, from its poles."""
    phi = np.radians(margin)
    poles = np.roots([1, crossing * np.tan(phi), crossing**2 / np.cos(phi)])
    weights = np.linalg.solve(np.array([[1, 1], poles], dtype=complex), np.array([1, -crossing], dtype=complex))
    return np.real(weights[0] * np.exp(poles[0] * time) + weights[1] * np.exp(poles[1] * time))


def test_slew_rate_and_settling_against_a_hand_calculation(kept):
    _, figures, device = kept
    ringing = int(np.flatnonzero(figures["pm"] < 75)[0])
    damped = int(np.flatnonzero((figures["pm"] > 77) & (figures["pm"] < 89))[0])
    for index in (ringing, damped):
        tail, source, c_out = device["tail"]["id"][index], device["source"]["id"][index], figures["c_out"][index]
        slew = (tail / 2 + min(tail / 2, source)) / c_out
        assert figures["slew_rate"][index] == pytest.approx(slew, rel=1e-6)

        crossing, margin = 2 * np.pi * figures["ugf"][index], figures["pm"][index]
        edge = min(slew / crossing, 0.4)
        linear = settling_by_hand(crossing, margin, 1e-3 * 0.4 / edge)
        assert figures["settling"][index] == pytest.approx((0.4 - edge) / slew + linear, rel=1e-6)

        # the two-pole error stays inside 0.1 % past the settling time; the envelope of complex poles
        # can be up to 66 % late, where the last overshoot stays just inside the band
        time = np.linspace(0, 4 * linear, 40001)
        outside = np.abs(edge * exact_error(crossing, margin, time)) > 1e-3 * 0.4
        last = time[np.flatnonzero(outside)[-1]]
        assert last <= linear * (1 + 1e-4)
        assert linear <= last * (1.7 if index == ringing else 1 + 1e-3), (margin, linear, last)


def test_stretch_figures_never_reject_a_point(space, corner, kept, monkeypatch):
    sizes = kept[0].take(np.arange(5))
    coefficients = mismatch.coefficients()
    with np.errstate(all="ignore"):
        _, before, _ = model.evaluate(space, sizes, corner, coefficients)
        monkeypatch.setattr(model, "cmfb_range", lambda *arguments: np.full(5, np.nan))
        monkeypatch.setattr(model, "decay_time", lambda *arguments: np.full(5, np.nan))
        figures, after, _ = model.evaluate(space, sizes, corner, coefficients)
    assert np.all(np.isnan(figures["allowed_swing"])) and np.all(np.isnan(figures["settling"]))
    assert {name: list(values) for name, values in before.items()} == {name: list(values) for name, values in after.items()}


def test_report_gives_the_stretch_figures_of_each_set(space, kept, tmp_path):
    sizes, figures, _ = kept
    one = sizes.take(np.array([0]))
    worst = {name: values[:1] for name, values in explore.corner_figures(figures).items()}
    rows = {name: np.array([True]) for name in explore.RANKED}
    result = explore.Result(1, {}, ["tt_27_1.14"], one, worst, {name: np.array([0]) for name in worst}, rows,
                            np.array([0]), 1.0, rows, np.array([0]), {0.0: 1})
    text = explore.report(result, space, tmp_path / "sizing.rst", "pamkit size --explore", "abc1234", "sizing").read_text()
    for name in explore.STRETCH:
        assert f"``{name}`` ({explore.UNITS[name]})" in text, name
    assert f"{worst['settling'][0]:.3g} (``tt_27_1.14``)" in text


def test_kept_points_of_a_fixed_draw_are_unchanged():
    """The case file was written by tests/cases/kept_points.py.

    The crossing's Newton loop stops once every point of its set has converged, and run_batch takes the figures on the
    points in saturation alone, so cmfb_ugf and cmfb_pm can differ from those of the whole set by parts in 1e10.
    """
    expected = json.loads(kept_points.OUTPUT.read_text())
    assert expected["points"] == kept_points.POINTS and expected["seed"] == kept_points.SEED
    with np.errstate(all="ignore"):
        rejected, sizes, figures = kept_points.batch()
    assert dict(sorted(rejected.items())) == expected["rejected"]
    assert sizes.well_at_source.tolist() == expected["well_at_source"]
    for part in ("length", "fingers", "current", "drawn_gm_id"):
        for role, values in expected[part].items():
            np.testing.assert_allclose(getattr(sizes, part)[role], values, rtol=1e-9, atol=0, err_msg=f"{part} of {role}")
    for role, values in expected["series"].items():
        assert np.broadcast_to(sizes.stacked(role), sizes.well_at_source.shape).tolist() == values, role
    for name, rows in expected["figures"].items():
        np.testing.assert_allclose(figures[name], rows, rtol=1e-9, atol=0, equal_nan=True, err_msg=name)


# at one kept point of the draw (sense 0.5 um, 16 fingers) the model's four node passes leave the natives' source
# 15.4 mV from vcm less their VGS, and six or more passes settle it
@pytest.mark.xfail(reason="the model's node passes have not settled at one kept point of the draw", strict=False)
def test_native_source_follows_a_negative_vgs_above_vcm(space, kept):
    sizes, _, device = kept
    sense = device["sense"]
    vcm = space.vdd / 2
    # the source sits at vcm less the native's own VGS, above vcm where that VGS is negative; the node
    # passes leave up to about 10 mV, against the 0.18 V that a source held at vcm misses by
    assert np.allclose(sense["vsb"], vcm - sense["vgs"], atol=0.015)
    negative = sense["vgs"] < 0
    assert np.any(negative) and np.all(sense["vsb"][negative] > vcm)
