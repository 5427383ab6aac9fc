#!/usr/bin/env python3
"""Loop bench: the whole PLL (cells/wacmd_pll.spice) at one corner.

Method (the architecture, "Benches", loop):
  1. Band: the ring with its own wacmd_bias and its loads (the buffer, the divider held in
     reset), free running at the window centre, in a binary search over the eight bands and a
     last look at the upper neighbour, the nearer kept (as the logic's band search runs, F6).
     The chosen band at the window's two ends gives a first CTRL guess.
  2. Steady state: the whole PLL with injection on and the loop opened (ideal sources hold the
     pump's output CP and CTRL at one value; the tracking integrator holds VTRK at mid-range): the divider's reset release is placed so that DIV
     falls on the injected crossing of the reference's own cycle, then a bracketing search and
     false position (Illinois) find the CTRL at which the pump's net charge per reference cycle
     is zero.
  3. Closed loop from that state, 1.5 us: CP and CTRL start there (plus VRING's settling from
     its operating point to the running ring, as the filter's capacitors return to VRING), the
     tracking integrator runs from mid-range, the pump waits tri-stated for the divider as in
     the search; 6 reference cycles to settle, then 144 measured: mean CLKOUT frequency, spur
     from the FFT of CLKOUT (10 to 100 MHz offsets), supply power, the injection's correction.
  At N = 7.5 steps 2 and 3 run three times, with an ideal offset of 0, +13 ps and -13 ps between
  REFD and the PFD (the review's F4): for 0, REFD drives the PFD as in the product; for +-13 ps
  the PFD's reference input comes from a replica injector (same cell, same rail) fed with the
  same REF edge moved by +-13 ps: no delay element stands between, so the offset is exact.
  Power is taken from the 0 ps run, which has no replica.
  At N = 5 steps 1 and 2 run and the steady state gives the injection offset. After the nominal
  search, the closed loops, the offset runs and N = 5 run side by side (WORKERS at once).

Figures: freq_error_ppm (worst |error| of the three N = 7.5 runs), spur_dbc (worst run),
power_mw (0 ps run), inj_offset_n75_ps and inj_offset_n5_ps (mean time by which each injection
moves stage 1's crossing from the shadow's, less the two stages' skew without injection: zero
when the PLL aims at the injection's lock point), and for information band_n75, ctrl_n75_v,
band_n5, ctrl_n5_v.

Options (by hand only; signoff runs it without): --behavioural [NETLIST] uses the behavioural
blocks of benches/behavioural (or a netlist mixing them with cells) in place of the cells;
--only-nominal runs the 0 ps case alone.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wacmd import meas, spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLL = os.path.join(ROOT, "cells", "wacmd_pll.spice")
BEH = os.path.join(ROOT, "benches", "behavioural", "wacmd_beh.spice")
FREF = 100e6
TREF = 1.0 / FREF
T0 = 2e-9            # first REF rising edge
SETTLE = 5           # reference cycles before the charge is counted (search runs)
COUNT = 2            # reference cycles counted (even: N = 7.5 repeats every two)
CL_SETTLE = 6        # closed loop: cycles before measuring
CL_COUNT = 144       # closed loop: cycles measured (the run is 1.5 us closed)
FR_STOP = 25e-9      # free-running runs: length, time from which they are measured, step
FR_FROM = 8e-9
FR_STEP = 20e-12
WORKERS = 4          # simulations at once after the nominal search (one ngspice thread each)
# guards, not design limits: a search run takes 1 to 5 minutes and a closed loop 15 to 40 on a
# loaded 8-core machine; a run past its guard has stalled, and the bench fails (a time-out is
# never a figure)
SEARCH_TIMEOUT_S = 1200
CLOSED_TIMEOUT_S = 3600
OFFSET = 13e-12      # the budgeted 3-sigma REFD-to-PFD offset (F4)
STEP_V = 0.01       # bracketing step of the CTRL search
BRACKET_STEPS = 12   # bracketing steps at most, counted
SEARCH_ITER = 6      # false-position steps at most, counted
TOL_V = 1e-3         # CTRL tolerance of the search


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def n_of(d):
    """N from the divide ratio D = 2N."""
    return d / 2.0


class Loop:
    def __init__(self, corner, behavioural):
        self.c = corner
        self.vdd = corner.vdd
        self.beh = behavioural
        self.calls = 0

    # ---- deck pieces ---------------------------------------------------------------------
    def head(self, d):
        lines = [f".include {PLL}"]
        if self.beh:
            lines.append(f".param beh_d = {d}")
        return "\n".join(lines)

    def level(self, name, on):
        return f"V{name} {name} 0 {self.vdd if on else 0}"

    def pll(self, band, d, t_rel, shift, trim=4, t_cp=None, trk=0):
        """The whole PLL with its control pins and REF. shift None ties REFD to the PFD's
        reference input (the product); shift s feeds that input from a replica injector whose
        REF is the same edge moved by s: an exact offset of s between REFD and the PFD."""
        v = self.vdd
        b = bits(band, 3)
        dd = bits(d, 4)
        t = bits(trim, 3)
        lines = [
            f"VDD vdd 0 {v}",
            f"VREF ref 0 PULSE(0 {v} {T0} 50p 50p {TREF / 2 - 50e-12} {TREF})",
            f"VRSTB rstb 0 PWL(0 0 {t_rel} 0 {t_rel + 20e-12} {v})",
            self.level("en", 1), self.level("injen", 1),
            self.level("cpen", 1) if t_cp is None else
            f"Vcpen cpen 0 PWL(0 0 {t_cp} 0 {t_cp + 20e-12} {v})",
            self.level("preset", 0), self.level("trken", trk), self.level("clken", 1),
        ]
        for i in range(3):
            lines.append(self.level(f"b{i}", b[i]))
            lines.append(self.level(f"t{i}", t[i]))
        for i in range(4):
            lines.append(self.level(f"d{i}", dd[i]))
        lines.append("Xpll vdd 0 ref en 0 rstb injen cpen preset trken clken b0 b1 b2 d0 d1 d2 d3 "
                     "t0 t1 t2 clkout div pherr chi clo refd pref fbd cpo cp ctrl vtrk vring wacmd_pll")
        lines.append("Cclk clkout 0 100f")
        lines.append("Vfbd div fbd 0")
        if shift is None:
            lines.append("Vpref refd pref 0")
        else:
            lines += [
                f"VREF2 ref2 0 PULSE(0 {v} {T0 + shift} 50p 50p {TREF / 2 - 50e-12} {TREF})",
                "Xinj2 vring 0 ref2 injen t0 t1 t2 inj2 pref wacmd_inj",
                # the replica's INJ sees a switch gate like the ring's, so its REFD times alike
                "Csw2 inj2 0 8f" if self.beh else
                "Xsw2 0 inj2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15",
                "Cw2 inj2 0 10f",
            ]
        return "\n".join(lines)

    # ---- 1. band choice ----------------------------------------------------------------
    def free_running(self, cases, name):
        """Free-running frequency and shadow skew of the ring with its own bias, one instance a
        case of (band, (a, b)) with CTRL = a + b * VRING; returns a list of (f, skew, vring)."""
        v = self.vdd
        lines = [f"VDD vdd 0 {v}", self.level("en", 1), self.level("hi", 1), "Vlo lo 0 0"]
        vecs = []
        for k, (band, ctrl) in enumerate(cases):
            b = ["hi" if x else "lo" for x in bits(band, 3)]
            lines += [
                f"Xb{k} vdd 0 en 0 vr{k} ir{k} wacmd_bias",
                f"Vir{k} ir{k} 0 0.7",
                f"Bc{k} c{k} 0 V = {ctrl[0]} + {ctrl[1]}*v(vr{k})",
                f"Bt{k} t{k} 0 V = 0.5*v(vr{k})",
                f"Xr{k} vr{k} 0 c{k} t{k} {b[0]} {b[1]} {b[2]} lo o1p{k} o1n{k} o2p{k} o2n{k} "
                f"o3p{k} o3n{k} o4p{k} o4n{k} shp{k} shn{k} wacmd_ring",
                # the ring's loads as in the loop: the buffer (off) and the divider (in reset)
                f"Xo{k} vdd 0 o3p{k} o3n{k} lo obo{k} wacmd_obuf",
                f"Xd{k} vdd 0 shp{k} shn{k} lo hi hi hi hi dv{k} wacmd_div",
            ]
            vecs += [f"v(o1p{k})", f"v(shp{k})", f"v(vr{k})"]
        stop = FR_STOP
        lines.append(f".tran {FR_STEP} {stop} 0 {FR_STEP}")
        # a kick: start each ring off its metastable point
        ics = " ".join(f"v(o1p{k})=0 v(o1n{k})={v - 0.3}" for k in range(len(cases)))
        lines.append(f".ic {ics}")
        d = spice.run(self.c, name, "\n".join(lines), vecs)
        self.calls += 1
        out = []
        t = d["x"]
        for k in range(len(cases)):
            vr = float(np.mean(d[f"v(vr{k})"][t > FR_FROM]))
            e1 = meas.crossings(t, d[f"v(o1p{k})"], vr / 2, "rise")
            es = meas.crossings(t, d[f"v(shp{k})"], vr / 2, "rise")
            e1, es = e1[e1 > FR_FROM], es[es > FR_FROM]
            f = meas.mean_frequency(e1)
            if es.size < 3:
                raise meas.MeasureError(f"case {k}: the shadow stage did not run")
            # each stage 1 edge against the shadow's nearest edge
            near = es[np.clip(np.searchsorted(es, e1), 1, es.size - 1) - 1]
            near2 = es[np.clip(np.searchsorted(es, e1), 0, es.size - 1)]
            pick = np.where(np.abs(e1 - near) < np.abs(e1 - near2), near, near2)
            skew = float(np.median(e1 - pick))
            out.append((f, skew, vr))
        return out

    def choose_band(self, n, tag):
        """The band search at the window centre, as the logic runs it (binary search over the
        eight bands, then the chosen band's upper neighbour, the nearer kept: F6), then the
        chosen band at the window's two ends. Returns (band, CTRL guess, shadow skew, the
        frequencies seen {band: f}, VRING)."""
        target = n * FREF
        seen = {}

        def f_at(band):
            if band not in seen:
                seen[band] = self.free_running([(band, (0.0, 0.5))], f"band{band}_{tag}")[0]
            return seen[band][0]

        lo, hi = 0, 7
        while lo < hi:                     # the highest band whose centre is below target
            mid = (lo + hi + 1) // 2
            if f_at(mid) <= target:
                lo = mid
            else:
                hi = mid - 1
        band = lo
        if band < 7 and abs(f_at(band + 1) - target) < abs(f_at(band) - target):
            band += 1
        f_at(band)
        ends = self.free_running([(band, (0.4, 0.0)), (band, (-0.4, 1.0))], f"ends_{tag}")
        vr = seen[band][2]
        xs = [0.4, vr / 2, vr - 0.4]
        ys = [ends[0][0], seen[band][0], ends[1][0]]
        if not (ys[0] <= target <= ys[2]):
            raise meas.MeasureError(
                f"N = {n}: band {band} spans {ys[0] / 1e6:.1f}..{ys[2] / 1e6:.1f} MHz over the "
                f"window, which misses {target / 1e6:.1f} MHz")
        ctrl0 = float(np.interp(target, ys, xs))
        return band, ctrl0, seen[band][1], {b: v[0] for b, v in seen.items()}, vr

    # ---- 2. steady state with the loop opened ---------------------------------------------
    def kick(self, pol):
        """The ring's start: stage 1 held one way during the operating point (pol 0 or 1), so
        the run starts off the metastable point and the first injection meets a known crossing."""
        hi = self.vdd - 0.2
        return f"v(xpll.o1p)={hi if pol else 0} v(xpll.o1n)={0 if pol else hi}"

    def open_loop(self, band, d, ctrl, t_rel, pol, shift, name):
        """The pump's output, the filter's input CP and CTRL held at ctrl, injection on.
        Returns (the pump's charge per cycle, phase error of FB against REF at the PFD, data);
        the filter's own currents (its capacitors return to VRING, which settles) are not
        counted."""
        stop = T0 + (SETTLE + COUNT + 0.5) * TREF
        body = "\n".join([
            self.head(d), self.pll(band, d, t_rel, shift),
            f"Vcp cpo 0 {ctrl}", f"Vcpf cp 0 {ctrl}", f"Vctrl ctrl 0 {ctrl}",
            f".ic {self.kick(pol)}",
            f".tran {1.0 / (n_of(d) * FREF) / 50} {stop} 0 {1.0 / (n_of(d) * FREF) / 50}"])
        vecs = ["i(vcp)", "v(pref)", "v(fbd)", "v(xpll.o1p)", "v(xpll.o1n)",
                "v(xpll.shp)", "v(xpll.shn)", "v(xpll.inj)", "v(vring)"]
        dd = spice.run(self.c, name, body, vecs, timeout_s=SEARCH_TIMEOUT_S)
        self.calls += 1
        t = dd["x"]
        ta = T0 + (SETTLE - 0.5) * TREF
        tb = ta + COUNT * TREF
        sel = (t >= ta) & (t <= tb)
        q = float(np.trapezoid(dd["i(vcp)"][sel], t[sel])) / COUNT
        err = self.phase_error(dd, ta, tb)
        print(f"# {name}: CTRL {ctrl:.4f} V, charge {q * 1e15:+.2f} fC/cycle, "
              f"FB after REF {err * 1e12:+.1f} ps", flush=True)
        return q, err, dd

    def phase_error(self, dd, ta, tb):
        """Mean time of FB's rising edges after REF's at the PFD, wrapped to +-TREF/2."""
        t = dd["x"]
        r = meas.crossings(t, dd["v(pref)"], np.max(dd["v(pref)"]) / 2, "rise")
        f = meas.crossings(t, dd["v(fbd)"], self.vdd / 2, "rise")
        r = r[(r >= ta) & (r <= tb)]
        if r.size == 0 or f.size == 0:
            raise meas.MeasureError("no REF or FB edges at the PFD in the counted window")
        errs = []
        for tr in r:
            k = np.argmin(np.abs(f - tr))
            errs.append((f[k] - tr + TREF / 2) % TREF - TREF / 2)
        return float(np.mean(errs))

    def steady_state(self, n, band, ctrl0, shift, tag, start=None, step_v=None):
        """The CTRL of zero net pump charge; start = (t_rel, pol) from an earlier search, or
        None to place the divider's reset release and the ring's start first."""
        d = int(round(2 * n))
        tring = 1.0 / (n * FREF)
        if start is None:
            # the divider's release and the ring's start polarity that put DIV on the
            # injected crossing of REF's own cycle (within a quarter ring cycle)
            found = None
            # first guess: DIV's first edge comes about two ring cycles after the release (the
            # transistor divider at N = 7.5, every corner: 1.37 ns later than three cycles)
            t_rel = T0 + 3 * TREF - 2.0 / (n * FREF)
            for pol in (0, 1):
                # the other polarity keeps the release found so far (DIV within a half cycle)
                last = None
                for i in range(3):
                    q, err, _ = self.open_loop(band, d, ctrl0, t_rel, pol, shift,
                                               f"align_{tag}_{pol}{i}")
                    if abs(err) < 0.25 * tring:
                        found = (t_rel, pol)
                        break
                    if last is not None and abs(err - last) < 0.1 * tring:
                        break          # the release moved nothing: the other start polarity
                    last = err
                    t_rel -= err
                if found:
                    break
            if not found:
                raise meas.MeasureError(f"{tag}: DIV could not be brought onto the injected "
                                        "crossing of REF's cycle")
            start = found
        t_rel, pol = start[:2]
        # bracket the zero of the net charge (steps of STEP_V or more), then false position
        lo_w, hi_w = 0.4, float(self.vring_guess) - 0.4
        calls = [0]

        sign0 = [0.0]

        def charge(x):
            """Net charge per cycle at CTRL = x. A run whose DIV left the injected crossing
            (the injection slipped: x is past the lock range, beyond the zero when the search
            walks towards it) counts as past the zero."""
            calls[0] += 1
            q, err, _ = self.open_loop(band, d, x, t_rel, pol, shift,
                                       f"search_{tag}_{calls[0]}")
            if abs(err) > 0.25 * tring and sign0[0]:
                print(f"# {tag}: slipped at CTRL {x:.4f} V", flush=True)
                return -sign0[0] * 1e-12
            return q

        xa = min(max(ctrl0, lo_w), hi_w)
        qa = charge(xa)
        sign0[0] = float(np.sign(qa))
        step_v = step_v or STEP_V
        step = step_v if qa > 0 else -step_v     # positive charge: CTRL must rise
        for i in range(BRACKET_STEPS):
            xb = min(max(xa + step, lo_w), hi_w)
            if xb == xa:
                raise meas.MeasureError(f"{tag}: no zero of the net charge inside the window")
            qb = charge(xb)
            if np.sign(qb) != np.sign(qa):
                break
            # next step: 1.3 x the secant's distance to the zero, one to five steps
            if qb != qa and abs(qb) < abs(qa):
                k = 1.3 * abs(qb * (xb - xa) / (qb - qa)) / step_v
                step = np.sign(step) * step_v * min(max(k, 1.0), 5.0)
            xa, qa = xb, qb
        else:
            raise meas.MeasureError(f"{tag}: no zero of the net charge within "
                                    f"{BRACKET_STEPS} steps of {step_v * 1e3:.0f} mV")
        x1, _ = meas.regula_falsi(charge, xa, xb, qa, qb, TOL_V, SEARCH_ITER)
        q, err, dd = self.open_loop(band, d, x1, t_rel, pol, shift, f"steady_{tag}")
        if abs(err) > 0.25 * tring:
            raise meas.MeasureError(f"{tag}: the steady state left the injected crossing "
                                    f"(FB {err * 1e12:+.0f} ps from REF)")
        # VRING at the operating point (ring not yet running) less VRING running: the filter's
        # capacitors return to VRING, so a closed loop started at CTRL + this ends at CTRL
        t = dd["x"]
        ta = T0 + (SETTLE - 0.5) * TREF
        settle = float(dd["v(vring)"][0] - np.mean(dd["v(vring)"][t >= ta]))
        return x1, (start[0], start[1], settle), q, err, dd

    def injection_offset(self, dd, skew, ta, tb):
        """Mean shift of stage 1's crossing from the shadow's at each injection, less the skew
        that the two stages show without injection."""
        t = dd["x"]
        vr = float(np.mean(dd["v(vring)"][(t >= ta) & (t <= tb)]))
        inj = meas.crossings(t, dd["v(xpll.inj)"], vr / 2, "fall")
        inj = inj[(inj >= ta) & (inj <= tb)]
        o1 = meas.crossings(t, dd["v(xpll.o1p)"] - dd["v(xpll.o1n)"], 0.0, "both")
        sh = meas.crossings(t, dd["v(xpll.shp)"] - dd["v(xpll.shn)"], 0.0, "both")
        shifts = []
        for ti in inj:
            # the shadow's crossing nearest the pulse's end, and stage 1's nearest to that
            ks = np.argmin(np.abs(sh - ti))
            k1 = np.argmin(np.abs(o1 - sh[ks]))
            shifts.append(o1[k1] - sh[ks] - skew)
        if not shifts:
            raise meas.MeasureError("no injection pulses in the window")
        return float(np.mean(shifts))

    # ---- 3. closed loop ------------------------------------------------------------------------
    def closed_loop(self, n, band, ctrl, start, shift, tag):
        d = int(round(2 * n))
        stop = T0 + (CL_SETTLE + CL_COUNT + 0.5) * TREF
        tstep = 1.0 / (n * FREF) / 50      # 50 steps a ring cycle
        ta = T0 + (CL_SETTLE - 0.5) * TREF
        # the pump waits, tri-stated, until the divider runs on REF's cycle (as in PLL_ACQ)
        t_rel, pol, settle = start
        c0 = ctrl + settle
        body = "\n".join([
            self.head(d), self.pll(band, d, t_rel, shift,
                                   t_cp=T0 + (SETTLE - 0.5) * TREF, trk=1),
            # the tracking integrator starts at mid-range, where the search held it
            "Vcpm cpo cp 0",
            f".ic v(cp)={c0} v(ctrl)={c0} v(vtrk)={self.vring_guess / 2} {self.kick(pol)}",
            f".tran {tstep} {stop} 0 {tstep}"])
        vecs = ["v(clkout)", "v(ctrl)", "v(cp)", "i(vdd)", "v(xpll.o1p)", "v(xpll.o1n)",
                "v(xpll.shp)", "v(xpll.shn)", "v(xpll.inj)", "v(vring)", "v(pref)", "v(fbd)"]
        dd = spice.run(self.c, f"closed_{tag}", body, vecs, timeout_s=CLOSED_TIMEOUT_S)
        self.calls += 1
        t = dd["x"]
        tb = ta + CL_COUNT * TREF
        edges = meas.crossings(t, dd["v(clkout)"], self.vdd / 2, "rise")
        f = meas.mean_frequency(edges, ta, tb)
        ppm = (f - n * FREF) / (n * FREF) * 1e6
        spur, spur_off = meas.worst_spur_dbc(t, dd["v(clkout)"], n * FREF, 10e6, 100e6, ta, tb)
        sel = (t >= ta) & (t <= tb)
        power = -float(np.trapezoid(dd["i(vdd)"][sel], t[sel])) / (tb - ta) * self.vdd
        return dict(f=f, ppm=ppm, spur=spur, spur_off=spur_off, power=power, data=dd,
                    ta=ta, tb=tb)


def lock_plot(res, path, corner):
    """CTRL and CLKOUT's frequency against time; the frequency is the mean over ten reference
    cycles (75 ring cycles at N = 7.5: one injection's correction moves it little), taken every
    two cycles."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    dd = res["data"]
    t = dd["x"]
    edges = meas.crossings(t, dd["v(clkout)"], np.max(dd["v(clkout)"]) / 2, "rise")
    win = 10 * TREF
    tc = np.arange(T0, t[-1] - win, 2 * TREF)
    fc, tm = [], []
    for a in tc:
        e = edges[(edges >= a) & (edges < a + win)]
        if e.size >= 3:
            fc.append((e.size - 1) / (e[-1] - e[0]))
            tm.append(a + win / 2)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    ax[0].plot(t * 1e6, dd["v(ctrl)"] * 1e3, lw=0.8)
    ax[0].set_ylabel("CTRL (mV)")
    ax[1].plot(np.array(tm) * 1e6, np.array(fc) / 1e6, ".", ms=2)
    ax[1].axhline(750, color="k", lw=0.5)
    ax[1].set_ylabel("CLKOUT (MHz)")
    ax[1].ticklabel_format(axis="y", useOffset=False)
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(f"wacmd closed loop, N = 7.5, {corner} (loop bench, 0 ps run)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--behavioural", nargs="?", const=BEH, default=None, metavar="NETLIST",
                    help="cells of behavioural blocks (default benches/behavioural), which "
                         "take the divide ratio from the parameter beh_d")
    ap.add_argument("--only-nominal", action="store_true")
    ap.add_argument("--search-shift-ps", type=float, default=None,
                    help="design aid: the nominal search alone, with the PFD's reference moved "
                         "by this many ps (replica path); prints the steady state and stops")
    args = ap.parse_args()
    c = spice.Corner()
    if args.behavioural:
        c.netlist = os.path.abspath(args.behavioural)
    lp = Loop(c, bool(args.behavioural))

    def offset_run(shift, tag, start, ctrl_nom):
        ctrl, _, _, _, _ = lp.steady_state(7.5, band, ctrl_nom, shift, f"n75_{tag}",
                                           start=start, step_v=STEP_V / 2)
        r = lp.closed_loop(7.5, band, ctrl, start, shift, f"n75_{tag}")
        r["ctrl"] = ctrl
        return r

    def n5_run():
        b5, c5, sk5, _, _ = lp.choose_band(5.0, "n5")
        c5, _, _, _, dd5 = lp.steady_state(5.0, b5, c5, None, "n5_0ps")
        ta = T0 + (SETTLE - 0.5) * TREF
        return b5, c5, lp.injection_offset(dd5, sk5, ta, ta + COUNT * TREF)

    def report(tag, r):
        print(f"# N=7.5 {tag}: CTRL {r['ctrl']:.4f} V, f {r['f'] / 1e6:.4f} MHz "
              f"({r['ppm']:+.2f} ppm), spur {r['spur']:.1f} dBc at {r['spur_off'] / 1e6:+.1f} "
              f"MHz, power {r['power'] * 1e3:.2f} mW", flush=True)

    try:
        band, ctrl0, skew, fb, vr = lp.choose_band(7.5, "n75")
        lp.vring_guess = vr
        print("# bands at the window centre (MHz): " +
              " ".join(f"{b}:{f / 1e6:.1f}" for b, f in sorted(fb.items())), flush=True)
        if args.search_shift_ps is not None:
            sh = args.search_shift_ps * 1e-12
            ctrl, start, q, err, dd = lp.steady_state(7.5, band, ctrl0, sh, "n75_shift")
            ta = T0 + (SETTLE - 0.5) * TREF
            o1 = meas.crossings(dd["x"], dd["v(xpll.o1p)"] - dd["v(xpll.o1n)"], 0.0, "rise")
            print(f"# shift {args.search_shift_ps:+.1f} ps: CTRL {ctrl:.4f} V, FB after REF "
                  f"{err * 1e12:+.1f} ps, correction "
                  f"{lp.injection_offset(dd, skew, ta, ta + COUNT * TREF) * 1e12:+.1f} ps, "
                  f"free-running cycles (MHz) {np.round(1e-6 / np.diff(o1[-10:]), 1)}")
            return
        # the nominal steady state first; the rest starts from it, side by side
        ctrl, start, _, _, _ = lp.steady_state(7.5, band, ctrl0, None, "n75_0ps")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {"0ps": pool.submit(lp.closed_loop, 7.5, band, ctrl, start, None, "n75_0ps")}
            if not args.only_nominal:
                jobs["p13ps"] = pool.submit(offset_run, OFFSET, "p13ps", start, ctrl)
                jobs["m13ps"] = pool.submit(offset_run, -OFFSET, "m13ps", start, ctrl)
                job5 = pool.submit(n5_run)
            results = {tag: j.result() for tag, j in jobs.items()}
            results["0ps"]["ctrl"] = ctrl
            for tag, r in results.items():
                report(tag, r)
            if not args.only_nominal:
                band5, ctrl5, off5 = job5.result()
        nom = results["0ps"]
        off75 = lp.injection_offset(nom["data"], skew, nom["ta"], nom["tb"])
        lock_plot(nom, os.path.join(c.dir, "loop_lock.png"), c.name)
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
    if args.only_nominal:
        band5, ctrl5, off5 = -1, float("nan"), float("nan")
    spice.figure("freq_error_ppm", max(abs(r["ppm"]) for r in results.values()))
    spice.figure("spur_dbc", max(r["spur"] for r in results.values()))
    spice.figure("power_mw", nom["power"] * 1e3)
    spice.figure("inj_offset_n75_ps", off75 * 1e12)
    if not args.only_nominal:
        spice.figure("inj_offset_n5_ps", off5 * 1e12)
    spice.figure("band_n75", band)
    spice.figure("ctrl_n75_v", nom["ctrl"])
    if not args.only_nominal:
        spice.figure("band_n5", band5)
        spice.figure("ctrl_n5_v", ctrl5)
    spice.figure("sim_runs", lp.calls)


if __name__ == "__main__":
    main()
