"""The model's mirror copies against a second simulation: ngspice on the same fingers at one design point."""

import os
from pathlib import Path

import numpy as np
import pytest

from pamkit import spice
from pamkit.lut import build
from pamkit.sizing import model
from tests.draws import kept_draw

ROOT = Path(__file__).parents[1]
TABLES = Path(os.environ.get("PAMKIT_LUT", ROOT / "build" / "lut"))
SPACE = ROOT / "designs" / "ota-space.toml"

# the lookup's own error is below 0.1 % in ID; at the chosen point the tail's copy at the replica's drain
# voltage (the plain ratio of fingers) differs from its copy at its own by more than twice this
TOLERANCE = 0.002
SHORT = 200


def devices(role, sizes, drain, gate, source, body):
    key, length = model.ROLES[role][0], float(sizes.length[role][0])
    count = int(sizes.fingers[role][0])
    return [build.reference_device(key, length, drain, gate, source, body).line(f"{role}{number}")
            for number in range(count)]


def deck(space, sizes, nodes, place):
    """The wide-swing sink mirror from ibias and the tail mirror through its leg, with the drains held by sources."""
    vdd = nodes["vdd"]
    lines = build.header_lines("pamkit sizing copies: sink and tail mirrors at one design point", "tt", 27)
    lines += [
        f"vdd vdd 0 {vdd:.6f}",
        f"iref vdd ng {space.reference:.6e}",
        f"vb3 vb3 0 {float(place['bottom_bias'][0][0]):.6f}",
        f"vfold fold 0 {float(nodes['fold'][0]):.6f}",
        f"vtail tailnode 0 {float(nodes['tail_node'][0]):.6f}",
    ]
    lines += devices("bottom_replica", sizes, "ng", "vb3", "nr", "0")
    lines += devices("sink_replica", sizes, "nr", "ng", "0", "0")
    lines += devices("sink", sizes, "fold", "ng", "0", "0")
    lines += devices("leg_tail", sizes, "vbp", "ng", "0", "0")
    lines += devices("tail_replica", sizes, "vbp", "vbp", "vdd", "vdd")
    lines += devices("tail", sizes, "tailnode", "vbp", "vdd", "vdd")
    lines += [".control", "op", "print -i(vfold) i(vtail)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read(log):
    found = {}
    for line in log.splitlines():
        for name in ("-i(vfold)", "i(vtail)"):
            if line.strip().startswith(name):
                found[name] = float(line.split("=")[1])
    if set(found) != {"-i(vfold)", "i(vtail)"}:
        raise AssertionError(f"ngspice printed no currents:\n{log[-2000:]}")
    return found["-i(vfold)"], found["i(vtail)"]


def test_sink_and_tail_copies_agree_with_ngspice(tmp_path):
    space = model.load_space(SPACE)
    corner = model.Corner(TABLES, "tt", 27)
    kept, _, _ = kept_draw(space, corner, 400, 11)
    assert kept.well_at_source.size, "the small draw kept no point"

    # of the points with short decks, the one whose tail copy is farthest from its ratio of fingers
    with np.errstate(all="ignore"):
        current, _, _ = model.settle(space, kept, corner, space.vdd)
    ratio = current["leg_tail"] * kept.fingers["tail"] / kept.fingers["tail_replica"]
    apart = np.abs(ratio / current["tail"] - 1)
    apart[kept.fingers["sink"] + kept.fingers["tail"] > SHORT] = -1
    one = kept.take(np.array([int(np.argmax(apart))]))
    with np.errstate(all="ignore"):
        current, nodes, place = model.settle(space, one, corner, space.vdd)
    run = spice.Run("copies", deck(space, one, nodes, place), tmp_path)
    spice.execute(run)
    sink, tail = read(run.log.read_text())
    assert current["sink"][0] == pytest.approx(sink, rel=TOLERANCE)
    assert current["tail"][0] == pytest.approx(tail, rel=TOLERANCE)
    ratio = current["leg_tail"][0] * one.fingers["tail"][0] / one.fingers["tail_replica"][0]
    assert abs(ratio / tail - 1) > 2 * TOLERANCE, "the chosen point cannot tell a copy at the wrong drain voltage"
