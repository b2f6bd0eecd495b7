"""The model's DC gain and unity-gain frequency against ngspice on the schematic of the chosen point, tt and 27 C."""

import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pamkit import block
from pamkit.sizing import mismatch, model, refine
from tests.decks import bench_deck, figures

ROOT = Path(__file__).parents[1]
TABLES = Path(os.environ.get("PAMKIT_LUT", ROOT / "build" / "lut"))
GAIN_DB = 1.0
UGF = 0.10


def schematic_space():
    """The design space with no wiring, as the schematic that the benches here run carries none."""
    space = model.load_space(ROOT / "designs" / "ota-space.toml")
    space.wiring = {node: 0.0 for node in space.wiring}
    return space


def chosen_sizes():
    sizes, well_at_source = block.load(ROOT / "designs" / "ota.toml")
    input_common_mode, _ = block.load_bench(ROOT / "designs" / "ota.toml")
    with open(ROOT / "designs" / "ota.toml", "rb") as handle:
        current = {role: float(values["current"]) for role, values in tomllib.load(handle)["role"].items()}
    return refine.model_sizes(sizes, current, well_at_source, input_common_mode)


@pytest.mark.parametrize("vdd", [1.14, 1.26])
def test_gain_and_unity_gain_frequency_agree_with_ngspice(tmp_path, vdd):
    space = schematic_space()
    with np.errstate(all="ignore"):
        found, checks, _ = model.evaluate(space, chosen_sizes(), model.Corner(TABLES, "tt", 27), mismatch.coefficients(), vdd)
    assert all(bool(passed[0]) for passed in checks.values())
    simulated = figures(tmp_path, "loop", bench_deck("loop", "tt", 27, vdd))
    assert abs(found["dc_gain"][0] - simulated["dc_gain_db"]) <= GAIN_DB, (found["dc_gain"][0], simulated["dc_gain_db"])
    assert found["ugf"][0] / 1e6 == pytest.approx(simulated["ugf_mhz"], rel=UGF)


CMFB_GAIN_DB = 4.0


# the model's CMFB loop gain at 10 Hz in the fixture's unity feedback, which its cmfb_gain rule holds, against the
# cmloop bench's at the coldest, slowest point, where the tail nears its knee and the gain is least
def test_fixture_cmfb_gain_agrees_with_ngspice(tmp_path):
    space = schematic_space()
    with np.errstate(all="ignore"):
        found, checks, _ = model.evaluate(space, chosen_sizes(), model.Corner(TABLES, "ss", -40), mismatch.coefficients(),
                                          1.14)
    simulated = figures(tmp_path, "cmloop", bench_deck("cmloop", "ss", -40, 1.14))
    assert abs(found["cmfb_gain"][0] - simulated["dc_gain_db"]) <= CMFB_GAIN_DB, (found["cmfb_gain"][0],
                                                                                  simulated["dc_gain_db"])
