"""startup bench: power-up to the band search's first count."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas, fit  # noqa: E402

TREF = 10e-9
T_REL = 1e-6                  # reset release, the ramp's end
BIAS_WAIT = 250               # the logic's BIAS_WAIT_CYCLES: the ring's bias line settles (R28)
T_SU = T_REL + BIAS_WAIT * TREF   # BIAS_WAIT ends (the reset synchroniser's cycles left out: earlier)
# the first window: SETTLE_CYCLES (10) after BIAS_WAIT, less the DIV count's two-flop
# synchroniser and its step register, so DIV's edges from 8 to 40 REF periods after SU falls
W0, W1 = T_SU + 8 * TREF, T_SU + 40 * TREF
T_END = W1 + 2 * TREF
STEP = 1e-9
BAND, N = 4, 7.5
DU = 0.1                      # fit points: CTRL +-0.1 V about the window's centre ...
DVTRK = (-0.1, -0.3)          # ... and VTRK below mid, where it lags at power-up
TIMEOUT_S = 600
# the ring's bias line NBF (design review, R21 and R28): FAST (the bias's SU) high from power-up
# through BIAS_WAIT drives it from a copy of the reference; then only NB's 40 us RC does
LINE_AT = (1e-6, 40e-6)       # the free-running counts this long after FAST falls
LINE_END = 200e-6             # the run's end after FAST falls: 5 RCs, the line's final value
LINE_READ = 50e-9             # the line's error read this long after FAST falls (its switch's
                              # charge on it, not yet its RC's relaxation: 0.1 %)
LINE_TOL = 2e-4               # the line "settled": within this of its final value (V)
LINE_STEP = 20e-9             # the power-up run's longest step (the ring stopped: INJ high)
LINE_FROM = 6e-9              # the free-running runs' crossings from here ...
LINE_STOP = 40e-9             # ... to their end


def quad(x, y):
    """Coefficients (a1, a2) of y = a1 x + a2 x^2 through the points, and the span of x."""
    a2, a1, _ = np.polyfit(x, y, 2)
    return dict(a1=a1, a2=a2, lo=min(x), hi=max(x))


def along(q, x):
    """The parabola within its span, carried on straight past it (no turning back)."""
    x = np.asarray(x, float)
    xc = np.clip(x, q["lo"], q["hi"])
    return q["a1"] * xc + q["a2"] * xc ** 2 + (q["a1"] + 2 * q["a2"] * xc) * (x - xc)


def ring_fit(c):
    """f = f0 + g(u - u0) + h(VTRK - VRING/2), parabolas through free-running points, and the
    ring's current i0 + ki (u - u0)."""
    cases = [(BAND, (-DU, 0.5), 0.0), (BAND, (0.0, 0.5), 0.0), (BAND, (DU, 0.5), 0.0)]
    cases += [(BAND, (0.0, 0.5), dv) for dv in DVTRK]
    pts = fit.free_running(c, "su_band", cases, decks=2, timeout_s=TIMEOUT_S)
    u = np.array([p["u"] for p in pts[:3]])
    f = np.array([p["f"] for p in pts[:3]])
    i = np.array([p["i_ring"] for p in pts[:3]])
    u0, f0 = float(u[1]), float(f[1])
    g = quad(u - u0, f - f0)
    # the VTRK points' own u differs a little from u0: take g's part out
    ft = [p["f"] - f0 - float(along(g, p["u"] - u0)) for p in pts[3:]]
    h = quad([0.0, *DVTRK], [0.0, *ft])
    ki, i0 = np.polyfit(u - u0, i, 1)
    return dict(u0=u0, f0=f0, g=g, h=h, i0=i0, ki=ki,
                vring=float(np.mean([p["vring"] for p in pts])))


def freq(r, u, dvtrk):
    return r["f0"] + along(r["g"], np.asarray(u, float) - r["u0"]) + along(r["h"], dvtrk)


def blocks(tag, vdd, su, ic=None):
    """Bias, pump, filter and trk on one supply, the ring as its current into VRING."""
    lines = [f"VDD{tag} vdd{tag} 0 {vdd}",
             f"VSU{tag} su{tag} 0 {su}",
             f"Xb{tag} vdd{tag} 0 vdd{tag} su{tag} vr{tag} ir{tag} wacmd_bias",
             # PFD idle, pump off (CP_EN = 0), PRESET high, D = 15
             f"Xcp{tag} vdd{tag} 0 0 vdd{tag} 0 vdd{tag} 0 vdd{tag} vdd{tag} vdd{tag} vdd{tag} "
             f"vdd{tag} ir{tag} cp{tag} nz{tag} wacmd_cp",
             f"Xf{tag} vr{tag} cp{tag} ct{tag} nz{tag} wacmd_lpf",
             # VTRK held (EN = 0); the flags unloaded
             f"Xt{tag} vr{tag} 0 vdd{tag} ct{tag} vt{tag} 0 hi{tag} lo{tag} wacmd_trk",
             # the ring's current: the fit within its points, zero with VRING
             f"Br{tag} vr{tag} 0 I = max(0, {{pi0}} + {{pki}}*max(-{DU}, min({DU}, "
             f"v(ct{tag}) - v(vr{tag}) - {{pu0}}))) * (1 - exp(-max(v(vr{tag}), 0)/0.1))"]
    if ic is not None:
        lines.append(f".ic v(cp{tag})={ic:.4g} v(nz{tag})={ic:.4g} v(ct{tag})={ic:.4g}")
    return lines


