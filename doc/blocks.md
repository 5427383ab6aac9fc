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
| wacmd_pfd | VDD VSS REF FB UP UPB DN DNB PHERR | VDD | REF 0..VRING (REFD); FB, outputs at VDD levels |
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
