import klayout.db as db
import pytest

from pamkit.checks import ring
from pamkit.layout import primitives
from tests.cases import ring_layouts as cases
from tests.cases.ring_layouts import HOLE, Sketch, grown, moved


def run(path, cell="top"):
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)

    status = ring.main(str(path), cell, out=Out())
    return status, "".join(lines).splitlines()


def test_closed_ring_passes(tmp_path):
    status, lines = run(cases.ringed(tmp_path / "closed.gds"))
    assert status == 0, lines
    assert lines == ["ring: pass: top: 1 gate, each inside a closed ring of its tap type, "
                     "least distance to a ring's inner edge 1.000 um"]


def test_ring_of_one_polygon_passes(tmp_path):
    status, lines = run(cases.keyhole(tmp_path / "keyhole.gds"))
    assert status == 0, lines


def test_distance_against_hand_calculation(tmp_path):
    gds = cases.notched(tmp_path / "tooth.gds")

    # hand calculation: the gate's upper right corner (0.5, 1.0) um and the tooth's lower left
    # corner (0.8, 1.4) um lie 0.3 and 0.4 um apart, so 0.5 um, nearer than any side of the hole
    gates, dbu = ring.check(gds, "top")
    assert [gate.distance for gate in gates] == [500]
    status, lines = run(gds)
    assert status == 0 and lines[-1].endswith("least distance to a ring's inner edge 0.500 um")


def test_gap_of_one_grid_step_fails(tmp_path):
    status, lines = run(cases.ringed(tmp_path / "gap.gds", gap=5))
    assert status == 1, lines
    assert lines[0] == "nmos gate (0.000, 0.000, 0.500, 1.000) um: not inside a closed p-tap ring"
    assert lines[-1] == "ring: fail: top: 1 miss in 1 gate, no gate passes"


def test_corner_contact_does_not_close_a_ring(tmp_path):
    status, lines = run(cases.kissing(tmp_path / "kissing.gds"))
    assert status == 1 and lines[0].endswith("not inside a closed p-tap ring"), lines


@pytest.mark.parametrize("y, status", [(1000, 0), (1005, 1)])
def test_gate_at_the_inner_edge(tmp_path, y, status):
    # a gate flush with the hole's top edge lies inside it, one grid step higher it overlaps the ring
    found, lines = run(cases.ringed(tmp_path / "edge.gds", gates=[(0, y)]))
    assert found == status, lines
    if status:
        assert lines[0].endswith("not inside a closed p-tap ring")
    else:
        assert lines[-1].endswith("0.000 um")


def test_ring_of_the_wrong_tap_fails(tmp_path):
    status, lines = run(cases.ringed(tmp_path / "wrong.gds", tap="n-tap", well=True))
    assert status == 1, lines
    assert lines[0].endswith("not inside a closed p-tap ring")


def test_ring_partly_of_the_other_implant_fails(tmp_path):
    status, lines = run(cases.mixed(tmp_path / "mixed.gds"))
    assert status == 1 and lines[0].endswith("not inside a closed p-tap ring"), lines


@pytest.mark.parametrize("gates, hole", [([(0, 0), (5000, 0)], HOLE), ([(0, 0), (5000, 0)], moved(HOLE, 5000)),
                                         ([(5000, 0), (0, 0)], HOLE), ([(5000, 0), (0, 0)], moved(HOLE, 5000))])
def test_one_gate_in_and_one_out_fails_in_either_order(tmp_path, gates, hole):
    status, lines = run(cases.ringed(tmp_path / "two.gds", gates=gates, hole=hole))
    assert status == 1, lines
    outside = 5.0 if hole == HOLE else 0.0
    assert lines[:-1] == [f"nmos gate ({outside:.3f}, 0.000, {outside + 0.5:.3f}, 1.000) um: "
                          f"not inside a closed p-tap ring"]
    assert lines[-1] == ("ring: fail: top: 1 miss in 2 gates, "
                         "least distance to a ring's inner edge 1.000 um among the gates that pass")


@pytest.mark.parametrize("tap, status", [("n-tap", 0), ("p-tap", 1)])
def test_pmos(tmp_path, tap, status):
    found, lines = run(cases.ringed(tmp_path / "pmos.gds", kind="pmos", tap=tap))
    assert found == status, lines
    if status:
        assert lines[0].startswith("pmos gate") and lines[0].endswith("not inside a closed n-tap ring")


@pytest.mark.parametrize("options, status, reason", [
    ({}, 0, None),
    ({"n_ring": False}, 1, "its p-tap ring is not inside a closed n-tap ring"),
    ({"n_ring": False, "nwell": False}, 1, "its p-tap ring is not inside a closed n-tap ring"),
    ({"nwell": False}, 1, "its p-tap ring is not inside a closed n-tap ring"),
    ({"gap": 5}, 1, "its p-tap ring is not inside a closed n-tap ring"),
    ({"notch": 1000}, 1, "the n-well of its n-tap ring leaves 1.000 um of the deep n-well edge uncovered"),
])
def test_deep_nwell(tmp_path, options, status, reason):
    found, lines = run(cases.isolated(tmp_path / "deep.gds", **options))
    assert found == status, lines
    if reason:
        assert lines[0].endswith(reason)