def line_settle(c):
    """The ring's bias line from power-up: VDD ramps to vdd in T_REL, wacmd_bias gives VRING
    with its SU and the ring's FAST on the same signal, high to T_SU; the ring in BAND at the
    window's centre, stopped by INJ held high (stage 1 shorted: the reference, the line and the
    stages' current as when running, no cycle to step). The line's value LINE_END after FAST
    falls is its final value (within 1 % of what is left: its switch's junctions leak through
    the RC at 125 C, so it is not quite NB's). Returns dict t, nb, nbf, vr, final, offset (the
    line against NB at the end)."""
    v = c.vdd
    t_end = T_SU + LINE_END
    ramp = f"PWL(0 0 {T_REL:.6g} {v})"
    su = f"PWL(0 0 {T_REL:.6g} {v} {T_SU:.6g} {v} {T_SU + 1e-10:.6g} 0)"
    b = fit.bits(BAND, 3)
    lines = [f"VDD vdd 0 {ramp}", f"VSU su 0 {su}",
             "Xb vdd 0 vdd su vr ir wacmd_bias", "Vir ir 0 0.7",
             *(f"Vb{k} b{k} 0 {ramp if on else 0}" for k, on in enumerate(b)),
             "Bc c 0 V = 0.5*v(vr)", "Bt t 0 V = 0.5*v(vr)",
             "Xr vr 0 c t b0 b1 b2 vdd su o1p o1n o2p o2n o3p o3n o4p o4n shp shn wacmd_ring",
             f".tran 1n {t_end:.6g} 0 {LINE_STEP:g}"]
    vecs = ["v(xr.nb)", "v(xr.nbf)", "v(vr)", "v(o1p)", "v(o1n)"]
    d = spice.run(c, "line", "\n".join(lines), vecs, timeout_s=TIMEOUT_S)
    t = d["x"]
    if t[-1] < t_end * 0.999:
        raise meas.MeasureError("the line's run ended early")
    late = t > T_SU
    if np.ptp(d["v(o1p)"][late] - d["v(o1n)"][late]) > 0.1:
        raise meas.MeasureError("the ring ran in the line's run (INJ high should stop it)")
    return dict(t=t, nb=d["v(xr.nb)"], nbf=d["v(xr.nbf)"], vr=d["v(vr)"],
                final=float(d["v(xr.nbf)"][-1]),
                offset=float(d["v(xr.nbf)"][-1] - d["v(xr.nb)"][-1]))


def line_counts(c, ln):
    """The free-running ring (its loads as in the loop) on an ideal VRING and with NBF held,
    each at its value LINE_AT after FAST falls in the power-up run: the band search's count
    (32 REF periods at D = 2N) at each."""
    v = c.vdd
    pts = []
    for dt in LINE_AT:
        x = T_SU + dt
        pts.append(fit.params(v, BAND, (0.0, 0.5), 0.0, d=int(round(2 * N)),
                              pvr=float(np.interp(x, ln["t"], ln["vr"])),
                              pl=float(np.interp(x, ln["t"], ln["nbf"]))))
    body = fit.supplies(v) + [fit.declare(pts[0])] + \
        fit.ring_lines(v, vring="{pvr}") + ["Vl xr.nbf 0 {pl}"]
    step = fit.ring_step(N * fit.FREF)
    data = spice.run_points(c, "line_count", "\n".join(body), pts,
                            f"tran {step:.6g} {LINE_STOP:g} 0 {step:.6g}",
                            ["v(o1p)", "v(o1n)"], timeout_s=TIMEOUT_S)
    counts = []
    for k, d in enumerate(data):
        e = meas.crossings(d["x"], d["v(o1p)"] - d["v(o1n)"], 0.0, "rise")
        e = e[e >= LINE_FROM]
        if e.size < 8:
            raise meas.MeasureError(f"line count {k}: {e.size} cycles, the ring did not run")
        counts.append(meas.mean_frequency(e) * 32 * TREF / N)
    return counts


