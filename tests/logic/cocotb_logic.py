"""wacmd_logic tests on a band-table plant"""
import os
import random

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from harness import (BAND, BandLoop, CFG, COUNT, CTRL, FREF, FixedDiv, M_HALF, M_INT,
                     M_NOINJ, OUTPUTS, S_BAND_SEARCH, S_BIAS_WAIT, S_CAL_FAIL, S_CLK_EN, S_INJ_ON,
                     S_LOCKED, S_OFF, S_PLL_ACQ, S_RESET, STATE, STATE_NAMES, STATUS, TREF,
                     TRIM, Tb, bands, now_ps)

LOCK_CYCLES = 3000            # reset to CLK_EN on the band-table loop, at most
ACQ_TIMEOUT = 512
BIAS_WAIT = 250
WINDOW = 32
SETTLE = 10
SEARCH_WINDOWS = 5            # 3 binary steps, then the chosen band and its upper neighbour


def wide(rng, **kw):
    """Every band spans 420..780 MHz over the window: every N locks in the band chosen."""
    return BandLoop(rng, [600.0] * 8, span=0.3, **kw)


def cfg(mode, d):
    return (mode << 4) | d


def valid_cfgs():
    return ([cfg(M_INT, d) for d in (10, 12, 14)] + [cfg(M_HALF, d) for d in (11, 13, 15)] +
            [cfg(M_NOINJ, d) for d in range(10, 16)])


def cfg_ok(v):
    d, mode = v & 15, (v >> 4) & 3
    return d >= 10 and (mode == 2 or (mode == 0 and d % 2 == 0) or (mode == 1 and d % 2 == 1))


def names(states):
    return [STATE_NAMES[s] for s in states]


async def boot(dut, plant, config=None):
    """Reset, optionally write CFG during BIAS_WAIT, and return the bench."""
    tb = Tb(dut, plant)
    await tb.start()
    if config is not None:
        await tb.write(CFG, config)
    return tb


async def lock(tb, max_cycles=LOCK_CYCLES):
    await tb.until_state(S_CLK_EN, max_cycles)


def hold_watch(key, bad):
    """A watch that records the cycles where outs[key] == bad."""
    hits = []

    def w(tb, o):
        if o[key] == bad:
            hits.append(tb.k)
    return w, hits


# ---- reset and start-up ---------------------------------------------------------------------

@cocotb.test()
async def test_reset_and_startup(dut):
    """No X or Z on any output in reset or after; RESET, BIAS_WAIT (250 cycles, SU on),
    BAND_SEARCH, PLL_ACQ (RSTB pulse, CP_EN low until DIV's first edge), INJ_ON, LOCKED,
    CLK_EN drive the outputs as the architecture lists them."""
    tb = Tb(dut, wide(random.Random(11)))
    tb.record = True
    await tb.start()
    r = tb.reset_outs
    want = dict(bias_en=1, bias_su=1, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0, clk_en=0,
                band=4, d=15, trim=4, locked=0, ref_lost=0, rdata=0)
    for key, v in want.items():
        assert r[key] == v, f"in reset {key} = {r[key]}, expected {v}"
    await lock(tb)
    await tb.cycles(4)
    seen = {}
    for k, s, o in tb.log:
        seen.setdefault(s, []).append((k, o))
    for s in (S_BIAS_WAIT, S_BAND_SEARCH, S_PLL_ACQ, S_INJ_ON, S_LOCKED, S_CLK_EN):
        assert s in seen, f"state {STATE_NAMES[s]} never seen: {names(tb.states_since(0))}"
    assert len(seen[S_BIAS_WAIT]) == BIAS_WAIT, f"BIAS_WAIT lasted {len(seen[S_BIAS_WAIT])}"
    rules = {
        S_BIAS_WAIT:   dict(bias_en=1, bias_su=1, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0,
                            clk_en=0, locked=0),
        S_BAND_SEARCH: dict(bias_en=1, bias_su=0, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=1,
                            clk_en=0, locked=0),
        S_PLL_ACQ:     dict(bias_en=1, bias_su=0, preset=0, trk_en=0, inj_en=0, clk_en=0,
                            locked=0),
        S_INJ_ON:      dict(preset=0, trk_en=0, cp_en=1, inj_en=1, rstb=1, clk_en=0, locked=0),
        S_LOCKED:      dict(preset=0, trk_en=1, cp_en=1, inj_en=1, rstb=1, clk_en=0, locked=1),
        S_CLK_EN:      dict(preset=0, trk_en=1, cp_en=1, inj_en=1, rstb=1, clk_en=1, locked=1),
    }
    for s, rule in rules.items():
        for k, o in seen[s]:
            for key, v in rule.items():
                assert o[key] == v, f"{STATE_NAMES[s]} cycle {k}: {key} = {o[key]}, expected {v}"
    acq = [o["rstb"] for k, o in seen[S_PLL_ACQ]]
    assert acq[0] == 0 and all(acq[1:]), f"RSTB in PLL_ACQ: {acq[:4]}..., expected one low cycle"
    # R29: CP_EN low from the release until DIV's first edge is through the synchroniser (DIV
    # one count after the release, 2 flops, then the count's step): 4 to 6 cycles, then high
    cp = [o["cp_en"] for k, o in seen[S_PLL_ACQ]]
    low = cp.index(1) if 1 in cp else len(cp)
    assert 4 <= low <= 6 and all(cp[low:]), f"CP_EN in PLL_ACQ: {cp[:8]}..."


