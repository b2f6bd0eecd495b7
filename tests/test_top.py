"""The block's layout from its parts: rows on the axis, buses mirrored, ports at the top edge and the CMFB loop's
ports at the bottom edge, rails against the block's current."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pamkit import block, kit
from pamkit.checks import centroid, ring
from pamkit.layout import core, top, wires
from pamkit.layout.canvas import LayoutError

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "ota.toml"


@pytest.fixture(scope="module")
def parts():
    sizes, well_at_source = block.load(DESIGN)
    currents = block.load_currents(DESIGN)
    return {name: core.draw(sizes, well_at_source, currents, name) for name in top.ROWS}


@pytest.fixture(scope="module")
def whole(parts):
    sizes, well_at_source = block.load(DESIGN)
    return top.draw(sizes, well_at_source, block.load_currents(DESIGN), dict(parts))


def boxes(whole, layer):
    shapes = whole.canvas.cell.shapes(whole.canvas.index(layer))
    return [shape.box for shape in shapes.each() if shape.is_box()]


def test_parts_stand_in_rows_on_the_axis(whole):
    placed = {}
    for instance in whole.canvas.cell.each_inst():
        placed[instance.cell.name] = instance.bbox()
    assert set(placed) == set(top.ROWS)
    for name, box in placed.items():
        assert box.center().x == 0, name
    tops = [placed[name].top for name in top.ROWS]
    bottoms = [placed[name].bottom for name in top.ROWS]
    assert all(bottoms[index] > tops[index + 1] for index in range(len(top.ROWS) - 1))


def test_block_level_wiring_is_a_mirror_image(whole):
    # the buses, track extensions and rails drawn in the top cell are the same after a flip about the axis
    for layer in ("met3", "met4", "via3", "met5"):
        region = db.Region(boxes(whole, layer))
        flipped = region.transformed(db.Trans(db.Trans.M90, 0, 0))
        assert (region ^ flipped).is_empty(), layer


def test_every_port_is_labelled_at_the_top_or_bottom_edge(whole):
    edge = boxes(whole, "boundary")[0]
    pins = {}
    for layer in ("met3", "met4", "met5"):
        for shape in whole.canvas.cell.shapes(whole.canvas.index(layer, "pin")).each():
            pins.setdefault(layer, []).append(shape.box)
    labels = {}
    for layer in ("met3", "met4", "met5"):
        for shape in whole.canvas.cell.shapes(whole.canvas.index(layer, "label")).each():
            labels.setdefault(shape.text.string, set()).add(layer)
    assert set(block.PORTS) <= set(labels)
    assert all(box.top == edge.top for box in pins["met3"])
    # the CMFB loop's ports on their metal 5 straps at the bottom edge
    assert {net for net, layers in labels.items() if "met5" in layers} == set(core.STRAPPED)
    assert len(pins["met5"]) == sum(len(places) for places in core.STRAPPED.values())
    assert all(box.bottom == edge.bottom for box in pins["met5"])
    # vdd and vss are pinned on their rails, which span every track of the block
    assert {net for net, layers in labels.items() if "met4" in layers} - set(core.STRAPPED) == {"vdd", "vss"}
    span = whole.canvas.cell.bbox()
    for box in pins["met4"]:
        assert box.width() >= span.width() - 2 * top.EDGE - 4 * core.TRACK


def test_boundary_clears_every_shape_but_the_port_pins(whole):
    outline = boxes(whole, "boundary")
    assert len(outline) == 1
    inside = db.Box()
    for layer in ("met3", "met4"):
        for box in boxes(whole, layer):
            inside += box
    for instance in whole.canvas.cell.each_inst():
        inside += instance.bbox()
    edge = outline[0]
    assert edge.top == inside.top
    assert min(edge.right - inside.right, inside.left - edge.left, inside.bottom - edge.bottom) >= top.EDGE
    assert min(box.bottom for box in boxes(whole, "met5")) == edge.bottom


def test_the_cmfb_loop_ports_have_no_track(parts):
    # a track to the top edge put hundreds of fF on the CMFB diode node in the extraction
    for part in parts.values():
        assert not [key for key in part.tracks if key[0] in core.STRAPPED]
    assert set(parts["ota_core"].straps) == {"cmfb_in"}
    assert set(parts["ota_cmfb"].straps) == {"cmfb_out"}


def test_ports_match_the_netlist(whole):
    assert tuple(whole.ports) == block.PORTS
    assert set(whole.canvas.pins) == set(block.PORTS)


def test_rail_narrower_than_the_block_current_is_refused(parts, monkeypatch):
    # a rail of the least metal 4 width: at its capacity the rail passes and the single via3 below it is refused,
    # one grid step of width more current refuses the rail itself
    monkeypatch.setattr(top, "RAIL", kit.rule("met4_width"))
    limit = top.RAIL / 1000 * wires.CURRENT_DENSITY["met4"] * 1e-3
    for current, refused in ((limit, "via3"), (limit * (top.RAIL + kit.GRID) / top.RAIL, "met4")):
        whole = top.Block(dict(parts))
        whole.place()
        whole.route()
        monkeypatch.setitem(whole.currents, "vdd", current)
        with pytest.raises(LayoutError, match=f"vdd.*{refused}"):
            whole.rails()


def test_net_of_a_part_that_reaches_nothing_is_refused(parts, monkeypatch):
    monkeypatch.setattr(parts["ota_bias"].subckt, "ports", list(parts["ota_bias"].subckt.ports) + ["stray"])
    with pytest.raises(LayoutError, match="stray"):
        top.Block(dict(parts)).place()


def test_block_holds_the_input_stage_and_native_pairs_in_their_rings(whole, tmp_path):
    gds = tmp_path / "ota.gds"
    whole.canvas.write(gds)
    within = [f"ota_{role}" for name in top.ROWS if name in core.GUARDED for role in core.GUARDED[name][0]]
    gates, _ = ring.check(gds, "ota", within=within)
    assert gates and not [gate.miss for gate in gates if gate.miss]
    sizes, well_at_source = block.load(DESIGN)
    sets = block.matched_sets(sizes, well_at_source, "ota")
    assert len(sets) == 7
    assert centroid.check(gds, "ota", sets=sets)[0]


def test_cli_draws_the_block_beside_its_parts(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pamkit.cli", "layout", "--design", str(DESIGN), "--out",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert {path.name for path in tmp_path.glob("*.gds")} == {f"{name}.gds" for name in top.ROWS + ("ota",)}
    layout = db.Layout()
    layout.read(str(tmp_path / "ota.gds"))
    assert layout.top_cell().name == "ota"
