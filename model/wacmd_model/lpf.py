"""wacmd_model loop filter, solved exactly between events"""
import math

import numpy as np


class Modes:
    """The filter's modes for one PRESET state."""

    def __init__(self, p, preset):
        c = np.diag([p.lpf_c2, p.lpf_c1, p.lpf_c3])
        g, g3 = 1 / p.lpf_r, 1 / p.lpf_r3
        gm = np.array([[g + g3, -g, -g3], [-g, g, 0.0], [-g3, 0.0, g3]])
        if preset:
            gm = gm + np.diag([1 / p.preset_r, 1 / p.preset_r, 0.0])
        a = -np.linalg.solve(c, gm)
        lam, v = np.linalg.eig(a)
        if np.max(np.abs(lam.imag)) > 0 or np.max(np.abs(v.imag)) > 0:
            raise ValueError("an RC filter with complex modes")
        lam, v = lam.real, v.real
        # the integrator's mode is exactly zero without PRESET
        lam = np.where(np.abs(lam) < 1e-9 * np.max(np.abs(lam)), 0.0, lam)
        vi = np.linalg.inv(v)
        self.lam = [float(x) for x in lam]
        self.v = v
        self.vi = vi
        self.b = [float(x) for x in vi @ np.array([1 / p.lpf_c2, 0.0, 0.0])]
        self.row = [[float(x) for x in v[k]] for k in range(3)]

    def to_modal(self, x):
        return [float(v) for v in self.vi @ np.asarray(x, float)]

    def to_nodes(self, z):
        return [sum(r[i] * z[i] for i in range(3)) for r in self.row]

    def step(self, z, u, h):
        """(z after h, integral of z over h) for a constant current u."""
        zn, iz = [], []
        for lam, zi, bi in zip(self.lam, z, self.b):
            x = lam * h
            if abs(x) < 1e-6:
                e1 = h * (1 + x / 2 + x * x / 6)
                e2 = h * h * (0.5 + x / 6 + x * x / 24)
                e = 1 + x + x * x / 2
            else:
                e = math.exp(x)
                e1 = (e - 1) / lam
                e2 = (e1 - h) / lam
            zn.append(zi * e + bi * u * e1)
            iz.append(zi * e1 + bi * u * e2)
        return zn, iz

    def impulse(self, z, q):
        """A charge q into CP."""
        return [zi + bi * q for zi, bi in zip(z, self.b)]
