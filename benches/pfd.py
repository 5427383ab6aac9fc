#!/usr/bin/env python3
"""pfd bench: dead zone, reset, phase window, RSTB and power of wacmd_pfd with wacmd_cp."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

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
# slip runs (review R23): REF at 100 MHz against DIV 1 % slow and 1 % fast for 100 REF cycles
T_REF = 1 / FREF
REF_HIGH = 6.1e-9        # REFD's high time, the middle of 5.9-6.3 ns (review R23)
# DIV's high time in shadow half-cycles of D: 3 of 5 CK cycles at D = 10, 4.5 of 6.5 at D = 13
# (wacmd_div; the model's table of DIV high times)
DIV_HIGH = {10: 6 / 10, 13: 9 / 13}
SLIP = {"slow": 1 / 0.99, "fast": 1 / 1.01}   # DIV's period over REF's
N_SLIP = 100             # REF cycles a slip run
T_REL = 1.0e-9           # RSTB's release: the runs start from the PFD's own reset, no .ic
T_S0 = 5.0e-9            # first REF edge of a slip or RSTB run: after the PFD's own release
                         # (RSTB's rise at T_REL and the release's delay, up to ~3 ns)
X0_SLIP = 50e-12         # FB's first edge after REF's: offsets then sweep a whole period
DONT_CARE = 30e-12       # offsets within this of the threshold are not judged
READ_AFTER = 0.5e-9      # PHERR read this long after its sample (CK's rise)
# RSTB run (review R29): a stale UP when RSTB falls, FB held low for the REF period under RSTB,
# the release with REF high, then FB 0.3 ns before REF
FB_LEAD = 0.3e-9
RSTB_FALL = 0.25e-9      # after REF's edge: UP has risen, the window has not sampled it yet
RSTB_CLEAR = 1e-9        # RSTB low has cleared UP and DN and set PHERR within this: the logic
                         # holds it low for whole REF cycles, so the PFD's reset node is not
                         # loaded with a fast RSTB path
# RSTB released early (review R29): the logic's RSTB rises 0.20-0.64 ns after REF (dfrtp_1's
# clock-to-Q over corners), REFD 0.37-0.56 ns; here RSTB rises each of RSTB_LEADS before a REFD
# edge: 0.2 ns, and 0.5 ns, more than REFD's largest lag behind RSTB (0.36 ns; with no delay on
# the release the PFD passes at 0.2 and 0.3 ns at tt but holds a 10.6 ns UP at 0.5 ns). DIV's
# first edge comes one REF period later, DIV_EARLY before or DIV_LATE after the next REFD
RSTB_LEADS = (0.2e-9, 0.5e-9)
DIV_EARLY = 0.3e-9
DIV_LATE = 0.5e-9
PULSE_SLACK = 0.3e-9     # a pulse lasts its input offset plus the reset (at most 150 ps,
                         # pfd_reset_width) and the edges: longer than offset + this fails


def pwl(offsets, high, shift, pitch=PITCH):
    pts = ["0 0"]
    for k, off in enumerate([0.0] + list(offsets)):
        t = T0 + k * pitch - shift * off
        for dt, lev in ((0, "0"), (TR, high), (HIGH, high), (HIGH + TR, "0")):
            pts.append(f"{t + dt:.6e} {{{lev}}}")
    return " ".join(pts)


def edges_pwl(times, high, width):
    """PWL of rising edges at times (TR long), each held high for width."""
    pts = ["0 0"]
    for t in times:
        for dt, lev in ((0, "0"), (TR, high), (width, high), (width + TR, "0")):
            pts.append(f"{t + dt:.6e} {{{lev}}}")
    return " ".join(pts)


def slip_deck(c, d):
    """REF at 100 MHz and, for each of slow and fast, a DIV of duty D's into its own PFD; RSTB
    low until T_REL. No pump (it would cost three times the CPU): each of UP, UPB, DN and DNB
    carries a capacitor for the pump's input gates (about 0.3 and 0.4 um^2 of gate at
    8.4 fF/um^2, overlap added). Returns the run's data and the edges of REF and each FB."""
    ref = [T_S0 + k * T_REF for k in range(N_SLIP + 1)]
    t_stop = ref[-1] + 1.5e-9
    lines = ["VDD vdd 0 {vdd}",
             f"VRST rstb 0 pwl(0 0 {T_REL:.6e} 0 {T_REL + TR:.6e} {{vdd}})",
             f"VREF ref 0 pwl({edges_pwl(ref, 'vdd-0.2', REF_HIGH)})"]
    fbs = {}
    vecs = []
    for tag, ratio in SLIP.items():
        t_div = T_REF * ratio
        n = int((t_stop - T_S0 - X0_SLIP) / t_div) + 1
        fbs[tag] = [T_S0 + X0_SLIP + j * t_div for j in range(n)]
        lines += [f"VFB{tag} fb{tag} 0 pwl({edges_pwl(fbs[tag], 'vdd', DIV_HIGH[d] * t_div)})",
                  f"XPFD{tag} vdd 0 ref fb{tag} rstb up{tag} upb{tag} dn{tag} dnb{tag} pherr{tag} "
                  "wacmd_pfd",
                  f"CU{tag} up{tag} 0 3f", f"CUB{tag} upb{tag} 0 4f",
                  f"CD{tag} dn{tag} 0 3f", f"CDB{tag} dnb{tag} 0 4f"]
        vecs += [f"v(up{tag})", f"v(dn{tag})", f"v(pherr{tag})", f"v(xpfd{tag}.ck)"]
    # steps of up to 50 ps between edges: at tt, D = 10, the same judgement as with 10 ps steps
    # at a third of the CPU
    lines.append(f".tran 2p {t_stop:.6e} 0 50p")
    data = spice.run(c, f"pfd_slip_d{d}", "\n".join(lines), vectors=vecs, timeout_s=1800)
    return data, ref, fbs


