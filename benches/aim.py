#!/usr/bin/env python3
"""aim bench: REFD against the injection's lock point, untrimmed."""
import os
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wacmd import fit, meas, spice  # noqa: E402

N = 7.5
PARALLEL = 2            # ngspice runs at once (the machine is shared)
T_REF = 1e-9            # REF's first rise in the REFD deck
_slots = threading.BoundedSemaphore(PARALLEL)
_run = spice.run


def _run_limited(*args, **kw):
    with _slots:
        return _run(*args, **kw)


spice.run = _run_limited


def refd_rise(c, vring):
    """REF's rise (its edge's middle) to REFD's rise through VRING/2: the injector at TRIM code
    4 on an ideal rail at vring, REF at 100 MHz with the phase-response run's edges, REFD into
    the PFD's input. The first period follows the operating point (the trim loads start fully
    charged): the second and third are measured and must agree."""
    v = c.vdd
    lines = fit.supplies(v) + [
        f"Vr vr 0 {vring}",
        f"Vref ref 0 PULSE(0 {v} {T_REF} 50p 50p {fit.TREF / 2 - 50e-12} {fit.TREF})",
        "Xi vr 0 ref hi lo lo hi inj refd wacmd_inj",
        "Cinj inj 0 10f",
        "Xp vdd 0 refd lo vdd up upb dn dnb ph wacmd_pfd",
        f".tran 2p {T_REF + 2.5 * fit.TREF} 0 2p",
    ]
    d = spice.run(c, "refd_aim", "\n".join(lines), vectors=["v(refd)"], timeout_s=300)
    r = meas.crossings(d["x"], d["v(refd)"], vring / 2, "rise")
    t_ref = T_REF + 25e-12 + fit.TREF * np.arange(3)
    place = []
    for tk in t_ref:
        rk = r[(r > tk) & (r < tk + fit.TREF / 2)]
        if rk.size != 1:
            raise meas.MeasureError("REFD did not rise once a REF period")
        place.append(rk[0] - tk)
    if abs(place[2] - place[1]) > 0.5e-12:
        raise meas.MeasureError("REFD's place moves between REF periods")
    return float(np.mean(place[1:]))


def main():
    c = spice.Corner()
    try:
        band, _, pc = fit.choose_band(c, N, "aim")
        rf = fit.fit_band(c, band, N, pc, "aim")
        prc = fit.prc_run(c, band, rf, N, "aim", decks=PARALLEL)
        x0, beta = fit.prc_zero(prc["x"], prc["delta"])
        # REF's rise to INJ's fall (the phase-response run's REF edge and pulse)
        f = meas.crossings(prc["inj_t"], prc["inj_v"], prc["vring"] / 2, "fall")
        if f.size == 0:
            raise meas.MeasureError("INJ never fell in the phase-response run")
        t_fall = prc["d_hold"] + f[0]
        t_refd = refd_rise(c, prc["vring"])
        z = fit.pfd_zero(c, "aim")
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))
    refd_after_fall = t_refd - t_fall
    residual = refd_after_fall - (x0 + rf.t_div)
    spice.figure("replica_residual_ps", residual * 1e12)
    spice.figure("aim_error_ps", (residual + z) * 1e12)
    spice.figure("lock_point_ps", x0 * 1e12)
    spice.figure("beta", beta)
    spice.figure("t_div_ps", rf.t_div * 1e12)
    spice.figure("refd_after_injfall_ps", refd_after_fall * 1e12)
    spice.figure("inj_fall_ps", t_fall * 1e12)
    spice.figure("pfd_zero_ps", z * 1e12)
    spice.figure("vring_v", prc["vring"])
    spice.figure("band", band)


if __name__ == "__main__":
    main()
