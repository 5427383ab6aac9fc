"""Model bench measurements"""
import math
import os
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from . import fit, meas, spice

FREF = fit.FREF
TREF = fit.TREF
K_B = 1.380649e-23


def cpu_s():
    """CPU seconds (user plus system) of the finished child processes (ngspice, Icarus)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def loop_deck(c, name, body, iters, vectors, timeout_s, options="method=trap"):
    """Several runs of one circuit in one deck: a .control loop of alterparam, reset, the
    corner's temperature (or another), the analysis and wrdata. iters: list of dicts with
    params ({name: value}), analysis ('tran ...'), temp (C, optional). Returns the data of each
    run in order."""
    ctl, files = [], []
    for k, it in enumerate(iters):
        data = os.path.join(c.dir, f"{name}_{k}.dat")
        if os.path.exists(data):
            os.remove(data)
        files.append(data)
        ctl += [f"alterparam {key}={val}" for key, val in it.get("params", {}).items()]
        ctl += ["reset", f"option temp={it.get('temp', c.temp)}", it["analysis"],
                f"wrdata {data} {' '.join(vectors)}", "destroy all"]
    spice.run(c, name, body, (), timeout_s=timeout_s, options=options, control=ctl)
    out = []
    for data in files:
        if not os.path.isfile(data):
            raise spice.SimError(f"ngspice wrote no data for {name} ({data})")
        out.append(spice.read_wrdata(data))
    return out


def side_by_side(jobs):
    """Run the callables two at a time (one ngspice thread each); their results in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = [pool.submit(j) for j in jobs]
        return [f.result() for f in futs]


# ---- the ring: band curves, VTRK, supply and temperature -------------------------------------

JS = (0.0, 1 / 3, 2 / 3, 1.0)   # CTRL points: 0.4 V + j (VRING - 0.8 V)
T_START = 4.5e-9                # first segment after the .ic kick (VRING within 1 mV)
SETTLE = 2.0e-9                 # after each CTRL or VTRK step (within 0.1 %)
MEASURE = 3.6e-9                # each segment's measured span
SEG = SETTLE + MEASURE
DVTRK = 0.1                     # VTRK step (V)
DVDD = 0.05                     # supply step (V)
DTEMP = 10.0                    # temperature step (K)
TRK_BAND = 4                    # the band of the VTRK, supply and temperature points
# time steps a ring cycle: not whole numbers, since a whole number of uniform steps a cycle
# injection-locks the ring to the time grid (review R19); the checks guard 50
RING_STEPS = 50.37              # band transients (at f_top)
ISF_STEPS = 200.37              # the ISF runs


def _pwl(name, node, params, edge):
    """A PWL source holding {params[i]} through segment i (steps `edge` long at its start);
    segments pseg long from T_START."""
    pts = [f"0 {{{params[0]}}}"]
    for i in range(1, len(params)):
        t = f"{T_START:.5e}+{i}*pseg"
        pts += [f"{{{t}-{edge:.4e}}} {{{params[i - 1]}}}", f"{{{t}}} {{{params[i]}}}"]
    return f"{name} {node} 0 PWL({' '.join(pts)})"


def seg_length(f_low):
    """A segment: SETTLE, then at least MEASURE and 1.6 periods at f_low (3 crossings)."""
    return SETTLE + max(MEASURE, 1.6 / f_low)


def ring_sweep(c, f_top, f_low, timeout_s=1200):
    """Free-running ring with its loads as fit.ring_lines gives them (own wacmd_bias, the
    buffer on O3; the divider's input load on the shadow does not move the ring, so the
    divider is left out here and timed by clock_to_div): each band a transient whose CTRL
    steps through JS (CTRL referred to VRING as the filter's plates are), VTRK at VRING/2;
    band TRK_BAND adds two segments with VTRK moved +-DVTRK; then band TRK_BAND at the
    window's centre with VDD +-DVDD and with the temperature +-DTEMP. f_top[band]: a guess of
    the band's highest frequency for the time step (checked). Two decks side by side.
    Returns dict: points[band] = list of segment dicts (j, f, vring, ctrl, u, i_ring, band),
    trk, vdd, temp = {step: segment dict}."""
    v = c.vdd
    nseg = len(JS) + 2
    base = {f"ja{i}": 0.0 for i in range(nseg)}
    base.update({f"jb{i}": 0.5 for i in range(nseg)})
    base.update({f"tk{i}": 0.0 for i in range(nseg)})
    base.update(pvdd=v, pb0=0, pb1=0, pb2=0, pseg=SEG)
    skip = ("VDD", "Vhi", "Vb0", "Vb1", "Vb2", "Bc", "Bt", "Xd", "Cdv", "Vd0", "Vd1", "Vd2",
            "Vd3")
    lines = ["VDD vdd 0 {pvdd}", "Vhi hi 0 {pvdd}", "Vlo lo 0 0", fit.declare(base),
             "Vb0 b0 0 {pb0}", "Vb1 b1 0 {pb1}", "Vb2 b2 0 {pb2}",
             _pwl("Vja", "ja", [f"ja{i}" for i in range(nseg)], 0.2e-9),
             _pwl("Vjb", "jb", [f"jb{i}" for i in range(nseg)], 0.2e-9),
             _pwl("Vtk", "tk", [f"tk{i}" for i in range(nseg)], 0.2e-9),
             "Bc c 0 V = v(ja) + v(jb)*v(vr)",
             "Bt t 0 V = 0.5*v(vr) + v(tk)"]
    lines += [ln for ln in fit.ring_lines(v) if ln.split()[0] not in skip]
    iters = []
    for band in range(8):
        js = list(JS) if band % 2 == 0 else list(reversed(JS))
        p = dict(base)
        p.update({f"pb{i}": v * x for i, x in enumerate(fit.bits(band, 3))})
        segs = [("ctrl", j) for j in js]
        if band == TRK_BAND:
            segs += [("trk", -DVTRK), ("trk", DVTRK)]
        for i in range(nseg):
            kind, x = segs[min(i, len(segs) - 1)]
            j = x if kind == "ctrl" else 0.5
            p[f"ja{i}"], p[f"jb{i}"] = 0.4 - 0.8 * j, j
            p[f"tk{i}"] = x if kind == "trk" else 0.0
        iters.append(dict(band=band, segs=segs, params=p, temp=c.temp))
    centre = dict(base)
    centre.update({f"pb{i}": v * x for i, x in enumerate(fit.bits(TRK_BAND, 3))})
    for kind, dx in (("vdd", -DVDD), ("vdd", DVDD), ("temp", -DTEMP), ("temp", DTEMP)):
        p = dict(centre)
        if kind == "vdd":
            p["pvdd"] = v + dx
        iters.append(dict(band=TRK_BAND, segs=[(kind, dx)], params=p,
                          temp=c.temp + (dx if kind == "temp" else 0.0)))
    for it in iters:
        it["step"] = min(25e-12, 1.0 / (RING_STEPS * f_top[it["band"]]))
        it["seg"] = seg_length(f_low[it["band"]])
        it["params"]["pseg"] = it["seg"]
        stop = T_START + len(it["segs"]) * it["seg"]
        it["analysis"] = f"tran {it['step']:.4g} {stop:.5e} 0 {it['step']:.4g}"
    vecs = ["v(o1p)", "v(o1n)", "v(vr)", "v(c)", "i(vm)"]
    # two decks of about equal length
    order = sorted(range(len(iters)), key=lambda k: -len(iters[k]["segs"]))
    groups, load = [[], []], [0, 0]
    for k in order:
        g = int(load[1] < load[0])
        groups[g].append(k)
        load[g] += len(iters[k]["segs"]) + 1
    body = "\n".join(lines)
    res = side_by_side([
        (lambda g=g: loop_deck(c, f"ring{g}", body, [iters[k] for k in groups[g]], vecs,
                               timeout_s)) for g in range(2)])
    data = {}
    for g in range(2):
        for k, d in zip(groups[g], res[g]):
            data[k] = d
    out = dict(points={b: [] for b in range(8)}, trk={}, vdd={}, temp={})
    for k, it in enumerate(iters):
        segs = _segments(data[k], len(it["segs"]), it["seg"], it["step"],
                         f"ring run {k} (band {it['band']})")
        for (kind, x), s in zip(it["segs"], segs):
            s["band"] = it["band"]
            if kind == "ctrl":
                s["j"] = x
                out["points"][it["band"]].append(s)
            else:
                out[kind][x] = s
    for b in range(8):
        out["points"][b].sort(key=lambda s: s["j"])
    return out


