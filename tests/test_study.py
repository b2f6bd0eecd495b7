import numpy as np
import pytest

from pamkit import report
from pamkit.lut import study
from pamkit.lut.build import table_path
from tests import synthetic

COARSE = {"l": [1.0], "vgs": np.round(np.arange(0.0, 1.0001, 0.05), 6), "vds": [0.5, 0.6, 0.7], "vsb": [0.0, 0.1]}
FINE = {"l": [1.0], "vgs": np.round(np.arange(0.0, 1.0001, 0.005), 6), "vds": [0.6], "vsb": [0.0]}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    root = tmp_path_factory.mktemp("lut")
    synthetic.table(COARSE).save(table_path(root, "nfet_01v8_lvt", "tt", 27))
    synthetic.table(FINE, noise=False).save(table_path(root, "nfet_01v8_lvt", "tt", 27, fine=True))
    return root


def test_hermite_is_exact_on_a_cubic_and_the_others_are_not(tables):
    result = study.compare("nfet_01v8_lvt", tables)
    errors = result["errors"]
    assert len(result["vgs"]) == 201
    assert np.max(np.abs(errors[("id", "hermite")])) < 1e-10
    assert np.max(np.abs(errors[("gm", "hermite")])) < 1e-10
    assert np.max(np.abs(errors[("id", "linear")])) > 1e-3
    assert np.max(np.abs(errors[("id", "pchip")])) > 1e-6
    assert np.nanmax(np.abs(errors[("vgs_jd", "hermite")])) < 1e-5
    assert np.nanmax(np.abs(errors[("vgs_jd", "linear")])) > 1e-4


def test_errors_vanish_at_the_coarse_knots(tables):
    result = study.compare("nfet_01v8_lvt", tables)
    knots = np.isin(np.round(result["vgs"], 6), COARSE["vgs"])
    for method in study.METHODS:
        assert np.max(np.abs(result["errors"][("id", method)][knots])) < 1e-12, method


@pytest.mark.parametrize("errors", [[0.1, 0.3, 0.9], [0.3, 0.1, 0.9]])
def test_region_table_takes_the_largest_above_the_peak(errors):
    names = [(name, method) for name in ("id", "gm", "vgs_jd", "vgs_gm_id") for method in study.METHODS]
    result = {
        "gm_id": np.array([25.0, 24.0, 30.0]),
        "above_peak": np.array([True, True, False]),
        "errors": {name: np.array(errors) for name in names},
    }
    rows = study.region_table({"nfet_01v8_lvt": result})
    weak = [cells for key, region, count, cells in rows if region == "weak"][0]
    assert weak[("id", "hermite")] == pytest.approx(0.3)
    assert [count for key, region, count, cells in rows] == [2, 0, 0]


def test_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such table file"):
        study.compare("nfet_01v8_lvt", tmp_path)


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(report.ReportError, match="commit"):
        report.commit(tmp_path)
