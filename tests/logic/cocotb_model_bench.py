"""wacmd_logic around the loop model with the model bench's measured parameters.

Run by the model bench (benches/model.py), not by the logic bench: the parameters come from
the file named by WACMD_MODEL_PARAMS; the lock and relock times go to WACMD_MODEL_OUT (JSON).
"""
import json
import os
import sys

import cocotb

from harness import CFG, ROOT, S_CLK_EN, S_LOCKED, STATE_NAMES, Tb
from cocotb_loop import ModelPlant, cfg_for, lock_from_reset

sys.path.insert(0, os.path.join(ROOT, "model"))
from wacmd_model import Params  # noqa: E402

NS = (5.0, 5.5, 6.0, 6.5, 7.0, 7.5)
RELOCKS = (7.0, 6.5, 6.0, 5.5, 5.0, 6.5, 7.5)   # from N = 7.5, one change after another
LOCK_MAX_US = 40.0            # a lock not reached by then is recorded as none
RELOCK_MAX_CYCLES = 4000


def names(states):
    return [STATE_NAMES[s] for s in states]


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
        k0 = tb.now_k()
        b0 = tb.outs["band"]
        await tb.write(CFG, cfg_for(n))
        await tb.cycles(3)
        try:
            await tb.until_state(S_CLK_EN, RELOCK_MAX_CYCLES)
            locks = [k for k, s in tb.trace if s == S_LOCKED and k > k0]
            res["relock"].append(dict(n_old=n_old, n=n, us=(locks[-1] - k0) / 100,
                                      band_old=b0, band=tb.outs["band"],
                                      states=names(tb.states_since(k0))))
        except AssertionError as e:
            res["relock"].append(dict(n_old=n_old, n=n, us=None, error=str(e)))
            dut._log.info(f"figure: relock {res['relock'][-1]}")
            break
        dut._log.info(f"figure: relock {res['relock'][-1]}")
        n_old = n
    with open(out, "w") as fh:
        json.dump(res, fh, indent=1)
