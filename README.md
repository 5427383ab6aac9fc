# wacmd

wacmd is the fabric-clock PLL of a network-on-chip switch on SKY130 at 1.8 V: a subharmonically
injection-locked ring PLL that multiplies a 100 MHz reference by N = 5 to 7.5 in half steps
(500 to 750 MHz), built to survive aggressors on the fabric supply. The ring is four differential
latch delay stages on a quiet rail (VRING); each reference edge makes one short pulse that shorts
stage 1's outputs and realigns the ring, and a PLL holds the ring's free-running frequency at
N x 100 MHz so that the injection corrects little.

This is release 0.1: the whole loop in first-cut SKY130 transistors (nine leaf blocks, one
hand-written SPICE subcircuit each in cells/, kit devices only), closed at N = 7.5, with a bench
for each block. Not built yet (release 0.2 on): the logic (sequencer, band search, lock and
loss detection, registers), the loop model and its rows (random jitter, phase margin,
bandwidth, lock time), the OpenROAD flow, the ring's layout, the datasheet; signoff/pending
lists each, with every figure not yet met.

```
 VDD ─► wacmd_bias ─► VRING (quiet ring rail), IREF ───────────────────────────────┐
 REF ─┬─► wacmd_inj ──INJ (~100 ps pulse)──► wacmd_ring ──O3P/O3N──► wacmd_obuf ─► CLKOUT
      │     └─REFD (REF + replica delay)        ▲  4 latch stages + shadow stage   (gated)
      │           ▼                             │  SHP/SHN (shadow of stage 1) ──► wacmd_div ─► DIV
      │     wacmd_pfd ─UP/DN─► wacmd_cp ─► wacmd_lpf ─CTRL─┤                                   │
      │        ▲  └─PHERR (phase window)         ▲            └─► wacmd_trk ─VTRK─► ring       │
      │        └──────────────────────────────── DIV ◄──────────────────────────────────────┘
      └─► logic (release 0.2): band, D, enables, trim; sees DIV and PHERR
```

## Results

All figures below come from one run, `make test` (pytest, then `signoff run signoff/wacmd.toml
-j 8`) on commit a851d6f, on 2026-12-20, in a fresh clone on this project's 8-core machine.
Its ff_cold loop bench stalled in one search transient, which was stopped by hand after 43
minutes of one core (the loop bench's time-out guard, added since, does the same); the run then
ended SIGNOFF FAIL on exactly six rows, lock_typical, lock, spur, inj_offset_n75,
inj_offset_n5 and ripple_jitter, which signoff/pending now lists with their figures, and on no
other. "Met" and "unmet" below are signoff's verdicts in that run. The blocks
are schematics with floorplan wire loads (no layout yet). signoff/pending lists every row not met.

| Row (limit) | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|
| lock_typical: loop.freq_error_ppm at tt, worst of the 0 and ±13 ps runs (≤ 100) | 463 (0 ps run: 75; −13 ps: 86) | | | unmet (pending) |
| lock: the same at every corner (≤ 100) | 463 | 394 (0 ps run: 246) | no figure (search stalled) | unmet (pending) |
| spur: loop.spur_dbc, worst run, 10–100 MHz offsets (≤ −32) | −26.1 (0 ps run: −34.8) | −41.7 | no figure | unmet at tt (pending) |
| power: loop.power_mw at tt (≤ 12) | 3.70 | | | met |
| inj_offset_n75, inj_offset_n5 (project, F1: ±20 ps) | −16.8, −18.4 | 0.1, −14.2 | no figure | pending (no figure at ff_cold) |
| range_low: ring.fmin_mhz (≤ 500) | 357.6 | 427.6 | 297.6 | met |
| range_high: ring.fmax_mhz (≥ 750) | 952.3 | 913.8 | 982.3 | met |
| band_overlap: ring.overlap_pct (≥ 10) | 48.6 | 41.9 | 55.7 | met |
| ripple_jitter: ripple.added_pp_ps (≤ 25; stretch ≤ 15) | 6.4 | no figure | no figure | met at tt; not locked at the held CTRL at ss_hot, ff_cold (pending) |
| static_phase_error: pfdcp.static_error_ps, mean ± 3σ of 30 samples (±50) | −16.6…18.3 | −20.2…24.3 | −4.0…13.6 | met |
| random_jitter, phase_margin, bandwidth, lock_time, relock_time | | | | not built (the model, release 0.2) |
| model_agreement, logic_tests, flow_* , ring_area, logic_area | | | | not built (releases 0.2, 0.3) |

Block rows of the project's own (the architecture's budgets), same run:

