"""Trk bench: CTRL-centring integrator and window flags."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

WIN = 0.4           # control window: 0.4 V above VSS, 0.4 V below VRING
OVERDRIVE = 0.03    # flag steps: this far past the measured set and clear levels
SPAN = 0.06         # flag ramps: this far either side of each target ...
RAMP = 20e3         # ... at 20 mV/us (a flag's lag of ~10 ns is 0.2 mV)
OFF_SPAN, OFF_STEP = 0.04, 0.01   # offset points: centre +-40 mV
T_SET, T_CLR, T_END = 20e-9, 60e-9, 100e-9
EDGE = 0.1e-9
T_HOLD_UP = 1.5e-6  # VTRK's hold from power-up read 0.5 us after the 1 us ramp (BIAS_WAIT)
DC_TIMEOUT_S = 300
TRAN_TIMEOUT_S = 300

HEAD = "\n".join([".param vr={vdd-0.2}", "VDDS VDDS 0 {vdd}", "VR VRING 0 {vr}"])


def inst(tag, ctrl, vtrk, en, hi="", lo=""):
    """One copy on its own VRING and VDD sources (VR<tag>, VD<tag>)."""
    return "\n".join([f"VR{tag} VR{tag} 0 {{vr}}", f"VD{tag} VD{tag} 0 {{vdd}}",
                      f"X{tag} VR{tag} 0 VD{tag} {ctrl} {vtrk} {en} "
                      f"{hi or 'HI' + tag} {lo or 'LO' + tag} wacmd_trk"])


def dc_run(c, vring):
    """Offset points (VTRK held at three values), the hold (EN = 0) and the window's ends.

    Few points: under signoff's HSPICE-compatible mode every DC point of the cell starts over
    in gmin stepping."""
    centre = vring / 2
    lines = [HEAD, "VEN1 EN1 0 {vdd}", "VEN0 EN0 0 0",
             "VC CTRL 0 {vr/2}", "VCE CE 0 0.4", "VCH CH 0 {vr/2}",
             "VFM TM 0 {vr/2}", "VFT TT 0 {vr-0.3}", "VFB TB 0 0.3",
             inst("m", "CTRL", "TM", "EN1"), inst("t", "CTRL", "TT", "EN1"),
             inst("b", "CTRL", "TB", "EN1"), inst("h", "CH", "VTH", "EN0"),
             inst("e", "CE", "VTE", "EN1")]
    ctl = [f"dc VC {centre - OFF_SPAN:.5f} {centre + OFF_SPAN:.5f} {OFF_STEP}",
           "wrdata off.dat v(ctrl) i(vfm) i(vft) i(vfb) i(vrm) i(vdm) v(vth)",
           f"dc VCE 0.4 {vring - 0.4:.5f} {vring - 0.8:.5f}", "wrdata ends.dat v(vte)"]
    spice.run(c, "trk_dc", "\n".join(lines), control=ctl, timeout_s=DC_TIMEOUT_S)
    return {k: spice.read_wrdata(os.path.join(c.dir, f"{k}.dat")) for k in ("off", "ends")}


def flag_ramp_run(c, vring):
    """Both flags, EN = 1 and EN = 0: CTRL ramps up and down across each target at RAMP."""
    hi, lo = vring - WIN, WIN
    leg = 2 * SPAN / RAMP
    t = [0, 1e-6]
    v = [hi - SPAN, hi - SPAN]
    for target in (hi, lo):
        if target == lo:
            t += [t[-1] + 0.1e-6, t[-1] + 1e-6]
            v += [lo + SPAN, lo + SPAN]
        sign = 1 if target == hi else -1
        t += [t[-1] + leg, t[-1] + 2 * leg]
        v += [target + sign * SPAN, target - sign * SPAN]
    pwl = " ".join(f"{a:.6g} {b:.6f}" for a, b in zip(t, v))
    lines = [HEAD, "VEN1 EN1 0 {vdd}", "VEN0 EN0 0 0", f"VCF CF 0 PWL({pwl})",
             "X1 VRING 0 VDDS CF VT1 EN1 HI1 LO1 wacmd_trk",
             "X0 VRING 0 VDDS CF VT0 EN0 HI0 LO0 wacmd_trk",
             f".tran 1n {t[-1]:.6g} 0 2n"]
    d = spice.run(c, "trk_flagramp", "\n".join(lines),
                  vectors=["v(cf)", "v(hi1)", "v(lo1)", "v(hi0)", "v(lo0)"], timeout_s=TRAN_TIMEOUT_S)
    # the four legs: HI up, HI down, LO down, LO up
    return d, [(t[1], t[2]), (t[2], t[3]), (t[5], t[6]), (t[6], t[7])]


def zero_of(x, iout, centre):
    """CTRL where the current into the forcing source crosses zero, and the slope there."""
    z = meas.crossings(x, iout, 0.0, "both")
    if z.size != 1:
        raise meas.MeasureError(f"{z.size} zero crossings of the output current (want 1)")
    k = int(np.searchsorted(x, z[0]))
    gm = (iout[k] - iout[k - 1]) / (x[k] - x[k - 1])
    return z[0] - centre, gm


def flag_levels(d, legs, vdd):
    """CTRL at each flag's set and clear crossings, EN = 1 and EN = 0, from the ramps."""
    t, ctrl = d["x"], d["v(cf)"]
    out = {}
    for en in ("1", "0"):
        for name, (set_leg, clr_leg) in (("hi", (legs[0], legs[1])), ("lo", (legs[2], legs[3]))):
            v = d[f"v({name}{en})"]
            r = meas.crossings(t, v, vdd / 2, "rise")
            f = meas.crossings(t, v, vdd / 2, "fall")
            if r.size != 1 or f.size != 1:
                raise meas.MeasureError(f"{name} flag (EN = {en}): {r.size} rises and {f.size} "
                                        "falls over the ramps, want one of each")
            if not (set_leg[0] < r[0] < set_leg[1] and clr_leg[0] < f[0] < clr_leg[1]):
                raise meas.MeasureError(f"{name} flag (EN = {en}) sets or clears outside its ramp")
            out[f"{name}_set", en] = float(np.interp(r[0], t, ctrl))
            out[f"{name}_clr", en] = float(np.interp(f[0], t, ctrl))
    return out


