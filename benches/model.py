#!/usr/bin/env python3
"""model bench: the loop model from the blocks' measurements"""
import json
import math
import os
import resource
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
from wacmd import fit, meas, spice  # noqa: E402
from wacmd import modelfit as mf  # noqa: E402
from wacmd_model import CORNERS, Params, jitter, linear  # noqa: E402

FREF = fit.FREF
NS = (5.0, 5.5, 6.0, 6.5, 7.0, 7.5)
PRC_NS = (7.5, 5.0)            # the phase-response curve's N (the model blends between)
REF_L_DBC = -150.0             # the reference's noise (the architecture, "Model")
COCOTB_TIMEOUT_S = 900


def tag(n):
    return f"n{int(round(10 * n))}"


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + mf.cpu_s()


def ring(c, nom, rec, ns=PRC_NS):
    """Band curves and the ring's gains; the bands the search picks; the PRC bands' fits."""
    f_top = [1.3 * max(row) for row in nom.ring_f]
    f_low = [0.85 * min(row) for row in nom.ring_f]
    sw = mf.ring_sweep(c, f_top, f_low)
    grid, rows = mf.band_table(sw)
    pts = [s for b in range(8) for s in sw["points"][b]]
    vring = float(np.mean([s["vring"] for s in pts]))
    p = nom.replace(ring_ctrl=grid, ring_f=rows, vring=vring, cp_out_max=vring - 0.1,
                    vdd0=c.vdd, temp0=c.temp)
    t = sw["trk"]
    kvtrk = (t[mf.DVTRK]["f"] - t[-mf.DVTRK]["f"]) / (2 * mf.DVTRK)
    s = sw["vdd"]
    kvdd = (s[mf.DVDD]["f"] - s[-mf.DVDD]["f"]) / (2 * mf.DVDD)
    kvring = (s[mf.DVDD]["f"] - s[-mf.DVDD]["f"]) / (s[mf.DVDD]["vring"] - s[-mf.DVDD]["vring"])
    s = sw["temp"]
    dfdt = (s[mf.DTEMP]["f"] - s[-mf.DTEMP]["f"]) / (2 * mf.DTEMP)
    p = p.replace(kvtrk=kvtrk, kvdd=kvdd, kvring=kvring, dfdt=dfdt)
    f_mid = [p.ring_freq(b, p.mid) for b in range(8)]
    bands = {n: mf.search_band(f_mid, n * FREF) for n in NS}
    rec.update(sweep=sw, f_mid=f_mid, bands=bands, vring=vring)
    fits = {n: mf.BandFit(sw["points"][bands[n]]) for n in ns}
    return p, fits


def measure(c, rec, ns=PRC_NS, noise=True, band_fit=None):
    """Every parameter the model takes from the transistors at this corner; with ns one N and
    noise False (the agree bench), the injection's curve and clock-to-DIV at that N only and
    none of the noise runs: the model's edge-by-edge loop at that N reads nothing else.
    band_fit, when given, is called as band_fit(n, band) for a fit of the chosen band that
    measures the clock-to-DIV and the shadow's skew itself (the agree bench's fit.fit_band,
    which its transistor runs use): they are taken from it, with no run of their own."""
    nom = Params.nominal(c.name if c.name in CORNERS else "tt")
    cpu = rec.setdefault("cpu", {})
    rec["ns"], rec["noise"] = tuple(ns), noise
    t0 = cpu_s()
    p, fits = ring(c, nom, rec, ns)
    cpu["ring"] = cpu_s() - t0
    bands = rec["bands"]
    n1 = ns[0]
    # clock-to-DIV at D = 2N, then the phase-response curves, two runs side by side
    if band_fit is None:
        td = mf.side_by_side([
            (lambda n=n: mf.clock_to_div(c, bands[n], fits[n].u_for(n * FREF), int(2 * n),
                                         tag(n))) for n in ns])
    else:
        rec["band_fit"] = {n: band_fit(n, bands[n]) for n in ns}
        td = [{"t_div": rec["band_fit"][n].t_div, "skew": rec["band_fit"][n].skew} for n in ns]
    for n, r in zip(ns, td):
        fits[n].t_div = r["t_div"]
        fits[n].skew = r.get("skew")
    cpu["t_div"] = cpu_s() - t0 - cpu["ring"]
    prc = dict(zip(ns, mf.side_by_side([
        (lambda n=n: fit.prc_run(c, bands[n], fits[n], n, tag(n), decks=1)) for n in ns])))
    cpu["prc"] = cpu_s() - t0 - cpu["ring"] - cpu["t_div"]
    t_inj = mf.inj_fall(prc[n1], prc[n1]["vring"])
    i_ring = fits[n1].i0
    # pump and injector | ring noise, side by side
    blocks = {}

    def chain_a():
        # FB swept about REFD's own place (from the curve's run: REFD after INJ's fall)
        pr = mf.pump_run(c, i_ring, p.vring, t_inj + prc[n1]["refd_after_fall"])
        blocks["pump"] = pr
        if noise:
            blocks["inj"] = mf.inj_noise(c, pr["vring"], pr["slews"])
        blocks["pump_dc"] = mf.pump_dc(c, pr["vring"])
        blocks["lpf"] = mf.lpf_values(c, p.vring)
        blocks["trk"] = mf.trk_run(c, p.vring)
        blocks["su"] = mf.bias_startup(c, i_ring)

    def chain_b():
        for n in ns:
            rf = fits[n]
            u = rf.u_for(n * FREF)
            isf = mf.isf_run(c, bands[n], u, rf.vring, rf.f_of(u), tag(n))
            blocks[("isf", n)] = isf
            # each line's df/dV, then the lines' noise referred through them (review R20)
            gains = mf.line_gains(c, bands[n], u, rf.vring, isf["f"], tag(n))
            blocks[("lines", n)] = gains
            blocks[("noise", n)] = mf.ring_noise(c, bands[n], u, rf.vring, 0.0, isf, tag(n),
                                                 i_ring, gains)
    mf.side_by_side([chain_a, chain_b] if noise else [chain_a])
    cpu["blocks_noise"] = cpu_s() - t0 - sum(cpu.values())
    rec.update(prc=prc, fits=fits, blocks=blocks, t_inj=t_inj)
    return assemble(c, p, rec)