def _segments(d, nseg, seg, step, what):
    """Each segment's mean frequency (even number of half periods of O1P - O1N), VRING, CTRL,
    u = CTRL - VRING and ring current."""
    t = d["x"]
    diff = d["v(o1p)"] - d["v(o1n)"]
    both = meas.crossings(t, diff, 0.0, "both")
    out = []
    for i in range(nseg):
        a = T_START + i * seg + SETTLE
        b = a + seg - SETTLE
        e = both[(both >= a) & (both <= b)]
        if e.size < 3:
            raise meas.MeasureError(f"{what}, segment {i}: {e.size} crossings in "
                                    f"{(b - a) * 1e9:.1f} ns")
        m = e.size - 1 - (e.size - 1) % 2
        f = m / 2 / (e[m] - e[0])
        if f * step > 1 / 50:
            raise meas.MeasureError(f"{what}: {f / 1e6:.0f} MHz, under 50 steps a cycle")
        sel = (t >= a) & (t <= b)
        tw = t[sel]

        def mean(y):
            return float(np.trapezoid(y[sel], tw) / (tw[-1] - tw[0]))
        out.append(dict(f=float(f), vring=mean(d["v(vr)"]), ctrl=mean(d["v(c)"]),
                        u=mean(d["v(c)"] - d["v(vr)"]), i_ring=mean(d["i(vm)"])))
    return out


def band_table(sweep):
    """The model's ring table: one CTRL grid (the mean of each j's CTRL over the bands) and
    each band's f there, by its own monotone curve through its points (they differ by mV)."""
    from scipy.interpolate import PchipInterpolator
    pts = sweep["points"]
    grid = [float(np.mean([pts[b][i]["ctrl"] for b in range(8)])) for i in range(len(JS))]
    rows = []
    for b in range(8):
        x = [s["ctrl"] for s in pts[b]]
        y = [s["f"] for s in pts[b]]
        if np.any(np.diff(y) <= 0):
            raise meas.MeasureError(f"band {b} does not rise with CTRL: "
                                    + ", ".join(f"{f / 1e6:.1f}" for f in y))
        pc = PchipInterpolator(x, y, extrapolate=True)
        rows.append([float(pc(g)) for g in grid])
    return grid, rows


def search_band(f_mid, target):
    """The band search on the bands' frequencies at the window's centre, as fit.choose_band
    runs it (binary search, then the upper neighbour, the nearer kept: F6)."""
    lo, hi = 0, 7
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if f_mid[mid] <= target:
            lo = mid
        else:
            hi = mid - 1
    band = lo
    if band < 7 and abs(f_mid[band + 1] - target) < abs(f_mid[band] - target):
        band += 1
    return band


class BandFit:
    """One band's f(u) from its points, u = CTRL - VRING: f = f0 + k1 (u - u0) + k2 (u - u0)^2
    (least squares), the ring's current i0 at u0, the rail vring; what fit.prc_run takes of a
    fit.RingFit (vring, f_of, u_for), and t_div once clock_to_div has run."""

    def __init__(self, points):
        u = np.array([p["u"] for p in points])
        f = np.array([p["f"] for p in points])
        i = np.array([p["i_ring"] for p in points])
        self.u0 = float(np.mean(u))
        a2, a1, a0 = np.polyfit(u - self.u0, f, 2)
        self.f0, self.k1, self.k2 = float(a0), float(a1), float(a2)
        self.i0 = float(np.polyval(np.polyfit(u - self.u0, i, 1), 0.0))
        self.vring = float(np.mean([p["vring"] for p in points]))
        self.t_div = None

    def f_of(self, u, dvtrk=0.0):
        x = u - self.u0
        return self.f0 + self.k1 * x + self.k2 * x * x

    def i_at(self, u):
        return self.i0

    def u_for(self, f):
        """u at which the band runs at f (the root nearest u0)."""
        r = np.roots([self.k2, self.k1, self.f0 - f])
        r = r[np.isreal(r)].real
        if r.size == 0:
            raise meas.MeasureError(f"the band never reaches {f / 1e6:.1f} MHz")
        return float(self.u0 + r[np.argmin(np.abs(r))])


def clock_to_div(c, band, u, d, tag):
    """The divider's clock-to-DIV at D, the ring free running in the band at CTRL = VRING + u
    (fit.free_running with the divider, long enough for one DIV edge after 6 ns): its point
    dict, t_div included."""
    return fit.free_running(c, f"tdiv_{tag}", [(band, (u, 1.0), 0.0)], divider=True, decks=1,
                            d=d, stop=15e-9)[0]


def inj_fall(prc, vring):
    """REF's rise to INJ's fall through VRING/2, from a fit.prc_run (the PRC's time origin)."""
    f = meas.crossings(prc["inj_t"], prc["inj_v"], vring / 2, "fall")
    if f.size == 0:
        raise meas.MeasureError("no INJ fall in the phase-response run's pulse")
    return float(prc["d_hold"] + f[0])


# ---- PFD and pump: charge against offset, current, PHERR window; REFD -----------------------

# DIV - REFD offsets (s) of the charge curve, denser near zero (review R5)
CP_X = [x * 1e-12 for x in (-300, -200, -120, -70, -40, -20, -10, -5, 0, 5, 10, 20, 40, 70,
                            120, 200, 300)]
PH_STEP = 40e-12
PH_X = [-(70e-12 + k * PH_STEP) for k in range(8)]    # PHERR pairs, DN side (REFD late)
# pairs 2.5 ns apart, REF high 0.3 ns: REFD falls about 1.1 ns after REF and must stay low
# long enough for the PFD's precharge (at 2 ns and 0.8 ns, REF's side of the PFD answered about
# 50 ps late). Pitch and start off round values: ngspice under trap stopped on a breakpoint at a
# round time (6.7975e-08 s) and ran with it moved by 1 ps.
CP_PITCH = 2.5013e-9
PH_PITCH = 2.5013e-9
REF_HIGH = 0.3e-9
FB_HIGH = 0.5e-9
T0_PUMP = 1.0123e-9


