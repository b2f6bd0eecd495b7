import klayout.db as db
import pytest

from pamkit import kit
from pamkit.layout import array, cells, primitives
from pamkit.layout.array import FingerArray, Row
from pamkit.layout.canvas import LayoutError
from pamkit.netlist import Mos


def shapes(drawn):
    layout = drawn.canvas.layout
    for index in layout.layer_indexes():
        for shape in drawn.cell.shapes(index).each():
            yield layout.get_info(index), shape


def devices(drawn):
    return [element for element in drawn.subckt.elements if isinstance(element, Mos)]


def active(drawn):
    return [mos for mos in devices(drawn) if len({mos.drain, mos.gate, mos.source}) > 1]


@pytest.mark.parametrize("entry", cells.load("designs/cells.toml"), ids=lambda entry: entry["name"])
def test_test_cells_on_grid_with_every_port_labelled(entry):
    drawn = cells.draw(entry)
    for info, shape in shapes(drawn):
        box = shape.bbox()
        for value in (box.left, box.bottom, box.right, box.top):
            assert value % kit.GRID == 0, f"{info} {box}"
    assert set(drawn.pins) == set(drawn.subckt.ports)


@pytest.mark.parametrize("entry", [entry for entry in cells.load("designs/cells.toml") if "device" in entry],
                         ids=lambda entry: entry["name"])
def test_test_cells_keep_to_the_kit_lengths(entry):
    drawn = cells.draw(entry)
    device = kit.device(entry["device"])
    for mos in devices(drawn):
        assert mos.length >= device.min_length
        assert mos.model == device.name


def test_pmos_pair_gate_area_per_side():
    entry = next(entry for entry in cells.load("designs/cells.toml") if entry["name"] == "pair_p")
    drawn = cells.draw(entry)
    for drain in ("d1", "d2"):
        area = sum(mos.length * mos.width for mos in active(drawn) if drain in (mos.drain, mos.source)) / 1e6
        assert 100 <= area <= 200


def test_dummies_are_shorted_to_the_diffusion_they_share():
    drawn = primitives.pair("pair", "nfet_01v8_lvt", 1.0, 4, rows=2)
    rows = 2
    dummies = [mos for mos in devices(drawn) if mos not in active(drawn)]
    assert len(dummies) == 2 * rows
    assert all(mos.drain == mos.gate == mos.source == "s" for mos in dummies)
    assert len(active(drawn)) == 8


def test_pair_devices_match():
    drawn = primitives.pair("pair", "pfet_01v8_lvt", 2.0, 8, rows=2)
    sides = {"d1": 0, "d2": 0}
    for mos in active(drawn):
        drain = mos.drain if mos.drain != "s" else mos.source
        sides[drain] += 1
        assert (mos.gate, drain) in (("g1", "d1"), ("g2", "d2"))
    assert sides == {"d1": 8, "d2": 8}


def test_mirror_ratio_and_common_gate():
    drawn = primitives.mirror("mirror", "nfet_01v8_lvt", 1.0, 1, 2)
    fingers = [mos for mos in active(drawn)]
    assert {mos.gate for mos in fingers} == {"ref"}
    outputs = sum("out" in (mos.drain, mos.source) for mos in fingers)
    references = sum("ref" in (mos.drain, mos.source) for mos in fingers)
    assert (references, outputs) == (2, 4)


@pytest.mark.parametrize("count_a, count_b, pattern", [(1, 2, "BAB"), (2, 4, "BABBAB"), (2, 2, "BAAB"), (2, 1, "ABA")])
def test_symmetric_patterns(count_a, count_b, pattern):
    assert primitives.symmetric(count_a, count_b) == pattern
    swapped = primitives.symmetric(count_b, count_a)
    assert swapped == swapped[::-1]
    assert (swapped.count("A"), swapped.count("B")) == (count_b, count_a)


def test_symmetric_pattern_refuses_two_odd_counts():
    with pytest.raises(LayoutError):
        primitives.symmetric(1, 3)


