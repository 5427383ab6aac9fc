"""Ring bench (wacmd_ring): tuning curves of every band, Kvco, band overlap, supply sensitivity,
VTRK range and power, at the corner signoff gives ($SIGNOFF_CORNER).

Command bench (cell = wacmd_ring, wacmd_bias). Every figure comes from this run's own
transients; nothing is cached. Method: for each band, several ring instances, one small deck
each, WORKERS decks at once (each instance with its own VRING, so its current is known):
  - 5 CTRL points over the control window 0.4 V ... VRING-0.4 V (VTRK = VRING/2),
  - 2 supply points at the window centre with the supply stepped -50 mV and +50 mV
    (CTRL and VTRK referred to VRING: they move with it, as the filter's and the tracking
    capacitor's plates do),
  - in the centre band (code 4), 2 more points with VTRK at 0.3 V and at VRING-0.3 V.
Until wacmd_bias is real (its subcircuit in $SIGNOFF_NETLIST holds no element), VRING is an
ideal source at vdd-0.2 and the supply figures are kvring_bK_mhz_per_v (from VRING); once
it is real, VRING comes from wacmd_bias (EN high, IREF into a diode-connected nMOS) and the
figures are kvdd_bK_mhz_per_v (from VDD).
Each ring starts from an .ic kick on stage 1. The frequency is the mean over the last >= 20
rising zero crossings of O1P-O1N after 3 start-up cycles; trap, a time step of at most
1/50 of the fastest instance's period (checked after the run; the deck is run again finer
or longer when the check fails, at most twice).
Prints fmin_mhz, fmax_mhz, overlap_pct, kvco_bK_mhz_per_v, kvco_ratio, kvring_bK_mhz_per_v
(or kvdd_bK_mhz_per_v), kvdd_worst_mhz_per_v, power_mw (the point of the sweep nearest
750 MHz), power_f_mhz (its frequency), vtrk_range_pct, and facts for the integrator
(stage_delay_ps, shp_low_v, shp_high_v, shp_rise_ps, shp_fall_ps, ring_current_ma, all at the
point nearest 750 MHz). Writes ring_tuning.csv and ring_tuning.png in $SIGNOFF_DIR.
"""
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import meas, spice  # noqa: E402

_trapz = getattr(np, "trapezoid", None) or np.trapz
STEPS_PER_CYCLE = 50      # transient rule for frequency
CYCLES = 20               # cycles measured
SKIP_CYCLES = 3           # start-up cycles left out
MAX_RERUNS = 2
DV = 0.05                 # supply step for the sensitivity, V
WORKERS = 4               # decks at once (one ngspice thread each)
CENTRE_BAND = 4


