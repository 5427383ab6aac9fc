"""Bench of wacmd_bias: VRING follower and IREF reference, at the corner signoff gives.

Load on VRING that looks like the ring: an ideal 3.5 mA DC current sink, plus (ripple run) a
3.5 mA peak-to-peak 750 MHz square current (1.75 ... 5.25 mA). An ideal current sink has no
conductance, so the rejection figure is the follower's own (a real ring's current rises with
VRING and helps). IREF drives a kit nMOS diode W = 4 L = 2 (the pump's input) through a 1 kohm
sense resistor: IREF = (v(iref) - v(dio)) / 1 kohm. (A 0 V source's branch current is not used:
after EN's 100 ps edge, trap integration leaves a slowly decaying error in it while the node
voltages are settled; a resistor's voltage has no such error.)

Figures (each from this run's own simulations):
  vring_v, vring_drop_v, iref_ua, power_mw   DC at 3.5 mA, EN = 1
  vring_drop_1ma_v, vring_drop_5ma_v          DC load sweep (the ring's working loads)
  iref_off_na                                 EN = 0: IREF must be off (nA)
  startup_us     VDD ramps 0 -> vdd in 1 us with EN tied to VDD: the later of the times after
                 which VRING and IREF stay above 90 % of their DC values
  vring_settle_10mv_us  same run: time after which VRING stays within 10 mV of its DC value
                 (the gate filter's tail; the band search must not start before it)
  iref_en_ns     VDD steady, EN steps 0 -> VDD at 0.1 us: time after EN until IREF stays above
                 90 % of its DC value (the sequencer's BIAS_WAIT is 0.5 us)
  rejection_db   20 mV peak 10 MHz sine on VDD, transient from the operating point, 4 ripple
                 periods after 100 ns: 20*log10(VDD ripple / VRING ripple), both taken as the
                 amplitude of their 10 MHz Fourier component (the 750 MHz load ripple and any slow
                 drift are left out), trap, 50 steps per 750 MHz cycle
  vring_ripple_pp_mv  peak-to-peak VRING over the same window (10 MHz and 750 MHz together)
  iref_ripple_pct     10 MHz component of IREF in that run, in % of its DC value (the pump's
                 current moves with it)
  power_mw       vdd x (VDD current - load current): bias, start-up and IREF, beyond the load
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from wacmd import spice, meas  # noqa: E402

ILOAD = 3.5e-3          # DC load of the ring, A
ISQ = 1.75e-3           # half of the 3.5 mA pp square, A
FSQ = 750e6             # ring frequency of the square load
FRIP = 10e6             # VDD ripple frequency
ARIP = 0.02             # VDD ripple, V peak
DUT = "XB VDD 0 EN 0 VRING IREF wacmd_bias"
RSENSE = 1e3
IREF_LOAD = ("RM IREF DIO 1k\n"
             "XMD DIO DIO 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2\n")


def dc_run(c):
    body = "\n".join([
        "VDD VDD 0 {vdd}",
        "VEN EN 0 {vdd}",
        DUT,
        IREF_LOAD,
        f"ILOAD VRING 0 DC {ILOAD}",
    ])
    ctl = ["dc ILOAD 1m 5m 0.5m",
           "wrdata dc_on.dat v(vdd) v(vring) i(vdd) v(iref) v(dio)",
           "alter VEN dc=0",
           "dc ILOAD 1m 5m 0.5m",
           "wrdata dc_off.dat v(vdd) v(vring) i(vdd) v(iref) v(dio)"]
    spice.run(c, "bias_dc", body, control=ctl)
    on = spice.read_wrdata(os.path.join(c.dir, "dc_on.dat"))
    off = spice.read_wrdata(os.path.join(c.dir, "dc_off.dat"))
    return on, off


def at_load(d, il):
    k = int(np.argmin(np.abs(d["x"] - il)))
    if abs(d["x"][k] - il) > 1e-6:
        raise meas.MeasureError(f"no DC point at {il * 1e3:.2f} mA")
    return k


def startup_run(c):
    # the load turns on smoothly with VRING so that an ideal sink cannot pull VRING below VSS
    body = "\n".join([
        "VDD VDD 0 PWL(0 0 1u {vdd} 16u {vdd})",
        "VEN EN VDD 0",
        DUT,
        IREF_LOAD,
        f"BLOAD VRING 0 I = {ILOAD} * (1 - exp(-max(v(VRING), 0) / 0.1))",
        ".tran 2n 16u 0 2n",
    ])
    return spice.run(c, "bias_startup", body, vectors=["v(vring)", "v(iref)", "v(dio)"],
                     options="method=trap")


def en_run(c):
    body = "\n".join([
        "VDD VDD 0 {vdd}",
        "VEN EN 0 PWL(0 0 100n 0 100.1n {vdd} 2u {vdd})",
        DUT,
        IREF_LOAD,
        f"ILOAD VRING 0 DC {ILOAD}",
        ".tran 1n 2u 0 1n",
    ])
    return spice.run(c, "bias_en", body, vectors=["v(iref)", "v(dio)"], options="method=trap")


def ripple_run(c):
    period = 1.0 / FSQ
    step = period / 50
    t_end = 100e-9 + 4.0 / FRIP
    body = "\n".join([
        f"VDD VDD 0 DC {{vdd}} SIN({{vdd}} {ARIP} {FRIP:g} 0 0 0)",
        "VEN EN 0 {vdd}",
        DUT,
        IREF_LOAD,
        f"ILOAD VRING 0 DC {ILOAD}",
        f"ISQ VRING 0 PULSE({-ISQ:g} {ISQ:g} 0 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})",
        f".tran {step:.4g} {t_end:.4g} 0 {step:.4g}",
    ])
    return spice.run(c, "bias_ripple", body, vectors=["v(vdd)", "v(vring)", "v(iref)", "v(dio)"],
                     options="method=trap")


def iref_of(d):
    """IREF from the sense resistor's voltage."""
    return (d["v(iref)"] - d["v(dio)"]) / RSENSE


