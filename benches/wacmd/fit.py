"""Ring and injection fits"""
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

from . import meas, spice

FREF = 100e6
TREF = 1.0 / FREF
# uniform time steps a ring cycle: never a whole number, or the integration error itself
# injection-locks the ring to the time grid (review R19); about 50 for frequency, 200 for jitter
STEPS_FREQ = 50.37
STEPS_JITTER = 200.37
# the shadow stage's own outputs (before its buffer) in a deck of ring_lines()
SHADOW = ("xr.o5p", "xr.o5n")


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def ring_step(f, per_cycle=STEPS_FREQ):
    """The time step of a transient that holds a ring at (or locked to) f: per_cycle steps a
    cycle, a number that is not whole (review R19)."""
    if float(per_cycle).is_integer():
        raise ValueError(f"{per_cycle} steps a ring cycle is a whole number (review R19)")
    return 1.0 / (per_cycle * f)


def switch_size(netlist):
    """W and L of the ring's injection switch on stage 1 (the INJ gate's load)."""
    text = open(netlist).read()
    m = re.search(r"^\s*XS1\s+\S+\s+INJ\s+\S+\s+\S+\s+(\S+)\s+W=(\S+)\s+L=(\S+)", text,
                  re.I | re.M)
    if not m:
        raise spice.SimError("no injection switch XS1 on INJ in wacmd_ring")
    return m.group(1), float(m.group(2)), float(m.group(3))


def ring_lines(vdd, inj="lo", rstb="lo", vring=None):
    """One ring with its loads as in the loop: its own wacmd_bias (unless vring gives an
    ideal rail), the buffer (off) on O3, the divider on the shadow (RSTB as given, D from the
    parameters pd0..pd3) with the PFD's input and wire on DIV. Band from pb0..pb2; CTRL =
    pca + pcb VRING (it moves with the rail, as the filter's plates do); VTRK = VRING/2 + pdt.
    The ring's current runs through Vm."""
    if vring is None:
        rail = ["Xb vdd 0 hi lo vr ir wacmd_bias", "Vir ir 0 0.7"]
    else:
        rail = [f"Vb vr 0 {vring}"]
    return rail + [
        "Vb0 b0 0 {pb0}", "Vb1 b1 0 {pb1}", "Vb2 b2 0 {pb2}",
        "Vd0 d0 0 {pd0}", "Vd1 d1 0 {pd1}", "Vd2 d2 0 {pd2}", "Vd3 d3 0 {pd3}",
        "Vm vr vrr 0",
        "Bc c 0 V = {pca} + {pcb}*v(vr)",
        "Bt t 0 V = 0.5*v(vr) + {pdt}",
        f"Xr vrr 0 c t b0 b1 b2 {inj} lo o1p o1n o2p o2n o3p o3n o4p o4n shp shn wacmd_ring",
        "Xo vdd 0 o3p o3n lo obo wacmd_obuf",
        f"Xd vdd 0 shp shn {rstb} d0 d1 d2 d3 dv wacmd_div",
        "Cdv dv 0 10f",
        f".ic v(o1p)={vdd - 0.3 if vring is None else vring} v(o1n)=0",
    ]


def params(vdd, band=0, ctrl=(0.0, 0.5), dvtrk=0.0, d=15, **more):
    """The .control loop's parameters of one ring point."""
    p = {f"pb{i}": vdd * x for i, x in enumerate(bits(band, 3))}
    p.update({f"pd{i}": vdd * x for i, x in enumerate(bits(d, 4))})
    p.update(pca=ctrl[0], pcb=ctrl[1], pdt=dvtrk)
    p.update(more)
    return p


def supplies(vdd):
    return [f"VDD vdd 0 {vdd}", f"Vhi hi 0 {vdd}", "Vlo lo 0 0"]


def declare(p):
    return ".param " + " ".join(f"{k}={v}" for k, v in p.items())


