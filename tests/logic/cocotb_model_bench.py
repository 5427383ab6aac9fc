"""wacmd_logic lock and relock times for the model bench"""
import json
import os
import sys

import cocotb

from harness import CFG, ROOT, S_CLK_EN, S_INJ_ON, S_LOCKED, S_PLL_ACQ, STATE_NAMES, Tb
from cocotb_loop import ModelPlant, cfg_for, lock_from_reset

sys.path.insert(0, os.path.join(ROOT, "model"))
from wacmd_model import Params  # noqa: E402

NS = (5.0, 5.5, 6.0, 6.5, 7.0, 7.5)
RELOCKS = (7.0, 6.5, 6.0, 5.5, 5.0, 6.5, 7.5)   # from N = 7.5, one change after another
LOCK_MAX_US = 40.0            # a lock not reached by then is recorded as none
RELOCK_MAX_CYCLES = 4000
# R30: relocks across the range with VTRK at either end of its range when CFG is written
VTRK_CASES = ((5.0, 7.5), (7.5, 5.0))
VTRK_SETTLE_CYCLES = 200      # after VTRK is put at its end, before the write (CLK_EN again)


def names(states):
    return [STATE_NAMES[s] for s in states]


def parts(trace, k0):
    """A relock's parts (us) from its CFG write at REF edge k0: the count at the new D up to
    the first PLL_ACQ, the acquisition (band steps included) up to the last INJ_ON, the
    injection's 16 cycles up to LOCKED."""
    tr = [(k, s) for k, s in trace if k > k0]
    acq = [k for k, s in tr if s == S_PLL_ACQ][0]
    inj = [k for k, s in tr if s == S_INJ_ON][-1]
    lock = [k for k, s in tr if s == S_LOCKED][-1]
    return dict(count_us=(acq - k0) / 100, acq_us=(inj - acq) / 100, inj_us=(lock - inj) / 100)


async def relock(tb, n, n_old):
    """CFG written for N = n; the relock's record (us None when CLK_EN is not reached)."""
    k0 = tb.now_k()
    b0 = tb.outs["band"]
    await tb.write(CFG, cfg_for(n))
    await tb.cycles(3)
    try:
        await tb.until_state(S_CLK_EN, RELOCK_MAX_CYCLES)
    except AssertionError as e:
        return dict(n_old=n_old, n=n, us=None, band_old=b0, error=str(e))
    locks = [k for k, s in tb.trace if s == S_LOCKED and k > k0]
    return dict(n_old=n_old, n=n, us=(locks[-1] - k0) / 100, band_old=b0,
                band=tb.outs["band"], states=names(tb.states_since(k0)),
                **parts(tb.trace, k0))


@cocotb.test()
async def test_model_bench_lock_and_relock(dut):
    """Lock from reset at every N (band search included), then a chain of changes of N from
    N = 7.5, each relock timed from its CFG write to LOCKED."""
    path = os.environ.get("WACMD_MODEL_PARAMS")
    out = os.environ.get("WACMD_MODEL_OUT")
    assert path and out, "WACMD_MODEL_PARAMS and WACMD_MODEL_OUT name the model bench's files"
    p = Params.load(path)
    tb = Tb(dut, None)
    await tb.start()
    res = dict(lock=[], relock=[])
    for i, n in enumerate(NS):
        plant = ModelPlant(p, seed=800 + i)
        k0 = tb.now_k()
        try:
            t_lock, t_clk, seq = await lock_from_reset(tb, plant, config=cfg_for(n),
                                                       max_us=LOCK_MAX_US)
            r = dict(n=n, us=t_lock, clk_us=t_clk, band=tb.outs["band"])
        except AssertionError as e:
            r = dict(n=n, us=None, band=tb.outs["band"], error=str(e))
        # each state's entries (us from reset)
        rel = k0 + 3
        r["trace"] = [((k - rel) / 100, STATE_NAMES[st]) for k, st in tb.trace if k > k0]
        res["lock"].append(r)
        dut._log.info(f"figure: lock {res['lock'][-1]}")
    res["limits"] = dict(lock_us=LOCK_MAX_US, relock_us=RELOCK_MAX_CYCLES / 100)
    plant = ModelPlant(p, seed=900)
    try:
        await lock_from_reset(tb, plant, config=cfg_for(7.5), max_us=LOCK_MAX_US)
    except AssertionError as e:
        res["relock_error"] = f"no lock at N = 7.5 to start from: {e}"
        with open(out, "w") as fh:
            json.dump(res, fh, indent=1)
        return
    n_old = 7.5
    for n in RELOCKS:
        r = await relock(tb, n, n_old)
        res["relock"].append(r)
        dut._log.info(f"figure: relock {r}")
        if r["us"] is None:
            break
        n_old = n
    # R30: VTRK at either end of its range (put there while locked, CLK_EN again), then the
    # change of N across the range
    res["relock_vtrk"] = []
    lim = p.vring / 2 - p.vtrk_margin
    for i, (n_old, n) in enumerate(VTRK_CASES):
        for end in (-1, 1):
            plant = ModelPlant(p, seed=950 + 2 * i + (end > 0))
            r = dict(n_old=n_old, n=n, vtrk="high" if end > 0 else "low", us=None)
            try:
                await lock_from_reset(tb, plant, config=cfg_for(n_old), max_us=LOCK_MAX_US)
                plant.lp.vtrk = end * lim
                await tb.cycles(VTRK_SETTLE_CYCLES)
                await tb.until_state(S_CLK_EN, RELOCK_MAX_CYCLES)
                r["vtrk_v"] = plant.lp.state()["vtrk"]
                r.update(await relock(tb, n, n_old))
                r["vtrk_locked_v"] = plant.lp.state()["vtrk"]
            except AssertionError as e:
                r["error"] = f"no lock at N = {n_old} with VTRK at its end: {e}"
            res["relock_vtrk"].append(r)
            dut._log.info(f"figure: relock with VTRK at its end {r}")
    with open(out, "w") as fh:
        json.dump(res, fh, indent=1)
