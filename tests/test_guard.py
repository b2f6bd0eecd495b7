import klayout.db as db
import pytest

from pamkit import kit
from pamkit.layout import cells, primitives, ring
from pamkit.layout.canvas import LayoutError

ENTRIES = {entry["name"]: entry for entry in cells.load("designs/cells.toml")}


def region(drawn, layer):
    found = db.Region(drawn.cell.begin_shapes_rec(drawn.canvas.index(layer)))
    found.merge()
    return found


def rings(drawn, layer):
    return [polygon for polygon in region(drawn, layer).each() if polygon.holes() > 0]


@pytest.mark.parametrize("name, tap, implant", [("guard_nmos", "b", "psdm"), ("guard_pmos", "b", "nsdm")])
def test_one_closed_tap_ring_holds_every_gate(name, tap, implant):
    drawn = cells.draw(ENTRIES[name])
    taps = region(drawn, "tap") & region(drawn, implant)
    closed = [polygon for polygon in taps.each() if polygon.holes() > 0]
    assert len(closed) == 1
    hole = db.Region(db.Polygon(list(closed[0].each_point_hole(0))))
    gates = region(drawn, "diff") & region(drawn, "poly")
    assert not gates.is_empty() and (gates - hole).is_empty()
    assert tap in drawn.subckt.ports


def test_ring_contacts_and_metal_run_all_round():
    drawn = cells.draw(ENTRIES["guard_nmos"])
    for layer in ("li", "met1"):
        assert len(rings(drawn, layer)) == 1, layer
    ring_tap = rings(drawn, "tap")[0]
    licons = region(drawn, "licon") & db.Region(ring_tap)
    bbox = ring_tap.bbox()
    near = lambda side: [box for box in (polygon.bbox() for polygon in licons.each()) if side(box)]
    assert near(lambda box: box.left - bbox.left < 500)
    assert near(lambda box: bbox.right - box.right < 500)
    assert near(lambda box: box.bottom - bbox.bottom < 500)
    assert near(lambda box: bbox.top - box.top < 500)


def test_pmos_ring_sits_in_the_n_well():
    drawn = cells.draw(ENTRIES["guard_pmos"])
    ring_tap = db.Region(rings(drawn, "tap")[0])
    assert (ring_tap - region(drawn, "nwell")).is_empty()


def test_deep_n_well_keeps_the_kit_enclosures():
    drawn = cells.draw(ENTRIES["guard_dnw"])
    dnwell = region(drawn, "dnwell").bbox()
    well = rings(drawn, "nwell")
    assert len(well) == 1
    outer = well[0].bbox()
    hole = db.Polygon(list(well[0].each_point_hole(0))).bbox()
    assert outer.left <= dnwell.left - kit.rule("nwell_dnwell_enclosure")
    assert outer.top >= dnwell.top + kit.rule("nwell_dnwell_enclosure")
    assert hole.left >= dnwell.left + kit.rule("dnwell_nwell_enclosure")
    assert hole.top <= dnwell.top - kit.rule("dnwell_nwell_enclosure")
    assert min(dnwell.width(), dnwell.height()) >= kit.rule("dnwell_width")

    # the p-tap ring and every gate inside the deep n-well, the n-tap ring over the n-well
    p_taps = region(drawn, "tap") & region(drawn, "psdm")
    n_taps = region(drawn, "tap") & region(drawn, "nsdm")
    assert (p_taps - region(drawn, "dnwell")).is_empty()
    assert (n_taps - region(drawn, "nwell")).is_empty()
    assert drawn.subckt.ports == ["d", "g", "s", "b", "w"]


def test_ring_nets_are_labelled():
    drawn = cells.draw(ENTRIES["guard_dnw"])
    assert set(drawn.pins) == {"d", "g", "s", "b", "w"}
    assert drawn.pins["w"][0][0] == "met1"


def test_deep_n_well_only_under_nmos():
    with pytest.raises(LayoutError, match="isolated p-well"):
        ring.guarded_row("bad", "pfet_01v8_lvt", 0.5, 4, deep=True)


def test_deep_n_well_needs_a_p_tap_ring_and_a_well_net():
    drawn = primitives.device_row("row", "nfet_01v8_lvt", 0.5, 4)
    with pytest.raises(LayoutError, match="deep n-well"):
        ring.surround(drawn, "b", "n", deep=True, well="w")
    with pytest.raises(LayoutError, match="deep n-well"):
        ring.surround(drawn, "b", "p", deep=True)


def test_unknown_tap_type_is_refused():
    drawn = primitives.device_row("row", "nfet_01v8_lvt", 0.5, 4)
    with pytest.raises(LayoutError, match="p-tap or n-tap"):
        ring.surround(drawn, "b", "x")