def pump_run(c, i_ring, vring, t_refd_guess, timeout_s=900):
    """wacmd_bias (VRING loaded by the ring's current, IREF into the pump), wacmd_inj (code
    4, INJ loading the ring's switch as the loop bench's settle deck does) making REFD from
    REF (0..VDD, 50 ps edges), REFD into wacmd_pfd's REF input, FB (DIV, 0..VDD, 40 ps edges)
    at REF + t_refd_guess + x for each offset x of CP_X, then PH_X at a slower pitch; wacmd_cp
    at D = 15 with OUT held at VRING/2 (vring: the loop's rail). Each pair's offset is read back from the waveforms
    (FB at VDD/2 against REFD at VRING/2). Returns dict x, q (C, net charge into OUT a pair),
    pherr (x, 0/1), reset (s, UP and DN widths at the pair nearest zero), refd_minus_inj (s),
    slews (V/s) of the injector's nodes on INJ's falling path, vring."""
    v = c.vdd
    _, wsw, lsw = fit.switch_size(c.netlist)
    refs, fbs = [], []
    t = T0_PUMP
    pairs = [(x, CP_PITCH) for x in CP_X] + [(x, PH_PITCH) for x in PH_X]
    for x, pitch in pairs:
        refs.append(t)
        fbs.append(t + t_refd_guess + x)
        t += pitch
    stop = t + 0.3e-9

    def pwl(times, high, edge, width):
        pts = ["0 0"]
        for tk in times:
            a = tk - edge / 2
            pts += [f"{a:.9e} 0", f"{a + edge:.9e} {high}", f"{a + width:.9e} {high}",
                    f"{a + width + edge:.9e} 0"]
        return "PWL(" + " ".join(pts) + ")"
    lines = fit.supplies(v) + [
        "Xb vdd 0 hi lo vr ir wacmd_bias",
        f"Iring vr 0 {i_ring:.6g}",
        f"Vref ref 0 {pwl(refs, v, 50e-12, REF_HIGH)}",
        f"Vfb fb 0 {pwl(fbs, v, 40e-12, FB_HIGH)}",
        "Xi vr 0 ref hi lo lo hi inj refd wacmd_inj",
        "Bmid mid 0 V = 0.5*v(vr)",
        f"Xsw mid inj mid 0 sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}",
        "Xpfd vdd 0 refd fb hi up upb dn dnb pherr wacmd_pfd",
        "Xcp vdd 0 up upb dn dnb hi lo hi hi hi hi ir out nz wacmd_cp",
        f"Vo out 0 {vring / 2:.6g}",
        f".ic v(xpfd.ub)={v} v(xpfd.db)={v}",
        f".tran 2p {stop:.6e} 0 10p"]
    vecs = ["i(vo)", "v(refd)", "v(fb)", "v(up)", "v(dn)", "v(pherr)", "v(inj)", "v(vr)",
            "v(xi.rb)", "v(xi.d1)", "v(xi.d2)", "v(xi.pb)"]
    d = spice.run(c, "pump", "\n".join(lines), vectors=vecs, timeout_s=timeout_s)
    t = d["x"]
    vr = float(np.mean(d["v(vr)"]))
    rd = meas.crossings(t, d["v(refd)"], vr / 2, "rise")
    fb = meas.crossings(t, d["v(fb)"], v / 2, "rise")
    inj = meas.crossings(t, d["v(inj)"], vr / 2, "fall")
    xs, qs, ph, rdi = [], [], [], []
    for k, ((x, pitch), tk) in enumerate(zip(pairs, refs)):
        a, b = tk - 0.3e-9, tk + pitch - 0.3e-9

        def one(e, what):
            e = e[(e > a) & (e < b)]
            if e.size != 1:
                raise meas.MeasureError(f"pump pair {k}: {e.size} {what} edges")
            return float(e[0])
        xr = one(fb, "FB") - one(rd, "REFD")
        if k < len(CP_X):
            sel = (t >= a) & (t <= b)
            xs.append(xr)
            qs.append(float(np.trapezoid(d["i(vo)"][sel], t[sel])))
            if 1 <= k <= 3:
                rdi.append(one(rd, "REFD") - one(inj, "INJ fall"))
        else:
            ph.append((xr, int(np.interp(b - 0.1e-9, t, d["v(pherr)"]) > v / 2)))
    x = np.array(xs)
    q = np.array(qs)
    if np.any(np.diff(q) <= 0):
        raise meas.MeasureError("the pump's charge does not rise with the offset: "
                                + ", ".join(f"{v * 1e15:.2f}" for v in q))
    # UP and DN widths at the pair nearest zero offset
    k0 = int(np.argmin(np.abs(x)))
    a = refs[k0] - 0.3e-9
    sel = (t >= a) & (t <= a + CP_PITCH)
    widths = []
    for name in ("v(up)", "v(dn)"):
        r = meas.crossings(t[sel], d[name][sel], v / 2, "rise")
        f = meas.crossings(t[sel], d[name][sel], v / 2, "fall")
        if r.size != 1 or f.size != 1 or f[0] <= r[0]:
            raise meas.MeasureError(f"{name}: no single pulse at the pair nearest zero")
        widths.append(float(f[0] - r[0]))
    # slews of INJ's falling path at its first pulse (RB falls, D1 rises, D2 falls, PB rises,
    # INJ falls)
    slews = {}
    a, b = refs[0] - 0.3e-9, refs[0] + 1.5e-9
    sel = (t >= a) & (t <= b)
    for node, edge in (("v(xi.rb)", "fall"), ("v(xi.d1)", "rise"), ("v(xi.d2)", "fall"),
                       ("v(xi.pb)", "rise"), ("v(inj)", "fall")):
        y = d[node][sel]
        tc = meas.crossings(t[sel], y, vr / 2, edge)
        if tc.size == 0:
            raise meas.MeasureError(f"{node}: no {edge} in the first pulse")
        slews[node[2:-1].split(".")[-1]] = abs(float(np.interp(tc[0], t[sel][1:], np.diff(y) / np.diff(t[sel]))))
    # REFD after INJ's fall: pairs 1 to 3 (the first follows the operating point, whose trim
    # loads start charged; from the fifth on, FB comes within 40 ps of REFD and the PFD's input
    # kicks REFD back by up to 0.5 ps), which must agree within 1 ps (at ss_hot they still
    # settle by 0.5 ps over pairs 1 to 3: 334.57, 334.93, 335.08 ps)
    if max(rdi) - min(rdi) > 1e-12:
        raise meas.MeasureError("REFD after INJ's fall moves from pair to pair: "
                                + ", ".join(f"{v * 1e12:.2f}" for v in rdi) + " ps")
    return dict(x=x, q=q, pherr=ph, reset=widths, refd_minus_inj=float(np.mean(rdi)),
                slews=slews, vring=vr)


def pherr_window(ph):
    """The smallest |offset| at which PHERR reads 1, less half the sweep's step."""
    on = sorted(abs(x) for x, p in ph if p)
    off = [abs(x) for x, p in ph if not p]
    if not on:
        raise meas.MeasureError("PHERR never set up to "
                                f"{max(abs(x) for x, _ in ph) * 1e12:.0f} ps")
    if not off:
        raise meas.MeasureError("PHERR set already at the smallest offset of its sweep")
    if max(off) > on[0]:
        raise meas.MeasureError("PHERR is not monotonic in the offset")
    return on[0] - PH_STEP / 2


