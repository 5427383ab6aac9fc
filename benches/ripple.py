"""Ripple bench: CLKOUT's added jitter under supply ripple"""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wacmd import meas, spice  # noqa: E402

N = 7.5
FREF = 100e6
TREF = 1.0 / FREF
FOUT = N * FREF
TOUT = 1.0 / FOUT
T0 = 2e-9                  # REF's first rising edge
F_RIPPLE = 10e6
A_RIPPLE = 0.02
K_GUESS = 180e6            # Hz/V, the architecture's Kvco: the secant's first step only
# free-running runs: length, measured window
FR_STOP = 25e-9
FR_FROM = 8e-9
# secant: short runs until this near, at most this many
COARSE_PPM = 2000
SECANT_RUNS = 6
# locked runs, in REF periods from T0: injection pulls in, counted before the ripple, the
# ripple settles, measured (three ripple periods)
SETTLE = 10
BEFORE = 2
RIP_SETTLE = 4
MEASURE = 30
T_COUNT = T0 + SETTLE * TREF
T_RIP = T_COUNT + BEFORE * TREF
T_MEAS = T_RIP + RIP_SETTLE * TREF
T_END = T_MEAS + MEASURE * TREF
STOP = T_END + TOUT
# the count's windows of 2 REF periods fill T_COUNT..T_END
NWIN = (BEFORE + RIP_SETTLE + MEASURE) // 2
assert 2 * NWIN == BEFORE + RIP_SETTLE + MEASURE
# guards (not design limits): a run past its guard has stalled and the bench fails
SHORT_TIMEOUT_S = 300
NUDGE = 1e-3                 # V: a secant point moved off a CTRL where ngspice crawls
LONG_TIMEOUT_S = 1500


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def params(vdd, band, ctrl, inj, amp=0.0):
    """One point of the deck: band code, CTRL = ctrl[0] + ctrl[1] VRING, injection on or off,
    the ripple's amplitude."""
    p = {f"pb{i}": vdd * x for i, x in enumerate(bits(band, 3))}
    p.update(pca=ctrl[0], pcb=ctrl[1], pinj=vdd if inj else 0.0, pamp=amp)
    return p


def body(vdd, p):
    """The bench's circuit, one instance of each block; the point's values as .params."""
    w = 2 * np.pi
    return "\n".join([
        ".param " + " ".join(f"{k}={v}" for k, v in p.items()),
        # the ripple from T_RIP, no breakpoint
        f"BVDD vdd 0 V = {vdd} + {{pamp}} * sin({w * F_RIPPLE} * (time - {T_RIP})) "
        f"* u(time - {T_RIP})",
        # REF as a smooth square (20-80 % in about 50 ps, rising at T0 + k TREF): no breakpoints
        f"BREF ref 0 V = {vdd / 2} * (1 + tanh(44 * sin({w * FREF} * (time - {T0}))))",
        f"Ven en 0 {vdd}", "Vlo lo 0 0", f"Vt2 t2 0 {vdd}",
        "Vinj injen 0 {pinj}",
        "Vb0 b0 0 {pb0}", "Vb1 b1 0 {pb1}", "Vb2 b2 0 {pb2}",
        "Xbias vdd 0 en lo vring iref wacmd_bias",
        # the pump's reference input, a diode near 0.7 V
        "Vir iref 0 0.7",
        # trim at mid code 4
        "Xinj vring 0 ref injen lo lo t2 inj refd wacmd_inj",
        # the PFD's REF input
        "Cpfd refd 0 5f",
        "Xring vring 0 ctrl vtrk b0 b1 b2 inj lo o1p o1n o2p o2n o3p o3n o4p o4n shp shn "
        "wacmd_ring",
        "Xlpf vring cp ctrl nz wacmd_lpf",
        # the pump's side held at the point through 10 MOhm
        "Bset cpset 0 V = {pca} + {pcb}*v(vring)",
        "Rhold cpset cp 10meg",
        "Xtrk vring 0 vdd ctrl vtrk lo chi clo wacmd_trk",
        "Xobuf vdd 0 o3p o3n en clkout wacmd_obuf",
        "Cload clkout 0 100f",
        # the ring's start, off its metastable point
        f".ic v(o1p)={vdd - 0.3} v(o1n)=0",
    ])


# steps a cycle: never a whole number a locked ring cycle (review R19)
STEPS_FREQ = 50.37
STEPS_JITTER = 200.37


def step(per_cycle):
    return TOUT / per_cycle


