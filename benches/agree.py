"""Agree bench: the model against the transistor loop"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import loop  # noqa: E402
import model as mb  # noqa: E402
from wacmd import fit, meas, spice  # noqa: E402
from wacmd_model import Loop  # noqa: E402

FREF, TREF = fit.FREF, fit.TREF
N = 7.5
STEP = 100e-12           # REF's phase step
STEP_AFTER = 3.5         # injection on: the first late REF edge this long after the pump
                         # wakes (once the injection has pulled the ring in; loop bench)
K_STEP_OFF = 8           # injection off: the first late REF edge (the pump wakes at 2.5)
ON_AFTER = 30            # REF cycles after the step, injection on
OFF_AFTER = 100          # REF cycles after the step, injection off (1 us)
TAIL = 8                 # the last cycles: each run's own settled error
Q_TOL = 0.1e-15          # the injection-off run counts only if its net pump charge over its
                         # last TAIL cycles is within this a cycle (C), as the loop bench's runs
SETTLE_ON_S = 60e-6      # the model's run to its equilibrium before the step, injection on
SETTLE_OFF_S = 20e-6     # the same, injection off
RUN_TIMEOUT_S = 2400


def ref_source(v, t0, edges, k_step):
    """REF rising at t0 + k TREF, STEP later from edge k_step on (a PWL of 50 ps edges)."""
    pts = ["0 0"]
    for k in range(edges):
        t = t0 + k * TREF + (STEP if k >= k_step else 0.0)
        pts += [f"{t:.6e} 0", f"{t + 50e-12:.6e} {v}", f"{t + TREF / 2:.6e} {v}",
                f"{t + TREF / 2 + 50e-12:.6e} 0"]
    return "VREF ref 0 PWL(" + " ".join(pts) + ")"


def settling(errors, times, t_step):
    """Integral of |error| dt over the cycles from the step on, per STEP (s); each run's error
    taken against its own settled level (the mean of its last TAIL cycles), so that a start a
    little off the equilibrium does not count as settling."""
    e = np.asarray(errors, float)
    t = np.asarray(times, float)
    sel = t >= t_step
    if sel.sum() <= TAIL:
        raise meas.MeasureError("too few cycles after the step")
    e = e[sel] - np.mean(e[sel][-TAIL:])
    return float(np.sum(np.abs(e)) * TREF / STEP)


def transistor_on(tr, u):
    """Injection on: the shadow's crossing at each injection against REF, before and after."""
    k_step = int(tr.k_cp_run + STEP_AFTER)
    edges = k_step + ON_AFTER + 1

    def run(u, name, _, kick):
        v = tr.c.vdd
        t_cp = tr.t0 + tr.k_cp_run * TREF
        c0 = tr.vring_op + u
        body = "\n".join(tr.controls(t_cp, 0, None, inj=1, ref=ref_source(v, tr.t0, edges,
                                                                            k_step)) + [
            "Vcpm cpo cp 0",
            f".ic {tr.kick(kick)} v(cp)={c0} v(ctrl)={c0} v(xpll.nz)={c0} "
            f"v(vtrk)={tr.vring_op / 2}",
            f".tran {tr.step} {tr.t0 + (edges - 0.5) * TREF} 0 {tr.step}"])
        d = loop.pll_run(tr.c, name, body, tr.vectors(), RUN_TIMEOUT_S, tr.vectors())
        return loop.check_started(d, "v(fbd)", tr.t_rel, v, name)

    d = loop.nudged(run, u, "agree_on", None)
    t = d["x"]
    vr = float(np.mean(d["v(vring)"]))
    inj = meas.crossings(t, d["v(xpll.inj)"], vr / 2, "fall")
    sh = meas.crossings(t, d[f"v({loop.SHADOW[0]})"] - d[f"v({loop.SHADOW[1]})"], 0.0, "both")
    errs, times = [], []
    for k in range(k_step - 4, edges):
        tref = tr.t0 + k * TREF + (STEP if k >= k_step else 0.0)
        near = inj[np.abs(inj - tref - 0.2e-9) < 0.3e-9]
        if near.size == 0:
            raise meas.MeasureError(f"agree_on: no injection at REF edge {k}")
        errs.append(sh[np.argmin(np.abs(sh - near[0]))] - tref)
        times.append(tref)
    return settling(errs, times, tr.t0 + k_step * TREF - 1e-12), errs


