# wacmd blocks: ports and budgets

One leaf block a file in cells/ (kit devices only); cells/wacmd_pll.spice ties them. Budgets are
the architecture's split ("wacmd: architecture, ports and budgets", sections "Blocks and ports"
and "Budgets"); each block's own rows stand in signoff/benches/BLOCK.toml.

## Ports

| Block | Ports, in order | Supply | Levels |
|---|---|---|---|
| wacmd_ring | VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN | VRING | B0..B2 at VDD levels; INJ 0..VRING; outputs 0..VRING |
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
