import io
import os
from pathlib import Path

import numpy as np

from pamkit import kit
from pamkit.checks import lookup as check
from pamkit.lut.build import coarse_grid

CASES = Path(__file__).parent / "cases"
ROOT = Path(os.environ.get("PAMKIT_LUT", Path(__file__).parents[1] / "build" / "lut"))


def test_points_cover_the_sizing_region():
    points = check.read_points(CASES / "lookup_points.csv")
    for key in kit.DEVICES:
        for corner, temperature in (("tt", 27), ("ss", -40), ("ff", 125)):
            chosen = [point.values for point in points if (point.device, point.corner, point.temperature) == (key, corner, temperature)]
            assert len(chosen) == 100, (key, corner)
            gm_id = np.array([values["gm"] / values["id"] for values in chosen])
            assert gm_id.min() >= 5 and gm_id.max() <= 25
            assert all(values["vds"] >= values["vdsat"] + 0.05 for values in chosen)
            assert all(0 <= values["vsb"] <= 1.0 for values in chosen)
        lengths = {point.values["l"] for point in points if point.device == key}
        assert lengths == set(coarse_grid(key).lengths)


def test_lookups_meet_ngspice_at_every_point():
    out = io.StringIO()
    status = check.main(ROOT, CASES / "lookup_points.csv", CASES / "lookup_misses.txt", out)
    print(out.getvalue())
    assert status == 0, out.getvalue()
