"""Loop bench"""
import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wacmd import fit, meas, spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLL = os.path.join(ROOT, "cells", "wacmd_pll.spice")
RING_PHASE = os.path.join(ROOT, "benches", "behavioural", "ring_phase.spice")
SETTLE_LOGIC = os.path.join(ROOT, "benches", "behavioural", "settle_logic.sv")
RTL = [os.path.join(ROOT, "rtl", f) for f in ("wacmd_sync2.sv", "wacmd_rst_sync.sv", "wacmd_cdc.sv",
                                               "wacmd_regs.sv", "wacmd_seq.sv", "wacmd_logic.sv")]
# the shadow stage's own outputs (before its buffer), for each injection's correction
SHADOW = ("xpll.xring.o5p", "xpll.xring.o5n")
FREF = fit.FREF
TREF = fit.TREF

# settle run
T0_SETTLE = 2e-9         # first REF edge
SETTLE_MAX = 8e-6        # LOCKED must be set by then
SETTLE_AFTER = 1.2e-6    # run on after injection on; the last 1 us is measured
SETTLE_TIMEOUT_S = 2400
SETTLE_CHECK = 100e-9    # the logic has driven PRESET high by then (from its reset), or the run
                         # stops: a co-simulation with no ports drives nothing


def bits(value, n):
    return fit.bits(value, n)


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


CO_SIM_DEAD = "the logic's co-simulation drove nothing (PRESET low)"


class Settle:
    """The settle run at one corner and N."""

    def __init__(self, c, n, tag):
        self.c, self.n, self.tag = c, n, tag
        self.d = int(round(2 * n))

    def fit(self):
        c, n, tag = self.c, self.n, self.tag
        # the bands at the window centre do not depend on N: N = 5 takes the same points
        self.band_pts = fit.band_points(c, tag, decks=2)
        self.band, self.bands, pc = fit.choose_band(c, n, tag, self.band_pts)
        self.rf = fit.fit_band(c, self.band, n, pc, tag)
        self.prc = fit.prc_run(c, self.band, self.rf, n, tag, decks=2)
        self.coef, self.prc_rms = fit.prc_series(self.prc["theta"], self.prc["delta"])
        self.x0, self.beta = fit.prc_zero(self.prc["x"], self.prc["delta"])
        self.area = fit.pulse_area(self.prc["inj_t"], self.prc["inj_v"], self.prc["vring"])

    def ring_model(self):
        """The phase-domain ring, its parameters and curve written for this corner."""
        rf, n = self.rf, self.n
        f = n * FREF
        text = open(RING_PHASE).read().replace(
            "PRCEXPR", fit.prc_expr(self.coef * 1e12, "v(PSI)+{phs}"))
        path = os.path.join(self.c.dir, f"ring_phase_{self.tag}.spice")
        with open(path, "w") as fh:
            fh.write(text)
        phs = n * FREF * (T0_SETTLE + 25e-12 + self.prc["d_hold"])
        p = dict(n=n, fref=FREF, f0=rf.f0, k1=rf.k1, k2=rf.k2, u0=rf.u0, kt=rf.kt, i0=rf.i0,
                 ki=rf.ki, area=self.area, fnom=f, tdly=0.5 / f + rf.t_div, ttot=rf.t_div,
                 hold=fit.HOLD, phs=phs)
        return path, " ".join(f"{k}={v:.9g}" for k, v in p.items())

    def deck(self):
        c, v = self.c, self.c.vdd
        path, pars = self.ring_model()
        vvp = os.path.join(c.dir, "settle_logic.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "settle_logic",
                        f"-Psettle_logic.BAND={self.band}"] + RTL + [SETTLE_LOGIC], check=True)
        _, wsw, lsw = fit.switch_size(c.netlist)
        dd = bits(self.d, 4)
        vf = self.rf.vring / 2
        lines = [
            f".include {path}",
            f"VDD vdd 0 {v}",
            f"VREF ref 0 PULSE(0 {v} {T0_SETTLE} 50p 50p {TREF / 2 - 50e-12} {TREF})",
            f"Ven en 0 {v}", "Vsu su 0 0",
            "Vt0 t0 0 0", "Vt1 t1 0 0", f"Vt2 t2 0 {v}",
        ] + [f"Vd{i} d{i} 0 {v * dd[i]}" for i in range(4)] + [
            "Xbias vdd 0 en su vring iref wacmd_bias",
            "Xinj vring 0 ref injen t0 t1 t2 inj refd wacmd_inj",
            # INJ's load: the ring's injection switch, its outputs crossing at mid-rail
            "Bmid mid 0 V = 0.5*v(vring)",
            f"Xsw mid inj mid 0 sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}",
            "Xpfd vdd 0 pref div rstb up upb dn dnb pherr wacmd_pfd",
        ] + (["Vpref refd pref 0"] if not AIM_SHIFT else [
            f"VREF2 ref2 0 PULSE(0 {v} {T0_SETTLE + AIM_SHIFT} 50p 50p {TREF / 2 - 50e-12} {TREF})",
            "Xinj2 vring 0 ref2 injen t0 t1 t2 inj2 pref wacmd_inj",
            f"Xsw2 mid inj2 mid 0 sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}"]) + [
            "Xcp vdd 0 up upb dn dnb cpen preset d0 d1 d2 d3 iref cpo nz wacmd_cp",
            "Vcpm cpo cp 0",
            "Xlpf vring cp ctrl nz wacmd_lpf",
            "Xtrk vring 0 vdd ctrl vtrk trken chi clo wacmd_trk",
            f"Xrp vring ctrl vtrk inj div vdd psi rstb wacmd_ring_phase {pars}",
            # the product's logic through d_cosim (Icarus)
            f".model adb adc_bridge(in_low={v / 2} in_high={v / 2} rise_delay=1p fall_delay=1p)",
            f".model dab dac_bridge(out_low=0 out_high={v} t_rise=50p t_fall=50p)",
            "Aad [ref div pherr chi clo] [dref ddiv dph dhi dlo] adb",
            # the compiled logic by its name in the run's folder, ngspice's working folder:
            # ngspice lowercases the deck, sim_args too, so a full path with a capital letter
            # names no file and the co-simulation has no ports
            '.model logm d_cosim simulation="ivlng" sim_args=["settle_logic.vvp"]',
            "Alog [dref ddiv dph dhi dlo] [dpre dcp dinj dtrk drst dlk] logm",
            "Ada [dpre dcp dinj dtrk drst dlk] [preset cpen injen trken rstb lk] dab",
            "Rpre preset 0 1meg", "Rlk lk 0 1meg", "Rrst rstb 0 1meg",
            # the filter at VRING/2, where PRESET takes it from the first REF edge: with the pump
            # off and PRESET low at time 0 it has no DC path but leakage
            f".ic v(psi)=0 v(xpfd.ub)={v} v(xpfd.db)={v} v(cp)={vf:.6g} v(ctrl)={vf:.6g} "
            f"v(nz)={vf:.6g}",
        ]
        return "\n".join(lines)

    def run(self):
        c = self.c
        tmax = 0.5e-9
        data = os.path.join(c.dir, f"settle_{self.tag}.dat")
        vecs = ["v(psi)", "v(ctrl)", "v(vtrk)", "v(vring)", "v(injen)", "v(lk)", "v(pherr)",
                "v(refd)", "v(div)", "i(vcpm)", "v(inj)", "v(xrp.held)", "v(xrp.prc)",
                "v(preset)", "v(rstb)"]
        ctl = [
            # the logic drives PRESET high from its reset: else its co-simulation has no ports
            f"stop when time > {SETTLE_CHECK}",
            f"tran 20p {SETTLE_MAX} 0 {tmax}",
            f"if vecmax(v(preset)) < {c.vdd / 2}",
            f"  echo \"error: {CO_SIM_DEAD}\"",
            "  quit",
            "end",
            "delete all",
            f"stop when v(lk) > {c.vdd / 2}",
            "resume",
            "let ton = time[length(time)-1]",
            f"let tend = ton + {SETTLE_AFTER}",
            "delete all",
            "stop when time > tend",
            "resume",
            f"wrdata {data} {' '.join(vecs)}",
        ]
        # no transient operating point: it would run the bridges and the logic through its
        # pseudo-transient before time 0; a missed operating point fails at once
        if os.path.exists(data):
            os.remove(data)
        spice.run(c, f"settle_{self.tag}", self.deck(), (), timeout_s=SETTLE_TIMEOUT_S,
                  options="method=trap xtrtol=7", control=ctl, save=vecs, optran=False)
        if not os.path.isfile(data):
            raise spice.SimError(f"settle run {self.tag} wrote no data")
        d = spice.read_wrdata(data)
        self.data = d
        return self.measure(d)

    def measure(self, d):
        c, n = self.c, self.n
        t = d["x"]
        ho = meas.crossings(t, d["v(preset)"], c.vdd / 2, "fall")
        if ho.size == 0:
            raise meas.MeasureError(f"settle run {self.tag}: the logic never left PRESET")
        t_h = ho[0]
        lk = meas.crossings(t, d["v(lk)"], c.vdd / 2, "rise")
        if lk.size == 0:
            raise meas.MeasureError(f"settle run {self.tag}: LOCKED never set within "
                                    f"{SETTLE_MAX * 1e6:.0f} us")
        # the injection's last turn-on before LOCKED (PHERR in INJ_ON sends the logic back
        # to PLL_ACQ, which turns it on again); it stays on to the end
        on = meas.crossings(t, d["v(injen)"], c.vdd / 2, "rise")
        on = on[on < lk[0]]
        if on.size == 0:
            raise meas.MeasureError(f"settle run {self.tag}: LOCKED without injection on")
        off = meas.crossings(t, d["v(injen)"], c.vdd / 2, "fall")
        lk_off = meas.crossings(t, d["v(lk)"], c.vdd / 2, "fall")
        if np.any(off > on[-1]) or np.any(lk_off > lk[0]):
            raise meas.MeasureError(f"settle run {self.tag}: lock lost after LOCKED")
        self.tries = int(on.size)
        t_end = t[-1]
        if t_end - on[-1] < 1.0e-6:
            raise meas.MeasureError(f"settle run {self.tag}: under 1 us after injection on")
        ta = t_end - 1.0e-6
        psi = d["v(psi)"]
        pa, pb = np.interp(ta, t, psi), psi[-1]
        ppm = (pb - pa) / (n * FREF * (t_end - ta)) * 1e6
        # no slip: the DIV phase against REF stays within a quarter ring cycle
        w = t >= ta
        slip = float(np.ptp(psi[w]))
        return dict(t_h=t_h, t_on=on[-1] - t_h, t_lock=lk[0] - t_h, tries=self.tries, ppm=ppm,
                    slip=slip,
                    ctrl=float(np.mean(d["v(ctrl)"][w])),
                    u=float(np.mean(d["v(ctrl)"][w] - d["v(vring)"][w])),
                    vring=float(np.mean(d["v(vring)"][w])))


