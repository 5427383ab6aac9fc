"""The loop model (model/wacmd_model) against hand calculations and fine integrations."""
import math
import os
import sys
import time

import numpy as np
import pytest
from scipy.integrate import solve_ivp

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
from wacmd_model import Loop, Params, jitter, linear  # noqa: E402
from wacmd_model.lpf import Modes  # noqa: E402
from wacmd_model.sequencer import Sequencer  # noqa: E402


def flat_ring(p, f):
    """Every band at f whatever CTRL: the ring's frequency set by hand."""
    return p.replace(ring_f=[[f] * len(p.ring_ctrl) for _ in p.ring_f], kvtrk=0.0)


def locked(corner="tt", d=15, seed=1):
    lp = Loop(Params.nominal(corner), seed=seed)
    sq = Sequencer(lp, d=d)
    assert sq.run() is not None, "no lock"
    return lp, sq


# ---- filter ----
@pytest.mark.parametrize("preset", [0, 1])
def test_filter_exact_solution_against_fine_integration(preset):
    p = Params.nominal("ss_hot")
    m = Modes(p, preset)
    c = np.array([p.lpf_c2, p.lpf_c1, p.lpf_c3])
    g, g3 = 1 / p.lpf_r, 1 / p.lpf_r3
    gm = np.array([[g + g3, -g, -g3], [-g, g, 0], [-g3, 0, g3]])
    if preset:
        gm = gm + np.diag([1 / p.preset_r, 1 / p.preset_r, 0])
    # segments (length s, pump current A) with a charge impulse (C) before each
    segs = [(3e-9, 30e-6, 0.0), (7e-9, 0.0, 2e-15), (0.4e-9, -30e-6, 0.0),
            (40e-9, 0.0, -5e-15), (1e-6, 12e-6, 0.0)]
    x = np.array([0.05, -0.02, 0.01])
    z = m.to_modal(x)
    for h, u, q in segs:
        x = x + np.array([q / p.lpf_c2, 0, 0])
        z = m.impulse(z, q)

        def rhs(_, y):
            xv = y[:3]
            dx = (-gm @ xv + np.array([u, 0, 0])) / c
            return np.concatenate([dx, [xv[2]]])

        sol = solve_ivp(rhs, (0, h), np.concatenate([x, [0.0]]), method="Radau",
                        rtol=1e-11, atol=1e-16)
        x = sol.y[:3, -1]
        z, iz = m.step(z, u, h)
        xm = np.array(m.to_nodes(z))
        assert np.allclose(xm, x, rtol=1e-6, atol=1e-9), (xm, x)
        ictrl = sum(m.row[2][i] * iz[i] for i in range(3))
        assert ictrl == pytest.approx(sol.y[3, -1], rel=1e-6, abs=1e-18)


# ---- injection ----
def test_prc_zero_and_beta_from_a_table():
    p = Params.nominal("tt")
    # a straight table through 80 ps with slope -0.4 (the four points around the zero, which
    # give beta), closed by a return branch
    xs = [-200e-12, 0.0, 80e-12, 200e-12, 300e-12]
    cs = [112e-12, 32e-12, 0.0, -48e-12, 0.0]
    q = p.replace(prc_x=xs, prc_c=cs)
    x0, beta = q.prc_zero()
    assert x0 == pytest.approx(80e-12, abs=1e-18)
    assert beta == pytest.approx(0.4, rel=1e-9)
    # the nominal sine table: its zero is the aim of REFD, beta as the estimate
    x0, beta = p.prc_zero()
    assert x0 == pytest.approx(p.inj_width - 20e-12, abs=1e-15)
    assert 0.6 < beta < 0.7


@pytest.mark.parametrize("delta_ps", [0.0, 30.0, -30.0])
def test_a_pulse_at_the_lock_point_corrects_nothing(delta_ps):
    f = 750e6
    p = flat_ring(Params.nominal("tt"), f)
    x0, beta = p.prc_zero()
    lp = Loop(p, seed=3, powered=True)
    lp.set(bias_en=1, inj_en=1)
    # the crossing after the first pulse at pulse + x0 + delta
    lp.phi_s = 1.0 - (p.t_inj + x0 + delta_ps * 1e-12) * f
    lp.advance(20e-9)
    t, err, corr = lp.inj_log[0]
    assert err == pytest.approx(delta_ps * 1e-12, abs=1e-16)
    if delta_ps == 0:
        assert all(abs(r[2]) < 1e-18 for r in lp.inj_log)
    else:
        th = 0.5 / f
        expect = -beta * th / (2 * math.pi) * math.sin(2 * math.pi * delta_ps * 1e-12 / th)
        assert corr == pytest.approx(expect, rel=0.02)
        # the second pulse sees the rest of the error, (1 - beta) of it nearly
        assert abs(lp.inj_log[1][1]) < 0.45 * abs(delta_ps) * 1e-12


