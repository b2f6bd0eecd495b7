from pathlib import Path

import numpy as np
import pytest

from pamkit.sizing import choose, explore, model, refine

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
SPACE = ROOT / "designs" / "ota-space.toml"


def point():
    sizes = {role: (1.0, 10, 1) for role in model.ROLES}
    sizes.update(correction=(0.75, 43, 1), cmfb_diode=(0.75, 11, 1), cmfb_cascode=(1.0, 22, 1), tail=(3.0, 350, 1))
    current = {role: 1e-6 for role in model.ROLES}
    current["tail"] = 50e-6
    return refine.Point(0, sizes, current, False, 0.2, {})


@pytest.mark.parametrize("name, found", [("ss_125_1.14", ("ss", 125, 1.14)), ("ff_-40_1.26", ("ff", -40, 1.26))])
def test_corner_names_are_read(name, found):
    assert refine.corner_of(name) == found


@pytest.mark.parametrize("name", ["ss_125", "ss_hot_1.14", ""])
def test_garbled_corner_name_fails(name):
    with pytest.raises(refine.RefineError):
        refine.corner_of(name)


def test_cmfb_knob_keeps_the_diode_ratio_and_the_tail_its_current_per_finger():
    sizes, current = refine.resized(point(), {"cmfb": 1.2, "tail": 1.04})
    # 43 x 1.2 = 51.6 and 11 x 1.2 = 13.2: the ratio moves only by the rounding to whole fingers
    assert sizes["correction"][1] == 52 and sizes["cmfb_diode"][1] == 13 and sizes["cmfb_cascode"][1] == 26
    assert sizes["tail"][1] == 364
    assert current["tail"] == pytest.approx(50e-6 * 364 / 350)
    assert current["correction"] == 1e-6
    untouched = set(model.ROLES) - {"correction", "cmfb_diode", "cmfb_cascode", "tail"}
    assert all(sizes[role] == point().sizes[role] for role in untouched)


def test_no_knob_scales_below_one_finger_or_a_matched_set_below_four():
    base = point()
    base.sizes.update(sense=(0.9, 4, 1), bottom=(1.0, 1, 1), top=(1.0, 1, 1))
    sizes, _ = refine.resized(base, {"sense": 0.4, "cascodes": 0.75})
    assert sizes["sense"][1] == 4
    assert sizes["bottom"][1] == sizes["top"][1] == 1


def pareto(tmp_path, least_first):
    """A Pareto file at the limits with two points, the one with the greater least part first or second."""
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    good = {"dc_gain": 52.0, "ugf": 21.0, "pm": 70.0, "cmfb_pm": 52.0, "supply_current": 140.0, "offset": 5.0, "cm_error": 17.0, "cmfb_gain": 30.0}
    poor = dict(good, dc_gain=50.5)
    order = [poor, good] if least_first else [good, poor]
    arrays = {"corners": np.array(["tt_27_1.14", "ss_125_1.14"]), "well_at_source": np.zeros(0, dtype=bool),
              "limit_well_at_source": np.zeros(2, dtype=bool), "limit_input_common_mode": np.array([0.3, 0.2])}
    for name in explore.FIGURES:
        arrays[f"limit_worst_{name}"] = np.array([values.get(name, 0.0) for values in order])
        arrays[f"limit_corner_{name}"] = np.array([1, 0])
    for role in model.ROLES:
        arrays[f"limit_length_{role}"] = np.array([1.0, 1.0])
        arrays[f"limit_fingers_{role}"] = np.array([4, 8])
        arrays[f"limit_series_{role}"] = np.array([1, 1])
        arrays[f"limit_current_{role}"] = np.array([1e-6, 2e-6])
    path = tmp_path / "pareto.npz"
    np.savez(path, **arrays)
    return choose.load(path), limits, space


