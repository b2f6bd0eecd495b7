import numpy as np
import pytest

from pamkit import spice
from pamkit.lut import build


def test_terminal_conductances_against_an_ac_run():
    # operating point and 1 Hz admittance of one nfet_01v8_lvt finger, L = 1 um, at tt and 27 C,
    # VGS = 0.6 V, VDS = 0.6 V, VSB = 0.3 V, read from one ngspice run
    values = {
        "id": 1.972582e-06,
        "gm": 3.395674e-05,
        "gds": 4.271488e-07,
        "gmbs": 5.267937e-06,
        "gbd": 1e-12,
        "vgs": 5.999326e-01,
        "vds": 5.998652e-01,
    }
    found = build.terminal(values, 0.6, 0.6)
    assert found["gm"] == pytest.approx(3.39103e-05, rel=2e-5)
    assert found["gds"] == pytest.approx(4.26566e-07, rel=2e-5)
    assert found["gmb"] == pytest.approx(5.26073e-06, rel=2e-5)


def test_capacitance_sums_against_a_hand_calculation():
    values = dict.fromkeys(build.DC_VALUES, 0.0)
    values.update(cgg=10.0, cgs=-6.0, cgd=-1.0, cgb=-3.0, cdd=2.0, cdb=-0.5, css=7.0, csb=-0.25)
    values.update(cgso=0.5, cgdo=0.4, cgbo=0.01, capbd=0.3, capbs=0.2)
    found = build.capacitances(values)
    assert found == pytest.approx(
        {"cgg": 10.91, "cgs": 6.5, "cgd": 1.4, "cgb": 3.01, "cdd": 2.7, "css": 7.7, "cdb": 0.8, "csb": 0.45}
    )


def sweep_of(key, grid, drop=None, shift=0.0, points=None):
    vectors = grid.vectors()
    vgs, vds = np.meshgrid(vectors["vgs"], vectors["vds"])
    polarity = build.sign(key)
    raw = {"v(g)": polarity * vgs.ravel() + shift, "v(d)": polarity * vds.ravel()}
    for number, _ in enumerate(build.devices(grid), start=1):
        raw[f"i(vm{number})"] = polarity * 1e-6 * np.ones(vgs.size)
        for value in build.DC_VALUES:
            raw[f"{build.instance(key, number)}[{value}]"] = np.full(vgs.size, 1e-6)
    if points is not None:
        raw = {name: values[:points] for name, values in raw.items()}
    if drop:
        del raw[drop]
    return raw


def small_grid():
    return build.Grid((0.5, 1.0), build.Sweep(0.0, 0.1, 0.05), build.Sweep(0.05, 0.1, 0.05), build.Sweep(0.0, 0.1, 0.1))


def test_a_sweep_reads_into_table_order():
    grid = small_grid()
    data = build.read_dc(sweep_of("pfet_01v8_lvt", grid), "pfet_01v8_lvt", grid)
    assert data["id"].shape == (2, 3, 2, 2)
    assert np.allclose(data["id"], 1e-6 / 2e-6)


def test_a_missing_vector_fails():
    grid = small_grid()
    name = f"{build.instance('nfet_01v8_lvt', 3)}[gm]"
    with pytest.raises(spice.SpiceError, match=r"x3.*\[gm\] is missing from the dc sweep"):
        build.read_dc(sweep_of("nfet_01v8_lvt", grid, drop=name), "nfet_01v8_lvt", grid)


def test_a_short_sweep_fails():
    grid = small_grid()
    with pytest.raises(spice.SpiceError, match="has 5 points where 6 were swept"):
        build.read_dc(sweep_of("nfet_01v8_lvt", grid, points=5), "nfet_01v8_lvt", grid)


def test_a_sweep_off_the_grid_fails():
    grid = small_grid()
    with pytest.raises(spice.SpiceError, match=r"v\(g\) of the dc sweep is off the table's grid"):
        build.read_dc(sweep_of("nfet_01v8_lvt", grid, shift=1e-6), "nfet_01v8_lvt", grid)


def test_a_missing_noise_source_fails():
    grid = build.Grid((0.5,), build.Sweep(0.0, 0.05, 0.05), build.Sweep(0.05, 0.1, 0.05), build.Sweep(0.0, 0.1, 0.1))
    key = "nfet_01v8_lvt"
    op, noise = {}, {}
    for number, _ in enumerate(build.noise_points(grid), start=1):
        device = build.instance(key, number)
        op.update({f"{device}[{value}]": np.array([1e-6]) for value in build.NOISE_VALUES})
        noise[f"onoise.{device[1:]}.id"] = np.array([1e-24])
        noise[f"onoise.{device[1:]}.1overf"] = np.array([1e-20])
    found = build.read_noise(op, noise, key, grid, 27)
    assert found["gamma"].shape == (1, 2, 3)
    del noise[f"onoise.{build.instance(key, 4)[1:]}.1overf"]
    with pytest.raises(spice.SpiceError, match=r"x4.*1overf is missing from the noise run"):
        build.read_noise(op, noise, key, grid, 27)


def test_the_command_refuses_a_wrong_device_name(tmp_path, capsys):
    from pamkit import cli

    assert cli.main(["lut", "build", "--devices", "nokit", "--out", str(tmp_path)]) == 1
    assert "no device nokit" in capsys.readouterr().err