def pump_dc(c, vring, timeout_s=300):
    """The pump's currents from wacmd_bias's IREF (VRING loaded as in the loop), OUT held at
    VRING/2: UP alone and DN alone at D = 15 and D = 10; then its output noise current with
    UP and DN both on (D = 15), at F_LO and F_HI. Returns dict icp15, icp10 (A, mean of up and
    down), mismatch15 (up/down - 1), noise (A^2/Hz at F_LO, F_HI)."""
    v = c.vdd
    codes = {15: "hi hi hi hi", 10: "lo hi lo hi"}
    lines = fit.supplies(v) + [f"Vvr vr 0 {vring:.6g}", f"Vmid mid 0 {vring / 2:.6g}"]
    cases = [("u15", "hi", "lo", 15), ("d15", "lo", "hi", 15), ("u10", "hi", "lo", 10),
             ("d10", "lo", "hi", 10), ("n15", "hi", "hi", 15)]
    for tag, up, dn, d in cases:
        upb = "lo" if up == "hi" else "hi"
        dnb = "lo" if dn == "hi" else "hi"
        lines += [f"Xb{tag} vdd 0 hi lo vr{tag} ir{tag} wacmd_bias",
                  f"Vr{tag} vr{tag} 0 {vring:.6g}",
                  f"Xc{tag} vdd 0 {up} {upb} {dn} {dnb} hi lo {codes[d]} ir{tag} o{tag} "
                  f"nz{tag} wacmd_cp",
                  f"Vo{tag} o{tag} mid 0",
                  # C1's plate (NZ) sits behind the filter's R in the loop: a DC path here
                  f"Rnz{tag} nz{tag} mid 1g"]
    lines += ["Hs s 0 Von15 1", NOISE_IN]
    ctl = ["set sqrnoise", "op", f"wrdata {os.path.join(c.dir, 'pump_dc.dat')} "
           + " ".join(f"i(vo{t})" for t, *_ in cases),
           f"noise v(s) Vnin lin 2 {F_LO} {F_HI}", "setplot noise1",
           f"wrdata {os.path.join(c.dir, 'pump_noise.dat')} onoise_spectrum"]
    spice.run(c, "pump_dc", "\n".join(lines), control=ctl, timeout_s=timeout_s,
              options="sparse")
    op = _op(os.path.join(c.dir, "pump_dc.dat"))
    nz = spice.read_wrdata(os.path.join(c.dir, "pump_noise.dat"))
    iu15, id15 = op["i(vou15)"], -op["i(vod15)"]
    iu10, id10 = op["i(vou10)"], -op["i(vod10)"]
    if min(iu15, id15, iu10, id10) <= 0:
        raise meas.MeasureError("the pump does not source and sink")
    return dict(icp15=(iu15 + id15) / 2, icp10=(iu10 + id10) / 2,
                mismatch15=iu15 / id15 - 1, noise=_two(nz, "onoise_spectrum"))


def _op(path):
    with open(path) as f:
        names = f.readline().split()
        vals = [float(x) for x in f.readline().split()]
    return dict(zip([n.lower() for n in names], vals))


F_LO, F_HI = 1e5, 1e8           # .noise frequencies: flicker and white parts
# the shifters' and VRING's .noise sweep: 10 kHz .. 50 MHz (the jitter's band) and a decade
# beyond each end, 20 points a decade (NB's pole and the flicker's bend both inside)
SWEEP_LO, SWEEP_HI, SWEEP_DEC = 1e3, 1e9, 20
NOISE_IN = "Vnin nin 0 0 AC 1\nRnin nin 0 1k"    # .noise's input where only its output counts


def _two(d, name):
    """A noise density at F_LO and F_HI from a two-point .noise (wrdata file)."""
    f, s = d["x"], np.abs(np.real(d[name]))
    if f.size != 2 or not np.all(s > 0):
        raise meas.MeasureError(f"no noise density in {name}")
    return float(s[0]), float(s[1])


def white_flicker(s_lo, s_hi):
    """Split S(f) = W (1 + fc / f) from its values at F_LO and F_HI: (W, fc)."""
    k = (s_lo - s_hi) * F_LO * F_HI / (F_HI - F_LO)
    w = s_hi - k / F_HI
    if w <= 0:
        w = s_hi
    return w, max(k, 0.0) / w


# ---- the filter and the tracking integrator --------------------------------------------------

def lpf_values(c, vring, timeout_s=300):
    """wacmd_lpf's R, C1, C2, R3, C3 at the corner: an .ac run (1 A into CP, VRING at AC
    ground, a 1 TOhm DC path) fitted by the filter's model on CP's impedance and the
    transimpedance to CTRL at once (the lpf bench's method). Returns dict and the worst misfit."""
    rdc = 1e12
    body = "\n".join([f"VRING vr 0 {vring:.6g} AC 0", "XDUT vr cp ctrl nz wacmd_lpf",
                      f"RDC cp vr {rdc:g}", "IIN vr cp DC 0 AC 1", ".ac dec 10 1k 10G"])
    spice.run(c, "lpf_ac", body, vectors=["v(cp)", "v(ctrl)"], options="",
              timeout_s=timeout_s)
    arr = np.loadtxt(os.path.join(c.dir, "lpf_ac.dat"), skiprows=1, ndmin=2)
    f = arr[:, 0]
    z = arr[:, 1] + 1j * arr[:, 2]
    tz = arr[:, 3] + 1j * arr[:, 4]
    s = 2j * np.pi * f

    def model(p):
        r, c1, c2, r3, c3 = np.exp(p)
        y = s * c1 / (1 + s * r * c1) + s * c2 + s * c3 / (1 + s * r3 * c3) + 1.0 / rdc
        return 1.0 / y, 1.0 / y / (1 + s * r3 * c3)

    def resid(p):
        zm, tm = model(p)
        a, b = np.log(z / zm), np.log(tz / tm)
        return np.concatenate([a.real, a.imag, b.real, b.imag])
    sol = least_squares(resid, np.log([14e3, 65e-12, 0.3e-12, 10e3, 0.2e-12]), method="lm",
                        xtol=1e-12, ftol=1e-12, max_nfev=4000)
    zm, tm = model(sol.x)
    err = max(np.max(np.abs(z / zm - 1)), np.max(np.abs(tz / tm - 1)))
    if not sol.success or err > 0.03:
        raise meas.MeasureError(f"the filter's model does not fit the netlist ({err:.1%})")
    r, c1, c2, r3, c3 = (float(x) for x in np.exp(sol.x))
    return dict(r=r, c1=c1, c2=c2, r3=r3, c3=c3), err


TRK_DV = 0.03                   # CTRL - VRING/2 of the ki runs (V)
TRK_HOLD = 0.3                  # VTRK's start above VRING/2 in the hold run (V)


def trk_run(c, vring, timeout_s=300):
    """wacmd_trk on an ideal VRING: VTRK from VRING/2 with CTRL at VRING/2 +- TRK_DV (ki from
    the difference of the two slopes, the offset cancels), and EN = 0 from VRING/2 + TRK_HOLD
    (the hold's time constant). Returns dict ki (1/s), tau_hold (s)."""
    v = c.vdd
    mid = vring / 2
    lines = fit.supplies(v) + [f"Vvr vr 0 {vring:.6g}"]
    for tag, ctrl, en, ic in (("p", mid + TRK_DV, "hi", mid), ("n", mid - TRK_DV, "hi", mid),
                              ("h", mid, "lo", mid + TRK_HOLD)):
        lines += [f"Vc{tag} c{tag} 0 {ctrl:.6g}",
                  f"X{tag} vr 0 vdd c{tag} t{tag} {en} hi{tag} lo{tag} wacmd_trk",
                  f".ic v(t{tag})={ic:.6g}"]
    lines.append(".tran 20n 30u 0 20n")
    d = spice.run(c, "trk", "\n".join(lines), vectors=["v(tp)", "v(tn)", "v(th)"],
                  timeout_s=timeout_s)
    t = d["x"]
    w = (t >= 10e-6) & (t <= 30e-6)
    sp = np.polyfit(t[w], d["v(tp)"][w], 1)[0]
    sn = np.polyfit(t[w], d["v(tn)"][w], 1)[0]
    ki = (sp - sn) / (2 * TRK_DV)
    if not ki > 0:
        raise meas.MeasureError(f"the integrator does not integrate (ki {ki:.3g}/s)")
    h = d["v(th)"] - mid
    if not h[0] > 0.5 * TRK_HOLD:
        raise meas.MeasureError("the hold run did not start away from VRING/2")
    e = meas.crossings(t, h, h[0] / math.e, "fall")
    if e.size == 0:
        raise meas.MeasureError("VTRK never came back toward VRING/2 with EN = 0")
    return dict(ki=float(ki), tau_hold=float(e[0] - t[0]))


