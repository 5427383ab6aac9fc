"""obuf bench: the output buffer alone."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__)))
from wacmd import spice, meas  # noqa: E402

TR = 60e-12      # input edge (linear ramp, 0-100 %)
CLOAD = 100e-15  # the architecture's load
STEPS = 200      # time steps a clock cycle, at most
KV = 0.02        # VDD step for the delay's supply sensitivity: the ripple row's 20 mV peak


def clock_sources(f):
    """INP, INN as trapezoids 0...VRING crossing at exactly half a period apart."""
    per = 1.0 / f
    pw = per / 2 - TR  # crossing-to-crossing high time = per/2
    return (f"VINP inp 0 PULSE(0 {{vdd-0.2}} 0 {TR:g} {TR:g} {pw:g} {per:g})\n"
            f"VINN inn 0 PULSE(0 {{vdd-0.2}} {per / 2:g} {TR:g} {TR:g} {pw:g} {per:g})\n")


def deck(f, en_line, ncyc, dv=0.0):
    per = 1.0 / f
    return (f"VDD vdd 0 {{vdd+{dv:g}}}\n{clock_sources(f)}{en_line}\n"
            f"XDUT vdd 0 inp inn en out wacmd_obuf\n"
            f"* the architecture's load\nCL out 0 {CLOAD:g}\n"
            f".tran {per / STEPS:g} {ncyc * per:g} 0 {per / STEPS:g}\n")


def run_clock(c, name, f, en_line, ncyc, dv=0.0):
    d = spice.run(c, name, deck(f, en_line, ncyc, dv),
                  vectors=["v(inp)", "v(inn)", "v(out)", "v(en)", "i(vdd)", "i(vinp)", "i(vinn)"])
    return d


def duty_run(c, f, tag, full=False, dv=0.0):
    per = 1.0 / f
    ncyc = 30
    d = run_clock(c, f"obuf_duty_{tag}", f, f"VEN en 0 {{vdd+{dv:g}}}", ncyc, dv)
    t, vo = d["x"], d["v(out)"]
    if t[-1] < 0.99 * ncyc * per:
        raise meas.MeasureError(f"{tag}: the transient stopped early at {t[-1]:.4g} s")
    half = (c.vdd + dv) / 2
    t0, t1 = 6 * per, ncyc * per
    rise = meas.crossings(t, vo, half, "rise")
    fall = meas.crossings(t, vo, half, "fall")
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size < 21:
        raise meas.MeasureError(f"{tag}: only {rise.size} OUT rising edges: the buffer does not toggle")
    highs = []
    for r in rise[:-1]:
        nxt = fall[fall > r]
        if nxt.size == 0:
            raise meas.MeasureError(f"{tag}: OUT rises at {r:.4g} s and never falls")
        highs.append(nxt[0] - r)
    highs = np.array(highs)
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    if abs(period * f - 1) > 0.01:
        raise meas.MeasureError(f"{tag}: OUT's period {period:.4g} s is not the input's")
    duty = 100 * highs.mean() / period
    out = {"duty": duty}
    if not full:
        return out
    # delays from the input's differential crossing
    vd = d["v(inp)"] - d["v(inn)"]
    irise = meas.crossings(t, vd, 0.0, "rise")
    ifall = meas.crossings(t, vd, 0.0, "fall")
    ofall = fall[(fall >= t0) & (fall <= t1)]

    def delays(oe, ie):
        out_d = []
        for e in oe:
            prev = ie[ie < e]
            if prev.size == 0:
                raise meas.MeasureError(f"{tag}: no input crossing before OUT's edge at {e:.4g} s")
            out_d.append(e - prev[-1])
        return np.array(out_d)

    dr, df = delays(rise, irise), delays(ofall, ifall)
    if np.ptp(dr) > 0.2 * per or np.ptp(df) > 0.2 * per:
        raise meas.MeasureError(f"{tag}: OUT's delay is not steady")
    out["tpd_rise"], out["tpd_fall"] = dr.mean(), df.mean()
    # power over whole cycles
    m = (t >= rise[0]) & (t <= rise[-1])
    ivdd = d["i(vdd)"]
    e = -np.trapezoid(ivdd[m], t[m]) * (c.vdd + dv)
    out["power"] = e / (rise[-1] - rise[0])
    # effective input capacitance: charge from each input source over its rising edge
    swing = c.vdd - 0.2
    caps = []
    for vec, delay in (("i(vinp)", 0.0), ("i(vinn)", per / 2)):
        qs = []
        for k in range(10, 20):
            ta = delay + k * per - 0.05 * per
            tb = delay + k * per + TR + 0.25 * per
            mm = (t >= ta) & (t <= tb)
            if mm.sum() < 10:
                raise meas.MeasureError(f"{tag}: too few points on the input edge")
            qs.append(-np.trapezoid(d[vec][mm], t[mm]))
        caps.append(np.mean(qs) / swing)
    out["cin"] = max(caps)
    out["cin_p"], out["cin_n"] = caps
    return out


def pulses(t, v, vdd, t_from):
    """OUT's excursions above 10 % of VDD that start and end inside [t_from, end]: their start,
    peak, and width at VDD/2 (0 if the pulse never reaches VDD/2)."""
    above = v > 0.1 * vdd
    idx = np.flatnonzero(np.diff(above.astype(int)))
    res = []
    starts = [i + 1 for i in idx if not above[i] and above[i + 1]]
    ends = [i + 1 for i in idx if above[i] and not above[i + 1]]
    for s in starts:
        e = [x for x in ends if x > s]
        if not e:
            continue  # still high when the run ends
        e = e[0]
        if t[s] < t_from:
            continue
        seg_t, seg_v = t[s - 1:e + 1], v[s - 1:e + 1]
        peak = seg_v.max()
        width = 0.0
        if peak > vdd / 2:
            r = meas.crossings(seg_t, seg_v, vdd / 2, "rise")
            fl = meas.crossings(seg_t, seg_v, vdd / 2, "fall")
            if r.size and fl.size:
                width = fl[-1] - r[0]
        res.append((t[s], peak, width))
    return res


def enable_run(c, f, tag):
    per = 1.0 / f
    t0 = 4 * per + 0.013 * per
    gap = 6 * per + per / 14
    ntog = 14
    pts = ["0 0"]
    level = 0.0
    for k in range(ntog):
        tk = t0 + k * gap
        new = 0.0 if level else 1.0
        pts.append(f"{tk:.6g} {{{level}*vdd}}")
        pts.append(f"{tk + 50e-12:.6g} {{{new}*vdd}}")
        level = new
    tstop = t0 + ntog * gap + 6 * per
    ncyc = tstop / per
    en_line = "VEN en 0 PWL(" + " ".join(pts) + ")"
    d = run_clock(c, f"obuf_en_{tag}", f, en_line, ncyc)
    t, vo = d["x"], d["v(out)"]
    if t[-1] < 0.99 * tstop:
        raise meas.MeasureError(f"{tag}: the transient stopped early at {t[-1]:.4g} s")
    ps = pulses(t, vo, c.vdd, 2 * per)
    full = [w for (_, p, w) in ps if p > 0.9 * c.vdd and w > 0]
    if len(full) < 20:
        raise meas.MeasureError(f"{tag}: only {len(full)} full pulses at OUT with EN toggling")
    w0 = float(np.median(full))
    runts = [(ts, p, w) for (ts, p, w) in ps
             if p <= 0.9 * c.vdd or abs(w - w0) > 0.1 * w0]
    # latency and presence: each EN-high window must hold pulses
    lat = []
    for k in range(0, ntog, 2):
        ta = t0 + k * gap
        tb = ta + gap
        inside = [ts for (ts, p, w) in ps if ta <= ts < tb]
        if len(inside) < 3:
            raise meas.MeasureError(f"{tag}: only {len(inside)} pulses while EN was high "
                                    f"({ta:.4g}...{tb:.4g} s)")
        lat.append((inside[0] - ta) / per)
    # and each EN-low window must end with OUT gated: none in its last 3 cycles
    for k in range(1, ntog, 2):
        ta = t0 + k * gap
        tb = ta + gap
        late = [ts for (ts, p, w) in ps if tb - 3 * per <= ts < tb]
        if late:
            raise meas.MeasureError(f"{tag}: OUT still pulses 3 cycles after EN fell "
                                    f"({late[0]:.4g} s)")
    for r in runts:
        print(f"# runt at {r[0] * 1e9:.4f} ns: peak {r[1]:.3f} V, width {r[2] * 1e12:.1f} ps "
              f"(median {w0 * 1e12:.1f} ps)")
    return len(runts), max(lat), min(lat)


def off_run(c, f):
    per = 1.0 / f
    ncyc = 30
    d = run_clock(c, "obuf_off", f, "VEN en 0 0", ncyc)
    t, vo = d["x"], d["v(out)"]
    if t[-1] < 0.99 * ncyc * per:
        raise meas.MeasureError(f"off: the transient stopped early at {t[-1]:.4g} s")
    # the clock must reach the inside (the flip-flops see it): check the inputs toggled
    if meas.crossings(t, d["v(inp)"] - d["v(inn)"], 0, "rise").size < ncyc - 1:
        raise meas.MeasureError("off: the input clock did not run")
    above = vo > 0.1 * c.vdd
    late = t >= 3 * per
    idx = np.flatnonzero(np.diff((above & late).astype(int)) == 1)
    n = idx.size + (1 if (above & late)[0] else 0)
    m = t >= 6 * per
    p_off = -np.trapezoid(d["i(vdd)"][m], t[m]) * c.vdd / (t[m][-1] - t[m][0])
    return n, p_off


def main():
    c = spice.Corner()
    r750 = duty_run(c, 750e6, "750", full=True)
    r500 = duty_run(c, 500e6, "500")
    r1200 = duty_run(c, 1200e6, "1200")
    runt750, latmax750, latmin750 = enable_run(c, 750e6, "750")
    runt1200, latmax1200, latmin1200 = enable_run(c, 1200e6, "1200")
    off, p_off = off_run(c, 750e6)
    # VDD sensitivity of the delay (inputs unchanged: VRING is the quiet rail), +-20 mV
    lo = duty_run(c, 750e6, "750_vlo", full=True, dv=-KV)
    hi = duty_run(c, 750e6, "750_vhi", full=True, dv=+KV)
    k_r = (hi["tpd_rise"] - lo["tpd_rise"]) / (2 * KV)
    k_f = (hi["tpd_fall"] - lo["tpd_fall"]) / (2 * KV)

    spice.figure("duty_pct", r750["duty"])
    spice.figure("duty_500_pct", r500["duty"])
    spice.figure("duty_1200_pct", r1200["duty"])
    spice.figure("duty_err_pct", max(abs(r["duty"] - 50) for r in (r500, r750, r1200)))
    spice.figure("tpd_ps", 0.5 * (r750["tpd_rise"] + r750["tpd_fall"]) * 1e12)
    spice.figure("tpd_rise_ps", r750["tpd_rise"] * 1e12)
    spice.figure("tpd_fall_ps", r750["tpd_fall"] * 1e12)
    spice.figure("power_mw", r750["power"] * 1e3)
    spice.figure("power_off_mw", p_off * 1e3)
    spice.figure("input_cap_ff", r750["cin"] * 1e15)
    spice.figure("input_cap_inp_ff", r750["cin_p"] * 1e15)
    spice.figure("input_cap_inn_ff", r750["cin_n"] * 1e15)
    spice.figure("runt_count", runt750 + runt1200)
    spice.figure("en_latency_max_cycles", max(latmax750, latmax1200))
    spice.figure("en_latency_min_cycles", min(latmin750, latmin1200))
    spice.figure("off_pulses", off)
    spice.figure("kvdd_rise_ps_per_v", k_r * 1e12)
    spice.figure("kvdd_fall_ps_per_v", k_f * 1e12)
    spice.figure("ripple_tie_pp_est_ps", max(abs(k_r), abs(k_f)) * 2 * KV * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
