"""Ring bench: tuning, gains and settling of wacmd_ring."""
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import meas, spice  # noqa: E402

_trapz = getattr(np, "trapezoid", None) or np.trapz
STEPS_PER_CYCLE = 50.37   # transient rule for frequency, never a whole number (review R19)
SKIP = 4                  # start-up cycles left out
CYCLES = 12               # cycles measured
MARGIN = 0.12             # frequency guess margin either way, interpolated bands
MAX_RERUNS = 2
WORKERS = 2               # decks at once, one ngspice thread each
DECK_TIMEOUT_S = 600      # a deck past this fails the bench
DV = 0.05                 # supply step, V
DT = 10.0                 # temperature step, K
CENTRE_BAND = 4
CDIV = "6f"               # the divider's clock inputs on SHP and SHN
SEG = 150e-9              # settling: each band's time in a run
EARLY = (50e-9, 70e-9)    # settling: window after the start or the band change
FINAL = (130e-9, 150e-9)  # settling: the settled window
STEP_MARGIN = 1.03        # settling: step from 50 a cycle at this much over the band's f
EDGE = 100e-12            # settling: the band bits' edges
# settling runs (first band, second band, CTRL point): every band first once and second once,
# the largest switches (all three bits), each at both ends of the window over the runs
PAIRS = [(0, 7, "j0"), (7, 0, "j4"), (3, 4, "j4"), (4, 3, "j0"),
         (1, 6, "j0"), (6, 1, "j4"), (2, 5, "j4"), (5, 2, "j0")]
VECS = ["v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(xr.o5p)", "v(xr.o5n)", "v(shp)", "v(shn)",
        "i(vr)", "v(vrr)", "v(c)", "v(xr.nb)"]


def bias_ports(netlist):
    """Port list of wacmd_bias when it holds a device, else None (the rail is then ideal)."""
    text = open(netlist).read().splitlines()
    ports, body, inside = None, 0, False
    for ln in text:
        words = ln.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "wacmd_bias":
            ports, inside = [w.upper() for w in words[2:] if "=" not in w], True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and not words[0].startswith(("*", "+", ".")):
            body += 1
    if ports is None or body == 0:
        return None
    unknown = [p for p in ports if p not in ("VDD", "VSS", "EN", "SU", "VRING", "IREF")]
    if unknown:
        raise spice.SimError("wacmd_bias has ports this bench cannot tie: " + " ".join(unknown))
    return ports


RING_NETS = {"VRING": "vrr", "VSS": "0", "CTRL": "c", "VTRK": "t", "B0": "b0", "B1": "b1",
             "B2": "b2", "INJ": "0", "FAST": "0"}
RING_OUTS = ("O1P", "O1N", "O2P", "O2N", "O3P", "O3N", "O4P", "O4N", "SHP", "SHN")


def ring_line(netlist):
    """The ring's instance, tied by port name: the drawn ring of release 0.2 has no FAST."""
    ports = None
    for ln in open(netlist).read().splitlines():
        words = ln.split()
        if ports is not None:
            if not words or words[0] != "+":
                break
            ports += [w.upper() for w in words[1:] if "=" not in w]
        elif words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "wacmd_ring":
            ports = [w.upper() for w in words[2:] if "=" not in w]
    if ports is None:
        raise spice.SimError("wacmd_ring is not in the netlist")
    nets = dict(RING_NETS, **{o: o.lower() for o in RING_OUTS})
    unknown = [p for p in ports if p not in nets]
    missing = [p for p in nets if p not in ports and p != "FAST"]
    if unknown or missing:
        raise spice.SimError("wacmd_ring's ports are not the bench's: " + " ".join(ports))
    return "Xr " + " ".join(nets[p] for p in ports) + " wacmd_ring"


