# wacmd: the block benches at the crossings of the corners

<!-- crossings: written by doc/crossings_table.py from the run named below -->

Run: the commands of make crossings one bench at a time (signoff sim signoff/crossings.toml BENCH --corner ss_cold,ff_hot,ss_hot_rclow,ff_cold_rchigh -j 2, ring and div -j 1, out build/crossings/BENCH), commit 91243aa with signoff/crossings.toml as committed there, 21 Dec 2026. Written by doc/crossings_table.py; do not edit above the end marker.

Corners: ss_cold (ss, 1.71 V, -40 C, R and C high), ff_hot (ff, 1.71 V, 125 C, R and C low), ss_hot_rclow (ss, 1.71 V, 125 C, R and C low), ff_cold_rchigh (ff, 1.89 V, -40 C, R and C high). Each row's figure at each crossing, the range where the bench printed several; rows at tt alone in the sign-off (power) are judged here too. A figure marked * was not judged by signoff in this run but read from the bench's own prints at that crossing: the row was not among those of the configuration the run used, or its run ended in error. "Pending in the sign-off": the row is on signoff/pending's list at the specification's corners.

Benches run: ring, inj, div, pfd, cp, bias, trk, lpf, obuf. Benches of the same block files not run: inj_mm, aim, pfdcp, cppreset, cpdum.

