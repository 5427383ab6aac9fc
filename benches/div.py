#!/usr/bin/env python3
"""wacmd_div bench"""
import argparse
import os
from concurrent.futures import ThreadPoolExecutor
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import meas, spice  # noqa: E402

EDGE = 60e-12          # clock edge, 0..100%
CLOAD = "15f"          # DIV load: PFD FB input (~5 fF) and a wire (~10 fF)
N_PERIODS = 8          # DIV periods checked after each reset
STEPS_COUNT = 50       # time steps a clock cycle in the counting runs (frequency rule)
STEPS_TIMING = 100     # time steps a clock cycle in the 750 MHz timing/power run
D_VALUES = list(range(10, 16))
F_LOW = 500e6
F_NOM = 750e6
F_RING_MAX_SANE = 4e9  # a ring faster than this is a measurement fault
MAX_JOBS = 2           # ngspice runs at a time (each one thread)
TIMEOUT_S = 900        # each ngspice run; a run past it fails the bench
TDIV_STEP = 5e-12      # the ring-driven clock-to-DIV runs: one step at both rates (<= T/200)
TDIV_REL = 1.2e-9      # their RSTB release (the ring runs from its first cycle)
CTRL_LO = 0.4          # the control window's bottom (the tracker's low flag)
LOCKUP_SPAN = 3        # DIV periods run from an unused state: recovery, then >= 1 whole period
OVERLAPS = (0.2e-9, 0.4e-9, 0.6e-9)   # CKP and CKN both high after each rise (review R25)
ODD_D = (11, 13, 15)   # the values that swap CKP and CKN
MARGIN_ROUNDS = 5      # --margin: rounds of the search, two rates a round (a third each)
# the counter's states in its count (q1 q2 q3 q4) at each modulus D // 2, from 1000; every
# other state of the four flip-flops is a case (the reset state, 1101 at /5 and 0100 at /6 and
# /7, is one of them)
COUNT_STATES = {5: ("1000", "1100", "0110", "0011", "0001"),
                6: ("1000", "1100", "1110", "0111", "0011", "0001"),
                7: ("1000", "1100", "1110", "0111", "0011", "0001", "0000")}


def subckt(netlist_text, name):
    """Ports and body lines of .subckt NAME in the netlist, or None when absent."""
    m = re.search(r"^\s*\.subckt\s+" + re.escape(name) + r"\b(.*?)$(.*?)^\s*\.ends",
                  netlist_text, re.I | re.M | re.S)
    if not m:
        return None
    head = m.group(1)
    body = m.group(2).splitlines()
    # continuation lines of the .subckt line
    ports = head.split()
    for ln in body:
        if ln.startswith("+"):
            ports += ln[1:].split()
        else:
            break
    ports = [p for p in ports if "=" not in p]
    return ports, body


def is_stub(cell):
    if cell is None:
        return True
    _, body = cell
    text = "\n".join(body)
    devices = [ln for ln in body if ln.strip() and ln.strip()[0].upper() in "XMRCLDQ"]
    return ("STUB" in text) or not devices


def ring_lines(bias, vdd, k="", slow=False, band=None, ctrl=None):
    """One wacmd_ring (suffix k) on its own rail: band 7 at CTRL = VRING - 0.4, or with slow
    band 0 at CTRL = CTRL_LO; band (0..7) and ctrl ("top", "mid" or "low": VRING - 0.4, the
    window's centre VRING/2, or CTRL_LO) set any other point; shadow outputs SHP{k}, SHN{k}."""
    if band is None:
        band = 0 if slow else 7
    if ctrl is None:
        ctrl = "low" if slow else "top"
    lines = []
    if bias:
        # the real rail: IREF into a diode-connected nMOS, as the pump has it
        lines += [f"Xbias{k} VDD 0 VDD 0 VRING{k} IREF{k} wacmd_bias",
                  f"XMiref{k} IREF{k} IREF{k} 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1"]
    else:
        lines += [f"Vring{k} VRING{k} 0 {{vdd-0.2}}"]
    if ctrl == "low":
        lines += [f"Vctrl{k} CTRL{k} 0 {CTRL_LO}"]
    elif ctrl == "mid":
        # the window's centre, (CTRL_LO + VRING - CTRL_LO) / 2, on the rail as it is
        lines += [f"Ectrl{k} CTRL{k} 0 VRING{k} 0 0.5"]
    elif ctrl == "top":
        # CTRL = VRING - 0.4, referred to the rail as it is (an ideal buffer)
        lines += [f"Vofs{k} VRING{k} CTRLR{k} 0.4", f"Ectrl{k} CTRL{k} 0 CTRLR{k} 0 1"]
    else:
        raise ValueError(f"ctrl {ctrl!r} is not top, mid or low")
    bits = ["{vdd}" if (band >> b) & 1 else "0" for b in range(3)]
    lines += [
        f"Etrk{k} VTRK{k} 0 VRING{k} 0 0.5",
        f"Vb0{k} B0{k} 0 {bits[0]}", f"Vb1{k} B1{k} 0 {bits[1]}", f"Vb2{k} B2{k} 0 {bits[2]}",
        f"Vinj{k} INJ{k} 0 0",
        f"Xring{k} VRING{k} 0 CTRL{k} VTRK{k} B0{k} B1{k} B2{k} INJ{k} 0 O1P{k} O1N{k} O2P{k} "
        f"O2N{k} O3P{k} O3N{k} O4P{k} O4N{k} SHP{k} SHN{k} wacmd_ring",
        # a kick: the operating point is computed with stage 1 held apart, then released
        f".ic v(O1P{k})={vdd - 0.2:.4g} v(O1N{k})=0",
    ]
    return lines


# ring points the bench runs the divider from: tag -> (band, CTRL, words)
RING_POINTS = {"b7": (7, "top", "band 7 at CTRL = VRING-0.4"),
               "b0": (0, "low", f"band 0 at CTRL = {CTRL_LO}"),
               "b0c": (0, "mid", "band 0 at the window's centre (CTRL = VRING/2)"),
               "b1": (1, "low", f"band 1 at CTRL = {CTRL_LO}")}


