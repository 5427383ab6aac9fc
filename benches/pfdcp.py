#!/usr/bin/env python3
"""pfdcp bench: static phase error of wacmd_pfd and wacmd_cp."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

T0 = 0.3e-9         # first (state-setting) REF rising edge
PITCH = 1.5e-9      # edge pairs 1.5 ns apart; the pump has settled 0.5 ns after a pair
HIGH = 0.7e-9       # REF and FB stay high 0.7 ns
TR = 40e-12         # 0-100% edges
MAXSTEP = "6p"      # largest time step: within 0.05 ps of 4p on the zero, 15 % less CPU
PRE, POST = 0.3e-9, 1.2e-9   # charge window around each measured pair
TIMEOUT_S = 600


def pwl(offsets, high, shift):
    """PWL of rising edges at T0 + k*PITCH (k = 0 is the state-setting pair), each moved earlier
    by shift*offset (shift 1 for FB: FB = REF - offset), with falls HIGH later."""
    pts = ["0 0"]
    for k, off in enumerate([0.0] + list(offsets)):
        t = T0 + k * PITCH - shift * off
        for dt, lev in ((0, "0"), (TR, high), (HIGH, high), (HIGH + TR, "0")):
            pts.append(f"{t + dt:.6e} {{{lev}}}")
    return " ".join(pts)


def charges(c, tag, volts, offsets):
    """Net charge into OUT around each measured pair, for each OUT voltage: q[v][k]. One PFD
    and pump, one transient a voltage in one deck."""
    n = len(offsets)
    t_stop = T0 + n * PITCH + POST
    lines = [f".param pout={volts[0]:.6g}",
             "VDD vdd 0 {vdd}",
             f"VREF ref 0 pwl({pwl(offsets, 'vdd-0.2', 0)})",
             f"VFB fb 0 pwl({pwl(offsets, 'vdd', 1)})",
             "VEN en 0 {vdd}", "VPR pr 0 0", "VD d 0 {vdd}",
             "VO out 0 {pout}", "IREF vdd iref 10u",
             "XPFD vdd 0 ref fb vdd up upb dn dnb pherr wacmd_pfd",
             "XCP vdd 0 up upb dn dnb en pr d d d d iref out nz wacmd_cp",
             # the PFD's output latches are bistable at the operating point (.nodeset did not
             # hold): .ic starts them idle (UP = DN = 0), as after a reset, so the pump starts settled
             f".ic v(xpfd.ub)={c.vdd:.4g} v(xpfd.db)={c.vdd:.4g}"]
    res = spice.run_points(c, tag, "\n".join(lines), [{"pout": f"{v:.6g}"} for v in volts],
                           f"tran 2p {t_stop:.6e} 0 {MAXSTEP}", ["i(vo)"], timeout_s=TIMEOUT_S)
    q = []
    for d in res:
        t, i = d["x"], d["i(vo)"]
        row = []
        for k in range(1, n + 1):
            tk = T0 + k * PITCH
            sel = (t >= tk - PRE) & (t <= tk + POST)
            if sel.sum() < 200:
                raise meas.MeasureError(f"{tag}: only {sel.sum()} points around pair {k}")
            row.append(float(np.trapezoid(i[sel], t[sel])))
        q.append(row)
    return q


def main():
    c = spice.Corner()
    vring = c.vdd - 0.2
    names = ["low", "centre", "high"]
    volts = [0.4, vring / 2, vring - 0.4]
    offs = [-25e-12, 25e-12]
    q = charges(c, "pfdcp", volts, offs)
    res = {n: (list(offs), q[j]) for j, n in enumerate(names)}
    wide_n = [n for n in names if np.sign(res[n][1][0]) == np.sign(res[n][1][1])]
    if wide_n:
        wide = [-150e-12, 150e-12]
        q2 = charges(c, "pfdcp_wide", [volts[names.index(n)] for n in wide_n], wide)
        for j, n in enumerate(wide_n):
            res[n][0].extend(wide)
            res[n][1].extend(q2[j])
    err = {n: meas.secant_zero(*res[n]) * 1e12 for n in names}
    worst = max(err.values(), key=abs)
    spice.figure("static_error_ps", worst)
    spice.figure("static_error_centre_ps", err["centre"])
    spice.figure("static_error_low_ps", err["low"])
    spice.figure("static_error_high_ps", err["high"])
    xs, ys = res["centre"]
    # charge falls as REF comes later (DN wins): the slope's magnitude is the pump current
    spice.figure("charge_gain_ua", -(ys[1] - ys[0]) / (xs[1] - xs[0]) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