| Row (limit) | ss_cold | ff_hot | ss_hot_rclow | ff_cold_rchigh | Verdict |
|---|---|---|---|---|---|
| range_low (≤ 500 MHz) | 312.2* | 597.8* | 655.2* | 228.5* | missed at ff_hot, ss_hot_rclow |
| range_high (≥ 750 MHz) | 748.6* | 1132* | 1145* | 710.2* | missed at ss_cold, ff_cold_rchigh |
| band_overlap (≥ 10 %) | 34.57* | 35.37* | 31.36* | 61.7* | met |
| ring_shadow_skew (-5 to 5 ps) | 1.661 | 2.241 | 2.36 | 1.803 | met |
| ring_kvco_ratio (≤ 1.5) | 1.16 | 1.537 | 1.471 | 1.048 | missed at ff_hot |
| ring_kvco_b0 (100 to 300 MHz/V) | 142.2 | 171.7 | 159 | 160.7 | met |
| ring_kvco_b7 (100 to 300 MHz/V) | 122.6 | 111.7 | 108.1 | 163.3 | met |
| ring_ksupply_b0 (-150 to 150 MHz/V) | 51 | 168.9 | 368.4 | 147.8 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b1 (-150 to 150 MHz/V) | 42.22 | 178.1 | 389.2 | 131.1 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b2 (-150 to 150 MHz/V) | 33.28 | 190.5 | 411.9 | 110.4 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b3 (-150 to 150 MHz/V) | 27.07 | 205.5 | 431.1 | 95.9 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b4 (-150 to 150 MHz/V) | 23.34 | 216.2 | 449.1 | 83.67 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b5 (-150 to 150 MHz/V) | 16.49 | 233.9 | 463.5 | 71.82 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b6 (-150 to 150 MHz/V) | 16.11 | 251.2 | 474.3 | 58.33 | missed at ff_hot, ss_hot_rclow |
| ring_ksupply_b7 (-150 to 150 MHz/V) | 13.26 | 268.3 | 477.3 | 43.51 | missed at ff_hot, ss_hot_rclow |
| ring_settle (≤ 0.1 %) | 0.02168 | 0.02664 | 0.02426 | 0.03885 | met |
| ring_vtrk_range (≥ 12 %) | 1.912 | 2.815 | 1.883 | 6.766 | missed at ss_cold, ff_hot, ss_hot_rclow, ff_cold_rchigh (pending in the sign-off) |
| ring_power (≤ 5 mW) | 2.243 | 3.37 | 3.161 | 3.013 | met |
| inj_width (80 to 150 ps) | 175.2 | 98.43 | 134.6 | 93.63 | missed at ss_cold |
| inj_trim_step (4 to 12 ps) | 10.55 | 5.902 | 8.55 | 5.943 | met |
| inj_off (≤ 100 mV) | 60.44 | 86.04 | 79.06 | 71.17 | met |
| inj_power (≤ 0.5 mW) | 0.07065 | 0.07871 | 0.0734 | 0.09208 | met |
| div_count (≤ 0) | 0 | 0 | 0 | 0 | met |
| div_lockup (≤ 0) | 0 | 0 | 0 | 0 | met |
| div_lockup_cases (≥ 60) | 60 | 60 | 60 | 60 | met |
| div_power (≤ 1.2 mW) | 0.1714 | 0.1914 | 0.1777 | 0.2159 | met |
| div_edge (≤ 100 ps) | 58.53 | 44.1 | 51.53 | 40.02 | met |
| div_count_ring (≤ 0) | 0 | 0 | 0 | 3 | missed at ff_cold_rchigh (pending in the sign-off) |
| div_tdiv_spread (≤ 6 ps) | 5.027* | 1.092* | 5.006* |  | no figure at ff_cold_rchigh (pending in the sign-off) |
| pfd_deadzone (≤ 2 ps) | 0 | 0 | 0 | 0 | met |
| pfd_monotonic (≤ 0) | 0 | 0 | 0 | 0 | met |
| pfd_reset_width (≤ 150 ps) | 129.1 | 99.94 | 130.5 | 77.41 | met |
| pfd_pherr_threshold (150 to 350 ps) | 285 | 235 | 315 | 165 | met |
| pfd_pherr_checks (≤ 0) | 0 | 0 | 0 | 0 | met |
| pfd_power (≤ 0.1 mW) | 0.04663 | 0.05222 | 0.0493 | 0.0596 | met |
| cp_mismatch (≤ 3 %) | 0.7111 | 3.403 | 0.6815 | 0.6228 | missed at ff_hot |
| cp_icp (14.25 to 15.75 uA) | 15 | 15.03 | 15.01 | 15.04 | met |
| cp_icp_d10 (9.5 to 10.5 uA) | 9.993 | 10.07 | 10.01 | 10 | met |
| cp_tristate_leak (≤ 10 nA) | 0.002792 | 99.15 | 3.16 | 0.003535 | missed at ff_hot |
| cp_preset_low (≥ 0.6 V) | 0.7553 | 0.7647 | 0.7625 | 0.8355 | met |
| cp_preset_error (-40 to 40 mV) | 0.3164 | 9.678 | 7.495 | -9.517 | met |
| cp_power (≤ 0.4 mW) | 0.2962 | 0.2938 | 0.2927 | 0.3283 | met |
| bias_rejection (≥ 20 dB) | 23.02 | 21.87 | 22.54 | 22.41 | met |
| bias_startup_error (≤ 5 mV) | 0.4511 | 1.526 | 0.04582 | 0.3683 | met |
| bias_release (≤ 5 mV) | 0.4784 | 2.206 | 1.067 | 0.4318 | met |
| bias_startup_iref (≤ 1.5 us) | 0.9139 | 0.9649 | 1.018 | 0.8111 | met |
| bias_vring_drop (0.15 to 0.3 V) | 0.3025 | 0.1979 | 0.2258 | 0.2739 | missed at ss_cold |
| bias_vring_drop_5ma (≤ 0.3 V) | 0.3154 | 0.2077 | 0.2371 | 0.286 | missed at ss_cold |
| bias_vring_drop_1ma (≥ 0.15 V) | 0.2626 | 0.1692 | 0.1937 | 0.2384 | met |
| bias_iref_enable (≤ 500 ns) | 0.1555 | 0.1066 | 0.156 | 0.1 | met |
| bias_iref (8 to 12 uA) | 6.732 | 15.11 | 15.48 | 6.812 | missed at ss_cold, ff_hot, ss_hot_rclow, ff_cold_rchigh |
| bias_iref_off (≤ 100 nA) | 0.0016 | 161.7 | 5.871 | 0.033 | missed at ff_hot |
| bias_power (≤ 1.0 mW) | 0.06541 | 0.1454 | 0.1467 | 0.07561 | met |
| trk_vtrk_top (≥ 0 V) | 0.2999 | 0.2997 | 0.2997 | 0.3 | met |
| trk_vtrk_bottom (≥ 0 V) | 0.3 | 0.3 | 0.3 | 0.3 | met |
| trk_offset (-20 to 20 mV) | 0.9578 | 1.272 | 1.18 | 1.394 | met |
| trk_offset_worst (≤ 20 mV) | 2.531 | 2.384 | 2.292 | 3.305 | met |
| trk_hold (-20 to 20 mV) | -0.01668 | -0.02107 | -0.02302 | -0.007226 | met |
| trk_hold_powerup (-5 to 5 mV) | -0.8532 | -0.5612 | -0.6966 | -1.713 | met |
| trk_unity_gain (≤ 3 kHz) | 0.985 | 4.079 | 4.299 | 0.9082 | missed at ff_hot, ss_hot_rclow |
| trk_powerup (≥ 0.1 mV/us) | 3.187 | 6.769 | 6.622 | 4.521 | met |
| trk_slew (≥ 4 mV/us) | 2.771 | 8.028 | 8.383 | 2.703 | missed at ss_cold, ff_cold_rchigh |
| trk_flag_hi (-20 to 20 mV) | 10.21 | -7.253 | -2.622 | -1.782 | met |
| trk_flag_lo (-20 to 20 mV) | -13.45 | 3.135 | -1.949 | -1.024 | met |
| trk_flag_delay (≤ 10 ns) | 7.541 | 4.239 | 4.158 | 4.618 | met |
| trk_power (≤ 0.1 mW) | 0.0539 | 0.0736 | 0.0744 | 0.06555 | met |
| lpf_zero (≤ 0.25 MHz) | 0.1412 | 0.2158 | 0.2192 | 0.139 | met |
| lpf_pole2 (≥ 10 MHz) | 15.43 | 23.98 | 24.35 | 15.2 | met |
| lpf_pole3 (≥ 40 MHz) | 115 | 178.8 | 181.5 | 113.3 | met |
| obuf_duty (≤ 5 %) | 1.075 | 0.3629 | 0.5168 | 1.079 | met |
| obuf_runt (≤ 0) | 0 | 0 | 0 | 0 | met |
| obuf_off (≤ 0) | 0 | 0 | 0 | 0 | met |
| obuf_power (≤ 2.0 mW) | 0.3954 | 0.4305 | 0.4112 | 0.4978 | met |
| obuf_ripple_share (≤ 2 ps) | 10.89 | 4.88 | 7.571 | 4.035 | missed (stretch) at ss_cold, ff_hot, ss_hot_rclow, ff_cold_rchigh |