def bias_is_real(netlist):
    """The port list of wacmd_bias when its subcircuit in the netlist holds at least one
    element (it is real), else None (a STUB, or not in the netlist)."""
    text = open(netlist).read()
    m = re.search(r"^\s*\.subckt\s+wacmd_bias\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        return None
    lines = m.group(1).splitlines()
    ports = lines[0].split()
    body = [ln for ln in lines[1:]
            if ln.strip() and not ln.strip().startswith(("*", "+", "."))]
    if not body:
        return None
    ports = [p.upper() for p in ports if "=" not in p]
    unknown = [p for p in ports if p not in ("VDD", "VSS", "EN", "SU", "VRING", "IREF")]
    if unknown:
        raise spice.SimError("wacmd_bias has ports this bench does not know how to tie: "
                             + " ".join(unknown))
    return ports


def instance_lines(i, c, band, ctrl, vtrk, dsup, real_bias):
    """SPICE lines of ring instance i. ctrl and vtrk are (gain, offset): the voltage is
    gain * VRING + offset, VRING being the instance's own rail (it moves with the supply step
    dsup), so that CTRL and VTRK are referred to VRING as the filter's and the tracking
    capacitor's plates are."""
    vr_nom = c.vdd - 0.2
    bits = [c.vdd if (band >> b) & 1 else 0.0 for b in range(3)]
    s = []
    if real_bias:
        s.append(f"Vdd{i} vdd{i} 0 {c.vdd + dsup:.6g}")
        nets = {"VDD": f"vdd{i}", "VSS": "0", "EN": f"vdd{i}", "SU": "0", "VRING": f"vr{i}",
                "IREF": f"iref{i}"}
        s.append(f"Xbias{i} " + " ".join(nets[p] for p in real_bias) + " wacmd_bias")
        # the pump's diode-connected nMOS takes IREF in the loop; here a kit nMOS does
        s.append(f"XIRD{i} iref{i} iref{i} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1")
        # ring current measured through a 0 V source between the bias output and the ring
        s.append(f"Vr{i} vrr{i} vr{i} 0")
        for name, (g, o) in (("c", ctrl), ("t", vtrk)):
            s.append(f"E{name}{i} {name}{i} {name}o{i} vrr{i} 0 {g:.6g}")
            s.append(f"V{name}o{i} {name}o{i} 0 {o:.6g}")
        v0 = vr_nom + dsup   # only the start of the .ic kick
    else:
        v0 = vr_nom + dsup
        s.append(f"Vr{i} vrr{i} 0 {v0:.6g}")
        s.append(f"Vc{i} c{i} 0 {ctrl[0] * v0 + ctrl[1]:.6g}")
        s.append(f"Vt{i} t{i} 0 {vtrk[0] * v0 + vtrk[1]:.6g}")
    s.append(f"Vb{i}0 b{i}0 0 {bits[0]}")
    s.append(f"Vb{i}1 b{i}1 0 {bits[1]}")
    s.append(f"Vb{i}2 b{i}2 0 {bits[2]}")
    s.append(f"X{i} vrr{i} 0 c{i} t{i} b{i}0 b{i}1 b{i}2 0 o1p{i} o1n{i} o2p{i} o2n{i} "
             f"o3p{i} o3n{i} o4p{i} o4n{i} shp{i} shn{i} wacmd_ring")
    s.append(f".ic v(o1p{i})={v0:.6g} v(o1n{i})=0")
    return s


def run_deck(c, name, points, real_bias, f_lo, f_hi, extra_vectors):
    """Simulate the points (dicts), one small deck each, WORKERS at once (the instances do not
    interact, so one deck a point gives what one deck of all would); returns (freqs Hz, mean
    currents A, VRING, CTRL, data of the first point). f_lo, f_hi: guesses of the slowest and
    fastest frequency, corrected and rerun if wrong."""
    for attempt in range(MAX_RERUNS + 1):
        step = 1.0 / (STEPS_PER_CYCLE * f_hi * 1.1)
        t_stop = (SKIP_CYCLES + CYCLES + 1.5) / f_lo

        def one(ip):
            i, p = ip
            body = instance_lines(0, c, p["band"], p["ctrl"], p["vtrk"], p["dsup"], real_bias)
            body.append(f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}")
            vecs = ["v(o1p0)", "v(o1n0)", "i(vr0)", "v(vrr0)", "v(c0)"]
            return spice.run(c, f"{name}_p{i}", "\n".join(body),
                             vectors=vecs + (extra_vectors if i == 0 else []))

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            datas = list(pool.map(one, enumerate(points)))
        d = datas[0]
        freqs, currents, ok, fmeas, vrings, ctrlv = [], [], True, [], [], []
        for i, p in enumerate(points):
            di = datas[i]
            t = di["x"]
            v = di["v(o1p0)"] - di["v(o1n0)"]
            e = meas.crossings(t, v, 0.0, "rise")
            if e.size < SKIP_CYCLES + CYCLES + 1:
                ok = False
                fmeas.append(e.size / t_stop if e.size > 1 else f_lo * 0.5)
                freqs.append(np.nan)
                currents.append(np.nan)
                vrings.append(np.nan)
                ctrlv.append(np.nan)
                continue
            e = e[SKIP_CYCLES:]
            f = meas.mean_frequency(e, e[-(CYCLES + 1)], e[-1])
            sel = t >= e[-(CYCLES + 1)]
            # mean current over the measured whole cycles (time-weighted)
            tt, ii = t[sel & (t <= e[-1])], -di["i(vr0)"][sel & (t <= e[-1])]
            currents.append(_trapz(ii, tt) / (tt[-1] - tt[0]))
            win = sel & (t <= e[-1])
            vrings.append(_trapz(di["v(vrr0)"][win], tt) / (tt[-1] - tt[0]))
            ctrlv.append(_trapz(di["v(c0)"][win], tt) / (tt[-1] - tt[0]))
            freqs.append(f)
            fmeas.append(f)
            if 1.0 / (f * step) < STEPS_PER_CYCLE:
                ok = False
        if ok:
            return (np.array(freqs), np.array(currents), np.array(vrings), np.array(ctrlv), d)
        f_lo = min(f_lo, 0.9 * min(fmeas))
        f_hi = max(f_hi, 1.1 * max(fmeas))
    raise meas.MeasureError(f"deck {name}: no ring instance gave {CYCLES} cycles at "
                            f"{STEPS_PER_CYCLE} steps a cycle after {MAX_RERUNS} reruns")


def main():
    c = spice.Corner()
    real_bias = bias_is_real(c.netlist)
    vr = c.vdd - 0.2
    lo, hi = 0.4, vr - 0.4
    ctrls = np.linspace(lo, hi, 5)
    centre = 0.5 * (lo + hi)
    trk_mid = vr / 2
    sup_name = "kvdd" if real_bias else "kvring"

    curves = {}          # band -> frequencies (Hz) at the 5 CTRL points
    ctrlvs = {}          # band -> CTRL voltages (V) of those points (as simulated)
    currents = {}        # band -> currents (A) at ctrls
    vrings = {}          # band -> VRING (V) at ctrls
    ksup = {}
    vtrk = None
    f_lo, f_hi = 250e6, 620e6          # first guesses, checked and corrected by run_deck
    prev_top = None
    # CTRL point j of the window 0.4 ... VRING-0.4: 0.4 + j/4 (VRING - 0.8)
    sweep = [(j / 4, 0.4 - 0.2 * j) for j in range(5)]
    mid = (0.5, 0.0)                    # VRING/2
    centre_ref = (1.0, -vr / 2)         # the centre, then moving 1:1 with VRING
    for band in range(8):
        pts = [dict(band=band, ctrl=x, vtrk=mid, dsup=0.0) for x in sweep]
        pts += [dict(band=band, ctrl=centre_ref, vtrk=centre_ref, dsup=s) for s in (-DV, DV)]
        if band == CENTRE_BAND:
            pts += [dict(band=band, ctrl=mid, vtrk=v, dsup=0.0)
                    for v in ((0.0, 0.3), (1.0, -0.3))]
        f, i, v, cv, _ = run_deck(c, f"ring_b{band}", pts, real_bias, f_lo, f_hi, [])
        curves[band] = f[:5]
        ctrlvs[band] = cv[:5]
        currents[band] = i[:5]
        vrings[band] = v[:5]
        ksup[band] = (f[6] - f[5]) / (2 * DV)
        if band == CENTRE_BAND:
            f_mid = f[2]
            vtrk = (f[7], f[8], f_mid)
        # next band's guesses: its slowest point is at least this band's (additive legs), its
        # fastest one band step higher (both checked after the run, the deck rerun if wrong)
        top = np.nanmax(f)
        step_up = (top - prev_top) if prev_top is not None else 0.2 * top
        f_lo = 0.97 * np.nanmin(f)
        f_hi = top + 1.3 * max(step_up, 0.03 * top)
        prev_top = top

    # figures
    fmin = curves[0][0]
    fmax = curves[7][-1]
    ov = min((curves[k][-1] - curves[k + 1][0]) / (curves[k][-1] - curves[k][0])
             for k in range(7))
    kvco = [(curves[k][-1] - curves[k][0]) / (ctrlvs[k][-1] - ctrlvs[k][0]) for k in range(8)]
    if min(kvco) <= 0:
        raise meas.MeasureError("a band does not tune upward with CTRL: "
                                + ", ".join(f"{k / 1e6:.0f}" for k in kvco))

    # point nearest 750 MHz: power and the integrator's facts (own deck with waveforms)
    best = min(((b, j) for b in range(8) for j in range(5)),
               key=lambda bj: abs(curves[bj[0]][bj[1]] - 750e6))
    b, j = best
    pt = [dict(band=b, ctrl=sweep[j], vtrk=mid, dsup=0.0)]
    fx = curves[b][j]
    f1, i1, v1, c1, d = run_deck(c, "ring_750", pt, real_bias, 0.9 * fx, 1.1 * fx,
                                 ["v(o2p0)", "v(o2n0)", "v(shp0)", "v(shn0)"])
    t = d["x"]
    e1 = meas.crossings(t, d["v(o1p0)"] - d["v(o1n0)"], 0.0, "both")
    e2 = meas.crossings(t, d["v(o2p0)"] - d["v(o2n0)"], 0.0, "both")
    t0 = t[-1] - CYCLES / f1[0]
    e1 = e1[e1 > t0]
    delays = []
    for x in e1:
        later = e2[e2 > x]
        if later.size:
            delays.append(later[0] - x)
    if len(delays) < 10:
        raise meas.MeasureError("stage delay: too few crossings")
    sel = t > t0
    shp = d["v(shp0)"][sel]
    ts = t[sel]
    s_lo, s_hi = np.percentile(shp, 1), np.percentile(shp, 99)
    l20, l80 = s_lo + 0.2 * (s_hi - s_lo), s_lo + 0.8 * (s_hi - s_lo)
    r20 = meas.crossings(ts, shp, l20, "rise")
    r80 = meas.crossings(ts, shp, l80, "rise")
    f80 = meas.crossings(ts, shp, l80, "fall")
    f20 = meas.crossings(ts, shp, l20, "fall")
    rise = [r80[r80 > x][0] - x for x in r20 if (r80 > x).any()]
    fall = [f20[f20 > x][0] - x for x in f80 if (f20 > x).any()]
    if len(rise) < 5 or len(fall) < 5:
        raise meas.MeasureError("SHP edges: too few")

    # CSV and PNG of the tuning curves
    path = os.path.join(c.dir, "ring_tuning.csv")
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "band", "ctrl_v", "f_mhz", "i_ma", "vring_v"])
        for k in range(8):
            for x, f, i, v in zip(ctrlvs[k], curves[k], currents[k], vrings[k]):
                w.writerow([c.name, k, f"{x:.4f}", f"{f / 1e6:.3f}", f"{i * 1e3:.4f}",
                            f"{v:.4f}"])
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 3.5))
        for k in range(8):
            ax.plot(ctrlvs[k], curves[k] / 1e6, "o-", ms=3, label=f"band {k}")
        ax.axhline(500, color="k", lw=0.5, ls=":")
        ax.axhline(750, color="k", lw=0.5, ls=":")
        ax.set_xlabel("CTRL (V)")
        ax.set_ylabel("f (MHz)")
        ax.set_title(f"wacmd_ring tuning, {c.name} (benches/ring.py)", fontsize=9)
        ax.legend(fontsize=6, ncol=2)
        fig.tight_layout()
        fig.savefig(os.path.join(c.dir, "ring_tuning.png"), dpi=110)
    except ImportError:
        print("note: matplotlib missing, no PNG", file=sys.stderr)

    spice.figure("fmin_mhz", fmin / 1e6)
    spice.figure("fmax_mhz", fmax / 1e6)
    spice.figure("overlap_pct", 100 * ov)
    for k in range(8):
        spice.figure(f"kvco_b{k}_mhz_per_v", kvco[k] / 1e6)
    spice.figure("kvco_ratio", max(kvco) / min(kvco))
    for k in range(8):
        spice.figure(f"{sup_name}_b{k}_mhz_per_v", ksup[k] / 1e6)
    spice.figure(f"{sup_name}_worst_mhz_per_v", max(abs(x) for x in ksup.values()) / 1e6)
    spice.figure("power_mw", v1[0] * i1[0] * 1e3)
    spice.figure("power_f_mhz", f1[0] / 1e6)
    spice.figure("power_band", b)
    spice.figure("power_ctrl_v", c1[0])
    spice.figure("vring_v", v1[0])
    f_trk_lo, f_trk_hi, f_mid = vtrk
    spice.figure("vtrk_range_pct", 100 * min(f_trk_hi - f_mid, f_mid - f_trk_lo) / f_mid)
    spice.figure("vtrk_up_pct", 100 * (f_trk_hi - f_mid) / f_mid)
    spice.figure("vtrk_down_pct", 100 * (f_mid - f_trk_lo) / f_mid)
    spice.figure("stage_delay_ps", np.mean(delays) * 1e12)
    spice.figure("shp_low_v", s_lo)
    spice.figure("shp_high_v", s_hi)
    spice.figure("shp_rise_ps", np.mean(rise) * 1e12)
    spice.figure("shp_fall_ps", np.mean(fall) * 1e12)
    spice.figure("ring_current_ma", i1[0] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as exc:
        spice.fail(str(exc))