def split_runs(c, name, lines, pts, analysis, vecs, decks, timeout_s):
    """The points in `decks` decks run side by side (one ngspice thread each), each deck a
    .control loop over its share; returns the data in the points' order."""
    from concurrent.futures import ThreadPoolExecutor
    shares = [list(range(i, len(pts), decks)) for i in range(decks)]
    shares = [s for s in shares if s]
    body = "\n".join(lines)

    def one(j):
        return spice.run_points(c, f"{name}{j}", body, [pts[i] for i in shares[j]], analysis,
                                vecs, timeout_s=timeout_s)

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        res = list(pool.map(one, range(len(shares))))
    out = [None] * len(pts)
    for j, share in enumerate(shares):
        for i, d in zip(share, res[j]):
            out[i] = d
    return out


def free_running(c, name, cases, stop=20e-9, t_from=6e-9, step=None, divider=False,
                 decks=2, d=15, timeout_s=900):
    """Free-running points of the ring with its loads, one run a case of (band, ctrl, dvtrk)
    in a .control loop, on the step of the runs that use them: STEPS_FREQ a cycle of D/2 x FREF
    unless step gives it. Returns a list of dicts: f (Hz), vring (V), u (CTRL - VRING), i_ring
    (A, mean current into the ring from VRING), and with divider=True t_div (s, DIV's rise
    after the stage-1 crossing that clocked it, through the shadow, its buffer and the
    divider)."""
    v = c.vdd
    if step is None:
        step = ring_step(d / 2 * FREF)
    pts = [params(v, band, ctrl, dvtrk, d) for band, ctrl, dvtrk in cases]
    lines = supplies(v) + [declare(pts[0])]
    if divider:
        lines.append(f"Vrst rstb 0 PWL(0 0 2.3n 0 2.32n {v})")
    lines += ring_lines(v, rstb="rstb" if divider else "lo")
    vecs = ["v(o1p)", "v(o1n)", "v(vr)", "v(c)", "i(vm)"]
    if divider:
        vecs += ["v(dv)", f"v({SHADOW[0]})", f"v({SHADOW[1]})"]
    res = split_runs(c, name, lines, pts, f"tran {step} {stop} 0 {step}", vecs, decks,
                     timeout_s)
    out = []
    for k, d in enumerate(res):
        t = d["x"]
        sel = t >= t_from
        diff = d["v(o1p)"] - d["v(o1n)"]
        e = meas.crossings(t, diff, 0.0, "rise")
        f = meas.mean_frequency(e[e >= t_from])
        tw = t[sel]
        r = dict(f=f, vring=float(np.mean(d["v(vr)"][sel])),
                 u=float(np.mean(d["v(c)"][sel] - d["v(vr)"][sel])),
                 i_ring=float(np.trapezoid(d["i(vm)"][sel], tw) / (tw[-1] - tw[0])))
        if divider:
            both = meas.crossings(t, diff, 0.0, "both")
            dv = meas.crossings(t, d["v(dv)"], v / 2, "rise")
            dv = dv[dv >= t_from]
            if dv.size < 1:
                raise meas.MeasureError(f"{name} case {k}: the divider gave no DIV edge")
            r["t_div"] = float(np.median([te - both[both < te][-1] for te in dv]))
            sh = meas.crossings(t, d[f"v({SHADOW[0]})"] - d[f"v({SHADOW[1]})"], 0.0, "both")
            e1 = both[both >= t_from]
            r["skew"] = float(np.median([x - sh[np.argmin(np.abs(sh - x))] for x in e1]))
        out.append(r)
    return out


def band_points(c, tag, decks=4):
    """The eight bands free running at the window centre (D = 15, the step of a 750 MHz run):
    one point each, for the band choice (the logic's counts resolve 3 %)."""
    return free_running(c, f"bands_{tag}", [(b, (0.0, 0.5), 0.0) for b in range(8)],
                        decks=decks)