Missed or without a figure at some crossing: range_low, range_high, ring_kvco_ratio, ring_ksupply_b0, ring_ksupply_b1, ring_ksupply_b2, ring_ksupply_b3, ring_ksupply_b4, ring_ksupply_b5, ring_ksupply_b6, ring_ksupply_b7, ring_vtrk_range, inj_width, div_count_ring, div_tdiv_spread, cp_mismatch, cp_tristate_leak, bias_vring_drop, bias_vring_drop_5ma, bias_iref, bias_iref_off, trk_unity_gain, trk_slew, obuf_ripple_share.

Runs that failed: none.

<!-- end of the generated table; what follows is written by hand and kept -->

## What broke at the crossings, and why

Written by hand from the run named above (commit 91243aa): the benches' prints in
build/crossings/BENCH/spec/BENCH/CORNER/command.log, their data files, and three scratch decks
run at the same commit on the run's own corner headers (not benches, not kept in the
repository): a DC sweep of VRING from 1.40 to 1.70 V on wacmd_ring alone (CTRL and VTRK at
VRING/2) at ss_cold, ff_hot, ss_hot_rclow and, for comparison, the specification's ss_hot;
wacmd_div on ideal complementary clocks at 229 MHz at ff_cold_rchigh (D = 10, 11, 13, seven or
eight DIV periods); and the div bench's own ring-clocked deck at ff_cold_rchigh, D = 11, run for
140 ns. Every bench ran to its end at every crossing: nothing below is a crash. No cell and no
bench was changed. "Design fault": the block misses its row while the bench measures what the
row means. "Bench": the bench does not suit the crossing.

