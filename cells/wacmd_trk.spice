* wacmd_trk: slow CTRL-centring integrator of wacmd (release 0.1, schematic, not drawn)
*
* What it does
*   With EN = 1 it integrates CTRL - VRING/2 onto VTRK: VTRK rises while CTRL > VRING/2 (the
*   ring's frequency rises with VTRK, so the PLL brings CTRL back to the window centre).
*   A symmetrical (current-mirror) OTA in weak inversion: nMOS pair (CTRL against MID), pMOS diode
*   loads copied 1:1 to the output, one of them through an nMOS mirror, so VTRK swings to within
*   ~0.1 V of either rail. Tail ~10 nA: Gm = Itail / (2 n Vt) ~ 0.12...0.16 uS into a 20 pF MIM
*   integrating capacitor: ki = dVTRK/dt per volt of (CTRL - VRING/2) ~ 5e3...9e3 /s, unity gain
*   of the trk loop ki/(2 pi) x Kvtrk/Kvco ~ 0.8...1.4 kHz x Kvtrk/Kvco; slew ~0.5 mV/us.
*   The tail is 1/12 of a weak-inversion constant-gm core (I = n Vt ln 8 / R, R ~ 0.5 Mohm), so
*   Gm = ln 8 / (24 R) and ki moves with R and C only, not with temperature or the MOS corner.
*   MID = VRING/2 comes from a matched res_high_po divider (~16 uA); it is the OTA's reference
*   and, with EN = 0, a transmission gate ties VTRK to it (the OTA's bias is then off).
*
* Ports (agreed order): VRING VSS CTRL VTRK EN
*   VRING quiet ring rail (nominal VDD - 0.2 V), the block's supply
*   VSS   ground
*   CTRL  loop-filter control voltage, window 0.4 ... VRING - 0.4 V (gate load only)
*   VTRK  tracking voltage to the ring's VTRK leg (gate load only); mid-range VRING/2
*   EN    static CMOS enable, 0 or VDD: 1 integrates, 0 holds VTRK at VRING/2
*
* Budget (shared/architecture.md, F7): 0.1 mW; unity gain of the trk loop <= 3 kHz; VTRK range at
* least 0.3 ... VRING - 0.3 V; offset |CTRL - VRING/2| where VTRK stops <= 20 mV.
.subckt wacmd_trk VRING VSS VDD CTRL VTRK EN CTRL_HI CTRL_LO
* window flags: placeholder pull-downs (flags held low) until the comparators are drawn
XFH CTRL_HI VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* as XFH
XFL CTRL_LO VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* ---- EN inverter (on VRING; EN at VDD keeps the pMOS off) ----
* min-size inverter pMOS: drives only gate loads
XMI1 ENB EN VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15
* min-size inverter nMOS
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

* ---- VRING/2 reference divider ----
* upper half: res_high_po 0.35 x 54 um (~50 kohm), matched to the lower half; 16 uA in the
* divider buys a ~0.5 us hold time constant on the 20 pF (VTRK back to mid for a band search)
XRD1 VRING MID VSS sky130_fd_pr__res_high_po W=0.35 L=54
* lower half: identical, so MID = VRING/2 within resistor mismatch
XRD2 MID VSS VSS sky130_fd_pr__res_high_po W=0.35 L=54

* ---- bias: weak-inversion constant-gm core, I = n Vt ln(8) / R ~ 0.15 uA, 12:1 to the tail ----
* The tail then has gm = ln(8) / (2 x 12 x R): ki = Gm / C moves only with R and C, not with
* temperature or the MOS corner.
* core unit side: 12 units (W/L = 1, L = 2 um), deep weak inversion at ~12 nA a unit
XMC1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=12
* core K side: K = 8 times the unit side (96 units), source on the resistor
XMC2 NB NA RC VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=96
* core resistor: res_high_po 0.35 x 540 um (~0.5 Mohm): I = n Vt ln(8) / R ~ 0.15 uA
XRC RC VSS VSS sky130_fd_pr__res_high_po W=0.35 L=540
* core pMOS mirror diode (K side), W/L = 2, L = 4 um for matching
XMC3 NB NB VRING VRING sky130_fd_pr__pfet_01v8 W=8 L=4
* core pMOS mirror output into the unit side, 1:1
XMC4 NA NB VRING VRING sky130_fd_pr__pfet_01v8 W=8 L=4
* start-up pull-up: three long pMOS in series (~0.05 uA), off when EN = 0 (gate at ENB = VRING);
* W = 0.6: the kit's ss model bin for W 0.42-0.55 at L = 20 has a negative Pclm (ngspice stops)
XMS1 SU1 ENB VRING VRING sky130_fd_pr__pfet_01v8 W=0.6 L=20
* second long pMOS of the start-up pull-up
XMS2 SU2 ENB SU1 VRING sky130_fd_pr__pfet_01v8 W=0.6 L=20
* third long pMOS of the start-up pull-up
XMS5 SU ENB SU2 VRING sky130_fd_pr__pfet_01v8 W=0.6 L=20
* start-up sense: W/L = 40, at the core's VGS it sinks ~10x the pull-up: SU near VSS
XMS3 SU NA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1
* start-up kick: pulls the pMOS mirror gate down while SU is high (core off); long L: weak
XMS4 NB SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
* power-down: pMOS mirror gate to VRING when EN = 0 (EN at VDD keeps it off); minimum switch
XMD1 NB EN VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* power-down: core and tail gates to VSS when EN = 0; minimum switch
XMD2 NA ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* power-down: start-up kick held off when EN = 0; minimum switch
XMD3 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* ---- OTA ----
* tail: one core unit (W/L = 1, L = 2 um), 1/12 of the core current, ~10 nA
XM5 S NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
* input pair, CTRL side: W/L = 8/4, weak inversion at 5 nA; large area for low offset
XM1 D1 CTRL S VSS sky130_fd_pr__nfet_01v8 W=8 L=4
* input pair, reference side (MID = VRING/2)
XM2 D2 MID S VSS sky130_fd_pr__nfet_01v8 W=8 L=4
* pMOS diode load of the CTRL side; L = 8 um: matching and low channel-length modulation
XM3 D1 D1 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8
* pMOS diode load of the reference side
XM4 D2 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8
* output source: 1:1 copy of the CTRL side's current into VTRK
XM7 VTRK D1 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8
* 1:1 copy of the reference side's current into the nMOS mirror
XM6 N6 D2 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=8
* nMOS mirror diode
XM8 N6 N6 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8
* output sink: 1:1 copy of the reference side's current out of VTRK
XM9 VTRK N6 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8
* integrating capacitor: MIM 11 x 30 x 30 um2 = ~20 pF, sets ki with the OTA's Gm
XCI VTRK VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11

* ---- hold: VTRK to MID when EN = 0 ----
* transmission gate nMOS (gate ENB = VRING when EN = 0); W = 4: ~2 kohm, small against the
* divider's 25 kohm; L = 0.5 um: low off-leakage onto VTRK
XMH1 VTRK ENB MID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5
* transmission gate pMOS (gate EN = 0 when EN = 0, VDD above VRING when EN = 1), same reasons
XMH2 VTRK EN MID VRING sky130_fd_pr__pfet_01v8 W=4 L=0.5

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
Cw5 D1 VSS 2f
* wire load, floorplan sketch
Cw6 D2 VSS 2f
* wire load, floorplan sketch
Cw7 N6 VSS 2f
* wire load, floorplan sketch
Cw8 NA VSS 3f
* wire load, floorplan sketch
Cw9 NB VSS 3f
.ends wacmd_trk