def ring_frequency(c, netlist_text):
    """Frequencies of wacmd_ring at each of RING_POINTS (band 7 at the window's top, the
    fastest; band 0 at its bottom, the slowest; band 0 at its centre and band 1 at its bottom,
    where the shadow's outputs overlap most), one ring a point on its own rail in one deck;
    returns ({tag: (frequency, VRING)}, whether the rail is wacmd_bias)."""
    ring = subckt(netlist_text, "wacmd_ring")
    if ring is None:
        spice.fail("wacmd_ring is not in $SIGNOFF_NETLIST: the bench's cell list must hold it")
    if is_stub(ring):
        spice.fail("cells/wacmd_ring.spice is still a STUB: the divider's test rate "
                   "(1.1 x the ring's fastest band) cannot be measured; no fallback rate")
    ports = [p.upper() for p in ring[0]]
    want = ["VRING", "VSS", "CTRL", "VTRK", "B0", "B1", "B2", "INJ", "FAST", "O1P", "O1N", "O2P",
            "O2N", "O3P", "O3N", "O4P", "O4N", "SHP", "SHN"]
    if ports != want:
        spice.fail(f"wacmd_ring's ports are {' '.join(ports)}, not the agreed "
                   f"{' '.join(want)}: update benches/div.py")
    bias = subckt(netlist_text, "wacmd_bias")
    if not is_stub(bias) and [p.upper() for p in bias[0]] != ["VDD", "VSS", "EN", "SU", "VRING",
                                                              "IREF"]:
        spice.fail("wacmd_bias is real but its ports are not VDD VSS EN SU VRING IREF: "
                   "update benches/div.py")
    real = not is_stub(bias)
    rail = "wacmd_bias" if real else "ideal"
    t_stop, t_from, step = 20e-9, 6e-9, 10e-12   # <= 10 ps: >= 50 steps a cycle up to 2 GHz
    # suffixes: "" and "S" as the bench has always named the fastest and slowest rings
    sfx = {"b7": "", "b0": "S", "b0c": "C", "b1": "L"}
    lines = ["Vdd VDD 0 {vdd}"]
    vectors = []
    for tag, (band, ctrl, _) in RING_POINTS.items():
        k = sfx[tag]
        lines += ring_lines(real, c.vdd, k, band=band, ctrl=ctrl)
        vectors += [f"v(shp{k.lower()})", f"v(shn{k.lower()})", f"v(vring{k.lower()})"]
    lines.append(f".tran {step / 10:.4g} {t_stop:.4g} 0 {step:.4g}")
    d = spice.run(c, "div_ring", "\n".join(lines), vectors=vectors, timeout_s=TIMEOUT_S)
    t = d["x"]
    sel = t >= t_from
    out = {}
    for tag, (_, _, what) in RING_POINTS.items():
        k = sfx[tag].lower()
        diff = d[f"v(shp{k})"] - d[f"v(shn{k})"]
        vr = float(np.mean(d[f"v(vring{k})"][sel]))
        swing = float(np.max(diff[sel]) - np.min(diff[sel]))
        if swing < 0.5 * vr:
            spice.fail(f"wacmd_ring ({what}) does not oscillate (SHP-SHN swings {swing:.3g} V "
                       f"after {t_from * 1e9:.0f} ns, VRING {vr:.3g} V): no test rate")
        # SHP's rise through VRING/2: at low rates SHP and SHN are both high for a while, and
        # their difference wanders about zero there
        edges = meas.crossings(t, d[f"v(shp{k})"], vr / 2, "rise")
        f = meas.mean_frequency(edges, t_from, t_stop)
        if not (1e8 < f < F_RING_MAX_SANE):
            spice.fail(f"ring frequency {f:.4g} Hz ({what}) is not plausible")
        if 1.0 / f < 50 * step:
            spice.fail(f"ring at {f / 1e9:.3g} GHz is faster than the run's 50 steps a cycle")
        print(f"note: ring {what} runs at {f / 1e6:.1f} MHz (VRING {rail}, {vr:.3f} V)",
              file=sys.stderr)
        out[tag] = (f, vr)
    return out, real


