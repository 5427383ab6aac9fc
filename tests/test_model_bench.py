"""The model bench's pure parts: per-N tables of the model and the measurement arithmetic."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from wacmd_model import Loop, Params, jitter, linear  # noqa: E402
from wacmd import meas  # noqa: E402
from wacmd import modelfit as mf  # noqa: E402


def sine_table(f, beta, x0, n=48):
    """A sine PRC over one half period at f through x0 with slope -beta (the table's chords
    give beta within 5 %)."""
    th = 0.5 / f
    xs = x0 - th / 2 + th * np.arange(n) / n
    cs = -beta * th / (2 * np.pi) * np.sin(2 * np.pi * (xs - x0) / th)
    return [float(v) for v in xs], [float(v) for v in cs], th


def per_n(p):
    x1, c1, t1 = sine_table(750e6, 0.7, 60e-12)
    x2, c2, t2 = sine_table(500e6, 0.5, 90e-12)
    return p.replace(prc_x=x1, prc_c=c1, prc_half_period=t1, prc_n=[7.5, 5.0],
                     prc_xn=[x1, x2], prc_cn=[c1, c2], prc_thn=[t1, t2])


# ---- the model's per-N tables ----
def test_prc_per_n_exact_at_measured_n_and_nearest_outside():
    p = per_n(Params.nominal("tt"))
    x0, beta = p.prc_zero(7.5)
    assert x0 == pytest.approx(60e-12, abs=0.5e-12)
    assert beta == pytest.approx(0.7, rel=0.05)
    x0, beta = p.prc_zero(5.0)
    assert x0 == pytest.approx(90e-12, abs=0.5e-12)
    assert beta == pytest.approx(0.5, rel=0.05)
    assert p.prc_table(8.0) == p.prc_table(7.5)
    # no n: the default table
    assert p.prc_table() == (p.prc_x, p.prc_c)


def test_prc_per_n_blends_in_half_periods_between_measured_n():
    p = per_n(Params.nominal("tt"))
    # both tables put their zero at the same share of a half period: so does the blend
    q = p.replace(prc_xn=[p.prc_xn[0], [v * 1.5 for v in p.prc_xn[0]]],
                  prc_cn=[p.prc_cn[0], [v * 1.5 for v in p.prc_cn[0]]])
    x0, beta = q.prc_zero(6.0)
    th = 0.5 / 600e6
    assert x0 / th == pytest.approx(60e-12 / (0.5 / 750e6), rel=0.01)
    assert beta == pytest.approx(0.7, rel=0.05)
    # betas in between
    assert 0.5 < p.beta_at(6.5) < 0.7


def test_loop_takes_the_table_of_its_d():
    p = per_n(Params.nominal("tt"))
    lp = Loop(p, seed=1)
    lp.set(d=15)
    assert lp.x0 == pytest.approx(p.prc_zero(7.5)[0])
    lp.set(d=10)
    assert lp.x0 == pytest.approx(p.prc_zero(5.0)[0])
    assert lp.beta == pytest.approx(p.prc_zero(5.0)[1])


def test_t_div_and_ring_noise_per_d_and_n():
    p = Params.nominal("tt").replace(t_div_d=[[10, 150e-12], [15, 170e-12]],
                                     ring_noise_n=[[5.0, -100.0, 1e5], [7.5, -95.0, 1e6]])
    assert p.t_div_at(15) == 170e-12
    assert p.t_div_at(11) == 150e-12
    l1, fc = p.ring_noise_at(6.25)
    assert l1 == pytest.approx(-97.5)
    assert fc == pytest.approx(math.sqrt(1e5 * 1e6), rel=1e-9)
    assert p.ring_noise_at(7.5) == (-95.0, pytest.approx(1e6))
    # nothing per N: the scalars
    q = Params.nominal("tt")
    assert q.t_div_at(12) == q.t_div
    assert q.ring_noise_at(6.0) == (q.ring_l1m_dbc, q.ring_flicker_hz)


def test_round_trip_with_per_n_fields(tmp_path):
    p = per_n(Params.nominal("ss_hot")).replace(t_div_d=[[10, 1e-10], [15, 2e-10]],
                                               ring_noise_n=[[5.0, -99.0, 2e5]])
    path = tmp_path / "p.json"
    p.save(path)
    assert Params.load(path) == p


def test_jitter_and_tracking_use_beta_at_n():
    p = per_n(Params.nominal("tt"))
    a = jitter.random_jitter(p, 5.0)
    b = jitter.random_jitter(p.replace(prc_n=None), 5.0)
    assert a["beta"] == pytest.approx(p.beta_at(5.0))
    assert a["beta"] != b["beta"]
    assert linear.tracking(p, 5.0)["beta"] == pytest.approx(p.beta_at(5.0))


# ---- the bench's arithmetic ----
def test_search_band_as_the_logic_searches():
    f = [400e6, 470e6, 540e6, 610e6, 680e6, 750e6, 820e6, 890e6]
    assert mf.search_band(f, 750e6) == 5
    assert mf.search_band(f, 700e6) == 4
    assert mf.search_band(f, 720e6) == 5      # nearer the upper neighbour (F6)
    assert mf.search_band(f, 300e6) == 0
    assert mf.search_band(f, 990e6) == 7


def test_white_flicker_split():
    w, fc = 2e-23, 3e6
    s = [w * (1 + fc / f) for f in (mf.F_LO, mf.F_HI)]
    w2, fc2 = mf.white_flicker(*s)
    assert w2 == pytest.approx(w, rel=1e-9)
    assert fc2 == pytest.approx(fc, rel=1e-9)


def test_ring_phase_noise_by_hand():
    # h constant over the cycle, white noise only: L = f0^2 / (2 f^2) x nodes x h^2 W
    h, w, f0 = 2e3, 1e-23, 750e6
    th = np.arange(20) / 20
    isf = dict(theta=th, h=np.full(20, h), bias_theta=list(np.arange(10) / 10))
    noise = dict(s_i={j: (w, w) for j in range(10)})
    l1m, fc = mf.ring_phase_noise(isf, noise, f0, nodes=8)
    assert l1m == pytest.approx(10 * math.log10(f0 ** 2 / 2 * 8 * h * h * w / 1e12), abs=1e-6)
    assert fc == pytest.approx(0.0, abs=1e-9)


def test_pherr_window_from_a_sweep():
    ph = [(-150e-12, 0), (-190e-12, 0), (-230e-12, 1), (-270e-12, 1)]
    assert mf.pherr_window(ph) == pytest.approx(230e-12 - mf.PH_STEP / 2)
    with pytest.raises(meas.MeasureError):
        mf.pherr_window([(-150e-12, 0), (-190e-12, 0)])
    with pytest.raises(meas.MeasureError):
        mf.pherr_window([(-150e-12, 1), (-190e-12, 0)])


def test_shifter_noise_adds_one_source_in_amplitude():
    # one source seen at both outputs (x = a n, y = b n): the coherent sum is (a/ax + w b/ay)^2
    f = np.array([1e4, 1e5, 1e6])
    a, b, ax, ay, w, s_n = 2.0, 3.0, 0.2, 0.25, 0.5, 1e-15
    sx, sy, sxy = a * a * s_n * np.ones(3), b * b * s_n * np.ones(3), (a + b) ** 2 * s_n
    sh = dict(f=f, sx=sx, sy=sy, cxy=(sxy - sx - sy) / 2, ax=ax, ay=ay)
    coh, power = mf.shifter_noise(sh, w)
    assert coh == pytest.approx((a / ax + w * b / ay) ** 2 * s_n * np.ones(3), rel=1e-12)
    assert power == pytest.approx(((a / ax) ** 2 + (w * b / ay) ** 2) * s_n * np.ones(3),
                                  rel=1e-12)


def test_bias_noise_read_on_the_sweep_and_between_n():
    f = [1e3, 1e5, 1e7]
    p = Params.nominal("tt").replace(bias_noise_n=[[7.5, f, [1e-10, 1e-12, 1e-14]],
                                                   [5.0, f, [4e-10, 4e-12, 4e-14]]])
    assert p.bias_noise_at(7.5, [1e4])[0] == pytest.approx(1e-11, rel=1e-9)
    assert p.bias_noise_at(5.0, [1e6])[0] == pytest.approx(4e-13, rel=1e-9)
    assert p.bias_noise_at(6.25, [1e5])[0] == pytest.approx(2e-12, rel=1e-9)
    assert p.bias_noise_at(8.0, [1e5])[0] == pytest.approx(1e-12, rel=1e-9)
    q = p.replace(bias_noise_n=None)
    assert q.bias_noise_at(5.0, [1e5])[0] == pytest.approx(q.bias_vn2 * (1 + q.bias_flicker_hz
                                                                          / 1e5))