def line_figures(c):
    ln = line_settle(c)
    t, err = ln["t"], ln["nbf"] - ln["final"]
    before = (t > T_REL) & (t < T_SU)
    out = np.nonzero(before & (np.abs(err) > LINE_TOL))[0]
    # the line's settling from the ramp's end: the last time before FAST falls that it is
    # still out of LINE_TOL (the whole wait when it never comes in)
    settled = (t[out[-1]] if out.size else T_REL) - T_REL
    e_fall = float(np.interp(T_SU + LINE_READ, t, err))
    c1, c40 = line_counts(c, ln)
    spice.figure("line_final_mv", ln["final"] * 1e3)
    spice.figure("line_offset_mv", ln["offset"] * 1e3)
    spice.figure("line_settled_us", settled * 1e6)
    spice.figure("line_wait_us", (T_SU - T_REL) * 1e6)
    spice.figure("line_error_mv", e_fall * 1e3)
    for dt in LINE_AT:
        spice.figure(f"line_error_{dt * 1e6:.0f}us_mv",
                     float(np.interp(T_SU + dt, t, err)) * 1e3)
    spice.figure("line_count_1us", c1)
    spice.figure("line_count_40us", c40)
    spice.figure("line_count_drift_pct", abs(c1 - c40) / c40 * 100)


def main():
    c = spice.Corner()
    line_figures(c)
    v = c.vdd
    r = ring_fit(c)
    ramp = f"PWL(0 0 {T_REL:.6g} {v})"
    su = f"PWL(0 0 {T_REL:.6g} {v} {T_SU:.6g} {v} {T_SU + 1e-10:.6g} 0)"
    cases = {"rail_vring": 0.0, "rail_0": -r["vring"]}
    lines = [f".param pi0={r['i0']:.6g} pki={r['ki']:.6g} pu0={r['u0']:.6g}"]
    for k, ic in enumerate(cases.values()):
        lines += blocks(f"s{k}", ramp, su, ic)
    lines += blocks("f", v, 0)
    lines.append(f".tran {STEP:g} {T_END:.6g} 0 {STEP:g}")
    vecs = [f"v({n}{t})" for t in ("s0", "s1", "f") for n in ("vr", "ct", "vt")]
    d = spice.run(c, "startup", "\n".join(lines), vecs, timeout_s=TIMEOUT_S)
    t = d["x"]
    if t[-1] < W1:
        raise meas.MeasureError("the run ended before the window")
    sel = (t >= W0) & (t <= W1)
    tw = np.concatenate([[W0], t[sel], [W1]])

    def at(name, x):
        return np.interp(x, t, d[name])

    vr_f, ct_f, vt_f = (float(np.mean(d[f"v({n}f)"][sel])) for n in ("vr", "ct", "vt"))
    if np.ptp(d["v(vrf)"][sel]) > 1e-4 or np.ptp(d["v(ctf)"][sel]) > 1e-4:
        raise meas.MeasureError("the settled copy moves in the window")
    f_set = float(freq(r, ct_f - vr_f, vt_f - vr_f / 2))
    n_set = f_set * (W1 - W0) / N
    errs, errs_c, e_vr, e_ct, e_vt = [], [], [], [], []
    for k, name in enumerate(cases):
        vr, ct, vt = (at(f"v({n}s{k})", tw) for n in ("vr", "ct", "vt"))
        n_k = float(np.trapezoid(freq(r, ct - vr, vt - vr / 2), tw)) / N
        errs.append(abs(n_k - n_set) / n_set * 100)
        # the same with VTRK settled: what CTRL and VRING alone leave (R15, R16)
        n_c = float(np.trapezoid(freq(r, ct - vr, vt_f - vr_f / 2), tw)) / N
        errs_c.append(abs(n_c - n_set) / n_set * 100)
        e_vr.append(vr[0] - vr_f)
        e_ct.append(ct[0] - ct_f)
        e_vt.append(vt[0] - vt_f)
        spice.figure(f"count_{name}", n_k)
        spice.figure(f"count_error_{name}_pct", errs[-1])
    spice.figure("count_settled", n_set)
    spice.figure("f_settled_mhz", f_set / 1e6)
    spice.figure("kvco_mhz_per_v", r["g"]["a1"] / 1e6)
    spice.figure("ktrk_mhz_per_v", r["h"]["a1"] / 1e6)
    spice.figure("count_error_vtrk_settled_pct", max(errs_c))
    spice.figure("vring_error_mv", max(e_vr, key=abs) * 1e3)
    spice.figure("ctrl_error_mv", max(e_ct, key=abs) * 1e3)
    spice.figure("vtrk_error_mv", max(e_vt, key=abs) * 1e3)
    spice.figure("count_error_pct", max(errs))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
