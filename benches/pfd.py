#!/usr/bin/env python3
"""pfd bench: dead zone, reset pulse, phase window and power of wacmd_pfd with wacmd_cp.

The PFD drives the pump (D = 15, OUT held at VRING/2); edge pairs 1.5 ns apart, each with its own
REF - FB offset, after a zero-offset pair. Charge against offset (-50..50 ps): nonmonotonic_count,
deadzone_ps (steps within +-20 ps under half the outer gain), gain_shortfall_ps, gain_min_pct.
reset_ps: the wider of UP and DN at zero offset. A second run, pairs 3 ns apart:
pherr_threshold_ps (first offset of a 110..350 ps sweep that sets PHERR, less half a step) and
pherr_fail_count (PHERR set at +-100 ps or clear at +-400 ps). power_mw: the PFD's energy over
one zero-offset pair at 100 MHz.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

T0 = 0.3e-9
PITCH = 1.5e-9
PITCH_PH = 3.0e-9   # PHERR runs: a slower pitch, so PHERR has settled when it is read
HIGH = 0.5e-9
TR = 40e-12
PRE, POST = 0.3e-9, 1.2e-9
FREF = 100e6


def pwl(offsets, high, shift, pitch=PITCH):
    pts = ["0 0"]
    for k, off in enumerate([0.0] + list(offsets)):
        t = T0 + k * pitch - shift * off
        for dt, lev in ((0, "0"), (TR, high), (HIGH, high), (HIGH + TR, "0")):
            pts.append(f"{t + dt:.6e} {{{lev}}}")
    return " ".join(pts)


def main():
    c = spice.Corner()
    vring = c.vdd - 0.2
    ps = 1e-12
    dz = sorted(set([-50, -40, -30, -25, 25, 30, 40, 50] + list(np.arange(-20, 20.01, 2.5))))
    ph_checks = [100, -100, 400, -400]
    sweep = list(range(110, 351, 10))
    def deck(offs, pitch):
        t_stop = T0 + len(offs) * pitch + POST
        return "\n".join([
            "VDD vdd 0 {vdd}", "VCP vcp 0 {vdd}", "IREF vcp iref 10u",
            f"VREF ref 0 pwl({pwl(offs, 'vdd-0.2', 0, pitch)})",
            f"VFB fb 0 pwl({pwl(offs, 'vdd', 1, pitch)})",
            "VEN en 0 {vdd}", "VPR pr 0 0", "VD d 0 {vdd}",
            f"VO out 0 {vring / 2:.6g}",
            "XPFD vdd 0 ref fb vdd up upb dn dnb pherr wacmd_pfd",
            "XCP vcp 0 up upb dn dnb en pr d d d d iref out nz wacmd_cp",
            # the PFD's output latches are bistable at the operating point: start them idle
            f".ic v(xpfd.ub)={c.vdd:.4g} v(xpfd.db)={c.vdd:.4g}",
            f".tran 2p {t_stop:.6e} 0 5p"])
    offs = [o * ps for o in dz]
    d = spice.run(c, "pfd", deck(offs, PITCH), vectors=["i(vo)", "v(up)", "v(dn)", "i(vdd)"])
    # the sweep first, then the checks: the flip-flop's operating-point state is not a state the
    # running detector reaches, so the first pairs after it are not judged
    ph_offs = [o * ps for o in sweep] + [o * ps for o in ph_checks]
    dph = spice.run(c, "pfd_pherr", deck(ph_offs, PITCH_PH), vectors=["v(pherr)"])
    t = d["x"]
    half = c.vdd / 2

    def window(k):
        tk = T0 + (k + 1) * PITCH
        sel = (t >= tk - PRE) & (t <= tk + POST)
        if sel.sum() < 100:
            raise meas.MeasureError(f"only {sel.sum()} points around pair {k}")
        return tk, sel

    # charge against offset
    q = []
    for k in range(len(dz)):
        _, sel = window(k)
        q.append(float(np.trapezoid(d["i(vo)"][sel], t[sel])))
    x = np.array(dz, float) * ps
    q = np.array(q)
    slope = np.diff(q) / np.diff(x)          # negative: charge falls as REF comes later
    outer = [i for i in range(len(slope)) if abs(x[i]) >= 25 * ps and abs(x[i + 1]) >= 25 * ps]
    gain = -np.mean(slope[outer])
    if not gain > 0:
        raise meas.MeasureError(f"the charge does not fall with the offset (gain {gain:.3g})")
    nonmono = int(np.sum(slope >= 0))
    lost = 0.0
    flat = 0.0
    ratio = []
    for i in range(len(slope)):
        if x[i] >= -20 * ps and x[i + 1] <= 20 * ps:
            r = -slope[i] / gain
            ratio.append(r)
            lost += (x[i + 1] - x[i]) * max(0.0, 1 - r)
            if r < 0.5:
                flat += x[i + 1] - x[i]
    # reset pulse at offset 0
    k0 = dz.index(0)
    tk, sel = window(k0)
    widths = []
    for name in ("v(up)", "v(dn)"):
        ts, vs = t[sel], d[name][sel]
        r = meas.crossings(ts, vs, half, "rise")
        f = meas.crossings(ts, vs, half, "fall")
        if r.size != 1 or f.size != 1 or f[0] <= r[0]:
            raise meas.MeasureError(f"{name}: no single pulse at offset 0")
        widths.append(f[0] - r[0])
    energy = -float(np.trapezoid(d["i(vdd)"][sel], t[sel])) * c.vdd
    # PHERR after each pair, read 0.1 ns before the next pair
    def pherr(k):
        tk = T0 + (k + 1) * PITCH_PH
        return float(np.interp(tk + PITCH_PH - 0.1e-9, dph["x"], dph["v(pherr)"])) > half
    fails = 0
    for j, o in enumerate(ph_checks):
        want = abs(o) >= 400
        fails += int(pherr(len(sweep) + j) != want)
    first = next((o for j, o in enumerate(sweep) if pherr(j)), None)
    if first is None:
        raise meas.MeasureError("PHERR never set between 110 and 350 ps")
    thr = first - 5
    spice.figure("deadzone_ps", flat / ps)
    spice.figure("gain_shortfall_ps", lost / ps)
    spice.figure("gain_min_pct", min(ratio) * 100)
    spice.figure("nonmonotonic_count", nonmono)
    spice.figure("charge_gain_ua", gain * 1e6)
    spice.figure("reset_ps", max(widths) / ps)
    spice.figure("reset_up_ps", widths[0] / ps)
    spice.figure("reset_dn_ps", widths[1] / ps)
    spice.figure("pherr_threshold_ps", thr)
    spice.figure("pherr_fail_count", fails)
    spice.figure("power_mw", energy * FREF * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
