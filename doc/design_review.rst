wacmd: the project's review table
=================================

Every finding of "wacmd: design review of the plan, before any circuit" (F1 to F12 on the plan,
R1 to R18 on release 0.1, R19 to R34 on release 0.2 and the first drawn ring) and the project's
own cases: the failing case, its severity, the fix
(or the reason for none), the test or run that answers it and its result. Severity: high (a
binding row or the product's function fails), medium (a budget or a margin), low (cost or
clarity). Results name their run; "not run" says so. The figures quoted from a sign-off run
("ROW a (tt), b (ss_hot), c (ff_cold); met") are rewritten from that run's values by
doc/review_figures.py; the rest is written by hand.

Findings on the plan (F1 to F12)
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - The PFD aimed one ring stage away from the injected crossing (REFD replicated the
       injector and divider, the divider was clocked from O4): spur about -18 dBc, offset moving
       83 ps with N.
     - high
     - The divider is clocked by a shadow of stage 1 (never shorted), through a buffer whose
       input is a stage's input (R4).
     - Loop bench: inj_offset_n75_ps and inj_offset_n5_ps (project rows within +-20 ps); the
       spur row.
     - inj_offset_n75 -4.22 (tt), -3.84 (ss_hot), ps; met; inj_offset_n5 -9.16 (tt), -4.23 (ss_hot), ps; met; no loop figure at ss_hot (the band never reaches 750 MHz since the junction areas) (make test, commit 79d898e, 2026-12-22); spur -45.7 (tt), -45.4 (ss_hot), dBc; met (make test, commit 79d898e, 2026-12-22).
   * - F2
     - No mechanism for a 20 MHz/V supply sensitivity: 60-110 ps pp from 20 mV at 10 MHz.
     - high
     - Ring, shadow and injector on VRING (native follower from an RC-filtered VDD), filter,
       shifter and bands referred to VRING.
     - Ring bench: kvdd of every band through wacmd_bias (rows ring_ksupply_bK, 150 MHz/V);
       bias bench: rejection at 10 MHz (>= 20 dB); ripple bench: added_pp_ps.
     - ring_ksupply_b5 66.9 (tt), 118 (ss_hot), 67.5 (ff_cold), MHz/V; met (every band: rows ring_ksupply_b0 to b7); bias_rejection 22.4 (tt), 22.4 (ss_hot), 22.4 (ff_cold), dB; met; ripple_jitter 13 (tt), 19.3 (ss_hot), 5.41 (ff_cold), ps; met (make test, commit 79d898e, 2026-12-22).
   * - F3
     - The replica aimed at the pulse's centre; the injection locks near its trailing edge.
     - high
     - REFD replicates the delay to the phase-response curve's zero plus the clock-to-DIV.
     - Aim bench: replica_residual_ps (row inj_replica_residual, +-8 ps, untrimmed); model
       bench: prc_zero_ps and beta per corner.
     - inj_replica_residual 2.99 (tt), 2.91 (ss_hot), -7.48 (ff_cold), ps; met; model_beta 0.358 to 0.451 (tt), 0.175 to 0.176 (ss_hot), 0.646 to 0.749 (ff_cold); missed; model_prc_residual 2.35 to 6.49 (tt), -7.09 to 4.6 (ss_hot), -5.26 to -2.93 (ff_cold), ps; met (make test, commit 79d898e, 2026-12-22).
   * - F4
     - The spur budget ignored the PFD and pump's offset.
     - high
     - One offset budget of 25 ps; PFD and pump designed to 15 ps 3 sigma.
     - Loop bench: transistor runs at 0 and +-13 ps between REFD and the PFD (row spur, worst
       run); pfdcp bench: 30 samples (row pfdcp_3sigma, +-15 ps).
     - spur -45.7 (tt), -45.4 (ss_hot), dBc; met (the worst of the 0 and +-13 ps runs); pfdcp_3sigma -19.3 to 21.4 (tt), ps; missed; static_phase_error -19.3 to 21.4 (tt), -23.1 to 22.7 (ss_hot), -12 to 22.6 (ff_cold), ps; met (make test, commit 79d898e, 2026-12-22).
   * - F5
     - Phase margin under 55 deg at the top of the bandwidth spread; mobility widens it.
     - high
     - IREF from a constant-gm reference on the filter's resistor, additive bands, zero and
       poles placed with margin, PM computed with the sampling delay.
     - Model bench: pm_deg and bw_mhz for every N at every corner (rows phase_margin,
       bandwidth).
     - phase_margin 75.1 to 75.6 (tt), 74.4 to 75.6 (ss_hot), 74.4 to 74.6 (ff_cold), deg; met; bandwidth 1.44 to 1.82 (tt), 1.47 to 1.79 (ss_hot), 1.36 to 2.23 (ff_cold), MHz; met; model_bw_budget 1.44 to 1.82 (tt), 1.47 to 1.79 (ss_hot), 1.36 to 2.23 (ff_cold), MHz; missed (make test, commit 79d898e, 2026-12-22).
   * - F6
     - The band search could keep a band that cannot reach the target.
     - high
     - The chosen band's upper neighbour counted once more, the nearer kept.
     - Logic bench: band search on each corner's band tables, the target just below the next
       band's centre.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - F7
     - Drift after lock pushed CTRL out of the window; recovery overclocked the fabric.
     - high
     - wacmd_trk's slow CTRL-centring integrator on a VTRK leg; CLKOUT gated until LOCKED.
     - Logic bench: the +-1 K/us sweep over -40 to 125 deg C around the model; obuf bench: no
       runt pulse at enable; trk bench: slew at 0.2 V (row trk_slew).
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22); obuf_runt 0 (tt), 0 (ss_hot), 0 (ff_cold); met; trk_slew 4.7 (tt), 5.19 (ss_hot), 4.54 (ff_cold), mV/us; met.
   * - F8
     - Count-based lock and loss-of-reference fired at random (REF and DIV edges coincide).
     - high
     - Lock \|count - 32\| <= 1, loss >= 2 or PHERR; REF_LOST from a REF Gray counter sampled in
       the DIV domain.
     - Logic bench: synchronisers taking random values over 10^4 lock windows.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - F9
     - Injection enabled after a frequency-only test could capture the wrong crossing.
     - high
     - PLL_ACQ and LOCKED each need PHERR clear for 16 cycles.
     - Logic bench: injection on at the worst and at random phases, around the model.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22); the loop bench's settle run: loop_settle_slip 0.0189 (tt), 0.0448 (ss_hot), cycles; met.
   * - F10
     - N and mode in different registers: a change passed through a forbidden pair.
     - medium
     - CFG = {mode, D} in one register; a refused write leaves the loop alone.
     - Logic bench: every pair of CFG settings and bad writes.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - F11
     - The lock-time split could not hold its own windows.
     - medium
     - Lock and acquisition exits by 16 clear PHERR cycles.
     - Model bench: lock_us at every corner and N (row lock_time).
     - lock_time 8.18 (tt), 8.75 (ss_hot), 7.6 (ff_cold), us; met (make test, commit 79d898e, 2026-12-22).
   * - F12
     - Range margin thin against extraction.
     - medium
     - 10 % margin (fmin <= 450 MHz at ff_cold, fmax >= 825 MHz at ss_hot) and wire loads.
     - Ring bench: fmin_mhz, fmax_mhz; the extracted ring in release 0.3.
     - range_low 390 (tt), 389 (ss_hot), 383 (ff_cold), MHz; met; range_high 1.05e+03 (tt), 912 (ss_hot), 1.23e+03 (ff_cold), MHz; met; band_overlap 40.4 (tt), 37.3 (ss_hot), 44.8 (ff_cold), %; met (make test, commit 79d898e, 2026-12-22); on the extracted ring (signoff run signoff/ring.toml -j 3, commit 3d55e61, the denser stage): fmax 642.0 MHz (tt), 569.6 (ss_hot), 706.2 (ff_cold) against the review's 825 at ss_hot, missed; fmin 227.3 MHz at ff_cold, within 450 (pending: range_high_extracted, review-F12-extracted).