def assemble(c, p, rec):
    """The Params of this corner from the measurements."""
    prc, fits, blocks, bands = rec["prc"], rec["fits"], rec["blocks"], rec["bands"]
    ns = rec.get("ns", PRC_NS)
    n1 = ns[0]
    src = dict(p.source or {})
    where = f"model bench at {c.name}"
    # injection
    tabs = {}
    for n in ns:
        x0, beta = fit.prc_zero(prc[n]["x"], prc[n]["delta"])
        order = np.argsort(prc[n]["x"])
        tabs[n] = dict(x=[float(v) for v in prc[n]["x"][order]],
                       c=[float(v) for v in prc[n]["delta"][order]],
                       th=0.5 / prc[n]["f"], x0=x0, beta=beta)
    inj_v, inj_t = np.asarray(prc[n1]["inj_v"]), np.asarray(prc[n1]["inj_t"])
    vr1 = prc[n1]["vring"]
    up = meas.crossings(inj_t, inj_v, vr1 / 2, "rise")
    dn = meas.crossings(inj_t, inj_v, vr1 / 2, "fall")
    if up.size == 0 or dn.size == 0:
        raise meas.MeasureError("no whole INJ pulse in the phase-response run")
    pr = blocks["pump"]
    t_refd = rec["t_inj"] + pr["refd_minus_inj"]
    # pump
    dc = blocks["pump_dc"]
    icp15 = dc["icp15"]
    w = pr["q"] / icp15
    # noise
    duty = float(np.mean(pr["reset"])) / p.tref
    cp_w, cp_fc = mf.white_flicker(*dc["noise"])
    lpf = blocks["lpf"][0]
    p = p.replace(
        t_inj=rec["t_inj"], inj_width=float(dn[0] - up[0]),
        prc_x=tabs[n1]["x"], prc_c=tabs[n1]["c"], prc_half_period=tabs[n1]["th"],
        prc_n=list(ns), prc_xn=[tabs[n]["x"] for n in ns],
        prc_cn=[tabs[n]["c"] for n in ns], prc_thn=[tabs[n]["th"] for n in ns],
        t_refd=t_refd, t_div=fits[n1].t_div,
        t_div_d=[[int(2 * n), fits[n].t_div] for n in ns],
        icp_unit=icp15 / 15, cp_x=[float(v) for v in pr["x"]], cp_w=[float(v) for v in w],
        pherr_window=mf.pherr_window(pr["pherr"]),
        lpf_r=lpf["r"], lpf_c1=lpf["c1"], lpf_c2=lpf["c2"], lpf_r3=lpf["r3"],
        lpf_c3=lpf["c3"],
        ki_trk=blocks["trk"]["ki"], tau_trk_hold=blocks["trk"]["tau_hold"],
        tau_vring_su=blocks["su"]["tau_su"], tau_vring=blocks["su"]["tau"],
        ref_l_dbc=REF_L_DBC, cp_in2=cp_w * duty, cp_flicker_hz=cp_fc)
    if rec.get("noise", True):
        p = noise_params(p, rec, ns)
    for key, how in (
            ("ring_ctrl", "band transients, CTRL stepped over the window, VTRK mid"),
            ("ring_f", "band transients, CTRL stepped over the window, VTRK mid"),
            ("vring", "the ring's rail from wacmd_bias, mean over the band points"),
            ("kvtrk", f"VTRK +-{mf.DVTRK} V in band {mf.TRK_BAND}"),
            ("kvdd", f"VDD +-{mf.DVDD} V through wacmd_bias, band {mf.TRK_BAND}"),
            ("dfdt", f"temperature +-{mf.DTEMP} K, band {mf.TRK_BAND}"),
            ("ki_trk", "wacmd_trk transient, CTRL at mid +-30 mV"),
            ("tau_trk_hold", "wacmd_trk transient, EN = 0"),
            ("t_inj", "REF to INJ's fall, fit.prc_run at N = 7.5"),
            ("prc_x", "fit.prc_run at N = 7.5 (prc_n: 7.5 and 5)"),
            ("prc_c", "fit.prc_run at N = 7.5 (prc_n: 7.5 and 5)"),
            ("t_refd", "REF to REFD: INJ's fall plus REFD after it (pump deck, trim 4)"),
            ("t_div", "fit.free_running with the divider at D = 15 (t_div_d: D = 10 too)"),
            ("icp_unit", "pump DC currents from wacmd_bias's IREF, D = 15"),
            ("cp_x", "PFD and pump charge against DIV - REFD, REFD from wacmd_inj"),
            ("cp_w", "PFD and pump charge against DIV - REFD, over Icp"),
            ("pherr_window", "PFD sweep of offsets, 20 ps steps"),
            ("lpf", "wacmd_lpf .ac fit"),
            ("tau_vring_su", "wacmd_bias start-up with the ring's current"),
            ("tau_vring", "wacmd_bias start-up without the start-up switch"),
            ("kvring", "the ring's supply points against VRING"),
            ("noise", "estimate: ISF kicks and .noise at bias points (ring, its bias lines "
                      "held), .noise of pump and injector stages; the bias: .noise sweeps at "
                      "N = 7.5 and 5 of every line that reaches the stages referred to the "
                      "ring's frequency through each line's df/dV (DC currents into the lines "
                      "of the free-running ring, closed on NB), and of VRING through kvring "
                      "(bias_fnoise_n)")):
        src[key] = f"{where}: {how}"
    if not rec.get("noise", True):
        src["noise"] = f"{where}: not measured (the agree bench's loop reads no noise)"
    return p.replace(source=src)


