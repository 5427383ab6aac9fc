* wacmd_ring: latch ring, shadow stage and its buffer
.subckt wacmd_ring VRING VSS CTRL VTRK B0 B1 B2 INJ FAST O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN
* ---- reference without a resistor: about 25 uA, set by the nMOS betas and kT/q (review R33) ----
* core: XCA and XCM2 (8x) in weak inversion put kT/q ln 8 (about 54 mV at 27 C) on XCR, an nMOS in
* triode whose gate XCD holds at a fixed overdrive, so I = 2n a (bR^2/bD) (kT/q ln 8)^2: no
* resistor's corner, and a mild rise with temperature (mu T^2) that offsets the stages' slowing hot
* core pMOS diode, the unit of every copy on PB: lvt for a small Vsg, W/L 4 at the core's 3.1 uA;
* L = 2 um: PB's gate area (the core's slow node) a quarter of L = 4's, NB's current moving with
* VRING as the resistor reference's did (4.5 mV of NB per 100 mV at ss_hot)
XCM3 PB PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* copy into the nMOS diode NB: 8 units of XCM3, about 25 uA, as the old reference gave
XCM4 NB PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8
* copy into the core's diode XCA, one unit: the core's 3.1 uA
XCM5 NC PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* copy into XCD, 4 units (12.5 uA): a = 4 sets XCD's overdrive near 0.3 V (strong inversion)
XCM6 G PB VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4
* nMOS diode NB (feeds the shifters' sinks and PBL's copy): L = 2 um as they, unchanged
XCM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* core diode: 8 units W/L 10, weak inversion (about 0.1 of the specific current) at 3.1 uA
XCA NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 m=8
* 8x XCA on the same gate, source on XCR: weak inversion gives kT/q ln 8 across XCR
XCM2 X2 NC CGS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 m=64
* cascode of XCM2 on NB: holds XCM2's drain while PB follows VRING; lvt, W/L 16 for a small Vgs
XCC2 PB NB X2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* the core's resistor, an nMOS in triode (about 60 mV on it) with XCD's gate: W/L 0.68 sets 3.1 uA;
* L = 4 um as XCD so that their thresholds match
XCR CGS G VSS VSS sky130_fd_pr__nfet_01v8 W=2.7 L=4 AD=0.783 AS=0.783 PD=5.98 PS=5.98
* gate of XCR: diode at 12.5 uA, W/L 1, overdrive about 0.3 V; L = 4 um as XCR
XCD G G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* start-up: weak long pMOS pull-up (about 1 uA) holds SU high while the reference is off
XSU1 SU VSS VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* start-up detector on NB: W/L 0.1 outruns XSU1 only near NB's settled level (about 0.8 V), so the
* kick holds until the current is most of the way up; ends at SU about 0.13 V at every corner
XSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* SU squared up by two minimum inverters at VRING's level: the kick all on or all off, never
* half on from a slow SU
XSI1P SUB SU VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* the first inverter's nMOS: minimum
XSI1N SUB SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* the second inverter's pMOS: minimum, it drives one small gate
XSI2P SUK SUB VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* the second inverter's nMOS: minimum
XSI2N SUK SUB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* start-up kick: pulls PB (every copy's gate) down while SUK is high, tens of uA, so PB's gate area
* is charged by the kick, not by the core's 3.1 uA (off in operation)
XSU3 PB SUK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* wire load, floorplan sketch
Cw_pb PB VSS 20f
* wire load, floorplan sketch
Cw_nb NB VSS 20f
*
* ---- NBF: NB filtered by an RC of about 4 kHz, the gates of the mirrors that feed the stages ----
* Most of the reference's noise is thermal below NB's own pole (design review, R21): the sinks
* and the band legs' copy take NB through this RC, which passes no DC current (NBF = NB).
* filter resistor about 2 Mohm: xhigh_po, the least area for the resistance (tau 40 us)
XLR NB NBF VSS sky130_fd_pr__res_xhigh_po_0p35 L=270
* filter capacitor about 20 pF in 2,600 um2: lvt nMOS, inverted at NB's level, on VSS as the mirrors
XLC VSS NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 AD=2.9 AS=2.9 PD=20.58 PS=20.58 m=26
*
* ---- FAST: while high (reset, BIAS_WAIT) a copy of the reference drives NBF (R28) ----
* The copy is switched at its gate, which carries no current: on, its drain sits at its diode's
* level as XCM4's at NB's, so the diode settles at NB's voltage. The switches at NB's level
* (about 0.85 V) are lvt nMOS: a VDD gate leaves standard devices little overdrive there.
* FAST's inverse at VRING's level (FAST at VDD, above VRING, holds the pMOS off): minimum
XFIP FASTB FAST VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* the inverter's nMOS: minimum, it drives one small gate
XFIN FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* gate pass PB -> PG while FAST is high: no DC current, so no drop; small
XFG PB FAST PG VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* PG to VRING while FAST is low: the copy off (FAST at VDD, above VRING, holds it off); small
XFU PG FAST VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* copy of the reference's pMOS XCM4: 16 exact units, about 50 uA, slews 20 pF in about 0.4 us;
* 32 units (100 uA) put three times the core's gate area on PB and the core settled 1 us later
XFP FD PG VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=16
* the copy's diode: two units of XCM1 at twice its current: NB's density and voltage
XFD FD FD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=2
* line switch, first half: the diode to FM while FAST is high; W 4, small against the diode's 1/gm
XFS1 FD FAST FM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* line switch, second half: FM to NBF; W 2: the line's tail against the half current of the
* 16-unit copy (W 1 left the line 0.9 mV short at ss_hot); its junction's leakage on the 2 Mohm
* (about 0.1 mV at 125 C for W 1 with its dummy, 0.3 mV for W 4) and its charge on 20 pF
XFS2 FM FAST NBF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* dummy of XFS2 on NBF, gate FASTB, its size: takes back the charge XFS2 leaves as it opens
XFX NBF FASTB NBF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* holds FM at NB while FAST is low: the open XFS2 then has no voltage across it and leaks
* nothing into the 2 Mohm (at 125 C); it never joins NB to the copy (FASTB lags FAST)
XFH FM FASTB NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
*
* ---- copies of the reference: PBL for the band legs, NF for the feet ----
* copy of NB's current into PBL (gate on NBF): four units of XCM1, about 100 uA
XBMN PBL NBF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=4
* the band legs' diode: four units of W 8, L 2 lvt at about 25 uA each, the gate voltage the
* band legs are sized for, with four times a unit's gm (back within a few ns after a band
* switches on and pulls its legs' gates down from VRING)
XBMD PBL PBL VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4
* wire load of PBL: its wiring in the drawn ring's extraction, 71.6 fF
Cw_pbl PBL VSS 72f
* copy of PBL's current into NF: four units of XBMD's, about 100 uA
XFMP NF PBL VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4
* the feet's diode: four units of XCM1 at four times its current, so that a foot of 22 units
* takes 22x the reference, with four times XCM1's gm on the five feet (about 8 pF)
XFMD NF NF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=4
* wire load of NF: its wiring in the drawn ring's extraction, 175.3 fF
Cw_nf NF VSS 175f
*
* ---- level shifter CTRL -> BIAS (V-to-I from VRING, subtracted from a fixed sink) ----
* sink: 5x the reference (about 120 uA), the most the tuning leg can take
XLSI BIAS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 AD=5.8 AS=5.8 PD=40.58 PS=40.58
* V-to-I resistor about 6 kohm from VRING: sets Kvco (I = (VRING-CTRL-Vsg)/R)
XLSR VRING LSS VSS sky130_fd_pr__res_high_po_0p35 L=6.45
* V-to-I pMOS, lvt and wide with its body on its source: small Vsg, so it conducts over the window
XLSP BIAS CTRL LSS LSS sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* diode of the tuning mirror: takes sink - V-to-I current, which rises with CTRL
XLSD BIAS BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* wire load of BIAS: its wiring in the drawn ring's extraction, 94.7 fF
Cw_bias BIAS VSS 95f
*
* ---- VTRK -> TBIAS, the same shifter, smaller ----
* sink: 3x the reference (about 75 uA), the most the VTRK legs can take
XTSI TBIAS NBF VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 AD=3.48 AS=3.48 PD=24.58 PS=24.58
* V-to-I resistor about 12 kohm: sets the VTRK gain (its pMOS stops near VTRK = VRING - 0.65 V)
XTSR VRING TSS VSS sky130_fd_pr__res_high_po_0p35 L=12.9
* V-to-I pMOS, as XLSP
XTSP TBIAS VTRK TSS TSS sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* diode of the VTRK mirror
XTSD TBIAS TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* wire load of TBIAS: its wiring in the drawn ring's extraction, 97.8 fF
Cw_tbias TBIAS VSS 98f
*
* ---- band gate steering: BGk = PBL when Bk = 1 (legs on), VRING when Bk = 0 (legs off) ----
* band 0 pass: nMOS on B0 (a VDD level), about 1 kohm at 1.1 V over PBL; a pMOS pass at PBL's
* level sat below its threshold and left the legs' gates floating
XBG0 PBL B0 BG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* band 0 pull-up: legs' gates to VRING when off (B0 = 0; off while B0 is at VDD)
XBU0 BG0 B0 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load of BG0: the band rail's wiring in the drawn ring's extraction, 83.9 fF
Cw_bg0 BG0 VSS 84f
* band 1 pass: nMOS on B1 (a VDD level), about 1 kohm at 1.1 V over PBL; a pMOS pass at PBL's
* level sat below its threshold and left the legs' gates floating
XBG1 PBL B1 BG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* band 1 pull-up: legs' gates to VRING when off (B1 = 0; off while B1 is at VDD)
XBU1 BG1 B1 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load of BG1: the band rail's wiring in the drawn ring's extraction, 85.4 fF
Cw_bg1 BG1 VSS 85f
* band 2 pass: nMOS on B2 (a VDD level), about 1 kohm at 1.1 V over PBL; a pMOS pass at PBL's
* level sat below its threshold and left the legs' gates floating
XBG2 PBL B2 BG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* band 2 pull-up: legs' gates to VRING when off (B2 = 0; off while B2 is at VDD)
XBU2 BG2 B2 VRING VRING sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* wire load of BG2: the band rail's wiring in the drawn ring's extraction, 78.6 fF
Cw_bg2 BG2 VSS 79f
*
* ---- stage 1 (injected; O4 -> O1 crossed, which inverts the ring): outputs O1P/O1N ----
* foot: 44 units of NF's diode (at most about 1100 uA), a light starve whose fixed
* limit offsets the swing's supply sensitivity; L = 2 um as the diode
XF1 FT1 NF VSS VSS sky130_fd_pr__nfet_01v8 W=176 L=2 AD=51.04 AS=51.04 PD=352.58 PS=352.58
* wire load of the foot's node: FT's wiring in the drawn ring's extraction, 17.0 fF
Cw_ft1 FT1 VSS 17f
* input pair: L 0.15, the smallest gate load on the stage before; W = 4 um for speed at ss_hot
XN1_1 O1N O4N FT1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_1 O1P O4P FT1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_1 O1N O1P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_1 O1N O1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_1 O1P O1N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_1 O1P O1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O1P: 0.875 of the diode XLSD's width, sets Kvco
XT_1_O1P O1P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O1P: 0.875 of the diode XTSD's width
XV_1_O1P O1P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O1P: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_1_O1P O1P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O1P: twice the unit width (binary weight)
XB1_1_O1P O1P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O1P: four times the unit width (binary weight)
XB2_1_O1P O1P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O1P: its wiring in the drawn ring's extraction, 16.3 fF with its 2.85 fF to the other side
* counted twice (19.2), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_1_O1P O1P VSS 29.3f
* tuning leg of O1N: 0.875 of the diode XLSD's width, sets Kvco
XT_1_O1N O1N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O1N: 0.875 of the diode XTSD's width
XV_1_O1N O1N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O1N: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_1_O1N O1N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O1N: twice the unit width (binary weight)
XB1_1_O1N O1N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O1N: four times the unit width (binary weight)
XB2_1_O1N O1N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O1N: its wiring in the drawn ring's extraction, 17.1 fF with its 2.85 fF to the other side
* counted twice (20.0), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_1_O1N O1N VSS 30.3f
* injection switch: W = 0.75 at minimum L (gate INJ), the short of band 0: beta 0.3-0.8 there
* at every corner (model bench); the band switches below add to it as the band legs grow
XS1 O1P INJ O1N VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* band 0's injection switch: W = 0.42, the unit, the minimum W, gate INJ,
* in series with XSE0_1 (twice the width of the short it adds)
XSB0_1 O1P INJ SB0_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* band 0's enable of XSB0_1, gate B0 (a VDD level): the short grows with the band legs
XSE0_1 SB0_1 B0 O1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* band 1's injection switch: W = 0.74, 1.76x the unit (2x trimmed: beta at ff_cold, band 3), gate INJ,
* in series with XSE1_1 (twice the width of the short it adds)
XSB1_1 O1P INJ SB1_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* band 1's enable of XSB1_1, gate B1 (a VDD level): the short grows with the band legs
XSE1_1 SB1_1 B1 O1N VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* band 2's injection switch: W = 1.68, 4x the unit (binary, as the band legs), gate INJ,
* in series with XSE2_1 (twice the width of the short it adds)
XSB2_1 O1P INJ SB2_1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* band 2's enable of XSB2_1, gate B2 (a VDD level): the short grows with the band legs
XSE2_1 SB2_1 B2 O1N VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
*
* ---- stage 2: outputs O2P/O2N ----
* foot: 44 units of NF's diode (at most about 1100 uA), a light starve whose fixed
* limit offsets the swing's supply sensitivity; L = 2 um as the diode
XF2 FT2 NF VSS VSS sky130_fd_pr__nfet_01v8 W=176 L=2 AD=51.04 AS=51.04 PD=352.58 PS=352.58
* wire load of the foot's node: FT's wiring in the drawn ring's extraction, 17.0 fF
Cw_ft2 FT2 VSS 17f
* input pair: L 0.15, the smallest gate load on the stage before; W = 4 um for speed at ss_hot
XN1_2 O2N O1P FT2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_2 O2P O1N FT2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_2 O2N O2P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_2 O2N O2P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_2 O2P O2N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_2 O2P O2N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O2P: 0.875 of the diode XLSD's width, sets Kvco
XT_2_O2P O2P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O2P: 0.875 of the diode XTSD's width
XV_2_O2P O2P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O2P: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_2_O2P O2P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O2P: twice the unit width (binary weight)
XB1_2_O2P O2P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O2P: four times the unit width (binary weight)
XB2_2_O2P O2P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O2P: its wiring in the drawn ring's extraction, 16.2 fF with its 2.94 fF to the other side
* counted twice (19.1), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_2_O2P O2P VSS 29.3f
* tuning leg of O2N: 0.875 of the diode XLSD's width, sets Kvco
XT_2_O2N O2N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O2N: 0.875 of the diode XTSD's width
XV_2_O2N O2N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O2N: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_2_O2N O2N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O2N: twice the unit width (binary weight)
XB1_2_O2N O2N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O2N: four times the unit width (binary weight)
XB2_2_O2N O2N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O2N: its wiring in the drawn ring's extraction, 17.1 fF with its 2.94 fF to the other side
* counted twice (20.0), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_2_O2N O2N VSS 30.3f
* injection switch's twin: W = 0.75, gate at VSS, stage 1's load
XS2 O2P VSS O2N VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* twin of XSB0_1, gate at VSS: stage 1's load
XSB0_2 O2P VSS SB0_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSE0_1, gate B0 as it: stage 1's load
XSE0_2 SB0_2 B0 O2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSB1_1, gate at VSS: stage 1's load
XSB1_2 O2P VSS SB1_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSE1_1, gate B1 as it: stage 1's load
XSE1_2 SB1_2 B1 O2N VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSB2_1, gate at VSS: stage 1's load
XSB2_2 O2P VSS SB2_2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* twin of XSE2_1, gate B2 as it: stage 1's load
XSE2_2 SB2_2 B2 O2N VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
*
* ---- stage 3: outputs O3P/O3N ----
* foot: 44 units of NF's diode (at most about 1100 uA), a light starve whose fixed
* limit offsets the swing's supply sensitivity; L = 2 um as the diode
XF3 FT3 NF VSS VSS sky130_fd_pr__nfet_01v8 W=176 L=2 AD=51.04 AS=51.04 PD=352.58 PS=352.58
* wire load of the foot's node: FT's wiring in the drawn ring's extraction, 17.0 fF
Cw_ft3 FT3 VSS 17f
* input pair: L 0.15, the smallest gate load on the stage before; W = 4 um for speed at ss_hot
XN1_3 O3N O2P FT3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_3 O3P O2N FT3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_3 O3N O3P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_3 O3N O3P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_3 O3P O3N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_3 O3P O3N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O3P: 0.875 of the diode XLSD's width, sets Kvco
XT_3_O3P O3P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O3P: 0.875 of the diode XTSD's width
XV_3_O3P O3P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O3P: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_3_O3P O3P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O3P: twice the unit width (binary weight)
XB1_3_O3P O3P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O3P: four times the unit width (binary weight)
XB2_3_O3P O3P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O3P: its wiring in the drawn ring's extraction, 14.9 fF with its 2.69 fF to the other side
* counted twice (17.6), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_3_O3P O3P VSS 27.4f
* tuning leg of O3N: 0.875 of the diode XLSD's width, sets Kvco
XT_3_O3N O3N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O3N: 0.875 of the diode XTSD's width
XV_3_O3N O3N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O3N: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_3_O3N O3N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O3N: twice the unit width (binary weight)
XB1_3_O3N O3N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O3N: four times the unit width (binary weight)
XB2_3_O3N O3N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O3N: its wiring in the drawn ring's extraction, 15.4 fF with its 2.69 fF to the other side
* counted twice (18.1), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_3_O3N O3N VSS 28.0f
* injection switch's twin: W = 0.75, gate at VSS, stage 1's load
XS3 O3P VSS O3N VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* twin of XSB0_1, gate at VSS: stage 1's load
XSB0_3 O3P VSS SB0_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSE0_1, gate B0 as it: stage 1's load
XSE0_3 SB0_3 B0 O3N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSB1_1, gate at VSS: stage 1's load
XSB1_3 O3P VSS SB1_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSE1_1, gate B1 as it: stage 1's load
XSE1_3 SB1_3 B1 O3N VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSB2_1, gate at VSS: stage 1's load
XSB2_3 O3P VSS SB2_3 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* twin of XSE2_1, gate B2 as it: stage 1's load
XSE2_3 SB2_3 B2 O3N VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
*
* ---- stage 4: outputs O4P/O4N ----
* foot: 44 units of NF's diode (at most about 1100 uA), a light starve whose fixed
* limit offsets the swing's supply sensitivity; L = 2 um as the diode
XF4 FT4 NF VSS VSS sky130_fd_pr__nfet_01v8 W=176 L=2 AD=51.04 AS=51.04 PD=352.58 PS=352.58
* wire load of the foot's node: FT's wiring in the drawn ring's extraction, 17.0 fF
Cw_ft4 FT4 VSS 17f
* input pair: L 0.15, the smallest gate load on the stage before; W = 4 um for speed at ss_hot
XN1_4 O4N O3P FT4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_4 O4P O3N FT4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_4 O4N O4P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_4 O4N O4P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_4 O4P O4N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_4 O4P O4N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O4P: 0.875 of the diode XLSD's width, sets Kvco
XT_4_O4P O4P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O4P: 0.875 of the diode XTSD's width
XV_4_O4P O4P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O4P: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_4_O4P O4P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O4P: twice the unit width (binary weight)
XB1_4_O4P O4P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O4P: four times the unit width (binary weight)
XB2_4_O4P O4P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O4P: its wiring in the drawn ring's extraction, 23.6 fF with its 2.82 fF to the other side
* counted twice (26.5), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_4_O4P O4P VSS 38.0f
* tuning leg of O4N: 0.875 of the diode XLSD's width, sets Kvco
XT_4_O4N O4N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O4N: 0.875 of the diode XTSD's width
XV_4_O4N O4N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O4N: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_4_O4N O4N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O4N: twice the unit width (binary weight)
XB1_4_O4N O4N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O4N: four times the unit width (binary weight)
XB2_4_O4N O4N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O4N: its wiring in the drawn ring's extraction, 25.1 fF with its 2.82 fF to the other side
* counted twice (27.9), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_4_O4N O4N VSS 39.7f
* injection switch's twin: W = 0.75, gate at VSS, stage 1's load
XS4 O4P VSS O4N VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* twin of XSB0_1, gate at VSS: stage 1's load
XSB0_4 O4P VSS SB0_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSE0_1, gate B0 as it: stage 1's load
XSE0_4 SB0_4 B0 O4N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSB1_1, gate at VSS: stage 1's load
XSB1_4 O4P VSS SB1_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSE1_1, gate B1 as it: stage 1's load
XSE1_4 SB1_4 B1 O4N VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSB2_1, gate at VSS: stage 1's load
XSB2_4 O4P VSS SB2_4 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* twin of XSE2_1, gate B2 as it: stage 1's load
XSE2_4 SB2_4 B2 O4N VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
*
* ---- shadow stage (a copy of stage 1, never shorted): outputs O5P/O5N ----
* foot: 44 units of NF's diode (at most about 1100 uA), a light starve whose fixed
* limit offsets the swing's supply sensitivity; L = 2 um as the diode
XF5 FT5 NF VSS VSS sky130_fd_pr__nfet_01v8 W=176 L=2 AD=51.04 AS=51.04 PD=352.58 PS=352.58
* wire load of the foot's node: FT's wiring in the drawn ring's extraction, 17.0 fF
Cw_ft5 FT5 VSS 17f
* input pair: L 0.15, the smallest gate load on the stage before; W = 4 um for speed at ss_hot
XN1_5 O5N O4N FT5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input pair, other side
XN2_5 O5P O4P FT5 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* latch pMOS: minimum W at twice the minimum L, a weak latch so that the legs set the speed
XLP1_5 O5N O5P VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* latch nMOS: minimum W at twice the minimum L, as the latch pMOS
XLN1_5 O5N O5P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, pMOS
XLP2_5 O5P O5N VRING VRING sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* other latch inverter, nMOS
XLN2_5 O5P O5N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* tuning leg of O5P: 0.875 of the diode XLSD's width, sets Kvco
XT_5_O5P O5P BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O5P: 0.875 of the diode XTSD's width
XV_5_O5P O5P TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O5P: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_5_O5P O5P BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O5P: twice the unit width (binary weight)
XB1_5_O5P O5P BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O5P: four times the unit width (binary weight)
XB2_5_O5P O5P BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O5P: its wiring in the drawn ring's extraction, 16.1 fF with its 2.86 fF to the other side
* counted twice (19.0), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_5_O5P O5P VSS 29.1f
* tuning leg of O5N: 0.875 of the diode XLSD's width, sets Kvco
XT_5_O5N O5N BIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 AD=2.03 AS=2.03 PD=14.58 PS=14.58
* VTRK leg of O5N: 0.875 of the diode XTSD's width
XV_5_O5N O5N TBIAS VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 AD=1.015 AS=1.015 PD=7.58 PS=7.58
* band leg B0 of O5N: unit leg, W/L 0.86x an XBMD unit's, the shorter L carrying more
XB0_5_O5N O5N BG0 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=1.72 L=0.5 AD=0.4988 AS=0.4988 PD=4.02 PS=4.02
* band leg B1 of O5N: twice the unit width (binary weight)
XB1_5_O5N O5N BG1 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=3.44 L=0.5 AD=0.9976 AS=0.9976 PD=7.46 PS=7.46
* band leg B2 of O5N: four times the unit width (binary weight)
XB2_5_O5N O5N BG2 VRING VRING sky130_fd_pr__pfet_01v8_lvt W=6.88 L=0.5 AD=1.9952 AS=1.9952 PD=14.34 PS=14.34
* wire load of O5N: its wiring in the drawn ring's extraction, 16.6 fF with its 2.86 fF to the other side
* counted twice (19.5), plus 4.3 for the pMOS strips x1.71 and 1.2 for risers x1.3
* over the taller row, all x1.19 (the factor that gives the drawn ring's fmax on the old sizes)
Cw_5_O5N O5N VSS 29.7f
* injection switch's twin: W = 0.75, gate at VSS, stage 1's load
XS5 O5P VSS O5N VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* twin of XSB0_1, gate at VSS: stage 1's load
XSB0_5 O5P VSS SB0_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSE0_1, gate B0 as it: stage 1's load
XSE0_5 SB0_5 B0 O5N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* twin of XSB1_1, gate at VSS: stage 1's load
XSB1_5 O5P VSS SB1_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSE1_1, gate B1 as it: stage 1's load
XSE1_5 SB1_5 B1 O5N VSS sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 AD=0.2146 AS=0.2146 PD=2.06 PS=2.06
* twin of XSB2_1, gate at VSS: stage 1's load
XSB2_5 O5P VSS SB2_5 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* twin of XSE2_1, gate B2 as it: stage 1's load
XSE2_5 SB2_5 B2 O5N VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
*
* ---- shadow buffer: O5P/O5N -> SHP/SHN, the divider's CKP/CKN ----
* Each side: one input device on a shadow output, a pseudo-nMOS load, two inverters. A side trips
* on its input's fast falling edge, so SHP rises as O5N falls and SHN rises as O5P falls.
* input of the SHN side: a stage's input device (W = 4, L = 0.15), so O5P carries a stage input
XBI1 BFN O5P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* input of the SHP side, the same
XBI2 BFP O5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* load: W = 3 at minimum L: the input trips it near the crossing level and it pulls up its
* drawn node (about 12 fF of wiring) in about 40 ps; the input device at full gate voltage holds it low
XBL1 BFN VSS VRING VRING sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* load of the SHP side, the same
XBL2 BFP VSS VRING VRING sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* wire load of BFN: its wiring in the drawn ring's extraction, 12.1 fF
Cw_bfn BFN VSS 12f
* wire load of BFP: its wiring in the drawn ring's extraction, 13.6 fF
Cw_bfp BFP VSS 14f
* first inverter pMOS: W = 4, twice the nMOS, sized for its drawn output node (about 14 fF)
XBA1P BGN BFN VRING VRING sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* first inverter nMOS
XBA1N BGN BFN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* first inverter of the SHP side, pMOS
XBA2P BGP BFP VRING VRING sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* first inverter of the SHP side, nMOS
XBA2N BGP BFP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* wire load of BGN: its wiring in the drawn ring's extraction, 13.6 fF
Cw_bgn BGN VSS 14f
* wire load of BGP: its wiring in the drawn ring's extraction, 15.0 fF
Cw_bgp BGP VSS 15f
* output inverter pMOS: W = 6 drives the divider's clock input (about 6 fF) and the drawn wire
* (about 15 fF) with 60-70 ps edges
XBO1P SHN BGN VRING VRING sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* output inverter nMOS: half the pMOS
XBO1N SHN BGN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* output inverter of SHP, pMOS
XBO2P SHP BGP VRING VRING sky130_fd_pr__pfet_01v8 W=6 L=0.15 AD=1.74 AS=1.74 PD=12.58 PS=12.58
* output inverter of SHP, nMOS
XBO2N SHP BGP VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
* wire load of SHP: its wiring in the drawn ring's extraction, 11.2 fF with its 3.8 fF to SHN
* counted twice
Cw_shp SHP VSS 15f
* wire load of SHN: its wiring in the drawn ring's extraction, 11.5 fF with its 3.8 fF to SHP
* counted twice
Cw_shn SHN VSS 15f
*
* ---- dummy cell inputs: O1, O2 and O5 carry one cell input beyond their next stage ----
* dummy input of O1P: an input-pair nMOS of the same size, drain and source at VSS
XD_O1P VSS O1P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O1N: an input-pair nMOS of the same size, drain and source at VSS
XD_O1N VSS O1N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O2P: an input-pair nMOS of the same size, drain and source at VSS
XD_O2P VSS O2P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O2N: an input-pair nMOS of the same size, drain and source at VSS
XD_O2N VSS O2N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O5P: an input-pair nMOS of the same size, drain and source at VSS
XD_O5P VSS O5P VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* dummy input of O5N: an input-pair nMOS of the same size, drain and source at VSS
XD_O5N VSS O5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
.ends wacmd_ring