**1. Range and the currents set by res_high_po (range_low, range_high, ring_kvco_ratio,
bias_iref, trk_unity_gain, trk_slew).** range_low is missed at ff_hot (597.8 MHz) and
ss_hot_rclow (655.2 MHz), range_high at ss_cold (748.6 MHz) and ff_cold_rchigh (710.2 MHz); the
eight bands span 655 to 1145 MHz at ss_hot_rclow and 229 to 710 MHz at ff_cold_rchigh. Cause: the
ring's currents come from its in-cell constant-gm reference, whose current goes as 1/(μn·R²).
The kit's res_high_po corners (325 Ω a square, +45 and -48) alone move it 1.78 to 1, and it rises
with temperature as the mobility falls. The specification's corners pair R high with 125 °C
(ss_hot) and R low with -40 °C (ff_cold), so the two partly cancel; the crossings add them. In
the VRING sweep at VRING = 1.5 V the ring on its own draws 1.164 mA at ss_cold, 1.484 mA at
ss_hot, 2.230 mA at ff_hot and 2.351 mA at ss_hot_rclow (DC operating point). The bands' bottom
moves from 229 MHz (ff_cold_rchigh) to 655 MHz (ss_hot_rclow) and their top from 710 to
1145 MHz, so at each of these four crossings one end of 500 to 750 MHz is out of reach. Design fault: the
range is met at the specification's corners only because they pair the resistor with the
temperature. A mend has to take the resistor's corner and the temperature out of the ring's
current (or add range beyond the bands); nothing was tried here.
The same kind of reference sets the other rows of this group. IREF from wacmd_bias is 6.73 µA at
ss_cold and 15.48 µA at ss_hot_rclow (8 to 12 µA). That is the design's own choice (a constant-gm
reference on res_high_po matched to the filter's R, "wacmd: design review of the plan", F5), so
the row's window holds only at the specification's corners. Whether the loop's bandwidth and
phase margin hold with that IREF is for the model bench, which this run did not run: listed,
not settled. The tracker's weak-inversion constant-gm core gives its OTA a gm of 128.6 nA/V at
ff_cold_rchigh and 482.2 nA/V at ss_hot_rclow. The unity gain is then 4.08 and 4.30 kHz at
ff_hot and ss_hot_rclow (at most 3), and the slew 2.77 and 2.70 mV/µs at ss_cold and
ff_cold_rchigh (at least 4). These are design faults against the block's budgets ("wacmd:
architecture, ports and budgets", Drift after lock, F7). At 4.3 kHz the integrator still costs
about atan(4.3/1300) ≈ 0.2° of phase margin at a 1.3 MHz crossover; the slow slew is the one
that matters for F7's drift. ring_kvco_ratio, 1.537 at ff_hot (at most 1.5), comes where the
ring's current is highest: band 7's Kvco falls to 111.7 MHz/V while band 0's is 171.7. This is a
design fault, not traced further.