def noise_params(p, rec, ns):
    """The noise parameters: the injector's, the ring's at each N (ISF and .noise) and the
    bias's sweep referred to the ring's frequency."""
    blocks = rec["blocks"]
    n1 = ns[0]
    sigma_inj, _ = blocks["inj"]
    l_inj = 10 * math.log10((2 * math.pi * FREF) ** 2 * sigma_inj ** 2 / FREF)
    ring_rows = []
    for n in ns:
        isf = blocks[("isf", n)]
        l1m, fc = mf.ring_phase_noise(isf, blocks[("noise", n)], n * FREF)
        ring_rows.append([n, l1m, fc])
    p = p.replace(ring_l1m_dbc=ring_rows[0][1], ring_flicker_hz=ring_rows[0][2],
                  ring_noise_n=ring_rows, inj_l_dbc=l_inj)
    # the bias lines and VRING referred to the ring's frequency at each measured N, over the
    # .noise sweep; bias_vn2 (CTRL-referred at N = 7.5's Kvco, white plus 1/f through two of
    # its points) is kept for reference only: the jitter integrates the sweep
    rows = []
    for n in ns:
        d = bias_parts(p, rec, n)
        rows.append([n, [float(v) for v in d["f"]], [float(v) for v in d["total"]]])
    d = bias_parts(p, rec, n1)
    _, _, kvco = linear.operating_point(p, n1, rec["bands"][n1])
    s = d["total"] / kvco ** 2
    b_w, b_fc = mf.white_flicker(mf.at_freq(d["f"], s, mf.F_LO),
                                 mf.at_freq(d["f"], s, mf.F_HI))
    return p.replace(bias_vn2=b_w, bias_flicker_hz=b_fc, bias_noise_n=None,
                     bias_fnoise_n=rows)


