"""The model bench's pure parts: per-N tables of the model and the measurement arithmetic."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from wacmd_model import Loop, Params, jitter, linear  # noqa: E402
from wacmd import meas, spice  # noqa: E402
from wacmd import modelfit as mf  # noqa: E402
from fakes import FakeCorner  # noqa: E402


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


# ---- the bias lines referred to the ring's frequency (review R20) ----
# the toy of tests/cases/referral_toy.sp: a common source S, line 1 = 0.5 S through R1, line 2 =
# -0.8 S + 0.3 line 1 through R2, the ring's frequency K1 v(L1) + K2 v(L2)
TOY_K = {"l1": 3.0e9, "l2": -1.2e9}
TOY_R = {"s": 10e3, "l1": 2e3, "l2": 5e3}


def toy_runs(k=TOY_K, i=1e-6):
    """The toy's runs by hand: a current i into each node, + and - (refer_lines's input)."""
    def nodes(node, cur):
        vs = TOY_R["s"] * cur if node == "s" else 0.0
        v1 = 0.5 * vs + (TOY_R["l1"] * cur if node == "l1" else 0.0)
        v2 = -0.8 * vs + 0.3 * v1 + (TOY_R["l2"] * cur if node == "l2" else 0.0)
        return dict(s=vs, l1=v1, l2=v2)
    runs = {}
    for node in ("s", "l1", "l2"):
        hi, lo = nodes(node, i), nodes(node, -i)
        dv = {m: (hi[m] - lo[m]) / 2 for m in hi}
        runs[node] = (dv, k["l1"] * dv["l1"] + k["l2"] * dv["l2"])
    return runs


def test_referral_of_two_correlated_lines_in_both_orders():
    runs = toy_runs()
    k12, c12 = mf.refer_lines(runs, ["l1", "l2"], source="s")
    k21, c21 = mf.refer_lines(runs, ["l2", "l1"], source="s")
    for k in (k12, k21):
        assert k["l1"] == pytest.approx(TOY_K["l1"], rel=1e-9)
        assert k["l2"] == pytest.approx(TOY_K["l2"], rel=1e-9)
    assert c12["error"] == pytest.approx(0.0, abs=1e-9)
    assert c21["total"] == pytest.approx(c12["total"], rel=1e-12)
    # the source's response: 0.5 K1 + (-0.8 + 0.15) K2 a volt at S
    assert c12["df"] / runs["s"][0]["s"] == pytest.approx(0.5 * 3.0e9 + 0.65 * 1.2e9, rel=1e-9)


@pytest.mark.parametrize("listed", [["l1"], ["l2"]])
def test_referral_with_a_line_missing_fails(listed):
    # line 1 alone takes line 2's part through the coupling (2.64 GHz/V), and still reads 58 %
    # of the source's response; line 2 alone reads 34 %
    with pytest.raises(meas.MeasureError, match="missing"):
        mf.refer_lines(toy_runs(), listed, source="s")


def test_referral_refuses_bad_runs():
    runs = toy_runs()
    with pytest.raises(meas.MeasureError):
        mf.refer_lines({n: r for n, r in runs.items() if n != "s"}, ["l1", "l2"], source="s")
    with pytest.raises(ValueError):
        mf.refer_lines(runs, ["l1", "l1"], source="s")
    # two lines that always move together cannot be told apart
    same = {n: ({"s": dv["s"], "l1": dv["l1"], "l2": dv["l1"]}, df)
            for n, (dv, df) in runs.items()}
    with pytest.raises(meas.MeasureError, match="apart"):
        mf.refer_lines(same, ["l1", "l2"], source="s")


def test_lsq_frequency_of_a_clean_sine():
    f0 = 733.3e6
    t = np.linspace(0, 12e-9, 12001)
    diff = np.sin(2 * np.pi * f0 * t + 0.3)
    f, r0, r1 = mf._lsq_frequency(t, diff, 1e-9, 11e-9)
    assert f == pytest.approx(f0, rel=1e-6)
    assert (r1 - r0) * f0 == pytest.approx(round((r1 - r0) * f0), abs=1e-3)


def test_referral_on_the_toy_in_ngspice(tmp_path):
    """The bench's chain on ideal elements: DC currents into the toy's nodes (an operating
    point each), the gains from refer_lines, then one .noise of the referral's behavioural
    source in both orders of the lines against the hand answer: every resistor's thermal
    noise through its paths to the lines, in amplitude."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the referral's toy cannot run")
    toy = open(os.path.join(HERE, "cases", "referral_toy.sp")).read()
    i = 1e-6
    body = [f".param k1={TOY_K['l1']:.9g} k2={TOY_K['l2']:.9g}", toy, "Xa 0 referral_toy",
            mf.NOISE_IN]
    names = []
    for node in ("s", "l1", "l2"):
        for sgn, tag in ((1, "p"), (-1, "m")):
            x = f"x{node}{tag}"
            names.append(x)
            body += [f"{x} 0 referral_toy", f"Ii{x} 0 {x}.{node} DC {sgn * i:.9g}"]
    opf = os.path.join(str(tmp_path), "toy_op.dat")
    vecs = [f"v({x}.{m})" for x in names for m in ("s", "l1", "l2", "y")]
    ctl = ["op", f"wrdata {opf} " + " ".join(vecs)]
    c = FakeCorner(tmp_path)
    spice.run(c, "toy_op", "\n".join(body), control=ctl, timeout_s=60)
    op = mf._op(opf)

    def at(x, m):
        for key in (f"v({x}.{m})", f"{x}.{m}"):
            if key in op:
                return op[key]
        raise KeyError(f"{x}.{m} not in the operating point's file")
    runs = {}
    for node in ("s", "l1", "l2"):
        p, m = f"x{node}p", f"x{node}m"
        dv = {n: (at(p, n) - at(m, n)) / 2 for n in ("s", "l1", "l2")}
        runs[node] = (dv, (at(p, "y") - at(m, "y")) / 2)
    k, closure = mf.refer_lines(runs, ["l1", "l2"], source="s")
    assert k["l1"] == pytest.approx(TOY_K["l1"], rel=1e-5)
    assert k["l2"] == pytest.approx(TOY_K["l2"], rel=1e-5)
    assert abs(closure["error"]) < 1e-5
    # the hand answer (Hz^2/Hz): S moves Y by 0.5 K1 - 0.65 K2 a volt, R1 by K1 + 0.3 K2, R2
    # by K2; the toy at ngspice's default 27 C
    kt4 = 4 * 1.380649e-23 * 300.15
    k1, k2 = TOY_K["l1"], TOY_K["l2"]
    want = kt4 * ((0.5 * k1 - 0.65 * k2) ** 2 * TOY_R["s"] + (k1 + 0.3 * k2) ** 2 * TOY_R["l1"]
                  + k2 ** 2 * TOY_R["l2"])
    got = []
    for order in (["l1", "l2"], ["l2", "l1"]):
        ko = {m: k[m] for m in order}
        nf = os.path.join(str(tmp_path), f"toy_noise_{order[0]}.dat")
        deck = body + [mf.referral_source("Bref", "r", ko, "xa")]
        ctl = ["set sqrnoise", "noise v(r) Vnin lin 2 1e3 1e6", "setplot noise1",
               f"wrdata {nf} onoise_spectrum"]
        spice.run(c, f"toy_noise_{order[0]}", "\n".join(deck), control=ctl, timeout_s=60)
        d = spice.read_wrdata(nf)
        s = np.abs(np.real(d["onoise_spectrum"])) * 1e18
        assert s == pytest.approx([want, want], rel=1e-4)
        got.append(s)
    assert got[0] == pytest.approx(got[1], rel=1e-9)
    # the source's two paths added in power would read 1.47 times low
    power = kt4 * (((0.5 * k1) ** 2 + (0.65 * k2) ** 2) * TOY_R["s"]
                   + (k1 + 0.3 * k2) ** 2 * TOY_R["l1"] + k2 ** 2 * TOY_R["l2"])
    assert want / power == pytest.approx(1.47, abs=0.01)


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