@pytest.mark.parametrize("least_first", [True, False])
def test_points_go_in_order_of_their_least_part_in_either_order(tmp_path, least_first):
    data, limits, space = pareto(tmp_path, least_first)
    found = refine.points_of(data, limits, space, 2)
    assert [point.index for point in found] == ([1, 0] if least_first else [0, 1])
    assert found[0].sizes["tail"][1] == (8 if least_first else 4)
    assert found[0].weak["ugf"] == ("tt_27_1.14" if least_first else "ss_125_1.14")
    assert found[0].input_common_mode == (0.2 if least_first else 0.3)


def test_pareto_file_without_the_input_common_mode_fails(tmp_path):
    data, limits, space = pareto(tmp_path, True)
    del data["limit_input_common_mode"]
    with pytest.raises(choose.ChooseError, match="input common mode"):
        refine.points_of(data, limits, space, 2)


@pytest.mark.parametrize("scale, leg, replica", [(0.5, 2, 18), (0.75, 3, 28), (1.0, 4, 37)])
def test_legs_keep_whole_fingers_and_their_replicas_follow(scale, leg, replica):
    base = point()
    base.sizes.update(leg_tail=(4.0, 4, 1), tail_replica=(3.0, 37, 1))
    sizes, _ = refine.resized(base, {"legs": scale})
    assert sizes["leg_tail"][1] == leg and sizes["tail_replica"][1] == replica


def test_branch_knob_keeps_the_correction_part_of_the_folded_current():
    base = point()
    base.sizes.update(source=(3.0, 40, 1), sink=(3.0, 72, 1), correction=(0.75, 24, 1))
    base.current.update(input=20e-6, source=10e-6, sink=22.5e-6, correction=7.5e-6)
    sizes, current = refine.resized(base, {"branch": 0.5})

    # hand calculation: the branch falls from 10 to 5 uA, the folded current from 30 to 25 uA, by 5/6
    assert sizes["source"][1] == 20 and current["source"] == pytest.approx(5e-6)
    assert sizes["sink"][1] == 60 and current["sink"] == pytest.approx(22.5e-6 * 60 / 72)
    assert sizes["correction"][1] == 20
    assert sizes["input"] == base.sizes["input"] and sizes["bottom"] == base.sizes["bottom"]


@pytest.mark.parametrize("scale, fingers", [(1.1, 48), (1.15, 52), (1.3, 56)])
def test_matched_sets_keep_a_multiple_of_four_fingers(scale, fingers):
    base = point()
    base.sizes["input"] = (0.5, 44, 1)
    sizes, _ = refine.resized(base, {"input": scale})
    # 44 x 1.1 = 48.4, 44 x 1.15 = 50.6 and 44 x 1.3 = 57.2, each to the nearest multiple of four
    assert sizes["input"][1] == fingers


@pytest.mark.parametrize("least_first", [True, False])
def test_chosen_input_common_mode_reaches_the_benches(tmp_path, least_first):
    """The choice writes the point's input common mode with the supply it holds at, and the bench parameters follow."""
    from pamkit import block

    data, limits, space = pareto(tmp_path, least_first)
    path = choose.write(data, *choose.choose(data, limits, space), tmp_path / "ota.toml", "test", space, limits)
    assert block.load_bench(path) == ((0.2, 1.14) if least_first else (0.3, 1.14))
    text = block.write_bench(path, tmp_path / "ota_bench.spice").read_text()
    assert f".param shift={-0.37 if least_first else -0.27:g}\n" in text


@pytest.mark.parametrize("least_first", [True, False])
def test_refined_point_names_its_set(tmp_path, least_first):
    data, limits, space = pareto(tmp_path, least_first)
    found = refine.points_of(data, limits, space, 1)[0]
    assert found.from_set == "the Pareto set at the limits"
    outcome = refine.Outcome(found, True, found.sizes, found.current, {"dc_gain": 55.0}, {"dc_gain": "ss_125_1.14"},
                             {"dc_gain": 1.2}, 4)
    text = refine.write(outcome, tmp_path / "ota.toml", "test", 4, 1, 1.14).read_text()
    assert f"# Point {found.index} of the Pareto set at the limits, resized" in text
    assert "common-mode spread" not in text
