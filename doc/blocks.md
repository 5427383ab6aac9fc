# wacmd blocks: ports and budgets

One leaf block a file in cells/ (kit devices only); cells/wacmd_pll.spice ties them. Budgets are
the architecture's split ("wacmd: architecture, ports and budgets", sections "Blocks and ports"
and "Budgets"); each block's own rows stand in signoff/benches/BLOCK.toml.

## Ports

| Block | Ports, in order | Supply | Levels |
|---|---|---|---|
| wacmd_ring | VRING VSS CTRL VTRK B0 B1 B2 INJ FAST O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN | VRING | B0..B2 and FAST at VDD levels; INJ 0..VRING; outputs 0..VRING |
| wacmd_inj | VRING VSS REF EN T0 T1 T2 INJ REFD | VRING | REF, EN, T0..T2 at VDD levels; INJ, REFD 0..VRING |
| wacmd_div | VDD VSS CKP CKN RSTB D0 D1 D2 D3 DIV | VDD | CKP, CKN 0..VRING; RSTB (active low), D0..D3 (D = 2N = 10..15), DIV at VDD levels |
| wacmd_pfd | VDD VSS REF FB RSTB UP UPB DN DNB PHERR | VDD | REF 0..VRING (REFD); FB, RSTB (active low, the divider's), outputs at VDD levels |
| wacmd_cp | VDD VSS UP UPB DN DNB EN PRESET D0 D1 D2 D3 IREF OUT NZ | VDD | IREF: 10 uA sourced into the pin; OUT to the filter's CP; NZ to C1's top plate |
| wacmd_lpf | VRING CP CTRL NZ | none (passive) | capacitors return to VRING |
| wacmd_bias | VDD VSS EN SU VRING IREF | VDD | EN, SU (start-up switch, on during reset and BIAS_WAIT) at VDD levels |
| wacmd_trk | VRING VSS VDD CTRL VTRK EN CTRL_HI CTRL_LO | VRING (flags at VDD) | EN at VDD levels; CTRL_HI, CTRL_LO at VDD levels to the logic |
| wacmd_obuf | VDD VSS INP INN EN OUT | VDD | INP, INN 0..VRING; EN at VDD levels; OUT drives 100 fF |

## Budgets

| Block | Budget |
|---|---|
| wacmd_ring | 5.0 mW with the shadow at 750 MHz (tt); 8 additive bands, overlap >= 30 % by design; fmin <= 450 MHz at ff_cold, fmax >= 825 MHz at ss_hot; Kvco about 180 MHz/V in every band; kvdd <= 150 MHz/V; VTRK range >= +-12 %; shadow-to-stage-1 skew within +-5 ps |
| wacmd_inj | 0.5 mW (tt); INJ 80..150 ps; INJ-to-REFD mismatch 3 sigma <= 7 ps; replica residual <= 8 ps; ripple share 2 ps |
| wacmd_div | 1.2 mW (tt, 750 MHz, D = 15); counts right at every D up to 1.1 x the fastest band; every modulus self-correcting within one DIV period |
| wacmd_pfd | 0.1 mW (tt); reset <= 150 ps; no dead zone; PHERR at about 250 ps |
| wacmd_cp | 0.4 mW with the OTA (tt); up/down match 3 % over the control window; OTA sinks and sources >= 1.5 x the largest Icp; PFD and pump 3 sigma <= 15 ps |
| wacmd_lpf | zero <= 0.25 MHz, C2 pole >= 10 MHz, R3-C3 pole >= 40 MHz at every corner |
| wacmd_bias | 1.0 mW with the VRING follower; VRING rejection >= 20 dB at 10 MHz; VRING within 5 mV of final before BIAS_WAIT ends |
| wacmd_trk | 0.1 mW (tt); unity gain <= 3 kHz; VTRK 0.3 .. VRING - 0.3 V; window flags at 0.4 V and VRING - 0.4 V |
| wacmd_obuf | 2.0 mW (tt, 100 fF); duty 50 +- 5 %; no runt pulse on enable; ripple share 2 ps |

## How each block works

### wacmd_ring

Four differential latch delay cells in a ring (O1..O4) and a shadow stage (O5), a copy of
stage 1 driven by O4 like it and never shorted; the shadow's buffer clocks the divider (SHP,
SHN). Each cell: an nMOS input pair pulling down through a starving foot, a weak cross-coupled
latch, and pMOS current legs from VRING: tuning (BIAS, from CTRL), tracking (TBIAS, from VTRK)
and three switched band legs (additive bands). The shifters' sinks come from an in-cell
constant-gm reference, cascoded so that it barely moves with VRING; the feet and the band legs
from diode copies of it outside its loop, so that the ring's kicks at its start and at a band
change die within tens of ns. The sinks and the band legs' copy take their gates from NBF, the
reference's NB through an RC of about 4 kHz (2 Mohm of xhigh_po, 20 pF of MOS), which keeps the
reference's thermal noise below NB's pole off the stages (design review, R21); while FAST is
high (RESET and BIAS_WAIT, the logic's bias start-up signal) a copy of the reference's pMOS into
its own diode at NB's current density drives NBF, so NB never charges the 20 pF (R28). The
injection's short grows with the band legs: an lvt nMOS switch across stage 1's outputs on INJ
for band 0, and for each band bit a series pair (a switch on INJ and an enable on Bk), binary as
the legs; stages 2 to 5 carry the same devices with their switches' gates at VSS (equal loads).
Sized for the drawn loads (R22): the pairs at L 0.15, the legs and feet about twice release
0.2's, and each output's wire load from the drawing's extraction, scaled with the new sizes.

Every output carries one cell input beyond its next stage (O3 the output buffer, O4 the
shadow, O1, O2 and O5 a dummy), and the shadow's buffer has a stage's input device on each
side, so the shadow carries stage 1's load and crosses with it.

Against the architecture's text: one current-mode shifter per control (no BIAS/BIASN pair).

Drawn (layout/wacmd_ring.tcl): release 0.2's ring, not yet the redesign above: stages in a
row, the reference and the shifters at one end, the shadow's buffer at the other. Its LVS
reference is the schematic it draws (layout/wacmd_ring_drawn.spice) without its Cw lines. The
schematic's Cw lines are the estimated drawn wire loads, kept for the benches that simulate the
schematic (extraction gives them on a drawn cell).

The layout script (layout/wacmd_ring.tcl, a Magic batch script run from the project's root by
make layout) draws the ring from the kit's device generators and writes
build/gds/wacmd_ring.gds. Floorplan: the reference, its copies and the shifters (cell ring_bias)
at the left end; the four ring stages and the shadow (cell ring_stage, drawn once, placed five
times) in a row; the shadow's buffer (cell ring_buf) at the right end. In each cell the devices
stand in rows; a device's strips and gates go straight up or down on metal1 to horizontal
metal2 tracks in the channels beside its row, or (a stage's outputs) onto a metal2 track laid
across the row; metal3 risers join a net's tracks; metal4 runs between cells. Units: um;
Magic's internal grid is 5 nm.

### wacmd_cp

A cascoded pMOS source (UP) and nMOS sink (DN), each Icp = D x 1 uA, are steered by
transmission gates to OUT or to a dummy node DUM. A two-stage OTA holds DUM at OUT, so the
sources' drains never jump when switched; a fixed sink lets it carry a whole Icp either way,
and a feed-forward kick from the switch drives helps it through one-sided intervals. EN = 0
steers both sources to DUM. PRESET ties OUT and NZ to 0.444 x VDD (VRING/2) through two
switched dividers of about 1.1 kOhm each. Units: nMOS W=8 L=2 (1 uA), pMOS W=16 L=2; widths
carry the ratios (the kit's mult scales mismatch only).

### wacmd_lpf

The pump's current into CP sees R in series with C1 (integrator and zero) and C2 across them
(first ripple pole); R3 and C3 make a second pole from CP to CTRL. Every capacitor returns to
VRING, so CTRL moves with the ring's rail. NZ, C1's top plate, is brought out for the pump's
preset. res_high_po and cap_mim_m3_1 move R x C1 by about -26 %/+35 % over corners: C1 keeps
the zero low enough at ff_cold, C2, C3 and R3 the poles high enough at ss_hot.

Values as parameters: R and R3 are res_high_po_1p41 lengths, C1 a count of 30 x 30 um MIM
units, C2 and C3 sides of square MIM units. The resistors' bodies sit on VRING (an n-well
shield), so the block has no VSS.

### wacmd_bias

VRING: a native follower whose gate VG sits on an RC-filtered copy of VDD (corner ~80 kHz).
A drop-floor pair pulls VG down through the filter resistor when VRING comes near 11/12 VDD.
Start-up (SU = 1): 31 more copies of the resistor's branch and of the floor pair switch in
beside the originals. VG settles 32 times faster, to the same DC value, so it does not move
when SU falls.

IREF: a pMOS constant-gm reference on res_high_po; EN = 0 opens its output switch.

### wacmd_trk

Integrator: a weak-inversion symmetrical OTA integrates CTRL - VRING/2 onto a 20 pF capacitor
(VTRK). Its tail is 1/12 of a weak-inversion constant-gm core, so ki = Gm/C moves with R and C
only. Two offset pairs add output current past |CTRL - VRING/2| ~ 0.16 V (slew). EN = 0 ties
VTRK to the VRING/2 divider; everything else keeps running. The capacitor is split equally to
VSS and VRING, so VTRK rides at VRING/2 from power-up before the hold conducts.

Flags: a current-mode bandgap (pnp pair 1:8, res_high_po) sets a current IBG whose drop across
matched resistors gives REFL = 0.4 V above VSS and REFH = 0.4 V below VRING. Two comparators
(pMOS pair at REFL, nMOS pair at REFH) drive nMOS stages loaded by pMOS sources on VDD.

### wacmd_obuf

Two equal inverters take the ring's O3P and O3N; a weaker cross-coupled pair across their
outputs makes CK and CKB cross together, so CK keeps the input's crossing and duty cycle.
Two flip-flops retime EN (FF1 on CK's rise, FF2 on its fall), so the gate ENL changes only
while CK is low: OUT = CK AND ENL starts and stops with whole pulses. A dummy NAND2 on CKB
matches CK's load. All devices at minimum L, for speed.

### wacmd_pll

The top level (cells/wacmd_pll.spice) ties the nine leaf blocks; it is not a leaf: decks
.include it after the cells. A chip's top level ties REFD to PREF, DIV to FBD and CPO to CP;
the loop bench puts its REFD-to-PFD offset between the first pair and counts the pump's own
charge between the last. The leaf blocks' ports: the table above (Ports).
### Logic

rtl/, SystemVerilog, synthesised on sky130_fd_sc_hd (the logic bench runs Yosys). REF domain
except the DIV-domain counters in wacmd_cdc. `ref` is a SystemVerilog keyword: wacmd_logic's
port is the escaped identifier \ref (named "ref" in the netlist and in simulators). CP_EN,
INJ_EN, CLK_EN and LOCKED are registered and then gated by ref_ok, which drops directly when
the DIV domain finds the reference lost (R8).

**Sequencer (wacmd_seq).** DIV edges are counted in 32-cycle windows from the synchronised Gray
count, after SETTLE_CYCLES (10) when the band or D has just changed. BAND_SEARCH is a full
search (binary, then the chosen band and its upper neighbour counted again, the count nearer 32
kept: F6), a step to a neighbour band (CTRL re-centred by PRESET for one window, then PLL_ACQ),
or a relock's count (below). Outputs are registered, decoded from the next state.

- The divider's release (R29). RSTB is low for one REF cycle as PLL_ACQ is entered and rises on
  the next REF edge; it also clears the PFD (UP, DN and the window's latch; PHERR reads 1).
  CP_EN stays low from that entry until a DIV step is seen three cycles or more after RSTB's
  low cycle: by then a DIV edge from before the release is through the two-flop synchroniser,
  and DIV's first edge after it is the one counted. With the count starting on the first
  shadow crossing after RSTB (and RSTB past REFD), DIV's first edge comes one whole count
  later, a short lag behind the next REFD.
- A change of N while counting (R30). One count at the new D in the band in use, CTRL preset to
  the window's centre and VTRK held (BAND_SEARCH, phase P_RELOCK: settle, count, then the band
  step worked out one subtraction a cycle, 1 to 8 cycles), then PLL_ACQ with the divider's
  release. The step: k = round(|count - 32| D span / step_den), at most 7, down when the count
  reads above 32, the band clamped to 0..7. step_den and span come from the last full search:
  the count difference between its first count (band 4) and the recount farther from band 4
  (the kept band, or its upper neighbour), over the bands between them (1 to 4), times the D
  they were counted at (counts go as 1/D). The recount's adjacent pair alone reads 2 to 3
  counts a band, each count within one (design notes, "Logic and model"). |count - 32| is
  taken at most 31 (beyond it k is 7 for any step the ring can have), the count difference at
  most 63. No step measured (the two counts equal or reversed) or a band override: a full
  search, or, under the override, PLL_ACQ in the band given.
- A change of the mode alone while counting: PLL_ACQ in place, RSTB left high, CP_EN left on
  (R23). A CFG write during a full search restarts it only when D changes.
- VTRK (wacmd_trk's EN, R30): high in LOCKED and CLK_EN, and held high through a relock after
  any lock (a change of N, a loss of lock, a flag's band step); low (VTRK to mid-range) in
  reset, BIAS_WAIT, OFF, CAL_FAIL and a full band search.

**Registers (wacmd_regs).** REF domain, 3-bit address, 8-bit data; a write takes effect on the
REF edge that samples we, a read returns on the REF edge after addr is set (rdata is
registered). Writes to read-only fields and addresses are ignored.

```
addr name   bits  field        reset access effect while locked
0    CFG    3:0   d            15    rw     a write that changes d relocks once: one count at
            5:4   mode         1     rw     the new d in the band in use, the band stepped by
            7:6   -            0     r      its error, then PLL_ACQ (band search only if no
                                            band step was measured, or the window flags or
                                            the time-out say so); a write that changes only
                                            the mode relocks in place (PLL_ACQ, divider not
                                            reset); writing the value in use does nothing
                  mode: 0 integer N (d even), 1 half-integral N (d odd), 2 injection off
                  (any d), 3 refused. d = 2N, 10..15.
                  Refused writes: d outside 10..15, odd d in integer mode, even d in
                  half-integral mode, mode 3. A refused write changes nothing, leaves the
                  loop undisturbed and sets STATUS.cfg_err.
1    CTRL   0     enable       1     rw     0: the loop stops (state OFF, bias off)
            1     band_ovr     0     rw     1: band searches are skipped, BAND.band used;
                                            takes effect at the next band search
            3:2   clk_policy   0     rw     CLK_EN: 0 and 3 on in state CLK_EN only,
                                            1 always off, 2 always on (bring-up); at once
            6:4   -            0     r
            7     clear        0     w      1: clears the sticky flags of STATUS and
                                            STATE; reads 0
2    BAND   2:0   band         4     rw     override band; at the next band search
            7:3   -            0     r
3    TRIM   2:0   trim         4     rw     REFD trim, at once (about 8 ps a step)
            7:3   -            0     r
4    STATUS 0     locked       0     r      live: state LOCKED or CLK_EN
            1     lost_lock    0     r      sticky: left LOCKED or CLK_EN unasked
            2     ref_lost     0     r      sticky: the reference was lost
            3     cfg_err      0     r      sticky: a CFG write was refused
            6:4   band         4     r      live: band in use
            7     cal_fail     0     r      sticky: no band reaches the target
5    STATE  3:0   state        0     r      live: sequencer state (wacmd_seq; a relock's
                                            count reads BAND_SEARCH)
            4     ctrl_hi      0     r      sticky: CTRL above the window (filtered)
            5     ctrl_lo      0     r      sticky: CTRL below the window (filtered)
            6     hi_now       0     r      live: CTRL above the window (filtered)
            7     lo_now       0     r      live: CTRL below the window (filtered)
6    COUNT  6:0   count        0     r      live: DIV edges in the last 32-cycle window
            7     -            0     r
7    -      7:0   -            0     r
```

The map is unchanged by reviews R23 and R30; CFG's effect while locked is as above (before: any
accepted change relocked in PLL_ACQ in the same band with an RSTB pulse).

**Crossings (wacmd_cdc).** Domains: REF (clk_ref, 100 MHz) and DIV (div, 0.5 to 2.6 x REF,
asynchronous to REF), plus the asynchronous inputs rst_n, pherr, ctrl_hi and ctrl_lo. Every
crossing is one of these:

```
#  signal             from -> to          synchroniser
1  rst_n              async -> REF        wacmd_rst_sync: asynchronous assert, release on the
                                          2nd REF edge
2  rst_n              async -> DIV        wacmd_rst_sync: asynchronous assert, release on the
                                          2nd DIV edge
3  div_gray[3:0]      DIV -> REF          wacmd_sync2 on each bit; a Gray count (one bit
                                          changes a DIV edge), bit-to-bit skew below one
                                          DIV period (flow: max delay)
4  ref_gray[3:0]      REF -> DIV          wacmd_sync2 on each bit; a Gray count, as 3
5  ref_lost           DIV -> REF          wacmd_rst_sync clearing ref_ok: drops at once,
                                          rises on the 2nd REF edge after ref_lost clears
6  pherr              async -> REF        wacmd_sync2
7  ctrl_hi            async -> REF        wacmd_sync2
8  ctrl_lo            async -> REF        wacmd_sync2
```

The DIV count reaches the REF domain only through 3, the REF count the DIV domain only through
4. ref_lost leaves as a status output directly (a DIV-domain register): with REF gone the REF
domain has no clock. Loss of reference (R8): the DIV domain counts the REF Gray count's steps
over 8 DIV cycles; fewer than 2 sets ref_lost, 2 or more clears it. At 2.86 x REF (1.1 x the
fastest band search) 8 DIV cycles still hold 2.8 REF periods, so at least 2 steps.
wacmd_rst_sync asserts at once (asynchronous clear) and releases on the second clk edge after
the clear ends; wacmd_sync2 takes one bit into the clk domain, each instance a listed crossing.

### Model

model/wacmd_model, Python: the loop edge by edge in time (loop.py), its parameters
(params.py), its linear analysis (linear.py), the filter's exact solution (lpf.py), the random
jitter's estimate (jitter.py), and a plain sequencer for the model's own tests (sequencer.py).

```
from wacmd_model import Params, Loop
p = Params.nominal("tt")            # or Params.load(path); p.save(path)
lp = Loop(p, seed=1)
lp.set(bias_en=1, bias_su=1, preset=1, trk_en=0, cp_en=0, inj_en=0, rstb=0, clk_en=0,
       band=4, d=15, trim=4)
ev = lp.advance(t_end)              # [(t, "div" | "pherr" | "ctrl_hi" | "ctrl_lo", value)]
```

**Loop (loop.py).** Between events the ring's phase (ring cycles) advances at f(CTRL, VTRK,
band, VDD, T) and the filter moves by its exact solution. Events: REF edges; the injection
pulse at REF + t_inj, which moves the ring's phase by the PRC; REFD at REF + t_refd; the
shadow's crossings (the ring's phase before the last correction) counted by the divider, DIV at
crossing + t_div; the PFD's edges, its pump current while UP or DN is high and the rest of the
measured charge at its reset; the PHERR sample; RSTB at the divider and the PFD; the window
flags. Stage 1 and the shadow cross at whole and half ring cycles of phase (CKP rises at whole
ones).

- The PFD's window (the window contract of reviews R23 and R29): a pulse (UP or DN from both
  low) sets the window's latch unless it is set already; pherr_window after that pulse's start
  PHERR takes UP OR DN (either value when the pulse ends within sync_window of the sample) and
  holds it until the next sample; the latch then clears. PHERR is 1 for the cycle after a pulse
  longer than the window and 0 after a shorter one, on every cycle, whichever input came first.
  A pulse's length in the model is |DIV - REFD| (the reset is instantaneous), and
  pherr_window is the offset at which the transistor PFD's PHERR trips (the model bench's PFD
  sweep), so the two agree. The PFD's state is kept as the transistors keep it: UP stays high
  across a second REFD until DIV comes.
