"""The benches' measurement functions on known waveforms (tests/cases/waveforms.json)."""
import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from wacmd import meas  # noqa: E402

CASES = json.load(open(os.path.join(HERE, "cases", "waveforms.json")))


def clock(case, f=None):
    f = f or case["f0"]
    t = np.arange(0.0, case["t_stop"], case["step"])
    ph = 2 * np.pi * f * t
    if case["fm"]:
        ph = ph + case["beta_rad"] * np.sin(2 * np.pi * case["fm"] * t)
    v = case["vdd"] / 2 * (1 + np.tanh(4 * np.sin(ph)))
    return t, v


def test_period_of_a_clock():
    c = CASES["clock_pm"]
    t, v = clock(c)
    e = meas.crossings(t, v, c["vdd"] / 2, "rise")
    f = meas.mean_frequency(e, c["t_from"], c["t_to"])
    assert abs(f / c["expect_freq_hz"] - 1) * 1e6 < c["freq_tol_ppm"]


def test_frequency_error_in_ppm():
    c = CASES["clock_offset"]
    t, v = clock(c, f=c["f_actual"])
    e = meas.crossings(t, v, c["vdd"] / 2, "rise")
    f = meas.mean_frequency(e, c["t_from"], c["t_to"])
    ppm = (f - c["f0"]) / c["f0"] * 1e6
    assert abs(ppm - c["expect_ppm"]) < c["ppm_tol"]


def test_time_interval_error():
    c = CASES["clock_pm"]
    t, v = clock(c)
    e = meas.crossings(t, v, c["vdd"] / 2, "rise")
    e = e[(e >= c["t_from"]) & (e <= c["t_to"])]
    pp = meas.peak_to_peak(meas.tie(e, 1 / c["f0"]))
    assert abs(pp - c["expect_tie_pp_s"]) < c["tie_tol_s"]
    # a fitted grid gives the same for a modulation of whole periods
    assert abs(meas.peak_to_peak(meas.tie(e)) - pp) < c["tie_tol_s"]


def test_spur_from_an_fft():
    c = CASES["clock_pm"]
    t, v = clock(c)
    spur, off = meas.worst_spur_dbc(t, v, c["f0"], 10e6, 100e6, c["t_from"], c["t_to"])
    assert abs(spur - c["expect_spur_dbc"]) < c["spur_tol_db"]
    assert abs(abs(off) - c["expect_spur_offset_hz"]) < 1e6


def test_no_spur_on_a_clean_clock():
    c = dict(CASES["clock_pm"], fm=0, beta_rad=0)
    t, v = clock(c)
    spur, _ = meas.worst_spur_dbc(t, v, c["f0"], 10e6, 100e6, c["t_from"], c["t_to"])
    assert spur < -90


def test_zero_charge_search():
    c = CASES["charge_curve"]
    calls = []

    def q(x):
        calls.append(x)
        return c["slope_c_per_v"] * (x - c["zero_v"]) + c["ripple_c"] * np.sin(9e3 * x)

    x, _, n = meas.bisect(q, c["lo"], c["hi"], c["tol_v"], max_iter=30)
    assert abs(x - c["zero_v"]) < c["tol_v"]
    assert n == len(calls) and n <= 2 + 30
    xs = np.linspace(c["lo"], c["hi"], 9)
    assert abs(meas.secant_zero(xs, [q(a) for a in xs]) - c["zero_v"]) < c["tol_v"]


def test_measurements_refuse_empty_waveforms():
    t = np.linspace(0, 1e-9, 100)
    flat = np.zeros_like(t)
    with pytest.raises(meas.MeasureError):
        meas.mean_frequency(meas.crossings(t, flat, 0.9, "rise"))
    with pytest.raises(meas.MeasureError):
        meas.tie(meas.crossings(t, flat, 0.9, "rise"))
    with pytest.raises(meas.MeasureError):
        meas.bisect(lambda x: x + 1.0, 0.0, 1.0, 1e-3)
    with pytest.raises(meas.MeasureError):
        meas.secant_zero([0, 1, 2], [1, 2, 3])


def test_false_position_search():
    c = CASES["charge_curve"]
    calls = []

    def q(x):
        calls.append(x)
        return c["slope_c_per_v"] * (x - c["zero_v"]) * (1 + 2 * (x - c["zero_v"]) ** 2)

    a, b = c["lo"], c["hi"]
    x, n = meas.regula_falsi(q, a, b, q(a), q(b), c["tol_v"], max_iter=8)
    assert abs(x - c["zero_v"]) < c["tol_v"]
    assert n <= 8 and len(calls) == n + 2


def test_periodic_spur_on_a_short_window():
    # a clock at 750 MHz with 50 MHz phase modulation, 20 REF periods (200 ns): the sidebands of
    # a peak deviation b are 20 log10(b / 2) dBc; a Hann window's lobe would read the carrier
    # itself at the nearest offsets (10 MHz, two bins)
    fs = 750e6 * 400
    t = np.arange(0, 210e-9, 1 / fs)
    for b in (0.01, 0.02):
        phase = 2 * np.pi * 750e6 * t + b * np.sin(2 * np.pi * 50e6 * t)
        v = 0.9 * (1 + np.tanh(12 * np.sin(phase)))
        dbc, off = meas.periodic_spur_dbc(t, v, 750e6, 10e6, 100e6, 0.0, 200e-9)
        assert abs(dbc - 20 * np.log10(b / 2)) < 0.5
        assert abs(abs(off) - 50e6) < 1.0
    clean = 0.9 * (1 + np.tanh(12 * np.sin(2 * np.pi * 750e6 * t)))
    dbc, _ = meas.periodic_spur_dbc(t, clean, 750e6, 10e6, 100e6, 0.0, 200e-9)
    assert dbc < -100
    with pytest.raises(meas.MeasureError):
        meas.periodic_spur_dbc(t, clean, 750e6, 10e6, 100e6, 0.0, 200.5e-9)
