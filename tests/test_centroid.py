import pytest

from pamkit.checks import centroid
from pamkit.layout import caps, primitives
from tests.cases.cap_layouts import PITCH as UNIT_PITCH
from tests.cases.cap_layouts import SIDE, exchanged, units
from tests.cases.centroid_layouts import LENGTH, PITCH, WIDTH, fingers


def run(path, cell="top"):
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)

    status = centroid.main(str(path), cell, out=Out())
    return status, "".join(lines)


def test_four_fingers_against_hand_calculation(tmp_path):
    gds = fingers(tmp_path / "abab.gds", [("A", 0, 0), ("B", PITCH, 0), ("A", 2 * PITCH, 0), ("B", 3 * PITCH, 0)])
    groups, dbu = centroid.extract(gds, "top")
    found = {group.gate: group for group in groups}

    # hand calculation: A gates at x = 0 and 2 PITCH, B at PITCH and 3 PITCH, each L wide and W high
    assert found["ga"].centroid == (PITCH + LENGTH / 2, WIDTH / 2)
    assert found["gb"].centroid == (2 * PITCH + LENGTH / 2, WIDTH / 2)
    assert found["ga"].area == 2 * LENGTH * WIDTH
    distance, _, _ = centroid.compare(groups)
    assert distance == PITCH
    status, text = run(gds)
    assert status == 1 and "centroid: fail" in text


def test_common_centroid_passes(tmp_path):
    gds = fingers(tmp_path / "abba.gds", [("A", 0, 0), ("B", PITCH, 0), ("B", 2 * PITCH, 0), ("A", 3 * PITCH, 0)])
    status, text = run(gds)
    assert status == 0, text
    assert "centroid: pass" in text


@pytest.mark.parametrize("shift, status", [(10, 0), (12, 1)])
def test_tolerance_edge(tmp_path, shift, status):
    # one B finger moved by shift nm moves B's centroid by shift/2: 5 nm passes, 6 nm fails
    placements = [("A", 0, 0), ("B", PITCH + shift, 0), ("B", 2 * PITCH, 0), ("A", 3 * PITCH, 0)]
    found, text = run(fingers(tmp_path / "edge.gds", placements))
    assert found == status, text


def test_tolerance_edge_vertical(tmp_path):
    placements = [("A", 0, 0), ("B", PITCH, 12), ("B", 2 * PITCH, 0), ("A", 3 * PITCH, 0)]
    status, text = run(fingers(tmp_path / "vertical.gds", placements))
    assert status == 1, text


def test_both_orders_give_the_same_worst(tmp_path):
    placements = [("A", 0, 0), ("B", PITCH, 0), ("A", 2 * PITCH, 0), ("B", 3 * PITCH, 0)]
    groups, _ = centroid.extract(fingers(tmp_path / "order.gds", placements), "top")
    forward = centroid.compare(groups)
    backward = centroid.compare(list(reversed(groups)))
    assert forward[0] == backward[0] == PITCH
    assert {forward[1].gate, forward[2].gate} == {backward[1].gate, backward[2].gate} == {"ga", "gb"}


def test_worst_pair_is_found_wherever_it_stands(tmp_path):
    near = centroid.Group("nmos", "g1", ("d1", "s"), area=1, moment_x=0.0, moment_y=0.0)
    middle = centroid.Group("nmos", "g2", ("d2", "s"), area=1, moment_x=3.0, moment_y=0.0)
    far = centroid.Group("nmos", "g3", ("d3", "s"), area=1, moment_x=10.0, moment_y=0.0)
    for order in ([near, middle, far], [far, middle, near], [middle, far, near]):
        distance, first, second = centroid.compare(order)
        assert distance == 10.0
        assert {first.gate, second.gate} == {"g1", "g3"}


def test_generated_pair_and_mirror_pass(tmp_path):
    for drawn in (primitives.pair("pair", "nfet_01v8_lvt", 1.0, 4, rows=2),
                  primitives.mirror("mirror", "pfet_01v8_lvt", 1.0, 1, 2)):
        path = tmp_path / f"{drawn.subckt.name}.gds"
        drawn.canvas.write(path)
        status, text = run(path, drawn.subckt.name)
        assert status == 0, text


def test_missing_gds_fails(tmp_path):
    status, text = run(tmp_path / "absent.gds")
    assert status == 2 and "no such GDS file" in text


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 40)
    status, text = run(path)
    assert status == 2 and "error" in text


def test_truncated_gds_fails(tmp_path):
    whole = fingers(tmp_path / "whole.gds", [("A", 0, 0), ("B", PITCH, 0)])
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:300])
    status, text = run(path)
    assert status == 2, text