def judge_slip(c, data, ref, fb, tag, thr):
    """Each pulse of UP OR DN from both low after RSTB's release: its input offset (the edge that
    started it to the other input's next edge), its samples (CK's rises before the next pulse)
    and PHERR after its sample. Returns (failures, judged, don't-care, pulses)."""
    t = data["x"]
    half = c.vdd / 2
    up, dn = data[f"v(up{tag})"], data[f"v(dn{tag})"]
    x = np.maximum(up, dn)
    rises = meas.crossings(t, x, half, "rise")
    rises = rises[rises > T_REL]
    ck = meas.crossings(t, data[f"v(xpfd{tag}.ck)"], half, "rise")
    ph = data[f"v(pherr{tag})"]
    ref = np.asarray(ref) + TR / 2
    fb = np.asarray(fb) + TR / 2
    n = int(np.sum(rises < ref[N_SLIP]))      # pulses started within the N_SLIP REF cycles
    if n < N_SLIP // 2:
        raise meas.MeasureError(f"slip run {tag}: only {n} PFD pulses")
    fails = judged = dont = 0
    for k, tr in enumerate(rises[:n]):
        nxt = rises[k + 1] if k + 1 < rises.size else t[-1]
        lead_up = np.interp(tr + 5e-12, t, up) >= np.interp(tr + 5e-12, t, dn)
        a, b = (ref, fb) if lead_up else (fb, ref)
        first = a[a <= tr]
        if first.size == 0:
            raise meas.MeasureError(f"slip run {tag}: a pulse at {tr:.4e} s before any edge")
        other = b[b >= first[-1] - 1e-12]
        if other.size == 0:
            raise meas.MeasureError(f"slip run {tag}: a pulse at {tr:.4e} s never ends")
        off = other[0] - first[-1]
        if abs(off - thr) < DONT_CARE:
            dont += 1
            continue
        judged += 1
        s = ck[(ck > tr) & (ck < nxt)]
        if s.size != 1:
            fails += 1
            continue
        later = ck[ck > s[0]]
        t_read = min(s[0] + READ_AFTER, (later[0] if later.size else t[-1]) - 20e-12)
        got = float(np.interp(t_read, t, ph)) > half
        fails += int(got != (off > thr))
    return fails, judged, dont, n