def bias_parts(p, rec, n):
    """The bias's noise at N referred to the ring's frequency (Hz^2/Hz on the sweep): dict f,
    lines (every line that reaches the stages, through each line's df/dV, in amplitude),
    vring (wacmd_bias's VRING through kvring), total."""
    nz = rec["blocks"][("noise", n)]
    lines = nz["lines"]["s"]
    vring = nz["vring"]["s"] * p.kvring ** 2
    return dict(f=nz["lines"]["f"], lines=lines, vring=vring, total=lines + vring)


def model_figures(p, rec):
    """PM, bandwidth and random jitter for every N in the band the search picks."""
    out = {}
    for n in NS:
        b = rec["bands"][n]
        m = linear.margins(p, n, b)
        rj = jitter.random_jitter(p, n, b)
        tr = linear.tracking(p, n, b)
        out[n] = dict(m=m, rj=rj, tr=tr)
    return out


def run_cocotb(c, path):
    """The RTL around the model with these parameters: lock and relock times."""
    from run import run as run_suite
    res_path = os.path.join(c.dir, "model_locks.json")
    if os.path.exists(res_path):
        os.remove(res_path)
    os.environ["WACMD_MODEL_PARAMS"] = path
    os.environ["WACMD_MODEL_OUT"] = res_path
    rows = run_suite(os.path.join(c.dir, "cocotb"), modules=["cocotb_model_bench"])
    bad = [r for r in rows if not r[1]]
    if bad or not os.path.isfile(res_path):
        raise spice.SimError(f"the cocotb run failed: {bad} (see {c.dir}/cocotb/sim.log)")
    with open(res_path) as fh:
        return json.load(fh)


def main():
    c = spice.Corner()
    rec = {}
    try:
        p = measure(c, rec)
        path = os.path.join(c.dir, f"params_{c.name}.json")
        p.save(path)
        figs = model_figures(p, rec)
        t0 = cpu_s()
        locks = run_cocotb(c, path)
        rec["cpu"]["model_cocotb"] = cpu_s() - t0
    except (spice.SimError, meas.MeasureError, ValueError) as e:
        spice.fail(str(e))
    report(c, p, rec, figs, locks)