- RSTB: the logic's RSTB (set at a REF edge) reaches the divider and the PFD rstb_after_refd
  after REFD's edge of that REF cycle (50 ps: the architecture's release, the count from the
  first shadow crossing after a REFD, needs RSTB there after REFD; the logic's flip-flop alone
  gives 0.20 to 0.64 ns after REF, the kit's sky130_fd_sc_hd__dfrtp_1 clock-to-Q at 3.5 fF,
  against REFD's 0.37 to 0.56 ns, so the path to the blocks must add the rest). Low: DIV held
  low, UP, DN and the latch cleared, PHERR 1, REFD and DIV ignored by the PFD. Rising: the
  divider counts from the next CKP rise (one within sync_window either side may or may not
  count), DIV's first rise div_first_half shadow half-cycles after it (None: D, one whole count,
  as the architecture's release gives it; the divider at e71bcb2 rises on the third CKP rise,
  4), then every D half-cycles.

**Parameters (params.py).** Every field is a first estimate from release 0.1 (the design notes,
the README's table and the release run's tuning plot) until the model bench measures it at the
corner; `source` says where each estimate comes from. Times in s, frequencies in Hz, voltages
in V, charges in C.

**Filter (lpf.py).** Nodes (volts above VRING/2): CP (C2), NZ (C1 through R), CTRL (C3 through
R3); the pump's current u enters CP; PRESET ties CP and NZ to VRING/2 through preset_r each.
C dx/dt = -G x + e_cp u. In modal coordinates z = V^-1 x each mode is one exponential, so a
segment of constant u is z(h) = z e^(lh) + b u E1, int_0^h z = z E1 + b u E2, with
E1 = (e^(lh) - 1)/l, E2 = (E1 - h)/l (h and h^2/2 for l = 0).

