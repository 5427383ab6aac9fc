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

### wacmd_ring

Four differential latch delay cells in a ring (O1..O4) and a shadow stage (O5), a copy of
stage 1 driven by O4 like it and never shorted; the shadow's buffer clocks the divider (SHP,
SHN). Each cell: an nMOS input pair pulling down through a starving foot, a weak cross-coupled
latch, and pMOS current legs from VRING: tuning (BIAS, from CTRL), tracking (TBIAS, from VTRK)
and three switched band legs (additive bands). The shifters' sinks come from an in-cell
constant-gm reference, cascoded so that it barely moves with VRING; the feet and the band legs
from diode copies of it outside its loop, so that the ring's kicks at its start and at a band
change die within tens of ns. An nMOS switch across each stage's outputs takes INJ on stage 1
and VSS elsewhere (equal loads).

Every output carries one cell input beyond its next stage (O3 the output buffer, O4 the
shadow, O1, O2 and O5 a dummy), and the shadow's buffer has a stage's input device on each
side, so the shadow carries stage 1's load and crosses with it.

Against the architecture's text: one current-mode shifter per control (no BIAS/BIASN pair).

Drawn (layout/wacmd_ring.tcl): stages in a row, the reference and the shifters at one end, the
shadow's buffer at the other. The schematic's Cw lines are the floorplan's wire loads, kept for
the benches that simulate the schematic; the drawn ring's LVS netlist leaves them out
(extraction gives them).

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
