"""wacmd_model: the wacmd loop edge by edge, its linear analysis and its random jitter.

    from wacmd_model import Params, Loop
    p = Params.nominal("tt")            # or Params.load(path); p.save(path)
    lp = Loop(p, seed=1)
    lp.set(bias_en=1, bias_su=1, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0, clk_en=0,
           band=4, d=15, trim=4)
    ev = lp.advance(t_end)              # [(t, "div" | "pherr" | "ctrl_hi" | "ctrl_lo", value)]
"""
from .params import Params, CORNERS
from .loop import Loop, INPUTS, EVENTS

__all__ = ["Params", "Loop", "CORNERS", "INPUTS", "EVENTS"]