def tdiv_run(c, name, real, tag, f_ring, d_values, n_div=1):
    """Clock-to-DIV at each D with the real ring driving the divider: one ring at the point
    RING_POINTS[tag] on its rail, its shadow buffer's SHP and SHN into the divider's CKP and
    CKN, DIV into 15 fF; a .control loop over D (alterparam and reset), RSTB released at
    TDIV_REL, run for n_div + 1 DIV edges (odd D: n_div = 2 takes both swaps). Returns per D the list of t_div (s) (None where the
    divider miscounts), from the last SHP or SHN rise through VRING/2 to DIV's rise through
    VDD/2, over every DIV edge (odd D: CKP and CKN edges both), per D the DIV intervals in
    half-cycles of the ring, and per D first_period's result from the release."""
    band, ctrl, _ = RING_POINTS[tag]
    vdd = c.vdd
    period = 1.0 / f_ring
    lines = [".param pd0=0 pd1=0 pd2=0 pd3=0", "Vdd VDD 0 {vdd}",
             *[ln.replace("SHP", "CKP").replace("SHN", "CKN")
               for ln in ring_lines(real, vdd, band=band, ctrl=ctrl)],
             f"Vrst RSTB 0 PWL(0 0 {TDIV_REL:.6g} 0 {TDIV_REL + 50e-12:.6g} {{vdd}})",
             *[f"Vd{b} D{b} 0 {{vdd*pd{b}}}" for b in range(4)],
             "Xdut VDD 0 CKP CKN RSTB D0 D1 D2 D3 DIV wacmd_div",
             f"Cload DIV 0 {CLOAD}"]
    control, files = [], []
    for i, D in enumerate(d_values):
        # the first DIV edge D half-cycles after the first CK rise (within a cycle of the
        # release), then n_div more DIV periods
        t_stop = TDIV_REL + (1.5 + (n_div + 1) * D / 2 + 0.25) * period
        data = os.path.join(c.dir, f"{name}_{i}.dat")
        if os.path.exists(data):
            os.remove(data)
        files.append((D, data))
        control += [f"alterparam pd{b}={(D >> b) & 1}" for b in range(4)]
        control += ["reset", f"tran {TDIV_STEP / 10:.4g} {t_stop:.12g} 0 {TDIV_STEP:.6g}",
                    f"wrdata {data} v(ckp) v(ckn) v(div) v(vring) v(xdut.ck)", "destroy all"]
    spice.run(c, name, "\n".join(lines), timeout_s=TIMEOUT_S, control=control)
    out, counts, firsts = {}, {}, {}
    for D, data in files:
        if not os.path.isfile(data):
            raise spice.SimError(f"ngspice wrote no data for D = {D} in {name}")
        d = spice.read_wrdata(data)
        t = d["x"]
        vr = float(np.mean(d["v(vring)"][t > TDIV_REL]))
        ckp = meas.crossings(t, d["v(ckp)"], vr / 2, "rise")
        ckn = meas.crossings(t, d["v(ckn)"], vr / 2, "rise")
        e50 = meas.crossings(t, d["v(div)"], vdd / 2, "rise")
        e50 = e50[e50 > TDIV_REL]
        half = np.diff(e50) / (period / 2)
        counts[D] = half
        firsts[D] = first_period(t, d["v(ckp)"], d["v(ckn)"], d["v(xdut.ck)"], d["v(div)"],
                                 TDIV_REL, vdd, vr)
        if len(e50) < n_div + 1:
            # DIV stopped or counts long: a miscount (no t_div from this point)
            print(f"note: {name}: D = {D} gave {len(e50)} DIV edges, {n_div + 1} due",
                  file=sys.stderr)
            out[D] = None
            continue
        if np.any(np.abs(half - D) > 0.25):
            # a miscount from the ring's own clocks: counted, no t_div from this point
            print(f"note: {name}: D = {D} miscounts from the ring's clocks: DIV intervals of "
                  + ", ".join(f"{h:.2f}" for h in half) + " half-cycles", file=sys.stderr)
            out[D] = None
            continue
        ck = np.sort(np.concatenate([ckp, ckn]))
        tdiv, sides = [], set()
        for e in e50:
            prev = ck[ck < e]
            if prev.size == 0:
                raise meas.MeasureError(f"{name}: no clock edge before a DIV edge")
            tdiv.append(e - prev[-1])
            sides.add("P" if np.any(np.abs(ckp - prev[-1]) < 1e-15) else "N")
        if max(tdiv) > 0.45 * period:
            raise meas.MeasureError(f"{name}: D = {D} t_div {max(tdiv) * 1e12:.0f} ps is near "
                                    "half a cycle: edge ambiguous")
        if D % 2 and sides != {"P", "N"}:
            raise meas.MeasureError(f"{name}: D = {D} set DIV from one clock only")
        out[D] = tdiv
    return out, counts, firsts


def clock_lines(period, vring, t0=0.0, ovl=0.0, sense=False):
    """Ideal clocks, 0..vring. With ovl = 0, complementary: CKP = vring/2 (1 + tanh(k sin(w t))),
    rising through vring/2 at k*T, with a 20-80% rise of 0.6 EDGE (that of a 0-100% linear
    EDGE); CKN = vring - CKP, rising at k*T + T/2. With ovl > 0 each clock is high for T/2 + ovl
    and low for T/2 - ovl (SHP and SHN both high for ovl after each rise, as the ring's shadow
    is at low rates): CKP = vring/2 (1 + tanh(k (sin(w (t - t0) - p) + sin p))), p = pi ovl / T,
    rising at t0 + k*T and falling at t0 + k*T + T/2 + ovl, the same 20-80% edge; CKN the same
    half a period later. Smooth sources set no breakpoints: with PULSE edges, trap runs here
    stopped now and then at an edge's corner ("timestep too small", a step of 5e-23 s left
    short of the breakpoint). sense: the complementary clocks drive CKP and CKN through 0 V
    sources Vsp and Vsn, whose currents give the charge each clock puts into the divider."""
    w = 2 * np.pi / period
    k = 2 * np.arctanh(0.6) / (w * 0.6 * EDGE)
    if ovl <= 0 and sense:
        return [f"Bckp CKPS 0 V = {vring / 2:.6g} * (1 + tanh({k:.6g} * sin({w:.12g} * (time - {t0:.6g}))))",
                f"Vckr CKR 0 {vring:.6g}",
                "Eckn CKNS CKR CKPS 0 -1",
                "Vsp CKPS CKP 0", "Vsn CKNS CKN 0"]
    if sense:
        raise ValueError("sense is for the complementary clocks only")
    if ovl <= 0:
        return [f"Bckp CKP 0 V = {vring / 2:.6g} * (1 + tanh({k:.6g} * sin({w:.12g} * (time - {t0:.6g}))))",
                f"Vckr CKR 0 {vring:.6g}",
                "Eckn CKN CKR CKP 0 -1"]
    ph = np.pi * ovl / period
    if not 0 < ph < np.pi / 2:
        raise ValueError(f"an overlap of {ovl * 1e9:.3g} ns leaves no low phase at "
                         f"{1e-6 / period:.1f} MHz")
    c = np.sin(ph)
    k = k / np.cos(ph)               # the same slope through vring/2 as the complementary clock
    if k * (1 - c) < 3:
        raise ValueError(f"an overlap of {ovl * 1e9:.3g} ns at {1e-6 / period:.1f} MHz leaves the "
                         "clocks short of their low level")
    arg = f"{w:.12g} * (time - {t0:.6g}) - {ph:.12g}"
    return [f"Bckp CKP 0 V = {vring / 2:.6g} * (1 + tanh({k:.6g} * (sin({arg}) + {c:.12g})))",
            f"Bckn CKN 0 V = {vring / 2:.6g} * (1 + tanh({k:.6g} * ({c:.12g} - sin({arg}))))"]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.12g} {v}" for t, v in points) + ")"