| Row (limit) | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|
| ring Kvco, band 0 / band 7 (100–300 MHz/V), ratio (≤ 1.5) | 205 / 162, 1.26 | 171 / 121, 1.41 | 223 / 200, 1.13 | met |
| ring kvdd from VDD through wacmd_bias, worst band (≤ 150 MHz/V) | 66 | 148 | 126 | met |
| ring VTRK range (≥ 12 %) | 4.6 | 3.5 | 5.9 | unmet (three attempts) |
| ring power at 750 MHz (≤ 5 mW, tt) | 2.21 | | | met |
| injector pulse width (80–150 ps) | 119 | 141 | 95 | met |
| injector trim step (4–12 ps); INJ-to-REFD σ, 30 samples at tt (≤ 2.33 ps) | 6.0; 1.23 | 6.2 | 4.4 | met |
| divider miscounted D, at 1.1 × the fastest band (0) | 0 at 1049 MHz | 0 at 1008 MHz | 0 at 1082 MHz | met |
| pump current D = 15 (28.5–31.5 µA); up/down match (≤ 3 %) | 30.03; 0.55 | 30.01; 0.57 | 30.06; 0.57 | met |
| PFD dead zone (≤ 2 ps); reset (≤ 150 ps) | 0; 101 | 0; 131 | 2.5; 77 | dead zone unmet at ff_cold |
| PFD and pump static error, mean ± 3σ (±15 ps, review F4) | 18.3 | 24.3 | 13.6 | unmet at tt, ss_hot |
| VRING rejection at 10 MHz (≥ 20 dB); start-up (≤ 2 µs) | 22.5; 1.16 | 22.2; 1.03 | 22.4; 1.37 | met |
| filter zero (≤ 0.25 MHz), poles (≥ 10, ≥ 40 MHz) | 0.174, 19.2, 143 | 0.129, 14.1, 105 | 0.235, 26.2, 195 | met |
| buffer duty error into 100 fF (≤ 5 %); runt pulses at enable (0) | 0.27; 0 | 0.52; 0 | 1.08; 0 | met |
| trk: VTRK reaches 0.3 V and VRING − 0.3 V; offset (±20 mV) | yes; 1.4 | yes; 1.6 | yes; 1.3 | met |

Plots: doc/plots/ring_tuning.png (every band at the three corners, from the run above) and
doc/plots/loop_lock.png (CTRL and CLKOUT's frequency in the closed loop at tt, 0 ps run, from
the run above).


## Run it

On a fresh machine of this project's kind (Python 3.11, ngspice and `signoff` on the PATH, the
SKY130 kit under $PDK_ROOT), from the project's root:

    make loop     # set-up, then the closed loop at N = 7.5, tt: prints the loop's figures and
                  # writes the lock transient, doc/plots/loop_lock.png
    make test     # set-up, then pytest, the whole sign-off and the pending list

Both install the Python packages of requirements.txt first (`make setup`). `make test` is what
CI runs (.ci/run). One bench at one corner while designing: `make sim BENCH=ring CORNER=tt`.

Run time. The release run (`make test`, commit a851d6f, 8 cores) took 69 minutes to the end
of its last loop bench at tt (18:18 to 19:27 with the stalled ff_cold transient stopped at
19:26): the loop bench is the long pole (a search of 7 to 15 transients of the whole PLL, then
three 1.5 us closed loops side by side, 60 to 70 minutes a corner on a loaded machine). The
issue's 45 minutes is not met. One ngspice thread a run.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`): `make test`
runs `signoff run signoff/wacmd.toml`, which compares the locked limits
(signoff/wacmd.limits.toml) with the specification's own copy itself, runs every bench at every
corner and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off:
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which
CI prints; SIGNOFF FAIL fails CI.

## Layout of the project

| Folder | What |
|---|---|
| cells/ | the nine leaf blocks, kit devices only, each size's reason beside it; wacmd_pll.spice ties them |
| benches/ | one bench a block (Python command benches writing plain ngspice decks), the loop and ripple benches, benches/wacmd/ (running ngspice, measuring waveforms), benches/behavioural/ (ideal blocks for closing the loop before the transistors) |
| signoff/ | wacmd.toml (the configuration), wacmd.limits.toml (locked), benches/BLOCK.toml (each block's bench and rows), pending |
| tests/ | pytest: the measurements on known waveforms (tests/cases/), the leaf-cell rule, the bench runner's failures |
| docs/ | design-notes.md (each design failure, its cause and fix), review.md (the design review's findings and their runs), plots/ |
| doc/ | design_review.rst: the cases of the second review of the plan |

The loop's figures are the loop bench's own prints in that run (tt and ss_hot); its ff_cold run
stalled in one search transient and gave none. Figures marked "0 ps run" are that one of the
three closed-loop runs, computed from the run's data with the bench's own functions.