# transistor run
T0 = 0.1e-9              # REF's first rise before alignment, which moves it so that the first
                         # injection meets a rising crossing of stage 1 at its lock point
PLACE_TOL = 5e-12        # the first injection's crossing within this of the lock point (the
                         # crossings read on a run's grid scatter by a few ps as REF moves)
ALIGN_TRIES = 6
K_DIV = 2                # REF edge whose injected crossing DIV's first rise lands on (at even
                         # D; the next at odd D, self.k_div)
K_CP = 2.5               # the pump wakes half a REF period after it
# the operating point is solved at D = 15, the modulus set T_D later while RSTB holds the
# divider (at D = 10, ff_cold, gmin and source stepping both fail on the whole PLL)
T_D = 1e-9
# the whole PLL's options: gmin 1e-10 S (not 1e-12), with which its operating point converges
# at ff_cold (with 1e-12, gmin and source stepping both failed there and the transient
# operating point ran past the time-out; 1e-10 S is 10 GOhm across each junction)
PLL_OPTIONS = "method=trap gmin=1e-10"
# waits in REF cycles, from the injection's pull-in: the first injection meets the ring at
# its lock point (align), so DIV starts up to E0_PULL off it (the ring's drift from its start
# and the count's CTRL away from the aligned one; 180 ps at ss_hot, beta 0.2, before REF was
# placed) and each injection leaves (1 - beta) of the error; pulled in once within E_PULL
E0_PULL = 30e-12
E_PULL = 10e-12
PUMPED = 4               # an open-loop count starts at least 4 cycles after the pump wakes,
STEADY_SLACK = 10        # and at most this many cycles later: at the first window whose
STEADY_Q = 0.02e-15      # charge a cycle moves by at most this (C) a REF cycle, along the
                         # least-squares line through its periods' charges (review R27)
LINE_CYCLES = 8          # REF cycles counted in an open-loop run
RUN_CYCLES = 20          # REF cycles counted in a transistor run
LINE_POINTS = 3          # open-loop counts of the equilibrium line
LINE_TRIES = 5           # open-loop runs for them at most (a run out of lock is not a count)
LINE_STEP_MAX = 0.03     # largest CTRL step between them, V
LINE_STEP_MIN = 2e-3     # smallest, once LINE_POINTS counts have not bracketed the zero, V
OFFSET = 13e-12          # the budgeted 3-sigma REFD-to-PFD offset (F4)
Q_TOL = 0.1e-15          # a run counts only if its mean net charge is within this, C a cycle
OP_TIMEOUT_S = 600         # CPU s, a seed's operating point
ALIGN_TIMEOUT_S = 600
# design aid only (--aim-shift-ps): the PFD's reference moved by this in every run
AIM_SHIFT = 0.0
LINE_TIMEOUT_S = 900
# the ring's start: stage 1 held by .ic during the operating point, O1P low (O1P, O1N), as
# (VDD - VRING_DROP) / 2 plus these, V; the second for a deck whose operating point misses with
# the first (at ff_cold VRING sits 0.275 V under VDD, near the first's O1N)
VRING_DROP = 0.25
KICKS = ((None, -0.25), (-0.05, 0.05))
NUDGE = 1e-3             # V: a held CTRL moved off a value where the operating point misses
NUDGES = (0.0, NUDGE, -NUDGE, 2 * NUDGE)   # (at ff_cold, N = 5, u and u + 1 mV both missed)
N5_STEP_MIN = 5e-3       # V: N = 5's counts at least this far apart (at ff_cold, 0.5 mV apart,
                         # and at tt, 2.4 mV apart, their charges differed by less than the
                         # counts' scatter)