def test_injection_off_corrects_nothing():
    p = flat_ring(Params.nominal("tt"), 751e6)
    lp = Loop(p, seed=3, powered=True)
    lp.set(bias_en=1, inj_en=0)
    ph0 = lp.phi_ring()
    lp.advance(1e-6)
    assert not lp.inj_log
    assert (lp.phi_ring() - ph0) / 1e-6 == pytest.approx(751e6, rel=1e-9)


# ---- divider ----
@pytest.mark.parametrize("first_half", [None, 4])
def test_divider_first_edge_and_period(first_half):
    # RSTB reaches the divider rstb_delay() after the logic sets it (just after REFD); the count
    # starts on the next CKP rise, DIV's first rise one whole count (D half-cycles) after it,
    # or first_half half-cycles (4: the divider at e71bcb2, the third CKP rise)
    f = 700e6
    p = flat_ring(Params.nominal("tt"), f).replace(div_first_half=first_half)
    lp = Loop(p, seed=1, powered=True)
    lp.set(bias_en=1, d=13)
    lp.phi_s = 0.25
    lp.advance(1e-9)
    lp.set(rstb=1)
    t_set, phi_set = lp.t, lp.phi_s
    ev = lp.advance(200e-9)
    t_rel = t_set + lp.rstb_delay()
    phi_rel = phi_set + f * lp.rstb_delay()
    rises = [t for t, n, v in ev if n == "div" and v == 1]
    half = 13 if first_half is None else first_half
    first = (math.floor(phi_rel) + 1 + half / 2 - phi_rel) / f + t_rel + p.t_div
    assert rises[0] == pytest.approx(first, abs=1e-15)
    assert np.allclose(np.diff(rises), 6.5 / f, rtol=1e-9)
    assert all(n in ("div", "pherr", "ctrl_hi", "ctrl_lo") for _, n, _ in ev)
    assert [e[0] for e in ev] == sorted(e[0] for e in ev)


# ---- PFD and its phase window (the window contract of review R23, R29) ----
def pherr_after(events, t):
    """PHERR's value just after t from a time-ordered event list (1 before any event)."""
    v = 1
    for te, name, val in events:
        if name == "pherr" and te <= t:
            v = val
    return v


@pytest.mark.parametrize("d", [10, 13])
@pytest.mark.parametrize("speed", [0.99, 1.01])
def test_pherr_sampled_after_every_pulse(d, speed):
    # DIV 1 % slow or fast against REFD for 120 cycles: its offset walks
    # through a whole period; every pulse is sampled pherr_window after it starts, and PHERR
    # then reads 1 after a pulse longer than the window and 0 after a shorter one (either
    # value within the synchroniser's window)
    p = Params.nominal("tt")
    f = d / 2 * p.fref * speed
    p = flat_ring(p, f)
    lp = Loop(p, seed=5, powered=True)
    lp.set(bias_en=1, d=d, cp_en=0, inj_en=0)
    lp.advance(3e-9)
    lp.set(rstb=1)
    ev = lp.advance(1.2e-6 + 5e-9)
    pulses = [r for r in lp.pulse_log if r[3] == "reset"]
    assert len(pulses) >= 118
    w, tw = p.sync_window, p.pherr_window
    for t0, t1, side, _ in pulses[:-1]:
        wide = t1 - t0
        got = pherr_after(ev, t0 + tw + w + 1e-15)
        if abs(wide - tw) > w:
            assert got == int(wide > tw), f"pulse {wide * 1e12:.0f} ps at {t0 * 1e9:.2f} ns"
    wides = [r[1] - r[0] for r in pulses]
    assert min(wides) < 0.1 * p.tref and max(wides) > 0.7 * p.tref


