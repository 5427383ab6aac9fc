* wacmd_bias: supply-referred bias of wacmd (release 0.1, schematic, not drawn)
*
* What it does
*   VRING: the quiet rail of the ring, its shadow and the injector. A wide native nMOS
*     (nfet_03v3_nvt, L = 0.9 um) follows an RC-filtered copy of VDD (res_high_po ~10 kohm with a
*     ~0.27 nF nMOS gate capacitor: corner ~60...70 kHz). VRING = VG - VGS(native): it follows
*     VDD at DC and rejects VDD ripple at 10 MHz by the follower's gm/gds (L = 0.9 um: ~24 dB)
*     and by the gate filter, whose large capacitor also swamps the follower's Cgd to VDD.
*     A 100 pF MIM capacitor decouples VRING against the ring's own 750 MHz current.
*     A small native diode from VDD to the filtered gate charges it at power-up (the ~2.5 us RC
*     alone would miss the 2 us start-up); it is off (VGS = 0) once the gate sits at VDD.
*   Drop floor: the native's VGS falls at light load and when hot (0.13 V at 1 mA, ss_hot), so
*     a slow loop pulls VG down a little there: an nMOS pair compares VRING with VREF = 11/12 VDD
*     (matched resistor divider, ~0.8 MHz filter) and its VRING-side drain sinks up to 30 uA from
*     VG through the filter resistor (at most ~0.3 V). Its gain sits at VG's 60 kHz pole, so at
*     10 MHz it neither adds ripple nor matters; at heavy load it is off (VRING < VREF by 0.05 V or
*     more). Drop: 0.18...0.29 V over 1...5 mA and the three corners (0.23...0.28 V without it).
*   IREF: a pMOS constant-gm (beta-multiplier) reference, K = 4, on res_high_po (~8.7 kohm):
*     gm(pMOS) = 1/R, I = 2 (1 - 1/sqrt(K))^2 / (beta R^2), 10.1 uA at tt, 10.1...10.4 uA over
*     the three corners (the resistor's corner and the mobility's temperature cancel); mismatch
*     sigma ~0.26 uA (scratch Monte Carlo, 20 seeds, tt).
*     One 1:1 pMOS copy SOURCES it out of IREF into the pump's diode-connected nMOS through a
*     pMOS switch. Start-up: a weak long pMOS pulls SU high while the loop carries no current;
*     SU turns on an nMOS that pulls the pMOS gates down; once NB rises, SU falls.
*   EN = 0: the IREF switch opens (IREF off, < 10 nA leakage). The core, VRING and its floor
*     keep running (the contract lets VRING stay), so IREF is back within ~2 ns of EN = 1 and
*     VRING does not move with EN: BIAS_WAIT waits for nothing here.
*
* Ports (agreed order): VDD VSS EN VRING IREF
*   VDD   1.8 V +-5 % supply
*   VSS   ground (also the substrate of the native follower)
*   EN    static CMOS enable, 0 or VDD
*   VRING quiet ring rail out, nominal VDD - 0.2 V, 0...5 mA
*   IREF  10 uA sourced into the pump's diode-connected nMOS (pin near 0.7...0.9 V)
*
* Budget (shared/architecture.md): bias and VRING follower 1.0 mW beyond the ring's own current
* (the follower's drop times the ring current counts against the ring); VRING rejection >= 20 dB
* at 10 MHz; VRING and IREF at 90 % within 2 us of a 1 us VDD ramp; drop 0.15...0.3 V.
* This block: ~0.12 mW at VDD (reference core 20 uA, IREF 10 uA, floor tail 30 uA, VREF 4 uA).
* Area (estimate, not drawn): gate MOS capacitor ~30000 um2, VRING MIM ~50000 um2 (can sit over
* the MOS capacitor and the follower), native follower ~15000 um2: footprint ~0.05 mm2.
.subckt wacmd_bias VDD VSS EN SU VRING IREF
* start-up input: placeholder gate load until the start-up switch is drawn (minimum nMOS)
XSUL VSS SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* ---- EN inverter (on VDD) ----
* min-size inverter: drives only the IREF switch gate
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
* min-size inverter nMOS
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

* ---- VRING follower ----
* gate filter resistor: ~10 kohm with the ~0.27 nF gate capacitor gives a ~60 kHz corner (<= 100 kHz)
XRF VDD VG VSS sky130_fd_pr__res_high_po W=0.35 L=10
* gate filter capacitor: nMOS gate (inversion, ~9 fF/um2) 300 x 100 um2 = ~0.27 nF; large so the
* follower's Cgd (~4 pF to VDD) divides VDD ripple on the gate down to ~-35 dB (MIM can sit on top)
XCG VSS VG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=300
* native follower: L = 0.9 um (top of the long bin) for gm/gds ~ 16 (24 dB) at VDS = 0.2 V;
* W = 10 mm total puts VGS at ~0.24 V (tt), 0.19 (ss_hot), 0.27 (ff_cold) at 3.5 mA
XMF VDD VG VRING VSS sky130_fd_pr__nfet_03v3_nvt W=100 L=0.9 m=100
* power-up speed-up diode: native, W = 300 um, charges VG to ~VDD - 0.2 V within the ramp;
* at VGS = 0 its conductance is small against the filter resistor
XMSU VDD VDD VG VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 m=30
* VRING decoupling: MIM 55 x 30 x 30 um2 = ~100 pF against the ring's 750 MHz current
XCD VRING VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55

* ---- IREF: pMOS constant-gm reference ----
* unit pMOS, diode: W/L = 8, W x L = 128 um2 for matching (IREF sigma ~2.6 %), long L for
* output resistance at 10 uA
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4
* K = 4 pMOS with the source resistor: sets gm(pMOS) = 1/R
XMP2 NB PG RS VDD sky130_fd_pr__pfet_01v8 W=32 L=4 m=4
* constant-gm resistor: res_high_po 1.41 um wide (matching), ~8.7 kohm for 10 uA at tt
XRB VDD RS VSS sky130_fd_pr__res_high_po W=1.41 L=37.6
* nMOS mirror diode on the K side: W/L = 4, W x L = 64 um2 for matching (first cut, 16 um2: 5 %)
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4
* nMOS mirror output into the unit pMOS diode
XMN2 PG NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4
* output copy 1:1 of the unit pMOS: sources ~10 uA (VSD ~0.9 V at the pump's pin, saturated)
XMP3 IO PG VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4
* IREF switch: on when EN = 1 (gate ENB = 0); W = 4: ~20 mV drop at 10 uA. With EN = 0 the
* pump's diode pulls IREF to VSS and no current flows; the core keeps running, so VRING's drop
* floor (below) and IREF's restart do not wait for the core
XMSW IREF ENB IO VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15
* start-up pull-up: weak long pMOS (~0.1 uA), always on; W = 0.6: the kit's ss model bin for
* W 0.42-0.55 at L = 20 has a negative Pclm (ngspice stops), the next bin is sound
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=20
* start-up sense: NB at ~0.7 V pulls SU to ~10 mV once the reference runs
XMS2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
* start-up kick: pulls PG down while SU is high (reference off)
XMS3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1

* ---- drop floor: a slow loop that lowers VG at light load / hot so VDD - VRING >= ~VDD/12 ----
* VREF = 11/12 VDD: 1 + 11 identical res_high_po segments (ratio by matching), ~0.5 Mohm, 3.6 uA
XRR0 VDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 1 of 11
XRR1 VREF R1 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 2 of 11
XRR2 R1 R2 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 3 of 11
XRR3 R2 R3 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 4 of 11
XRR4 R3 R4 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 5 of 11
XRR5 R4 R5 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 6 of 11
XRR6 R5 R6 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 7 of 11
XRR7 R6 R7 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 8 of 11
XRR8 R7 R8 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 9 of 11
XRR9 R8 R9 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 10 of 11
XRR10 R9 R10 VSS sky130_fd_pr__res_high_po W=0.35 L=50
* bottom segment 11 of 11
XRR11 R10 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=50
* VREF filter: nMOS gate capacitor ~4.5 pF with the divider's ~43 kohm: ~0.8 MHz corner
XCR VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=5
* floor sense, VRING side: W/L = 80 (weak inversion at 15 uA) for a sharp switch; its drain
* pulls VG down through the filter resistor when VRING rises above VREF
XMA VG VRING TL VSS sky130_fd_pr__nfet_01v8 W=40 L=1 m=2
* floor sense, VREF side: matched to XMA; its drain current goes to VDD
XMB VDD VREF TL VSS sky130_fd_pr__nfet_01v8 W=40 L=1 m=2
* floor tail: 3 units of the IREF mirror (30 uA): at most 0.3 V pulled off VG
XMT TL NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 m=3

* ---- wire loads, floorplan sketch ----
* wire load, floorplan sketch: IREF runs to the charge pump's input diode
Cw1 IREF VSS 30f
* wire load, floorplan sketch: internal nets of the reference
Cw2 PG VSS 5f
* wire load, floorplan sketch
Cw3 NB VSS 5f
* wire load, floorplan sketch
Cw4 RS VSS 3f
* wire load, floorplan sketch
Cw5 SU VSS 2f
* wire load, floorplan sketch: EN complement to the IREF switch
Cw6 ENB VSS 3f
* wire load, floorplan sketch: VREF and the floor pair's tail
Cw7 VREF VSS 3f
* wire load, floorplan sketch
Cw8 TL VSS 3f
.ends wacmd_bias