def test_frequency_referred_bias_noise_is_ctrl_referred_times_kvco_squared():
    f = [float(v) for v in np.logspace(3, 9, 61)]
    s_v = [1e-12 * (1 + 1e6 / v) for v in f]
    p = Params.nominal("tt")
    n = 6.0
    _, _, kvco = linear.operating_point(p, n)
    a = p.replace(bias_noise_n=[[n, f, s_v]])
    b = p.replace(bias_fnoise_n=[[n, f, [v * kvco ** 2 for v in s_v]]])
    ra, rb = jitter.random_jitter(a, n), jitter.random_jitter(b, n)
    assert rb["parts_ps"]["pump_filter_bias"] == pytest.approx(
        ra["parts_ps"]["pump_filter_bias"], rel=1e-9)
    # the frequency-referred sweep is taken before the CTRL-referred one
    c = b.replace(bias_noise_n=[[n, f, [v * 1e-6 for v in s_v]]])
    assert jitter.random_jitter(c, n)["parts_ps"] == rb["parts_ps"]
    assert c.bias_fnoise_at(n, [1e5])[0] == pytest.approx(1e-12 * 11 * kvco ** 2, rel=1e-6)
    with pytest.raises(ValueError):
        jitter.ctrl_noise(b, np.array([1e5]), 1e-6, 300.0, n)
