import numpy as np

from pamkit.lut.table import NOISE, QUANTITIES, Table

HEADER = {
    "device": "sky130_fd_pr__nfet_01v8_lvt",
    "corner": "tt",
    "temperature": 27,
    "finger_width": 2.0,
    "kit": "kit",
    "model_library": "library",
    "ngspice": "ngspice-45",
    "settings": {},
}


class Polynomial:
    """ln ID as a cubic in each voltage with constant cross terms, so that its cross derivatives
    are constant and the tricubic Hermite interpolant reproduces it exactly."""

    def __init__(self, gate=(-14.0, 30.0, -16.0, 4.5), drain=(0.0, 0.4, -0.3, 0.1), body=(0.0, -3.0, 0.8, -0.2),
                 cross=(0.3, -0.5, 0.2)):
        self.gate, self.drain, self.body = (np.array(c, dtype=float) for c in (gate, drain, body))
        self.cross = cross

    def terms(self, vgs, vds, vsb):
        def cubic(c, x):
            return c[0] + c[1] * x + c[2] * x**2 + c[3] * x**3, c[1] + 2 * c[2] * x + 3 * c[3] * x**2

        gate, gate_slope = cubic(self.gate, vgs)
        drain, drain_slope = cubic(self.drain, vds)
        body, body_slope = cubic(self.body, vsb)
        gd, db, gb = self.cross
        value = gate + drain + body + gd * vgs * vds + db * vds * vsb + gb * vgs * vsb
        return value, gate_slope + gd * vds + gb * vsb, drain_slope + gd * vgs + db * vsb, body_slope + db * vds + gb * vgs

    def conductances(self, vgs, vds, vsb):
        value, along_gate, along_drain, along_body = self.terms(vgs, vds, vsb)
        current = np.exp(value)
        return {"id": current, "gm": current * along_gate, "gds": current * along_drain, "gmb": -current * along_body}


def table(grid=None, polynomial=None, noise=True):
    grid = grid or {"l": [0.5, 1.0], "vgs": [0.0, 0.05, 0.1], "vds": [0.05, 0.1], "vsb": [0.0, 0.1]}
    polynomial = polynomial or Polynomial()
    vgs, vds, vsb = np.meshgrid(*(np.asarray(grid[axis], dtype=float) for axis in ("vgs", "vds", "vsb")), indexing="ij")
    lengths = len(grid["l"])
    found = polynomial.conductances(vgs, vds, vsb)
    data = {}
    for name in QUANTITIES:
        if name in found:
            values = found[name]
        else:
            values = 1e-9 * (1 + vgs + 0.5 * vds + 0.25 * vsb) if name.startswith("c") else 0.4 + 0.1 * vsb
        data[name] = np.repeat(values[None], lengths, axis=0)
    noise_vds = None
    if noise:
        noise_vds = [0.2, 0.6, 1.0]
        data.update({name: np.full((lengths, vgs.shape[0], 3), 0.7) for name in NOISE})
    return Table(HEADER, grid, data, noise_vds)