def points(c, band):
    """The runs of a band's deck: dicts of kind, CTRL and VTRK as (gain, offset) on VRING,
    supply step and temperature."""
    vr = c.vdd - 0.2
    mid = (0.5, 0.0)                   # VRING/2
    centre = (1.0, -vr / 2)            # the window centre, then moving 1:1 with VRING
    pts = [dict(kind=f"j{j}", ctrl=(j / 4, 0.4 - 0.2 * j), vtrk=mid, dv=0.0, temp=c.temp)
           for j in range(5)]          # 0.4 + j/4 (VRING - 0.8)
    if band == CENTRE_BAND:
        pts += [dict(kind="trk_lo", ctrl=mid, vtrk=(0.0, 0.3), dv=0.0, temp=c.temp),
                dict(kind="trk_hi", ctrl=mid, vtrk=(1.0, -0.3), dv=0.0, temp=c.temp)]
    pts += [dict(kind="sup_lo", ctrl=centre, vtrk=centre, dv=-DV, temp=c.temp),
            dict(kind="sup_hi", ctrl=centre, vtrk=centre, dv=DV, temp=c.temp),
            dict(kind="t_lo", ctrl=mid, vtrk=mid, dv=0.0, temp=c.temp - DT),
            dict(kind="t_hi", ctrl=mid, vtrk=mid, dv=0.0, temp=c.temp + DT)]
    return pts


def deck_body(c, band, ports):
    """The ring, its rail and sources; CTRL and VTRK follow VRING through B sources."""
    bits = [c.vdd if (band >> b) & 1 else 0.0 for b in range(3)]
    s = [f"Vdd vdd 0 {c.vdd:.6g}"]
    if ports:
        nets = {"VDD": "vdd", "VSS": "0", "EN": "vdd", "SU": "0", "VRING": "vr", "IREF": "iref"}
        s.append("Xbias " + " ".join(nets[p] for p in ports) + " wacmd_bias")
        # IREF into a diode-connected nMOS, as the pump takes it
        s.append("XIRD iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1")
    else:
        s.append("Bvr vr 0 V = v(vdd) - 0.2")
    # ring current through a 0 V source between the rail and the ring
    s.append("Vr vr vrr 0")
    s += ["Vcg cg 0 0.5", "Vco co 0 0", "Vtg tg 0 0.5", "Vto to 0 0",
          "Bc c 0 V = v(cg) * v(vrr) + v(co)", "Bt t 0 V = v(tg) * v(vrr) + v(to)"]
    s += [f"Vb{b} b{b} 0 {bits[b]}" for b in range(3)]
    s.append(ring_line(c.netlist))
    s += [f"Cdp shp 0 {CDIV}", f"Cdn shn 0 {CDIV}"]
    s.append(f".ic v(o1p)={c.vdd - 0.2:.4g} v(o1n)=0")
    return s


def control(c, name, pts, guesses):
    """.control lines: for each point alter the sources and temperature, run, write."""
    lines, files = [], []
    for p, (f_lo, f_hi) in zip(pts, guesses):
        step = 1.0 / (STEPS_PER_CYCLE * f_hi)
        t_stop = (SKIP + CYCLES + 1.5) / f_lo
        data = os.path.join(c.dir, f"{name}_{p['kind']}.dat")
        if os.path.exists(data):
            os.remove(data)
        files.append(data)
        lines += [f"alter vdd dc={c.vdd + p['dv']:.6g}",
                  f"alter vcg dc={p['ctrl'][0]:.6g}", f"alter vco dc={p['ctrl'][1]:.6g}",
                  f"alter vtg dc={p['vtrk'][0]:.6g}", f"alter vto dc={p['vtrk'][1]:.6g}",
                  f"option temp={p['temp']:.6g}",
                  f"tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
                  f"wrdata {data} {' '.join(VECS)}",
                  "destroy all"]
    return lines, files


def measure(d):
    """Frequency, mean ring current, VRING and CTRL over the last CYCLES whole cycles."""
    t = d["x"]
    e = meas.crossings(t, d["v(o1p)"] - d["v(o1n)"], 0.0, "rise")
    if e.size < SKIP + CYCLES + 1:
        return None, e.size
    e = e[-(CYCLES + 1):]
    win = (t >= e[0]) & (t <= e[-1])
    tt = t[win]
    span = tt[-1] - tt[0]
    return dict(f=CYCLES / (e[-1] - e[0]), i=_trapz(d["i(vr)"][win], tt) / span,
                vring=_trapz(d["v(vrr)"][win], tt) / span, ctrl=_trapz(d["v(c)"][win], tt) / span,
                nb=_trapz(d["v(xr.nb)"][win], tt) / span, t0=e[0], t1=e[-1], d=d), e.size


