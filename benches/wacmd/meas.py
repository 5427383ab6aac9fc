"""Waveform measurements shared by the benches."""
import numpy as np


class MeasureError(ValueError):
    """A measurement found nothing to measure."""


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level (linear interpolation); edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    s = np.signbit(v)
    if edge == "rise":
        idx = np.nonzero(s[:-1] & ~s[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(~s[:-1] & s[1:])[0]
    elif edge == "both":
        idx = np.nonzero(s[:-1] != s[1:])[0]
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def mean_frequency(edges, t_from=None, t_to=None):
    """Mean frequency of a train of same-direction edges within [t_from, t_to]."""
    e = np.asarray(edges, float)
    if t_from is not None:
        e = e[e >= t_from]
    if t_to is not None:
        e = e[e <= t_to]
    if e.size < 3:
        raise MeasureError(f"only {e.size} edges in the window: no frequency")
    return (e.size - 1) / (e[-1] - e[0])


def tie(edges, period=None):
    """Time-interval error of edges against the ideal grid t0 + k*period.

    With period None the grid's period and phase are fitted (least squares); with a period
    given only the phase (mean) is removed. Returns the error of each edge in seconds.
    """
    e = np.asarray(edges, float)
    if e.size < 3:
        raise MeasureError(f"only {e.size} edges: no time-interval error")
    k = np.arange(e.size)
    if period is None:
        a, b = np.polyfit(k, e, 1)
        return e - (a * k + b)
    r = e - k * period
    return r - r.mean()


def peak_to_peak(x):
    x = np.asarray(x, float)
    if x.size == 0:
        raise MeasureError("nothing to take a peak-to-peak of")
    return float(x.max() - x.min())


def resample(t, v, fs, t_from, t_to):
    """Uniform samples of a waveform at rate fs over [t_from, t_to) (linear interpolation)."""
    if t_from < t[0] or t_to > t[-1] + 1e-15:
        raise MeasureError(f"window {t_from:.4g}..{t_to:.4g} s is outside the waveform")
    n = int(round((t_to - t_from) * fs))
    ts = t_from + np.arange(n) / fs
    return ts, np.interp(ts, t, v)


def spectrum_dbc(v, fs, f0):
    """Hann-windowed spectrum of v in dB relative to the tone nearest f0.

    Returns (freqs, dbc, fc) with fc the carrier bin's frequency. The carrier's power is the
    sum over its window main lobe (three bins), so dbc compares powers."""
    v = np.asarray(v, float)
    v = v - v.mean()
    w = np.hanning(v.size)
    spec = np.abs(np.fft.rfft(v * w)) ** 2
    f = np.fft.rfftfreq(v.size, 1.0 / fs)
    df = f[1] - f[0]
    k0 = int(round(f0 / df))
    lo, hi = max(k0 - 3, 1), min(k0 + 4, spec.size)
    kc = lo + int(np.argmax(spec[lo:hi]))
    carrier = spec[kc - 1:kc + 2].sum()
    if carrier <= 0:
        raise MeasureError("no carrier in the spectrum")
    # each bin's power summed over a tone's main lobe, so spurs and carrier compare alike
    lobe = spec.copy()
    lobe[1:-1] = spec[:-2] + spec[1:-1] + spec[2:]
    return f, 10 * np.log10(np.maximum(lobe, 1e-300) / carrier), f[kc]


def worst_spur_dbc(t, v, f0, f_lo, f_hi, t_from, t_to, fs=None):
    """Largest spur with offset f_lo..f_hi from the carrier f0, on either side, in dBc.

    The waveform is resampled uniformly over [t_from, t_to); choose the window as a whole number
    of reference periods so that the reference's spurs fall on bins."""
    if fs is None:
        fs = 32 * f0
    _, vs = resample(t, v, fs, t_from, t_to)
    f, dbc, fc = spectrum_dbc(vs, fs, f0)
    off = np.abs(f - fc)
    sel = (off >= f_lo - 1e-3) & (off <= f_hi + 1e-3)
    if not sel.any():
        raise MeasureError("no spectrum bins in the offset range")
    i = np.nonzero(sel)[0][np.argmax(dbc[sel])]
    return float(dbc[i]), float(f[i] - fc)


def bisect(func, lo, hi, tol, max_iter=30, flo=None, fhi=None):
    """Root of an increasing or decreasing func on [lo, hi] by bisection, at most max_iter calls
    after the two end points (whose values may be given as flo, fhi when already known). Raises
    MeasureError when the ends do not bracket a root.
    Returns (x, f(x), calls); x is the linear interpolation inside the last bracket, and f(x) is
    None there (it was not simulated)."""
    calls = 0
    if flo is None:
        flo = func(lo)
        calls += 1
    if fhi is None:
        fhi = func(hi)
        calls += 1
    if flo == 0:
        return lo, flo, calls
    if fhi == 0:
        return hi, fhi, calls
    if np.sign(flo) == np.sign(fhi):
        raise MeasureError(f"no sign change between {lo:.6g} ({flo:.4g}) and {hi:.6g} ({fhi:.4g})")
    for _ in range(max_iter):
        if hi - lo <= tol:
            break
        mid = 0.5 * (lo + hi)
        fm = func(mid)
        calls += 1
        if fm == 0:
            return mid, fm, calls
        if np.sign(fm) == np.sign(flo):
            lo, flo = mid, fm
        else:
            hi, fhi = mid, fm
    # linear interpolation inside the last bracket
    x = lo - flo * (hi - lo) / (fhi - flo)
    return x, None, calls


def secant_zero(xs, ys):
    """Zero of a sampled monotonic curve by linear interpolation between the bracketing samples."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    order = np.argsort(xs)
    xs, ys = xs[order], ys[order]
    s = np.signbit(ys)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if idx.size == 0:
        raise MeasureError("the curve does not cross zero")
    i = idx[0]
    return float(xs[i] - ys[i] * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i]))


def regula_falsi(func, a, b, fa, fb, tol, max_iter=8):
    """Root of func inside the bracket [a, b] (fa, fb of opposite signs, already known) by the
    Illinois false-position method: at most max_iter calls. Returns (x, calls) with x the last
    estimate; stops when two estimates lie within tol or the bracket is narrower than tol."""
    if np.sign(fa) == np.sign(fb):
        raise MeasureError(f"no sign change between {a:.6g} ({fa:.4g}) and {b:.6g} ({fb:.4g})")
    side = 0
    x_prev = None
    calls = 0
    x = a - fa * (b - a) / (fb - fa)
    for _ in range(max_iter):
        x = a - fa * (b - a) / (fb - fa)
        if (x_prev is not None and abs(x - x_prev) < tol) or abs(b - a) < tol:
            return x, calls
        fx = func(x)
        calls += 1
        if fx == 0:
            return x, calls
        if np.sign(fx) == np.sign(fb):
            b, fb = x, fx
            if side == -1:
                fa /= 2
            side = -1
        else:
            a, fa = x, fx
            if side == 1:
                fb /= 2
            side = 1
        x_prev = x
    return a - fa * (b - a) / (fb - fa), calls


def window_counts(edges, t_start, width, n):
    """Number of edges in each of n windows [t_start + k width, t_start + (k + 1) width)."""
    e = np.asarray(edges, float)
    bounds = t_start + width * np.arange(n + 1)
    return np.histogram(e, bins=bounds)[0]


def grid_phase(edges, period, t_ref=0.0):
    """Where a train of edges sits on a grid of the given period: the circular mean of
    (edge - t_ref) mod period, in [0, period)."""
    e = np.asarray(edges, float)
    if e.size == 0:
        raise MeasureError("no edges: no phase")
    z = np.exp(2j * np.pi * (e - t_ref) / period).mean()
    if abs(z) < 0.5:
        raise MeasureError("the edges hold no steady phase on the grid")
    return float((np.angle(z) / (2 * np.pi)) % 1.0 * period)


def pair_edges(a, b, period):
    """The edges of two runs paired one to one, each edge of a with the nearest of b. Raises
    MeasureError unless both hold the same number of edges and every pair lies within a
    quarter period."""
    a = np.asarray(a, float)
    b = np.asarray(b, float)
    if a.size == 0 or a.size != b.size:
        raise MeasureError(f"{a.size} and {b.size} edges: the runs' edges do not pair")
    idx = np.clip(np.searchsorted(b, a), 1, b.size - 1)
    idx = np.where(np.abs(b[idx - 1] - a) < np.abs(b[idx] - a), idx - 1, idx)
    if np.unique(idx).size != a.size or np.max(np.abs(b[idx] - a)) > period / 4:
        raise MeasureError("the runs' edges do not pair one to one within a quarter period")
    return a, b[idx]


def added_tie(quiet, ripple, period):
    """The ripple run's time-interval error minus the quiet run's, edge by edge on the same
    edges (each against the ideal grid of the given period, phase removed): the jitter that the
    ripple adds, with the quiet run's own pattern taken out. Returns the difference (s)."""
    q, r = pair_edges(quiet, ripple, period)
    return tie(r, period) - tie(q, period)


def tone_pp(t, v, f, t_from, t_to):
    """Peak to peak (2 x amplitude) of the component of v at frequency f over [t_from, t_to],
    which should hold a whole number of its periods: v's projection on a sine and a cosine,
    integrated over the simulator's own time points (no resampling, so nothing aliases)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    sel = (t >= t_from) & (t <= t_to)
    if t_from < t[0] or t_to > t[-1] + 1e-15 or np.count_nonzero(sel) < 16:
        raise MeasureError(f"window {t_from:.4g}..{t_to:.4g} s is outside the waveform")
    ts, vs = t[sel], v[sel]
    span = ts[-1] - ts[0]
    w = 2 * np.pi * f * ts
    vs = vs - np.trapezoid(vs, ts) / span
    c = 2 * np.trapezoid(vs * np.cos(w), ts) / span
    s = 2 * np.trapezoid(vs * np.sin(w), ts) / span
    return float(2 * np.hypot(c, s))


def periodic_spur_dbc(t, v, f0, f_lo, f_hi, t_from, t_to, fs=None):
    """Largest spur with offset f_lo..f_hi from the carrier f0, in dBc, for a waveform that
    repeats over the window [t_from, t_to): a rectangular window, so that the carrier and the
    reference's spurs, whole numbers of cycles in the window, fall on bins with no leakage (a
    short window's Hann lobe would reach the nearest offsets). The carrier's power is its bin
    and the two beside it (a slow drift). Returns (dBc, offset Hz)."""
    if fs is None:
        fs = 64 * f0      # edges of some tens of ps: the harmonics that fold back stay small
    _, vs = resample(t, v, fs, t_from, t_to)
    vs = vs - vs.mean()
    spec = np.abs(np.fft.rfft(vs)) ** 2
    f = np.fft.rfftfreq(vs.size, 1.0 / fs)
    df = f[1] - f[0]
    k0 = int(round(f0 / df))
    if abs(k0 * df - f0) > 1e-6 * f0:
        raise MeasureError("the window does not hold a whole number of carrier cycles")
    carrier = spec[k0 - 1:k0 + 2].sum()
    if carrier <= 0:
        raise MeasureError("no carrier in the spectrum")
    off = np.abs(f - f[k0])
    sel = (off >= f_lo - 1e-3) & (off <= f_hi + 1e-3)
    if not sel.any():
        raise MeasureError("no spectrum bins in the offset range")
    i = np.nonzero(sel)[0][np.argmax(spec[sel])]
    return float(10 * np.log10(max(spec[i], 1e-300) / carrier)), float(f[i] - f[k0])


def midway_after(edges, period, t_from):
    """The first time at or after t_from that lies midway between two edges of a train on a grid
    of the given period: where windows of whole periods should start, so that no edge sits on
    their bounds."""
    e = np.asarray(edges, float)
    mid = grid_phase(e, period, e[0]) + e[0] + period / 2
    return float(mid + period * np.ceil((t_from - mid) / period))