**Linear analysis (linear.py).** Open loop, injection off, DIV phase against REF phase:
L(s) = dq/dx Z(s) Kvco / (N s) exp(-s Tref / 2). dq/dx is the measured charge curve's slope at
zero (review R5: about 2 Icp), Z the filter's transimpedance from the pump's current to CTRL,
Kvco the band's slope at the CTRL where it runs at N fref, exp(-s Tref/2) the PFD's sampling
delay. Tracking loop with injection on (the architecture, "The loop"): G = dq/dx Kvco /
(f0 beta), tau = C1 / G + R C1.

**Random jitter (jitter.py),** an estimate, not a simulation of noise. Each source's phase
noise (single-sided, rad^2/Hz at the ring's frequency f0 = N fref) is shaped by its transfer
with injection on and integrated from 10 kHz to 50 MHz:

- ring: L(f) = ring_l1m_dbc at 1 MHz, 1/f^2, and 1/f^3 below ring_flicker_hz; high-passed by
  the injection, |1 - z^-1| / |1 - (1 - beta) z^-1|;
- injector: inj_l_dbc, flat, referred to REF: N^2 times, low-passed beta / |1 - (1-beta) z^-1|;
- reference: ref_l_dbc (-150 dBc/Hz flat), the same path as the injector;
- pump, filter, bias: the pump's current noise cp_in2 (A^2/Hz, flicker below cp_flicker_hz),
  the filter's resistors 4kT/R, the bias's noise: referred to the ring's frequency through
  every line that reaches the stages (Hz^2/Hz: the model bench's .noise sweep, linear in N
  between the measured N, bias_fnoise_n), taken at CTRL as S_f / Kvco^2; else CTRL-referred
  (V^2/Hz, bias_noise_n; else white plus 1/f from bias_vn2); CTRL's noise through the filter
  with the tracking loop closed (the pump's conductance G with injection on), then
  Kvco^2 S_v / f^2 of free-running phase, high-passed by the injection like the ring's;

with z = exp(j 2 pi f Tref); the ring's transfer is that of the crossing just before the next
pulse (the worst edge of a period). The inputs come from the model bench (ISF coefficients and
.noise densities); until then they are the Params estimates.

**Sequencer (sequencer.py).** Not the RTL (the lock and relock rows are the RTL's on the
model): it runs once a REF period, reads DIV's edges and PHERR at each REF edge and sets the
inputs, as the architecture's logic does: RESET -> BIAS_WAIT -> BAND_SEARCH (binary search,
then the chosen band against its upper neighbour) -> PLL_ACQ (RSTB low for one cycle, CP_EN on
at DIV's first edge after it; leaves on 16 PHERR-clear cycles) -> INJ_ON -> LOCKED (16 more).
### wacmd_pfd

UP rises on REF's rising edge, DN on FB's; when both are high, RST (a NOR of the flip-flops'
inner nodes) clears them after about 100 ps, longer than the pump's switch turn-on (no dead
zone). UPB and DNB come through transmission gates matched to the output inverters. Each
flip-flop: node A is charged while the input and RST are low and discharged by RST; node B (not
UP) falls on the input edge while A is high and rises when A falls.

Phase window (review R23): the PFD's own pulse starts it. X = UP OR DN; its rise from both low
sets a latch built as the flip-flops are (WA charged while X and CLR are low, WB falling on X's
rise while WA is high). WB's fall runs through three inverters (the last two with 0.5 um
channels) to CK; at CK's rise, Tw after X's rise, a static master-slave flip-flop takes X, and
PHERR holds that value until the next sample. CLR = NAND(CKB, RSTB) then clears the latch,
which sets again only on X's next rise from low, so each pulse is sampled once, whichever input
leads and whatever DIV's duty: PHERR is 1 for the cycle after a pulse longer than the window
and 0 after a shorter one. The pfd bench's pherr_threshold_ps is Tw read as an input offset.

