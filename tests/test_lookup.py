import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from pamkit.lut import lookup
from tests import synthetic

GRID = {
    "l": [0.5, 1.0, 2.0],
    "vgs": np.round(np.arange(0.0, 1.0001, 0.1), 6),
    "vds": np.round(np.arange(0.1, 0.5001, 0.1), 6),
    "vsb": np.round(np.arange(0.0, 0.4001, 0.1), 6),
}

# gm/ID rises to 25 S/A at VGS = 0.3 V and falls to 10.3 S/A at 1 V
PEAKED = synthetic.Polynomial(gate=(-14.0, 22.3, 9.0, -10.0), cross=(0.0, -0.5, 0.0))


@pytest.fixture(scope="module")
def table():
    return synthetic.table(GRID)


@pytest.fixture(scope="module")
def peaked():
    return synthetic.table(GRID, PEAKED)


def scattered(count, seed=3):
    rng = np.random.default_rng(seed)
    return (
        rng.choice(GRID["l"], count),
        rng.uniform(0.0, 1.0, count),
        rng.uniform(0.1, 0.5, count),
        rng.uniform(0.0, 0.4, count),
    )


def test_hermite_is_exact_for_a_cubic(table):
    length, vgs, vds, vsb = scattered(500)
    wanted = synthetic.Polynomial().conductances(vgs, vds, vsb)
    for name in ("id", "gm", "gds", "gmb"):
        found = table.lookup(name, length, vgs, vds, vsb)
        assert np.max(np.abs(found / wanted[name] - 1)) < 1e-10, name


def test_the_older_lookups_are_not_exact(table):
    length, vgs, vds, vsb = scattered(500)
    wanted = synthetic.Polynomial().conductances(vgs, vds, vsb)["id"]
    for method in ("linear", "pchip"):
        found = table.lookup("id", length, vgs, vds, vsb, method=method)
        assert np.max(np.abs(found / wanted - 1)) > 1e-3, method


def test_linear_matches_scipy(table):
    length, vgs, vds, vsb = scattered(200)
    axes = [np.asarray(GRID[axis]) for axis in ("vgs", "vds", "vsb")]
    row = np.searchsorted(GRID["l"], length)
    found = table.lookup("gm", length, vgs, vds, vsb, method="linear")
    for index in range(len(GRID["l"])):
        chosen = row == index
        reference = RegularGridInterpolator(axes, table["gm"][index])(np.column_stack([vgs, vds, vsb])[chosen])
        assert np.allclose(found[chosen], reference, rtol=1e-12, atol=0)


def test_pchip_matches_scipy_on_the_knots_of_vds_and_vsb(table):
    vgs = np.linspace(0.0, 1.0, 301)
    for vds, vsb in ((0.1, 0.0), (0.3, 0.2), (0.5, 0.4)):
        line = table["id"][1, :, GRID["vds"].tolist().index(vds), GRID["vsb"].tolist().index(vsb)]
        reference = PchipInterpolator(GRID["vgs"], line)(vgs)
        found = table.lookup("id", 1.0, vgs, vds, vsb, method="pchip")
        assert np.allclose(found, reference, rtol=1e-12, atol=0)


def test_pchip_matches_scipy_on_a_line_with_a_turn():
    knots = np.arange(6.0)
    values = np.array([0.0, 2.0, 1.0, 1.0, 3.0, 2.5])
    for line in (values, values[::-1]):
        array = line.reshape(1, 6, 1, 1)
        cells = [lookup.locate(knots, np.linspace(0, 5, 41), "vgs", "raise")]
        zero = np.zeros(41, dtype=int)
        flat = lookup.Cell(zero, zero, np.zeros(41), np.ones(41), np.zeros(41, dtype=bool))
        found = lookup.pchip(array, zero, cells + [flat, flat])
        assert np.allclose(found, PchipInterpolator(knots, line)(np.linspace(0, 5, 41)), rtol=0, atol=1e-12)


def test_arguments_broadcast(table):
    found = table.lookup("id", 1.0, np.array([[0.2], [0.4], [0.6]]), np.array([0.1, 0.2, 0.3, 0.4]), 0.0)
    assert found.shape == (3, 4)
    assert found[1, 2] == pytest.approx(table.lookup("id", 1.0, 0.4, 0.3, 0.0), rel=1e-14)


def test_knots_return_the_table(table):
    assert table.lookup("id", 2.0, 0.3, 0.2, 0.1) == pytest.approx(table["id"][2, 3, 1, 1], rel=1e-12)
    assert table.lookup("cgg", 2.0, 0.3, 0.2, 0.1) == pytest.approx(table["cgg"][2, 3, 1, 1], rel=1e-12)
    assert table.lookup("gm", 2.0, 1.0, 0.5, 0.4) == pytest.approx(table["gm"][2, 10, 4, 4], rel=1e-12)


@pytest.mark.parametrize("axis, value", [("vgs", 1.01), ("vgs", -0.01), ("vds", 0.09), ("vds", 0.51), ("vsb", 0.41)])
def test_point_outside_the_grid_raises(table, axis, value):
    point = {"vgs": 0.5, "vds": 0.3, "vsb": 0.2, axis: value}
    with pytest.raises(ValueError, match=f"{axis} = {value:g} V is outside"):
        table.lookup("id", 1.0, point["vgs"], point["vds"], point["vsb"])


def test_point_outside_gives_nan_when_asked(table):
    found = table.lookup("gm", 1.0, [0.5, 1.2, 0.5], [0.3, 0.3, 0.05], 0.2, outside="nan")
    assert np.isfinite(found[0]) and np.isnan(found[1]) and np.isnan(found[2])