def test_rstb_clears_the_pfd_and_sets_pherr():
    # RSTB low: UP, DN and the latch cleared, PHERR 1, REFD ignored; the release just after
    # a REFD: that REFD sets nothing, DIV's first edge comes one count on, just after the
    # next REFD (a lag shorter than a ring cycle and clock-to-DIV)
    p = Params.nominal("tt")
    f = 7.5 * p.fref
    p = flat_ring(p, f)
    for k in range(16):
        lp = Loop(p, seed=6 + k, powered=True)
        lp.set(bias_en=1, d=15, cp_en=0, inj_en=0)
        assert pherr_after(lp.advance(25e-9), 25e-9) == 1
        assert lp.pfd == 0 and not lp.pulse_log
        lp.phi_s += k / 16
        lp.set(rstb=1)                  # at t = 25 ns, between REF edges: the next REFD counts
        ev = lp.advance(30e-9)
        lp.advance(lp.next_ref_time())
        t_ref = lp.t
        lp.set(rstb=0)                  # low at this REF edge, released at the next one
        lp.advance(t_ref + p.tref)
        assert lp.pfd == 0
        lp.set(rstb=1)
        ev = lp.advance(t_ref + 6 * p.tref)
        first = [r for r in lp.pulse_log if r[0] > t_ref + p.tref][0]
        t_refd = t_ref + 2 * p.tref + lp.rstb_delay() - p.rstb_after_refd
        assert first[2] == 1 and first[0] == pytest.approx(t_refd, abs=1e-15)
        assert first[1] - first[0] < 1 / f + p.t_div + p.rstb_after_refd
        assert pherr_after(ev, t_ref + p.tref + lp.rstb_delay()) == 1


def test_synchroniser_random_within_its_window():
    p = Params.nominal("tt")
    lp = Loop(p, seed=7)
    got = {lp.sample(1e-6, 1e-6 + 10e-12, 0, 1) for _ in range(64)}
    assert got == {0, 1}
    assert lp.sample(1e-6, 1e-6 - 200e-12, 0, 1) == 1
    assert lp.sample(1e-6, 1e-6 + 200e-12, 0, 1) == 0


# ---- the loop ----
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lock_from_reset(corner):
    lp, sq = locked(corner)
    assert sq.times["LOCKED"] < 10e-6
    s = lp.state()
    assert 0.4 < s["ctrl"] < s["vring"] - 0.4
    assert s["pherr"] == 0


def test_locked_loop_stays_at_n_fref_with_zero_mean_charge():
    lp, _ = locked("tt", d=15)
    # the tracking integrator held: its slow ramp is the only other move of CTRL
    lp.set(trk_en=0)
    lp.advance(lp.t + 30e-6)
    lp.pfd_log.clear()
    t0, ph0, q0 = lp.t, lp.phi_ring(), lp.charge
    ev = lp.advance(t0 + 5e-6)
    f = (lp.phi_ring() - ph0) / (lp.t - t0)
    assert abs(f / 750e6 - 1) < 1e-6
    q = [r[2] for r in lp.pfd_log]
    assert len(q) == 500
    assert abs(np.mean(q)) < 0.01e-15
    assert abs(lp.charge - q0) / 500 < 0.01e-15
    assert not [e for e in ev if e[1] == "pherr"]
    assert abs(lp.last_inj[1]) < 0.1e-12


def test_ten_microseconds_at_n_7_5_in_well_under_a_second():
    lp, _ = locked("tt", d=15)
    t = time.process_time()
    lp.advance(lp.t + 10e-6)
    assert time.process_time() - t < 1.0


def test_phase_step_settles_with_injection_on():
    lp, _ = locked("tt", d=15)
    lp.set(trk_en=0)
    # the tracking loop settled (its time constant is a few us), the step half a REF period
    # from any edge
    lp.advance(lp.t + 40e-6 + 5e-9)
    lp.inj_log.clear()
    t0 = lp.t
    lp.ref_phase_step(100e-12)
    lp.advance(t0 + 2e-6)
    e = [r[1] for r in lp.inj_log]
    assert e[0] == pytest.approx(-100e-12, abs=1e-12)
    assert abs(e[1]) < 0.45 * 100e-12
    assert max(abs(v) for v in e[20:]) < 1e-12
    # settling constant near Tref / beta (each pulse takes beta of the error)
    k = lp.settle_constant(t0, t0 + 2e-6, 100e-12)
    assert k == pytest.approx(lp.p.tref / lp.beta, rel=0.25)