N5_LINE_CYCLES = 16      # REF cycles counted at N = 5, where the injection's phase wanders by
                         # up to 25 ps from cycle to cycle (tt) and the charge a cycle with it
RUN_TIMEOUT_S = 600        # CPU s (a closed run took 294 at ff_cold)


class NoStart(spice.SimError):
    """The ring did not run from its start (it can stay at its balanced point)."""


# ---- the whole PLL's operating point, seeded (ff_cold) ----------------------------------------
# Since the divider's reset state follows D2 (review R29) ngspice misses the whole PLL's
# operating point at ff_cold from every nudge and start: Newton, gmin and source stepping all
# fail, though the divider alone and the PLL without it each converge. At DC the divider meets
# the rest only at gates (SHP, SHN) and ideal sources, so the two solved apart are the whole
# solution; given as .nodeset, the whole deck converges from it on most decks (the nudges
# remain for the rest).
NODE_LINE = re.compile(r"^\s*(?:v\()?([^\s()#]+)\)?\s*=\s*([-+0-9.eE]+)\s*$")


def _op_values(path):
    """Node voltages from ngspice's `print all` of an operating point."""
    out = {}
    with open(path) as f:
        for ln in f:
            m = NODE_LINE.match(ln)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
    if not out:
        raise spice.SimError(f"no node voltages in {path}")
    return out


def _op(c, name, body, options):
    """One operating point; its node voltages."""
    path = os.path.join(c.dir, f"{name}.op")
    if os.path.exists(path):
        os.remove(path)
    spice.run(c, name, body, (), timeout_s=OP_TIMEOUT_S, options=options, optran=False,
              control=["op", "set width=400", f"print all > {path}"])
    return _op_values(path)


