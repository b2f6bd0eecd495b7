import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pamkit import block, kit
from pamkit.layout import primitives
from pamkit.sizing import choose, explore, model

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
SPACE = ROOT / "designs" / "ota-space.toml"
DEVICE = re.compile(r"^XM\d+ (\S+) (\S+) (\S+) (\S+) (\S+) L=(\S+) W=(\S+) ")


def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            found[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and not line.startswith("*"):
            found[name].append(line)
    return found


def active_fingers(lines):
    """Fingers whose gate is not tied to a diffusion of their own, the dummies left out."""
    count = 0
    for line in lines:
        drain, gate, source = DEVICE.match(line).group(1, 2, 3)
        count += not (gate == drain == source)
    return count


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = block.write(DESIGN, tmp_path_factory.mktemp("block") / "ota.spice")
    return path.read_text()


def test_block_has_its_ports_and_no_ideal_element(written):
    parts = subcircuits(written)
    assert written.count(".subckt ota ") == 1
    assert re.search(r"^\.subckt ota vdd vss inp inn outp outn vcm ibias cmfb_out cmfb_in$", written, re.M)
    for name, lines in parts.items():
        for line in lines:
            assert line.startswith("X"), f"{name}: {line}"
            assert not re.search(r"\bm\s*=", line, re.I), f"{name} carries m=: {line}"
            if name not in ("ota",) + tuple(block.PARTS):
                match = DEVICE.match(line)
                assert match, line
                assert match.group(5).startswith("sky130_fd_pr__")
                assert float(match.group(7)) * 1000 == kit.device(match.group(5)[len("sky130_fd_pr__"):]).finger_width


def test_every_role_has_the_fingers_of_the_design(written):
    sizes, _ = block.load(DESIGN)
    parts = subcircuits(written)
    uses = {}
    assert sorted(line.split()[-1] for line in parts["ota"]) == sorted(block.PARTS)
    for line in sum((parts[name] for name in block.PARTS), []):
        uses[line.split()[-1]] = uses.get(line.split()[-1], 0) + 1
    for role, (length, fingers, series) in sizes.items():
        name = f"ota_{role}"
        assert name in parts, role
        lines = parts[name]
        assert {float(DEVICE.match(line).group(6)) for line in lines} == {length}, role
        per_instance = active_fingers(lines)
        devices = model.ROLES[role][1]
        # a pair subcircuit holds both devices, a single one device; the natives are two pairs
        assert per_instance * uses[name] == fingers * series * devices, role


def test_series_stack_is_columns_of_fingers_in_series():
    drawn = primitives.columns("stack", "nfet_01v8_lvt", 4.0, 3, 4).subckt.text()
    lines = [line for line in drawn.splitlines() if line.startswith("XM")]
    assert active_fingers(lines) == 12
    # three columns between s and d, with three inner nodes each
    inner = {net for line in lines for net in DEVICE.match(line).group(1, 3) if net not in ("s", "d")}
    assert len(inner) == 9


@pytest.mark.parametrize("change", ["missing", "garbled", "no_fingers"])
def test_missing_or_garbled_design_fails(tmp_path, change):
    path = tmp_path / "ota.toml"
    if change == "garbled":
        path.write_text(DESIGN.read_text().replace("[role.tail]", "[role.tail"))
    elif change == "no_fingers":
        path.write_text(re.sub(r"(\[role\.sink\]\nlength = \S+\nfingers = )\d+", r"\g<1>0", DESIGN.read_text()))
    with pytest.raises(block.BlockError):
        block.write(path, tmp_path / "ota.spice")


def test_bench_parameters_hold_the_chosen_input_common_mode(tmp_path):
    """The fixture's shift is the point's input common mode less vdd/2 at the supply it was drawn for: 0.20 V at
    1.14 V is 0.37 V below vcm; the committed file equals the one written from designs/ota.toml."""
    text = block.bench_parameters(0.2, 1.14, "a test")
    assert re.search(r"^\.param shift=-0\.37$", text, re.M)
    chosen, supply = block.load_bench(DESIGN)
    assert supply == 1.14 and f"input_common_mode = {chosen:g}\n" in DESIGN.read_text()
    written = block.write_bench(DESIGN, tmp_path / "ota_bench.spice")
    committed = (ROOT / "cells" / "ota_bench.spice").read_text()
    assert written.read_text().replace(f"{ROOT.as_posix()}/", "") == committed
    assert [float(value) for value in re.findall(r"^\.param shift=(\S+)$", committed, re.M)] == \
        [pytest.approx(chosen - supply / 2, abs=1e-9)]


@pytest.mark.parametrize("change", ["missing", "no_line", "garbled", "past_supply", "negative"])
def test_missing_or_garbled_input_common_mode_fails(tmp_path, change):
    path = tmp_path / "ota.toml"
    text = DESIGN.read_text()
    line = re.search(r"^input_common_mode = \S+\n", text, re.M).group(0)
    replaced = {"no_line": "", "garbled": 'input_common_mode = "low"\n', "past_supply": "input_common_mode = 1.14\n",
                "negative": "input_common_mode = -0.01\n"}
    if change != "missing":
        path.write_text(text.replace(line, replaced[change]))
    with pytest.raises(block.BlockError):
        block.write_bench(path, tmp_path / "ota_bench.spice")


def test_every_bench_takes_the_shift_from_the_parameter_file():
    from pamkit import benchdeck

    # parts that benches include, such as the fixture and the CMFB probe, are no benches of their own
    paths = sorted(benchdeck.BENCHES.glob("*.sp"))
    included = {name for path in paths for name in benchdeck.INCLUDE.findall(path.read_text())}
    assert {"fixture", "cmprobe"} <= included
    decks = [path for path in paths if path.stem not in included]
    assert len(decks) >= 4
    for path in decks:
        text = path.read_text()
        assert text.count(benchdeck.PARAMETERS) == 1, path.name
        assert not re.search(r"^\.param\s+shift\b", text, re.M), path.name
    for path in paths:
        if path.stem in included:
            text = path.read_text()
            assert benchdeck.PARAMETERS not in text, path.name
            assert not re.search(r"^\.param\s+shift\b", text, re.M), path.name


def test_bench_without_its_parameter_include_fails(tmp_path, monkeypatch):
    from pamkit import benchdeck

    folder = tmp_path / "benches"
    shutil.copytree(benchdeck.BENCHES, folder)
    deck = folder / "loop.sp"
    deck.write_text(deck.read_text().replace(benchdeck.PARAMETERS, ".param shift=-0.37"))
    monkeypatch.setattr(benchdeck, "BENCHES", folder)
    with pytest.raises(benchdeck.BenchError):
        benchdeck.bench_deck("loop", "tt", 27, 1.14, "", ".param shift=-0.37\n")
    made = benchdeck.bench_deck("cmloop", "tt", 27, 1.14, "", ".param shift=-0.3\n")
    assert ".param shift=-0.3\n" in made and benchdeck.PARAMETERS not in made


@pytest.mark.parametrize("bench", ["cmloop", "cmheld"])
def test_bench_including_a_missing_part_fails(tmp_path, monkeypatch, bench):
    from pamkit import benchdeck

    folder = tmp_path / "benches"
    shutil.copytree(benchdeck.BENCHES, folder)
    monkeypatch.setattr(benchdeck, "BENCHES", folder)
    made = benchdeck.bench_deck(bench, "tt", 27, 1.14, "", ".param shift=-0.3\n")
    assert "$ROOT/benches/" not in made and "iprobe 0 cmfb_in dc 0 ac 0" in made
    (folder / "cmprobe.sp").unlink()
    with pytest.raises(benchdeck.BenchError, match="cmprobe"):
        benchdeck.bench_deck(bench, "tt", 27, 1.14, "", ".param shift=-0.3\n")


def test_bench_including_a_missing_file_fails(tmp_path, monkeypatch):
    from pamkit import benchdeck

    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "small.sp").write_text(f"small: a deck with one part that is missing\n{benchdeck.PARAMETERS}\n"
                                     ".include $ROOT/benches/absent.sp\n.end\n")
    monkeypatch.setattr(benchdeck, "BENCHES", folder)
    with pytest.raises(benchdeck.BenchError, match="absent"):
        benchdeck.bench_deck("small", "tt", 27, 1.14, "", ".param shift=-0.3\n")
    (folder / "absent.sp").write_text("rpart a 0 1k\n")
    assert "rpart a 0 1k\n.end\n" in benchdeck.bench_deck("small", "tt", 27, 1.14, "", ".param shift=-0.3\n")