@pytest.mark.parametrize("outside", ["raise", "nan"])
def test_length_off_the_table_always_raises(table, outside):
    with pytest.raises(ValueError, match="l = 0.75 um is not one of the table's lengths"):
        table.lookup("id", [1.0, 0.75], 0.5, 0.3, 0.2, outside=outside)


def test_unknown_quantity_method_or_mode_raises(table):
    with pytest.raises(ValueError, match="no quantity 'beta'"):
        table.lookup("beta", 1.0, 0.5, 0.3, 0.2)
    with pytest.raises(ValueError, match="method = 'spline'"):
        table.lookup("id", 1.0, 0.5, 0.3, 0.2, method="spline")
    with pytest.raises(ValueError, match="outside = 'clip'"):
        table.lookup("id", 1.0, 0.5, 0.3, 0.2, outside="clip")


def test_vgs_by_current_density_inverts_the_id_lookup(table):
    # near the ends of the VGS axis a neighbouring VDS or VSB line may not reach the same current
    length, vgs, vds, vsb = scattered(300, seed=5)
    keep = (vgs > 0.05) & (vgs < 0.95)
    density = table.lookup("id", length, vgs, vds, vsb)
    found = table.vgs(length[keep], vds[keep], vsb[keep], jd=density[keep])
    assert np.max(np.abs(found - vgs[keep])) < 2e-4


def test_vgs_tables_hold_exact_solutions_at_their_knots(peaked):
    axis, values = peaked.inverse["ln_jd"]
    solved = np.argwhere(np.isfinite(values[..., 0]))
    length, knot, drain, body = solved[::97].T
    vgs = values[length, knot, drain, body, 0]
    current = peaked.lookup("id", np.asarray(GRID["l"])[length], vgs, GRID["vds"][drain], GRID["vsb"][body])
    assert np.allclose(np.log(current), axis[knot], rtol=0, atol=1e-10)
    axis, values = peaked.inverse["gm_id"]
    solved = np.argwhere(np.isfinite(values[..., 0]))
    length, knot, drain, body = solved[::97].T
    point = (np.asarray(GRID["l"])[length], values[length, knot, drain, body, 0], GRID["vds"][drain], GRID["vsb"][body])
    gm_id = peaked.lookup("gm", *point) / peaked.lookup("id", *point)
    assert np.allclose(gm_id, axis[knot], rtol=0, atol=1e-9)


def test_vgs_by_gm_id_takes_the_falling_side(peaked):
    # 25 - 30 (VGS - 0.3)^2 = gm/ID at VDS and VSB where the cross terms vanish
    for gm_id in (23.0, 12.0):
        found = peaked.vgs(1.0, 0.3, 0.0, gm_id=gm_id)
        assert found == pytest.approx(0.3 + np.sqrt((25 - gm_id) / 30), abs=2e-4)


def test_vgs_by_gm_id_above_the_peak_is_outside(peaked):
    with pytest.raises(ValueError, match="gm_id = 26 S/A is outside"):
        peaked.vgs(1.0, 0.3, 0.0, gm_id=26.0)
    with pytest.raises(ValueError, match="gm_id = 9 S/A is outside"):
        peaked.vgs(1.0, 0.3, 0.0, gm_id=9.0)
    assert np.isnan(peaked.vgs(1.0, 0.3, 0.0, gm_id=[26.0, 12.0], outside="nan")[0])


def test_vgs_needs_exactly_one_target(table):
    with pytest.raises(ValueError, match="exactly one of gm_id and jd"):
        table.vgs(1.0, 0.3, 0.0)
    with pytest.raises(ValueError, match="exactly one of gm_id and jd"):
        table.vgs(1.0, 0.3, 0.0, gm_id=10.0, jd=1.0)


def test_vgs_of_a_current_that_is_not_positive_is_outside(table):
    with pytest.raises(ValueError, match="jd = 0 A/m is outside"):
        table.vgs(1.0, 0.3, 0.0, jd=0.0)


@pytest.mark.parametrize("samples, first", [([1, 3, 2, 4, 3, 2, 1], 3), ([1, 4, 2, 3, 2, 1], 3), ([5, 4, 3], 0)])
def test_falling_run_starts_at_the_upper_maximum(samples, first):
    start, end = lookup.run_bounds(np.array([samples], dtype=float), rising=False)
    assert (start[0], end[0]) == (first, len(samples) - 1)


@pytest.mark.parametrize("samples, first", [([3, 1, 2, 4], 1), ([1, 3, 2, 4], 2), ([1, 2, 3], 0)])
def test_rising_run_ends_at_the_top(samples, first):
    start, end = lookup.run_bounds(np.array([samples], dtype=float), rising=True)
    assert (start[0], end[0]) == (first, len(samples) - 1)


def test_differences_use_only_finite_neighbours():
    line = np.array([[np.nan, 1.0, 4.0, 9.0, 16.0, np.nan]])
    found = lookup.difference(line, 1.0, 1)
    assert np.isnan(found[0, 0]) and np.isnan(found[0, 5])
    assert np.allclose(found[0, 1:5], [2.0, 4.0, 6.0, 8.0])


def test_many_quantities_agree_with_single_lookups(table):
    length, vgs, vds, vsb = scattered(50, seed=9)
    for method in lookup.METHODS:
        found = table.lookup_many(("gds", "id", "cgg", "vdsat"), length, vgs, vds, vsb, method=method)
        for name, values in found.items():
            assert np.array_equal(values, table.lookup(name, length, vgs, vds, vsb, method=method)), (method, name)