def test_finger_row_takes_every_net():
    drawn = primitives.finger_row("row", "nfet_01v8_lvt", 0.5, ["a", "b", "c"], ["g1", "g2"], ["a", "b", "c", "g1", "g2", "vss"], "vss")
    lines = [(mos.drain, mos.gate, mos.source) for mos in devices(drawn)]
    assert lines == [("a", "a", "a"), ("a", "g1", "b"), ("b", "g2", "c"), ("c", "c", "c")]


@pytest.mark.parametrize("device, length", [("pfet_01v8_lvt", 0.3), ("nfet_03v3_nvt", 0.45)])
def test_short_lengths_are_refused(device, length):
    with pytest.raises(LayoutError):
        primitives.device_row("short", device, length, 2)


def test_off_grid_length_is_refused():
    with pytest.raises(kit.KitError):
        primitives.device_row("offgrid", "nfet_01v8_lvt", 0.503, 2)


def test_pair_refuses_uneven_rows():
    with pytest.raises(LayoutError):
        primitives.pair("pair", "nfet_01v8_lvt", 1.0, 6, rows=2)


def test_native_row_carries_its_layer_set():
    drawn = primitives.device_row("native", "nfet_03v3_nvt", 0.6, 2)
    drawn_layers = {(info.layer, info.datatype) for info, _ in shapes(drawn)}
    for name in ("hvi", "lvid", "lvtn", "nsdm"):
        assert kit.LAYERS[name] in drawn_layers


def test_unknown_device_names_the_kit_table():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.device("nokit__nfet")


def test_netlist_matches_the_drawn_gates():
    drawn = primitives.pair("pair", "nfet_01v8_lvt", 1.0, 4, rows=2)
    layout = drawn.canvas.layout
    gates = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))) & \
        db.Region(drawn.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    assert gates.count() == len(devices(drawn))
    assert gates.area() == sum(mos.length * mos.width for mos in devices(drawn))


def test_rows_beyond_the_latchup_distance_are_refused():
    primitives.pair("tall", "nfet_01v8_lvt", 1.0, 16, rows=4)
    with pytest.raises(LayoutError, match="LU.2"):
        primitives.pair("taller", "nfet_01v8_lvt", 1.0, 16, rows=8)


@pytest.mark.parametrize("width, refused", [(0.42, False), (0.415, True)])
def test_finger_width_limit(width, refused):
    if refused:
        with pytest.raises(LayoutError, match="difftap.2"):
            primitives.device_row("narrow", "nfet_01v8_lvt", 0.5, 2, width=width)
    else:
        primitives.device_row("narrow", "nfet_01v8_lvt", 0.5, 2, width=width)


@pytest.mark.parametrize("gap, refused", [(15000, False), (15005, True)])
def test_tap_distance_limit(gap, refused):
    # one 2 um row whose middle lies gap nm from both taps
    array = FingerArray("far", "nfet_01v8_lvt", 1.0, [Row(["s", "d", "s"], ["g", "g"])], ["d", "g", "s", "b"], "b")
    row_y = 0
    low_tap, high_tap = row_y + 1000 - gap, row_y + 1000 + gap
    if refused:
        with pytest.raises(LayoutError, match="LU.2"):
            array.check_tap_distance([(None, row_y, None, None)], low_tap, high_tap)
    else:
        array.check_tap_distance([(None, row_y, None, None)], low_tap, high_tap)


@pytest.mark.parametrize("extra, drawn", [(0, True), (1, False)])
def test_row_just_past_the_longest_row_fails(extra, drawn):
    # a row of g gates at L = 4 um spans (g + 2) pitches and one diffusion
    pitch = kit.to_nm(4.0) + kit.SD_LENGTH
    gates = (array.MOST_ROW_LENGTH - kit.SD_LENGTH) // pitch - 2 + extra
    diffusions = ["s" if index % 2 == 0 else "d" for index in range(gates + 1)]
    row = FingerArray("long", "pfet_01v8_lvt", 4.0, [Row(diffusions, ["g"] * gates)], ("d", "g", "s", "b"), "b")
    if drawn:
        row.plan()
    else:
        with pytest.raises(LayoutError, match="longer than 600 um"):
            row.plan()
