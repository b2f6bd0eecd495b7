import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from pamkit import kit, spice
from pamkit.lut import Table, build

ROOT = Path(os.environ.get("PAMKIT_LUT", Path(__file__).parents[1] / "build" / "lut"))
TERMINALS = ("g", "d", "s", "b")
CAPACITANCES = ("cgg", "cgs", "cgd", "cgb", "cdd", "css", "cdb", "csb")
LOW, HIGH = 1.0, 1e6


@dataclass(frozen=True)
class Point:
    key: str
    corner: str
    temperature: int
    fine: bool
    l: float
    vgs: float
    vds: float
    vsb: float

    @property
    def name(self):
        return f"{self.key}_{self.corner}_{self.temperature}{'_fine' if self.fine else ''}"


# one point of each table kind for each device, in moderate inversion and saturation
POINTS = (
    Point("nfet_01v8_lvt", "ss", -40, False, 1.0, 0.65, 0.6, 0.3),
    Point("pfet_01v8_lvt", "ff", 125, False, 2.0, 0.55, 0.45, 0.2),
    Point("nfet_03v3_nvt", "tt", 27, False, 0.6, 0.1, 0.5, 0.1),
    Point("nfet_01v8_lvt", "tt", 27, True, 1.0, 0.555, 0.6, 0.0),
    Point("pfet_01v8_lvt", "tt", 27, True, 1.0, 0.605, 0.6, 0.0),
    Point("nfet_03v3_nvt", "tt", 27, True, 0.6, 0.035, 0.6, 0.0),
)
NOISE_POINTS = tuple(
    Point(point.key, point.corner, point.temperature, False, point.l, point.vgs, 0.6, 0.0)
    for point in POINTS
    if not point.fine
)


