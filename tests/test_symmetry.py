import io
from dataclasses import dataclass

import klayout.db as db
import pytest

from pamkit import kit
from pamkit.checks import symmetry
from pamkit.checks.centroid import TEXTS
from pamkit.checks.gds import read

# every figure in nm, u measured outward from the axis
LENGTH = 500
WIDTH = 5000
GATES = (2000, 4000)
PAD = 290
CUT = 170
WIRE = 200
RUN = 3870
PAIRS = [("inp", "inn"), ("outp", "outn")]

# drain net: two li pads, two mcons and the met1 run
DRAIN_AREA = 2 * PAD * PAD + 2 * CUT * CUT + WIRE * RUN
GATE_AREA = LENGTH * WIDTH


@dataclass
class Half:
    move: tuple = (0, 0)
    rise: int = 0
    wider: int = 0
    longer: int = 0
    pad: int = 0
    gate: str = ""


class Sketch:
    def __init__(self, offset):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell("top")
        self.offset = offset

    def box(self, layer, side, u1, y1, u2, y2):
        x1, x2 = sorted((side * u1, side * u2))
        index = self.layout.layer(*kit.LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(x1 + self.offset, y1, x2 + self.offset, y2))

    def square(self, layer, side, u, y, size):
        self.box(layer, side, u - size // 2, y - size // 2, u + size // 2, y + size // 2)

    def text(self, layer, side, name, u, y):
        index = self.layout.layer(*TEXTS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(side * u + self.offset, y)))

    def finger(self, side, u, y, gate, source, drain=None, wider=0):
        self.box("diff", side, u - 600, y, u + LENGTH + 600, y + WIDTH + wider)
        self.box("nsdm", side, u - 725, y - 125, u + LENGTH + 725, y + WIDTH + wider + 125)
        self.box("poly", side, u, y - 130, u + LENGTH, y + WIDTH + 630)
        self.square("licon", side, u + LENGTH // 2, y + WIDTH + 400, CUT)
        self.square("licon", side, u + LENGTH + 300, y + WIDTH // 2, CUT)
        self.text("diff", side, source, u - 300, y + WIDTH // 2)
        if drain:
            self.text("diff", side, drain, u + LENGTH + 300, y + WIDTH // 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def core(path, left=None, right=None, tail=0, offset=0):
    """A differential pair of two fingers a side over a tail finger on the axis."""
    sketch = Sketch(offset)
    for side, half, gate, drain in ((-1, left or Half(), "inp", "outn"), (1, right or Half(), "inn", "outp")):
        for index, u in enumerate(GATES):
            name = half.gate if half.gate and index == 1 else gate
            sketch.finger(side, u + half.move[index], half.rise, name, "tail",
                          wider=half.wider if index == 1 else 0)

            # wiring stays put when a finger moves
            pad = half.pad if index == 1 else 0
            sketch.box("li", side, u + LENGTH // 2 - PAD // 2, WIDTH + 400 - PAD // 2,
                       u + LENGTH // 2 + PAD // 2 + pad, WIDTH + 400 + PAD // 2)
            sketch.text("li", side, name, u + LENGTH // 2, WIDTH + 400)
            sketch.square("li", side, u + LENGTH + 300, WIDTH // 2, PAD)
            sketch.square("mcon", side, u + LENGTH + 300, WIDTH // 2, CUT)
        start = GATES[0] + LENGTH + 300 - PAD // 2
        sketch.box("met1", side, start, WIDTH // 2 - WIRE // 2, start + RUN + half.longer, WIDTH // 2 + WIRE // 2)
        sketch.text("met1", side, drain, start + RUN - 100, WIDTH // 2)

    # tail finger centred on the axis
    sketch.finger(1, tail - LENGTH // 2, 0, "bias", "gnd", "tail")
    sketch.box("li", 1, tail - PAD // 2, WIDTH + 400 - PAD // 2, tail + PAD // 2, WIDTH + 400 + PAD // 2)
    sketch.text("li", 1, "bias", tail, WIDTH + 400)
    return sketch.write(path)


def run(path, pairs=PAIRS, axis=None, cell="top"):
    out = io.StringIO()
    status = symmetry.main(str(path), cell, pairs, axis, out=out)
    return status, out.getvalue()


def figures(path, pairs=PAIRS, axis=0):
    passed, worst, matches, wirings, _, _ = symmetry.check(str(path), "top", pairs, axis)
    pair = next(item for item in matches if not item.shared)
    shared = next(item for item in matches if item.shared)
    nets = {frozenset((item.first, item.second)): item for item in wirings}
    return passed, worst, pair, shared, nets


def test_mirrored_core_passes(tmp_path):
    status, text = run(core(tmp_path / "core.gds"))
    assert status == 0, text
    lines = text.splitlines()
    assert len(lines) == 5
    assert lines[-1].startswith("symmetry: pass: top about x = 0 nm")
    assert "nmos inp/outn/tail and inn/outp/tail: 2 fingers and 2 fingers, 5.000 and 5.000 um2 (0.000 % apart)" in text
    assert "nmos bias/gnd/tail: 1 finger, 2.500 um2, centroid (0.0000, 2.5000) um, shared, 0.0 nm off the axis" in text


def test_moved_finger_against_hand_calculation(tmp_path):
    gds = core(tmp_path / "moved.gds", left=Half(move=(0, 10)))
    passed, _, pair, shared, _ = figures(gds)

    # hand calculation: gate centres at 2250 and 4260 nm left of the axis average to 3255 nm
    assert pair.first.gate == "inp"
    assert pair.first.centroid == (-3255, WIDTH / 2)
    assert pair.second.centroid == (3250, WIDTH / 2)
    assert pair.offset == 5.0
    assert pair.mismatch == 0.0
    assert shared.offset == 0.0
    assert passed


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("move, status", [((5, 5), 0), ((10, 10), 1), ((0, 10), 0), ((0, 15), 1)])
def test_finger_tolerance_edge(tmp_path, side, move, status):
    gds = core(tmp_path / "edge.gds", **{side: Half(move=move)})
    found, text = run(gds, axis=0)
    assert found == status, text
    assert f"centroid {sum(move) / 2:.1f} nm off its mirror" in text.splitlines()[-1]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("rise, status", [(5, 0), (10, 1)])
def test_vertical_tolerance_edge(tmp_path, side, rise, status):
    found, text = run(core(tmp_path / "rise.gds", **{side: Half(rise=rise)}), axis=0)
    assert found == status, text
    assert f"centroid {rise:.1f} nm off its mirror" in text


@pytest.mark.parametrize("tail, status", [(5, 0), (-5, 0), (10, 1), (-10, 1)])
def test_shared_tail_tolerance_edge(tmp_path, tail, status):
    found, text = run(core(tmp_path / "tail.gds", tail=tail), axis=0)
    assert found == status, text
    assert f"bias/gnd/tail centroid {abs(tail):.1f} nm off the axis" in text.splitlines()[-1]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("wider, status", [(10, 0), (15, 1)])
def test_gate_area_tolerance_edge(tmp_path, side, wider, status):
    gds = core(tmp_path / "wide.gds", **{side: Half(wider=wider)})
    passed, worst, pair, _, _ = figures(gds)

    # one finger of LENGTH gains LENGTH * wider over the pair's 2 GATE_AREA
    assert pair.mismatch == pytest.approx(LENGTH * wider / (2 * GATE_AREA), rel=1e-12)
    assert passed == (status == 0)
    assert "gate areas" in worst[1]


@pytest.mark.parametrize("side", ["left", "right"])
def test_wiring_against_hand_calculation(tmp_path, side):
    passed, worst, _, _, nets = figures(core(tmp_path / "long.gds", **{side: Half(longer=100)}))
    drain = nets[frozenset(("outp", "outn"))]

    # hand calculation: 100 nm of a 200 nm wire over the shorter net of exactly 1 um2
    assert DRAIN_AREA == 1_000_000
    assert sorted(drain.areas) == [DRAIN_AREA, DRAIN_AREA + WIRE * 100]
    assert drain.layers["met1"] == WIRE * 100 and drain.xor == WIRE * 100
    assert drain.ratio == symmetry.WIRING == 0.02
    assert nets[frozenset(("inp", "inn"))].xor == 0
    assert passed, worst


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("longer, status", [(100, 0), (105, 1)])
def test_wiring_tolerance_edge(tmp_path, side, longer, status):
    found, text = run(core(tmp_path / "wire.gds", **{side: Half(longer=longer)}), axis=0)
    assert found == status, text
    assert "nets outp and outn differ" in text.splitlines()[-1]


@pytest.mark.parametrize("side", ["left", "right"])
def test_pair_order_gives_the_same_figures(tmp_path, side):
    gds = core(tmp_path / "order.gds", **{side: Half(longer=105, move=(0, 10))})
    forward = figures(gds, PAIRS)
    backward = figures(gds, [(second, first) for first, second in reversed(PAIRS)])
    assert not forward[0] and not backward[0]
    assert forward[1][0] == backward[1][0] == pytest.approx(1.05)
    assert forward[2].offset == backward[2].offset == 5.0
    for key, wiring in forward[4].items():
        assert wiring.ratio == backward[4][key].ratio


@pytest.mark.parametrize("pairs", [PAIRS, PAIRS[::-1]])
@pytest.mark.parametrize("side", ["left", "right"])
def test_worst_net_pair_is_found_in_either_order(tmp_path, pairs, side):
    # gate pad 10 nm longer: 2900 nm2 over 168200 nm2, against 1 % on the drain wire
    gds = core(tmp_path / "gate.gds", **{side: Half(longer=50, pad=10)})
    passed, worst, _, _, nets = figures(gds, pairs)
    assert passed
    assert nets[frozenset(("inp", "inn"))].ratio == pytest.approx(10 * PAD / (2 * PAD * PAD))
    assert worst[1].startswith("nets inp and inn")

    # the drain wire at 2 % against the gate pad at 0.86 %
    gds = core(tmp_path / "drain.gds", **{side: Half(longer=100, pad=5)})
    passed, worst, _, _, _ = figures(gds, pairs)
    assert passed
    assert worst[0] == 1.0 and worst[1].startswith("nets outp and outn")


@pytest.mark.parametrize("side", ["left", "right"])
def test_worst_of_devices_and_wiring(tmp_path, side):
    gds = core(tmp_path / "device.gds", **{side: Half(move=(5, 5), longer=50)})
    assert figures(gds)[1] == (1.0, "nmos inp/outn/tail and inn/outp/tail centroid 5.0 nm off its mirror "
                                    "(tolerance 5 nm)")
    gds = core(tmp_path / "wire.gds", **{side: Half(move=(0, 5), longer=100)})
    assert figures(gds)[1][0] == 1.0 and figures(gds)[1][1].startswith("nets outp and outn")


def test_default_axis_is_the_snapped_centre(tmp_path):
    gds = core(tmp_path / "shifted.gds", offset=1000)
    status, text = run(gds)
    assert status == 0 and "about x = 1000 nm" in text
    status, text = run(gds, axis=0)
    assert status == 1 and "shared, 1000.0 nm off the axis" in text
    assert "centroid 2000.0 nm off its mirror" in text.splitlines()[-1]

    # a centre of 1002 nm lies on the 1000 nm grid line
    gds = core(tmp_path / "near.gds", offset=1002)
    layout, cell = read(str(gds), "top")
    assert symmetry.default_axis(layout, cell) == 1000


@pytest.mark.parametrize("labelled, status", [(True, 0), (False, 2)])
def test_core_in_a_subcell_is_named_by_the_cell_labels(tmp_path, labelled, status):
    gds = core(tmp_path / "sub.gds")
    layout, cell = read(str(gds), "top")
    wrapper = layout.create_cell("wrap")
    wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    # the routing is the wrapper's own, since the check compares a cell's own wiring only
    for name in symmetry.ROUTING:
        index = layout.layer(*kit.LAYERS[name])
        wrapper.shapes(index).insert(cell.shapes(index))
        cell.shapes(index).clear()
    if labelled:
        for spec in TEXTS.values():
            index = layout.layer(*spec)
            wrapper.shapes(index).insert(cell.shapes(index))
    layout.write(str(gds))
    found, text = run(gds, cell="wrap")
    assert found == status, text


@pytest.mark.parametrize("side", ["left", "right"])
def test_device_without_mirror_fails(tmp_path, side):
    gds = core(tmp_path / "lone.gds", **{side: Half(gate="inx")})
    status, text = run(gds)
    assert status == 1, text
    assert "no mirror" in text.splitlines()[-1]


def test_missing_gds_is_an_error(tmp_path):
    status, text = run(tmp_path / "absent.gds")
    assert status == 2 and "no such GDS file" in text


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 40)
    status, text = run(path)
    assert status == 2 and text.startswith("symmetry: error:")


def test_missing_cell_is_an_error(tmp_path):
    status, text = run(core(tmp_path / "cell.gds"), cell="ota")
    assert status == 2 and "no cell ota" in text


def test_unlabelled_net_is_an_error(tmp_path):
    status, text = run(core(tmp_path / "fold.gds"), PAIRS + [("foldp", "foldn")])
    assert status == 2 and "net foldp has no label" in text


def test_net_without_routing_is_an_error(tmp_path):
    status, text = run(core(tmp_path / "tail.gds"), PAIRS + [("tail", "gnd")])
    assert status == 2 and "net tail has no shapes" in text


def test_joined_pair_is_an_error(tmp_path):
    gds = core(tmp_path / "short.gds")
    layout, cell = read(str(gds), "top")
    cell.shapes(layout.layer(*kit.LAYERS["met1"])).insert(db.Box(-6525, 2400, 6525, 2600))
    layout.write(str(gds))
    status, text = run(gds)
    assert status == 2 and "are joined" in text


@pytest.mark.parametrize("pairs", [[], ["pn"], [("outp", "outp")], [("outp", "outn"), ("outn", "inn")]])
def test_bad_pairs_are_an_error(tmp_path, pairs):
    status, text = run(core(tmp_path / "pairs.gds"), pairs)
    assert status == 2, text