# ---- the ring's noise: impulse sensitivity and .noise at the cycle's bias points ----------

ISF_KICKS = 20                  # charge kicks, spread over one cycle
ISF_GAP = 2                     # ring cycles from one kick to the next
ISF_Q = 1.5e-15                 # each kick's charge into O1P (C)
ISF_W = 10e-12                  # each kick's half width (triangle)
ISF_CYCLES0 = 4                 # cycles before the first kick
ISF_START = 1.0e-9              # crossings used from here
ISF_SKIP = 1.0                  # cycles after a kick whose crossings are not used
NOISE_PHASES = 10               # bias points over one cycle for .noise
RING_NODES = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n")
# the nodes of wacmd_ring that carry its bias to the stages' current devices: the tuning
# shifter's output (the tuning legs; its sink XLSI on NBF), the VTRK shifter's (the VTRK legs;
# XTSI on NBF), the band legs' gates (PBL's copy of NBF through the switches XBG0..XBG2) and
# the feet's (NF, PBL's copy); NB, the in-cell reference's diode, is their common source, through
# NBF, its RC of about 4 kHz (review R21): the .noise runs on the cell, so the lines' noise is
# NB's filtered, and the DC closure on NB holds (the RC passes no DC current)
LINE_NODES = ("bias", "tbias", "bg0", "bg1", "bg2", "nf")
LINE_SOURCE = "nb"


def isf_run(c, band, u, vring, f_est, tag, timeout_s=900):
    """The ring with its buffer on an ideal VRING (as fit.prc_run), band and CTRL = VRING + u,
    free running; ISF_KICKS small charge kicks into O1P, ISF_GAP cycles apart, stepping over
    one cycle of the same run without kicks, which runs first (the ring settles for tens of ns
    after its start, more at ss_hot and ff_cold: the kicked run's crossings are taken against
    it); ISF_STEPS steps a cycle. Each kick's shift comes from a least-squares fit of the
    crossings' differences to one step a kick (crossings within ISF_SKIP cycles after a kick
    left out). Returns dict theta (kick phase after O1P - O1N's rise, cycles), h (s/C, + =
    later), f (Hz), fit_rms (s), and one cycle of the unkicked run's waveforms at its end
    (bias points for .noise: the ring's outputs and every line of LINE_NODES)."""
    v = c.vdd
    tr = 1.0 / f_est
    stop = (ISF_CYCLES0 + ISF_GAP * ISF_KICKS + 2.5) * tr
    p = fit.params(v, band, (u, 1.0), 0.0)
    lines = fit.supplies(v) + [fit.declare(p)] + \
        [ln for ln in fit.ring_lines(v, vring=vring) if ln.split()[0] not in ("Xd", "Cdv")]
    step = tr / ISF_STEPS
    tran = f".tran {step:.4g} {stop:.6e} 0 {step:.4g}"
    vecs = [f"v({n})" for n in RING_NODES] + [f"v(xr.{n})" for n in LINE_NODES]

    def edges(d, kind):
        e = meas.crossings(d["x"], d["v(o1p)"] - d["v(o1n)"], 0.0, kind)
        return e[e > ISF_START]
    # the unkicked run first: the kicks go at phases of its own cycles
    dr = spice.run(c, f"isf_{tag}_ref", "\n".join(lines + [tran]), vectors=vecs,
                   timeout_s=timeout_s)
    rise = edges(dr, "rise")
    i0 = int(np.searchsorted(rise, ISF_CYCLES0 * tr))
    if i0 + ISF_GAP * ISF_KICKS + 1 >= rise.size:
        raise meas.MeasureError(f"isf {tag}: {rise.size} cycles, the ring did not run")
    kicks = []
    for k in range(ISF_KICKS):
        r0, r1 = rise[i0 + ISF_GAP * k], rise[i0 + ISF_GAP * k + 1]
        kicks.append(r0 + (k / ISF_KICKS) * (r1 - r0))
    pts = ["0 0"]
    for tk in kicks:
        pts += [f"{tk - ISF_W:.9e} 0", f"{tk:.9e} {ISF_Q / ISF_W:.6g}",
                f"{tk + ISF_W:.9e} 0"]
    dk = spice.run(c, f"isf_{tag}", "\n".join(lines + [f"Ik 0 o1p PWL({' '.join(pts)})",
                                                      tran]),
                   vectors=["v(o1p)", "v(o1n)"], timeout_s=timeout_s)
    ek, er = edges(dk, "both"), edges(dr, "both")
    rise = edges(dr, "rise")
    m = min(ek.size, er.size)
    if m < 2 * ISF_GAP * ISF_KICKS:
        raise meas.MeasureError(f"isf {tag}: {m} crossings, the ring did not run")
    ek, er = ek[:m], er[:m]
    dt = ek - er
    if np.max(np.abs(dt)) > tr / 8:
        raise meas.MeasureError(f"isf {tag}: the kicked run's crossings do not pair with the "
                                "unkicked run's")
    t_per = float(np.median(np.diff(rise)))
    keep = np.ones(m, bool)
    for tk in kicks:
        keep &= ~((er > tk - ISF_W) & (er < tk + ISF_SKIP * t_per))
    a = np.stack([(er > tk).astype(float) for tk in kicks], axis=1)[keep]
    shifts, *_ = np.linalg.lstsq(a, dt[keep], rcond=None)
    resid = dt[keep] - a @ shifts
    theta = []
    for tk in kicks:
        r0, r1 = rise[rise <= tk][-1], rise[rise > tk][0]
        theta.append((tk - r0) / (r1 - r0))
    # one cycle of bias points at the end of the unkicked run
    t = dr["x"]
    t1 = rise[-1]
    bias = {}
    for j in range(NOISE_PHASES):
        tj = t1 - t_per + j * t_per / NOISE_PHASES
        bias[j] = {n: float(np.interp(tj, t, dr[f"v({n})"])) for n in RING_NODES}
        bias[j].update({n: float(np.interp(tj, t, dr[f"v(xr.{n})"])) for n in LINE_NODES})
    return dict(theta=np.array(theta), h=np.asarray(shifts) / ISF_Q, f=1.0 / t_per,
                fit_rms=float(np.sqrt(np.mean(resid ** 2))), bias=bias,
                bias_theta=[j / NOISE_PHASES for j in range(NOISE_PHASES)])


# ---- the ring's bias lines referred to its frequency (review R20) -----------------------------

# the DC current into each node (A), + and - in two runs: at most about 0.35 % of the ring's
# frequency at tt and ff_cold, N = 5 and 7.5 (NB's node is about 20 kohm, inside the
# reference's loop)
LINE_I = {"bias": 0.7e-6, "tbias": 0.8e-6, "bg": 0.6e-6, "nf": 6e-6, "nb": 0.03e-6}
LINE_START = 4e-9               # crossings used from here (the ring's start from its .ic kick)
LINE_SPAN = 5e-9                # and over at least this long
LINE_CYCLES = 4                 # and at least this many cycles (4 to 8 ns agreed within 1 %)
LINE_DF_MAX = 0.005             # a run moves the ring by at most this share (a small signal)
LINE_DV_MIN = 1e-4              # the current moves its own node by at least this (V)
LINE_CLOSURE = 0.02             # the lines' parts against NB's own response: within this share
# the runs take ISF_STEPS steps a cycle of the ISF's frequency, at least LINE_STEPS_MIN of
# their own: at about 50 the time grid moves the ring's frequency by about 1e-4 as the steps a
# cycle go from one whole number to the next (review R19), and the central differences of BIAS
# and NB read 0.5 to 6 % low at 50.2 to 50.8 steps a cycle; at 200.6 and 400.3 they agreed
# within 0.04 % (tt, N = 5)
LINE_STEPS_MIN = 190