def free_running(c, name, pt, per_cycle, stop, windows, timeout_s):
    """One free-running point (injection off): the ring's mean frequency over each window, and
    VRING and CTRL over the first."""
    h = step(per_cycle)
    d = spice.run(c, name, body(c.vdd, pt) + f"\n.tran {h} {stop} 0 {h}",
                  ["v(o1p)", "v(o1n)", "v(vring)", "v(ctrl)"], timeout_s=timeout_s)
    t = d["x"]
    e = meas.crossings(t, d["v(o1p)"] - d["v(o1n)"], 0.0, "rise")
    fs = [meas.mean_frequency(e, a, b) for a, b in windows]
    print(f"{name}: " + " ".join(f"{x / 1e6:.3f}" for x in fs) + " MHz", file=sys.stderr)
    sel = (t >= windows[0][0]) & (t <= windows[0][1])
    return dict(f=fs, vring=float(d["v(vring)"][sel].mean()), ctrl=float(d["v(ctrl)"][sel].mean()))


def choose_band(c):
    """The band search as the logic runs it, at the window's centre (CTRL = VRING/2): the
    highest band whose frequency is below 750 MHz, then its upper neighbour, the nearer kept
    (F6). Returns (band, its point)."""
    seen = {}

    def at(band):
        if band not in seen:
            pt = params(c.vdd, band, (0.0, 0.5), False)
            seen[band] = free_running(c, f"band{band}", pt, STEPS_FREQ, FR_STOP,
                                      [(FR_FROM, FR_STOP)],
                                      SHORT_TIMEOUT_S)
        return seen[band]["f"][0]

    lo, hi = 0, 7
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if at(mid) <= FOUT:
            lo = mid
        else:
            hi = mid - 1
    band = lo
    if band < 7 and abs(at(band + 1) - FOUT) < abs(at(band) - FOUT):
        band += 1
    at(band)
    return band, seen[band]


def lock_point(c, band, u1, vring):
    """u = CTRL - VRING at which the band runs free at 750 MHz over the measured window: a
    secant on free-running runs at the locked runs' step, STEPS_JITTER a cycle (a Newton step on
    the architecture's Kvco first), short ones until within COARSE_PPM, then one as long as the
    locked runs at STEPS_FREQ a cycle, scaled to STEPS_JITTER by a short run at STEPS_FREQ on the
    last secant point. Its early window is
    one more point of the curve, and its measured window gives the last step.
    Returns (u, Kvco, the long run's frequencies over the two windows)."""
    lo, hi = 0.4 - vring, -0.4

    def inside(u):
        if not lo <= u <= hi:
            raise meas.MeasureError(f"band {band} needs CTRL - VRING = {u:.3f} V for 750 MHz, "
                                    "outside the control window")
        return params(c.vdd, band, (u, 1.0), False)

    def slope(xs, ys):
        k = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        if k <= 0:
            raise meas.MeasureError(f"band {band}: frequency does not rise with CTRL "
                                    f"({xs[-2]:.4f} V: {ys[-2] / 1e6:.3f} MHz, "
                                    f"{xs[-1]:.4f} V: {ys[-1] / 1e6:.3f} MHz)")
        return k

    xs, ys = [], []
    u = u1
    for k in range(SECANT_RUNS):
        try:
            f = free_running(c, f"secant{k}", inside(u), STEPS_JITTER, FR_STOP,
                             [(FR_FROM, FR_STOP)], SHORT_TIMEOUT_S)["f"][0]
        except spice.SimError as e:
            if "timed out" not in str(e):
                raise
            # ngspice crawls at a few CTRL values (ff_cold: u = -0.72146 V ran past 600 s,
            # 1 mV either side in 17 s); the point moved by NUDGE is as good a secant point
            print(f"secant{k}: {e}; again {NUDGE * 1e3:.0f} mV up", file=sys.stderr)
            u += NUDGE
            f = free_running(c, f"secant{k}_nudged", inside(u), STEPS_JITTER, FR_STOP,
                             [(FR_FROM, FR_STOP)], SHORT_TIMEOUT_S)["f"][0]
        xs.append(u)
        ys.append(f)
        u = u + (FOUT - f) / (K_GUESS if len(xs) == 1 else slope(xs, ys))
        if len(xs) >= 2 and abs(f / FOUT - 1) * 1e6 < COARSE_PPM:
            break
    else:
        raise meas.MeasureError(f"the secant left {abs(ys[-1] / FOUT - 1) * 1e6:.0f} ppm "
                                f"after {SECANT_RUNS} runs")
    # the long run at the frequency rule's STEPS_FREQ a cycle, scaled by the ratio of the two
    # step sizes' frequencies at the last secant point (the locked runs take STEPS_JITTER)
    coarse = free_running(c, "secant_50", inside(xs[-1]), STEPS_FREQ, FR_STOP,
                          [(FR_FROM, FR_STOP)], SHORT_TIMEOUT_S)["f"][0]
    ratio = ys[-1] / coarse
    long = [f * ratio for f in free_running(c, "long", inside(u), STEPS_FREQ, STOP,
                                            [(FR_FROM, FR_STOP), (T_MEAS, T_END)],
                                            LONG_TIMEOUT_S)["f"]]
    print(f"steps: {STEPS_JITTER} a cycle run {(ratio - 1) * 1e6:+.0f} ppm faster than "
          f"{STEPS_FREQ}", file=sys.stderr)
    xs.append(u)
    ys.append(long[0])
    # Kvco over the runs' whole span
    kvco = float(np.polyfit(xs, ys, 1)[0])
    if kvco <= 0:
        raise meas.MeasureError(f"band {band}: frequency does not rise with CTRL")
    u_lock = u + (FOUT - long[1]) / kvco
    inside(u_lock)
    return u_lock, kvco, long