def worst(errors):
    """The signed error of largest magnitude."""
    return max(errors, key=abs)


def tran_run(c, ctrl_zero, vring):
    """Copies from VTRK = VRING/2: CTRL at the zero +-10 mV (ki), the centre +-0.2 V and the
    window's ends (slew)."""
    centre = vring / 2
    lines = [HEAD, "VEN EN VDDS 0"]
    cases = [("p", ctrl_zero + 0.01), ("n", ctrl_zero - 0.01),
             ("su", centre + 0.2), ("sd", centre - 0.2),
             ("u", vring - WIN), ("d", WIN)]
    for tag, v in cases:
        lines += [f"VC{tag} C{tag} 0 {v:.6f}",
                  f"X{tag} VRING 0 VDDS C{tag} T{tag} EN HI{tag} LO{tag} wacmd_trk",
                  f".ic v(T{tag})={centre:.6f}"]
    lines.append(".tran 0.2u 200u 0 0.2u")
    return spice.run(c, "trk_tran", "\n".join(lines),
                     vectors=[f"v(t{tag})" for tag, _ in cases], timeout_s=TRAN_TIMEOUT_S)


def flag_run(c, lv, vring):
    """CTRL steps across each flag's levels at T_SET and back at T_CLR, EN = 1 and EN = 0."""
    def pwl(a, b):
        return (f"PWL(0 {a:.6f} {T_SET:.4g} {a:.6f} {T_SET + EDGE:.4g} {b:.6f} "
                f"{T_CLR:.4g} {b:.6f} {T_CLR + EDGE:.4g} {a:.6f})")
    lines = [HEAD, "VEN1 EN1 0 {vdd}", "VEN0 EN0 0 0"]
    vecs = []
    for en in ("1", "0"):
        hs, hc = lv["hi_set", en], lv["hi_clr", en]
        ls, lc = lv["lo_set", en], lv["lo_clr", en]
        lines += [f"VCH{en} CH{en} 0 " + pwl(min(hs, hc) - OVERDRIVE, max(hs, hc) + OVERDRIVE),
                  f"VCL{en} CL{en} 0 " + pwl(max(ls, lc) + OVERDRIVE, min(ls, lc) - OVERDRIVE),
                  f"XH{en} VRING 0 VDDS CH{en} TH{en} EN{en} HI{en} NCL{en} wacmd_trk",
                  f"XL{en} VRING 0 VDDS CL{en} TL{en} EN{en} NCH{en} LO{en} wacmd_trk"]
        vecs += [f"v(hi{en})", f"v(lo{en})"]
    lines.append(f".tran 20p {T_END:.4g} 0 20p")
    return spice.run(c, "trk_flags", "\n".join(lines), vectors=vecs, timeout_s=TRAN_TIMEOUT_S)


