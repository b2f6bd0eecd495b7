"""The probes' unity crossing on a loop whose gain flattens past it, against the hand calculation."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from pamkit.benchdeck import BENCHES, printed

CASE = Path(__file__).parent / "cases" / "crossing" / "flattening.sp"
FU, FZ = 10e6, 30e6


def test_crossing_of_a_flattening_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASE, tmp_path / CASE.name)
    shutil.copy(BENCHES / "cmprobe.sp", tmp_path / "probe.sp")
    result = subprocess.run([ngspice, "-b", CASE.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = printed(result.stdout)
    crossing = FU / math.sqrt(1 - (FU / FZ) ** 2)
    margin = 90 + math.degrees(math.atan(crossing / FZ))
    # the curve of t against gain, fitted before, read 11.24 MHz here
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.003)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