def run_band(c, band, ports, pts, guesses, tag=""):
    """Run a band's deck (the given points) and return {kind: measurement or None}."""
    name = f"ring_b{band}{tag}"
    ctl, files = control(c, name, pts, guesses)
    spice.run(c, name, "\n".join(deck_body(c, band, ports)), control=ctl,
              timeout_s=DECK_TIMEOUT_S)
    out = {}
    for p, path, (_, f_hi) in zip(pts, files, guesses):
        if not os.path.isfile(path):
            raise spice.SimError(f"ngspice wrote no data for {name} point {p['kind']}")
        d = spice.read_wrdata(path)
        m, n = measure(d)
        step = 1.0 / (STEPS_PER_CYCLE * f_hi)
        if m is not None and 1.0 / (m["f"] * step) >= STEPS_PER_CYCLE:
            out[p["kind"]] = m
        else:
            # too few cycles or too coarse a step: the point runs again with a new guess
            f_est = m["f"] if m is not None else max(n, 1) / d["x"][-1]
            out[p["kind"]] = None
            p["retry"] = f_est
    return out


def run_bands(c, bands, ports, guess_of):
    """Run the bands' decks (WORKERS at once), rerunning failed points; {band: {kind: m}}."""
    def one(band):
        pts = points(c, band)
        res = run_band(c, band, ports, pts, [guess_of(band, p["kind"]) for p in pts])
        for attempt in range(MAX_RERUNS):
            bad = [p for p in pts if res[p["kind"]] is None]
            if not bad:
                break
            g = []
            for p in bad:
                f = p.pop("retry")
                g.append((0.8 * f, 1.25 * f) if attempt else (0.9 * f, 1.1 * f))
            res.update(run_band(c, band, ports, bad, g, tag=f"_r{attempt + 1}"))
        missing = [k for k, m in res.items() if m is None]
        if missing:
            raise meas.MeasureError(f"band {band}: no {CYCLES} cycles at {STEPS_PER_CYCLE} "
                                    f"steps a cycle for {', '.join(missing)} after "
                                    f"{MAX_RERUNS} reruns")
        return band, res

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, bands))


def settle_deck(c, ports):
    """The ring and its rail with the band bits as two-step PWL sources and CTRL at a window
    end, all from parameters (pa*, pb* the first and second band's bits, pcg and pco CTRL)."""
    s = [f"Vdd vdd 0 {c.vdd:.6g}"]
    if ports:
        nets = {"VDD": "vdd", "VSS": "0", "EN": "vdd", "SU": "0", "VRING": "vr", "IREF": "iref"}
        s.append("Xbias " + " ".join(nets[p] for p in ports) + " wacmd_bias")
        s.append("XIRD iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1")
    else:
        s.append("Bvr vr 0 V = v(vdd) - 0.2")
    s.append(".param " + " ".join(f"pa{b}=0 pb{b}=0" for b in range(3)) + " pcg=0 pco=0.4")
    s += ["Vr vr vrr 0", "Bc c 0 V = {pcg} * v(vrr) + {pco}", "Bt t 0 V = 0.5 * v(vrr)"]
    s += [f"Vb{b} b{b} 0 PWL(0 {{pa{b}}} {SEG:.4g} {{pa{b}}} {SEG + EDGE:.4g} {{pb{b}}})"
          for b in range(3)]
    s.append(ring_line(c.netlist))
    s += [f"Cdp shp 0 {CDIV}", f"Cdn shn 0 {CDIV}"]
    s.append(f".ic v(o1p)={c.vdd - 0.2:.4g} v(o1n)=0")
    return s