Findings on release 0.1 (R1 to R18)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The loop bench measured lock and spur on a loop still moving (CTRL 0.729 -> 0.750 V in
       1.5 us; the +13 ps run slipped).
     - high
     - The two-run loop bench: a settle run with the ring and divider in the phase domain,
       then transistor runs started at the equilibrium line's zero.
     - Loop bench: rows lock_typical, lock, spur; each transistor run prints CTRL's drift.
     - lock_typical 40.3 (tt), ppm; met; lock 40.3 (tt), 76.3 (ss_hot), ppm; met; spur -45.7 (tt), -45.4 (ss_hot), dBc; met; loop_settle_slip 0.0189 (tt), 0.0448 (ss_hot), cycles; met (make test, commit 79d898e, 2026-12-22).
   * - R2
     - CI would not fit a 2-core machine; a stalled transient held it 43 minutes.
     - high
     - The simulation budget: points in .control loops, a time-out on every run.
     - The release run's CPU-minutes, per bench and in all, in the README.
     - The release run's CPU and wall time are in the README ("Run it"); every ngspice run has a time-out, counted in CPU seconds. The release run (make test, commit 79d898e, 2026-12-22) took 479 CPU-minutes against 240 (590 in the run before, commit eb8a3b2) and 82 minutes on 8 cores: not met (pending, cpu-budget; design notes, loop bench).
   * - R3
     - The ripple bench held a CTRL outside the injection's lock range (ss_hot, ff_cold).
     - high
     - The bench finds its own lock point on its own deck and fails unless the count is
       right.
     - Ripple bench at every corner (rows ripple_jitter, ripple_count).
     - ripple_jitter 13 (tt), 19.3 (ss_hot), 5.41 (ff_cold), ps; met; ripple_count 0 (tt), 0 (ss_hot), 0 (ff_cold); met (make test, commit 79d898e, 2026-12-22).
   * - R4
     - The shadow led stage 1 by 31 ps in free run.
     - medium
     - The shadow drives the divider through a buffer whose input equals a stage's input.
     - Ring bench: shadow_skew_ps (row ring_shadow_skew, +-5 ps).
     - ring_shadow_skew -0.0483 (tt), 0.13 (ss_hot), -0.0304 (ff_cold), ps; met (make test, commit 79d898e, 2026-12-22).
   * - R5
     - The PFD and pump's gain doubles near zero offset.
     - medium
     - The model takes the measured charge-against-offset curve.
     - Model bench: pm_deg and bw_mhz from the measured curve.
     - bandwidth 1.44 to 1.82 (tt), 1.47 to 1.79 (ss_hot), 1.36 to 2.23 (ff_cold), MHz; met; model_bw_budget 1.44 to 1.82 (tt), 1.47 to 1.79 (ss_hot), 1.36 to 2.23 (ff_cold), MHz; missed (make test, commit 79d898e, 2026-12-22).
   * - R6
     - Whether lock survives -40 to 125 deg C in one band was unknown.
     - medium
     - The ring bench measures df/dT of every band; the model sweeps temperature; the window
       flags restart the loop in the neighbour band with CLKOUT gated.
     - Ring bench: dfdt_bK_ppm_per_k; logic bench: the temperature sweep around the model.
     - The ring bench prints df/dT of every band; the logic's temperature sweep runs around the model: logic_tests 0 (tt); met (make test, commit 79d898e, 2026-12-22). Open: the locked band's hold range at the measured df/dT (the model bench prints hold_hi and hold_lo; no row yet).
   * - R7
     - PLL_ACQ could hang after a change of N; a lock outside the window was accepted.
     - high
     - wacmd_trk's window flags to the logic; PLL_ACQ leaves after 8 flagged cycles or 512
       unclear ones.
     - Logic bench: N = 5 -> 6.5 with the model's gains, and a lock outside the window; trk
       bench: flag levels and delay.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22); trk bench rows of the flags' levels and delay (met, same run).
   * - R8
     - REF_LOST tripped on a good reference whenever DIV ran above 2 x REF.
     - high
     - Fewer than 2 REF counts in 8 DIV cycles.
     - Logic bench: a good REF with DIV at 1.1 x the fastest band-search rate.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - R9
     - A transistor run reports the spur of the point where it starts.
     - high
     - Offset runs placed by one count each with the offset in place; a run counts only if
       its own mean net charge is within +-0.1 fC a cycle; the sign from the line's slope
       and the corrections.
     - Loop bench: charge of each run (rows loop_run_charge_*), line and correction signs
       (rows loop_line_sign, loop_corr_sign, loop_corr_sign_each).
     - loop_run_charge_0ps -0.305 (tt), 0.271 (ss_hot), fC; missed; loop_run_charge_p13ps -0.298 (tt), -0.0499 (ss_hot), fC; missed; loop_run_charge_m13ps -0.182 (tt), -0.121 (ss_hot), fC; missed; loop_line_sign 0.272 (tt), 0.548 (ss_hot), fC/mV; met; loop_corr_sign 1.78 (tt), 1.49 (ss_hot), ps/mV; met; loop_corr_sign_each 0 (tt), 0 (ss_hot); met; loop_count 0 (tt), 0 (ss_hot); met (make test, commit 79d898e, 2026-12-22).
   * - R10
     - The 256-cycle PLL_ACQ time-out fired on ordinary acquisitions.
     - high
     - 512 cycles, then a full band search when no window flag is set. Under a band
       override a held window flag whose step would give the same band back no longer
       presets it: PLL_ACQ acquires on (the case from 8.9 % off at ss_hot overshot the
       window's top and was preset into the same band forever; design notes, logic).
     - Logic bench: acquisitions from the band's worst offset; model bench: lock_us.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22); lock_time 8.18 (tt), 8.75 (ss_hot), 7.6 (ff_cold), us; met.
   * - R11
     - The simulation budget did not close.
     - high
     - A table of shares within 240 CPU-minutes; a phase-domain ring in the settle run;
       grouped decks. Then: the loop's waits from the fitted beta, one offset count each, the
       ripple bench's long run at 50 steps a cycle, the agree bench's steps sooner (design
       notes, loop bench); more is needed.
     - The release run's CPU-minutes per bench.
     - The release run (make test, commit 79d898e, 2026-12-22) took 479 CPU-minutes against 240 (590 in the run before, commit eb8a3b2) and 82 minutes on 8 cores: not met (pending, cpu-budget; design notes, loop bench).
   * - R12
     - The agreement's injection-off run started at the injection-on equilibrium.
     - medium
     - The off run starts at its own equilibrium (the ring free at 750 MHz, DIV at the PFD's
       zero), the ring's frequency measured on the same deck with the pump off and CTRL moved
       by its error (the fit's CTRL left it 780 ppm off at ss_hot).
     - Agree bench (row model_agreement).
     - model_agreement 51.8 (tt), 58.9 (ss_hot), 84.1 (ff_cold), %; missed (make test, commit 79d898e, 2026-12-22).
   * - R13
     - In LOCKED the window flags were only status.
     - high
     - A flag held 8 REF cycles in LOCKED takes the loss-of-lock path.
     - Logic bench: window-flag exits in PLL_ACQ and LOCKED; the temperature sweep.
     - logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - R14
     - The ripple row subtracted peak-to-peak values.
     - medium
     - Added jitter is the peak to peak of the edge-by-edge difference of the ripple and
       quiet runs' TIE.
     - Ripple bench; a known-answer test of the measurement (tests/test_ripple.py).
     - ripple_jitter 13 (tt), 19.3 (ss_hot), 5.41 (ff_cold), ps; met (make test, commit 79d898e, 2026-12-22); tests/test_ripple.py passes in the same run.
   * - R15
     - PRESET could not settle the filter within a band-search count.
     - high
     - PRESET drives CP and C1's plate NZ through about 1.1 kOhm each; VTRK held from reset
       likewise.
     - cppreset bench (rows cp_preset_tau, cp_preset_settle); trk bench (row
       trk_hold_powerup); start-up bench: the first count from either rail (row
       startup_count, 1 %).
     - cp_preset_tau 69.2 (tt), 91 (ss_hot), 51.1 (ff_cold), ns; met; cp_preset_settle 326 (tt), 440 (ss_hot), 225 (ff_cold), ns; met; trk_hold_powerup -0.703 (tt), -0.76 (ss_hot), -1.73 (ff_cold), mV; met; startup_count 0.00397 (tt), 0.00293 (ss_hot), %; met (make test, commit 79d898e, 2026-12-22).
   * - R16
     - VRING still rising 6-8 us after power-up.
     - high
     - Start-up branches switched in by SU during reset and BIAS_WAIT, with their own floor
       copies, so VG's time constant drops without a step at release.
     - Bias bench: VRING within 5 mV at BIAS_WAIT's end and after SU falls (rows
       bias_startup_error, bias_release).
     - bias_startup_error 0.0721 (tt), 0.0556 (ss_hot), 0.04 (ff_cold), mV; met; bias_release 0.561 (tt), 0.613 (ss_hot), 0.581 (ff_cold), mV; met (make test, commit 79d898e, 2026-12-22).
   * - R17
     - The divide-by-6 counter had a lock-up cycle.
     - high
     - A self-correcting next-state term for every modulus, DIV set from one state; RSTB
       pulsed on every entry to PLL_ACQ.
     - Div bench: every unused state at every D by .ic (row div_lockup).
     - div_lockup 0 (tt), 15 (ss_hot), 0 (ff_cold); missed; div_lockup_cases 60 (tt), 60 (ss_hot), 60 (ff_cold); met (make test, commit 79d898e, 2026-12-22). Found since: odd D miscounts on the ring's own clocks at ff_cold, band 0, CTRL 0.4 V (div_count_ring 0 (tt), 0 (ss_hot), 0 (ff_cold); met), pending.
   * - R18
     - The pump's dummy OTA could not sink the steered current.
     - high
     - An output stage with a 100 uA sink and a feed-forward kick from the switch drives.
     - cpdum bench: 5 ns DN-only and UP-only pulses, DUM within 10 mV of OUT (row
       cp_dum_follow).
     - cp_dum_follow 4.24 (tt), 5.21 (ss_hot), 3.09 (ff_cold), mV; met (make test, commit 79d898e, 2026-12-22).

Findings on release 0.2 and the first drawn ring (R19 to R34)
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R19
     - The whole-PLL transients locked the ring to the time grid: a whole number of uniform
       steps a locked ring cycle (50), REF's edges restarting the step sequence every period;
       the agree bench's injection-off run at tt stopped 8.6 ps from REFD while the pump still
       delivered charge (49.8 ns against the model's 121.5).
     - high (model_agreement, and every transistor figure of a locked ring)
     - Every ring, ripple, loop, model and agree transient that holds a free-running or locked
       ring runs at 50.37 steps a locked cycle for frequency and 200.37 for jitter
       (fit.ring_step refuses a whole number); every free-running frequency a transistor run
       uses is measured on that run's step; the agree bench's injection-off run counts only
       if its net charge over its last 8 cycles is within +-0.1 fC a cycle (row
       agree_off_run_charge).
     - One loop count and the ripple bench at tt at both steps (design notes, loop bench);
       agree bench at every corner (row model_agreement).
     - At tt, old step against new: one open-loop count +0.055 -> +0.010 fC a cycle,
       correction -9.5 -> -8.1 ps; the ripple bench's added_pp_ps 6.820 -> 6.887 ps, its free
       ring at 50 steps a cycle held 236 ppm slow by the grid (design notes, benches).
       model_agreement 51.8 (tt), 58.9 (ss_hot), 84.1 (ff_cold), %; missed;
       agree_off_run_charge 0.761 (tt), 0.543 (ss_hot), -2.71 (ff_cold), fC; missed (`signoff
       sim signoff/wacmd.toml agree --corner C`, commit 851113e); pending, traced as far as
       the design notes say.
   * - R20
     - The model bench took the shifters' noise at BIAS and TBIAS only; NB also reaches the
       ring through the band legs' copy and the feet, in phase: the reference's share read
       low by 1.45 to 1.63 in amplitude.
     - high (random_jitter read low)
     - The bench refers the bias's noise to the ring's frequency through every line that
       reaches the stages (BIAS, TBIAS, the band legs' gates, NF): each line's df/dV measured
       on the free ring with small currents into each node, solved together, and closed on
       NB (the lines' parts must give NB's own df/dV within 2 %, else the bench fails); one
       .noise of the frequency-referred sum, which the model integrates; the ring's held
       .noise holds every line, so their noise counts once.
     - Model bench at every corner (rows random_jitter, model_rj_pump; figures kline_*,
       knb_*, lines_closure_*); a known-answer pytest of the referral (two correlated lines
       of unequal gain in both orders, a missing line, which fails; an ngspice toy circuit).
     - At 100 kHz the lines read 1.56 (tt), 1.64 (ss_hot), 1.49 (ff_cold) times the sinks
       alone at N = 7.5; closure within -0.05 to +0.12 %; random_jitter 10.45-13.90 ->
       14.71-17.88 ps (tt), 15.51-18.44 -> 18.84-28.60 (ss_hot), 8.13-10.99 -> 12.25-12.76
       (ff_cold), missed; model_rj_pump 17.8, 28.5, 12.7 ps, missed (`signoff sim
       signoff/wacmd.toml model --corner C`, commit 446ec5d); the test passes (make pytest);
       a missing NF passes the closure (NF follows PBL), leaving out the band legs or BIAS
       fails it (design notes, model bench). Pending until the ring's filtered line
       (R21).
   * - R21
     - Most of the reference's share is thermal noise below NB's 5 MHz pole: larger devices
       cannot meet the budget.
     - high (random_jitter)
     - The sinks XLSI, XTSI and the band legs' copy XBMN take their gates from NBF: NB through
       about 2.0 Mohm of xhigh_po and 20 pF of lvt nMOS (about 4 kHz, 40 us), no DC current
       (commit be8eabc).
     - The model bench's random_jitter and model_rj_pump at every corner; the ring bench
       (ring_ksupply, ring_settle) at tt.
     - On the ring before the resize (`signoff sim signoff/wacmd.toml model --corner C`,
       commits 956f6dd and 283a9b9): random_jitter 24.11 -> 3.04 ps (tt), 15.04 -> 2.56 ps
       (ff_cold), met; model_rj_pump 24.06 -> 2.62 ps (tt, missed), 13.96 -> 2.19 (ff_cold);
       the bias lines' noise at 100 kHz 470,843 -> 5,075 Hz^2/Hz; the ring's DC and supply gain
       within a few tenths of a percent (design notes, wacmd_ring redesigned).
   * - R22
     - The ring's resize for its drawn loads breaks the shadow skew (-6.2 ps at ss_hot) and
       weakens the injection against the same switch.
     - high (range on the drawn ring, spur, jitter)
     - The ring resized on wire loads estimated from the drawing's extraction (pairs at L
       0.15, tuning legs x1.4, VTRK legs x1.75, band legs and feet x2); the shadow buffer sized
       for its drawn nodes, its inputs a stage's; the injection's short grown with the band
       legs (commits 3f655f6, 5707f0f, 8f03426).
     - The ring bench at every corner (range, skew, ring_ksupply for every band); the model
       bench's model_beta at every corner and N; the div bench at ff_cold.
     - `signoff sim signoff/wacmd.toml ring --corner C`, commit 5707f0f: fmax 1044.4 (tt),
       908.2 (ss_hot), 1222.2 MHz (ff_cold), the review's 825 at ss_hot met; fmin 382.2 MHz at
       ff_cold; shadow skew -0.04 to 0.13 ps; worst ksupply 137.7 MHz/V (ss_hot, band 7); every
       ring row met but ring_vtrk_range (pending). The drawing is release 0.2's until the
       redesign is drawn (its own finding, R32's configuration). model_beta: see R24.
   * - R23
     - The PFD's phase window is blind when one input rises while the other is high (P12):
       in the RTL around the model with the window clocked as the transistors clock it, 21 of
       90 locks from reset and 48 of 63 relocks passed through INJ_ON with DIV 5.5-8.5 ns off.
     - high (a false lock)
     - Logic and model (commit 4dfb6d4): the model's PHERR takes UP OR DN pherr_window after
       each pulse's start and holds it to the next sample (the window's latch), RSTB clears the
       PFD and sets PHERR; no RSTB pulse on a CFG write that changes only the mode. The window
       in the PFD (commit e257a33): a rise of UP OR DN from both low sets a latch, whose edge
       through three inverters samples UP OR DN into PHERR, then clears it.
     - A pfd bench case, DIV 1 % slow and fast for 100 cycles at D = 10 and 13, every corner;
       cocotb lock from reset at every N and corner (5 seeds) and the change-of-N chain at each
       corner, the LOCKED cycles with DIV more than 1 ns off REFD counted (row
       logic_locked_off); a pytest of the model's window, DIV 1 % slow and fast at D = 10
       and 13.
     - Logic and model: 90 of 90 locks and 21 of 21 relocks, locked_off_cycles 0; met
       (`signoff sim signoff/wacmd.toml logic`, commit 4dfb6d4); the pytest passes. The RTL
       of e71bcb2 around the same model also gives 0: the off-REFD locks came from the blind
       window (design notes, logic and model). PFD: pfd_pherr_slip 0 failures of 390 judged
       pulses (tt, ss_hot, ff_cold); met; the cell of e71bcb2 in the same decks at ff_cold
       fails 59 to 68 of 98 a run; pfd_pherr_threshold 225 (tt), 325 (ss_hot), 175 (ff_cold), ps; met (`signoff sim signoff/wacmd.toml pfd --corner C`, commits c7e44e9, c7ae98f;
       design notes, wacmd_pfd).
   * - R24
     - The spur margin at ff_cold is over-injection times aim offset; beta 1.09 to 1.35 at
       ff_cold against the budget's 0.8.
     - high (spur)
     - The short grows with the legs: an lvt switch for band 0 and a band-enabled series pair
       per band bit, binary, twins on the other stages (commits 5707f0f, 8f03426); `make
       spur-aim`, the loop bench at ff_cold with the PFD's reference 21 ps off (outside CI).
     - The model bench's model_beta at every corner and N; the recorded closed run.
     - model_beta (N = 5 / 7.5) 0.308 / 0.461 (tt), 0.745 / 0.797 (ff_cold), met; 0.168 / 0.164
       at ss_hot, missed: the short's overdrive near VRING/2 is 4.6 times weaker at ss_hot
       against tt and 6.8 times against ff_cold, more spread than the row's 2.7 allows (model
       bench, commits 5707f0f and 8f03426; design notes). The spur-aim run is not made yet;
       pending (review-R24-beta, wacmd:spec:model_beta).
   * - R25
     - The divider's select latches take their clock from the other ring clock: odd D counts
       D - 2 when SHP and SHN overlap 0.4 ns or more (ff_cold, D = 11).
     - high (a lock at the wrong frequency)
     - Each select latch clocked from a local inverter of its own clock (CKPB, CKNB, minimum
       size), the injector's replica load following the divider's new CKP input (commit
       7ac3958).
     - The div bench's ring-clock run at band 0's centre and band 1 at CTRL 0.4 V (row
       div_count_ring_low); the divider alone with 0.2, 0.4 and 0.6 ns of overlap at D = 11,
       13, 15 (row div_count_overlap), every corner.
     - The divider of e71bcb2 at ff_cold: D = 11, 13, 15 count 2 short at 0.4 and 0.6 ns,
       56 miscounts; the new one: overlap_miscounts 0, div_ring_low_errors 0, div_ring_errors
       0 (tt, ss_hot, ff_cold); met (`signoff sim signoff/wacmd.toml div --corner C`, commit
       84667df); inj_replica_residual -17.22 (tt), -18.40 ps (ff_cold), missed, moved by the
       junctions, not by the divider (design notes, wacmd_div).
   * - R26
     - A relock after a change of N runs PLL_ACQ and a band step per band crossed, not a full
       band search: 3.9 to 9.0 us at tt (the pending reason said otherwise).
     - medium (stretch row relock_time)
     - A change of N counts once at the new D in the band in use and steps the band by that
       count (R30), then PLL_ACQ; no RSTB on a mode-only write (commit 4dfb6d4).
     - relock_time from the model bench (the chain 7.5 -> 7 -> ... -> 5 -> 6.5 -> 7.5, and
       5 -> 7.5 and 7.5 -> 5 with VTRK at either end of its range), each relock with its
       parts.
     - relock_time 7.93 (tt), 7.37 (ss_hot), 3.96 (ff_cold), us; missed (`signoff sim signoff/wacmd.toml
       model --corner C`, commit 4dfb6d4; 9.13 and 6.75 at 1412afc); no figure at ss_hot,
       where the model bench stops at this commit (the top band does not reach 750 MHz);
       4.25 us there around the CI run's parameters of 1412afc. 0.5 us of count, 0.17 of
       INJ_ON and 1.2 to 4.9 of PLL_ACQ: the acquisition from the window's centre misses;
       pending (row-relock_time).
   * - R27
     - The loop bench's counts at ss_hot started before the pull-in had ended (charge moving
       -2.32 to -1.94 fC a cycle over a count), and the cost floor came from an old per-ns
       figure.
     - medium (the runs' charges, CPU)
     - Each injection-on run starts with REF placed so that the first injection meets the
       ring at its lock point (alignment runs); a count starts at the first window whose charge
       a cycle moves by at most 0.02 fC a REF cycle along its least-squares line (row
       loop_count_steady)
       and prints its charge by period; the agree bench reuses the model bench's band fit;
       every whole-PLL run retries a missed operating point 1 mV up; the per-ns cost measured
       again on an idle machine.
     - Loop bench at every corner (counts' charges by period, rows loop_run_charge_*,
       loop_count_steady); a 300 ns whole-PLL deck at tt (README, run time).
     - The first injection met the ring 145-179 ps from its lock point before, within 5 ps
       now (alignment prints); the counts' charges by period printed and steady (row
       loop_count_steady); the closed runs' charges within +-0.1 fC a cycle at tt and ss_hot
       on the first version (design notes, benches); the whole PLL's cost 0.297 s a simulated
       ns at the new step past its set-up, 0.321 s a ns for the whole 300 ns deck, idle
       (README, run time).
   * - R28
     - The bias line's bypass would load NB with 20 pF, and BIAS_WAIT would end before the
       line settles.
     - high (lock time, band search)
     - While FAST (SU at the top level: RESET and BIAS_WAIT) is high, a four-unit copy of the
       reference's pMOS, switched at its gate, feeds its own diode at NB's density, which drives
       NBF through lvt switches with a charge dummy; BIAS_WAIT 250 REF cycles (2.5 us) from the
       start-up bench (commits be8eabc, 956f6dd).
     - The start-up bench at every corner (rows startup_line, startup_line_count); lock_time.
     - Before the resize (`signoff sim signoff/wacmd.toml startup --corner C`, commit 956f6dd):
       the line -0.033 (tt), -0.010 (ss_hot), -0.025 mV (ff_cold) from its final value when FAST
       falls, the counts 0.024, 0.020, 0.018 % apart, met; lock_time 7.76 us (tt). On the
       resized ring (commit 808d229): -0.323 and -0.309 mV, 0.165 and 0.129 %, missed (VRING's
       step as SU falls reaches NB; FAST is SU), no figure at ff_cold (a fit point of the bench
       stays static); the copy's mismatch (sigma 3.1 mV, not in a bench) is open; pending
       (wacmd:spec:startup_line*, review-R28-line-mismatch).
   * - R29
     - A divider released near REFD meets a PFD that still holds UP: 9.6-9.8 ns of lag read
       in 35-40 % of releases.
     - high (acquisition)
     - Logic and model (commit 4dfb6d4): CP_EN low from each release until DIV's first edge
       (RTL); RSTB clears the model's PFD and reaches it and the divider 50 ps after REFD, the
       count from the first shadow crossing after it, DIV's first edge one whole count on
       (model). Transistors: RSTB clears the PFD at once and releases it 1.2 to 2.8 ns after
       it rises, after REFD (commits e257a33, c7ae98f); the divider's first DIV edge one
       whole count after the first selected clock rise after RSTB (reset state by D2, the
       swap's flag NF; commit 039b875).
     - cocotb on the model (test_model_release_phase): N = 5, 6.5, 7.5 at each corner, the
       ring's phase at entry stepped over one cycle in 16 steps, every PFD pulse from the
       release to INJ_ON against a ring cycle; a pfd bench case, FB low for one REF period
       then an edge 0.3 ns before REFD.
     - Logic and model: DIV's first edge +0.21 to +2.22 ns behind REFD (2.43 to 5.78 with the
       release of e71bcb2), a short lag in every phase; 24 of 144 phases past a ring cycle by
       at most 0.24 ns (clock-to-DIV and RSTB's lag after REFD); missed, a listed miss (row
       logic_misses; `signoff sim signoff/wacmd.toml logic`, commit 4dfb6d4; design notes,
       logic and model). pfd bench: a stale UP cleared, the first pulse after the release
       0.39 to 0.45 ns (row pfd_rstb_release, 0.6), RSTB 0.2 and 0.5 ns before REFD 0.57 to
       0.63 ns, release delay 1.23 (ff_cold), 1.83 (tt), 2.77 (ss_hot), ns; met (commit
       c7ae98f); div bench: div_first_period_err 0 at every D and corner; met (commit 039b875).
       The model still places RSTB 50 ps after REFD for both, where the transistors now
       release the PFD later; not rerun around the merged cells.
   * - R30
     - The relock's band prediction has nothing to predict from: the last count reads 31-33
       whatever the band; VTRK walks back to mid-range.
     - medium (stretch row relock_time)
     - VTRK held through a relock (trk EN high after a lock until a full search), one 32-count
       window at the new D in the band in use with CTRL preset, a step of its error over the
       counts per band the last full search measured (its band-4 count against the recount
       farther from it; the recount's pair alone put 4 of 120 relocks two bands off), then
       PLL_ACQ (commit 4dfb6d4).
     - relock_time at ss_hot and ff_cold for 5 -> 7.5 and 7.5 -> 5, VTRK at either end (the
       model bench); cocotb: every CFG pair's relock on 40 MHz bands within one band of the
       nearest centre.
     - ff_cold 2.45 to 2.92 us (VTRK 0.31 and 1.33 V), tt 3.36 to 4.86 us (model bench,
       commit 4dfb6d4); ss_hot 3.45 to 4.25 us around the CI run's parameters of 1412afc;
       VTRK within 12 mV of its end through the relock; 99 of 120 CFG-pair relocks on the
       nearest centre, the rest one off (the logic bench, commit 4dfb6d4). Built; relock_time
       itself missed (R26).
   * - R31
     - Under the +-1 K/us ramp the filtered bias line lags 40 us, and the model cannot see it.
     - medium (lock over temperature)
     - The ring bench prints NB's temperature coefficient (nb_tc_mv_per_k); the model's ring
       lags that term by the line's 40 us, first order (commit 283a9b9).
     - The logic bench's temperature sweep on the model with the lag.
     - NB +0.325 (tt), +0.325 (ss_hot), +0.500 mV/K (ff_cold) (ring bench, before the resize);
       relocks a sweep at 1 K/us 2 -> 27 (tt), 33 -> 42 (ss_hot), 0 -> 21 (ff_cold), CLK_EN never
       high with CTRL outside the window; 1 to 2 at 0.25 K/us (the test's rate edited in a copy)
       (`signoff sim signoff/wacmd.toml logic --corner tt`, commit 283a9b9). The ring bench with
       the line held at its 85 C value not run; the datasheet's rating waits for the datasheet;
       pending (review-R31-line-lag).
   * - R32
     - The drawn ring's row can never pass while its bench lists an undrawn block
       ("wacmd_bias has no layout yet").
     - high (range_high_extracted unjudgeable)
     - Not built yet: the analog configuration's bench runs the drawn ring alone, VRING from a
       bench source at VDD - 0.3 V; pending (review-R32-ring-bench).
     - signoff run signoff/ring.toml.
     - Not run (not built).
   * - R33
     - The ring's range holds only where the corners pair the resistor with the temperature
       (bands 655-1145 MHz at ss_hot_rclow, 229-710 MHz at ff_cold_rchigh).
     - high (range at the crossings)
     - Tried, not taken: a reference without a resistor (kT/q ln 8 on an nMOS in triode),
       five recorded attempts (design notes, wacmd_ring redesigned); the product keeps the
       constant-gm reference; pending (crossings).
     - The ring bench at the four crossings (`signoff sim signoff/crossings.toml ring --corner
       C`) and at the three corners.
     - Attempt 3 (commit 747b59d, on the ring before the resize): range_low, range_high,
       band_overlap and ring_ksupply met at all seven corners (spread of fmin 2.80 -> 1.26, fmax
       1.61 -> 1.18), but NB took 3.2 to 3.8 us to start; attempts 4 and 5 in the resized ring
       (commits c75ee10, 09e4722) started in 2.0 to 2.6 us but missed ring_ksupply at ff_cold
       (165.3 MHz/V) and ss_cold, startup_line and model_rj_pump. The resized ring with the
       constant-gm reference at the crossings: fmin 296.1 / 654.3 / 648.1 / 217.0 MHz and
       fmax 782.6 / 1384.5 / 1277.6 / 853.3 MHz at ss_cold / ff_hot / ss_hot_rclow /
       ff_cold_rchigh; range_low missed at ff_hot and ss_hot_rclow, band_overlap 5.1 % at
       ss_hot_rclow, ring_ksupply up to 315.5 (ff_hot) and 526.2 MHz/V (ss_hot_rclow),
       ring_kvco_ratio 1.547 at ff_hot; range_high met at all four (`signoff sim
       signoff/crossings.toml ring --corner C`, commit 808d229); pending (crossings).
   * - R34
     - No schematic carries junction areas: every drain and source junction is missing from
       every simulation.
     - high (every block's speed and margins optimistic)
     - Every MOS device in cells/ gives AD, AS, PD and PS from the kit's xschem device
       symbols' geometry (0.29 um of diffusion beyond the gate, nf = 1: AD = AS = 0.29 W,
       PD = PS = 2 (W + 0.29)), commit e71bcb2.
     - A pytest over cells/ (each MOS instance's four values against that geometry, and a
       bad case in tests/cases); the block benches at every corner against the CI run at
       1412afc (design notes, "Junction areas").
     - The pytest passes (make pytest). Every ring band 12 to 16 % slower: range_high
       815.7 (tt), 725.2 (ss_hot), 895.3 (ff_cold), MHz, missed at ss_hot, so the loop,
       ripple, aim, agree and model benches give no figure at ss_hot until the ring's
       redesign (review R22); the PFD's reset 150.9 ps at ss_hot, mended by B's pull-up
       (140.5 ps); the buffer's duty error 0.29 to 1.13 %, met; the divider's margin and the
       injector's width in the design notes (`signoff sim signoff/wacmd.toml BENCH --corner
       C`, commits e71bcb2 and the branches merged after it).

The project's own cases
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - P1 (second review, case 1)
     - PLL_ACQ could hang after a change of N: CTRL railed while the 32-cycle count read
       within one of 32, and the logic could not see CTRL.
     - high
     - CTRL_HI and CTRL_LO from wacmd_trk to the logic; PLL_ACQ leaves on a held flag or the
       time-out (the rule R7 gives).
     - As R7.
     - As R7: logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - P2 (second review, case 2)
     - REF_LOST set on fewer than 4 REF counts in 8 DIV cycles, which a good REF gives at
       2.6 x REF.
     - high
     - Fewer than 2 counts (the rule R8 gives).
     - As R8.
     - As R8: logic_tests 0 (tt); met (every cocotb test of tests/logic, each F and R case a test of its own) (make test, commit 79d898e, 2026-12-22).
   * - P3
     - The ring's frequency settled over hundreds of ns after a start or a band change (band
       1, tt: +2.7 % over 280 ns), against the band search's 3 % count budget and the loop
       bench's short runs.
     - high
     - A cascoded reference in the ring, its feet and band legs on diode copies outside its loop, nMOS band passes.
     - Ring bench: ring_settle_pct.
     - ring_settle 0.011 (tt), 0.012 (ss_hot), 0.00989 (ff_cold), %; met (make test, commit 79d898e, 2026-12-22).
   * - P4
     - VTRK's hold from power-up took about 0.5 us once VRING passed 1 V: the first band
       count read about 2 % low.
     - medium
     - The integrating capacitor split equally to VSS and VRING, so VTRK rides at VRING/2
       through the ramp.
     - trk bench (row trk_hold_powerup); start-up bench (row startup_count).
     - trk_hold_powerup -0.703 (tt), -0.76 (ss_hot), -1.73 (ff_cold), mV; met; startup_count 0.00397 (tt), 0.00293 (ss_hot), %; met (make test, commit 79d898e, 2026-12-22).
   * - P5
     - After the shadow's buffer (R4), REFD came 251 ps before the aim (tt): the settle run
       slipped after injection on.
     - high
     - REFD placed again (wacmd_inj), untrimmed.
     - Aim bench (row inj_replica_residual); loop bench.
     - inj_replica_residual 2.99 (tt), 2.91 (ss_hot), -7.48 (ff_cold), ps; met; inj_offset_n75 -4.22 (tt), -3.84 (ss_hot), ps; met (make test, commit 79d898e, 2026-12-22).
   * - P6
     - On the ring's own clocks at ff_cold, band 0, CTRL = 0.4 V (358.5 MHz), odd D counts one
       half-cycle short; the divider's rows used ideal complementary clocks and missed it.
     - medium (below the operating range, reachable in acquisition)
     - Not yet: the select latches assume complementary clocks (not traced).
     - Div bench on the real ring's clocks (row div_count_ring).
     - div_count_ring 0 (tt), 0 (ss_hot), 0 (ff_cold); met (make test, commit 79d898e, 2026-12-22); pending.
   * - P7
     - The whole PLL's operating point at D = 10 did not converge at ff_cold (gmin and source
       stepping failed; the transient operating point ran for over 10 minutes).
     - medium (bench)
     - The loop and agree benches solve the operating point at D = 15 and set the modulus
       1 ns in, while RSTB holds the divider; the divider's DC state at D = 10 is open.
     - Loop bench at ff_cold, N = 5.
     - The loop bench at ff_cold found its operating points at N = 5 (after the retries of the
       ring's start and CTRL, design notes), but its counts found no line there:
       inj_offset_n5: -23.8 ps (tt), -11.6 ps (ss_hot), no figure at ff_cold, missed (make
       test, commit e9566ed, 2026-12-22).
   * - P8
     - The model's jitter estimate reads low: the bias and shifter noise is fitted through two
       .noise points, missing the ring reference's thermal plateau below 5 MHz, and its CTRL
       and VTRK parts add in power though they come from one device.
     - high (random_jitter's figure)
     - The model bench integrates a .noise sweep of the shifters (1 kHz to 1 GHz, 20 points
       a decade), the two parts of one device added in amplitude. Not yet: the ring
       reference's flicker lowered (design notes, wacmd_ring).
     - Model bench (row random_jitter, model_rj_pump).
     - random_jitter 2.93 to 4.15 (tt), 3.87 to 4.69 (ss_hot), 2.44 to 3.43 (ff_cold), ps; met; model_rj_pump 3.8 (tt), 3.97 (ss_hot), 3.17 (ff_cold), ps; missed (make test, commit 79d898e, 2026-12-22): an estimate; pending.
   * - P9
     - At ss_hot the logic turns injection on while the phase error still slews through the
       PHERR window; PHERR then sends it back to PLL_ACQ.
     - medium
     - The logic's retry (F9) locks on the second try; the settle run runs to LOCKED.
     - Loop bench's settle run (settle_injection_tries).
     - lock_typical 40.3 (tt), ppm; met; lock 40.3 (tt), 76.3 (ss_hot), ppm; met (make test, commit 79d898e, 2026-12-22); the settle run printed settle_injection_tries per corner.
   * - P10
     - At ff_cold the loop bench's 0 ps closed run from the line's zero crawls in ngspice (past
       1200 CPU-seconds; the same deck from 1 mV higher runs in 294).
     - medium (a run past its time-out fails the bench)
     - A closed run that times out (600 CPU-seconds) is run again 1 mV up, as the open-loop
       counts are. Cause not traced.
     - Loop bench at ff_cold (its print names the retried run).
     - lock 40.3 (tt), 76.3 (ss_hot), ppm; met (make test, commit 79d898e, 2026-12-22).
   * - P11
     - At the crossings of the corners (slow and cold, fast and hot at 1.71 V, the passives
       against the transistors) 24 of 74 block rows miss: the range (the ring's reference
       current goes as 1/(mu R^2)), the ring's supply gain, the injection width, odd D on the
       ring's clocks, leakage at ff_hot, VRING's drop.
     - high (range) to low
     - Not yet: recorded with their causes (doc/crossings.md); pending (crossings).
     - make crossings, outside CI.
     - Run once on commit 91243aa (doc/crossings.md); not mended.
   * - P12
     - The PFD's phase window reads clear when DIV leads REFD by more than REFD's low time
       (about 4.2 ns): the window's clock gets no edge from DIV and samples after the PFD's
       reset. An acquisition that passes there turns injection on and declares lock falsely.
     - high (a false lock, then its loss)
     - Not yet: the window's sample clock must also take DIV's edge while REFD is high. The
       release's acquisitions do not reach the zone (design notes, loop bench); pending.
     - Loop bench's settle run at ff_cold on a rejected ring candidate (commit ec1449a), PFD
       nodes saved.
     - PHERR clear for 56 cycles while DIV led REFD by 5.2 to 5.6 ns; LOCKED, then lock lost
       (`signoff sim signoff/wacmd.toml loop --corner ff_cold`, commit ec1449a); not mended.