def currents_with(tmp_path, role, value):
    path = tmp_path / "ota.toml"
    text = DESIGN.read_text()
    line = re.search(rf"^\[role\.{role}\]\n(?:\w+ = \S+\n)*?(current = \S+)\n", text, re.M)
    assert line, role
    path.write_text(text[:line.start(1)] + f"current = {value}" + text[line.end(1):])
    return path


def test_design_currents_of_the_chosen_point():
    currents = block.load_currents(DESIGN)
    assert set(currents) == set(model.ROLES)
    assert all(currents[role] == 0 for role in model.UNBIASED)
    assert all(current > 0 for role, current in currents.items() if role not in model.UNBIASED)


@pytest.mark.parametrize("role, value", [("bottom_decap", "1e-9"), ("bottom_decap", "-1e-9"), ("sink", "0"),
                                         ("bottom_bias", "0")])
def test_current_in_the_capacitor_or_none_in_another_role_fails(tmp_path, role, value):
    with pytest.raises(block.BlockError):
        block.load_currents(currents_with(tmp_path, role, value))


def rows(**values):
    base = {"dc_gain": 51.5, "ugf": 20.5, "pm": 62.5, "cmfb_pm": 50.0, "supply_current": 146.25, "offset": 5.25,
            "cm_error": -17.5, "cmfb_gain": 23.0}
    base.update(values)
    return {name: np.array([value], dtype=float) for name, value in base.items()}