def choose_band(c, n, tag, res=None):
    """The band search as the logic runs it, on the eight bands free running at the window
    centre (band_points, run here unless res gives them): a binary search for the highest
    band whose centre is below the target, then its upper neighbour, the nearer kept (F6).
    Returns (band, {band: f}, the band's point)."""
    target = n * FREF
    if res is None:
        res = band_points(c, tag)
    f = {b: r["f"] for b, r in enumerate(res)}
    lo, hi = 0, 7
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if f[mid] <= target:
            lo = mid
        else:
            hi = mid - 1
    band = lo
    if band < 7 and abs(f[band + 1] - target) < abs(f[band] - target):
        band += 1
    return band, f, res[band]


class RingFit:
    """f(u, VTRK) of one band from free-running points: f = f0 + k1 (u - u0) + k2 (u - u0)^2
    + kt dVTRK, u = CTRL - VRING; the ring's current i0 + ki (u - u0); DIV's delay t_div."""

    def __init__(self, pts, trk_pt, dvtrk):
        u = np.array([p["u"] for p in pts])
        f = np.array([p["f"] for p in pts])
        i = np.array([p["i_ring"] for p in pts])
        self.u0 = float(u[1])
        a2, a1, a0 = np.polyfit(u - self.u0, f, 2)
        self.f0, self.k1, self.k2 = float(a0), float(a1), float(a2)
        self.ki, self.i0 = (float(x) for x in np.polyfit(u - self.u0, i, 1))
        self.kt = float((trk_pt["f"] - self.f_of(trk_pt["u"])) / dvtrk)
        self.vring = float(np.mean([p["vring"] for p in pts]))
        self.t_div = float(np.mean([p["t_div"] for p in pts]))
        self.skew = float(np.mean([p["skew"] for p in pts]))
        self.points = pts

    def f_of(self, u, dvtrk=0.0):
        x = u - self.u0
        return self.f0 + self.k1 * x + self.k2 * x * x + getattr(self, "kt", 0.0) * dvtrk

    def u_for(self, f):
        """u at which the band runs at f (the root nearest u0)."""
        if abs(self.k2) < 1e-3 * abs(self.k1):
            return self.u0 + (f - self.f0) / self.k1
        r = np.roots([self.k2, self.k1, self.f0 - f])
        r = r[np.isreal(r)].real
        if r.size == 0:
            raise meas.MeasureError(f"the fitted band never reaches {f / 1e6:.1f} MHz")
        return float(self.u0 + r[np.argmin(np.abs(r))])


def fit_band(c, band, n, f_centre_point, tag, du=0.06, dvtrk=0.1):
    """Free-running points of the chosen band around the CTRL that gives N x FREF (the
    centre's point and a first Kvco guess place them), one more with VTRK moved; the divider
    runs at D = 2N in each, for t_div, on the step of the transistor runs at N. Returns a
    RingFit."""
    target = n * FREF
    u_c = f_centre_point["u"]
    u_t = u_c + (target - f_centre_point["f"]) / 180e6
    us = [u_t - du, u_t, u_t + du]
    cases = [(band, (x, 1.0), 0.0) for x in us] + [(band, (u_t, 1.0), dvtrk)]
    res = free_running(c, f"fit_{tag}", cases, divider=True, stop=24e-9, decks=2,
                       d=int(round(2 * n)))
    for r in res:
        r["band"] = band
    return RingFit(res[:3], res[3], dvtrk)


# ---- the injection's phase-response curve ------------------------------------------------

NHARM = 4
HOLD = 0.2          # INJ's level (share of VRING) at which the model samples the ring's phase


