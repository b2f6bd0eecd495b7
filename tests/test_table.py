import json
import zipfile

import numpy as np
import pytest

from pamkit import kit
from pamkit.lut import build
from pamkit.lut.table import FORMAT, Table, TableError
from tests import synthetic


def small_table(noise=True):
    return synthetic.table(noise=noise)


def write_arrays(path, header, arrays):
    np.savez(path, header=np.array(json.dumps(header)), **arrays)


def arrays_of(table):
    arrays = dict(table.grid)
    arrays.update(table.data)
    if table.noise_vds is not None:
        arrays["noise_vds"] = table.noise_vds
    for kind, (axis, values) in table.inverse.items():
        arrays[f"{kind}_axis"] = axis
        arrays[f"vgs_by_{kind}"] = values
    return arrays


def saved_header(table):
    return dict(table.header, format=FORMAT, noise=table.noise_vds is not None)


def rewritten(tmp_path, change):
    """A table file written straight from a small table's header and arrays after change edits them."""
    table = small_table()
    header, arrays = saved_header(table), arrays_of(table)
    change(header, arrays)
    path = tmp_path / "t.npz"
    write_arrays(path, header, arrays)
    return path


def test_round_trip(tmp_path):
    path = small_table().save(tmp_path / "t.npz")
    table = Table.load(path)
    assert table.shape == (2, 3, 2, 2)
    assert table["gamma"].shape == (2, 3, 3)
    assert table.header["noise"] is True
    assert table.index("vgs", 0.05) == 1


def test_table_without_noise_round_trips(tmp_path):
    table = Table.load(small_table(noise=False).save(tmp_path / "t.npz"))
    assert table.noise_vds is None
    assert "gamma" not in table.data


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such table file"):
        Table.load(tmp_path / "none.npz")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"\x00\x01 not a table" * 50)
    with pytest.raises(TableError, match=f"{path}: not a readable table file"):
        Table.load(path)


def test_truncated_file_fails(tmp_path):
    path = small_table().save(tmp_path / "t.npz")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="not a readable table file"):
        Table.load(path)


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "t.npz"
    np.savez(path, **arrays_of(small_table()))
    with pytest.raises(TableError, match="has no header"):
        Table.load(path)


def test_header_missing_a_key_fails(tmp_path):
    path = rewritten(tmp_path, lambda header, arrays: header.pop("ngspice"))
    with pytest.raises(TableError, match="lacks ngspice"):
        Table.load(path)


def test_unreadable_header_fails(tmp_path):
    path = tmp_path / "t.npz"
    np.savez(path, header=np.array("{not json"), **arrays_of(small_table()))
    with pytest.raises(TableError, match="header is not readable"):
        Table.load(path)


def test_wrong_shape_fails(tmp_path):
    path = rewritten(tmp_path, lambda header, arrays: arrays.update(cgd=arrays["cgd"][:, :, :1, :]))
    with pytest.raises(TableError, match=r"cgd has shape \(2, 3, 1, 2\) where \(2, 3, 2, 2\)"):
        Table.load(path)


def test_wrong_noise_shape_fails(tmp_path):
    path = rewritten(tmp_path, lambda header, arrays: arrays.update(kf=arrays["kf"][:, :, :2]))
    with pytest.raises(TableError, match="kf has shape"):
        Table.load(path)


def test_text_in_place_of_numbers_fails(tmp_path):
    path = rewritten(tmp_path, lambda header, arrays: arrays.update(cdd=np.full((2, 3, 2, 2), "x")))
    with pytest.raises(TableError, match="cdd holds <U1 where numbers were expected"):
        Table.load(path)


def test_missing_quantity_fails(tmp_path):
    path = rewritten(tmp_path, lambda header, arrays: arrays.pop("vdsat"))
    with pytest.raises(TableError, match="vdsat is missing"):
        Table.load(path)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_value_on_the_grid_fails(tmp_path, value):
    def poke(header, arrays):
        arrays["gm"][1, 2, 0, 1] = value

    path = rewritten(tmp_path, poke)
    with pytest.raises(TableError, match="gm holds 1 NaN or infinite"):
        Table.load(path)


