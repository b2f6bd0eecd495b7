import io

import numpy as np
import pytest

from pamkit.checks import lookup as check
from pamkit.lut.build import table_path
from tests import synthetic
from tests.test_lookup import GRID

HEADER = "device,corner,temperature,l,vgs,vds,vsb,id,gm,gds,gmb,vdsat,vth"
PLACES = [(1.0, 0.42, 0.25, 0.15), (2.0, 0.61, 0.33, 0.05), (0.5, 0.75, 0.45, 0.35)]


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    root = tmp_path_factory.mktemp("lut")
    synthetic.table(GRID).save(table_path(root, "nfet_01v8_lvt", "tt", 27))
    return root


def row(place, id_error=0.0, device="nfet_01v8_lvt"):
    """A point whose id the lookup misses by id_error; the other values are exact."""
    length, vgs, vds, vsb = place
    exact = synthetic.Polynomial().conductances(vgs, vds, vsb)
    values = [exact["id"] / (1 + id_error), exact["gm"], exact["gds"], exact["gmb"], 0.1, 0.4]
    return ",".join([device, "tt", "27", f"{length:g}", f"{vgs:g}", f"{vds:g}", f"{vsb:g}"] + [f"{v:.15g}" for v in values])


def run(tmp_path, tables, rows, misses="", header=HEADER):
    points = tmp_path / "points.csv"
    points.write_text("\n".join(["# test points", header] + rows) + "\n")
    listed = tmp_path / "misses.txt"
    listed.write_text(misses)
    out = io.StringIO()
    status = check.main(tables, points, listed, out)
    return status, out.getvalue()


def key(text):
    return ",".join(text.split(",")[:7])


def test_exact_points_pass(tmp_path, tables):
    status, text = run(tmp_path, tables, [row(place) for place in PLACES])
    assert status == 0, text
    assert "lookup: pass: 3 points" in text


def test_error_just_inside_the_limit_passes(tmp_path, tables):
    status, text = run(tmp_path, tables, [row(PLACES[0], 0.000999), row(PLACES[1], -0.000999)])
    assert status == 0, text


@pytest.mark.parametrize("error", [0.001001, -0.001001])
def test_error_just_past_the_limit_fails(tmp_path, tables, error):
    status, text = run(tmp_path, tables, [row(PLACES[0]), row(PLACES[1], error)])
    assert status == 1, text
    assert "lookup: miss: id error" in text
    assert "1 of 2 points have an id error past 0.1 %" in text


def test_listed_miss_passes_and_is_printed(tmp_path, tables):
    missed = row(PLACES[1], 0.002)
    status, text = run(tmp_path, tables, [row(PLACES[0]), missed], misses=f"# known\n{key(missed)}  # reason\n")
    assert status == 0, text
    assert "lookup: listed miss: id error 0.2000 %" in text


def test_listed_point_within_the_limit_is_reported(tmp_path, tables):
    status, text = run(tmp_path, tables, [row(PLACES[0])], misses=key(row(PLACES[0])) + "\n")
    assert status == 0
    assert "listed miss now within the limit" in text


def test_point_outside_the_grid_is_a_miss(tmp_path, tables):
    status, text = run(tmp_path, tables, [row(PLACES[0]), row((1.0, 1.05, 0.25, 0.15))])
    assert status == 1
    assert "id error nan %" in text


@pytest.mark.parametrize("first, second", [(0.0005, 0.0002), (0.0002, 0.0005)])
def test_largest_error_is_picked_in_either_order(tmp_path, tables, first, second):
    status, text = run(tmp_path, tables, [row(PLACES[0], first), row(PLACES[1], second)])
    worst = 3 if first > second else 4
    assert status == 0
    assert f"lookup: largest id error 0.0500 % at" in text
    assert f"(line {worst})" in text.split("largest id error")[1].splitlines()[0]


def test_missing_points_file_cannot_run(tmp_path, tables):
    listed = tmp_path / "misses.txt"
    listed.write_text("")
    out = io.StringIO()
    assert check.main(tables, tmp_path / "none.csv", listed, out) == 2
    assert "no such points file" in out.getvalue()


def test_missing_list_of_misses_cannot_run(tmp_path, tables):
    points = tmp_path / "points.csv"
    points.write_text(HEADER + "\n" + row(PLACES[0]) + "\n")
    out = io.StringIO()
    assert check.main(tables, points, tmp_path / "none.txt", out) == 2


@pytest.mark.parametrize("rows, header, says", [
    ([], HEADER, "a header but no points"),
    (["nfet_01v8_lvt,tt,27,1,0.4,0.2,x,1,1,1,1,1,1"], HEADER, "not a number"),
    (["nfet_01v8_lvt,tt,27,1,0.4,0.2"], HEADER, "6 fields where the header has 13"),
    (["nokit_nfet,tt,27,1,0.4,0.2,0.1,1,1,1,1,1,1"], HEADER, "unknown device"),
    (["nfet_01v8_lvt,xx,27,1,0.4,0.2,0.1,1,1,1,1,1,1"], HEADER, "unknown corner"),
    (["nfet_01v8_lvt,tt,27,1,0.4,0.2,0.1,1,1,1"], HEADER.replace(",gmb,vdsat,vth", ""), "lacks gmb"),
    (["nfet_01v8_lvt,tt,27,1,0.4,0.2,0.1,-1,1,1,1,1,1"], HEADER, "id is not positive"),
])
def test_garbled_points_cannot_run(tmp_path, tables, rows, header, says):
    status, text = run(tmp_path, tables, rows, header=header)
    assert status == 2
    assert says in text


def test_missing_table_cannot_run(tmp_path, tables):
    status, text = run(tmp_path, tables, [row(PLACES[0]).replace(",tt,", ",ss,")])
    assert status == 2
    assert "no such table file" in text


def test_list_naming_an_unknown_point_cannot_run(tmp_path, tables):
    status, text = run(tmp_path, tables, [row(PLACES[0])], misses="nfet_01v8_lvt,tt,27,1,0.5,0.5,0.5\n")
    assert status == 2
    assert "is not a point of the points file" in text
