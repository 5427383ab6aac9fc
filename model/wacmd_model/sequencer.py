"""wacmd_model sequencer for the model's own tests"""

COUNT_CYCLES = 32
CLEAR_CYCLES = 16
FLAG_CYCLES = 8
ACQ_TIMEOUT = 512


class Sequencer:
    """Drives a Loop. mode: "half" / "int" (injection on) or "off" (injection off)."""

    def __init__(self, lp, d=15, mode="half", bias_wait=250):
        self.lp = lp
        self.d = d
        self.mode = mode
        self.bias_wait = bias_wait
        self.state = "RESET"
        self.n = 0                 # cycles in the state
        self.times = {}            # first entry time of each state
        self.band = 4
        self.bit = 2
        self.count = 0
        self.counts = {}
        self.final = []
        self.finals = []
        self.clear = 0
        self.flag_n = 0
        self.divs = 0
        self.pherr = 0
        self.flags = (0, 0)
        self.wait_div = False      # CP_EN low until DIV's first edge after a release
        self.history = []          # (t, state)

    def _enter(self, state):
        self.state = state
        self.n = 0
        self.times.setdefault(state, self.lp.t)
        self.history.append((self.lp.t, state))

    def step(self):
        """One REF period: run to the next REF edge, then act on what was seen."""
        lp = self.lp
        ev = lp.advance_ref()
        for _, name, v in ev:
            if name == "div" and v == 1:
                self.divs += 1
        self.pherr = lp.pherr
        self.flags = (lp.ctrl_hi, lp.ctrl_lo)
        seen = self.divs
        self.divs = 0
        s = self.state
        self.n += 1
        if s == "RESET":
            lp.set(bias_en=1, bias_su=1, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0,
                   clk_en=0, band=self.band, d=self.d)
            self._enter("BIAS_WAIT")
        elif s == "BIAS_WAIT":
            if self.n >= self.bias_wait:
                lp.set(bias_su=0)
                self._search_start()
        elif s == "BAND_SEARCH":
            if self.n > 1:
                self.count += seen
            if self.n == COUNT_CYCLES + 1:
                self._search_next(self.count)
        elif s in ("PLL_ACQ", "INJ_ON", "LOCKED"):
            if s == "PLL_ACQ" and self.n == 1:
                lp.set(rstb=1)
            elif self.wait_div and seen:
                lp.set(cp_en=1)
                self.wait_div = False
            self.clear = self.clear + 1 if not self.pherr else 0
            flag = self.flags[0] or self.flags[1]
            self.flag_n = self.flag_n + 1 if flag else 0
            if s == "PLL_ACQ" and self.flag_n >= FLAG_CYCLES:
                self.band = min(7, self.band + 1) if self.flags[0] else max(0, self.band - 1)
                lp.set(band=self.band)
                self._acq_start()
            elif s == "PLL_ACQ" and self.n > ACQ_TIMEOUT:
                self._search_start()
            elif s == "PLL_ACQ" and self.clear >= CLEAR_CYCLES and self.n > 1:
                self.clear = 0
                if self.mode != "off":
                    lp.set(inj_en=1)
                self._enter("INJ_ON")
            elif s == "INJ_ON" and self.clear >= CLEAR_CYCLES:
                lp.set(trk_en=1, clk_en=1)
                self._enter("LOCKED")

    def _search_start(self):
        self.lp.set(preset=1, cp_en=0, inj_en=0, trk_en=0, clk_en=0, rstb=1)
        self.bit = 2
        self.final = []
        self._count_band(4)
        self._enter("BAND_SEARCH")

    def _count_band(self, band):
        self.band = band
        self.lp.set(band=band)
        self.count = 0
        self.n = 0

    def _search_next(self, count):
        self.counts[self.band] = count
        if self.bit >= 0:
            # binary search: keep the bit unless the band runs fast
            band = self.band & ~(1 << self.bit) if count > COUNT_CYCLES else self.band
            self.bit -= 1
            if self.bit >= 0:
                self._count_band(band | (1 << self.bit))
                return
            # the chosen band and its upper neighbour, counted once more
            self.final = [band] + ([band + 1] if band < 7 else [])
            self.finals = []
            self._count_band(self.final[0])
            return
        self.finals.append((abs(count - COUNT_CYCLES), self.band))
        if len(self.finals) < len(self.final):
            self._count_band(self.final[len(self.finals)])
            return
        band = min(self.finals)[1]
        self.band = band
        self.lp.set(band=band)
        self._acq_start()

    def _acq_start(self):
        self.lp.set(preset=0, cp_en=0, inj_en=0, clk_en=0, rstb=0)
        self.wait_div = True
        self.clear = 0
        self.flag_n = 0
        self._enter("PLL_ACQ")

    def change_d(self, d):
        """A CFG write while locked: relock once in the same band."""
        self.d = d
        self.lp.set(d=d)
        self.times = {}
        self._acq_start()

    def run(self, until="LOCKED", max_cycles=5000):
        """Step until the state is reached; its entry time (s), or None."""
        for _ in range(max_cycles):
            self.step()
            if self.state == until:
                return self.times[until]
        return None
