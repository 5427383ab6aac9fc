#!/usr/bin/env python3
"""Ripple bench: added jitter of CLKOUT under 20 mV peak, 10 MHz ripple on VDD (the
architecture, "Benches", ripple; the review's F2).

The bias, ring, injector, filter and buffer (the tracking integrator holding VTRK at mid-range;
the divider is not in this bench, as the architecture lists it, so the shadow drives no load),
REF at 100 MHz and injection on, the pump's side of the filter held at the N = 7.5 point through
10 MOhm (a pump is a current source: at 10 MHz the filter's node moves with its capacitors, as in
the loop). The N = 7.5 point is found here: the band nearest 750 MHz at the window centre, and its
CTRL for 750 MHz free running (the loop bench's band step). Two transients, without and with the
ripple, the same otherwise: 10 reference cycles to settle, then 40 (four ripple periods); the
time-interval error of CLKOUT's rising edges against the ideal 750 MHz grid (phase removed),
peak to peak. Transient steps: 200 a ring cycle.

Figures: added_pp_ps (with ripple minus without), pp_quiet_ps, pp_ripple_ps, vring_ripple_mv
(peak to peak), ctrl_v, band.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wacmd import meas, spice  # noqa: E402
from loop import FREF, TREF, T0, Loop, bits  # noqa: E402

N = 7.5
F_RIPPLE = 10e6
A_RIPPLE = 0.02
SETTLE = 10
COUNT = 40


def deck(lp, band, ctrl, ripple):
    v = lp.vdd
    b = bits(band, 3)
    t = bits(4, 3)
    vdd = f"SIN({v} {A_RIPPLE} {F_RIPPLE} {T0 + SETTLE * TREF})" if ripple else f"{v}"
    lines = [
        f"VDD vdd 0 {vdd}",
        # REF as a smooth square (20-80 % in 50 ps, rising at T0 + k TREF): a PULSE source's
        # breakpoints stopped this deck at 200 steps a cycle ("timestep too small")
        f"BREF ref 0 V = {v / 2} * (1 + tanh(44 * sin(6.283185307 * {FREF} * (time - {T0}))))",
        lp.level("en", 1), lp.level("injen", 1), lp.level("trken", 0), lp.level("clken", 1),
    ]
    for i in range(3):
        lines.append(lp.level(f"b{i}", b[i]))
        lines.append(lp.level(f"t{i}", t[i]))
    lines += [
        "Xbias vdd 0 en 0 vring iref wacmd_bias",
        "Vir iref 0 0.7",
        "Xinj vring 0 ref injen t0 t1 t2 inj refd wacmd_inj",
        "Xring vring 0 ctrl vtrk b0 b1 b2 inj o1p o1n o2p o2n o3p o3n o4p o4n shp shn wacmd_ring",
        "Xlpf vring cp ctrl nz wacmd_lpf",
        f"Vset cpset 0 {ctrl}",
        "Rhold cpset cp 10meg",
        "Xtrk vring 0 vdd ctrl vtrk trken chi clo wacmd_trk",
        "Xobuf vdd 0 o3p o3n clken clkout wacmd_obuf",
        "Cload clkout 0 100f",
    ]
    stop = T0 + (SETTLE + COUNT + 0.5) * TREF
    step = 1.0 / (N * FREF) / 200
    lines.append(f".ic v(o1p)={v - 0.2} v(o1n)=0")
    lines.append(f".tran {step} {stop} 0 {step}")
    return "\n".join(lines)


def tie_pp(d, vdd):
    t = d["x"]
    ta = T0 + SETTLE * TREF
    tb = ta + COUNT * TREF
    e = meas.crossings(t, d["v(clkout)"], vdd / 2, "rise")
    e = e[(e >= ta) & (e <= tb)]
    if e.size < COUNT * N * 0.9:
        raise meas.MeasureError(f"only {e.size} CLKOUT edges in {COUNT} reference cycles")
    f = meas.mean_frequency(e)
    if abs(f / (N * FREF) - 1) > 1e-4:
        raise meas.MeasureError(f"CLKOUT runs at {f / 1e6:.3f} MHz: the ring is not "
                                "injection-locked at 750 MHz")
    return meas.peak_to_peak(meas.tie(e, 1.0 / (N * FREF))), t, ta, tb


def main():
    c = spice.Corner()
    lp = Loop(c, behavioural=False)
    try:
        band, ctrl, _, _, _ = lp.choose_band(N, "ripple")
        # the two runs side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            jq = pool.submit(spice.run, c, "quiet", deck(lp, band, ctrl, False),
                             ["v(clkout)", "v(vring)"])
            jr = pool.submit(spice.run, c, "ripple", deck(lp, band, ctrl, True),
                             ["v(clkout)", "v(vring)"])
            quiet, rip = jq.result(), jr.result()
        pp0, _, _, _ = tie_pp(quiet, c.vdd)
        pp1, t, ta, tb = tie_pp(rip, c.vdd)
        sel = (t >= ta) & (t <= tb)
        vr = meas.peak_to_peak(rip["v(vring)"][sel])
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
    spice.figure("added_pp_ps", (pp1 - pp0) * 1e12)
    spice.figure("pp_quiet_ps", pp0 * 1e12)
    spice.figure("pp_ripple_ps", pp1 * 1e12)
    spice.figure("vring_ripple_mv", vr * 1e3)
    spice.figure("ctrl_v", ctrl)
    spice.figure("band", band)


if __name__ == "__main__":
    main()
