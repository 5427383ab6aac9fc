# wacmd

wacmd is the fabric-clock PLL of a network-on-chip switch on SKY130 at 1.8 V: a subharmonically
injection-locked ring PLL that multiplies a 100 MHz reference by N = 5 to 7.5 in half steps
(500 to 750 MHz), built to survive aggressors on the fabric supply. The ring is four differential
latch stages on a quiet rail (VRING); each reference edge makes one short pulse that shorts
stage 1's outputs and realigns the ring, and a PLL holds the ring's free-running frequency at
N x 100 MHz so that the injection corrects little. The logic (rtl/, SystemVerilog) powers it
up, searches the band, acquires, turns injection on, declares lock and watches for its loss.

This is release 0.2, with release 0.3 begun: the nine leaf blocks in SKY130 transistors (one
hand-written SPICE subcircuit each in cells/, kit devices only), the logic, the edge-by-edge
loop model (model/) with its parameters measured on the transistors at each corner, cocotb on
Icarus closing the logic around the model, a bench for each block and for the whole loop, and
the ring redesigned on its schematic for its drawn loads (each output's wire load estimated from
the drawing's extraction), with its bias line filtered and its injection grown with its bands.
The drawing (layout/wacmd_ring.tcl, Magic) is still release 0.2's ring, DRC and LVS clean
against the schematic it draws and extracted; it misses its range (below, "The drawn ring"), so
the PLL's benches simulate the redesigned schematic. Not built yet: the redesign drawn (the
next release), the logic through the OpenROAD flow (release 1.0), the datasheet;
signoff/pending lists each, with every figure not yet met.

```
 VDD ─► wacmd_bias ─► VRING (quiet ring rail), IREF ───────────────────────────────┐
 REF ─┬─► wacmd_inj ──INJ (~100 ps pulse)──► wacmd_ring ──O3P/O3N──► wacmd_obuf ─► CLKOUT
      │     └─REFD (REF + replica delay)        ▲  4 latch stages + shadow stage   (gated)
      │           ▼                             │  SHP/SHN (shadow of stage 1) ──► wacmd_div ─► DIV
      │     wacmd_pfd ─UP/DN─► wacmd_cp ─► wacmd_lpf ─CTRL─┤                                   │
      │        ▲  └─PHERR (phase window)         ▲            └─► wacmd_trk ─VTRK─► ring       │
      │        └──────────────────────────────── DIV ◄──────────────────────────────────────┘
      └─► logic (rtl/): BAND, D, CP_EN, PRESET, INJ_EN, TRIM, CLK_EN; sees DIV, PHERR, CTRL_HI/LO
```

## Results

All figures below come from one run: `.ci/run` (pytest, then `signoff run signoff/wacmd.toml
-j 8`) in a fresh clone of commit 79d898e on 2026-12-22, on this project's 8-core machine,
with the benches' transients on a time step that does not divide the locked ring period
(the review's R19), every MOS device with its junction areas (R34), the PFD's window started by
its own pulse and cleared by RSTB (R23, R29), the divider's select latches on their own clocks
and its first edge a whole count after a release (R25, R29), and the ring redesigned for its
drawn loads with its filtered bias line and its injection grown with its bands (R21, R22, R24,
R28). Every figure in this table is a schematic's (the blocks' SPICE netlists with estimated
wire loads, the ring's from its drawing's extraction; the drawn ring's extracted figures are
in "The drawn ring", below), from transistor benches, except the rows of the loop model
(random_jitter, phase_margin, bandwidth, lock_time, relock_time and the model_* rows), which
the model bench computes from parameters it measures on the transistors at that corner, and
logic_tests (cocotb on Icarus around the model). A range ("a…b") is the spread over N, band or
sample that the bench prints; the verdict is against the row's limit in that run.

