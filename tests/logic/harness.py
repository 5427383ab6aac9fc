"""wacmd_logic test harness"""
import heapq
import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

TREF = 10_000                 # ps, 100 MHz
FREF = 1e8
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))

OUTPUTS = ["bias_en", "bias_su", "preset", "trk_en", "cp_en", "inj_en", "rstb", "clk_en",
           "band", "d", "trim", "locked", "ref_lost", "rdata"]
CONTROLS = ["bias_en", "bias_su", "preset", "trk_en", "cp_en", "inj_en", "rstb", "clk_en",
            "band", "d", "trim"]

# register addresses and states (the register map in rtl/wacmd_regs.sv)
CFG, CTRL, BAND, TRIM, STATUS, STATE, COUNT = range(7)
S_RESET, S_BIAS_WAIT, S_BAND_SEARCH, S_PLL_ACQ, S_INJ_ON, S_LOCKED, S_CLK_EN, S_CAL_FAIL, \
    S_OFF = range(9)
STATE_NAMES = ["RESET", "BIAS_WAIT", "BAND_SEARCH", "PLL_ACQ", "INJ_ON", "LOCKED", "CLK_EN",
               "CAL_FAIL", "OFF"]
M_INT, M_HALF, M_NOINJ = 0, 1, 2


def bands(corner):
    """Band centres (MHz) of a corner from the project's test case file."""
    with open(os.path.join(ROOT, "tests", "cases", "logic_bands.json")) as f:
        return json.load(f)["corners"][corner]["centre_mhz"]


def now_ps():
    return int(cocotb.utils.get_sim_time("ps"))