# ---- registers ------------------------------------------------------------------------------

@cocotb.test()
async def test_registers(dut):
    """Reset values, every field read back, read-only addresses, every CFG byte accepted or
    refused as the rules say (refused: nothing changes, cfg_err set), sticky clear."""
    tb = Tb(dut, None)
    await tb.start()
    assert await tb.read(CFG) == 0x1F
    assert await tb.read(CTRL) == 0x01
    assert await tb.read(BAND) == 4
    assert await tb.read(TRIM) == 4
    assert await tb.read(STATUS) == 0x40
    assert await tb.read(COUNT) == 0
    assert await tb.read(7) == 0
    await tb.write(CTRL, 0x00)                      # OFF: the state holds still
    await tb.cycles(3)
    assert tb.state() == S_OFF
    assert (await tb.read(STATE)) & 15 == S_OFF
    o = tb.read_outputs()
    assert (o["bias_en"], o["bias_su"], o["rstb"], o["cp_en"]) == (0, 0, 0, 0)
    for v in range(8):
        await tb.write(TRIM, 0xF8 | v)
        assert await tb.read(TRIM) == v
        assert int(dut.trim.value) == v
        await tb.write(BAND, 0xF8 | (7 - v))
        assert await tb.read(BAND) == 7 - v
    await tb.write(CTRL, 0x7E)
    assert await tb.read(CTRL) == 0x0E
    await tb.write(CTRL, 0x00)
    before = [await tb.read(a) for a in (STATUS, STATE, COUNT, 7)]
    for a in (STATUS, STATE, COUNT, 7):
        await tb.write(a, 0xFF)
    after = [await tb.read(a) for a in (STATUS, STATE, COUNT, 7)]
    assert before == after, f"read-only addresses changed: {before} -> {after}"
    cur = 0x1F
    for v in range(256):
        await tb.write(CFG, v)
        got = await tb.read(CFG)
        err = (await tb.read(STATUS) >> 3) & 1
        if cfg_ok(v):
            cur = v & 0x3F
            assert got == cur and err == 0, f"CFG {v:#04x} refused"
            assert int(dut.d.value) == v & 15
        else:
            assert got == cur and err == 1, f"CFG {v:#04x} accepted (read {got:#04x})"
            assert int(dut.d.value) == cur & 15
            await tb.write(CTRL, 0x80)              # clear the sticky flags
            assert await tb.read(CTRL) == 0x00, "CTRL.clear reads back"
            assert (await tb.read(STATUS) >> 3) & 1 == 0, "cfg_err not cleared"


# ---- CFG pairs while locked (F10) -----------------------------------------------------------