**2. Supply sensitivity (ring_ksupply_b0 to b7) at ff_hot and ss_hot_rclow.** It is 168.9 to
268.3 MHz/V at ff_hot and 368.4 to 477.3 MHz/V at ss_hot_rclow (at most 150; 13 to 51 MHz/V at
ss_cold). In the bench's supply points (VDD ±50 mV through wacmd_bias), VRING goes from 1.452 to
1.540 V at ss_hot_rclow, band 0. The ring's frequency moves 5.3 % (697.7 to 734.4 MHz) and its
current 10.7 %. Cause: the reference's current follows VRING at the high currents. In the VRING
sweep, the drop on the reference's resistor rises 4.7 % from VRING = 1.45 to 1.55 V at
ss_hot_rclow and 3.0 % at ff_hot, against 2.1 % at ss_hot and 1.8 % at ss_cold, and the
frequency follows it (2.6 % at ff_hot, band 0, over the bench's 88 mV). The larger current takes
the cascode's headroom. At VRING = 1.45 V, PB's source-gate drop is 0.730 V at ss_hot_rclow
against 0.642 V at ss_hot, XCC2's source sits at 325 mV against 256 mV, and XCC2's drain-source
voltage falls from 0.552 to 0.395 V. The cell sizes that headroom for a VRING of at least
1.51 V and for 1.3 % per 50 mV at ss_hot; at ss_hot_rclow it is 2.3 % per 50 mV. Design fault
(the same root as 1: the current set by 1/R²).

**3. inj_width at ss_cold.** It is 175.2 ps (80 to 150 ps), against 134.6 ps at ss_hot_rclow and
93.6 ps at ff_cold_rchigh. Cause: the pulse is a delay of the injector's gated inverters, and at
1.71 V slow gates are slower cold than hot (inj_delay 109.0 ps at ss_cold against 95.2 ps at
ss_hot_rclow; REFD's delay 610.0 against 554.7 ps). The specification's slow corner is the hot
one. Over the crossings the width spans 93.6 to 175.2 ps, 1.87 to 1, the window's own ratio
(150/80): no re-centring meets the row with any margin. Design fault.

**4. div_count_ring and div_tdiv_spread at ff_cold_rchigh.** On the ring's own clocks at band 0,
CTRL = 0.4 V (228.9 MHz), D = 11, 13 and 15 count 9, 11 and 13 half-cycles, two short (3
miscounts). div_tdiv_spread then has no figure: the bench gives none where a point miscounts.
This is the fault already pending at ff_cold (358.5 MHz), not yet traced there. Found now: the
clocks cause it, not the rate. On ideal complementary clocks at 229 MHz at this crossing, the
divider counts D = 10, 11 and 13 right in every DIV period. On the ring's clocks over 140 ns,
D = 11 counts 9 in each of six DIV periods: a steady miscount, not a start-up one. The shadow
buffer's SHP and SHN are both above VRING/2 for 0.57 ns after each rising edge at 229 MHz
(26 % of the cycle in all). At ss_cold, band 0 (312 MHz), they overlap 0.33 ns (21 %) and the
count is right: the fast divider at ff and -40 °C acts within the overlap, the slow one does
not. Not yet traced to a device. Band 0 lies wholly below 500 MHz here (229 to 364 MHz), so the locked loop
never runs there; only a band search that counts DIV in band 0 would meet it. Design fault
(the divider's odd moduli against the shadow buffer's overlapping clocks).

**5. Leakage at ff_hot (cp_tristate_leak, cp_mismatch, bias_iref_off).** The pump's tri-state
leak is 99.2 nA (at most 10; 3.16 nA at ss_hot_rclow, under 0.01 nA cold), its mismatch 3.40 %
(at most 3) at D = 10 (Iup 10.24 µA, Idn 9.90 µA at OUT = 0.4 V), and IREF's off current
161.7 nA (at most 100). Cause: subthreshold leakage of off devices at ff and 125 °C, a pairing
that no corner of the specification has (its fast corner is cold). Iup - Idn grows from 0.10 µA
(D = 15) at ss_hot_rclow to 0.27 µA at ff_hot, about three times the tri-state leak. Not traced
to the devices. Design fault: a real leak under real conditions. 99 nA on C1 (65.5 pF) moves CTRL
1.5 mV a µs while the pump is off.

**6. bias_vring_drop and bias_vring_drop_5ma at ss_cold.** The drop is 0.3025 V (0.15 to 0.3 V)
and 0.3154 V at 5 mA (at most 0.3 V): VRING is 1.408 V from 1.71 V. Cause: the native nMOS
follower's drop is largest at ss and -40 °C, where its threshold is highest (the drop is
0.2739 V at ff_cold_rchigh). Design fault, by 2.5 and 15 mV.

**7. Missed at the specification's corners too.** ring_vtrk_range (1.88 to 6.77 %, at least 12) is
on the pending list. obuf_ripple_share (4.04 to 10.89 ps, at most 2 ps) is a stretch row,
missed at every corner in the release run. div_count_ring: see 4.

**Benches.** No bench failed, and none measured outside its row's meaning at a crossing.
bias_iref is the one row whose window suits only the specification's corners (see 1). The run
covers each block's own bench. It did not run the mismatch and multi-block benches of the same
files (inj_mm, aim, pfdcp, cppreset, cpdum), nor the loop, model, ripple and agree benches, so
no closed-loop figure (bandwidth, phase margin, spur, lock) is known at the crossings.

The range rows are marked * above: the run's configuration did not hold the locked limits.
signoff/crossings.toml includes them now. The ring bench rerun alone at ss_hot_rclow with it
(cells and benches as at commit 91243aa) gave the same figures, and signoff's own verdict missed range_low at
655.2 MHz.

Wall time of the run on 2 cores (one bench at a time): ring 13.9 min (-j 1: two decks a corner),
inj 0.9, div 15.6 (-j 1), pfd 1.7, cp 0.5, bias 1.0, trk 2.0, lpf 0.1, obuf 1.4; 37 min in all.
