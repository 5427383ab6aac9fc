"""wacmd_model parameters of one corner"""
import bisect
import dataclasses
import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

CORNERS = ("tt", "ss_hot", "ff_cold")

# corner conditions of the locked limits: (vdd, temperature, R factor, C factor)
_COND = {"tt": (1.8, 25.0, 1.0, 1.0),
         "ss_hot": (1.71, 125.0, 1.215, 1.11),
         "ff_cold": (1.89, -40.0, 0.832, 0.89)}

# ring tuning, VTRK at mid-range: CTRL points (V) and f (MHz) for bands 0..7, read off the
# release run's tuning plot (ring bench at a851d6f, 5 points over the control window)
_RING = {
    "tt": ([0.40, 0.59, 0.78, 0.97, 1.16],
           [[358, 405, 452, 492, 516], [427, 474, 520, 558, 582],
            [503, 550, 594, 630, 652], [574, 618, 659, 694, 717],
            [636, 680, 720, 755, 775], [703, 743, 782, 815, 835],
            [770, 810, 848, 878, 897], [830, 868, 905, 935, 952]]),
    "ss_hot": ([0.40, 0.58, 0.76, 0.94, 1.11],
               [[428, 464, 499, 528, 552], [487, 523, 555, 585, 606],
                [555, 588, 620, 646, 666], [612, 643, 672, 700, 720],
                [671, 703, 730, 755, 773], [725, 753, 780, 803, 820],
                [781, 808, 833, 855, 871], [828, 854, 877, 898, 914]]),
    "ff_cold": ([0.40, 0.61, 0.82, 1.03, 1.23],
                [[298, 353, 409, 457, 486], [372, 428, 484, 532, 562],
                 [451, 507, 562, 612, 640], [528, 584, 639, 686, 713],
                 [591, 647, 700, 748, 772], [668, 722, 773, 818, 844],
                 [746, 798, 848, 891, 915], [825, 870, 918, 958, 982]]),
}

# per corner: (VRING, t_div, PHERR window, INJ width, t_inj, beta, Kvtrk, kvdd, df/dT, ki, trim)
_CORNER = {
    "tt": (1.56, 160e-12, 235e-12, 119e-12, 45e-12, 0.65, 69e6, 66e6, -0.6e6, 6.5e3, 6.0e-12),
    "ss_hot": (1.51, 203e-12, 325e-12, 141e-12, 60e-12, 0.55, 56e6, 148e6, -0.9e6, 4.8e3,
               6.2e-12),
    "ff_cold": (1.63, 128e-12, 175e-12, 95e-12, 35e-12, 0.75, 81e6, 126e6, -0.4e6, 8.8e3,
                4.4e-12),
}

# per corner: the ring's bias line, df/dT through NB (Hz/K) = NB's gain on the ring (model
# bench, knb at N = 7.5) x NB's temperature coefficient; its RC 2.0 Mohm x 20 pF (review R31)
_LINE = {"tt": 3.575e9 * 0.318e-3, "ss_hot": 3.575e9 * 0.309e-3, "ff_cold": 4.674e9 * 0.497e-3}

# DIV high time in shadow half-cycles for D = 10..15 (the divider: 3 of 5, 4 of 6, 4 of 7 CK
# cycles, plus the half cycle for odd D)
_DIV_HIGH = {10: 6, 11: 7, 12: 8, 13: 9, 14: 8, 15: 9}

