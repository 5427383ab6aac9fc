"""Bias bench: VRING follower, start-up switch and IREF."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

ILOAD = 3.5e-3          # ring-like DC load, A
ISQ = 1.75e-3           # half the 750 MHz square load, A
FSQ = 750e6
FRIP = 10e6             # VDD ripple, Hz
ARIP = 0.02             # VDD ripple, V peak
RSENSE = 1e3
TREF = 10e-9
BIAS_WAIT = 50 * TREF   # the sequencer's BIAS_WAIT
T_REL = 1e-6            # reset release, the end of the VDD ramp
T_SU = T_REL + BIAS_WAIT
T_AFTER = 6e-6          # watched after SU falls (2.5 filter time constants)
T_EN = 100e-9           # EN step of XE
TOL = 5e-3              # VRING's settling band, V
TIMEOUT_S = 600


def load(node):
    """Ring-like load: 3.5 mA, smoothly off near 0 V so an ideal sink cannot pull below VSS."""
    return f"I = v(il) * (1 - exp(-max(v({node}), 0) / 0.1))"


def instance(tag, vdd, en, su, extra=""):
    return "\n".join([
        f"VDD{tag} vdd{tag} 0 {vdd}",
        f"VEN{tag} en{tag} 0 {en}",
        f"VSU{tag} su{tag} 0 {su}",
        f"X{tag} vdd{tag} 0 en{tag} su{tag} vr{tag} iref{tag} wacmd_bias",
        f"RM{tag} iref{tag} dio{tag} {RSENSE:g}",
        f"XM{tag} dio{tag} dio{tag} 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2",
        f"BL{tag} vr{tag} 0 {load('vr' + tag)}",
        extra,
    ])


def deck(vdd):
    per = 1.0 / FSQ
    step_r = per / 50
    t_end_r = 100e-9 + 4.0 / FRIP
    t_end = T_SU + T_AFTER
    ramp = f"PWL(0 0 {T_REL:.6g} {vdd})"
    body = "\n".join([
        f"VIL il 0 {ILOAD}",
        instance("d1", vdd, vdd, 0),
        instance("d0", vdd, 0, 0),
        instance("s", ramp, ramp,
                 f"PWL(0 0 {T_REL:.6g} {vdd} {T_SU:.6g} {vdd} {T_SU + 1e-10:.6g} 0)"),
        instance("e", vdd, f"PWL(0 0 {T_EN:.6g} 0 {T_EN + 1e-10:.6g} {vdd})", 0),
        instance("r", f"DC {vdd} SIN({vdd} {ARIP} {FRIP:g} 0 0 0)", vdd, 0,
                 f"ISQ vrr 0 PULSE({-ISQ:g} {ISQ:g} 0 20p 20p {per / 2 - 20e-12:.4g} {per:.4g})"),
    ])
    d = ["v(il)", "v(vrd1)", "v(irefd1)", "v(diod1)", "i(vddd1)",
         "v(vrd0)", "v(irefd0)", "v(diod0)"]
    ctl = [
        "dc VIL 1m 5m 0.5m",
        "wrdata bias_dc.dat " + " ".join(d),
        f"tran {step_r:.4g} {t_end_r:.4g} 0 {step_r:.4g}",
        "wrdata bias_ripple.dat v(vddr) v(vrr) v(irefr) v(dior)",
        # the square load's edges would hold the long run to picoseconds
        "alter @ISQ[pulse] = [ 0 0 0 1n 1n 1 2 ]",
        f"tran 1n {t_end:.6g} 0 1n",
        "wrdata bias_tran.dat v(vrs) v(irefs) v(dios) v(irefe) v(dioe) v(vrd1) v(irefd1) v(diod1)",
    ]
    return body, ctl


def iref(d, tag):
    return (d[f"v(iref{tag})"] - d[f"v(dio{tag})"]) / RSENSE


def at_load(d, il):
    k = int(np.argmin(np.abs(d["v(il)"] - il)))
    if abs(d["v(il)"][k] - il) > 1e-6:
        raise meas.MeasureError(f"no DC point at {il * 1e3:.2f} mA")
    return k


def settled_after(t, x, final, frac=0.9):
    """Time after which x stays at or above frac*final (x rises from zero)."""
    below = np.nonzero(x < frac * final)[0]
    if below.size == 0:
        return float(t[0])
    k = below[-1]
    if k + 1 >= t.size:
        raise meas.MeasureError("IREF never stays above 90 % of its final value")
    return float(t[k + 1])


def tone_amplitude(t, x, f, t0, t1):
    """Amplitude of the f component of x over [t0, t1] (whole periods), slow drift removed."""
    ts, xs = meas.resample(t, x, 1000 * f, t0, t1)
    xs = xs - np.polyval(np.polyfit(ts, xs, 1), ts)
    return 2 * abs(np.mean(xs * np.exp(-2j * np.pi * f * ts)))


def main():
    c = spice.Corner()
    body, ctl = deck(c.vdd)
    try:
        spice.run(c, "bias", body, control=ctl, timeout_s=TIMEOUT_S)
        dc = spice.read_wrdata(os.path.join(c.dir, "bias_dc.dat"))
        rp = spice.read_wrdata(os.path.join(c.dir, "bias_ripple.dat"))
        tr = spice.read_wrdata(os.path.join(c.dir, "bias_tran.dat"))

        # DC, SU = 0
        k = at_load(dc, ILOAD)
        vring = dc["v(vrd1)"][k]
        iref_dc = iref(dc, "d1")[k]
        if iref_dc <= 0:
            raise meas.MeasureError(f"IREF does not source current ({iref_dc:.3g} A)")
        iload = dc["v(il)"][k] * (1 - np.exp(-vring / 0.1))
        power = c.vdd * (-dc["i(vddd1)"][k] - iload)
        drop1 = c.vdd - dc["v(vrd1)"][at_load(dc, 1e-3)]
        drop5 = c.vdd - dc["v(vrd1)"][at_load(dc, 5e-3)]
        iref_off = iref(dc, "d0")[k]

        # start-up against the final value (XD1's operating point, SU = 0)
        t = tr["x"]
        final = tr["v(vrd1)"][0]
        iref_final = iref(tr, "d1")[0]
        if abs(final - vring) > 1e-4:
            raise meas.MeasureError("the operating point of the long run differs from the DC "
                                    f"sweep ({final:.5f} V against {vring:.5f} V)")
        err = tr["v(vrs)"] - final
        err_su = float(np.interp(T_SU, t, err))
        after = t >= T_SU
        dev_after = float(np.max(np.abs(err[after])))
        out = np.nonzero(np.abs(err) > TOL)[0]
        if out.size == 0 or out[-1] + 1 >= t.size:
            raise meas.MeasureError("VRING never stays within 5 mV of its final value")
        settle = float(t[out[-1] + 1]) - T_REL
        t_iref = settled_after(t, iref(tr, "s"), iref_final)
        t_en = settled_after(t, iref(tr, "e"), iref_final) - T_EN

        # ripple
        t0, t1 = 100e-9, 100e-9 + 4.0 / FRIP
        a_vdd = tone_amplitude(rp["x"], rp["v(vddr)"], FRIP, t0, t1)
        a_vr = tone_amplitude(rp["x"], rp["v(vrr)"], FRIP, t0, t1)
        if a_vr <= 0 or a_vdd <= 0:
            raise meas.MeasureError("no 10 MHz ripple found")
        sel = (rp["x"] >= t0) & (rp["x"] <= t1)
        pp = meas.peak_to_peak(rp["v(vrr)"][sel])
        a_iref = tone_amplitude(rp["x"], iref(rp, "r"), FRIP, t0, t1)
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))

    spice.figure("vring_v", vring)
    spice.figure("vring_drop_v", c.vdd - vring)
    spice.figure("vring_drop_1ma_v", drop1)
    spice.figure("vring_drop_5ma_v", drop5)
    spice.figure("iref_ua", iref_dc * 1e6)
    spice.figure("iref_off_na", abs(iref_off) * 1e9)
    spice.figure("power_mw", power * 1e3)
    spice.figure("startup_error_mv", abs(err_su) * 1e3)
    spice.figure("release_dev_mv", dev_after * 1e3)
    spice.figure("startup_settle_us", settle * 1e6)
    spice.figure("startup_iref_us", t_iref * 1e6)
    spice.figure("iref_en_ns", t_en * 1e9)
    spice.figure("rejection_db", 20 * np.log10(a_vdd / a_vr))
    spice.figure("vring_ripple_pp_mv", pp * 1e3)
    spice.figure("iref_ripple_pct", 100 * a_iref / iref_dc)


if __name__ == "__main__":
    main()