def plan_segments(period, d_values, n_periods, ovl=0.0):
    """Each D: RSTB low for >= 1 ns (whole cycles), released mid-way in CKP's low phase, then
    long enough for the first DIV edge and n_periods more. Every control edge sits mid-way in a
    clock phase, away from the clock's edges (coincident breakpoints of two sources stop
    ngspice); ovl, the clocks' overlap (clock_lines), moves the middles by ovl / 2.
    Returns a list of dicts with the times in seconds."""
    segs = []
    k = 0                                   # cycle index where the segment's reset starts
    n_rst = max(2, int(np.ceil(1e-9 / period)))
    for d in d_values:
        t_rst = (k + 0.25) * period + ovl / 2          # mid CKP-high phase
        t_bits = (k + 1.25) * period + ovl / 2         # D changes while RSTB is low
        t_rel = (k + n_rst + 0.75) * period + ovl / 2  # mid CKP-low phase
        # first DIV edge D half-cycles after the first CK rise (a quarter cycle after the
        # release; a cycle later at a high rate or a late release): room for it, then
        # n_periods of D/2 cycles
        t_end = t_rel + (1.5 + d / 2) * period + n_periods * d * period / 2
        segs.append(dict(D=d, t_rst=t_rst, t_bits=t_bits, t_rel=t_rel, t_end=t_end))
        k = int(np.ceil(t_end / period))     # t_end is never on a clock edge (half cycles + 0.25)
    return segs


def divider_run(c, name, period, d_values, steps, n_periods, vring, ovl=0.0, step=None,
                sense=False):
    """One deck: the divider at one clock rate, D stepping through d_values with a reset each;
    ovl, the clocks' overlap (clock_lines); step, the largest time step (period / steps);
    sense, the clocks' currents (clock_lines) saved as i(vsp) and i(vsn)."""
    segs = plan_segments(period, d_values, n_periods, ovl)
    t_stop = segs[-1]["t_end"]
    tr = 50e-12   # edges of the static control inputs
    rst = [(0, 0)]
    bits = {b: [(0, "{vdd}" if (segs[0]["D"] >> b) & 1 else 0)] for b in range(4)}
    for i, s in enumerate(segs):
        if i > 0:
            rst += [(s["t_rst"], "{vdd}"), (s["t_rst"] + tr, 0)]
            prev = segs[i - 1]["D"]
            for b in range(4):
                if ((prev >> b) & 1) != ((s["D"] >> b) & 1):
                    v0 = "{vdd}" if (prev >> b) & 1 else 0
                    v1 = "{vdd}" if (s["D"] >> b) & 1 else 0
                    t0 = s["t_bits"]           # while RSTB is low
                    bits[b] += [(t0, v0), (t0 + tr, v1)]
        rst += [(s["t_rel"], 0), (s["t_rel"] + tr, "{vdd}")]
    step = period / steps if step is None else step
    lines = ["Vdd VDD 0 {vdd}", *clock_lines(period, vring, ovl=ovl, sense=sense),
             f"Vrst RSTB 0 {pwl(rst)}",
             *[f"Vd{b} D{b} 0 {pwl(bits[b])}" for b in range(4)],
             "Xdut VDD 0 CKP CKN RSTB D0 D1 D2 D3 DIV wacmd_div",
             f"Cload DIV 0 {CLOAD}",
             f".tran {step / 10:.4g} {t_stop:.12g} 0 {step:.6g}"]
    vectors = (["v(ckp)", "v(ckn)", "v(div)", "i(vdd)", "v(rstb)", "v(xdut.ck)"]
               + (["i(vsp)", "i(vsn)"] if sense else []))
    d = spice.run(c, name, "\n".join(lines), vectors=vectors,
                  timeout_s=TIMEOUT_S)
    return d, segs


def first_period(t, ckp, ckn, ck, div, t_rel, vdd, vring):
    """DIV's first two edges after a release at t_rel, counted in half-cycles of the ring from
    the first selected clock rise: the clock rise (CKP or CKN through VRING/2) that starts the
    divider's first CK rise after t_rel (CK through VDD/2), to the clock rise that sets DIV's
    first rising edge (the last one before DIV crosses VDD/2), and to the one that sets its
    second; a half-cycle is one rise of CKP or CKN. Returns (first, second, t_ck1, t_div1)
    or None when there is no CK rise or fewer than two DIV edges."""
    rises = np.sort(np.concatenate([meas.crossings(t, ckp, vring / 2, "rise"),
                                    meas.crossings(t, ckn, vring / 2, "rise")]))
    ck1 = meas.crossings(t, ck, vdd / 2, "rise")
    ck1 = ck1[ck1 > t_rel]
    e50 = meas.crossings(t, div, vdd / 2, "rise")
    e50 = e50[e50 > t_rel]
    if len(ck1) == 0 or len(e50) < 2:
        return None
    src = rises[rises < ck1[0]]
    if src.size == 0:
        raise meas.MeasureError("no clock rise before the first CK rise")
    t_src = src[-1]
    counts = []
    for e in e50[:2]:
        t_set = rises[rises < e][-1]
        counts.append(int(np.count_nonzero((rises > t_src) & (rises <= t_set))))
    return counts[0], counts[1], t_src, e50[0]