_SOURCE = {
    "ring_ctrl": "estimate: release run's tuning plot (ring bench, a851d6f)",
    "ring_f": "estimate: release run's tuning plot (ring bench, a851d6f)",
    "vring": "estimate: top of the plotted control window + 0.4 V",
    "kvtrk": "estimate: VTRK range 4.6/3.5/5.9 % over VRING/2 - 0.3 V (ring bench)",
    "kvdd": "estimate: ring kvdd through wacmd_bias, worst band (README)",
    "dfdt": "estimate: ring slows 8-20 % from -40 to 125 C (review F7)",
    "line_dfdt": "estimate: knb 3575/4674 MHz/V at tt/ff_cold (model bench, b948f92; ss_hot: "
                 "tt's) x NB's 0.318/0.309/0.497 mV/K (a DC sweep of the cell, +-10 K)",
    "line_tau": "estimate: the line's RC, about 2.0 Mohm x 20 pF (wacmd_ring)",
    "ki_trk": "estimate: trk_fu 0.84-1.38 kHz (design notes, wacmd_trk)",
    "tau_trk_hold": "estimate: hold settles in 1.6-2.7 us to 20 mV from 0.5 V (wacmd_trk)",
    "t_inj": "estimate: REF to INJ's rise, not measured yet",
    "prc_x": "estimate: sine PRC, lock point 20 ps before INJ's fall (design notes)",
    "prc_c": "estimate: sine PRC, beta 0.55-0.75 (architecture: 0.5-0.8)",
    "t_refd": "estimate: the replica's aim, t_inj + lock point + t_div (untrimmed residual 0)",
    "trim_step": "estimate: injector trim step (README, inj bench)",
    "t_div": "estimate: clock-to-DIV 160/203/128 ps (design notes, wacmd_div)",
    "div_first_half": "the architecture's release (review R29): DIV's first edge one whole count "
                      "(D shadow half-cycles) after the first selected clock edge after RSTB "
                      "(wacmd_div at e71bcb2: the third CKP rise, 4)",
    "rstb_after_refd": "the architecture's release (review R29): RSTB reaches the divider and "
                       "the PFD after REFD (the logic's flop alone: 0.20 to 0.64 ns after REF, "
                       "kit liberty clock-to-Q, against REFD's 0.37 to 0.56 ns)",
    "icp_unit": "estimate: Icp = D x 1 uA (pump bench: 15.0 uA at D = 15)",
    "cp_x": "estimate: charge curve with about 2 x Icp slope near zero (review R5)",
    "cp_w": "estimate: charge curve with about 2 x Icp slope near zero (review R5)",
    "pherr_window": "estimate: PHERR at 235/325/175 ps (wacmd_pfd)",
    "lpf": "wacmd_lpf values with their wire loads, R and C scaled by corner (lpf bench zero)",
    "preset_r": "wacmd_cp: PRESET through about 1.3 kOhm (review R15, tau about 85 ns)",
    "noise": "estimates until the model bench's ISF and .noise runs",
    "tau_vring_su": "estimate: VRING within 5 mV 0.21 us after EN with SU (bias bench, R16)",
    "tau_vring": "estimate: the gate filter's corner near 65 kHz (wacmd_bias)",
}