def flag_delays(d, vdd):
    """Delay from each CTRL step's mid-edge to the flag's crossing of vdd/2."""
    t = d["x"]
    out = {}
    for name in ("hi", "lo"):
        for en in ("1", "0"):
            v = d[f"v({name}{en})"]
            if v[0] > vdd / 2:
                raise meas.MeasureError(f"{name} flag set before its step (EN = {en})")
            r = meas.crossings(t, v, vdd / 2, "rise")
            f = meas.crossings(t, v, vdd / 2, "fall")
            if r.size != 1 or f.size != 1 or not T_SET < r[0] < T_CLR < f[0]:
                raise meas.MeasureError(f"{name} flag (EN = {en}): {r.size} rises and {f.size} "
                                        "falls, want one set after the step and one clear after "
                                        "the step back")
            out[name, "set", en] = r[0] - (T_SET + EDGE / 2)
            out[name, "clr", en] = f[0] - (T_CLR + EDGE / 2)
    return out


def startup_cases(vring):
    """Power-up copies: CTRL 30 mV outside and inside each level, and the flag that must be set."""
    return (("a", WIN - OVERDRIVE, "lo"), ("b", WIN + OVERDRIVE, None),
            ("c", vring - WIN - OVERDRIVE, None), ("d", vring - WIN + OVERDRIVE, "hi"))


def hold_up_cases(vring):
    """Power-up copies held (EN = 0): CTRL at the centre (as PRESET holds it: the row) and at
    the window's ends (the slew pairs against the hold, read settled)."""
    return (("hc", vring / 2), ("ht", vring - WIN), ("hb", WIN))


def powerup_run(c, vring):
    """VRING, VDD and EN ramp 0 -> final in 1 us: VTRK with CTRL at the window top, and the
    flags of the start-up copies; copies with EN = 0: VTRK's hold from power-up."""
    lines = ["VR VRING 0 PWL(0 0 1u {vdd-0.2} 100u {vdd-0.2})",
             "VDDS VDDS 0 PWL(0 0 1u {vdd} 100u {vdd})",
             "VEN EN 0 PWL(0 0 1u {vdd} 100u {vdd})",
             f"VC CTRL 0 {vring - WIN:.6f}",
             "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk"]
    vecs = ["v(vtrk)", "v(vring)"]
    for tag, level in hold_up_cases(vring):
        lines += [f"VC{tag} C{tag} 0 PWL(0 0 1u {level:.6f} 100u {level:.6f})",
                  f"X{tag} VRING 0 VDDS C{tag} T{tag} 0 HI{tag} LO{tag} wacmd_trk"]
        vecs.append(f"v(t{tag})")
    for tag, level, _ in startup_cases(vring):
        lines += [f"VC{tag} C{tag} 0 PWL(0 0 1u {level:.6f} 100u {level:.6f})",
                  f"X{tag} VRING 0 VDDS C{tag} T{tag} EN HI{tag} LO{tag} wacmd_trk"]
        vecs += [f"v(hi{tag})", f"v(lo{tag})"]
    lines.append(".tran 0.1u 100u 0 0.1u")
    return spice.run(c, "trk_powerup", "\n".join(lines), vectors=vecs, timeout_s=TRAN_TIMEOUT_S)


def flags_right_from(d, vring, vdd):
    """Time from which every start-up copy's flags stay right."""
    t = d["x"]
    right = np.ones(t.size, bool)
    for tag, _, flag in startup_cases(vring):
        for name in ("hi", "lo"):
            x = d[f"v({name}{tag})"]
            right &= (x > 0.9 * vdd) if name == flag else (x < 0.1 * vdd)
    if not right[-1]:
        raise meas.MeasureError("the flags are wrong at the end of the power-up run")
    wrong = np.nonzero(~right)[0]
    return float(t[wrong[-1] + 1]) if wrong.size else 0.0