def check_segment(d, seg, period, vdd, vring, n_periods):
    """Errors (list of strings) and t_div values (s) of one D segment with n_periods periods."""
    t, div = d["x"], d["v(div)"]
    D = seg["D"]
    errs = []
    win = (t > seg["t_rel"]) & (t <= seg["t_end"])
    tw, vw = t[win], div[win]
    e50 = meas.crossings(tw, vw, 0.5 * vdd, "rise")
    e20 = meas.crossings(tw, vw, 0.2 * vdd, "rise")
    e80 = meas.crossings(tw, vw, 0.8 * vdd, "rise")
    # DIV low during reset (after its first 0.5 ns)
    rwin = (t > seg["t_rst"] + 0.5e-9) & (t < seg["t_rel"])
    if rwin.any() and div[rwin].max() > 0.2 * vdd:
        errs.append(f"DIV not low in reset ({div[rwin].max():.2f} V)")
    if not (len(e20) == len(e50) == len(e80)):
        errs.append(f"runt on DIV (rising crossings at 20/50/80%: {len(e20)}/{len(e50)}/{len(e80)})")
    if len(e50) < n_periods + 1:
        errs.append(f"only {len(e50)} DIV edges after reset, {n_periods + 1} needed")
        return errs, []
    fp = first_period(t, d["v(ckp)"], d["v(ckn)"], d["v(xdut.ck)"], div, seg["t_rel"], vdd,
                      vring)
    if fp is None or fp[0] != D:
        errs.append("first DIV period " + ("not seen" if fp is None else
                                          f"{fp[0]} half-cycles from the first CK rise"))
    half = np.diff(e50) / (period / 2)
    bad = np.abs(half - D) > 0.25
    if bad.any():
        errs.append("intervals of " + ", ".join(f"{h:.2f}" for h in half[bad][:4])
                    + f" half-cycles, not {D}")
    expected = int(np.floor((seg["t_end"] - e50[0]) / (D * period / 2) + 1e-6)) + 1
    if len(e50) != expected:
        errs.append(f"{len(e50)} DIV edges in the window, {expected} expected")
    # t_div: from the last clock rising edge (CKP or CKN at VRING/2) before each DIV edge
    ck = np.sort(np.concatenate([meas.crossings(t, d["v(ckp)"], vring / 2, "rise"),
                                 meas.crossings(t, d["v(ckn)"], vring / 2, "rise")]))
    tdiv = []
    for e in e50:
        prev = ck[ck < e]
        if prev.size == 0:
            raise meas.MeasureError("no clock edge before a DIV edge")
        tdiv.append(e - prev[-1])
    tdiv = np.array(tdiv)
    if tdiv.max() > 0.45 * period:
        errs.append(f"t_div {tdiv.max() * 1e12:.0f} ps is near half a cycle: edge ambiguous")
    return errs, tdiv


def overlap_period(f_max, ovl):
    """The period of the overlap runs: each clock low for half of 1.1 x the fastest band's
    period (the shortest low phase the band search gives the divider) and high for that plus
    ovl. A 0.6 ns overlap does not fit in the fastest rate's own period (0.8 to 1 ns)."""
    return 1.0 / f_max + 2 * ovl


def miscounts(d, seg, period, vdd, vring, n_periods):
    """Miscounted DIV periods of one D segment: DIV intervals other than D half-cycles, DIV
    periods due and missing (n_periods after the first edge), and a first period (first_period)
    other than D half-cycles; with a note of what was seen."""
    t, div = d["x"], d["v(div)"]
    D = seg["D"]
    win = (t > seg["t_rel"]) & (t <= seg["t_end"])
    e50 = meas.crossings(t[win], div[win], 0.5 * vdd, "rise")
    if len(e50) == 0:
        return n_periods + 1, "no DIV edge"
    half = np.diff(e50) / (period / 2)
    bad = int(np.count_nonzero(np.abs(half - D) > 0.25))
    n = bad + max(0, n_periods - len(half))
    fp = first_period(t, d["v(ckp)"], d["v(ckn)"], d["v(xdut.ck)"], div, seg["t_rel"], vdd,
                      vring)
    if fp is None or fp[0] != D:
        n += 1
    return n, (f"first DIV period {fp[0] if fp else '-'} half-cycles from the first CK rise, "
               "intervals "
               + ", ".join(f"{h:.2f}" for h in half) + " half-cycles")


def margin_search(c, f_ring, vring):
    """--margin (by hand): the highest clock rate at which every D = 10..15 counts right (as
    the div_count run, ideal complementary clocks, N_PERIODS periods each) between 0.8 and 3 x
    the fastest band, two rates a round at a third and two thirds of the interval; returns
    (highest rate that counted, lowest that miscounted)."""
    lo, hi = 0.8 * f_ring, 3.0 * f_ring
    for r in range(MARGIN_ROUNDS):
        fs = [lo + (hi - lo) / 3, lo + 2 * (hi - lo) / 3]
        with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            futs = [pool.submit(divider_run, c, f"div_margin{r}_{i}", 1.0 / f, D_VALUES,
                                STEPS_COUNT, N_PERIODS, vring) for i, f in enumerate(fs)]
            res = [fut.result() for fut in futs]
        ok = []
        for f, (d, segs) in zip(fs, res):
            errs = [e for seg in segs
                    for e in check_segment(d, seg, 1.0 / f, c.vdd, vring, N_PERIODS)[0]]
            ok.append(not errs)
            print(f"note: margin round {r}: {f / 1e6:.1f} MHz ({f / f_ring:.3f} x the fastest "
                  f"band) " + ("counts" if not errs else "miscounts: " + errs[0]),
                  file=sys.stderr)
        if ok[1]:
            lo = fs[1]
        elif ok[0]:
            lo, hi = fs[0], fs[1]
        else:
            hi = fs[0]
    return lo, hi