def rstb_run(c):
    """RSTB's case: a pair at zero offset (PHERR 0), then REF alone (a stale UP); RSTB falls
    RSTB_FALL after that REF edge, before the window's sample, and stays low through the next
    REF edge with FB held low; it rises 5 ns after that edge (REF high), then FB comes FB_LEAD
    before each REF edge. Returns (longest UP or DN pulse after the release, failures: UP or DN
    high, or PHERR low, from RSTB_CLEAR after RSTB's fall to its rise)."""
    vring = c.vdd - 0.2
    ref = [T_S0 + k * T_REF for k in range(6)]
    fb = ref[:1] + [r - FB_LEAD for r in ref[3:]]
    t_low = ref[1] + TR / 2 + RSTB_FALL
    t_rel = ref[2] + 5e-9
    t_stop = ref[-1] + 2e-9
    lines = ["VDD vdd 0 {vdd}", "VCP vcp 0 {vdd}", "VEN en 0 {vdd}", "VPR pr 0 0",
             "VD d 0 {vdd}",
             f"VRST rstb 0 pwl(0 0 {T_REL:.6e} 0 {T_REL + TR:.6e} {{vdd}} {t_low:.6e} {{vdd}} "
             f"{t_low + TR:.6e} 0 {t_rel:.6e} 0 {t_rel + TR:.6e} {{vdd}})",
             f"VREF ref 0 pwl({edges_pwl(ref, 'vdd-0.2', REF_HIGH)})",
             f"VFB fb 0 pwl({edges_pwl(fb, 'vdd', DIV_HIGH[10] * T_REF)})"]
    lines += ["IREF vcp iref 10u", f"VO out 0 {vring / 2:.6g}",
              "XPFD vdd 0 ref fb rstb up upb dn dnb pherr wacmd_pfd",
              "XCP vcp 0 up upb dn dnb en pr d d d d iref out nz wacmd_cp"]
    lines.append(f".tran 2p {t_stop:.6e} 0 10p")
    d = spice.run(c, "pfd_rstb", "\n".join(lines), vectors=["v(up)", "v(dn)", "v(pherr)"])
    t = d["x"]
    half = c.vdd / 2
    # a stale UP and PHERR low when RSTB falls, or the case tests nothing
    if np.interp(t_low, t, d["v(up)"]) < half or np.interp(t_low, t, d["v(pherr)"]) > half:
        raise meas.MeasureError("RSTB run: UP low or PHERR high when RSTB falls")
    held = (t > t_low + RSTB_CLEAR) & (t < t_rel)
    fails = int(np.any(d["v(up)"][held] > half)) + int(np.any(d["v(dn)"][held] > half))
    fails += int(np.any(d["v(pherr)"][held] < half))
    longest = 0.0
    for name in ("v(up)", "v(dn)"):
        v = d[name]
        r = meas.crossings(t, v, half, "rise")
        f = meas.crossings(t, v, half, "fall")
        r = r[r > t_rel]
        if name == "v(dn)" and r.size < 3:
            raise meas.MeasureError(f"RSTB run: {r.size} DN pulses after the release, not 3")
        for tr in r:
            ff = f[f > tr]
            longest = max(longest, (ff[0] if ff.size else t[-1]) - tr)
    return longest, fails