def test_parts_of_the_margins_against_a_hand_calculation():
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    parts = choose.parts_of_margins(rows(), limits, space.margins, space)
    # every row of rows() sits half a margin past its limit
    for name, value in parts.items():
        assert value[0] == pytest.approx(0.5), name
    at_limit = choose.parts_of_margins(rows(dc_gain=50.0, offset=-6.0), limits, space.margins, space)
    assert at_limit["dc_gain"][0] == pytest.approx(0.0) and at_limit["offset"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_greatest_least_part_in_either_order(order):
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    # point a is half a margin past every row; point b is further past all but ugf, which it meets at its limit
    a, b = rows(), rows(dc_gain=55.0, pm=70.0, ugf=20.0, supply_current=130.0)
    points = [a, b]
    worst = {name: np.concatenate([points[index][name] for index in order]) for name in a}
    index, parts = choose.pick(worst, limits, space.margins, space)
    assert order[index] == 0
    assert min(parts.values()) == pytest.approx(0.5)


def test_pick_breaks_a_tie_by_the_lower_supply_current():
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    worst = {name: np.concatenate([rows(supply_current=146.0)[name], rows(supply_current=140.0)[name]]) for name in rows()}
    # both have 0.5 as their least part (dc_gain), so the second, with less current, is taken
    assert choose.pick(worst, limits, space.margins, space)[0] == 1


@pytest.mark.parametrize("change", ["missing", "garbled", "empty"])
def test_missing_garbled_or_empty_pareto_file_fails(tmp_path, change):
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    path = tmp_path / "pareto.npz"
    if change == "garbled":
        path.write_bytes(b"PK\x03\x04 not a zip")
    elif change == "empty":
        np.savez(path, well_at_source=np.zeros(0, dtype=bool), limit_well_at_source=np.zeros(0, dtype=bool))
    with pytest.raises(choose.ChooseError):
        choose.choose(choose.load(path), limits, space)


@pytest.mark.parametrize("figure, met, missed", [("allowed_swing", 0.8, 0.799), ("noise", 20.0, 20.01),
                                                 ("settling", 100.0, 100.1), ("area", 5000.0, 5001.0)])
def test_stretch_rows_met_just_at_and_just_past_each_limit(figure, met, missed):
    limits = explore.read_limits(LIMITS)
    base = {"allowed_swing": 0.9, "noise": 15.0, "settling": 50.0, "area": 4000.0}
    worst = {name: np.array([value, value, value]) for name, value in base.items()}
    worst[figure] = np.array([met, missed, np.nan])
    assert choose.stretch_met(worst, limits).tolist() == [4, 3, 3]


def margin_set(tmp_path, points, order):
    """A Pareto file whose set with the margins holds the worst figures of points in the given order, and sizes for writing."""
    arrays = {"corners": np.array(["tt_27_1.14"]), "limit_well_at_source": np.zeros(0, dtype=bool),
              "well_at_source": np.zeros(2, dtype=bool), "input_common_mode": np.array([0.2, 0.3])}
    for name in explore.FIGURES:
        arrays[f"worst_{name}"] = np.array([points[index].get(name, 0.0) for index in order])
        arrays[f"corner_{name}"] = np.zeros(2, dtype=int)
    for role in model.ROLES:
        for part, value in (("length", 1.0), ("fingers", 4), ("series", 1), ("current", 1e-6)):
            arrays[f"{part}_{role}"] = np.full(2, value)
    path = tmp_path / "pareto.npz"
    np.savez(path, **arrays)
    return path


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_prefers_the_point_that_meets_more_stretch_rows_in_either_order(tmp_path, order):
    """Both points meet every row with its margin; b has the greater least part, a meets the noise row and b does not."""
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    a = dict(dc_gain=54.0, ugf=23.0, pm=66.0, cmfb_pm=66.0, supply_current=130.0, offset=4.0, cm_error=10.0,
             cmfb_gain=30.0, allowed_swing=0.4, noise=19.0, settling=60.0, area=20000.0)
    b = dict(a, dc_gain=56.0, ugf=25.0, pm=70.0, cmfb_pm=70.0, supply_current=120.0, offset=3.0, cm_error=5.0,
             cmfb_gain=40.0, noise=21.0)
    prefix, _, index, parts = choose.choose(choose.load(margin_set(tmp_path, [a, b], order)), limits, space)
    assert prefix == "" and order[index] == 0
    assert min(parts.values()) >= 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_takes_the_greater_least_part_among_equal_stretch_rows_in_either_order(tmp_path, order):
    """Both points meet every margin and the same stretch rows; a has the greater least part and the larger area."""
    space, limits = model.load_space(SPACE), explore.read_limits(LIMITS)
    b = dict(dc_gain=54.0, ugf=25.0, pm=70.0, cmfb_pm=70.0, supply_current=120.0, offset=3.0, cm_error=5.0,
             cmfb_gain=40.0, allowed_swing=0.4, noise=15.0, settling=60.0, area=12000.0)
    a = dict(b, dc_gain=56.0, area=20000.0)
    data = choose.load(margin_set(tmp_path, [a, b], order))
    prefix, words, index, parts = choose.choose(data, limits, space)
    assert order[index] == 0
    text = choose.write(data, prefix, words, index, parts, tmp_path / "ota.toml", "test", space, limits).read_text()
    assert "meets the most stretch rows" in text and "greatest least part" in text


def test_limits_without_a_stretch_row_fail(tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[spec]]\nname = "noise"')
    stop = text.index("[[spec]]", start + 1)
    path = tmp_path / "ota.limits.toml"
    path.write_text(text[:start] + text[stop:])
    with pytest.raises(explore.ExploreError, match="noise"):
        explore.read_limits(path)
