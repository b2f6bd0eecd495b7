import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from pamkit import benchdeck, kit, spice
from pamkit.lut import build
from pamkit.sizing import model
from tests.decks import bench_deck

ROOT = Path(__file__).parents[1]
TABLES = Path(os.environ.get("PAMKIT_LUT", ROOT / "build" / "lut"))
SPACE = ROOT / "designs" / "ota-space.toml"
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def corner():
    return model.Corner(TABLES, "tt", 27)


@pytest.mark.parametrize("capacitance", [0.3e-12, 1e-12, 2.5e-12])
def test_decap_fingers_just_reach_the_capacitance(corner, capacitance):
    gate = np.array([0.6, 0.75, 0.9])
    length, fingers = model.decap(capacitance, corner, gate)
    longest = max(kit.device(model.NMOS).lengths)
    assert np.all(length == longest)
    assert np.all(fingers == np.rint(fingers))

    # gate capacitance of one finger at the tables' least VDS, 50 mV
    count = gate.size
    per_width = corner.values(model.NMOS, ("cgg",), longest, gate, np.full(count, 0.05), np.zeros(count))["cgg"]
    finger = per_width * kit.device(model.NMOS).finger_width * 1e-9
    assert np.all(fingers * finger >= capacitance)
    assert np.all(fingers * finger < capacitance + finger)


def test_design_space_without_the_decap_fails(tmp_path):
    text = SPACE.read_text()
    line = re.search(r"^bottom_decap = .*\n", text, re.M)
    assert line
    path = tmp_path / "space.toml"
    path.write_text(text[:line.start()] + text[line.end():])
    with pytest.raises(model.SizingError):
        model.load_space(path)


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert found, name
    return found.group(0)


def test_netlisted_decap_holds_its_capacitance_at_vb3(tmp_path):
    # VB3 of the block from an operating point of the loop bench at the design supply
    deck = bench_deck("loop", "tt", 27, 1.14).split(".control", 1)[0]
    run = spice.Run("bias", deck + ".control\nset num_threads=1\nop\nlet vb3 = v(xdut.vb3)\nprint vb3\n.endc\n.end\n",
                    tmp_path / "bias")
    spice.execute(run)
    vb3 = benchdeck.printed(run.log.read_text())["vb3"]
    assert 0.3 < vb3 < 1.14

    # the capacitance is the imaginary part of the gate current over 2 pi f V, with V = 1 from the AC source
    netlist = (ROOT / "cells" / "ota.spice").read_text()
    lines = build.header_lines("bottom decap at tt, 27 C", "tt", 27)
    lines += [subcircuit(netlist, "ota_bottom_decap"), "vss vss 0 0", f"vg vb3 0 dc {vb3} ac 1",
              "xcap vss vb3 vss vss ota_bottom_decap",
              ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let cap_pf = 1e12*imag(-i(vg))/(2*{math.pi}*{FREQUENCY:g})", "print cap_pf", ".endc", ".end"]
    run = spice.Run("decap", "\n".join(lines) + "\n", tmp_path / "decap")
    spice.execute(run)
    assert benchdeck.printed(run.log.read_text())["cap_pf"] >= 0.9