def seed(c, name, body, options):
    """.nodeset lines for a whole-PLL deck: the PLL with its divider taken out (DIV tied low
    through 1 MOhm), then the divider alone with SHP, SHN, RSTB and D at that solution's
    values."""
    with open(PLL) as f:
        pll = f.read()
    if not re.search(r"^Xdiv ", pll, re.M):
        raise spice.SimError(f"{PLL} has no Xdiv line to take out")
    # a file of the run's own: the benches' threads seed their decks at once
    nodiv = os.path.join(c.dir, f"{name}_pll_nodiv.spice")
    with open(nodiv, "w") as f:
        f.write(re.sub(r"^Xdiv [^\n]*", "Rdiv DIV VSS 1e6", pll, flags=re.M))
    lines = [ln for ln in body.replace(f".include {PLL}", f".include {nodiv}").splitlines()
             if not ln.lower().startswith(".tran")]
    rest = _op(c, f"{name}_seed_pll", "\n".join(lines), options)
    try:
        ins = {k: rest[k] for k in ("vdd", "xpll.shp", "xpll.shn", "rstb", "d0", "d1", "d2",
                                    "d3")}
    except KeyError as e:
        raise spice.SimError(f"{name}: the seed's operating point has no node {e}") from None
    div = _op(c, f"{name}_seed_div", "\n".join([
        f"VDD vdd 0 {ins['vdd']:.6g}", f"VCKP ckp 0 {ins['xpll.shp']:.6g}",
        f"VCKN ckn 0 {ins['xpll.shn']:.6g}", f"VRSTB rstb 0 {ins['rstb']:.6g}",
    ] + [f"Vd{i} d{i} 0 {ins[f'd{i}']:.6g}" for i in range(4)] + [
        "Xdiv vdd 0 ckp ckn rstb d0 d1 d2 d3 div wacmd_div"]), options)
    vals = dict(rest)
    vals.update({f"xpll.{k}": v for k, v in div.items() if k.startswith("xdiv.")})
    items = [f"v({k})={v:.6g}" for k, v in vals.items()]
    return [".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]


def pll_run(c, name, body, vectors, timeout_s, save):
    """A whole-PLL deck; when ngspice misses its operating point, again from a seed."""
    try:
        return spice.run(c, name, body, vectors, timeout_s=timeout_s, options=PLL_OPTIONS,
                         save=save, optran=False)
    except spice.NoOperatingPoint as e:
        print(f"# {name}: {e}; again from a seeded operating point", flush=True)
    ns = seed(c, name, body, PLL_OPTIONS)
    return spice.run(c, f"{name}_seeded", body + "\n" + "\n".join(ns), vectors,
                     timeout_s=timeout_s, options=PLL_OPTIONS, save=save, optran=False)


def check_started(d, key, t_from, vdd, name):
    """Half the DIV edges expected after RSTB's release at least, or NoStart."""
    t = d["x"]
    want = int((t[-1] - t_from) / TREF)
    got = meas.crossings(t, d[key], vdd / 2, "rise").size
    if want >= 2 and got < want // 2:
        raise NoStart(f"{name}: {got} DIV edges where {want} were due: the ring did not start")
    return d


def nudged(run, u, name, shift):
    """run(u, name, shift, kick), and again with the ring's other start, then from NUDGE
    higher, lower, then twice higher, while ngspice finds no operating point (or runs past its
    time-out)."""
    tries = [(du, k) for du in NUDGES for k in range(len(KICKS))]
    for j, (du, k) in enumerate(tries):
        try:
            return run(u + du, name + ("" if j == 0 else f"_nudged{j}"), shift, k)
        except spice.SimError as e:
            if not isinstance(e, (spice.NoOperatingPoint, NoStart)) \
                    and "timed out" not in str(e):
                raise
            if j + 1 == len(tries):
                raise
            print(f"# {name}: {e}; again at {tries[j + 1][0] * 1e3:+.0f} mV, ring start "
                  f"{tries[j + 1][1]}", flush=True)


class Slip(meas.MeasureError):
    """DIV left REF in an open-loop count: the ring is out of its lock range at that CTRL."""


class Transistor:
    """The whole PLL (cells/wacmd_pll.spice) at one corner and N, injection on from the start:
    the open-loop counts of the equilibrium line and the closed-loop runs started there."""

    def __init__(self, c, n, band, fit_, tag):
        self.c, self.n, self.band, self.rf, self.tag = c, n, band, fit_, tag
        self.d = int(round(2 * n))
        self.tring = 1.0 / (n * FREF)
        # not a whole number of steps a locked ring cycle (review R19): the fits' step too
        self.step = fit.ring_step(n * FREF)
        self.period = 2 if self.d % 2 else 1     # REF cycles of the injections' pattern
        # at odd D the divider counts from a rise of SHP and its first DIV edge comes D half
        # cycles later, on SHN: an odd REF edge's crossing, which is stage 1's falling one
        self.k_div = K_DIV + self.d % 2
        self.line_cycles = LINE_CYCLES
        self.t0 = T0
        self.x0 = None           # the injection's lock point (s after INJ's fall)
        self.t_rel = None
        self.vring_op = None
        self.set_beta(0.2)

    def set_beta(self, beta):
        """The runs' waits from the injection's strength: the pull-in, then in an open-loop
        count PUMPED cycles of the pump (awake from K_CP) before LINE_CYCLES counted; in a
        closed run the pump wakes once pulled in, and RUN_CYCLES are counted from 2.5 later."""
        self.beta = beta
        rest = min(max(abs(1.0 - beta), 0.05), 0.95)
        self.k_pull = float(np.log(E0_PULL / E_PULL) / -np.log(rest))
        self.line_from = int(np.ceil(max(K_CP + PUMPED, self.k_div + self.k_pull + 2)))
        self.line_to = self.line_from + self.line_cycles
        self.line_last = self.line_to + STEADY_SLACK
        self.k_cp_run = max(K_CP, np.ceil(self.k_div + self.k_pull) + 0.5)
        self.run_from = int(self.k_cp_run + 2.5)
        self.run_to = self.run_from + RUN_CYCLES

    def controls(self, t_cp, trk, shift, inj=1, ref=None):
        """The PLL's sources: REF a pulse train from T0 unless ref gives its source line, the
        injection on unless inj is 0."""
        c, v = self.c, self.c.vdd
        b, dd, tr = bits(self.band, 3), bits(self.d, 4), bits(4, 3)
        lines = [
            f".include {PLL}",
            f"VDD vdd 0 {v}",
            ref or f"VREF ref 0 PULSE(0 {v} {self.t0} 50p 50p {TREF / 2 - 50e-12} {TREF})",
            f"VRSTB rstb 0 PWL(0 0 {self.t_rel} 0 {self.t_rel + 20e-12} {v})",
            f"Ven en 0 {v}", "Vsu su 0 0", f"Vinj injen 0 {v * inj}",
            f"Vcpen cpen 0 PWL(0 0 {t_cp} 0 {t_cp + 20e-12} {v})",
            "Vpre preset 0 0", f"Vtrk trken 0 {v * trk}", f"Vclk clken 0 {v}",
        ] + [f"Vb{i} b{i} 0 {v * b[i]}" for i in range(3)] \
          + [f"Vt{i} t{i} 0 {v * tr[i]}" for i in range(3)] \
          + [f"Vd{i} d{i} 0 {v}" if dd[i] else
             f"Vd{i} d{i} 0 PWL(0 {v} {T_D} {v} {T_D + 20e-12} 0)" for i in range(4)] + [
            "Xpll vdd 0 ref en su rstb injen cpen preset trken clken b0 b1 b2 d0 d1 d2 d3 "
            "t0 t1 t2 clkout div pherr chi clo refd pref fbd cpo cp ctrl vtrk vring wacmd_pll",
            "Cclk clkout 0 100f",
            "Vfbd div fbd 0",
        ]
        if shift is not None or AIM_SHIFT:
            shift = (shift or 0.0) + AIM_SHIFT
        if shift is None:
            lines.append("Vpref refd pref 0")
        else:
            # the PFD's reference from a replica injector fed with the same REF edge moved by
            # shift: an exact offset between REFD and the PFD, with no delay element
            _, wsw, lsw = fit.switch_size(c.netlist)
            lines += [
                f"VREF2 ref2 0 PULSE(0 {v} {self.t0 + shift} 50p 50p {TREF / 2 - 50e-12} "
                f"{TREF})",
                "Xinj2 vring 0 ref2 injen t0 t1 t2 inj2 pref wacmd_inj",
                "Bmid2 mid2 0 V = 0.5*v(vring)",
                f"Xsw2 mid2 inj2 mid2 0 sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}",
            ]
        return lines

    def kick(self, k=0):
        """Stage 1 held during the operating point, O1P low, so that the ring starts when it is
        let go (KICKS[k]: O1P at 0 and O1N at VDD - 0.25 V, or 0.1 V apart about mid-rail);
        the PFD starts clean."""
        v = self.c.vdd
        mid = (v - VRING_DROP) / 2
        lo, hi = KICKS[k]
        o1p = 0.0 if lo is None else mid + lo
        o1n = v + hi if lo is None else mid + hi
        return (f"v(xpll.o1p)={o1p:.4g} v(xpll.o1n)={o1n:.4g} v(xpll.xpfd.ub)={v} "
                f"v(xpll.xpfd.db)={v}")

    def align(self, u):
        """REF's first edge placed so that the first injection meets the ring at its lock point
        (the injection's fall x0 before stage 1's unperturbed crossing, read on the shadow: it
        follows stage 1 from its own first crossing, one ring cycle after the start, and is
        never shorted), then RSTB's release so that DIV's first rise comes on the injected crossing of REF edge
        k_div: short runs of the whole PLL with the pump off, each correcting both (review R27).
        A run whose operating point ngspice misses is tried again (nudged)."""
        if self.x0 is None:
            raise meas.MeasureError(f"{self.tag}: no lock point to align the injection to")
        k_acc = 0
        prev = None              # the last run's (REF's edge, error)
        for attempt in range(ALIGN_TRIES):
            x_est = self.t0 + self.k_div * TREF + 0.2e-9
            # DIV's first rise a whole count (N ring cycles) after the first rise of SHP that
            # follows the release (review R29): the release half a cycle before that rise
            self.t_rel = x_est - (self.n + 0.5) * self.tring - k_acc * self.tring
            d = nudged(self._align_run, u, f"align_{self.tag}_{attempt}", None)
            t = d["x"]
            vr = float(np.mean(d["v(vring)"]))
            # the first injection against the lock point
            inj = meas.crossings(t, d["v(xpll.inj)"], vr / 2, "fall")
            inj = inj[inj > self.t0]
            sh = meas.crossings(t, d[f"v({SHADOW[0]})"] - d[f"v({SHADOW[1]})"], 0.0, "rise")
            if inj.size == 0 or sh.size == 0:
                raise meas.MeasureError(f"{self.tag}: no injection or shadow crossing in "
                                        "alignment")
            aim = inj[0] + self.x0
            e = sh[np.argmin(np.abs(sh + self.rf.skew - aim))] + self.rf.skew - aim
            # DIV's first rise against the injected crossing of edge k_div (stage 1 falling
            # there when that edge is a half ring cycle off REF's first)
            edge = "rise" if (self.k_div * self.n) % 1 == 0 else "fall"
            o1 = meas.crossings(t, d["v(xpll.o1p)"] - d["v(xpll.o1n)"], 0.0, edge)
            x = o1[np.argmin(np.abs(o1 - x_est))]
            dv = meas.crossings(t, d["v(div)"], self.c.vdd / 2, "rise")
            if dv.size == 0:
                raise meas.MeasureError(f"{self.tag}: the divider gave no DIV edge in alignment")
            err = dv[0] - (x + self.rf.t_div)
            k = int(round(err / self.tring))
            if abs(err - k * self.tring) > 0.25 * self.tring:
                raise meas.MeasureError(f"{self.tag}: DIV's first rise {err * 1e12:+.0f} ps from "
                                        "the injected crossing, not a whole ring cycle")
            print(f"# align {self.tag} {attempt}: REF at {self.t0 * 1e12:.1f} ps, first "
                  f"injection {e * 1e12:+.1f} ps from the lock point, DIV {k:+d} ring cycles; "
                  f"cpu {cpu_s():.0f} s", flush=True)
            if abs(e) <= PLACE_TOL and k == 0:
                # VRING at the operating point (the ring still; 9.5 mV above its running level
                # at ss_hot): the filter's capacitors hang on VRING, so CTRL - VRING set at the
                # operating point holds as VRING settles
                self.vring_op = float(d["v(vring)"][0])
                return
            # REF later by the error over its slope: about -1 a REF move (the crossing still),
            # up to -2 near the lock point, where the pulse's kick on VRING moves the shadow's
            # crossing too: a secant on the last two runs once REF moves by less than a cycle
            slope = -1.0
            if prev is not None and abs(self.t0 - prev[0]) > 0.1e-12 \
                    and abs(self.t0 - prev[0]) < 0.25 * self.tring:
                slope = float(np.clip((e - prev[1]) / (self.t0 - prev[0]), -3.0, -0.3))
            prev = (self.t0, e)
            t0 = self.t0 - e / slope
            # within the first two ring cycles: too early takes the next rising crossing
            while t0 >= 0.05e-9 + 2 * self.tring:
                t0 -= self.tring
            while t0 < 0.05e-9:
                t0 += self.tring
            self.t0 = t0
            k_acc += k
        raise meas.MeasureError(f"{self.tag}: the first injection and DIV could not be placed "
                                f"in {ALIGN_TRIES} runs")

    def _align_run(self, u, name, shift=None, kick=0):
        body = "\n".join(self.controls(1.0, 0, shift) + [
            f"Bcpo cpo 0 V = v(vring)+{u}", f"Bcp cp 0 V = v(vring)+{u}",
            f"Bct ctrl 0 V = v(vring)+{u}",
            f".ic {self.kick(kick)}",
            f".tran {self.step} {self.t0 + (self.k_div + 1.4) * TREF} 0 {self.step}"])
        vecs = ["v(xpll.o1p)", "v(xpll.o1n)", f"v({SHADOW[0]})", f"v({SHADOW[1]})", "v(div)",
                "v(xpll.inj)", "v(vring)"]
        d = pll_run(self.c, name, body, vecs, ALIGN_TIMEOUT_S, vecs)
        return check_started(d, "v(div)", self.t_rel, self.c.vdd, name)

    def window(self, a, b):
        return self.t0 + (a - 0.5) * TREF, self.t0 + (b - 0.5) * TREF

    def open_loop(self, u, name, shift=None):
        """CTRL (and the pump's output) held at VRING + u: the pump's net charge a REF cycle over
        the count's window, and the run's data. At a few held CTRL values ngspice's operating
        point misses (Newton, gmin and source stepping) where 1 mV either side it does not:
        such a count is tried again (nudged; the count measures its own u)."""
        return nudged(self._open_loop, u, name, shift)

    def _open_loop(self, u, name, shift=None, kick=0):
        t_cp = self.t0 + K_CP * TREF
        _, t_last = self.window(self.line_from, self.line_last)
        body = "\n".join(self.controls(t_cp, 0, shift) + [
            f"Bcpo cpx 0 V = v(vring)+{u}", "Vcm cpx cpo 0",
            f"Bcp cp 0 V = v(vring)+{u}", f"Bct ctrl 0 V = v(vring)+{u}",
            f".ic {self.kick(kick)}",
            f".tran {self.step} {t_last + 0.5 * TREF} 0 {self.step}"])
        vecs = self.vectors() + ["i(vcm)"]
        d = pll_run(self.c, name, body, vecs, LINE_TIMEOUT_S, vecs)
        check_started(d, "v(fbd)", self.t_rel, self.c.vdd, name)
        d["i_pump"] = -d["i(vcm)"]
        start, qs, steady = self.steady_start(d, self.line_from, self.line_last,
                                              self.line_cycles)
        ta, tb = self.window(start, start + self.line_cycles)
        r = self.measure(d, ta, tb, self.line_cycles, name)
        r.update(start=start, q_periods=qs, steady=steady)
        return r

    def period_charges(self, d, a, b):
        """The pump's net charge a REF cycle over each period of the injections' pattern
        from REF cycle a to b (C)."""
        t, i = d["x"], d["i_pump"]
        out = []
        for k in range(a, b, self.period):
            ta, tb = self.window(k, k + self.period)
            sel = (t >= ta) & (t <= tb)
            out.append(float(np.trapezoid(i[sel], t[sel])) / self.period)
        return np.array(out)

    def steady_start(self, d, first, last, cycles):
        """The first REF cycle from first (in steps of the pattern's period, up to last) from
        which the cycles counted have a steady charge: the least-squares line through their
        periods' charges moves by at most STEADY_Q a REF cycle (review R27). Returns (the
        cycle, the counted periods' charges, True), or the last window and False when none is
        steady."""
        m = cycles // self.period
        q = self.period_charges(d, first, last)
        x = np.arange(m) * self.period
        for j in range(q.size - m + 1):
            w = q[j:j + m]
            if abs(np.polyfit(x, w, 1)[0]) <= STEADY_Q:
                return first + j * self.period, w, True
        j = q.size - m
        return first + j * self.period, q[j:], False

    def closed(self, u, name, shift=None):
        """The closed loop started at VRING + u (filter's nodes there, VTRK at mid-range, the
        tracking integrator running), RUN_CYCLES measured. A run whose operating point ngspice
        misses (at ff_cold, the 0 ps run from the line's zero in two runs of the bench) is run
        again (nudged): the loop settles from either."""
        return nudged(self._closed, u, name, shift)

    def _closed(self, u, name, shift=None, kick=0):
        t_cp = self.t0 + self.k_cp_run * TREF
        _, t_last = self.window(self.run_from, self.run_to + STEADY_SLACK)
        c0 = self.vring_op + u
        body = "\n".join(self.controls(t_cp, 1, shift) + [
            "Vcpm cpo cp 0",
            f".ic {self.kick(kick)} v(cp)={c0} v(ctrl)={c0} v(xpll.nz)={c0} "
            f"v(vtrk)={self.vring_op / 2}",
            f".tran {self.step} {t_last + 0.5 * TREF} 0 {self.step}"])
        vecs = self.vectors() + ["i(vcpm)", "i(vdd)"]
        d = pll_run(self.c, name, body, vecs, RUN_TIMEOUT_S, vecs)
        check_started(d, "v(fbd)", self.t_rel, self.c.vdd, name)
        d["i_pump"] = d["i(vcpm)"]
        # the run's count starts once its charge is steady, as an open-loop count's (R27)
        start, qs, steady = self.steady_start(d, self.run_from, self.run_to + STEADY_SLACK,
                                              RUN_CYCLES)
        ta, tb = self.window(start, start + RUN_CYCLES)
        r = self.measure(d, ta, tb, RUN_CYCLES, name)
        r.update(q_periods=qs, start=start, steady=steady)
        t = d["x"]
        sel = (t >= ta) & (t <= tb)
        r["power"] = -float(np.trapezoid(d["i(vdd)"][sel], t[sel])) / (tb - ta) * self.c.vdd
        edges = meas.crossings(t, d["v(clkout)"], self.c.vdd / 2, "rise")
        f = meas.mean_frequency(edges, ta, tb)
        r["f"] = f
        r["ppm"] = (f - self.n * FREF) / (self.n * FREF) * 1e6
        r["spur"], r["spur_off"] = meas.periodic_spur_dbc(t, d["v(clkout)"], self.n * FREF,
                                                          10e6, 100e6, ta, tb)
        r["data"] = d
        return r

    def vectors(self):
        return ["v(xpll.o1p)", "v(xpll.o1n)", f"v({SHADOW[0]})", f"v({SHADOW[1]})",
                "v(xpll.inj)", "v(vring)", "v(pref)", "v(fbd)", "v(ctrl)", "v(clkout)"]

    def measure(self, d, ta, tb, ncyc, name):
        """Net charge a cycle, the PFD's inputs lined up, the count, each injection's
        correction against the shadow."""
        c = self.c
        t = d["x"]
        sel = (t >= ta) & (t <= tb)
        q = float(np.trapezoid(d["i_pump"][sel], t[sel])) / ncyc
        r_e = meas.crossings(t, d["v(pref)"], np.max(d["v(pref)"]) / 2, "rise")
        f_e = meas.crossings(t, d["v(fbd)"], c.vdd / 2, "rise")
        r_e = r_e[(r_e >= ta) & (r_e <= tb)]
        if f_e.size == 0:
            raise Slip(f"{name}: no DIV edge (the divider or the ring did not run)")
        fb = []
        for tr in r_e:
            k = np.argmin(np.abs(f_e - tr))
            fb.append(f_e[k] - tr)
        if not fb or max(abs(x) for x in fb) > 0.3 * self.tring:
            raise Slip(f"{name}: DIV is not on REF at the PFD (FB - REF up to "
                                    f"{max(fb, key=abs) * 1e12 if fb else float('nan'):+.0f} ps)")
        # the count: CLKOUT rising edges in every pair of REF periods
        ck = meas.crossings(t, d["v(clkout)"], c.vdd / 2, "rise")
        per = 2 if (2 * self.n) % 2 else 1
        want = int(round(self.n * per))
        errors = 0
        k = ta
        while k + per * TREF <= tb + 1e-15:
            cnt = int(np.sum((ck >= k) & (ck < k + per * TREF)))
            errors += cnt != want
            k += per * TREF
        corr = self.corrections(d, ta, tb)
        return dict(q=q, fb=float(np.mean(fb)), count_errors=errors, corr=corr,
                    ctrl=float(np.mean(d["v(ctrl)"][sel] - d["v(vring)"][sel])))

    def corrections(self, d, ta, tb):
        """Each injection's shift of stage 1's crossing from the shadow's (the crossing before
        the correction), less their free-running skew."""
        t = d["x"]
        vr = float(np.mean(d["v(vring)"]))
        inj = meas.crossings(t, d["v(xpll.inj)"], vr / 2, "fall")
        inj = inj[(inj >= ta) & (inj <= tb)]
        o1 = meas.crossings(t, d["v(xpll.o1p)"] - d["v(xpll.o1n)"], 0.0, "both")
        sh = meas.crossings(t, d[f"v({SHADOW[0]})"] - d[f"v({SHADOW[1]})"], 0.0, "both")
        out = []
        for ti in inj:
            ks = np.argmin(np.abs(sh - ti))
            k1 = np.argmin(np.abs(o1 - sh[ks]))
            out.append(o1[k1] - sh[ks] - self.rf.skew)
        if not out:
            raise meas.MeasureError("no injection pulses in the window")
        return np.array(out)


def line_zero(us, qs):
    """Line of net charge against u through the counts, weighted towards those nearest zero
    (the charge's slope doubles near its zero, R5): (slope C/V, zero u)."""
    us, qs = np.asarray(us, float), np.asarray(qs, float)
    w = 1.0 / (0.2e-15 + np.abs(qs))
    slope, icpt = np.polyfit(us, qs, 1, w=w)
    if slope >= 0:
        raise meas.MeasureError(f"the net charge does not fall as CTRL rises (slope "
                                f"{slope * 1e12:+.3f} fC/mV)")
    return float(slope), float(-icpt / slope)


def equilibrium(tr, u_start, tag, min_step=0.0):
    """The equilibrium line: an open-loop count at u_start, then each count at the zero of the
    line through the two counts that bracket it (or, before a bracket, through the counts so
    far; the first step from the architecture's gain, Icp Kvco Tref / (f0 beta), doubled near
    zero), each step at most LINE_STEP_MAX; a count where DIV slips off REF is out of the lock
    range, and the next is half-way back. LINE_POINTS good counts in all, at most LINE_TRIES
    runs. Returns (counts, slope, zero): the line through the bracketing pair."""
    rf = tr.rf
    gain = -2.0 * (tr.d * 1e-6) * rf.k1 * TREF / (tr.n * FREF * max(tr.beta, 0.3))
    pts, u, last_good = [], u_start, None
    for i in range(LINE_TRIES):
        # LINE_POINTS counts, and more (up to LINE_TRIES runs) until two bracket the zero
        if len(pts) >= LINE_POINTS and bracket(pts) is not None:
            break
        try:
            r = tr.open_loop(u, f"line_{tag}_{i}")
        except Slip as e:
            if last_good is None:
                raise
            print(f"# line {tag} {i}: u {u:.4f} V slips ({e}); back half-way", flush=True)
            u = 0.5 * (u + last_good)
            continue
        pts.append(r)
        last_good = r["ctrl"]
        print(f"# line {tag} {i}: {count_text(r)}; cpu {cpu_s():.0f} s", flush=True)
        br = bracket(pts)
        if br is not None:
            slope, zero = line_zero([p["ctrl"] for p in br], [p["q"] for p in br])
            step = zero - r["ctrl"]
        elif len(pts) == 1:
            step = -r["q"] / gain
        else:
            slope, zero = line_zero([p["ctrl"] for p in pts], [p["q"] for p in pts])
            step = zero - r["ctrl"]
        # past LINE_POINTS with no bracket the counts' curvature near zero can stall the steps
        # (ff_cold, N = 7.5: 0.5 mV apart and 0.004 fC between them): at least LINE_STEP_MIN
        floor = max(min_step, LINE_STEP_MIN if len(pts) >= LINE_POINTS else 0.0)
        if abs(step) < floor:
            step = floor if step >= 0 else -floor
        u = r["ctrl"] + float(np.clip(step, -LINE_STEP_MAX, LINE_STEP_MAX))
    if len(pts) < 2:
        raise meas.MeasureError(f"line {tag}: fewer than two counts in lock")
    br = bracket(pts) or sorted(pts, key=lambda p: abs(p["q"]))[:2]
    slope, zero = line_zero([p["ctrl"] for p in br], [p["q"] for p in br])
    return pts, slope, zero


def offset_zero(tr, u0, slope, tag, shift):
    """The equilibrium with REFD moved by shift: one count at the line's zero with the offset
    in place, which places its own zero on the line's slope. Returns (u, counts)."""
    a = tr.open_loop(u0, f"off_n75_{tag}", shift)
    print(f"# offset {tag}: {count_text(a)}; cpu {cpu_s():.0f} s", flush=True)
    # at most the line's largest step from the count: a line nearly flat near its zero (its
    # two nearest counts 0.5 mV and 0.004 fC apart) would put the start out of the lock range
    return a["ctrl"] - float(np.clip(a["q"] / slope, -LINE_STEP_MAX, LINE_STEP_MAX)), (a,)


def count_text(r):
    """An open-loop count for the progress log: its CTRL, charge, correction, and its window
    with the charge of each period counted."""
    qs = " ".join(f"{q * 1e15:+.3f}" for q in r["q_periods"])
    return (f"u {r['ctrl']:.4f} V, charge {r['q'] * 1e15:+.3f} fC a cycle, correction "
            f"{np.mean(r['corr']) * 1e12:+.1f} ps; counted from REF cycle {r['start']} "
            f"({'steady' if r['steady'] else 'NOT steady'}), fC a cycle by period: {qs}")


def bracket(pts):
    """The counts nearest zero charge on either side of it, or None."""
    pos = [p for p in pts if p["q"] > 0]
    neg = [p for p in pts if p["q"] <= 0]
    if not pos or not neg:
        return None
    return [min(pos, key=lambda p: p["q"]), max(neg, key=lambda p: p["q"])]


def lock_plot(settle, run, path, corner):
    """CTRL and CLKOUT's frequency against time: the settle run (frequency from the ring's
    phase, over each REF period) and the 0 ps transistor run (from CLKOUT's edges, over two
    REF periods)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = settle.data
    t = d["x"]
    tg = np.arange(t[0], t[-1] - TREF, TREF)
    psi = np.interp(tg, t, d["v(psi)"])
    f_s = settle.n * FREF + np.diff(psi) / TREF
    dr = run["data"]
    tr = dr["x"]
    e = meas.crossings(tr, dr["v(clkout)"], settle.c.vdd / 2, "rise")
    tw = np.arange(run["t0"] + 2.5 * TREF, tr[-1] - 2 * TREF, 2 * TREF)
    f_t = [(np.sum((e >= a) & (e < a + 2 * TREF))) / (2 * TREF) for a in tw]
    fig, ax = plt.subplots(2, 2, figsize=(8, 4.2), sharex="col")
    ax[0, 0].plot(t * 1e6, d["v(ctrl)"] * 1e3, lw=0.6)
    ax[0, 0].set_ylabel("CTRL (mV)")
    ax[1, 0].plot(tg[1:] * 1e6, f_s / 1e6, lw=0.6)
    ax[1, 0].set_ylabel("f (MHz)")
    ax[1, 0].set_xlabel("settle run, time (us)")
    ax[0, 1].plot(tr * 1e9, dr["v(ctrl)"] * 1e3, lw=0.6)
    ax[1, 1].plot((tw + TREF) * 1e9, np.array(f_t) / 1e6, ".", ms=3)
    ax[1, 1].set_xlabel("transistor run (0 ps), time (ns)")
    for a in ax[1]:
        a.axhline(settle.n * FREF / 1e6, color="k", lw=0.4)
        a.ticklabel_format(axis="y", useOffset=False)
    fig.suptitle(f"wacmd lock, N = {settle.n}, {corner} (loop bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def n5_offset(c, band_pts):
    """N = 5: the band (from the settle run's band points), its fit, the injection's curve
    (its lock point, where REF's first edge is placed, and beta), and the injection's
    correction at the zero of the equilibrium line. Its waits take beta at most 0.5: beta is
    larger at N = 5 (up to 1.35, model bench), where up to 1.5 it leaves less of the error than
    0.5 does."""
    band, _, pc = fit.choose_band(c, 5.0, "n5", band_pts)
    rf = fit.fit_band(c, band, 5.0, pc, "n5")
    prc = fit.prc_run(c, band, rf, 5.0, "n5", decks=2)
    x0, beta = fit.prc_zero(prc["x"], prc["delta"])
    print(f"# N = 5 fits: band {band}, f0 {rf.f0 / 1e6:.2f} MHz, Kvco {rf.k1 / 1e6:.1f} MHz/V, "
          f"lock point {x0 * 1e12:+.1f} ps, beta {beta:.3f}; cpu {cpu_s():.0f} s", flush=True)
    tr = Transistor(c, 5.0, band, rf, "n5")
    tr.line_cycles = N5_LINE_CYCLES
    tr.set_beta(min(beta, 0.5))
    tr.x0 = x0
    u_f = rf.u_for(5.0 * FREF)
    tr.align(u_f)
    pts, slope, u0 = equilibrium(tr, u_f, "n5", min_step=N5_STEP_MIN)
    us = [p["ctrl"] for p in pts]
    w = 1.0 / (0.2e-15 + np.abs([p["q"] for p in pts]))
    corr = float(np.polyval(np.polyfit(us, [np.mean(p["corr"]) for p in pts], 1, w=w), u0))
    return dict(band=band, u0=u0, slope=slope, corr=corr, beta=beta,
                count_errors=sum(p["count_errors"] for p in pts),
                unsteady=sum(not p["steady"] for p in pts))


def main():
    ap = argparse.ArgumentParser(description="wacmd loop bench")
    ap.add_argument("--settle-only", action="store_true", help="design aid: the settle run")
    ap.add_argument("--aim-shift-ps", type=float, default=0.0,
                    help="design aid: move the PFD's reference by this in every run")
    args = ap.parse_args()
    global AIM_SHIFT
    AIM_SHIFT = args.aim_shift_ps * 1e-12
    c = spice.Corner()
    fig = []
    try:
        s = Settle(c, 7.5, "n75")
        s.fit()
        print(f"# fits: band {s.band}, f0 {s.rf.f0 / 1e6:.2f} MHz, Kvco {s.rf.k1 / 1e6:.1f} "
              f"MHz/V, t_div {s.rf.t_div * 1e12:.1f} ps, lock point {s.x0 * 1e12:+.1f} ps, "
              f"beta {s.beta:.3f}, curve misfit {s.prc_rms * 1e12:.2f} ps rms; cpu {cpu_s():.0f} s",
              flush=True)
        rs = s.run()
        print(f"# settle: {rs}; cpu {cpu_s():.0f} s", flush=True)
        if args.settle_only:
            spice.figure("freq_error_settle_ppm", rs["ppm"])
            spice.figure("lock_settle_us", rs["t_lock"] * 1e6)
            return
        with ThreadPoolExecutor(max_workers=1) as side:
            job5 = side.submit(n5_offset, c, s.band_pts)
            tr = Transistor(c, 7.5, s.band, s.rf, "n75")
            tr.set_beta(s.beta)
            tr.x0 = s.x0
            tr.align(rs["u"])
            line, slope, u0 = equilibrium(tr, rs["u"], "n75")
            uq = [r["ctrl"] for r in line]
            corr_gain = float(np.polyfit(uq, [np.mean(r["corr"]) for r in line], 1)[0])
            # each injection of the count above the zero against the same one below it
            lo = min(line, key=lambda r: r["ctrl"])["corr"]
            hi = max(line, key=lambda r: r["ctrl"])["corr"]
            m = min(lo.size, hi.size)
            sign_errors = int(np.sum(hi[:m] <= lo[:m]))
            print(f"# line: zero {u0:.4f} V, slope {slope * 1e12:+.3f} fC/mV; cpu {cpu_s():.0f} s",
                  flush=True)
            with ThreadPoolExecutor(max_workers=2) as pool:
                offs = list(pool.map(lambda sh: offset_zero(tr, u0, slope, *sh),
                                     [("p13ps", OFFSET), ("m13ps", -OFFSET)]))
            starts = {"0ps": (u0, None), "p13ps": (offs[0][0], OFFSET),
                      "m13ps": (offs[1][0], -OFFSET)}
            offs = [r for _, pair in offs for r in pair]
            with ThreadPoolExecutor(max_workers=3) as pool:
                jobs = {k: pool.submit(tr.closed, u, f"run_n75_{k}", sh)
                        for k, (u, sh) in starts.items()}
                runs = {k: j.result() for k, j in jobs.items()}
            try:
                r5 = job5.result()
            except meas.MeasureError as e:
                # a measurement that finds nothing at N = 5 leaves inj_offset_n5_ps missing
                # (its row fails); N = 7.5's figures stand. A failed simulation still fails
                # the bench.
                print(f"# N = 5: no figure: {e}", flush=True)
                r5 = None
        for k, r in runs.items():
            ta, tb = tr.window(r["start"], r["start"] + RUN_CYCLES)
            sel = (r["data"]["x"] >= ta) & (r["data"]["x"] <= tb)
            drift = np.ptp(np.polyval(np.polyfit(r["data"]["x"][sel],
                                                 r["data"]["v(ctrl)"][sel], 1),
                                      r["data"]["x"][sel]))
            r["drift"] = float(drift)
            r["t0"] = tr.t0
            qs = " ".join(f"{q * 1e15:+.3f}" for q in r["q_periods"])
            print(f"# run {k}: start u {starts[k][0]:.4f} V, counted from REF cycle {r['start']} "
                  f"({'steady' if r['steady'] else 'NOT steady'}), charge {r['q'] * 1e15:+.3f} fC a "
                  f"cycle, f {r['f'] / 1e6:.5f} MHz ({r['ppm']:+.2f} ppm), spur {r['spur']:.1f} "
                  f"dBc at {r['spur_off'] / 1e6:+.0f} MHz, correction "
                  f"{np.mean(r['corr']) * 1e12:+.1f} ps, CTRL drift {drift * 1e3:.2f} mV; "
                  f"fC a cycle by period: {qs}; cpu {cpu_s():.0f} s", flush=True)
        lock_plot(s, runs["0ps"], os.path.join(c.dir, "loop_lock.png"), c.name)
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
    trans = max(abs(r["ppm"]) for r in runs.values())
    spice.figure("freq_error_ppm", max(abs(rs["ppm"]), trans))
    spice.figure("freq_error_settle_ppm", rs["ppm"])
    spice.figure("freq_error_transistor_ppm", trans)
    spice.figure("lock_settle_us", rs["t_lock"] * 1e6)
    spice.figure("settle_slip_cycles", rs["slip"])
    spice.figure("settle_injection_tries", rs["tries"])
    for k, r in runs.items():
        spice.figure(f"charge_{k}_fc", r["q"] * 1e15)
        spice.figure(f"spur_{k}_dbc", r["spur"])
        spice.figure(f"ctrl_drift_{k}_mv", r["drift"] * 1e3)
    spice.figure("spur_dbc", max(r["spur"] for r in runs.values()))
    spice.figure("power_mw", runs["0ps"]["power"] * 1e3)
    spice.figure("inj_offset_n75_ps", np.mean(runs["0ps"]["corr"]) * 1e12)
    if r5 is not None:
        spice.figure("inj_offset_n5_ps", r5["corr"] * 1e12)
    spice.figure("line_gain_fc_per_mv", -slope * 1e15 / 1e3)
    spice.figure("corr_gain_ps_per_mv", corr_gain * 1e12 / 1e3)
    spice.figure("corr_sign_errors", sign_errors)
    spice.figure("count_errors", sum(r["count_errors"] for r in list(runs.values()) + line + offs)
                 + (r5["count_errors"] if r5 is not None else 0))
    # open-loop counts whose charge never held steady within the bench's slack (review R27)
    spice.figure("unsteady_counts",
                 sum(not r["steady"] for r in list(runs.values()) + line + offs)
                 + (r5["unsteady"] if r5 is not None else 0))
    spice.figure("band_n75", s.band)
    spice.figure("ctrl_n75_v", u0 + tr.vring_op)
    if r5 is not None:
        spice.figure("band_n5", r5["band"])
    spice.figure("beta_n75", s.beta)
    spice.figure("lock_point_n75_ps", s.x0 * 1e12)
    spice.figure("cpu_s", cpu_s())


if __name__ == "__main__":
    main()
