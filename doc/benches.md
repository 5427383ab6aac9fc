# wacmd benches: how they measure

Each bench is a command bench of signoff/wacmd.toml (benches/NAME.py): it writes plain ngspice
decks that include the corner's header and the cells, runs them (one ngspice thread each, a
time-out on every run), measures, and prints its figures as `name = number`. Points of a bench
go into few decks, as .control loops of alterparam, reset and the analysis
(benches/wacmd/spice.py, run_points). The architecture ("wacmd: architecture, ports and
budgets", section "Benches") defines what each measures; this page says how.

Time steps: every transient that holds a free-running or locked ring (the ring, ripple, loop,
model and agree benches) runs on a uniform maximum step that does not divide the ring's period
locked at N x 100 MHz: 50.37 steps a cycle for frequency, 200.37 for jitter (fit.ring_step). A
whole number of steps a cycle, with REF's edges restarting the step sequence every period,
injection-locks the ring to the time grid (the review's R19). Every free-running frequency that
a transistor run uses (the band fits, the phase-response curve, the ripple bench's secant) is
measured on the step of the runs that use it.

## loop

N = 7.5 in two runs, as the architecture's "Benches" (loop) gives them: the settle run
(ring and divider in the phase domain, fitted here, every other block transistors) and the
transistor run (all nine blocks, started at its equilibrium); then N = 5.

1. Fits, at the corner: the band search as the logic runs it, on the eight bands free-running at
   the window's centre (binary search, then the upper neighbour, the nearer kept); four
   free-running points of the chosen band with its loads (the buffer, the divider running, each
   ring on its own wacmd_bias): f against u = CTRL - VRING (quadratic), the VTRK gain, the ring's
   current from VRING, the clock-to-DIV from stage 1's crossing and the shadow's skew; the
   injection's phase-response curve on the transistor ring and injector (12 pulse phases over
   half a ring cycle and an unperturbed run), giving beta and the lock point. The bands at the
   window's centre run on a 750 MHz run's step (they choose the band); the band's points and
   the curve on the step of the transistor runs at that N.
2. Settle run (benches/behavioural/ring_phase.spice): the ring and divider in the phase domain,
   fitted above; bias, injector, PFD, pump, filter and trk transistors; the product's logic
   (rtl/, through d_cosim on Icarus, benches/behavioural/settle_logic.sv) from its own reset
   with the band override written, so that it hands over to PLL_ACQ (band chosen, PRESET just
   released, RSTB pulsed), turns injection on after 16 PHERR-clear cycles and raises LOCKED
   after 16 more. The run goes on 1.2 us after injection on. Figures: lock_settle_us (hand-over
   to LOCKED), freq_error_settle_ppm (the ring's phase over the last 1 us), settle_slip_cycles.
3. Transistor run, all nine blocks (cells/wacmd_pll.spice), injection on from the start, stage
   1 started low (.ic). Alignment (short runs with the pump off, at most six): REF's first
   edge is moved, within the ring's first two cycles, so that the first injection meets a
   rising crossing of stage 1 at the lock point (the crossing read on the shadow, which
   follows stage 1 from its own first crossing and is never shorted, less their free-running
   skew; the lock point after INJ's fall; within 5 ps, a secant on the last two runs), and
   RSTB is released so that DIV's first rise lands
   on the injected crossing of REF edge 2 (the review's R27). The equilibrium line: open-loop
   counts (CTRL and the pump's output held at VRING + u; the pump wakes at REF cycle 2.5; the
   count starts at the first REF cycle, from the later of 4 cycles after the pump wakes and the
   injection's pull-in (a 30 ps start error to 10 ps at (1 - beta) an injection), whose 8
   counted cycles (16 at N = 5) hold a steady charge: the least-squares line through the
   charges a cycle of each period of the injections' pattern (2 REF cycles at N = 7.5) moves
   by at most 0.02 fC a REF cycle; at most 10 cycles later. Each count prints its charge
   by period; a count with no steady window counts its last one and is printed (row
   loop_count_steady)), the first at the settle run's CTRL, each next one at the zero of the line through
   the two counts that bracket zero (before a bracket, through the counts so far), each step at
   most 30 mV; a count in which DIV slips off REF is out of the lock range and is not counted,
   the next is half-way back. Three counts; the bracketing pair gives the zero and the slope.
   For +13 ps and -13 ps between REFD and the PFD (a replica injector fed with REF moved by the
   offset: no delay element), one count at the zero with the offset in place, which places that
   run's equilibrium on the line's slope.
   Three closed-loop runs, 0 and +-13 ps, each started at its
   equilibrium (filter nodes, VTRK at mid-range, the tracking integrator running), the pump
   woken once the injection has pulled DIV in (the same pull-in), 20 REF cycles counted from
   the first steady window (as a count's, from 2.5 cycles after the pump wakes, at most 10
   cycles later), each run printing its charge by period. Every whole-PLL run (alignment,
   counts, closed runs, and the agree bench's) starts the ring by holding stage 1 during the
   operating point (O1P at 0, O1N at VDD - 0.25 V); one whose operating point ngspice misses,
   that crawls past its time-out, or whose ring did not start (fewer than half the DIV edges
   due) runs again with stage 1 held 0.1 V apart about mid-rail, then both at CTRL + 1, - 1
   and + 2 mV. A run counts only if its own mean net pump charge is within
   +-0.1 fC a cycle (rows loop_run_charge_*). Figures: freq_error_transistor_ppm (the worse
   run), spur_dbc (the worst run; a rectangular window of 20 REF periods, whole numbers of
   carrier and reference cycles, 10 to 100 MHz offsets), power_mw (the 0 ps run), each run's
   charge and CTRL drift, inj_offset_n75_ps (the 0 ps run's mean correction: stage 1's crossing
   against the shadow's, less their free-running skew), the count (CLKOUT's rising edges in
   every window of 2 REF periods), the line's slope and the correction's slope and per-injection
   sign (rows loop_line_sign, loop_corr_sign, loop_corr_sign_each).
4. N = 5: its band, fit, phase-response curve (for the lock point and beta) and equilibrium
   line as above (the waits from its beta, at most 0.5; 16 cycles a count, the counts at least
   5 mV apart); inj_offset_n5_ps is the correction at the line's zero.

freq_error_ppm is the worse of the settle and transistor runs' errors.

The settle run's ring and divider (benches/behavioural/ring_phase.spice): the ring as its phase
psi (ring cycles, less N fref t), which runs at f(CTRL, VTRK) and takes the measured
phase-response curve P(theta) at each injection: theta is the ring's phase when INJ rises
through HOLD x VRING, a fixed time phs/(N fref) after each REF edge, so P(psi + phs) moves only
with psi; it is held through the pulse and spread over it. The divider counts half-cycles of
the shadow (the ring's phase half a cycle earlier); RSTB low holds DIV low, and after its
release DIV rises on the shadow's third rising crossing and every N cycles after, t_tot after
the crossing. Parameters come from the fits of the same bench at the same corner.

The settle run's logic (benches/behavioural/settle_logic.sv): the product's logic (rtl/) as the
settle run drives it: its own power-on reset, then the band override written (the band the
bench chose), so the sequencer goes from a short BIAS_WAIT through one count window with PRESET
held to PLL_ACQ: the hand-over the settle run starts at.

`make loop` (benches/loop_job.py): the loop bench at one corner through `signoff sim`, its
progress printed as it runs, then its figures, the rows it missed and the lock plot's path. It
exits non-zero only when the bench itself fails to run (a missed row is a figure, not a
failure).

## ripple

Bias, ring, injector, filter, trk and buffer; REF at 100 MHz; CTRL held at the bench's own lock
point (a secant on free-running runs of the same deck at the locked runs' 200.37 steps a cycle,
then one run as long as the locked ones at 50.37 steps a cycle, scaled by the ratio of the two
step sizes' frequencies on one short run); TIE of CLKOUT against the ideal grid with
and without 20 mV peak 10 MHz on VDD; added_pp_ps is the peak to peak of the edge-by-edge
difference. The count is checked right before and under ripple.

At N = 7.5, with the divider, PFD and pump left out, the loop is open: the pump's side of the
filter (CP) is held at the lock point through 10 MOhm, because a pump is a current source, so at
10 MHz CP and CTRL move with the filter's capacitors (to VRING) as in the loop. The
integrator's EN = 0 holds VTRK at mid-range.

Lock point, on this deck with injection off: the band search at the window's centre, then a
secant to 750 MHz on short free-running runs at 200.37 steps a cycle (each run placed by the
last), the locked runs' step (never a whole number a locked cycle: the review's R19). The ring's
bias nodes may settle for microseconds from the operating point, so the last step is taken on a
free-running run as long as the locked ones, over their measured window (50.37 steps a cycle,
the frequency rule, scaled to 200.37 by one short run at both).

Then a quiet and a rippled run, the same until the ripple starts: the count (15 CLKOUT edges
every 2 REF periods) before and under ripple, else the bench fails; the time-interval error of
CLKOUT's rising edges over 3 ripple periods, the two runs' edges paired (the review's R14).

Figures: added_pp_ps, pp_quiet_ps, pp_ripple_ps, vring_ripple_mv (VRING's 10 MHz part, peak to
peak), ctrl_v, band, count_errors; for information f_free_mhz (the long run's early window),
drift_mhz (from there to the measured window), detune_ppm (the quiet run's ring between
injections, from the median spacing of its edges: zero at the lock point) and cpu_min.

## agree

The model bench's measurements at N = 7.5 (its band fit, clock-to-DIV, shadow skew and
phase-response curve serve the transistor runs too: no second fit), then the whole transistor
loop, aligned as the loop bench's runs are, given a 100 ps REF phase step:
injection on from its own equilibrium (the zero of the loop bench's line of open-loop counts;
30 REF cycles after the step; the error each REF cycle is the shadow's crossing at
the injection against REF; the step 3.5 REF cycles after the pump wakes, which is once the
injection has pulled DIV in, as in the loop bench) and injection off from the ring free at
750 MHz with DIV at the PFD's zero (the free ring's frequency on the same deck measured with the
pump off and CTRL moved by its error over Kvco, once; the step at REF edge 8; 1 us; the error is
DIV against REFD); the model, started at its own equilibria, given the
same step. The settling constant is the sum of |error| over the cycles after the step times the
REF period, per step, each run's error taken against its own settled level (its last 8 cycles).
settle_error_pct is the worse of the two runs' differences. The injection-off run counts only
if its own net pump charge over its last 8 cycles is within +-0.1 fC a cycle (off_charge_fc,
row agree_off_run_charge), as the loop bench's runs.

## model

The loop model's parameters measured on the blocks at the corner (band curves, gains, df/dT,
the phase-response curves at N = 7.5 and 5, the PFD and pump's charge against offset, the
divider's delay, the filter, the trk, the ring's ISF and .noise), then the model for every N:
pm_deg and bw_mhz (injection off, with the sampling delay and the measured charge slope),
rj_rms_ps (an estimate), and the logic's lock and relock times around the model (cocotb).
The bias's noise is referred to the ring's frequency through every line that reaches the
stages: BIAS (the tuning legs; the tuning shifter's sink on NB), TBIAS (the VTRK legs; the VTRK
shifter's sink on NB), the band legs' gates BG0..BG2 of the bits that are on (PBL's copy of NB
through the band switches) and NF (the feet, PBL's copy). At N = 7.5 and 5, in the band and at
the CTRL of that N, the ring with its buffer on an ideal VRING runs free (9 to 12 ns, 200.37
steps a cycle: at about 50 the time grid moved these small differences by several %) with a
small DC current into one node at a time, + and - (each line, then NB; one .control loop, 8 to
14 runs); the frequency is a least-squares line through every crossing of O1P - O1N after 4 ns,
each node's voltage its mean over whole periods. Each line's df/dV (kline_*) solves df = sum_i
k_i dV_i over the lines' runs. The run into NB is the closure: the lines' parts sum_i k_i dV_i
must give NB's own df within 2 % (lines_closure_*), else the bench fails: a line left out would
read low. Then one .noise sweep (1 kHz to 1 GHz, 20 points a decade) of a noiseless behavioural
source sum_i k_i v(line_i) on the ring stopped at its operating point, so that every device's
paths to the lines (the reference's NB feeds them all) add in amplitude, plus wacmd_bias's
VRING through kvring; the model integrates that frequency-referred sweep (bias_fnoise_n),
linear in N between the two. Each line alone and the sinks alone (BIAS and TBIAS, what the
bench took before finding R20 of "Review of release 0.2 and the first drawn ring") are read at
100 kHz and 100 MHz (bias_line_*, bias_sinks_*, bias_lines_over_sinks_*). The ring's own .noise
at its bias points holds every line at its value, so that the lines' noise counts in the bias's
share only. The ring's band transients take 1/(50.37 f_top) steps and the ISF runs
1/(200.37 f): a whole number of uniform steps a cycle injection-locks the ring to the time grid
(the same review, R19).

The parameters go to params_CORNER.json in $SIGNOFF_DIR. The lock and relock times come from
tests/logic/cocotb_model_bench.py, run by this bench (not by the logic bench): its parameters
are the file named by WACMD_MODEL_PARAMS, its results go to WACMD_MODEL_OUT (JSON). Lock from
reset at every N (lock_nXX_us, lock_us); then, from N = 7.5, the chain 7 -> 6.5 -> 6 -> 5.5 ->
5 -> 6.5 -> 7.5, each timed from its CFG write to LOCKED (relock_nXX_nYY_us); then 5 -> 7.5
and 7.5 -> 5 with VTRK at either end of its range (review R30; relock_nXX_nYY_vtrk_low_us and
_high_us): locked at the first N, VTRK put at VRING/2 -/+ (VRING/2 - 0.3 V), 200 cycles and
CLK_EN again, then the write. Each relock prints its parts: _count_us from the write to the
first PLL_ACQ (the write, the settle, the count at the new D and its band step), _acq_us to the
last INJ_ON (the acquisition, with any band steps), _inj_us to LOCKED. relock_us is the worst
of them all.

## aim

The ring's fits and phase-response curve at N = 7.5, REFD's place against INJ's fall, and the
PFD and pump's zero: replica_residual_ps = REFD - INJ's fall - (lock point + clock-to-DIV).

Where REFD comes against the injection's lock point, untrimmed (review F1, F3), at N = 7.5:
the band the logic would choose, the ring's free-running fit with the divider's clock-to-DIV
(t_div, from stage 1's crossing), the phase-response curve and its zero x0 (the unperturbed
crossing after INJ's fall), and REFD at TRIM code 4 driving the PFD's input (its RSTB high), all
on the fitted VRING. REFD should rise x0 + t_div after INJ's fall; the PFD and pump's own zero
is printed apart.

## ring, on the drawn ring (signoff/ring.toml)

The same bench (benches/ring.py) in the drawn ring's configuration: signoff builds nothing, so
`make layout` first writes build/gds/wacmd_ring.gds from layout/wacmd_ring.tcl and
build/lvs/wacmd_ring.spice (the schematic without its Cw_* floorplan wire loads, the netlist
LVS compares); signoff then runs DRC, LVS and a capacitance extraction and hands the bench the
extracted ring in place of the schematic, with wacmd_bias (not drawn) as its schematic. Its
figure ring.fmax_mhz is the row range_high_extracted.

## ring

One deck a band: the ring on wacmd_bias, its points run one after another in a .control loop
that alters the sources and the temperature (five CTRL points over the window, VDD -+50 mV,
T -+10 K, and in band 4 VTRK at its ends). Bands 0 and 7 run first; the others' time steps
come from them, and a point whose check fails (50.37 steps a cycle, enough cycles) runs again.
Settling: eight runs from the operating point, each a band for 150 ns, then another band for
150 ns, at one end of the window; every band is started once and switched to once. The
frequency over 50-70 ns after the start or the change against 130-150 ns. Writes
ring_tuning.csv and ring_tuning.png.

`make plots` draws every band at each corner from the bench's CSV files
(benches/ring_plot.py OUT.png RUN_LABEL CSV ...; RUN_LABEL, the run that wrote the CSV files,
goes into the title).

## bias

One deck holds five copies of wacmd_bias side by side, each on its own supply. VRING carries a
ring-like 3.5 mA load; IREF drives the pump's input (nMOS diode W 4 L 2) through a 1 kohm sense
resistor (a 0 V source's current decays for microseconds under trap after a fast edge).

- XD1, XD0: DC load sweep with EN = 1 and EN = 0 (SU = 0): drops, IREF, IREF off, power. XD1 at
  3.5 mA is also the start-up's final value (its operating point, SU = 0).
- XS: start-up: VDD 0 -> vdd in 1 us, reset released at the ramp's end; EN and SU high from
  t = 0, as the sequencer holds them in reset; SU falls BIAS_WAIT after the release (the
  sequencer's RESET state adds one more REF period).
- XE: VDD up, EN steps 0 -> 1: IREF's time to 90 %.
- XR: 20 mV peak 10 MHz on VDD and a 3.5 mA pp 750 MHz square load: rejection from the 10 MHz
  components.

## trk

Copies of wacmd_trk side by side; VRING an ideal source at vdd - 0.2 V.

- trk_dc: offset points with VTRK held at 0.3 V, VRING/2, VRING - 0.3 V; hold; window ends.
- trk_flagramp: CTRL ramps across each flag's level, EN = 1 and 0: set and clear levels.
- trk_tran: ki (CTRL at the zero +-10 mV); slews (centre +-0.2 V, window ends).
- trk_flags: CTRL steps 30 mV past each level: delays.
- trk_hold, trk_powerup: VTRK back to VRING/2 after EN falls; start-up from a supply ramp,
  EN = 1 (the integrator runs) and EN = 0 (VTRK held from power-up).

## lpf

One .ac run: 1 A into CP, VRING at AC ground, CTRL unloaded. R, C1, C2, R3 and C3 are fitted to
the impedance at CP and the transimpedance to CTRL at once (a 1 TOhm bench resistor gives the
operating point). Prints the elements, zero_mhz = 1/(2 pi R C1), p2_mhz and p3_mhz (the
transimpedance's poles), the simple RC poles and fit_err_pct; a fit worse than 3 % fails.

## cp

DC figures of wacmd_cp: one operating point of many copies, each with its own ideal 10 uA IREF
and an ideal source on OUT at 0.4 V, VRING/2 or VRING - 0.4 (VRING = vdd - 0.2). Iup is sourced
into OUT with UP alone, Idn sunk with DN alone. Prints icp_ua (D = 15, centre), icp_d10_ua,
cp_mismatch_pct (worst |Iup - Idn| / mean), the currents, tristate_leak_na (EN = 0), preset_v
and preset_error_mv (PRESET = 1, OUT unloaded; against VRING/2) and power_mw (EN = 1, idle,
D = 15, with IREF at VDD).

## cppreset

wacmd_cp with wacmd_lpf (EN = 0, VRING an ideal vdd - 0.2): CP, NZ and CTRL start at 0 V in one
copy and at VRING in another; PRESET rises at 10 ns. Prints preset_tau_ns (NZ covering 63.2 % of
its step, the worse start), preset_settle_ns (CTRL and NZ within 1 % of the step for good),
preset_final_error_mv (final CTRL - VRING/2, the worse start), preset_spread_mv (the starts'
final CTRL apart) and nz_leak_na (PRESET = 0, EN = 1, NZ held at 0.4 V, VRING/2, VRING - 0.4).

## obuf

An ideal differential clock, 0..VRING (vdd - 0.2), 60 ps edges, into wacmd_obuf with 100 fF on
OUT. Duty cycle at 500, 750 and 1200 MHz (duty_err_pct, the worst), delay, power and input
capacitance at 750 MHz; EN toggled at 7 rising and 7 falling clock phases at 750 and 1200 MHz
(runt_count, en_latency_max_cycles); EN = 0 (off_pulses, power_off_mw); VDD +-20 mV with the
inputs unchanged (kvdd_rise_ps_per_v, kvdd_fall_ps_per_v, and ripple_tie_pp_est_ps = the larger
|kvdd| x 40 mV, a quasi-static estimate of the buffer's share of the ripple row).

## startup

Power-up to the band search's first count. VDD ramps 0 -> vdd in 1 us and reset is released at
the ramp's end; the bias's SU stays high through BIAS_WAIT (250 REF periods), PRESET from reset,
the pump off, VTRK held. The filter's capacitors (to VRING) start with the charge a railed loop
leaves: none (CTRL at VRING) or VRING's (CTRL at 0 V). wacmd_bias, wacmd_cp, wacmd_lpf and
wacmd_trk are transistors; the ring is its current into VRING and its frequency
f(CTRL - VRING, VTRK), from free-running points of band 4 (the search's first): the window's
centre, +-0.1 V, and VTRK 0.1 and 0.3 V below mid. The count is DIV's edges (N = 7.5) in the
first count window, f integrated; the settled count is f at the operating point of the same
blocks with SU low, in the same deck. Prints count_error_pct (the worse start), and VRING's,
CTRL's and VTRK's errors at the window's start.

The ring's bias line (review R21, R28): a second power-up run, the same ramp and SU, wacmd_bias
giving VRING to the transistor ring (band 4, CTRL and VTRK at VRING/2) with FAST = SU and INJ
held high (stage 1 shorted: the ring stopped, its reference, line and stages' current as when
running), to 200 us after FAST falls (5 of the line's RCs: its final value, which the switch's
junction leakage puts under NB's at 125 C). Prints line_error_mv (NBF 50 ns after FAST falls,
the switch's charge included, against its final value; row startup_line, +-0.2 mV),
line_settled_us (from the ramp's end, the last time NBF is out of 0.2 mV before FAST falls),
line_offset_mv (NBF - NB at the end), and the band search's count of the free-running ring
(its loads as in the loop, an ideal VRING and NBF held at the power-up run's values) 1 us and
40 us after FAST falls, line_count_drift_pct their difference (row startup_line_count, 0.1 %).

## Shared support (benches/wacmd/)

- spice.py runs ngspice decks for a bench and reads their results. A bench is either a plain
  deck run by `signoff`, or a Python command bench that writes its own decks. A command bench
  includes $SIGNOFF_HEADER (models, corner, temperature, vdd) and $SIGNOFF_NETLIST (the cells)
  in each deck, works in $SIGNOFF_DIR and exits non-zero when a simulation fails. Outside
  signoff (tests), the same variables may be set by hand.
- meas.py holds the waveform measurements shared by the benches: crossings, period,
  time-interval error, spur, and the bounded bisection used by the zero-charge searches. Each
  function raises MeasureError when the waveform does not hold what it looks for: no figure is
  made up.
- fit.py: the transistor ring's free-running points, its band choice, its injection
  phase-response curve and the injection model fitted to it: what the loop bench's settle run
  and the model bench take from the transistors at their corner. Each call simulates; nothing
  is cached.
- modelfit.py: the loop model's parameters measured on the transistor blocks at one corner: the
  ring's band curves, gains and drifts, the pump's charge curve, the filter, the tracking
  integrator and the noise inputs of the random-jitter estimate. Each call simulates; nothing
  is cached.

## Plots and tables

- benches/pn_plot.py OUT.png "RUN" params_tt.json [params_ss_hot.json ...]: the loop model's
  phase noise at N = 7.5 by source (ring, injector, reference; pump, filter and bias),
  injection on, from the model bench's parameter files of one run, a panel a corner.
- layout/plot_layout.py GDS PNG "run that built the GDS" (`make layout-plot`): reads the GDS
  with the klayout module, flattens the top cell and draws the wells, diffusion, poly and the
  four metals used, each merged, with matplotlib.
- doc/results_table.py BUILD/spec/values.csv "RUN" [README.md]: writes the README's table of
  results from a sign-off run's spec/values.csv: every row of signoff/wacmd.toml and its
  included files, its figure at each corner (the range when a bench printed several, e.g. one
  for each N or sample), and the verdict against its limits. A row that errored at some corner
  has no values there; its figures at the other corners are read from the bench's own prints in
  the same run (spec/BENCH/CORNER/command.log).
- doc/crossings_table.py "RUN" [BUILD_DIR] (`make crossings`): writes doc/crossings.md from the
  runs (build/crossings/BENCH/spec/values.csv and build/crossings_BENCH.log): every row of
  signoff/wacmd.toml whose figure a bench of the run prints, at each crossing of the corners,
  and whether it meets its limit. A row that signoff did not judge there (a row that the run's
  configuration did not hold, or a run that ended in error) is read from the bench's own prints
  at that crossing (spec/BENCH/CORNER/command.log) and marked. The text after the end marker of
  an existing doc/crossings.md (the causes, written by hand) is kept. It exits non-zero, after
  writing, when a bench left no values or a run failed at some crossing.
- doc/review_figures.py BUILD/spec/values.csv "make test, commit X, DATE" OLD_RUN: rewrites the
  figures that doc/design_review.rst quotes from a sign-off run ("ROW a (tt), b (ss_hot), c
  (ff_cold), UNIT; met" or "missed", a range written "a to b") from another run's
  spec/values.csv, read as doc/results_table.py reads it, and the run's name in each "(make
  test, commit ...)" that names the old one. A quoted row with no figure in the new run is an
  error and nothing is written.
## logic

benches/logic.py synthesises rtl/ with Yosys (read_slang built in) against sky130_fd_sc_hd (tt)
and runs the cocotb suite (tests/logic/run.py: Icarus, one process, fixed seeds) in
$SIGNOFF_DIR, else build/logic. A simulation that writes no results, a synthesis error or a
latch fails the bench (exit 1, no figure). `python3 tests/logic/run.py [--out DIR] [--tests
NAME,...] [--windows N]` runs the suite alone and prints one line a test and `tests = N`,
`failures = N`; it exits 0 when the suite ran, and a test that never ran counts as failed.

The harness (tests/logic/harness.py) steps a plant once a REF period: the RTL's outputs are
read just after each REF edge, handed to the plant (a simple band-table loop, or the project's
loop model at each corner's nominal parameters), and the edges it returns (div, pherr,
ctrl_hi, ctrl_lo) are driven at their times. An edge of the model within its sync_window
before a REF edge lands on either side of it at random (seeded). Cases around the model for
reviews R23 and R29:

- test_model_release_phase: locked at N = 5, 6.5 and 7.5 at each corner, lock lost 16 times
  (PHERR forced for 10 cycles), the ring's phase stepped by 1/16 of a cycle more each time as
  RSTB rises; every PFD pulse from the release to INJ_ON against a ring cycle (the review's
  bound) and against a ring cycle plus sync_window, clock-to-DIV and RSTB's lag after REFD
  (the architecture's release: beyond it a hard failure). Prints DIV's first edge against
  REFD over the 16 phases.
- test_model_lock_from_reset_seeds: lock from reset at every N and corner, 5 seeds each,
  through 100 cycles after CLK_EN.
- test_model_change_of_n_chain: at each corner, locked at N = 7.5, then 7 -> 6.5 -> 6 -> 5.5 ->
  5 -> 6.5 -> 7.5, each write after 100 cycles of CLK_EN.

The last two count the cycles with LOCKED high in which the model's DIV is more than 1 ns from
REFD (a PFD pulse longer than that ended in the cycle, or one open that long at its end); the
suite logs them as `value: locked_off_cycles_reset = N` and `..._chain`, and the bench prints
both and their sum, locked_off_cycles (row logic_locked_off, at most 0; no sum without both).

Listed misses: a case that fails for a recorded cause stays in the suite, listed in
benches/logic.py (MISSES) with the failure message it must give and the cause. It prints as
`# miss` and counts in misses (row logic_misses, at most 0), never in failures (row
logic_tests); a listed case that fails with another message, or passes, counts in failures.

## pfd

wacmd_pfd with wacmd_cp: dead zone, reset, phase window, RSTB and power (benches/pfd.py; rows
pfd_* in signoff/benches/pfdcp.toml). Seven decks, two at a time.

- Charge against offset: the PFD drives the pump (D = 15, OUT held at VRING/2, RSTB high); edge
  pairs 1.5 ns apart, each with its own REF - FB offset, after a zero-offset pair. Charge against
  offset (-50..50 ps): nonmonotonic_count, deadzone_ps (steps within +-20 ps under half the
  outer gain), gain_shortfall_ps, gain_min_pct. reset_ps: the wider of UP and DN at zero
  offset. power_mw: the PFD's energy over one zero-offset pair at 100 MHz.
- Threshold: a second run, pairs 3 ns apart: pherr_threshold_ps (first offset of a 110..350 ps
  sweep that sets PHERR, less half a step) and pherr_fail_count (PHERR set at +-100 ps or clear
  at +-400 ps).
- Slip runs (review R23), one deck for each DIV duty, D = 10 (DIV high 6 of 10 shadow
  half-cycles, the divider's 3 of 5 CK cycles) and D = 13 (9 of 13: 4.5 of 6.5), each with two
  PFDs: REF at 100 MHz (0..VDD - 0.2, high 6.1 ns, the middle of REFD's 5.9-6.3 ns in the
  review) against DIV 1 % slow (period 10 ns / 0.99) and 1 % fast (10 ns / 1.01), FB's first
  edge 50 ps after REF's, for 100 REF cycles, so that the offset walks once through a whole
  period. Each run starts from RSTB low (released at 1 ns; no .ic), its first REF edge at 5 ns,
  after the PFD's own release (RSTB's rise plus the release delay). The pump is left out (it
  would cost three times the CPU): UP and DN carry 3 fF, UPB and DNB 4 fF for its input gates;
  steps of up to 50 ps (at tt, D = 10, the same judgement as 10 ps steps). Each pulse of UP OR
  DN from both low is judged: its offset is from the input edge that started it (the one whose
  output rose) to the other input's next edge; its window samples are the rises of the PFD's
  internal clock CK (xpfd.ck) before the next pulse, and PHERR is read 0.5 ns after its sample.
  A failure is a pulse with no sample or more than one, PHERR 0 after a pulse whose offset is
  beyond pherr_threshold_ps (this run's), or 1 after one inside it; offsets within 30 ps of the
  threshold are not judged. Figures: pherr_slip_fail_count, pherr_slip_judged_count,
  pherr_slip_dontcare_count, and each run's failures and pulses.
- RSTB run (review R29), PFD and pump: a zero-offset pair (PHERR 0), then REF alone (a stale
  UP); RSTB falls 0.25 ns after that REF edge (before the window samples the pulse), stays low
  through the next REF edge with FB held low, and rises 5 ns after it, with REF high; then FB
  comes 0.3 ns before each of three REF edges. rstb_fail_count: UP high, DN high or PHERR low
  from 1 ns after RSTB's fall to its rise. rstb_longest_pulse_ns: the longest UP or DN pulse
  after the release, which reads the 0.3 ns advance plus the reset; a stale UP would last about
  9.7 ns.
- RSTB released early (review R29), two decks, RSTB rising 0.2 ns (the logic's fastest RSTB)
  and 0.5 ns (more than REFD's largest lag behind RSTB, 0.36 ns) before a REFD edge, each deck
  with two PFDs (no pump; the slip runs' capacitors): a zero-offset pair, RSTB low from 3 ns
  after it through the next REF edge, and DIV's first edge one REF period after the release,
  0.3 ns before the next REFD in one PFD and 0.5 ns after it in the other, then at REF's
  period. release_delay_ns: RSTB's rise to the PFD's RST falling (xpfd.rst), the longest.
  rstb_early_longest_pulse_ns: the longest UP or DN pulse after RSTB's rise. Each PFD fails
  (rstb_early_fail_count, added into rstb_fail_count) on UP high, DN high or PHERR low from
  1 ns after RSTB's fall to the release, or a pulse longer than DIV's offset plus 0.3 ns; a
  REFD that set UP at the release would give a pulse of about 10 ns.

## pfdcp

Static phase error of wacmd_pfd and wacmd_cp (benches/pfdcp.py). A run is one mismatch sample,
one part: one PFD (RSTB high) and one pump (D = 15, ideal 10 uA IREF) with OUT held at 0.4 V,
VRING/2 and VRING - 0.4 in turn (a .control loop; the sample's mismatch stays). REF (0..VRING)
and FB come in pairs 1.5 ns apart: a zero-offset pair sets the state, then REF - FB = -25 and
+25 ps; the net charge into OUT around each pair gives charge against offset, and its zero the
static error (a wider pair at +-150 ps if the zero lies outside). Prints static_error_ps (the
worst of the three, signed), the three errors and charge_gain_ua.

## cpdum

The pump's dummy node through one-sided pulses (benches/cpdum.py). wacmd_pfd (RSTB high) drives
wacmd_cp (D = 15); three copies hold OUT at 0.4 V, VRING/2 and VRING - 0.4. REF and FB come
5 ns apart at a 10 ns pitch, twice with FB early (DN alone), twice with REF early (UP alone).
While one side conducts alone, the other's current runs into DUM; when a switch turns from DUM
to OUT, DUM should sit at OUT. Prints dum_error_mv, the worst |DUM - OUT| where UP or DN rises
(each pulse's first and late edges), dum_error_dn_mv, dum_error_up_mv and dum_error_first_mv by
kind of edge, and dum_peak_mv during the pulses.
## div

The real wacmd_ring (band 7, CTRL = VRING - 0.4, on wacmd_bias) gives the fastest rate; the
divider then runs from ideal complementary clocks of the ring's swing, DIV into 15 fF:
- count: each D = 10..15 from reset, 8 DIV periods, at 1.1 x the ring's rate and at 500 MHz;
- unused states: each D from every state of its counter outside the count (.ic, RSTB high
  from t = 0), one divider in a .control loop at 1.1 x the ring's rate: every DIV edge from
  one DIV period on comes D half-cycles after the edge before it;
- D = 15 at 750 MHz: clock-to-DIV (CKP or CKN at VRING/2 to DIV at VDD/2), rise time, power,
  and each clock's load on the ring's shadow (ckp_load_ff, ckn_load_ff: the charge the clock
  puts into the divider over its rising edge, a quarter period either side, over VRING);
- clock-to-DIV at each D with the real ring's shadow buffer driving CKP and CKN, at the ring's
  fastest band (band 7, CTRL = VRING - 0.4) and its slowest (band 0, CTRL = 0.4);
- the count on the ring's own clocks at band 0 at the window's centre (CTRL = VRING/2) and at
  band 1 at CTRL = 0.4, where SHP and SHN overlap most, at each odd D (the values that swap)
  for two DIV periods (both swaps): count_b0c_dD and count_b1_dD print the DIV interval
  farthest from D in half-cycles, div_ring_low_errors the (point, D) that miscount (review
  R25);
- CKP and CKN overlapping (each high for T/2 + ovl, both high for ovl after each rise) by 0.2,
  0.4 and 0.6 ns at D = 11, 13 and 15, 8 DIV periods from reset: each clock's low phase is
  that of 1.1 x the fastest band (the shortest the band search gives the divider), its period
  that one's plus twice the overlap (a 0.6 ns overlap does not fit in the fastest rate's own
  0.8 to 1 ns period); overlap_miscounts counts the DIV periods off D half-cycles or missing
  (review R25), overlap_fclk_mhz gives the 0.6 ns run's rate.
- the release (review R29), in every run from reset above (ideal clocks at 1.1 x the fastest
  band and at 500 MHz at every D, the overlapping clocks at odd D, the ring's shadow at bands
  7 and 0 at every D and at the two low points at odd D): DIV's first two edges counted in
  half-cycles of the ring from the first selected clock rise after RSTB rises (the CKP or CKN
  rise that starts the divider's first CK rise, CK the internal xdut.ck) to the clock rise
  that sets each DIV edge, a half-cycle one rise of CKP or CKN. div_first_period_err is the
  worst of |first - D| and |second - first - D| (a first edge not seen counts D);
  div_first_dD the first at 1.1 x the fastest band; div_first_ns the first period in ns at
  D = 15 at 750 MHz, div_first_from_rstb_ns from RSTB's rise there. The count runs also
  count a first period other than D as an error (div_errors, overlap_miscounts).
--f-clk HZ (by hand only) counts at HZ instead of the ring's rate. --margin (by hand only) runs
the ring's fastest band and then the count at every D on ideal clocks at rates between 0.8 and
3 x that band, two rates a round over five rounds, each keeping the third that holds the edge
between counting and miscounting: fclk_limit_mhz (the highest rate that counted),
fclk_fail_mhz, div_margin (fclk_limit over the fastest band). By hand a bench runs with
signoff's variables set as a `signoff sim` run of it sets them (benches/wacmd/spice.py).

## inj

One transient at the corner (from signoff's environment), nine copies of the cell side by side,
each on its own ideal VRING source (vdd - 0.2 until wacmd_bias is real) and its own loads:
copies k0..k7: EN = 1, trim codes 0..7 (T2 T1 T0 binary); copy off: EN = 0, trim code 4 (INJ
must stay low, REFD must still run). All are driven by one REF: 100 MHz, 50 ps edges (0..VDD).
Loads: INJ drives the gate of a kit nMOS W = 4 L = 0.15 (the ring's injection switch, source
and drain at VRING/2, where stage 1's outputs cross) plus 10 fF of wire; REFD drives 5 fF (the
PFD's REF input).

Printed figures (code 4 copy unless said; all REF rise at VDD/2 to the edge at VRING/2):
inj_width_ps, inj_delay_ps, inj_fall_ps, refd_delay_ps, refd_minus_injfall_ps, inj_peak_pct
(INJ's highest point over the measured periods, % of VRING), trim_step_ps (REFD delay at code 7
minus code 0, over 7: the mean step), trim_min_step_ps (smallest step between adjacent codes:
monotonic if > 0), inj_off_pp_mv (INJ of the EN = 0 copy, peak to peak after the first REF
edge), refd_en_off_delta_ps (REFD delay with EN = 0 minus with EN = 1), power_mw (mean VRING
current of the code 4 copy x VRING, over whole REF periods). Each edge figure is the mean over
the last two REF periods, which must agree within 0.5 ps; INJ must pulse and REFD rise exactly
once a REF period, or the bench fails.

`inj.py mismatch` (bench inj_mm, run once a mismatch sample by signoff's samples rows): one
copy, EN = 1, code 4, same loads and REF; prints refd_minus_injfall_ps and inj_width_ps only.
