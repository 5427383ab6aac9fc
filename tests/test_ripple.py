"""Ripple bench's measurement on known edges (tests/cases/ripple_tie.json, review R14)"""
import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from wacmd import meas  # noqa: E402

CASES = json.load(open(os.path.join(HERE, "cases", "ripple_tie.json")))


def edges(c, f0, tau):
    """Rising edges of a smooth clock of frequency f0 displaced by tau(t), in [t_from, t_to)."""
    t = np.arange(0.0, c["t_stop"], c["step"])
    v = c["vdd"] / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * f0 * (t - tau(t)))))
    e = meas.crossings(t, v, c["vdd"] / 2, "rise")
    return e[(e >= c["t_from"]) & (e < c["t_to"])]


def pattern(c, ramp):
    def tau(t):
        p = sum(a * np.sin(2 * np.pi * f * t) for f, a in c["pattern"])
        return p + ramp * t
    return tau


def rippled(c, ramp):
    p = pattern(c, ramp)
    return lambda t: p(t) + c["ripple_s"] * np.sin(2 * np.pi * c["f_ripple"] * t)


@pytest.mark.parametrize("case", CASES["tie"]["cases"])
def test_added_jitter_is_the_ripples_own(case):
    c = CASES["tie"]
    period = 1 / c["f0"]
    eq = edges(c, c["f0"], pattern(c, case["ramp_s_per_s"]))
    er = edges(c, c["f0"], rippled(c, case["ramp_s_per_s"]))
    added = meas.peak_to_peak(meas.added_tie(eq, er, period))
    assert abs(added - c["expect_added_pp_s"]) < c["tol_s"]
    # the pattern is larger than the ripple
    assert meas.peak_to_peak(meas.tie(eq, period)) > 3 * c["expect_added_pp_s"]
    old = meas.peak_to_peak(meas.tie(er, period)) - meas.peak_to_peak(meas.tie(eq, period))
    assert abs(old - c["expect_added_pp_s"]) >= case["old_error_min_s"]


def test_edges_that_do_not_pair_are_refused():
    c = CASES["tie"]
    period = 1 / c["f0"]
    eq = edges(c, c["f0"], pattern(c, 0.0))
    er = edges(c, c["f0"], rippled(c, 0.0))
    with pytest.raises(meas.MeasureError):
        meas.added_tie(eq, er[1:], period)
    with pytest.raises(meas.MeasureError):
        meas.added_tie(eq, er + period / 2, period)


def test_count_of_a_locked_and_of_a_slipping_clock():
    c = CASES["count"]
    period = 1 / c["f0"]
    width = 2 / c["fref"]
    shift = lambda t: 0 * t + c["t_edge"]  # noqa: E731
    locked = edges(dict(c, t_to=c["t_stop"]), c["f0"], shift)
    # the windows start between edges, also when t_from is no whole number of periods after them
    for t_from in c["t_from_list"]:
        start = meas.midway_after(locked[locked >= t_from], period, t_from)
        assert t_from <= start < t_from + period
        gap = np.min(np.abs(locked - start))
        assert abs(gap - period / 2) < 0.01 * period
        n = meas.window_counts(locked, start, width, c["windows"])
        assert n.tolist() == [c["per_window"]] * c["windows"]
    slipping = edges(dict(c, t_to=c["t_stop"]), c["f_off"], shift)
    n = meas.window_counts(slipping, start, width, c["windows"])
    assert np.count_nonzero(n != c["per_window"]) > 0


def test_tone_amplitude_beside_the_ring_ripple():
    c = CASES["tone"]
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, 500e-9, 200000))
    v = (c["vdc"] + c["pp"] / 2 * np.sin(2 * np.pi * c["f"] * t + c["phase"])
         + c["ring"] * np.sin(2 * np.pi * c["f_ring"] * t))
    pp = meas.tone_pp(t, v, c["f"], c["t_from"], c["t_to"])
    assert abs(pp - c["pp"]) < c["tol"]
