"""wacmd_model loop: the PLL edge by edge"""
import bisect
import heapq
import math
import random

from .lpf import Modes
from .params import wrap

INPUTS = ("bias_en", "bias_su", "preset", "trk_en", "cp_en", "inj_en", "rstb", "clk_en",
          "band", "d", "trim")
EVENTS = ("div", "pherr", "ctrl_hi", "ctrl_lo")


class Loop:
    """The loop at one corner. Inputs by set(), effective from lp.t; advance(t_end) returns
    the time-ordered output events (t, name, value) before t_end."""

    def __init__(self, p, seed=1, emit=EVENTS, powered=False):
        self.p = p
        self.rng = random.Random(seed)
        self.emit = set(emit)
        self.t = 0.0
        self.inp = dict(bias_en=0, bias_su=0, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0,
                        clk_en=0, band=4, d=15, trim=p.trim_mid)
        self.temp = p.temp0
        self.temp_line = p.temp0             # the temperature NB had, as the filtered line holds it
        self._t_line = 0.0
        self.vdd = p.vdd0
        self.mid = p.vring / 2
        self._modes = {0: Modes(p, False), 1: Modes(p, True)}
        self._m = self._modes[1]
        self.z = [0.0, 0.0, 0.0]
        self.vtrk = 0.0                      # VTRK - VRING/2
        self.deficit = 0.0 if powered else p.vring
        self._curves = [p.band_curve(b) for b in range(len(p.ring_f))]
        self._drift = 0.0
        self._update_drift()
        # ring and shadow: shadow = ring phase before the pending correction
        self.phi_s = self.rng.random()
        self.pend = 0.0
        self.sync_at = None
        # injection: PRC table (for the N of D when measured per N)
        self._prc_d = None
        self._load_prc()
        # pump: w(x) table
        self._cx = [float(v) for v in p.cp_x]
        self._cw = [float(v) for v in p.cp_w]
        # REF timebase: rising edges at k Tref + offset
        self.ref_on = True
        self.ref_offset = 0.0
        self.ref_k = 0
        self.ref_next = 0.0
        # RSTB as the divider and the PFD see it (the logic's RSTB, rstb_delay() later)
        self.rstb = 0
        self._rstb_gen = 0
        # divider
        self.div = 0
        self.div_rise = None
        self.div_fall = None
        self._div_gen = 0
        # PFD: 0 idle, +1 UP, -1 DN; the window's latch (the pulse whose sample is pending)
        self.pfd = 0
        self.pfd_t0 = 0.0
        self.pfd_id = 0
        self._pfd_end = {}
        self.latch = None
        self._latch_gen = 0
        self.pherr = 1                       # RSTB low sets PHERR
        self.ctrl_hi = 0
        self.ctrl_lo = 0
        # events
        self._heap = []
        self._seq = 0
        self._out = []
        self._cur = None
        # records
        self.last_offset = None
        self.last_inj = None
        self.pfd_log = []                    # (t at reset, DIV - REFD (s), charge (C))
        self.pulse_log = []                  # (t start, t end, +1 UP / -1 DN, how it ended)
        self.inj_log = []                    # (t, crossing - lock point (s), correction (s))
        self.charge = 0.0                    # pump charge delivered since start (C)
        self._emit(0.0, "pherr", 1)

    # ---- inputs ----
    def set(self, **kw):
        for k in kw:
            if k not in INPUTS:
                raise KeyError(f"unknown input {k!r}: one of {INPUTS}")
        old = dict(self.inp)
        for k, v in kw.items():
            self.inp[k] = int(v)
        for k, top in (("d", 15), ("band", len(self._curves) - 1), ("trim", 7)):
            if not 0 <= self.inp[k] <= top:
                raise ValueError(f"{k} = {self.inp[k]}: 0..{top}")
        if self.inp["preset"] != old["preset"]:
            x = self._m.to_nodes(self.z)
            self._m = self._modes[self.inp["preset"]]
            self.z = self._m.to_modal(x)
        if old["bias_en"] and not self.inp["bias_en"]:
            self.deficit = self.p.vring
        if self.inp["rstb"] != old["rstb"]:
            self._rstb_gen += 1
            self._push(self.t + self.rstb_delay(), "rstb", (self._rstb_gen, self.inp["rstb"]))
        if self.inp["band"] != old["band"]:
            self._update_drift()
        if self.inp["d"] != old["d"]:
            self._load_prc()

    def rstb_delay(self):
        """The logic's RSTB edge (at a REF edge) to the divider and the PFD: just after REFD
        (rstb_after_refd), so that the count starts on the first shadow crossing after a REFD
        and the PFD misses that REFD (the architecture's release, review R29)."""
        p = self.p
        return p.t_refd + p.trim_step * (self.inp["trim"] - p.trim_mid) + p.rstb_after_refd

    def _rstb(self, v):
        """RSTB reaches the divider and the PFD. Low: DIV held low, UP, DN and the window's
        latch cleared, PHERR set. High: the divider counts from the next selected clock edge,
        the PFD runs."""
        t = self.t
        self.rstb = v
        if not v:
            self._div_gen += 1
            self.div_rise = self.div_fall = None
            if self.div:
                self.div = 0
                self._emit(t, "div", 0)
            if self.pfd:
                self._pfd_end[self.pfd_id] = t
                self._pfd_end.pop(self.pfd_id - 8, None)
                self.pulse_log.append((self.pfd_t0, t, self.pfd, "rstb"))
                self.pfd = 0
            self.latch = None
            self._latch_gen += 1
            if not self.pherr:
                self.pherr = 1
                self._emit(t, "pherr", 1)
        else:
            self._release_divider()

    def _load_prc(self):
        """The PRC table and clock-to-DIV for the present D."""
        d = self.inp["d"]
        if d == self._prc_d and hasattr(self, "_px"):
            return
        self._prc_d = d
        p = self.p
        n = d / 2 if d in range(10, 16) else None
        xs, cs = p.prc_table(n)
        order = sorted(range(len(xs)), key=lambda i: xs[i])
        self._px = [float(xs[i]) for i in order]
        self._pc = [float(cs[i]) for i in order]
        self.x0, self.beta = p.prc_zero(n)
        self._t_div = p.t_div_at(d)

    def set_temperature(self, temp):
        self._follow_line()
        self.temp = float(temp)
        self._update_drift()

    def _follow_line(self):
        """The ring's bias line (NB through its RC, review R21) lags NB's temperature term by
        line_tau, first order, the temperature held since the last call (R31)."""
        dt = self.t - self._t_line
        if dt > 0 and self.p.line_tau > 0:
            self.temp_line += (self.temp - self.temp_line) * (1 - math.exp(-dt / self.p.line_tau))
        self._t_line = self.t

    def set_supply(self, vdd):
        self.vdd = float(vdd)
        self._update_drift()

    def ref_phase_step(self, dt):
        """Every REF edge from now on comes dt later."""
        self.ref_offset += dt
        if self.ref_on:
            self.ref_next = max(self.ref_k * self.p.tref + self.ref_offset, self.t)

    def ref_enable(self, flag):
        flag = bool(flag)
        if flag and not self.ref_on:
            tr = self.p.tref
            self.ref_k = math.floor((self.t - self.ref_offset) / tr) + 1
            self.ref_next = self.ref_k * tr + self.ref_offset
        self.ref_on = flag

    def next_ref_time(self):
        """The next REF edge not yet run (it may be due at lp.t itself); inf while REF is off."""
        return self.ref_next if self.ref_on else math.inf

    def advance_ref(self):
        """advance() through the REF edge due now (if any) to the next one (or one Tref
        while REF is off)."""
        tr = self.p.tref
        if self.p.line_dfdt and abs(self.temp - self.temp_line) > 1e-6:
            self._follow_line()
            self._update_drift()
        if not self.ref_on:
            return self.advance(self.t + tr)
        t1 = self.ref_next
        if t1 <= self.t:
            t1 = (self.ref_k + 1) * tr + self.ref_offset
        return self.advance(t1)

    # ---- the ring ----
    def _update_drift(self):
        p = self.p
        # dfdt is the quasi-static drift, the line at NB's value; while the line lags, the ring
        # runs line_dfdt per kelvin of the lag off it (slower while heating: NB rises with T)
        self._drift = (p.kvdd * (self.vdd - p.vdd0) + p.dfdt * (self.temp - p.temp0)
                       + p.line_dfdt * (self.temp_line - self.temp))

    def running(self):
        return bool(self.inp["bias_en"]) and self.deficit < self.p.vring / 2

    def _freq(self, ctrl):
        if not self.running():
            return 0.0
        p = self.p
        c = min(max(ctrl, 0.0), p.vring)
        f = (self._curves[self.inp["band"]](c) + p.kvtrk * self.vtrk + self._drift
             - p.kvring * self.deficit)
        return max(f, p.f_min)

    def ctrl(self):
        r = self._m.row[2]
        return self.mid + r[0] * self.z[0] + r[1] * self.z[1] + r[2] * self.z[2]

    def f_ring(self):
        return self._freq(self.ctrl())

    # ---- pump ----
    def _d(self):
        d = self.inp["d"]
        if d not in range(10, 16):
            raise ValueError(f"d = {d} with the divider or the pump running: D = 2N is 10..15")
        return d

    def _pump(self):
        if not self.pfd or not self.inp["cp_en"]:
            return 0.0
        u = self.pfd * self.p.icp(self._d())
        vcp = self.mid + sum(a * b for a, b in zip(self._m.row[0], self.z))
        if (u > 0 and vcp >= self.p.cp_out_max) or (u < 0 and vcp <= self.p.cp_out_min):
            return 0.0
        return u

    def _w(self, x):
        cx, cw = self._cx, self._cw
        if x <= cx[0]:
            return cw[0] + (x - cx[0])
        if x >= cx[-1]:
            return cw[-1] + (x - cx[-1])
        i = bisect.bisect_right(cx, x) - 1
        return cw[i] + (cw[i + 1] - cw[i]) * (x - cx[i]) / (cx[i + 1] - cx[i])

    # ---- time ----
    def _segment(self, h, u):
        zn, iz = self._m.step(self.z, u, h)
        r = self._m.row[2]
        cbar = self.mid + (r[0] * iz[0] + r[1] * iz[1] + r[2] * iz[2]) / h
        return zn, cbar

    def _advance_to(self, t1):
        h = t1 - self.t
        if h <= 0:
            return
        u = self._pump()
        zn, cbar = self._segment(h, u)
        self.phi_s += self._freq(cbar) * h
        self.z = zn
        self.charge += u * h
        p = self.p
        if self.inp["trk_en"]:
            lim = p.vring / 2 - p.vtrk_margin
            self.vtrk = min(max(self.vtrk + p.ki_trk * (cbar - self.mid) * h, -lim), lim)
        else:
            self.vtrk *= math.exp(-h / p.tau_trk_hold)
        if self.inp["bias_en"] and self.deficit > 0:
            tau = p.tau_vring_su if self.inp["bias_su"] else p.tau_vring
            self.deficit *= math.exp(-h / tau)
        self.t = t1
        self._flags()

    def _flags(self):
        c = self.ctrl()
        hi = int(c > self.p.vring - self.p.ctrl_margin)
        lo = int(c < self.p.ctrl_margin)
        if hi != self.ctrl_hi:
            self.ctrl_hi = hi
            self._emit(self.t, "ctrl_hi", hi)
        if lo != self.ctrl_lo:
            self.ctrl_lo = lo
            self._emit(self.t, "ctrl_lo", lo)

    def _next_phase_event(self, t_lim):
        """(time, kind) of the first shadow-phase threshold before t_lim, else None."""
        cand = [(v, k) for v, k in ((self.div_rise, "rise"), (self.div_fall, "fall"),
                                    (self.sync_at, "sync")) if v is not None]
        if not cand or not self.running():
            return None
        target, kind = min(cand)
        need = target - self.phi_s
        h = t_lim - self.t
        if h <= 0:
            return None
        u = self._pump()
        if need > 0:
            _, cbar = self._segment(h, u)
            if self._freq(cbar) * h < need:
                return None
            hh = min(need / self._freq(self.ctrl()), h)
            r = self._m.row[2]
            for _ in range(30):
                zn, cbar = self._segment(hh, u)
                g = hh * self._freq(cbar) - need
                fe = self._freq(self.mid + r[0] * zn[0] + r[1] * zn[1] + r[2] * zn[2])
                dh = -g / fe
                hh = min(max(hh + dh, 0.0), h)
                if abs(dh) < 1e-18:
                    break
        else:
            hh = 0.0
        return self.t + hh, kind, target

    def advance(self, t_end):
        """Run to t_end (s); the output events before it, time-ordered."""
        out = self._out
        self._out = []
        if t_end < self.t:
            raise ValueError(f"t_end {t_end} is before lp.t {self.t}")
        self._cur = out
        while True:
            t_heap = self._heap[0][0] if self._heap else math.inf
            t_ref = self.ref_next if self.ref_on else math.inf
            tn = min(t_heap, t_ref)
            ev = self._next_phase_event(min(tn, t_end))
            if ev is not None and ev[0] < t_end:
                self._advance_to(ev[0])
                self.phi_s = max(self.phi_s, ev[2])
                self._phase_event(ev[1], ev[2])
                continue
            if tn >= t_end:
                self._advance_to(t_end)
                break
            self._advance_to(tn)
            if t_ref <= t_heap:
                self._ref_edge()
            else:
                _, _, kind, data = heapq.heappop(self._heap)
                self._event(kind, data)
        self.t = max(self.t, t_end)
        self._cur = None
        return out

    # ---- events ----
    def _emit(self, t, name, value):
        if name in self.emit:
            (self._out if self._cur is None else self._cur).append((t, name, value))

    def _push(self, t, kind, data=None):
        self._seq += 1
        heapq.heappush(self._heap, (t, self._seq, kind, data))

    def _ref_edge(self):
        t = self.t
        p = self.p
        self._emit(t, "ref", 1)
        self._push(t + p.tref / 2, "ref_fall")
        self._push(t + p.t_inj, "pulse")
        self._push(t + p.t_refd + p.trim_step * (self.inp["trim"] - p.trim_mid), "refd")
        self.ref_k += 1
        self.ref_next = self.ref_k * p.tref + self.ref_offset

    def _event(self, kind, data):
        t = self.t
        if kind == "ref_fall":
            self._emit(t, "ref", 0)
        elif kind == "pulse":
            self._inject()
        elif kind == "refd":
            self._emit(t, "refd", 1)
            self._pfd_edge(+1)
        elif kind == "div_rise":
            if data == self._div_gen:
                self.div = 1
                self._emit(t, "div", 1)
                self._pfd_edge(-1)
        elif kind == "div_fall":
            if data == self._div_gen and self.div:
                self.div = 0
                self._emit(t, "div", 0)
        elif kind == "rstb":
            gen, v = data
            if gen == self._rstb_gen and v != self.rstb:
                self._rstb(v)
        elif kind == "pherr_sample":
            # the window's sample: UP OR DN now (the pulse that set the latch, or a later one)
            gen, pid = data
            if gen == self._latch_gen:
                cur = self.pfd_id if self.pfd else None
                self._push(t + self.p.sync_window, "pherr_decide", (gen, pid, t, cur))
        elif kind == "pherr_decide":
            gen, pid, ts, cur = data
            if gen != self._latch_gen:
                return
            self.latch = None
            w = self.p.sync_window
            if cur is not None:
                # high at the sample; an end within the synchroniser's window: either value
                te = self._pfd_end.get(cur, math.inf)
                val = self.rng.randint(0, 1) if te - ts < w else 1
            else:
                te = self._pfd_end.get(self.pfd_id, -math.inf)
                val = self.rng.randint(0, 1) if ts - te < w else 0
            if val != self.pherr:
                self.pherr = val
                self._emit(t, "pherr", val)

    def _phase_event(self, kind, target):
        t = self.t
        if kind == "sync":
            self.phi_s += self.pend
            self.pend = 0.0
            self.sync_at = None
        elif kind == "rise":
            d = self._d()
            self.div_rise = target + d / 2
            self.div_fall = target + self.p.div_high_half(d) / 2
            self._push(t + self._t_div, "div_rise", self._div_gen)
        elif kind == "fall":
            self.div_fall = None
            self._push(t + self._t_div, "div_fall", self._div_gen)

    def _release_divider(self):
        """RSTB rises at the divider: the count starts on the next CKP rise (whole phase; one
        within the synchroniser's window either side may or may not count), DIV's first rise
        div_first_half shadow half-cycles after it (None: D, one whole count)."""
        phi = self.phi_s
        k = math.floor(phi)
        f = self._freq(self.ctrl())
        base = k
        if f > 0:
            w = self.p.sync_window
            if (k + 1 - phi) / f < w:
                base = k + self.rng.randint(0, 1)
            elif (phi - k) / f < w:
                base = k - self.rng.randint(0, 1)
        first = self.p.div_first_half
        self.div_rise = base + 1 + (self._d() if first is None else first) / 2
        self.div_fall = None

    def _prc(self, x, th):
        px, pc = self._px, self._pc
        xw = wrap(x, px[0], th)
        if xw <= px[-1]:
            i = min(bisect.bisect_right(px, xw) - 1, len(px) - 2)
            return pc[i] + (pc[i + 1] - pc[i]) * (xw - px[i]) / (px[i + 1] - px[i])
        return pc[-1] + (pc[0] - pc[-1]) * (xw - px[-1]) / (px[0] + th - px[-1])

    def _inject(self):
        if not self.inp["inj_en"] or not self.running():
            return
        self._emit(self.t, "inj", 1)
        if self.pend:
            self.phi_s += self.pend
            self.pend = 0.0
            self.sync_at = None
        f = self.f_ring()
        phi = self.phi_s
        th = 0.5 / f
        m = math.ceil(2 * (phi + self.x0 * f - 0.25))
        x = (m / 2 - phi) / f
        c = self._prc(x, th)
        c = min(max(c, -0.24 / f), 0.24 / f)
        self.pend = -c * f
        self.last_inj = (self.t, x - self.x0, c)
        self.inj_log.append(self.last_inj)
        sync = m / 2 + 0.25
        if sync <= self.phi_s:
            self.phi_s += self.pend
            self.pend = 0.0
        else:
            self.sync_at = sync

    def _pfd_edge(self, side):
        """side +1: REFD (UP), -1: DIV (DN). Held clear while RSTB is low. A pulse (UP or DN
        from both low) sets the window's latch unless it is set already: PHERR takes UP OR DN
        pherr_window later (the latch then clears) and holds it until the next sample."""
        if not self.rstb:
            return
        t = self.t
        if self.pfd == 0:
            self.pfd = side
            self.pfd_t0 = t
            self.pfd_id += 1
            if self.latch is None:
                self.latch = self.pfd_id
                self._push(t + self.p.pherr_window, "pherr_sample",
                           (self._latch_gen, self.pfd_id))
        elif self.pfd == -side:
            # reset: offset x = DIV - REFD; the charge beyond Icp x comes as one impulse
            x = (t - self.pfd_t0) if side == -1 else -(t - self.pfd_t0)
            self.pulse_log.append((self.pfd_t0, t, self.pfd, "reset"))
            self.pfd = 0
            self._pfd_end[self.pfd_id] = t
            self._pfd_end.pop(self.pfd_id - 8, None)
            q = 0.0
            if self.inp["cp_en"]:
                icp = self.p.icp(self._d())
                q = icp * self._w(x)
                extra = q - icp * x
                self.z = self._m.impulse(self.z, extra)
                self.charge += extra
            self.last_offset = x
            self.pfd_log.append((t, x, q))

    def sample(self, t_sample, t_change, before, after):
        """A synchroniser: the value a flop clocked at t_sample takes from an input changing
        from before to after at t_change; random (seeded) when they fall within sync_window."""
        if abs(t_sample - t_change) < self.p.sync_window:
            return before if self.rng.random() < 0.5 else after
        return after if t_change < t_sample else before

    # ---- read-out ----
    def settle_constant(self, t0, t1, step, source="inj"):
        """Integral of |phase error| dt over [t0, t1) per |step| (s): one error a REF period,
        the shadow's crossing against the lock point ("inj") or DIV against REFD ("pfd")."""
        log = self.inj_log if source == "inj" else self.pfd_log
        e = [abs(r[1]) for r in log if t0 <= r[0] < t1]
        return sum(e) * self.p.tref / abs(step)

    def phi_ring(self):
        return self.phi_s + self.pend

    def state(self):
        x = self._m.to_nodes(self.z)
        return dict(t=self.t, ctrl=self.mid + x[2], cp=self.mid + x[0], nz=self.mid + x[1],
                    vtrk=self.mid + self.vtrk, vring=self.p.vring - self.deficit,
                    f_ring=self.f_ring(), phase_ring=self.phi_ring(),
                    phase_error=self.last_offset,
                    inj_error=None if self.last_inj is None else self.last_inj[1],
                    inj_correction=None if self.last_inj is None else self.last_inj[2],
                    pherr=self.pherr, ctrl_hi=self.ctrl_hi, ctrl_lo=self.ctrl_lo, div=self.div,
                    temperature=self.temp, vdd=self.vdd, charge=self.charge, **self.inp)