def settle_runs(c, ports, res, pts):
    """The settling runs in WORKERS decks; each run's step from the faster of its two bands
    (measured in the band decks). Returns a list of (first band, second band, CTRL point,
    settling % after the start, settling % after the change, [settled frequencies])."""
    ctrl = {p["kind"]: p["ctrl"] for p in pts}
    shares = [PAIRS[i::WORKERS] for i in range(WORKERS)]

    def one(j):
        name = f"ring_settle{j}"
        lines, files, steps = [], [], []
        for a, b, kind in shares[j]:
            f_hi = max(res[a][kind]["f"], res[b][kind]["f"])
            step = 1.0 / (STEPS_PER_CYCLE * STEP_MARGIN * f_hi)
            data = os.path.join(c.dir, f"{name}_{a}{b}.dat")
            if os.path.exists(data):
                os.remove(data)
            files.append(data)
            steps.append(step)
            lines += [f"alterparam pa{k}={c.vdd if (a >> k) & 1 else 0}" for k in range(3)]
            lines += [f"alterparam pb{k}={c.vdd if (b >> k) & 1 else 0}" for k in range(3)]
            lines += [f"alterparam pcg={ctrl[kind][0]:.6g}", f"alterparam pco={ctrl[kind][1]:.6g}",
                      "reset", f"tran {step:.4g} {2 * SEG:.4g} 0 {step:.4g}",
                      f"wrdata {data} v(o1p) v(o1n)", "destroy all"]
        spice.run(c, name, "\n".join(settle_deck(c, ports)), control=lines,
                  timeout_s=DECK_TIMEOUT_S)
        out = []
        for (a, b, kind), path, step in zip(shares[j], files, steps):
            if not os.path.isfile(path):
                raise spice.SimError(f"ngspice wrote no data for {name} run {a} -> {b}")
            d = spice.read_wrdata(path)
            e = meas.crossings(d["x"], d["v(o1p)"] - d["v(o1n)"], 0.0, "rise")
            pct, fin = [], []
            for k, band in enumerate((a, b)):
                t0 = k * SEG
                f1 = meas.mean_frequency(e, t0 + EARLY[0], t0 + EARLY[1])
                f2 = meas.mean_frequency(e, t0 + FINAL[0], t0 + FINAL[1])
                if 1.0 / (max(f1, f2) * step) < STEPS_PER_CYCLE:
                    raise meas.MeasureError(f"settling run {a} -> {b}: band {band} at "
                                            f"{f2 / 1e6:.1f} MHz, fewer than "
                                            f"{STEPS_PER_CYCLE} steps a cycle")
                pct.append(100 * abs(f1 / f2 - 1))
                fin.append(f2)
            out.append((a, b, kind, pct[0], pct[1], fin))
        return out

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [r for rs in pool.map(one, range(len(shares))) for r in rs]


def nearest(a, b):
    """Each time of b minus the nearest time of a."""
    idx = np.clip(np.searchsorted(a, b), 1, a.size - 1)
    left, right = a[idx - 1], a[idx]
    return np.where(b - left < right - b, b - left, b - right)


def crossings(m, p, n=None, level=0.0, edge="rise", window=True):
    """Crossings of v(p) - v(n) (or v(p) - level) within the measured cycles, or all."""
    t = m["d"]["x"]
    v = m["d"][p] - (m["d"][n] if n else level)
    e = meas.crossings(t, v, 0.0, edge)
    return e[(e >= m["t0"]) & (e <= m["t1"])] if window else e


def timing(m):
    """Shadow skew, the buffer's delays and the stage delay at one measured point (ps). Edges
    are paired with the nearest edge of the same direction."""
    o1 = [crossings(m, "v(o1p)", "v(o1n)", edge=e, window=False) for e in ("rise", "fall")]
    o5 = [crossings(m, "v(xr.o5p)", "v(xr.o5n)", edge=e, window=False) for e in ("rise", "fall")]
    o5w = [crossings(m, "v(xr.o5p)", "v(xr.o5n)", edge=e) for e in ("rise", "fall")]
    shw = [crossings(m, "v(shp)", "v(shn)", edge=e) for e in ("rise", "fall")]
    # SHP rises on the shadow's rising crossing, SHN on its falling one (at VRING/2)
    half = 0.5 * m["vring"]
    shr = [crossings(m, n, level=half) for n in ("v(shp)", "v(shn)")]
    if min(x.size for x in o5w + shw + shr) < 5 or min(x.size for x in o1) < 3:
        raise meas.MeasureError("too few crossings of stage 1, the shadow or SHP/SHN")
    skew = np.concatenate([nearest(o1[i], o5w[i]) for i in (0, 1)])
    buf = np.concatenate([nearest(o5[i], shw[i]) for i in (0, 1)])
    rise = np.concatenate([nearest(o5[i], shr[i]) for i in (0, 1)])
    o1a = np.sort(np.concatenate(o1))
    o1a = o1a[(o1a >= m["t0"]) & (o1a <= m["t1"])]
    o2 = crossings(m, "v(o2p)", "v(o2n)", edge="both", window=False)
    stage = [o2[o2 > x][0] - x for x in o1a if (o2 > x).any()]
    if len(stage) < 5:
        raise meas.MeasureError("too few stage-2 crossings")
    return dict(skew=1e12 * skew.mean(), skew_pp=1e12 * np.ptp(skew), buf=1e12 * buf.mean(),
                buf_rise=1e12 * rise.mean(), stage=1e12 * np.mean(stage))


