"""wacmd_logic tests around the loop model"""
import os
import random
import sys

import cocotb

from harness import (BAND, CFG, CONTROLS, CTRL, FREF, M_HALF, M_INT, ROOT, S_BAND_SEARCH,
                     S_CLK_EN, S_INJ_ON, S_LOCKED, S_PLL_ACQ, STATE_NAMES, STATUS, TREF, Tb)

sys.path.insert(0, os.path.join(ROOT, "model"))
from wacmd_model import CORNERS, Loop, Params  # noqa: E402

LOCK_US = 10.0                # the specification's lock time from reset
DETECT = 2 + 4 + 8 + 1        # cycles from a window flag to its action: sync, filter, hold
OFF_S = 1e-9                  # DIV further than this from REFD while LOCKED (R23)
SEEDS = 5                     # seeds of each lock from reset (R23)
CHAIN = (7.0, 6.5, 6.0, 5.5, 5.0, 6.5, 7.5)   # changes of N from N = 7.5 (R23, R26)


def params(corner):
    """The model's parameters of a corner (its nominal set: this bench measures nothing)."""
    return Params.nominal(corner)


def cfg_for(n):
    d = int(round(2 * n))
    return ((M_HALF if d % 2 else M_INT) << 4) | d


class ModelPlant:
    """The loop model stepped once a REF period: set() with the RTL's outputs at the REF
    edge, advance() to the next edge. Model time 0 is the grid edge of the first step. An
    edge within the model's sync_window before the next REF edge lands on either side of it
    at random (seeded): the RTL's synchronisers take a random value (F8)."""

    def __init__(self, p, seed):
        self.p = p
        self.lp = Loop(p, seed=seed)
        self.rng = random.Random(seed + 1000)
        self.origin = None
        self.flag_run = 0             # REF cycles the model's window flag has been set
        self.window = p.sync_window * 1e12
        self.force_pherr = None       # 0 or 1: PHERR to the RTL forced (the model's dropped)
        self.sent_pherr = 0           # PHERR as the RTL last got it

    def step(self, tk, o):
        lp = self.lp
        if self.origin is None:
            self.origin = tk
        k = (tk - self.origin) // TREF
        if lp.t < k * lp.p.tref:
            lp.advance(k * lp.p.tref)
        lp.set(**{name: o[name] for name in CONTROLS})
        evs = lp.advance((k + 1) * lp.p.tref)
        self.flag_run = self.flag_run + 1 if (lp.ctrl_hi or lp.ctrl_lo) else 0
        out = []
        t_next = tk + TREF
        for t, name, v in evs:
            if name == "pherr" and self.force_pherr is not None:
                continue
            tp = self.origin + t * 1e12
            if abs(tp - t_next) < self.window:
                tp = t_next + (1 if self.rng.random() < 0.5 else -1)
            out.append((int(round(tp)), name, v))
        # a forced PHERR (or the model's again once the force ends), mid-cycle
        want = lp.pherr if self.force_pherr is None else self.force_pherr
        if self.force_pherr is not None or want != self.sent_pherr:
            out = [e for e in out if e[1] != "pherr"]
            if want != self.sent_pherr:
                out.append((tk + TREF // 2, "pherr", want))
        for _, name, v in out:
            if name == "pherr":
                self.sent_pherr = v
        out.sort(key=lambda e: e[0])
        return out


def window_guard(plant, bad):
    """A watch: LOCKED or CLK_EN high while the model's CTRL has been outside the window for
    longer than the logic needs to see it (R7, R13) is recorded in bad."""
    def w(tb, o):
        if (o["locked"] or o["clk_en"]) and plant.flag_run > DETECT:
            bad.append((tb.k, plant.flag_run, round(plant.lp.ctrl(), 3)))
    return w


def off_tally(plant, tally, key, examples=None):
    """A watch: each cycle with LOCKED high in which the model's DIV is more than OFF_S from
    REFD (a PFD pulse of the model longer than that ended in it, or one open that long at its
    end) adds one to tally[key]; the first few go to examples as (k, us, pulse ns)."""
    st = dict(n=len(plant.lp.pulse_log), locked=0)

    def w(tb, o):
        lp = plant.lp
        new = lp.pulse_log[st["n"]:]
        st["n"] = len(lp.pulse_log)
        wide = max([t1 - t0 for t0, t1, _, _ in new] +
                   [lp.t - lp.pfd_t0 if lp.pfd else 0.0])
        if st["locked"] and wide > OFF_S:
            tally[key] = tally.get(key, 0) + 1
            if examples is not None and len(examples) < 4:
                examples.append((tb.k, round(lp.t * 1e6, 2), round(wide * 1e9, 2)))
        st["locked"] = o["locked"]
    tally.setdefault(key, 0)
    return w


async def lock_from_reset(tb, plant, config=None, band_ovr=None, max_us=30.0):
    """Reset with this plant; returns (us to LOCKED, us to CLK_EN, states) from reset."""
    await tb.reset(plant)
    k0 = tb.now_k() - 3
    if band_ovr is not None:
        await tb.write(BAND, band_ovr)
        await tb.write(CTRL, 0x03)
    if config is not None:
        await tb.write(CFG, config)
    await tb.until_state(S_CLK_EN, int(max_us * 100))
    seq = [(k, s) for k, s in tb.trace if k > k0]
    t_locked = [k for k, s in seq if s == S_LOCKED][-1]
    t_clk = [k for k, s in seq if s == S_CLK_EN][-1]
    return (t_locked - k0) / 100, (t_clk - k0) / 100, [s for _, s in seq]


def names(states):
    return [STATE_NAMES[s] for s in states]


async def start(dut):
    tb = Tb(dut, None)
    await tb.start()
    return tb


# ---- lock from reset at each corner and N --------------------------------------------------

@cocotb.test()
async def test_model_lock_every_corner_and_n(dut):
    """Reset to lock at each corner and N = 5..7.5: the band kept reaches N fref inside the
    control window and is the nearest centre (or a neighbour within one count); no time-out;
    LOCKED within 10 us of reset; never locked outside the window."""
    tb = await start(dut)
    problems = []
    for corner in CORNERS:
        p = params(corner)
        for d in range(10, 16):
            n = d / 2
            f = n * FREF
            plant = ModelPlant(p, seed=100 + d)
            bad = []
            tb.watch = [window_guard(plant, bad)]
            t_lock, t_clk, seq = await lock_from_reset(tb, plant, config=cfg_for(n))
            tb.watch = []
            band = tb.outs["band"]
            c = p.ctrl_for(band, f)
            f_mid = [p.ring_freq(b, p.mid) for b in range(8)]
            near = min(abs(x / f - 1) for x in f_mid)
            if c is None or not (p.ctrl_margin <= c <= p.vring - p.ctrl_margin):
                problems.append(f"{corner} N={n}: band {band} reaches {f / 1e6:.0f} MHz at "
                                f"CTRL {c}")
            if abs(f_mid[band] / f - 1) > near + 1.5 / 32:
                problems.append(f"{corner} N={n}: band {band} not the nearest centre")
            if seq.count(S_BAND_SEARCH) > 1 or t_lock > LOCK_US:
                problems.append(f"{corner} N={n}: LOCKED at {t_lock:.2f} us, {names(seq)}")
            if bad:
                problems.append(f"{corner} N={n}: locked outside the window {bad[:2]}")
            dut._log.info(f"figure: lock_us {corner} N={n}: {t_lock:.2f} (CLK_EN "
                          f"{t_clk:.2f}), band {band}")
    assert not problems, "; ".join(problems)


# ---- band search on the model's curves, target just below the next centre (F6) --------------

@cocotb.test()
async def test_model_band_search_next_centre(dut):
    """F6: each corner's curves scaled so that 750 MHz lies 1% below band k+1's centre,
    k = 0..6: band k+1 is kept and the loop locks without a time-out."""
    tb = await start(dut)
    problems = []
    f = 7.5 * FREF
    for corner in CORNERS:
        p0 = params(corner)
        for k in range(7):
            s = 0.99 * f / p0.ring_freq(k + 1, p0.mid)
            p = p0.replace(ring_f=[[x * s for x in row] for row in p0.ring_f])
            plant = ModelPlant(p, seed=200 + k)
            t_lock, _, seq = await lock_from_reset(tb, plant)
            band = tb.outs["band"]
            if band != k + 1 or seq.count(S_BAND_SEARCH) > 1:
                problems.append(f"{corner} k={k}: band {band}, {names(seq)}")
            dut._log.info(f"figure: F6 {corner} target 1% below band {k + 1}: band {band}, "
                          f"LOCKED {t_lock:.2f} us")
    assert not problems, "; ".join(problems)


# ---- acquisition from the band's worst offset (R10) ----------------------------------------

@cocotb.test()
async def test_model_acq_worst_offset(dut):
    """R10: the worst start a band search hands over, half the widest step between band
    centres plus 3 % of count error, above a band's centre and below its neighbour's (band
    held by override, curves scaled to put 750 MHz there), and each corner's N whose kept
    band is furthest from N fref: no PLL_ACQ reaches the 512-cycle time-out and the loop
    locks in that band. Re-presets on a window flag (CTRL overshooting the window) are
    reported."""
    tb = await start(dut)
    problems = []
    f = 7.5 * FREF
    for corner in CORNERS:
        p0 = params(corner)
        worst = max(range(10, 16), key=lambda d: abs(
            p0.ring_freq(p0.band_for(d / 2 * FREF), p0.mid) / (d / 2 * FREF) - 1))
        fm = [p0.ring_freq(b, p0.mid) for b in range(8)]
        k = max(range(7), key=lambda i: fm[i + 1] / fm[i])
        h = (fm[k + 1] / fm[k] - 1) / 2 + 0.03
        cases = [("worst N", p0, worst, None),
                 (f"{100 * h:.1f} % above band {k}", p0.replace(
                     ring_f=[[x * f / (fm[k] * (1 + h)) for x in row] for row in p0.ring_f]),
                  15, k),
                 (f"{100 * h:.1f} % below band {k + 1}", p0.replace(
                     ring_f=[[x * f / (fm[k + 1] * (1 - h)) for x in row]
                             for row in p0.ring_f]), 15, k + 1)]
        for label, p, d, band in cases:
            plant = ModelPlant(p, seed=300 + d)
            t_lock, _, seq = await lock_from_reset(tb, plant, config=cfg_for(d / 2),
                                                   band_ovr=band)
            tr = tb.trace[-len(seq):]
            acq = [tr[i + 1][0] - tr[i][0] for i in range(len(tr) - 1) if tr[i][1] == S_PLL_ACQ]
            b = tb.outs["band"]
            off = p.ring_freq(b, p.mid) / (d / 2 * FREF) - 1
            steps = seq.count(S_BAND_SEARCH) - 1
            if max(acq) >= 512 or (band is not None and b != band):
                problems.append(f"{corner} {label}: {names(seq)}, PLL_ACQ {acq} cycles")
            dut._log.info(f"figure: acquisition {corner} {label}, N={d / 2}, band {b} centre "
                          f"{100 * off:+.1f} % off: PLL_ACQ {acq} cycles, {steps} flag steps, "
                          f"LOCKED {t_lock:.2f} us")
    assert not problems, "; ".join(problems)


# ---- injection turned on at the worst and at random phases (F9) -----------------------------

@cocotb.test()
async def test_model_injection_phase(dut):
    """F9: REF's phase stepped as INJ_ON begins, by +-0.95 of the PHERR window (the worst a
    16-cycle clear run allows) and at random within it: the loop locks, and over 20 windows
    after CLK_EN no lock is lost, PHERR stays clear and DIV stays within the PHERR window
    of REFD (the injection caught the PLL's crossing)."""
    tb = await start(dut)
    rng = random.Random(400)
    problems = []
    runs = []
    for corner in CORNERS:
        w = params(corner).pherr_window
        steps = [0.95 * w, -0.95 * w]
        if corner == "tt":
            steps += [rng.uniform(-w, w) for _ in range(6)]
        for n in ((7.5, 6.0) if corner == "tt" else (7.5,)):
            for dt in steps:
                runs.append((corner, n, dt))
    for i, (corner, n, dt) in enumerate(runs):
        p = params(corner)
        plant = ModelPlant(p, seed=410 + i)
        stepped = []

        def on_inj(tb, o, plant=plant, dt=dt, stepped=stepped):
            if o["inj_en"] and not stepped:
                plant.lp.ref_phase_step(dt)
                stepped.append(tb.k)
        tb.watch = [on_inj]
        await lock_from_reset(tb, plant, config=cfg_for(n))
        tb.watch = []
        k0 = tb.now_k()
        errs = []

        def watch(tb, o, plant=plant, errs=errs):
            e = plant.lp.last_offset
            if e is not None:
                errs.append(e)
        tb.watch = [watch]
        await tb.cycles(20 * 32)
        tb.watch = []
        st = await tb.read(STATUS)
        worst = max(abs(e) for e in errs[-600:])
        if tb.states_since(k0) or st & 2 or worst > p.pherr_window:
            problems.append(f"{corner} N={n} step {dt * 1e12:+.0f} ps: states "
                            f"{names(tb.states_since(k0))}, STATUS {st:#04x}, |DIV - REFD| "
                            f"up to {worst * 1e12:.0f} ps")
        dut._log.info(f"figure: F9 {corner} N={n} REF step {dt * 1e12:+.0f} ps at INJ_ON: "
                      f"|DIV - REFD| after lock up to {worst * 1e12:.0f} ps")
    assert not problems, "; ".join(problems)


# ---- change of N while locked (R7) ----------------------------------------------------------

@cocotb.test()
async def test_model_n5_to_n65(dut):
    """R7 (second review, case 1): locked at N = 5, CFG to N = 6.5: one relock (a count at the
    new D, the band step it gives, then PLL_ACQ; neighbour bands or a search if the flags or
    the time-out say so), never hanging in PLL_ACQ; CLK_EN again with CTRL inside the window;
    never locked outside it."""
    tb = await start(dut)
    problems = []
    for corner in CORNERS:
        p = params(corner)
        plant = ModelPlant(p, seed=500)
        bad = []
        tb.watch = [window_guard(plant, bad)]
        await lock_from_reset(tb, plant, config=cfg_for(5.0))
        b5 = tb.outs["band"]
        k0 = tb.now_k()
        await tb.write(CFG, cfg_for(6.5))
        await tb.cycles(3)
        await tb.until_state(S_CLK_EN, 3000)
        tb.watch = []
        seq = tb.states_since(k0)
        t_re = ([k for k, s in tb.trace if s == S_LOCKED][-1] - k0) / 100
        c = plant.lp.ctrl()
        # R30: the relock starts with one count at the new D in the band in use (BAND_SEARCH)
        if seq[:2] != [S_BAND_SEARCH, S_PLL_ACQ] or bad or \
                not (p.ctrl_margin <= c <= p.vring - p.ctrl_margin):
            problems.append(f"{corner}: {names(seq)}, CTRL {c:.3f} V, outside {bad[:2]}")
        dut._log.info(f"figure: relock_us {corner} N 5 -> 6.5: {t_re:.2f} (band {b5} -> "
                      f"{tb.outs['band']}, {len(seq)} states)")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def test_model_lock_outside_window(dut):
    """R7: a change of N whose target the band in use reaches only with CTRL 0.1 V past the
    window's top (curves scaled to make it so at each corner; the pump still reaches it):
    LOCKED is not claimed there; the loop locks in a neighbour band with CTRL inside the
    window."""
    tb = await start(dut)
    problems = []
    n_new = 6.5
    for corner in CORNERS:
        p0 = params(corner)
        b = p0.band_for(6.0 * FREF)
        c_out = p0.vring - p0.ctrl_margin + 0.1
        s = n_new * FREF / p0.ring_freq(b, c_out)
        p = p0.replace(ring_f=[[x * s for x in row] for row in p0.ring_f])
        olds = [n for n in (5.0, 5.5, 6.0, 7.0, 7.5) if p.band_for(n * FREF) == b]
        if not olds:
            problems.append(f"{corner}: no N locks in band {b} to start from")
            continue
        n_old = min(olds, key=lambda n: abs(n - n_new))
        plant = ModelPlant(p, seed=600)
        bad = []
        await lock_from_reset(tb, plant, config=cfg_for(n_old))
        b0 = tb.outs["band"]
        c_new = p.ctrl_for(b0, n_new * FREF)
        if b0 != b or c_new is None or c_new <= p.vring - p.ctrl_margin:
            problems.append(f"{corner}: the case is not built (band {b0}, CTRL {c_new})")
            continue
        tb.watch = [window_guard(plant, bad)]
        k0 = tb.now_k()
        await tb.write(CFG, cfg_for(n_new))
        await tb.cycles(3)
        await tb.until_state(S_CLK_EN, 3000)
        await tb.cycles(200)
        tb.watch = []
        c = plant.lp.ctrl()
        b1 = tb.outs["band"]
        if bad or b1 == b0 or not (p.ctrl_margin <= c <= p.vring - p.ctrl_margin):
            problems.append(f"{corner}: band {b0} -> {b1}, CTRL {c:.3f} V, "
                            f"{names(tb.states_since(k0))}, outside {bad[:2]}")
        dut._log.info(f"figure: outside-window case {corner}: N {n_old} -> {n_new}, band "
                      f"{b0} (CTRL {c_new:.2f} V needed) -> {b1}, CTRL {c:.3f} V, states "
                      f"{names(tb.states_since(k0))}")
    assert not problems, "; ".join(problems)


# ---- temperature sweep (R6, R13, F7) --------------------------------------------------------

@cocotb.test()
async def test_model_temperature_sweep(dut):
    """R6/R13: locked at N = 7.5 at the corner's temperature, then +-1 K/us over -40..125 C
    and back: CLK_EN never high while CTRL has been outside the window longer than the
    logic needs to see it; locked at the end. Band changes and losses of lock reported."""
    tb = await start(dut)
    problems = []
    rate = 1.0e6                  # K/s
    for corner in CORNERS:
        p = params(corner)
        plant = ModelPlant(p, seed=700)
        await lock_from_reset(tb, plant, config=cfg_for(7.5))
        t0 = p.temp0
        legs = [(t0, 125.0), (125.0, -40.0), (-40.0, t0)]
        bad = []
        bands_seen = [tb.outs["band"]]
        lost = []
        plan = []
        for a, b in legs:
            n = int(round(abs(b - a) / rate / (TREF * 1e-12)))
            plan += [a + (b - a) * (i + 1) / n for i in range(n)]
        it = iter(plan)

        def ramp(tb, o, plant=plant):
            t = next(it, None)
            if t is not None:
                plant.lp.set_temperature(t)
            if o["band"] != bands_seen[-1]:
                bands_seen.append(o["band"])
            if o["clk_en"] and plant.flag_run > DETECT:
                bad.append((tb.k, round(plant.lp.temp, 1)))
        k0 = tb.now_k()
        tb.watch = [ramp]
        await tb.cycles(len(plan))
        tb.watch = [window_guard(plant, bad)]
        await tb.until_state(S_CLK_EN, 3000)
        tb.watch = []
        seq = tb.states_since(k0)
        lost = seq.count(S_PLL_ACQ)
        if bad:
            problems.append(f"{corner}: CLK_EN with CTRL outside the window {bad[:3]}")
        dut._log.info(f"figure: temperature sweep {corner}: bands {bands_seen}, "
                      f"{lost} relocks, {seq.count(S_BAND_SEARCH)} band steps or searches")
    assert not problems, "; ".join(problems)


# ---- the PFD's release (R29) ----------------------------------------------------------------

@cocotb.test()
async def test_model_release_phase(dut):
    """R29: locked at N = 5, 6.5 and 7.5 at each corner, lock lost (PHERR forced for 10
    cycles) 16 times, the ring's phase stepped by 1/16 of a cycle more each time as RSTB
    rises: from the release to INJ_ON no PFD pulse is longer than a ring cycle (the review's
    bound). Beyond a ring cycle plus the synchroniser's window, clock-to-DIV and RSTB's lag
    after REFD (the architecture's release: DIV's first edge one count after the first
    shadow crossing after RSTB) the release is broken (a hard failure)."""
    tb = await start(dut)
    problems, hard = [], []
    for corner in CORNERS:
        p = params(corner)
        for n in (5.0, 6.5, 7.5):
            t_ring = 1 / (n * FREF)
            bound = t_ring + p.sync_window + p.t_div_at(int(2 * n)) + p.rstb_after_refd
            plant = ModelPlant(p, seed=1100 + int(2 * n))
            await lock_from_reset(tb, plant, config=cfg_for(n))
            await tb.cycles(100)
            firsts, longest = [], []
            for j in range(16):
                rel = []

                def on_release(tb, o, plant=plant, j=j, rel=rel):
                    if o["rstb"] and not rel and plant.lp.inp["rstb"] == 0:
                        plant.lp.phi_s += j / 16
                        rel.append(plant.lp.t)
                tb.watch = [on_release]
                plant.force_pherr = 1
                await tb.until_state(S_PLL_ACQ, 40)
                plant.force_pherr = None
                await tb.until_state(S_INJ_ON, 1000)
                tb.watch = []
                lp = plant.lp
                pulses = [(t1 - t0, side) for t0, t1, side, _ in lp.pulse_log if t0 >= rel[0]]
                first = pulses[0][0] * pulses[0][1]
                worst = max(w for w, _ in pulses)
                firsts.append(first)
                longest.append(worst)
                note = (f"{corner} N={n} phase {j}/16: a pulse of {worst * 1e9:.2f} ns (ring "
                        f"cycle {t_ring * 1e9:.2f} ns), the first {first * 1e9:+.2f} ns")
                if worst > bound:
                    hard.append(note + f" (bound {bound * 1e9:.2f} ns)")
                elif worst > t_ring:
                    problems.append(note)
                await tb.until_state(S_CLK_EN, 2000)
                await tb.cycles(40)
            dut._log.info(f"figure: release {corner} N={n}: DIV's first edge against REFD "
                          f"{min(firsts) * 1e9:+.2f} to {max(firsts) * 1e9:+.2f} ns over 16 "
                          f"phases, longest pulse {max(longest) * 1e9:.2f} ns (ring cycle "
                          f"{t_ring * 1e9:.2f} ns), "
                          f"{sum(w > t_ring for w in longest)} phases over a ring cycle")
    assert not hard, ("hard bound: " + "; ".join(hard[:8]) + f" ({len(hard)} in all)")
    assert not problems, ("review R29's bound: " + "; ".join(problems[:8]) +
                          f" ({len(problems)} in all)")


# ---- no lock claimed while DIV is off REFD (R23) -------------------------------------------

@cocotb.test()
async def test_model_lock_from_reset_seeds(dut):
    """R23: lock from reset at every N and corner, 5 seeds each: each locks, never outside
    the window; the LOCKED cycles with DIV more than 1 ns off REFD (through 100 cycles after
    CLK_EN) are counted (value locked_off_cycles_reset, judged by the row logic_locked_off)."""
    tb = await start(dut)
    problems = []
    tally, examples = {}, []
    times = []
    for corner in CORNERS:
        p = params(corner)
        for d in range(10, 16):
            n = d / 2
            for seed in range(SEEDS):
                plant = ModelPlant(p, seed=1200 + 10 * d + seed)
                bad, ex = [], []
                tb.watch = [window_guard(plant, bad),
                            off_tally(plant, tally, (corner, n), ex)]
                try:
                    t_lock, _, seq = await lock_from_reset(tb, plant, config=cfg_for(n))
                    await tb.cycles(100)
                    times.append(t_lock)
                except AssertionError as e:
                    problems.append(f"{corner} N={n} seed {seed}: no lock ({e})")
                tb.watch = []
                if bad:
                    problems.append(f"{corner} N={n} seed {seed}: locked outside the window "
                                    f"{bad[:2]}")
                if ex:
                    examples.append(f"{corner} N={n} seed {seed}: {ex}")
    total = sum(tally.values())
    for (corner, n), v in sorted(tally.items()):
        if v:
            dut._log.info(f"figure: locked off {corner} N={n}: {v} cycles")
    for e in examples[:8]:
        dut._log.info(f"figure: locked off (cycle, us, pulse ns): {e}")
    dut._log.info(f"figure: locks from reset: {len(times)} of {3 * 6 * SEEDS}, LOCKED "
                  f"{min(times):.2f} to {max(times):.2f} us")
    dut._log.info(f"value: locked_off_cycles_reset = {total}")
    assert not problems, "; ".join(problems[:8]) + f" ({len(problems)} in all)"


@cocotb.test()
async def test_model_change_of_n_chain(dut):
    """R23, R26: at each corner, locked at N = 7.5, then 7 -> 6.5 -> 6 -> 5.5 -> 5 -> 6.5 ->
    7.5, each CFG write after 100 cycles of CLK_EN: each relocks with CTRL inside the window,
    never locked outside it; the LOCKED cycles with DIV more than 1 ns off REFD are counted
    (value locked_off_cycles_chain, judged by the row logic_locked_off)."""
    tb = await start(dut)
    problems = []
    tally, examples = {}, []
    for corner in CORNERS:
        p = params(corner)
        plant = ModelPlant(p, seed=1300)
        bad = []
        tb.watch = [window_guard(plant, bad), off_tally(plant, tally, (corner, 7.5), examples)]
        await lock_from_reset(tb, plant, config=cfg_for(7.5))
        await tb.cycles(100)
        n_old = 7.5
        parts = []
        for n in CHAIN:
            tb.watch[1] = off_tally(plant, tally, (corner, n_old, n), examples)
            k0 = tb.now_k()
            b0 = tb.outs["band"]
            await tb.write(CFG, cfg_for(n))
            await tb.cycles(3)
            try:
                await tb.until_state(S_CLK_EN, 4000)
            except AssertionError as e:
                problems.append(f"{corner} N {n_old} -> {n}: {e}")
                break
            await tb.cycles(100)
            t_re = ([k for k, s in tb.trace if s == S_LOCKED and k > k0][-1] - k0) / 100
            c = plant.lp.ctrl()
            if not (p.ctrl_margin <= c <= p.vring - p.ctrl_margin):
                problems.append(f"{corner} N {n_old} -> {n}: CTRL {c:.3f} V")
            parts.append(f"{n_old}->{n} {t_re:.2f} us (band {b0} -> {tb.outs['band']}, "
                         f"{len(tb.states_since(k0))} states)")
            n_old = n
        tb.watch = []
        if bad:
            problems.append(f"{corner}: locked outside the window {bad[:2]}")
        dut._log.info(f"figure: chain {corner}: " + "; ".join(parts))
    for (corner, *ns), v in sorted(tally.items(), key=str):
        if v:
            dut._log.info(f"figure: locked off {corner} {ns}: {v} cycles")
    for e in examples[:8]:
        dut._log.info(f"figure: locked off (cycle, us, pulse ns): {e}")
    dut._log.info(f"value: locked_off_cycles_chain = {sum(tally.values())}")
    assert not problems, "; ".join(problems[:8]) + f" ({len(problems)} in all)"