def prc_run(c, band, fit, n, tag, npts=12, t_first=4e-9, decks=3):
    """The phase-response curve of the transistor ring and injector: one ring with its loads
    and the injector on an ideal rail at the fitted VRING, free running at the CTRL that gives
    N x FREF, given one REF edge at npts times over half a ring cycle, and once none (the
    unperturbed reference): a .control loop. Returns dict x (the unperturbed crossing after
    INJ's fall, s), delta (the pulse's shift of the crossings, s, + = later), theta (the ring's
    phase in cycles, mod 0.5, when INJ rises through HOLD x VRING: 0 at a crossing), f, u,
    vring, and INJ's pulse (inj_t from its HOLD crossing, inj_v) for the settle run."""
    v = c.vdd
    vr = fit.vring
    u = fit.u_for(n * FREF)
    f = fit.f_of(u)
    tr = 1.0 / f
    times = list(t_first + np.arange(npts) * (tr / 2) / npts) + [1.0]
    pts = [params(v, band, (u, 1.0), 0.0, int(round(2 * n)), ptk=tk) for tk in times]
    lines = supplies(v) + [declare(pts[0])] + ring_lines(v, inj="inj", vring=vr) + [
        f"Vref ref 0 PWL(0 0 {{ptk}} 0 {{ptk+50p}} {v} {{ptk+5n}} {v} {{ptk+5.05n}} 0)",
        "Xi vr 0 ref hi hi lo lo inj refd wacmd_inj",
        "Crd refd 0 5f",
    ]
    # the step of the transistor runs at N, whose injection this curve models
    step = ring_step(n * FREF)
    stop = t_first + tr / 2 + 8 * tr
    res = split_runs(c, f"prc_{tag}", lines, pts, f"tran {step} {stop} 0 {step}",
                     ["v(o1p)", "v(o1n)", "v(inj)", "v(refd)"], decks, 1200)
    d0 = res[-1]
    ref = meas.crossings(d0["x"], d0["v(o1p)"] - d0["v(o1n)"], 0.0, "both")
    xs, deltas, thetas = [], [], []
    for k in range(npts):
        d = res[k]
        t = d["x"]
        e = meas.crossings(t, d["v(o1p)"] - d["v(o1n)"], 0.0, "both")
        rise = meas.crossings(t, d["v(inj)"], HOLD * vr, "rise")
        fall = meas.crossings(t, d["v(inj)"], vr / 2, "fall")
        rise, fall = rise[rise > times[k]], fall[fall > times[k]]
        if rise.size == 0 or fall.size == 0:
            raise meas.MeasureError(f"prc point {k}: no injection pulse")
        ts, tf = rise[0], fall[0]
        # before the pulse the run must be the reference's (same circuit, same start)
        before = ref[ref < times[k] - 0.2e-9][-3:]
        if before.size and max(abs(e[np.argmin(np.abs(e - b))] - b) for b in before) > 0.5e-12:
            raise meas.MeasureError(f"prc point {k}: the run left the reference before its "
                                    "pulse")
        xs.append(ref[np.argmin(np.abs(ref - tf))] - tf)
        thetas.append(((ts - ref[np.argmin(np.abs(ref - ts))]) * f) % 0.5)
        after = ref[(ref > tf + 2 * tr) & (ref < tf + 7 * tr)]
        if after.size < 4:
            raise meas.MeasureError(f"prc point {k}: too few crossings after the pulse")
        deltas.append(float(np.mean([e[np.argmin(np.abs(e - a))] - a for a in after])))
    d = res[0]
    t = d["x"]
    rise = meas.crossings(t, d["v(inj)"], HOLD * vr, "rise")
    ts = rise[rise > times[0]][0]
    sel = (t > ts - 20e-12) & (t < ts + 0.4e-9)
    # REF's rise (its PWL edge's middle) to INJ's HOLD crossing; REFD's rise after INJ's fall
    d_hold = ts - (times[0] + 25e-12)
    fall = meas.crossings(t, d["v(inj)"], vr / 2, "fall")
    rd = meas.crossings(t, d["v(refd)"], vr / 2, "rise")
    fall, rd = fall[fall > times[0]], rd[rd > times[0]]
    if rd.size == 0:
        raise meas.MeasureError("prc: REFD never rose")
    return dict(x=np.array(xs), delta=np.array(deltas), theta=np.array(thetas), f=f, u=u,
                vring=vr, inj_t=t[sel] - ts, inj_v=d["v(inj)"][sel], d_hold=d_hold,
                refd_after_fall=rd[0] - fall[0])


