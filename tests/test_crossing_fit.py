"""The CMFB probe's unity crossing and margin on planted loops, against the hand calculation."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from pamkit.benchdeck import BENCHES, printed

CASES = Path(__file__).parent / "cases" / "crossing"
FU, FZ = 10e6, 30e6


def probe(folder, case):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / case, folder / case)
    probe = (BENCHES / "cmprobe.sp").read_text()
    (folder / "probe.sp").write_text(probe.replace(".include $ROOT/benches/crossing.sp", (BENCHES / "crossing.sp").read_text()))
    result = subprocess.run([ngspice, "-b", case], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return printed(result.stdout)


def test_crossing_of_a_flattening_loop(tmp_path):
    found = probe(tmp_path, "flattening.sp")
    crossing = FU / math.sqrt(1 - (FU / FZ) ** 2)
    margin = 90 + math.degrees(math.atan(crossing / FZ))
    # the curve of t against gain, fitted before, read 11.24 MHz here
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.003)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)


def test_margin_of_a_loop_whose_phase_starts_near_180_deg(tmp_path):
    # read on the phase unwrapped from -178 deg at 10 Hz, the check at 100 kHz was 360 deg off and withheld the margin
    found = probe(tmp_path, "unwrapped.sp")
    twopi, k, fp = 2 * math.pi, 1e7, 300.0

    def loop(f):
        s = 1j * twopi * f
        return twopi * FU / s - k / (1 + s / (twopi * fp)) ** 2

    low, high = 1e6, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    margin = 180 + math.degrees(math.atan2(loop(crossing).imag, loop(crossing).real))
    assert abs(math.degrees(math.atan2(loop(10).imag, loop(10).real))) > 170
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.003)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
