* wacmd_bias: quiet ring rail and pump reference
.subckt wacmd_bias VDD VSS EN SU VRING IREF

* ---- EN and SU inverters (on VDD) ----
* min-size inverter: drives only the IREF switch gate
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* min-size inverter nMOS
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* SU inverter: drives the 124 um of start-up branch switches (~0.2 pF) within a few 100 ps
XMU1 SUB SU VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* SU inverter nMOS
XMU2 SUB SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- VRING follower and its gate filter ----
* filter branch switch, always on: the same unit as each start-up branch's switch, so that
* every branch is identical (W = 4: ~0.7 kohm, a few % of the resistor)
XMR VDD VSS RT VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* gate filter resistor: ~9.3 kohm with the ~0.25 nF gate capacitor gives ~65 kHz (<= 100 kHz);
* W = 0.7 (twice the minimum) so that it matches the start-up branches' units
XRF RT VG VSS sky130_fd_pr__res_high_po W=0.7 L=20
* start-up branch switches: 31 units of XMR, on while SU = 1
XMBY VDD SUB BT VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=31
* start-up branch resistors: 31 units of XRF: VG's time constant 75 ns instead of 2.4 us, within
* 5 mV about 0.25 us after the ramp
XRBY BT VG VSS sky130_fd_pr__res_high_po W=0.7 L=20 m=31
* gate filter capacitor: nMOS gate (inversion, ~8.4 fF/um2) 300 x 100 um2 = ~0.25 nF; large so the
* follower's Cgd (~4 pF to VDD) divides VDD ripple on the gate down to ~-35 dB (MIM can sit on top)
XCG VSS VG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 AD=2.9 AS=2.9 PD=20.58 PS=20.58 m=300
* native follower: L = 0.9 um (top of the long bin) for gm/gds ~ 16 (24 dB) at VDS = 0.2 V;
* W = 10 mm total puts VGS at ~0.24 V (tt), 0.19 (ss_hot), 0.27 (ff_cold) at 3.5 mA
XMF VDD VG VRING VSS sky130_fd_pr__nfet_03v3_nvt W=100 L=0.9 AD=29 AS=29 PD=200.58 PS=200.58 m=100
* VRING decoupling: MIM 55 x 30 x 30 um2 = ~100 pF against the ring's 750 MHz current
XCD VRING VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55

* ---- IREF: pMOS constant-gm reference ----
* unit pMOS, diode: W/L = 8, W x L = 128 um2 for matching (IREF sigma ~2.6 %), long L for
* output resistance at 10 uA
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* K = 4 pMOS with the source resistor: sets gm(pMOS) = 1/R
XMP2 NB PG RS VDD sky130_fd_pr__pfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58 m=4
* constant-gm resistor: res_high_po 1.41 um wide (matching), ~8.7 kohm for 10 uA at tt
XRB VDD RS VSS sky130_fd_pr__res_high_po W=1.41 L=37.6
* nMOS mirror diode on the K side: W/L = 4, W x L = 64 um2 for matching (first cut, 16 um2: 5 %)
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* nMOS mirror output into the unit pMOS diode
XMN2 PG NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* output copy 1:1 of the unit pMOS: sources ~10 uA (VSD ~0.9 V at the pump's pin, saturated)
XMP3 IO PG VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* IREF switch: on when EN = 1 (gate ENB = 0); W = 4: ~20 mV drop at 10 uA. With EN = 0 the
* pump's diode pulls IREF to VSS and no current flows; the core keeps running
XMSW IREF ENB IO VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* core start-up pull-up: weak long pMOS (~0.1 uA), always on; W = 0.6: the kit's ss model bin
* for W 0.42-0.55 at L = 20 has a negative Pclm (ngspice stops), the next bin is sound
XMS1 SK VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=20 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* core start-up sense: NB at ~0.7 V pulls SK to ~10 mV once the reference runs
XMS2 SK NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* core start-up kick: pulls PG down while SK is high (reference off)
XMS3 PG SK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- drop floor: VG pulled down through the filter when VRING nears VREF = 11/12 VDD ----
* VREF divider: 1 + 11 identical res_high_po segments (ratio by matching), ~180 kohm, 10 uA;
* ~14 kohm at VREF with the pairs' gates settles in tens of ns (VREF needs no filter at 10 MHz)
XRR0 VDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 1 of 11
XRR1 VREF R1 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 2 of 11
XRR2 R1 R2 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 3 of 11
XRR3 R2 R3 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 4 of 11
XRR4 R3 R4 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 5 of 11
XRR5 R4 R5 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 6 of 11
XRR6 R5 R6 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 7 of 11
XRR7 R6 R7 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 8 of 11
XRR8 R7 R8 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 9 of 11
XRR9 R8 R9 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 10 of 11
XRR10 R9 R10 VSS sky130_fd_pr__res_high_po W=0.35 L=16
* bottom segment 11 of 11
XRR11 R10 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=16
* floor sense, VRING side: W/L = 80 (weak inversion at ~8 uA) for a sharp switch; its drain
* pulls VG down through the filter resistor when VRING rises above VREF
XMA VG VRING TL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* floor sense, VREF side: matched to XMA; its drain current goes to VDD
XMB VDD VREF TL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* floor tail: 3 short units (W/L = 4, small gates for a fast NB at start-up) of the reference's
* nMOS mirror, ~17 uA: at most ~0.16 V off VG, enough for the 0.15 V floor at ss_hot
XMT TL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=3
* start-up floor, VRING side: 31 units of XMA, one for each start-up branch
XMAS VG VRING TLS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 AD=11.6 AS=11.6 PD=80.58 PS=80.58 m=31
* start-up floor, VREF side: 31 units of XMB
XMBS VDD VREF TLS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 AD=11.6 AS=11.6 PD=80.58 PS=80.58 m=31
* start-up floor tail: 31 x 3 units of XMT, biased only while SU = 1
XMTS TLS NBS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=93
* start-up tail bias switch: passes NB (~0.65 V) while SU = 1; no DC current, so NBS = NB
XNS NB SU NBS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* start-up tail off: holds NBS at VSS while SU = 0
XNO NBS SUB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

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
Cw5 SK VSS 2f
* wire load, floorplan sketch: EN complement to the IREF switch
Cw6 ENB VSS 3f
* wire load, floorplan sketch: VREF and the floor pairs' tails
Cw7 VREF VSS 5f
* wire load, floorplan sketch
Cw8 TL VSS 3f
* wire load, floorplan sketch
Cw9 TLS VSS 5f
* wire load, floorplan sketch: SU complement along the start-up switches
Cw10 SUB VSS 10f
* wire load, floorplan sketch: start-up tail bias
Cw11 NBS VSS 5f
* wire load, floorplan sketch: filter and start-up branches
Cw12 RT VSS 3f
* wire load, floorplan sketch
Cw13 BT VSS 10f
.ends wacmd_bias
