#!/usr/bin/env python3
"""cpdum bench: the pump's dummy node through one-sided pulses."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

T0 = 1.0e-9        # state-setting pair (zero offset)
PITCH = 10e-9      # one reference cycle a pulse
WIDTH = 5e-9       # one-sided interval
HIGH = 2.0e-9      # inputs stay high 2 ns
TR = 40e-12
NPULSE = 2


def events():
    """(t_ref, t_fb) of every pair: a zero-offset pair, NPULSE with FB early, NPULSE with REF
    early."""
    ev = [(T0, T0)]
    for k in range(NPULSE):
        t = T0 + (k + 1) * PITCH
        ev.append((t + WIDTH, t))
    for k in range(NPULSE):
        t = T0 + (NPULSE + k + 1) * PITCH
        ev.append((t, t + WIDTH))
    return ev


def pwl(times, high):
    pts = ["0 0"]
    for t in times:
        for dt, lev in ((0, "0"), (TR, high), (HIGH, high), (HIGH + TR, "0")):
            pts.append(f"{t + dt:.6e} {{{lev}}}")
    return " ".join(pts)


def main():
    c = spice.Corner()
    vring = c.vdd - 0.2
    volts = [0.4, vring / 2, vring - 0.4]
    ev = events()
    t_stop = ev[-1][1] + PITCH
    lines = ["VDD vdd 0 {vdd}",
             f"VREF ref 0 pwl({pwl([e[0] for e in ev], 'vdd-0.2')})",
             f"VFB fb 0 pwl({pwl([e[1] for e in ev], 'vdd')})",
             "VEN en 0 {vdd}", "VPR pr 0 0", "VD d 0 {vdd}"]
    vecs = []
    for j, v in enumerate(volts):
        lines += [f"VO{j} out{j} 0 {v:.6g}", f"IREF{j} vdd iref{j} 10u",
                  f"XPFD{j} vdd 0 ref fb vdd up{j} upb{j} dn{j} dnb{j} pherr{j} wacmd_pfd",
                  f"XCP{j} vdd 0 up{j} upb{j} dn{j} dnb{j} en pr d d d d iref{j} out{j} nz{j} wacmd_cp",
                  # the PFD's latches are bistable at the operating point: start them idle
                  f".ic v(xpfd{j}.ub)={c.vdd:.4g} v(xpfd{j}.db)={c.vdd:.4g}"]
        vecs += [f"v(xcp{j}.dum)", f"v(up{j})", f"v(dn{j})"]
    lines.append(f".tran 5p {t_stop:.6e} 0 20p")
    d = spice.run(c, "cpdum", "\n".join(lines), vectors=vecs, timeout_s=900)
    t = d["x"]
    half = c.vdd / 2
    err = {"dn": [], "up": [], "first": []}
    peak = []
    for j, v in enumerate(volts):
        e = d[f"v(xcp{j}.dum)"] - v

        def at_rise(name, t_in, what):
            """DUM - OUT where the PFD output name rises within 1 ns after t_in."""
            x = meas.crossings(t, d[f"v({name}{j})"], half, "rise")
            x = x[(x > t_in) & (x < t_in + 1e-9)]
            if x.size != 1:
                raise meas.MeasureError(f"OUT = {v:.3g} V: no single {name} edge after {what}")
            return float(x[0]), abs(float(np.interp(x[0], t, e)))

        for k, (tr, tf) in enumerate(ev[1:]):
            kind = "dn" if tf < tr else "up"
            first, late = ("dn", "up") if kind == "dn" else ("up", "dn")
            t_first, t_late = min(tr, tf), max(tr, tf)
            _, e_first = at_rise(first, t_first, f"pulse {k + 1}'s first edge")
            x_late, e_late = at_rise(late, t_late, f"pulse {k + 1}'s late edge")
            err["first"].append(e_first)
            err[kind].append(e_late)
            sel = (t >= t_first) & (t <= x_late)
            peak.append(float(np.max(np.abs(e[sel]))))
    spice.figure("dum_error_mv", max(err["dn"] + err["up"] + err["first"]) * 1e3)
    spice.figure("dum_error_dn_mv", max(err["dn"]) * 1e3)
    spice.figure("dum_error_up_mv", max(err["up"]) * 1e3)
    spice.figure("dum_error_first_mv", max(err["first"]) * 1e3)
    spice.figure("dum_peak_mv", max(peak) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