def settled_after(t, x, final, frac=0.9):
    """Time after which x stays at or above frac*final (x rises from zero)."""
    below = np.nonzero(x < frac * final)[0]
    if below.size == 0:
        return 0.0
    k = below[-1]
    if k + 1 >= t.size:
        raise meas.MeasureError("the waveform never reaches 90 % of its final value")
    return float(t[k + 1])


def tone_amplitude(t, x, f, t0, t1):
    """Amplitude of the f component of x over [t0, t1] (an integer number of periods)."""
    fs = 50 * f * 20
    ts, xs = meas.resample(t, x, fs, t0, t1)
    xs = xs - np.polyval(np.polyfit(ts, xs, 1), ts)   # slow drift out
    ph = np.exp(-2j * np.pi * f * ts)
    return 2 * abs(np.mean(xs * ph))


def main():
    c = spice.Corner()
    try:
        on, off = dc_run(c)
        k = at_load(on, ILOAD)
        vdd = on["v(vdd)"][k]
        vring = on["v(vring)"][k]
        iref = iref_of(on)[k]
        idd = -on["i(vdd)"][k]
        power = vdd * (idd - ILOAD)
        drop1 = vdd - on["v(vring)"][at_load(on, 1e-3)]
        drop5 = vdd - on["v(vring)"][at_load(on, 5e-3)]
        iref_off = iref_of(off)[at_load(off, ILOAD)]
        if iref <= 0:
            raise meas.MeasureError(f"IREF does not source current ({iref:.3g} A)")

        st = startup_run(c)
        t = st["x"]
        t_v = settled_after(t, st["v(vring)"], vring)
        t_i = settled_after(t, iref_of(st), iref)
        startup = max(t_v, t_i)
        late = np.nonzero(np.abs(st["v(vring)"] - vring) > 0.01)[0]
        if late.size == 0 or late[-1] + 1 >= t.size:
            raise meas.MeasureError("VRING does not settle within 10 mV in 16 us")
        t_settle = float(t[late[-1] + 1])

        en = en_run(c)
        t_en = settled_after(en["x"], iref_of(en), iref) - 100e-9

        rp = ripple_run(c)
        t0, t1 = 100e-9, 100e-9 + 4.0 / FRIP
        a_vdd = tone_amplitude(rp["x"], rp["v(vdd)"], FRIP, t0, t1)
        a_vr = tone_amplitude(rp["x"], rp["v(vring)"], FRIP, t0, t1)
        if a_vr <= 0 or a_vdd <= 0:
            raise meas.MeasureError("no 10 MHz ripple found")
        sel = (rp["x"] >= t0) & (rp["x"] <= t1)
        pp = meas.peak_to_peak(rp["v(vring)"][sel])
        a_iref = tone_amplitude(rp["x"], iref_of(rp), FRIP, t0, t1)
    except (spice.SimError, meas.MeasureError) as e:
        spice.fail(str(e))

    spice.figure("vring_v", vring)
    spice.figure("vring_drop_v", vdd - vring)
    spice.figure("vring_drop_1ma_v", drop1)
    spice.figure("vring_drop_5ma_v", drop5)
    spice.figure("iref_ua", iref * 1e6)
    spice.figure("iref_off_na", abs(iref_off) * 1e9)
    spice.figure("power_mw", power * 1e3)
    spice.figure("startup_us", startup * 1e6)
    spice.figure("startup_vring_us", t_v * 1e6)
    spice.figure("startup_iref_us", t_i * 1e6)
    spice.figure("vring_settle_10mv_us", t_settle * 1e6)
    spice.figure("iref_en_ns", t_en * 1e9)
    spice.figure("rejection_db", 20 * np.log10(a_vdd / a_vr))
    spice.figure("vring_ripple_pp_mv", pp * 1e3)
    spice.figure("iref_ripple_pct", 100 * a_iref / iref)


if __name__ == "__main__":
    main()