class Tb:
    """The DUT with its REF clock, reset, register port and a plant stepped every REF cycle."""

    def __init__(self, dut, plant=None):
        self.dut = dut
        self.plant = plant
        self.clock = None
        self.ref_on = False
        self.k = 0                     # REF cycles stepped
        self.log = []                  # (cycle, state, outputs) when record is on
        self.record = False
        self.trace = []                # (cycle, state) on each change, when track_state is on
        self.track_state = True
        self.watch = []                # callables(tb, outs) run every cycle
        self.outs = {}
        self.read_names = OUTPUTS      # outputs read every cycle (all: any X or Z fails)
        self._h = {name: getattr(dut, name) for name in OUTPUTS}
        self._state_h = dut.u_seq.state
        self._player = None
        self._last_state = None

    # ---- start-up -------------------------------------------------------------------------
    async def start(self, reset_cycles=4):
        d = self.dut
        for name, v in [("rst_n", 0), ("div", 0), ("pherr", 0), ("ctrl_hi", 0),
                        ("ctrl_lo", 0), ("addr", 0), ("wdata", 0), ("we", 0)]:
            getattr(d, name).value = v
        d.ref.value = 0
        await Timer(1, unit="ns")
        self.ref_start()
        await self.wait_until((now_ps() // TREF + reset_cycles) * TREF + TREF // 2)
        self.reset_outs = self.read_outputs()
        d.rst_n.value = 1
        self._player = cocotb.start_soon(self._play())
        await self.cycles(3)           # the reset synchroniser releases the registers

    def now_k(self):
        """Index of the last REF edge (grid) at or before now."""
        return now_ps() // TREF

    async def reset(self, plant, cycles=3):
        """Reset again with a new plant (REF running)."""
        self.dut.rst_n.value = 0
        self.plant = plant
        for name in ("div", "pherr", "ctrl_hi", "ctrl_lo"):
            getattr(self.dut, name).value = 0
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        await self.cycles(3)

    def ref_start(self):
        """REF rising edges on the k x 10 ns grid (called on the grid or before it)."""
        t = now_ps()
        first = -(-t // TREF) * TREF
        self.clock = Clock(self.dut.ref, TREF, unit="ps", impl="gpi")
        self._ref_task = cocotb.start_soon(self._ref_at(first - t))
        self.ref_on = True

    async def _ref_at(self, delay):
        if delay > 0:
            await Timer(delay, unit="ps")
        self.clock.start(start_high=True)

    def ref_stop(self):
        if self.clock is not None:
            self.clock.stop()
        self.dut.ref.value = 0
        self.ref_on = False

    async def wait_until(self, t):
        dt = t - now_ps()
        if dt > 0:
            await Timer(dt, unit="ps")

    async def cycles(self, n):
        """Wait n REF periods (on the grid, whether REF runs or not)."""
        await self.wait_until((now_ps() // TREF + n) * TREF + TREF // 2)

    # ---- outputs ------------------------------------------------------------------------
    def read_outputs(self, names=OUTPUTS):
        o = {}
        for name in names:
            v = self._h[name].value
            if not v.is_resolvable:
                raise AssertionError(f"output {name} is {v} at {now_ps()} ps (X or Z)")
            o[name] = int(v)
        return o

    def state(self):
        return int(self._state_h.value)

    # ---- register port (REF domain: driven mid-cycle) -------------------------------------
    async def write(self, addr, data):
        await self.wait_until((now_ps() // TREF) * TREF + TREF // 2)
        if now_ps() % TREF != TREF // 2:
            await self.wait_until((now_ps() // TREF + 1) * TREF + TREF // 2)
        d = self.dut
        d.addr.value = addr
        d.wdata.value = data
        d.we.value = 1
        await Timer(TREF, unit="ps")
        d.we.value = 0
        d.wdata.value = 0

    async def read(self, addr):
        await self.wait_until((now_ps() // TREF) * TREF + TREF // 2)
        if now_ps() % TREF != TREF // 2:
            await self.wait_until((now_ps() // TREF + 1) * TREF + TREF // 2)
        self.dut.addr.value = addr
        await Timer(2 * TREF, unit="ps")
        v = self.dut.rdata.value
        if not v.is_resolvable:
            raise AssertionError(f"rdata is {v} reading address {addr}")
        return int(v)

    # ---- the plant ----------------------------------------------------------------------
    async def _play(self):
        self.k = now_ps() // TREF + 1
        while True:
            tk = self.k * TREF
            await self.wait_until(tk + 1)
            o = self.read_outputs(self.read_names)
            self.outs = o
            if self.track_state:
                s = self.state()
                if s != self._last_state:
                    self.trace.append((self.k, s))
                    self._last_state = s
            if self.record:
                self.log.append((self.k, self.state(), o))
            for w in self.watch:
                w(self, o)
            plant = self.plant
            if plant is not None:
                for t, name, v in plant.step(tk, o):
                    if t > now_ps():
                        await Timer(t - now_ps(), unit="ps")
                    if self.plant is not plant:
                        break             # reset with a new plant: the old one's edges dropped
                    getattr(self.dut, name).value = v
            self.k += 1

    def states_since(self, k0):
        """States entered on REF edges after edge k0 (a now_k() mark), in order."""
        return [s for k, s in self.trace if k > k0]

    async def until_state(self, states, max_cycles):
        """Wait until the sequencer is in one of states; returns the cycles waited."""
        if isinstance(states, int):
            states = (states,)
        for n in range(max_cycles):
            if self.state() in states:
                return n
            await self.cycles(1)
        raise AssertionError(f"state {STATE_NAMES[self.state()]} after {max_cycles} cycles, "
                             f"waiting for {[STATE_NAMES[s] for s in states]}")


class BandLoop:
    """The analog side as a few rules, for tests without the loop model.

    Band k runs at fc[k] (1 + span x), x the CTRL position: -1..1 is the control window,
    +-rail the pump's rails. PRESET puts x at 0; with CP_EN, x walks toward the target's
    position at `rate` a cycle and stops at the rails. Reaching a reachable target locks
    DIV to REF (edges within +-jitter ps of REF's, PHERR clear); otherwise DIV runs free at
    fc/N and PHERR is set. Window flags follow x past +-1. Every asynchronous edge lands
    within +-jitter ps of a REF edge, so the synchronisers see coincident edges (F8).
    Tests override pherr, flags or the locked DIV rate through `force`.
    """

    def __init__(self, rng, fc_mhz, span=0.12, rate=0.02, rail=1.3, jitter=40):
        self.rng = rng
        self.fc = [f * 1e6 for f in fc_mhz]
        self.span = span
        self.rate = rate
        self.rail = rail
        self.jitter = jitter
        self.x = 0.0
        self.locked = False
        self.force = {}                # pherr, ctrl_hi, ctrl_lo: 0/1 or callable(k); count
        self.level = {"div": 0, "pherr": 0, "ctrl_hi": 0, "ctrl_lo": 0}
        self.next_rise = None
        self.pend = []                 # heap of (t, seq, name, value)
        self.seq = 0
        self.div_rises = 0
        self.freeze = False
        self.async_offset = 0          # ps after the REF edge for pherr and flags (plus jitter)
        self.async_jitter = True

    def target_x(self, o):
        ft = o["d"] / 2 * FREF
        return (ft / self.fc[o["band"]] - 1) / self.span

    def freq(self, o):
        return self.fc[o["band"]] * (1 + self.span * self.x)

    def _push(self, t, name, v):
        self.seq += 1
        heapq.heappush(self.pend, (t, self.seq, name, v))

    def _j(self):
        return self.rng.randint(-self.jitter, self.jitter)

    def step(self, tk, o):
        k = tk // TREF
        t1 = tk + TREF
        if not self.freeze:
            xs = self.target_x(o)
            if o["preset"]:
                self.x = 0.0
                self.locked = False
            elif o["cp_en"]:
                goal = max(-self.rail, min(self.rail, xs))
                dx = goal - self.x
                self.x = goal if abs(dx) <= self.rate else self.x + math.copysign(self.rate, dx)
                self.locked = (self.x == xs)
            else:
                self.locked = False
        locked = self.locked and "count" not in self.force
        # DIV
        if not o["rstb"]:
            self.pend = [e for e in self.pend if e[2] != "div"]
            heapq.heapify(self.pend)
            if self.level["div"]:
                self._push(tk + 2, "div", 0)
            self.next_rise = None
        else:
            if locked:
                period = TREF
            elif "count" in self.force:
                period = TREF * 32.0 / self.force["count"]
            else:
                period = o["d"] / 2 / self.freq(o) * 1e12
            if self.next_rise is None:
                self.next_rise = tk + period if not locked else tk + TREF
            while self.next_rise <= t1 + TREF:
                t = int(round(self.next_rise))
                if locked:
                    t = int(round(self.next_rise / TREF)) * TREF + self._j()
                if t > tk + 1:
                    self._push(t, "div", 1)
                    self._push(t + int(period / 2), "div", 0)
                    self.div_rises += 1
                self.next_rise += period
        # PHERR and window flags, within +-jitter of the next REF edge
        ph = self.force.get("pherr")
        if ph is None:
            ph = int(bool(o["cp_en"]) and not locked)
        elif callable(ph):
            ph = ph(k)
        flags = {"ctrl_hi": int(self.x > 1.0), "ctrl_lo": int(self.x < -1.0)}
        for name in ("ctrl_hi", "ctrl_lo"):
            f = self.force.get(name)
            if f is not None:
                flags[name] = f(k) if callable(f) else f
        for name, v in [("pherr", ph)] + list(flags.items()):
            if v != self.level[name]:
                j = self._j() if self.async_jitter else 0
                self._push(t1 + self.async_offset + j, name, v)
                self.level[name] = v
        out = []
        while self.pend and self.pend[0][0] <= t1:
            t, _, name, v = heapq.heappop(self.pend)
            if name == "div":
                self.level["div"] = v
            out.append((t, name, v))
        return out


class FixedDiv:
    """DIV running free at f_hz whatever the RTL asks, each edge moved by up to +-jitter ps;
    pherr and the flags stay low."""

    def __init__(self, rng, f_hz, jitter=20, phase=None):
        self.rng = rng
        self.period = 1e12 / f_hz
        self.jitter = jitter
        self.next_rise = None if phase is None else phase
        self.pend = []
        self.rises = 0

    def step(self, tk, o):
        t1 = tk + TREF
        if self.next_rise is None:
            self.next_rise = tk + 2 + self.rng.random() * self.period
        while self.next_rise <= t1 + TREF:
            t = int(round(self.next_rise)) + self.rng.randint(-self.jitter, self.jitter)
            f = int(round(self.next_rise + self.period / 2)) + \
                self.rng.randint(-self.jitter, self.jitter)
            self.pend += [(max(t, tk + 2), 1), (f, 0)]
            self.rises += 1
            self.next_rise += self.period
        self.pend.sort()
        out = [(t, "div", v) for t, v in self.pend if t <= t1]
        self.pend = [(t, v) for t, v in self.pend if t > t1]
        return out