def report(c, p, rec, figs, locks):
    F = spice.figure
    print(f"# parameters: {os.path.join(c.dir, f'params_{c.name}.json')}")
    for b in range(8):
        F(f"fmid_b{b}_mhz", rec["f_mid"][b] / 1e6)
    F("vring_v", p.vring)
    F("kvtrk_mhz_per_v", p.kvtrk / 1e6)
    F("kvdd_mhz_per_v", p.kvdd / 1e6)
    F("kvring_mhz_per_v", p.kvring / 1e6)
    F("dfdt_mhz_per_k", p.dfdt / 1e6)
    F("t_div_ps", p.t_div_at(15) * 1e12)
    F("t_div_d10_ps", p.t_div_at(10) * 1e12)
    F("t_inj_ps", p.t_inj * 1e12)
    F("inj_width_ps", p.inj_width * 1e12)
    F("t_refd_ps", p.t_refd * 1e12)
    for n in PRC_NS:
        x0, beta = p.prc_zero(n)
        # the replica's residual: REFD against the lock point's DIV (t_inj + x0 + t_div)
        res = p.t_refd - (p.t_inj + x0 + p.t_div_at(int(2 * n)))
        F("beta", beta)
        F("prc_zero_ps", x0 * 1e12)
        F("prc_residual_ps", res * 1e12)
        # the PLL's aim against it: REFD plus the PFD and pump's zero of charge (w(x) = 0)
        aim = res + float(np.interp(0.0, p.cp_w, p.cp_x))
        F("aim_offset_ps", aim * 1e12)
        F(f"beta_{tag(n)}", beta)
        F(f"prc_zero_{tag(n)}_ps", x0 * 1e12)
        F(f"prc_residual_{tag(n)}_ps", res * 1e12)
        F(f"aim_offset_{tag(n)}_ps", aim * 1e12)
    F("icp_ua", p.icp(15) * 1e6)
    F("icp_d10_ua", rec["blocks"]["pump_dc"]["icp10"] * 1e6)
    F("charge_slope_icp", p.cp_slope0())
    F("cp_zero_ps", float(np.interp(0.0, p.cp_w, p.cp_x)) * 1e12)
    F("pherr_window_ps", p.pherr_window * 1e12)
    F("reset_ps", max(rec["blocks"]["pump"]["reset"]) * 1e12)
    F("r_kohm", p.lpf_r / 1e3)
    F("c1_pf", p.lpf_c1 * 1e12)
    F("c2_pf", p.lpf_c2 * 1e12)
    F("r3_kohm", p.lpf_r3 / 1e3)
    F("c3_pf", p.lpf_c3 * 1e12)
    F("ki_per_s", p.ki_trk)
    F("trk_hold_us", p.tau_trk_hold * 1e6)
    F("vring_settle_ns", rec["blocks"]["su"]["t5"] * 1e9)
    for n in PRC_NS:
        isf = rec["blocks"][("isf", n)]
        l1m, fc = p.ring_noise_at(n)
        F(f"ring_l1m_{tag(n)}_dbc", l1m)
        F(f"ring_flicker_{tag(n)}_khz", fc / 1e3)
        F(f"isf_fit_{tag(n)}_fs", isf["fit_rms"] * 1e15)
    F("inj_sigma_fs", rec["blocks"]["inj"][0] * 1e15)
    F("inj_l_dbc", p.inj_l_dbc)
    F("cp_in2_a2hz", p.cp_in2)
    F("bias_vn2_v2hz", p.bias_vn2)
    F("bias_flicker_khz", p.bias_flicker_hz / 1e3)
    # each line's df/dV at its N's band and CTRL (DC currents into the free-running ring's
    # lines, + and -), NB's own df/dV and each line's part of it (the closure on NB)
    print("# bias lines: df/dV of each line that reaches the stages (MHz/V); knb: NB's df/dV "
          "measured, knb_LINE: each line's part of it; lines_closure: the parts' sum against "
          f"NB's (at most {mf.LINE_CLOSURE:.0%}); lines_steps: the runs' time steps a cycle")
    for n in PRC_NS:
        t = tag(n)
        g = rec["blocks"][("lines", n)]
        for m in g["lines"]:
            F(f"kline_{m}_{t}_mhz_per_v", g["k"][m] / 1e6)
        dv_nb = g["runs"][mf.LINE_SOURCE][0][mf.LINE_SOURCE]
        cl = g["closure"]
        F(f"knb_{t}_mhz_per_v", cl["df"] / dv_nb / 1e6)
        for m in g["lines"]:
            F(f"knb_{m}_{t}_mhz_per_v", cl["parts"][m] / dv_nb / 1e6)
        F(f"lines_closure_{t}_pct", 100 * cl["error"])
        F(f"lines_steps_{t}", g["steps"])
    # the bias noise referred to the ring's frequency, read on the .noise sweep: every line
    # (in amplitude), wacmd_bias's VRING (through kvring) and the total the jitter integrates;
    # each line alone and the sinks alone (BIAS and TBIAS, all the bench took before review
    # R20) at lo and hi; lines_over_sinks: the two in amplitude at lo
    print(f"# bias noise referred to the ring's frequency (Hz^2/Hz), lo = {mf.F_LO:.0e} Hz, "
          f"hi = {mf.F_HI:.0e} Hz; the jitter integrates the whole sweep "
          f"({mf.SWEEP_LO:.0e} to {mf.SWEEP_HI:.0e} Hz, {mf.SWEEP_DEC} points a decade)")
    for n in PRC_NS:
        t = tag(n)
        d = bias_parts(p, rec, n)
        for k in ("lines", "vring", "total"):
            F(f"bias_{k}_{t}_lo_hz2hz", mf.at_freq(d["f"], d[k], mf.F_LO))
            F(f"bias_{k}_{t}_hi_hz2hz", mf.at_freq(d["f"], d[k], mf.F_HI))
        for f0, name in ((1e6, "1m"), (1e7, "10m")):
            F(f"bias_total_{t}_{name}_hz2hz", mf.at_freq(d["f"], d["total"], f0))
        nl = rec["blocks"][("noise", n)]["lines"]
        for m, (lo, hi) in nl["parts"].items():
            F(f"bias_line_{m}_{t}_lo_hz2hz", lo)
            F(f"bias_line_{m}_{t}_hi_hz2hz", hi)
        F(f"bias_sinks_{t}_lo_hz2hz", nl["sinks"][0])
        F(f"bias_sinks_{t}_hi_hz2hz", nl["sinks"][1])
        F(f"bias_lines_over_sinks_{t}_lo",
          math.sqrt(mf.at_freq(d["f"], d["lines"], mf.F_LO) / nl["sinks"][0]))
    worst = {}
    for n in NS:
        f = figs[n]
        F(f"band_{tag(n)}", rec["bands"][n])
        F(f"kvco_{tag(n)}_mhz_per_v", f["m"]["kvco_mhz_per_v"])
        F("pm_deg", f["m"]["pm_deg"])
        F("bw_mhz", f["m"]["bw_mhz"])
        F(f"pm_{tag(n)}_deg", f["m"]["pm_deg"])
        F(f"bw_{tag(n)}_mhz", f["m"]["bw_mhz"])
        F(f"track_tau_{tag(n)}_us", f["tr"]["tau_us"])
    # temperatures one band holds, CTRL and VTRK at their limits (quasi-static, review R6)
    for n in NS:
        lo, hi = linear.hold_range(p, n, rec["bands"][n])
        F(f"hold_lo_{tag(n)}_c", lo)
        F(f"hold_hi_{tag(n)}_c", hi)
    print("# rj_rms_ps is an estimate: the ring's ISF (charge kicks) and .noise densities at "
          "bias points, the bias lines' .noise sweep referred to the ring's frequency, shaped "
          "by the loop's linear transfers with injection on")
    for n in NS:
        rj = figs[n]["rj"]
        F("rj_rms_ps", rj["rj_rms_ps"])
        F(f"rj_{tag(n)}_ps", rj["rj_rms_ps"])
        for k, v in rj["parts_ps"].items():
            F(f"rj_{tag(n)}_{k}_ps", v)
    for k in ("ring", "injector", "reference", "pump_filter_bias"):
        worst[k] = max(figs[n]["rj"]["parts_ps"][k] for n in NS)
        F(f"rj_{k}_ps", worst[k])
    # a loop that does not lock within the RTL run prints the run's length (it locks later or
    # never), with its reason
    lk = locks["limits"]
    times = []
    for r in locks["lock"]:
        us = r["us"]
        if us is None:
            us = lk["lock_us"]
            print(f"# no lock at N = {r['n']} within the {us:.0f} us run: {r['error']}; "
                  f"{[st for _, st in r['trace']][:12]}")
        else:
            t = {}
            for tu, st in r["trace"]:
                t.setdefault(st, tu)
            last = {st: tu for tu, st in r["trace"]}
            print(f"# lock N = {r['n']}: band {r['band']}, band search from "
                  f"{t.get('BAND_SEARCH', 0):.2f} us, last PLL_ACQ from "
                  f"{last.get('PLL_ACQ', 0):.2f} us, INJ_ON from {last.get('INJ_ON', 0):.2f} us, "
                  f"LOCKED at {us:.2f} us; {[st for _, st in r['trace']]}")
        times.append(us)
        F(f"lock_{tag(r['n'])}_us", us)
    F("lock_us", max(times))
    # each relock from its CFG write to LOCKED, and its parts: the count at the new D (to the
    # first PLL_ACQ), the acquisition with any band steps (to the last INJ_ON), the injection's
    # clear cycles (to LOCKED); the chain, then the changes across the range with VTRK at
    # either end of its range (review R30)
    times = []
    cases = [(r, f"relock_{tag(r['n_old'])}_{tag(r['n'])}") for r in locks["relock"]]
    cases += [(r, f"relock_{tag(r['n_old'])}_{tag(r['n'])}_vtrk_{r['vtrk']}")
              for r in locks.get("relock_vtrk", [])]
    for r, name in cases:
        us = r["us"]
        vt = f" VTRK {r['vtrk_v']:.3f} V" if "vtrk_v" in r else ""
        if us is None:
            us = lk["relock_us"]
            print(f"# no relock from N = {r['n_old']} to {r['n']}{vt} within the {us:.0f} us "
                  f"run: {r['error']}")
        else:
            print(f"# relock N = {r['n_old']} -> {r['n']}{vt}: band {r['band_old']} -> "
                  f"{r['band']}, {r['states']}")
            for part in ("count", "acq", "inj"):
                F(f"{name}_{part}_us", r[f"{part}_us"])
        times.append(us)
        F(f"{name}_us", us)
    if times:
        F("relock_us", max(times))
    else:
        print(f"# relock_us not measured: {locks.get('relock_error', 'no relock run')}")
    print("# cpu (s, user + system): " + ", ".join(f"{k} {v:.0f}" for k, v in rec["cpu"].items()))
    F("cpu_s", cpu_s())


if __name__ == "__main__":
    main()