def locked(c, band, u, amp, name):
    pt = params(c.vdd, band, (u, 1.0), True, amp)
    h = step(STEPS_JITTER)
    return spice.run(c, name, body(c.vdd, pt) + f"\n.tran {h} {STOP} 0 {h}",
                     ["v(clkout)", "v(vring)", "v(ctrl)"], timeout_s=LONG_TIMEOUT_S)


def main():
    c = spice.Corner()
    v = c.vdd
    try:
        band, centre = choose_band(c)
        u_c = centre["ctrl"] - centre["vring"]
        u1 = u_c + (FOUT - centre["f"][0]) / K_GUESS
        u, kvco, f_long = lock_point(c, band, u1, centre["vring"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            jq = pool.submit(locked, c, band, u, 0.0, "quiet")
            jr = pool.submit(locked, c, band, u, A_RIPPLE, "ripple")
            quiet, rip = jq.result(), jr.result()

        edges = {}
        for tag, d in (("quiet", quiet), ("ripple", rip)):
            edges[tag] = meas.crossings(d["x"], d["v(clkout)"], v / 2, "rise")
        # count windows start midway between the quiet run's edges; the last ends before STOP
        e_q = edges["quiet"]
        t_win = meas.midway_after(e_q[(e_q >= T_COUNT) & (e_q < T_END)], TOUT, T_COUNT)
        errors = 0
        for tag in ("quiet", "ripple"):
            n = meas.window_counts(edges[tag], t_win, 2 * TREF, NWIN)
            bad = np.nonzero(n != 15)[0]
            errors += bad.size
            if bad.size:
                print(f"{tag}: counts {n.tolist()}", file=sys.stderr)
        if errors:
            raise meas.MeasureError(f"{errors} windows of 2 REF periods without 15 CLKOUT "
                                    "edges: CLKOUT is not injection-locked at 750 MHz")

        def window(e, a, b):
            return e[(e >= a) & (e < b)]

        # before the ripple the two runs are the same circuit and time: their edges agree
        pre = meas.added_tie(window(edges["quiet"], T_COUNT, T_RIP),
                             window(edges["ripple"], T_COUNT, T_RIP), TOUT)
        if meas.peak_to_peak(pre) > 0.05e-12:
            raise meas.MeasureError(f"the runs differ by {meas.peak_to_peak(pre) * 1e12:.3f} ps "
                                    "before the ripple starts")
        eq = window(edges["quiet"], T_MEAS, T_END)
        er = window(edges["ripple"], T_MEAS, T_END)
        added = meas.added_tie(eq, er, TOUT)
        pp_q = meas.peak_to_peak(meas.tie(eq, TOUT))
        pp_r = meas.peak_to_peak(meas.tie(er, TOUT))
        vr = meas.tone_pp(rip["x"], rip["v(vring)"], F_RIPPLE, T_MEAS, T_END)
        sel = (quiet["x"] >= T_MEAS) & (quiet["x"] <= T_END)
        ctrl = float(np.mean(quiet["v(ctrl)"][sel]))
        # between injections the ring runs free: most spacings of the quiet run's edges
        detune = TOUT / np.median(np.diff(eq)) - 1
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
    spice.figure("count_errors", errors)
    spice.figure("added_pp_ps", meas.peak_to_peak(added) * 1e12)
    spice.figure("pp_quiet_ps", pp_q * 1e12)
    spice.figure("pp_ripple_ps", pp_r * 1e12)
    spice.figure("vring_ripple_mv", vr * 1e3)
    spice.figure("ctrl_v", ctrl)
    spice.figure("band", band)
    spice.figure("f_free_mhz", f_long[0] / 1e6)
    spice.figure("drift_mhz", (f_long[1] - f_long[0]) / 1e6)
    spice.figure("detune_ppm", detune * 1e6)
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    spice.figure("cpu_min", sum(r.ru_utime + r.ru_stime for r in ru) / 60)


if __name__ == "__main__":
    main()
