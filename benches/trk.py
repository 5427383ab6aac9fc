"""Bench of wacmd_trk: the slow CTRL-centring integrator, at the corner signoff gives.

VRING is an ideal source at vdd - 0.2 V (the contract's nominal rail), EN is a VDD-level input.
Figures (each from this run's own simulations):
  vtrk_hold_v, vtrk_hold_err_mv   EN = 0, DC: VTRK and VTRK - VRING/2
  offset_mv        EN = 1, VTRK forced to VRING/2 by a source, CTRL swept: CTRL where the
                   integrator's output current is zero, minus VRING/2
  offset_top_mv, offset_bottom_mv  the same with VTRK forced to VRING - 0.3 and to 0.3 V
  offset_worst_mv  the largest magnitude of the three
  gm_na_per_v      dIout/dCTRL at the zero (VTRK at VRING/2), from the same sweep
  ki_per_s         small signal, transient: VTRK starts at VRING/2, CTRL at the zero +-10 mV;
                   (slope(+10 mV) - slope(-10 mV)) / 20 mV, slopes fitted over 20...200 us
  trk_fu_khz       ki / (2 pi): the trk loop's unity gain if Kvtrk = Kvco (scale by Kvtrk/Kvco)
  slew_up_mv_per_us, slew_down_mv_per_us  same transient, CTRL at the window's ends
  hold_settle_us   VTRK starts at 0.3 V with EN = 1, EN falls to 0 at 1 us: time until VTRK
                   stays within 20 mV of VRING/2 (what a band search after EN = 0 waits for)
  powerup_slew_mv_per_us  VRING and EN ramp 0 -> final in 1 us, CTRL at VRING - 0.4 V, VTRK
                   from 0: VTRK's slope over 20...100 us (shows the bias core starts by itself)
  vtrk_max_v, vtrk_min_v   DC, VTRK free (its capacitor open), CTRL at VRING - 0.4 and at 0.4 V
  vtrk_top_margin_v = vtrk_max - (VRING - 0.3), vtrk_bottom_margin_v = 0.3 - vtrk_min
  power_mw         vdd x VRING current, EN = 1, CTRL and VTRK at VRING/2 (the rail's current is
                   drawn from VDD through the follower, so VDD, not VRING, multiplies it)
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

HEAD = "\n".join([
    ".param vr={vdd-0.2}",
    "VR VRING 0 {vr}",
    "VDDS VDDS 0 {vdd}",
])


def dc_runs(c, vring):
    """Hold (EN = 0), offset sweeps at three VTRK values, power and the free-VTRK ends."""
    centre = vring / 2
    out = {}
    # EN = 0: hold value, VTRK free
    body = "\n".join([HEAD, "VEN EN 0 0", "VC CTRL 0 {vr/2}",
                      "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk",
                      "VDUM DUM 0 0", "RDUM DUM 0 1k"])
    ctl = ["dc VDUM 0 1 1", "wrdata hold.dat v(vtrk) i(vr)"]
    spice.run(c, "trk_hold", body, control=ctl)
    out["hold"] = spice.read_wrdata(os.path.join(c.dir, "hold.dat"))
    # EN = 1, VTRK forced: zero of the output current against CTRL
    for tag, vt in (("mid", "{vr/2}"), ("top", "{vr-0.3}"), ("bot", "0.3")):
        body = "\n".join([HEAD, "VEN EN VDDS 0", "VC CTRL 0 {vr/2}",
                          f"VF VTRK 0 {vt}", "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk"])
        lo, hi = centre - 0.1, centre + 0.1
        ctl = [f"dc VC {lo:.5f} {hi:.5f} 0.0005", f"wrdata off_{tag}.dat v(ctrl) i(vf) i(vr)"]
        spice.run(c, f"trk_off_{tag}", body, control=ctl)
        out[tag] = spice.read_wrdata(os.path.join(c.dir, f"off_{tag}.dat"))
    # EN = 1, VTRK free, CTRL at the window's ends (two points of one sweep)
    body = "\n".join([HEAD, "VEN EN VDDS 0", "VC CTRL 0 0.4",
                      "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk"])
    ctl = [f"dc VC 0.4 {vring - 0.4:.5f} {vring - 0.8:.5f}", "wrdata ends.dat v(vtrk)"]
    spice.run(c, "trk_ends", body, control=ctl)
    out["ends"] = spice.read_wrdata(os.path.join(c.dir, "ends.dat"))
    return out


def zero_of(d, centre):
    """CTRL where the current into the forcing source crosses zero, and the slope there."""
    x = d["x"]
    iout = d["i(vf)"]           # current the integrator pushes into VTRK (into VF's + node)
    z = meas.crossings(x, iout, 0.0, "both")
    if z.size != 1:
        raise meas.MeasureError(f"{z.size} zero crossings of the output current (want 1)")
    k = int(np.searchsorted(x, z[0]))
    gm = (iout[k] - iout[k - 1]) / (x[k] - x[k - 1])
    return z[0] - centre, gm


def tran_run(c, ctrl_zero, vring):
    """Four copies: CTRL at zero +-10 mV (ki) and at the window's ends (slew)."""
    lines = [HEAD, "VEN EN VDDS 0"]
    cases = [("p", ctrl_zero + 0.01), ("n", ctrl_zero - 0.01),
             ("u", vring - 0.4), ("d", 0.4)]
    for tag, v in cases:
        lines += [f"VC{tag} C{tag} 0 {v:.6f}", f"X{tag} VRING 0 VDDS C{tag} T{tag} EN CHI CLO wacmd_trk",
                  f".ic v(T{tag})={vring / 2:.6f}"]
    lines.append(".tran 0.2u 200u 0 0.2u")
    d = spice.run(c, "trk_tran", "\n".join(lines),
                  vectors=[f"v(t{tag})" for tag, _ in cases])
    return d


