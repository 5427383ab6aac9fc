"""wacmd_model random jitter, an estimate"""
import math

import numpy as np

from . import linear

K_B = 1.380649e-23
_TRAPZ = getattr(np, "trapezoid", None) or np.trapz


def _l_to_s(l_dbc):
    return 2 * 10 ** (l_dbc / 10)


def ctrl_noise(p, f, g, t_kelvin, n=None, kvco=None):
    """CTRL's noise (V^2/Hz) from the pump, R, R3 and the bias (its figure at N; the
    frequency-referred sweep over kvco^2 when the Params hold one), tracking loop closed by
    the pump's conductance g (A/V, from CTRL back into CP)."""
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    out = np.zeros_like(f)
    # nodes: 0 CP, 1 NZ, 2 CTRL; admittances to VRING and between nodes
    gr, g3 = 1 / p.lpf_r, 1 / p.lpf_r3
    for k, sk in enumerate(s):
        y = np.array([[sk * p.lpf_c2 + gr + g3, -gr, -g3 + g],
                      [-gr, sk * p.lpf_c1 + gr, 0],
                      [-g3, 0, sk * p.lpf_c3 + g3]], complex)
        zin = np.linalg.inv(y)
        # pump current into CP
        i_cp = p.cp_in2 * (1 + p.cp_flicker_hz / f[k])
        v = abs(zin[2, 0]) ** 2 * i_cp
        # R between CP and NZ, R3 between CP and CTRL: Norton currents 4kT/R
        v += abs(zin[2, 0] - zin[2, 1]) ** 2 * 4 * K_B * t_kelvin * gr
        v += abs(zin[2, 0] - zin[2, 2]) ** 2 * 4 * K_B * t_kelvin * g3
        out[k] = v
    # bias and level shifter at CTRL, corrected by the tracking loop like the pump's noise
    loop = np.array([1 / abs(1 + g * _z_ctrl(p, sk)) ** 2 for sk in s])
    if n is None:
        bias = p.bias_vn2 * (1 + p.bias_flicker_hz / f)
    elif p.bias_fnoise_n:
        if not kvco:
            raise ValueError("the bias's frequency-referred noise needs Kvco at N")
        bias = p.bias_fnoise_at(n, f) / kvco ** 2
    else:
        bias = p.bias_noise_at(n, f)
    out = out + bias * loop
    return out


def _z_ctrl(p, s):
    return linear.z_filter(p, s)


def random_jitter(p, n, band=None, f_lo=1e4, f_hi=50e6, points=600):
    """Integrated random jitter (ps rms) with injection on, and each source's share."""
    b, ctrl, kvco = linear.operating_point(p, n, band)
    f0 = n * p.fref
    beta = p.beta_at(n)
    l1m, f_fl = p.ring_noise_at(n)
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    zi = np.exp(-2j * np.pi * f * p.tref)
    h_lp = np.abs(beta / (1 - (1 - beta) * zi)) ** 2
    h_hp = np.abs((1 - zi) / (1 - (1 - beta) * zi)) ** 2
    s_ring = _l_to_s(l1m) * (1e6 / f) ** 2 * (1 + f_fl / f)
    s_inj = n * n * _l_to_s(p.inj_l_dbc) * np.ones_like(f)
    s_ref = n * n * _l_to_s(p.ref_l_dbc) * np.ones_like(f)
    g = linear.tracking(p, n, b)["g_s"]
    t_kelvin = p.temp0 + 273.15
    s_v = ctrl_noise(p, f, g, t_kelvin, n, kvco)
    s_cp = kvco ** 2 * s_v / f ** 2
    parts = dict(ring=s_ring * h_hp, injector=s_inj * h_lp, reference=s_ref * h_lp,
                 pump_filter_bias=s_cp * h_hp)
    to_ps = 1e12 / (2 * math.pi * f0)
    ps = {k: math.sqrt(_TRAPZ(v, f)) * to_ps for k, v in parts.items()}
    total = math.sqrt(sum(v * v for v in ps.values()))
    return dict(rj_rms_ps=total, parts_ps=ps, band=b, ctrl=ctrl, beta=beta, f=f, spectra=parts,
                note="estimate: ISF and .noise inputs shaped by linear transfers")
