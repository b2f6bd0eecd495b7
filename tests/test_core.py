"""The core's layout and netlist from the design file, its wires against their currents and its ports at its edges."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pamkit import block, kit
from pamkit.checks import centroid, symmetry
from pamkit.layout import core, wires
from pamkit.layout.canvas import LayoutError, Pin

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "ota.toml"


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "pamkit.cli", *arguments], cwd=ROOT, capture_output=True, text=True)


def drawn(design, folder):
    for command in ("layout", "netlist"):
        result = cli(command, "--design", str(design), "--out", str(folder))
        assert result.returncode == 0, result.stderr
    return folder / "ota_core.gds", (folder / "ota_core.spice").read_text()


def active(text, cell):
    body = text[text.index(f".subckt {cell} "):]
    body = body[:body.index(".ends")]
    lines = [line.split() for line in body.splitlines()[1:]]
    return sum(1 for line in lines if not line[1] == line[2] == line[3])


def test_core_follows_one_role_changed_in_the_design(tmp_path):
    # the sinks go from 44 to 48 fingers a device in a copy of the design file
    text = DESIGN.read_text()
    old = re.search(r"\[role\.sink\]\nlength = \S+\nfingers = (\d+)\n", text)
    assert old and int(old.group(1)) != 48
    changed = tmp_path / "ota.toml"
    changed.write_text(text.replace(old.group(0), old.group(0).replace(f"fingers = {old.group(1)}", "fingers = 48")))

    gds, netlist = drawn(changed, tmp_path / "changed")
    assert active(netlist, "ota_sink") == 2 * 48
    groups, _ = centroid.extract(gds, "ota_core")
    fingers = {group.label: group.fingers for group in groups}
    assert fingers["ibias/foldp/vss"] == fingers["ibias/foldn/vss"] == 48
    assert fingers["inp/foldn/tail"] == int(re.search(r"\[role\.input\]\nlength = \S+\nfingers = (\d+)", text).group(1))

    # the committed design draws what the committed netlist holds
    _, committed = drawn(DESIGN, tmp_path / "committed")
    assert committed.replace(f"{ROOT.as_posix()}/", "") == (ROOT / "cells" / "ota_core.spice").read_text()


@pytest.mark.parametrize("change", ["missing", "garbled", "no_current"])
def test_missing_or_garbled_design_fails_the_layout(tmp_path, change):
    path = tmp_path / "ota.toml"
    text = DESIGN.read_text()
    if change == "garbled":
        path.write_text(text.replace("[role.input]", "[role.input"))
    elif change == "no_current":
        path.write_text(re.sub(r"(\[role\.tail\]\n(?:\w+ = \S+\n)*?)current = \S+\n", r"\1", text))
    result = cli("layout", "--design", str(path), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert str(path) in result.stderr
    assert not (tmp_path / "out" / "ota_core.gds").exists()


@pytest.fixture(scope="module")
def committed():
    sizes, well_at_source = block.load(DESIGN)
    return core.draw(sizes, well_at_source, block.load_currents(DESIGN))


@pytest.mark.parametrize("layer, width", [("met4", core.WIRE), ("met3", core.RISER), ("met2", 300)])
def test_wire_narrower_than_its_current_needs_is_refused(committed, layer, width, monkeypatch):
    # at the limit the least width is the wire's own; one grid step of width more current refuses it
    limit = width / 1000 * wires.CURRENT_DENSITY[layer] * 1e-3
    monkeypatch.setitem(committed.currents, "probe", limit)
    committed.fits("probe", layer, width)
    monkeypatch.setitem(committed.currents, "probe", limit * (width + kit.GRID) / width)
    with pytest.raises(LayoutError, match="probe"):
        committed.fits("probe", layer, width)


@pytest.mark.parametrize("layer", ["via", "via2", "via3"])
def test_net_whose_current_needs_two_cuts_is_refused(committed, layer, monkeypatch):
    monkeypatch.setitem(committed.currents, "probe", wires.CUT_CURRENT[layer] * 1e-3)
    committed.cut("probe", layer, 0, 0, 200)
    monkeypatch.setitem(committed.currents, "probe", wires.CUT_CURRENT[layer] * 1e-3 * 1.001)
    with pytest.raises(LayoutError, match=f"more than one {layer}"):
        committed.cut("probe", layer, 0, 0, 200)


def test_net_currents_against_the_design(committed):
    # vdd feeds the tail and both top sources; each fold node takes an input device's and a sink's share
    currents = block.load_currents(DESIGN)
    assert committed.currents["vdd"] == pytest.approx(currents["tail"] + 2 * currents["source"])
    assert committed.currents["vss"] == pytest.approx(2 * currents["sink"] + 2 * currents["correction"])
    assert committed.currents["tail"] == pytest.approx(currents["tail"] + 2 * currents["input"])
    assert max(committed.currents.values()) < wires.CUT_CURRENT["via"] * 1e-3


def test_ports_read_in_the_subcircuit_order_from_each_edge(committed):
    labels = {}
    layer = committed.layout.layer(*kit.LABELS["met3"])
    for shape in committed.canvas.cell.shapes(layer).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(shape.text.x)
    # the CMFB loop's port leaves on a metal 5 strap instead of a track
    ports = [port for port in committed.subckt.ports if port not in core.STRAPPED]
    assert set(ports) <= set(labels)
    assert set(committed.subckt.ports) - set(ports) == set(committed.straps)
    for side, sign in (("left", 1), ("right", -1)):
        present = [port for port in ports if side in core.side_of(port)]
        xs = [sign * min(labels[port], key=lambda x: sign * x) for port in present]
        assert xs == sorted(xs), side
    top = committed.canvas.cell.bbox().top
    pins = committed.layout.layer(*kit.PINS["met3"])
    assert all(shape.box.top == top for shape in committed.canvas.cell.shapes(pins).each())


def test_differential_nets_are_mirror_images(committed, tmp_path):
    gds = tmp_path / "ota_core.gds"
    committed.canvas.write(gds)
    passed, worst, matches, wirings, axis, _ = symmetry.check(gds, "ota_core", list(core.DIFFERENTIAL))
    assert passed, worst
    assert axis == 0
    assert {wiring.ratio for wiring in wirings} == {0.0}
    cell = db.Layout()
    cell.read(str(gds))
    assert cell.top_cell().name == "ota_core"


# a listed miss (design review, case 64): inside the common-centroid pairs the two drains' and the two gates' trunks
# are stacked by rows and not mirrored, so a drain's trunk lies beside the other side's gate trunk in one pair of rows
@pytest.mark.xfail(reason="the pairs' own trunks are not mirror images; foldn couples to inn far more than foldp to inp",
                   strict=False)
def test_differential_nets_mirror_through_the_whole_hierarchy(committed, tmp_path):
    gds = tmp_path / "ota_core.gds"
    committed.canvas.write(gds)
    found, _ = symmetry.wiring(gds, "ota_core", list(core.DIFFERENTIAL), 0, whole=True)
    assert all(item.ratio <= symmetry.WIRING for item in found), [(item.label, item.ratio) for item in found]


def test_matched_set_that_is_not_a_pair_is_refused(tmp_path):
    text = DESIGN.read_text()
    old = re.search(r"\[role\.input\]\nlength = \S+\nfingers = (\d+)\n", text)
    changed = tmp_path / "ota.toml"
    changed.write_text(text.replace(old.group(0), old.group(0).replace(f"fingers = {old.group(1)}", "fingers = 382")))
    result = cli("layout", "--design", str(changed), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "multiple of 4" in result.stderr


def test_risers_of_the_widest_band_stay_inside_the_channels(tmp_path):
    # a tail of 48 fingers is one row, the widest band, with three trunk pins on each side; each must reach only its own
    # net's track, so no net of the extracted core carries two names
    text = DESIGN.read_text()
    old = re.search(r"\[role\.tail\]\nlength = \S+\nfingers = (\d+)\n", text)
    changed = tmp_path / "ota.toml"
    changed.write_text(text.replace(old.group(0), old.group(0).replace(f"fingers = {old.group(1)}", "fingers = 48")))
    gds, _ = drawn(changed, tmp_path / "narrow")
    sizes, well_at_source = block.load(changed)
    tail = [drawn_cell for role, drawn_cell, _, _ in block.core_devices(sizes, well_at_source) if role == "tail"][0]
    assert {pin.layer for pin in tail.canvas.terminals if pin.net != "b"} == {"met2"}
    groups, _ = centroid.extract(gds, "ota_core")
    names = {name for group in groups for name in (group.gate,) + group.diffusions}
    assert not [name for name in names if "," in name], names
    assert symmetry.main(gds, "ota_core", list(core.DIFFERENTIAL)) == 0


@pytest.mark.parametrize("cell, role, fingers, label", [("ota_cmfb", "sense_tail", 12, "ibias/sensep/vss"),
                                                        ("ota_bias", "leg_tail", 7, "ibias/vbp/vss")])
def test_cmfb_and_bias_follow_one_role_changed_in_the_design(tmp_path, cell, role, fingers, label):
    text = DESIGN.read_text()
    old = re.search(rf"\[role\.{role}\]\nlength = \S+\nfingers = (\d+)\n", text)
    assert old and int(old.group(1)) != fingers
    changed = tmp_path / "ota.toml"
    changed.write_text(text.replace(old.group(0), old.group(0).replace(f"fingers = {old.group(1)}", f"fingers = {fingers}")))
    folder = tmp_path / "changed"
    drawn(changed, folder)
    netlist = (folder / f"{cell}.spice").read_text()
    assert active(netlist, f"ota_{role}") == (2 if role == "sense_tail" else 1) * fingers
    groups, _ = centroid.extract(folder / f"{cell}.gds", cell)
    assert {group.label: group.fingers for group in groups}[label] == fingers


def test_cmfb_pairs_share_centroids_and_mirror_about_the_axis(tmp_path):
    sizes, well_at_source = block.load(DESIGN)
    cmfb = core.draw(sizes, well_at_source, block.load_currents(DESIGN), "ota_cmfb")
    gds = tmp_path / "ota_cmfb.gds"
    cmfb.canvas.write(gds)
    sets = block.matched_sets(sizes, well_at_source, "ota_cmfb")
    assert sorted(map(sorted, sets)) == [["ibias/sensen/vss", "ibias/sensep/vss"], ["outn/sensen/vdd", "vcm/sensen/y"],
                                         ["outp/sensep/vdd", "vcm/sensep/y"]]
    assert centroid.check(gds, "ota_cmfb", sets=sets)[0]
    passed, worst, *_ = symmetry.check(gds, "ota_cmfb", list(core.CMFB_DIFFERENTIAL))
    assert passed, worst


@pytest.mark.parametrize("orientation, side", [("R0", "left"), ("M0", "left"), ("M90", "right"), ("R180", "right")])
def test_pin_faces_where_its_cell_is_turned(orientation, side):
    pin = Pin("d", "met2", db.Box(-1000, 0, 0, 300), "left")
    moved = pin.moved(db.Trans(getattr(db.Trans, orientation), 10000, 0))
    assert moved.side == side
    assert moved.box == pin.box.transformed(db.Trans(getattr(db.Trans, orientation), 10000, 0))
    assert Pin("d", "met2", pin.box, "right").moved(db.Trans(getattr(db.Trans, orientation), 0, 0)).side != side


@pytest.mark.parametrize("orientation", ["R90", "M45"])
def test_pin_turned_to_face_up_or_down_is_refused(orientation):
    with pytest.raises(LayoutError, match="up or down"):
        Pin("d", "met2", db.Box(0, 0, 100, 100), "left").moved(db.Trans(getattr(db.Trans, orientation), 0, 0))


def test_centroid_sets_of_a_part_without_pairs_are_refused():
    sizes, well_at_source = block.load(DESIGN)
    with pytest.raises(block.BlockError, match="neither the block nor a part of it with matched sets"):
        block.matched_sets(sizes, well_at_source, "ota_bias")
    result = cli("check", "centroid", "build/gds/ota_bias.gds", "ota_bias", "--design", str(DESIGN))
    assert result.returncode == 2 and "centroid: error" in result.stdout
