"""wacmd_model linear analysis"""
import math

import numpy as np
from scipy.optimize import brentq


def z_filter(p, s):
    """CTRL volts per amp of pump current at complex frequency s (array or scalar)."""
    s = np.asarray(s, complex)
    y_r1 = 1 / (p.lpf_r + 1 / (s * p.lpf_c1))
    y_r3 = 1 / (p.lpf_r3 + 1 / (s * p.lpf_c3))
    z_cp = 1 / (s * p.lpf_c2 + y_r1 + y_r3)
    return z_cp / (1 + s * p.lpf_r3 * p.lpf_c3)


def operating_point(p, n, band=None):
    """(band, CTRL, Kvco) where the ring runs free at N fref, VTRK mid."""
    f0 = n * p.fref
    band = p.band_for(f0) if band is None else band
    ctrl = p.ctrl_for(band, f0)
    if ctrl is None:
        raise ValueError(f"band {band} does not reach {f0 / 1e6:.1f} MHz")
    return band, ctrl, p.kvco(band, ctrl)


def open_loop(p, n, f, band=None, slope=None):
    """L(j 2 pi f), injection off; slope in units of Icp (default: the measured one)."""
    _, _, kvco = operating_point(p, n, band)
    k = (p.cp_slope0() if slope is None else slope) * p.icp(round(2 * n)) * kvco / n
    s = 2j * math.pi * np.asarray(f, float)
    return k * z_filter(p, s) / s * np.exp(-s * p.tref / 2)


def margins(p, n, band=None, slope=None):
    """Unity-gain bandwidth (MHz) and phase margin (deg) of the open loop, injection off."""
    b, ctrl, kvco = operating_point(p, n, band)

    def mag_db(lf):
        return 20 * math.log10(abs(open_loop(p, n, 10 ** lf, b, slope)))

    lo, hi = 3.0, math.log10(p.fref / 2)
    if mag_db(lo) < 0 or mag_db(hi) > 0:
        raise ValueError("no unity-gain crossing below fref/2")
    fc = 10 ** brentq(mag_db, lo, hi, xtol=1e-12)
    # phase unwrapped from a low frequency up to fc
    fs = np.logspace(lo, math.log10(fc), 2000)
    ph = np.unwrap(np.angle(open_loop(p, n, fs, b, slope)))
    pm = 180 + math.degrees(ph[-1])
    return dict(bw_mhz=fc / 1e6, pm_deg=pm, band=b, ctrl=ctrl, kvco_mhz_per_v=kvco / 1e6,
                slope_icp=p.cp_slope0() if slope is None else slope)


def tracking(p, n, band=None, slope=None):
    """The frequency-tracking loop with injection on: tau (us) and its corner (kHz)."""
    b, ctrl, kvco = operating_point(p, n, band)
    sl = p.cp_slope0() if slope is None else slope
    f0 = n * p.fref
    beta = p.beta_at(n)
    g = sl * p.icp(round(2 * n)) * kvco / (f0 * beta)
    tau = p.lpf_c1 / g + p.lpf_r * p.lpf_c1
    return dict(tau_us=tau * 1e6, f_khz=1 / (2 * math.pi * tau) / 1e3, g_s=g, band=b,
                ctrl=ctrl, beta=beta, charge_fc_per_mv=g * p.tref * 1e15 * 1e-3)


def hold_range(p, n, band=None):
    """Temperatures (C) over which one band holds N fref quasi-statically, CTRL within the
    control window and VTRK at its limits (review R6): (t_low, t_high)."""
    b, _, _ = operating_point(p, n, band)
    f0 = n * p.fref
    lim = p.kvtrk * (p.vring / 2 - p.vtrk_margin)
    f_hi = p.ring_freq(b, p.vring - p.ctrl_margin) + lim
    f_lo = p.ring_freq(b, p.ctrl_margin) - lim
    if p.dfdt == 0:
        return (-math.inf, math.inf)
    a = p.temp0 + (f0 - f_hi) / p.dfdt
    c = p.temp0 + (f0 - f_lo) / p.dfdt
    return (min(a, c), max(a, c))