RSTB (review R29), low: RST is held high, so UP and DN clear and their A nodes stay low (an
input that is high at the release sets nothing until its next rise); CLR is held high (the latch
clear); PHERR, a NAND of the slave's node and RSTB, goes high, and the slave's own gate
SB = NAND(S, RSTB) makes its feedback hold PHERR high after the release until the first sample.

The release (review R29): RSTB itself drives only a delay section that makes RSTD, the reset the
rest of the PFD sees (RST, CLR and the two NANDs above take RSTD where they took RSTB). RSTD =
RSTB AND RD2, where RD2 follows RSTB through two inverters with a weak 2.5 um long device on
the release's edge (stage 1's nMOS, stage 2's pMOS, whose long gate is stage 1's load): RSTD
falls one NAND and one inverter after RSTB falls, and rises about 1.2-2.8 ns (ff_cold to
ss_hot) after RSTB rises. The logic releases RSTB from a REF-clocked flip-flop, up to 0.36 ns
before REFD's edge; that REFD then finds the PFD still held (REF high at the release sets
nothing), and DIV's first edge, a divider count later, meets a running PFD. PHERR stays high
until RSTD rises.
### wacmd_div

Divides the ring's shadow clock by D/2, D = 2N = 10..15. A break-before-make selector passes CKP
or CKN as CK to a four-flop TSPC shift counter (q1 -> q2 -> q3 -> q4) of modulus 5, 6 or 7
(D2 D1 = 01, 10, 11), q1 <- NOR(q3, F) with F = q2, q2.q4 or q4: every unused state returns to
the count within five clocks. For odd D the selector swaps CKP and CKN once a DIV period (WANT
toggles on DIV), so one CK interval lasts 1.5 cycles. Each select latch is clocked from its own
clock alone, the SELP latch from CKP and a local inverter of it (CKPB), the SELN latch from CKN
and CKNB: the latch is open only while its own clock is low, so SHP and SHN overlapping (both
high for up to about 0.6 ns after each edge at the low bands) cannot open the closed latch and
move the swap (review R25). The two inverters are minimum devices whose gates replace, on each
clock, the two the other latch used to put there; with the inverter's output swinging against
its input, each clock's load grew 0.38-0.39 fF (6.49 to 6.87 fF at tt), CKP and CKN alike, and
the injector's replica of that load grew twice as much.
DIV is set straight from the selected ring clock by one complex gate in the cycle after state
1100 (G, latched while CK is low; no unused state sets it), the same path for every D and both
clocks, and is reset in state 0001; two inverters then delay it for the loop's alignment.
RSTB = 0 holds CK low, clears WANT, NF and DIV at once, and sets the counter to 1101 at /5
(D2 = 0) or 0100 at /6 and /7 (q1 = q4 = NOT D2, q2 = 1, q3 = 0): unused states whose path
enters the count so that DIV's first edge comes on the (D/2 + 1)-th CK rise, a whole count
after the first selected clock rise after RSTB rises, as if that rise had been a DIV edge
(review R29). At odd D the first period needs the swap's half cycle too: a flag NF, cleared by
RSTB, is set by the first CK rise when D0 = 1, and the selector takes WE = WANT XOR NF (one
complex gate and an inverter after WANT), so the first CK rise swaps the clocks as a DIV edge
does; NF then stays set and WE toggles with WANT. So the first period is D half-cycles of the
ring, counted from the first selected clock rise, and DIV's first edge lands about one REF
period after a release made just after a REFD. D3 is not used (1 at D = 10..15).

### wacmd_inj

INJ: on each REF rise, a pulse from REF's rise (REF gates PB directly) to D2's fall, REF delayed
by three inverting stages whose one slow edge is a pMOS (D1's rise), the edge that spreads least
over the corners in this kit. EN = 0 holds INJ low.
REFD: REF through the same chain to D2's fall (the pulse's trailing edge, near which the
injection locks), then a replica of the path from stage 1's crossing to DIV: the gates of the
ring's shadow-buffer output and of the divider's set path (an inverter, a three-high stack,
three inverters), on VRING, sized so that the chain follows that path over the corners and
matches well; the replica's shadow output carries twice the divider's gate loads on CKP (XLD1
to XLD6). TRIM (T2 T1 T0, code 4 nominal) switches binary-weighted MIM loads onto X. REFD is not
gated by EN: the PFD needs it with injection off.
Inputs at VDD levels: a pMOS on VRING with its gate at VDD has Vgs = +0.2 V, i.e. off.
Wire loads Cw from a floorplan sketch of a 40 um x 15 um block, about 0.1 fF/um plus fan-out.
