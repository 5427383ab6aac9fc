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
the ring drawn (layout/wacmd_ring.tcl, Magic), DRC and LVS clean and extracted. The extracted
ring is much slower than its schematic and misses its range (below, "The drawn ring"), so the
PLL's benches still simulate the ring's schematic with its floorplan wire loads. Not built
yet: the ring sized for its drawn loads, the logic through the OpenROAD flow (release 1.0),
the datasheet; signoff/pending lists each, with every figure not yet met.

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
-j 8`) in a fresh clone of commit e9566ed on 2026-12-22, on this project's 8-core machine,
with the benches' transients on a time step that does not divide the locked ring period
(50.37 and 200.37 steps a cycle, the review's R19), the model bench's bias noise referred to
the ring's frequency through every line that reaches the stages (R20) and the loop bench's
counts started at the lock point and where their charge is steady (R27). Every figure in this
table is a schematic's (the blocks' SPICE netlists with floorplan wire loads; the drawn ring's
extracted figures are in "The drawn ring", below), from transistor benches, except the rows of
the loop model (random_jitter, phase_margin, bandwidth, lock_time, relock_time and the model_*
rows), which the model bench computes from parameters it measures on the transistors at that
corner, and logic_tests (cocotb on Icarus around the model). A range ("a…b") is the spread over
N, band or sample that the bench prints; the verdict is against the row's limit in that run.

That run ended SIGNOFF FAIL on two rows that the pending list did not yet hold, spur (-31.7
dBc at ff_cold, from the +13 ps run started off its own equilibrium) and inj_replica_residual
(-8.7 ps at tt, -12.2 ps at ss_hot, moved by the new time step); both are now listed with
their causes (signoff/pending), and every other failed row was already listed there. Its three
planted faults were caught. The loop locks at every corner: 9.5 ppm (tt), 57.9 ppm (ss_hot)
and 18.6 ppm (ff_cold), the worse of the settle run and the three transistor runs.
random_jitter is the model's estimate, the reference's noise now referred through every line:
12.2 to 28.6 ps against 7 (pending, the ring's filtered bias line is the fix).

<!-- results: written by doc/results_table.py from the run named below -->

Run: make test (.ci/run) in a fresh clone of commit e9566ed, 2026-12-22.

| Row (limit) | tt | ss_hot | ff_cold | Verdict |
|---|---|---|---|---|
| lock_typical (≤ 100 ppm) | 9.509 |  |  | met |
| lock (≤ 100 ppm) | 9.509 | 57.88 | 18.57 | met |
| range_low (≤ 500 MHz) | 388.1 | 402.6 | 358.7 | met |
| range_high (≥ 750 MHz) | 941 | 847.7 | 1016 | met |
| band_overlap (≥ 10 %) | 53.09 | 49.65 | 57.28 | met |
| ripple_jitter (≤ 25 ps) | 6.887 | 10.13 | 6.812 | met |
| spur (≤ -32 dBc) | -38.99 | -47.4 | -31.7 | missed (pending) |
| static_phase_error (-50 to 50 ps) | -14.47…20.87 | -17.27…22.74 | -9.948…20.82 | met |
| random_jitter (≤ 7 ps) | 13.76…17.82 | 18.92…28.58 | 12.18…12.73 | missed (pending) |
| phase_margin (≥ 55 deg) | 74.9…75.59 | 72.4…74.47 | 74.63…74.85 | met |
| bandwidth (1 to 3 MHz) | 1.522…1.911 | 1.787…2.249 | 1.574…2.086 | met |
| lock_time (≤ 10 us) | 6.19 | 6.22 | 5.39 | met |
| power (≤ 12 mW) | 4.838 |  |  | met |
| model_agreement (≤ 20 %) | 14.62 | 23.44 | 71.47 | missed (pending) |
| logic_tests (≤ 0) | 0 |  |  | met |
| flow_setup (≥ 0 ns) |  |  |  | no figure (pending) |
| flow_hold (≥ 0 ns) |  |  |  | no figure (pending) |
| flow_drc (≤ 0) |  |  |  | no figure (pending) |
| ripple_jitter_stretch (≤ 15 ps) | 6.887 | 10.13 | 6.812 | met |
| relock_time (≤ 3 us) | 9.3 | 10.37 | 6.75 | missed, stretch |
| logic_area (printed) |  |  |  | no figure |
| ring_shadow_skew (-5 to 5 ps) | 1.881 | 2.705 | 1.482 | met |
| ring_kvco_ratio (≤ 1.5) | 1.235 | 1.321 | 1.14 | met |
| ring_kvco_b0 (100 to 300 MHz/V) | 197 | 169.4 | 219.8 | met |
| ring_kvco_b7 (100 to 300 MHz/V) | 159.6 | 128.2 | 192.7 | met |
| ring_ksupply_b0 (-150 to 150 MHz/V) | 68.63 | 74.66 | 105 | met |
| ring_ksupply_b1 (-150 to 150 MHz/V) | 60.22 | 70.23 | 87.06 | met |
| ring_ksupply_b2 (-150 to 150 MHz/V) | 47.17 | 70.33 | 56.06 | met |
| ring_ksupply_b3 (-150 to 150 MHz/V) | 40.52 | 71.8 | 47.52 | met |
| ring_ksupply_b4 (-150 to 150 MHz/V) | 35.2 | 72.57 | 35.98 | met |
| ring_ksupply_b5 (-150 to 150 MHz/V) | 32.23 | 78.24 | 24.4 | met |
| ring_ksupply_b6 (-150 to 150 MHz/V) | 32.1 | 85.14 | 16.22 | met |
| ring_ksupply_b7 (-150 to 150 MHz/V) | 34.84 | 94.99 | 9.792 | met |
| ring_settle (≤ 0.1 %) | 0.01165 | 0.00903 | 0.008134 | met |
| ring_vtrk_range (≥ 12 %) | 4.42 | 3.924 | 5.248 | missed (pending) |
| ring_power (≤ 5 mW) | 3.057 |  |  | met |
| inj_width (80 to 150 ps) | 114.4 | 134.6 | 93.63 | met |
| inj_trim_step (4 to 12 ps) | 7.318 | 9.705 | 5.111 | met |
| inj_off (≤ 100 mV) | 75.45 | 79.06 | 71.17 | met |
| inj_power (≤ 0.5 mW) | 0.08175 |  |  | met |
| inj_refd_mismatch (≤ 2.33 ps) | 1.435 |  |  | met |
| inj_width_mismatch (80 to 150 ps) | 109.6…118.1 |  |  | met |
| inj_replica_residual (-8 to 8 ps) | -8.711 | -12.22 | -6.904 | missed (pending) |
| div_count (≤ 0) | 0 | 0 | 0 | met |
| div_lockup (≤ 0) | 0 | 0 | 0 | met |
| div_lockup_cases (≥ 60) | 60 | 60 | 60 | met |
| div_power (≤ 1.2 mW) | 0.1944 |  |  | met |
| div_edge (≤ 100 ps) | 44.82 | 51.82 | 39.86 | met |
| div_count_ring (≤ 0) | 0 | 0 | 3 | missed (pending) |
| div_tdiv_spread (≤ 6 ps) |  |  |  | no figure (pending) |
| pfdcp_3sigma (-15 to 15 ps) | -14.47…20.87 |  |  | missed; no figure at ss_hot, ff_cold (pending) |
| pfd_deadzone (≤ 2 ps) | 0 | 0 | 0 | met |
| pfd_monotonic (≤ 0) | 0 | 0 | 0 | met |
| pfd_reset_width (≤ 150 ps) | 101.4 | 130.4 | 77.41 | met |
| pfd_pherr_threshold (150 to 350 ps) | 235 | 315 | 165 | met |
| pfd_pherr_checks (≤ 0) | 0 | 0 | 0 | met |
| pfd_power (≤ 0.1 mW) | 0.05418 |  |  | met |
| cp_mismatch (≤ 3 %) | 0.6074 | 0.6529 | 0.6466 | met |
| cp_icp (14.25 to 15.75 uA) | 15.02 | 15.01 | 15.04 | met |
| cp_icp_d10 (9.5 to 10.5 uA) | 10 | 10.01 | 10 | met |
| cp_tristate_leak (≤ 10 nA) | 0.01188 | 3.16 | 0.003535 | met |
| cp_preset_low (≥ 0.6 V) | 0.7988 | 0.7626 | 0.8327 | met |
| cp_preset_error (-40 to 40 mV) | -1.212 | 7.613 | -12.31 | met |
| cp_power (≤ 0.4 mW) | 0.31 |  |  | met |
| cp_preset_tau (≤ 100 ns) | 69.16 | 90.91 | 51.05 | met |
| cp_preset_settle (≤ 500 ns) | 326.1 | 440 | 224.3 | met |
| cp_preset_final (-40 to 40 mV) | -1.212 | 7.613 | -12.31 | met |
| cp_nz_leak (≤ 10 nA) | 0.009883 | 3.158 | 0.001355 | met |
| cp_dum_follow (≤ 10 mV) | 4.266 | 5.527 | 3.113 | met |
| bias_rejection (≥ 20 dB) | 22.45 | 22.44 | 22.41 | met |
| bias_startup_error (≤ 5 mV) | 0.06878 | 0.1627 | 0.03905 | met |
| bias_release (≤ 5 mV) | 0.659 | 0.6876 | 0.6389 | met |
| bias_startup_iref (≤ 1.5 us) | 0.8311 | 0.8334 | 0.8121 | met |
| bias_vring_drop (0.15 to 0.3 V) | 0.2507 | 0.2194 | 0.275 | met |
| bias_vring_drop_5ma (≤ 0.3 V) | 0.2628 | 0.2313 | 0.2868 | met |
| bias_vring_drop_1ma (≥ 0.15 V) | 0.2168 | 0.1852 | 0.2407 | met |
| bias_iref_enable (≤ 500 ns) | 0.1198 | 0.156 | 0.1 | met |
| bias_iref (8 to 12 uA) | 10.1 | 10.22 | 10.35 | met |
| bias_iref_off (≤ 100 nA) | 0.2069 | 5.87 | 0.0331 | met |
| bias_power (≤ 1.0 mW) | 0.1024 | 0.09613 | 0.1129 | met |
| trk_vtrk_top (≥ 0 V) | 0.3 | 0.2998 | 0.3 | met |
| trk_vtrk_bottom (≥ 0 V) | 0.3 | 0.3 | 0.3 | met |
| trk_offset (-20 to 20 mV) | 1.32 | 1.251 | 1.343 | met |
| trk_offset_worst (≤ 20 mV) | 2.843 | 2.397 | 3.231 | met |
| trk_hold (-20 to 20 mV) | -0.01122 | -0.02177 | -0.007459 | met |
| trk_hold_powerup (-5 to 5 mV) | -0.5747 | -0.7938 | -1.72 | met |
| trk_unity_gain (≤ 3 kHz) | 1.658 | 2.53 | 1.534 | met |
| trk_powerup (≥ 0.1 mV/us) | 7.039 | 7.006 | 7.525 | met |
| trk_slew (≥ 4 mV/us) | 4.701 | 4.992 | 4.54 | met |
| trk_flag_hi (-20 to 20 mV) | -2.65 | -3.654 | 0.3774 | met |
| trk_flag_lo (-20 to 20 mV) | -1.255 | -0.6016 | -3.001 | met |
| trk_flag_delay (≤ 10 ns) | 4.31 | 5.088 | 3.656 | met |
| trk_power (≤ 0.1 mW) | 0.06954 |  |  | met |
| lpf_zero (≤ 0.25 MHz) | 0.1741 | 0.1294 | 0.2354 | met |
| lpf_pole2 (≥ 10 MHz) | 19.19 | 14.15 | 26.16 | met |
| lpf_pole3 (≥ 40 MHz) | 143 | 105.5 | 195 | met |
| obuf_duty (≤ 5 %) | 0.2663 | 0.5168 | 1.079 | met |
| obuf_runt (≤ 0) | 0 | 0 | 0 | met |
| obuf_off (≤ 0) | 0 | 0 | 0 | met |
| obuf_power (≤ 2.0 mW) | 0.4513 |  |  | met |
| obuf_ripple_share (≤ 2 ps) | 5.798 | 7.571 | 4.035 | missed, stretch |
| inj_offset_n75 (-20 to 20 ps) | -8.278 | -1.734 | -12.12 | met (pending) |
| inj_offset_n5 (-20 to 20 ps) |  |  |  | no figure (pending) |
| loop_run_charge_0ps (-0.1 to 0.1 fC) | -0.00527 | 0.04989 | -0.01722 | met (pending) |
| loop_run_charge_p13ps (-0.1 to 0.1 fC) | -0.2533 | 0.0466 | 0.2756 | missed (pending) |
| loop_run_charge_m13ps (-0.1 to 0.1 fC) | 0.1791 | -0.231 | -0.01184 | missed (pending) |
| loop_count_steady (≤ 0) | 0 | 1 | 0 | missed (pending) |
| loop_count (≤ 0) | 0 | 0 | 0 | met (pending) |
| loop_line_sign (≥ 0 fC/mV) | 0.212 | 0.4238 | 0.04901 | met (pending) |
| loop_corr_sign (≥ 0 ps/mV) | 0.9375 | 1.087 | 0.7747 | met (pending) |
| loop_corr_sign_each (≤ 0) | 0 | 0 | 0 | met (pending) |
| loop_settle_slip (≤ 0.25 cycles) | 0.005055 | 0.02225 | 0.003906 | met (pending) |
| ripple_count (≤ 0) | 0 | 0 | 0 | met |
| startup_count (≤ 1 %) | 0.04265 | 0.03995 | 0.01038 | met |
| model_beta (0.3 to 0.8) | 0.6015…1.151 | 0.1912…0.6221 | 1.106…1.354 | missed (pending) |
| model_prc_residual (-8 to 8 ps) | -4.324…19.95 | -14.14…-5.158 | -9.537…4.559 | missed (pending) |
| model_pm_budget (≥ 62 deg) | 74.9…75.59 | 72.4…74.47 | 74.63…74.85 | met |
| model_bw_budget (1.3 to 2.1 MHz) | 1.522…1.911 | 1.787…2.249 | 1.574…2.086 | missed (pending) |
| model_rj_ring (≤ 4.5 ps) | 1.353 | 2.356 | 1.258 | met |
| model_rj_injector (≤ 2.5 ps) | 0.1899 | 0.1193 | 0.4427 | met |
| model_rj_pump (≤ 2.5 ps) | 17.77 | 28.48 | 12.63 | missed (pending) |
| model_rj_reference (≤ 0.6 ps) | 0.5861 | 0.3381 | 0.7285 | missed (pending) |
| model_aim_offset (-12 to 12 ps) | -2.071…22.2 | -7.489…1.489 | -11.51…2.586 | missed (pending) |
| agree_off_run_charge (-0.1 to 0.1 fC) | 0.1715 | 0.5197 | -0.6119 | missed (pending) |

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
the row (design notes, wacmd_ring drawn). Until the ring is sized for its drawn loads, the PLL's
benches simulate the schematic with its floorplan wire loads. Plot: doc/plots/ring_layout.png
(make layout-plot, from the GDS of commit 3d55e61).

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
doc/crossings.md) and `make plots` (the ring's tuning curves).

Run time: `.ci/run` in a fresh clone of commit e9566ed (2026-12-22, 8 cores, nothing else
running) took 54.2 minutes and 342.8 CPU-minutes (user plus system, as `time` prints it) up to
the end of the wacmd sign-off, which ended SIGNOFF FAIL on the two rows named above, so `make`
stopped before the drawn ring's sign-off; that one (`make ring` in the same clone) took 3.3
minutes and 17.3 CPU-minutes more and ended SIGNOFF OPEN: about 360 CPU-minutes in all,
against the architecture's 240 (499 in the release run at 406d36a on a loaded machine, 479 at
be923f1, 590 at eb8a3b2). By bench, from the benches' own prints in that run (CPU-minutes, all
corners): loop 139.4 (42.6 tt, 38.4 ss_hot, 58.4 ff_cold), agree 77.9 (23.7, 22.7, 31.5),
ripple 31.6, ring 15.6, model 14.3; the drawn ring's sign-off 17.3; every other bench, pytest
and the faults about 64. The sign-off runs 8 benches at once, each at most 2 ngspice runs
($WACMD_NGSPICE_JOBS, set by the Makefile), so the machine was fully loaded for most of the run
and these CPU figures include the cost of sharing cores. On a 2-core machine the run would not
fit CI's 120 minutes. The loop, agree and ripple benches are over their shares after three
recorded redesigns (design notes, loop bench); the overrun stands in signoff/pending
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
drawn ring: DRC (the kit's KLayout deck and Magic's full rules), LVS (Netgen, against the ring's
schematic without its floorplan wire loads, build/lvs/), extraction, the ring bench on the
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