def test_nan_in_noise_fails(tmp_path):
    table = small_table()
    table.data["gamma"][0, 0, 0] = np.nan
    with pytest.raises(TableError, match="gamma holds 1 NaN"):
        table.save(tmp_path / "t.npz")


def test_non_positive_current_fails(tmp_path):
    table = small_table()
    table.data["id"][0, 0, 0, 0] = 0.0
    with pytest.raises(TableError, match="id is not positive"):
        table.save(tmp_path / "t.npz")


@pytest.mark.parametrize("knots", [[0.0, 0.1, 0.1], [0.1, 0.05, 0.0]])
def test_axis_that_does_not_rise_fails(tmp_path, knots):
    table = small_table()
    table.grid["vgs"] = np.array(knots)
    with pytest.raises(TableError, match="vgs axis does not rise"):
        table.save(tmp_path / "t.npz")


def test_file_of_another_format_fails(tmp_path):
    path = rewritten(tmp_path, lambda header, arrays: header.update(format=1))
    with pytest.raises(TableError, match="format 1 where 2 is read"):
        Table.load(path)


def test_zip_of_garbage_fails(tmp_path):
    path = tmp_path / "t.npz"
    with zipfile.ZipFile(path, "w") as archive:
        archive.writestr("header.npy", b"garbage")
    with pytest.raises(TableError, match=f"{path}: .*not readable"):
        Table.load(path)


def test_point_off_the_grid_fails():
    with pytest.raises(TableError, match="vgs = 0.07 is not on the grid"):
        small_table().index("vgs", 0.07)


def test_wrong_device_name_fails_before_any_run(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        build.build(tmp_path, keys=["nokit_nfet"])
    assert not (tmp_path / "runs").exists()


def test_grids_follow_the_plan():
    nfet = build.coarse_grid("nfet_01v8_lvt").vectors()
    native = build.coarse_grid("nfet_03v3_nvt").vectors()
    assert (nfet["vgs"][0], nfet["vgs"][-1], len(nfet["vgs"])) == (0.0, 1.3, 27)
    assert (native["vgs"][0], len(native["vgs"])) == (-0.6, 39)
    assert (nfet["vds"][0], nfet["vds"][-1], len(nfet["vds"])) == (0.05, 1.3, 26)
    assert (nfet["vsb"][-1], len(nfet["vsb"])) == (1.0, 11)
    fine = build.fine_grid("pfet_01v8_lvt").vectors()
    assert len(fine["vgs"]) == 261 and np.allclose(np.diff(fine["vgs"]), 0.005)


def test_vgs_tables_round_trip(tmp_path):
    table = small_table()
    loaded = Table.load(table.save(tmp_path / "t.npz"))
    for kind, (axis, values) in table.inverse.items():
        assert np.array_equal(loaded.inverse[kind][0], axis)
        assert np.allclose(loaded.inverse[kind][1], values, rtol=1e-6, equal_nan=True)


def poked_inverse(change):
    def edit(header, arrays):
        values = arrays["vgs_by_gm_id"].copy()
        change(values)
        arrays["vgs_by_gm_id"] = values

    return edit


@pytest.mark.parametrize("edit, says", [
    (lambda header, arrays: arrays.pop("vgs_by_ln_jd"), "vgs_by_ln_jd is missing"),
    (lambda header, arrays: arrays.pop("gm_id_axis"), "gm_id_axis is missing"),
    (lambda header, arrays: arrays.update(gm_id_axis=arrays["gm_id_axis"][::-1]), "gm_id_axis axis does not rise"),
    (lambda header, arrays: arrays.update(vgs_by_gm_id=arrays["vgs_by_gm_id"][:, :-1]), "vgs_by_gm_id has shape"),
    (poked_inverse(lambda values: values.fill(np.nan)), "has no solution"),
    (poked_inverse(lambda values: values.__setitem__(np.nonzero(np.isfinite(values[..., 2])) + (2,), np.inf)), "holds infinite"),
    (poked_inverse(lambda values: values.__setitem__(np.nonzero(np.isfinite(values[..., 2])) + (2,), np.nan)), "without all its slopes"),
])
def test_garbled_vgs_tables_fail(tmp_path, edit, says):
    path = rewritten(tmp_path, edit)
    with pytest.raises(TableError, match=says):
        Table.load(path)