def test_missing_cell_fails(tmp_path):
    gds = fingers(tmp_path / "cell.gds", [("A", 0, 0), ("B", PITCH, 0)])
    status, text = run(gds, "other")
    assert status == 2 and "no cell other" in text


def test_single_device_is_no_pass(tmp_path):
    gds = fingers(tmp_path / "single.gds", [("A", 0, 0), ("A", PITCH, 0)])
    status, text = run(gds)
    assert status == 2 and "no centroids to compare" in text


def test_cap_units_against_hand_calculation(tmp_path):
    placements = [("A", 0, 0), ("B", UNIT_PITCH, 0), ("A", 2 * UNIT_PITCH, 0), ("B", 3 * UNIT_PITCH, 0)]
    gds = units(tmp_path / "abab.gds", placements)
    groups, _ = centroid.extract(gds, "top")
    found = {group.gate: group for group in groups}

    # hand calculation: A units at x = 0 and 2 pitches, B at 1 and 3, each SIDE square
    assert found["ta"].centroid == (UNIT_PITCH + SIDE / 2, SIDE / 2)
    assert found["tb"].centroid == (2 * UNIT_PITCH + SIDE / 2, SIDE / 2)
    assert found["ta"].area == 2 * SIDE * SIDE
    assert found["ta"].diffusions == ("b",)
    status, text = run(gds)
    assert status == 1 and "centroid: fail" in text


def test_cap_units_in_common_centroid_pass_and_dummies_are_left_out(tmp_path):
    placements = [("D", -UNIT_PITCH, 0), ("A", 0, 0), ("B", UNIT_PITCH, 0), ("B", 2 * UNIT_PITCH, 0),
                  ("A", 3 * UNIT_PITCH, 0), ("D", 4 * UNIT_PITCH, 0)]
    status, text = run(units(tmp_path / "abba.gds", placements))
    assert status == 0, text
    assert "mim top ta bottom b: 2 units, 8.000 um2" in text
    assert "mim top b" not in text


@pytest.mark.parametrize("shift, status", [(10, 0), (12, 1)])
def test_cap_units_tolerance_edge(tmp_path, shift, status):
    # one B unit moved by shift nm moves B's centroid by shift/2: 5 nm passes, 6 nm fails
    placements = [("A", 0, 0), ("B", UNIT_PITCH + shift, 0), ("B", 2 * UNIT_PITCH, 0), ("A", 3 * UNIT_PITCH, 0)]
    found, text = run(units(tmp_path / "edge.gds", placements))
    assert found == status, text


def test_cap_units_tolerance_edge_vertical(tmp_path):
    placements = [("A", 0, 0), ("B", UNIT_PITCH, 12), ("B", 2 * UNIT_PITCH, 0), ("A", 3 * UNIT_PITCH, 0)]
    status, text = run(units(tmp_path / "vertical.gds", placements))
    assert status == 1, text


def test_generated_cap_array_passes_and_one_exchange_fails(tmp_path):
    drawn = caps.cap_array("caps", [8, 8], 2.0, 2.0, columns=4)
    path = tmp_path / "caps.gds"
    drawn.canvas.write(path)
    status, text = run(path, "caps")
    assert status == 0, text
    assert text.count("8 units") == 2

    swapped = caps.CapArray("swapped", 2.0, 2.0, ["t1", "t2"], "b").build(exchanged(drawn.pattern))
    swapped.canvas.write(tmp_path / "swapped.gds")
    status, text = run(tmp_path / "swapped.gds", "swapped")
    assert status == 1 and "centroid: fail" in text


def test_capm_over_no_metal3_fails(tmp_path):
    gds = units(tmp_path / "bare.gds", [("A", 0, 0), ("B", UNIT_PITCH, 0)], plate=False)
    status, text = run(gds)
    assert status == 2 and "lies over no metal 3" in text


def test_single_capacitor_is_no_pass(tmp_path):
    gds = units(tmp_path / "one.gds", [("D", -UNIT_PITCH, 0), ("A", 0, 0), ("A", UNIT_PITCH, 0)])
    status, text = run(gds)
    assert status == 2 and "no centroids to compare" in text


def test_truncated_cap_array_fails(tmp_path):
    whole = caps.cap_array("caps", [2, 2], 2.0, 2.0)
    whole.canvas.write(tmp_path / "whole.gds")
    (tmp_path / "cut.gds").write_bytes((tmp_path / "whole.gds").read_bytes()[:2000])
    status, text = run(tmp_path / "cut.gds", "caps")
    assert status == 2, text