def euler_circuit(n):
    """A closed walk over every ordered pair (a, b), a != b, of n nodes, each once."""
    out = {a: [b for b in range(n) if b != a] for a in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


@cocotb.test()
async def test_cfg_pairs_locked(dut):
    """F10: locked, every ordered pair of CFG settings: one write, one relock, D and injection
    as asked: a change of D counts once at the new D in the band in use (BAND_SEARCH), steps
    the band and relocks (PLL_ACQ, INJ_ON, LOCKED, CLK_EN: R30); a change of the mode alone
    relocks in place with RSTB left high (R23). The value in use and every kind of bad write
    leave the loop undisturbed (CLK_EN stays high) and set cfg_err."""
    cfgs = valid_cfgs()
    rng = random.Random(12)
    # bands 40 MHz apart (so that the search's recount measures a band step), each reaching
    # every N over its control range
    centres = [450.0 + 40 * k for k in range(8)]
    plant = BandLoop(rng, centres, span=0.3)
    tb = await boot(dut, plant, config=cfgs[0])
    await lock(tb)
    bad = [0x09, 0x00, 0x0B, 0x1C, 0x3F, 0x19, 0x2F & 0x27]
    walk = euler_circuit(len(cfgs))
    assert len(walk) == len(cfgs) * (len(cfgs) - 1) + 1
    problems = []
    cur = cfgs[walk[0]]
    visited = set()
    predicted = []                 # (band kept after a change of N, the nearest centre's)

    async def undisturbed(v, expect_err):
        k0 = tb.now_k()
        w, drops = hold_watch("clk_en", 0)
        tb.watch.append(w)
        await tb.write(CFG, v)
        await tb.cycles(40)
        tb.watch.remove(w)
        st = await tb.read(STATUS)
        if tb.states_since(k0) or drops or int(dut.d.value) != cur & 15:
            problems.append(f"write {v:#04x} at {cur:#04x} disturbed the loop: "
                            f"{names(tb.states_since(k0))}, CLK_EN low {len(drops)} cycles")
        if ((st >> 3) & 1) != expect_err:
            problems.append(f"write {v:#04x} at {cur:#04x}: cfg_err = {(st >> 3) & 1}")
        await tb.write(CTRL, 0x81)

    for i in walk[1:]:
        if cur not in visited:
            visited.add(cur)
            await undisturbed(cur, 0)              # the value in use
            for b in bad:
                await undisturbed(b, 1)
        new = cfgs[i]
        k0 = tb.now_k()
        w, resets = hold_watch("rstb", 0)
        tb.watch.append(w)
        await tb.write(CFG, new)
        for _ in range(2000):
            await tb.cycles(1)
            if tb.state() == S_CLK_EN and tb.now_k() - k0 > 8:
                break
        tb.watch.remove(w)
        seq = tb.states_since(k0)
        relock = [S_PLL_ACQ, S_INJ_ON, S_LOCKED, S_CLK_EN]
        if (new ^ cur) & 15:
            tr = [(k, st) for k, st in tb.trace if k > k0]
            count = tr[1][0] - tr[0][0] if len(tr) > 1 else None
            # the count, then its band step worked out one subtraction a cycle (1 to 8)
            if seq != [S_BAND_SEARCH] + relock or len(resets) != 1 or count is None or \
                    not SETTLE + WINDOW + 2 <= count <= SETTLE + WINDOW + 9:
                problems.append(f"{cur:#04x} -> {new:#04x}: states {names(seq)}, RSTB low "
                                f"{len(resets)} cycles, the count {count} cycles")
            f_new = (new & 15) / 2 * FREF / 1e6
            best = min(range(8), key=lambda b: abs(centres[b] - f_new))
            predicted.append((tb.outs["band"], best))
            # the band step from one count against the search's measured step: within one
            # band of the nearest centre (each count reads within one)
            if abs(tb.outs["band"] - best) > 1:
                problems.append(f"{cur:#04x} -> {new:#04x}: band {tb.outs['band']}, the "
                                f"nearest centre's {best}")
        elif seq != relock or resets:
            problems.append(f"{cur:#04x} -> {new:#04x} (mode only): states {names(seq)}, RSTB "
                            f"low {len(resets)} cycles")
        o = tb.outs
        if o["d"] != new & 15 or o["inj_en"] != int((new >> 4) != M_NOINJ):
            problems.append(f"{cur:#04x} -> {new:#04x}: d {o['d']}, inj_en {o['inj_en']}")
        cur = new
        if len(problems) > 10:
            break
    exact = sum(b == w for b, w in predicted)
    dut._log.info(f"figure: relock band steps (R30) on 40 MHz bands: {exact} of "
                  f"{len(predicted)} on the nearest centre, the rest one band off")
    assert not problems, "; ".join(problems[:10])


# ---- loss of reference (R8) -----------------------------------------------------------------

@cocotb.test()
async def test_ref_lost_and_back(dut):
    """R8: REF stops while locked: REF_LOST within 8 DIV cycles and the synchroniser, CP_EN,
    INJ_EN, CLK_EN and LOCKED drop with no REF edge; REF back: a full band search (CP_EN low
    until it ends), REF_LOST clears, lock again; sticky ref_lost and lost_lock."""
    rng = random.Random(13)
    tb = await boot(dut, wide(rng))
    tb.record = False
    await lock(tb)
    await tb.wait_until((now_ps() // TREF + 1) * TREF + TREF // 4)
    t_stop = now_ps()
    tb.ref_stop()
    hit = await First(RisingEdge(dut.ref_lost), Timer(400, unit="ns"))
    assert isinstance(hit, RisingEdge), "REF_LOST not set within 400 ns of REF stopping"
    dt = now_ps() - t_stop
    await Timer(1, unit="ps")
    o = tb.read_outputs()
    for key in ("cp_en", "inj_en", "clk_en", "locked"):
        assert o[key] == 0, f"{key} = 1 with REF_LOST set and REF stopped"
    div_period = 7.5 / (600e6 * (1 + 0.3 * tb.plant.x)) * 1e12
    assert dt <= 18 * div_period + 1, f"REF_LOST after {dt} ps ({dt / div_period:.1f} DIV cycles)"
    tb.record = True
    await tb.cycles(100)
    assert all(o["ref_lost"] == 1 and o["cp_en"] == 0 and o["clk_en"] == 0
               for _, _, o in tb.log[-90:]), "outputs moved while REF was stopped"
    k_back = tb.now_k()
    tb.log = []
    tb.ref_start()
    await tb.until_state(S_PLL_ACQ, 2000)
    seq = tb.states_since(k_back)
    assert seq[0] == S_BAND_SEARCH, f"after REF's return: {names(seq)}"
    early = [k for k, s, o in tb.log if o["cp_en"] and s != S_PLL_ACQ]
    assert not early, f"CP_EN high before the band search ended, cycles {early[:5]}"
    assert tb.outs["ref_lost"] == 0
    await lock(tb)
    st = await tb.read(STATUS)
    assert st & 0x06 == 0x06, f"STATUS {st:#04x}: sticky ref_lost and lost_lock expected"
    dut._log.info(f"REF_LOST {dt / 1000:.1f} ns ({dt / div_period:.1f} DIV cycles) after REF "
                  f"stopped")


@cocotb.test()
async def test_fast_div_keeps_ref(dut):
    """R8 (second review, case 2): a good REF with DIV at 1.1 x the fastest band-search rate
    (2.6 x REF), and at 1.0 and 0.45 x REF, random phase: REF_LOST never set."""
    rng = random.Random(14)
    tb = Tb(dut, None)
    await tb.start()
    for ratio, cycles in ((2.6 * 1.1, 12000), (1.0, 6000), (0.45, 6000)):
        plant = FixedDiv(rng, ratio * FREF, jitter=30)
        await tb.reset(plant)
        w, hits = hold_watch("ref_lost", 1)
        tb.watch = [w]
        await tb.cycles(cycles)
        tb.watch = []
        st = await tb.read(STATUS)
        assert not hits and not (st & 4), \
            f"REF_LOST set at DIV = {ratio:.2f} x REF ({len(hits)} cycles)"
        dut._log.info(f"DIV {ratio:.2f} x REF: {plant.rises} DIV cycles "
                      f"({plant.rises // 8} detector windows), REF_LOST never set")


# ---- lock holds with coincident edges (F8) --------------------------------------------------

@cocotb.test()
async def test_lock_holds_coincident_edges(dut):
    """F8: locked with DIV, PHERR and flag edges within +-40 ps of REF's (the synchronisers
    take either value), PHERR set in 2 % of cycles at random and window-flag spikes of 1 or
    2 cycles: lock holds over 10^4 count windows; counts read 31..33."""
    windows = int(os.environ.get("WACMD_LOCK_WINDOWS", "10000"))
    rng = random.Random(15)
    plant = wide(rng, jitter=40)
    tb = await boot(dut, plant)
    await lock(tb)
    prng = random.Random(16)
    quiet = {"ctrl_hi": 0, "ctrl_lo": 0}
    pulse = {"ctrl_hi": 0, "ctrl_lo": 0}

    def flag(name):
        # spikes of 1 or 2 cycles, at 1 % a cycle, at least 16 cycles apart
        def f(k):
            if pulse[name] > 0:
                pulse[name] -= 1
                return 1
            if quiet[name] > 0:
                quiet[name] -= 1
                return 0
            if prng.random() < 0.01:
                pulse[name] = prng.randint(0, 1)
                quiet[name] = 16
                return 1
            return 0
        return f
    plant.force = {"pherr": lambda k: int(prng.random() < 0.02),
                   "ctrl_hi": flag("ctrl_hi"), "ctrl_lo": flag("ctrl_lo")}
    counts = {}
    w_done, count = dut.u_seq.w_done, dut.u_seq.count

    def watch(tb, o):
        if tb.k % 8 == 0:
            tb.read_outputs()                       # every output, X or Z fails
        if w_done.value:
            c = int(count.value)
            counts[c] = counts.get(c, 0) + 1
    tb.read_names = ["preset", "cp_en", "rstb", "band", "d", "clk_en"]
    tb.watch = [watch]
    k0 = tb.now_k()
    await tb.cycles(windows * WINDOW + 2)
    tb.watch = []
    tb.read_names = OUTPUTS
    st = await tb.read(STATUS)
    assert not tb.states_since(k0), f"lock left: {names(tb.states_since(k0))[:6]}"
    assert not (st & 2), "sticky lost_lock set"
    assert sum(counts.values()) >= windows, f"only {sum(counts.values())} windows counted"
    assert set(counts) <= {31, 32, 33}, f"counts {sorted(counts.items())}"
    dut._log.info(f"{sum(counts.values())} windows, counts {sorted(counts.items())}")


# ---- band search (F6) -----------------------------------------------------------------------

@cocotb.test()
async def test_band_search_tables(dut):
    """F6: each corner's band table; targets just below the next band's centre (1% under) and
    just above a band's centre, and beyond both ends: the band kept is the one whose count is
    nearest 32, in 5 count windows at most (settle, count, decide: 43 cycles each)."""
    rng = random.Random(17)
    tb = Tb(dut, None)
    await tb.start()
    ft = 7.5 * FREF / 1e6
    problems = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        fc = bands(corner)
        cases = []
        for k in range(7):
            cases.append((f"just below band {k + 1}", ft / (fc[k + 1] * 0.99), k + 1))
            cases.append((f"just above band {k}", ft / (fc[k] * 1.01), k))
        cases.append(("below band 0", ft / (fc[0] * 0.93), 0))
        cases.append(("above band 7", ft / (fc[7] * 1.07), 7))
        for label, scale, want in cases:
            table = [f * scale for f in fc]
            await tb.reset(BandLoop(rng, table, span=0.12))
            k0 = tb.now_k()
            await tb.until_state(S_PLL_ACQ, BIAS_WAIT + 400)
            seq = tb.trace
            t_in = [k for k, s in seq if k > k0 and s == S_BAND_SEARCH][0]
            t_out = [k for k, s in seq if k > k0 and s == S_PLL_ACQ][0]
            got = tb.outs["band"]
            if got != want:
                problems.append(f"{corner} {label}: band {got}, expected {want}")
            if t_out - t_in > SEARCH_WINDOWS * (SETTLE + WINDOW + 1):
                problems.append(f"{corner} {label}: search took {t_out - t_in} cycles")
    assert not problems, "; ".join(problems)


# ---- PLL_ACQ time-out (R10) -----------------------------------------------------------------

@cocotb.test()
async def test_acq_timeout(dut):
    """R10: PHERR never clear for 16 cycles and no flag: a full band search after exactly
    512 cycles of PLL_ACQ; PHERR clearing after 400 cycles: no time-out."""
    rng = random.Random(18)
    plant = BandLoop(rng, bands("tt"), span=0.12)
    plant.force = {"pherr": 1}
    tb = await boot(dut, plant)
    await tb.until_state(S_PLL_ACQ, 1000)
    k0 = tb.now_k()
    await tb.until_state(S_BAND_SEARCH, ACQ_TIMEOUT + 20)
    dt = tb.now_k() - k0
    assert abs(dt - ACQ_TIMEOUT) <= 1, f"time-out after {dt} cycles"
    assert tb.outs["band"] == 4, "the time-out's search starts at band 4 (a full search)"
    await tb.until_state(S_PLL_ACQ, 400)
    k1 = tb.now_k()
    plant.force = {"pherr": lambda k: int(k - k1 < 400)}
    await tb.until_state(S_INJ_ON, ACQ_TIMEOUT + 20)
    assert S_BAND_SEARCH not in tb.states_since(k1), "timed out though PHERR cleared"
    await lock(tb, 500)


# ---- window flags (R7, R13) -----------------------------------------------------------------

@cocotb.test()
async def test_flag_exits_acq(dut):
    """PLL_ACQ: a flag held 8 filtered cycles leaves for the neighbour band (CTRL_HI up,
    CTRL_LO down) through a preset step; flags of 6 cycles do not."""
    rng = random.Random(19)
    plant = BandLoop(rng, bands("tt"), span=0.12)
    tb = await boot(dut, plant, config=cfg(M_INT, 12))
    plant.force = {"pherr": 1}
    await tb.until_state(S_PLL_ACQ, 1000)
    b0 = tb.outs["band"]
    assert b0 == 5, f"N = 6 on the tt table: band {b0}, expected 5"
    k0 = tb.now_k()
    plant.force["ctrl_hi"] = lambda k: int((k - k0) % 40 < 6)
    await tb.cycles(200)
    assert tb.states_since(k0) == [], f"short flags moved the loop: {names(tb.states_since(k0))}"
    for name, step in (("ctrl_hi", 1), ("ctrl_lo", -1)):
        plant.force = {"pherr": 1, name: 1}
        k1 = tb.now_k()
        await tb.until_state(S_BAND_SEARCH, 30)
        dt = tb.now_k() - k1
        assert tb.outs["band"] == b0 + step, f"{name}: band {tb.outs['band']}"
        plant.force = {"pherr": 1}
        await tb.until_state(S_PLL_ACQ, 60)
        assert dt <= 2 + 2 + 4 + 8 + 2, f"{name}: left PLL_ACQ after {dt} cycles"
        b0 = tb.outs["band"]
    st = await tb.read(STATE)
    assert st & 0x30 == 0x30, f"STATE {st:#04x}: sticky ctrl_hi and ctrl_lo expected"


@cocotb.test()
async def test_flag_exit_locked(dut):
    """R13: in CLK_EN a flag held 8 cycles takes the loss-of-lock path: CLK_EN and LOCKED low,
    the neighbour band after a preset, lost_lock sticky; then lock there."""
    rng = random.Random(20)
    plant = BandLoop(rng, bands("tt"), span=0.12)
    tb = await boot(dut, plant, config=cfg(M_INT, 12))
    await lock(tb)
    b0 = tb.outs["band"]
    k0 = tb.now_k()
    plant.force = {"ctrl_hi": lambda k: int(k - k0 < 6)}
    await tb.cycles(40)
    assert tb.states_since(k0) == [], "a 6-cycle flag left lock"
    plant.force = {"ctrl_hi": 1}
    k1 = tb.now_k()
    await tb.until_state(S_BAND_SEARCH, 30)
    dt = tb.now_k() - k1
    o = tb.outs
    assert o["clk_en"] == 0 and o["locked"] == 0, "CLK_EN or LOCKED still high"
    assert o["band"] == b0 + 1, f"band {o['band']}, expected {b0 + 1}"
    assert dt <= 18, f"left lock {dt} cycles after the flag"
    plant.force = {}
    await lock(tb)
    st = await tb.read(STATUS)
    assert st & 2, "sticky lost_lock not set"
    assert (await tb.read(STATE)) & 0x10, "sticky ctrl_hi not set"


# ---- calibration cannot succeed -------------------------------------------------------------

@cocotb.test()
async def test_cal_fail(dut):
    """No band reaches the target (all far below; all just below the top band's reach; all
    above): CAL_FAIL and sticky cal_fail, retries, LOCKED and CLK_EN never set."""
    rng = random.Random(21)
    tb = Tb(dut, None)
    await tb.start()
    fc = bands("tt")
    ft_mhz = 7.5 * FREF / 1e6
    # top band at 70 % of the target (counts 22); top band's reach (x = 1.3) at 96 %; bottom
    # band's reach at 103 %
    for label, scale in (("far below", 0.7 * ft_mhz / fc[7]),
                         ("below the reach", ft_mhz / 1.2 / fc[7]),
                         ("above", ft_mhz / 0.82 / fc[0])):
        table = [f * scale for f in fc]
        plant = BandLoop(rng, table, span=0.12)
        await tb.reset(plant)
        w, hits = hold_watch("locked", 1)
        w2, hits2 = hold_watch("clk_en", 1)
        tb.watch = [w, w2]
        k0 = tb.now_k()
        await tb.cycles(BIAS_WAIT + 400)
        await tb.until_state(S_CAL_FAIL, 800)
        await tb.cycles(4096 + 400)
        tb.watch = []
        seq = tb.states_since(k0)
        st = await tb.read(STATUS)
        assert not hits and not hits2, f"{label}: LOCKED or CLK_EN set"
        assert st & 0x80, f"{label}: sticky cal_fail not set"
        assert seq.count(S_CAL_FAIL) >= 2, f"{label}: no retry: {names(seq)}"
        dut._log.info(f"{label}: {names(seq)[:8]}")


# ---- loss of lock ---------------------------------------------------------------------------

@cocotb.test()
async def test_loss_of_lock_count(dut):
    """F8: a window counting 35 or 29 (|count - 32| >= 2) leaves lock for PLL_ACQ in the same
    band, CLK_EN low, lost_lock sticky."""
    rng = random.Random(22)
    plant = BandLoop(rng, bands("tt"), span=0.12)
    tb = await boot(dut, plant, config=cfg(M_INT, 12))
    for n in (35, 29):
        await lock(tb)
        b0 = tb.outs["band"]
        await tb.write(CTRL, 0x81)
        k0 = tb.now_k()
        plant.force = {"count": n, "pherr": 0}
        await tb.until_state(S_PLL_ACQ, 2 * WINDOW + 4)
        assert tb.states_since(k0)[0] == S_PLL_ACQ and tb.outs["band"] == b0
        assert tb.outs["clk_en"] == 0
        assert (await tb.read(STATUS)) & 2, "sticky lost_lock not set"
        plant.force = {}


@cocotb.test()
async def test_loss_of_lock_pherr(dut):
    """F8: PHERR in 7 of every 16 cycles holds lock; in 8 of 16 it is lost (PHERR edges
    mid-cycle, so the samples are exact)."""
    rng = random.Random(23)
    plant = BandLoop(rng, bands("tt"), span=0.12)
    plant.async_offset = TREF // 2
    plant.async_jitter = False
    tb = await boot(dut, plant, config=cfg(M_INT, 12))
    await lock(tb)
    k0 = tb.now_k()
    plant.force = {"pherr": lambda k: int((k - k0) % 16 < 7)}
    await tb.cycles(16 * 20)
    assert tb.states_since(k0) == [], f"7 of 16 left lock: {names(tb.states_since(k0))}"
    k1 = tb.now_k()
    plant.force = {"pherr": lambda k: int((k - k1) % 16 < 8)}
    await tb.until_state(S_PLL_ACQ, 40)
    assert (await tb.read(STATUS)) & 2
    plant.force = {}
    await lock(tb)


# ---- modes and controls ---------------------------------------------------------------------

@cocotb.test()
async def test_band_override(dut):
    """With band override on, no search: the override band throughout, lock in it."""
    rng = random.Random(24)
    plant = BandLoop(rng, bands("tt"), span=0.12)
    tb = Tb(dut, plant)
    tb.record = True
    await tb.start()
    await tb.write(BAND, 6)
    await tb.write(CTRL, 0x03)
    await lock(tb)
    used = {o["band"] for k, s, o in tb.log if s not in (0, 1)}
    assert used == {6}, f"bands used {sorted(used)}, expected only 6"
    await tb.write(CTRL, 0x01)


@cocotb.test()
async def test_injection_off_mode(dut):
    """Mode injection off: INJ_ON, LOCKED, CLK_EN pass with INJ_EN low throughout."""
    rng = random.Random(25)
    tb = await boot(dut, wide(rng), config=cfg(M_NOINJ, 13))
    tb.record = True
    await lock(tb)
    await tb.cycles(50)
    assert all(o["inj_en"] == 0 for _, _, o in tb.log), "INJ_EN set in injection-off mode"
    assert {S_INJ_ON, S_LOCKED, S_CLK_EN} <= {s for _, s, _ in tb.log}


@cocotb.test()
async def test_enable_and_clk_policy(dut):
    """CTRL.enable 0: OFF (bias off, PRESET, RSTB low) at once; 1: RESET, BIAS_WAIT, lock
    again. CLKOUT policy: 1 keeps CLK_EN low while locked, 2 holds it high in band search."""
    rng = random.Random(26)
    tb = await boot(dut, wide(rng))
    await lock(tb)
    await tb.write(CTRL, 0x00)
    await tb.cycles(2)
    o = tb.outs
    assert tb.state() == S_OFF
    assert (o["bias_en"], o["bias_su"], o["preset"], o["rstb"], o["cp_en"], o["clk_en"]) == \
        (0, 0, 1, 0, 0, 0), f"OFF outputs {o}"
    await tb.cycles(50)
    k0 = tb.now_k()
    await tb.write(CTRL, 0x01)
    await lock(tb)
    seq = tb.states_since(k0)
    assert seq[:3] == [S_RESET, S_BIAS_WAIT, S_BAND_SEARCH], names(seq)
    await tb.write(CTRL, 0x05)                      # policy 1: CLKOUT off
    await tb.cycles(3)
    assert tb.outs["clk_en"] == 0 and tb.state() == S_CLK_EN
    await tb.write(CTRL, 0x09)                      # policy 2: CLKOUT on
    await tb.write(CFG, cfg(M_INT, 10))
    await tb.cycles(3)
    # a change of N relocks through a count at the new D (R30; on this plant every band runs
    # at 600 MHz, the search measures no band step, and the relock searches in full)
    assert tb.outs["clk_en"] == 1 and tb.state() == S_BAND_SEARCH
    await tb.write(CTRL, 0x01)
    await tb.cycles(3)
    assert tb.outs["clk_en"] == 0
    await lock(tb)
    assert tb.outs["clk_en"] == 1


@cocotb.test()
async def test_lock_outside_window_refused(dut):
    """R7: the band kept reaches the target only with CTRL past the window's top (x = 1.11):
    lock is not claimed there; the neighbour band locks inside the window."""
    rng = random.Random(27)
    table = [380, 430, 500, 573.5, 736, 820, 900, 980]
    plant = BandLoop(rng, table, span=0.12)
    bad = []

    def w(tb, o):
        if o["locked"] and abs(plant.x) > 1.0:
            bad.append((tb.k, o["band"], round(plant.x, 3)))
    tb = await boot(dut, plant, config=cfg(M_HALF, 13))
    tb.watch = [w]
    await tb.until_state(S_PLL_ACQ, 1000)
    assert tb.outs["band"] == 3, f"search kept band {tb.outs['band']}, the case needs 3"
    await lock(tb)
    await tb.cycles(100)
    assert not bad, f"locked with CTRL outside the window: {bad[:3]}"
    assert tb.outs["band"] == 4, f"locked in band {tb.outs['band']}, expected 4"