def bias_lines(band):
    """The lines that reach the stages in this band: BIAS, TBIAS, the band legs' gates of the
    bits that are on, NF."""
    return (["bias", "tbias"] + [f"bg{k}" for k, on in enumerate(fit.bits(band, 3)) if on]
            + ["nf"])


def refer_lines(runs, lines, source=LINE_SOURCE, tol=LINE_CLOSURE):
    """Each line's df/dV from small disturbances of the lines and of their common source.
    runs[node] = (dv, df): the change of every node's voltage (dict, V) and of the ring's
    frequency (Hz) for a small current into node. The gains k solve df = sum_i k_i dv_i over
    the runs into the lines (each run moves the other lines too: the partials come out of
    the whole set, in any order of the lines); the run into the source is the closure: the
    lines' parts sum_i k_i dv_i must give its df within tol, else MeasureError (a line that
    reaches the stages and is not listed would read low). Returns (k {line: Hz/V}, closure:
    dict df (Hz), total (Hz, the lines' sum), parts {line: Hz}, error (total / df - 1))."""
    lines = list(lines)
    if not lines or len(set(lines)) != len(lines) or source in lines:
        raise ValueError(f"the lines must be distinct and exclude the source: {lines}")
    absent = [n for n in lines + [source] if n not in runs]
    if absent:
        raise meas.MeasureError(f"no disturbance run into {', '.join(absent)}")
    for n in lines + [source]:
        lost = [m for m in lines if m not in runs[n][0]]
        if lost:
            raise meas.MeasureError(f"the run into {n} did not read {', '.join(lost)}")
    a = np.array([[runs[n][0][m] for m in lines] for n in lines], float)
    b = np.array([runs[n][1] for n in lines], float)
    if not np.all(np.isfinite(a)) or not np.all(np.isfinite(b)):
        raise meas.MeasureError("a line's run read no number")
    cond = np.linalg.cond(a)
    if not cond < 1e4:
        raise meas.MeasureError(f"the lines' runs do not tell the lines apart (condition "
                                f"{cond:.3g})")
    k = np.linalg.solve(a, b)
    dv, df = runs[source]
    if not abs(df) > 0:
        raise meas.MeasureError(f"the run into {source} did not move the ring")
    parts = {m: float(km * dv[m]) for m, km in zip(lines, k)}
    total = float(sum(parts.values()))
    err = total / df - 1
    if not abs(err) <= tol:
        raise meas.MeasureError(
            f"the lines {', '.join(lines)} account for {total / df:.1%} of the ring's response "
            f"to {source} ({total / 1e6:.4g} of {df / 1e6:.4g} MHz; at most {tol:.0%} off): a "
            "line that reaches the stages is missing")
    return ({m: float(km) for m, km in zip(lines, k)},
            dict(df=float(df), total=total, parts=parts, error=float(err)))


def _lsq_frequency(t, diff, a, b):
    """The frequency from every crossing of diff through zero in [a, b]: one period and an
    intercept for the rising and one for the falling crossings (least squares); and the first
    and last rising crossings (whole periods between them)."""
    r = meas.crossings(t, diff, 0.0, "rise")
    fl = meas.crossings(t, diff, 0.0, "fall")
    r = r[(r >= a) & (r <= b)]
    fl = fl[(fl >= a) & (fl <= b)]
    if r.size < 3 or fl.size < 3:
        raise meas.MeasureError(f"{r.size} rising and {fl.size} falling crossings in "
                                f"{(b - a) * 1e9:.1f} ns")
    k = np.concatenate([np.arange(r.size), np.arange(fl.size)])
    m = np.stack([k, np.r_[np.ones(r.size), np.zeros(fl.size)],
                  np.r_[np.zeros(r.size), np.ones(fl.size)]], axis=1)
    sol = np.linalg.lstsq(m, np.r_[r, fl], rcond=None)[0]
    return 1.0 / float(sol[0]), float(r[0]), float(r[-1])


def line_gains(c, band, u, vring, f_est, tag, lines=None, timeout_s=600):
    """Each line's df/dV on the transistor ring: the ring with its buffer on an ideal VRING
    (as isf_run), band and CTRL = VRING + u, VTRK at VRING/2, free running; a DC current of
    LINE_I into one node at a time (each line, then NB), + and - in two runs (so a run's
    second-order part cancels), one .control loop; from LINE_START over at least LINE_SPAN
    and LINE_CYCLES, the ring's frequency (a least-squares line through O1P - O1N's
    crossings) and each node's mean over whole periods. ISF_STEPS steps a cycle at f_est. The
    gains and the closure on NB from refer_lines. Returns dict lines, k (Hz/V), closure, f
    (Hz, the runs' mean), steps (a cycle, the runs' mean), runs (as refer_lines takes them),
    i (A)."""
    v = c.vdd
    lines = bias_lines(band) if lines is None else list(lines)
    nodes = lines + [LINE_SOURCE]
    cur = {n: LINE_I["bg" if n.startswith("bg") else n] for n in nodes}
    zero = {f"pi{n}": 0.0 for n in nodes}
    p = fit.params(v, band, (u, 1.0), 0.0, **zero)
    body = fit.supplies(v) + [fit.declare(p)] + \
        [ln for ln in fit.ring_lines(v, vring=vring) if ln.split()[0] not in ("Xd", "Cdv")]
    body += [f"Ii{n} 0 xr.{n} DC {{pi{n}}}" for n in nodes]
    stop = LINE_START + max(LINE_SPAN, LINE_CYCLES / f_est)
    pts = [dict(zero, **{f"pi{n}": sgn * cur[n]}) for n in nodes for sgn in (1, -1)]
    vecs = ["v(o1p)", "v(o1n)"] + [f"v(xr.{n})" for n in nodes]
    step = 1.0 / (ISF_STEPS * f_est)
    data = spice.run_points(c, f"lines_{tag}", "\n".join(body), pts,
                            f"tran {step:.6g} {stop:.5e} 0 {step:.6g}", vecs,
                            timeout_s=timeout_s)
    reads = []
    for k, d in enumerate(data):
        t = d["x"]
        f, r0, r1 = _lsq_frequency(t, d["v(o1p)"] - d["v(o1n)"], LINE_START, stop)
        if f * step > 1 / LINE_STEPS_MIN:
            raise meas.MeasureError(f"lines {tag}, run {k}: {f / 1e6:.0f} MHz, under "
                                    f"{LINE_STEPS_MIN} steps a cycle")
        sel = (t > r0) & (t < r1)
        out = dict(f=f, steps=1.0 / (f * step))
        for n in nodes:
            y = d[f"v(xr.{n})"]
            tw = np.concatenate([[r0], t[sel], [r1]])
            out[n] = float(np.trapezoid(np.interp(tw, t, y), tw) / (r1 - r0))
        reads.append(out)
    f0 = float(np.mean([r["f"] for r in reads]))
    runs = {}
    for i, n in enumerate(nodes):
        hi, lo = reads[2 * i], reads[2 * i + 1]
        dv = {m: (hi[m] - lo[m]) / 2 for m in nodes}
        df = (hi["f"] - lo["f"]) / 2
        if not dv[n] > LINE_DV_MIN:
            raise meas.MeasureError(f"lines {tag}: {cur[n] * 1e6:.3g} uA into {n} moved it "
                                    f"{dv[n] * 1e3:.3g} mV (at least {LINE_DV_MIN * 1e3:g})")
        if abs(df) > LINE_DF_MAX * f0:
            raise meas.MeasureError(f"lines {tag}: {cur[n] * 1e6:.3g} uA into {n} moved the "
                                    f"ring {abs(df) / f0:.2%} (at most {LINE_DF_MAX:.1%})")
        runs[n] = (dv, df)
    k, closure = refer_lines(runs, lines)
    return dict(lines=lines, k=k, closure=closure, f=f0,
                steps=float(np.mean([r["steps"] for r in reads])), runs=runs, i=cur)


