# wacmd: design notes

Each design failure met while building wacmd: what failed, its cause, its fix; and each attempt
at a limit still missed. Newest release first; within a release, block by block. A figure names
the run that made it (a `signoff sim` or `signoff run` command at a corner).

## Release 0.3

### wacmd_ring redesigned: its drawn loads, its filtered bias line, its injection (reviews R21, R22, R24, R28, R31, R33)
- Drawn loads estimated before drawing (R22, R34). The drawing of release 0.2 extracted at
  ss_hot (`make layout`, then `signoff sim signoff/ring.toml ring --corner ss_hot`, commit
  db74116): fmax 569.6 MHz, its shadow buffer 436.7 ps (219.2 on the schematic in the CI run at
  b948f92). Wiring per net, every capacitor on the net with coupling once: O1P 16.3, O1N 17.1,
  O2P 16.2, O2N 17.1, O3P 14.9, O3N 15.4, O4P 23.6, O4N 25.1, O5P 16.1, O5N 16.7 fF (2.7 to 2.9
  fF of it P-N coupling); FT 17.0; BG0-2 78.6 to 85.4; PBL 71.6; NF 175.3; BIAS 94.7; TBIAS
  97.8; the buffer's nodes 11.2 to 15.0 fF. Each output's wiring with its P-N coupling counted
  again (it switches the other way) gave 607.4 MHz on the old sizes at ss_hot, band 7, against
  the drawn 569.6; times 1.19 it predicts the drawn figure, and the outputs' Cw keep that
  factor. For the new sizes each output adds the pMOS drains' strips (13.4 -> 23.0 um of pMOS on
  an output) and longer risers over the taller row: 27 to 40 fF an output. The rails and the
  buffer take their extracted values. Each Cw's comment gives its source.
- Attempt 1 at range_high with the drawn loads: the sizing the notes below proposed (pairs,
  dummies and the buffer's inputs at L 0.15; tuning legs 5 -> 7 um, VTRK legs 2 -> 3.5, band
  legs x2, feet 88 -> 176; the latch as it was), commit 3f655f6, ring bench (`signoff sim
  signoff/wacmd.toml ring --corner C`): fmax 1100.5 (tt), 953.0 (ss_hot, before the rails'
  loads), 1293.1 MHz (ff_cold), every ring row met but ring_vtrk_range. Failed in the model
  bench at tt: the shadow buffer on its drawn loads took 316.9 ps (190.0 before), clock-to-DIV
  508.6 ps against 349.6, the phase-response curve's aim -169.8 ps, no lock. Fix: the buffer
  sized for its drawn nodes: its load 2 -> 3 um, first inverter 4/2, output inverter 6/3 (217.4
  ps at tt; 5/2.5 and 8/4 gave 216.6, for more static current); its input stays a stage's
  input for the shadow's load. Smaller feet (132, 110 units) lowered the supply gain at ss_hot
  band 7 only from 141 to 139 and 135 MHz/V: the band legs' current sets it; the feet stay x2.
- Injection strength (R22, R24). With the old W 2 short on the new legs, beta at tt was 0.371
  (N = 7.5) and 0.801 (N = 5): too strong where the legs are weakest. The short now grows with
  the band legs: band 0's switch, plus one series pair (a switch on INJ and an enable on Bk)
  per band bit, binary as the legs; stages 2 to 5 carry twins (switch gate at VSS, enable on
  Bk) for equal loads and junctions. Regular nMOS switches (band 0 1.3 um, steps 0.275 um):
  beta 0.108 (N = 7.5) and 0.135 (N = 5) at ss_hot, far under 0.3 (`signoff sim
  signoff/wacmd.toml model --corner ss_hot`). Cause: the short's overdrive at the outputs'
  common level, near VRING/2 with its gate at VRING, is small at ss and 125 C: its strength per
  um referred to beta is about 4.6 times lower than at tt and 6.8 times lower than at ff_cold,
  while the legs hold their current through the reference; a linear fit over the three corners
  asks band steps of 1.2 um or more at ss_hot and at most 0.36 um at ff_cold. lvt switches raise
  ss_hot about 1.5 times against ff_cold: 0.167 / 0.177 at ss_hot, 0.816 / 0.749 at ff_cold.
  Kept (commit 5707f0f, then band 1's pair 0.84 -> 0.74 um at 8f03426): band 0's lvt switch
  0.75 um, pairs 0.42, 0.74, 1.68 um. model_beta (N = 5 / 7.5): 0.308 / 0.461 (tt), 0.168 /
  0.164 (ss_hot, missed), 0.745 / 0.797 (ff_cold) (model bench at 5707f0f for tt and ss_hot,
  8f03426 for ff_cold). model_rj_ring 1.76, 2.54, 1.20 ps, met. Not mended: a short whose
  strength follows the legs' current over the corners (the spread is 4.6 against the row's 2.7).
