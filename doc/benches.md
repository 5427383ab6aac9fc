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

N = 7.5 in two runs, then N = 5.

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

## ripple

Bias, ring, injector, filter, trk and buffer; REF at 100 MHz; CTRL held at the bench's own lock
point (a secant on free-running runs of the same deck at the locked runs' 200.37 steps a cycle,
then one run as long as the locked ones at 50.37 steps a cycle, scaled by the ratio of the two
step sizes' frequencies on one short run); TIE of CLKOUT against the ideal grid with
and without 20 mV peak 10 MHz on VDD; added_pp_ps is the peak to peak of the edge-by-edge
difference. The count is checked right before and under ripple.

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

## aim

The ring's fits and phase-response curve at N = 7.5, REFD's place against INJ's fall, and the
PFD and pump's zero: replica_residual_ps = REFD - INJ's fall - (lock point + clock-to-DIV).

## ring, on the drawn ring (signoff/ring.toml)

The same bench (benches/ring.py) in the drawn ring's configuration: signoff builds nothing, so
`make layout` first writes build/gds/wacmd_ring.gds from layout/wacmd_ring.tcl and
build/lvs/wacmd_ring.spice (the schematic without its Cw_* floorplan wire loads, the netlist
LVS compares); signoff then runs DRC, LVS and a capacitance extraction and hands the bench the
extracted ring in place of the schematic, with wacmd_bias (not drawn) as its schematic. Its
figure ring.fmax_mhz is the row range_high_extracted.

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