def referral_source(name, node, k, prefix):
    """A noiseless behavioural source: v(node) = sum_i k_i v(prefix.line_i) / 1e9 (the lines
    referred to the ring's frequency, in GHz, so that every device's paths to the lines add in
    amplitude in a .noise of v(node))."""
    terms = [f"({k[m] * 1e-9:.9g})*v({prefix}.{m})" for m in k]
    if not terms:
        raise ValueError("no line to refer")
    return f"{name} {node} 0 V = " + " + ".join(terms)


def ring_noise(c, band, u, vring, dvtrk_ctrl, isf, tag, i_load, gains, timeout_s=600):
    """.noise at the cycle's bias points: the bare ring with its eight ring outputs and every
    line of the referral (gains from line_gains: BIAS, TBIAS, the band legs' gates, NF) held
    at one phase's values by ideal sources (the shadow and its buffer follow; the lines' noise
    is the bias's share, not the ring's), the noise current into O1P (through a noiseless
    1-ohm transresistance) at F_LO and F_HI, NOISE_PHASES phases in a .control loop (default
    solver, not KLU). Then, with nothing held, over SWEEP_DEC points a decade from SWEEP_LO to
    SWEEP_HI: the lines referred to the ring's frequency, f_n = sum_i k_i v(line_i) (one
    .noise on a noiseless behavioural source, so that the reference's NB, which feeds every
    line, adds in amplitude), and wacmd_bias's VRING noise with the ring's current as its
    load; at F_LO and F_HI each line's part alone and the sinks' (BIAS and TBIAS, the lines the
    bench took before review R20). Returns dict s_i[j] = (S at F_LO, S at F_HI) (A^2/Hz);
    lines: dict f (Hz), s (Hz^2/Hz), parts {line: (S at F_LO, F_HI)}, sinks (S at F_LO,
    F_HI); vring: dict f, s (V^2/Hz)."""
    v = c.vdd
    k = gains["k"]
    lines = list(gains["lines"])
    p = fit.params(v, band, (u, 1.0), dvtrk_ctrl)
    par = {f"f{n}": 0.0 for n in RING_NODES}
    par.update({f"f{n}": 0.0 for n in lines})
    body = fit.supplies(v) + [fit.declare(p), fit.declare(par), f"Vvr vr 0 {vring:.6g}",
                              "Vb0 b0 0 {pb0}", "Vb1 b1 0 {pb1}", "Vb2 b2 0 {pb2}",
                              "Vc c 0 {pca + pcb*" + f"{vring:.6g}" + "} AC 1",
                              "Vt t 0 {" + f"{vring / 2:.6g}" + " + pdt} AC 1", NOISE_IN]
    # held ring
    body.append("X1 vr 0 c t b0 b1 b2 lo lo " + " ".join(f"h{n}" for n in RING_NODES)
                + " hshp hshn wacmd_ring")
    body += [f"Vh{n} h{n} 0 {{f{n}}}" for n in RING_NODES]
    body += [f"Vl{n} x1.{n} 0 {{f{n}}}" for n in lines]
    body.append("Hs s 0 Vho1p 1")
    # free ring (stopped at its operating point) for the lines, and the bias cell
    body += ["X2 vr 0 c t b0 b1 b2 lo lo " + " ".join(f"g{n}" for n in RING_NODES)
             + " gshp gshn wacmd_ring",
             "Xb vdd 0 hi lo vrb irb wacmd_bias", f"Ib vrb 0 {i_load:.6g}",
             "Rirb irb 0 70k"]
    # the lines referred (GHz), each line alone, and the sinks alone
    body.append(referral_source("Bfl", "fl", k, "x2"))
    body += [referral_source(f"Bf{m}", f"f_{m}", {m: k[m]}, "x2") for m in lines]
    sinks = {m: k[m] for m in ("bias", "tbias") if m in k}
    body.append(referral_source("Bfs", "fs", sinks, "x2"))
    ctl = ["set sqrnoise"]
    files = []
    for j in range(NOISE_PHASES):
        b = isf["bias"][j]
        ctl += [f"alterparam f{n}={b[n]:.6g}" for n in RING_NODES + tuple(lines)]
        ctl += ["reset", f"noise v(s) Vnin lin 2 {F_LO} {F_HI}", "setplot noise1"]
        path = os.path.join(c.dir, f"rnoise_{tag}_{j}.dat")
        files.append(path)
        ctl += [f"wrdata {path} onoise_spectrum", "destroy all"]
    sweep = f"dec {SWEEP_DEC} {SWEEP_LO:g} {SWEEP_HI:g}"
    two = f"lin 2 {F_LO} {F_HI}"
    runs = {"lines": f"noise v(fl) Vc {sweep}", "vring": f"noise v(vrb) Vnin {sweep}",
            "sinks": f"noise v(fs) Vc {two}"}
    runs.update({f"part_{m}": f"noise v(f_{m}) Vc {two}" for m in lines})
    for key, cmd in runs.items():
        path = os.path.join(c.dir, f"rnoise_{tag}_{key}.dat")
        ctl += [cmd, "setplot noise1", f"wrdata {path} onoise_spectrum", "destroy all"]
    spice.run(c, f"rnoise_{tag}", "\n".join(body), control=ctl, timeout_s=timeout_s,
              options="sparse")
    out = dict(s_i={})
    for j, path in enumerate(files):
        d = spice.read_wrdata(path)
        out["s_i"][j] = _two(d, "onoise_spectrum")
    sp = {}
    for key in ("lines", "vring"):
        d = spice.read_wrdata(os.path.join(c.dir, f"rnoise_{tag}_{key}.dat"))
        sp[key] = (d["x"], np.abs(np.real(d["onoise_spectrum"])))
        if not np.all(sp[key][1] > 0):
            raise meas.MeasureError(f"ring noise {tag}: no noise density at {key}")
    f = sp["lines"][0]
    if sp["vring"][0].size != f.size or not np.allclose(sp["vring"][0], f):
        raise meas.MeasureError(f"ring noise {tag}: the sweeps' frequencies differ")

    def two_points(key):
        d = spice.read_wrdata(os.path.join(c.dir, f"rnoise_{tag}_{key}.dat"))
        lo, hi = _two(d, "onoise_spectrum")
        return lo * 1e18, hi * 1e18
    out["lines"] = dict(f=f, s=sp["lines"][1] * 1e18, sinks=two_points("sinks"),
                        parts={m: two_points(f"part_{m}") for m in lines})
    out["vring"] = dict(f=f, s=sp["vring"][1])
    return out


def at_freq(f, s, f0):
    """A density on the sweep f read at f0 (log-log)."""
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(s))))