def edges(m, node):
    """Low and high levels (1 and 99 %) and mean 20-80 % rise and fall times (ps) of a node."""
    t, v = m["d"]["x"], m["d"][node]
    sel = (t >= m["t0"]) & (t <= m["t1"])
    ts, vs = t[sel], v[sel]
    lo, hi = np.percentile(vs, 1), np.percentile(vs, 99)
    l20, l80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    r20, r80 = meas.crossings(ts, vs, l20, "rise"), meas.crossings(ts, vs, l80, "rise")
    f80, f20 = meas.crossings(ts, vs, l80, "fall"), meas.crossings(ts, vs, l20, "fall")
    rise = [r80[r80 > x][0] - x for x in r20 if (r80 > x).any()]
    fall = [f20[f20 > x][0] - x for x in f80 if (f20 > x).any()]
    if len(rise) < 5 or len(fall) < 5 or hi - lo < 0.5 * m["vring"]:
        raise meas.MeasureError(f"{node}: no clean swing ({lo:.3g} to {hi:.3g} V)")
    return lo, hi, 1e12 * np.mean(rise), 1e12 * np.mean(fall)


def main():
    c = spice.Corner()
    ports = bias_ports(c.netlist)
    sup = "kvdd" if ports else "kvring"

    # bands 0 and 7 with wide guesses, then the others interpolated between them
    wide = {0: (250e6, 650e6), 7: (550e6, 1300e6)}
    res = run_bands(c, [0, 7], ports, lambda b, k: wide[b])

    def guess(band, kind):
        key = "j2" if kind.startswith("trk") else kind
        f = res[0][key]["f"] + (res[7][key]["f"] - res[0][key]["f"]) * band / 7
        if kind.startswith("trk"):
            return 0.85 * f, 1.15 * f
        return (1 - MARGIN) * f, (1 + MARGIN) * f

    res.update(run_bands(c, [1, 2, 3, 4, 5, 6], ports, guess))

    js = [f"j{j}" for j in range(5)]
    curves = {b: np.array([res[b][k]["f"] for k in js]) for b in range(8)}
    ctrlv = {b: np.array([res[b][k]["ctrl"] for k in js]) for b in range(8)}
    fmin, fmax = curves[0][0], curves[7][-1]
    ov = min((curves[k][-1] - curves[k + 1][0]) / (curves[k][-1] - curves[k][0])
             for k in range(7))
    kvco = [(curves[k][-1] - curves[k][0]) / (ctrlv[k][-1] - ctrlv[k][0]) for k in range(8)]
    if min(kvco) <= 0:
        raise meas.MeasureError("a band does not tune upward with CTRL: "
                                + ", ".join(f"{k / 1e6:.0f}" for k in kvco))
    ksup = [(res[b]["sup_hi"]["f"] - res[b]["sup_lo"]["f"]) / (2 * DV) for b in range(8)]
    dfdt = [(res[b]["t_hi"]["f"] - res[b]["t_lo"]["f"]) / (2 * DT) / res[b]["j2"]["f"]
            for b in range(8)]
    # NB's temperature coefficient: the filtered line lags it by its RC under a ramp (R31)
    nb_tc = (res[CENTRE_BAND]["t_hi"]["nb"] - res[CENTRE_BAND]["t_lo"]["nb"]) / (2 * DT)
    f_mid = res[CENTRE_BAND]["j2"]["f"]
    up = (res[CENTRE_BAND]["trk_hi"]["f"] - f_mid) / f_mid
    down = (f_mid - res[CENTRE_BAND]["trk_lo"]["f"]) / f_mid

    def nearest_point(f0):
        return min(((b, k) for b in range(8) for k in js),
                   key=lambda bk: abs(res[bk[0]][bk[1]]["f"] - f0))

    # settling: (band, CTRL point, after a change, %), and the settled frequencies against
    # the band decks' short points (which start from the operating point too)
    settle, agree = [], []
    for a, b, kind, pa, pb, fin in settle_runs(c, ports, res, points(c, 0)):
        settle += [(a, kind, 0, pa), (b, kind, 1, pb)]
        agree += [100 * abs(fin[0] / res[a][kind]["f"] - 1),
                  100 * abs(fin[1] / res[b][kind]["f"] - 1)]
    worst = max(settle, key=lambda r: r[3])

    b75, k75 = nearest_point(750e6)
    m75 = res[b75][k75]
    t75 = timing(m75)
    b50, k50 = nearest_point(500e6)
    t50 = timing(res[b50][k50])
    skew_all = [timing(res[b][k])["skew"] for b in range(8) for k in js]
    shp_lo, shp_hi, shp_rise, shp_fall = edges(m75, "v(shp)")
    fast = res[7]["j4"]
    _, _, fast_rise, fast_fall = edges(fast, "v(shp)")
    fast_lo, fast_hi = (np.percentile(fast["d"]["v(shp)"], q) for q in (1, 99))

    # CSV and PNG of the tuning curves
    with open(os.path.join(c.dir, "ring_tuning.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "band", "ctrl_v", "f_mhz", "i_ma", "vring_v"])
        for b in range(8):
            for k in js:
                m = res[b][k]
                w.writerow([c.name, b, f"{m['ctrl']:.4f}", f"{m['f'] / 1e6:.3f}",
                            f"{m['i'] * 1e3:.4f}", f"{m['vring']:.4f}"])
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 3.5))
        for b in range(8):
            ax.plot(ctrlv[b], curves[b] / 1e6, "o-", ms=3, label=f"band {b}")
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

    fig_ = spice.figure
    fig_("fmin_mhz", fmin / 1e6)
    fig_("fmax_mhz", fmax / 1e6)
    fig_("overlap_pct", 100 * ov)
    for b in range(8):
        fig_(f"kvco_b{b}_mhz_per_v", kvco[b] / 1e6)
    fig_("kvco_ratio", max(kvco) / min(kvco))
    for b in range(8):
        fig_(f"{sup}_b{b}_mhz_per_v", ksup[b] / 1e6)
    fig_(f"{sup}_worst_mhz_per_v", max(abs(x) for x in ksup) / 1e6)
    for b in range(8):
        fig_(f"dfdt_b{b}_ppm_per_k", 1e6 * dfdt[b])
    fig_("nb_tc_mv_per_k", nb_tc * 1e3)
    fig_("nb_v", res[CENTRE_BAND]["j2"]["nb"])
    fig_("settle_pct", worst[3])
    fig_("settle_start_pct", max(r[3] for r in settle if not r[2]))
    fig_("settle_change_pct", max(r[3] for r in settle if r[2]))
    fig_("settle_worst_band", worst[0])
    fig_("settle_worst_ctrl_v", res[worst[0]][worst[1]]["ctrl"])
    fig_("settle_worst_after_change", worst[2])
    fig_("settle_points_pct", max(agree))
    fig_("vtrk_range_pct", 100 * min(up, down))
    fig_("vtrk_up_pct", 100 * up)
    fig_("vtrk_down_pct", 100 * down)
    fig_("power_mw", m75["vring"] * m75["i"] * 1e3)
    fig_("power_f_mhz", m75["f"] / 1e6)
    fig_("power_band", b75)
    fig_("power_ctrl_v", m75["ctrl"])
    fig_("vring_v", m75["vring"])
    fig_("ring_current_ma", m75["i"] * 1e3)
    fig_("stage_delay_ps", t75["stage"])
    fig_("shadow_skew_ps", t75["skew"])
    fig_("shadow_skew_pp_ps", t75["skew_pp"])
    fig_("shadow_skew_worst_ps", max(skew_all, key=abs))
    fig_("buf_delay_ps", t75["buf"])
    fig_("buf_rise_delay_ps", t75["buf_rise"])
    fig_("buf_delay_500_ps", t50["buf"])
    fig_("buf_rise_delay_500_ps", t50["buf_rise"])
    fig_("buf_500_f_mhz", res[b50][k50]["f"] / 1e6)
    fig_("shp_low_v", shp_lo)
    fig_("shp_high_v", shp_hi)
    fig_("shp_rise_ps", shp_rise)
    fig_("shp_fall_ps", shp_fall)
    fig_("shp_fast_f_mhz", fast["f"] / 1e6)
    fig_("shp_fast_low_v", fast_lo)
    fig_("shp_fast_high_v", fast_hi)
    fig_("shp_fast_rise_ps", fast_rise)
    fig_("shp_fast_fall_ps", fast_fall)
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    fig_("cpu_min", sum(r.ru_utime + r.ru_stime for r in ru) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, meas.MeasureError) as exc:
        spice.fail(str(exc))