def bias_vg(c, i_load):
    """The gate of wacmd_bias's VRING follower (its RC-filtered node VG) with the running ring's
    current drawn from VRING: the level its regulation settles to over microseconds after the
    ring starts, at which the injection-off run starts it (review R19: the run must sit at its
    own equilibrium)."""
    v = c.vdd
    body = "\n".join([f"VDD vdd 0 {v}", f"Ven en 0 {v}", "Vsu su 0 0", "Vir ir 0 0.7",
                      "Xb vdd 0 en su vr ir wacmd_bias", f"Iload vr 0 {i_load:.6g}",
                      f".dc Iload {i_load:.6g} {i_load + 2e-6:.6g} 1e-6"])
    d = spice.run(c, "agree_bias_vg", body, ["v(xb.vg)", "v(vr)"], timeout_s=300)
    return float(d["v(xb.vg)"][0]), float(d["v(vr)"][0])


def transistor_off(tr, u, z):
    """Injection off, from the ring free at 750 MHz and DIV at the PFD's zero: DIV against
    REFD, before and after. The free ring's frequency on this deck (the pump off) is measured
    in one short run and CTRL moved by the error over Kvco (at ss_hot, from the fit's CTRL, DIV
    drifted 7 ps a REF cycle before the step, about 700 ppm, and settled through it); DIV's
    first rise at the moved CTRL is that run's, its time from the ring's start scaled by the
    frequency's change (a second run at the moved CTRL read 0 ppm at tt)."""
    c, v = tr.c, tr.c.vdd
    t_cp = tr.t0 + loop.K_CP * TREF
    fn = N * FREF
    # VRING's follower started where its regulation settles with the ring running: from the
    # operating point (the ring still) it creeps about 1 mV a us for microseconds, and the
    # loop tracks it at +0.3 fC a cycle (tt) to the end of the run
    vg, vr_run = bias_vg(c, tr.rf.i0)
    print(f"# injection off: VRING's follower gate {vg:.4f} V (VRING {vr_run:.4f} V with the "
          f"ring's {tr.rf.i0 * 1e3:.3f} mA)", flush=True)

    def ic(u, kick):
        c0 = tr.vring_op + u
        return (f".ic {tr.kick(kick)} v(cp)={c0} v(ctrl)={c0} v(xpll.nz)={c0} "
                f"v(vtrk)={tr.vring_op / 2} v(xpll.xbias.vg)={vg:.6g}")
    # the free ring's frequency, and where its DIV falls against REFD, with the pump off
    vecs = ["v(pref)", "v(fbd)", "v(xpll.o1p)", "v(xpll.o1n)", "v(vring)"]

    def pre(u, name, _, kick):
        body = "\n".join(tr.controls(1.0, 0, None, inj=0) + [
            "Vcpm cpo cp 0", ic(u, kick), f".tran {tr.step} {tr.t0 + 3.6 * TREF} 0 {tr.step}"])
        d = loop.pll_run(c, name, body, vecs, 600, vecs)
        loop.check_started(d, "v(fbd)", tr.t_rel, v, name)
        d["u"] = u
        return d

    d = loop.nudged(pre, u, "agree_off_align", None)
    u = d["u"]
    t = d["x"]
    o1 = meas.crossings(t, d["v(xpll.o1p)"] - d["v(xpll.o1n)"], 0.0, "rise")
    f_free = meas.mean_frequency(o1, tr.t0 + 1.5 * TREF, t[-1])
    u_free = u + (fn - f_free) / tr.rf.k1
    print(f"# injection off: u {u:.4f} V, the free ring {(f_free / fn - 1) * 1e6:+.0f} ppm; "
          f"start at u {u_free:.4f} V", flush=True)
    r = meas.crossings(t, d["v(pref)"], np.max(d["v(pref)"]) / 2, "rise")
    f = meas.crossings(t, d["v(fbd)"], v / 2, "rise")
    if f.size == 0 or r.size == 0:
        raise meas.MeasureError("agree_off: no DIV or REFD edge in alignment")
    # DIV's first rise at fn: the ring's cycles from its start (the kick at 0) f_free / fn long
    f0 = f[0] * f_free / fn
    # REF moved so that DIV - REFD = z at the first DIV edge
    move = (f0 - r[np.argmin(np.abs(r - f0))] - z + TREF / 2) % TREF - TREF / 2
    t0 = tr.t0 + move
    if t0 < 0.05e-9:
        t0 += TREF
    edges = K_STEP_OFF + OFF_AFTER + 1
    vecs = ["v(pref)", "v(fbd)", "i(vcpm)", "v(vring)"]

    def run(u, name, _, kick):
        body = "\n".join(tr.controls(t_cp, 0, None, inj=0, ref=ref_source(v, t0, edges,
                                                                            K_STEP_OFF)) + [
            "Vcpm cpo cp 0", ic(u, kick), f".tran {tr.step} {t0 + (edges - 0.5) * TREF} 0 {tr.step}"])
        d = loop.pll_run(c, name, body, vecs, RUN_TIMEOUT_S, vecs)
        return loop.check_started(d, "v(fbd)", tr.t_rel, v, name)

    d = loop.nudged(run, u_free, "agree_off", None)
    t = d["x"]
    # the run's own net pump charge over its last TAIL cycles, a cycle
    ta, tb = t0 + (edges - 0.5 - TAIL) * TREF, t0 + (edges - 0.5) * TREF
    sel = (t >= ta) & (t <= tb)
    q_tail = float(np.trapezoid(d["i(vcpm)"][sel], t[sel])) / TAIL
    vr = d["v(vring)"]
    print(f"# injection off: VRING {np.interp(t0 + 2 * TREF, t, vr):.5f} V after the ring's "
          f"start, {np.mean(vr[sel]):.5f} V over the last {TAIL} cycles", flush=True)
    r = meas.crossings(t, d["v(pref)"], np.max(d["v(pref)"]) / 2, "rise")
    f = meas.crossings(t, d["v(fbd)"], v / 2, "rise")
    errs, times = [], []
    for k in range(K_STEP_OFF - 4, edges):
        tref = t0 + k * TREF + (STEP if k >= K_STEP_OFF else 0.0)
        rk = r[np.argmin(np.abs(r - tref))]
        errs.append(f[np.argmin(np.abs(f - rk))] - rk)
        times.append(tref)
    return settling(errs, times, t0 + K_STEP_OFF * TREF - 1e-12), errs, q_tail