def ring_phase_noise(isf, noise, f0, nodes=8):
    """The free-running ring's phase noise L(f) = A / f^2 + B / f^3 from the kicks' h(theta)
    and the node's noise current at the bias points (white W(theta) and flicker K(theta)
    from F_LO and F_HI), over the ring's `nodes` equal nodes:
        A = f0^2 / 2 x nodes x <h^2 W>,  B = f0^2 / 2 x nodes x <h sqrt(K)>^2
    (the ISF method; h in s/C). Returns (L at 1 MHz from A alone, dBc/Hz; flicker corner B/A,
    Hz)."""
    th = np.asarray(isf["theta"])
    h = np.asarray(isf["h"])
    bt = np.asarray(isf["bias_theta"])
    ws, ks = [], []
    for j in range(len(bt)):
        w, fc = white_flicker(*noise["s_i"][j])
        ws.append(w)
        ks.append(w * fc)
    # periodic linear interpolation of W and K onto the kicks' phases
    bt2 = np.concatenate([bt - 1, bt, bt + 1])
    w_at = np.interp(th, bt2, np.tile(ws, 3))
    k_at = np.interp(th, bt2, np.tile(ks, 3))
    order = np.argsort(th)
    ths = np.concatenate([th[order], [th[order][0] + 1]])

    def cyc_mean(y):
        ys = np.concatenate([y[order], [y[order][0]]])
        return float(np.trapezoid(ys, ths))
    a = f0 ** 2 / 2 * nodes * cyc_mean(h * h * w_at)
    b = f0 ** 2 / 2 * nodes * cyc_mean(h * np.sqrt(k_at)) ** 2
    if not a > 0:
        raise meas.MeasureError("the ring's white phase noise came out zero")
    return 10 * math.log10(a / 1e12), b / a


# ---- the injector's timing noise: each stage of INJ's falling path at its switching point ----

# (node whose noise is taken, node held at the stage's threshold, REF's level)
INJ_STAGES = (("xi1.rb", "ref1", None), ("xi2.d1", "xi2.rb", "lo"), ("xi3.d2", "xi3.d1", "lo"),
              ("xi4.pb", "xi4.d2", "hi"), ("inj5", "xi5.pb", "hi"))


def inj_noise(c, vring, slews, timeout_s=300):
    """The injector's random timing error at INJ's fall, an estimate: for each stage on the
    path (RB, D1, D2, PB, INJ) a copy of wacmd_inj with the stage's input held where its
    output sits at VRING/2 (found on a slow ramp of the input), the output's integrated noise
    voltage (.noise, 1 kHz to 100 GHz) over its slew at that crossing (from pump_run), summed
    in power. Returns (sigma (s), {node: sigma_k})."""
    v = c.vdd
    _, wsw, lsw = fit.switch_size(c.netlist)
    lines = fit.supplies(v) + [f"Vvr vr 0 {vring:.6g}", f"Vmid mid 0 {vring / 2:.6g}",
                               NOISE_IN]
    for k, (out, held, ref) in enumerate(INJ_STAGES, 1):
        refn = "ref1" if ref is None else ref
        lines += [f"Xi{k} vr 0 {refn} hi lo lo hi inj{k} refd{k} wacmd_inj",
                  f"Xsw{k} mid inj{k} mid 0 sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}",
                  f"Crd{k} refd{k} 0 5f"]

    def held(value):
        return [f"Vf{k} {h} 0 {value(k)}" for k, (_, h, _) in enumerate(INJ_STAGES, 1)]
    # each held node ramped slowly from 0 to VRING, a quasi-static sweep (a .dc sweep of this
    # deck ran gmin stepping at every point under signoff's ngbehavior=hsa: 50 s at ff_cold)
    t_ramp = 20e-9
    ramp = "\n".join(lines + held(lambda k: f"PWL(0 0 {t_ramp:.3g} {vring:.6g})")
                     + [f".tran 10p {t_ramp:.3g} 0 10p"])
    d = spice.run(c, "inj_ramp", ramp, vectors=[f"v({out})" for out, _, _ in INJ_STAGES],
                  timeout_s=timeout_s, options="method=trap rshunt=1e12")
    held_at = {}
    for k, (out, _, _) in enumerate(INJ_STAGES, 1):
        x = meas.crossings(d["x"], d[f"v({out})"], vring / 2, "both")
        if x.size != 1:
            raise meas.MeasureError(f"injector stage {out}: {x.size} threshold crossings")
        held_at[k] = float(x[0]) / t_ramp * vring
    body = "\n".join([".param " + " ".join(f"pf{k}=0" for k in range(1, 6))] + lines
                     + held(lambda k: f"{{pf{k}}}"))
    ctl = ["set sqrnoise"]
    for k, (out, _, _) in enumerate(INJ_STAGES, 1):
        ctl += [f"alterparam pf{k}={held_at[k]:.6g}"]
    ctl.append("reset")
    for k, (out, _, _) in enumerate(INJ_STAGES, 1):
        path = os.path.join(c.dir, f"injn_{k}.dat")
        ctl += [f"noise v({out}) Vnin dec 10 1e3 1e11 1", "setplot noise2",
                f"wrdata {path} onoise_total", "destroy all"]
    spice.run(c, "inj_noise", body, control=ctl, timeout_s=timeout_s,
              options="sparse rshunt=1e12")
    names = ("rb", "d1", "d2", "pb", "inj")
    parts = {}
    for k, name in enumerate(names, 1):
        with open(os.path.join(c.dir, f"injn_{k}.dat")) as fh:
            fh.readline()
            vals = [float(x) for x in fh.readline().split()]
        vn2 = vals[-1]
        if not vn2 > 0:
            raise meas.MeasureError(f"injector stage {name}: no output noise")
        parts[name] = math.sqrt(vn2) / slews[name]
    return math.sqrt(sum(s * s for s in parts.values())), parts


# ---- VRING's start-up ----------------------------------------------------------------------

T_RAMP = 1e-6                   # VDD's ramp, reset released at its end (the bias bench's)
SU_TOL = 5e-3                   # VRING's settling band (R16)


def bias_startup(c, i_load, timeout_s=300):
    """wacmd_bias loaded by the ring's current: VDD ramps 0 -> vdd in T_RAMP with EN high,
    SU high in one copy and low in another, a third copy at its operating point gives the
    final VRING. Returns dict tau_su (s: the model's exponential reaching SU_TOL when the
    circuit does, counted from the ramp's end), tau (s, SU low, from the deficit 2 us apart),
    vring (V)."""
    v = c.vdd
    lines = [f"Vdd vdd 0 PWL(0 0 {T_RAMP:.4g} {v})", f"Vdc vdc 0 {v}",
             "Xs vdd 0 vdd vdd vrs irs wacmd_bias", "Xn vdd 0 vdd 0 vrn irn wacmd_bias",
             "Xf vdc 0 vdc 0 vrf irf wacmd_bias"]
    for tag in ("s", "n", "f"):
        lines += [f"Bl{tag} vr{tag} 0 I = {i_load:.6g} * (1 - exp(-max(v(vr{tag}), 0) / 0.1))",
                  f"Rm{tag} ir{tag} 0 70k"]
    stop = T_RAMP + 3e-6
    lines.append(f".tran 2n {stop:.4g} 0 2n")
    d = spice.run(c, "bias_su", "\n".join(lines), vectors=["v(vrs)", "v(vrn)", "v(vrf)"],
                  timeout_s=timeout_s)
    t = d["x"]
    fin = float(d["v(vrf)"][-1])
    dev = np.abs(d["v(vrs)"] - fin)
    after = t >= T_RAMP
    bad = np.nonzero(after & (dev > SU_TOL))[0]
    t5 = (t[bad[-1]] if bad.size else T_RAMP) - T_RAMP
    if t5 >= stop - T_RAMP - 0.5e-6:
        raise meas.MeasureError("VRING does not settle within 5 mV with the start-up switch")
    tau_su = max(t5, 1e-9) / math.log(fin / SU_TOL)
    d0 = fin - float(np.interp(T_RAMP, t, d["v(vrn)"]))
    d2 = fin - float(np.interp(T_RAMP + 2e-6, t, d["v(vrn)"]))
    if not (d0 > d2 > 0):
        raise meas.MeasureError("VRING without the start-up switch does not approach its final "
                                "value from below")
    return dict(tau_su=tau_su, tau=2e-6 / math.log(d0 / d2), vring=fin, t5=t5)