def hold_run(c):
    lines = [HEAD, "VEN EN 0 PWL(0 {vdd} 1u {vdd} 1.01u 0 10u 0)",
             "VC CTRL 0 {vr/2}",
             "X1 VRING 0 VDDS CTRL VTRK EN CHI CLO wacmd_trk",
             ".ic v(VTRK)=0.3",
             ".tran 5n 10u 0 5n"]
    return spice.run(c, "trk_hold", "\n".join(lines), vectors=["v(vtrk)"],
                     timeout_s=TRAN_TIMEOUT_S)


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
        d = dc_run(c, vring)
        off = d["off"]
        x = off["x"]
        # current the integrator pushes into VTRK, i.e. into each forcing source's + node
        off_mid, gm = zero_of(x, off["i(vfm)"], centre)
        off_top, _ = zero_of(x, off["i(vft)"], centre)
        off_bot, _ = zero_of(x, off["i(vfb)"], centre)
        if gm <= 0:
            raise meas.MeasureError(f"integrator has the wrong sign (gm = {gm:.3g} A/V)")
        k = int(np.argmin(np.abs(x - centre)))
        i_supply = -(off["i(vrm)"][k] + off["i(vdm)"][k])
        hold = off["v(vth)"][k]
        ends = d["ends"]
        if ends["x"].size != 2:
            raise meas.MeasureError("the window-end sweep did not give two points")
        vmin, vmax = ends["v(vte)"][0], ends["v(vte)"][1]
        lv = flag_levels(*flag_ramp_run(c, vring), c.vdd)

        tr = tran_run(c, centre + off_mid, vring)
        t = tr["x"]
        ki = (slope(t, tr["v(tp)"], 20e-6, 200e-6) - slope(t, tr["v(tn)"], 20e-6, 200e-6)) / 0.02
        # slews over 2...12 us: VTRK stays well inside its range
        s = {tag: slope(t, tr[f"v(t{tag})"], 2e-6, 12e-6) for tag in ("su", "sd", "u", "d")}
        if ki <= 0 or s["su"] <= 0 or s["u"] <= 0 or s["sd"] >= 0 or s["d"] >= 0:
            raise meas.MeasureError("VTRK does not move the right way in the transient")

        fl = flag_delays(flag_run(c, lv, vring), c.vdd)

        hs = hold_run(c)
        far = np.nonzero(np.abs(hs["v(vtrk)"] - centre) > 0.02)[0]
        if far.size == 0 or far[-1] + 1 >= hs["x"].size:
            raise meas.MeasureError("VTRK does not settle to VRING/2 within 9 us of EN = 0")
        t_hold = float(hs["x"][far[-1] + 1]) - 1e-6
        pu = powerup_run(c, vring)
        spu = slope(pu["x"], pu["v(vtrk)"], 20e-6, 100e-6)
        if pu["x"][-1] < T_HOLD_UP:
            raise meas.MeasureError("the power-up run ended before the hold's reading")
        vr_up = float(np.interp(T_HOLD_UP, pu["x"], pu["v(vring)"]))
        hold_up = float(np.interp(T_HOLD_UP, pu["x"], pu["v(thc)"])) - vr_up / 2
        hold_ends = worst([pu[f"v(t{tag})"][-1] - pu["v(vring)"][-1] / 2 for tag in ("ht", "hb")])
        t_flags = flags_right_from(pu, vring, c.vdd)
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
    spice.figure("slew_200mv_up_mv_per_us", s["su"] * 1e-3)
    spice.figure("slew_200mv_down_mv_per_us", -s["sd"] * 1e-3)
    spice.figure("slew_200mv_mv_per_us", min(s["su"], -s["sd"]) * 1e-3)
    spice.figure("slew_up_mv_per_us", s["u"] * 1e-3)
    spice.figure("slew_down_mv_per_us", -s["d"] * 1e-3)
    spice.figure("powerup_slew_mv_per_us", spu * 1e-3)
    spice.figure("hold_up_err_mv", hold_up * 1e3)
    spice.figure("hold_ends_err_mv", hold_ends * 1e3)
    spice.figure("hold_settle_us", t_hold * 1e6)
    spice.figure("vtrk_max_v", vmax)
    spice.figure("vtrk_min_v", vmin)
    spice.figure("vtrk_top_margin_v", vmax - (vring - 0.3))
    spice.figure("vtrk_bottom_margin_v", 0.3 - vmin)
    for name, target in (("hi", vring - WIN), ("lo", WIN)):
        spice.figure(f"ctrl_{name}_set_v", lv[f"{name}_set", "1"])
        spice.figure(f"ctrl_{name}_clear_v", lv[f"{name}_clr", "1"])
        spice.figure(f"ctrl_{name}_hyst_mv",
                     abs(lv[f"{name}_set", "1"] - lv[f"{name}_clr", "1"]) * 1e3)
        spice.figure(f"ctrl_{name}_err_mv",
                     worst([lv[f"{name}_{e}", en] - target
                            for e in ("set", "clr") for en in ("1", "0")]) * 1e3)
        for e, word in (("set", "set"), ("clr", "clear")):
            spice.figure(f"flag_{name}_{word}_ns", max(fl[name, e, en] for en in ("1", "0")) * 1e9)
    spice.figure("flag_delay_ns", max(fl.values()) * 1e9)
    spice.figure("flag_startup_us", t_flags * 1e6)
    spice.figure("power_mw", c.vdd * i_supply * 1e3)


if __name__ == "__main__":
    main()
