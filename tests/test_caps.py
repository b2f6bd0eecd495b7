import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from pamkit import kit, spice
from pamkit.layout import caps, cells
from pamkit.layout.canvas import LayoutError
from pamkit.netlist import Capacitor
from tests.cases.cap_layouts import exchanged

ROOT = Path(__file__).parents[1]
FREQUENCY = 1e6


def entry():
    return next(entry for entry in cells.load(ROOT / "designs" / "cells.toml") if entry["name"] == "cap_array")


def parameter(path, name):
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.e]+)(u?)", path.read_text())
    assert found, f"{name} not in {path}"
    return float(found.group(1)) * (1e-6 if found.group(2) else 1)


def hand_capacitance(units, width, length):
    """From the kit's files: the libs.ref model at tt, w and l widened by m3_dw and tol_m3 (um)."""
    combined = kit.kit_path() / "libs.tech" / "combined"
    model = kit.kit_path() / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__cap_mim_m3_1.model.spice"
    assert "w+m3_dw*1e6+tol_m3*1e6" in model.read_text().replace(" ", "")
    linear = combined / "rescap" / "res_typical__cap_typical__lin.spice"
    area, perimeter = parameter(linear, "camimc"), parameter(linear, "cpmimc")
    widening = 1e6 * (parameter(combined / "continuous" / "models_resistors.spice", "m3_dw")
                      + parameter(combined / "rescap" / "res_typical__cap_typical.spice", "tol_m3"))
    wide, long = width + widening, length + widening
    return units * (area * wide * long + perimeter * 2 * (wide + long))


def test_netlist_has_one_line_a_unit_top_plate_first():
    drawn = cells.draw(entry())
    lines = [line.split() for line in drawn.subckt.text().splitlines() if line.startswith("XC")]
    assert len(lines) == (4 + 2) * (4 + 2)
    assert [line[0] for line in lines] == [f"XC{index + 1}" for index in range(len(lines))]
    active = [line for line in lines if line[1] != "b"]
    assert sorted(line[1] for line in active) == ["ta"] * 8 + ["tb"] * 8
    assert all(line[2] == "b" for line in lines)
    assert all(line[3:] == ["sky130_fd_pr__cap_mim_m3_1", "W=5", "L=5"] for line in lines)
    assert drawn.subckt.ports == ["ta", "tb", "b"]


def test_committed_netlist_is_the_generator_output():
    drawn = cells.draw(entry())
    assert (ROOT / "cells" / "cap_array.spice").read_text() == \
        drawn.subckt.text("pamkit netlist from designs/cells.toml")


def test_dummy_ring_surrounds_the_units():
    drawn = caps.cap_array("caps", [4, 4], 2.0, 2.0, columns=4)
    dummies = [element for element in drawn.subckt.elements if element.top == element.bottom == "b"]
    assert len(dummies) == (4 + 2) * (2 + 2) - 8
    assert all(isinstance(element, Capacitor) for element in drawn.subckt.elements)


@pytest.mark.parametrize("units, columns", [([8, 8], 4), ([4, 12], 4), ([6, 6], 4), ([8, 8, 8], 6), ([4, 8, 12], 6)])
def test_patterns_share_one_centroid(units, columns):
    pattern = caps.common_centroid(units, columns)
    centres = []
    for index, count in enumerate(units):
        places = [(row, column) for row, values in enumerate(pattern)
                  for column, value in enumerate(values) if value == index]
        assert len(places) == count
        centres.append((sum(row for row, _ in places) / count, sum(column for _, column in places) / count))
    assert all(centre == centres[0] for centre in centres)
    caps.routes(pattern)


def test_two_capacitors_alternate_in_every_row_and_column():
    pattern = caps.common_centroid([8, 8], 4)
    assert pattern == [[0, 1, 0, 1], [1, 0, 1, 0], [0, 1, 0, 1], [1, 0, 1, 0]]


def test_one_exchange_moves_the_centroids():
    pattern = exchanged(caps.common_centroid([8, 8], 4))
    columns = [sum(column for row in pattern for column, value in enumerate(row) if value == index) for index in (0, 1)]
    assert columns[0] != columns[1]


@pytest.mark.parametrize("side, refused", [(1.0, False), (0.995, True)])
def test_unit_width_and_length_limit(side, refused):
    for width, length in ((side, 2.0), (2.0, side)):
        if refused:
            with pytest.raises(LayoutError, match=r"capm\.1"):
                caps.cap_array("small", [2, 2], width, length)
        else:
            caps.cap_array("small", [2, 2], width, length)


def test_off_grid_unit_is_refused():
    with pytest.raises(kit.KitError):
        caps.cap_array("offgrid", [2, 2], 2.0025, 2.0)


@pytest.mark.parametrize("values, message", [
    (dict(units=[8, 8], bottoms=["b1", "b2"]), "one bottom net"),
    (dict(units=[7, 9]), "even number"),
    (dict(units=[16]), "two or more"),
    (dict(units=[8, 8], columns=5), "do not fill"),
    (dict(units=[2, 2, 2], columns=6), "reaches only two"),
    (dict(units=[8, 8], tops=["t", "t"]), "top net of its own"),
])
def test_arrays_that_cannot_be_drawn_are_refused(values, message):
    with pytest.raises(LayoutError, match=message):
        caps.cap_array("refused", width=2.0, length=2.0, **values)


def test_unrelated_metal3_keeps_magic_capm_spacing():
    drawn = cells.draw(entry())
    layout = drawn.canvas.layout
    capm = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["capm"])))
    met3 = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["met3"]))).merged()
    unrelated = met3.not_interacting(capm)
    assert unrelated.count() > 0
    assert unrelated.separation_check(capm, kit.rule("capm_unrelated_met3_space")).is_empty()
    for name in ("met2", "via2", "via"):
        assert db.Region(drawn.cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).is_empty()


def test_capacitance_against_hand_calculation():
    drawn = cells.draw(entry())
    expected = hand_capacitance(8, 5.0, 5.0)
    assert drawn.capacitance["ta"] == pytest.approx(expected, rel=1e-9)
    assert drawn.capacitance["tb"] == pytest.approx(expected, rel=1e-9)


def test_capacitance_against_ngspice(tmp_path):
    # 1 V of AC on ta and every other port at ground: the current into ta is j 2 pi f C
    deck = f"""* cap_array at {FREQUENCY:g} Hz
.lib {kit.model_library()} tt
.include {ROOT / "cells" / "cap_array.spice"}
vta ta 0 dc 0 ac 1
vtb tb 0 dc 0
vb b 0 dc 0
x1 ta tb b cap_array
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
write out.raw i(vta) i(vtb)
.endc
.end
"""
    spice.execute(spice.Run("cap_array", deck, tmp_path, ("out.raw",)))
    values = spice.read_raw(tmp_path / "out.raw")
    simulated = abs(values["i(vta)"][0].imag) / (2 * math.pi * FREQUENCY)
    assert simulated == pytest.approx(hand_capacitance(8, 5.0, 5.0), rel=0.03)
    assert abs(values["i(vtb)"][0]) < 1e-6 * abs(values["i(vta)"][0])