def rstb_early_run(c, ahead):
    """RSTB released AHEAD before a REFD edge: a pair at zero offset, RSTB low from 3 ns after
    it through the next REF edge, up AHEAD before the one after; two PFDs, DIV's first edge
    DIV_EARLY before (E) or DIV_LATE after (L) the next REFD. Returns (release delay: RSTB's rise
    to RST's fall, longest UP or DN pulse after RSTB's rise, failures: a pulse longer than its
    offset plus PULSE_SLACK, UP or DN high or PHERR low from RSTB_CLEAR after RSTB's fall to the
    release)."""
    ref = [T_S0 + k * T_REF for k in range(6)]
    t_low = ref[0] + 3e-9
    t_rel = ref[2] - ahead
    t_stop = ref[-1] + 2e-9
    offs = {"e": -DIV_EARLY, "l": DIV_LATE}
    lines = ["VDD vdd 0 {vdd}",
             f"VRST rstb 0 pwl(0 0 {T_REL:.6e} 0 {T_REL + TR:.6e} {{vdd}} {t_low:.6e} {{vdd}} "
             f"{t_low + TR:.6e} 0 {t_rel:.6e} 0 {t_rel + TR:.6e} {{vdd}})",
             f"VREF ref 0 pwl({edges_pwl(ref, 'vdd-0.2', REF_HIGH)})"]
    vecs = []
    for tag, off in offs.items():
        fb = ref[:1] + [r + off for r in ref[3:]]
        lines += [f"VFB{tag} fb{tag} 0 pwl({edges_pwl(fb, 'vdd', DIV_HIGH[10] * T_REF)})",
                  f"XPFD{tag} vdd 0 ref fb{tag} rstb up{tag} upb{tag} dn{tag} dnb{tag} pherr{tag} "
                  "wacmd_pfd",
                  # the pump's input gates, as in the slip runs
                  f"CU{tag} up{tag} 0 3f", f"CUB{tag} upb{tag} 0 4f",
                  f"CD{tag} dn{tag} 0 3f", f"CDB{tag} dnb{tag} 0 4f"]
        vecs += [f"v(up{tag})", f"v(dn{tag})", f"v(pherr{tag})", f"v(xpfd{tag}.rst)"]
    lines.append(f".tran 2p {t_stop:.6e} 0 10p")
    d = spice.run(c, f"pfd_rstb_early_{ahead / 1e-12:.0f}ps", "\n".join(lines), vectors=vecs)
    t = d["x"]
    half = c.vdd / 2
    t_rise = t_rel + TR / 2
    delay, longest, fails = 0.0, 0.0, 0
    for tag, off in offs.items():
        f_rst = meas.crossings(t, d[f"v(xpfd{tag}.rst)"], half, "fall")
        f_rst = f_rst[f_rst > t_rise]
        if f_rst.size == 0:
            raise meas.MeasureError(f"RSTB early run {tag}, ahead {ahead:.3g} s: RST never falls "
                                    "after RSTB's rise")
        rel = f_rst[0]
        delay = max(delay, rel - t_rise)
        held = (t > t_low + RSTB_CLEAR) & (t < rel)
        fails += int(np.any(d[f"v(up{tag})"][held] > half))
        fails += int(np.any(d[f"v(dn{tag})"][held] > half))
        fails += int(np.any(d[f"v(pherr{tag})"][held] < half))
        worst = 0.0
        for name in (f"v(up{tag})", f"v(dn{tag})"):
            v = d[name]
            r = meas.crossings(t, v, half, "rise")
            f = meas.crossings(t, v, half, "fall")
            r = r[r > t_rise]
            first = (name == f"v(dn{tag})") == (off < 0)     # the pulses DIV's offset makes
            if first and r.size < 3:
                raise meas.MeasureError(f"RSTB early run {tag}, ahead {ahead:.3g} s: {r.size} "
                                        f"{name} pulses, not 3")
            for tr in r:
                ff = f[f > tr]
                worst = max(worst, (ff[0] if ff.size else t[-1]) - tr)
        fails += int(worst > abs(off) + PULSE_SLACK)
        longest = max(longest, worst)
    return delay, longest, fails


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
    # the sweep first, then the checks: the flip-flop's operating-point state is not a state the
    # running detector reaches, so the first pairs after it are not judged
    ph_offs = [o * ps for o in sweep] + [o * ps for o in ph_checks]
    # two decks at a time (spice.run holds them to $WACMD_NGSPICE_JOBS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jd = pool.submit(spice.run, c, "pfd", deck(offs, PITCH),
                         vectors=["i(vo)", "v(up)", "v(dn)", "i(vdd)"])
        jph = pool.submit(spice.run, c, "pfd_pherr", deck(ph_offs, PITCH_PH),
                          vectors=["v(pherr)"])
        jslip = {dd: pool.submit(slip_deck, c, dd) for dd in DIV_HIGH}
        jrst = pool.submit(rstb_run, c)
        jearly = [pool.submit(rstb_early_run, c, ahead) for ahead in RSTB_LEADS]
        d, dph = jd.result(), jph.result()
        slips = {dd: j.result() for dd, j in jslip.items()}
        rst_longest, rst_fails = jrst.result()
        early = [j.result() for j in jearly]
    rel_delay = max(e[0] for e in early)
    early_longest = max(e[1] for e in early)
    early_fails = sum(e[2] for e in early)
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
    # slip runs, judged against this run's threshold
    slip = {}
    for dd, (data, ref, fbs) in slips.items():
        for tag in SLIP:
            slip[(dd, tag)] = judge_slip(c, data, ref, fbs[tag], tag, thr * ps)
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
    spice.figure("pherr_slip_fail_count", sum(v[0] for v in slip.values()))
    spice.figure("pherr_slip_judged_count", sum(v[1] for v in slip.values()))
    spice.figure("pherr_slip_dontcare_count", sum(v[2] for v in slip.values()))
    for (dd, tag), (f, j, dc, n) in slip.items():
        spice.figure(f"pherr_slip_fail_d{dd}_{tag}", f)
        spice.figure(f"pherr_slip_pulses_d{dd}_{tag}", n)
    spice.figure("rstb_longest_pulse_ns", rst_longest * 1e9)
    spice.figure("rstb_fail_count", rst_fails + early_fails)
    spice.figure("rstb_early_longest_pulse_ns", early_longest * 1e9)
    spice.figure("rstb_early_fail_count", early_fails)
    spice.figure("release_delay_ns", rel_delay * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