def model_run(p, band, inj):
    """The model from its own equilibrium, given the same step: its settling constant."""
    lp = Loop(p, seed=1, powered=True)
    lp.set(bias_en=1, bias_su=0, preset=0, trk_en=0, cp_en=1, inj_en=inj, rstb=1, clk_en=1,
           band=band, d=int(2 * N), trim=4)
    lp.advance(SETTLE_ON_S if inj else SETTLE_OFF_S)
    t_step = lp.next_ref_time() - TREF / 2
    while t_step < lp.t:
        t_step += TREF
    lp.advance(t_step)
    lp.ref_phase_step(STEP)
    after = ON_AFTER if inj else OFF_AFTER
    lp.advance(t_step + (after + 0.5) * TREF)
    if inj:
        log = [(r[0], r[1]) for r in lp.inj_log if r[0] >= t_step - 4 * TREF]
    else:
        log = [(r[0], r[1]) for r in lp.pfd_log if r[0] >= t_step - 4 * TREF]
    if len(log) < after:
        raise meas.MeasureError(f"the model logged {len(log)} cycles after the step")
    return settling([e for _, e in log], [t for t, _ in log], t_step)


def main():
    c = spice.Corner()
    rec = {}
    try:
        # the band's fit on the transistor runs' step (review R19); the model's clock-to-DIV
        # and the shadow's skew come from it, with no run of their own (review R27)
        p = mb.measure(c, rec, ns=(N,), noise=False, band_fit=lambda n, band: fit.fit_band(
            c, band, n, {"u": -rec["vring"] / 2, "f": rec["f_mid"][band]}, "agree"))
        band = rec["bands"][N]
        rf = rec["band_fit"][N]
        u = rf.u_for(N * FREF)
        z = float(np.interp(0.0, p.cp_w, p.cp_x))
        ton = loop.Transistor(c, N, band, rf, "agree_on")
        ton.set_beta(p.beta_at(N))
        ton.x0 = fit.prc_zero(rec["prc"][N]["x"], rec["prc"][N]["delta"])[0]
        ton.align(u)
        # injection on from its own equilibrium: the zero of the loop bench's line of open-loop
        # counts (the ring free at 750 MHz sits about 8 mV off it at tt)
        _, _, u_on = loop.equilibrium(ton, u, "agree")
        print(f"# injection on: equilibrium u {u_on:.4f} V (the free ring's {u:.4f} V); "
              f"cpu {loop.cpu_s():.0f} s", flush=True)
        toff = loop.Transistor(c, N, band, rf, "agree_off")
        toff.t0, toff.t_rel, toff.vring_op = ton.t0, ton.t_rel, ton.vring_op
        with ThreadPoolExecutor(max_workers=2) as pool:
            j_on = pool.submit(transistor_on, ton, u_on)
            j_off = pool.submit(transistor_off, toff, u, z)
            s_on, e_on = j_on.result()
            s_off, e_off, q_off = j_off.result()
        print(f"# transistors: injection on {s_on * 1e9:.3f} ns, off {s_off * 1e9:.3f} ns; "
              f"cpu {loop.cpu_s():.0f} s", flush=True)
        m_on = model_run(p, band, 1)
        m_off = model_run(p, band, 0)
    except (spice.SimError, meas.MeasureError, ValueError) as e:
        spice.fail(str(e))
    err_on = abs(m_on - s_on) / s_on * 100
    err_off = abs(m_off - s_off) / s_off * 100
    print(f"# injection on: transistors {s_on * 1e9:.3f} ns, model {m_on * 1e9:.3f} ns; "
          f"errors (ps) {np.round(np.array(e_on) * 1e12, 1).tolist()}")
    print(f"# injection off: transistors {s_off * 1e9:.3f} ns, model {m_off * 1e9:.3f} ns; "
          f"DIV - REFD (ps) {np.round(np.array(e_off) * 1e12, 1).tolist()}")
    print(f"# injection off: net pump charge over the last {TAIL} cycles "
          f"{q_off * 1e15:+.3f} fC a cycle (the run counts within +-{Q_TOL * 1e15:g})")
    spice.figure("settle_error_pct", max(err_on, err_off))
    spice.figure("off_charge_fc", q_off * 1e15)
    spice.figure("settle_error_on_pct", err_on)
    spice.figure("settle_error_off_pct", err_off)
    spice.figure("settle_on_transistor_ns", s_on * 1e9)
    spice.figure("settle_on_model_ns", m_on * 1e9)
    spice.figure("settle_off_transistor_ns", s_off * 1e9)
    spice.figure("settle_off_model_ns", m_off * 1e9)
    spice.figure("cpu_s", loop.cpu_s())


if __name__ == "__main__":
    main()