def powerup_run(c, vring):
    lines = ["VR VRING 0 PWL(0 0 1u {vdd-0.2} 100u {vdd-0.2})",
             "VEN EN 0 PWL(0 0 1u {vdd} 100u {vdd})",
             f"VC CTRL 0 {vring - 0.4:.6f}",
             "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk",
             ".tran 0.1u 100u 0 0.1u"]
    return spice.run(c, "trk_powerup", "\n".join(lines), vectors=["v(vtrk)"])


def hold_run(c, vring):
    lines = [HEAD, "VEN EN 0 PWL(0 {vdd} 1u {vdd} 1.01u 0 10u 0)",
             "VC CTRL 0 {vr/2}",
             "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk",
             ".ic v(VTRK)=0.3",
             ".tran 5n 10u 0 5n"]
    return spice.run(c, "trk_holdstep", "\n".join(lines), vectors=["v(vtrk)"])


def slope(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise meas.MeasureError("too few points for a slope")
    return np.polyfit(t[sel], v[sel], 1)[0]


def main():
    c = spice.Corner()
    vring = c.vdd - 0.2
    centre = vring / 2
    try:
        d = dc_runs(c, vring)
        hold = d["hold"]["v(vtrk)"][0]
        off_mid, gm = zero_of(d["mid"], centre)
        off_top, _ = zero_of(d["top"], centre)
        off_bot, _ = zero_of(d["bot"], centre)
        if gm <= 0:
            raise meas.MeasureError(f"integrator has the wrong sign (gm = {gm:.3g} A/V)")
        k = int(np.argmin(np.abs(d["mid"]["x"] - centre)))
        i_ring = -d["mid"]["i(vr)"][k]
        ends = d["ends"]
        if ends["x"].size != 2:
            raise meas.MeasureError("the window-end sweep did not give two points")
        vmin, vmax = ends["v(vtrk)"][0], ends["v(vtrk)"][1]

        tr = tran_run(c, centre + off_mid, vring)
        t = tr["x"]
        sp = slope(t, tr["v(tp)"], 20e-6, 200e-6)
        sn = slope(t, tr["v(tn)"], 20e-6, 200e-6)
        ki = (sp - sn) / 0.02
        su = slope(t, tr["v(tu)"], 20e-6, 200e-6)
        sd = slope(t, tr["v(td)"], 20e-6, 200e-6)
        if ki <= 0 or su <= 0 or sd >= 0:
            raise meas.MeasureError("VTRK does not move the right way in the transient")
        hs = hold_run(c, vring)
        far = np.nonzero(np.abs(hs["v(vtrk)"] - centre) > 0.02)[0]
        if far.size == 0 or far[-1] + 1 >= hs["x"].size:
            raise meas.MeasureError("VTRK does not settle to VRING/2 within 9 us of EN = 0")
        t_hold = float(hs["x"][far[-1] + 1]) - 1e-6
        pu = powerup_run(c, vring)
        spu = slope(pu["x"], pu["v(vtrk)"], 20e-6, 100e-6)
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))

    spice.figure("vtrk_hold_v", hold)
    spice.figure("vtrk_hold_err_mv", (hold - centre) * 1e3)
    spice.figure("offset_mv", off_mid * 1e3)
    spice.figure("offset_top_mv", off_top * 1e3)
    spice.figure("offset_bottom_mv", off_bot * 1e3)
    spice.figure("offset_worst_mv", max(abs(off_mid), abs(off_top), abs(off_bot)) * 1e3)
    spice.figure("gm_na_per_v", gm * 1e9)
    spice.figure("ki_per_s", ki)
    spice.figure("trk_fu_khz", ki / (2 * np.pi) / 1e3)
    spice.figure("slew_up_mv_per_us", su * 1e-3)
    spice.figure("slew_down_mv_per_us", -sd * 1e-3)
    spice.figure("powerup_slew_mv_per_us", spu * 1e-3)
    spice.figure("hold_settle_us", t_hold * 1e6)
    spice.figure("vtrk_max_v", vmax)
    spice.figure("vtrk_min_v", vmin)
    spice.figure("vtrk_top_margin_v", vmax - (vring - 0.3))
    spice.figure("vtrk_bottom_margin_v", 0.3 - vmin)
    spice.figure("power_mw", c.vdd * i_ring * 1e3)


if __name__ == "__main__":
    main()