- Ring bench on the resized ring (`signoff sim signoff/wacmd.toml ring --corner C`, commit
  5707f0f; tt / ss_hot / ff_cold): fmin 388.5 / 387.4 / 382.2 MHz; fmax 1044.4 / 908.2 /
  1222.2 MHz (the architecture's 825 at ss_hot met); overlap 40.7 / 37.5 / 45.0 %; Kvco band 0
  200.3 / 165.8 / 251.9, band 7 154.5 / 121.7 / 197.9 MHz/V; kvco_ratio 1.30 / 1.36 / 1.27;
  worst ksupply 90.3 (b0) / 137.7 (b7) / 121.0 (b0) MHz/V; shadow skew -0.04 / 0.13 / -0.02 ps;
  settle 0.037 / 0.024 / 0.037 %; power 4.37 / 4.11 / 4.70 mW; ring_vtrk_range 4.51 / 4.18 /
  5.11 % (missed, as before); the buffer 216.6 / 247.9 / 189.0 ps. The div bench at ff_cold
  (commit 8f03426) meets every row with band 7's top at 1226.3 MHz.
- Moved by the resize, not mended in the ring: clock-to-DIV 368.5 ps at tt (349.6 before),
  476.1 (ss_hot), 277.9 (ff_cold); model_aim_offset -33.2 ps at tt (-11.1 before), -37.3, -26.6;
  model_prc_residual -39.4, -65.1, -26.1 ps (model bench at 5707f0f and 8f03426). The injector's
  replica follows (wacmd_inj below).
- The filtered bias line (R21). The shifters' sinks XLSI, XTSI and the band legs' copy XBMN
  (so PBL and NF) take their gates from NBF: NB through about 2.0 Mohm of xhigh_po (0.35 x 270
  um) with about 20 pF of lvt nMOS (2,600 um2), about 4 kHz, 40 us; no DC current, NBF = NB
  (.ac at tt: 2.60 Mohm and 21.4 pF gave 2.86 kHz; 2.0 Mohm and 20 pF about 4 kHz).
- The line's FAST drive (R28). While FAST (the logic's bias start-up output, SU at the top
  level) is high, a copy of the reference's pMOS into its own diode at NB's current density
  drives NBF through two switches; NB never drives the line. Attempt 1: the copy switched by an
  nMOS in its drain: at NB's level (0.85 V) a VDD gate left it 0.2 V of overdrive, the copy's
  pMOS went into triode and the line fell 77 mV short when FAST fell (tt), 161 mV (ss_hot). Fix:
  the copy switched at its gate, which carries no current: 3 uV (tt). Attempt 2: two units and
  standard switches settled with a 0.25 us tail at ss_hot (4.1 kohm a switch against the
  diode's 4.3 kohm). Fix: lvt switches, copy and diode four units: within 0.2 mV 0.7, 1.0, 0.5 us
  after the ramp (tt, ss_hot, ff_cold). Attempt 3: the switch left -0.16 mV (tt) on the line as
  it opened. Fix: a dummy on FASTB the switch's size: +0.02 mV. Attempt 4 (`signoff sim
  signoff/wacmd.toml startup --corner ss_hot`, commit 4a1ebe6): the line drifted 0.19 mV within
  40 us of FAST's fall: the switch's and dummy's junctions leak about 140 pA at 125 C through
  the 2 Mohm. Fix: switch and dummy at W 1 (0.099 mV at ss_hot), and the bench takes the line's
  own final value 200 us after FAST falls; the tail is then slower (2.01 us after the ramp at
  ss_hot), so BIAS_WAIT is 250 REF cycles (2.5 us; 0.5 before).
- Start-up bench (`signoff sim signoff/wacmd.toml startup --corner C`, commit 956f6dd; tt /
  ss_hot / ff_cold): the line 50 ns after FAST falls against its final value -0.033 / -0.010 /
  -0.025 mV (row startup_line, 0.2 mV); free-running counts 1 us and 40 us after it 0.024 /
  0.020 / 0.018 % apart (row startup_line_count, 0.1 %), mostly VRING's own step as SU falls;
  the line settled 0.98 / 2.01 / 0.60 us after the ramp. startup_count stays met.
- Mismatch of the FAST copy, not in any bench (an operating point with FAST high at tt, the
  kit's mismatch on, 16 seeds): the copy's diode sits off NB by a mean of +0.06 mV, sigma 3.1
  mV, worst 5.0 mV. The line keeps that when FAST falls and relaxes over 40 us: at 3.6 GHz/V,
  3 mV is 11 MHz (1.5 %) under the band search. Open (pending, review-R28-line-mismatch): a last
  part of BIAS_WAIT with the copy off and NBF joined to NB (20 pF x 5 mV is 0.1 pC on NB, not
  18 pC), which needs a second phase from the logic or the cell; or larger devices.
- Model bench with the line (commits 956f6dd and 283a9b9, on the ring before the resize):
  random_jitter 24.11 -> 3.04 ps (tt), 15.04 -> 2.56 ps (ff_cold); model_rj_pump 24.06 -> 2.62
  ps (tt, row 2.5, missed), 13.96 -> 2.19 (ff_cold); the bias lines' noise at 100 kHz, N =
  7.5, tt, 470,843 -> 5,075 Hz^2/Hz; the referral's closure within 0.21 %; lock_time 5.79 ->
  7.76 us (tt) with the longer BIAS_WAIT. The ring bench at tt moved by a few tenths of a percent
  (fmax 815.7 -> 817.0 MHz; the line's 20 pF keeps the stages' ripple off the sinks' gates).
- NB's temperature (R31): +0.325 (tt), +0.325 (ss_hot), +0.500 mV/K (ff_cold), the ring bench's
  nb_tc_mv_per_k. The model's ring lags that term by the line's 40 us, first order (1.14 MHz/K
  at tt, 1.10 at ss_hot with tt's gain from NB, 2.32 at ff_cold). Under the architecture's +-1
  K/us sweep the logic bench's relocks a sweep go 2 -> 27 (tt), 33 -> 42 (ss_hot), 0 -> 21
  (ff_cold) (`signoff sim signoff/wacmd.toml logic --corner tt`, commit 283a9b9), CLK_EN never
  high with CTRL outside the window. At 0.25 K/us (the test's rate edited in a copy, not
  committed): 1 / 2 / 2; the datasheet is to rate 0.25 K/us (R31's remedy).
- The range at the crossings of the corners (R33), attempts on the reference (on the ring
  before the resize; `signoff sim signoff/crossings.toml ring --corner C` and the ring bench at
  the three corners). Before (commit db74116): fmin 263.3 (ss_cold) to 556.0 MHz
  (ss_hot_rclow), fmax 623.3 (ff_cold_rchigh) to 1003.3 (ff_hot); spread over the seven
  corners 2.80 (fmin) and 1.61 (fmax); NB's current 15.6 to 41.2 uA. The same ring on an ideal
  25 uA: 1.39 and 1.21. A reference without a resistor: XCA and XCM2 (8 times) in weak
  inversion put kT/q ln 8 on XCR, an nMOS in triode whose gate a diode XCD holds at a fixed
  overdrive: I = 2 n a (bR^2/bD)(kT/q ln 8)^2, no resistor and no threshold, rising mildly hot.
  Attempt 1 (core 12.5 uA): spreads 1.257 / 1.241, but only +6 % from ss_cold to ss_hot (the
  pair in moderate inversion) and NB moving 1.7 to 2.9 % per 100 mV of VDD (the copies' L 2 um).
  Attempt 2 (core 6.25 uA, L 4): 1.157 / 1.225, still 1.8 to 3.2 % per 100 mV. Attempt 3 (core
  3.1 uA, copies W 16 L 4, commit 747b59d): NB 21.4 to 29.4 uA over the seven corners; range_low,
  range_high, band_overlap and ring_ksupply met at all seven (ss_hot_rclow 346.0 to 767.9 MHz,
  ksupply 25 to 40 MHz/V against 323 to 411; ff_cold_rchigh 353.9 to 903.8 MHz); spreads 1.26
  / 1.18. It failed on its start-up: NB reaches 0.85 V (of 0.874) only 3.2 us (tt) to 3.8 us
  (ff_hot) after power-up, against about 1 us before (the kick ends as NB passes XSU2's
  threshold, and the core's own loop settles slowly with several pF on PB at 3.1 uA); and
  ring_kvco_b7 96.95 MHz/V at ss_cold (row 100). XCR/XCD mismatch counts about three times
  (I ~ W^3), not run. Not taken into the product yet: see below.

- The range at the crossings, attempts 4 and 5 (R33): the resistorless reference moved into the
  resized ring with the filtered line (commits c75ee10 and 09e4722): its pMOS copies W 8 L 2 (a
  quarter of the gate area on PB, which had kept the core slow), the kick pulling PB to VSS and
  held until NB nears 0.8 V (XSU2 W 0.42 L 4, SU squared up by two inverters: a longer XSU2 alone
  left the kick half on at ff_cold), the FAST copy 16 units of XCM4. NB settled within 1 mV 2.0 to
  2.6 us from power-up. Failed: the W 8 L 2 copies let NB follow VRING about twice as much (4.0
  against 2.1 mV per 100 mV at ff_cold): ring_ksupply b0 165.3 and b1 156.7 MHz/V at ff_cold, b6
  151.0 and b7 154.5 at ss_cold; startup_line -0.250 (tt) and -0.322 mV (ff_cold) as VRING steps
  when SU falls; band_overlap -0.03 % at ss_cold; range_low 507.5 MHz at ff_hot; model_rj_pump
  3.64 ps at tt (the copies' flicker below the line's pole, not separated) (`signoff sim
  signoff/wacmd.toml ring|startup|model --corner C`, `signoff sim signoff/crossings.toml ring
  --corner C`). The start-up path was sensitive: small changes flipped whether the kick
  overshot. Not taken: the product keeps the constant-gm reference, and R33 stays open (pending,
  crossings) with the best figures of attempt 3 above. Next: a cascode on each copy (fast
  core and NB flat against VRING), and a smaller VRING step as SU falls.
- The resized ring with the constant-gm reference at the crossings of the corners (`signoff sim
  signoff/crossings.toml ring --corner C`, commit 808d229; ss_cold / ff_hot / ss_hot_rclow /
  ff_cold_rchigh): fmin 296.1 / 654.3 / 648.1 / 217.0 MHz, fmax 782.6 / 1384.5 / 1277.6 / 853.3
  MHz, overlap 17.3 / 15.7 / 5.1 / 50.7 %, worst ring_ksupply 68.3 / 315.5 / 526.2 / 138.2
  MHz/V, kvco_ratio 1.22 / 1.55 / 1.35 / 1.15. The resize mended range_high at ss_cold and
  ff_cold_rchigh (748.6 and 710.2 before); range_low at ff_hot and ss_hot_rclow, the overlap at
  ss_hot_rclow and the supply gain at both stay missed (R33 open).
- The clean-clone run of the redesign (make test (.ci/run) in a fresh clone, commit 79d898e):
  SIGNOFF FAIL on two items not listed: div_lockup at ss_hot, 15 of 60 (D, state) starts of the
  divider failing at 1.1 times the ring's fastest band, now 911.8 MHz at ss_hot (725.2 before
  the resize; 0 of 60 at tt and ff_cold), not traced; and the pump-weight fault's pending row,
  which the fault now passes (caught, with bandwidth measured at ss_hot again). The loop bench
  at ff_cold stopped: no operating point for the N = 5 line's run at any nudge, seeded too
  (it had solved with the seed before the redesign). random_jitter 2.4 to 4.7 ps over the
  corners, met; lock 40.3 (tt) and 76.3 ppm (ss_hot).
- The injector's replica after the resize (wacmd_inj; design review F1, R25). REFD came early by
  about 34 / 62 / 24 ps (tt / ss_hot / ff_cold): the shadow buffer's drawn wiring and sizes are
  not in the replica, and the ring's clock-to-DIV grew about 2.5 times more at ss_hot than at
  ff_cold. No gate delay tried on the replica (capacitance on K1, X, SHR, DBR or DXR; a
  pseudo-nMOS copy of the buffer's stage; long-L devices; an lvt follower) spread more than 1.9
  times between ss_hot and ff_cold. The kit's MIM is 11.5 % high at ss_hot and 11 % low at
  ff_cold, as the drawn wiring's capacitance is: on DXR it spreads about 2.7 times. Attempt 1
  (commit 41f635b, MIM 3.4 x 1.5 um): inj_replica_residual 4.71 / 2.19 / -4.38 ps,
  model_prc_residual 8.10 at tt (missed by 0.1). Attempt 2 (commit 821883c: K1's pMOS 5 ->
  5.5 um, the MIM 3.75 x 1.5 um, about 13 fF): inj_replica_residual 2.99 / 2.91 / -7.48 ps,
  model_prc_residual 6.49 and 2.35 / -7.09 and 4.60 / -2.93 and -5.26 ps (N = 7.5, 5), met;
  model_aim_offset 13.30 / 26.88 and 38.58 / -5.71 ps, missed at tt and ss_hot; the inj rows met
  (width 119.4 / 141.9 / 97.1 ps); inj_mm sigma 1.74 ps at tt (1.28 before, row 2.33) (`signoff
  sim signoff/wacmd.toml aim|model|inj|inj_mm --corner C`). At ss_hot aim_offset less
  prc_residual is the model bench's pump offset, cp_zero 34.0 ps (6.8 at tt, -0.5 at ff_cold;
  the aim bench's PFD alone 0.73 ps): with prc_residual within 8 ps, aim_offset stays 19.7 ps or
  more there; traced to the pump's deck in the model bench, not further.
- The loop bench at tt on the resized ring with the line, before the replica's change (`signoff
  sim signoff/wacmd.toml loop --corner tt`, commit 6c144f8): lock 52.0 ppm, spur -38.2 dBc,
  inj_offset_n75 -0.2 ps, n5 -5.2 ps, power 6.52 mW, the line's slope 0.222 fC/mV, lock point
  -32.6 ps (the aim's offset above); the runs' charges -0.39, -0.39, -0.21 fC a cycle (missed,
  as listed); 47 CPU-minutes.
- The start-up bench on the resized ring with the line (`signoff sim signoff/wacmd.toml startup
  --corner C`, commit 808d229): startup_line -0.323 mV (tt), -0.309 mV (ss_hot) against 0.2, and
  startup_line_count 0.165 and 0.129 %, against -0.033 and -0.010 mV, 0.024 and 0.020 % on the
  ring before the resize. Cause: when the bias's start-up ends, VRING steps by several mV and NB
  follows it; FAST is the same signal (SU), so the line meets NB's step only over its 40 us. The
  resized ring draws more from the rail, and the step grew. Fix, not built: SU ends with RESET
  and FAST with BIAS_WAIT (a logic output of its own), so the copy tracks the step. At ff_cold
  the bench stopped twice with "only 0 edges in the window": one of its free-running fit points
  (band 4, CTRL 0.1 V above the window's centre) stays static from its start, O1P at VRING and
  O1N at 0 for 20 ns; the same deck run by hand outside the bench oscillates. An operating point
  of that point without the start's .ic finds the ring in a common-mode state (stages 1 and 3
  both outputs at 0.16 V, 2 and 4 at 1.49 V). Traced as far as this: the stuck run's initial
  transient solution (with the start's .ic, the bench's ngspice settings, ngbehavior=hsa) holds
  NBF at 0.558 V while NB is 0.862 V, 150 nA through the line's 2 Mohm that no device takes, so
  the sinks starve, BIAS sits at VRING and the tuning legs are off; a plain operating point of
  the same deck, the same deck without its .ic, and the same deck with gmin 1e-15 all give NBF =
  NB within 0.3 mV, and the last oscillates. So the miss is the solver's on the line's
  high-impedance node, not the ring's; the benches' fix (a smaller gmin, or the line's value
  given to the start) is not built or run on the other benches yet.
- The line's start-up rows mended on branch ring-fast (commits 784540a, 9204ddd; not merged:
  it came after the clean-clone run and the loop bench has not run on it): the logic's own FAST
  output, high in RESET and all of BIAS_WAIT, with SU high in RESET and BIAS_WAIT's first 50
  cycles, so that the copy tracks VRING's step before FAST falls; wacmd_pll gets a FAST port.
  Start-up bench (`signoff sim signoff/wacmd.toml startup --corner C`): startup_line -0.0062
  (tt) and -0.0180 mV (ss_hot), startup_line_count 0.0164 and 0.0067 %, met; ff_cold stops at
  the fit point above; the logic bench at tt passes its tests (27, 0 failures).
### wacmd_ring drawn (layout/wacmd_ring.tcl)
- First layout (`signoff sim signoff/ring.toml ring --corner ss_hot`, commit 3a36fbb): fmax
  378.3 MHz on the extracted ring. Cause: the OP and ON tracks ran the whole stage width in
  four channels side by side with risers 1 um apart: 39 fF of wiring on each output, 11 fF of it
  P-N coupling, 57 to 61 fF on O4. Fix: OP on one side of the stage's centre and ON on the
  other, the rails between them, risers 4 um apart: 30 fF and 3.4 fF of coupling; fmax 540.1
  (tt), 482.4 (ss_hot), 577.0 MHz (ff_cold) (`signoff run signoff/ring.toml`, commit aedd22c).
- The foot in a row of its own (commit b12ec9d): about 26 fF an output (O4 37 fF, its return
  wire to stage 1 and the shadow), fmax 580.9, 517.1, 622.6 MHz. The shadow then led by 5.04
  (tt) and 5.48 ps (ss_hot), outside +-5: its wire to its buffer was shorter than a stage's.
  Fix (commit 0dddbe2): the buffer's inputs where a stage's are; skew -3.9, -4.1, -3.6 ps.
- LVS lost the band-gate rails after a channel was reordered (the top level copied the rails'
  heights by hand); fix: the stage records its rails' heights and the top level reads them.
  LVS shorted the buffer's inner nets to VSS (a channel's last track on the next one's first);
  fix: that channel one track lower. Magic's via1 rule (via.5a) on stubs that ended flush with
  a via; fix: stubs run 0.04 um past it.
- range_high_extracted (>= 750 MHz at every corner), missed: 525.8 (tt), 469.9 (ss_hot), 574.5
  MHz (ff_cold) in the release run (make test, commit 406d36a; 580.9, 517.1, 622.6 MHz on the
  rejected reference candidate at commit 0dddbe2). Cause: the schematic carried 12 fF a stage
  output and no drain junctions (no AD/AS on its devices). At ss_hot, band 7 at the top of the
  window: the schematic with no wire loads 1229 MHz, the extracted netlist with its wiring
  removed 1010 MHz (the junctions, about 18 %), the whole extraction 483 MHz (one deck each on
  the extraction of commit aedd22c). The full-PLL benches keep the schematic with its
  floorplan wire loads until the ring meets its range drawn.
- range_high_extracted, attempt 1: a denser stage, the devices and sizes unchanged. Where the
  wiring sat (O2P's 26.3 fF, a copy of the layout with its risers cut, extracted): the pMOS
  drains 7.6 fF (3.5 inside the device strips), the nMOS drains 4.5, the latch and dummy gates
  about 5, the wire to the next stage about 6. Fixes, each extracted and run at ss_hot
  (`signoff sim signoff/ring.toml ring --corner ss_hot`): the pMOS drains by a via on each
  strip to one metal2 track across the row (496.7 MHz, commit c9ed273); the nMOS drains alike;
  the stage's pMOS in one shared n-well with one tap strip instead of a guard ring a device,
  the stage pitch 34 -> 21 um (543.0 MHz, commit 47acedc); the stage-to-stage metal4 beside the
  inputs' tracks, so the input risers are about 2 um, not 9 (556.3 MHz); O4's return 5 um
  from the ring's other metal4; the latch pMOS gates on two tracks under their row. Result
  (`signoff run signoff/ring.toml -j 3`, commit 3d55e61): O1 to O3 15 to 17 fF, O4 24 to 25
  fF, 1179 fF of wiring in all, 22320 um2, fmax 642.0 (tt), 569.6 (ss_hot), 706.2 MHz
  (ff_cold), fmin 237.7, 242.2, 227.3 MHz, shadow skew 2.00, 2.93, 1.34 ps, DRC and LVS clean.
  Failed on the way: via pads too close to the latch pMOS's gate contact (met1.2; fix: the
  track 0.3 um above the row's centre with its own pad); a riser that no longer reached its
  metal4 (metal3 area, via3 enclosure); at the 21 um pitch the buffer's devices overlapped the
  shadow's dummies (LVS lost O5P/O5N; fix: the buffer 5.5 um right); the shadow led stage 1 by
  4.73 to 4.87 ps at ss_hot when O5 carried 2 fF less than O1 (fix: the buffer's inputs where
  a stage's stand, O4's returns 5 um away); O4's return on metal5 raised O4 (metal5's 1.6 um
  minimum width) and was dropped. Analysis: over five ss_hot runs, 1/f fits f = 28360 MHz fF
  / (31.6 fF + Cw), Cw the mean wiring on O1 to O4 (18.2 fF now): 750 MHz wants about 6 fF and
  825 about 3, and about 6 fF of the rest lies inside the devices' strips. Layout alone will
  not reach the row; next: the ring sized for its drawn loads, then the loop refitted from
  the extracted oscillator gain.
- range_high_extracted, analysis for attempt 2 (the ring sized for its drawn loads; nothing
  drawn yet). On copies of the release drawing's extraction (commit 91b877e), one free-running
  point a deck as the ring bench's, ss_hot band 7 at the top of the window: the whole
  extraction 468.5 MHz, its wiring removed 926.4, its junctions removed 520.7, both 1154.0. The
  wiring is about half of the switched capacitance, so scaling every device by k tends to 926
  MHz (825 wants k near 8) and the power grows with it (legs and feet x2: 728.4 MHz, 5.46 mW at
  tt). The input pair's gate is the largest gate load: L 0.3 -> 0.15 alone gives 593.3 MHz.
  Proposed: the pairs, the dummies and the shadow buffer's inputs at L 0.15 (W 4; kept equal
  for the shadow's load), the tuning legs x1.4, the tracking legs x1.75, the band legs and the
  feet x2, the latch as it is. benches/ring.py on the scaled copy (the kit's models, the copy's
  junctions scaled with W): fmax 883.8 (ss_hot), 1031.3 (tt), 1219.2 MHz (ff_cold), fmin 330.8
  MHz at ff_cold, Kvco 134 to 256 MHz/V, kvco_ratio 1.18 to 1.29, overlap 38.4 % or more, 4.16
  mW at tt near 753 MHz. Costs: the supply gain about doubles (kvdd 106.4 MHz/V at ss_hot, 27.5
  before, band 7), Kvco at ff_cold up to 256 against the loop filter's 180 (the loop bench to
  run again), the pairs' flicker about 3 dB up, shadow skew -6.2 ps at ss_hot on the copy. The
  denser drawing (commit 3d55e61) leaves more margin; the sizing is to be drawn, extracted and
  run through the ring, ripple and loop benches.

### Benches: the time grid, the loop's counts, the main job (reviews R19, R27)
- The time grid (finding R19 of "Review of release 0.2 and the first drawn ring"): every
  transient that holds a free-running or locked ring ran a whole number of uniform steps a
  locked ring cycle (50, or 200 for jitter), which with REF's edges restarting the step sequence
  every period injection-locks the ring to the grid. Fix (commit 094a252): 50.37 and 200.37
  steps a cycle of N x 100 MHz in the ring, ripple, loop, model and agree benches
  (fit.ring_step, which refuses a whole number); the band fits and the phase-response curve on
  the step of the transistor runs at that N, the ripple bench's secant on its locked runs'
  200.37. Side by side at tt, old step against new:
  - One open-loop count of the loop bench (a scratch driver on benches/loop.py at commit
    7291c00, the same fits, alignment and CTRL, u = -0.8370 V, the line's zero at 50.37; only
    the transistor run's step changed): at 50 steps a cycle +0.055 fC a cycle and a mean
    correction of -9.5 ps, at 50.37 +0.010 fC and -8.1 ps. The 0.045 fC is 0.27 mV of CTRL on
    the line's 0.169 fC/mV.
  - The ripple bench (`signoff sim signoff/wacmd.toml ripple --corner tt`, commit 6ab92ce
    against the working tree of 094a252): added_pp_ps 6.820 -> 6.887, the quiet run's own TIE
    0.570 -> 0.816 ps pp, its lock point CTRL 0.72283 -> 0.72323 V, detune 14 -> 74 ppm; the
    free-running ring at 50 steps a cycle ran 748.339 MHz and at 50.37 748.516 MHz on the same
    CTRL (the 200 and 200.37 runs 751.571 and 751.579 MHz): at 50.1 steps a cycle the grid
    held the free ring 236 ppm slow, as the review's 300 ppm lock range says.
- The loop bench's alignment now places REF as well as RSTB (finding R27): REF's first edge
  is moved, within the ring's first two cycles, so that the first injection's fall comes the
  lock point before a rising crossing of stage 1, read on the shadow less its skew (the shadow
  follows stage 1 from its own first crossing, one ring cycle after the start, and is never
  shorted).
  Before, the first injection met the ring 145 to 179 ps from its lock point (`signoff sim
  signoff/wacmd.toml loop --corner C` on the working tree before commit 7291c00, with the
  alignment's first version, each first alignment run: tt -179.0 ps, ss_hot -177.7, ff_cold
  -145.2), and the counts waited out a pull-in of up to 14 cycles at
  ss_hot's beta of 0.2. Met on the way:
  - The error responds to REF's move with a slope of -1 to -2, not -1: near the lock point
    the pulse's kick on VRING moves the shadow's crossing too, and at tt a plain step
    alternated -4.2, +4.2, -4.2 ps for six runs (scratch driver, tt). Fix: a secant on the
    last two runs once REF moves by less than a quarter cycle.
  - The crossings read on a run's grid scatter by a few ps as REF moves (at tt 1.7 ps of REF
    moved the error from +3.1 to -4.2 ps): the placement is taken within 5 ps, not 2.
  - The shadow was first started low with stage 1 (.ic), so that it would cross with stage 1
    from the ring's first cycle: at ff_cold, N = 5, the whole PLL's operating point then
    failed at u and at u + 1 mV under signoff's ngspice settings, and the bench stopped
    (`signoff sim signoff/wacmd.toml loop --corner ff_cold`, working tree before commit
    7291c00); the same deck without the shadow's .ic converged. Fix: no .ic on the shadow,
    and the first injection on a crossing after the shadow's own first one.
- A count now starts only where its charge is steady (finding R27): the pump's charge a cycle
  over each period of the injections' pattern (2 REF cycles at N = 7.5), the count at the
  first window from 4 cycles after the pump wakes (and the shorter pull-in) whose least-squares
  line moves by at most 0.02 fC a REF cycle, at most 10 cycles later; each count prints its
  charges by period, a count with no steady window is printed and counted (row
  loop_count_steady). A first version asked the line's change over the whole window to stay
  within 0.02 fC: at ss_hot five of eight counts never met it (VRING and the ring's bias still
  creep at the end of a 20-cycle run: -0.776 to -0.804 fC over a count, 0.0035 fC a cycle),
  where the review's failing case moved 0.054 fC a cycle; the rate is what tells a pull-in
  from the slow creep.
- N = 5's counts at tt found no line (the same runs: "N = 5: no figure: the net charge does
  not fall as CTRL rises", slope +0.012 fC/mV): the injection's phase there wanders from cycle
  to cycle (the shadow's crossing 15 to 41 ps after INJ's fall, corrections -8 to -17 ps, a
  count's charge a cycle -0.19 to -0.77 fC: the curve is steep where the PFD's aim puts it,
  inj_offset_n5), and two counts 2.4 mV apart read -0.419 and -0.448 fC. Fix: N = 5's counts
  over 16 cycles and at least 5 mV apart.
- In the same runs the three closed runs' charges met +-0.1 fC a cycle at tt (+0.019, -0.053,
  +0.084) and ss_hot (+0.040, -0.043, -0.089), where the release run read up to 0.354; the
  closed runs at ss_hot still start 0.25 fC off for their first 3 periods (they keep their
  20 counted cycles).
- The whole PLL's operating point missed in many decks at ff_cold (loop and agree benches on
  commits 7291c00 to e21e77d: align, line and agree decks, often at u and u + 1 mV both, and
  the loop bench stopped). The ring's start-up kick holds O1P at 0 and O1N at VDD - 0.25 V
  during the operating point, and at ff_cold VRING sits 0.275 V under VDD: O1N is held above
  the ring's rail there. Scratch copies of the failed decks (signoff's ngspice settings):
  - Without the kick the operating point converged in every deck tried, but the ring need not
    run: from its balanced point, a pulse of 200 to 300 uA out of O1P (and into O1N) for 50 to
    100 ps left the tt count at u = -0.8355 V with no ring cycle (the differential chattering
    at two time steps from 3.4 ns on), as did O1P alone held at 0 (commit 92e9224 used the
    pulse; its loop bench at tt stopped there on a count with no DIV edge).
  - O1N at VDD - 0.3 or VDD - 0.4 V: the operating point still missed in three of four
    decks at ff_cold (tt ran).
  - O1P and O1N held 0.1 V apart about VRING/2: converged in three of four at ff_cold and
    the ring ran there, but left the same tt count stuck; 0.2 V apart (commit ff4f09a) missed
    at every nudge in the agree bench's first alignment at ff_cold.
  - gmin 1e-9, or more gmin or source steps: no help.
  Fix (the loop and agree benches, commit 1958999): the release's kick first; a deck
  whose operating point misses runs again with stage 1 held 0.1 V apart about mid-rail, then
  both at CTRL + 1, - 1 and + 2 mV; a run whose ring did not start (fewer than half the DIV
  edges due) is taken as one more miss. The release's unexplained misses at ff_cold (the
  third CPU redesign, below) were likely the held O1N.
- The agree bench first took its band fit from the model bench's CTRL sweep (finding R27's
  "reuses its own band fit"): that sweep steps CTRL through the window in one transient at
  the top band's step, and at tt its fit put 750 MHz where the ring on the loop's deck ran
  4777 ppm slow (`signoff sim signoff/wacmd.toml agree --corner tt`, the working tree before
  commit a0fce47); the injection-off run then started about 800 ppm off and settled in 581 ns
  against the model's 122 (79 %). Fix: the agree bench's own fit.fit_band, on the transistor
  runs' step, as before; the model's clock-to-DIV and the shadow's skew now come from it, so
  the agree bench runs no clock-to-DIV deck of its own.
- The settle run at all three corners ran 8 us with PRESET low and stopped on "the logic
  never left PRESET" (`signoff sim signoff/wacmd.toml loop --corner C --out
  /work/runs/loopF_C`, commit 1958999): ngspice's log read "mismatched XSPICE/co-simulator
  input counts: 5/0" and "output counts: 6/0", so the logic's co-simulation had no ports and
  drove nothing. Cause: ngspice lowercases the deck, the d_cosim model's sim_args too, and
  the compiled logic was named by its full path, which held a capital letter (the run
  folder's name): it named no file. Scratch copies: the same file by a path in lower case
  ran, by the capitalised one failed every time, by its name alone in the run's folder ran.
  Fix: the deck names the compiled logic relative to the run's folder (ngspice's working
  folder), and the settle run stops at 100 ns with an error when PRESET has not risen (the
  logic drives it high from its reset), not 8 us later.
- The agree bench on the new step (`signoff sim signoff/wacmd.toml agree --corner C`, tt,
  ss_hot, ff_cold): model_agreement 21.4 % (tt) and 22.1 % (ss_hot) on commit a0fce47,
  against 144.2 and 27.9 % in the release run. The injection-on run started at the ring's
  free-running CTRL, 8 mV from its injection-on equilibrium at tt (-0.8307 against
  -0.8364 V): its lock phase drifted 6 ps over the run and counted as settling. Fix (commit
  51e59d6): the loop bench's line of three open-loop counts gives the equilibrium and the
  run starts there: 14.6 % at tt (commit 851113e). The injection-off run's VRING crept up
  about 1 mV a us after the ring's start (scratch copy of the tt run with VRING saved: 1.5612
  V after the start, 1.5621 V 1 us later, the loop tracking it at +0.3 fC a cycle); its
  follower's gate now starts where the bias settles with the ring's current (a DC run of
  wacmd_bias with the fit's ring current as its load; commit 851113e): VRING flat within
  0.2 mV, the off run's error at tt 7.2 -> 2.0 %, its last 8 cycles' charge +0.283 -> +0.171
  fC. Still missed: ss_hot 23.4 % (injection off; the loop still in its tail 1 us after the
  step, +0.52 fC a cycle, its zero near 0.13 MHz) and ff_cold 71.5 % (injection off: DIV
  holds about 131 ps off REFD for ten cycles after the step while the pump delivers -2.5 fC
  a cycle, then recovers slowly; injection on 35.0 %); not traced further. The off run's
  charge row (agree_off_run_charge) is missed at every corner: +0.171, +0.520, -0.612 fC.
- A closed run at ss_hot read -101.45 ppm against 100 (`signoff sim signoff/wacmd.toml loop
  --corner ss_hot`, commit 61cb47a; 59 ppm on the working tree before commit 7291c00): its
  charge a period went -0.64, -0.47, -0.25, -0.05, +0.06 fC over the first five periods of
  its 20 counted cycles, a start transient counted as lock. Fix (commit 756a06c): a closed
  run's count starts once its charge is steady, as an open-loop count's (up to 10 cycles
  later).
- The clean-clone run (`.ci/run`, commit e9566ed) met lock at every corner (9.5, 57.9, 18.6
  ppm) but missed two rows that the release run had met:
  - spur at ff_cold, -31.70 dBc against -32, from the +13 ps run: it started 7.2 mV off its
    own equilibrium (its own charge +0.276 fC a cycle: by R9's rule it does not count). The
    equilibrium line's slope at ff_cold read 0.049 fC/mV (0.089 in the release run), from two
    counts 2.8 mV apart near the zero where the charge curve flattens, and the offset run's
    start, one count's charge over that slope, overshot. The 0 and -13 ps runs give -40.2
    and -38.1 dBc. Not mended: the offset runs want the line's local slope (a count each
    side of the offset's own zero); pending.
  - inj_replica_residual, -8.71 ps (tt) and -12.22 ps (ss_hot) against +-8 (-1.98 and -7.35
    in the release run): the aim bench's band fit now runs at 50.37 steps a cycle of N x 100
    MHz, 26.5 ps at N = 7.5 where it took 20 ps. A scratch run of the aim bench at tt with the
    fit back at 20 ps (`signoff sim signoff/wacmd.toml aim --corner tt`, a copy of commit
    9fd7d6a with that one change) gave -4.48 ps: clock-to-DIV 297.1 against 300.5 ps and the
    lock point -23.9 against -23.0 ps. So about 4 ps is clock-to-DIV timed on the coarser
    step, the rest the phase-response curve off the time grid. Not mended: the clock-to-DIV
    is to be timed on a finer step than the frequency it is fitted with; pending.
- `make loop` as a new user runs it (the issue's case: 21 min 43 s with no output after its
  first line, then exit 2 on missed rows, and no plot): benches/loop_job.py runs `signoff sim`
  with as many ngspice runs at once as the machine has cores, prints the bench's progress
  lines as they come (each with its CPU so far), then its figures, the rows it missed and the
  plot's path, and fails only when the bench did not run to its end.

### Junction areas (review R34)
- Commit e71bcb2 gave every MOS device of cells/ its AD, AS, PD and PS (the kit's symbol
  geometry; finding R34 of "Review of release 0.2 and the first drawn ring"). The block benches
  of the ring, bias, trk, lpf, obuf, cp, cppreset and startup ran again at each corner, one
  bench and corner at a time (`WACMD_NGSPICE_JOBS=2 signoff sim signoff/wacmd.toml BENCH
  --corner C --out build/sim/BENCH_C`, commit e71bcb2), against the clean-clone CI run at commit
  1412afc, the last before the junctions (its spec/BENCH/CORNER/command.log). What moved, tt /
  ss_hot / ff_cold:

  | Figure (row) | CI run at 1412afc | Run at e71bcb2 | Limit |
  |---|---|---|---|
  | ring fmax_mhz (range_high) | 941.0 / 847.7 / 1016.3 | 815.7 / **725.2** / 895.3 MHz | >= 750 |
  | ring fmin_mhz (range_low) | 388.1 / 402.6 / 358.7 | 332.5 / 339.8 / 312.6 MHz | <= 500 |
  | ring overlap_pct (band_overlap) | 53.09 / 49.65 / 57.28 | 53.12 / 49.72 / 57.20 % | >= 10 |
  | ring kvco, band 0 (ring_kvco_b0) | 197.0 / 169.4 / 219.8 | 170.9 / 145.1 / 193.6 MHz/V | 100 .. 300 |
  | ring kvco, band 7 (ring_kvco_b7) | 159.6 / 128.2 / 192.7 | 140.8 / 112.8 / 171.8 MHz/V | 100 .. 300 |
  | ring kvco_ratio | 1.235 / 1.321 / 1.140 | 1.214 / 1.286 / 1.129 | <= 1.5 |
  | ring ksupply, worst band (ring_ksupply_b*) | 68.6 / 95.0 / 105.0 | 64.8 / 81.9 / 97.0 MHz/V | +-150 |
  | ring settle_pct (ring_settle) | 0.0116 / 0.0090 / 0.0081 | 0.0151 / 0.0072 / 0.0154 % | <= 0.1 |
  | ring vtrk_range_pct (ring_vtrk_range, pending) | 4.42 / 3.92 / 5.25 | 4.52 / 4.01 / 5.31 % | >= 12 |
  | ring power_mw near 750 MHz (ring_power), its band | 3.06 b4 / 2.79 b5 / 3.37 b4 | 3.37 b6 / 3.08 b7 at 725 MHz / 3.70 b7 | <= 5 |
  | ring shadow skew, worst (ring_shadow_skew) | 2.63 / 2.96 / 2.56 | 2.53 / 2.86 / 2.52 ps | +-5 |
  | ring buf_delay_ps (shadow's buffer) | 182.4 / 202.2 / 168.3 | 190.0 / 219.2 / 170.9 ps | |
  | obuf duty_err_pct (obuf_duty) | 0.266 / 0.517 / 1.079 | 0.286 / 0.509 / 1.130 % | <= 5 |
  | obuf tpd_ps | 198.7 / 248.2 / 159.9 | 211.7 / 267.2 / 168.7 ps | |
  | obuf power_mw (obuf_power) | 0.451 / 0.411 / 0.498 | 0.483 / 0.444 / 0.528 mW | <= 2 |
  | obuf ripple_tie_pp_est_ps (obuf_ripple_share, stretch, missed before) | 5.80 / 7.57 / 4.03 | 6.29 / 8.31 / 4.34 ps | <= 2 |
  | bias startup_settle_us | 0.2105 / 0.2035 / 0.1945 | 0.2105 / 0.2025 / 0.1945 us | |
  | bias startup_iref_us (bias_startup_iref) | 0.831 / 0.833 / 0.812 | 0.836 / 0.839 / 0.817 us | <= 1.5 |
  | bias iref_en_ns (bias_iref_enable) | 0.120 / 0.156 / 0.100 | 0.121 / 0.156 / 0.100 ns | <= 500 |
  | bias startup_error_mv (bias_startup_error) | 0.069 / 0.163 / 0.039 | 0.072 / 0.056 / 0.040 mV | <= 5 |
  | bias release_dev_mv (bias_release) | 0.659 / 0.688 / 0.639 | 0.561 / 0.613 / 0.581 mV | <= 5 |
  | bias iref_ripple_pct | 0.350 / 0.320 / 0.371 | 0.557 / 0.520 / 0.571 % | |
  | startup f_settled_mhz (band 4, the window's centre) | 705.4 / 658.3 / 731.1 | 611.0 / 562.0 / 643.8 MHz | |
  | startup count_error_pct (startup_count) | 0.043 / 0.040 / 0.010 | 0.037 / 0.006 / 0.041 % | <= 1 |
  | trk flag_delay_ns (trk_flag_delay) | 4.31 / 5.09 / 3.66 | 5.59 / 6.71 / 4.59 ns | <= 10 |

  The ring's bands, fmin .. fmax over the control window (ring_tuning.csv of each run, MHz):

  | Band | tt, 1412afc | tt, e71bcb2 | ss_hot, 1412afc | ss_hot, e71bcb2 | ff_cold, 1412afc | ff_cold, e71bcb2 |
  |---|---|---|---|---|---|---|
  | 0 | 388.1 .. 539.8 | 332.5 .. 464.2 | 402.6 .. 523.3 | 339.8 .. 443.1 | 358.7 .. 542.2 | 312.6 .. 474.3 |
  | 1 | 455.1 .. 602.8 | 390.3 .. 519.0 | 457.6 .. 574.0 | 386.7 .. 486.6 | 433.6 .. 616.4 | 378.3 .. 539.9 |
  | 2 | 523.7 .. 667.1 | 450.2 .. 574.9 | 515.8 .. 627.6 | 436.5 .. 532.8 | 510.0 .. 690.8 | 446.1 .. 605.6 |
  | 3 | 587.6 .. 726.5 | 505.7 .. 626.8 | 567.2 .. 674.7 | 480.8 .. 573.6 | 585.5 .. 762.4 | 512.6 .. 669.3 |
  | 4 | 640.8 .. 776.2 | 551.7 .. 670.2 | 615.5 .. 719.1 | 522.3 .. 612.1 | 642.6 .. 816.1 | 563.0 .. 716.8 |
  | 5 | 701.5 .. 831.9 | 604.9 .. 719.3 | 663.3 .. 762.5 | 563.7 .. 650.0 | 715.8 .. 884.4 | 627.8 .. 777.6 |
  | 6 | 762.7 .. 888.7 | 658.6 .. 769.2 | 713.2 .. 807.8 | 607.1 .. 689.7 | 787.8 .. 951.5 | 691.7 .. 837.2 |
  | 7 | 819.9 .. 941.0 | 708.9 .. 815.7 | 757.7 .. 847.7 | 646.0 .. 725.2 | 857.7 .. 1016.3 | 754.0 .. 895.3 |

  Every band slowed by 13.3 to 14.3 % (tt), 14.5 to 15.6 % (ss_hot), 11.9 to 12.9 % (ff_cold),
  and Kvco with it (10.8 to 14.4 %): the drains' junctions load every stage output. The
  overlap, which is a ratio, stayed. The ring draws about 10 % more from VRING at the band
  that now gives 750 MHz (ring_current_ma 1.955 -> 2.162 mA at tt). The buffer is 5 to 8 %
  slower and its duty error moved by at most 0.05 points (1.13 % at ff_cold against 5), so it
  was not resized. The trk's flag delay is 26 to 32 % longer. The bias's start-up times moved by
  under 1 %, and its drops, IREF, rejection and power by under 0.2 %. lpf (no MOS device), cp
  and cppreset moved by under 1 %, apart from figures near zero (the pump's tri-state and NZ
  leakage at ss_hot, 3.16 -> 3.33 and 3.16 -> 3.34 nA against 10; the presets' spread, a few
  uV).
- Rows the junctions now miss: range_high at ss_hot, 725.2 MHz against 750 (847.7 in the CI
  run at 1412afc); tt (815.7) and ff_cold (895.3) still meet it. No band reaches 750 MHz at
  ss_hot any more (band 7 tops out at 725.2), so the loop has no band for N = 7.5 there until
  the ring is redesigned; the review's 825 MHz at ss_hot (finding F12) is missed as well. Every other row of these benches
  met before is still met; ring_vtrk_range and the stretch row obuf_ripple_share were missed
  before and still are. Not mended here (the ring is redesigned for its loads in a later
  issue, review R22); range_high is pending. The whole-PLL benches (loop, ripple, model,
  agree) and the inj, aim, div, pfd, pfdcp and cpdum benches were not run here; the ring's Kvco, 10.8 to
  14.4 % lower, moves the loop's bandwidth with it.
### Logic and model: the PFD's release and the relock (reviews R23, R26, R29, R30)
- The model's PHERR read better than the transistors': it sampled UP OR DN pherr_window after
  each pulse, while the drawn PFD's window was clocked by NOR(REFD, DIV) and went blind when one
  input rose while the other was high (R23, in "Review of release 0.2 and the first drawn
  ring"); and RSTB never reached the model's PFD, so a REFD while RSTB held DIV low set UP
  until DIV's first edge (R29). Fix (model, commit 4dfb6d4), the window contract the PFD is
  being built to: a pulse sets the window's latch, PHERR takes UP OR DN pherr_window after the
  pulse's start and holds it to the next sample, RSTB low clears UP, DN and the latch and sets
  PHERR; RSTB reaches the divider and the PFD 50 ps after REFD (rstb_after_refd), and DIV's
  first edge comes one whole count (D half-cycles) after the first CKP rise after it
  (div_first_half). pytest: DIV 1 % slow and fast against REFD for 120 cycles at D = 10 and
  13, every pulse read right; 16 release phases, the release's REFD ignored.
- The release as it was: the RTL of e71bcb2 around that model set to the divider of e71bcb2
  (DIV on the third CKP rise, div_first_half 4) and RSTB at the REF edge (a scratch copy, the
  same cocotb case test_model_release_phase): DIV's first edge 2.43 to 5.78 ns behind REFD
  over 16 phases at N = 5, 6.5 and 7.5 and every corner, all 144 past a ring cycle (R23's 3.4 to
  5.5 ns). With the logic and model of 4dfb6d4 (the logic bench, `signoff sim
  signoff/wacmd.toml logic --out build/sim/logic`, commit 4dfb6d4): +0.21 to +2.22 ns, a lag
  in every phase, none past a ring cycle plus clock-to-DIV, RSTB's 50 ps and the synchroniser's
  window; 24 of 144 phases past a ring cycle itself, by at most 0.24 ns (the review's bound:
  a listed miss, row logic_misses). Cause: DIV's first edge lags REFD by the first shadow
  crossing's distance after RSTB (0 to a ring cycle), plus clock-to-DIV, plus RSTB's lag after
  REFD, so the lags span one ring cycle from about 0.2 to 0.3 ns. Not mended, with two reasons
  recorded: DIV's first edge one selected clock edge earlier (D - 2 half-cycles; a scratch
  copy of the working tree before 4dfb6d4) gives -1.87 to +0.22 ns, none past a ring cycle, but reads mostly
  as an advance, where the architecture's release asks for a short lag; and with RSTB 0.2 ns ahead
  of REFD instead of 50 ps behind it (the logic's flip-flop alone gives RSTB 0.20 to 0.64 ns
  after REF, the kit's dfrtp_1 clock-to-Q, against REFD's 0.37 to 0.56 ns) the D - 2 count's
  first pulse reads 8.0 to 10.0 ns, R29's slipped pairing, while the whole count's reads 9.9
  to 12.0 ns, a REFD-to-first-DIV pulse that CP_EN, low until DIV's first edge, keeps off the
  filter. Either way RSTB must reach the PFD after REFD: the PFD's and divider's side.
- The relock before (R26): any accepted CFG write relocked in PLL_ACQ in the same band with an
  RSTB pulse and VTRK walking to mid-range, and crossed bands one flag step at a time. The
  logic bench's 5 -> 6.5 case (test_model_n5_to_n65, `python3 tests/logic/run.py`, commit
  e71bcb2): 9.08 (tt), 9.75 (ss_hot), 7.62 us (ff_cold). Fix (RTL, commit 4dfb6d4): a change
  of D counts once at the new D in the band in use (CTRL preset, VTRK held), steps the band by
  the count's error over the counts per band that the last full search measured, then PLL_ACQ
  with the release; a change of the mode alone relocks with the divider running and no RSTB
  pulse. The same case: 3.02, 4.57, 2.64 us (the logic bench, commit 4dfb6d4).
- The band step from the recount's pair alone (the kept band and its upper neighbour) read 2 to
  3 counts a band, each count within one, and mispredicted: on test_cfg_pairs_locked's 40 MHz
  bands 39 of 120 relocks landed on the nearest centre and 4 two bands off (a step read as 1
  count; `python3 tests/logic/run.py --tests test_cfg_pairs_locked`, working tree before
  4dfb6d4). Fix: the search's first count (band 4) against the recount farther from it, over
  the 1 to 4 bands between them: 99 of 120 on the nearest centre, the rest one band off (the
  logic bench, commit 4dfb6d4). The step, a rounded division worked out one subtraction a
  cycle (1 to 8 cycles), and the rest of the release took the synthesis from 858 cells,
  9172.5 um2 (design notes, Release 0.2, "Logic") to 1627 cells, 14823 um2; the division done
  at once took 1631 cells on the recount's pair alone (a scratch synthesis).
- relock_time (stretch, 3 us) on the model bench at 4dfb6d4 (`WACMD_NGSPICE_JOBS=2 signoff sim
  signoff/wacmd.toml model --corner C --out build/sim/model_C`): tt 5.52 us (5 -> 6.5, the
  predicted band one off: one flag step; the chain 2.92 to 5.52, VTRK at either end of its
  range 3.36 to 4.86), ff_cold 3.05 us (the chain 1.88 to 3.05, VTRK 2.45 to 2.92). Each relock
  is 0.47 to 0.52 us of count and step, 0.17 us of INJ_ON, and 1.24 to 4.87 us of PLL_ACQ: the
  acquisition from the window's centre, 1.2 to 4.2 us with no band step, is what misses. At ss_hot
  the model bench stops at this commit ("the band never reaches 750.0 MHz": the ring's top band
  with the junctions of e71bcb2 does not reach N = 7.5's 750 MHz); the same cocotb case
  around the model bench's ss_hot parameters of the CI run at 1412afc (their div_first_rise
  key dropped, the release as at 4dfb6d4; `python3 tests/logic/run.py --modules
  cocotb_model_bench` with WACMD_MODEL_PARAMS, commit 4dfb6d4): 4.25 us (5 -> 7.5 with VTRK at
  its top), the chain 2.20 to 3.76. VTRK moved at most 12 mV from its end through any of these
  relocks (it walked to mid-range before).
- No LOCKED cycle with DIV more than 1 ns off REFD: 90 locks from reset (every N and corner, 5
  seeds) and 21 changes of N (the chain at each corner), locked_off_cycles 0 (the logic bench,
  commit 4dfb6d4). The RTL of e71bcb2 around the same model gives 0 too (the scratch copy
  above): R23's off-REFD locks came from the blind window, which the model no longer has.
- The logic bench read no failure message (cocotb writes it as error_msg): every failure
  printed "failed". Fix: tests/logic/run.py reads error_msg, the first line printed.
### wacmd_pfd: the junctions, the window from the PFD's pulse, RSTB (reviews R34, R23, R29)
Runs: the clean-clone CI run at commit 1412afc (before the junctions); "junctions" is
`WACMD_NGSPICE_JOBS=2 signoff sim signoff/wacmd.toml BENCH --corner C -j 2` for BENCH = pfd,
cpdum, pfdcp at each corner C on a copy of commit e71bcb2 (the junctions alone); "redesign" is
the same command on commit c7e44e9. pfdcp: mean and mean +- 3 sigma of its 30 samples.

| Figure (corner) | CI, 1412afc | junctions, e71bcb2 | redesign, c7e44e9 |
|---|---|---|---|
| reset_ps (tt / ss_hot / ff_cold) | 101.4 / 130.4 / 77.4 | 115.0 / 150.9 / 86.2 | 105.8 / 140.5 / 77.7 |
| pherr_threshold_ps | 235 / 315 / 165 | 235 / 325 / 165 | 225 / 325 / 175 |
| power_mw (tt) | 0.0542 | 0.0622 | 0.0637 |
| charge_gain_ua (pfd bench) | 25.0 / 33.1 / 22.7 | 22.7 / 28.1 / 21.2 | 24.0 / 29.8 / 23.3 |
| deadzone_ps, nonmonotonic_count | 0, 0 at each | 0, 0 at each | 0, 0 at each |
| static error mean, tt | 3.2 (-14.5...20.9) | 1.6 (-20.0...23.2) | 2.0 (-21.6...25.6) |
| static error mean, ss_hot | 2.7 (-17.3...22.7) | -0.9 (-24.6...22.8) | 1.0 (-25.3...27.2) |
| static error mean, ff_cold | 5.4 (-9.9...20.8) | 5.1 (-13.4...23.5) | 5.3 (-16.3...26.8) |
| cpdum dum_error_mv | 4.27 / 5.53 / 3.11 | 4.24 / 5.20 / 3.10 | 4.24 / 5.21 / 3.09 |
| pherr_slip_fail_count (of 390 judged) | no case | no case | 0 / 0 / 0 |
| rstb_longest_pulse_ns, rstb_fail_count | no port | no port | 0.415, 0 / 0.452, 0 / 0.386, 0 |

- The junctions alone lengthened the reset by 11-16 % (ss_hot 150.9 ps, over the row's 150),
  raised the PFD's power 15 % at tt, widened the static error's sigma from 5.9 to 7.2 ps (tt;
  6.7 to 7.9 ss_hot, 5.1 to 6.2 ff_cold) and lowered the charge's slope; the threshold moved
  10 ps at ss_hot only, the dummy node's error by at most 0.33 mV.
- pfd_reset_width at ss_hot (junctions, 150.9 ps). Cause: the reset runs RST up, A down, B up,
  and each of those nodes now carries its devices' drain junctions, B the most (its 4 um
  pull-up). Attempts (scratch decks of the pfd bench's zero-offset pairs, nodes probed): RST's
  series pull-ups 4 to 5.5 um gave 136 ps, but the charge's slope at +-25 ps (pfdcp's pairs,
  tt, no mismatch) rose from 27 to 43 uA and its zero from 0.7 to 2.6 ps: a faster RST ends
  the two sides before the late side has settled (the R5 effect); rejected. The output
  inverters' nMOS 1 to 1.5 um gave 137 ps and moved the zero to 2.0 ps (UP against UPB);
  rejected. Fix: B's pull-up (XUB1, XDB1) 4 to 6 um: 140 ps at ss_hot, slope 29.9 uA, zero
  0.75 ps.
- The window (R23). The old sample clock, NOR(REF, FB) through the line, has no edge when one
  input rises while the other is high. Now UP OR DN sets a latch of the flip-flops' own kind,
  its edge runs through the line to CK, the flip-flop samples UP OR DN, and CK clears the latch,
  which sets again only on the next rise from both low (doc/blocks.md). First cut, the old
  five-inverter line from the latch: PHERR never set between 110 and 350 ps at tt (the pfd
  bench's error): the latch and UP OR DN add four gate delays; CK came 571 ps after UP OR DN
  rose (threshold about 350 ps). Three inverters with 0.35 um channels: 100-140 ps (tt); with
  0.5 um channels in the last two: 220-240 / 320-340 / 160-180 ps (tt / ss_hot / ff_cold,
  scratch sweeps at 20 ps steps), and 234 / 338 / 178 ps after B's 6 um pull-up (4 ps steps;
  a shorter reset shortens the pulse). The second stage's nMOS 0.42 to 0.46 um centred it in
  the row's 150-350 ps: 230 / 322 / 174 ps (0.5 um: 226 / 312 / 170).
- The slip case's first decks (each PFD with its pump, steps of at most 10 ps) took 5.5 CPU-
  minutes each at tt, four decks a corner. The pump left out for capacitors standing for its
  input gates and steps of up to 50 ps: 35-40 s a deck, the same judgement as 10 ps steps at
  tt, D = 10 (0 failures, 97 and 98 pulses judged, 2 each not). The whole pfd bench now takes
  2 min 23 s of user time at tt (77 s on two cores) against 46 s at e71bcb2 (`time signoff
  sim signoff/wacmd.toml pfd --corner tt`).
- The case finds R23 in the old cell: e71bcb2's wacmd_pfd (RSTB added as an unused port) in
  the slip decks at ff_cold, judged against 165 ps: 59, 60, 68 and 60 failures of 98 judged
  pulses (D = 10 slow and fast, D = 13 slow and fast; scratch run on the bench's decks).
- RSTB: UP clears 0.34 / 0.44 / 0.26 ns after RSTB falls (tt / ss_hot / ff_cold, the
  redesign's RSTB runs), PHERR rises after 0.14 / 0.17 / 0.11 ns: RSTB pulls RST up through a
  min-size pMOS, kept small so as not to load the reset node; the logic holds RSTB low for
  whole REF cycles, so the bench's check starts 1 ns after the fall.
- The PFD's own wrap near a period (scratch, ss_hot, the bench's slip deck with DIV 0.2 %
  slow from REF ahead by 9.15 ns): from REF ahead by about 9.29 ns, A's precharge (two min pMOS
  in series) is not done when the next REF edge comes, so UP starts late (0.64 ns at 9.33 ns),
  and at 9.35 ns the edge is lost: the PFD reads FB leading by 0.63 ns instead, still beyond
  the window (PHERR 1 throughout, one sample a pulse). B's 6 um pull-up loads A and brought
  the wrap in from about 9.45 ns (a variant with RST's pull-ups at 5.5 um and B's at 4 um).
  Not changed: PHERR reads right across it, as long as the reset and A's precharge outlast
  the window. In the redesign's 1 % runs the longest pulses judged were 9.26-9.44 ns at
  ss_hot (9.46-9.65 tt, 9.65 ff_cold), the shortest gap between pulses 692 ps (519 tt, 399
  ff_cold).
- pfdcp_3sigma stays missed (pending). A sample's mismatch draws are not tied to the devices:
  one unconnected device added at the head of e71bcb2's wacmd_pfd moved the first six samples'
  static errors at tt from 11.8, 5.8, -1.2, -2.2, 6.9, -5.3 to 12.9, 8.3, -4.2, -3.1, -9.3,
  4.5 ps (scratch, `--samples 6`), so the 30-sample spreads above move by more than the design
  does. With 100 samples (`signoff sim
  signoff/wacmd.toml pfdcp --corner C -j 2 --samples 100`), junctions (e71bcb2) against the
  redesign (c7e44e9): tt -23.5...23.6 (sigma 7.86) against -20.9...21.7 (7.10); ss_hot
  -28.1...23.0 (8.52) against -25.4...22.7 (8.03); ff_cold -16.1...24.6 (6.78) against
  -14.8...23.9 (6.44): the window and the reset's fix do not widen it.
- Not rerun here: the loop and agree benches. Their whole-PLL decks hold the PFD cleared until
  their RSTB rises (before, a REF edge before the divider's release could leave a stale UP).
### wacmd_pfd: the release after REFD (review R29)

- What failed: the logic releases RSTB from a REF-clocked flip-flop, 0.20-0.64 ns after REF
  (dfrtp_1's clock-to-Q over corners), and REFD rises 0.37-0.56 ns after REF, so RSTB can come before
  REFD by up to 0.36 ns. At commit c7e44e9 RSTB drove the PFD's reset directly (RST fell
  0.031 ns after RSTB's rise at tt), so a REFD that came after it set UP until DIV's first edge.
  A scratch run of the new RSTB-early case on a copy of c7e44e9 with the new pfd bench (its
  rstb_early_run at tt, RSTB leading REFD by 0.2, 0.3, 0.5 and 1.0 ns) passed at 0.2 and 0.3 ns
  (A had not charged before REFD) but held a 10.6 ns UP at 0.5 and 1.0 ns.
- Fix: RSTB drives only a release section; the rest of the PFD takes RSTD = RSTB AND RD2, RD2
  being RSTB through two inverters whose release edge goes through a min-W, 2.5 um device
  (stage 1's nMOS, stage 2's pMOS, whose gate is stage 1's load). RSTD falls one NAND and one
  inverter after RSTB (75-120 ps over corners in a scratch deck); PHERR stays high while RSTD is
  low. Channel length tried in a scratch deck (RSTB's rise to RST's fall, ff_cold/tt/ss_hot):
  2 um 0.92/1.36/2.11 ns, 2.5 um 1.23/1.83/2.77 ns (kept), 3 um 1.59/2.36/3.52 ns.
- The pfd bench gained two decks, RSTB 0.2 and 0.5 ns before a REFD edge, DIV's first edge a
  REF period later 0.3 ns before or 0.5 ns after the next REFD, and the row pfd_release_delay
  (0.72-4 ns). `signoff sim signoff/wacmd.toml pfd --corner C --out build/sim/pfd_C`
  (WACMD_NGSPICE_JOBS=2; ss_hot and ff_cold on commit 65fc4d0, tt on c7ae98f, which only moves
  the section to the end of the cell): release_delay_ns 1.231 (ff_cold), 1.827 (tt), 2.766
  (ss_hot); rstb_early_longest_pulse_ns 0.573, 0.599, 0.632; rstb_fail_count 0 at each;
  rstb_longest_pulse_ns 0.386, 0.415, 0.452; the other rows as before (tt: every figure within
  0.01 of the copy of c7e44e9 but the release delay).
- Static error: `signoff sim signoff/wacmd.toml pfdcp --corner tt` gave 3 sigma 25.61 ps on
  c7e44e9 and 21.41 ps on c7ae98f. The move is the mismatch draws, not the circuit: c7e44e9's
  cell with the same twelve devices appended, driving nothing, gave 21.41 ps (21.40797 against
  21.40767), and the pfd bench's nominal charge gain is 24.048 against 24.047 uA. Any device
  added to the PFD reshuffles the 30 samples; pfdcp_3sigma stays pending. On c7ae98f the same
  command gave 3 sigma -23.10 ps at ss_hot and 22.64 ps at ff_cold (no run of c7e44e9 there).
### wacmd_div and wacmd_inj: the select latches (review R25) and what the junctions moved (R34)
Runs named below: the clean-clone CI run at commit 1412afc (before the junctions); `signoff
sim signoff/wacmd.toml BENCH --corner C` at commit e71bcb2 (the junctions alone); the same
with the div bench of commit 481651a on the cells of e71bcb2 (the new overlap cases, the old
divider); the same at commit 7ac3958 (the new divider and replica: div, inj, aim) and 84667df
(div, the bench's final form; its cells are 7ac3958's). Figures tt / ss_hot / ff_cold.
- R25's failing case, shown on the old divider (div bench of 481651a, cells of e71bcb2,
  ff_cold): CKP and CKN ideal, each high for half a period plus the overlap and low for half of
  1.1 x the fastest band's period (985.2 MHz): at 0.2 ns (706.7 MHz) every odd D counts right;
  at 0.4 ns (551.0 MHz) and 0.6 ns (451.5 MHz) D = 11 counts 9 half-cycles, 13 counts 11 and
  15 counts 13 on every DIV period (overlap_miscounts = 56). On the ring's own clocks
  div_count_ring = 3 at band 0, CTRL = 0.4 V (312.3 MHz with the junctions; SHP and SHN both
  above VRING/2 for 375 ps after each rise), while band 0 at the window's centre (408.4 MHz,
  263 ps) and band 1 at CTRL = 0.4 V (378.5 MHz, 292 ps) counted right at every D. Cause
  (the review's): the closed SELN latch's nMOS half took its clock from CKP, so while both
  clocks were high it pulled LN down and the swap came a cycle early.
- Fix (7ac3958): each select latch clocked from its own clock alone, the SELP latch from CKP
  and CKPB = NOT CKP, the SELN latch from CKN and CKNB, each inverter n and p W = 0.42 beside
  its latch. With it (84667df): overlap_miscounts 0 at every corner (0.6 ns at 432.2 / 407.7 /
  451.5 MHz), div_count_ring 0 at every corner (ff_cold no longer pending), div_count_ring_low
  0 (every odd D on band 0's centre and band 1 at CTRL = 0.4 V, two DIV periods each),
  div_count 0, div_lockup 0 of 60, div_tdiv_spread 1.05 / 1.60 / 0.93 ps, div_edge 48.1 /
  56.4 / 42.5 ps, power 0.233 mW at tt (0.223 before: the two inverters).
- The inverters' gates replace, on each clock, the two the other latch put there (n 0.42,
  p 0.42), but with the inverter's output swinging against its input each clock's load on the
  ring's shadow grew 0.38-0.39 fF: CKP 6.49 -> 6.87 fF (tt), 6.49 -> 6.87 (ss_hot), 6.62 ->
  7.01 (ff_cold), CKN alike (by hand: a deck of ideal 750 MHz complementary clocks into the
  divider at D = 15 through 0 V sources, the charge over each rising edge over VRING, on the
  div bench's corner headers; the bench now prints it from its 750 MHz run: ckp_load_ff 6.88 /
  6.86 / 7.04, ckn_load_ff 6.91 / 6.89 / 7.07 at 84667df). The clock-to-DIV from the ring's
  shadow (band 7, D = 15) moved 203.7 -> 204.6 / 268.9 -> 269.8 / 157.2 -> 158.0 ps, from
  ideal clocks (750 MHz) +0.1 to +0.3 ps.
- The injector's replica loads (XLD1 to XLD6 on SHR, twice the divider's CKP gates): with the
  old XLD4 and XLD5 (tied dummies for the SELN latch's two CKP devices) turned into twice the
  CKPB inverter (n and p 0.84, its output loaded as CKPB), the replica's loads grew only 0.26
  fF (9.65 -> 9.91 fF at tt, same deck on the XLD devices alone), against twice the divider's
  0.38: the old dummies had counted the latch's stacked devices fully. Sized to n and p 1.03:
  9.65 -> 10.41 / 9.80 -> 10.55 / 9.70 -> 10.47 fF, +0.76 / +0.75 / +0.77 against twice the
  divider's +0.76 / +0.77 / +0.78. What it gives in the aim bench (inj_replica_residual):
  -17.22 / none / -17.95 ps at e71bcb2; the new divider with the old replica -18.50 / none /
  -19.47 (a copy of 7ac3958 with e71bcb2's wacmd_inj); with the rebalanced replica -17.22 /
  none / -18.40 (7ac3958): the replica follows the divider's new load within 0.5 ps. Still
  missed (pending with these figures): see the junctions below. Found while counting: XOX16's
  gate (the output gate's pull-up on CKP) stands twice in the replica (XLD6 and XRX4) and
  XLP7's (the SELP keeper's clock nMOS on CKP) not at all; left, as the replica's sizes are
  set by its aim as a whole.
- What the junctions moved (CI run at 1412afc against e71bcb2): the ring's fastest band (band
  7, CTRL = VRING - 0.4) 941.7 -> 816.1 / 848.4 -> 725.6 / 1016.9 -> 895.7 MHz; the divider's
  clock-to-DIV at 750 MHz 163.3 -> 186.8 / 210.7 -> 248.0 / 131.0 -> 146.2 ps, power 0.194 ->
  0.223 mW (tt), DIV's rise 44.8 -> 48.2 / 51.8 -> 56.4 / 39.9 -> 42.5 ps; the divider's CKP
  load 6.44 -> 6.49 / 6.39 -> 6.49 / 6.53 -> 6.62 fF (the deck above on 1412afc's cell); the
  replica's XLD loads not at all (9.65 / 9.80 / 9.70 fF: tied devices). The divider's margin
  at the fastest band (`python3 benches/div.py --margin`, by hand with signoff's variables set
  as a `signoff sim` run of the div bench sets them, the cells of each commit concatenated;
  the highest rate at which every D counts, over the fastest band): 2.28 / 1.52 / 2.21 x
  (2152 / 1291 / 2251 MHz) at 1412afc, 2.05 / 1.52 / 2.25 x (1673 / 1104 / 2015 MHz) at
  e71bcb2, 2.05 / 1.80 / 2.25 x (1673 / 1301 / 2015 MHz) with the new divider (84667df), so
  1.1 x holds with room at every corner. At ss_hot the old divider's limit is a swap a cycle
  late (D = 15 counts 17 half-cycles every other period at 1110.7 MHz); the new one counts
  there and is held at 1.80 x by the bench's own guard (clock-to-DIV over 0.45 of a cycle),
  not by a miscount. The injector (inj bench): width 114.4 -> 118.9 / 134.6 -> 141.3 / 93.6 ->
  96.7 ps (80 to 150 met), REFD after INJ's fall 250.7 -> 283.9 / 329.9 -> 380.8 / 188.5 ->
  209.4 ps, trim step 7.32 -> 7.52 / 9.71 -> 9.97 / 5.11 -> 5.24 ps, power 0.082 -> 0.094 mW
  (tt); at 7ac3958 the same but REFD's delay +1.2 / +1.5 / +1.0 ps (the replica's new load).
  The aim (inj_replica_residual) -8.71 / -12.22 / -6.90 -> -17.22 / none / -17.95 ps: clock-
  to-DIV from stage 1's crossing +49.8 ps (tt) and +30.0 ps (ff_cold), REFD after INJ's fall
  only +35.1 and +24.6, the lock point -6.2 and +5.7 ps; at ss_hot the bench stops ("the fitted
  band never reaches 750.0 MHz": with the junctions no band reaches 750 MHz at the window's
  top there), and at tt it now picks band 7 (band 5 before). Not mended here: the replica is
  to be set again on the ring resized for its loads (review R22); pending.
- INJ-to-REFD mismatch with the rebalanced replica (`signoff sim signoff/wacmd.toml inj_mm
  --corner tt -j 2`, commit 5eef110, cells of 7ac3958): sigma 1.28 ps over 30 samples (1.44 in
  the CI run at 1412afc; row 2.33), width 113.8 to 122.8 ps (109.6 to 118.1).
- The div bench's new cases cost: one corner ran 3 min 9 s at e71bcb2 and 4 min 47 s at
  84667df (two ngspice runs at a time; the low bands' ring-clock decks about 70 s each at odd
  D only, where they first ran every D for 134 and 144 s at tt, and the three overlap decks
  93 s), about 10 CPU-minutes more over the three corners (cpu-budget pending).
### wacmd_div: the first edge after a release (review R29)

- What failed: DIV's first rising edge came on the third CK rise after RSTB rose, 4 half-cycles
  of the ring after the first selected clock rise at every D (the counter's reset state 0000
  reaches 1100 in two CK rises and DIV is set on the next), 2.4-6.2 ns after it; a release
  made just after a REFD then gives the PFD a long lag that it reads for many cycles.
  The old divider's release, measured by the new release case (a scratch copy of commit
  039b875 with cells/wacmd_div.spice from commit 84667df, the bench's NF `.ic` and its
  first-period error checks taken out so that it runs to its figures; `signoff sim
  signoff/wacmd.toml div --corner tt --out build/sim/div_tt_old`): div_first_dD = 4 at every
  D, its second edge at 4 + D half-cycles, div_first_period_err = 11 (the row missed),
  div_first_ns = 2.854, div_first_from_rstb_ns = 3.162; from the first selected clock rise to
  DIV's first edge 2.419 ns at 1.1 x the fastest band, 4.203 ns at 500 MHz, 2.650 ns (band 7)
  and 6.225 ns (band 0) on the ring's shadow.
- Cause: the reset state sits two CK rises from 1100 in the count; and at odd D nothing swaps
  the clocks before the first DIV edge, so even a reset state a whole count from 1100 gives
  D - 1 half-cycles.
- Fix (commit 039b875): RSTB sets the counter to a state outside the count whose path reaches
  1100 in D/2 CK rises, so that DIV rises on the (D/2 + 1)-th: 1101 at /5, 0100 at /6 and /7
  (no one state does it at all three moduli: a table of every state's rises to 1100 gave
  6 / 6 / 7 for 1101 and 5 / 7 / 8 for 0100, against 6 / 7 / 8 wanted). So q1 = q4 = NOT D2,
  q2 = 1, q3 = 0 in reset: F1's and F4's reset became a series pair each way on D2 / D2B,
  F2's an RSTB pMOS. At odd D a flag NF (cleared by RSTB, set by the first CK rise when
  D0 = 1) and WE = WANT XOR NF into the selector swap the clocks at the first CK rise as at a
  DIV edge. The transitions of the count are unchanged, so every unused state returns as
  before (R17); RSTB still clears DIV, WANT and the selects at once.
- A first try failed at every odd D (intervals of D - 1 half-cycles, no swap at all, and
  D + 1 for the first period at even D at 1.1 x the fastest band): its internal nodes `nfb`
  and `web` were the same nodes as NFB and WEB (SPICE names are not case-sensitive), so NFB
  fell as soon as RSTB rose and WEB was tied low through NF. Renamed (nfs1, nfs2, wen1, wen2,
  wep) before the commit.
- Result (`signoff sim signoff/wacmd.toml div --corner C --out build/sim/div_C`, commit
  039b875; the tt run on the working tree before that commit, with the same cell and bench):
  every div row met at tt, ss_hot and ff_cold; div_first_period_err = 0 and div_first_dD = D
  at every D and corner, DIV's second edge 2D half-cycles from the first selected clock rise
  in every run from reset. div_first_ns (D = 15 at 750 MHz) 10.187 / 10.249 / 10.146 ns,
  div_first_from_rstb_ns 10.495 / 10.557 / 10.455 ns (tt / ss_hot / ff_cold). Beside the old
  divider at tt (the scratch run above): power_mw 0.2326 -> 0.2375, tdiv_ps 186.89 -> 186.95,
  tdiv_spread_ps 1.67 -> 1.36, tdiv_ring_spread_ps 1.05 -> 1.33; ckp_load_ff 6.878 -> 6.915
  and ckn_load_ff 6.913 -> 6.876, the two swapped within 0.003 fF (not traced; the selected
  clock at the window's edges now differs by the first swap).

### Loop bench: the settle run after the release's merges (review R29)
- On the merged PFD, divider and logic the loop bench at tt stopped with "settle run n75: LOCKED
  never set within 8 us" (`signoff sim signoff/wacmd.toml loop --corner tt`, commits 3ab905e and
  fde270b). Cause: in the settle run's co-simulation CP_EN was unknown, and its bridge drove the
  pump's EN at 0.9 V, where the pump's steering gates switched late and weak: DIV held 0.30 ns
  ahead of REFD with a net charge of -0.3 fC a cycle, PHERR stayed set and PLL_ACQ timed out
  (a copy of the run's deck with CP_EN and the pump's gates saved, 2.5 us). CP_EN is now held low
  until DIV's first edge (R29), a term built from the DIV domain's count; the bench's logic
  wrapper held reset low from time 0, so the reset synchroniser of the DIV domain (no DIV clock
  while RSTB is low) never saw an edge and that count stayed unknown. Fix (commit a764c29): the
  wrapper's reset starts high and falls at 0.1 ns, an edge that clears both domains; the same
  deck then sets LOCKED 1.51 us after PRESET falls. A chip's flops clear on the reset's level, so
  the product's logic is unchanged; the logic bench drives its reset with edges and never had it.
- With the settle run mended, the loop bench's transistor runs at tt stopped in their
  alignment: "n75: DIV's first rise +7367 ps from the injected crossing, not a whole ring
  cycle" (the agree bench the same, +7365 ps). Cause: the alignment released RSTB about 2.25
  ring cycles before the crossing that DIV's first rise should meet, as for the old divider;
  DIV's first rise now comes a whole count later (R29's divider), 7.5 ring cycles at N = 7.5,
  which lands on the other half cycle. A release a whole count earlier (commit 8f34079) left
  the agree bench's DIV -2013 ps off: at odd D the divider counts from a rise of SHP and its
  first edge, D half cycles later, comes on SHN, half a ring cycle off every even REF edge's
  injected crossing. Fix (commit a706607): at odd D DIV's first rise is aimed at the next (odd)
  REF edge, whose injected crossing is stage 1's falling one, and the release comes half a ring
  cycle before the rise of SHP a whole count before it; the pump wakes and the counts start a
  REF cycle later to match.
- At ff_cold every whole-PLL deck of the loop bench missed its operating point, from every
  nudge of CTRL and both ring starts ("ngspice found no operating point for
  align_n75_0_nudged7", and the N = 5 decks likewise). Cause, found on copies of the deck's
  operating point: the divider's new reset devices (Q1B = D2 through two devices in series, Q2
  set high), either one alone, with the same decks converging on the divider before that
  change (7ac3958) and with its old resets; KLU or a larger pivot threshold helped one deck and
  not the others, and neither did gmin, rshunt, more iterations, a .nodeset of every divider
  node or an .ic of its state. The divider alone converges (true gmin stepping), and so does
  the PLL without it; at DC the divider meets the rest only at gates and ideal sources, so the
  two solutions together are the whole one. Fix (commit 8f34079): when ngspice misses a
  whole-PLL deck's operating point, the benches solve the PLL with its divider taken out, then
  the divider alone at that solution's SHP, SHN, RSTB and D, and run the deck again with both
  as .nodeset (a copy of the N = 5 line deck at ff_cold then ran through, 204 s with the failed
  try). Newton still misses some decks from the seed (the loop bench at ff_cold, commit
  4b24448: line_n5_2 at five of the eight nudges; the agree bench's injection-on run at all
  eight, so that bench gives no figure at ff_cold); the nudges remain for those. Held as .ic
  instead (commit fde61c3) the operating point converged at once, but the agree bench's aligned
  run then gave 7 ring crossings in 44 ns and no DIV edge ("the ring did not start"): reverted
  to .nodeset (commit c1e420f); the .ic seed's stall is not traced.
- Reading the seeded operating point again: every seed wrote the same copy of the PLL without
  its divider, while the loop bench's threads (N = 5 beside N = 7.5's runs) can seed at once,
  so one could read the copy while another rewrote it; not seen in a run. Each seeded run now
  writes its own copy (commit 4139434, after the clean-clone run at b948f92).
- The loop bench at ff_cold then stopped in its -13 ps closed run: "run_n75_m13ps: DIV is not
  on REF at the PFD (FB - REF up to -4056 ps)" (`signoff sim signoff/wacmd.toml loop --corner
  ff_cold`, commit a706607). Cause: the equilibrium line's three counts all had negative charge
  (-0.358, -0.043, -0.039 fC a cycle at u -0.8716, -0.8751, -0.8756 V), the last step only 0.5
  mV; the line through the two nearest zero had a slope of the wrong sign (-0.008 fC/mV), and
  the offset runs' starts, each its count's charge over that slope, put the -13 ps run's CTRL
  117 mV high, out of the lock range. Fix (commit 4b24448): the line counts on (up to its five
  runs) until two counts bracket its zero, at least 2 mV apart once three have not, and an
  offset run's start moves at most the line's largest step (30 mV) from its count. That commit
  also started an offset run at the line's zero when the line's slope was not positive, which
  every line's is in the bench's sign (charge falls as CTRL rises): all the +-13 ps runs started
  at the zero; the guard was removed (commit fde61c3). With the bracket, the ff_cold run's line
  is -0.039 fC at -0.8756 V and +0.475 fC at -0.8776 V (0.257 fC/mV, loop_line_sign).
- The junction areas (commit e71bcb2) changed the device lines that the planted faults
  bias_su_polarity and cp_d3_weight edit, and the file heads moved the layout script's lines, so
  those patches no longer applied; they were made again on the new files (commits b85be64,
  b1c078c). In the CI run at fde270b bias_su_polarity was caught; cp_d3_weight could not be
  judged, its row (bandwidth) having no figure at ss_hot without it (listed in signoff/pending);
  the drawn ring's sign-off, which holds the layout fault, did not run after that failure.

## Release 0.2

### wacmd_bias (review R16)
- The start-up switch shorted the RC filter of the follower's reference, but VRING then took
  over 1 us to come within 5 mV of final: the filter's slow pole after the release. Fix: start-up
  branches, 31 units of the reference's resistor device switched in while SU = 1, so the
  reference node sits at its final level when SU falls: VRING within 5 mV in 0.21 us at tt, no
  step at release (bias bench, rows bias_startup_error and bias_release at every corner). The
  logic's BIAS_WAIT became 50 REF cycles, as long as the bench's settling.

### wacmd_div (review R17)
- The divide-by-6 counter (D = 12, 13) was a Johnson counter with a lock-up cycle (010 and 101
  map onto each other: DIV at 3 x REF, CTRL railed, band 0 chosen). Fix: every modulus
  self-correcting, DIV set from state 1100 alone; the div bench starts the counter in every
  unused state by .ic at every D = 10..15 (lockup rows, 0 failures at every corner).
- The reset pull-up on DIVX came through the counter: DIV fell late after RSTB. Fix: the
  pull-up straight from RSTB (DIV low within 0.37 ns at ss_hot).
- Clock-to-DIV moved with the ring's rate (tt: 170.1 ps at D = 10 and 496 MHz, 167.1 ps at
  D = 15 and 748 MHz). Cause: the CKN set device sat next to DIVX, and the ring's SHN stays high
  90 ps (band 5) to 200 ps (band 1) after SHP rises, so its node loaded DIVX's fall. Fix: the
  selects next to DIVX, the clock devices in the middle; over D = 10..15 at the ring's fastest
  and slowest bands the spread went from 6.99 to 0.80 ps at tt (1.21 ps at ss_hot; div bench,
  row div_tdiv_spread).
- CKN set edges were about 1 ps slower than CKP edges (the series pull-up let a CKN edge
  discharge one more node). Fix: two pull-up branches, P(SELN).P(CKP) and P(SELP).P(CKN).
- D = 15 was about 1.5 ps slower than D = 10 at the same rate: WANT's flip-flop, clocked by
  DIVI, switches only at odd D. Fix: it is clocked from DIVW, DIVI through two minimum
  inverters.
- Open, found by the div bench's new run on the real ring's clocks: at ff_cold with the ring at
  band 0 and CTRL = 0.4 V (358.5 MHz), odd D counts one half-cycle short (D = 11 counts 9,
  13 counts 11, 15 counts 13; row div_count_ring = 3). The cell before the change did the same
  (D = 11, a deck of its own). Not traced yet: likely the select latches, which assume
  complementary clocks, while SHP and SHN are both high for a while at that rate. Pending.
- The whole PLL's operating point at D = 10 did not converge at ff_cold (gmin and source
  stepping failed; the transient operating point ran over 10 minutes of one core where 15 s is
  usual): the loop bench gave no figure there. At D = 15 it converges at once. Fix in the loop
  and agree benches: the operating point at D = 15, the modulus set 1 ns in, while RSTB holds
  the divider. The divider's DC state at D = 10 is not yet understood.

### wacmd_ring (review R4, settling)
- The shadow (the divider's clock) led stage 1 by 31 ps in free run: their loads differed.
  Fix: the shadow's outputs drive the divider through a buffer whose input equals a stage's
  input (O5P/O5N), and stage 1 carries the same dummy load; ring bench row ring_shadow_skew
  (+-5 ps at every corner).
- The ring's frequency crept for hundreds of ns after a start or a band change at ss_hot and
  ff_cold (the in-cell reference and the feet's mirror moved with the ring's kicks), which
  spoiled every free-running fit of the loop and model benches. Fix: a cascoded reference, the
  feet and band legs on diode copies outside its loop, nMOS band passes: within 0.02 % by
  50 ns (ring bench, row ring_settle).
- VTRK range (project row ring_vtrk_range, >= 12 %), fourth attempt: with the new reference the
  range is 4.42 % (tt), 3.92 % (ss_hot), 5.25 % (ff_cold), ring bench at each corner. Cause as
  before (the V-to-I pMOS dies near VTRK = VRING - 0.65 V). The row stays pending with its
  best figure.

### wacmd_inj (review F3, after R4)
- After the shadow's buffer (R4) the divider's clock-to-DIV from stage 1's crossing went from
  about 160 to 297 ps (tt), and REFD came 251 ps early (aim bench). Fix: REFD is REF through
  the pulse's own chain to D2's fall, then a replica of the path from stage 1's crossing to DIV
  (the shadow buffer's output gate and the divider's set gate, an inverter, a three-high stack,
  three inverters, on VRING): replica residual -1.9 ps (tt), -7.3 ps (ss_hot), -6.1 ps
  (ff_cold) against +-8 ps (aim bench, `signoff sim signoff/wacmd.toml aim --corner ...`);
  INJ-to-REFD sigma 1.44 ps over 30 samples at tt (inj_mm), against 2.33.
- Open: the path from stage 1's crossing to DIV is 17.6 ps shorter at N = 5 than at N = 7.5
  (model bench, tt), so the replica aims 17.8 ps off at N = 5 (model_aim_offset_n50) and the
  loop bench's inj_offset_n5 read -22.3 ps at tt against +-20. Most of it (21 ps, tt) is in the
  ring: stage 1's crossing to SHP/SHN takes 103.2 ps at band 1 (496 MHz) and 124.5 ps at band 5
  (748 MHz); the shadow buffer trips on O5's falling edge while stage 1's differential crossing
  follows the slow rise. The divider's own share (3 to 5 ps) is fixed (wacmd_div above).

### wacmd_pfd and wacmd_cp (reviews R5, R15, R18)
- R15: PRESET must bring CTRL off either rail fast. Fix: preset dividers of about 1.1 kOhm onto
  OUT and NZ (the filter's C1 plate), asserted from reset (cppreset bench; start-up bench:
  a count within 1 % by the first band-search window from either rail).
- R18: the dummy-node OTA could not follow 5 ns DN-only or UP-only pulses. Fix: a faster OTA
  with a 100 uA sink and a feed-forward kick from UP and DN (cpdum bench: DUM within 10 mV of
  OUT).
- R5: the charge's slope near zero offset is about twice Icp, so the loop's gain near lock was
  twice the model's, and the bandwidth 3 to 4.8 MHz over corners (model bench) against the
  budget's 1.3 to 2.1. Fix: Icp = D x 1 uA (rows cp_icp at 15 uA, cp_icp_d10 at 10 uA); the
  model reads the measured charge curve.
- pfdcp_3sigma (project row, +-15 ps, mean +- 3 sigma of 30 samples), third attempt, after the
  halved Icp: -14.8...22.2 ps (tt), -12.0...25.4 ps (ss_hot), -7.2...19.6 ps (ff_cold), pfdcp
  bench; still missed at every corner (22.7 ps worst). Cause: the same mismatch current now
  weighs twice as much against the halved Icp. Stays pending with its figures. The dead zone
  is 0 ps at every corner since the new drives (row pfd_deadzone met).

### wacmd_trk (reviews R13, R15)
- The CTRL window flags (CTRL_HI, CTRL_LO) came with the logic: two comparators against
  bandgap-derived levels on VRING. Their references first mismatched by tens of mV. Fix: larger
  bandgap mirrors and a low-Vt amplifier pair; flag start-up from copies 30 mV either side of
  each level (trk bench, rows of each level and the flags' delay).
- R15: VTRK started at a rail after power-up (its integrating capacitor to VSS only), which put
  the ring outside its band at the first count. Fix: the capacitor split equally to VSS and
  VRING, so VTRK holds VRING/2 from power-up (row trk_hold_powerup).

### Logic (rtl/)
- After the pump's current was halved (R5), one cocotb case failed: at ss_hot, band 1 held by
  override 8.9 % below the target (half the widest band step plus the 3 % count error), the
  loop never locked within 30 us. It was first read as PLL_ACQ running past its 512-cycle
  time-out; it was not. Scratch runs of that case (not kept): PLL_ACQ left after 101 cycles on
  CTRL_HI held 8 cycles and, the band being held, was preset into the same band, replaying the
  same transient every 144 cycles; with the time-out set to 9999 cycles it still never locked
  in 150 us. Cause, on the loop model alone (PLL_ACQ's controls from the same start, the flags
  not acted on, 40 seeds): the ring is within 0.1 % of the target after 66 cycles with DIV
  9.0 ns behind REFD (the PFD slipped on the way); pulling that lag in is the loop's slow
  settling (tail time constant about 91 cycles, near R C1), and on the way the ring overshoots
  to 754.3 MHz: CTRL 1.117 V against the window's top at 1.110 V (750 MHz needs 1.084 V), above
  it for 48 cycles. Left alone, the 16th clear PHERR cycle comes at cycle 437 to 443, the flag
  set on every seed: the time is the lag's pull-in, not CTRL's slew (66 cycles) nor PHERR's
  window (the last 28). The other worst starts on the model: tt 332 and 353 cycles, ss_hot 456
  (band 2 held 8.9 % above the target), ff_cold 259 and 298, none flagged. At Icp = D x 2 uA the
  failing start settles in 369 cycles with CTRL at most 1.086 V, hence its pass before R5.
  Fix (wacmd_seq): in PLL_ACQ under a band override, a held flag whose step would give back the
  same band no longer presets: PLL_ACQ keeps acquiring, still needs 16 clear PHERR cycles with
  no flag set, and still leaves on its 512-cycle time-out. Without an override the flag takes
  the neighbour band as before (R7); the flag path from INJ_ON, LOCKED and CLK_EN (R13) is
  unchanged. Logic bench after the fix (working tree on commit 91243aa): 24 of 24 pass, that
  case PLL_ACQ 444 cycles (68 short of the time-out), LOCKED 5.57 us, every other figure as
  before; synthesis clean, 858 cells, 9172.5 um2 (870 cells, 9161.3 um2 before). With the
  planted logic fault (the loss-of-reference window) the same bench gives failures = 1
  (test_fast_div_keeps_ref).
  Not taken: a pump current raised in PLL_ACQ (a circuit change), a time-out scaled with the
  band's offset (the time-out was never reached).
- The logic harness applied a replaced plant's last edges after a reset: a case run after one
  that ended with CTRL_HI high started with CTRL_HI stuck high (a scratch run's next case left
  PLL_ACQ after 9 cycles). Fix: a replaced plant's edges are dropped. No case of the suite
  depended on it (the bench's figures unchanged).
- The loss-of-reference detector compared a REF Gray count sampled in the DIV domain in one
  cycle; at DIV's fastest rate the compare missed its time. Fix: pipelined for the DIV rate.
- A cocotb test that never ran counted as passed in the first bench. Fix: the logic bench counts
  a test that did not run as failed.

### Start-up and ripple benches (reviews R3, R14, R15, R16)
- The ripple bench held a CTRL outside the injection's lock range at ss_hot and ff_cold. Fix:
  its own lock point on its own deck (band search, secant on the count, drift check), the count
  checked before and under ripple, added jitter edge by edge (ripple_jitter 8.9 ps tt, 12.9
  ss_hot, 8.5 ff_cold, ripple bench).
- The start-up bench first counted a ring still creeping from VTRK's rail (see wacmd_trk):
  startup_count now 0.044 % (tt), 0.035 % (ss_hot), 0.012 % (ff_cold).

### Crossings of the corners (make crossings, commit 91243aa; table and causes in doc/crossings.md)
- 24 of 74 block rows missed at the crossings, none mended yet (pending, crossings). The range:
  range_low 655 MHz at ss_hot_rclow, range_high 710 MHz at ff_cold_rchigh, with bias_iref,
  trk_unity_gain, trk_slew and ring_kvco_ratio: the ring's in-cell reference current goes as
  1/(mu R^2), and the specification's corners pair high R with hot and low R with cold, so the
  two partly cancel there and add at the crossings. ring_ksupply up to 477 MHz/V
  (ss_hot_rclow: the larger current takes the cascode's headroom). inj_width 175 ps at ss_cold
  (the injector's gates slowest slow and cold at 1.71 V). Leakage at ff_hot (pump tri-state
  99 nA, bias_iref_off 162 nA). bias_vring_drop 0.3025 V at ss_cold.
- div_count_ring traced further: on ideal clocks at ff_cold_rchigh's 229 MHz the divider counts
  right; on the ring's own clocks SHP and SHN are both above VRING/2 for 0.57 ns after each
  edge, and the fast divider at ff and -40 deg C acts within the overlap. Not yet mended.

### Model bench and model
- The ring's ISF was first taken from kicks on a ring still settling, against a fit from
  before the kicks: the kicks' phases read wrong by several ps at ss_hot and ff_cold. Fix: the
  kicks against an unkicked run of the same ring, placed on its measured cycles.
- With the new REFD the pump deck's REFD moved 0.5 ps from pair to pair: FB within 40 ps of
  REFD kicks REFD back through the PFD's input. Fix: REFD after INJ's fall read on pairs 1 to 3,
  where FB is 70 ps or more away.
- Random jitter at N = 5, tt: 7.16 ps against 7 (model bench), almost all from the share of
  pump, filter and bias (7.0 ps against its 2.5 budget; CTRL-referred noise with a flicker corner
  near 56 MHz). Cause: the flicker of the ring's in-cell reference diode (XCM1, W 4, L 2), about
  80 % of the CTRL- and VTRK-referred shifter noise at 100 kHz, reaching both shifters' sinks
  through NB (the model bench now prints the three parts; VRING's is negligible). Attempt 1: the
  reference's nMOS side and its NB mirrors at L = 8 um (same W/L): 3.04 to 4.08 ps at tt, but
  NB's 12 pF left the reference settling about 2.3 us after VRING's ramp, and df/dT rose 48 %:
  rejected. Attempt 2: L = 4 um, currents retrimmed within 0.2 %: 3.76 to 5.15 ps at tt, 5.74 to
  6.99 ps at ss_hot (model bench on that ring), every ring row but vtrk_range met, but the
  ring's df/dT rose from 0.725 to 1.130 MHz/K at tt (the kit's long-L nMOS bin), so the locked
  band holds only to 113.5 deg C at N = 5 (R6 wants 125): not taken into this release. Next:
  the same reference with a degeneration of mixed temperature coefficient. The row stays
  pending.
- The model's estimate of that share is low: bias_vn2 is fitted as white plus 1/f through two
  .noise points (100 kHz, 100 MHz) and misses the reference's thermal plateau below NB's pole
  near 5 MHz; the CTRL and VTRK parts come from the same device and add in amplitude, not power.
  A full-spectrum integration of the same .noise data (a scratch run, tt, N = 5) gave 11.1 ps
  for the share where the bench's fit gives 7.0 (14.9 ps with the two parts in phase). Fix: the
  bench sweeps the shifters' and VRING's .noise from 1 kHz to 1 GHz, 20 points a decade, at
  N = 7.5 and 5, the tuning and VTRK shifters' outputs and their sum apart (so each device's
  two paths add in amplitude: the two parts correlate 0.97 at 100 kHz), refers them to CTRL
  with the shifters' low-frequency gains, and the model integrates that sweep, shaped by the
  loop as before. At tt (`signoff sim signoff/wacmd.toml model --corner tt`, same cells) the
  share at N = 5 went from 7.00 to 13.82 ps and random_jitter from 7.16 to 13.90 ps (N = 5.5 to
  7.5: 11.04, 12.06, 10.49, 10.45, 11.66 ps, against 5.68 to 6.08 before); the same sweep added
  in power gives 10.5 ps for the share. Still an estimate (linear transfers, the ring stopped
  at its operating point); it no longer reads low for this share.
- Random jitter, attempt 3 (the reference's flicker, judged by the estimate above). What: every
  flicker-critical device of the ring's reference and its copies a series pair of L = 2 um units
  (the bin the rest of the cell uses, unlike attempts 1 and 2; the lower unit runs in triode and
  degenerates the upper), and the shifters' sinks and PBL's copy moved off NB onto a diode of
  their own (NS, a pair at twice the reference's current) fed by a pMOS copy of PB, outside the
  reference's loop. Why: in the beta multiplier the diode's flicker came out on NB as about
  three times its own noise voltage (once as the device, twice through the loop's current); on
  NS only the current's part arrives. The pairs' current rose faster with temperature, so the
  degeneration became 1 kohm of poly in series with 2.9 kohm of n-diffusion (24 squares,
  1.4e-3/K against the poly's 0.5e-3/K). Rejected on the way: pairs of the old widths (W 4 and
  16) lifted NB by 0.2 V and left XCM4 little headroom, so the current moved with VRING
  (ring_ksupply 143 to 206 MHz/V at ss_hot against 150, ring_settle 0.114 % against 0.1, ring
  bench); the pairs are now W 8 and 32 (NB near 0.9 V as before). The pMOS pairs' 8 pF on PB
  left the reference off for about 0.5 us after VRING's ramp (scratch start-up deck); fix: SU's
  sense on NS (on NB it let go before the pairs conducted) and a pull-down on PB while SU is
  high (XSU4): PBL within 1 mV 0.24 us after the ramp (0.19 us before). Figures, old cells
  against new (`signoff sim signoff/wacmd.toml model|ring|startup --corner ...`): random_jitter
  at tt, N = 5, 5.5, 6, 6.5, 7, 7.5: 13.90, 11.04, 12.06, 10.49, 10.45, 11.66 ps -> 5.94, 4.75,
  5.23, 5.28, 5.25, 5.08 ps (the share of pump, filter and bias, worst 13.82 -> 5.75 ps); at
  ss_hot: 16.15, 15.79, 15.51, 15.61, 15.94, 18.44 -> 6.83, 6.60, 6.61, 6.62, 6.85, 8.09 ps
  (share 17.92 -> 7.63 ps; N = 7.5 runs in band 6 with beta 0.20, under the 0.3 the budget
  assumes). df/dT at tt 0.725 -> 0.504 MHz/K (model bench; ring bench band 4: 1033 -> 717
  ppm/K), at ss_hot 0.296 -> 0.071 MHz/K. Ring bench at tt, ss_hot, ff_cold: every row met
  before is met (worst ring_ksupply 97.2 MHz/V at ss_hot against 95.0 before; ring_settle 0.040,
  0.033, 0.015 % against 0.013, 0.011, 0.009 %; ring_power 3.14 mW against 3.06 at tt);
  vtrk_range 4.44, 3.77, 5.52 % (pending as before). Start-up bench: startup_count 0.043, 0.039,
  0.011 % at tt, ss_hot, ff_cold (0.044, 0.035, 0.012 % in the release run). At ff_cold
  random_jitter 10.99 -> 4.88 ps and df/dT 1.907 -> 1.444 MHz/K, but the ring runs 3.4 % slower
  there (band 0 and 1 centres 452.4 and 530.6 -> 436.9 and 512.8 MHz: the pairs and the
  n-diffusion spread over corners unlike the old reference), which moves N = 5 within band 1:
  model_aim_offset at ff_cold 6.8 -> 15.1 ps against +-12 (already missed at tt and ss_hot: 19.8
  -> 15.4 and 12.8 -> 13.3 ps) and model_prc_residual 8.7 -> 17.0 ps; at ss_hot prc_residual
  went -10.5 -> -7.1 ps (met). Verdict: not taken into release 0.2: the release run had begun
  on the old cell, and the loop, ripple, agree and div benches have not run on the new one.
  The netlist, for the next attempt to start from: XCM3 and XCM4 pairs of pfet_01v8_lvt W 64,
  L 2; XCM1 a pair of nfet_01v8 W 8, L 2; XCM2 a pair of W 32, L 2; XCR high_po_0p35 L 0.945
  in series with XCRN res_generic_nd W 1, L 24; NS from a pair of pfet_01v8_lvt W 128, L 2
  into a diode pair of W 8, L 2; XBMN a pair of W 14.95, XLSI of W 20 and XTSI of W 12 (L 2)
  from NS; XSU2's gate on NS; XSU4 (nfet W 1, L 0.5) pulling PB down while SU is high. random_jitter is met at tt (5.94 ps) and ff_cold and still missed at ss_hot, N = 7.5
  (8.09 ps, where the injection is weak: model_beta); the share's 2.5 ps budget is missed
  everywhere (5.75 ps tt). Next: the ff_cold current back (the n-diffusion's share against the
  pairs' widths), then NS at a higher current and the pMOS pairs longer. What is left at 1 MHz
  (scratch .noise, tt): the reference's nMOS pair about 30 %, its pMOS pairs about 40 %, NS's
  diode and copy the rest.
- Random jitter, attempt 3, on the loop, divider, ripple and agree benches (`signoff sim
  signoff/wacmd.toml BENCH --corner C` on commit ec1449a, the candidate applied to a89bf7c).
  Rejected: met rows became missed. At ss_hot lock read 115.1 ppm against 100 (77.1 in the
  release run): no count error and DIV on REF, but the transistor runs' 20 cycles catch CLKOUT's
  phase still settling (the 0 ps run's halves -222 and +2 ppm, against -142 and +18). Cause, as
  far as traced: the candidate ring's frequency moves -59.5 MHz/V with VRING (CTRL held to it,
  20 mV step on the ring alone at tt) against -25.6 for the release ring, with a 0.4 MHz
  overshoot and a tail of about 100 ns (NS creeps 0.1 mV over 350 ns; the device not found);
  the model bench's kvring -109 -> -158 MHz/V says the same. At tt the settle deck's start
  did not converge (below). At ff_cold the slower ring took band 5 instead of 4, the settle run
  acquired from 0.18 V below PRESET's CTRL, and the logic lost lock after LOCKED: the PFD's
  blind zone (below). Other figures: spur -41.0 dBc and inj_offset_n5 -14.0 ps at ss_hot;
  div_count_ring 3 at ff_cold as before (band 0 on the ring's clocks 342.0 MHz, was 358.5);
  ripple_jitter 11.75 (ss_hot) and 7.59 ps (ff_cold), against 10.14 and 6.60, met;
  model_agreement at tt 48.1 % (injection off 230.6 ns against the model's 119.7; injection on
  25.0 %, was 13.7 %). Next: a reference whose current does not follow VRING (NS's copy
  cascoded as PB's, or the pairs' headroom back), then the loop bench again.
- The loop bench's settle deck, commit ec1449a at tt: ngspice stopped at time 0 ("Too many
  analog/event-driven solution alternations", on the tracking block's window flags) when the
  fitted ring current into VRING was 2.03 to 2.038 mA; the same deck converged at 1.98 to 2.02
  and 2.04 to 2.12 mA (copies of the deck, the current swept). Cause: the start of the
  co-simulation with the logic sits on a knife-edge of the digital flags' alternation, not a
  property of the ring. Not mended: the deck's start needs the flags' inputs settled before
  the logic reads them. (Mended since: "Loop bench, rebuilt as the architecture gives it", the
  settle deck's start.)
- The PFD's phase window (F9) is blind when DIV leads REFD by more than REFD's low time (about
  4.2 ns): DIV then rises while REFD is still high, the window's clock gets no edge from DIV and
  rises only 0.42 ns after the next REF edge, after the PFD's reset has cleared X, so PHERR
  samples 0 (the candidate's settle run at ff_cold, PFD nodes saved: PHERR clear for 56 cycles
  while DIV led by 5.2 to 5.6 ns; injection on, LOCKED, then lock lost). The release's
  acquisitions never reached that zone, but the window is the release's. Not mended: the
  window's sample clock must also take DIV's edge while REFD is high (review table, P12).

- The model bench undercounted the reference's noise (finding R20 of "Review of release 0.2
  and the first drawn ring"): it referred only the shifters' outputs (VRING - BIAS, VRING -
  TBIAS) to CTRL, but NB also reaches the stages through PBL's copy on the band legs' gates
  and through NF on the feet, in phase. Fix (commits 37699d5 and 446ec5d): at N = 7.5 and 5,
  in that N's band and at its CTRL, the ring with its buffer on an ideal VRING runs free with
  a small DC current, + and -, into one node at a time (BIAS, TBIAS, the band legs' gates BGk
  of the bits that are on, NF, then NB); each line's df/dV solves df = sum k_i dV_i over the
  lines' runs, and the run into NB must give NB's own df/dV from the lines' parts within 2 %
  (else the bench fails). One .noise of a noiseless behavioural source sum k_i v(line_i) on
  the ring stopped at its operating point refers every device's paths to the lines in
  amplitude; the model integrates that frequency-referred sweep (Params.bias_fnoise_n; the
  pump's and the filter's parts as before). The ring's held .noise (its ISF share) now holds
  every line, where it held BIAS and TBIAS only: PBL and NF were free there, and their noise
  came into the ring's share as eight independent node currents (a scratch copy of the
  .noise deck of the run on 6ab92ce at tt, N = 7.5, with BG0, BG2 and NF also held at their
  means: the noise current into O1P at 100 kHz fell to 3 to 95 % of its value, by phase); it
  now counts once, in the bias's share. Figures (`signoff sim signoff/wacmd.toml
  model --corner C --out build/sim/model_C`, WACMD_NGSPICE_JOBS=2, commit 446ec5d, against
  the same on 6ab92ce):
  - df/dV of each line, MHz/V, N = 7.5 and N = 5 (kline_*): tt, band 5: BIAS -977, TBIAS
    -447, BG0 -195, BG2 -812, NF +93; band 1: -1055, -506, BG0 -221, NF +48. ss_hot, band 6:
    -736, -313, BG1 -273, BG2 -551, NF +81; band 1: -872, -388, BG0 -160, NF +36. ff_cold,
    band 4: -1281, -543, BG2 -1052, NF +120; band 1: -1180, -579, BG0 -275, NF +61.
  - NB's df/dV (knb_*): 3800 and 3068 MHz/V at tt (N = 7.5, 5), 2702 and 2263 at ss_hot, 4686
    and 3780 at ff_cold; through the sinks (BIAS and TBIAS) 2423, 2744, 1643, 2038, 3128 and
    3351 of them, through the band legs and feet the rest. The lines' parts gave NB's own
    within -0.05 to +0.12 % (lines_closure_*).
  - At 100 kHz the lines read 1.56 (tt), 1.64 (ss_hot) and 1.49 (ff_cold) times the sinks
    alone in amplitude at N = 7.5, 1.11 to 1.13 at N = 5 (band 1: one band bit on).
  - random_jitter, N = 5, 5.5, 6, 6.5, 7, 7.5: tt 13.90, 11.04, 12.06, 10.49, 10.45, 11.66 ->
    16.43, 16.87, 16.85, 14.71, 15.42, 17.88 ps; ss_hot 16.15, 15.79, 15.51, 15.61, 15.94,
    18.44 -> 18.84, 19.31, 20.18, 21.44, 23.22, 28.60 ps; ff_cold 10.99, 9.24, 10.44, 10.20,
    8.15, 8.13 -> 12.76, 12.62, 12.29, 12.25, 12.59, 12.34 ps. model_rj_pump 13.82 -> 17.83
    (tt), 17.92 -> 28.50 (ss_hot), 10.88 -> 12.67 ps (ff_cold); model_rj_ring 1.98 -> 1.41,
    4.32 -> 2.36, 1.28 -> 1.26 ps (the ring's flicker corner at N = 7.5 2789 -> 100 kHz at tt,
    1763 -> 8 kHz at ss_hot). Both rows stay pending; the filter that meets them comes with the
    ring's redesign.
  - Missing lines (scratch runs of the bench's line_gains at tt, band 5, N = 7.5's CTRL): the
    lines without BG0 and BG2 gave 66.2 % of NB's response, without BG0 96.9 %, without BIAS
    57.5 %: each failed. Without NF they passed (-0.7 %): NF follows PBL, whose band legs'
    gains then take NF's part of NB's response (2.4 %); NF's own devices' noise is 0.06 % of
    the lines' at 100 kHz (bias_line_nf_n75_lo 302 of 532235 Hz^2/Hz, tt). The closure cannot
    tell a line that depends only on listed ones; the bench lists NF.
  - The lines' runs first took 50.37 steps a cycle of the ISF's frequency, and the ring's
    time grid moved the central differences: with +-0.7 uA on BIAS and +-0.03 uA on NB at
    50.2 to 50.8 steps a cycle their slopes read 0.5 to 6 % low, at 60.5 6 to 7 % high,
    against 200.6 and 400.3 steps a cycle, which agreed within 0.04 % (scratch runs at tt, band
    1, N = 5's CTRL); at 50.0 steps a cycle +-0.5 uA on BIAS read 12 % below the same at 50.37
    (band 5). At 50.37 steps a cycle the bench at tt ran N = 5's runs at 50.02 to 50.95 steps
    a cycle. They now take 200.37 steps a cycle, currents that move the ring by at most about
    0.35 %, and the crossings from 4 ns over at least 5 ns and 4 cycles (windows of 4 to 8 ns
    starting at 3 to 6 ns agreed within 1 %).
  - CPU: the lines' two decks take 43 to 45 CPU-seconds a corner (each rerun alone: 25.6 +
    19.7 s at tt; at 50.37 steps a cycle and 12 to 16 ns they took 15.1 + 12.8 s); the bench's
    cpu_s went 178 -> 210 s (tt), 178 -> 200 (ss_hot), 210 -> 240 (ff_cold).
- The ring's band transients now step at 1/(50.37 f_top) and the ISF runs at 1/(200.37 f),
  where they took whole numbers (finding R19 of the same review). On the model bench (commit
  446ec5d against 6ab92ce, as above) the phase-response curve at ss_hot, N = 7.5, moved most:
  prc_zero -38.74 -> -39.48 ps, prc_residual -10.45 -> -9.70 ps, aim_offset -3.72 -> -2.97
  ps; at ff_cold, N = 7.5, prc_residual -3.59 -> -3.74 ps; bandwidth at ff_cold 1.5909 ->
  1.5933 MHz; the other rows by at most 0.002 ps, 0.0002 deg and 0.01 us. The steps a cycle are set on a guess of the frequency,
  not the ring's own: the band points run at 50.37 f_top / f steps a cycle, which passes
  through whole numbers, and the ISF runs ran at 198.77 to 202.44 steps a cycle (f from the
  band's fit, 0.1 to 1 % off the ISF ring's own), 200.97 at tt, N = 7.5; not mended here.

### Loop bench, rebuilt as the architecture gives it (settle run and transistor run)
- Free-running rings side by side in one deck cost three times as much as the same points run
  apart: the time step follows every instance's edges, and none are in step (eight bands,
  15 ns: 136 s of CPU in one deck against 5.4 s each alone, tt). Fix: every set of points is one
  circuit in a .control loop of alterparam, reset and tran (benches/wacmd/spice.py,
  run_points), a few such decks at once.
- The phase-domain ring first evaluated the phase-response curve continuously on the ring's
  phase, a waveform at 1.5 to 6 GHz: the time step stayed near 10 ps (754 points a REF period).
  Fix: the curve's argument is the ring's phase at the sample instant, a fixed time after each
  REF edge, which moves only with the phase error: psi + phs.
- The phase integrator (1 F) had no path to ground at the operating point; ngspice fell back to
  a transient operating point. Fix: .ic on it.
- Any XSPICE device (d_cosim, its bridges, the delay line) makes ngspice cut trtol from 7 to 1:
  2.5 times the time points (tt, 100 ns: 2909 against 1147). Fix: xtrtol=7, the tolerance every
  transistor bench runs at; over the first 150 ns of acquisition the two agreed within
  0.04 cycles of phase and 3 mV of CTRL (pump charge 116 against 103 fC). bypass=1 was tried
  and dropped: 2.4 times faster but wrong (charge -738 against +313 fC over 100 ns).
- The PFD's operating point had UP and DN both high; the first REF edge only reset it and the
  hand-over started a REF period off. Fix: .ic on the PFD's inner nodes (both outputs low), as
  the pfdcp bench does.
- The behavioural divider's first version counted from a fixed phase origin, a fraction of a
  ring cycle off the shadow's crossings: the PLL aimed about a quarter cycle away from the
  injection's lock point. Fix: the count starts at RSTB's release, on the shadow's third rising
  crossing after it (the transistor divider's rule), so every DIV edge falls on a crossing.
- The hold of RSTB's release time leaked through a tanh-shaped conductance (2e-9 S): after
  2.3 us the count's origin had moved a whole ring cycle and DIV jumped 1.3 ns. Fix: clipped
  conductances, exactly zero while holding.
- After the ring's shadow buffer (R4) the settle run slipped a cycle after injection on: the
  divider's clock-to-DIV from stage 1's crossing went from about 160 to 297 ps, so REFD came
  251 ps early (aim bench, tt). Fix: REFD placed again (wacmd_inj); until then the loop bench
  was run with the PFD's reference moved 251 ps (a design aid, --aim-shift-ps, not used in
  sign-off).
- With the new REFD (wacmd_inj), the equilibrium line at N = 5 stepped from -0.463 fC to
  +1.479 fC in one 16 mV step at tt (the correction from -16 to -53 ps): the charge is far
  from linear near the lock range's edge, and the next count slipped (DIV off REF). Fix: each
  next count at the zero of the two counts that bracket zero, steps of at most 30 mV, and a
  count that slips is not counted: the next is half-way back to the last good one.
- The +-13 ps runs, started on the line's slope from one offset count, ran at -0.280 and
  +0.163 fC a cycle against +-0.1 (loop bench, tt): near the zero the open-loop counts scatter
  by about 0.1 fC from run to run, and the chord's slope is not the local one. Fix: a second
  offset count at the zero the first gives, and the start from the line through the two.
- At ss_hot the settle run gave no lock: the logic turned injection on after 16 PHERR-clear
  cycles while the phase error was still slewing through the window (about 2 MHz off at
  1.1 us), PHERR then sent it back to PLL_ACQ with a new RSTB pulse, and the bench stopped 1.2
  us after the first turn-on. The product's logic did what it should (F9); the bench now runs
  to LOCKED (within 8 us) and 1.2 us on, and prints the injection's tries
  (settle_injection_tries: 2 at ss_hot, 1 at tt).
- The 0.1 release's aim shift (--aim-shift-ps) is no longer used: with REFD placed by the
  replica the loop bench at tt locks at 10.9 ppm in the worst of the three transistor runs,
  spur -39.2 dBc, inj_offset_n75 -7.4 ps (`signoff sim signoff/wacmd.toml loop --corner tt`
  on commit bdba904's cells, before the changes above).

- The closed runs at ss_hot did not sit at their equilibrium (-214 ppm and +0.53 fC a cycle in
  the 0 ps run, CTRL drifting 3.3 mV): DIV starts about 180 ps off REFD and the injection, with
  beta 0.2 there, takes about 15 REF cycles to pull the ring's phase in; the pump woke at 2.5
  and later 8.5 cycles and integrated that transient, and the line's counts (cycles 11 to 19)
  still saw it. Fix: the pump wakes at 16.5 cycles in a closed run, 20 cycles are counted from
  19, and an open-loop count runs 16 pumped cycles before its 8 (LINE_FROM 19). Cost: 8 more
  REF cycles in each of 13 runs a corner.
- An attempt to start CTRL - VRING from VRING's running level (it sits 9.5 mV under its
  operating point at ss_hot) put the closed runs 9.5 mV off (+2.5 fC a cycle): the filter's
  capacitors hang on VRING, so the difference set at the operating point is what holds.
  Reverted.
- At ff_cold the whole PLL's operating point failed again, now at D = 15 in an open-loop count
  (gmin and source stepping failed; the count ran past its 1200 s time-out in the first
  release run of 0.2). Fix: gmin 1e-10 S (10 GOhm across each junction) in the transistor
  runs, with which the same deck's operating point converges at once.
- Open-loop counts at a few held CTRL values crawl in ngspice (ripple bench, ff_cold: u =
  -0.72146 V ran past 600 s; 1 mV either side ran in 17 s), likely one of the blocks sitting
  exactly at a trip point; not traced. Fix in both benches: a run that times out is run again
  1 mV higher (the count measures its own CTRL), with shorter time-outs.
- CPU: the first release run of 0.2 took 302 CPU-minutes and 45 minutes on 8 cores (`make
  test`, commit 437f393), against the architecture's 240; the loop bench took 48 to 52
  CPU-minutes a corner (share 30), the ripple bench 18 to 19 (share 15), and the agree bench
  about 30 at tt (share 10). Not yet redesigned; the row stays pending (cpu-budget).
- CPU, first redesign after the release run's 590 CPU-minutes (dev runs `signoff sim
  signoff/wacmd.toml BENCH --corner C` on the working tree after commit 89313a0, on a machine
  shared with other runs): (1) the transistor runs' waits from the fitted beta: the injection
  pulls DIV in from 200 ps to 10 ps at (1 - beta) an injection, then a count waits 8 pumped
  cycles; at tt (beta 0.65) a count runs 19.5 REF cycles instead of 27.5 and a closed run 28.5
  instead of 39.5, at ss_hot (beta 0.20) a count starts one cycle sooner and a closed run is
  as before; (2) one offset count for each of
  +-13 ps, as the architecture gives it, instead of two; (3) the ripple bench's long
  free-running run at the frequency rule's 50 steps a cycle, scaled by one short run at both
  (200 steps ran 2107 ppm faster at tt); (4) the agree bench's injection-off step at REF edge 8
  instead of 20 (its pump wakes at 2.5) and its injection-on step 3.5 cycles after the pump
  wakes, from the same waits. Results: loop bench 39.6 CPU-minutes at tt and 51.2 at ss_hot
  (lock 9.1 and 77.1 ppm, spur -39.1 and -44.9 dBc, the runs' charges +0.060 / -0.196 / +0.200
  and +0.354 / +0.176 / -0.049 fC a cycle for 0 / +13 / -13 ps); ripple bench at tt 17.1 ->
  11.9 CPU-minutes with added_pp 6.83 -> 6.82 ps and detune 28 -> 14 ppm; agree bench at tt
  26.3 CPU-minutes (about 38 before) with settle_error 13.7 % (26.0 % in the release run; the
  injection-off run settles in 115.6 ns against the model's 121.5). Still over the shares
  (loop 30 a corner, agree 10, ripple 15): by the loop bench's own CPU prints the fits take
  about 3 CPU-minutes and the settle run 5.5 (tt) to 8.5 (ff_cold) before any transistor
  run. cpu-budget stays pending.
- CPU, second redesign: the agree bench (commit 62fd7d2). It measured every model parameter at
  both N, noise included, though its model run reads only N = 7.5's parameters and no noise;
  now it measures only those, and takes one injection-off pre-run instead of two (the
  corrected CTRL from the first, DIV's first rise scaled by f_free/fn). The PLL decks keep only
  the vectors they read. `signoff sim signoff/wacmd.toml agree --corner tt`, commits a89bf7c and
  62fd7d2: 27.0 -> 20.8 CPU-minutes, on a machine whose load fell during the second run; the
  removed decks account for about 2.5 of it (noise chain 66 s, N = 5's curve 38 s, the second
  pre-run 40 s). settle_error 144.83 -> 144.23 % (DIV 11.2 ps from REFD at the start where the
  second pre-run put it at 3.4 ps; both reach 14 to 16 ps before the step and end at -8.19 ps).
  What is left is the 1 us injection-off run (about 950 CPU-seconds at tt) and the 30-cycle
  injection-on run (about 335): about 80 % of the bench, set by what the bench must run.
- CPU, third redesign: the loop bench (commit f00746d). The ff_cold crawl: when Newton, gmin
  and source stepping all missed the whole PLL's operating point, ngspice fell back to a 10 us
  transient from zero (its log: "Transient op started"), which on the whole PLL runs for hours,
  until the time-out. Fix: that fallback is off in the PLL decks (optran 1 1 1 0 0 0); a missed
  operating point fails in seconds and is run again 1 mV up. Why it misses is not traced: the
  same deck converged at the first gmin stepping in 4 of 4 runs alone (270 to 277 CPU-seconds).
  The eight bands at the window centre are simulated once for both N, in two decks instead of
  four, the curve's points in two instead of three (each deck spends about 14 s reading the
  kit's models); the data are bit-identical. `WACMD_NGSPICE_JOBS=2 signoff sim
  signoff/wacmd.toml loop --corner tt`, commit f00746d: every figure equal to the run at
  a89bf7c (9.105 ppm, spur -39.14 dBc, inj_offset_n5 -23.70 ps), 49.6 -> 41.7 CPU-minutes, of
  which about 100 s are the fits and N = 5's bands and the rest a quieter machine. A bench now
  runs at most $WACMD_NGSPICE_JOBS decks at once (the Makefile sets 2): the sign-off had put 20
  to 25 decks of 0.7 to 0.9 GB each on 8 cores and 24 GiB. What stays over the shares: the
  loop's 14 whole-PLL transient runs (about 33 CPU-minutes at tt) and the agree bench's two
  long runs (about 21); the whole PLL's time point is what costs.
- Tried in the same redesign and reverted: N = 5 from two counts. At tt they lay 2.7 mV apart
  on the flat part of the charge curve (-0.472 and -0.456 fC a cycle), did not bracket zero,
  and the line through them put the zero 80 mV away: inj_offset_n5 -80.8 ps. Back to three
  counts (the third steps up to 30 mV towards the zero).
- At ff_cold the 0 ps closed run from the line's zero crawled in ngspice (stopped past 1200
  CPU-seconds); the same deck from 1 mV higher ran in 294 s. Fix: a closed run that times out
  (now at 600 CPU-seconds) is run again 1 mV up, as the open-loop counts are; the loop settles
  from either. Cause not traced.
- The agree bench's injection-off run, started now at the CTRL where the ring runs free at
  750 MHz on its own deck (at ss_hot the fit's CTRL had left it 780 ppm off, at tt 303 ppm:
  DIV drifted through the step and the drift counted as settling), reads 144.8 % at tt, 29.9 %
  at ss_hot and 47.3 % at ff_cold in the release run at be923f1 (26.0, 62.2 and 38.7 % at
  eb8a3b2). At tt the transistor loop slews the 100 ps step out at about 7 ps a REF cycle and
  stops 8.6 ps from where it started, in 12 cycles (49.6 ns), where the model settles in 121.5
  ns: the earlier agreement at tt (115.6 against 121.5 ns in a dev run) was the drift's. Read
  off that run's DIV - REFD: before the step it had not settled (3 to 16 ps over the 7 cycles
  the pump ran, the step now at REF edge 8), and after it the loop rests at -8.6 ps, not at the
  pump bench's zero where DIV was placed. Not yet traced; next: the step later again (edge 20)
  and DIV placed at the loop's own zero, then the pump's charge against a large offset.
  model_agreement stays pending.

- The +13 ps run at tt started 10 mV off its equilibrium in the release run (+1.19 fC a cycle,
  spur -31.8 dBc against -32): its two offset counts, 2 mV apart, differed by only 0.08 fC
  (count noise near 0.1 fC), so their secant's slope was a fifth of the line's, and the start
  extrapolated far. The guard (a secant slope under a tenth of the line's is refused) let it
  through. Next: the second step on the line's own slope, and a third count when the two
  disagree. spur and the runs' charge rows stay pending.
- The agree bench, after the loop bench's changes (the pump woken at 16.5 cycles, gmin), reads
  26.0 % at tt and 62.2 % at ss_hot against 20 (8.7 % at tt before them): with injection off
  the transistor loop settles in 164 ns (tt) and 297 ns (ss_hot) after the step, the model in
  122 and 112 ns. Not yet traced; the injection-on runs agree within 16 % (tt) and 28 %
  (ss_hot). Pending.

- In the release run the loop bench gave no figure at ff_cold: N = 5's three counts lay 0.5 to
  1 mV apart, their charges (+0.082, +0.004, +0.084 fC) differed by less than the counts'
  noise, and the line through them rose with CTRL, which fails the bench. Fix: N = 5's counts
  at least 2 mV apart, and a measurement that finds nothing at N = 5 leaves only inj_offset_n5
  without a figure (a failed simulation still fails the bench). In the release run at be923f1
  the bench gave every figure at ff_cold: lock 21.5 ppm, inj_offset_n5 -21.9 ps.

- The CPU time-out was first set in subprocess's preexec_fn, which Python warns can deadlock a
  child started from a threaded program (the loop and agree benches run ngspice from
  threads). Fix: the limit set on the running child with prlimit.

- The settle deck's start (the note on commit ec1449a under "Model bench and model"). On the
  cells at 6ab92ce the deck at tt, N = 7.5 stopped at time 0 ("Too many analog/event-driven
  solution alternations", naming the flags' bridge outputs) for 9 of 41 ring currents from
  1.980 to 2.060 mA in 2 uA steps (1.986, 1.990 to 1.996, 2.002, 2.020, 2.052 and 2.054 mA; the
  fitted 1.984 started), and at its fitted current at N = 5, 6 and 6.5 (tt; every N started at
  ss_hot and ff_cold). Cause: none of these decks found its operating point by Newton, gmin or
  source stepping, and ngspice fell back on its transient operating point, a 10 us
  pseudo-transient that runs the event side too (16 of the 32 decks that started got their
  operating point that way); in a deck that stopped, the alternations of the analog and event
  solutions ran it 12 times, and ngspice gave up with the flags' outputs still changing. Two
  things made the operating point fragile: with the pump off and PRESET low at time 0, the
  filter's CP, NZ and CTRL had no DC path but the switches' leakage (CTRL at 1.60 V at tt,
  above the window, 0.945 V at ff_cold), and whether gmin stepping converged on them turned on
  trifles (an unrelated resistor and current source added to one deck flipped it); and the
  phase-domain ring's sample of its curve (HELD) is held through a conductance exactly zero
  once INJ passes (HOLD + 0.05) x VRING, which Newton's first steps crossed (INJ 0.60 V on a
  VRING of 1.85 V): a singular matrix. Fix: the filter starts at VRING/2 (.ic, VRING from the
  fit), where PRESET takes it from the first REF edge; HELD tracks at the operating point (time
  0, no pulse; the transient is unchanged); and the settle run turns the transient operating
  point off, as the PLL decks do, so that a missed one fails at once. With HELD's fix alone
  (5ae95af) ff_cold still missed the operating point at 13 of 66 currents (-2 to +2 % of the
  fit's, N = 5 to 7.5). Runs at 5d3db8b (Settle(c, N, tag).fit() and its deck, cut short and
  the ring current set by a driver outside the repository; SIGNOFF_* from `signoff sim
  signoff/wacmd.toml loop --corner C`): every deck found its operating point by gmin stepping
  and started: the 41 currents (20 ns), the 9 that had stopped (300 ns), N = 5 to 7.5 in half
  steps at tt, ss_hot and ff_cold at the fitted current (300 ns, 12 to 27 CPU-seconds each) and
  at 11 currents from -2 to +2 % of it (20 ns). The whole settle run at N = 7.5, tt (same
  driver): freq_error_settle -1.428 ppm at 6ab92ce, -1.427 with HELD's fix and no transient
  operating point (5ae95af), -1.721 with the filter's start (5d3db8b); lock_settle 2.780, 2.780
  and 2.820 us; 169, 159 and 200 CPU-seconds. The filter's start moved them: the old CTRL,
  above the window, held VTRK at 0.787 V against 0.783 now (still 0.785 against 0.782 at 2 us)
  and ran the ring fast until PRESET had pulled CTRL in, so that the ring's phase at the
  hand-over (603 ns) stood at 10.23 cycles against 7.64; acquisition then took 4 REF cycles
  longer. At ff_cold, N = 7.5: -0.167 and -0.136 ppm, 1.93 and 1.88 us (6ab92ce and 5d3db8b;
  251 and 277 CPU-seconds). The whole run at N = 5, tt (5d3db8b, 93 CPU-seconds) started and
  set LOCKED 0.53 us after the hand-over, but at 1.99 us (absolute) injection and LOCKED went
  off and RSTB was pulsed: the bench reports lock lost after LOCKED. Not traced; the settle run
  at N = 5 is not part of the loop bench.

## Release 0.1

### Loop bench (benches/loop.py) on the behavioural blocks
- The ideal REFD-to-PFD delay (a lossless line) rang to 3 V and hung the event-driven PFD: the
  behavioural REFD edge was a few ps long against 20 ps time steps, and a line is exact only for
  edges slower than the step. Fix: a 15 ps RC ahead of the line, the same network in both paths.
- The behavioural divider lost counts (DIV period 13.3 ns, not 10 ns, at N = 7.5): its both-edge
  pulses were 20 ps wide, as narrow as the analog steps. Fix: 200 ps pulses.
- The divider's reset release alone could not put DIV on the injected crossing: at a whole N the
  injection may hold either crossing of stage 1, and DIV counts one kind. Fix: the search also
  sets the ring's start polarity (an .ic on stage 1 during the operating point), and accepts an
  alignment within a quarter ring cycle.
- A secant search of zero net charge wandered (the charge of a 4-cycle count moves by about
  0.3 fC from run to run at N = 7.5) and left the lock range. Fix: bracketing (steps of 10 mV or
  more, from the measured slope), then false position to 1 mV; a run whose DIV left the
  injected crossing counts as past the zero.
- The lossless-line delay also stopped the transistor loop ("timestep too small" at its
  controlled source). Fix: no delay element at all: for the +-13 ps runs the PFD's reference
  comes from a replica injector fed with REF moved by +-13 ps; the 0 ps run ties REFD to the PFD.

### Loop bench on the transistor blocks (integration)
- The first full-loop band step took over 6 minutes (eight rings with bias, buffer and divider
  in one deck, about 0.5 s a simulated ns each). Fix: a binary band search (four or five single
  rings, 25 ns each) as the logic runs it; after the nominal search the offset runs, the closed
  loops and N = 5 run side by side.
- The search counted the filter's currents with the pump's: the filter's capacitors return to
  VRING, which settles over microseconds once the ring runs, and a charge of about -17 fC a
  cycle appeared with no pump cause. Fix: the top level brings the pump's output (CPO) apart
  from the filter's input (CP); the search holds both and counts the pump's current alone.
- The closed loop started about 10 mV below the searched CTRL and lost lock: the operating
  point is found with the ring stopped, and VRING falls about 10 mV when the ring runs, taking
  CP and CTRL with it (the capacitors return to VRING, as designed). Fix: the closed loop starts
  at the searched CTRL plus VRING's settling measured in the search's own run.
- The tracking integrator railed at the operating point (CTRL off VRING/2 while it integrates),
  moving the ring by tens of MHz. Fix: the search holds VTRK (TRK_EN = 0, as in acquisition);
  the closed loop starts VTRK at mid-range and lets it run.
- The free-running skew between stage 1 and the shadow paired edges by index and came out a
  whole period off (-1286 ps for +31 ps). Fix: each edge against the nearest.
- F1/F3 alignment, first cut: at the zero of the pump's charge the ring ran free at 745.6 MHz
  between injections (tt), so every injection corrected about 59 ps: the PLL's aim and the
  injection's lock point were far apart. Searches with the PFD's reference moved by -120 and
  -196 ps (the replica path) left the ring free-running at 749.6 and 753.3 MHz: REFD had to
  come about 129 ps earlier. The sum of what the first replica left out agrees within about
  10 ps: the shadow leads stage 1 by 31 ps, the PFD's zero of charge needs FB 34 ps after REF,
  the replica's t_div (153 ps) exceeded the divider's (118 ps) by 35 ps, and the lock point
  sits about 20 ps before INJ's fall. Fix: REFD is
  now REF through the pulse's own delay chain to D2's fall and two gates (NOT NOT D2 with the
  trim load): 18 ps after INJ's fall at tt. The trim step fell to 3.1 ps at ff_cold with the
  faster node; the unit capacitor went 1.5x and the K1 and X devices were resized to keep the
  place.
- With the new REFD and the second PFD/pump, a preview of the loop bench (`signoff sim
  signoff/wacmd.toml loop --corner tt,ss_hot,ff_cold`, stopped before its closed loops ended)
  still found the ring free-running below 750 MHz at the zero of the pump's charge: 748.2 MHz
  at tt, 746.5 MHz at ss_hot (each injection correcting about 18 and 35 ps a reference
  period). By the first calibration (0.049 MHz a ps of the PFD's reference at tt), REFD had to
  come about 37 ps earlier at tt and more at ss_hot. REFD could not come earlier without
  shrinking the trim step below its row (at ff_cold it fell to 3.7 ps with a faster node). Fix:
  DIV, the PFD's other input, leaves the divider through two more inverters (the counter and
  the swap keep the inner node): the divider's clock-to-DIV went from 118 to 160 ps at tt,
  from 150 to 203 ps at ss_hot and from 94 to 128 ps at ff_cold (div bench); counting is still
  right at every D and corner.
- ngspice stopped at ss_hot on wacmd_bias ("Pclm is not positive"): the kit's ss pMOS bin for
  W 0.42-0.55 um at L 8-20 um has a negative Pclm. The start-up pull-ups of wacmd_bias and
  wacmd_trk (W 0.42, L 20) moved to W 0.6 (the next bin). The bias and trk benches were rerun.

### wacmd_lpf
- Zero over corners: C1 = 46 pF (the architecture's figure) with R = 14 kOhm gives 0.247 MHz at
  tt, but the resistor corner (-16 %/+20 % with temperature) and the MIM corner (+-11 %) move
  R*C1 by -26 %/+35 %: 0.33 MHz at ff_cold, over 0.25. Fix: C1 = 36 x (30 x 30 um) = 65.5 pF,
  zero 0.174 MHz at tt, 0.235 MHz at ff_cold (lpf bench, `signoff sim signoff/wacmd.toml lpf
  --corner tt,ss_hot,ff_cold`).
- First ripple pole: with C2 = 0.4 pF, C3 = 0.3 pF, R3 = 7 kOhm, the true pole of the CP-to-CTRL
  transimpedance was 14.4 MHz at tt (C3 loads CP through R3) and about 10.7 MHz at ss_hot: no
  margin. Fix: C2 = 0.30 pF, C3 = 0.20 pF, R3 = 10 kOhm: 14.1 MHz at ss_hot, p3 >= 105 MHz.
- Cost: C1 is about 33,000 um2 of MIM, and it slews 1 V in about 2.2 us at 30 uA.

### wacmd_obuf
- First cut (input inverters, a second cross-coupled stage, NAND2, driver): duty within 1.6 %,
  no runt, but 231 ps delay and d(tpd)/dVDD of -130 to -170 ps/V (6 ps pp from 20 mV peak).
  Fix: the second stage dropped, the NAND2 and the enable flip-flops clocked from the
  cross-coupled input stage: 199 ps, duty 49.7-50.5 %, kvdd -145/-88 ps/V.
- The buffer's 2 ps share of the ripple budget is still missed (estimate 4.0-7.6 ps from kvdd x
  40 mV pp; project row obuf_ripple_share, printed as a stretch row). Attempts: (1) a latch-type
  level-shifter front end: duty 56-59 %, kvdd -210 ps/V, dropped; (2) sizing: kvdd within 10 %;
  (3) nfet_01v8_lvt in the gate and driver: 12 % better, not worth it; (4) the NAND2 gated
  directly by INP: rise -44 ps/V but fall -117 ps/V and 11 fF on each ring output, dropped.
  Cause: any CMOS driver on VDD into 100 fF moves about -70 ps/V by itself. The ripple bench
  gives the real figure; moving the front end onto VRING (a new port) is the way left, for 0.2.
- The runt detector was checked on a deliberately wrong variant (the NAND2 gated by EN
  directly): 11 runts found; the design has none over a 12.5 ps sweep of EN's phase.

### wacmd_bias
- A native follower at L = 0.5 um rejected only about 16 dB (gm/gds 5.6 at 0.2 V). Fix: L = 0.9
  um (gm/gds about 16, 24 dB), W = 10 mm to hold the drop under 0.3 V at 5 mA, ff_cold.
- With a 73 pF MIM gate capacitor the gate carried -26 dB of VDD ripple through the follower's
  Cgd, -19.6 dB in all. Fix: a 0.27 nF nMOS gate capacitor: 22.2-22.5 dB.
- The first beta multiplier latched high (R 4.6 kOhm, pMOS W/L 1). Fix: W/L 8, R about 8.7 kOhm.
- Start-up: a 100 kHz RC alone reaches 52 % in 2 us. Fix: a native diode from VDD to the gate
  (300 um): 1.37 us worst.
- Light load: the drop at 1 mA, ss_hot, was 0.129 V (under 0.15). Sizing cannot fit both ends
  (0.129 V at ss_hot 1 mA to 0.284 V at ff_cold 5 mA). Fix: a drop-floor loop (VRING against
  11/12 VDD pulls the gate down through the filter resistor): 0.182 V, +60 uW.
- Bench artefact: under trap a 0 V source's current decayed for microseconds after a 100 ps EN
  edge while every node had settled. Fix: IREF measured across a 1 kOhm sense resistor.
- IREF mismatch was 5 % (1 sigma) with small devices; 2.6 % with 4x the areas (scratch Monte
  Carlo at tt, not a bench).

### wacmd_trk
- A long-pMOS bias gave ki from 4.4e3 to 1.8e4 /s: 2.89 kHz at ff_cold against 3 kHz. Fix: a
  weak-inversion constant-gm core: 0.84-1.38 kHz.
- The core's start-up node sat at 0.62 V and kept injecting current (tail 27 nA, not 10). Fix:
  three pull-up devices and a W/L 40 sense: the node sits at 10-20 mV.
- Hold too slow with a 2 x 140 kOhm divider (1.4 us time constant). Fix: 2 x 50 kOhm and a
  wider transmission gate: 1.6-2.7 us to within 20 mV from 0.5 V away.
- Open: the integrator slews about 0.5 mV/us once |CTRL - mid| passes 70 mV, which tracks 0.06
  to 0.12 K/us of drift; the review's F7 ramp (1 K/us) needs 4-8 mV/us. Left for release 0.2
  (the ramp test is the model's and logic's).

### wacmd_inj
- Width spread too large in the first cut (170/223/315 ps at ff/tt/ss). Cause: nMOS edges and
  slow slopes spread about 2x from ff_cold to ss_hot in this kit; a pMOS at L = 0.15 spreads
  1.27x. Fix: the width is made of pMOS edges and REF drives the pulse gate directly: 96/117/130 ps.
- The replica was 5-15 ps off, varying with corner: a copy NAND with tied inputs did not copy a
  short pulse's settling. Fix: the pulse node is shared and the REFD path starts from an exact
  copy of the INJ driver with INJ's load: 1.6-2.1 ps at every corner.
- REFD was timed by the wrong edge (the K chain fell after RF). Fix: K from D2 through two
  strong inverters, 50-67 ps clear of both edges.
- The trim on the NOR output gave 12-22 ps steps (1.9x spread). Moved to E2: 5.4-8.1 ps.
- INJ-to-REFD mismatch 3 sigma was 12.9 ps (budget 7). Cause: small nMOS at L = 0.15 mismatch
  about 29 mV in this kit. Fix: shared pulse node, E2 at W 2 L 0.3, trim switches at L 0.3, REFD
  pMOS W 5: sigma 1.42 ps, 3 sigma 4.3 ps (inj_mm, 30 samples at tt).
- A first mismatch deck read the first edge after the operating point, where the trim
  capacitors' charge moved it by 10 ps. Fix: measure the 2nd and 3rd edges; the bench fails
  when they differ by more than 0.5 ps.
- INJ with EN = 0 bumped 141 mV (coupling from the pulse node). Fix: a W 5 hold nMOS: 40 mV.
- Open: the width and trim step grow as VRING falls (160 ps at VRING = VDD - 0.3 at ss_hot);
  inside 80-150 ps down to VDD - 0.25. wacmd_bias gives VDD - 0.22 to 0.28 V.

### wacmd_div
- Outputs floated in the first cut: a retiming TSPC flip-flop with a delayed-clock nMOS in its
  output stack shared charge while CK was low (1.8 V fell to 0.95 V). Fix: a weak keeper on
  every TSPC output; the delayed clock removed.
- ngspice does not tell net names apart by case: an internal `wnb` was the port `WNB`, which
  shorted the toggle gate. Fix: renamed, and a check for such collisions.
- Clock-to-DIV was 350 ps through selector, tree, flip-flop and two inverters. Fix: DIV set
  straight from CKP/CKN by one complex gate and an inverter: 107-118 ps at tt.
- A falling-edge counter (to drop the G latch) left G settling 490 ps after CKP fell, more than
  half a cycle at 1.4 GHz. Fix: back to the rising-edge counter with G latched.
- The DIV reset pulse, gated by CK high, was 100 ps wide at 1.4 GHz and half-reset the latch.
  Fix: gated by CK low, a full half cycle at any rate.
- Bench: ngspice under trap stopped with a 5e-23 s step at pulse-edge corners. Fix: control
  edges a quarter cycle from clock edges, and a smooth clock with no breakpoints.

### wacmd_ring
- Too slow at first (160-320 MHz): devices too small for the 12 fF wire loads. Fix: sizing.
- Supply sensitivity of 600-900 MHz/V with resistive legs and a CTRL V-to-I referred to VSS.
  Cause: the rail-to-rail swing and drive, and a CTRL that moves with VRING. Fix: mirror legs
  fed by an in-cell constant-gm reference, a starving foot whose fixed current balances the
  positive term, and CTRL -> BIAS referred to VRING (subtracted from a constant-gm sink). This
  departs from the architecture's resistive loads at BIAS and BIASN with a 1 V level shift.
- The constant-gm reference stuck near 1.6 uA at tt (no headroom with regular-Vt pMOS). Fix:
  lvt pMOS.
- The level shifter had almost no tuning range (Vsg and body effect of the V-to-I pMOS). Fix:
  lvt, W 16, body tied to its source. It still turns off for VRING - CTRL under about 0.65 V,
  which is why Kvco falls at the top of the window.
- Supply sensitivity +190...+212 MHz/V at ss_hot: the reference current moved 2.4 % per 50 mV
  hot. Fix: L = 2 on every device mirrored from the reference.
- Bands 1 and 2 came out equal: the kit's subcircuits ignore `mult=`. Fix: binary widths.
- Band legs too strong (band 7 at ss_hot oscillated with a 10 mV swing). Fix: unit leg W 0.86.
- VTRK range (project row ring_vtrk_range, >= 12 %) missed, three attempts: (1) 4.9 % at tt;
  (2) a larger sink and a 4 kOhm resistor: up 6.5 %, down 11.7 % (scratch), but fmin at ss_hot
  rose to 500.35 MHz and failed range_low; (3) back to (1): 4.6 % tt, 3.5 % ss_hot, 5.9 %
  ff_cold (ring bench, `signoff sim signoff/wacmd.toml ring --corner ...`). Cause: the V-to-I
  pMOS dies near VTRK = VRING - 0.65 V and added pull-up current saturates at high frequency.
  Next: a down-shifted VTRK (a native follower) or a VTRK that also acts on the foot. The row
  stays pending with its best figure.
- The ring bench took 13-19 minutes a corner (58 instances in 8 sequential decks). Fix:
  one small deck a point, four at once: about 6 minutes a corner at ff_cold.
- Open: the shadow's crossing leads stage 1's by about 31 ps in free run at tt (the loop
  bench's band step measures it): their loads differ. The loop's REFD alignment absorbs it for
  now; the architecture wants the shadow loaded like stage 1.

### wacmd_pfd and wacmd_cp
- Reset pulse too long (167-307 ps at tt in early versions): an AND and an inverter chain on
  heavily loaded nodes. Fix: RST as a NOR of the inner nodes, wider pull-downs, keepers at
  L = 0.5: 102 ps at tt, 131 ps at ss_hot.
- Pump currents 40 uA, not 30: the kit's `mult` does not multiply the device. Fix: widths.
- Cascode mains in triode (Vds 37 mV): the self-bias resistor too short. Fix: 25 kOhm.
- Steering switches dropped 0.2-0.56 V mid-window (body effect on regular-Vt gates), pushing
  the cascodes out of saturation. Fix: low-Vt transmission gates.
- The dummy node sat 40-60 mV off OUT with a one-stage OTA. Fix: a two-stage OTA, within 5 mV.
- PHERR never set (delay line of the wrong polarity, 800 ps), then hung mid-rail (slow clock
  edges), then stuck once set (clocked by UP OR DN, whose 100 ps lock pulses never passed the
  line). Fixes: corrected and shortened line, sharp clock inverter, clock from NOR of the
  buffered REF and FB.
- Static phase error under mismatch (locked row static_phase_error, +-50 ps, mean +- 3 sigma of
  30 samples; project row pfdcp_3sigma, +-15 ps). Attempt 1: a 1 pF dummy
  reservoir, cascodes 4x narrower, OTA input 3x wider, half-size dummy switches on OUT, PFD and
  gating logic 2-3x wider: none helped (4 seeds at tt); the cells gave mean +- 3 sigma of 49.8,
  72.7 and 35.7 ps at tt, ss_hot, ff_cold (`signoff sim signoff/wacmd.toml pfdcp --corner
  tt,ss_hot,ff_cold`): the locked row failed at ss_hot.
- Attempt 2: the systematic part (+13 ps at the window's top, -8 at its
  centre, tt) came from the pump's switch drives: the NAND/NOR edges took 25-48 ps and the two
  halves of one steering gate switched 13 ps apart, so the conduction time depended on OUT's
  level. Fix: a strong inverter stage and a cross-coupled pair that make each complementary
  gate pair cross together; nominal error now +2.3/+3.3/+3.4 ps (tt/ss_hot/ff_cold). Mismatch,
  removed group by group: the OTA (input pair and mirror) carried most, then the PFD's input
  inverters. Fix: OTA 4x area, PFD input inverters 3x wider. Result, 30 samples: mean +- 3 sigma
  -16.6...18.3 (tt), -20.2...24.3 (ss_hot), -4.0...13.6 ps (ff_cold): the locked row is met
  at every corner; pfdcp_3sigma (15 ps) still missed at tt and ss_hot and stays pending.
  Rejected on the way: NOR pull-downs 2x (no change), a symmetric reset NOR (no change),
  narrower cascodes with 3 um switches (worse), PFD outputs 2x (reset 125 ps, 5 ps dead zone).
- The new drives lowered the near-zero gain: the dead zone at ff_cold is 2.5 ps against the
  project row pfd_deadzone (2 ps), pending. Next levers: longer-L drive and aligner devices,
  larger transmission gates, the nMOS cascode kept saturated at OUT = 0.4 V.
- The charge-versus-offset slope is about twice Icp: the PFD releases its two sides in an
  order that depends on which edge came last (its inner node has not settled when RST
  arrives). It changes the slope, not the zero; not fixed.

### Loop bench, the release run (`make test` on commit a851d6f)
- The loop bench's prints: tt freq_error_ppm 463 (worst of three runs), spur_dbc -26.1, power
  3.70 mW, inj_offset_n75 -16.8 ps, inj_offset_n5 -18.4 ps; ss_hot 394 ppm, -41.7 dBc,
  0.1 ps, -14.2 ps; ff_cold none. Per run at tt: 0 ps -75 ppm and -34.8 dBc, +13 ps -463 ppm
  and -26.1 dBc, -13 ps -86 ppm and -29.0 dBc. The rows lock_typical, lock and spur are unmet
  and pending. Attempts at them so far, each recorded above: (1) the first REFD replica (the
  ring ran free at 745.6 MHz at the zero of charge); (2) REFD from the pulse's own chain,
  about 129 ps earlier; (3) DIV 42 ps later. The alignment is now near (inj_offset within
  +-20 ps, the 0 ps run locked at tt); what is left is the search's noise below.
- Closed loop at N = 7.5, 0 ps run: tt -75.2 ppm, spur -34.8 dBc (at -100 MHz), 3.70 mW;
  ss_hot -246 ppm, spur -41.7 dBc. CTRL drifted through the 1.5 us (tt 0.729 -> 0.750 V,
  ss_hot 0.689 -> 0.761 V): the search's steady state was not the loop's. Cause: the search
  counts the pump's charge over two reference cycles after five to settle (shortened from four
  after eight to save time); near the zero the count moved by +-3 fC between runs 0.1 mV apart
  at tt (the pump's dummy-node OTA still recovers from the divider's start), so the search
  stopped up to tens of mV away, and the tracking loop (crossover near 30 kHz with injection
  on) cannot settle that within 1.5 us. Next: count four cycles after eight, and release the
  divider before the pump wakes.
- At ff_cold one search run stalled (over 26 minutes of one core where 1 to 5 are usual), so the
  loop bench gave no figure there; the ripple bench's held CTRL (the free-running estimate for
  750 MHz) missed the injection's lock range at ss_hot and ff_cold (CLKOUT at 742.4 and 756.4
  MHz). Fix for the first, not verified in a whole run: each loop run has a time-out (a stalled
  run fails the bench instead of holding CI to its limit); for the second, next: find the
  held CTRL in the ripple deck itself, with short locked runs, before the two long ones.
