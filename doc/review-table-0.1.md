# wacmd: the project's review table

The design review of the plan (the design-review document, findings F1 to F12) and the second
review of the plan (cases 1 and 2) each owe a test or a run. This table names it and gives its
result; a finding whose release is later says so and has not been run. Figures name their run.

## Findings of the design review (F1 to F12)

| Finding | Test or run | Release | Result |
|---|---|---|---|
| F1: the PFD aimed one stage away from the injected crossing | loop bench: the divider is clocked by the shadow of stage 1; inj_offset_n75_ps and inj_offset_n5_ps (project rows inj_offset_n75, inj_offset_n5, within ±20 ps); the spur row | 0.1 | loop bench in the release run (`make test`, commit a851d6f): inj_offset_n75 −16.8 ps (tt), 0.1 ps (ss_hot); inj_offset_n5 −18.4 ps (tt), −14.2 ps (ss_hot), within ±20; no figure at ff_cold (the bench's search stalled: pending). The alignment needed two fixes found in the loop (design notes: REFD 129 ps earlier, DIV 42 ps later). |
| F2: no mechanism for the ring's supply sensitivity | ring bench: kvdd_bK_mhz_per_v of every band through wacmd_bias (project row ring_kvdd, ≤ 150 MHz/V); bias bench: rejection_db ≥ 20 at 10 MHz; ripple bench: added_pp_ps (ripple_jitter, ripple_jitter_stretch) | 0.1 | ring bench (`signoff run signoff/wacmd.toml`, commit a851d6f): kvdd from VDD through wacmd_bias, worst band 66 MHz/V at tt, 148 at ss_hot, 126 at ff_cold, within 150 (met); the review's 20 MHz/V goal is met only at tt in bands 2 to 7. bias bench: rejection 22.2 to 22.5 dB at 10 MHz (met). ripple bench: added_pp_ps 6.4 ps at tt (met, stretch 15 met too); no figure at ss_hot and ff_cold (the ring was not injection-locked at the bench's held CTRL: pending) |
| F3: the replica aimed at the pulse centre | model bench: prc_zero_ps and beta per corner; a block row on the untrimmed residual ≤ 8 ps | 0.2 | not run (the model bench is not built); the injector's REFD is built from the gates that make INJ's falling edge (inj bench: refd_minus_injfall_ps) |
| F4: the spur budget ignored the PFD and pump offset | loop bench: runs with 0 and ±13 ps between REFD and the PFD, worst spur (row spur); pfdcp bench: static_error_ps 3σ of 30 samples ≤ 15 ps (project row pfdcp_3sigma) | 0.1 | loop bench in the release run: worst spur −26.1 dBc at tt (the +13 ps run; −34.8 without offset, −29.0 at −13 ps), −41.7 dBc at ss_hot, no figure at ff_cold: unmet (pending). pfdcp bench, 30 samples: mean ± 3σ 18.3 ps (tt), 24.3 (ss_hot), 13.6 (ff_cold) against 15: unmet at tt and ss_hot after two recorded attempts (pending); the locked ±50 ps row is met. |
| F5: phase margin below 55° at the top of the bandwidth spread | model bench: pm_deg and bw_mhz for every N at every corner | 0.2 | not run (the model is not built); the filter bench gives the zero and poles at each corner (lpf rows) |
| F6: the band search could land on a band that cannot reach the target | logic test at each corner's measured band curves, target just below the next band's centre | 0.2 | not run (the logic is not built); the loop bench's band choice already looks at the upper neighbour |
| F7: drift after lock pushed CTRL out of the window | model and logic test with a ±1 K/µs ramp; obuf bench: no runt pulse at enable | 0.2 (ramp), 0.1 (obuf) | ramp not run; obuf bench: runt_count = 0 and off_pulses = 0 at every corner (`signoff run signoff/wacmd.toml`); the trk bench shows the integrator slews about 0.5 mV/µs, short of what a 1 K/µs ramp needs (design notes, wacmd_trk) |
| F8: count-based lock and REF-loss detection fired at random | model synchronisers with random values; logic tests over 10^4 windows | 0.2 | not run (the logic is not built) |
| F9: injection enabled after a frequency-only test | logic tests turning injection on at the worst and random phases | 0.2 | not run (the logic is not built) |
| F10: N and mode in different registers | logic tests of every pair of settings and bad writes | 0.2 | not run (the logic is not built) |
| F11: the lock-time split could not hold its windows | lock_time row at every corner and N | 0.2 | not run (the model is not built) |
| F12: range margin thin against extraction | ring bench: fmin_mhz, fmax_mhz at each corner against the design targets (≤ 450 MHz at ff_cold, ≥ 825 MHz at ss_hot); the range rows on the extracted ring in 0.3 | 0.1 (schematic), 0.3 (extracted) | ring bench (`signoff run signoff/wacmd.toml`, commit a851d6f): fmin 297.6 MHz at ff_cold (design target 450) and fmax 913.8 MHz at ss_hot (target 825), on the schematic with floorplan wire loads; worst overlap 41.8 % (ss_hot). The extracted ring is release 0.3's. |

## Cases of the second review of the plan

Both cases (1: PLL_ACQ can hang after a change of N; 2: loss of reference trips on a good
reference when DIV runs fast) concern the logic, which release 0.2 builds. Each held for the
plan; they, their rules for the logic and their status stand in "wacmd: cases from the second
review of the plan", and on the pending list as logic-case-1 and logic-case-2.

## The logic's description (release 0.2), with the rules above

The sequencer, band search, lock and loss-of-lock detection, loss-of-reference detection and
registers are as the architecture's "Logic" section gives them, with these additions from the
second review: the CTRL-window flags and the PLL_ACQ time-out (case 1), and REF_LOST on fewer
than 2 counts in 8 DIV cycles (case 2).
