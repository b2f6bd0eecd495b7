import pytest

from pamkit import kit
from pamkit.layout import wires
from pamkit.layout.canvas import LayoutError


def test_one_milliampere_on_met1_against_hand_calculation():
    # hand calculation: 1 mA / 2.8 mA/um = 0.357 um, rounded up to the 5 nm grid
    assert wires.least_width("met1", 1e-3) == 360


@pytest.mark.parametrize("layer, current, least", [
    ("met1", 10e-3, 3575),
    ("met2", 10e-3, 3575),
    ("met3", 10e-3, 1475),
    ("met4", 10e-3, 1475),
])
def test_density_binds_above_minimum_width(layer, current, least):
    assert least > kit.rule(f"{layer}_width")
    assert wires.least_width(layer, current) == least
    wires.check_width(layer, least, current, "vdd")
    with pytest.raises(LayoutError, match="too narrow"):
        wires.check_width(layer, least - kit.GRID, current, "vdd")


def test_exact_multiple_of_the_grid_is_not_rounded_up():
    assert wires.least_width("met1", 2.8e-3) == 1000
    assert wires.least_width("met3", 6.8e-3) == 1000


def test_refusal_names_net_layer_width_current_and_least_width():
    with pytest.raises(LayoutError) as raised:
        wires.check_width("met3", 1470, 10e-3, "tail")
    message = str(raised.value)
    for part in ("tail", "met3", "1470 nm", "10 mA", "1475 nm"):
        assert part in message


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
@pytest.mark.parametrize("current", [0, 1e-6])
def test_small_current_gives_minimum_width(layer, current):
    least = kit.rule(f"{layer}_width")
    assert wires.least_width(layer, current) == least
    wires.check_width(layer, least, current, "bias")


@pytest.mark.parametrize("cut, current, count", [
    ("via", 0.87e-3, 3),
    ("via", 0.871e-3, 4),
    ("mcon", 0.72e-3, 2),
    ("mcon", 0.7201e-3, 3),
    ("via2", 4.8e-3, 10),
    ("via2", 4.81e-3, 11),
    ("via3", 0.48e-3, 1),
    ("via3", 0.49e-3, 2),
])
def test_cut_count_at_and_past_a_whole_number(cut, current, count):
    assert wires.least_cuts(cut, current) == count


def test_no_current_still_needs_one_cut():
    assert wires.least_cuts("mcon", 0) == 1


def test_li_is_refused_for_want_of_a_limit():
    with pytest.raises(LayoutError, match="no current density limit for li"):
        wires.least_width("li", 1e-3)


@pytest.mark.parametrize("call", [
    lambda: wires.least_width("met6", 1e-3),
    lambda: wires.least_width("poly", 1e-3),
    lambda: wires.least_cuts("licon", 1e-3),
    lambda: wires.least_cuts("met1", 1e-3),
    lambda: wires.check_width("met9", 1000, 1e-3, "out"),
])
def test_unknown_layer_fails(call):
    with pytest.raises(LayoutError):
        call()


@pytest.mark.parametrize("current", [-1e-3, -1e-12])
def test_negative_current_fails(current):
    with pytest.raises(LayoutError, match="negative"):
        wires.least_width("met1", current)
    with pytest.raises(LayoutError, match="negative"):
        wires.least_cuts("via", current)


@pytest.mark.parametrize("current", ["1e-3", None, True, float("nan"), float("inf")])
def test_non_number_current_fails(current):
    with pytest.raises(LayoutError, match="not a number"):
        wires.least_width("met1", current)
    with pytest.raises(LayoutError, match="not a number"):
        wires.least_cuts("via", current)


def test_non_number_width_fails():
    with pytest.raises(LayoutError, match="not a number"):
        wires.check_width("met1", "360", 1e-3, "out")


def test_metal_5_and_via4_at_and_just_past_their_limits():
    # 10.17 mA/um and 2.49 mA a cut, from the kit's technology LEF
    at_width = 1.6 * 10.17e-3
    assert wires.least_width("met5", at_width) == 1600
    assert wires.least_width("met5", at_width * 1.001) == 1605
    assert wires.least_cuts("via4", 2.49e-3) == 1
    assert wires.least_cuts("via4", 2.4901e-3) == 2