def table(point):
    path = build.table_path(ROOT, point.key, point.corner, point.temperature, point.fine)
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make lut` builds the tables that this test reads")
    return Table.load(path)


def single_device(point, title):
    polarity = build.sign(point.key)
    return build.header_lines(title, point.corner, point.temperature) + [
        f"vg g 0 dc {polarity * point.vgs:g}",
        f"vd d 0 dc {polarity * point.vds:g}",
        "vs s 0 dc 0",
        f"vb b 0 dc {-polarity * point.vsb:g}",
        build.reference_device(point.key, point.l, "d", "g", "s", "b").line("1"),
    ]


def op_ac_deck(point):
    values = " ".join(f"{build.instance(point.key, 1)}[{value}]" for value in build.DC_VALUES)
    lines = single_device(point, f"second simulation of {point.name}")
    lines += [".control", "save i(vd) " + values, "op", "write op.raw", "delete all"]
    for terminal in TERMINALS:
        lines.append(f"alter v{terminal} acmag=1")
        for frequency, label in ((LOW, "low"), (HIGH, "high")):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"write {terminal}_{label}.raw"]
        lines.append(f"alter v{terminal} acmag=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(point):
    polarity = build.sign(point.key)
    lines = build.header_lines(f"noise of {point.name}", point.corner, point.temperature) + [
        f"vg g 0 dc {polarity * point.vgs:g} ac 1",
        f"vd dd 0 dc {polarity * point.vds:g}",
        "vm dd d 0",
        "hm out 0 vm 1",
        build.reference_device(point.key, point.l, "d", "g", "0", "0").line("1"),
        ".control",
        "set sqrnoise",
        "noise v(out) vg dec 1 1 1e9",
        "setplot noise1",
        "write noise.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def admittance(folder, label):
    """Y[i][j]: current into terminal i for a unit drive at terminal j, from four AC runs."""
    matrix = np.zeros((4, 4), dtype=complex)
    for column, drive in enumerate(TERMINALS):
        values = spice.read_raw(folder / f"{drive}_{label}.raw")
        for row, terminal in enumerate(TERMINALS):
            matrix[row, column] = -values[f"i(v{terminal})"][0]
    return matrix


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut_proof")
    decks = [spice.Run("op_ac", op_ac_deck(point), folder / point.name, ("op.raw", "b_high.raw")) for point in POINTS]
    decks += [
        spice.Run("noise", noise_deck(point), folder / f"noise_{point.name}", ("noise.raw",))
        for point in NOISE_POINTS
    ]
    spice.execute_all(decks)
    return folder


def width(point):
    return kit.device(point.key).finger_width * 1e-9


def at(point):
    found = table(point)
    index = tuple(found.index(axis, getattr(point, axis)) for axis in ("l", "vgs", "vds", "vsb"))
    return found, index


@pytest.mark.parametrize("point", POINTS, ids=lambda point: point.name)
def test_current_and_gm_match_a_second_simulation(runs, point):
    found, index = at(point)
    op = spice.read_raw(runs / point.name / "op.raw")
    low = admittance(runs / point.name, "low")
    assert found["id"][index] * width(point) == pytest.approx(abs(op["i(vd)"][0]), rel=1e-6)
    # gm, gds and gmb at the terminals, from the real part of the admittance at 1 Hz
    assert found["gm"][index] * width(point) == pytest.approx(low[1, 0].real, rel=1e-6)
    assert found["gds"][index] * width(point) == pytest.approx(low[1, 1].real, rel=1e-5)
    assert found["gmb"][index] * width(point) == pytest.approx(low[1, 3].real, rel=1e-5)


@pytest.mark.parametrize("point", POINTS, ids=lambda point: point.name)
def test_capacitances_match_the_operating_point(runs, point):
    found, index = at(point)
    op = spice.read_raw(runs / point.name / "op.raw")
    values = {value: op[f"{build.instance(point.key, 1)}[{value}]"][0] for value in build.DC_VALUES}
    expected = build.capacitances(values)
    for name in CAPACITANCES:
        assert found[name][index] * width(point) == pytest.approx(expected[name], rel=1e-4), name
    assert found["vth"][index] == pytest.approx(values["vth"], rel=1e-6)
    assert found["vdsat"][index] == pytest.approx(values["vdsat"], rel=1e-6)


@pytest.mark.parametrize("point", POINTS, ids=lambda point: point.name)
def test_capacitances_match_the_admittance_at_1_mhz(runs, point):
    # the terms of each sum (overlap, junction, sign) are checked against what the AC matrix sees;
    # the drop across the diffusion resistances moves the AC figures by up to 1 %, and a missing
    # overlap or junction term, a factor of 2 or a wrong sign is far past 3 %
    found, index = at(point)
    susceptance = admittance(runs / point.name, "high").imag / (2 * np.pi * HIGH)
    g, d, s, b = range(4)
    expected = {
        "cgg": susceptance[g, g],
        "cgs": -susceptance[g, s],
        "cgd": -susceptance[g, d],
        "cgb": -susceptance[g, b],
        "cdd": susceptance[d, d],
        "css": susceptance[s, s],
        "cdb": -susceptance[d, b],
        "csb": -susceptance[s, b],
    }
    for name in CAPACITANCES:
        assert found[name][index] * width(point) == pytest.approx(expected[name], rel=0.03), name


@pytest.mark.parametrize("point", NOISE_POINTS, ids=lambda point: point.name)
def test_noise_factors_match_a_hand_calculation(runs, point):
    found = table(point)
    place = (found.index("l", point.l), found.index("vgs", point.vgs), found.index("noise_vds", point.vds))
    folder = runs / f"noise_{point.name}"
    spectrum = spice.read_raw(folder / "noise.raw")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(1e9)

    # white part read at 1 GHz, flicker part at 1 Hz less the white part, both over the terminal gm
    gm = found["gm"][place[0], place[1], found.index("vds", point.vds), 0] * width(point)
    thermal = 4 * 1.380649e-23 * (point.temperature + 273.15)
    gamma = density[-1] / (thermal * gm)
    flicker = (density[0] - density[-1]) * width(point) / gm**2
    assert found["gamma"][place] == pytest.approx(gamma, rel=0.03)
    assert found["kf"][place] == pytest.approx(flicker, rel=0.03)
    assert 0.3 < gamma < 3
