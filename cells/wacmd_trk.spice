* wacmd_trk: CTRL-centring integrator and window flags
.subckt wacmd_trk VRING VSS VDD CTRL VTRK EN CTRL_HI CTRL_LO

* ---- EN inverter (on VRING; EN at VDD keeps the pMOS off) ----
* min-size inverter pMOS: drives only gate loads
XMI1 ENB EN VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* min-size inverter nMOS
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ---- VRING/2 reference divider, taps MIDP and MIDN ~0.16 V either side ----
* top: res_high_po 0.35 x 43 um; with XRD3 ~50 kohm a half, matched to the lower half; 16 uA in
* the divider buys a ~0.5 us hold time constant on the 20 pF (VTRK back to mid for a band search)
XRD1 VRING MIDP VSS sky130_fd_pr__res_high_po W=0.35 L=43
* MIDP to MID: 11 um of the 54, so MIDP - MID ~ 0.1 x VRING (~0.16 V)
XRD3 MIDP MID VSS sky130_fd_pr__res_high_po W=0.35 L=11
* MID to MIDN: as XRD3, so MID = VRING/2 within resistor mismatch
XRD4 MID MIDN VSS sky130_fd_pr__res_high_po W=0.35 L=11
* bottom: as XRD1
XRD2 MIDN VSS VSS sky130_fd_pr__res_high_po W=0.35 L=43

* ---- bias: weak-inversion constant-gm core, I = n Vt ln(8) / R ~ 0.15 uA ----
* core unit side: 12 units (W/L = 1, L = 2 um), deep weak inversion at ~12 nA a unit
XMC1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=12
* core K side: K = 8 times the unit side (96 units), source on the resistor
XMC2 NB NA RC VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=96
* core resistor: res_high_po 0.35 x 540 um (~0.5 Mohm): I = n Vt ln(8) / R ~ 0.15 uA
XRC RC VSS VSS sky130_fd_pr__res_high_po W=0.35 L=540
* core pMOS mirror diode (K side), W/L = 2, L = 4 um for matching
XMC3 NB NB VRING VRING sky130_fd_pr__pfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* core pMOS mirror output into the unit side, 1:1
XMC4 NA NB VRING VRING sky130_fd_pr__pfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* start-up pull-up: three long pMOS in series (~0.05 uA), always on;
* W = 0.6: the kit's ss model bin for W 0.42-0.55 at L = 20 has a negative Pclm (ngspice stops)
XMS1 SU1 VSS VRING VRING sky130_fd_pr__pfet_01v8 W=0.6 L=20 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* second long pMOS of the start-up pull-up
XMS2 SU2 VSS SU1 VRING sky130_fd_pr__pfet_01v8 W=0.6 L=20 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* third long pMOS of the start-up pull-up
XMS5 SU VSS SU2 VRING sky130_fd_pr__pfet_01v8 W=0.6 L=20 AD=0.174 AS=0.174 PD=1.78 PS=1.78
* start-up sense: W/L = 40, at the core's VGS it sinks ~10x the pull-up: SU near VSS
XMS3 SU NA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 AD=11.6 AS=11.6 PD=80.58 PS=80.58
* start-up kick: pulls the pMOS mirror gate down while SU is high (core off); long L: weak
XMS4 NB SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* ---- OTA ----
* tail: one core unit (W/L = 1, L = 2 um), 1/12 of the core current, ~10 nA
XM5 S NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* input pair, CTRL side: W/L = 8/4, weak inversion at 5 nA; large area for low offset
XM1 D1 CTRL S VSS sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* input pair, reference side (MID = VRING/2)
XM2 D2 MID S VSS sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* slew pairs: CTRL against MIDP and MIDN, 14 core units of tail each, the far side into VRING;
* at zero each is ~4 n Vt off and adds little gm; past ~0.16 V it adds up to 14 units to the
* output (F7). A resistor offset, not a PTAT one, so the slew holds when hot.
* slew pair A tail: 14 core units
XM10 SA NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=14
* slew pair A, CTRL side, into D1: as XM1
XM11 D1 CTRL SA VSS sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* slew pair A, MIDP side, into VRING
XM12 VRING MIDP SA VSS sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* slew pair B tail, as XM10
XM13 SB NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=14
* slew pair B, CTRL side, into VRING
XM14 VRING CTRL SB VSS sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* slew pair B, MIDN side, into D2
XM15 D2 MIDN SB VSS sky130_fd_pr__nfet_01v8 W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* pMOS diode load of the CTRL side; L = 8 um: matching and low channel-length modulation
XM3 D1 D1 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* pMOS diode load of the reference side
XM4 D2 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* output source: 1:1 copy of the CTRL side's current into VTRK
XM7 VTRK D1 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* 1:1 copy of the reference side's current into the nMOS mirror
XM6 N6 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* nMOS mirror diode
XM8 N6 N6 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* output sink: 1:1 copy of the reference side's current out of VTRK
XM9 VTRK N6 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* integrating capacitor, half to VSS: MIM 5 x 30 x 33 um2 (~10 pF); with XCI2 ~20 pF, sets ki
* with the OTA's Gm; equal halves hold VTRK at VRING/2 through a power-up ramp (R15)
XCI VTRK VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=33 m=5
* integrating capacitor, half to VRING: as XCI
XCI2 VRING VTRK sky130_fd_pr__cap_mim_m3_1 W=30 L=33 m=5