def prc_zero(x, delta):
    """The lock point (x where the correction falls through zero) and beta (minus the slope
    there, from the points each side)."""
    order = np.argsort(x)
    x, dl = np.asarray(x)[order], np.asarray(delta)[order]
    idx = np.nonzero((dl[:-1] > 0) & (dl[1:] <= 0))[0]
    if idx.size == 0:
        raise meas.MeasureError("the phase-response curve has no stable zero")
    i = int(idx[np.argmin(np.abs(x[idx]))])
    x0 = x[i] - dl[i] * (x[i + 1] - x[i]) / (dl[i + 1] - dl[i])
    lo, hi = max(i - 1, 0), min(i + 3, x.size)
    slope = np.polyfit(x[lo:hi], dl[lo:hi], 1)[0]
    return float(x0), float(-slope)


def prc_series(theta, delta):
    """The correction (s) as a periodic function of the ring's phase at the sample (period
    half a cycle): Fourier coefficients [c0, a1, b1, ...] of c0 + sum a_k cos(4 pi k theta) +
    b_k sin(4 pi k theta), least squares; and the rms misfit (s)."""
    th = np.asarray(theta, float)
    cols = [np.ones_like(th)]
    for k in range(1, NHARM + 1):
        cols += [np.cos(4 * np.pi * k * th), np.sin(4 * np.pi * k * th)]
    a = np.stack(cols, axis=1)
    coef, *_ = np.linalg.lstsq(a, np.asarray(delta, float), rcond=None)
    rms = float(np.sqrt(np.mean((a @ coef - delta) ** 2)))
    return coef, rms


def prc_expr(coef, phase):
    """The series as an ngspice expression of the phase expression `phase` (cycles)."""
    terms = [f"{coef[0]:.6e}"]
    for k in range(1, NHARM + 1):
        terms.append(f"{coef[2 * k - 1]:.6e}*cos({4 * k}*pi*({phase}))")
        terms.append(f"{coef[2 * k]:.6e}*sin({4 * k}*pi*({phase}))")
    return " + ".join(terms)


def pulse_area(inj_t, inj_v, vring):
    """Integral (s) of the pulse's shape s = clip(2 INJ/VRING - 1, 0, 1), which the settle
    run spreads each correction over."""
    s = np.clip(2 * np.asarray(inj_v) / vring - 1.0, 0.0, 1.0)
    return float(np.trapezoid(s, inj_t))


def pfd_zero(c, tag):
    """FB - REF (s) at which the PFD and pump (D = 15, OUT at the window's centre, REF at VRING
    levels) give no net charge: the PFD's own aim."""
    sys_path = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if sys_path not in sys.path:
        sys.path.insert(0, sys_path)
    import pfdcp
    offs = [-20e-12, 0.0, 20e-12]
    q = pfdcp.charges(c, f"pfdzero_{tag}", [(c.vdd - 0.2) / 2], offs)[0]
    # offsets are REF - FB
    return -meas.secant_zero(offs, q)


def aim_error(fit_, prc, x0, z=0.0):
    """REFD's time less the time at which the PLL's aim meets the injection's lock point (s):
    REFD should come x0 + t_div - z after INJ's fall (the unperturbed crossing at the lock
    point, DIV t_div after it, the PFD's zero at FB - REF = z). With z = 0 it is the replica's
    own residual (review F3); the PFD's zero is its own budget."""
    return prc["refd_after_fall"] - (x0 + fit_.t_div - z)
