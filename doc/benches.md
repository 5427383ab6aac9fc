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
  after the release, which reads the 0.3 ns lead plus the reset; a stale UP would last about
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