* ---- hold: VTRK to MID when EN = 0 ----
* transmission gate nMOS (gate ENB = VRING when EN = 0); W = 4: ~2 kohm, small against the
* divider's 25 kohm; L = 0.5 um: low off-leakage onto VTRK
XMH1 VTRK ENB MID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* transmission gate pMOS (gate EN = 0 when EN = 0, VDD above VRING when EN = 1), same reasons
XMH2 VTRK EN MID VRING sky130_fd_pr__pfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* ---- bandgap current: IBG = Vbe / R1 + Vt ln(8) / R0 ~ 1.3 uA ----
* An amplifier holds A (Q1 with R1) and B (R0 and Q2 with R1) at one voltage; the mirror at PG
* feeds both. R1 / R0 = 9.25 cancels Vbe's slope with the pair's ln(8) Vt.
* mirror into A: W/L = 2, ~1.3 uA; 128 um2: the mirrors' mismatch reaches REFL and REFH whole
XMB1 A PG VRING VRING sky130_fd_pr__pfet_01v8 W=16 L=8 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* mirror into B, as XMB1
XMB2 B PG VRING VRING sky130_fd_pr__pfet_01v8 W=16 L=8 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* Q1: one pnp unit
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W0p68L0p68
* Q2: eight pnp units, Vbe(Q1) - Vbe(Q2) = Vt ln(8)
XQ2 VSS VSS C sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8
* R0: res_high_po 0.35 x 100 um (~100 kohm) carries Vt ln(8)
XR0 B C VSS sky130_fd_pr__res_high_po W=0.35 L=100
* R1 across Q1: 9.25 x R0 (~0.93 Mohm), matched to R0
XR1A A VSS VSS sky130_fd_pr__res_high_po W=0.35 L=925
* R1 across the B branch, as XR1A
XR1B B VSS VSS sky130_fd_pr__res_high_po W=0.35 L=925
* amplifier tail: 4 core units of current (~0.4 uA) from the core's pMOS gate: slews the
* mirror gates' ~4 pF at start-up
XMO5 OS NB VRING VRING sky130_fd_pr__pfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* amplifier input on B (diode side); low-VT pMOS: A and B sit at 0.55...0.84 V, too high for a
* standard pMOS pair's tail; 64 um2: its offset reaches REFL and REFH ~3x (RL / R0) and must
* stay well under the start-up's ~25 mV
XMO1 O1 B OS VRING sky130_fd_pr__pfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* amplifier input on A (output side): PG rises when B rises above A
XMO2 PG A OS VRING sky130_fd_pr__pfet_01v8_lvt W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* amplifier nMOS mirror diode; long L for low systematic offset, 32 um2 for matching
XMO3 O1 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* amplifier nMOS mirror output
XMO4 PG O1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* start-up: ~27 nA from the core into A (A sits ~25 mV above B until the pnp pair conducts,
* so the amplifier pulls PG down out of the zero-current state)
XMK A NB VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ---- window references ----
* IBG into RL (matched to R0 and R1): REFL = IBG x RL = 0.4 V
XMB3 REFL PG VRING VRING sky130_fd_pr__pfet_01v8 W=16 L=8 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* RL: res_high_po 0.35 x 294 um
XRL REFL VSS VSS sky130_fd_pr__res_high_po W=0.35 L=294
* REFL decoupling to VSS: MIM 16 x 16 um2 (~0.5 pF) takes the comparator's kick from a CTRL step
XCL REFL VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* IBG into the nMOS diode of the sinks
XMB4 ND PG VRING VRING sky130_fd_pr__pfet_01v8 W=16 L=8 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* nMOS diode of IBG; 64 um2 for matching (its mismatch reaches REFH whole)
XMN1 ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* IBG sunk through RH from VRING: REFH = VRING - 0.4 V
XMN2 M2 ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* cascode of the sink: holds XMN2's drain near ND's voltage whatever REFH is
XMN2C REFH NC M2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* cascode gate bias: IBG / 8 ...
XMB6 NC PG VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* ... into two stacked diodes (W/L = 1/4 of XMN1's, half its current density): NC ~ 2 VGS
XMN4 NC NC N4 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* lower diode of the stack
XMN5 N4 N4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* RH: as RL
XRH VRING REFH VSS sky130_fd_pr__res_high_po W=0.35 L=294
* REFH decoupling to VRING (REFH follows VRING): as XCL
XCH REFH VRING sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* IBG out of a pMOS diode on VDD: the gate of the flags' VDD-side sources
XMN3 PV ND VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* pMOS diode on VDD, W/L = 2
XMPV PV PV VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* PV decoupling to VDD: pMOS gate capacitor (~0.2 pF) against the sources' drain kicks
XCPV VDD PV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=5 AD=1.45 AS=1.45 PD=10.58 PS=10.58

* ---- CTRL_LO: CTRL < REFL ----
* Symmetrical comparator: pMOS pair with nMOS diode loads, each side copied 3:1 into XL.
* tail: ~3 uA (a short copy of IBG's mirror)
XML5 LS PG VRING VRING sky130_fd_pr__pfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* input pMOS on REFL; W/L = 32: weak inversion at ~1.3 uA, high gm
XML1 L1 REFL LS VRING sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* input pMOS on CTRL
XML2 L2 CTRL LS VRING sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* nMOS diode load, REFL side; small gates: the mirrors' poles well above 100 MHz
XML3 L1 L1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* nMOS diode load, CTRL side
XML4 L2 L2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* 3 x copy of the CTRL side into the pMOS mirror
XML10 L3 L2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 m=3
* pMOS mirror diode; standard VT: L3 sits near XL's trip level, so both copies see one VDS
XML11 L3 L3 VRING VRING sky130_fd_pr__pfet_01v8 W=2.8 L=0.5 AD=0.812 AS=0.812 PD=6.18 PS=6.18
* pMOS mirror output: XL rises when CTRL falls below REFL
XML12 XL L3 VRING VRING sky130_fd_pr__pfet_01v8 W=2.8 L=0.5 AD=0.812 AS=0.812 PD=6.18 PS=6.18
* clamp: XL stops near |VT| of a pMOS (~0.9 V), above XML6's trip, so it falls back fast
XML16 VSS VSS XL XL sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* 3 x copy of the REFL side out of XL
XML13 XL L1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26 m=3
* second stage: pulls YL down while XL is high; minimum L: small gate, trips near 0.55 V
XML6 YL XL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* VDD-side source of YL: ~4 x IBG, only while the flag is set; short L: small drain
XML7 YL PV VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* output inverter pMOS (VDD levels)
XML8 CTRL_LO YL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* output inverter nMOS
XML9 CTRL_LO YL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ---- CTRL_HI: CTRL > REFH ----
* Symmetrical comparator: nMOS pair with pMOS diode loads, each side copied 3:1 into XH.
* tail: 2 x IBG (~2.6 uA)
XMH5 HS ND VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* input nMOS on CTRL; W/L = 16: weak inversion at ~1.3 uA, high gm
XMH6 H1 CTRL HS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* input nMOS on REFH
XMH7 H2 REFH HS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* pMOS diode load, CTRL side; small gates: the mirrors' poles well above 100 MHz
XMH8 H1 H1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 AD=0.406 AS=0.406 PD=3.38 PS=3.38
* pMOS diode load, REFH side
XMH9 H2 H2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 AD=0.406 AS=0.406 PD=3.38 PS=3.38
* 3 x copy of the CTRL side into XH
XMH10 XH H1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 AD=0.406 AS=0.406 PD=3.38 PS=3.38 m=3
* 3 x copy of the REFH side into the nMOS mirror
XMH11 H3 H2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.5 AD=0.406 AS=0.406 PD=3.38 PS=3.38 m=3
* nMOS mirror diode
XMH12 H3 H3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* nMOS mirror output: XH rises when CTRL rises above REFH
XMH13 XH H3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* clamp of XH, as XML16
XMH20 VSS VSS XH XH sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* second stage: pulls YH down while XH is high, as XML6
XMH14 YH XH VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* VDD-side source of YH, as XML7
XMH15 YH PV VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* output inverter pMOS (VDD levels)
XMH16 CTRL_HI YH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* output inverter nMOS
XMH17 CTRL_HI YH VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* ---- wire loads, floorplan sketch ----
* wire load, floorplan sketch: VTRK runs to the VTRK leg of the four ring stages and the shadow
Cw1 VTRK VSS 30f
* wire load, floorplan sketch: CTRL tap from the loop filter
Cw2 CTRL VSS 10f
* wire load, floorplan sketch: internal nets of the OTA and the core
Cw3 MID VSS 3f
* wire load, floorplan sketch
Cw4 S VSS 2f
* wire load, floorplan sketch
Cw38 MIDP VSS 2f
* wire load, floorplan sketch
Cw39 MIDN VSS 2f
* wire load, floorplan sketch
Cw36 SA VSS 2f
* wire load, floorplan sketch
Cw37 SB VSS 2f
* wire load, floorplan sketch
Cw5 D1 VSS 2f
* wire load, floorplan sketch
Cw6 D2 VSS 2f
* wire load, floorplan sketch
Cw7 N6 VSS 2f
* wire load, floorplan sketch
Cw8 NA VSS 3f
* wire load, floorplan sketch
Cw9 NB VSS 5f
* wire load, floorplan sketch: PG runs to every IBG copy
Cw10 PG VSS 10f
* wire load, floorplan sketch: bandgap nodes
Cw11 A VSS 3f
* wire load, floorplan sketch
Cw12 B VSS 3f
* wire load, floorplan sketch
Cw13 C VSS 2f
* wire load, floorplan sketch
Cw14 O1 VSS 2f
* wire load, floorplan sketch: references to the comparators
Cw15 REFL VSS 5f
* wire load, floorplan sketch
Cw16 REFH VSS 5f
* wire load, floorplan sketch: IBG's nMOS and VDD gates
Cw17 ND VSS 5f
* wire load, floorplan sketch
Cw31 NC VSS 2f
* wire load, floorplan sketch
Cw32 M2 VSS 2f
* wire load, floorplan sketch
Cw33 N4 VSS 2f
* wire load, floorplan sketch
Cw18 PV VSS 5f
* wire load, floorplan sketch: comparator internal nets
Cw19 LS VSS 2f
* wire load, floorplan sketch
Cw20 L1 VSS 2f
* wire load, floorplan sketch
Cw34 L2 VSS 2f
* wire load, floorplan sketch
Cw35 L3 VSS 2f
* wire load, floorplan sketch
Cw21 XL VSS 2f
* wire load, floorplan sketch
Cw22 YL VSS 3f
* wire load, floorplan sketch
Cw23 HS VSS 2f
* wire load, floorplan sketch
Cw24 H1 VSS 2f
* wire load, floorplan sketch
Cw25 H2 VSS 2f
* wire load, floorplan sketch
Cw26 H3 VSS 2f
* wire load, floorplan sketch
Cw27 XH VSS 2f
* wire load, floorplan sketch
Cw28 YH VSS 3f
* wire load, floorplan sketch: the flags run to the logic's synchronisers
Cw29 CTRL_LO VSS 20f
* wire load, floorplan sketch
Cw30 CTRL_HI VSS 20f
.ends wacmd_trk
