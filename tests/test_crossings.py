"""The judgement of benches/crossings.py: the worst run of each row, a figure just past its limit, a missing figure."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = {"dc_gain": ("loop", "dc_gain_db", "min", 50.0), "supply_current": ("supply", "idd_ua", "max", 150.0)}
A, B = ("loop", "sf", 125, 1.14), ("loop", "fs", 125, 1.14)
C, D = ("supply", "sf", -40, 1.26), ("supply", "fs", 125, 1.26)


def test_limits_are_read_from_the_specification():
    rows = crossings.limits()
    assert rows["dc_gain"] == ("loop", "dc_gain_db", "min", 50.0)
    assert rows["supply_current"] == ("supply", "idd_ua", "max", 150.0)
    assert rows["cmfb_pm"][:3] == ("cmloop", "pm_deg", "min")
    assert rows["cmfb_pm_held"][:3] == ("cmheld", "pm_deg", "min")


@pytest.mark.parametrize("swap", [False, True])
def test_worst_run_in_either_order(swap):
    gains, currents = (51.0, 50.2), (140.0, 149.0)
    if swap:
        gains, currents = gains[::-1], currents[::-1]
    printed = {A: {"dc_gain_db": gains[0]}, B: {"dc_gain_db": gains[1]},
               C: {"idd_ua": currents[0]}, D: {"idd_ua": currents[1]}}
    found = crossings.judge(printed, ROWS)
    assert found["dc_gain"][:3] == (True, B if not swap else A, 50.2)
    assert found["supply_current"][:3] == (True, D if not swap else C, 149.0)


@pytest.mark.parametrize("gain, current, held", [(50.0, 150.0, (True, True)), (49.99, 150.01, (False, False))])
def test_just_at_and_just_past_each_limit(gain, current, held):
    printed = {A: {"dc_gain_db": 52.0}, B: {"dc_gain_db": gain}, C: {"idd_ua": 140.0}, D: {"idd_ua": current}}
    found = crossings.judge(printed, ROWS)
    assert (found["dc_gain"][0], found["supply_current"][0]) == held


def test_a_run_without_its_figure_fails_the_row():
    printed = {A: {"dc_gain_db": 55.0}, B: {}, C: {"idd_ua": 140.0}, D: {"idd_ua": 141.0}}
    found = crossings.judge(printed, ROWS)
    assert found["dc_gain"] == (False, A, 55.0, 1)
    assert found["supply_current"][0]
    assert crossings.judge({}, ROWS)["dc_gain"][0] is False