def test_phase_step_settles_with_injection_off():
    p = Params.nominal("tt")
    lp = Loop(p, seed=2)
    sq = Sequencer(lp, d=15, mode="off")
    assert sq.run() is not None
    lp.set(trk_en=0)
    lp.advance(lp.t + 10e-6 + 5e-9)
    lp.pfd_log.clear()
    t0 = lp.t
    lp.ref_phase_step(100e-12)
    lp.advance(t0 + 3e-6)
    e = [r[1] for r in lp.pfd_log]
    assert max(abs(v) for v in e[:5]) > 50e-12
    assert max(abs(v) for v in e[-50:]) < 2e-12
    assert not lp.inj_log


def test_change_of_n_relocks():
    lp, sq = locked("tt", d=15)
    lp.advance(lp.t + 2e-6)
    t0 = lp.t
    sq.change_d(14)
    assert sq.run() is not None
    assert sq.times["LOCKED"] - t0 < 10e-6
    lp.advance(lp.t + 5e-6)
    ph0, t1 = lp.phi_ring(), lp.t
    lp.advance(t1 + 2e-6)
    assert (lp.phi_ring() - ph0) / (lp.t - t1) == pytest.approx(700e6, rel=5e-6)


# ---- linear analysis and jitter ----
def test_pm_and_bandwidth_against_a_hand_calculation():
    # R and C1 alone (C2, C3 negligible, R3 zero): |L| = 1 and the phase solve by hand
    p = Params.nominal("tt").replace(lpf_c2=1e-21, lpf_c3=1e-21, lpf_r3=1e-3)
    n = 7.5
    band, ctrl, kvco = linear.operating_point(p, n)
    k = p.cp_slope0() * p.icp(15) * kvco / n
    r, c1 = p.lpf_r, p.lpf_c1
    w2 = (k * k * r * r + math.sqrt(k ** 4 * r ** 4 + 4 * k * k / c1 ** 2)) / 2
    w = math.sqrt(w2)
    pm = math.degrees(math.atan(w * r * c1) - w * p.tref / 2)
    m = linear.margins(p, n)
    assert m["bw_mhz"] == pytest.approx(w / 2 / math.pi / 1e6, rel=1e-4)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.05)
    # C2 and C3 take phase away
    full = linear.margins(Params.nominal("tt"), n)
    assert full["pm_deg"] < m["pm_deg"]


def test_tracking_time_constant_as_written():
    p = Params.nominal("tt")
    n = 7.5
    _, _, kvco = linear.operating_point(p, n)
    g = p.icp(15) * kvco / (750e6 * p.beta)
    t = linear.tracking(p, n, slope=1.0)
    assert t["tau_us"] == pytest.approx((p.lpf_c1 / g + p.lpf_r * p.lpf_c1) * 1e6, rel=1e-9)
    # the architecture's 2 to 12 us was written for Icp = D x 2 uA; the pump now gives D x 1 uA
    # (the measured charge slope, review R5), which about doubles the first term
    assert 4 < t["tau_us"] < 24


def test_reference_noise_alone_by_hand():
    # beta = 1 passes REF noise flat: N^2 x S_ref over 10 kHz .. 50 MHz
    p = Params.nominal("tt")
    th = p.prc_half_period
    xs = list(np.linspace(-th / 2, th / 2, 49)[:-1])
    p = p.replace(prc_x=xs, prc_c=[-v for v in xs], ring_l1m_dbc=-400, inj_l_dbc=-400,
                  cp_in2=0.0, bias_vn2=0.0, lpf_r=1e-3, lpf_r3=1e-3)
    r = jitter.random_jitter(p, 7.5)
    phi2 = 7.5 ** 2 * 2 * 10 ** (-150 / 10) * (50e6 - 1e4)
    ps = math.sqrt(phi2) / (2 * math.pi * 750e6) * 1e12
    assert r["parts_ps"]["reference"] == pytest.approx(ps, rel=1e-3)


def test_params_round_trip(tmp_path):
    p = Params.nominal("ff_cold")
    path = tmp_path / "p.json"
    p.save(path)
    q = Params.load(path)
    assert q == p
    with pytest.raises(ValueError):
        Params.from_dict(dict(p.to_dict(), nonsense=1))