In that run the ring reaches 1049.0 (tt), 911.8 (ss_hot) and 1227.7 MHz (ff_cold) and
390 MHz or less at the bottom, so every bench runs at ss_hot again: the loop locks at 40.3
(tt) and 76.3 ppm (ss_hot), spur -45.7 and -45.4 dBc. random_jitter, the model's estimate
with the bias line filtered, is 2.9 to 4.1 ps (tt), 3.9 to 4.7 (ss_hot) and 2.4 to 3.4 ps
(ff_cold) against 7 (14.0 to 24.1 ps before the line). Among what is still missed, each on the
pending list with its figure: beta at ss_hot (0.17 against 0.3), the aim at tt and ss_hot,
the start-up bench's new line rows on the resized ring (a fix is on a branch, see the design
notes), model_agreement, ring_vtrk_range, and the ring's range at the crossings of the corners
(not in this run: design review R33).

That run ended SIGNOFF FAIL for wacmd, and the drawn ring's sign-off was not reached: two
items were not on the pending list, div_lockup at ss_hot (15 of 60 starts, the divider at 1.1
times the resized ring's faster top band) and the pump-weight fault's pending row, which the
fault now passes (it is caught). Both are mended in signoff/pending since (the first listed
with its figure, the second removed, with the rows that now pass); the loop bench at ff_cold
stopped on an operating point (listed).

<!-- results: written by doc/results_table.py from the run named below -->

Run: make test (.ci/run) in a fresh clone of commit 79d898e, 2026-12-22.

| Row (limit) | tt | ss_hot | ff_cold | Verdict |
|---|---|---|---|---|
| lock_typical (≤ 100 ppm) | 40.26 |  |  | met |
| lock (≤ 100 ppm) | 40.26 | 76.25 |  | met; no figure at ff_cold (pending) |
| range_low (≤ 500 MHz) | 389.9 | 388.7 | 383.4 | met |
| range_high (≥ 750 MHz) | 1049 | 911.8 | 1228 | met |
| band_overlap (≥ 10 %) | 40.44 | 37.34 | 44.77 | met |
| ripple_jitter (≤ 25 ps) | 12.99 | 19.25 | 5.413 | met |
| spur (≤ -32 dBc) | -45.71 | -45.38 |  | met; no figure at ff_cold (pending) |
| static_phase_error (-50 to 50 ps) | -19.31…21.41 | -23.1…22.69 | -12…22.64 | met |
| random_jitter (≤ 7 ps) | 2.929…4.146 | 3.865…4.692 | 2.439…3.43 | met |
| phase_margin (≥ 55 deg) | 75.12…75.65 | 74.44…75.58 | 74.35…74.64 | met |
| bandwidth (1 to 3 MHz) | 1.437…1.818 | 1.474…1.794 | 1.358…2.226 | met |
| lock_time (≤ 10 us) | 8.18 | 8.75 | 7.6 | met |
| power (≤ 12 mW) | 6.515 |  |  | met |
| model_agreement (≤ 20 %) | 51.76 | 58.94 | 84.08 | missed (pending) |
| logic_tests (≤ 0) | 0 |  |  | met |
| flow_setup (≥ 0 ns) |  |  |  | no figure (pending) |
| flow_hold (≥ 0 ns) |  |  |  | no figure (pending) |
| flow_drc (≤ 0) |  |  |  | no figure (pending) |
| ripple_jitter_stretch (≤ 15 ps) | 12.99 | 19.25 | 5.413 | missed, stretch |
| relock_time (≤ 3 us) | 7.93 | 7.37 | 3.96 | missed, stretch |
| logic_area (printed) |  |  |  | no figure |
| ring_shadow_skew (-5 to 5 ps) | -0.04826 | 0.1295 | -0.03039 | met |
| ring_kvco_ratio (≤ 1.5) | 1.298 | 1.366 | 1.274 | met |
| ring_kvco_b0 (100 to 300 MHz/V) | 200.7 | 166.2 | 252.4 | met |
| ring_kvco_b7 (100 to 300 MHz/V) | 154.6 | 121.6 | 198.1 | met |
| ring_ksupply_b0 (-150 to 150 MHz/V) | 87.98 | 99.13 | 119.2 | met |
| ring_ksupply_b1 (-150 to 150 MHz/V) | 80.8 | 100 | 98.55 | met |
| ring_ksupply_b2 (-150 to 150 MHz/V) | 75.59 | 101.7 | 95.56 | met |
| ring_ksupply_b3 (-150 to 150 MHz/V) | 70.9 | 106.1 | 81.9 | met |
| ring_ksupply_b4 (-150 to 150 MHz/V) | 68.73 | 110.4 | 78.87 | met |
| ring_ksupply_b5 (-150 to 150 MHz/V) | 66.91 | 118.2 | 67.47 | met |
| ring_ksupply_b6 (-150 to 150 MHz/V) | 65.77 | 125.6 | 58.42 | met |
| ring_ksupply_b7 (-150 to 150 MHz/V) | 68.28 | 134.9 | 49 | met |
| ring_settle (≤ 0.1 %) | 0.01101 | 0.01201 | 0.009885 | met |
| ring_vtrk_range (≥ 12 %) | 4.489 | 4.17 | 5.093 | missed (pending) |
| ring_power (≤ 5 mW) | 4.385 |  |  | met |
| inj_width (80 to 150 ps) | 119.4 | 141.9 | 97.06 | met |
| inj_trim_step (4 to 12 ps) | 7.501 | 10.03 | 5.21 | met |
| inj_off (≤ 100 mV) | 64.98 | 64.2 | 63.71 | met |
| inj_power (≤ 0.5 mW) | 0.09873 |  |  | met |
| inj_refd_mismatch (≤ 2.33 ps) | 1.745 |  |  | met |
| inj_width_mismatch (80 to 150 ps) | 114.2…123.3 |  |  | met |
| inj_replica_residual (-8 to 8 ps) | 2.989 | 2.907 | -7.484 | met |
| div_count (≤ 0) | 0 | 0 | 0 | met |
| div_lockup (≤ 0) | 0 | 15 | 0 | missed (pending) |
| div_lockup_cases (≥ 60) | 60 | 60 | 60 | met |
| div_power (≤ 1.2 mW) | 0.2375 |  |  | met |
| div_edge (≤ 100 ps) | 48.04 | 56.19 | 42.54 | met |
| div_count_ring (≤ 0) | 0 | 0 | 0 | met |
| div_tdiv_spread (≤ 6 ps) | 3.46 | 4.833 | 2.672 | met |
| div_count_overlap (≤ 0) | 0 | 0 | 0 | met |
| div_count_ring_low (≤ 0) | 0 | 0 | 0 | met |
| div_first_period (≤ 0) | 0 | 0 | 0 | met |
| pfdcp_3sigma (-15 to 15 ps) | -19.31…21.41 |  |  | missed; no figure at ss_hot, ff_cold (pending) |
| pfd_deadzone (≤ 2 ps) | 0 | 0 | 0 | met |
| pfd_monotonic (≤ 0) | 0 | 0 | 0 | met |
| pfd_reset_width (≤ 150 ps) | 105.8 | 140.5 | 77.69 | met |
| pfd_pherr_threshold (150 to 350 ps) | 225 | 325 | 175 | met |
| pfd_pherr_checks (≤ 0) | 0 | 0 | 0 | met |
| pfd_pherr_slip (≤ 0) | 0 | 0 | 0 | met |
| pfd_pherr_slip_judged (≥ 380) | 390 | 390 | 390 | met |
| pfd_rstb_release (≤ 0.6 ns) | 0.4149 | 0.452 | 0.3859 | met |
| pfd_rstb_checks (≤ 0) | 0 | 0 | 0 | met |
| pfd_release_delay (0.72 to 4 ns) | 1.827 | 2.766 | 1.231 | met |
| pfd_power (≤ 0.1 mW) | 0.06375 |  |  | met |
| cp_mismatch (≤ 3 %) | 0.6074 | 0.6549 | 0.6466 | met |
| cp_icp (14.25 to 15.75 uA) | 15.02 | 15.01 | 15.04 | met |
| cp_icp_d10 (9.5 to 10.5 uA) | 10 | 10.01 | 10 | met |
| cp_tristate_leak (≤ 10 nA) | 0.01189 | 3.332 | 0.003535 | met |
| cp_preset_low (≥ 0.6 V) | 0.7988 | 0.7626 | 0.8327 | met |
| cp_preset_error (-40 to 40 mV) | -1.212 | 7.613 | -12.31 | met |
| cp_power (≤ 0.4 mW) | 0.31 |  |  | met |
| cp_preset_tau (≤ 100 ns) | 69.21 | 90.97 | 51.07 | met |
| cp_preset_settle (≤ 500 ns) | 326 | 440 | 225.4 | met |
| cp_preset_final (-40 to 40 mV) | -1.213 | 7.613 | -12.31 | met |
| cp_nz_leak (≤ 10 nA) | 0.009891 | 3.342 | 0.001355 | met |
| cp_dum_follow (≤ 10 mV) | 4.245 | 5.205 | 3.092 | met |
| bias_rejection (≥ 20 dB) | 22.44 | 22.44 | 22.4 | met |
| bias_startup_error (≤ 5 mV) | 0.07206 | 0.05558 | 0.04004 | met |
| bias_release (≤ 5 mV) | 0.5609 | 0.6128 | 0.581 | met |
| bias_startup_iref (≤ 1.5 us) | 0.8359 | 0.8392 | 0.8169 | met |
| bias_vring_drop (0.15 to 0.3 V) | 0.2507 | 0.2195 | 0.275 | met |
| bias_vring_drop_5ma (≤ 0.3 V) | 0.2628 | 0.2315 | 0.2868 | met |
| bias_vring_drop_1ma (≥ 0.15 V) | 0.2168 | 0.1854 | 0.2407 | met |
| bias_iref_enable (≤ 500 ns) | 0.1206 | 0.156 | 0.1 | met |
| bias_iref (8 to 12 uA) | 10.1 | 10.23 | 10.35 | met |
| bias_iref_off (≤ 100 nA) | 0.2069 | 5.901 | 0.0331 | met |
| bias_power (≤ 1.0 mW) | 0.1024 | 0.09629 | 0.1129 | met |
| trk_vtrk_top (≥ 0 V) | 0.3 | 0.2997 | 0.3 | met |
| trk_vtrk_bottom (≥ 0 V) | 0.3 | 0.2999 | 0.3 | met |
| trk_offset (-20 to 20 mV) | 1.32 | 1.28 | 1.343 | met |
| trk_offset_worst (≤ 20 mV) | 2.843 | 2.435 | 3.231 | met |
| trk_hold (-20 to 20 mV) | -0.01122 | -0.02361 | -0.007459 | met |
| trk_hold_powerup (-5 to 5 mV) | -0.7033 | -0.7603 | -1.73 | met |
| trk_unity_gain (≤ 3 kHz) | 1.657 | 2.64 | 1.534 | met |
| trk_powerup (≥ 0.1 mV/us) | 7.038 | 7.154 | 7.524 | met |
| trk_slew (≥ 4 mV/us) | 4.701 | 5.187 | 4.539 | met |
| trk_flag_hi (-20 to 20 mV) | -2.681 | -3.854 | 0.3962 | met |
| trk_flag_lo (-20 to 20 mV) | -1.298 | -0.5337 | -3.03 | met |
| trk_flag_delay (≤ 10 ns) | 5.591 | 6.707 | 4.593 | met |
| trk_power (≤ 0.1 mW) | 0.06954 |  |  | met |
| lpf_zero (≤ 0.25 MHz) | 0.1741 | 0.1294 | 0.2354 | met |
| lpf_pole2 (≥ 10 MHz) | 19.19 | 14.15 | 26.16 | met |
| lpf_pole3 (≥ 40 MHz) | 143 | 105.5 | 195 | met |
| obuf_duty (≤ 5 %) | 0.2862 | 0.5091 | 1.13 | met |
| obuf_runt (≤ 0) | 0 | 0 | 0 | met |
| obuf_off (≤ 0) | 0 | 0 | 0 | met |
| obuf_power (≤ 2.0 mW) | 0.483 |  |  | met |
| obuf_ripple_share (≤ 2 ps) | 6.292 | 8.314 | 4.342 | missed, stretch |
| inj_offset_n75 (-20 to 20 ps) | -4.221 | -3.836 |  | met; no figure at ff_cold (pending) |
| inj_offset_n5 (-20 to 20 ps) | -9.157 | -4.229 |  | met; no figure at ff_cold (pending) |
| loop_run_charge_0ps (-0.1 to 0.1 fC) | -0.305 | 0.2712 |  | missed; no figure at ff_cold (pending) |
| loop_run_charge_p13ps (-0.1 to 0.1 fC) | -0.2978 | -0.04989 |  | missed; no figure at ff_cold (pending) |
| loop_run_charge_m13ps (-0.1 to 0.1 fC) | -0.1816 | -0.1213 |  | missed; no figure at ff_cold (pending) |
| loop_count_steady (≤ 0) | 0 | 1 |  | missed; no figure at ff_cold (pending) |
| loop_count (≤ 0) | 0 | 0 |  | met; no figure at ff_cold (pending) |
| loop_line_sign (≥ 0 fC/mV) | 0.2716 | 0.5483 |  | met; no figure at ff_cold (pending) |
| loop_corr_sign (≥ 0 ps/mV) | 1.781 | 1.486 |  | met; no figure at ff_cold (pending) |
| loop_corr_sign_each (≤ 0) | 0 | 0 |  | met; no figure at ff_cold (pending) |
| loop_settle_slip (≤ 0.25 cycles) | 0.01888 | 0.04481 |  | met; no figure at ff_cold (pending) |
| logic_locked_off (≤ 0 cycles) | 0 |  |  | met |
| logic_misses (≤ 0 cases) | 1 |  |  | missed (pending) |
| ripple_count (≤ 0) | 0 | 0 | 0 | met |
| startup_count (≤ 1 %) | 0.003967 | 0.002931 |  | met; no figure at ff_cold (pending) |
| startup_line (-0.2 to 0.2 mV) | -0.3227 | -0.3093 | -0.2257 | missed (pending) |
| startup_line_count (≤ 0.1 %) | 0.1655 | 0.1293 | 0.1252 | missed (pending) |
| model_beta (0.3 to 0.8) | 0.358…0.451 | 0.1748…0.1756 | 0.6459…0.7493 | missed (pending) |
| model_prc_residual (-8 to 8 ps) | 2.351…6.487 | -7.094…4.602 | -5.256…-2.929 | met |
| model_pm_budget (≥ 62 deg) | 75.12…75.65 | 74.44…75.58 | 74.35…74.64 | met |
| model_bw_budget (1.3 to 2.1 MHz) | 1.437…1.818 | 1.474…1.794 | 1.358…2.226 | missed (pending) |
| model_rj_ring (≤ 4.5 ps) | 1.65 | 2.487 | 1.262 | met |
| model_rj_injector (≤ 2.5 ps) | 0.08337 | 0.05654 | 0.2067 | met |
| model_rj_pump (≤ 2.5 ps) | 3.796 | 3.975 | 3.165 | missed (pending) |
| model_rj_reference (≤ 0.6 ps) | 0.2715 | 0.156 | 0.3895 | met |
| model_aim_offset (-12 to 12 ps) | 9.16…13.3 | 26.88…38.58 | -5.714…-3.387 | missed (pending) |
| agree_off_run_charge (-0.1 to 0.1 fC) | 0.7614 | 0.5433 | -2.709 | missed (pending) |

<!-- end of results -->

How each bench measures: doc/benches.md. The loop's rows come from the loop bench's settle run
(freq_error_settle_ppm, lock_settle_us) and its three transistor runs (0 and ±13 ps between
REFD and the PFD: freq_error_transistor_ppm is the worst of them, spur the worst, power the
0 ps run's); lock and lock_typical take the worse of the two. The block rows are the
architecture's budgets (doc/blocks.md).

Plots: doc/plots/loop_lock.png (CTRL and frequency against time in the settle run and in the
0 ps transistor run, tt; written by the loop bench in `make loop` on a fresh clone of commit
17e8a30, 2026-12-22, whose figures equal the run above), doc/plots/ring_tuning.png (every band
at the three corners) and doc/plots/phase_noise.png (the loop model's phase noise by source at
N = 7.5, each corner; an estimate), both from the release run at 406d36a and not yet redrawn:
written by benches/ring_plot.py and benches/pn_plot.py from that run's folders.

## The drawn ring

The ring with its injection switches, shifters and reference is drawn in layout/wacmd_ring.tcl
(Magic, the kit's device generators, hand-placed and hand-wired): one stage cell placed five
times in a row at a 21 um pitch (stages 1 to 4 and the shadow), the reference, shifters and
band steering at the left end, the shadow's buffer at the right. From `signoff run
signoff/ring.toml -j 3` on commit 3d55e61 (the layout of this commit; the release run at
406d36a judged an earlier, less dense drawing of the same devices): DRC clean in the kit's
KLayout deck and Magic's full rules, LVS matched (135 devices), 1179 fF of wiring, area 22320
um2 (row ring_area, the bounding box), the planted layout fault caught by LVS. Every figure
below is the extracted ring's, from the ring bench. `make ring` in a fresh clone of commit
e9566ed (the ring bench on its new time step, 50.37 steps a cycle: the review's R19) gave the
same within 0.4 MHz and 0.02 ps: fmax 642.0, 569.6, 706.2 MHz, fmin 237.7, 242.2, 227.0 MHz,
shadow skew 1.98, 2.93, 1.34 ps; SIGNOFF OPEN, DRC and LVS clean, the fault caught.

| Row (limit) | tt | ss_hot | ff_cold | Verdict |
|---|---|---|---|---|
| range_high_extracted (≥ 750 MHz) | 642.0 | 569.6 | 706.2 | missed (pending) |
| lowest frequency, band 0 (the review's ≤ 450 MHz at ff_cold) | 237.7 | 242.2 | 227.3 | met |
| shadow skew (-5 to 5 ps) | 2.00 | 2.93 | 1.34 | met |
| ring_area (printed) | 22320 um2 | | | reported |

In the release run (make test, commit 406d36a) the earlier drawing gave 525.8, 469.9 and 574.5
MHz and 28359 um2. The drawn ring runs at 0.67 to 0.70 of the schematic's speed: each stage
output carries 15 to 17 fF of wiring (O4, which returns to stage 1, 24 to 25 fF) and its
drains' junctions, against the schematic's 12 fF and no junctions; layout alone will not reach
the row (design notes, wacmd_ring drawn). The ring's schematic has since been redesigned for
these loads (design notes, wacmd_ring redesigned); the drawing is still release 0.2's ring, and
its LVS reference is the schematic it draws (layout/wacmd_ring_drawn.spice), so the figures
above are release 0.2's drawn ring, and the PLL's benches simulate the redesigned schematic
with its estimated drawn wire loads. Plot: doc/plots/ring_layout.png (make layout-plot, from
the GDS of commit 3d55e61).

## Run it

On a fresh machine of this project's kind (Python 3.11, ngspice, Icarus Verilog, Yosys, Magic,
Netgen, KLayout and `signoff` on the PATH, the SKY130 kit under $PDK_ROOT), from the project's root:

    make loop     # set-up, then the loop bench at N = 7.5 and 5, tt, on all the machine's
                  # cores: prints its progress as it runs (fits, settle run, each count and
                  # closed run with its CPU so far), then its figures, the rows it missed and
                  # the lock transient's path, doc/plots/loop_lock.png
    make test     # set-up, then pytest, the whole sign-off, the pending list and the drawn
                  # ring's sign-off (its layout built first: make layout)

Both install the Python packages of requirements.txt first (`make setup`). `make loop` fails
only when the bench fails to run; a missed row is printed with its figure (benches/loop_job.py;
the run's folder is build/loop). `make test` is what CI runs (.ci/run). One bench at one corner while designing: `make sim BENCH=ring CORNER=tt`.
Outside CI: `make crossings` (the block benches at the crossings of the corners, results in
doc/crossings.md), `make spur-aim` (the loop bench at ff_cold with the PFD's reference 21 ps
off, the pump's 3-sigma: the design review's R24) and `make plots` (the ring's tuning curves).

Run time: `.ci/run` in a fresh clone of commit 79d898e (2026-12-22, 8 cores; a ring bench
at four corners and other one-ngspice runs shared the machine for its first minutes) took
89.5 minutes and 532 CPU-minutes (user plus system, as `time` prints it), against the
architecture's 240, without the drawn ring's sign-off (the wacmd sign-off failed first, above).
Every bench now runs at ss_hot again. By bench, from the benches' own prints (CPU-seconds):
loop 3667 (tt), 3326 (ss_hot) and ff_cold's seeded operating-point retries until it stopped;
agree 2129 (tt), 1736 (ss_hot), 3163 (ff_cold); ripple about 790 a corner. The sign-off runs 8
benches at once, each at most 2 ngspice runs ($WACMD_NGSPICE_JOBS, set by the Makefile). On a
2-core machine the run would not fit CI's 120 minutes. The overrun stands in signoff/pending
(cpu-budget). One ngspice thread a run; every run has a time-out on its own CPU seconds.

The whole PLL's cost a simulated ns, measured again (review R27) on one closed-loop deck of
all nine blocks at tt, N = 7.5, with the machine otherwise idle (no other ngspice running; a
scratch driver on benches/loop.py's deck, commit 1958999, 2026-12-22): the 300 ns deck took
96.3 CPU-seconds and a 10 ns deck of the same circuit 10.3, so 0.297 s a simulated ns past
its set-up (0.321 s a ns for the whole 300 ns deck) at the new step of 50.37 a ring cycle;
at the old 50 (the same driver on commit 6ab92ce's deck, idle too) 90.2 and 9.5 s (0.278 s a
ns). The architecture's figures
were 0.73 s (release 0.1) and 0.35 s (release 0.2, under load).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`): `make test`
runs `signoff run signoff/wacmd.toml`, which compares the locked limits
(signoff/wacmd.limits.toml, signoff/ring.limits.toml) with the specification's own copies
itself, runs every bench at every corner, judges each row and plants the three faults listed
in signoff/wacmd.toml in copies of the project. Then `signoff run signoff/ring.toml` judges the
drawn ring: DRC (the kit's KLayout deck and Magic's full rules), LVS (Netgen, against the
schematic the drawing draws, layout/wacmd_ring_drawn.spice, without its wire loads, build/lvs/), extraction, the ring bench on the
extracted ring at every corner, and the layout's planted fault. Each run's last line is its
verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints; SIGNOFF FAIL fails CI.

## Layout of the project

| Folder | What |
|---|---|
| cells/ | the nine leaf blocks, kit devices only, each size's reason beside it; wacmd_pll.spice ties them |
| layout/ | wacmd_ring.tcl (the ring drawn in Magic from the kit's device generators; `make layout` builds it into build/), plot_layout.py (the layout's plot) |
| rtl/ | the logic: sequencer, band search, lock and loss detectors, crossings, registers |
| model/ | the edge-by-edge loop model (wacmd_model), its linear analysis and jitter estimate |
| benches/ | one bench a block, the loop, ripple, start-up, aim, model and agree benches (Python command benches writing plain ngspice decks), benches/wacmd/ (running ngspice, measuring, fitting), benches/behavioural/ (the settle run's phase-domain ring and its logic wrapper) |
| signoff/ | wacmd.toml (the configuration), ring.toml (the drawn ring's), the locked limits, benches/BLOCK.toml (each bench and its rows), crossings.toml, pending |
| tests/ | pytest (measurements on known waveforms in tests/cases/, the leaf-cell rule, the bench runner, the model), tests/logic/ (cocotb), tests/faults/ (the planted faults) |
| doc/ | blocks.md (ports and budgets), benches.md (how each bench measures), design-notes.md, design_review.rst (the review table), crossings.md (with crossings_table.py, its generator), plots/, results_table.py (writes the results table above), review_figures.py (rewrites the review table's quoted figures from a run) |