def test_deep_nwell_with_its_ptap_ring_outside_fails(tmp_path):
    sketch = Sketch()
    sketch.gate(0, 0)
    sketch.box("dnwell", grown(HOLE, -200))
    sketch.ring("p-tap", HOLE)
    status, lines = run(sketch.write(tmp_path / "outside.gds"))
    assert status == 1 and lines[0].endswith("its p-tap ring does not lie inside the deep n-well"), lines


def test_gate_across_the_deep_nwell_edge_fails(tmp_path):
    sketch = Sketch()
    sketch.gate(0, 0)
    sketch.box("dnwell", (250, -3000, 5000, 3000))
    sketch.ring("p-tap", HOLE)
    status, lines = run(sketch.write(tmp_path / "across.gds"))
    assert status == 1 and lines[0].endswith("lies across the deep n-well edge"), lines


@pytest.mark.parametrize("implant, well", [("", False), ("nsdm", True), ("psdm", False)])
def test_gate_of_neither_kind_fails(tmp_path, implant, well):
    sketch = Sketch()
    sketch.box("diff", (-600, 0, 1100, 1000))
    sketch.box("poly", (0, -130, 500, 1130))
    if implant:
        sketch.box(implant, (-725, -125, 1225, 1125))
    if well:
        sketch.box("nwell", (-2500, -2000, 3000, 3000))
    sketch.ring("p-tap", HOLE)
    status, lines = run(sketch.write(tmp_path / "neither.gds"))
    assert status == 1 and lines[0].startswith("mos gate") and "neither NMOS nor PMOS" in lines[0], lines


@pytest.mark.parametrize("placements, status", [([(-500, 0)], 0), ([(-500, 0), (5000, 0)], 1)])
def test_gates_are_found_through_the_hierarchy(tmp_path, placements, status):
    found, lines = run(cases.hierarchy(tmp_path / "hierarchy.gds", placements))
    assert found == status, lines
    assert ("1 gate," if status == 0 else "1 miss in 2 gates") in lines[-1]


def test_generated_pair_without_ring_fails(tmp_path):
    drawn = primitives.pair("pair", "nfet_01v8_lvt", 1.0, 4, rows=2)
    path = tmp_path / "pair.gds"
    drawn.canvas.write(path)
    status, lines = run(path, "pair")
    assert status == 1, lines
    assert lines[-1].startswith("ring: fail: pair:") and lines[-1].endswith("no gate passes")


def test_missing_gds_fails(tmp_path):
    status, lines = run(tmp_path / "absent.gds")
    assert status == 2 and lines[-1].startswith("ring: error:") and "no such GDS file" in lines[-1]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 40)
    status, lines = run(path)
    assert status == 2 and lines[-1].startswith("ring: error:"), lines


def test_truncated_gds_fails(tmp_path):
    whole = cases.ringed(tmp_path / "whole.gds")
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:300])
    status, lines = run(path)
    assert status == 2, lines


def test_missing_cell_fails(tmp_path):
    status, lines = run(cases.ringed(tmp_path / "cell.gds"), "other")
    assert status == 2 and lines[-1].startswith("ring: error: other:") and lines[-1].endswith("no cell other"), lines


def test_cell_without_gate_fails(tmp_path):
    sketch = Sketch()
    sketch.ring("p-tap", HOLE)
    status, lines = run(sketch.write(tmp_path / "empty.gds"))
    assert status == 2 and "no MOS gate" in lines[-1], lines


def two_cells(path):
    """A cell placed inside the standard p-tap ring and another placed outside it."""
    sketch = Sketch()
    for name, x in (("guarded", -500), ("free", 5000)):
        cell = sketch.layout.create_cell(name)
        sketch.gate(0, 0, cell=cell)
        sketch.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    sketch.ring("p-tap", HOLE)
    return sketch.write(path)


@pytest.mark.parametrize("within, status", [(["guarded"], 0), (["free"], 1), (["free", "guarded"], 1),
                                            (["guarded", "free"], 1), (None, 1)])
def test_gates_of_named_subcells_only(tmp_path, within, status):
    gds = two_cells(tmp_path / "two.gds")
    lines = []

    class Out:
        def write(self, text):
            lines.append(text)

    assert ring.main(str(gds), "top", out=Out(), within=within) == status, lines
    judged = 1 if within in (["guarded"], ["free"]) else 2
    assert f"{judged} gate" in "".join(lines).splitlines()[-1]


def test_named_subcell_that_is_not_there_fails(tmp_path):
    gds = two_cells(tmp_path / "two.gds")
    with pytest.raises(ring.CheckError, match="no subcell absent"):
        ring.check(gds, "top", ["absent"])