@dataclasses.dataclass
class Params:
    corner: str = "tt"
    fref: float = 100e6
    vdd0: float = 1.8
    temp0: float = 25.0
    vring: float = 1.56
    # ring: f(CTRL) of each band at VTRK mid, vdd0, temp0
    ring_ctrl: list = None
    ring_f: list = None
    kvtrk: float = 69e6
    kvdd: float = 66e6
    dfdt: float = -0.6e6
    # the ring's bias line: df per kelvin of NB's temperature term (Hz/K) and its RC (s), R31
    line_dfdt: float = 0.0
    line_tau: float = 40e-6
    f_min: float = 10e6
    # tracking integrator
    ki_trk: float = 6.5e3
    tau_trk_hold: float = 0.5e-6
    vtrk_margin: float = 0.3
    ctrl_margin: float = 0.4
    # injection: pulse at REF + t_inj; PRC correction (s) against crossing - pulse (s)
    t_inj: float = 45e-12
    inj_width: float = 119e-12
    prc_x: list = None
    prc_c: list = None
    prc_half_period: float = 1 / 1.5e9
    # PRC tables measured at several N (the model bench): N, x, c and half period of each
    prc_n: list = None
    prc_xn: list = None
    prc_cn: list = None
    prc_thn: list = None
    # REFD and divider
    t_refd: float = None
    trim_step: float = 6.0e-12
    trim_mid: int = 4
    t_div: float = 160e-12
    # DIV's first rise in shadow half-cycles after the first selected clock edge after RSTB's
    # rise (None: D, one whole count); RSTB's edges reach the divider and the PFD this long
    # after REFD
    div_first_half: int = None
    rstb_after_refd: float = 50e-12
    # clock-to-DIV measured at some D: [[D, t_div], ...] (else t_div at every D)
    t_div_d: list = None
    # PFD and pump: charge = Icp x w(offset), w tabulated, slope 1 outside the table
    icp_unit: float = 1e-6
    cp_x: list = None
    cp_w: list = None
    cp_out_min: float = 0.15
    cp_out_max: float = 1.45
    pherr_window: float = 235e-12
    # filter (capacitors to VRING) and preset
    lpf_r: float = 14.0e3
    lpf_c1: float = 65.4e-12
    lpf_c2: float = 0.308e-12
    lpf_r3: float = 10.0e3
    lpf_c3: float = 0.208e-12
    preset_r: float = 1.3e3
    # bias: VRING's approach after EN (with and without the start-up switch)
    tau_vring_su: float = 37e-9
    tau_vring: float = 2.5e-6
    kvring: float = 480e6
    # synchronisers: sampled value random when two asynchronous edges fall this close
    sync_window: float = 50e-12
    # random-jitter inputs (jitter.py)
    ring_l1m_dbc: float = -94.0
    ring_flicker_hz: float = 1e6
    # the ring's noise measured at some N: [[N, L at 1 MHz (dBc/Hz), flicker corner (Hz)], ...]
    ring_noise_n: list = None
    inj_l_dbc: float = -150.0
    ref_l_dbc: float = -150.0
    cp_in2: float = 1e-25
    cp_flicker_hz: float = 1e5
    bias_vn2: float = 1e-16
    bias_flicker_hz: float = 1e5
    # the bias and shifters' CTRL-referred noise measured at some N over a sweep:
    # [[N, [f (Hz), ...], [S (V^2/Hz), ...]], ...] (else bias_vn2 and bias_flicker_hz)
    bias_noise_n: list = None
    # the bias's noise referred to the ring's frequency, every line that reaches the stages
    # and VRING, measured at some N over a sweep: [[N, [f (Hz), ...], [S (Hz^2/Hz), ...]],
    # ...]; taken before bias_noise_n when given
    bias_fnoise_n: list = None
    source: dict = None

    # ---- construction and files ----
    @classmethod
    def nominal(cls, corner="tt"):
        """First estimates at a corner (tt, ss_hot, ff_cold)."""
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}: one of {CORNERS}")
        vdd, temp, rf, cf = _COND[corner]
        vring, t_div, win, width, t_inj, beta, kvtrk, kvdd, dfdt, ki, trim = _CORNER[corner]
        ctrl, fmhz = _RING[corner]
        th = 1 / (2 * 750e6)
        x0 = width - 20e-12
        # sine PRC through its zero x0 with slope -beta, one half ring period at 750 MHz
        xs = x0 - th / 2 + th * np.arange(48) / 48
        cs = -beta * th / (2 * np.pi) * np.sin(2 * np.pi * (xs - x0) / th)
        # w(x) = x + xe tanh(x / xe): slope 2 near zero, 1 beyond a few xe
        xe = 25e-12
        cx = np.linspace(-300e-12, 300e-12, 31)
        cw = cx + xe * np.tanh(cx / xe)
        p = cls(corner=corner, vdd0=vdd, temp0=temp, vring=vring,
                ring_ctrl=list(ctrl), ring_f=[[v * 1e6 for v in row] for row in fmhz],
                kvtrk=kvtrk, kvdd=kvdd, dfdt=dfdt, line_dfdt=_LINE[corner], ki_trk=ki, t_inj=t_inj, inj_width=width,
                prc_x=[float(v) for v in xs], prc_c=[float(v) for v in cs],
                prc_half_period=th, t_refd=t_inj + x0 + t_div, trim_step=trim, t_div=t_div,
                cp_x=[float(v) for v in cx], cp_w=[float(v) for v in cw],
                cp_out_max=vring - 0.1, pherr_window=win,
                lpf_r=14.0e3 * rf, lpf_c1=(65.4e-12 + 5e-15) * cf,
                lpf_c2=(0.30e-12 + 8e-15) * cf, lpf_r3=10.0e3 * rf,
                lpf_c3=(0.20e-12 + 8e-15) * cf, source=dict(_SOURCE))
        return p

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, d):
        known = {f.name for f in dataclasses.fields(cls)}
        unknown = set(d) - known
        if unknown:
            raise ValueError(f"unknown parameters: {sorted(unknown)}")
        return cls(**d)

    def save(self, path):
        with open(path, "w") as fh:
            json.dump(self.to_dict(), fh, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as fh:
            return cls.from_dict(json.load(fh))

    def replace(self, **kw):
        return dataclasses.replace(self, **kw)

    # ---- derived figures ----
    @property
    def tref(self):
        return 1.0 / self.fref

    @property
    def mid(self):
        return self.vring / 2

    @property
    def tau_preset(self):
        return self.preset_r * self.lpf_c1

    def icp(self, d):
        return d * self.icp_unit

    def prc_table(self, n=None):
        """The PRC table (x, c) for N: the table measured at N; between two measured N, both
        tables in half periods blended linearly in N; outside them the nearest; prc_x, prc_c
        when no table is per N (or n is None)."""
        if not self.prc_n or n is None:
            return list(self.prc_x), list(self.prc_c)
        ns = [float(v) for v in self.prc_n]
        order = sorted(range(len(ns)), key=lambda i: ns[i])
        ns = [ns[i] for i in order]
        if n <= ns[0] or n >= ns[-1] or any(abs(n - v) < 1e-9 for v in ns):
            k = order[int(np.argmin([abs(n - v) for v in ns]))]
            return list(self.prc_xn[k]), list(self.prc_cn[k])
        j = next(i for i in range(len(ns)) if ns[i] > n)
        lo, hi = order[j - 1], order[j]
        a = (n - ns[j - 1]) / (ns[j] - ns[j - 1])
        th = 0.5 / (n * self.fref)
        ul, cl = _normalised(self.prc_xn[lo], self.prc_cn[lo], self.prc_thn[lo])
        uh, ch = _normalised(self.prc_xn[hi], self.prc_cn[hi], self.prc_thn[hi])
        u = np.asarray(ul)
        c = (1 - a) * np.asarray(cl) + a * _periodic(u, uh, ch)
        return [float(v * th) for v in u], [float(v * th) for v in c]

    def prc_zero(self, n=None):
        """Lock point (s after the pulse) and beta (the table for N when given): the falling
        zero nearest the pulse, and minus the slope of a straight line through the points
        from the one before the zero's pair to the one after it (the loop bench's estimate,
        fit.prc_zero)."""
        px, pc = self.prc_table(n)
        x, c = np.asarray(px, float), np.asarray(pc, float)
        order = np.argsort(x)
        x, c = x[order], c[order]
        idx = np.nonzero((c[:-1] > 0) & (c[1:] <= 0))[0]
        if idx.size == 0:
            raise ValueError("the PRC table has no zero with a falling slope")
        i = int(idx[np.argmin(np.abs(x[idx]))])
        x0 = x[i] - c[i] * (x[i + 1] - x[i]) / (c[i + 1] - c[i])
        lo, hi = max(i - 1, 0), min(i + 3, x.size)
        s = np.polyfit(x[lo:hi], c[lo:hi], 1)[0]
        return float(x0), float(-s)

    @property
    def beta(self):
        return self.prc_zero()[1]

    def beta_at(self, n):
        return self.prc_zero(n)[1]

    def t_div_at(self, d):
        """Clock-to-DIV at D: the value measured at the nearest D, else t_div."""
        if not self.t_div_d:
            return self.t_div
        return float(min(self.t_div_d, key=lambda r: abs(r[0] - d))[1])

    def ring_noise_at(self, n):
        """(L at 1 MHz, flicker corner) of the free-running ring at N: linear in N (dB and
        log Hz) between the measured N, the nearest outside them; the scalars when none."""
        if not self.ring_noise_n:
            return self.ring_l1m_dbc, self.ring_flicker_hz
        rows = sorted(self.ring_noise_n)
        ns = [r[0] for r in rows]
        l1 = float(np.interp(n, ns, [r[1] for r in rows]))
        fc = float(np.exp(np.interp(n, ns, [math.log(max(r[2], 1.0)) for r in rows])))
        return l1, fc

    def bias_noise_at(self, n, f):
        """The bias and shifters' CTRL-referred noise (V^2/Hz) at N and frequencies f: each
        measured sweep read log-log (its end values beyond it), linear in N (log S) between the
        measured N, the nearest outside them; white plus 1/f from bias_vn2 when none."""
        f = np.asarray(f, float)
        if not self.bias_noise_n:
            return self.bias_vn2 * (1 + self.bias_flicker_hz / f)
        return _sweeps_at(self.bias_noise_n, n, f)

    def bias_fnoise_at(self, n, f):
        """The bias's noise referred to the ring's frequency (Hz^2/Hz) at N and frequencies f,
        read as bias_noise_at reads its sweeps; None when not measured."""
        if not self.bias_fnoise_n:
            return None
        return _sweeps_at(self.bias_fnoise_n, n, np.asarray(f, float))

    def cp_slope0(self):
        """Slope of w(x) at zero offset (1 = Icp; review R5: about 2)."""
        x, w = np.asarray(self.cp_x, float), np.asarray(self.cp_w, float)
        return float(np.interp(0.0, 0.5 * (x[1:] + x[:-1]), np.diff(w) / np.diff(x)))

    def band_curve(self, band):
        return BandCurve(self.ring_ctrl, self.ring_f[band])

    def ring_freq(self, band, ctrl):
        return self.band_curve(band)(ctrl)

    def kvco(self, band, ctrl):
        return self.band_curve(band).slope(ctrl)

    def ctrl_for(self, band, f):
        """CTRL at which the band runs free at f (VTRK mid), or None if out of its reach."""
        return self.band_curve(band).inverse(f)

    def band_for(self, f):
        """The band a band search at the window centre would keep: f(mid) nearest f."""
        return int(np.argmin([abs(self.ring_freq(b, self.mid) - f) for b in range(8)]))

    def div_high_half(self, d):
        return _DIV_HIGH[int(d)]


class BandCurve:
    """One band's f(CTRL): monotone cubic through the table, straight beyond its ends."""

    def __init__(self, ctrl, f):
        x = np.asarray(ctrl, float)
        y = np.asarray(f, float)
        pc = PchipInterpolator(x, y)
        self.x = [float(v) for v in x]
        self.c = [[float(pc.c[k, i]) for k in range(4)] for i in range(len(x) - 1)]
        d = pc.derivative()
        self.y0, self.y1 = float(y[0]), float(y[-1])
        self.s0, self.s1 = float(d(x[0])), float(d(x[-1]))

    def __call__(self, v):
        x = self.x
        if v <= x[0]:
            return self.y0 + self.s0 * (v - x[0])
        if v >= x[-1]:
            return self.y1 + self.s1 * (v - x[-1])
        i = bisect.bisect_right(x, v) - 1
        a, b, c, d = self.c[i]
        u = v - x[i]
        return ((a * u + b) * u + c) * u + d

    def slope(self, v):
        x = self.x
        if v <= x[0]:
            return self.s0
        if v >= x[-1]:
            return self.s1
        i = bisect.bisect_right(x, v) - 1
        a, b, c, _ = self.c[i]
        u = v - x[i]
        return (3 * a * u + 2 * b) * u + c

    def inverse(self, f, lo=0.0, hi=None):
        hi = self.x[-1] + 0.4 if hi is None else hi
        lo = max(lo, self.x[0] - 0.4)
        if not (self(lo) <= f <= self(hi)):
            return None
        for _ in range(60):
            m = 0.5 * (lo + hi)
            if self(m) < f:
                lo = m
            else:
                hi = m
        return 0.5 * (lo + hi)


def _sweeps_at(sweeps, n, f):
    """Densities measured at some N over sweeps ([[N, f, S], ...]) at N and frequencies f:
    each sweep read log-log (its end values beyond it), linear in N (log S) between the
    measured N, the nearest outside them."""
    rows = sorted(sweeps, key=lambda r: r[0])
    ns = [float(r[0]) for r in rows]
    logs = [np.interp(np.log(f), np.log(np.asarray(r[1], float)),
                      np.log(np.asarray(r[2], float))) for r in rows]
    if n <= ns[0] or len(ns) == 1:
        return np.exp(logs[0])
    if n >= ns[-1]:
        return np.exp(logs[-1])
    j = next(i for i in range(len(ns)) if ns[i] > n)
    a = (n - ns[j - 1]) / (ns[j] - ns[j - 1])
    return np.exp((1 - a) * logs[j - 1] + a * logs[j])


def _normalised(x, c, th):
    """A PRC table in half periods, sorted."""
    order = np.argsort(np.asarray(x, float))
    return ([float(x[i]) / th for i in order], [float(c[i]) / th for i in order])


def _periodic(u, us, cs):
    """The table (us, cs), periodic with period 1, linearly interpolated at u."""
    us = np.asarray(us, float)
    cs = np.asarray(cs, float)
    uu = np.concatenate([us - 1, us, us + 1])
    return np.interp(u, uu, np.tile(cs, 3))


def wrap(x, lo, period):
    """x moved by whole periods into [lo, lo + period)."""
    return x - period * math.floor((x - lo) / period)
