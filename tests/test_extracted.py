"""The loop and cmheld benches on the block's RC extraction, at the points where the extraction was weakest.

signoff/ota.toml lists the block without its layout (design review, case 79), so ``signoff run`` judges every row
on the schematic only. These tests draw the block from designs/ota.toml, extract it with ``signoff extract`` (Magic,
wire resistance and capacitance) and run the project's benches on the extracted netlist as standalone decks.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from pamkit import benchdeck
from tests.decks import figures

ROOT = Path(__file__).parents[1]
PARTS = ("ota_core", "ota_cmfb", "ota_bias", "ota")
CONFIG = """include = "signoff/ota.limits.toml"
name = "ota_extracted"

[library]
cells = [{cells}]
layout = "{gds}/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"

[[cell]]
name = "ota"
parasitics = "rc"
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The flat extracted netlist of the block, with the schematic's ports."""
    folder = tmp_path_factory.mktemp("extracted")
    subprocess.run([sys.executable, "-m", "pamkit.cli", "layout", "--design", "designs/ota.toml", "--out",
                    str(folder / "gds")], cwd=ROOT, check=True, capture_output=True)
    config = folder / "ota_extracted.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in PARTS), gds=(folder / "gds").as_posix()))
    subprocess.run(["signoff", "extract", str(config), "ota", "--to", str(folder / "netlist")], cwd=ROOT, check=True,
                   capture_output=True)
    return (folder / "netlist" / "ota.spice").read_text()


def run(folder, bench, process, temperature, vdd, netlist):
    parameters = (ROOT / "cells" / "ota_bench.spice").read_text()
    return figures(folder, bench, benchdeck.bench_deck(bench, process, temperature, vdd, netlist, parameters))


def test_extraction_keeps_the_schematics_ports(extracted):
    header = [line for line in extracted.splitlines() if line.startswith(".subckt ")]
    assert header == [".subckt ota vdd vss inp inn outp outn vcm ibias cmfb_out cmfb_in"]
    # wiring capacitors, in F
    wiring = [float(line.split()[3]) for line in extracted.splitlines() if line.startswith("Cw")]
    assert len(wiring) > 100 and sum(wiring) > 1e-12


# the pm row was weakest on the extraction here (58.81 deg at 2c11233, design review, case 96)
def test_differential_phase_margin_on_the_extraction(extracted, tmp_path):
    found = run(tmp_path, "loop", "ss", 125, 1.26, extracted)
    assert found["pm_deg"] >= 60, found


# the held CMFB loop was weakest on the extraction at ss, 27 C, 1.14 V at 2c11233 and is at ss, -40 C, 1.14 V now
@pytest.mark.parametrize("temperature", [-40, 27])
def test_held_common_mode_phase_margin_on_the_extraction(extracted, tmp_path, temperature):
    found = run(tmp_path, "cmheld", "ss", temperature, 1.14, extracted)
    assert found["pm_deg"] >= 45, found
