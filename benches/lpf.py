"""lpf bench: poles and zero of wacmd_lpf."""
import os
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.join(os.path.dirname(__file__)))
from wacmd import spice, meas  # noqa: E402

RDC = 1e12  # bench-only DC path from CP to VRING (the filter alone has none)

BODY = f"""
VRING vr 0 {{vdd-0.2}} AC 0
XDUT vr cp ctrl nz wacmd_lpf
* bench-only DC path, so that the operating point exists
RDC cp vr {RDC:g}
* 1 A AC into CP (current flows from vr through the source into cp)
IIN vr cp DC 0 AC 1
.ac dec 20 1k 10G
"""


def model(p, s):
    r, c1, c2, r3, c3 = np.exp(p)
    y = s * c1 / (1 + s * r * c1) + s * c2 + s * c3 / (1 + s * r3 * c3) + 1.0 / RDC
    z = 1.0 / y
    return z, z / (1 + s * r3 * c3)


def main():
    c = spice.Corner()
    d = spice.run(c, "lpf_ac", BODY,
                  vectors=["v(cp)", "v(ctrl)", "v(vr)"], options="")
    # wrdata writes complex vectors as (re, im) pairs: read them back
    path = os.path.join(c.dir, "lpf_ac.dat")
    arr = np.loadtxt(path, skiprows=1, ndmin=2)
    if arr.shape[1] < 7:
        raise meas.MeasureError(f"{path}: expected complex columns, got {arr.shape[1]} columns")
    f = arr[:, 0]
    z = arr[:, 1] + 1j * arr[:, 2]
    t = arr[:, 3] + 1j * arr[:, 4]
    vr = arr[:, 5] + 1j * arr[:, 6]
    if f.size < 100 or not np.all(np.isfinite(z)) or not np.all(np.isfinite(t)):
        raise meas.MeasureError("the .ac sweep holds no usable impedance")
    if np.max(np.abs(vr)) > 1e-9:
        raise meas.MeasureError("VRING is not at AC ground in the deck")
    s = 2j * np.pi * f

    p0 = np.log([14e3, 65e-12, 0.3e-12, 10e3, 0.2e-12])

    def resid(p):
        zm, tm = model(p, s)
        a = np.log(z / zm)
        b = np.log(t / tm)
        return np.concatenate([a.real, a.imag, b.real, b.imag])

    sol = least_squares(resid, p0, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not sol.success:
        raise meas.MeasureError(f"the impedance fit did not converge: {sol.message}")
    zm, tm = model(sol.x, s)
    err = max(np.max(np.abs(z / zm - 1)), np.max(np.abs(t / tm - 1))) * 100
    if err > 3.0:
        raise meas.MeasureError(f"the filter model does not fit the netlist ({err:.2f} % error)")
    r, c1, c2, r3, c3 = np.exp(sol.x)
    # poles of the transimpedance T(s) = (1 + sRC1) / (s (a0 + a1 s + a2 s^2)), Rdc aside
    a0 = c1 + c2 + c3
    a1 = r3 * c3 * (c1 + c2) + r * c1 * (c2 + c3)
    a2 = r * c1 * c2 * r3 * c3
    roots = np.roots([a2, a1, a0])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise meas.MeasureError(f"filter poles are not real and stable: {roots}")
    pf = np.sort(-roots.real) / (2 * np.pi)

    spice.figure("r_kohm", r / 1e3)
    spice.figure("c1_pf", c1 * 1e12)
    spice.figure("c2_pf", c2 * 1e12)
    spice.figure("r3_kohm", r3 / 1e3)
    spice.figure("c3_pf", c3 * 1e12)
    spice.figure("zero_mhz", 1 / (2 * np.pi * r * c1) / 1e6)
    spice.figure("p2_mhz", pf[0] / 1e6)
    spice.figure("p3_mhz", pf[1] / 1e6)
    spice.figure("p2_simple_mhz", 1 / (2 * np.pi * r * c2) / 1e6)
    spice.figure("p3_simple_mhz", 1 / (2 * np.pi * r3 * c3) / 1e6)
    spice.figure("fit_err_pct", err)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