def lockup_cases():
    """(D, state) for every D = 10..15 and every state of the counter outside its count."""
    cases = []
    for D in D_VALUES:
        used = COUNT_STATES[D // 2]
        for k in range(16):
            st = format(k, "04b")
            if st not in used:
                cases.append((D, st))
    return cases


def lockup_run(c, name, period, vring, cases):
    """One deck, one divider: a .control loop over the cases (alterparam and reset), each
    started by .ic in its unused counter state (selector on CKP, WANT, NF and DIV low) with RSTB
    high from t = 0, and run for LOCKUP_SPAN DIV periods. CKP starts mid-way through its low
    phase, so CK is low at t = 0 and its first edge comes a quarter cycle on."""
    # each node's level as a fraction of vdd, from the case's parameters q1..q4
    nodes = {"q1": "q1", "q1b": "1-q1", "q2": "q2", "q2b": "1-q2", "q3": "q3", "q3b": "1-q3",
             "q4": "q4", "q4b": "1-q4",
             "seln": "0", "ln": "1", "want": "0", "wantb": "1", "divi": "0", "divx": "1",
             "nf": "0", "nfb": "1"}
    ic = " ".join(f"v(xl.{n})={{vdd*({e})}}" for n, e in nodes.items())
    lines = [".param q1=0 q2=0 q3=0 q4=0 b0=0 b1=0 b2=0",
             "Vdd VDD 0 {vdd}", *clock_lines(period, vring, t0=period / 4),
             "Vrst RSTB 0 {vdd}",
             *[f"Vb{b} D{b} 0 {{vdd*b{b}}}" for b in range(3)],
             "Xl VDD 0 CKP CKN RSTB D0 D1 D2 VDD DIVL wacmd_div",
             f"Cl DIVL 0 {CLOAD}",
             ".ic " + ic]
    step = period / STEPS_COUNT
    control, files = [], []
    for i, (D, st) in enumerate(cases):
        t_stop = period / 4 + LOCKUP_SPAN * D * period / 2
        data = os.path.join(c.dir, f"{name}_{i}.dat")
        if os.path.exists(data):
            os.remove(data)
        files.append((data, t_stop))
        control += [f"alterparam q{k + 1}={ch}" for k, ch in enumerate(st)]
        control += [f"alterparam b{b}={(D >> b) & 1}" for b in range(3)]
        control += ["reset", f"tran {step / 10:.4g} {t_stop:.12g} 0 {step:.6g}",
                    f"wrdata {data} v(divl)", "destroy all"]
    spice.run(c, name, "\n".join(lines), timeout_s=TIMEOUT_S, control=control)
    out = []
    for data, t_stop in files:
        if not os.path.isfile(data):
            raise spice.SimError(f"ngspice wrote no data for a case of {name}")
        d = spice.read_wrdata(data)
        out.append((d["x"], d["v(divl)"], t_stop))
    return out


def check_lockup(t, div, D, period, vdd, t_stop):
    """Errors of one case: every DIV rising edge from one DIV period after t = 0 to
    t_stop - T/4 comes D half-cycles after the edge before it (that one may come earlier), no
    DIV period passes without an edge, and DIV shows no runt. Also returns the time, in DIV
    periods, of the first edge from which every interval is right."""
    t_dp = D * period / 2
    t_ok, t_end = t_dp, t_stop - period / 4
    e50 = meas.crossings(t, div, 0.5 * vdd, "rise")
    e20 = meas.crossings(t, div, 0.2 * vdd, "rise")
    e80 = meas.crossings(t, div, 0.8 * vdd, "rise")
    good = np.abs(np.diff(e50) / (period / 2) - D) <= 0.25
    k = len(good)
    while k > 0 and good[k - 1]:
        k -= 1
    t_rec = e50[k] / t_dp if len(e50) else float("inf")
    after = e50[(e50 >= t_ok) & (e50 <= t_end)]
    before = e50[e50 < t_ok]
    if len(after) < 2:
        return [f"only {len(after)} DIV edges from one DIV period on"], t_rec
    errs = []
    if after[0] - t_ok > t_dp + period / 8:
        errs.append(f"no DIV edge for {(after[0] - t_ok) / period:.2f} cycles")
    timed = np.concatenate([before[-1:], after])
    half = np.diff(timed) / (period / 2)
    bad = np.abs(half - D) > 0.25
    if bad.any():
        errs.append("intervals of " + ", ".join(f"{h:.2f}" for h in half[bad][:4])
                    + f" half-cycles, not {D}")
    expected = int(np.floor((t_end - after[0]) / t_dp + 1e-6)) + 1
    if len(after) != expected:
        errs.append(f"{len(after)} DIV edges, {expected} expected")
    runt = np.count_nonzero((e20 > timed[0]) & (e20 <= after[0])) > 1
    for a, b in zip(timed[:-1], timed[1:]):
        runt |= (np.count_nonzero((e20 > a) & (e20 <= b)) != 1
                 or np.count_nonzero((e80 > a) & (e80 <= b)) != 1)
    runt |= (np.count_nonzero((e20 > after[-1]) & (e20 <= t_end)) > 0
             or np.count_nonzero((e80 > after[-1]) & (e80 <= t_end)) > 1)
    if runt:
        errs.append("runt on DIV")
    return errs, t_rec


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--f-clk", type=float, default=None,
                    help="by hand only: count at this clock rate (Hz) instead of 1.1 x the ring")
    ap.add_argument("--margin", action="store_true",
                    help="by hand only: search the highest rate at which every D counts, "
                    "against the ring's fastest band; nothing else runs")
    args = ap.parse_args()
    c = spice.Corner()
    vdd = c.vdd
    vring = vdd - 0.2
    with open(c.netlist) as f:
        netlist_text = f.read()
    if is_stub(subckt(netlist_text, "wacmd_div")):
        spice.fail("cells/wacmd_div.spice is a STUB")
    try:
        rates, real = ring_frequency(c, netlist_text)
        f_ring, vr_ring = rates["b7"]
        f_slow = rates["b0"][0]
        if args.margin:
            lo, hi = margin_search(c, f_ring, vr_ring)
            spice.figure("fring_max_mhz", f_ring / 1e6)
            spice.figure("fclk_limit_mhz", lo / 1e6)
            spice.figure("fclk_fail_mhz", hi / 1e6)
            spice.figure("div_margin", lo / f_ring)
            return
        if args.f_clk is None:
            vring = vr_ring
            f_max = 1.1 * f_ring
        else:
            print(f"note: --f-clk {args.f_clk:.4g}: by hand, not the ring's rate", file=sys.stderr)
            f_max = args.f_clk
        cases = lockup_cases()
        halves = [cases[:len(cases) // 2], cases[len(cases) // 2:]]
        # two single-threaded ngspice runs at a time (MAX_JOBS); the longest first
        with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            fut_td = [pool.submit(tdiv_run, c, f"div_tdiv_{tag}", real, tag, rates[tag][0],
                                  D_VALUES) for tag in ("b0", "b7")]
            # the low bands, where the shadow's outputs overlap most: both swaps at every odd D
            # (review R25)
            fut_lo = [pool.submit(tdiv_run, c, f"div_tdiv_{tag}", real, tag, rates[tag][0],
                                  ODD_D, 2) for tag in ("b0c", "b1")]
            # CKP and CKN overlapping, every odd D, each clock's low phase that of f_max
            fut_ovl = [pool.submit(divider_run, c, f"div_overlap{round(o * 1e12)}",
                                   overlap_period(f_max, o), ODD_D, STEPS_COUNT, N_PERIODS,
                                   vring, o, 1.0 / f_max / STEPS_COUNT) for o in OVERLAPS]
            fut_lock = [pool.submit(lockup_run, c, f"div_lockup{k}", 1.0 / f_max, vring, h)
                        for k, h in enumerate(halves)]
            fut_max = pool.submit(divider_run, c, "div_count_fmax", 1.0 / f_max, D_VALUES,
                                  STEPS_COUNT, N_PERIODS, vring)
            fut_low = pool.submit(divider_run, c, "div_count_f500", 1.0 / F_LOW, D_VALUES,
                                  STEPS_COUNT, N_PERIODS, vring)
            fut_nom = pool.submit(divider_run, c, "div_nom", 1.0 / F_NOM, [15], STEPS_TIMING, 4,
                                  vring, sense=True)
            runs = [("fmax", f_max, fut_max.result()), ("f500", F_LOW, fut_low.result())]
            nom = fut_nom.result()
            lock = [r for fut in fut_lock for r in fut.result()]
            tdr = {tag: fut.result()[0] for tag, fut in zip(("b0", "b7"), fut_td)}
            low = {tag: fut.result()[1] for tag, fut in zip(("b0c", "b1"), fut_lo)}
            ring_first = {tag: fut.result()[2]
                          for tag, fut in zip(("b0", "b7", "b0c", "b1"), fut_td + fut_lo)}
            ovl_runs = [fut.result() for fut in fut_ovl]

        # the release (review R29): DIV's first two edges in half-cycles from the first
        # selected clock rise after RSTB, every D of every run from reset
        rel = []    # (run, D, first, second)
        for tag, f, (d, segs) in [(tag, f, r) for tag, f, r in runs] + [
                (f"overlap{round(o * 1e12)}ps", 0, r) for o, r in zip(OVERLAPS, ovl_runs)]:
            for seg in segs:
                fp = first_period(d["x"], d["v(ckp)"], d["v(ckn)"], d["v(xdut.ck)"], d["v(div)"],
                                  seg["t_rel"], vdd, vring)
                rel.append((tag, seg["D"], fp))
        for tag in ring_first:
            for D, fp in ring_first[tag].items():
                rel.append((f"ring_{tag}", D, fp))
        first_err = 0
        for tag, D, fp in rel:
            if fp is None:
                err = D     # no first period seen: as far off as a whole period
            else:
                err = max(abs(fp[0] - D), abs(fp[1] - fp[0] - D))
            first_err = max(first_err, err)
            print(f"note: release {tag} D = {D}: DIV's first edge "
                  + ("not seen" if fp is None else
                     f"{fp[0]} half-cycles, its second {fp[1]}, from the first selected clock "
                     f"rise ({(fp[3] - fp[2]) * 1e9:.3f} ns to DIV's first edge)"),
                  file=sys.stderr)
        fmax_first = {D: fp for tag, D, fp in rel if tag == "fmax"}

        # CKP and CKN overlapping: miscounted DIV periods
        ovl_bad = 0
        for o, (d, segs) in zip(OVERLAPS, ovl_runs):
            period = overlap_period(f_max, o)
            for seg in segs:
                n, what = miscounts(d, seg, period, vdd, vring, N_PERIODS)
                ovl_bad += n
                print(f"note: overlap {o * 1e9:.1f} ns at {1e-6 / period:.1f} MHz, D = "
                      f"{seg['D']}: {n} miscounted DIV periods ({what})", file=sys.stderr)

        # the low bands from the ring's own clocks: the DIV interval farthest from D
        low_bad = [(tag, D) for tag in low for D in ODD_D
                   if len(low[tag][D]) < 2 or np.any(np.abs(low[tag][D] - D) > 0.25)]

        # unused counter states: the right DIV period from one DIV period on
        lock_failed = 0
        worst = {}
        for (D, st), (t, v, t_stop) in zip(cases, lock):
            errs, t_rec = check_lockup(t, v, D, 1.0 / f_max, vdd, t_stop)
            if errs:
                lock_failed += 1
                print(f"note: D = {D} from state {st} (q1..q4) fails: " + "; ".join(errs),
                      file=sys.stderr)
            if t_rec > worst.get(D, (-1.0, ""))[0]:
                worst[D] = (t_rec, st)
        print("note: unused states: DIV on its right grid from (DIV periods, latest state): "
              + ", ".join(f"D = {D}: {w:.2f} ({st})" for D, (w, st) in sorted(worst.items())),
              file=sys.stderr)

        failed = {}
        spreads = []
        for tag, f, (d, segs) in runs:
            period = 1.0 / f
            tdiv_all = []
            for seg in segs:
                errs, tdiv = check_segment(d, seg, period, vdd, vring, N_PERIODS)
                if errs:
                    failed.setdefault(seg["D"], []).append(f"{f / 1e6:.0f} MHz: " + "; ".join(errs))
                tdiv_all += list(tdiv)
            if tdiv_all:
                # the spread counts at f_max (>= 1 GHz: steps of <= 20 ps); at 500 MHz the
                # 40 ps steps blur a ps-level timing, that run only counts
                if tag == "fmax":
                    spreads.append(max(tdiv_all) - min(tdiv_all))
                print(f"note: {tag} {f / 1e6:.1f} MHz: t_div {min(tdiv_all) * 1e12:.1f} ... "
                      f"{max(tdiv_all) * 1e12:.1f} ps over D and edges"
                      + ("" if tag == "fmax" else " (coarse steps: not in the spread)"),
                      file=sys.stderr)
        for D in sorted(failed):
            for msg in failed[D]:
                print(f"note: D = {D} miscounts at {msg}", file=sys.stderr)

        # D = 15 at 750 MHz: t_div, rise time, power
        period = 1.0 / F_NOM
        d, segs = nom
        seg = segs[0]
        errs, tdiv = check_segment(d, seg, period, vdd, vring, 4)
        if errs:
            spice.fail("D = 15 at 750 MHz: " + "; ".join(errs))
        spreads.append(tdiv.max() - tdiv.min())
        t, div = d["x"], d["v(div)"]
        # the release: RSTB through VDD/2 to DIV's first rise, and the first period in ns from
        # the first selected clock rise
        r_rel = meas.crossings(t, d["v(rstb)"], vdd / 2, "rise")
        r_rel = r_rel[r_rel > seg["t_rel"] - period / 4]
        fp_nom = first_period(t, d["v(ckp)"], d["v(ckn)"], d["v(xdut.ck)"], div, seg["t_rel"],
                              vdd, vring)
        if len(r_rel) == 0 or fp_nom is None:
            spice.fail("D = 15 at 750 MHz: no release or no first DIV edge seen")
        win = (t > seg["t_rel"]) & (t <= seg["t_end"])
        r20 = meas.crossings(t[win], div[win], 0.2 * vdd, "rise")
        r80 = meas.crossings(t[win], div[win], 0.8 * vdd, "rise")
        if len(r20) != len(r80) or len(r20) < 2:
            raise meas.MeasureError("DIV rise times: unmatched 20/80% crossings")
        rise = r80 - r20
        e50 = meas.crossings(t[win], div[win], 0.5 * vdd, "rise")
        t0, t1 = e50[0], e50[-1]
        p = (t >= t0) & (t <= t1)
        if p.sum() < 10:
            raise meas.MeasureError("power window holds too few points")
        i_avg = -np.trapezoid(d["i(vdd)"][p], t[p]) / (t[p][-1] - t[p][0])
        power = i_avg * vdd
        # each clock's load: the charge it puts into the divider over a rising edge (a quarter
        # period either side of its crossing) over VRING, mean over the power window's edges
        loads = {}
        for ck, ivec in (("ckp", "i(vsp)"), ("ckn", "i(vsn)")):
            q = []
            for tc in meas.crossings(t, d[f"v({ck})"], vring / 2, "rise"):
                if t0 <= tc - period / 4 and tc + period / 4 <= t1:
                    s = (t >= tc - period / 4) & (t <= tc + period / 4)
                    q.append(np.trapezoid(d[ivec][s], t[s]))
            if len(q) < 4:
                raise meas.MeasureError(f"{ck.upper()}'s load: {len(q)} edges in the window")
            loads[ck] = float(np.mean(q)) / vring

        # clock-to-DIV from the ring's shadow buffer at each D, at both ends of the ring's rates
        ring_bad = [(tag, D) for tag in tdr for D in tdr[tag] if tdr[tag][D] is None]
        ring_all = [x for tag in tdr for D in tdr[tag] if tdr[tag][D] for x in tdr[tag][D]]
        if args.f_clk is None:
            spice.figure("fring_max_mhz", f_ring / 1e6)
        spice.figure("fring_min_mhz", f_slow / 1e6)
        spice.figure("fclk_max_mhz", f_max / 1e6)
        spice.figure("div_errors", len(failed))
        spice.figure("lockup_cases", len(cases))
        spice.figure("lockup_failures", lock_failed)
        spice.figure("tdiv_ps", float(np.mean(tdiv)) * 1e12)
        spice.figure("tdiv_spread_ps", max(spreads) * 1e12)
        spice.figure("div_rise_ps", float(rise.max()) * 1e12)
        spice.figure("power_mw", power * 1e3)
        spice.figure("ckp_load_ff", loads["ckp"] * 1e15)
        spice.figure("ckn_load_ff", loads["ckn"] * 1e15)
        spice.figure("div_ring_errors", len(ring_bad))
        spice.figure("div_first_period_err", first_err)
        for D in D_VALUES:
            fp = fmax_first.get(D)
            spice.figure(f"div_first_d{D}", fp[0] if fp else 0)
        spice.figure("div_first_ns", (fp_nom[3] - fp_nom[2]) * 1e9)
        spice.figure("div_first_from_rstb_ns", (fp_nom[3] - r_rel[0]) * 1e9)
        spice.figure("overlap_fclk_mhz", 1e-6 / overlap_period(f_max, OVERLAPS[-1]))
        spice.figure("overlap_miscounts", ovl_bad)
        for tag in ("b0c", "b1"):
            spice.figure(f"fring_{tag}_mhz", rates[tag][0] / 1e6)
            for D in ODD_D:
                h = low[tag][D]
                spice.figure(f"count_{tag}_d{D}",
                             float(h[np.argmax(np.abs(h - D))]) if len(h) else 0.0)
        spice.figure("div_ring_low_errors", len(low_bad))
        for tag in ("b7", "b0"):
            for D in D_VALUES:
                if tdr[tag][D]:
                    spice.figure(f"tdiv_{tag}_d{D}_ps", float(np.mean(tdr[tag][D])) * 1e12)
        # the spread only when every point counted right (else some D has no t_div)
        if not ring_bad:
            spice.figure("tdiv_ring_spread_ps", (max(ring_all) - min(ring_all)) * 1e12)
        else:
            print("note: tdiv_ring_spread_ps not given: miscounts at "
                  + ", ".join(f"{tag} D = {D}" for tag, D in ring_bad), file=sys.stderr)
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))


if __name__ == "__main__":
    main()
